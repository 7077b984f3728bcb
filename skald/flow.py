"""Place and route a small Skald block with OpenROAD-flow-scripts, then check it.

    python3 -m skald.flow --out build/flow

Steps (each timed):
  platform  copy $FLOW_HOME/platforms/ihp-sg13g2 to <out>/platform (tech files
            only, no kit cell library) and adapt it to Skald: our LEF/Liberty/GDS,
            SkaldSite rows, tracks, PDN, our tap cell (class tap) placed by
            OpenROAD's tapcell, no buffers or flow-inserted ties (see flow/README.md)
  synth .. finish   ORFS make targets on flow/config.mk (fresh results every run)
  stats     cell count, core area and the instances of each master in 6_final.odb
  cdl       write_cdl -include_fillers -masters <our cell CDLs> from 6_final.odb
  labels    copy of 6_final.gds named <top>.gds; pin text on datatype 25 (moved
            from 16 if needed), every port labelled; the instances of each cell
  cells     (not timed) the final ODB, the merged GDS and the CDL each hold at least one
            instance of every logic, tie and tap cell of the definitions, and
            the ODB and CDL no instance of a cell the definitions do not name
  drc       kit DRC (skald.drc, --no_density) on the merged GDS
  lvs       kit LVS (skald.lvs, deep mode) of that GDS against the CDL
  sta       OpenSTA: our Liberty + routed netlist + its SDC and SPEF -> report_checks
            (a missing SDC or SPEF, or a SPEF without parasitics, fails the step)

Exit status is non-zero on any failure: a tool that cannot start, exits with an
error or hangs (skald.tool, the hang guard of spec.toml [ci]), a missing output,
a cell of the definitions missing from the block, any DRC item, an LVS mismatch.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

from .spec import load_spec
from .sta import log_problems, sta_script
from .tool import ToolError, run as run_tool

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
SPEC = load_spec()
DESIGN = SPEC["flow"]["design"]
PLATFORM = "ihp-sg13g2"   # the name ORFS uses for its folders and the layer map
NUM_CORES = 2
OR_SEED = 42

SITE = "SkaldSite"
ROW_H = 5.04
SITE_W = 0.48
M_H_PITCH = 0.42           # Metal1/3/5 (horizontal)
M_V_PITCH = 0.48           # Metal2/4 (vertical)
RAIL_W = 0.44              # Metal1 VDD/VSS rails of the template
BAR_W = 0.40               # Metal2 cage bars over the rails

MAKE_STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# The tap cell goes in at floorplan through OpenROAD's tapcell, as the ORFS
# platforms with a tap cell place theirs: a checkerboard, one tap every
# 2 x TAP_DISTANCE in a row, neighbouring rows shifted by TAP_DISTANCE, the
# bottom and top rows one every TAP_DISTANCE.  The Skald cells carry their own
# rail ties (The Skald row template, "Supplies"), so the distance is no latch-up
# limit; it is 56 sites (26.88 um), a multiple of the 3.36 um grid, so that every
# tap sits on a site of the core, and wide enough that the widest cell (a dual-rail
# cell of 39.84 um) fits between two taps of a row (2 x 26.88 less one tap).  The
# count of taps it places in the core of flow/config.mk is in flow/README.md.
TAP_DISTANCE = 26.88
# The classes of cells the routed block must hold at least one instance of:
# the cells of the netlist (logic and tie, skald.block) and the tap cell.
BLOCK_CLASSES = ("logic", "tie", "tap")


class FlowError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# platform copy
# --------------------------------------------------------------------------

def _ignore_kit_cells(src: str, names: list[str]) -> set[str]:
    """Copy the kit platform without its cell libraries: only the tech LEF of lef/,
    nothing of lib/, gds/, cdl/, verilog/ (so no kit cell can leak into the block)."""
    s = Path(src)
    if s.name in ("lib", "gds", "cdl", "verilog") and s.parent.name == PLATFORM:
        return set(names)
    if s.name == "lef" and s.parent.name == PLATFORM:
        return {n for n in names if n != "sg13g2_tech.lef"}
    return set()


PLATFORM_CONFIG = """\
# Skald platform: a copy of ORFS's ihp-sg13g2 platform adapted to the Skald
# cells.  Written by skald/flow.py at run time; do not edit here.
export PROCESS = ihp-sg13g2

# ---- tech and libraries: kit tech LEF, Skald cells only ----
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/skald.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/{typ_lib}
export SLOW_LIB_FILES = {slow_lib_path}
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(PLATFORM_DIR)/gds/skald.gds
export CDL_FILE = $(PLATFORM_DIR)/cdl/skald.cdl
export DONT_USE_CELLS = {dont_use}
export FILL_CELLS = {fills}

# ---- yosys maps (synthesis is skipped: SYNTH_NETLIST_FILES) ----
# No latch cell in Skald: empty latch map.  Clock gating maps to a wire.
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
# The block is a structural netlist of our cells: the flow inserts no tie or
# buffer of its own, so TIEHI/TIELO/MIN_BUF/ABC_DRIVER stay unset.

# ---- no buffering, tie insertion or diodes: skip the steps that do them ----
export SKIP_REPAIR_TIE_FANOUT ?= 1
export DONT_BUFFER_PORTS ?= 1
export GPL_TIMING_DRIVEN ?= 0
export SKIP_CTS_REPAIR_TIMING ?= 1
export SKIP_INCREMENTAL_REPAIR ?= 1
export SKIP_ANTENNA_REPAIR ?= 1
# repair_timing / repair_design stop with RSZ-0022 "no buffers found" on a
# library without buffers: the floorplan, resize, CTS and global-route steps
# source no_buffering.tcl first, which makes their helpers report and return.
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/no_buffering.tcl
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_buffering.tcl
# CTS needs clock buffers (RSZ-0110): no_cts.tcl replaces clock_tree_synthesis
# by a check that no clock has a real source (Skald blocks are asynchronous;
# their SDC clocks are virtual).
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_cts.tcl
# pre_grt.tcl also places the fill cells BEFORE routing: a fill cell carries
# the Metal2 cage (posts at x = 0.48 k, the Metal2 track positions, and bars on
# the rails).  Filled after routing (ORFS's default), a Metal2 wire routed
# through an empty site is later shorted by a fill cell's post or bar (seen:
# LVS short VDD/VSS/a4/a8).  Placed first, the router sees the cage.
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/pre_grt.tcl

# ---- floorplan ----
export PLACE_SITE = {site}
export IO_PLACER_V ?= Metal4
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN ?= 20.16
# tapcell.tcl places the tap cell (class tap) with OpenROAD's tapcell, which
# also cuts the rows around blockages (none in a plain block).
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.5

# ---- route ----
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# ---- stream out, extraction ----
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD {vdd}
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
# Sign-off DRC/LVS are the kit decks, run by skald.flow, not ORFS's make drc/lvs.
export KLAYOUT_DRC_FILE =
"""

TRACKS = """\
# Skald tracks: horizontal layers on the 0.42 pitch (12 per 5.04 um row),
# vertical layers on the 0.48 site pitch, where the Metal2 pins sit.  Offsets
# are 0 from the die origin; die and core corners are on the 3.36 um grid.
make_tracks Metal1 -x_offset 0.0 -x_pitch {v} -y_offset 0.0 -y_pitch {h}
make_tracks Metal2 -x_offset 0.0 -x_pitch {v} -y_offset 0.0 -y_pitch {h}
make_tracks Metal3 -x_offset 0.0 -x_pitch {v} -y_offset 0.0 -y_pitch {h}
make_tracks Metal4 -x_offset 0.0 -x_pitch {v} -y_offset 0.0 -y_pitch {h}
make_tracks Metal5 -x_offset 0.0 -x_pitch {v} -y_offset 0.0 -y_pitch {h}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

PDN = """\
# Skald PDN: followpins over the cells' VDD/VSS rails, a TopMetal1/TopMetal2
# core ring and TopMetal1/TopMetal2 stripes (pitch 20.16 um, so that a core
# of 40.32 um gets a VDD and a VSS stripe of each), tied together.
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1 TopMetal2}}
add_pdn_ring -grid {{grid}} -layers {{TopMetal1 TopMetal2}} -widths {{5.0}} -spacings {{2.0}} \\
  -core_offsets {{4.5}} -connect_to_pads
# Rows: the cells tie their 0.44 um Metal1 rails to the 0.40 um Metal2 cage
# bars with a Via1 every 0.48 um.  A PDN Via1 on the rails would merge with
# those (V1.a/V1.b, seen in a first run), and pdngen refuses Metal1 and Metal2
# followpins without a Metal1-Metal2 connect (PDN-0192).  So the followpins
# are on Metal2, over the bars, and TopMetal1 drops to them from Via2 up; the
# Metal1 rails are the cells' own, joined by abutment (fillers close the rows).
add_pdn_stripe -grid {{grid}} -layer {{Metal2}} -width {{{bar}}} -followpins -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{2.2}} -pitch {{20.16}} -offset {{5.04}} \\
  -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal2}} -width {{2.2}} -pitch {{20.16}} -offset {{5.04}} \\
  -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal2 TopMetal1}}
add_pdn_connect -grid {{grid}} -layers {{TopMetal1 TopMetal2}}
"""

TAPCELL = """\
# The Skald tap cell (class tap of the cell definitions), placed as the ORFS
# platforms place theirs: OpenROAD's tapcell at a fixed distance (um), in a
# checkerboard.  tapcell also cuts the rows around blockages.  No endcap: any
# Skald cell may end a row.
tapcell -distance {distance} -tapcell_master {tap}
"""

NO_TAPCELL = """\
# The library has no tap cell (class tap): only cut rows around blockages.
cut_rows
"""

CLKGATE = """\
// Skald has no clock-gating cell: a gated clock maps to a plain wire.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
  assign GCK = CK;
endmodule
"""

LATCH = "// Skald has no latch cell: no latch mapping.\n"

NO_BUFFERING = """\
# Skald blocks are structural netlists of QDI cells, whose timing is their
# handshake's: OpenROAD must not insert buffers or resize (without a buffer
# cell it stops with RSZ-0022).  The flow's helpers are replaced by reports,
# so timing is still reported but nothing is repaired.
proc repair_timing_helper { args } {
  puts "skald: repair_timing skipped (structural QDI netlist)"
}
proc repair_design_helper { } {
  puts "skald: repair_design skipped (structural QDI netlist)"
}
"""

PRE_GRT = """\
# Skald: no repair; fill the rows before routing (widest fill first), so that the
# router sees the fill cells' Metal2 cage (FILL_CELLS is not visible here).
source [file join [file dirname [info script]] no_buffering.tcl]
filler_placement {{{fill}}}
check_placement
"""

NO_CTS = """\
# Skald has no clock buffer: no clock tree can be built.  A block whose
# clocks are all virtual needs none; a real clock source is an error.
source [file join [file dirname [info script]] no_buffering.tcl]
rename clock_tree_synthesis skald_orig_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  foreach clk [all_clocks] {
    if { [llength [get_property $clk sources]] > 0 } {
      error "skald: clock [get_name $clk] has sources but Skald has no clock buffers"
    }
  }
  puts "skald: clock_tree_synthesis skipped (virtual clocks only, no clock buffers)"
}
"""


def platform_config(typ_lib: str, slow_lib: str | None) -> str:
    """The platform config.mk: TYP/LIB_FILES = typ_lib, SLOW_LIB_FILES = slow_lib
    (file names under the platform's lib/), supply of spec flow.typ_lib_corner."""
    vdd = SPEC["corners"][SPEC["flow"]["typ_lib_corner"]]["voltage_v"]
    return PLATFORM_CONFIG.format(typ_lib=typ_lib, slow_lib_path=f"$(PLATFORM_DIR)/lib/{slow_lib}" if slow_lib else "",
                                  site=SITE, vdd=f"{vdd:g}", fills=" ".join(fill_cells()),
                                  dont_use=" ".join(physical_cells()))


def fill_cells() -> list[str]:
    """The fill cells of the library (class fill), widest first."""
    from . import cells as D
    return [c.name for c in sorted(D.by_class(D.library(), "fill"), key=lambda c: (-c.drive, c.name))]


def physical_cells() -> list[str]:
    """Cells the flow never uses for logic: fills and taps."""
    from . import cells as D
    return [c.name for c in D.by_class(D.library(), "fill", "tap")]


def tap_cells(defs=None) -> list[str]:
    """The tap cells of the library (class tap), in name order."""
    from . import cells as D
    return sorted(c.name for c in D.by_class(D.library() if defs is None else defs, "tap"))


def tapcell_tcl(defs=None) -> str:
    """The platform's tapcell.tcl: tapcell with the library's tap cell at
    TAP_DISTANCE, or only cut_rows for a library without a tap cell.  tapcell
    places one master; FlowError when the definitions give more than one."""
    taps = tap_cells(defs)
    if not taps:
        return NO_TAPCELL
    if len(taps) > 1:
        raise FlowError(f"the definitions give {len(taps)} tap cells ({', '.join(taps)}); "
                        "tapcell places one master")
    return TAPCELL.format(distance=f"{TAP_DISTANCE:g}", tap=taps[0])


def block_problems(defs, counts: dict[str, int], where: str, foreign: bool = True) -> list[str]:
    """What a routed block with ``counts`` instances of each master lacks: one
    message per cell of BLOCK_CLASSES in ``defs`` without an instance, and (with
    ``foreign``) one per master in ``counts`` that no definition names.  ``where``
    starts each message (the view the counts come from: final ODB, merged GDS,
    CDL).  The merged GDS also holds the via cells of the router and the PDN as
    instances of its top cell, so it is checked with foreign=False."""
    names = {c.name for c in defs}
    bad = [f"{where}: no instance of {c.cls} cell {c.name}"
           for c in sorted(defs, key=lambda c: (BLOCK_CLASSES.index(c.cls) if c.cls in BLOCK_CLASSES
                                                else len(BLOCK_CLASSES), c.name))
           if c.cls in BLOCK_CLASSES and counts.get(c.name, 0) < 1]
    bad += [f"{where}: {n} instance(s) of {m}, a cell no definition names"
            for m, n in sorted(counts.items()) if foreign and m not in names and n > 0]
    return bad


def class_counts(defs, counts: dict[str, int]) -> dict[str, int]:
    """Instances per class of the definitions (cells without one under '?')."""
    cls = {c.name: c.cls for c in defs}
    out: dict[str, int] = {}
    for m, n in counts.items():
        out[cls.get(m, "?")] = out.get(cls.get(m, "?"), 0) + n
    return out


_MASTER_LINE = re.compile(r"^(MASTER|INSTANCES) (\S+) (\d+)\s*$", re.M)


def master_counts(text: str) -> dict[str, int]:
    """Instances per master from the 'MASTER <name> <n>' lines of the stats step's
    log or the 'INSTANCES <name> <n>' lines of the labels step's log."""
    out: dict[str, int] = {}
    for _, m, n in _MASTER_LINE.findall(text):
        out[m] = out.get(m, 0) + int(n)
    return out


def cdl_instances(path: Path, top: str) -> dict[str, int]:
    """Instances per master of subcircuit ``top`` of a CDL netlist (its X elements,
    read by skald.density.read_subckts); {} when the netlist has no such subcircuit."""
    from .density import element_targets, read_subckts
    sub = read_subckts(path).get(top.lower())
    out: dict[str, int] = {}
    if sub is not None:
        for el, t in zip(sub.elements, element_targets(path, sub)):
            if el.name[:1].upper() == "X":
                out[t] = out.get(t, 0) + 1
    return out


def default_libs(build: str = "build") -> tuple[str, str]:
    """Default --lib / --slow-lib: build/lib/<liberty>.lib of spec flow.typ_lib_corner / slow_lib_corner."""
    c, f = SPEC["corners"], SPEC["flow"]
    return (f"{build}/lib/{c[f['typ_lib_corner']]['liberty']}.lib",
            f"{build}/lib/{c[f['slow_lib_corner']]['liberty']}.lib")


def make_platform(out: Path, lef: Path, gds: Path, typ_lib: Path, slow_lib: Path | None,
                  cdls: list[Path]) -> Path:
    src = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM
    if not (src / "config.mk").is_file():
        raise FlowError(f"no ORFS platform at {src} (set FLOW_HOME)")
    dst = out / "platform"
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst, ignore=_ignore_kit_cells)
    for d in ("lef", "lib", "gds", "cdl"):
        (dst / d).mkdir(exist_ok=True)
    shutil.copy(lef, dst / "lef" / "skald.lef")
    shutil.copy(gds, dst / "gds" / "skald.gds")
    shutil.copy(typ_lib, dst / "lib" / typ_lib.name)
    slow_name = None
    if slow_lib is not None and slow_lib.is_file():
        shutil.copy(slow_lib, dst / "lib" / slow_lib.name)
        slow_name = slow_lib.name
    (dst / "cdl" / "skald.cdl").write_text(
        "* Skald cell CDLs (M-lines), concatenated\n"
        + "\n".join(c.read_text() for c in cdls))
    (dst / "config.mk").write_text(platform_config(typ_lib.name, slow_name))
    (dst / "make_tracks.tcl").write_text(TRACKS.format(v=M_V_PITCH, h=M_H_PITCH))
    (dst / "pdn.tcl").write_text(PDN.format(bar=BAR_W))
    (dst / "tapcell.tcl").write_text(tapcell_tcl())
    (dst / "cells_clkgate.v").write_text(CLKGATE)
    (dst / "cells_latch.v").write_text(LATCH)
    (dst / "no_buffering.tcl").write_text(NO_BUFFERING)
    (dst / "no_cts.tcl").write_text(NO_CTS)
    (dst / "pre_grt.tcl").write_text(PRE_GRT.format(fill=" ".join(fill_cells())))
    # the kit's minimal ORFS DRC deck is not used (sign-off is the kit deck)
    return dst


# --------------------------------------------------------------------------
# helpers
# --------------------------------------------------------------------------

def tool_env() -> dict:
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = str(NUM_CORES)
    env["OMP_NUM_THREADS"] = "1"
    env.pop("PDK", None)  # ORFS platform name comes from PLATFORM; keep sky130A out
    return env


def run(cmd: list[str], log: Path, cwd: Path, env: dict | None = None) -> int:
    """A tool of the flow through skald.tool, its output (one stream) into ``log``: 0, or
    skald.tool.ToolError when it cannot start, exits with an error or hangs (flow()
    reports it as the flow's failure)."""
    run_tool(cmd, log=log, cwd=cwd, env=env or tool_env(), merge=True)
    return 0


# an ORFS step log is named <stage number>_<step>.log and ends with its wall time
_STAGE_OF = {str(k): st for k, st in enumerate(MAKE_STAGES, 1)}
_ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)")


def stage_seconds(log_dir: Path) -> dict[str, float]:
    """Wall seconds per make stage (MAKE_STAGES), the sum of the 'Elapsed time' of its
    ORFS step logs in log_dir; a stage without such a log is absent."""
    out: dict[str, float] = {}
    for f in sorted(Path(log_dir).glob("*.log")) if Path(log_dir).is_dir() else []:
        st = _STAGE_OF.get(f.name.split("_", 1)[0])
        if st is None:
            continue
        for m in _ELAPSED.finditer(f.read_text(errors="replace")):
            h, mi, s = m.groups()
            out[st] = out.get(st, 0.0) + 3600 * int(h or 0) + 60 * int(mi) + float(s)
    return {st: out[st] for st in MAKE_STAGES if st in out}


def stage_log_problems(stage_s: dict[str, float], where: Path) -> list[str]:
    """The flow's verdict on its make's logs (the gate flow-log, skald.gates): a stage of
    MAKE_STAGES with no ORFS log giving an elapsed time (stage_seconds) is a problem."""
    lacking = [st for st in MAKE_STAGES if st not in stage_s]
    return [f"no ORFS log with an elapsed time for stage(s) {', '.join(lacking)} in {where}"] if lacking else []


def tail(path: Path, n: int = 25) -> str:
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return f"(no log {path})"


CDL_TCL = """\
read_db {odb}
write_cdl -include_fillers -masters {{{masters}}} {out}
"""

LABEL_PY = r'''
import sys, klayout.db as db
src, dst, top, *ports = sys.argv[1:]
ly = db.Layout(); ly.read(src)
c = ly.cell(top)
count = {}
for inst in c.each_inst():
    name = ly.cell(inst.cell_index).name
    count[name] = count.get(name, 0) + inst.cell_inst.size()
for name in sorted(count):
    print(f"INSTANCES {name} {count[name]}")
moved = 0
# Some ORFS/KLayout versions stream top-level pins out on datatype 16 only;
# the kit LVS names nets only from text on datatype 25 and wants pin shapes on
# datatype 2.  Copy such shapes and texts there (nothing to do otherwise).
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16:
        continue
    t_li, p_li = ly.layer(info.layer, 25), ly.layer(info.layer, 2)
    for s in c.shapes(li).each():
        if s.is_text():
            c.shapes(t_li).insert(s.text); moved += 1
        elif s.is_box() or s.is_polygon() or s.is_path():
            c.shapes(p_li).insert(s)
labels = set()
for li in ly.layer_indexes():
    if ly.get_info(li).datatype == 25:
        labels |= {s.text_string for s in c.shapes(li).each() if s.is_text()}
missing = [p for p in ports if p not in labels]
print(f"labels moved from datatype 16: {moved}; labelled ports: {len(ports) - len(missing)}/{len(ports)}")
if missing:
    print("ports without a datatype-25 label: " + " ".join(missing))
    sys.exit(1)
ly.write(dst)
'''


STA_REPORTS = ("report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3",
               "report_checks -path_delay min -digits 3",
               "report_check_types -max_slew -max_capacitance -violators")


THROUGH = "SKALD_THROUGH"


def through_reports(cells: list[str]) -> list[str]:
    """One report_checks through the outputs of each cell type, each after a marker line."""
    out = []
    for c in cells:
        out += [f"puts \"{THROUGH} {c}\"",
                f"report_checks -through [get_pins -of_objects [get_cells -filter \"ref_name == {c}\"] "
                f"-filter \"direction == output\"] -digits 3"]
    return out


def _sections(text: str) -> list[tuple[str, str]]:
    parts = re.split(rf"^{THROUGH} (\S+)\s*$", text, flags=re.M)
    return list(zip(parts[1::2], parts[2::2]))


def _arrival(cell: str, body: str) -> str | None:
    """The arrival time of a through-report's path, when it reads as a finite number and
    the path passes an instance of ``cell`` (OpenSTA writes 'inst/pin (cell)'), else None."""
    m = re.search(r"^\s*(\S+)\s+data arrival time", body, re.M)
    if not m or not re.search(rf"\({re.escape(cell)}\)\s*$", body, re.M):
        return None
    try:
        return m.group(1) if math.isfinite(float(m.group(1))) else None
    except ValueError:
        return None


def paths_through(text: str) -> dict[str, str | None]:
    """Per cell type of the through-reports: the arrival time of its path, or None."""
    return {cell: _arrival(cell, body) for cell, body in _sections(text)}


def through_problems(text: str, cells: list[str]) -> list[str]:
    """The flow's verdict on the through-reports (a gate of step flow): one problem per
    cell type of ``cells`` whose report is missing or given twice, or reports no path
    through an instance of it, or an arrival time that is no number; none to time is a
    problem too."""
    if not cells:
        return ["no cell type with timing arcs to report a path through"]
    seen: dict[str, int] = {}
    for cell, _ in _sections(text):
        seen[cell] = seen.get(cell, 0) + 1
    thr = paths_through(text)
    out = []
    for c in cells:
        if seen.get(c, 0) != 1:
            out.append(f"{c}: {seen.get(c, 0)} through-reports, not one")
        elif thr.get(c) is None:
            out.append(f"{c}: no path through an instance of it with an arrival time")
    return out


def lacking_paths(text: str, cells: list[str]) -> list[str]:
    """The cell types of ``cells`` that through_problems (the flow's verdict) names: those
    whose through-report in OpenSTA's output ``text`` is missing, given twice or gives no
    arrival time ([] when every one has its path)."""
    probs = through_problems(text, cells)
    return [c for c in cells if any(p.startswith(f"{c}: ") for p in probs)]


def timed_cells() -> list[str]:
    """The cell types of the block with timing arcs (class logic)."""
    from . import cells as D
    return [c.name for c in D.by_class(D.library(), "logic")]


def sta_inputs(res: Path) -> tuple[Path, Path]:
    """The routed design's SDC and SPEF in the results folder ``res`` (6_final.sdc,
    6_final.spef, the SPEF holding at least one net's parasitics, a *D_NET section).
    FlowError naming each one that is missing or empty: the routed block's STA never
    runs on other constraints or without parasitics."""
    sdc, spef = res / "6_final.sdc", res / "6_final.spef"
    probs = []
    if not sdc.is_file():
        probs.append(f"no SDC of the routed design ({sdc})")
    if not spef.is_file():
        probs.append(f"no parasitics of the routed design (no SPEF {spef})")
    elif not re.search(r"^\*D_NET\s", spef.read_text(errors="replace"), re.M):
        probs.append(f"the SPEF {spef} holds no net's parasitics (no *D_NET section)")
    if probs:
        raise FlowError("the routed block's STA cannot run: " + "; ".join(probs))
    return sdc, spef


def sta_tcl(res: Path, lib: Path, verilog: Path) -> str:
    """The flow's STA script (skald.sta, corner flow.sta_corner of the spec): the
    routed netlist with the SDC and SPEF of the results folder ``res`` (sta_inputs:
    FlowError when either is missing); then one path through each cell type with
    timing arcs."""
    sdc, spef = sta_inputs(res)
    return sta_script(SPEC["flow"]["sta_corner"], lib=lib, verilog=verilog, top=DESIGN, sdc=sdc, spef=spef,
                      reports=list(STA_REPORTS) + through_reports(timed_cells()), spec=SPEC)


# --------------------------------------------------------------------------
# main flow
# --------------------------------------------------------------------------

def flow(a) -> int:
    times: dict[str, float] = {}
    failures: list[str] = []
    summary: dict[str, str] = {}
    try:
        return _flow(a, times, failures, summary)
    except ToolError as e:
        # a tool that cannot start, exits with an error or hangs ends the flow, failed
        if e.log is not None:
            print(tail(e.log), file=sys.stderr)
        failures.append(f"{e.tool}: {e.reason} (log {e.log})")
        return report(summary, times, failures)


def _flow(a, times: dict, failures: list[str], summary: dict) -> int:
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    def timed(name, fn):
        t = time.monotonic()
        try:
            return fn()
        finally:
            times[name] = time.monotonic() - t

    lef, gds = Path(a.lef).resolve(), Path(a.gds).resolve()
    typ_lib = Path(a.lib).resolve()
    slow_lib = Path(a.slow_lib).resolve() if a.slow_lib else None
    cdls = sorted(Path(a.cells).resolve().glob("*/*.cdl"))
    missing = [str(p) for p in (lef, gds, typ_lib) if not p.is_file()]
    if not cdls:
        missing.append(f"{a.cells}/*/*.cdl")
    if missing:
        print("error: inputs missing (run python3 -m skald.build and the Liberty step):\n  "
              + "\n  ".join(missing), file=sys.stderr)
        return 2

    from .block import verilog as block_verilog
    from . import cells as D
    defs = D.library()
    committed = ROOT / SPEC["flow"]["verilog"]
    if not committed.is_file() or committed.read_text() != block_verilog(defs, DESIGN):
        print(f"error: {committed} is not the block the definitions give: run python3 -m skald.block",
              file=sys.stderr)
        return 2
    platform = timed("platform", lambda: make_platform(out, lef, gds, typ_lib, slow_lib, cdls))

    # fresh run: config changes do not rerun finished ORFS steps
    for d in ("results", "logs", "objects", "reports"):
        shutil.rmtree(out / d, ignore_errors=True)
    flow_home = tool_env()["FLOW_HOME"]
    make = ["make", "-f", f"{flow_home}/Makefile",
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"PLATFORM_DIR={platform}",
            f"WORK_HOME={out}", f"FLOW_HOME={flow_home}", f"NUM_CORES={NUM_CORES}",
            f"OR_SEED={OR_SEED}"]
    # every stage in one make: ORFS's synthesis target (its canonicalized RTLIL) is never
    # written when the netlist is only copied, so a make per stage ran every earlier
    # stage again (routing twice, placement four times); one make runs each once
    log = out / "make" / "flow.log"
    rc = timed("make", lambda: run(make + MAKE_STAGES, log, out))
    stage_s = stage_seconds(out / "logs" / PLATFORM / DESIGN / "base")
    for st in MAKE_STAGES:
        if st in stage_s:
            times[st] = stage_s[st]
            print(f"[{st}] ran in {stage_s[st]:.1f} s (its ORFS logs)", flush=True)
    print(f"[make] {' '.join(MAKE_STAGES)}: {'ok' if rc == 0 else 'FAILED'} in {times['make']:.1f} s",
          flush=True)
    if rc:
        print(tail(log), file=sys.stderr)
        failures.append(f"make {' '.join(MAKE_STAGES)} exited {rc} (see {log}); stages with logs: "
                        + (", ".join(stage_s) or "none"))
        return report(summary, times, failures)
    lacking = stage_log_problems(stage_s, out / "logs")
    if lacking:
        failures += lacking
        return report(summary, times, failures)

    res = out / "results" / PLATFORM / DESIGN / "base"
    odb, final_gds, final_v = res / "6_final.odb", res / "6_final.gds", res / "6_final.v"
    for f in (odb, final_gds, final_v):
        if not f.is_file():
            failures.append(f"missing output {f}")
    if failures:
        return report(summary, times, failures)

    # cell count and core area from the final database
    stats_tcl = out / "stats.tcl"
    stats_tcl.write_text(
        f"read_db {odb}\n"
        "set b [ord::get_db_block]\n"
        "set count [dict create]\n"
        "foreach i [$b getInsts] { dict incr count [[$i getMaster] getName] }\n"
        "dict for {m n} $count { puts \"MASTER $m $n\" }\n"
        "set c [$b getCoreArea]; set u [[$b getDb] getDbuPerMicron]\n"
        "puts \"STATS core=[expr {([$c xMax]-[$c xMin])/double($u)}]x"
        "[expr {([$c yMax]-[$c yMin])/double($u)}]\"\n")
    timed("stats", lambda: run(["openroad", "-exit", "-no_init", "-threads", "1", str(stats_tcl)],
                               out / "stats.log", out))
    stats_text = (out / "stats.log").read_text(errors="replace")
    m = re.search(r"STATS core=([\d.]+)x([\d.]+)", stats_text)
    odb_counts = master_counts(stats_text)
    if m and odb_counts:
        w, h = float(m.group(1)), float(m.group(2))
        k = class_counts(defs, odb_counts)
        summary["cells"] = (f"{k.get('logic', 0) + k.get('tie', 0)} (+{k.get('tap', 0)} tap cells, "
                            f"+{k.get('fill', 0)} fill cells)")
        summary["core area"] = f"{w:.2f} x {h:.2f} um = {w * h:.1f} um2"
    else:
        failures.append("could not read cell count/core area (see stats.log)")
    cell_probs = block_problems(defs, odb_counts, f"final ODB {odb.name}")

    # CDL with fillers, from the final odb, followed by the cell subcircuits
    # (write_cdl -masters only reads them; the kit LVS needs them in the file)
    lvs_in = out / "lvs_in"
    shutil.rmtree(lvs_in, ignore_errors=True)
    lvs_in.mkdir()
    top_cdl = out / f"{DESIGN}_top.cdl"
    cdl = lvs_in / f"{DESIGN}.cdl"
    cdl_tcl = out / "cdl.tcl"
    cdl_tcl.write_text(CDL_TCL.format(odb=odb, masters=" ".join(map(str, cdls)), out=top_cdl))
    rc = timed("cdl", lambda: run(["openroad", "-exit", "-no_init", "-threads", "1", str(cdl_tcl)],
                                  out / "cdl.log", out))
    if rc or not top_cdl.is_file():
        failures.append(f"write_cdl failed (see {out / 'cdl.log'})")
    else:
        cdl.write_text(top_cdl.read_text() + "\n" + "\n".join(c.read_text() for c in cdls))
        from .density import NetlistError
        try:
            cell_probs += block_problems(defs, cdl_instances(top_cdl, DESIGN), f"CDL {top_cdl.name}")
        except NetlistError as e:
            cell_probs.append(f"CDL {top_cdl.name} cannot be read: {e}")

    # GDS for DRC/LVS: a copy named after the top cell (the LVS deck names its
    # log after the file), with pin text moved to datatype 25 where the
    # stream-out left it on datatype 16; every port must carry a label.
    lvs_gds = lvs_in / f"{DESIGN}.gds"
    lab_py = out / "labels.py"
    lab_py.write_text(LABEL_PY)
    ports = re.search(r"\.SUBCKT\s+\S+\s+(.*?)\n(?!\+)", top_cdl.read_text() if top_cdl.is_file() else "",
                      re.S)
    port_names = ports.group(1).replace("\n+", " ").split() if ports else []
    rc = timed("labels", lambda: run([sys.executable, str(lab_py), str(final_gds), str(lvs_gds), DESIGN,
                                      *port_names], out / "labels.log", out))
    cell_probs += block_problems(defs, master_counts((out / "labels.log").read_text(errors="replace")),
                                 f"merged GDS {final_gds.name}", foreign=False)
    taps = tap_cells(defs)
    summary["block cells"] = (
        ("final ODB, merged GDS and CDL each hold every logic, tie and tap cell"
         + (f" ({', '.join(f'{t} x {odb_counts.get(t, 0)}' for t in taps)})" if taps else " (no tap cell)"))
        if not cell_probs else f"{len(cell_probs)} problem(s): " + "; ".join(cell_probs))
    if cell_probs:
        failures += cell_probs
    if rc:
        failures.append(f"labelled GDS copy failed (see {out / 'labels.log'}): "
                        + tail(out / "labels.log", 3))
        return report(summary, times, failures)

    from .drc import run_drc
    from .lvs import run_lvs

    d = timed("drc", lambda: run_drc(lvs_gds, DESIGN, out / "drc"))
    summary["DRC"] = f"{d.errors} item(s)" + ("" if not d.problems else " + problems: " + "; ".join(d.problems))
    print(d.summary(), flush=True)
    if not d.ok:
        failures.append("DRC not clean")

    if cdl.is_file():
        lv = timed("lvs", lambda: run_lvs(lvs_gds, cdl, DESIGN, out / "lvs"))
        summary["LVS"] = "match" if lv.ok else f"MISMATCH ({lv.detail})"
        print(lv.summary(), flush=True)
        if not lv.ok:
            failures.append("LVS mismatch")

    # OpenSTA on the routed netlist with its SDC and extracted parasitics (both demanded)
    sta_file = out / "sta.tcl"
    try:
        sta_file.write_text(sta_tcl(res, typ_lib, final_v))
    except FlowError as e:
        failures.append(str(e))
        return report(summary, times, failures)
    sta_rpt = out / "sta_report_checks.txt"
    rc = timed("sta", lambda: run(["sta", "-no_init", "-no_splash", "-exit", str(sta_file)], sta_rpt, out))
    text = sta_rpt.read_text(errors="replace")
    arr = re.findall(r"^\s*([-\d.]+)\s+data arrival time", text, re.M)
    probs = log_problems(text)
    if rc or not arr or probs:
        failures.append(f"sta failed, warned or reported no path (see {sta_rpt}): " + "; ".join(probs))
    else:
        sp = re.search(r"Startpoint: (\S+)", text)
        ep = re.search(r"Endpoint: (\S+)", text)
        summary["STA max path"] = (f"{float(arr[0]):.3f} ns {sp.group(1) if sp else '?'} -> "
                                   f"{ep.group(1) if ep else '?'} (with the SPEF's parasitics)")
    thr = paths_through(text)
    want = timed_cells()
    lacking = through_problems(text, want)
    summary["STA through"] = ", ".join(f"{c} {thr[c]} ns" for c in want if thr.get(c) is not None)
    if lacking:
        failures.append(f"OpenSTA reports no path through each cell type (see {sta_rpt}): "
                        + "; ".join(lacking))
    return report(summary, times, failures)


def report(summary: dict, times: dict, failures: list[str]) -> int:
    print("\n== skald.flow summary ==")
    for k in ("cells", "core area", "block cells", "DRC", "LVS", "STA max path", "STA through"):
        print(f"{k:13s}: {summary.get(k, 'n/a')}")
    print("wall times   : " + ", ".join(f"{k} {v:.1f}s" for k, v in times.items())
          + f"; total {sum(times.values()):.1f}s")
    for f in failures:
        print(f"FAIL: {f}")
    print("RESULT: " + ("PASS" if not failures else "FAIL"))
    return 0 if not failures else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/flow")
    ap.add_argument("--lef", default="build/lef/skald.lef")
    ap.add_argument("--gds", default="build/gds/skald.gds")
    ap.add_argument("--cells", default="build/cells", help="folder of <cell>/<cell>.cdl")
    typ_default, slow_default = default_libs()
    ap.add_argument("--lib", default=typ_default)
    ap.add_argument("--slow-lib", default=slow_default)
    a = ap.parse_args(argv)
    try:
        return flow(a)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
