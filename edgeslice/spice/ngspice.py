"""ngspice: corner model files, benches on extracted netlists, and reading .meas results."""
from __future__ import annotations

import re
from pathlib import Path

from .. import tools
from ..corners import CORNERS
from ..tools import ToolError

DEVICES = ("nfet_01v8", "pfet_01v8")   # the only devices our cells use
SPICEINIT = "* written by edgeslice: single-threaded ngspice\nset num_threads=1\n"


def model_file(corner: str, outdir: Path, devices: tuple[str, ...] = DEVICES, name: str = "models") -> Path:
    """A reduced model file holding only the .include lines of corners/<corner>.spice for `devices`
    plus all.spice: the same model cards the full .lib loads, parsed in well under a second instead
    of about 13 s.  Written to <outdir>/<name>_<corner>.spice, and only rewritten when it changes."""
    section = CORNERS[corner][0]
    ng = tools.pdk() / "libs.tech" / "ngspice"
    src = ng / "corners" / f"{section}.spice"
    if not src.exists():
        raise ToolError(f"model corner file {src} not found")
    pat = re.compile(r'^\.include\s+"([^"]+)"', re.I)
    lines = [f"* reduced sky130 models ({', '.join(devices)}), corner {section}, from {src.name}",
             ".param mc_mm_switch=0 mc_pr_switch=0"]
    found = set()
    for ln in src.read_text().splitlines():
        m = pat.match(ln.strip())
        if not m:
            continue
        base = Path(m.group(1)).name
        dev = next((d for d in devices if base.startswith(f"sky130_fd_pr__{d}__")), None)
        if base == "all.spice" or dev:
            lines.append(f'.include "{(src.parent / m.group(1)).resolve()}"')
            found.add(dev or "all")
    missing = [d for d in (*devices, "all") if d not in found]
    if missing:
        raise ToolError(f"{src}: no .include for {', '.join(missing)}")
    outdir.mkdir(parents=True, exist_ok=True)
    p = outdir / f"{name}_{corner}.spice"
    text = "\n".join(lines) + "\n"
    if not p.exists() or p.read_text() != text:
        p.write_text(text)
    return p


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$((?:\n\+.*$)*)", netlist.read_text(), re.M | re.I)
    if not m:
        raise ToolError(f"{netlist}: no .subckt {cell}")
    return (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()


def run_deck(deck: Path, timeout: int = 300) -> dict[str, float]:
    """Run ngspice in batch mode; return the .meas values.  A failed measurement is absent."""
    # One OpenMP thread per ngspice (ngspice ignores OMP_NUM_THREADS; its own num_threads, read
    # from .spiceinit, counts): runs are parallel across cells already, and spinning OpenMP
    # threads on a loaded 2-core machine made a 0.3 s run take 6-30 s.
    init = deck.parent / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    r = tools.run(["ngspice", "-b", deck.name], cwd=deck.parent, timeout=timeout, what=f"ngspice {deck}",
                  env={"OMP_NUM_THREADS": "1"})
    out = r.stdout + r.stderr
    deck.with_suffix(".log").write_text(out)
    if re.search(r"(?i)(error|cannot).*\n", out) and "Transient solution failed" in out:
        raise ToolError(f"ngspice {deck}: simulation failed")
    vals = {}
    for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    if "simulation interrupted" in out.lower() or ("tran" in deck.read_text() and "Total analysis time" not in out
                                                   and "No. of Data Rows" not in out):
        raise ToolError(f"ngspice {deck}: did not complete:\n{out[-600:]}")
    return vals
