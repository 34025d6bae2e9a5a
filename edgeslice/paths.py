"""Where things are: the repository, the build folder (never committed), the committed views and
reports, and the library's name.  Ground floor: every room may import it."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"             # rebuilt from source, never committed
LIBNAME = "edgeslice_12t"
SCHEM = ROOT / "schematics"        # hand-written CDL, one per cell
LIB = ROOT / "lib"                 # committed views: cdl, verilog, lef, lib, datasheets
LIBDIR = LIB / "lib"               # Liberty, one file per corner
REPORTS = ROOT / "reports"         # committed reports (design figures only, never run times)


def lib_path(corner: str, outdir: Path = LIBDIR) -> Path:
    """The Liberty file of a corner (kit-style name edgeslice_12t__tt_025C_1v80.lib)."""
    from .corners import CORNER_NAMES
    return outdir / f"{LIBNAME}__{CORNER_NAMES[corner]}.lib"
