"""edgeslice command line: build | verify [CELL ...] | report | views | place | block | cells."""
from __future__ import annotations

import argparse
import sys

from .rules import RuleError
from .tools import ToolError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="edgeslice", description="edgeslice 12-track library for sky130A")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("build", help="write every cell's GDS, the library GDS and the DRC contexts to build/")
    v = sub.add_parser("verify", help="run the whole verification loop (all cells, or those named)")
    v.add_argument("cells", nargs="*")
    v.add_argument("-j", "--jobs", type=int, default=None)
    sub.add_parser("views", help="regenerate the committed views (lib/)")
    sub.add_parser("place", help="OpenROAD placement check of the committed LEF (one instance of every cell)")
    sub.add_parser("cells", help="list the cells")
    sub.add_parser("datasheets", help="one page per cell in lib/datasheets/ (after verify and lib)")
    b = sub.add_parser("block", help="platform edgeslice12t + es_block: route it with OpenROAD, DRC, LVS, STA, "
                                     "simulation; summary and PNG in reports/")
    b.add_argument("--verilog", help="block Verilog (default flow/designs/es_block/es_block.v)")
    b.add_argument("--no-reports", action="store_true", help="leave reports/ alone (summary in build/block)")
    b.add_argument("--no-orfs", action="store_true", help="skip the check of the platform under ORFS's Makefile")
    a = ap.parse_args(argv)
    try:
        from . import cells, library, loop, report, views
        if a.cmd == "cells":
            print("\n".join(cells.CELLS))
        elif a.cmd == "build":
            for n, p in library.build_all().items():
                print(f"{n}: {p.relative_to(library.ROOT)}")
        elif a.cmd == "datasheets":
            from . import datasheet
            for p in datasheet.write():
                print(p.relative_to(library.ROOT))
        elif a.cmd == "views":
            for p in views.write_all():
                print(p.relative_to(library.ROOT))
        elif a.cmd == "place":
            from . import place
            r = place.place()
            print(f"OpenROAD placement of {len(r.insts)} instances on {len(r.rows)} rows: "
                  f"{'PASS' if r.ok else 'FAIL'} (log: build/place/place.log)")
            if not r.ok:
                for p in r.problems:
                    print(f"  {p}", file=sys.stderr)
                return 1
        elif a.cmd == "block":
            from pathlib import Path
            from . import flow
            r = flow.block(reports=None if a.no_reports else flow.REPORTS,
                           src=Path(a.verilog) if a.verilog else None, with_orfs=not a.no_orfs)
            print(flow.summary(r))
            if not r.ok:
                print("edgeslice: es_block FAILED (see the summary above and build/block/)", file=sys.stderr)
                return 1
        elif a.cmd == "verify":
            for n in a.cells:
                if n not in cells.CELLS:
                    raise ToolError(f"no cell named '{n}'; `edgeslice cells` lists them")
            res = loop.verify_all(a.cells or None, jobs=a.jobs)
            for n in res["cells"]:
                report.png(n)
            p = report.write(res)
            print(p.read_text())
            ok = all(r["pass"] for r in res["cells"].values()) and \
                res["array"]["magic_drc"]["count"] == 0 and res["array"]["klayout_drc"]["count"] == 0
            if not ok:
                print("edgeslice: some checks FAILED (see the table above and build/results/*.json)", file=sys.stderr)
                return 1
    except (RuleError, ToolError, KeyError, FileNotFoundError, ValueError) as e:
        msg = e.args[0] if isinstance(e, KeyError) and e.args else e
        print(f"edgeslice: error: {msg}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
