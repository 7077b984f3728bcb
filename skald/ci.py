"""The CI check: every sign-off step of the library, each failing the run on a miss.

    python3 -m skald.ci [--workers N] [--out build/ci] [--only STEP ...]

Steps run in the spec's order (run_stages): stage 1 takes the central cells (spec.toml
[ci] central_kinds) through every per-cell step, and the routed block; stage 2, only
once every step of stage 1 passed, the other cells and the checks of the whole library.
Within a stage, steps run in dependency order, at most --workers at once (default: the
cores this process may use; each step keeps to its own run folder under --out and runs
ngspice with one thread).  At the end the spec inventory is judged against the run
(skald.inventory: every built entry's steps ran and passed, every unmet one has its row
in UNMET.md), the table of steps with their stage, results and wall times is printed,
then UNMET.md and the count of its rows.  Exit 1 if any step or the inventory failed.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import threading
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable
_print_lock = threading.Lock()


class StepFail(Exception):
    pass


@dataclass
class Step:
    name: str
    title: str
    fn: Callable[["Ctx"], list[str]]
    deps: tuple[str, ...] = ()
    stage: int = 1
    # the cells a per-cell step takes in this stage: "central" (spec.toml [ci]
    # central_kinds), "rest" (every other cell), or None (every cell, or none)
    cells: str | None = None
    ok: bool | None = None
    lines: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def key(self) -> str:
        """The step and the part of the library it takes (a per-cell step runs once in
        each stage, on that stage's cells)."""
        return f"{self.name}[{self.cells}]" if self.cells else self.name


STAGES = {1: "the central cells through every step, and the routed block",
          2: "the other cells, and the library-wide checks"}
# the cells of the step a thread runs (Step.cells as names; None: every cell)
_scope = threading.local()


@dataclass
class Ctx:
    out: Path
    workers: int

    @property
    def views(self) -> Path:
        return self.out / "views"


def say(step: str, text: str):
    with _print_lock:
        for line in text.rstrip().splitlines():
            print(f"[{step}] {line}", flush=True)


def run(cmd: list[str], log: Path, cwd=ROOT, env=None, ok=(0,), drop=()):
    """A command of a step through skald.tool (its output into ``log``; the hang guard of
    spec.toml [ci]): ``ok``, the exit statuses the step reads a verdict after (any other,
    a command that cannot start or hangs fails the step with skald.tool.ToolError);
    ``drop``: variables of this run's environment it must not see.  Its skald.tool.Done
    (stdout, stderr, returncode)."""
    from .tool import run as run_tool
    e = {k: v for k, v in os.environ.items() if k not in drop}
    e.update({"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"})
    from .runinfo import ENV, command
    run_command = command()
    if run_command:
        e[ENV] = run_command        # a report written by the subprocess names this step
    if env:
        e.update(env)
    return run_tool(cmd, log=log, cwd=cwd, env=e, ok=ok)


def need(cond: bool, msg: str):
    if not cond:
        raise StepFail(msg)


def central_kinds() -> list[str]:
    """The kinds of cell (skald.cells.Cell.kind) CI takes first: spec.toml [ci]."""
    from .spec import load_spec
    return list(load_spec()["ci"]["central_kinds"])


def central(cd) -> bool:
    return cd.kind in central_kinds()


def part_names(part: str | None) -> set[str] | None:
    """The cells of a part of the library ("central", "rest"; None: every cell)."""
    if part is None:
        return None
    from . import cells as D
    if part not in ("central", "rest"):
        raise ValueError(f"no part {part!r} of the library")
    return {cd.name for cd in D.library() if central(cd) == (part == "central")}


def scope() -> str | None:
    """The part of the library the running step takes (Step.cells)."""
    return getattr(_scope, "part", None)


def defs(*classes: str):
    """The cell definitions (cells/*.toml) of the running step's part of the library
    (Step.cells; every cell for a step without one), of the given classes (all by
    default).  Central cells come first."""
    from . import cells as D
    lib = D.library()
    names = part_names(scope())
    if names is not None:
        lib = [cd for cd in lib if cd.name in names]
    lib = sorted(lib, key=lambda cd: not central(cd))
    return D.by_class(lib, *classes) if classes else lib


def cell_files(ctx: "Ctx", cell: str) -> tuple[Path, Path]:
    d = ctx.views / "cells" / cell
    return d / f"{cell}.gds", d / f"{cell}.cdl"


# ---------------------------------------------------------------- steps
# each tool CI runs, and the query of its version it must answer (exit 0, a line of output)
TOOL_VERSIONS = {"klayout": ["-v"], "magic": ["-dnull", "-noconsole", "--version"], "ngspice": ["--version"],
                 "iverilog": ["-V"], "vvp": ["-V"], "openroad": ["-version"], "sta": ["-version"],
                 "yosys": ["-V"], "git": ["--version"]}


def kit_problems(found: dict[str, bool], flow_home: str | None, flow_dir: bool,
                 version: tuple[int, ...]) -> list[str]:
    """Step kit's presence checks (the gate kit-tools, skald.gates): every tool of
    TOOL_VERSIONS found on PATH (``found``), FLOW_HOME set to a folder, Python 3.11.
    [] when all hold; a tool list that is empty is a problem too."""
    probs = []
    missing = [t for t, ok in found.items() if not ok]
    if not found:
        probs.append("no tool to look for")
    if missing:
        probs.append(f"tools missing from PATH: {', '.join(missing)}")
    if not (flow_home and flow_dir):
        probs.append("FLOW_HOME is not set to the ORFS flow folder")
    if tuple(version[:2]) != (3, 11):
        probs.append(f"python {'.'.join(map(str, version))}: the spec writes everything in Python 3.11")
    return probs


def version_answer(output: str) -> str | None:
    """The first line of a tool's answer to its version query that is not blank and not
    a row of asterisks (a banner's frame); None: the tool said nothing (step kit fails)."""
    return next((l.strip() for l in output.splitlines() if l.strip() and set(l.strip()) != {"*"}), None)


def s_kit(ctx: Ctx) -> list[str]:
    """The kit, the tools and the interpreter: each tool found on PATH and answering the
    query of its version through skald.tool (a tool that cannot start, exits with an
    error or hangs fails the step), and the hang guard every tool run has."""
    from .kit import pdk_root, stdcell_gds
    from .tool import guard_minutes, run as run_tool
    root = pdk_root()
    stdcell_gds()
    tools = list(TOOL_VERSIONS)
    fh = os.environ.get("FLOW_HOME")
    v = sys.version_info
    probs = kit_problems({t: bool(shutil.which(t)) for t in tools}, fh, bool(fh) and Path(fh).is_dir(),
                         tuple(v[:3]))
    need(not probs, "\n".join(probs))
    versions = []
    d = ctx.out / "kit"
    d.mkdir(parents=True, exist_ok=True)
    for t, args in TOOL_VERSIONS.items():
        p = run_tool([t, *args], log=d / f"{t}.log", cwd=d)
        first = version_answer(p.stdout + "\n" + p.stderr)
        need(first is not None, f"{t} {' '.join(args)} printed nothing (log {d / f'{t}.log'})")
        versions.append(f"{t} ({first.strip('* ')})")
    return [f"python {v.major}.{v.minor}.{v.micro} ({sys.executable})", f"kit at {root}",
            f"tools found: {', '.join(tools)}", f"tools answer their version query: {', '.join(versions)}",
            f"hang guard of every tool run: {guard_minutes():g} min (spec.toml [ci] tool_guard_minutes): "
            f"a run with no exit within it is stopped and fails its step"]


# what the steps of one run share (main sets each to a folder of the run)
SHARED_ENV = ("SKALD_DRIVER_CACHE", "SKALD_FO4_CACHE", "SKALD_LVS_CACHE")


def s_unit(ctx: Ctx) -> list[str]:
    """pytest tests/, judged from its JUnit report (skald.inventory.judge_cases): a case
    that fails passes the step only as a row of UNMET.md; a listed case that passes, a
    skip, a collection error or a crash fails it."""
    from .inventory import InventoryError, judge_cases, parse_unmet
    d = ctx.out / "unit"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    junit = d / "junit.xml"
    # the unit tests simulate small cases of their own only: no view of this run, no
    # other step's output (each check of a library cell runs in the step that owns it)
    # (nor the run's shared recordings: the driver edges, FO4 chains and LVS verdicts)
    # 0: all passed, 1: some failed; anything else (interrupted, internal error, usage,
    # no tests collected) is a run that did not judge: skald.tool fails the step
    p = run([PY, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--durations=12", f"--junitxml={junit}",
             "-o", "junit_family=xunit2", "tests"], d / "pytest.log", ok=(0, 1), drop=SHARED_ENV)
    out = [l for l in p.stdout.strip().splitlines() if l.strip()]
    tail = out[-1:] or ["(no output)"]
    try:
        rows = parse_unmet(ROOT / "UNMET.md")
    except InventoryError as e:
        raise StepFail(f"UNMET.md cannot be read: {e}")
    lines, probs = judge_cases(junit, rows)
    need(not probs, "\n".join([f"pytest: {tail[0]}"] + lines + probs) + "\n" + p.stdout[-4000:])
    # the slowest tests, reported (speed is never judged here)
    slow = [l for l in out if re.match(r"^\d+\.\d+s (setup|call|teardown) ", l)]
    return [f"pytest: {tail[0]}"] + lines + ["slowest: " + l for l in slow]


def netlist_snapshot(snapshot: Path | None, log: Path) -> tuple[bool, list[str]]:
    """Step hdl's check (the gate hdl-snapshot, skald.gates): hdl/netlist.py --check in the
    Hdl21 venv, against ``snapshot`` (hdl/cells.json when None): the snapshot equals what
    the Hdl21 modules give, and the fallback writer and Hdl21's own netlister agree with
    the modules on every cell.  The run's output goes into ``log``; a run that cannot
    start, hangs or exits other than 0 or 1 raises skald.tool.ToolError (the step
    fails).  (ok, lines)."""
    venv = ROOT / ".venv-hdl" / "bin" / "python"
    if not venv.exists():
        return False, [f"{venv} missing: run 'make venv' (the Hdl21 venv)"]
    name = "hdl/cells.json" if snapshot is None else str(snapshot)
    # exit 1: the snapshot or the writers differ (its lines say how)
    p = run([str(venv), "hdl/netlist.py", "--check"] + ([] if snapshot is None else ["--json", str(snapshot)]),
            log, ok=(0, 1))
    if p.returncode != 0:
        return False, [f"{name} differs from the Hdl21 modules, or the writers disagree (exit "
                       f"{p.returncode}):", *(p.stdout + p.stderr).strip().splitlines()]
    # the fallback writer and Hdl21's own netlister against the modules, every cell
    # (hdl/netlist.py writer_problems)
    writers = [l[len("check: "):] for l in p.stderr.splitlines() if l.startswith("check: the fallback writer")]
    if len(writers) != 1 or not writers[0].endswith(": yes"):
        return False, [f"hdl/netlist.py --check printed no line that the writers agree:", *p.stderr.splitlines()]
    return True, [f"{name} equals the Hdl21 modules (schematics from Hdl21 via .venv-hdl)"] + writers


def s_netlist_snapshot(ctx: Ctx) -> list[str]:
    ok, lines = netlist_snapshot(None, ctx.out / "netlist_snapshot.log")
    need(ok, "\n".join(lines))
    return lines


def extraction_checks(out: Path) -> tuple[bool, list[str]]:
    """Step views' checks of the extracted netlists in ``out``: every extraction against
    its cell's schematic (skald.views.extraction_against_schematic: each device kind's
    count, W and L as the schematic's; skald.pex.check: parasitic caps that are not all
    zero), and every C-element's (skald.cells kind c-element) one driver node per output
    carrying capacitance (skald.views.driver_node).  (ok, lines: a verdict line for
    each, then the problems)."""
    from .views import driver_node
    ext = defs("logic", "tie")
    bad, nets = [], {}
    for cd in ext:
        probs, net = cell_extraction_problems(out / "cells" / cd.name, cd.name)
        bad += [f"{cd.name}: {p}" for p in probs]
        if net is not None:
            nets[cd.name] = net
    lines = [f"Magic extraction of every logic and tie cell ({len(ext)}): the schematic's device kinds, "
             f"counts, W and L, nonzero parasitic caps: "
             + ("yes" if ext and not bad else f"NO, {len(bad)} problem(s)")]
    ok = bool(ext) and not bad
    cel = [cd for cd in ext if cd.kind == "c-element"]
    found, wrong = [], []
    for cd in cel:
        if cd.name not in nets:
            wrong.append(f"{cd.name}: no extraction to read")
            continue
        good, what = driver_node(nets[cd.name], len(cd.outputs))
        found.append(f"{cd.name} {what}")
        if not good:
            wrong.append(f"{cd.name}: {what}")
    lines.append(f"C-elements' extractions ({len(cel)}): one driver node per output, carrying capacitance: "
                 + ("yes" if cel and not wrong else f"NO, {len(wrong)} problem(s)" if cel
                    else "NO, no C-element to check")
                 + f" ({'; '.join(found)})")
    ok = ok and bool(cel) and not wrong
    return ok, lines + bad + wrong


def lef_count_problem(lef_text: str, drawn: int) -> str | None:
    """Step views' count of the library LEF (the gate lef-count, skald.gates): as many
    MACROs as cells drawn; a LEF with no MACRO is a problem, never a count of 0."""
    from .lef import parse_lef
    n = len(parse_lef(lef_text))
    if n == 0:
        return "the LEF holds no MACRO: nothing to count"
    if n != drawn:
        return f"{n} cells in the LEF, {drawn} drawn: an empty folder must draw every cell"
    return None


def cell_extraction_problems(d: Path, cell: str):
    """One cell's extraction in folder ``d`` against its schematic (the gate extraction,
    skald.gates): skald.views.extraction_against_schematic (each device kind's count, W
    and L as the schematic's, skald.pex.device_problems) and skald.pex.check (parasitic
    caps that are not all zero).  (problems, the parsed extraction or None)."""
    from .pex import PexError, check as pex_check, parse_netlist
    from .views import extraction_against_schematic
    probs = extraction_against_schematic(d, cell)
    try:
        net = parse_netlist((d / f"{cell}_pex.spice").read_text(), cell)
    except (OSError, PexError) as e:
        return probs or [f"the extraction cannot be read: {e}"], None
    return probs + pex_check(net, None), net


def unmatched_duals(sticks: dict[str, Path]) -> list[str]:
    """Step views' 'match' demand (the gate dual-match, skald.gates): the names of the
    dual-rail cells (name -> stick file) whose drawing holds no 'match' line; none at all
    is a problem (the list ['no dual-rail cell'])."""
    from .stick import parse as parse_stick
    if not sticks:
        return ["no dual-rail cell"]
    return [c for c, st in sticks.items() if not parse_stick(st).match]


def s_views(ctx: Ctx) -> list[str]:
    """Layout, netlists, library GDS and LEF, and the extracted netlists (skald.views,
    steps 1-2), every cell drawn from source into an empty folder; what needs no
    characterization starts from here."""
    from .views import build_layout_views
    out = ctx.views
    if out.exists():
        shutil.rmtree(out)
    logs: list[str] = []
    t0 = time.monotonic()
    from .pex import PexError
    try:
        r = build_layout_views(out, log=logs.append)
    except PexError as e:       # an extraction that is not as its schematic
        raise StepFail("\n".join(logs + [str(e)]))
    from .lef import parse_lef
    text = (out / "lef" / "skald.lef").read_text()
    why = lef_count_problem(text, len(r["built"]["layout"]))
    need(why is None, why or "")
    m = parse_lef(text)
    n = len(m)
    for name, v in sorted(m.items()):
        w, h = v["size"]
        logs.append(f"{name}: {w:g} x {h:g} um = {w * h:.4f} um2")
    logs.append(f"layout, netlists, LEF: {n} cells drawn from source, "
                f"{len(r['built']['pex'])} extracted, {time.monotonic() - t0:.1f} s")
    ok, lines = extraction_checks(out)
    logs += lines
    need(ok, "\n".join(logs))
    # every cell's drawing against its stick file (skald.drawcheck: whole sites, gates on
    # the strips the stick gives them, Metal2 spacing, no Metal1/Metal2 notch, no box of
    # zero area, matched runs at equal pitches)
    from .drawcheck import check_stick
    every = defs()
    bad = [f"{cd.name}: {p}" for cd in every for p in check_stick(cd.stick)]
    logs.append(f"drawing of every cell against its stick file ({len(every)}, skald.drawcheck): "
                + ("as the stick says" if every and not bad else f"NO, {len(bad)} problem(s)"))
    need(bool(every) and not bad, "\n".join(logs + bad))
    # the dual-rail cells' C-elements are drawn alike (docs/dual_rail.md): each drawing
    # holds its 'match' lines, which the drawing check above holds to equal pitches
    duals = [cd for cd in every if cd.kind == "dual-rail"]
    unmatched = unmatched_duals({cd.name: cd.stick for cd in duals})
    logs.append(f"matched runs ('match') in the drawing of every dual-rail cell ({len(duals)}): "
                + ("yes" if not unmatched else f"NO: {', '.join(unmatched)}"))
    need(not unmatched, "\n".join(logs))
    return logs


def code_spread(path: Path) -> tuple[str | None, str | None]:
    """Step char's spread line of a member whose logic has an arc two codes switch (the
    gate code-spread, skald.gates): (skald.spread.json_line of its characterization
    JSON, None), or (None, why) when it holds no arc's codes or cannot be read."""
    import json
    from .spread import json_line
    try:
        ln = json_line(path)
    except (OSError, ValueError, KeyError, TypeError) as e:    # json.JSONDecodeError is a ValueError
        return None, f"the characterization {path} cannot be read: {type(e).__name__}: {e}"
    if ln is None:
        return None, "the characterization holds no arc's codes, which its logic has"
    return ln, None


def s_char(ctx: Ctx) -> list[str]:
    """Characterization of every extracted cell, the Liberty of each corner and the
    Verilog model (skald.views, steps 3-5)."""
    from .views import build_char_views
    logs: list[str] = []
    r = build_char_views(ctx.views, ctx.workers, log=logs.append)    # a line per cell, its time
    logs.append(f"characterization: {len(r['times'])} cells, {sum(r['times'].values()):.1f} s in all")
    # the kit inverter's recorded edges every characterization of this run was driven
    # with (skald.char.driver): a recorded edge near every table slew, each with its tail
    from .char import driver as DR
    from .char.corners import CORNERS
    from .views import CORNER_NAMES, SLEWS
    drv, bad = DR.reference_driver(), []
    for k in CORNER_NAMES:
        rec = DR.shapes(drv, CORNERS[k], ctx.views / "char" / "driver")
        logs.append(DR.recording_line(rec, SLEWS))
        bad += DR.recording_problems(rec, SLEWS)
    need(not bad, "\n".join(logs))
    # the spread of each dual-rail member's evaluation delay over its input codes
    # (skald.spread), at each built corner: reported, not gated
    from .dual import Dual
    from .views import CORNER_NAMES
    for cd in defs("logic"):
        if getattr(cd, "dual", None) is None:
            continue
        d = Dual.of(cd)
        if not any(len(d.drives(p, o)) > 1 for o in d.outputs for p in d.inputs):
            continue                     # no arc that two codes switch: nothing to spread
        for k in CORNER_NAMES:
            ln, why = code_spread(ctx.views / "char" / cd.name / f"{k}.json")
            need(why is None, f"{cd.name} ({k}): {why}")
            logs.append(ln)
    return logs


def s_drc_cells(ctx: Ctx) -> list[str]:
    """Kit DRC of every cell: one run over all of them, each placed 20 um from the next
    (skald.drc.run_drc_apart: no rule reaches across, each item given to its cell); a
    cell with items (every cell, when the run has a problem) DRC'd again alone for its
    report (skald.drc.reports_alone)."""
    from .drc import reports_alone, run_drc_apart
    t0 = time.monotonic()
    names = [cd.name for cd in defs()]
    whole, per = run_drc_apart(ctx.views / "gds" / "skald.gds", names, ctx.out / "drc" / "cells")
    lines, bad = [], []
    alone = reports_alone({c: (cell_files(ctx, c)[0], c) for c in names}, per, ctx.out / "drc" / "alone",
                          whole)
    for c in names:
        r = per[c]
        lines.append(r.summary().splitlines()[0])
        if r.errors:
            bad.append(c)
            lines += r.summary().splitlines()[1:]
        if c in alone:
            a = alone[c]
            lines.append(f"  alone: {a.summary().splitlines()[0]}, report in {a.run_dir}")
            lines += [f"  alone: problem: {p}" for p in a.problems]
    lines += [f"  problem: {p}" for p in whole.problems]
    need(not bad and whole.ok, "\n".join(lines))
    return lines + [f"{len(names)} cells in one run ({time.monotonic() - t0:.1f} s), each 20 um from "
                    f"the next: 0 DRC items, every deck log complete"]


def s_drc_array(ctx: Ctx) -> list[str]:
    from .array import build_array
    from .drc import run_drc
    d = ctx.out / "array"
    d.mkdir(parents=True, exist_ok=True)
    names = [cd.name for cd in defs()]
    gds = d / "skald_array.gds"
    a = build_array(ctx.views / "gds" / "skald.gds", ctx.views / "cells", names, gds)
    need(not a["missing"], f"array lacks neighbour pairs: {a['missing'][:5]}")
    r = run_drc(gds, "skald_array", ctx.out / "drc" / "array")
    need(r.ok, r.summary())
    return [f"array: {a['cells']} cells, {a['pairs']} ordered neighbour pairs of (cell, R0|MY) "
            f"(every cell beside every other and itself, all four orientation pairs), {a['rows']} rows "
            f"(odd ones flipped about x, every row once unflipped and once flipped), "
            f"{a['instances']} instances", r.summary()]


def cage_library(lib: Path, names: list[str]) -> tuple[list[str], list[str]]:
    """Step cage's check of the library GDS (the gates cage and cage-defined,
    skald.gates): skald.cage.check_library (every cell with a prBoundary checked), and
    each of ``names`` (the definitions) among the cells checked.  (checked, problems)."""
    from .cage import check_library
    checked, probs = check_library(lib)
    if not names:
        probs.append("no cell in the definitions")
    probs += [f"{lib}: {c}: a cell of the definitions whose cage was not checked"
              for c in sorted(set(names) - set(checked))]
    return checked, probs


def s_cage(ctx: Ctx) -> list[str]:
    from .cage import check_array, placed
    import klayout.db as kdb
    lib = ctx.views / "gds" / "skald.gds"
    arr = ctx.out / "array" / "skald_array.gds"
    # every cell with a prBoundary checked (one with devices or pins and none is a
    # problem), and every cell of the definitions among them
    checked, probs = cage_library(lib, [cd.name for cd in defs()])
    lines = [f"cage of every cell of the library ({len(checked)} cells checked, "
             f"{len(defs())} in the definitions): " + ("whole" if not probs else f"{len(probs)} problem(s)")]
    pa = check_array(arr, "skald_array")
    la = kdb.Layout()
    la.read(str(arr))
    lines.append(f"cage around every placed cell of the abutment array "
                 f"({len(placed(la, la.cell('skald_array')))} instances): "
                 + ("whole" if not pa else f"{len(pa)} problem(s)"))
    need(not probs and not pa, "\n".join(lines + probs + pa))
    return lines


MOS_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _cdl_devices(cdl: Path) -> list[str]:
    """What every element of a cell's CDL instantiates (skald.density.element_targets)."""
    from .density import NetlistError, element_targets, read_subckts
    try:
        return [t for sub in read_subckts(cdl).values() for t in element_targets(cdl, sub)]
    except NetlistError as e:
        raise StepFail(str(e))


def device_kind_problems(kinds: dict[str, set[str]]) -> list[str]:
    """Step lvs's device-kind check (the gate swing-kinds, skald.gates): every device of
    every schematic (kind -> the cells that use it) one of the kit's low-voltage MOSFETs
    (MOS_KINDS), for which no swing test applies; another kind needs a swing test CI
    does not have.  No device at all is a problem."""
    if not kinds:
        return ["no device in any schematic"]
    return [f"{k}: no swing test ({', '.join(sorted(v))})" for k, v in sorted(kinds.items()) if k not in MOS_KINDS]


def s_lvs(ctx: Ctx) -> list[str]:
    from .lvs import run_lvs
    from .nodevice import check as nodev
    lines, bad = [], []
    for cd in defs():
        gds, cdl = cell_files(ctx, cd.name)
        if cd.has_devices:
            r = run_lvs(gds, cdl, cd.name, ctx.out / "lvs" / cd.name)
            lines.append(r.summary() + " (kit deck, deep mode, against the Hdl21 CDL)")
            bad += [] if r.ok else [cd.name]
        else:
            probs = nodev(gds, cd.name)
            lines.append(f"{cd.name}: stated no-logic check ({cd.cls}: no transistor, VDD and VSS "
                         f"apart): " + ("OK" if not probs else "; ".join(probs)))
            bad += probs
    # the spec's swing test is for current-mode and HBT cells: a schematic with another
    # device than the kit's low-voltage MOSFETs would need one, which CI does not have
    kinds: dict[str, set[str]] = {}
    for cd in defs():
        for dev in _cdl_devices(cell_files(ctx, cd.name)[1]):
            kinds.setdefault(dev, set()).add(cd.name)
    other = {k: v for k, v in kinds.items() if k not in MOS_KINDS}
    kprobs = device_kind_problems(kinds)
    lines.append(f"device kinds of every schematic: {', '.join(sorted(kinds))} "
                 + ("(no current-mode or HBT cell: no swing test applies)" if not other else
                    "; NOT the kit's low-voltage MOSFETs: " + "; ".join(f"{k} in {', '.join(sorted(v))}"
                                                                     for k, v in sorted(other.items()))))
    need(bool(kinds), "\n".join(lines + kprobs))
    bad += kprobs
    from .ties import check as ties_check
    tprobs = []
    for cd in defs():
        tprobs += ties_check(cell_files(ctx, cd.name)[0], cd.name, tap=cd.cls == "tap")
    lines.append(f"ties of every cell: VDD ties N+ in the NWell, VSS ties P+ outside it; the tap "
                 f"cells' ties reach the template's limits with contacts (skald.ties): "
                 + ("OK" if not tprobs else "; ".join(tprobs)))
    bad += tprobs
    if scope() != "central":
        # the abutment array holds every cell: it is checked with the other cells, after
        # the central ones passed
        d = ctx.out / "array"
        r = run_lvs(d / "skald_array.gds", d / "skald_array.cdl", "skald_array", ctx.out / "lvs" / "array")
        lines.append(r.summary() + " (the abutment array: every cell, fills and taps included)")
        bad += [] if r.ok else ["array"]
    need(not bad, "\n".join(lines))
    return lines


def removed_caught(r: dict, lim: float) -> bool:
    """Step dc's control with a tie's output device removed (the gate dc-controls,
    skald.gates): caught when the run is not ok, its operating point is in trouble, and
    the output is not within ``lim`` mV of its rail (skald.dctest.tie_within)."""
    from .dctest import tie_within
    return not r["ok"] and bool(r["op_trouble"]) and not tie_within(r["drop_mv"], lim)


def load_past_caught(r: dict, lim: float) -> bool:
    """Step dc's control at LOAD_PAST times the stated load (the gate dc-controls): caught
    when the output is a figure (not NaN) that is not within ``lim`` mV of its rail."""
    import math
    from .dctest import tie_within
    d = r["drop_mv"]
    return isinstance(d, (int, float)) and math.isfinite(d) and not tie_within(d, lim)


def s_dc(ctx: Ctx) -> list[str]:
    """The stated DC test of the cells without a timing arc: ties hold their rail
    through their device under the load the definition states, at every built corner;
    and each tie's controls fail: its output's device removed, twenty times its load."""
    from .dctest import (LOAD_PAST, DcTestError, corner_verdicts, output_device_removed, tie_dc,
                         tie_within)
    from .views import CORNER_NAMES
    lines, bad = [], []
    for cd in defs("tie"):
        net = ctx.views / "cells" / cd.name / f"{cd.name}_pex.spice"
        res = {k: tie_dc(net, cd.name, cd.ports, cd.outputs[0], cd.tie_level, cd.dc["load_ua"], k,
                         ctx.out / "dc" / cd.name / k) for k in CORNER_NAMES}
        why = corner_verdicts(res, cd.dc["max_drop_mv"], CORNER_NAMES)
        for k, r in res.items():
            lines.append(f"{cd.name} {k}: {cd.outputs[0]} = {r['v_out']:.4f} V with {cd.dc['load_ua']:g} uA "
                         f"drawn, {r['drop_mv']:.2f} mV from its rail (limit {cd.dc['max_drop_mv']:g} mV, "
                         f"{cd.path.name}): {'PASS' if not why[k] else 'FAIL: ' + why[k]}")
        bad += [f"{cd.name} {k}" for k, w in why.items() if w]
        # the controls, each of which must fail: the output's device removed (first
        # corner) and LOAD_PAST times the stated load (last corner)
        lim = cd.dc["max_drop_mv"]
        k = CORNER_NAMES[0]
        try:
            dmg, dev = output_device_removed(net, cd.name, cd.outputs[0], ctx.out / "dc" / cd.name / "damaged"
                                             / f"{cd.name}_pex.spice")
            r = tie_dc(dmg, cd.name, cd.ports, cd.outputs[0], cd.tie_level, cd.dc["load_ua"], k,
                       ctx.out / "dc" / cd.name / f"damaged_{k}")
            caught = removed_caught(r, lim)
            what = (f"{cd.outputs[0]} = {r['v_out']:.4f} V, operating point: "
                    f"{', '.join(r['op_trouble']) or 'sound'}")
        except DcTestError as e:
            caught, dev, what = False, "?", f"not run: {e}"
        lines.append(f"control {cd.name} {k}: output device {dev} removed: {what}: "
                     f"{'FAIL, as it must' if caught else 'NOT CAUGHT'}")
        bad += [] if caught else [f"{cd.name} device removed"]
        k = CORNER_NAMES[-1]
        load = LOAD_PAST * cd.dc["load_ua"]
        r = tie_dc(net, cd.name, cd.ports, cd.outputs[0], cd.tie_level, load, k,
                   ctx.out / "dc" / cd.name / f"load_past_{k}")
        caught = load_past_caught(r, lim)
        lines.append(f"control {cd.name} {k}: {load:g} uA drawn ({LOAD_PAST} times the stated load): "
                     f"{r['drop_mv']:.2f} mV from its rail (limit {lim:g} mV): "
                     f"{'FAIL, as it must' if caught else 'NOT CAUGHT'}")
        bad += [] if caught else [f"{cd.name} load past"]
    need(not bad and lines, "\n".join(lines) or "no tie cell to test")
    return lines


def s_postlayout(ctx: Ctx) -> list[str]:
    """Every logic cell of the step's part of the library, extracted, against its
    Verilog model at every built corner (skald.postlayout), in a folder per part."""
    from .views import CORNER_NAMES
    cells = [cd.name for cd in defs("logic")]
    need(bool(cells), "no logic cell in this part of the library")
    out = ctx.out / "post" / (scope() or "all")
    cmd = [PY, "-m", "skald.postlayout", "--out", str(out), "--views", str(ctx.views),
           "--workers", str(ctx.workers), "--corners", ",".join(CORNER_NAMES), "--cells", *cells]
    # exit 1: a check failed (its lines say which); 2: a definition or the kit is wrong
    p = run(cmd, ctx.out / f"postlayout_{scope() or 'all'}.log", ok=(0, 1, 2))
    keep = [l for l in p.stdout.splitlines()
            if l.startswith(("stimulus check", "schematic codes", "schematic mirror", "postlayout:"))]
    if p.returncode:
        raise StepFail("\n".join(keep) + "\n" + p.stdout[-3000:] + p.stderr[-3000:])
    rep = (out / "postlayout.md").read_text().splitlines()
    return keep + [f"report {out / 'postlayout.md'}:"] + rep


def _exact(path: Path) -> str:
    """A file's text with its bytes kept (no newline translation)."""
    return Path(path).read_bytes().decode()


def s_consistency(ctx: Ctx) -> list[str]:
    from .gates import equal_text
    from .lef import check_pins_on_shapes
    from .liberty import compare_corners
    from .dual import cell_logic
    from .postlayout import resim_check, resim_text
    from .verilog_model import library_models
    from .views import CORNER_NAMES, lib_name
    lines, bad = [], []
    lef_new, lef_old = ctx.views / "lef" / "skald.lef", ROOT / "lef" / "skald.lef"
    d = equal_text(_exact(lef_old), _exact(lef_new)) if lef_old.is_file() else ["no lef/skald.lef"]
    lines.append("committed lef/skald.lef equals the regenerated one: " + ("yes" if not d else "NO: " + d[0]))
    bad += d
    probs = check_pins_on_shapes(lef_old, ctx.views / "gds" / "skald.gds") if lef_old.is_file() else ["no LEF"]
    lines.append("committed LEF against the layout (pins are their pin shapes, all other metal and the "
                 "compartment's Metal2 are OBS): " + ("yes" if not probs else "; ".join(probs)))
    bad += probs
    lib_lines, lib_bad = compare_corners({k: (ROOT / "lib" / f"{lib_name(k)}.lib",
                                              ctx.views / "lib" / f"{lib_name(k)}.lib")
                                          for k in CORNER_NAMES})
    lines += lib_lines
    bad += [f"{k}: {d}" for k, v in lib_bad.items() for d in v]
    v_old = ROOT / "verilog" / "skald.v"
    v_new = library_models(ROOT / "lib" / f"{lib_name('typ')}.lib")
    d = equal_text(_exact(v_old), v_new) if v_old.is_file() else ["no verilog/skald.v"]
    lines.append("committed verilog/skald.v equals the model written from the committed typ Liberty: "
                 + ("yes" if not d else "NO: " + d[0]))
    bad += d
    for cd in defs("logic"):
        r = resim_check(ctx.views / "cells" / cd.name / f"{cd.name}_pex.spice",
                        ROOT / "lib" / f"{lib_name('typ')}.lib", ctx.out / "resim",
                        cd.name, cell_logic(cd))
        lines.append(resim_text(r))
        bad += [] if r["ok"] else [f"resim {cd.name}"]
    need(not bad, "\n".join(lines))
    return lines


def s_sta(ctx: Ctx) -> list[str]:
    from .spec import built_corners, load_spec
    from .sta import corner_verdicts, write_sta_script
    d = ctx.out / "sta"
    d.mkdir(parents=True, exist_ok=True)
    corners = built_corners(load_spec())
    runs, lines = {}, []
    for k in corners:
        tcl = write_sta_script(d / f"sta_{k}.tcl", k)
        # exit 1 is OpenSTA's own error exit: read as a verdict by corner_verdicts (any
        # other status, a hang or no start fails the step in skald.tool)
        p = run(["sta", "-no_init", "-exit", str(tcl)], d / f"sta_{k}.log", cwd=d, ok=(0, 1))
        runs[k] = (p.returncode, p.stdout + p.stderr)
    probs = corner_verdicts(runs, corners)
    for k in corners:
        rc, text = runs[k]
        if probs[k]:
            lines.append(f"OpenSTA {k}: sta_{k}.tcl failed or warned (exit {rc}): " + "; ".join(probs[k])
                         + f" (report in {d / f'sta_{k}.log'})")
            continue
        arr = [l for l in text.splitlines() if "data arrival time" in l]
        lines.append(f"OpenSTA {k}: sta_{k}.tcl (constraints from spec.toml), path arrival "
                     f"{arr[0].split()[0]} ns, no warning (report in {d / f'sta_{k}.log'})")
    need(not any(probs.values()), "\n".join(lines + [runs[k][1][-2000:] for k in corners if probs[k]]))
    return lines


def s_flow(ctx: Ctx) -> list[str]:
    out = ctx.out / "flow"
    from .views import lib_name
    v = ctx.views
    # exit 1: the flow's summary says what failed; 2: its inputs are wrong
    p = run([PY, "-m", "skald.flow", "--out", str(out), "--lef", str(v / "lef" / "skald.lef"),
             "--gds", str(v / "gds" / "skald.gds"), "--cells", str(v / "cells"),
             "--lib", str(v / "lib" / f"{lib_name('typ')}.lib"),
             "--slow-lib", str(v / "lib" / f"{lib_name('slow')}.lib")], ctx.out / "flow.stdout.log",
            ok=(0, 1, 2))
    keep = [l for l in p.stdout.splitlines() if l.strip()][-25:]
    if p.returncode:
        raise StepFail("\n".join(keep) + "\n" + p.stderr[-3000:])
    from .cage import check_array
    blk = sorted((out / "lvs_in").glob("*.gds")) if (out / "lvs_in").is_dir() else []
    need(len(blk) == 1, f"no merged block GDS in {out / 'lvs_in'}")
    pc = check_array(blk[0], blk[0].stem)
    keep.append(f"cage around every placed cell of the routed block: "
                + ("whole" if not pc else f"{len(pc)} problem(s)"))
    need(not pc, "\n".join(keep + pc[:20]))
    from .spec import compare
    r = compare(flow_run=out)
    keep.append(f"spec.toml against this run's SDC, platform and STA script: "
                f"{len(r.comparisons)} values, {len(r.problems)} problem(s)")
    need(r.ok, "\n".join(keep + r.problems))
    return keep


def s_xor(ctx: Ctx) -> list[str]:
    from .xor_kit import compare
    n, hits = compare(ctx.views / "gds" / "skald.gds")
    need(n > 0, "XOR compared nothing")
    need(not hits, "cells equal to kit cells: " + ", ".join(f"{a}=={b}" for a, b in hits))
    return [f"XOR (Activ, GatPoly, Metal1) of every Skald cell against every sg13g2_stdcell cell: "
            f"{n} pairs, none equal"]


def _cell_damages(ctx: Ctx, cd, d: Path, lef: Path, lib: Path, libgds: Path, lib_defs: dict,
                  dlib) -> tuple[list, list[str], tuple[int, Path] | None]:
    """One cell's damaged copies, each checked (s_damage): its outcomes in order, its
    lines (what does not apply and why, the LVS-only count), and its Metal1
    spacing-cut copy (its place among the outcomes and the file) for s_damage's one DRC
    run of every cell's copy.  Which damages a cell takes is skald.damage.fitting's
    answer: a damage that fits and cannot be made fails the step (its ValueError), one
    that does not fit says why.  dlib: skald.damage.Library."""
    from . import damage as D
    from .cage import check_gds
    from .lef import check_pins_on_shapes
    from .liberty import compare_files, read_liberty
    from .lvs import run_lvs
    from .mirror import allowed_from_stick, mirror_check
    from .pinrel import check_lef, input_pairs
    import klayout.db as kdb
    res: list = []
    c = cd.name
    fit, lines, probs = D.fitting(cd, dlib)
    need(not probs, "\n".join(probs))
    spacing = None
    gds, cdl = cell_files(ctx, c)
    dc = d / c
    if "spacing" in fit:
        f = D.m1_spacing_cut(gds, c, dc / "m1_spacing" / f"{c}.gds")
        spacing = (len(res), f)
        res.append(None)            # the one kit DRC run of every cut copy, in s_damage
    lvs_cuts = []
    if "contact" in fit:
        n = cd.damage["contact"]
        lvs_cuts.append((f"only contact of gate {n} removed",
                         lambda o, n=n: D.only_contact_removed(gds, c, cd.stick, n, o)))
    if "inner" in fit:
        n = cd.damage["inner"]
        lvs_cuts.append((f"inner node {n} cut", lambda o, n=n: D.inner_node_cut(gds, c, cd.stick, n, o)))
    if "swap-layout" in fit:
        a_, b_ = cd.damage["swap"]
        lvs_cuts.append((f"inputs {a_} and {b_} swapped (layout)",
                         lambda o, a_=a_, b_=b_: D.swap_labels(gds, c, a_, b_, o)))
    for k, (name, make) in enumerate(lvs_cuts):
        sub = dc / f"lvs{k}"
        f = make(sub / f"{c}.gds")
        r = run_lvs(f, cdl, c, sub / "lvs")
        res.append(D.Outcome(f"{c}: {name}", "kit LVS", D.lvs_mismatch(r), r.summary()))
    if "swap-schematic" in fit:
        res.append(_swapped_schematic(ctx, cd, dc / "swap_schematic"))
    if "lef-moved" in fit:
        pin = next(iter(cd.pins))
        f = D.lef_pin_moved(lef, c, pin, dc / "lef_moved" / "skald.lef")
        probs = check_pins_on_shapes(f, libgds)
        res.append(D.Outcome(f"{c}: LEF pin {pin} moved off its shape", "LEF pin check", bool(probs),
                             probs[0] if probs else "no problem found"))
    if "lef-grown" in fit:
        pin = dlib.grown_pin(cd)
        grown = D.lef_pin_grown(lef, libgds, c, pin, dc / "lef_grown" / "skald.lef")
        probs = check_pins_on_shapes(grown, libgds)
        res.append(D.Outcome(f"{c}: LEF pin {pin} grown over its net's Metal2", "LEF check",
                             bool(probs), probs[0] if probs else "no problem found"))
    for key, name, make in (("cage-post", "cage post removed (lower left)", lambda o: D.cage_post_removed(gds, c, o)),
                            ("cage-bar", "cage bar shortened by 0.3 um", lambda o: D.cage_bar_shortened(gds, c, o))):
        if key not in fit:
            continue
        f = make(dc / "cage" / name.split()[1] / f"{c}.gds")
        probs = check_gds(f, [c])
        res.append(D.Outcome(f"{c}: {name}", "cage check", bool(probs), probs[0] if probs else "no problem found"))
    if "jumper" in fit:
        # a half-gate: one crossing jumper erased leaves its net open (LVS) and
        # breaks the drawing's symmetry where the generator says it holds
        f, label = D.jumper_deleted(gds, c, cd.stick, dc / "jumper" / f"{c}.gds")
        r = run_lvs(f, cdl, c, dc / "jumper" / "lvs")
        res.append(D.Outcome(f"{c}: crossing jumper deleted", "kit LVS", D.lvs_mismatch(r),
                             f"{label}: {r.summary()}"))
        mly = kdb.Layout()
        mly.read(str(f))
        m = mirror_check(mly, c, allowed_from_stick(cd.stick)[1])
        res.append(D.Outcome(f"{c}: crossing jumper deleted", "mirror check", not m.ok,
                             m.problems[0] if m.problems else "no problem found"))
    programs = [k for k in ("program-moved", "program-missing", "program-two") if k in fit]
    if programs:
        res += _program_damages(ctx, cd, dlib.member_of[c], lib_defs, dc / "program", programs)
    if "pin-step" in fit:
        pair, (fp, tp) = next(iter(input_pairs(cd.path)[0].items()))
        f = D.lef_pin_moved(lef, c, tp, dc / "pin_step" / "skald.lef", dx_um=0.005)
        fails = [x for r in check_lef(f, {c: {pair: (fp, tp)}}) for x in r.failures()]
        res.append(D.Outcome(f"{c}: pin {tp} moved by one grid step (5 nm)", "pin relation",
                             bool(fails), fails[0] if fails else "no problem found"))
    if "liberty" in fit:
        # the committed Liberty with one delay halved, judged as the consistency step judges
        # the committed file: against the Liberty this run regenerated (a copy that cannot
        # be read is no catch)
        f = D.liberty_delay_halved(lib, c, dc / "lib" / lib.name)
        try:
            read_liberty(f)
        except ValueError as e:
            caught, what = False, f"the damaged copy cannot be read, so nothing is caught: {e}"
        else:
            diffs = compare_files(f, ctx.views / "lib" / lib.name)
            caught, what = bool(diffs), (diffs[0] if diffs else "no difference found")
        res.append(D.Outcome(f"{c}: Liberty delay halved", "Liberty check", caught, what))
    if {"lvs-w", "lvs-l", "lvs-ports"} & set(fit):
        outs, line = _lvs_only(ctx, cd, dc / "lvs_only", libgds, fit)
        res += outs
        lines.append(line)
    return res, lines, spacing


# the LVS-only damages a cell with devices takes: (name, CDL size changes, a control?)
# (skald.damage.cdl_sizes_changed: W over the tolerance upwards and L downwards, and the
# copy with both just inside, which must match)
LVS_SIZE_COPIES = (("W just past the LVS tolerance", (("w", "past", "above"),), False),
                   ("L just past the LVS tolerance", (("l", "past", "below"),), False),
                   ("W and L just inside the LVS tolerance", (("w", "inside", "above"), ("l", "inside", "below")),
                    True))
# the other sides, once per part of the library (on its first cell with devices)
LVS_SIZE_OTHER_SIDES = (("W just past the LVS tolerance, below", (("w", "past", "below"),), False),
                        ("L just past the LVS tolerance, above", (("l", "past", "above"),), False),
                        ("W and L just inside the LVS tolerance, the other sides",
                         (("w", "inside", "below"), ("l", "inside", "above")), True))


def _lvs_size_outcomes(ctx: Ctx, cd, out: Path, copies) -> list:
    from . import damage as D
    from .lvs import run_lvs
    c = cd.name
    gds, cdl = cell_files(ctx, c)
    res = []
    for k, (name, changes, control) in enumerate(copies):
        sub = out / f"size{k}"
        f, what = D.cdl_sizes_changed(cdl, c, changes, sub / f"{c}.cdl")
        r = run_lvs(gds, f, c, sub / "lvs")
        # a damaged copy is caught by the mismatch verdict only; the copy inside the
        # tolerance must match (a run without a verdict fails either way)
        flagged = D.lvs_mismatch(r) if not control else not r.ok
        res.append(D.Outcome(f"{c}: {name}", "kit LVS", flagged, f"{what}: {r.summary()}", control=control))
    return res


def _lvs_only(ctx: Ctx, cd, out: Path, libgds: Path, fit: list) -> tuple[list, str]:
    """The damages that LVS alone must catch, on a cell with devices: one device's W,
    and apart its L, just past the LVS setup's tolerance in the reference CDL (and the
    copy just inside, which must match: skald.damage.size_steps), and two ports swapped
    in the .SUBCKT line of the cell's CDL inside the CDL of an abutment array of the cell
    (skald.array: the cell beside itself, both orientations, rows flipped), whose LVS
    sees it (the array's instances connect by position; the cell's own LVS matches ports
    by name and cannot); the undamaged array must match.  Returns the outcomes and the
    cell's line: how many of them came out as they must."""
    from . import damage as D
    from .array import build_array
    from .lvs import run_lvs
    c = cd.name
    res = []
    # each size damage under its own key: the W copies when lvs-w fits, the L copies when lvs-l fits
    sizes = tuple(cp for cp in LVS_SIZE_COPIES if f"lvs-{cp[1][0][0]}" in fit)
    if sizes:
        res += _lvs_size_outcomes(ctx, cd, out, sizes)
    if "lvs-ports" in fit:
        arr = out / "array" / "skald_array.gds"
        a = build_array(libgds, ctx.views / "cells", [c], arr)
        r = run_lvs(arr, arr.with_suffix(".cdl"), "skald_array", out / "array" / "lvs")
        res.append(D.Outcome(f"{c}: its abutment array ({a['instances']} instances), undamaged", "kit LVS",
                             not r.ok, r.summary(), control=True))
        p, q = D.subckt_ports(cell_files(ctx, c)[1], c)[:2]
        f = D.subckt_ports_swapped(arr.with_suffix(".cdl"), c, p, q, out / "ports" / "skald_array.cdl")
        r = run_lvs(arr, f, "skald_array", out / "ports" / "lvs")
        res.append(D.Outcome(f"{c}: ports {p} and {q} swapped in its .SUBCKT line, in its abutment array",
                             "kit LVS", D.lvs_mismatch(r), r.summary()))
    n_ok = sum(o.ok for o in res)
    line = (f"lvs-only {c}: {n_ok} of {len(res)} as LVS must judge them ("
            + "; ".join(f"{o.name.split(': ', 1)[1]}: {'match' if not o.caught else 'mismatch'}" for o in res)
            + ")")
    return res, line


def s_damage(ctx: Ctx) -> list[str]:
    """The spine's damages (skald.damage.DAMAGES), on every cell of the step's part they
    fit.  Fails when a damage is not caught, a control is flagged, a damage that fits a
    cell cannot be made, a damage does not fit a cell and its definition gives no reason
    for that kind of cell, a damage fits no cell of the library, or a cell with devices
    is fitted by no damage of a kind the spec lists."""
    from . import cells as CD
    from . import damage as D
    from .drc import gather_cells, run_drc_apart
    from .family import families
    from .views import lib_name
    d = D.fresh(ctx.out / "damage" / (scope() or "all"))
    lef = ROOT / "lef" / "skald.lef"
    lib = ROOT / "lib" / f"{lib_name('typ')}.lib"
    libgds = ctx.views / "gds" / "skald.gds"
    res: list[D.Outcome] = []
    whole = CD.library()
    lib_defs = {cd.name: cd for cd in whole}
    member_of = {c: cells for cells in families(whole).values() for c in cells}
    dlib = D.Library(lef, libgds, member_of)
    # over the whole library, whichever part runs: every damage fits some cell, every
    # cell with devices takes a damage of a kind the spec lists, every misfit has a reason
    fit_lines, probs = D.library_problems(whole, dlib)
    need(not probs, "\n".join(fit_lines + [f"PROBLEM {p}" for p in probs]))
    mine = defs()
    spacing: dict[str, tuple[int, Path]] = {}   # cell -> (its place in res, its cut copy)
    cell_lines: list[str] = []
    # the cells' damages --workers at a time (each LVS, DRC or ngspice run is a process of its own)
    with ThreadPoolExecutor(max_workers=max(1, ctx.workers)) as ex:
        per_cell = list(ex.map(lambda cd: (cd.name, _cell_damages(ctx, cd, d, lef, lib, libgds, lib_defs,
                                                                   dlib)), mine))
    for c, (r, u, sp) in per_cell:
        if sp is not None:
            spacing[c] = (len(res) + sp[0], sp[1])
        res += r
        cell_lines += u
    # the LVS size damages' other sides, on the part's first cell with devices
    first = next((cd for cd in mine if cd.has_devices), None)
    if first is not None:
        res += _lvs_size_outcomes(ctx, first, d / first.name / "lvs_only_other_sides", LVS_SIZE_OTHER_SIDES)
    # every cell's spacing-cut copy in one kit DRC run, the copies 20 um apart: each
    # must get M1.b items of its own (skald.drc.run_drc_apart gives each item to its cell),
    # counted from a report that exists and decks that completed (no problem of the run)
    if spacing:
        gathered = gather_cells({c: f for c, (_, f) in spacing.items()}, d / "m1_spacing_all.gds")
        whole_run, per = run_drc_apart(gathered, list(spacing), d / "m1_spacing_drc")
        for c, (k, _) in spacing.items():
            r = per[c]
            res[k] = D.Outcome(f"{c}: Metal1 spacing cut below rule", "kit DRC",
                               r.counts.get("M1.b", 0) > 0 and not whole_run.problems and not r.problems,
                               r.summary().splitlines()[0]
                               + (f"; run: {whole_run.problems[0]}" if whole_run.problems else ""))
    if scope() != "central":
        # a kit cell copied into the library under a name of ours (moved off the origin):
        # the XOR against every kit cell (the xor step's own function) must name that pair;
        # once, with the other cells
        from .kit import stdcell_gds
        from .xor_kit import compare as xor_compare
        kit = next(cd.kit for cd in defs("logic") if cd.kit)    # a kit neighbour named in a definition
        copy_name = f"{defs('logic')[0].name}_kitcopy"
        f = D.kit_cell_copied(libgds, stdcell_gds(), kit, copy_name, d / "kitcopy" / "skald.gds")
        _, hits = xor_compare(f)
        res.append(D.Outcome(f"{kit} copied in as {copy_name}", "XOR check", (copy_name, kit) in hits,
                             f"pairs found equal: {', '.join(f'{a}=={b}' for a, b in hits) or 'none'}"))
    return _damage_lines(res, cell_lines + fit_lines)


def _damage_lines(res: list, more: list[str]) -> list[str]:
    dmg = [o for o in res if not o.control]
    ctl = [o for o in res if o.control]
    lines = [o.line() for o in res]
    lines.append(f"{len(dmg)} damaged copies, {sum(o.caught for o in dmg)} caught")
    lines.append(f"{len(ctl)} controls (undamaged, or just inside a limit), {sum(o.ok for o in ctl)} pass")
    lines += more
    need(bool(dmg) and all(o.ok for o in res), "\n".join(lines))
    return lines


def _program_damages(ctx: Ctx, cd, members: list[str], lib_defs: dict, out: Path,
                     keys=("program-moved", "program-missing", "program-two")) -> list:
    """A template member's programming vias damaged: one moved to the neighbouring site,
    one missing, and the template with two programs at once (the cell's and the next
    member's); each must be caught by the kit LVS against the cell's schematic and by
    the family check against the other members."""
    from . import damage as D
    from .family import family_check
    from .lvs import run_lvs
    c = cd.name
    gds, cdl = cell_files(ctx, c)
    other = members[(members.index(c) + 1) % len(members)]
    makes = (("program-moved", "programming via moved to the neighbouring site",
              lambda o: D.program_via_moved(gds, c, cd.stick, o)),
             ("program-missing", "programming via missing", lambda o: D.program_via_missing(gds, c, cd.stick, o)),
             ("program-two", f"two programs at once (its own and {other}'s)",
              lambda o: D.two_programs(gds, c, cd.stick, lib_defs[other].stick, o)))
    res = []
    for k, (key, name, make) in enumerate(makes):
        if key not in keys:
            continue
        sub = out / f"d{k}"
        f, label = make(sub / f"{c}.gds")
        r = run_lvs(f, cdl, c, sub / "lvs")
        res.append(D.Outcome(f"{c}: {name}", "kit LVS", D.lvs_mismatch(r), f"{label}: {r.summary()}"))
        gdss = {m: cell_files(ctx, m)[0] for m in members}
        gdss[c] = f
        fr = family_check(gdss, {m: lib_defs[m].stick for m in members})
        res.append(D.Outcome(f"{c}: {name}", "family check", not fr.ok,
                             f"{label}: {fr.problems[0] if fr.problems else 'no problem found'}"))
    return res


def _swapped_schematic(ctx: Ctx, cd, out: Path):
    """The cell's two order-sensitive inputs swapped in its extracted netlist; the
    stimulus check against the model must fail where the logic tells them apart."""
    from . import damage as D
    from .dual import cell_logic
    from .postlayout import stimulus_checks
    from .views import lib_name
    a_, b_ = cd.damage["swap"]
    lg = cell_logic(cd)
    if not D.swap_changes_logic(lg, a_, b_):
        raise StepFail(f"{cd.name}: inputs {a_} and {b_} are no pair the logic tells apart")
    net = ctx.views / "cells" / cd.name / f"{cd.name}_pex.spice"
    f = D.swap_ports(net, cd.name, a_, b_, out / net.name)
    model = {"typ": ctx.views / "lib" / f"{lib_name('typ')}.lib"}
    r = stimulus_checks(f, cd.name, lg, model, out, 1)["typ"]
    return D.Outcome(f"{cd.name}: inputs {a_} and {b_} swapped (schematic)",
                     "extracted simulation vs model", not r["ok"], r["msg"])


def s_libcheck(ctx: Ctx) -> list[str]:
    """The independent check of the committed Liberty (skald.libcheck) on the step's part
    of the library, and its damaged copies on the same cells."""
    from .libcheck import damage as LD, run as libcheck_run
    from .spec import built_corners, load_spec
    spec = load_spec()
    libs = {k: ROOT / "lib" / f"{spec['corners'][k]['liberty']}.lib" for k in built_corners(spec)}
    lef = ROOT / "lef" / "skald.lef"
    cells = part_names(scope())
    out = ctx.out / "libcheck" / (scope() or "all")
    r = libcheck_run(ctx.views, libs, lef, out, ctx.workers, cells=cells)
    lines = list(r.lines)
    caught = True
    for k, lib in libs.items():
        # the undamaged copy's outcome: the check of the same Liberty above (no OpenSTA run twice)
        outs = LD.run_damages(r.sims, lib, out / f"damaged_{k}", lef, workers=ctx.workers,
                              control_problems=r.rows[k]["problems"], cells=cells)
        lines += [f"{k:<5} {o.line()}" for o in outs]
        caught = caught and all(o.ok for o in outs)
    need(r.ok and caught, "\n".join(lines))
    return lines


def s_compare(ctx: Ctx) -> list[str]:
    """Each cell beside its nearest kit cell, with FO4 of our inverter and the kit's
    measured in this run (skald.compare; docs/reports/cells_vs_kit.md is one run's copy),
    and every figure of that report checked by other means (skald.compare_check)."""
    from .compare import run as compare_run
    from .compare_check import check
    logs: list[str] = []
    r = compare_run(ctx.views, ctx.out / "compare", ctx.workers, log=logs.append)
    # every figure of the report checked by other means (skald.compare_check: plain
    # decks, the Liberty text read here, counts here), failing the step on a problem
    t0 = time.monotonic()
    lines, probs = check(r.figures, r.markdown, r.md_path, r.json_path, ctx.views, ctx.out / "compare" / "check",
                         ctx.workers)
    logs += [f"check of the report (skald.compare_check), {time.monotonic() - t0:.1f} s: "
             + ("PASS" if not probs else f"FAIL, {len(probs)} problem(s)")] + lines
    need(not probs, "\n".join(logs))
    return logs + [f"report {r.md_path}:"] + r.markdown.splitlines()


def s_spec(ctx: Ctx) -> list[str]:
    from .spec import _fmt, cases_ok, compare, get, load_spec, run_cases
    r = compare()
    spec = load_spec()
    by_key: dict[str, list] = {}
    for key, src, want, got, ok in r.comparisons:
        by_key.setdefault(key, []).append((src, ok))
    lines = [f"spec.toml against what is used: {len(r.comparisons)} consumer values, "
             f"{len(r.problems)} problem(s)"]
    for key in sorted(by_key):
        srcs = by_key[key]
        try:
            val = _fmt(get(spec, key))
        except (KeyError, TypeError):
            val = "?"
        bad = [s for s, ok in srcs if not ok]
        names = sorted({s.split(":")[0].split(" ")[0] for s, _ in srcs})
        lines.append(f"  {key} = {val}: {len(srcs) - len(bad)}/{len(srcs)} agree "
                     f"({', '.join(names[:6])}{', ...' if len(names) > 6 else ''})")
    lines += [f"  PROBLEM {p}" for p in r.problems]
    cases = run_cases()
    lines += cases
    need(r.ok and cases_ok(cases), "\n".join(lines))
    return lines


def s_gates(ctx: Ctx) -> list[str]:
    from .gates import run as run_gates
    rep = run_gates(ctx.views, ctx.out / "gates")
    need(rep.ok, "\n".join(rep.lines()))
    return rep.lines()


def says_nokit(returncode: int, output: str) -> bool:
    """Step nokit's verdict on one module run with an empty PDK_ROOT (the gate nokit,
    skald.gates): an exit other than 0 and a line that says nokit."""
    return returncode != 0 and any("nokit" in m for m in output.strip().splitlines())


def s_nokit(ctx: Ctx) -> list[str]:
    empty = ctx.out / "nokit_root"
    empty.mkdir(parents=True, exist_ok=True)
    lines = []
    cell = defs("logic")[0].name
    gds = cell_files(ctx, cell)[0]
    for mod, args in (("skald.drc", [str(gds), "--top", cell, "--run-dir", str(ctx.out / "nokit" / "drc")]),
                      ("skald.lvs", [str(gds), str(gds.with_suffix(".cdl")), "--top", cell,
                                     "--run-dir", str(ctx.out / "nokit" / "lvs")]),
                      ("skald.pex", [str(gds), "--cell", cell, "-o", str(ctx.out / "nokit" / "x.spice")])):
        # exit 3 (drc, lvs) or 2 (pex): the kit is missing, said on stderr; 0 or a crash is
        # no such verdict (a crash fails through skald.tool)
        p = run([PY, "-m", mod] + args, ctx.out / "nokit" / f"{mod}.log", env={"PDK_ROOT": str(empty)},
                ok=(0, 2, 3))
        msg = (p.stdout + p.stderr).strip().splitlines()
        ok = says_nokit(p.returncode, p.stdout + p.stderr)
        lines.append(f"{mod} with an empty PDK_ROOT: exit {p.returncode}, "
                     f"{'says nokit' if ok else 'DOES NOT say nokit'}")
        need(ok, "\n".join(lines + msg[-5:]))
    return lines


def _half_gates() -> list:
    """The definitions whose stick file is a half-gate (docs/stick_format.md)."""
    from .stick import parse
    return [cd for cd in defs() if parse(cd.stick).half]


def s_mirror(ctx: Ctx) -> list[str]:
    """The XOR of every half-gate cell against its own mirror: only the crossing
    jumpers and the one-sided programming vias may differ (skald.mirror); and each
    one's structure: W = 2 x the generator's axis, four jumpers per crossing pair."""
    import klayout.db as kdb
    from .mirror import drawn_from_stick, half_structure, mirror_check
    cells = _half_gates()
    need(bool(cells), "no half-gate cell in the library: nothing to check")
    lines, bad, shaped = [], [], 0
    for cd in cells:
        gds, _ = cell_files(ctx, cd.name)
        ly = kdb.Layout()
        ly.read(str(gds))
        drawn = drawn_from_stick(cd.stick)
        r = mirror_check(ly, cd.name, drawn.allowed)
        lines += r.report().splitlines()
        ok, line = half_structure(r, drawn.axis, drawn.jumpers, drawn.crossings)
        lines.append(line)
        shaped += ok
        if not (r.ok and ok):
            bad.append(cd.name)
    lines.append(f"half-gate structure of every half-gate cell ({len(cells)}): W = 2 x axis, 4 jumpers per "
                 f"crossing pair: " + ("yes" if shaped == len(cells) else f"NO, {len(cells) - shaped} cell(s)"))
    need(not bad, "\n".join(lines))
    return lines


def s_family(ctx: Ctx) -> list[str]:
    """Every pair of members of each via-programmed template XORed: only their
    programming vias may differ, exactly where their programs differ (skald.family);
    each pair's differing sites named and counted against their stick programs'
    difference, none empty (skald.family.program_differences)."""
    from .family import families, family_check, program_differences, program_sites
    lib = {cd.name: cd for cd in defs()}
    fams = families(list(lib.values()))
    need(bool(fams), "no cell is drawn from a template: nothing to check")
    lines, ok = [], True
    for tmpl, cells in fams.items():
        r = family_check({c: cell_files(ctx, c)[0] for c in cells}, {c: lib[c].stick for c in cells})
        lines.append(f"template {tmpl}: {len(cells)} members ({', '.join(cells)})")
        lines += r.lines()
        pok, plines = program_differences(r, {c: program_sites(lib[c].stick) for c in cells})
        lines += plines
        ok = ok and r.ok and pok
    need(ok, "\n".join(lines))
    return lines


def s_balance(ctx: Ctx) -> list[str]:
    """SecLib's metric of each dual-rail cell, every pair of events that share one input,
    extracted and schematic, kit-inverter drivers and loads of M = 3 and 8, typ, with a
    verdict line per cell against spec.toml [balance] (skald.balance;
    docs/reports/balance.md is one run's copy); then a few Monte Carlo samples of the
    cell with the WDDL AND's function and of the WDDL AND of kit cells (skald.montecarlo),
    to show the Monte Carlo runs, repeats and parses.  Reported, never gated: the step
    fails only when a run fails, an output is wrong or unsettled, or a figure is missing
    or does not parse."""
    from .balance import BadInput, BalanceError, run as balance_run
    from .montecarlo import ci_check
    out = ctx.out / "balance"
    try:
        r = balance_run(ctx.views, out, ctx.workers)
    except (BalanceError, BadInput) as e:
        raise StepFail(str(e))
    lines = r.lines() + [f"report {out / 'balance.md'}"]
    try:
        ok, mc = ci_check(ctx.views, out / "montecarlo", ctx.workers)
    except (BalanceError, BadInput) as e:
        raise StepFail("\n".join(lines + [f"montecarlo: {e}"]))
    lines += mc
    need(ok, "\n".join(lines))
    return lines


def s_rings(ctx: Ctx) -> list[str]:
    """The self-timed ring of the pipeline stage cells as one step (skald.ring.step,
    docs/rings.md, docs/ring_layout.md)."""
    from .ring.step import check
    ok, lines = check(ctx.views, ctx.out / "rings", ctx.workers)
    need(ok, "\n".join(lines))
    return lines


def s_pinrel(ctx: Ctx) -> list[str]:
    """The dual-rail pin relation, recomputed from the built and the committed LEF
    (skald.pinrel): routing translation and the cell's glide reflection per input pair,
    and each pair's pins on the edge tracks and Metal3 tracks its stick program declares."""
    from .pinrel import check_lef, edge_inputs, input_pairs
    from .stick import parse
    cells = [cd for cd in defs() if getattr(cd, "dual", None) or getattr(cd, "stage", None)]
    need(bool(cells), "no dual-rail cell in the library: nothing to check")
    pairs = {cd.name: input_pairs(cd.path)[0] for cd in cells}
    declared = {cd.name: {p.name: (p.side, p.tracks) for p in parse(cd.stick).pins} for cd in cells}
    inputs = {cd.name: cd.inputs for cd in defs() if cd.inputs}
    lines, fails = [], []
    for lef in (ctx.views / "lef" / "skald.lef", ROOT / "lef" / "skald.lef"):
        lines.append(f"from {lef.relative_to(ROOT) if lef.is_relative_to(ROOT) else lef}:")
        res = check_lef(lef, pairs, declared)
        for r in res:
            lines += r.lines()
            fails += r.failures()
        held = [r for r in res if r.checks and r.checks[-1].relation == "declared tracks" and r.checks[-1].ok]
        lines.append(f"input pairs of every dual-rail and stage cell ({len(res)} in {len(pairs)} cells) on the "
                     f"edge tracks and Metal3 tracks their stick programs declare: "
                     + ("yes" if res and len(held) == len(res) else f"NO, {len(res) - len(held)} pair(s)"))
        el, ep = edge_inputs(lef, inputs)
        lines += el + [f"input pins of every cell with inputs ({len(inputs)}) on Metal2 at the left and "
                       f"right edges: " + ("yes" if not ep else f"NO, {len(ep)} problem(s)")]
        fails += ep
    need(not fails, "\n".join(lines + fails))
    return lines


# The spec's CI order: stage 1 takes the central cells (spec.toml [ci] central_kinds)
# through every per-cell step, and the routed block; stage 2, which starts only after
# every step of stage 1 passed, takes the other cells through the same steps, and the
# checks of the whole library (the abutment array and its cage and LVS, the tie cells'
# DC test).  The characterization takes every cell in stage 1: the routed block places
# every cell and needs each one's Liberty.  Within a stage, steps start in this order
# as a worker frees up and what they need has passed: the longest first.
STEPS = [
    Step("kit", "kit and tools present", s_kit),
    Step("views", "build every cell from source: layout, CDL, library GDS and LEF, Magic extraction",
         s_views, ("kit",)),
    Step("libcheck", "independent check of every Liberty entry: kit-inverter drivers, table loads, "
         "ngspice vs OpenSTA; damaged Liberty copies caught", s_libcheck, ("views",), cells="central"),
    Step("char", "characterize every extracted cell; Liberty and Verilog of this run", s_char, ("views",)),
    Step("unit", "unit tests (pytest tests/)", s_unit, ("kit",)),
    Step("rings", "the 8-stage ring of pipeline stages: layout DRC/LVS/extraction as a whole, cycle time "
         "at every K and corner (schematic, extracted cells, extracted ring) against the throughput "
         "model, hold check, faults caught", s_rings, ("views",)),
    Step("flow", "OpenROAD block of our cells; merged GDS DRC and LVS", s_flow, ("char",)),
    Step("damage", "damaged copies caught", s_damage, ("char",), cells="central"),
    Step("balance", "SecLib's metric of each dual-rail cell, every pair of events, extracted and "
         "schematic, M = 3 and 8, typ, against its target; a few Monte Carlo samples beside a WDDL AND "
         "of kit cells (reported, not gated)", s_balance, ("views",)),
    Step("postlayout", "every logic cell extracted vs its Verilog model at typ and slow; delays beside "
         "schematic", s_postlayout, ("char",), cells="central"),
    Step("compare", "each cell beside its nearest kit cell; FO4 of our inverter and the kit's, this run",
         s_compare, ("char",)),
    Step("lvs", "kit LVS against the Hdl21 schematic", s_lvs, ("views",), cells="central"),
    Step("drc", "kit DRC --no_density on each cell (one run, the cells apart)", s_drc_cells, ("views",)),
    Step("consistency", "committed LEF/Liberty/Verilog vs regenerated; one arc re-simulated",
         s_consistency, ("char",)),
    Step("gates", "every gate fails just past its limit and passes just inside", s_gates, ("views",)),
    Step("xor", "no cell equals a kit cell (XOR Activ/GatPoly/Metal1)", s_xor, ("views",)),
    Step("mirror", "each half-gate cell XOR its mirror: only the listed jumpers and programming vias differ",
         s_mirror, ("views",)),
    Step("pinrel", "dual-rail pin relation (translation and glide reflection) recomputed from the LEF",
         s_pinrel, ("views",)),
    Step("family", "each template's members XORed pairwise: only the programming vias differ, as the "
         "programs say", s_family, ("views",)),
    Step("nokit", "a missing kit says nokit", s_nokit, ("views",)),
    Step("sta", "OpenSTA reads the Liberty and reports a path", s_sta, ("kit",)),
    Step("spec", "spec.toml values against the SDC, Liberty, flow, STA and decks in use; one-value cases",
         s_spec, ()),
    Step("hdl", "Hdl21 schematics match their snapshot", s_netlist_snapshot, ()),
    # ---- stage 2
    Step("drc-array", "kit DRC on the abutment array", s_drc_array, (), stage=2),
    Step("libcheck", "independent check of every Liberty entry: kit-inverter drivers, table loads, "
         "ngspice vs OpenSTA; damaged Liberty copies caught", s_libcheck, (), stage=2, cells="rest"),
    Step("damage", "damaged copies caught", s_damage, (), stage=2, cells="rest"),
    Step("postlayout", "every logic cell extracted vs its Verilog model at typ and slow; delays beside "
         "schematic", s_postlayout, (), stage=2, cells="rest"),
    Step("lvs", "kit LVS against the Hdl21 schematic; the abutment array", s_lvs, ("drc-array",), stage=2,
         cells="rest"),
    Step("cage", "the Metal2 cage of every cell and of the array, as docs/template.md defines it",
         s_cage, ("drc-array",), stage=2),
    Step("dc", "stated DC test of the tie cells under load, every built corner", s_dc, (), stage=2),
]


def execute(steps: list[Step], ctx: Ctx) -> bool:
    """Run one stage's steps, at most ctx.workers at once, each when the steps of its
    stage it needs have passed (a step it needs that failed: it is not run)."""
    by = {s.name: s for s in steps}
    pending = list(steps)
    running = {}
    with ThreadPoolExecutor(max_workers=ctx.workers) as ex:
        while pending or running:
            for s in list(pending):
                if len(running) >= ctx.workers:
                    break
                dep_state = [by[d].ok for d in s.deps if d in by]
                if any(x is False for x in dep_state):
                    s.ok = False
                    s.lines = ["not run: a step it needs failed"]
                    pending.remove(s)
                    say(s.key, "not run: a step it needs failed")
                    continue
                if all(x is True for x in dep_state):
                    pending.remove(s)
                    say(s.key, f"start: {s.title}")
                    running[ex.submit(_run_step, s, ctx)] = s
            if not running:
                if pending:
                    continue
                break
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for fut in done:
                running.pop(fut)
    return all(s.ok for s in steps)


def step_names() -> list[str]:
    """The names a proof of the inventory may give: every step, and "order" (the lines
    of run_stages: what each stage held and that the second began after the first
    passed)."""
    return sorted({s.name for s in STEPS}) + ["order"]


def run_stages(steps: list[Step], ctx: Ctx) -> tuple[bool, list[str]]:
    """Each stage in turn; a stage starts only when every step of the one before
    passed, else its steps are not run (each says why).  Returns (all passed, the
    lines of the order: what each stage held, its result and wall time)."""
    lines = []
    ok = True
    for k in sorted({s.stage for s in steps}):
        mine = [s for s in steps if s.stage == k]
        cells = sorted(part_names("central" if k == 1 else "rest"))
        head = f"stage {k} ({STAGES[k]}; cells: {', '.join(cells)})"
        if not ok:
            failed = [s.key for s in steps if s.stage < k and not s.ok]
            for s in mine:
                s.ok, s.lines = False, [f"not run: stage {k - 1} failed ({', '.join(failed)})"]
                say(s.key, s.lines[0])
            lines.append(f"{head}: not run, stage {k - 1} failed in {', '.join(failed)}")
            continue
        print(f"\n==== {head}: {', '.join(s.key for s in mine)}", flush=True)
        t0 = time.monotonic()
        ok = execute(mine, ctx)
        lines.append(f"{head}: {len(mine)} steps, {'passed' if ok else 'FAILED'} "
                     f"({time.monotonic() - t0:.1f} s)"
                     + (f"; started after stage {k - 1} passed" if k > 1 else ""))
    return ok, lines


def merged(steps: list[Step]) -> dict[str, tuple[bool, list[str]]]:
    """Each step's result over its parts (a per-cell step runs in each stage): passed
    when every part ran and passed, its lines those of every part."""
    out: dict[str, tuple[bool, list[str]]] = {}
    for s in steps:
        ok0, lines0 = out.get(s.name, (True, []))
        out[s.name] = (ok0 and bool(s.ok), lines0 + list(s.lines))
    return out


def _run_step(s: Step, ctx: Ctx):
    from .runinfo import set_step
    t0 = time.monotonic()
    set_step(s.name)
    _scope.part = s.cells
    try:
        s.lines = s.fn(ctx)
        s.ok = True
    except StepFail as e:
        s.ok, s.lines = False, str(e).splitlines()
    except Exception as e:  # a crash is a failure, with its trace
        s.ok = False
        s.lines = [f"{type(e).__name__}: {e}"] + traceback.format_exc().splitlines()[-12:]
    finally:
        set_step(None)
        _scope.part = None
    s.seconds = time.monotonic() - t0
    say(s.key, ("PASS" if s.ok else "FAIL") + f" ({s.seconds:.1f} s)\n" + "\n".join(s.lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=cores(),
                    help="steps at once, and ngspice runs within a step (default: the cores found)")
    ap.add_argument("--out", default=str(ROOT / "build" / "ci"))
    ap.add_argument("--only", nargs="*", help="run only these steps (their needs must pass too)")
    a = ap.parse_args(argv)
    ctx = Ctx(Path(a.out).resolve(), a.workers)
    ctx.out.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    # the characterizer's driver edges (skald.char.driver), recorded once per corner for
    # every step and process of this run
    os.environ["SKALD_DRIVER_CACHE"] = str(ctx.out / "driver")
    # the FO4 chains (skald.fo4) and the kit LVS runs (skald.lvs), each run once in this
    # run for every step that wants it (folders of this run's own: emptied first)
    for name, env in (("fo4", "SKALD_FO4_CACHE"), ("lvs_verdicts", "SKALD_LVS_CACHE")):
        shutil.rmtree(ctx.out / name, ignore_errors=True)
        os.environ[env] = str(ctx.out / name)
    # the command a report written in this run names in its head (skald.runinfo); .ci/run
    # sets its own
    os.environ.setdefault("SKALD_RUN_COMMAND", " ".join(["python -m skald.ci"] + list(argv or sys.argv[1:])))
    unmet = (ROOT / "UNMET.md").read_text()
    print(unmet, flush=True)
    print(f"workers: {ctx.workers} ({cores()} cores found)", flush=True)
    steps = STEPS
    if a.only:
        want = set(a.only)
        grow = True
        while grow:
            grow = False
            for s in STEPS:
                if s.name in want:
                    for d in s.deps:
                        if d not in want:
                            want.add(d)
                            grow = True
        steps = [s for s in STEPS if s.name in want]
    t0 = time.monotonic()
    ok, order = run_stages(steps, ctx)
    say("order", "\n".join(order))
    # the spec inventory, after every step: each built entry's steps ran, passed and
    # printed its line; each unmet one has its row in UNMET.md, each row an entry
    inv = Step("inventory", "the spec inventory (inventory.toml) against this run and UNMET.md",
               lambda c: [])
    t1 = time.monotonic()
    results = merged(steps) | {"order": (ok, order)}
    inv.ok, inv.lines = inventory_check(results, step_names())
    inv.seconds = time.monotonic() - t1
    say(inv.name, ("PASS" if inv.ok else "FAIL") + f" ({inv.seconds:.1f} s)\n" + "\n".join(inv.lines))
    ok = ok and inv.ok
    total = time.monotonic() - t0
    print("\n==== Skald CI summary ====")
    for s in steps + [inv]:
        res = "PASS" if s.ok else ("FAIL" if s.ok is False else "----")
        where = f"stage {s.stage}" if s is not inv else "after"
        print(f"{res}  {s.seconds:7.1f} s  {s.key:<19} {where:<8} {s.title}")
    print("\n".join(order))
    print(f"wall time {total:.1f} s ({total / 60:.1f} min) with {ctx.workers} workers")
    print("\n" + unmet)
    print(unmet_count_line())
    print("CI:", "GREEN" if ok else "RED")
    return 0 if ok else 1


def cores() -> int:
    """The cores this process may run on (its affinity: a run pinned by taskset sees
    its own)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def inventory_check(results: dict, step_names: list[str]) -> tuple[bool, list[str]]:
    from .inventory import check
    try:
        return check(results, step_names)
    except Exception as e:       # a crash of the judge is a failure, with its trace
        return False, [f"{type(e).__name__}: {e}"] + traceback.format_exc().splitlines()[-8:]


def unmet_count_line() -> str:
    from .inventory import InventoryError, parse_unmet
    try:
        rows = parse_unmet(ROOT / "UNMET.md")
    except InventoryError as e:
        return f"UNMET.md cannot be read: {e}"
    return f"UNMET.md: {len(rows)} rows not met ({sum(r.case for r in rows)} of them failing test cases)"


if __name__ == "__main__":
    sys.exit(main())
