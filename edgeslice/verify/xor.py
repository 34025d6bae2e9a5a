"""XOR of a cell against every sky130_fd_sc_hd cell in all 8 orientations (klayout_xor.py beside this
file): our cell must leave enough of its drawn area different from the closest kit cell.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import tools
from ..tools import ToolError

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------ XOR against the kit
@dataclass
class XorResult:
    closest: str
    shapes: int
    area_frac: float      # XOR area / our drawn area, over the compared layers, best kit orientation


def xor_kit(gds: Path, cell: str, workdir: Path) -> XorResult:
    kit = tools.pdk() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    if not kit.exists():
        raise ToolError(f"kit GDS {kit} not found (needed for the XOR check)")
    workdir.mkdir(parents=True, exist_ok=True)
    r = tools.run(["klayout", "-b", "-r", str(HERE / "klayout_xor.py"), "-rd", f"a={gds.resolve()}",
                   "-rd", f"acell={cell}", "-rd", f"b={kit}"], cwd=workdir, what=f"KLayout XOR of {cell}")
    out = r.stdout + r.stderr
    (workdir / f"{cell}.xor.log").write_text(out)
    m = re.search(r"^XOR_CLOSEST: (\S+) shapes=(\d+) area_frac=([0-9.eE+-]+)", out, re.M)
    if not m:
        raise ToolError(f"KLayout XOR of {cell} gave no result: {out[-400:]}")
    return XorResult(m.group(1), int(m.group(2)), float(m.group(3)))


