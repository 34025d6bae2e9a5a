"""Datasheets: one per cell, regenerated from the Liberty and the loop's results; the committed
pages and pictures equal the regenerated ones byte for byte."""
import pytest

from edgeslice import cells
from edgeslice.views import datasheet


@pytest.fixture(scope="session")
def regenerated(loop_results, build_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("ds")
    datasheet.write(loop_results["cells"], out=out, build=build_dir)
    return out


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_datasheet_committed_equals_regenerated(regenerated, name):
    for rel in [f"{name}.md", f"img/{name}.png"] + ([f"img/{name}_delay.png"] if cells.CELLS[name].kind == "logic" else []):
        new, old = regenerated / rel, datasheet.OUT / rel
        assert old.exists(), f"{old} missing: run `make` and commit lib/datasheets"
        assert new.read_bytes() == old.read_bytes(), f"{rel} differs from the regenerated one: run `make` and commit"


def test_logic_datasheet_compares_with_the_kit(regenerated):
    t = (regenerated / "es12t_inv_x2.md").read_text()
    assert "hd inv_2" in t and "ss_100C_1v60" in t and "ff_n40C_1v95" in t


def test_kit_equivalents():
    assert datasheet.kit_equivalent("es12t_clkbuf_x8") == "sky130_fd_sc_hd__clkbuf_8"
    assert datasheet.kit_equivalent("es12t_tiehi") == "sky130_fd_sc_hd__conb_1"
