"""The whole verification loop on every cell: DRC 0/0 in context, LVS match, function at tt and
ss on the extracted R+C netlist, XOR margin to every kit cell; and the abutment array clean."""
import pytest

from edgeslice import cells
from edgeslice.verify import loop

NAMES = list(cells.CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_cell_passes_the_loop(loop_results, name):
    r = loop_results["cells"][name]
    assert not r["errors"], r["errors"]
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]["rules"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]["rules"]
    assert r["lvs"]["match"], r["lvs"]["why"]
    assert set(r["sim"]) == {"tt", "ss"}
    for corner, s in r["sim"].items():
        assert s["ok"], (corner, s["detail"])
    assert r["xor"]["area_frac"] >= loop.XOR_MIN_FRAC and r["xor"]["shapes"] >= loop.XOR_MIN_SHAPES, r["xor"]
    assert r["pass"]


def test_abutment_array_is_clean(loop_results):
    a = loop_results["array"]
    assert a["magic_drc"]["count"] == 0, a["magic_drc"]["rules"]
    assert a["klayout_drc"]["count"] == 0, a["klayout_drc"]["rules"]


def test_inverters_get_faster_with_drive(loop_results):
    """A sanity check on the extracted simulation: more fingers, less delay into the same load."""
    tpd = [loop_results["cells"][f"es12t_inv_x{d}"]["sim"]["tt"]["figures"]["tpd_b"] for d in (1, 2, 4)]
    assert tpd[0] > tpd[1] > tpd[2]
    ss = loop_results["cells"]["es12t_inv_x1"]["sim"]["ss"]["figures"]["tpd_b"]
    assert ss > tpd[0]
