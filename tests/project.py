import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "rectifier3.toml"
FAULTS = ("undersized_switch", "swapped_cross_couple", "cut_spacing")


def project_copy(folder: Path, fault: str | None = None) -> Path:
    """The package and design points in `folder`, with a fault patch applied when one is named."""
    shutil.copytree(ROOT / "alevolt", folder / "alevolt", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", folder / "designs")
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], check=True)
    return folder


def gds_hashes(folder: Path, points: dict[str, dict]) -> dict[str, str]:
    """SHA-256 of the GDS written by the package in `folder` at each design point."""
    code = """
import hashlib, json, sys, tempfile
import klayout.db as db
from alevolt import design, template, views
points = json.loads(sys.stdin.read())
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
result = {}
with tempfile.TemporaryDirectory() as folder:
    for name, values in points.items():
        cell = template.build(design.from_mapping({"cell": "rectifier3", "parameters": values}))
        path = folder + "/cell.gds"
        views.layout(cell).write(path, options)
        result[name] = hashlib.sha256(open(path, "rb").read()).hexdigest()
print(json.dumps(result))
"""
    done = subprocess.run([sys.executable, "-c", code], cwd=folder, input=json.dumps(points),
                          capture_output=True, text=True, check=True)
    return json.loads(done.stdout)
