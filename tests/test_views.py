"""Committed views equal the regenerated ones, byte for byte."""
from edgeslice import cells
from edgeslice.views import cdl as views


def test_committed_cdl_equals_regenerated():
    p = views.LIB / "cdl" / "edgeslice_12t.cdl"
    assert p.read_text() == views.cdl_text(), "run `make views` and commit lib/cdl"


def test_every_cell_has_a_schematic():
    for n in cells.CELLS:
        t = (views.SCHEM / f"{n}.cdl").read_text()
        assert f".subckt {n} " in t and ".ends" in t
