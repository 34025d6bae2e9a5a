"""Primitives on their own: via stacks, fets of other widths, the output-expression evaluator."""
import pytest

from edgeslice import cells
from edgeslice.cells import library
from edgeslice.layout.primitives import fet, via_stack, poly_contact
from edgeslice.layout.template import new_cell, SW, NDIFF_Y0, GAP_Y
from edgeslice.verify import drc


def test_expression_evaluator():
    e = cells.evaluate
    assert e("~A", {"A": 0}) == 1 and e("~(A&B)", {"A": 1, "B": 1}) == 0
    assert e("~A&B", {"A": 0, "B": 1}) == 1 and e("A|B^C", {"A": 0, "B": 1, "C": 1}) == 0
    assert e("1'b1", {}) == 1 and e("1'b0", {}) == 0
    with pytest.raises(ValueError, match="not an input"):
        e("~Q", {"A": 1})


def test_fet_refuses_width_below_rule():
    c = new_cell("x", 4).cell
    with pytest.raises(ValueError, match="difftap.2"):
        fet(c, "n", 0.40, 1, SW, NDIFF_Y0, SW)


def test_via_stack_and_narrow_fet_are_drc_clean(tmp_path):
    """A via stack to met3 per site and a 0.42 um two-finger nfet, on the template between taps."""
    row = new_cell("es12t_primtest", 9)
    c = row.cell
    n = fet(c, "n", 0.42, 2, SW, NDIFF_Y0, SW)
    poly_contact(c, n.gates[0], GAP_Y)
    for x in (SW * 0.5 + 3 * SW, SW * 0.5 + 7 * SW):   # met3 landings (min area) need ~1 um
        via_stack(c, x, 2.89)
    gds = tmp_path / "p.gds"
    library.write_context(c, cells.build("es12t_tap"), gds)
    m = drc.magic_drc(gds, "es12t_primtest__ctx", tmp_path)
    k = drc.klayout_drc(gds, "es12t_primtest__ctx", tmp_path)
    assert m.count == 0, m.rules
    assert k.count == 0, k.rules
