"""LVS: netgen against the hand-written schematic, and the port-list comparison of cells without
devices (netgen skips an empty cell).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tools
from ..spice import ngspice as spice
from ..tools import ToolError

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------ LVS
@dataclass
class LvsResult:
    match: bool
    why: list
    report: Path


def lvs(layout_netlist: Path, schematic: Path, cell: str, workdir: Path) -> LvsResult:
    workdir.mkdir(parents=True, exist_ok=True)
    if not schematic.exists():
        raise ToolError(f"LVS of {cell}: schematic {schematic} not found")
    setup = tools.pdk() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    report = (workdir / f"{cell}.lvs.out").resolve()
    jf = report.with_suffix(".json")
    for p in (report, jf):
        if p.exists():
            p.unlink()
    r = tools.run(["netgen", "-batch", "lvs", f"{layout_netlist.resolve()} {cell}", f"{schematic.resolve()} {cell}",
                   str(setup), str(report), "-json"], cwd=workdir, what=f"netgen LVS of {cell}")
    (workdir / f"{cell}.netgen.log").write_text(r.stdout + r.stderr)
    if not report.exists():
        raise ToolError(f"netgen LVS of {cell} wrote no report: {(r.stdout + r.stderr)[-400:]}")
    return LvsResult(*lvs_verdict(report), report)


def lvs_verdict(report: Path) -> tuple[bool, list]:
    """Match only if every sign agrees: netgen can print 'match uniquely' with property or pin
    errors, and its JSON can show equal counts for a cut contact (only the pins differ)."""
    txt = report.read_text()
    why = []
    finals = re.findall(r"^Final result:\s*(.*)$", txt, re.M)
    if not finals or finals[-1].strip() != "Circuits match uniquely.":
        why.append("final: " + (finals[-1] if finals else "none"))
    for bad in ("Property errors were found", "failed pin matching", "Netlists do not match"):
        if bad in txt:
            why.append(bad)
    jf = report.with_suffix(".json")
    if jf.exists():
        top = json.loads(jf.read_text())[-1]
        d, n = top.get("devices", [0, 1]), top.get("nets", [0, 1])
        if d[0] != d[1]:
            why.append(f"device counts differ {d}")
        if n[0] != n[1]:
            why.append(f"net counts differ {n}")
        if top.get("badnets"):
            why.append("badnets")
        if top.get("badelements"):
            why.append("badelements")
        if top.get("properties"):
            why.append(f"property mismatches: {top['properties']}")
        pins = top.get("pins", [[], []])
        if sorted(pins[0]) != sorted(pins[1]) or any("no matching pin" in p for l in pins for p in l):
            why.append(f"pins: {pins}")
    else:
        why.append("no JSON report")
    return (not why), why



def ports_only_lvs(layout_netlist: Path, schematic: Path, cell: str) -> LvsResult:
    """Cells without devices (fill): netgen skips a cell with no elements ('Not checked'), so
    compare what there is: no devices on either side and the same set of distinct ports
    (a short merges two ports into one net, which this catches)."""
    lay = spice.subckt_ports(layout_netlist, cell)
    sch = spice.subckt_ports(schematic, cell)
    why = []
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", layout_netlist.read_text(), re.M | re.S | re.I)
    if body and re.search(r"^[XMRCD]", body.group(0), re.M | re.I):
        why.append("layout has devices")
    if sorted(lay) != sorted(sch):
        why.append(f"ports differ: layout {sorted(lay)} schematic {sorted(sch)}")
    return LvsResult(not why, why, layout_netlist)
