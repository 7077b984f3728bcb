"""Post-layout checks of every logic cell on its Magic-extracted netlist.

``python3 -m skald.postlayout --views build --out build/post`` does, for every
cell of class logic (cells/<cell>.toml) at every built corner (typ, slow):

1. the stimulus check: a stimulus written from the cell's logic that takes
   every single-input change from every reachable (inputs, state) pair
   (checked independently of how it was made, ``missing_transitions``) runs
   on the extracted netlist in ngspice and on the Verilog model in Icarus;
   the sampled outputs must agree at every step.  The model is built from
   the views' Liberty of that corner (``--model-lib CORNER=LIB`` for another).
   A dual-rail cell (skald.dual) is driven by the four-phase protocol only:
   its stimulus takes every step of every four-phase sequence (every input
   rail transition from every protocol state), and every output rail is
   compared.  A pipeline stage (skald.stage) is driven by its environment
   only: its stimulus starts in the reset state and takes every environment
   move from every reachable state (checked against the environment's rules
   restated here, ``missing_stage_moves``), and every output (both rails and
   the left enable) is compared;
2. characterization of the schematic netlist (same tables), set beside the
   extracted figures the views already hold (<views>/char/<cell>/<corner>.json):
   the report OUT/postlayout.md gives every arc's delay at the middle table
   point, schematic and extracted, and their ratio; on a dual-rail cell or a
   stage the schematic's symmetries are checked there (schematic_symmetry: the
   codes of an arc within 0.5 %, an arc and its rail-swapped image within 10 %,
   a stage's within 5 %), a line each;
3. per-cell wall times.

The report opens with the run that made it (skald.runinfo: commit, UTC date, command).

``resim_check`` (one arc of a cell re-simulated from scratch against a
Liberty, within 5 % or 2 ps) is called by CI against the committed Liberty.
Exit 1 when any check fails.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from skald import liberty
from skald import runinfo
from skald import cells as D
from skald.char.cells import Logic, find_arcs
from skald.char.characterize import Characterizer
from skald.char.driver import reference_driver
from skald.char.corners import CORNERS, Corner
from skald.char.spice import run_ngspice, run_pool
from skald.char.stimulus import compare_sequences, spice_sequence
from skald.dual import cell_logic
from skald.spec import built_corners, load_spec, loads_ff

ROOT = Path(__file__).resolve().parent.parent
STEP_NS = 2.0          # stimulus step
_SPEC = load_spec()
SLEWS = list(_SPEC["tables"]["slews_ns"])       # ns, spec.toml [tables], as skald.views
LOADS_FF = loads_ff(_SPEC)
# the kit Liberty each built corner is compared with (spec.toml kit_liberty)
KIT_LIBS = {n: _SPEC["corners"][n]["kit_liberty"] for n in built_corners(_SPEC)}
RESIM_REL, RESIM_ABS_NS = 0.05, 0.002


# ------------------------------------------------------------ Liberty helpers

def _unq(s) -> str:
    return str(s).strip().strip('"')


def _floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in _unq(s).replace('"', "").split(",") if x.strip()]


def _time_scale_ns(lib: liberty.Group) -> float:
    u = _unq(lib.attr("time_unit", "1ns")).lower()
    m = re.fullmatch(r"([\d.]+)\s*(ps|ns|us)", u)
    if not m:
        raise ValueError(f"time_unit {u!r} not understood")
    return float(m.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[m.group(2)]


def _cap_scale_pf(lib: liberty.Group) -> float:
    v = lib.attr("capacitive_load_unit", ["1", "pf"])
    k, u = float(_unq(v[0])), _unq(v[1]).lower()
    return k * {"ff": 1e-3, "pf": 1.0}[u]


def lib_cell(lib: liberty.Group, cell: str) -> liberty.Group:
    for c in lib.groups("cell"):
        if _unq(c.args[0]) == cell:
            return c
    raise KeyError(f"no cell {cell} in library {lib.args[0]}")


ANY = "any timing group"


def lib_table(lib: liberty.Group, cell: str, related: str, table: str, output: str | None = None,
              when: str | None = ANY):
    """(index_1 ns, index_2 pF, values ns) of one timing table: of the first timing
    group of ``related`` that has it, or (``when`` given) of the one whose ``when`` is
    ``when`` (None: a group without one)."""
    c = lib_cell(lib, cell)
    ts, cs = _time_scale_ns(lib), _cap_scale_pf(lib)
    for p in c.groups("pin"):
        if _unq(p.attr("direction", "")) != "output" or (output and _unq(p.args[0]) != output):
            continue
        for t in p.groups("timing"):
            if _unq(t.attr("related_pin")) != related:
                continue
            tw = t.attr("when")
            if when != ANY and (None if tw is None else _unq(tw)) != when:
                continue
            g = t.groups(table)
            if not g:
                continue
            g = g[0]
            i1 = [x * ts for x in _floats(g.attr("index_1"))]
            i2 = [x * cs for x in _floats(g.attr("index_2"))]
            vals = [[x * ts for x in _floats(r)] for r in g.attr("values")]
            return i1, i2, vals
    raise KeyError(f"no {table} table for {related} in {cell}"
                   + (f" when {when}" if when not in (None, ANY) else ""))


def _seg(xs, x):
    """Index k with xs[k] <= x <= xs[k+1] (edge segments extrapolate)."""
    if len(xs) < 2:
        return 0
    for k in range(len(xs) - 1):
        if x <= xs[k + 1]:
            return k
    return len(xs) - 2


def bilinear(i1, i2, vals, x, y) -> float:
    """Bilinear interpolation (linear extrapolation outside) in a Liberty table."""
    if len(i1) == 1 and len(i2) == 1:
        return vals[0][0]
    a, b = _seg(i1, x), _seg(i2, y)
    u = (x - i1[a]) / (i1[a + 1] - i1[a]) if len(i1) > 1 else 0.0
    v = (y - i2[b]) / (i2[b + 1] - i2[b]) if len(i2) > 1 else 0.0
    a1 = a + 1 if len(i1) > 1 else a
    b1 = b + 1 if len(i2) > 1 else b
    return ((1 - u) * (1 - v) * vals[a][b] + u * (1 - v) * vals[a1][b]
            + (1 - u) * v * vals[a][b1] + u * v * vals[a1][b1])


def lib_corner(lib: liberty.Group) -> Corner:
    """The skald corner whose voltage and temperature the library is of."""
    v, t = float(_unq(lib.attr("nom_voltage"))), float(_unq(lib.attr("nom_temperature")))
    for c in CORNERS.values():
        if abs(c.voltage - v) < 1e-6 and abs(c.temperature - t) < 1e-6:
            return c
    raise ValueError(f"library {lib.args[0]} ({v} V, {t} C) matches no corner of {sorted(CORNERS)}")


def lef_area(cell: str, lef: Path = ROOT / "build" / "lef" / "skald.lef") -> float:
    from skald.lef import parse_lef
    if not lef.is_file():
        raise FileNotFoundError(f"no LEF at {lef} (run python3 -m skald.build)")
    m = parse_lef(lef.read_text(), str(lef)).get(cell)
    if m is None or m["size"] is None:
        raise FileNotFoundError(f"no LEF size for {cell} in {lef}")
    return round(m["size"][0] * m["size"][1], 6)


# ------------------------------------------------------------- re-simulation

_TABLE_EDGE = {"cell_rise": ("rise", "d"), "cell_fall": ("fall", "d"),
               "rise_transition": ("rise", "s"), "fall_transition": ("fall", "s")}


def resim_tol_ns(lib_ns: float) -> float:
    """The re-simulation gate's tolerance: 5 % of the table value or 2 ps, whichever is larger."""
    return max(RESIM_REL * abs(lib_ns), RESIM_ABS_NS)


def resim_within(sim_ns: float, lib_ns: float) -> bool:
    """The re-simulation gate: within 5 % of the table value or 2 ps, whichever is larger."""
    return abs(sim_ns - lib_ns) <= resim_tol_ns(lib_ns) + 1e-12


_TRANSITION_OF = {"rise": "rise_transition", "fall": "fall_transition"}


def _arcs(logic):
    return logic.arcs() if hasattr(logic, "outputs") else find_arcs(logic)


def _output(logic, out: str | None = None) -> str:
    return out or (logic.outputs[0] if hasattr(logic, "outputs") else logic.output)


def _when(logic, arc) -> str | None:
    """The Liberty when of the timing group that holds ``arc``'s table: a dual-rail
    rise that more than one code switches has a group per code (skald.liberty), every
    other arc (a fall: the default, the worst of the codes) a group without one."""
    if arc.code is None or arc.out_dir != "rise" or len(logic.drives(arc.pin, arc.out)) < 2:
        return None
    return logic.condition(arc.pin, arc.code)[0]


def resim_arc(logic: Logic) -> tuple[str, str]:
    """The arc a cell re-simulates: its first input's first arc (rise before fall);
    for a dual-rail cell, the first arc of skald.dual (its first output rail)."""
    a = _arcs(logic)[0]
    return a.pin, f"cell_{a.out_dir}"


def resim_check(netlist, lib_path, run_dir, cell: str, logic: Logic, pin: str | None = None,
                table: str | None = None, index=(0, 2), corner: Corner | str | None = None,
                extra_ports=None, driver="reference", output: str | None = None) -> dict:
    """Re-run one table point of one arc from scratch and compare its delay
    (``table``) and its output transition with the Liberty: each passes when
    resim_within(sim, lib).

    The simulation is the characterizer's own arc deck, with a single
    instance at the table's slew ``index_1[i]`` and load ``index_2[j]``, in
    a fresh run folder ``run_dir``.
    """
    if pin is None or table is None:
        pin, table = resim_arc(logic)
        if output is None and hasattr(logic, "outputs"):
            output = _arcs(logic)[0].out
    output = _output(logic, output)
    lib = liberty.read_liberty(lib_path)
    if corner is None:
        corner = lib_corner(lib)
    elif isinstance(corner, str):
        corner = CORNERS[corner]
    out_dir, _ = _TABLE_EDGE[table]
    tables = [table, _TRANSITION_OF[out_dir]]
    arc = next(a for a in _arcs(logic) if a.pin == pin and a.out_dir == out_dir
               and (a.out or output) == output)
    when = _when(logic, arc)
    i1, i2, vals = lib_table(lib, cell, pin, table, output, when)
    i, j = index
    slew, load_pf = i1[i], i2[j]
    ch = Characterizer(netlist, cell, logic, [slew], [load_pf * 1000.0],
                       out_dir=Path(run_dir), workers=1, extra_ports=extra_ports,
                       driver=reference_driver() if driver == "reference" else driver)
    arc = next(a for a in ch.arcs if a.pin == pin and a.out_dir == out_dir and (a.out or output) == output
               and a.code == arc.code)
    deck, _ = ch.arc_deck(corner, arc, slew)
    rd = Path(run_dir) / f"resim_{cell}_{pin}_{table}_{i}_{j}_{corner.name}"
    res = run_ngspice(rd, deck)  # prepare_run_dir starts from an empty folder
    bad = ch.arc_start_problems(res["meas"], arc, corner.voltage)
    if bad:
        raise RuntimeError(f"re-simulation of {pin}->{output}: the measured edge did not start in the "
                           f"logic's state: {'; '.join(bad[:4])}; see {res['log']}")
    figs = []
    for tb in tables:
        kind = _TABLE_EDGE[tb][1]
        got = res["meas"].get(f"{kind}0")
        if got is None:
            raise RuntimeError(f"re-simulation measurement {kind}0 failed "
                               f"({res.get('failed', {}).get(f'{kind}0', 'no value')}); see {res['log']}")
        got *= 1e9
        want = lib_table(lib, cell, pin, tb, output, when)[2][i][j]
        figs.append({"table": tb, "lib_ns": want, "sim_ns": got, "diff_ns": got - want,
                     "tol_ns": resim_tol_ns(want),
                     "ok": resim_within(got, want)})
    return {"cell": cell, "netlist": str(netlist), "lib": str(lib_path), "corner": corner.name,
            "arc": f"{pin}->{output}" + (f" when {when}" if when else ""), "index": [i, j],
            "slew_ns": slew, "load_pf": load_pf, "figures": figs,
            "ok": all(f["ok"] for f in figs),
            "run_dir": str(rd), "seconds": round(res["seconds"], 2)}


def resim_text(r: dict) -> str:
    head = (f"re-sim {r['cell']} {r['arc']} at index ({r['index'][0]},{r['index'][1]}) "
            f"(slew {r['slew_ns']:g} ns, load {r['load_pf']:g} pF, {r['corner']}, "
            f"{Path(r['lib']).name}):")
    body = [f"  {f['table']}: sim {f['sim_ns'] * 1e3:.2f} ps vs lib {f['lib_ns'] * 1e3:.2f} ps "
            f"(diff {f['diff_ns'] * 1e3:+.2f} ps, tol {f['tol_ns'] * 1e3:.2f} ps) "
            f"-> {'PASS' if f['ok'] else 'FAIL'}" for f in r["figures"]]
    return "\n".join([head] + body)


# ----------------------------------------------------------------- the flow

def characterize(netlist, cell, logic, out_dir, workers, corners, middle_only: bool = False) -> dict[str, dict]:
    """Characterize a netlist at the views' table points; with middle_only at the
    middle point alone (the point the schematic-versus-extracted report compares)."""
    slews, loads = SLEWS, LOADS_FF
    if middle_only:
        slews, loads = [SLEWS[len(SLEWS) // 2]], [LOADS_FF[len(LOADS_FF) // 2]]
    ch = Characterizer(netlist, cell, logic, slews, loads, out_dir=out_dir, workers=workers,
                       driver=reference_driver())
    # the middle point is for the delay report alone: its tables, no pins nor leakage
    paths = ch.run([CORNERS[c] for c in corners], tables_only=middle_only)
    return {c: json.loads(p.read_text()) for c, p in paths.items()}


# ----------------------------------------------------- the schematic's symmetries
# Checked on the schematic's characterization at the middle point (main), every corner:
# * a dual-rail arc that several codes switch rises alike through each of them: their
#   cell_rise within CODES_REL of the smallest (the template draws the C-elements alike
#   and puts every NOR2 input at both ends of its stacks);
# * an arc and its image with the rails of every pair swapped (a dual-rail cell's input
#   and output pairs, a stage's left and right pairs; a pin of no pair is its own image)
#   delay alike, each of cell_rise and cell_fall both have, within MIRROR_REL of the
#   smaller: each cell is drawn as a half and its mirror.
# The limits are spec.toml [symmetry] codes_pct, mirror_dual_pct and mirror_stage_pct.
CODES_REL = _SPEC["symmetry"]["codes_pct"] / 100.0
MIRROR_REL = {"dual": _SPEC["symmetry"]["mirror_dual_pct"] / 100.0,
              "stage": _SPEC["symmetry"]["mirror_stage_pct"] / 100.0}


def _rail_swap(logic) -> dict[str, str]:
    """Each rail of a pair -> the other rail (a dual-rail cell's pairs, a stage's left
    and right pairs)."""
    if _is_stage(logic):
        pairs = [logic.spec.left, logic.spec.right]
    else:
        pairs = list(logic.pairs.values())
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a
    return swap


def codes_alike(codes: list[float], rel: float = CODES_REL) -> bool:
    """The codes' delays of one arc within ``rel`` of the smallest (ends included).  A
    code that is no finite figure (NaN) never passes: min and max skip a NaN that is not
    first."""
    return all(math.isfinite(c) for c in codes) and min(codes) > 0 and max(codes) - min(codes) <= rel * min(codes)


def mirror_alike(x: float, y: float, rel: float) -> bool:
    """An arc's delay and its image's within ``rel`` of the smaller (ends excluded)."""
    return min(x, y) > 0 and abs(x - y) < rel * min(x, y)


def mirror_within(kind: str, x: float, y: float) -> bool:
    """An arc's delay and its image's alike for a cell of ``kind`` (dual, stage): within
    MIRROR_REL[kind] of the smaller (mirror_alike)."""
    return mirror_alike(x, y, MIRROR_REL[kind])


def probe_symmetry() -> dict[str, float | None]:
    """The limits schematic symmetry applies, in %, found from the verdicts of
    codes_alike and mirror_within alone (skald.probe), for the spec check: 'codes',
    'dual', 'stage'."""
    from .probe import one_sided

    def pct(f):
        return None if f is None else round(f * 100.0, 9)
    out = {"codes": pct(one_sided(lambda e: codes_alike([1.0, 1.0 + e]), 1.0))}
    for kind in ("dual", "stage"):
        out[kind] = pct(one_sided(lambda e, k=kind: mirror_within(k, 1.0 + e, 1.0), 1.0))
    return out


def schematic_symmetry(cell: str, logic, data: dict, corner: str) -> tuple[list[str], list[str]]:
    """(lines, problems) of the two checks above on one characterization JSON (at its
    middle table point) of a dual-rail cell or a stage; nothing for another cell."""
    if not hasattr(logic, "outputs"):
        return [], []
    kind = "stage" if _is_stage(logic) else "dual"
    i, j = len(data["index_1"]) // 2, len(data["index_2"]) // 2
    lines, probs = [], []
    arcs = {(a["related_pin"], a["pin"]): a for a in data["arcs"]}
    for (p, o), a in arcs.items():
        if len(a.get("codes", [])) > 1:
            v = [c["cell_rise"][i][j] for c in a["codes"]]
            ok = codes_alike(v)
            lines.append(f"schematic codes {cell} {corner} {p}->{o} rise: " + ", ".join(f"{x * 1e3:.2f}" for x in v)
                         + f" ps, spread {(max(v) - min(v)) / min(v) * 100:.3f} % (limit {CODES_REL * 100:g} %): "
                         + ("PASS" if ok else "FAIL"))
            probs += [] if ok else [lines[-1]]
    swap = _rail_swap(logic)
    for (p, o), a in arcs.items():
        img = (swap.get(p, p), swap.get(o, o))
        if img == (p, o) or img not in arcs or img < (p, o):
            continue
        b = arcs[img]
        for tb in ("cell_rise", "cell_fall"):
            if (tb in a) != (tb in b):        # an arc and its image: the same tables, or it cannot judge
                probs.append(f"schematic mirror {cell} {corner} {p}->{o} against {img[0]}->{img[1]}: "
                             f"{tb} in only one of them")
                continue
            if tb not in a:
                continue
            x, y = a[tb][i][j], b[tb][i][j]
            ok = mirror_within(kind, x, y)
            lines.append(f"schematic mirror {cell} {corner} {p}->{o} against {img[0]}->{img[1]} {tb}: "
                         f"{x * 1e3:.2f} and {y * 1e3:.2f} ps, {abs(x - y) / min(x, y) * 100:.3f} % apart "
                         f"(limit {MIRROR_REL[kind] * 100:g} %): " + ("PASS" if ok else "FAIL"))
            probs += [] if ok else [lines[-1]]
    if not any(l.startswith("schematic mirror ") for l in lines):
        probs.append(f"schematic mirror {cell} {corner}: no arc with its rail image to compare "
                     f"(the check cannot judge)")
    return lines, probs


def corner_verdict(stim: dict, sym: dict, corners) -> dict[str, list[str]]:
    """A cell's post-layout verdict at each corner: corner -> its problems, [] when it
    holds there.  stim: corner -> stimulus_checks' result ('ok', 'msg'); sym: corner ->
    the problems schematic_symmetry found.  Each corner of ``corners`` needs both, with
    the extracted netlist equal to the model and no symmetry problem; a result of a
    corner not asked for is a problem of that corner."""
    out: dict[str, list[str]] = {}
    for c in corners:
        probs = []
        s = stim.get(c)
        if s is None:
            probs.append("no stimulus check")
        elif not s["ok"]:
            probs.append(f"stimulus check: the extracted netlist differs from the model: {s['msg']}")
        probs += ["no schematic symmetry check"] if c not in sym else list(sym[c])
        out[c] = probs
    out |= {c: ["a result of a corner not asked for"] for c in sorted(set(stim) | set(sym)) if c not in out}
    return out


def write_stimulus(logic: Logic, path: Path) -> Path:
    """A stimulus file (skald.char.stimulus format) from the logic's cover walk (for a
    dual-rail cell, its four-phase walk, skald.dual.Dual.walk)."""
    from skald.char.cells import cover_walk
    dual = hasattr(logic, "outputs")
    walk = logic.walk() if dual else cover_walk(logic)
    what = ("the environment's walk from reset" if _is_stage(logic) else
            "four-phase walk" if dual else "cover walk")
    lines = [f"# written by skald.postlayout from the cell's logic ({what}, {len(walk)} steps)",
             "time_ns " + " ".join(logic.inputs)]
    lines += [f"{k * STEP_NS:g} " + " ".join(str(b) for b in v) for k, v in enumerate(walk)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def missing_four_phase(dual, vectors) -> list[str]:
    """For a dual-rail cell: the steps of the four-phase sequences (every arrival
    order, code and return order, skald.dual.Dual.sequences) that the vector
    sequence never takes, from the same inputs and output rails; also any step
    that is no step of a four-phase sequence, and a start other than all-spacer."""
    if not vectors or any(vectors[0]):
        return ["the first vector is not the all-spacer state"]
    every = set()
    for sq in dual.sequences():
        outs = dual.outputs_along(list(sq.vectors))
        for k in range(1, len(sq.vectors)):
            every.add((sq.vectors[k - 1], outs[k - 1], sq.vectors[k]))
    bad, taken = [], set()
    vecs = [tuple(v) for v in vectors]
    outs = dual.outputs_along(vecs) if all(dual.legal(v) for v in vecs) else None
    if outs is None:
        return [f"vector {v} has a pair with both rails high" for v in vecs if not dual.legal(v)][:5]
    for k in range(1, len(vecs)):
        step = (vecs[k - 1], outs[k - 1], vecs[k])
        if step not in every:
            bad.append(f"step {vecs[k - 1]} -> {vecs[k]} with outputs {outs[k - 1]} is no four-phase step")
        taken.add(step)
    for a, o, b in sorted(every - taken):
        pin = next(p for p, x, y in zip(dual.inputs, a, b) if x != y)
        bad.append(f"{pin} never {'rises' if b[dual.inputs.index(pin)] else 'falls'} from inputs {a} "
                   f"with {'/'.join(dual.outputs)}={o}")
    return bad


def _is_stage(logic) -> bool:
    return getattr(logic, "kind", None) == "stage"


def missing_stage_moves(stage, vectors) -> list[str]:
    """For a pipeline stage (skald.stage.Stage): the moves of its environment that the
    vector sequence never takes from a state it reaches; also any step that is no such
    move and a start other than the reset state.

    The environment and the rails are restated here from the stage's roles alone
    (left pair, right pair, RE, LE, RN, reset value), apart from Stage.protocol_steps,
    Stage.step and the walk they make: each rail R<k> is C(L<k>, RE) while RN is high
    and its reset value while RN is low (a rail that resets high is undefined with RE
    low, which no move reaches: reset starts and ends with RE high); LE is high while
    both rails are low.  From a state, the environment may
    flip RN (rise with the left pair spacer; fall with it spacer and RE high, unless a
    stage that resets to a token holds the other token); with RN high, a left rail (rise from
    spacer while LE is high; fall while LE is low) and RE (fall while a rail is
    high, rise while both are low)."""
    s = stage.spec
    ins = list(stage.inputs)
    l0, l1 = s.left
    rails = tuple(s.right)
    re_, rn = s.right_enable, s.reset
    high_at_reset = {r: s.reset_to != "spacer" and r == rails[s.reset_to] for r in rails}

    def settle(v: dict, before: tuple) -> tuple:
        out = []
        for k, r in enumerate(rails):
            if not v[rn]:
                out.append((1 if v[re_] else None) if high_at_reset[r] else 0)
            elif v[s.left[k]] and v[re_]:
                out.append(1)
            elif not v[s.left[k]] and not v[re_]:
                out.append(0)
            else:
                out.append(before[k] if before is not None else None)
        return tuple(out)

    def may_flip(v: dict, r: tuple, pin: str) -> bool:
        spacer, valid = not (v[l0] or v[l1]), any(r)
        le = not valid
        if pin == rn:
            other = any(r[k] for k, x in enumerate(rails)
                        if s.reset_to != "spacer" and not high_at_reset[x])
            return spacer and (not v[rn] or (bool(v[re_]) and not other))
        if not v[rn]:
            return False
        if pin in (l0, l1):
            return (spacer and le) if not v[pin] else not le
        if pin == re_:
            return valid == bool(v[re_])
        return False

    def moves(st):
        v = dict(zip(ins, st[0]))
        return [i for i, p in enumerate(ins) if may_flip(v, st[1], p)]

    def go(st, i):
        w = list(st[0])
        w[i] ^= 1
        return (tuple(w), settle(dict(zip(ins, w)), st[1]))

    def show(st):
        return (f"inputs {'/'.join(ins)}={''.join(map(str, st[0]))} with "
                f"{'/'.join(rails)}={''.join('x' if b is None else str(b) for b in st[1])}")

    vecs = [tuple(int(b) for b in v) for v in vectors]
    v0 = dict(zip(ins, vecs[0])) if vecs else None
    if not vecs or v0[rn] or v0[l0] or v0[l1] or not v0[re_]:
        return ["the first vector is not the reset state (RN low, the left pair spacer, RE high)"]
    start = (vecs[0], settle(v0, None))
    bad, taken, st = [], set(), start
    for k in range(1, len(vecs)):
        diff = [i for i in range(len(ins)) if vecs[k][i] != vecs[k - 1][i]]
        if len(diff) != 1 or diff[0] not in moves(st):
            bad.append(f"step {k}: {vecs[k - 1]} -> {vecs[k]} from {show(st)} is no move of the environment")
            return bad
        taken.add((st, diff[0]))
        st = go(st, diff[0])
    reach, todo = {start}, [start]
    while todo:
        a = todo.pop()
        for i in moves(a):
            b = go(a, i)
            if b not in reach:
                reach.add(b)
                todo.append(b)
    for a in sorted(reach, key=str):
        for i in moves(a):
            if (a, i) not in taken:
                bad.append(f"{ins[i]} never {'falls' if a[0][i] else 'rises'} from {show(a)}")
    return bad


def missing_transitions(logic: Logic, vectors) -> list[str]:
    """Single-input changes from reachable (inputs, state) pairs that the
    vector sequence never takes; also any step that changes more than one
    input, or a first vector whose state is not determined.  For a dual-rail
    cell: missing_four_phase; for a pipeline stage: missing_stage_moves."""
    from itertools import product
    if _is_stage(logic):
        return missing_stage_moves(logic, vectors)
    if hasattr(logic, "outputs"):
        return missing_four_phase(logic, vectors)
    n = len(logic.inputs)
    if not vectors or not logic.determined(tuple(vectors[0])):
        return ["the first vector does not determine the output"]
    bad, taken = [], set()
    q = logic.next_q(tuple(vectors[0]), None)
    for a, b in zip(vectors, vectors[1:]):
        diff = [i for i in range(n) if a[i] != b[i]]
        if len(diff) != 1:
            bad.append(f"step {tuple(a)} -> {tuple(b)} changes {len(diff)} inputs")
            continue
        taken.add((tuple(a), q, diff[0]))
        q = logic.next_q(tuple(b), q)
    # every (inputs, state) pair reachable by single-input changes
    reach, todo = set(), []
    for v in product((0, 1), repeat=n):
        if logic.determined(v):
            st = (v, logic.next_q(v, None))
            if st not in reach:
                reach.add(st)
                todo.append(st)
    while todo:
        v, q0 = todo.pop()
        for i in range(n):
            w = list(v)
            w[i] ^= 1
            st = (tuple(w), logic.next_q(tuple(w), q0))
            if st not in reach:
                reach.add(st)
                todo.append(st)
    for v, q0 in sorted(reach):
        for i in range(n):
            if (v, q0, i) not in taken:
                bad.append(f"{logic.inputs[i]} never toggles from inputs {v} with {logic.output}={q0}")
    return bad


def stimulus_checks(netlist, cell: str, logic: Logic, model_libs: dict[str, Path], out: Path,
                    workers: int) -> dict:
    """The extracted netlist against the Verilog model, per corner."""
    from skald.char.stimulus import read_stimulus
    from skald.verilog_model import icarus_sequence
    stim = write_stimulus(logic, (out / "stimulus.txt").resolve())
    _, steps = read_stimulus(stim)
    gaps = missing_transitions(logic, [v for _, v in steps])
    if gaps:
        raise RuntimeError(f"{cell}: the stimulus {stim} misses: " + "; ".join(gaps[:5]))

    outputs = list(logic.outputs) if hasattr(logic, "outputs") else logic.output

    def job(c):
        rd = (out / "stimcheck" / c).resolve()  # icarus_sequence needs an absolute path
        exp = icarus_sequence(model_libs[c], cell, stim, rd / "icarus", output=outputs)
        got = spice_sequence(netlist, cell, stim, c, rd / "ngspice", output=outputs)
        ok, msg = compare_sequences(exp, got)
        return {"ok": ok, "msg": msg, "model_lib": str(model_libs[c]), "steps": len(steps)}

    corners = list(model_libs)
    res = run_pool([lambda c=c: job(c) for c in corners], workers)
    return dict(zip(corners, res))


def _mid(d: dict, pin: str, table: str, out: str | None = None) -> float | None:
    arc = next(a for a in d["arcs"] if a["related_pin"] == pin and (out is None or a["pin"] == out))
    vals = arc.get(table)
    if vals is None:
        return None
    return vals[len(d["index_1"]) // 2][len(d["index_2"]) // 2]


def report(out: Path, results: dict, times: dict, head: list[str] | None = None) -> str:
    """OUT/postlayout.md, opening with the run that made it (``head``, else
    skald.runinfo.head() now)."""
    mid_slew, mid_load = SLEWS[len(SLEWS) // 2], LOADS_FF[len(LOADS_FF) // 2] / 1000.0
    L = ["# Logic cells: extracted against the Verilog model, and extracted beside schematic", ""]
    L += runinfo.head() if head is None else head
    L += [f"Stimulus: every single-input change from every reachable state, {STEP_NS:g} ns a step, "
          "0.05 ns edges, 8 fF load, output sampled at 80 % of each step; ngspice on the "
          "Magic-extracted netlist (C mode) against Icarus on the model built from the Liberty.", "",
          "| cell | corner | steps | extracted = model |", "|---|---|---:|---|"]
    for cell, r in results.items():
        for c, s in r["stimulus"].items():
            L.append(f"| {cell} | {c} | {s['steps']} | {'PASS' if s['ok'] else 'FAIL: ' + s['msg']} |")
    L += ["", f"Delays at the middle table point: input transition {mid_slew:g} ns (20-80 %), load "
          f"{mid_load:g} pF, 50 %-50 %, ps.", "",
          "| cell | corner | arc | schematic | extracted | ext/sch |", "|---|---|---|---:|---:|---:|"]
    for cell, r in results.items():
        for c in r["sch"]:
            sch, ext = r["sch"][c], r["ext"][c]
            for arc in ext["arcs"]:
                for edge in ("rise", "fall"):
                    tb = f"cell_{edge}"
                    e = _mid(ext, arc["related_pin"], tb, arc["pin"])
                    sv = _mid(sch, arc["related_pin"], tb, arc["pin"])
                    if e is None or sv is None:
                        continue
                    L.append(f"| {cell} | {c} | {arc['related_pin']}->{arc['pin']} {edge} | "
                             f"{sv * 1e3:.1f} | {e * 1e3:.1f} | {e / sv:.3f} |")
    L += ["", "## Wall times (s)", ""] + [f"- {k}: {v:.1f}" for k, v in times.items()]
    text = "\n".join(L) + "\n"
    (out / "postlayout.md").write_text(text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.postlayout", description=__doc__.split("\n")[0])
    ap.add_argument("--views", default=str(ROOT / "build"),
                    help="views folder (python3 -m skald.views): cells/, char/")
    ap.add_argument("--out", default="build/post")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--corners", default=",".join(built_corners(_SPEC)))
    ap.add_argument("--cells", nargs="*", help="only these cells (default: every logic cell)")
    ap.add_argument("--model-lib", action="append", default=[], metavar="CORNER=LIB",
                    help="Liberty for the Verilog model at CORNER (default: the views' Liberty)")
    a = ap.parse_args(argv)
    out, views = Path(a.out), Path(a.views)
    out.mkdir(parents=True, exist_ok=True)
    corners = a.corners.split(",")
    model_libs = {c: views / "lib" / f"{CORNERS[c].lib_name}.lib" for c in corners}
    model_libs.update({k: Path(v) for k, v in (m.split("=", 1) for m in a.model_lib)})
    defs = [c for c in D.by_class(D.library(), "logic") if not a.cells or c.name in a.cells]
    times, results, ok = {}, {}, True
    for cd in defs:
        cell, logic = cd.name, cell_logic(cd)
        cdir = views / "cells" / cell
        t0 = time.monotonic()
        stim = stimulus_checks(cdir / f"{cell}_pex.spice", cell, logic, model_libs, out / cell, a.workers)
        for c, r in stim.items():
            print(f"stimulus check {cell} (extracted, {c}, {r['steps']} steps): "
                  f"{'PASS' if r['ok'] else 'FAIL'}: {r['msg']}")
            ok = ok and r["ok"]
        times[f"{cell} stimulus checks"] = time.monotonic() - t0
        t0 = time.monotonic()
        # the schematic at the middle table point only: that is the point the report
        # sets beside the extracted figure
        sch = characterize(cdir / f"{cell}.spice", cell, logic, out / "char", a.workers, corners,
                           middle_only=True)
        ext = {c: json.loads((views / "char" / cell / f"{c}.json").read_text()) for c in corners}
        times[f"{cell} schematic characterization"] = time.monotonic() - t0
        sym_probs = {}
        for c in corners:
            sym, sym_probs[c] = schematic_symmetry(cell, logic, sch[c], c)
            for ln in sym:
                print(ln)
        probs = corner_verdict(stim, sym_probs, corners)
        for c, pr in probs.items():
            for x in pr:
                print(f"postlayout {cell} {c} FAIL: {x}")
        ok = ok and not any(probs.values())
        results[cell] = {"stimulus": stim, "sch": sch, "ext": ext}
    text = report(out, results, times)
    print(text)
    (out / "postlayout.json").write_text(json.dumps(
        {c: {"stimulus": r["stimulus"]} for c, r in results.items()} | {"times_s": times}, indent=1) + "\n")
    print("postlayout:", "PASS" if ok and defs else "FAIL")
    return 0 if ok and defs else 1


def _cli(argv=None) -> int:
    from skald.kit import NoKit
    try:
        return main(argv)
    except (NoKit, D.DefError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(_cli())
