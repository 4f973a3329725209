import ast

from cases.record_template_gds import RECORD, points

from project import ROOT, gds_hashes

TEMPLATE = ROOT / "alevolt" / "template.py"
STRUCTURAL = (0, 1, 2)


def recorded() -> dict[str, str]:
    lines = [line for line in RECORD.read_text().splitlines() if line and not line.startswith("#")]
    return {name: sha for sha, name in (line.split() for line in lines)}


def bare_integers(source: str) -> list[tuple[int, int]]:
    """Line and value of each integer literal inside a function body, other than 0, 1 and 2.

    A literal index such as box[3] picks a field of a tuple and is not counted.
    """
    found = set()
    for function in ast.walk(ast.parse(source)):
        if not isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef)):
            continue
        for statement in function.body:
            nodes = list(ast.walk(statement))
            indices = {id(node.slice) for node in nodes if isinstance(node, ast.Subscript)}
            for node in nodes:
                if (isinstance(node, ast.Constant) and type(node.value) is int
                        and node.value not in STRUCTURAL and id(node) not in indices):
                    found.add((node.lineno, node.value))
    return sorted(found)


def test_gds_is_unchanged_at_every_recorded_point():
    expected = recorded()
    assert sorted(expected) == sorted(points()), \
        f"{RECORD.name} does not list the current design points, run {RECORD.parent.name}/record_template_gds.py"
    actual = gds_hashes(ROOT, points())
    changed = sorted(name for name in expected if actual[name] != expected[name])
    assert not changed, f"GDS differs from {RECORD.name} at: {', '.join(changed)}"


def test_function_bodies_have_no_bare_numbers():
    found = bare_integers(TEMPLATE.read_text())
    listing = "\n".join(f"  line {line}: {value}" for line, value in found)
    assert not found, f"name these offsets as module constants in {TEMPLATE.name}:\n{listing}"
