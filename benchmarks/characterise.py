"""Benchmark: characterise the whole library at tt, ss and ff (as `make lib`, into build/bench/, the
committed views untouched) and print wall time, ngspice runs and runs per second.

    .venv/bin/python benchmarks/characterise.py [-j JOBS]
    taskset -c 0,1 .venv/bin/python benchmarks/characterise.py      # two cores

Target for release 0.1: under 10 min on 8 cores, under 30 min on 2.
"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from edgeslice import cells, tools  # noqa: E402
from edgeslice.cells import library  # noqa: E402
from edgeslice.paths import BUILD  # noqa: E402
from edgeslice.characterise import characterise as ch  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: usable cores)")
    ap.add_argument("--quiet", action="store_true", help="no per-deck progress")
    a = ap.parse_args()
    out = BUILD / "bench"
    t0 = time.time()
    res, st = ch.characterise(build=out, jobs=a.jobs, quiet=a.quiet)
    ch.write_libs(res, out / "lib")
    wall = time.time() - t0
    n = sum(1 for s in cells.CELLS.values() if s.kind in ch.LIB_KINDS)
    arcs = sum(len(cr.arcs) for crs in res.values() for cr in crs)
    print(f"cells characterised : {n} ({len(cells.CELLS)} in the library) x {len(res)} corners, {arcs} arc tables")
    print(f"usable cores        : {tools.cores()} (jobs {st['jobs']})")
    print(f"ngspice runs        : {st['runs']}")
    print(f"wall time           : {wall:.1f} s")
    print(f"runs per second     : {st['runs'] / wall:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
