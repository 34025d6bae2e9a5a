"""The edgeslice12t OpenROAD platform (derived from ORFS's sky130hd at build time) and the es_block
flow: a small routed block that uses every cell, checked in DRC, LVS, timing and simulation.

Platform (build/platform/edgeslice12t/, never committed).  Only what differs from sky130hd is
written here; everything else is read from $FLOW_HOME/platforms/sky130hd when the platform is made:
  config.mk          sky130hd's, with our LEF/Liberty/GDS/CDL, site, tap, tie, fill, buffer and
                     clock-buffer cells in place of the kit's, and the kit's cell-specific mapping
                     files dropped (no sky130_fd_sc_hd cell is named anywhere in the platform)
  make_tracks.tcl    li1 and met1 from our pin grid (edgeslice.template / rules), met2..met5 as sky130hd
  tapcell.tcl        es12t_tap; -distance from latchup.tap_pitch (see tap_distance())
  pdn.tcl            sky130hd's, with the met1 followpins at our rail width and row pitch
  lef/edgeslice12t.tlef  sky130hd's tech LEF with SITE es12t (template SW x H) added after its sites
                     (ORFS reads one TECH_LEF and one SC_LEF; the site must precede the cells)
  edgeslice12t.lyt   sky130hd's KLayout tech (layer map), reading our LEFs
  lef/ lib/ gds/ cdl/  our views: the cell LEF, the three Liberty corners, the library GDS built
                     from source (edgeslice.library.build_all), the CDL
  setRC.tcl          sky130hd's, plus: no es12t cell is a clock-only buffer for the resizer (see
                     setrc_text(); ORFS sources it before every resizer and CTS step)
  fastroute.tcl, rcx_patterns.rules, fill.json, *.lyp: copied from sky130hd unchanged

Block (flow/designs/es_block/es_block.v): structural, instances of our cells only; edgeslice
defines ES12T_HAVE_<CELL> for every cell in cells.CELLS so that the `ifdef parts for the sequential
cells switch on when they exist.  OpenROAD Tcl (tcl/or_block.tcl) runs floorplan, pins, taps, PDN,
placement, CTS (when there is a clock), fill, global and detailed routing and RC extraction. Then:
KLayout merges the routed DEF with our cells' GDS (ORFS's def2stream.py), Magic drc(full) and the
kit's KLayout deck check it, Magic extracts it hierarchically and netgen compares it with the
routed netlist (OpenROAD write_cdl, our CDL as masters), OpenSTA reports the timing at tt and ss
on the extracted SPEF, and Icarus runs the testbench on the routed Verilog with our models.
Every verdict is read from the tools' output, never from an exit code.

Findings that shaped the platform (details in README, "Block flow"):
- tapcell -distance d puts a row's taps 2d apart (alternate rows offset by d) and, without an
  endcap master, none at the row start: alternate rows then had 27.6 um from the row start to
  their first tap.  es12t_tap is also the endcap, so every row starts and ends with a tap.
- optimize_mirroring flips cells (MY / R180).  It first found Y-mirrored es12t cells abutting
  input pad to input pad breaking poly.2 and npc.2; the pads now sit template.edge_pad_x in and the
  abutment array checks mirrored neighbours, but the flow still keeps every cell in its row's
  orientation (checked: orientation_problems), the placement that es_block's sign-off covers.
- OpenROAD's resizer counts es12t_clkbuf_* as clock-only buffers (name holds CLKBUF) and then
  has no buffer: CTS stops with RSZ-0022.  setRC.tcl clears the clock-buffer string.
- filler_placement's cells need `global_connect` after it: without, write_cdl wrote their supply
  pins as _unconnected_N nets (the decaps' devices then hang off no rail).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path

from . import cells as _cells, tools
from .library import ROOT, BUILD, LIBNAME
from .primitives import R
from .template import SITE, SW, H, TRACK
from .tools import ToolError

PKG = Path(__file__).resolve().parent
TCL = PKG / "tcl"
KIT = "sky130hd"
PLATFORM = "edgeslice12t"
TOP = "es_block"
DESIGN_DIR = ROOT / "flow" / "designs" / TOP
REPORTS = ROOT / "reports"
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
KIT_TECH_LEF = "lef/sky130_fd_sc_hd.tlef"
TECH_LEF = f"lef/{PLATFORM}.tlef"
# kit files the platform reads (derives from) or copies unchanged
KIT_DERIVED = ("config.mk", "make_tracks.tcl", "pdn.tcl", "setRC.tcl", f"{KIT}.lyt", KIT_TECH_LEF)
KIT_COPIED = ("fastroute.tcl", "rcx_patterns.rules", "fill.json", f"{KIT}.lyp")
FILL_ORDER = ("es12t_decap_x8", "es12t_decap_x4", "es12t_fill_x4", "es12t_fill_x2", "es12t_fill_x1")
CLKBUFS = ("es12t_clkbuf_x2", "es12t_clkbuf_x4", "es12t_clkbuf_x8")


# ------------------------------------------------------------------ finding things
def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise ToolError("FLOW_HOME is not set: export FLOW_HOME=<OpenROAD-flow-scripts flow folder> (holds platforms/sky130hd)")
    return Path(fh)


def kit_platform() -> Path:
    kit = flow_home() / "platforms" / KIT
    for f in KIT_DERIVED + KIT_COPIED:
        if not (kit / f).is_file():
            raise ToolError(f"{kit / f}: not found; FLOW_HOME={flow_home()} must hold the ORFS platforms/{KIT}")
    return kit


def lib_files() -> dict[str, Path]:
    libs = {c: ROOT / "lib" / "lib" / f"{LIBNAME}__{v}.lib" for c, v in CORNERS.items()}
    for c, p in libs.items():
        if not p.is_file():
            raise ToolError(f"{p}: Liberty view missing (corner {c}); run `make lib`")
        head = p.read_text()[:4000]
        if not re.search(rf'library\s*\(\s*"?{LIBNAME}__{CORNERS[c]}"?\s*\)', head):
            raise ToolError(f"{p}: not a Liberty library named {LIBNAME}__{CORNERS[c]}")
    return libs


# ------------------------------------------------------------------ platform: text derived from sky130hd
def _f(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if v else "0"


def tap_distance() -> float:
    """The -distance of OpenROAD's `tapcell`.  tapcell places a row's taps 2 x distance apart
    and offsets alternate rows by distance (checkerboard; OpenROAD's tap module: "distance
    between each tapcell in the checkerboard"), so the tap-to-tap distance within a row is
    2 x distance.  Our rule is latchup.tap_pitch (27.6 um, every diffusion within 14 um of a tap
    on one side): distance = tap_pitch / 2, rounded down to whole sites.  block() measures the
    placed taps and fails if any row has two taps (or a row end and a tap) further apart."""
    return math.floor(R.latchup.tap_pitch / 2 / SW + 1e-9) * SW


def make_tracks_text(kit_text: str, where: str = "make_tracks.tcl") -> str:
    """li1 and met1 from our pin grid; the higher layers' lines from sky130hd unchanged."""
    t = R.template
    ours = {"li1": (t.pin_x_offset, SW, t.pin_y_offset, TRACK),
            "met1": (TRACK / 2, TRACK, t.pin_y_offset, TRACK)}
    out, seen = [f"# {PLATFORM} routing tracks: li1 and met1 from edgeslice (template pin grid: li1 on",
                 f"# site centres x = {_f(t.pin_x_offset)} + {_f(SW)} i, met1 tracks y = {_f(t.pin_y_offset)} + {_f(TRACK)} j, "
                 f"12 per {_f(H)} um row);",
                 f"# met2 and up as $FLOW_HOME/platforms/{KIT}/make_tracks.tcl."], set()
    for line in kit_text.splitlines():
        m = re.match(r"\s*make_tracks\s+(\S+)\s", line)
        if m and m.group(1) in ours:
            xo, xp, yo, yp = ours[m.group(1)]
            line = f"make_tracks {m.group(1)} -x_offset {_f(xo)} -x_pitch {_f(xp)} -y_offset {_f(yo)} -y_pitch {_f(yp)}"
            seen.add(m.group(1))
        out.append(line)
    if seen != set(ours):
        raise ToolError(f"{where}: no make_tracks line for {', '.join(sorted(set(ours) - seen))}")
    return "\n".join(out) + "\n"


def pdn_text(kit_text: str, where: str = "pdn.tcl") -> str:
    """sky130hd's PDN with the met1 followpins at our rail width and row pitch."""
    pat = re.compile(r"^(add_pdn_stripe .*-layer \{?met1\}? )-width \{?[0-9.]+\}? -pitch \{?[0-9.]+\}?(.*-followpins.*)$", re.M)
    if len(pat.findall(kit_text)) != 1:
        raise ToolError(f"{where}: expected one met1 -followpins add_pdn_stripe line")
    body = pat.sub(lambda m: f"{m.group(1)}-width {{{_f(R.template.rail_w)}}} -pitch {{{_f(2 * H)}}}{m.group(2)}", kit_text)
    return (f"# {PLATFORM} PDN: $FLOW_HOME/platforms/{KIT}/pdn.tcl with the met1 followpins on our\n"
            f"# {_f(R.template.rail_w)} um rails (template.rail_w) at the {_f(H)} um row pitch; straps as {KIT}.\n" + body)


CLOCK_BUFFER_STRING = "NO_CLOCK_ONLY_BUFFER"


def setrc_text(kit_text: str) -> str:
    """sky130hd's setRC.tcl plus one line.  OpenROAD's resizer takes a cell whose name holds its
    clock-buffer string (default CLKBUF, any case) for a clock-only buffer; es12t has only
    es12t_clkbuf_*, so it finds no buffer at all and CTS and repair_timing stop with RSZ-0022
    ("no buffers found").  A string no cell name holds lets it use them."""
    return (kit_text.rstrip("\n") + "\n\n# edgeslice: es12t has clock buffers only; none is clock-only for the resizer\n"
            f"# (its default clock-buffer string CLKBUF matches es12t_clkbuf_*: RSZ-0022 no buffers found)\n"
            f"rsz::set_clock_buffer_string_cmd \"{CLOCK_BUFFER_STRING}\"\n")


def tapcell_text() -> str:
    return (f"# {PLATFORM} taps: es12t_tap, checkerboard.  latchup.tap_pitch = {_f(R.latchup.tap_pitch)} um\n"
            f"# (rules/sky130.yaml, LU.2/LU.3); tapcell puts a row's taps 2 x distance apart, so\n"
            f"# distance = tap_pitch / 2 on the site grid (edgeslice/flow.py tap_distance()).\n"
            f"tapcell \\\n  -distance {_f(tap_distance())} \\\n  -tapcell_master \"$::env(TAP_CELL_NAME)\" \\\n  -endcap_master \"$::env(TAP_CELL_NAME)\"\n")


def site_lef_text() -> str:
    from . import lef
    return lef.site_text()


def tech_lef_text(kit_text: str, where: str = "tlef") -> str:
    """sky130hd's tech LEF with SITE es12t (edgeslice.template SW x H, the text of lib/lef's site
    LEF) after the kit's sites: ORFS reads one TECH_LEF and one SC_LEF, and the site must be known
    before the cell LEF."""
    m = re.search(rf"^SITE {SITE}\n.*?^END {SITE}\n", site_lef_text(), re.M | re.S)
    sites = list(re.finditer(r"^SITE (\w+)\n.*?^END \1\n", kit_text, re.M | re.S))
    if not sites:
        raise ToolError(f"{where}: no SITE in the kit's tech LEF")
    if any(x.group(1) == SITE for x in sites):
        raise ToolError(f"{where}: already defines SITE {SITE}")
    at = sites[-1].end()
    return (kit_text[:at] + f"\n# {PLATFORM}: SITE {SITE} from edgeslice.template ({_f(SW)} x {_f(H)} um), added by edgeslice/flow.py\n"
            + m.group(0) + kit_text[at:])


def _mk_statements(text: str):
    """(variable or None, text) per statement of a make file: `export VAR ...` with its
    continuation lines, or any other line."""
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        j = i
        while lines[j].rstrip().endswith("\\") and j + 1 < len(lines):
            j += 1
        chunk = "\n".join(lines[i:j + 1])
        m = re.match(r"\s*export\s+([A-Z0-9_]+)\s*(\?=|\+=|:=|=)", chunk)
        yield (m.group(1) if m else None), chunk
        i = j + 1


def config_overrides() -> dict[str, str | None]:
    """Variables of sky130hd's config.mk that differ (None: dropped, being kit-cell specific)."""
    lib = "$(PLATFORM_DIR)/lib"
    return {
        "TECH_LEF": f"$(PLATFORM_DIR)/{TECH_LEF}",
        "SC_LEF": f"$(PLATFORM_DIR)/lef/{LIBNAME}.lef",
        "LIB_FILES": f"{lib}/{LIBNAME}__{CORNERS['tt']}.lib $(ADDITIONAL_LIBS)",
        "GDS_FILES": f"$(PLATFORM_DIR)/gds/{LIBNAME}.gds $(ADDITIONAL_GDS)",
        "DONT_USE_CELLS": "",
        "FILL_CELLS": " ".join(FILL_ORDER),
        "TIEHI_CELL_AND_PORT": "es12t_tiehi HI",
        "TIELO_CELL_AND_PORT": "es12t_tielo LO",
        "MIN_BUF_CELL_AND_PORTS": "es12t_clkbuf_x2 A X",
        "LATCH_MAP_FILE": None, "CLKGATE_MAP_FILE": None, "ADDER_MAP_FILE": None,
        "ABC_DRIVER_CELL": "es12t_clkbuf_x2",
        "PLACE_SITE": SITE,
        "TAP_CELL_NAME": "es12t_tap",
        "KLAYOUT_DRC_FILE": None, "KLAYOUT_LVS_FILE": None,
        "CDL_FILE": f"$(PLATFORM_DIR)/cdl/{LIBNAME}.cdl",
        "REMOVE_CELLS_FOR_LEC": "es12t_tap*",
        "PWR_NETS_VOLTAGES": "VDD 1.8", "GND_NETS_VOLTAGES": "VSS 0.0",
    }


def config_added() -> dict[str, str]:
    lib = "$(PLATFORM_DIR)/lib"
    return {
        "CTS_BUF_LIST": " ".join(CLKBUFS),
        "TT_LIB_FILES": f"{lib}/{LIBNAME}__{CORNERS['tt']}.lib",
        "SS_LIB_FILES": f"{lib}/{LIBNAME}__{CORNERS['ss']}.lib",
        "FF_LIB_FILES": f"{lib}/{LIBNAME}__{CORNERS['ff']}.lib",
    }


def config_mk_text(kit_text: str, where: str = "config.mk") -> str:
    over, seen = config_overrides(), set()
    out = [f"# {PLATFORM}: ORFS platform derived from $FLOW_HOME/platforms/{KIT}/config.mk by edgeslice/flow.py.",
           f"# Variables after an 'edgeslice:' comment differ from {KIT}; the rest is {KIT}'s text.", ""]
    for var, chunk in _mk_statements(kit_text):
        if var in over:
            if var in seen:
                continue
            seen.add(var)
            if over[var] is None:
                out.append(f"# edgeslice: {var} dropped ({KIT} cell-specific)")
            else:
                out.append(f"# edgeslice: {var} differs from {KIT}\nexport {var} = {over[var]}")
        else:
            out.append(chunk)
    missing = {k for k, v in over.items() if v is not None} - seen
    if {"TECH_LEF", "SC_LEF", "LIB_FILES", "PLACE_SITE", "TAP_CELL_NAME"} & missing:
        raise ToolError(f"{where}: does not set {', '.join(sorted(missing))}; is it sky130hd's config.mk?")
    out += ["", "# edgeslice: added"]
    out += [f"export {k} = {v}" for k, v in {**{k: over[k] for k in sorted(missing)}, **config_added()}.items()]
    text = "\n".join(out) + "\n"
    bad = re.findall(r"sky130_fd_sc_hd__\w+", text)
    if bad:
        raise ToolError(f"{where}: derived config.mk still names kit cells: {', '.join(sorted(set(bad))[:5])}")
    return text


def lyt_text(kit_text: str, lefs: list[str], where: str = "lyt") -> str:
    if not re.search(r"<lef-files>.*?</lef-files>", kit_text):
        raise ToolError(f"{where}: no <lef-files> element")
    t = re.sub(r"(<lef-files>.*?</lef-files>)+", "".join(f"<lef-files>{l}</lef-files>" for l in lefs), kit_text, count=1)
    return t.replace(f"<layer-properties_file>{KIT}.lyp</layer-properties_file>",
                     f"<layer-properties_file>{PLATFORM}.lyp</layer-properties_file>")


def parse_config_mk(path: Path, platform_dir: Path) -> dict[str, str]:
    """The exported variables of a (derived) config.mk, with $(PLATFORM_DIR)/$(PLATFORM) expanded
    and the other $(...) references (ADDITIONAL_*, empty here) removed."""
    vals: dict[str, str] = {}
    for var, chunk in _mk_statements(path.read_text()):
        if not var:
            continue
        m = re.match(r"\s*export\s+[A-Z0-9_]+\s*(\?=|\+=|:=|=)(.*)$", chunk, re.S)
        v = re.sub(r"\\\n", " ", m.group(2)).split("#", 1)[0]
        v = v.replace("$(PLATFORM_DIR)", str(platform_dir)).replace("$(PLATFORM)", PLATFORM)
        v = re.sub(r"\$\(wildcard ([^)]*)\)", r"\1", v)
        v = " ".join(re.sub(r"\$\([A-Z_]+\)", "", v).split())
        vals[var] = (vals.get(var, "") + " " + v).strip() if m.group(1) == "+=" else v
    return vals


def write_platform(out: Path | None = None, build: Path = BUILD) -> Path:
    """Make build/platform/edgeslice12t from sky130hd (read at run time) and our views."""
    from . import library
    out = out or build / "platform" / PLATFORM
    kit = kit_platform()
    libs = lib_files()
    site_lef = ROOT / "lib" / "lef" / f"{SITE}_site.lef"
    cell_lef = ROOT / "lib" / "lef" / f"{LIBNAME}.lef"
    cdl = ROOT / "lib" / "cdl" / f"{LIBNAME}.cdl"
    for p in (site_lef, cell_lef, cdl):
        if not p.is_file():
            raise ToolError(f"{p}: view missing; run `make views`")
    if site_lef.read_text() != site_lef_text():
        raise ToolError(f"{site_lef}: differs from edgeslice.template ({SITE} {SW} x {H}); run `make views`")
    check_views(cell_lef, cdl, libs)
    if out.exists():
        shutil.rmtree(out)
    for d in ("lef", "lib", "gds", "cdl"):
        (out / d).mkdir(parents=True, exist_ok=True)
    library.build_all(out=build)
    shutil.copy(build / "gds" / f"{LIBNAME}.gds", out / "gds" / f"{LIBNAME}.gds")
    for f in KIT_COPIED:
        dst = out / (f if f != f"{KIT}.lyp" else f"{PLATFORM}.lyp")
        shutil.copy(kit / f, dst)
    (out / TECH_LEF).write_text(tech_lef_text((kit / KIT_TECH_LEF).read_text(), str(kit / KIT_TECH_LEF)))
    shutil.copy(cell_lef, out / "lef" / f"{LIBNAME}.lef")
    for p in libs.values():
        shutil.copy(p, out / "lib" / p.name)
    shutil.copy(cdl, out / "cdl" / cdl.name)
    (out / "make_tracks.tcl").write_text(make_tracks_text((kit / "make_tracks.tcl").read_text(), str(kit / "make_tracks.tcl")))
    (out / "pdn.tcl").write_text(pdn_text((kit / "pdn.tcl").read_text(), str(kit / "pdn.tcl")))
    (out / "tapcell.tcl").write_text(tapcell_text())
    (out / "setRC.tcl").write_text(setrc_text((kit / "setRC.tcl").read_text()))
    (out / "config.mk").write_text(config_mk_text((kit / "config.mk").read_text(), str(kit / "config.mk")))
    (out / f"{PLATFORM}.lyt").write_text(lyt_text((kit / f"{KIT}.lyt").read_text(),
                                                  [TECH_LEF, f"lef/{LIBNAME}.lef"], str(kit / f"{KIT}.lyt")))
    return out


def check_views(cell_lef: Path, cdl: Path, libs: dict[str, Path], names=None) -> None:
    """Every cell of cells.CELLS is in each committed view the platform uses (Liberty: cells with
    pins or devices; fill and tap cells have none there)."""
    names = list(names or _cells.CELLS)
    bb = ROOT / "lib" / "verilog" / f"{LIBNAME}_bb.v"
    found = {cell_lef: set(re.findall(r"^MACRO (\S+)", cell_lef.read_text(), re.M)),
             cdl: set(re.findall(r"^\.subckt\s+(\S+)", cdl.read_text(), re.M | re.I)),
             bb: set(re.findall(r"^module (\w+)", bb.read_text(), re.M)) if bb.is_file() else set()}
    for p, have in found.items():
        miss = [n for n in names if n not in have]
        if miss:
            raise ToolError(f"{p}: no {', '.join(miss)} (edgeslice/cells.py has them); run `make views`")
    for c, p in libs.items():
        have = set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', p.read_text(), re.M))
        miss = [n for n in names if n not in have and _cells.CELLS[n].kind not in ("fill", "tap")]
        if miss:
            raise ToolError(f"{p}: no {', '.join(miss)} (edgeslice/cells.py has them); run `make lib`")


# ------------------------------------------------------------------ the block's netlist
def defines(names=None) -> list[str]:
    """ES12T_HAVE_<CELL> for every cell of the library (switches the `ifdef parts of es_block.v)."""
    return [f"ES12T_HAVE_{n.upper()}" for n in (names or _cells.CELLS)]


def preprocess(src: Path, out: Path, names=None) -> str:
    """es_block.v with the library's defines applied (Icarus -E): OpenROAD's reader has no
    preprocessor.  Refuses a netlist naming a cell the library lacks (a kit cell, say) and a
    library cell the block does not use (taps excepted: the flow inserts them)."""
    if not src.is_file():
        raise ToolError(f"{src}: block Verilog not found")
    out.parent.mkdir(parents=True, exist_ok=True)
    r = tools.run(["iverilog", "-E", *[f"-D{d}" for d in defines(names)], "-o", str(out), str(src)],
                  what=f"Icarus preprocessing of {src}")
    if r.returncode != 0 or not out.exists():
        msg = " ".join((r.stdout + r.stderr).split())[:300]
        raise ToolError(f"{src}: Icarus cannot read it: {msg}")
    # elaborate against the library's blackboxes: syntax, unknown masters, wrong pin names
    bb = ROOT / "lib" / "verilog" / f"{LIBNAME}_bb.v"
    r = tools.run(["iverilog", "-g2012", "-t", "null", "-s", TOP, *[f"-D{d}" for d in defines(names)], str(bb), str(src)],
                  what=f"Icarus elaboration of {src}")
    msg = r.stdout + r.stderr
    if r.returncode != 0:
        unknown = sorted(set(re.findall(r"Unknown module type: (\S+)", msg)))
        if unknown:
            raise ToolError(f"{src}: instantiates {', '.join(unknown)}, not cells of {LIBNAME}")
        first = next((l for l in msg.splitlines() if "error" in l.lower() or str(src.name) in l), msg.strip()[:200])
        raise ToolError(f"{src}: does not elaborate with the {LIBNAME} cells: {first.strip()}")
    text = out.read_text()
    names = list(names or _cells.CELLS)
    mods = modules(text)
    if TOP not in mods:
        raise ToolError(f"{src}: no module {TOP}")
    used = flat_masters(mods)
    unknown = sorted({m for m in used if m not in names})
    if unknown:
        raise ToolError(f"{src}: instantiates {', '.join(unknown)}, not cells of {LIBNAME}")
    missing = [n for n in names if n not in used and _cells.CELLS[n].kind != "tap"]
    if missing:
        raise ToolError(f"{src}: does not use {', '.join(missing)}; add an instance (inside `ifdef ES12T_HAVE_<CELL>`)")
    return text


def modules(text: str) -> dict[str, list[tuple[str, str]]]:
    """module -> [(master, instance)] of a structural netlist."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    mods = {}
    for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", body, re.S):
        insts = []
        for i in re.finditer(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", m.group(2), re.M):
            if i.group(1) not in ("input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"):
                insts.append((i.group(1), i.group(2)))
        mods[m.group(1)] = insts
    return mods


def flat_masters(mods: dict, top: str = TOP) -> list[str]:
    """Library masters of the flattened top, one entry per leaf instance."""
    out = []
    for master, _ in mods[top]:
        out += flat_masters(mods, master) if master in mods else [master]
    return out


def ports(text: str, module: str = TOP) -> dict[str, tuple[str, int]]:
    """port name -> (direction, width) of `module`."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", body, re.S)
    out = {}
    for m in re.finditer(r"\b(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_]\w*)", m.group(1) if m else ""):
        w = abs(int(m.group(2)) - int(m.group(3))) + 1 if m.group(2) else 1
        out[m.group(4)] = (m.group(1), w)
    return out


def lef_sizes() -> dict[str, tuple[float, float]]:
    from . import lef
    p = ROOT / "lib" / "lef" / f"{LIBNAME}.lef"
    macros = lef.parse_lef(p.read_text(), str(p))
    sizes = {}
    for n, m in macros.items():
        w, _, h = m.props.get("SIZE", "0 BY 0").split()
        sizes[n] = (float(w), float(h))
    return sizes


def strap_extent(pdn: str) -> dict[str, float]:
    """Core extent (um) each strap layer of a pdn.tcl needs for one VDD/VSS pair: offset + half
    a pitch (where pdngen puts the second net) + the width."""
    need = {}
    for m in re.finditer(r"^add_pdn_stripe .*-layer \{?(\w+)\}? -width \{?([0-9.]+)\}? -pitch \{?([0-9.]+)\}? -offset \{?([0-9.]+)\}?\s*$",
                         pdn, re.M):
        w, p, o = map(float, m.group(2, 3, 4))
        need[m.group(1)] = o + p / 2 + w
    return need


def floorplan(masters: list[str], pdn: str, util: float = 0.5) -> tuple[str, str, dict]:
    """Die and core (um, 'x0 y0 x1 y1'): whole es12t rows, the core width on the site grid; at
    least the extent the PDN's vertical (met4) and horizontal (met5) straps need and one tap pitch
    (two taps in a row); margins of 4 um (x) and one row (y) for the pins outside the core."""
    sizes = lef_sizes()
    tapw = sizes["es12t_tap"][0]
    area = sum(sizes[m][0] * sizes[m][1] for m in masters)
    need = strap_extent(pdn)
    min_w = max([R.latchup.tap_pitch + tapw, *(v for k, v in need.items() if k == "met4")]) + 1.0
    min_h = max([H, *(v for k, v in need.items() if k == "met5")]) + 1.0
    rows = math.ceil(min_h / H)
    width = area / util / (rows * H)
    width += 2 * tapw * math.ceil(width / R.latchup.tap_pitch + 1)
    sites = math.ceil(max(width, min_w) / SW)
    mx = math.ceil(4.0 / SW) * SW
    my = H
    x1, y1 = mx + sites * SW, my + rows * H
    f = lambda *v: " ".join(f"{a:.3f}" for a in v)
    return f(0, 0, x1 + mx, y1 + my), f(mx, my, x1, y1), {"sites": sites, "rows": rows, "cell_area": area}


# ------------------------------------------------------------------ OpenROAD
@dataclass
class Layout:
    ok: bool
    problems: list = field(default_factory=list)
    insts: dict = field(default_factory=dict)       # name -> (master, x, y, orient)
    rows: list = field(default_factory=list)        # (name, orient, x0, x1, y)
    figures: dict = field(default_factory=dict)
    clock: str = ""
    seconds: float = 0.0


def openroad(work: Path, platform: Path, netlist: Path, clock: str, die: str, core: str,
             density: float = 0.6) -> Layout:
    work, platform = work.resolve(), platform.resolve()
    cfg = parse_config_mk(platform / "config.mk", platform)
    env = {k: cfg[k] for k in ("TECH_LEF", "SC_LEF", "LIB_FILES", "PLACE_SITE", "TAP_CELL_NAME", "FILL_CELLS",
                               "CTS_BUF_LIST", "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER", "MIN_CLK_ROUTING_LAYER",
                               "IO_PLACER_H", "IO_PLACER_V", "RCX_RULES", "CDL_FILE")}
    env.update({"PLATFORM_DIR": platform, "VERILOG": netlist.resolve(), "TOP": TOP, "DIE": die, "CORE": core,
                "PLACE_DENSITY": density, "CLOCK_PORT": clock, "NUM_CORES": tools.cores(),
                "CTS_ROOT_BUF": cfg["CTS_BUF_LIST"].split()[-1]})
    t0 = time.monotonic()
    r = tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(TCL / "or_block.tcl")], cwd=work, env=env,
                  timeout=1800, what="OpenROAD flow of es_block")
    out = r.stdout + r.stderr
    (work / "openroad.log").write_text(out)
    res = Layout(False, clock=clock, seconds=time.monotonic() - t0)
    bad = res.problems
    m = re.search(r"^OPENROAD_FAIL: (.*)$", out, re.M)
    if m:
        bad.append(m.group(1)[:300])
    if not re.search(r"^OPENROAD_OK$", out, re.M):
        bad.append(f"OpenROAD did not finish (log {work / 'openroad.log'})")
    bad += [l.strip() for l in re.findall(r"^.*\[ERROR [^\]]*\].*$", out, re.M)]
    for m in re.finditer(r"^FIG (\S+) (.*)$", out, re.M):
        res.figures[m.group(1)] = m.group(2).strip()
    for m in re.finditer(r"^INST (\S+) (\S+) x=(\S+) y=(\S+) orient=(\S+) status=(\S+)$", out, re.M):
        res.insts[m.group(1)] = (m.group(2), float(m.group(3)), float(m.group(4)), m.group(5))
    for m in re.finditer(r"^ROW (\S+) orient=(\S+) x0=(\S+) x1=(\S+) y=(\S+)$", out, re.M):
        res.rows.append((m.group(1), m.group(2), float(m.group(3)), float(m.group(4)), float(m.group(5))))
    m = re.search(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", out, re.M)
    if m:
        res.figures["design_area_um2"] = float(m.group(1))
        res.figures["utilisation_pct"] = float(m.group(2))
    res.figures["openroad_s"] = round(res.seconds, 1)
    v = re.findall(r"Number of violations = (\d+)", out)
    if v:
        res.figures["route_drc"] = str(max(int(res.figures.get("route_drc", 0)), int(v[-1])))
    else:
        bad.append("detailed router reported no violation count")
    if "route_drc" in res.figures and int(res.figures["route_drc"]) != 0:
        bad.append(f"detailed router left {res.figures['route_drc']} violations (route_drc.rpt)")
    for f in (f"{TOP}.def", f"{TOP}.spef", f"{TOP}.routed.v", f"{TOP}.cdl"):
        if not (work / f).exists():
            bad.append(f"OpenROAD wrote no {f}")
    res.ok = not bad
    return res


def tap_gaps(lay: Layout, tap: str = "es12t_tap") -> dict:
    """Per row: the largest distance between neighbouring taps (origin to origin) and from each
    row end to the nearest tap's edge.  The rule: tap-to-tap <= latchup.tap_pitch, row end to tap
    <= tap_pitch / 2 (the same 'every diffusion within half a pitch' guarantee)."""
    sizes = lef_sizes()
    tw = sizes[tap][0]
    worst_pitch, worst_end, bad = 0.0, 0.0, []
    for name, orient, x0, x1, y in lay.rows:
        xs = sorted(x for m, x, yy, o in lay.insts.values() if m == tap and abs(yy - y) < 1e-6)
        if not xs:
            bad.append(f"row {name}: no tap")
            continue
        gaps = [b - a for a, b in zip(xs, xs[1:])]
        ends = [xs[0] - x0, x1 - (xs[-1] + tw)]
        worst_pitch = max([worst_pitch, *gaps])
        worst_end = max([worst_end, *ends])
    if worst_pitch > R.latchup.tap_pitch + 1e-6:
        bad.append(f"taps {worst_pitch:.2f} um apart > latchup.tap_pitch {R.latchup.tap_pitch}")
    if worst_end > R.latchup.tap_pitch / 2 + 1e-6:
        bad.append(f"a row end {worst_end:.2f} um from its nearest tap > tap_pitch/2 {R.latchup.tap_pitch / 2}")
    return {"max_tap_to_tap_um": round(worst_pitch, 3), "max_row_end_to_tap_um": round(worst_end, 3), "problems": bad}


def orientation_problems(lay: Layout, tap: str = "es12t_tap") -> list[str]:
    """Cells other than taps must sit in their row's orientation (R0 rows: R0, MX rows: MX): the flow
    does not run optimize_mirroring, so any other orientation means the flow changed (see README, flow)."""
    rows = {round(y, 3): o for _, o, _, _, y in lay.rows}
    bad = []
    for n, (m, x, y, o) in lay.insts.items():
        if m != tap and rows.get(round(y, 3)) != o:
            bad.append(f"{n} ({m}) placed {o} on a {rows.get(round(y, 3))} row")
    return bad


# ------------------------------------------------------------------ GDS merge, DRC, LVS
def merge_gds(work: Path, platform: Path) -> Path:
    """The routed DEF with our cells' GDS, by ORFS's def2stream.py in KLayout (what the ORFS
    flow does with GDS_FILES); the KLayout tech gets absolute LEF paths for this run."""
    work, platform = work.resolve(), platform.resolve()
    script = flow_home() / "util" / "def2stream.py"
    if not script.is_file():
        raise ToolError(f"{script}: not found; FLOW_HOME={flow_home()} must be the ORFS flow folder")
    lyt = work / "klayout.lyt"
    lyt.write_text(lyt_text((platform / f"{PLATFORM}.lyt").read_text(),
                            [str(platform / TECH_LEF), str(platform / "lef" / f"{LIBNAME}.lef")],
                            str(platform / f"{PLATFORM}.lyt")))
    out = work / f"{TOP}.gds"
    if out.exists():
        out.unlink()
    cfg = parse_config_mk(platform / "config.mk", platform)
    r = tools.run(["klayout", "-zz", "-r", str(script), "-rd", f"tech_file={lyt.resolve()}", "-rd", "layer_map=",
                   "-rd", f"in_def={(work / f'{TOP}.def').resolve()}", "-rd", f"design_name={TOP}",
                   "-rd", f"in_files={cfg['GDS_FILES']}", "-rd", "seal_file=", "-rd", f"out_file={out.resolve()}"],
                  cwd=work, what="KLayout GDS merge of es_block")
    log = r.stdout + r.stderr
    (work / "merge.log").write_text(log)
    errs = re.findall(r"^\[ERROR\].*$", log, re.M) + re.findall(r"^.*Invalid via name.*$", log, re.M)[:3]
    if errs or not out.exists() or "All LEF cells have matching GDS/OAS cells" not in log:
        raise ToolError(f"{work / f'{TOP}.def'}: GDS merge failed: {(errs or [log[-300:]])[0]}")
    return out


def extract_lvs(gds: Path, outdir: Path) -> Path:
    """Magic hierarchical extraction of the merged block (one .subckt per cell)."""
    from . import verification
    return verification.extract(gds, TOP, outdir, mode="block")["lvs"]


def lvs_schematic(work: Path, platform: Path) -> Path:
    """The routed netlist (OpenROAD write_cdl) with our cells' CDL in front of it."""
    work, platform = work.resolve(), platform.resolve()
    cfg = parse_config_mk(platform / "config.mk", platform)
    lib = Path(cfg["CDL_FILE"])
    top = work / f"{TOP}.cdl"
    text = top.read_text()
    if not re.search(rf"^\.SUBCKT\s+{TOP}\b", text, re.M | re.I):
        raise ToolError(f"{top}: no .SUBCKT {TOP} in OpenROAD's CDL")
    out = work / "lvs" / f"{TOP}.schematic.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lib.read_text() + "\n* ---- routed netlist, OpenROAD write_cdl\n" + text)
    return out


# ------------------------------------------------------------------ timing
@dataclass
class Timing:
    ok: bool
    clocked: bool
    paths: dict = field(default_factory=dict)      # corner -> {output: (max ns, min ns)}
    slack: dict = field(default_factory=dict)      # corner -> {"setup": ns, "hold": ns}
    problems: list = field(default_factory=list)


def sta(work: Path, platform: Path, clock: str, period: float = 10.0, io_delay: float = 0.2,
        in_slew: float = 0.1, out_load_pf: float = 0.005) -> Timing:
    """OpenSTA at tt and ss with the SPEF.  With a clock: period 10 ns, input and output delays
    io_delay x period (ORFS / OpenLane's 20 %); setup and hold slack must not be negative."""
    work, platform = work.resolve(), platform.resolve()
    libs = {c: platform / "lib" / f"{LIBNAME}__{CORNERS[c]}.lib" for c in ("tt", "ss")}
    env = {"CORNERS": " ".join(f"{c} {p}" for c, p in libs.items()), "VERILOG": (work / f"{TOP}.routed.v").resolve(),
           "TOP": TOP, "SPEF": (work / f"{TOP}.spef").resolve(), "CLOCK_PORT": clock, "PERIOD": period,
           "IO_DELAY": io_delay,
           "IN_SLEW": in_slew, "OUT_LOAD": out_load_pf}
    r = tools.run(["sta", "-exit", "-no_init", "-no_splash", str(TCL / "sta_block.tcl")], cwd=work, env=env,
                  what="OpenSTA of es_block")
    out = r.stdout + r.stderr
    (work / "sta.log").write_text(out)
    t = Timing(False, bool(clock))
    m = re.search(r"^STA_FAIL: (.*)$", out, re.M)
    if m:
        t.problems.append(m.group(1))
    if not re.search(r"^STA_OK$", out, re.M):
        t.problems.append(f"OpenSTA did not finish (log {work / 'sta.log'})")
    t.problems += re.findall(r"^Error.*$", out, re.M)
    if not re.search(r"Found 0 unannotated drivers|Found \d+ unannotated drivers\.\n(\s+(VDD|VSS)\n)*Found 0 partially", out):
        t.problems.append("SPEF does not annotate every signal net")
    for m in re.finditer(r"^PATH (\S+) (max|min) (\S+) (\S+)$", out, re.M):
        c, k, o, v = m.groups()
        d = t.paths.setdefault(c, {}).setdefault(o, [None, None])
        d[0 if k == "max" else 1] = float(v)
    for m in re.finditer(r"^SLACK (\S+) (max|min) (\S+) (\S+)$", out, re.M):
        c, k, _, v = m.groups()
        key = "setup" if k == "max" else "hold"
        s = t.slack.setdefault(c, {})
        s[key] = min(s.get(key, float("inf")), float(v))
    for c in libs:
        if not t.paths.get(c):
            t.problems.append(f"no path delays at {c}")
        if clock and not all(k in t.slack.get(c, {}) for k in ("setup", "hold")):
            t.problems.append(f"no setup/hold slack at {c}")
        for k, v in t.slack.get(c, {}).items():
            if v < 0:
                t.problems.append(f"{k} violated at {c}: slack {v:.3f} ns")
    t.ok = not t.problems
    return t


# ------------------------------------------------------------------ gate-level simulation
@dataclass
class Sim:
    ok: bool
    checks: int
    errors: int
    detail: str


def simulate(work: Path, netlist: Path, power_pins: bool = False, names=None) -> Sim:
    """Icarus: our Verilog models + the routed netlist + es_block_tb.v (with the block's defines;
    with power_pins, the models' USE_POWER_PINS and the block's VDD/VSS driven by the testbench)."""
    tb = DESIGN_DIR / f"{TOP}_tb.v"
    models = ROOT / "lib" / "verilog" / f"{LIBNAME}.v"
    for p in (tb, models, netlist):
        if not p.is_file():
            raise ToolError(f"{p}: not found")
    d = work / "sim"
    d.mkdir(parents=True, exist_ok=True)
    tag = "pg" if power_pins else "plain"
    defs = [*defines(names)] + (["USE_POWER_PINS", "ES_TB_POWER"] if power_pins else [])
    vvp = d / f"tb_{tag}.vvp"
    r = tools.run(["iverilog", "-g2012", "-Ttyp", *[f"-D{x}" for x in defs], "-o", str(vvp), str(models),
                   str(netlist), str(tb)], cwd=d, what="Icarus compile of the es_block testbench")
    if r.returncode != 0 or not vvp.exists():
        return Sim(False, 0, 1, "compile: " + " ".join((r.stdout + r.stderr).split())[:300])
    r = tools.run(["vvp", "-n", str(vvp)], cwd=d, what="Icarus run of the es_block testbench", timeout=300)
    out = r.stdout + r.stderr
    (d / f"tb_{tag}.log").write_text(out)
    m = re.search(r"^TB_DONE checks=(\d+) errors=(\d+)", out, re.M)
    if not m:
        return Sim(False, 0, 1, "testbench did not finish: " + out[-300:])
    fails = re.findall(r"^TB_FAIL.*$", out, re.M)
    n, e = int(m.group(1)), int(m.group(2))
    ok = e == 0 and not fails and n > 0
    return Sim(ok, n, e, "; ".join(fails[:3]) if fails else f"{n} checks passed")


# ------------------------------------------------------------------ the same platform under ORFS's Makefile
@dataclass
class Orfs:
    ok: bool
    problems: list = field(default_factory=list)
    gds: str = ""
    cells: dict = field(default_factory=dict)
    magic_drc: int = -1
    klayout_drc: int = -1
    seconds: float = 0.0


def sdc_text(clock: str, period: float = 10.0, io_delay: float = 0.2) -> str:
    name = "clk" if clock else "vclk"
    src = f" [get_ports {clock}]" if clock else ""
    io = io_delay * period
    inputs = "[all_inputs -no_clocks]" if clock else "[all_inputs]"
    return (f"# es_block constraints for the ORFS run (edgeslice/flow.py); {'virtual clock: no sequential cell yet' if not clock else 'clock ' + clock}\n"
            f"create_clock -name {name} -period {period}{src}\n"
            f"set_input_delay {io:g} -clock {name} {inputs}\n"
            f"set_output_delay {io:g} -clock {name} [all_outputs]\n")


def orfs(work: Path, platform: Path, netlist: Path, clock: str, die: str, core: str) -> Orfs:
    """ORFS's own Makefile on the derived platform (SYNTH_NETLIST_FILES: no synthesis), from
    floorplan to the merged 6_final.gds.  A check that the platform is a working ORFS platform;
    the block's sign-off layout is the Tcl flow's (ORFS's resizer swaps cell sizes)."""
    from . import verification
    work, platform = work.resolve(), platform.resolve()
    d = work / "orfs"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{TOP}.sdc").write_text(sdc_text(clock))
    (d / "config.mk").write_text(
        f"# es_block on {PLATFORM} through ORFS's Makefile; written by edgeslice/flow.py\n"
        f"export PLATFORM = {PLATFORM}\nexport DESIGN_NAME = {TOP}\nexport DESIGN_NICKNAME = {TOP}\n"
        f"export SYNTH_NETLIST_FILES = {netlist.resolve()}\nexport SDC_FILE = {d / (TOP + '.sdc')}\n"
        f"export DIE_AREA = {die}\nexport CORE_AREA = {core}\nexport PLACE_DENSITY = 0.6\n")
    t0 = time.monotonic()
    r = tools.run(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={d / 'config.mk'}",
                   f"PLATFORM_DIR={platform}", f"WORK_HOME={d}", f"NUM_CORES={tools.cores()}"],
                  cwd=d, env={"TMPDIR": "/tmp", "FLOW_HOME": flow_home()}, timeout=1800, what="ORFS Makefile on es_block")
    res = Orfs(False, seconds=round(time.monotonic() - t0, 1))
    log = r.stdout + r.stderr
    (d / "make.log").write_text(log)
    gds = d / "results" / PLATFORM / TOP / "base" / "6_final.gds"
    if r.returncode != 0 or not gds.exists():
        errs = re.findall(r"^.*(?:\[ERROR [^\]]*\]|^Error:).*$", log, re.M)
        res.problems.append(f"ORFS did not reach 6_final.gds: {(errs or [log[-300:].strip()])[0]} (log {d / 'make.log'})")
        return res
    res.gds = str(gds)
    v = (d / "results" / PLATFORM / TOP / "base" / "6_final.v").read_text()
    for m in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", v, re.M):
        if m not in ("module", "input", "output", "inout", "wire"):
            res.cells[m] = res.cells.get(m, 0) + 1
    kit = [m for m in res.cells if not m.startswith("es12t_")]
    if kit:
        res.problems.append(f"ORFS netlist holds cells not of {LIBNAME}: {', '.join(sorted(kit))}")
    md = verification.magic_drc(gds, TOP, d / "drc")
    kd = verification.klayout_drc(gds, TOP, d / "drc", threads=tools.cores())
    res.magic_drc, res.klayout_drc = md.count, kd.count
    if md.count or kd.count:
        res.problems.append(f"ORFS layout DRC: Magic {md.count} {md.rules}, KLayout {kd.count} {kd.rules}")
    res.ok = not res.problems
    return res


# ------------------------------------------------------------------ the whole flow
@dataclass
class BlockResult:
    ok: bool = False
    problems: list = field(default_factory=list)
    cells: dict = field(default_factory=dict)          # master -> count in the routed block
    unused: list = field(default_factory=list)         # library cells not in the block
    figures: dict = field(default_factory=dict)
    taps: dict = field(default_factory=dict)
    magic_drc: int = -1
    magic_rules: dict = field(default_factory=dict)
    klayout_drc: int = -1
    klayout_rules: dict = field(default_factory=dict)
    lvs_match: bool = False
    lvs_why: list = field(default_factory=list)
    timing: dict = field(default_factory=dict)
    sim: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    clock: str = ""
    orfs: dict = field(default_factory=dict)


def preflight():
    tools.pdk()
    for t in ("openroad", "sta", "magic", "netgen", "klayout", "iverilog", "vvp", "yosys", "make"):
        tools.need(t)
    kit_platform()
    lib_files()


def block(work: Path = BUILD / "block", build: Path = BUILD, reports: Path | None = REPORTS,
          names=None, src: Path | None = None, with_orfs: bool = True) -> BlockResult:
    """Platform, layout, merge, DRC, LVS, timing, simulation; summary and PNG into `reports`."""
    from . import verification
    t_all = time.monotonic()
    preflight()
    res = BlockResult()
    secs = res.seconds
    names = list(names or _cells.CELLS)

    def lap(key, t0):
        secs[key] = round(time.monotonic() - t0, 1)

    t0 = time.monotonic()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    platform = write_platform(build=build)
    netlist = work / f"{TOP}.v"
    text = preprocess(src or DESIGN_DIR / f"{TOP}.v", netlist, names)
    res.clock = "clk" if "clk" in ports(text) else ""
    die, core, info = floorplan(flat_masters(modules(text)), (platform / "pdn.tcl").read_text())
    lap("platform", t0)

    t0 = time.monotonic()
    lay = openroad(work, platform, netlist, res.clock, die, core)
    lap("openroad", t0)
    res.figures.update(lay.figures)
    res.figures.update({"rows": info["rows"], "sites_per_row": info["sites"]})
    if not lay.ok:
        res.problems += [f"OpenROAD: {p}" for p in lay.problems]
        return _finish(res, work, reports, t_all)
    for m, *_ in lay.insts.values():
        res.cells[m] = res.cells.get(m, 0) + 1
    res.unused = [n for n in names if n not in res.cells]
    if res.unused:
        res.problems.append(f"library cells not in the block: {', '.join(res.unused)}")
    kit = sorted(m for m in res.cells if not m.startswith("es12t_"))
    if kit:
        res.problems.append(f"cells not of {LIBNAME} in the block: {', '.join(kit)}")
    res.taps = tap_gaps(lay)
    res.problems += res.taps.pop("problems")
    res.problems += orientation_problems(lay)[:5]

    t0 = time.monotonic()
    gds = merge_gds(work, platform)
    lap("merge", t0)

    t0 = time.monotonic()
    md = verification.magic_drc(gds, TOP, work / "drc")
    res.magic_drc, res.magic_rules = md.count, md.rules
    lap("magic_drc", t0)
    t0 = time.monotonic()
    kd = verification.klayout_drc(gds, TOP, work / "drc", threads=tools.cores())
    res.klayout_drc, res.klayout_rules = kd.count, kd.rules
    lap("klayout_drc", t0)
    if md.count:
        res.problems.append(f"Magic DRC: {md.count} errors {md.rules}")
    if kd.count:
        res.problems.append(f"KLayout DRC: {kd.count} errors {kd.rules}")

    t0 = time.monotonic()
    layout_net = extract_lvs(gds, work / "ext")
    lv = verification.lvs(layout_net, lvs_schematic(work, platform), TOP, work / "lvs")
    res.lvs_match, res.lvs_why = lv.match, lv.why
    if not lv.match:
        res.problems.append(f"LVS: {'; '.join(lv.why)[:300]}")
    lap("lvs", t0)

    t0 = time.monotonic()
    tm = sta(work, platform, res.clock)
    res.timing = asdict(tm)
    res.problems += [f"STA: {p}" for p in tm.problems]
    lap("sta", t0)

    t0 = time.monotonic()
    for tag, nl, pp in (("plain", work / f"{TOP}.routed.v", False), ("power_pins", work / f"{TOP}.routed.pg.v", True)):
        s = simulate(work, nl, pp, names)
        res.sim[tag] = asdict(s)
        if not s.ok:
            res.problems.append(f"simulation ({tag}): {s.detail}")
    lap("sim", t0)

    if with_orfs:
        t0 = time.monotonic()
        o = orfs(work, platform, netlist, res.clock, die, core)
        res.orfs = asdict(o)
        res.problems += o.problems
        lap("orfs", t0)

    if reports is not None:
        t0 = time.monotonic()
        try:
            png(gds, reports / f"{TOP}.png")
        except ToolError as e:
            res.problems.append(str(e))
        lap("png", t0)
    return _finish(res, work, reports, t_all)


def png(gds: Path, out: Path, width: int = 640) -> Path:
    return tools.layout_png(gds, TOP, out, width)


def _finish(res: BlockResult, work: Path, reports: Path | None, t_all: float) -> BlockResult:
    res.seconds["total"] = round(time.monotonic() - t_all, 1)
    res.ok = not res.problems
    (work / "result.json").write_text(json.dumps(asdict(res), indent=1))
    text = summary(res)
    (work / "summary.md").write_text(text)
    if reports is not None:
        reports.mkdir(parents=True, exist_ok=True)
        (reports / f"{TOP}.md").write_text(text)
    return res


def summary(res: BlockResult) -> str:
    f = res.figures
    L = [f"# {TOP} on the {PLATFORM} platform (derived from ORFS {KIT})", "",
         "Written by `make block` (edgeslice/flow.py); the picture is `es_block.png`.", "",
         f"**Verdict: {'PASS' if res.ok else 'FAIL'}**", ""]
    if res.problems:
        L += ["Problems:", ""] + [f"- {p}" for p in res.problems] + [""]
    if f.get("die_um"):
        dx, dy = map(float, f["die_um"].split())
        cx, cy = map(float, f["core_um"].split())
        L += ["| figure | value |", "|---|---|",
              f"| die | {dx:.2f} x {dy:.2f} um ({dx * dy:.0f} um^2) |",
              f"| core | {cx:.2f} x {cy:.2f} um, {f.get('rows')} rows of {f.get('sites_per_row')} sites ({SITE} {_f(SW)} x {_f(H)}) |",
              f"| cell area (incl. taps, excl. fill) | {f.get('design_area_um2', '?')} um^2 |",
              f"| utilisation (OpenROAD, before fill) | {f.get('utilisation_pct', '?')} % |",
              f"| taps | tapcell -distance {_f(tap_distance())}: max tap-to-tap {res.taps.get('max_tap_to_tap_um')} um "
              f"(latchup.tap_pitch {_f(R.latchup.tap_pitch)}), row end to tap {res.taps.get('max_row_end_to_tap_um')} um |",
              f"| detailed-router violations | {f.get('route_drc', '?')} |",
              f"| Magic DRC, drc(full), merged GDS | {res.magic_drc} |",
              f"| KLayout DRC, sky130A_mr.drc feol+beol+offgrid | {res.klayout_drc} |",
              f"| LVS, netgen: Magic extraction vs OpenROAD write_cdl + {LIBNAME}.cdl | "
              f"{'match' if res.lvs_match else 'MISMATCH'} |",
              f"| clock / CTS | {'clock ' + res.clock + ', CTS with ' + ' '.join(CLKBUFS) if res.clock else 'no clock (no sequential cell yet): CTS skipped'} |"]
        for tag, s in res.sim.items():
            L.append(f"| gate-level simulation ({tag}) | {'pass' if s['ok'] else 'FAIL'}: {s['detail']} |")
        o = res.orfs
        if o:
            L.append(f"| same netlist through ORFS's Makefile on the platform | "
                     + (f"6_final.gds in {o['seconds']} s; Magic DRC {o['magic_drc']}, KLayout DRC {o['klayout_drc']}; "
                        f"logic cells after ORFS's resizer: " + ", ".join(f"{m.replace('es12t_', '')} {n}" for m, n in sorted(o['cells'].items()))
                        if o["gds"] else "FAIL: " + "; ".join(o["problems"])) + " |")
        L.append("")
    if res.cells:
        L += ["Cells used:", "", "| cell | count |", "|---|---|"]
        L += [f"| {m} | {n} |" for m, n in sorted(res.cells.items())]
        L.append("")
    tm = res.timing
    if tm:
        L += ["Timing (OpenSTA, extracted SPEF from OpenRCX, input slew 0.1 ns, output load 5 fF):", ""]
        if tm["clocked"]:
            L += ["| corner | setup WNS ns | hold WNS ns |", "|---|---|---|"]
            L += [f"| {c} | {s.get('setup', float('nan')):.3f} | {s.get('hold', float('nan')):.3f} |" for c, s in tm["slack"].items()]
        else:
            L += ["No sequential cell yet: setup and hold apply once flip-flops or latches exist; the",
                  "combinational input-to-output delays (max / min over the edges):", ""]
        outs = sorted({o for c in tm["paths"].values() for o in c},
                      key=lambda o: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", o)])
        if outs:
            cs = list(tm["paths"])
            L += ["| output | " + " | ".join(f"{c} max / min ns" for c in cs) + " |", "|---" * (len(cs) + 1) + "|"]
            for o in outs:
                L.append(f"| {o} | " + " | ".join(
                    "{:.3f} / {:.3f}".format(*tm["paths"][c][o]) if o in tm["paths"][c] else "-" for c in cs) + " |")
        L.append("")
    if res.seconds:
        L += ["Run time (s): " + ", ".join(f"{k} {v}" for k, v in res.seconds.items()), ""]
    return "\n".join(L)
