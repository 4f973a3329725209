import math
import sys
from pathlib import Path

import numpy as np
import pytest

from alevolt import lookup
from alevolt.errors import DeviceLookupError

from project import ROOT, command, one_line_failure

FIXTURE = ROOT / "tests" / "cases" / "lookup"


@pytest.fixture(scope="module")
def nmos() -> lookup.Lookup:
    return lookup.load("nmos", "tt", FIXTURE)


def test_a_grid_node_gives_its_own_current(nmos):
    grid = nmos.grid
    expected = math.exp(grid.values[1, 0, 1, 2, 15]) * (1 - math.exp(-grid.drain[2] / nmos.thermal))
    found = nmos.current(grid.lengths[0], grid.widths[1], grid.gate[15], grid.drain[2], grid.bulk[1])
    assert float(found) == pytest.approx(expected, rel=1e-9)


def test_a_grid_node_gives_the_swept_gate_current(nmos):
    # igs and igd that ngspice wrote for the fixture's NMOS of 2 um by 0.13 um at tt
    source, drain = nmos.gate_current(0.13, 2.0, vgs=0.9, vds=0.1, vsb=0.0)
    assert float(source) == pytest.approx(4.38504559e-12, rel=1e-6)
    assert float(drain) == pytest.approx(3.59971632e-12, rel=1e-6)


def test_reverse_conduction_swaps_the_gate_current_between_source_and_drain(nmos):
    forward = nmos.gate_current(0.2, 1.0, vgs=0.9 - (-0.3), vds=0.3, vsb=0.2 + (-0.3))
    reverse = nmos.gate_current(0.2, 1.0, vgs=0.9, vds=-0.3, vsb=0.2)
    assert np.allclose(reverse, forward[::-1], rtol=1e-12, atol=0)


def test_the_current_per_um_is_linear_in_one_over_the_width(nmos):
    grid = nmos.grid
    at = (grid.lengths[1], grid.gate[18], grid.drain[3], grid.bulk[1])
    narrow = float(nmos.current(at[0], grid.widths[0], *at[1:])) / grid.widths[0]
    wide = float(nmos.current(at[0], grid.widths[1], *at[1:])) / grid.widths[1]
    width = 1.0
    share = (1 / grid.widths[0] - 1 / width) / (1 / grid.widths[0] - 1 / grid.widths[1])
    found = float(nmos.current(at[0], width, *at[1:])) / width
    assert found == pytest.approx(narrow + share * (wide - narrow), rel=1e-9)


def test_reverse_conduction_swaps_source_and_drain(nmos):
    forward = nmos.current(0.2, 1.0, vgs=0.9 - (-0.3), vds=0.3, vsb=0.2 + (-0.3))
    reverse = nmos.current(0.2, 1.0, vgs=0.9, vds=-0.3, vsb=0.2)
    assert float(reverse) == pytest.approx(-float(forward), rel=1e-12)


def test_many_devices_each_with_its_own_length_and_width(nmos):
    lengths, widths = np.array([0.13, 0.3, 0.5]), np.array([0.6, 1.2, 2.0])
    together = nmos.current(lengths, widths, 0.9, 0.4, 0.0)
    alone = [float(nmos.current(length, width, 0.9, 0.4, 0.0)) for length, width in zip(lengths, widths)]
    assert together.shape == (3,) and np.allclose(together, alone, rtol=1e-12)
    assert together[0] > together[2] / 3


@pytest.mark.parametrize("width, length", [(0.59, 0.3), (2.01, 0.3), (1.0, 0.12), (1.0, 0.51)])
def test_a_device_outside_the_grid_fails(nmos, width, length):
    with pytest.raises(DeviceLookupError, match="outside"):
        nmos.current(length, width, 0.9, 0.4, 0.0)


def copy_of_fixture(folder: Path, drop: str | None = None, values=None) -> Path:
    with np.load(FIXTURE / "nmos_tt.npz") as data:
        arrays = {name: data[name] for name in data.files if name != drop}
    if values is not None:
        arrays["values"] = values(arrays["values"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "nmos_tt.npz"
    np.savez(path, **arrays)
    return path


def garbled(values: np.ndarray) -> np.ndarray:
    values = values.copy()
    values[0, 0, 0, 0, 0] = np.nan
    return values


@pytest.mark.parametrize("drop, values, message", [
    ("drain", None, "has no drain"),
    (None, garbled, "not numbers"),
    (None, lambda values: values[:, :, :, :3], "shape"),
])
def test_a_lookup_with_a_missing_axis_or_a_garbled_value_fails(tmp_path, drop, values, message):
    copy_of_fixture(tmp_path, drop, values)
    with pytest.raises(DeviceLookupError, match=message):
        lookup.load("nmos", "tt", tmp_path)


LOAD = "import sys\nfrom alevolt import lookup, errors\n" \
       "try:\n    lookup.load('nmos', 'tt', __import__('pathlib').Path(sys.argv[1]))\n" \
       "except errors.DeviceLookupError as error:\n    sys.exit(errors.fail(error))\n"


def test_a_missing_lookup_fails_in_one_line(tmp_path):
    done = command([sys.executable, "-c", LOAD, str(tmp_path)])
    one_line_failure(done, "no lookup at")


def test_a_lookup_without_the_gate_current_fails_in_one_line(tmp_path):
    copy_of_fixture(tmp_path, "gate_drain")
    done = command([sys.executable, "-c", LOAD, str(tmp_path)])
    one_line_failure(done, "has no gate_drain")


def test_the_currents_of_a_run_must_fill_the_grid(tmp_path):
    axes = lookup.FIXTURE_AXES
    rows = len(axes.bulk) * len(axes.drain) * len(axes.gate)
    table = np.column_stack([np.tile(axes.gate, rows // len(axes.gate)), np.ones((rows, 2))])
    np.savetxt(tmp_path / "currents.txt", table)
    shaped = lookup.read_currents(tmp_path / "currents.txt", 2, axes.gate, axes.drain, axes.bulk)
    assert shaped.shape == (2, len(axes.bulk), len(axes.drain), len(axes.gate))
    np.savetxt(tmp_path / "short.txt", table[:-1])
    with pytest.raises(DeviceLookupError, match="rows"):
        lookup.read_currents(tmp_path / "short.txt", 2, axes.gate, axes.drain, axes.bulk)
    (tmp_path / "text.txt").write_text("0.1 nan x\n")
    with pytest.raises(DeviceLookupError, match="not numbers"):
        lookup.read_currents(tmp_path / "text.txt", 2, axes.gate, axes.drain, axes.bulk)


def test_the_deck_sweeps_every_length_of_both_kinds():
    text = lookup.deck(2.0, [0.13, 0.5], (0.0, 0.1, 0.2), (0.1, 0.5), (0.0, 0.4))
    assert text.count(" sg13_lv_nmos w=2u") == 2 and text.count(" sg13_lv_pmos w=2u") == 2
    assert text.count("dc vgn 0 0.2 0.1") == 4
    assert "@n.xpmos1.nsg13_lv_pmos[ids]" in text and "@n.xnmos0.nsg13_lv_nmos[igd]" in text
