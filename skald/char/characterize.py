"""Characterize one cell at one or more corners.

Method (stated here once; the JSON repeats it under "method"):

* The measured input edge has the shape of a kit inverter's output
  (skald.char.driver: the recorded edge of the library's reference kit inverter
  whose 20-80 % time is nearest, stretched to it); without a driver, an ideal
  linear ramp (0-100 % in slew/0.6).  Table index_1 is the input 20-80 % time
  (slew_derate_from_library = 1, slew thresholds 20/80 %).  Setup edges
  before it are fast linear ramps.
* Delay: input 50 % crossing to output 50 % crossing.  Transition: output
  20-80 % time (not scaled).  index_2 is the external load capacitance on the
  output (an ideal capacitor to ground).  ngspice's time step is at most a tenth
  of the measured edge's 0-100 % ramp and at most 5 ps; a run ends once every
  measurement is taken (.option autostop).
* Each arc is sensitised the way the cell's state table allows; for the
  C-element, A->Q rise has B high first with Q low, then A ramps, etc.  The
  start state is reached from a vector with a determined output (A=B) by
  one-input changes with fast edges, 1 ns apart, in a run of its own (time
  step at most 20 ps) shared by the arc's slews; each measured run starts from
  the voltage of every net of that run's end (.ic: the operating point found
  with them held), the inputs at the last setup vector, and makes the measured
  edge 0.1 ns in.  The re-simulation check (skald.postlayout.resim_check) runs
  setup and measured edge in one deck, the time step bounded throughout.
* Pin capacitance: charge delivered by the ideal source of the pin over one
  edge (integral of its current until everything settles) divided by VDD,
  for every single-input change of a walk through all reachable states
  (output load = middle index_2, edge = middle index_1).  rise/fall values
  are the mean over that pin's rising/falling edges (for a pipeline stage, the
  mean over its distinct changes, each the mean of its samples); ranges are
  min/max; ``capacitance`` is the mean of rise and fall.
* Leakage: DC operating point of every (inputs, output) state reached by the
  walk (output unloaded, stored state chosen by .nodeset on the output);
  the power the VDD rail supplies, P = VDD * I(VDD source).  What the input
  sources deliver through the pins is not counted (the driving cells' rails
  supply it).  cell_leakage_power is the plain mean over those states.

A dual-rail cell (skald.dual.Dual: several output rails, each with its own
state table, driven by the four-phase protocol) is measured the same way, with
these differences:

* Arcs: one per (input rail, output rail it switches, edge, complete code
  through which it switches it), sensitised by the four-phase setup from the
  all-spacer state (skald.dual: for a rise the other pairs are already valid
  with the code's values, for a fall already back at spacer, the code held in
  the internal state).  The measured output carries the table load; the other
  output rails are left unloaded.  Where several codes switch an output rail
  from one input rail, the JSON arc holds each code's tables under "codes"
  (with the rise's Liberty when and sdf_cond: the other input rails at the
  code's values) and, as its own tables, the worst (largest) over the codes at
  each table point, delay and transition each (skald.liberty writes them).
* The walk takes every step of every four-phase sequence (Dual.walk), every
  output rail loaded by the middle load.
* A pipeline stage (skald.stage.Stage) is measured as a dual-rail cell is, but in
  every arc run each of its outputs carries the table load: its left enable
  switches through a right rail (R -> LE), so LE's delay depends on that rail's
  load, which in a pipeline is of the order of LE's own.
* Leakage: the stored state of a dual-rail cell lies in internal nodes that no
  output shows (which C-element holds), so it is not chosen by a .nodeset on the
  outputs: an unloaded transient of the same walk records every node of the cell
  at the end of each step, and the DC operating point of each step's state
  starts from those voltages (.nodeset on every node of its instance).  The
  walk reaches every (input rails, output rails) state with every complete code
  it can hold (Dual.codes_along); the `when` of a state cannot tell them apart,
  so its value is the mean over those codes (each code the mean of its visits).

A dual-rail pipeline stage (skald.stage.Stage: a WCHB, outputs R0 R1 LE, inputs
L0 L1 RE RN) takes the same path as a dual-rail cell, its environment's moves in
place of the four-phase steps: one arc per (input, output it switches, output
edge), set up from the reset state (RN low, the left pair spacer, RE high, every
output determined) by environment moves; the walk from the reset state takes every
move from every reachable state; leakage of every reachable state at its DC point
(the rails' nodes are the outputs: one code per state, Stage.codes_along).

Runs (skald.char.spice.Session): a characterization's runs go to ngspice processes in
pipe mode, each running several decks; per corner one for the walk, one for the leakage
and one per group of at most ARCS_PER_SESSION arcs of one output.  In a group, the arcs'
setups share one circuit (a setup differs from the one before in its sources alone:
they are changed by alter), and each arc's measured runs share the arc's circuit (one
slew after the other, the measured input's source changed by alter).  What is simulated
is what the decks in the run folders give alone (``ngspice -b deck.cir``): the same
circuit, sources, analysis and measurements; only the parse of the kit's models is not
repeated (a measured deck of skald_san2_1, three instances: 0.52 s of parse and
expansion before its 0.97 s of analysis, ngspice 45 .option acct, a deck of CI step char
at commit dfa4d1f, 2026-12-18).

Checks of what is measured, every cell: each arc run reads every output at the
start of the measured edge and stops unless each is at the level the logic gives
at the end of the setup (within a tenth of VDD); the loaded walk reads every
output at 95 % of each step and stops unless each is at the logic's level (a
dual-rail cell's or a stage's state walk and DC points are checked the same way).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import time
from pathlib import Path

from .cells import Arc, Logic, cover_walk, find_arcs, liberty_statetable, timing_sense
from ..spec import load_spec
from .corners import Corner
from .netlist import map_ports, subckt_ports
from .spice import Session, read_raw_ascii, run_ngspice, run_pool

T_SETUP = 1.0       # ns between setup vectors
FAST_EDGE = 0.02    # ns, 0-100 % of setup edges
# ngspice's largest time step in an arc deck: a tenth of the measured edge's 0-100 %
# ramp, at most ARC_TMAX_NS.  Against a step of 0.2 ps, 5 ps moved a delay by under
# 0.1 % and an output transition by under 1 % (0.1 ps on skald_inv_4's 9.4 ps edge),
# and made skald_san2_1's arc runs 3 to 7 times faster (measured December 2026 on
# the extracted cells, typ, slew 0.02 ns).
ARC_TMAX_NS = 0.005
ARC_TMAX_OF_RAMP = 0.1
# An arc's setup is a run of its own, shared by the arc's slews, its time step at most
# SETUP_TMAX_NS; the measured run starts from the voltages of every net at its end and
# makes the measured edge T_LEAD ns in.  Against the one-run deck (arc_deck: setup and
# edge together, the step bounded by the measured edge's throughout), skald_san2_1's
# extracted A0 -> Z0 fall at typ, slew 0.02 ns, loads 2/8/32 fF: the setup's end state
# within 0.15 mV on every net, delays within 0.02 %, transitions within 0.01 %, and
# 303 time points in the measured run against 1491 (December 2026).
SETUP_TMAX_NS = 0.02
T_LEAD = 0.1
# A run's arcs go to ngspice sessions (skald.char.spice.Session) in groups of at most this
# many arcs of one output: each group sources its setup circuit once and each arc's
# measured circuit once (the parse of a deck, not its start-up, is what a run repeats).
ARCS_PER_SESSION = 4
OUT_SUFFIX = "q"
_CHAR = load_spec()["char"]
# the walk's outputs are read at this fraction of each step (spec.toml [char] walk_check_pct)
WALK_CHECK = _CHAR["walk_check_pct"] / 100.0
# Every output level the characterizer reads (an arc run's outputs at the start of its
# measured edge, each step of the loaded walk, each state of a dual-rail cell's or a
# stage's state walk, the DC points of the leakage, a tie's output) must lie within
# LEVEL_MARGIN x VDD of the level the logic gives there (level_problem; the gates
# char-level and char-walk, skald.gates; spec.toml [char] level_margin_pct).
LEVEL_MARGIN = _CHAR["level_margin_pct"] / 100.0


def level_problem(v, want, vdd: float) -> str | None:
    """None when ``v`` (volts; None when ngspice gave no figure) lies within LEVEL_MARGIN
    x ``vdd`` of logic level ``want`` (0 or 1; None where the logic gives none), else
    why not.  A figure that is not a finite number never passes."""
    if want is None or want not in (0, 1):
        return f"the logic gives no level ({want!r})"
    if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
        return f"no figure ({v!r})"
    if abs(v / vdd - want) > LEVEL_MARGIN:
        return f"{v:.6g} V is not within {LEVEL_MARGIN:g} x VDD of {want}"
    return None


def walk_read_time(start: float, period: float) -> float:
    """When the loaded walk reads its outputs in a step that starts at ``start`` and lasts
    ``period`` (ns): WALK_CHECK of the step (spec.toml [char] walk_check_pct)."""
    return start + WALK_CHECK * period


def probe_level_margin() -> float | None:
    """The margin level_problem applies, in % of VDD, found from its verdicts alone
    (skald.probe, each way from each level: all four must agree), for the spec check."""
    from ..probe import two_sided
    got = {two_sided(lambda x, w=w: level_problem(w + x, w, 1.0) is None, 1.0) for w in (0, 1)}
    f = got.pop() if len(got) == 1 else None
    return None if f is None else round(f * 100.0, 9)


def _deck_head(corner: Corner, netlist: Path) -> list[str]:
    return [
        f"* skald.char deck, corner {corner.name}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {netlist.resolve()}",
        f".temp {corner.temperature:g}",
        ".option reltol=1e-4",
        f"VVDD vdd 0 {corner.voltage:g}",
        "VVSS vss 0 0",
    ]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _points(logic: Logic, vectors: list[tuple[int, ...]], times: list[float],
            edges: list[float], vdd: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points per input: vector k applies at times[k] with 0-100 % time edges[k]."""
    out = {}
    for i, pin in enumerate(logic.inputs):
        v0 = vectors[0][i]
        pts = [(0.0, v0 * vdd)]
        for k in range(1, len(vectors)):
            if vectors[k][i] != vectors[k - 1][i]:
                pts.append((times[k], vectors[k - 1][i] * vdd))
                pts.append((times[k] + edges[k], vectors[k][i] * vdd))
        out[pin] = pts
    return out


def _waveforms(logic: Logic, vectors: list[tuple[int, ...]], times: list[float],
               edges: list[float], vdd: float) -> dict[str, str]:
    """PWL text per input (see _points)."""
    return {p: _pwl(pts) for p, pts in _points(logic, vectors, times, edges, vdd).items()}


def _instance(name, ports, nodes_by_port, subckt):
    return f"X{name} " + " ".join(nodes_by_port) + f" {subckt}"


def _echo_values(text: str, deck: str, where: str) -> dict:
    """The ``l[kq]_<name> = value`` lines a deck's echo commands print (its .control
    block): every name the deck echoes must come with a number, else RuntimeError
    naming it and ``where`` (a line left unread is never a value)."""
    asked = [m.group(1).lower() for m in re.finditer(r"^\s*echo\s+(l[kq]_\w+)\s*=", deck, re.M | re.I)]
    out = {}
    for m in re.finditer(r"^(l[kq]_\w+) = (.*?)\s*$", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise RuntimeError(f"{where}: {m.group(1)} is not a number: {m.group(2)!r}") from None
    miss = [a for a in asked if a not in out]
    if miss:
        raise RuntimeError(f"{where}: ngspice printed no value for {', '.join(miss[:6])}"
                           + (f" and {len(miss) - 6} more" if len(miss) > 6 else ""))
    return out


def worst_tables(tables: list[list[list[float]]]) -> list[list[float]]:
    """The worst (largest) value at each table point over several tables of one
    shape (the codes of a dual-rail arc); a table of another shape, an empty list or
    a missing value raises ValueError."""
    if not tables:
        raise ValueError("no table to take the worst of")
    shape = [len(r) for r in tables[0]]
    for t in tables:
        if [len(r) for r in t] != shape:
            raise ValueError(f"tables of different shapes: {shape} and {[len(r) for r in t]}")
        if any(x is None for r in t for x in r):
            raise ValueError("a table with a missing value")
    return [[max(t[i][j] for t in tables) for j in range(shape[i])] for i in range(len(shape))]


def _mean_over_changes(samples: list[dict]) -> float:
    """A pipeline stage's pin capacitance for one edge: the mean over its distinct
    changes (the state before: inputs and outputs), each the mean of its samples.  Its
    changes draw charges far apart (L0 rising with RE high switches R0 through the
    C-element, with RE low it does not), so a plain mean over the walk's steps would
    weigh them by how often the walk repeats each."""
    by: dict[tuple, list[float]] = {}
    for x in samples:
        by.setdefault((tuple(sorted(x["state"].items())), tuple(x["q"])), []).append(x["pF"])
    return sum(sum(v) / len(v) for v in by.values()) / len(by)


class Characterizer:
    def __init__(self, netlist, subckt: str, logic: Logic, slews, loads_ff,
                 power="VDD", ground="VSS", out_dir="build/char", workers=2,
                 extra_ports=None, driver=None):
        self.netlist = Path(netlist)
        self.subckt = subckt
        self.logic = logic
        self.slews = [float(s) for s in slews]
        self.loads_ff = [float(c) for c in loads_ff]
        self.power, self.ground = power, ground
        self.out_dir = Path(out_dir) / subckt
        self.workers = workers
        self.ports = subckt_ports(self.netlist, subckt)
        self.extra_ports = extra_ports or {}
        # several outputs: a dual-rail cell (skald.dual.Dual), else one Logic
        self.multi = hasattr(logic, "outputs")
        self.outputs = list(logic.outputs) if self.multi else [logic.output]
        self.arcs = logic.arcs() if self.multi else find_arcs(logic)
        # a pipeline stage's every output carries the table load in an arc run: LE
        # switches through R0 or R1, so its delay depends on their load (in a ring, of
        # the order of LE's); a dual-rail cell's other rails are left unloaded
        self.all_loaded = getattr(logic, "kind", None) == "stage"
        # the measured edge's shape: a kit inverter's output (skald.char.driver), or,
        # with driver None, a linear ramp
        self.driver = driver
        self.driver_dir = Path(out_dir) / "driver"

    # ------------------------------------------------------------------ decks
    def _nodes(self, out_node: str, out: str | None = None) -> list[str]:
        """Ports -> nodes: output ``out`` (default the first) on ``out_node``, any
        other output on ``<out_node>_<pin>``."""
        sig = {p: f"in_{p.lower()}" for p in self.logic.inputs}
        out = out or self.outputs[0]
        for o in self.outputs:
            sig[o] = out_node if o == out else f"{out_node}_{o.lower()}"
        return map_ports(self.ports, sig, self.power, self.ground, self.extra_ports)

    def _arc_vectors(self, arc: Arc) -> list[tuple[int, ...]]:
        """The arc's setup vectors and, last, the vector its measured edge makes."""
        final = list(arc.setup[-1])
        final[self.logic.inputs.index(arc.pin)] ^= 1
        return list(arc.setup) + [tuple(final)]

    def _measured_edge(self, corner: Corner, arc: Arc, slew: float, t_m: float):
        """PWL points of the measured edge starting at t_m, and its duration (ns)."""
        vdd = corner.voltage
        ramp = slew / 0.6
        if self.driver is not None:
            from .driver import edge_points, shapes
            sh = shapes(self.driver, corner, self.driver_dir)
            edge, _, dur = edge_points(sh, arc.in_dir, slew, t_m, vdd)
            return edge, dur
        lo, hi = (0.0, vdd) if arc.in_dir == "rise" else (vdd, 0.0)
        return [(t_m, lo), (t_m + ramp, hi)], ramp

    def _loaded_instances(self, arc: Arc | None) -> list[str]:
        """One instance per table load, its output (the arc's) on that load; a stage's
        other outputs on the same load."""
        lines = []
        out = (arc.out if arc is not None else None) or self.outputs[0]
        for k, c in enumerate(self.loads_ff):
            lines.append(_instance(f"c{k}", self.ports, self._nodes(f"{OUT_SUFFIX}{k}", out), self.subckt))
            lines.append(f"CL{k} {OUT_SUFFIX}{k} 0 {c:g}f")
            if self.all_loaded:
                for o in self.outputs:
                    if o != out:
                        lines.append(f"CL{k}_{o.lower()} {OUT_SUFFIX}{k}_{o.lower()} 0 {c:g}f")
        return lines

    def _measured_tail(self, corner: Corner, arc: Arc, slew: float, t_m: float, dur: float) -> list[str]:
        """The transient of a measured edge at t_m and its measurements: delay and
        transition per load, every output at t_m (the start state)."""
        vdd = corner.voltage
        tstop = t_m + dur + 1.5 + 0.05 * max(self.loads_ff)
        tmax = min(ARC_TMAX_NS, slew / 0.6 * ARC_TMAX_OF_RAMP)
        # autostop: the run ends once every .meas is taken (the figures are those of
        # the full run; only the settled tail is not simulated)
        lines = [".option autostop", f".tran 0.1p {tstop:.6g}n 0 {tmax:.6g}n"]
        io = "RISE" if arc.in_dir == "rise" else "FALL"
        oo = "RISE" if arc.out_dir == "rise" else "FALL"
        lo, hi = 0.2 * vdd, 0.8 * vdd
        a, b = (lo, hi) if arc.out_dir == "rise" else (hi, lo)
        td = f"TD={t_m:.6g}n"
        for k in range(len(self.loads_ff)):
            o = f"v({OUT_SUFFIX}{k})"
            lines.append(f".meas tran d{k} TRIG v(in_{arc.pin.lower()}) VAL={vdd/2:g} {io}=1 {td} "
                         f"TARG {o} VAL={vdd/2:g} {oo}=1 {td}")
            lines.append(f".meas tran s{k} TRIG {o} VAL={a:g} {oo}=1 {td} TARG {o} VAL={b:g} {oo}=1 {td}")
            # every output of the instance at the start of the measured edge (the state
            # the setup reached; checked against the logic, arc_start_problems)
            for j, node in enumerate(self._out_nodes(f"{OUT_SUFFIX}{k}", arc.out)):
                lines.append(f".meas tran b{k}_{j} FIND v({node}) AT={t_m:.6g}n")
        lines.append(".end")
        return lines

    def arc_deck(self, corner: Corner, arc: Arc, slew: float) -> tuple[str, float]:
        """One run that walks the arc's setup (fast edges, T_SETUP apart) and then
        makes the measured edge, the time step bounded by the measured edge's
        throughout.  The characterizer measures with setup_deck + measured_deck; this
        deck is the re-simulation check's (skald.postlayout.resim_check), which so
        compares the two ways in every run.  Returns (deck, time of the edge)."""
        vdd = corner.voltage
        vectors = self._arc_vectors(arc)
        times = [k * T_SETUP for k in range(len(vectors))]
        edges = [FAST_EDGE] * (len(vectors) - 1) + [slew / 0.6]
        t_m = times[-1]
        pts = _points(self.logic, vectors, times, edges, vdd)
        edge, dur = self._measured_edge(corner, arc, slew, t_m)
        pts[arc.pin] = pts[arc.pin][:-2] + edge      # the measured edge, shaped
        lines = _deck_head(corner, self.netlist)
        for pin, p in pts.items():
            lines.append(f"V{pin} in_{pin.lower()} 0 {_pwl(p)}")
        lines += self._loaded_instances(arc)
        lines += self._measured_tail(corner, arc, slew, t_m, dur)
        return "\n".join(lines) + "\n", t_m

    def setup_deck(self, corner: Corner, arc: Arc, control: bool = True) -> str:
        """The arc's setup alone (fast edges, T_SETUP apart, the loads of the arc
        runs, time step at most SETUP_TMAX_NS), writing every node at its end, T_SETUP
        after its last change, to state.raw (ASCII).  Without ``control`` the deck ends
        at its .tran (what a Session runs; the write is then the session's)."""
        vdd = corner.voltage
        vectors = list(arc.setup)
        times = [k * T_SETUP for k in range(len(vectors))]
        t_end = len(vectors) * T_SETUP
        lines = _deck_head(corner, self.netlist)
        for pin, pwl in _waveforms(self.logic, vectors, times, [FAST_EDGE] * len(vectors), vdd).items():
            lines.append(f"V{pin} in_{pin.lower()} 0 {pwl}")
        lines += self._loaded_instances(arc)
        lines.append(f".tran {t_end:g}n {t_end:g}n 0 {SETUP_TMAX_NS:g}n")
        if control:
            lines += [".control", "set filetype=ascii", "run", "linearize", "write state.raw", ".endc"]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def start_state(self, raw: dict) -> dict[str, float]:
        """The nets of the arc runs' instances and their outputs at the end of a
        setup run (read_raw_ascii of its state.raw): every ``v(x<instance>.<net>)``
        and every output node; not the sources' nodes nor the devices' own."""
        outs = {n for k in range(len(self.loads_ff)) for n in self._out_nodes(f"{OUT_SUFFIX}{k}")}
        outs |= {n for k in range(len(self.loads_ff)) for o in self.outputs
                 for n in self._out_nodes(f"{OUT_SUFFIX}{k}", o)}
        last = raw["points"][-1]
        state = {}
        for name, v in zip(raw["names"], last):
            if not (name.startswith("v(") and name.endswith(")")):
                continue
            node = name[2:-1]
            if node in outs or any(node.startswith(f"xc{k}.") for k in range(len(self.loads_ff))):
                state[node] = v
        if not any(n in outs for n in state):
            raise RuntimeError("setup run wrote no output node of the arc's instances")
        return state

    def measured_deck(self, corner: Corner, arc: Arc, slew: float, state: dict[str, float]
                      ) -> tuple[str, float]:
        """The measured edge alone, T_LEAD after the start, from ``state`` (start_state:
        .ic on every net of the instances, the operating point found with them held,
        then released), the inputs at the setup's last vector.  Returns (deck, time of
        the edge)."""
        vdd = corner.voltage
        start = arc.setup[-1]
        lines = _deck_head(corner, self.netlist)
        edge, dur = self._measured_edge(corner, arc, slew, T_LEAD)
        for i, pin in enumerate(self.logic.inputs):
            pts = [(0.0, start[i] * vdd)] + (edge if pin == arc.pin else [])
            lines.append(f"V{pin} in_{pin.lower()} 0 {_pwl(pts)}")
        lines += self._loaded_instances(arc)
        sets = [f"v({n})={v:.9g}" for n, v in sorted(state.items())]
        for j in range(0, len(sets), 8):
            lines.append(".ic " + " ".join(sets[j:j + 8]))
        lines += self._measured_tail(corner, arc, slew, T_LEAD, dur)
        return "\n".join(lines) + "\n", T_LEAD

    def _out_nodes(self, out_node: str, out: str | None = None) -> list[str]:
        """The deck node of each output (self.outputs order), as _nodes connects them."""
        out = out or self.outputs[0]
        return [out_node if o == out else f"{out_node}_{o.lower()}" for o in self.outputs]

    def expected_before(self, arc: Arc) -> tuple:
        """The outputs (self.outputs order) the logic gives at the end of the arc's setup,
        the state its measured edge starts from."""
        if self.multi:
            return tuple(self.logic.outputs_along(list(arc.setup))[-1])
        q = None
        for v in arc.setup:
            q = self.logic.next_q(tuple(v), q)
        return (q,)

    def arc_start_problems(self, meas: dict, arc: Arc, vdd: float) -> list[str]:
        """Outputs of an arc run (its .meas b<k>_<j>) that were not at the logic's level
        (expected_before, within a tenth of VDD) when the measured edge started."""
        want = self.expected_before(arc)
        bad = []
        for k in range(len(self.loads_ff)):
            for j, o in enumerate(self.outputs):
                v = meas.get(f"b{k}_{j}")
                if level_problem(v, want[j], vdd):
                    bad.append(f"{o} at {v} V, not {want[j]} (load {k})")
        return bad

    def walk_deck(self, corner: Corner):
        vdd = corner.voltage
        vectors = self.logic.walk() if self.multi else cover_walk(self.logic)
        period = 2.0 + 0.05 * max(self.loads_ff)
        times = [k * period for k in range(len(vectors))]
        slew = self.slews[len(self.slews) // 2]
        edges = [slew / 0.6] * len(vectors)
        load = self.loads_ff[len(self.loads_ff) // 2]
        lines = _deck_head(corner, self.netlist)
        for pin, pwl in _waveforms(self.logic, vectors, times, edges, vdd).items():
            lines.append(f"V{pin} in_{pin.lower()} 0 {pwl}")
        lines.append(_instance("c0", self.ports, self._nodes("q0"), self.subckt))
        lines.append(f"CL0 q0 0 {load:g}f")
        for o in self.outputs[1:]:
            lines.append(f"CL0_{o.lower()} q0_{o.lower()} 0 {load:g}f")
        tstop = times[-1] + period
        lines.append(f".tran 0.1p {tstop:.6g}n 0 {0.005:g}n")
        # every output at the end of each step, checked against the logic (_run_walk)
        onodes = self._out_nodes("q0")
        for k in range(len(vectors)):
            for j, node in enumerate(onodes):
                lines.append(f".meas tran w{k}_{j} FIND v({node}) AT={walk_read_time(times[k], period):.6g}n")
        steps = []
        if self.multi:
            outs = self.logic.outputs_along(vectors)
        else:
            q = self.logic.next_q(vectors[0], None)
        for k, v in enumerate(vectors):
            if self.multi:
                q = outs[k]
            else:
                q = self.logic.next_q(v, q)
            step = {"vector": v, "q": q, "t": times[k]}
            if k:
                i = next(j for j in range(len(v)) if v[j] != vectors[k - 1][j])
                pin = self.logic.inputs[i]
                step["pin"], step["dir"] = pin, ("rise" if v[i] else "fall")
                lines.append(f".meas tran qc{k} INTEG i(V{pin}) FROM={times[k]:.6g}n "
                             f"TO={times[k] + 0.9 * period:.6g}n")
            steps.append(step)
        lines.append(".end")
        return "\n".join(lines) + "\n", steps, vectors

    def leakage_deck(self, corner: Corner, states):
        """One DC operating point, one instance per (inputs, output) state,
        each with its own sources; a .nodeset on the output picks the stored
        state of a holding cell.  Output unloaded."""
        vdd = corner.voltage
        lines = [l for l in _deck_head(corner, self.netlist) if not l.startswith("VVDD")]
        lines.append(".option gmin=1e-15")
        names = []
        for k, (vec, q) in enumerate(states):
            sig = {p: f"l{k}_{p.lower()}" for p in self.logic.inputs}
            sig[self.logic.output] = f"l{k}_q"
            nodes = map_ports(self.ports, sig, self.power, self.ground, self.extra_ports)
            nodes = [f"l{k}_vdd" if n == "vdd" else n for n in nodes]
            lines.append(f"X{k} " + " ".join(nodes) + f" {self.subckt}")
            lines.append(f"VDD{k} l{k}_vdd 0 {vdd:g}")
            srcs = [f"vdd{k}"]   # leakage: the VDD rail only
            for p, b in zip(self.logic.inputs, vec):
                lines.append(f"VI{k}{p} l{k}_{p.lower()} 0 {b * vdd:g}")
            lines.append(f".nodeset v(l{k}_q)={q * vdd:g}")
            names.append(srcs)
        lines.append(".control")
        lines.append("op")
        for k, srcs in enumerate(names):
            for s in srcs:
                lines.append(f"echo lk_{s} = $&{s}#branch")
            lines.append(f"echo lq_{k} = $&v(l{k}_q)")
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def state_walk_deck(self, corner: Corner, vectors, period: float = 2.0, offset: float = 0.1):
        """Unloaded transient of ``vectors`` (vector k from k * period + offset on,
        fast edges) that writes every node, sampled at the end of each step
        (time (k + 1) * period), to states.raw (ngspice linearize, ASCII)."""
        vdd = corner.voltage
        times = [0.0] + [k * period + offset for k in range(1, len(vectors))]
        edges = [FAST_EDGE] * len(vectors)
        lines = _deck_head(corner, self.netlist)
        for pin, pwl in _waveforms(self.logic, vectors, times, edges, vdd).items():
            lines.append(f"V{pin} in_{pin.lower()} 0 {pwl}")
        lines.append(_instance("w0", self.ports, self._nodes("q0"), self.subckt))
        lines.append(f".tran {period:g}n {len(vectors) * period:g}n 0 0.02n")
        lines += [".control", "set filetype=ascii", "run", "linearize", "write states.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def leakage_deck_nodes(self, corner: Corner, states):
        """One DC operating point, one instance per (inputs, outputs, node voltages)
        state, each with its own sources; a .nodeset on every node of the instance
        (from the state walk) picks the stored state.  Outputs unloaded."""
        vdd = corner.voltage
        lines = [l for l in _deck_head(corner, self.netlist) if not l.startswith("VVDD")]
        lines.append(".option gmin=1e-15")
        for k, (vec, outs, nodes) in enumerate(states):
            sig = {p: f"l{k}_{p.lower()}" for p in self.logic.inputs}
            sig.update({o: f"l{k}_{o.lower()}" for o in self.outputs})
            ports = map_ports(self.ports, sig, self.power, self.ground, self.extra_ports)
            ports = [f"l{k}_vdd" if n == "vdd" else n for n in ports]
            lines.append(f"X{k} " + " ".join(ports) + f" {self.subckt}")
            lines.append(f"VDD{k} l{k}_vdd 0 {vdd:g}")
            for p, b in zip(self.logic.inputs, vec):
                lines.append(f"VI{k}{p} l{k}_{p.lower()} 0 {b * vdd:g}")
            sets = [f"v(x{k}.{n})={v:.6g}" for n, v in sorted(nodes.items())]
            sets += [f"v(l{k}_{o.lower()})={b * vdd:g}" for o, b in zip(self.outputs, outs)]
            for j in range(0, len(sets), 8):
                lines.append(".nodeset " + " ".join(sets[j:j + 8]))
        lines.append(".control")
        lines.append("op")
        for k in range(len(states)):
            lines.append(f"echo lk_vdd{k} = $&vdd{k}#branch")
            for j, o in enumerate(self.outputs):
                lines.append(f"echo lq_{k}_{j} = $&v(l{k}_{o.lower()})")
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def _leakage_multi(self, corner, vectors, outs, rd: Path, session: Session | None = None
                       ) -> tuple[dict, float]:
        """Leakage of every state of the walk (see the module doc): (vec, outs) -> pW values.
        Its two runs in ``session`` when given, else each in an ngspice of its own."""
        vdd = corner.voltage
        run = session.run if session is not None else run_ngspice
        res = run(rd / "states", self.state_walk_deck(corner, vectors))
        raw = read_raw_ascii(rd / "states" / "states.raw")
        if len(raw["points"]) != len(vectors) + 1:
            raise RuntimeError(f"state walk: {len(raw['points'])} samples for {len(vectors)} steps in {rd}")
        inst = "v(xw0."
        states = []
        codes = self.logic.codes_along(vectors)
        for k, (vec, q) in enumerate(zip(vectors, outs)):
            row = dict(zip(raw["names"], raw["points"][k + 1]))
            nodes = {n[len(inst):-1]: v for n, v in row.items() if n.startswith(inst) and n.endswith(")")}
            if not nodes:
                raise RuntimeError(f"state walk wrote no node of the cell in {rd}")
            for j, o in enumerate(self.outputs):
                v = row.get(f"v(q0)" if j == 0 else f"v(q0_{o.lower()})")
                if level_problem(v, q[j], vdd):
                    raise RuntimeError(f"state walk step {k}: output {o} at {v} V, not {q[j]} ({rd})")
            states.append((tuple(vec), tuple(q), nodes))
        deck2 = self.leakage_deck_nodes(corner, states)
        res2 = run(rd / "op", deck2)
        m = _echo_values(Path(res2["log"]).read_text(), deck2, f"leakage of {self.subckt} ({res2['log']})")
        by_code: dict[tuple, dict] = {}
        for k, (vec, q, _) in enumerate(states):
            for j in range(len(self.outputs)):
                vq = m.get(f"lq_{k}_{j}")
                if level_problem(vq, q[j], vdd):
                    raise RuntimeError(f"leakage state {k} did not settle to {self.outputs[j]}={q[j]} "
                                       f"(v={vq}) in {rd / 'op'}")
            by_code.setdefault((vec, q), {}).setdefault(codes[k], []).append(
                -vdd * m[f"lk_vdd{k}"] * 1e12)                                    # VDD rail only
        # per state: one value per stored code (the mean of its visits)
        leak = {st: [sum(v) / len(v) for _, v in sorted(c.items(), key=lambda kv: str(kv[0]))]
                for st, c in by_code.items()}
        return leak, res["seconds"] + res2["seconds"]

    # ------------------------------------------------------------ measuring
    def _run_arc(self, corner, arc, si):
        """One table row of one arc: the setup run, then the measured run of slew si."""
        return self._run_arc_rows(corner, arc, [si])[0]

    def _arc_dir(self, corner, arc) -> Path:
        out = f"{arc.out}_" if arc.out else ""       # several outputs: a folder per output
        code = f"_c{self.logic.code_name(arc.code)}" if arc.code is not None else ""   # and per code
        return self.out_dir / "runs" / corner.name / f"arc_{arc.pin}_{out}{arc.out_dir}{code}"

    def _run_arc_rows(self, corner, arc, slews_i: list[int], session: Session | None = None
                      ) -> list[tuple]:
        """The arc's setup run once, then one measured run per slew index: per slew
        (delays, transitions per load, seconds of its runs).  In ``session`` when given,
        else in a session of its own (in the arc's folder, closed at the end)."""
        if session is not None:
            return self._run_arc_group(corner, [arc], slews_i, session)[0]
        with Session(self._arc_dir(corner, arc) / "session") as own:
            return self._run_arc_group(corner, [arc], slews_i, own)[0]

    def _run_arc_group(self, corner, arcs, slews_i: list[int], session: Session) -> list[list[tuple]]:
        """Several arcs at one corner in one ngspice session (skald.char.spice.Session):
        first every arc's setup run (arcs whose instances are wired alike share one
        circuit, each setup run by alter of the inputs' sources), each writing every node
        at its end to its setup/state.raw; then per arc its measured runs, one circuit
        per arc (its .ic is the arc's start state), one run per slew by alter of the
        measured input's source.  Each run folder holds the deck its run is equal to
        alone (``ngspice -b deck.cir``) and ngspice's output for it.  Per arc, per slew
        as _run_arc_rows."""
        states = {}
        for arc in sorted(arcs, key=lambda a: str(a.out)):      # alike wired next to each other
            rd = self._arc_dir(corner, arc) / "setup"
            res0 = session.run_tran(rd, self.setup_deck(corner, arc, control=False),
                                    after=["linearize", f"write {Session._path(rd / 'state.raw')}"],
                                    record=self.setup_deck(corner, arc))
            if not (rd / "state.raw").is_file():
                raise RuntimeError(f"setup run wrote no state.raw in {rd}; see {res0['log']}")
            states[id(arc)] = (self.start_state(read_raw_ascii(rd / "state.raw")), res0)
        out = []
        for arc in arcs:
            base = self._arc_dir(corner, arc)
            state, res0 = states[id(arc)]
            rows = []
            for n, si in enumerate(slews_i):
                deck, _ = self.measured_deck(corner, arc, self.slews[si], state)
                rd = base / f"s{si}"
                res = session.run_tran(rd, deck)
                bad = self.arc_start_problems(res["meas"], arc, corner.voltage)
                if bad:
                    raise RuntimeError(f"arc {arc.pin} -> {arc.out or self.outputs[0]} {arc.out_dir} did not start "
                                       f"in the logic's state: {'; '.join(bad[:4])}; see {res['log']}")
                row_d, row_s = [], []
                for k in range(len(self.loads_ff)):
                    d, s = res["meas"].get(f"d{k}"), res["meas"].get(f"s{k}")
                    if d is None or s is None:
                        why = res.get("failed", {})
                        raise RuntimeError(f"measurement failed in {rd} (load {k}: "
                                           + "; ".join(f"{n} {why.get(n, 'no value')}" for n in (f"d{k}", f"s{k}")
                                                       if res["meas"].get(n) is None)
                                           + f"); see {res['log']}")
                    row_d.append(d * 1e9)
                    row_s.append(s * 1e9)
                rows.append((row_d, row_s, res["seconds"] + (res0["seconds"] if n == 0 else 0.0)))
            out.append(rows)
        return out

    def _run_walk(self, corner, session: Session | None = None):
        """The walk's pin capacitances and the leakage of every state at ``corner``:
        (caps, leak, seconds); in ``session`` when given, else in a session of its own."""
        if session is None:
            with Session(self.out_dir / "runs" / corner.name / "session_walk") as own:
                return self._run_walk(corner, own)
        caps, s1 = self._walk_caps(corner, session)
        leak, s2 = self._leakage(corner, session)
        return caps, leak, s1 + s2

    def _walk_caps(self, corner, session: Session) -> tuple[dict, float]:
        """The loaded walk (walk_deck): every output checked at the end of each step,
        the charge of each step's input edge; (caps by pin and edge, seconds)."""
        deck, steps, vectors = self.walk_deck(corner)
        rd = self.out_dir / "runs" / corner.name / "walk"
        res = session.run(rd, deck)
        m = res["meas"]
        vdd = corner.voltage
        caps: dict[str, dict[str, list]] = {}
        for k, st in enumerate(steps):
            want = st["q"] if self.multi else (st["q"],)
            for j, o in enumerate(self.outputs):
                v = m.get(f"w{k}_{j}")
                if level_problem(v, want[j], vdd):
                    raise RuntimeError(f"walk step {k} (inputs {tuple(st['vector'])}): output {o} at {v} V, "
                                       f"not {want[j]}; see {res['log']}")
            if k:
                qv = m.get(f"qc{k}")
                if qv is None:
                    raise RuntimeError(f"charge measurement failed in {rd}")
                caps.setdefault(st["pin"], {"rise": [], "fall": []})[st["dir"]].append(
                    {"pF": abs(qv) / vdd * 1e12,
                     "state": dict(zip(self.logic.inputs, vectors[k - 1])),
                     "q": steps[k - 1]["q"]})
        return caps, res["seconds"]

    def _leakage(self, corner, session: Session) -> tuple[dict, float]:
        """The leakage of every state the walk reaches: ((inputs, outputs) -> pW values,
        seconds)."""
        _, steps, vectors = self.walk_deck(corner)
        vdd = corner.voltage
        rd2 = self.out_dir / "runs" / corner.name / "leakage"
        if self.multi:
            return self._leakage_multi(corner, vectors, [st["q"] for st in steps], rd2, session)
        states = sorted({(tuple(st["vector"]), st["q"]) for st in steps})
        deck2 = self.leakage_deck(corner, states)
        res2 = session.run(rd2, deck2)
        m2 = _echo_values(Path(res2["log"]).read_text(), deck2, f"leakage of {self.subckt} ({res2['log']})")
        leak = {}
        for k, (vec, q) in enumerate(states):
            vq = m2.get(f"lq_{k}")
            if level_problem(vq, q, vdd):
                raise RuntimeError(f"leakage state {k} did not settle to Q={q} (v={vq}) in {rd2}")
            p = -vdd * m2[f"lk_vdd{k}"]   # VDD rail only
            leak[(vec, q)] = [p * 1e12]
        return leak, res2["seconds"]

    def _jobs(self, corners: list[Corner], tables_only: bool) -> list[tuple]:
        """The sessions of a run: (kind, corner, arcs) -- per corner the walk and the
        leakage (unless ``tables_only``) and the arcs in groups of at most
        ARCS_PER_SESSION arcs of one output (alike wired: their setups share a
        circuit); the walks first, the leakage last (the longest runs first)."""
        walks, groups, leaks = [], [], []
        for c in corners:
            if not tables_only:
                walks.append(("walk", c, []))
                leaks.append(("leakage", c, []))
            by_out: dict = {}
            for arc in self.arcs:
                by_out.setdefault(arc.out, []).append(arc)
            for arcs in by_out.values():
                n = -(-len(arcs) // ARCS_PER_SESSION)               # groups
                size = -(-len(arcs) // n)                             # even sizes
                groups += [("arcs", c, arcs[i:i + size]) for i in range(0, len(arcs), size)]
        return walks + groups + leaks

    def _job(self, kind: str, corner: Corner, arcs: list, k: int):
        """One session of a run (see _jobs): (result, CPU seconds of its ngspice)."""
        home = self.out_dir / "runs" / corner.name / f"session_{k}_{kind}"
        with Session(home) as ses:
            if kind == "walk":
                r = self._walk_caps(corner, ses)
            elif kind == "leakage":
                r = self._leakage(corner, ses)
            else:
                r = self._run_arc_group(corner, arcs, list(range(len(self.slews))), ses)
        return r, ses.cpu

    def run(self, corners: list[Corner], tables_only: bool = False) -> dict[str, Path]:
        """Every arc's tables, and (unless ``tables_only``) the walk's pin capacitances
        and the leakage of every state, at each corner; one JSON per corner.  A
        tables-only JSON has no pins and no leakage: it is not for a Liberty.
        The runs go to sessions (_jobs: one ngspice process each), ``workers`` at once."""
        jobs = self._jobs(corners, tables_only)
        t0 = time.monotonic()
        results = run_pool([lambda j=j, k=k: self._job(*j, k) for k, j in enumerate(jobs)], self.workers)
        wall = time.monotonic() - t0
        paths = {}
        for c in corners:
            items, caps, leak, secs, cpu, n = [], None, None, 0.0, 0.0, 0
            for (kind, jc, arcs), (r, job_cpu) in zip(jobs, results):
                if jc.name != c.name:
                    continue
                n += 1
                cpu = None if cpu is None or job_cpu is None else cpu + job_cpu
                if kind == "arcs":
                    items += [(("arc", c.name, arc, None), rows) for arc, rows in zip(arcs, r)]
                elif kind == "walk":
                    caps, s = r
                    secs += s
                else:
                    leak, s = r
                    secs += s
            if not tables_only:
                items.append((("walk", c.name, None, None), (caps, leak, secs)))
            data = self._assemble(c, items)
            data["runtime"] = {"wall_s_all_corners": round(wall, 2), "workers": self.workers,
                               "sessions": n, "ngspice_cpu_s": None if cpu is None else round(cpu, 2)}
            self.out_dir.mkdir(parents=True, exist_ok=True)
            p = self.out_dir / f"{c.name}.json"
            p.write_text(json.dumps(data, indent=1) + "\n")
            paths[c.name] = p
        return paths

    def _assemble(self, corner, items) -> dict:
        lg = self.logic
        tables: dict[tuple, dict] = {}
        sim_s = 0.0
        caps = leak = None
        for (kind, _, arc, si), r in items:
            if kind == "arc":
                key = (arc.pin, arc.out_dir, arc.out)
                t = tables.setdefault(key, {"codes": []})
                d, s = [None] * len(self.slews), [None] * len(self.slews)
                for si, (dd, ss, secs) in enumerate(r):
                    d[si], s[si] = dd, ss
                    sim_s += secs
                t["codes"].append({"arc": arc, "d": d, "s": s})
            else:
                caps, leak, secs = r
                sim_s += secs
        arcs_out = []
        # (related pin, output): every input for one output; for several outputs the
        # pairs the arcs have, outputs first
        pairs = ([(pin, None) for pin in lg.inputs] if not self.multi else
                 [(pin, o) for o in self.outputs for pin in lg.inputs
                  if any(a.pin == pin and a.out == o for a in self.arcs)])

        def rounded(m):
            return [[round(x, 6) for x in row] for row in m]

        for pin, o in pairs:
            sense = timing_sense(self.arcs, pin, o)
            entry = {"related_pin": pin, "pin": o or lg.output,
                     "timing_sense": sense, "conditions": {}}
            per_code: dict[str, dict] = {}
            for out_dir in ("rise", "fall"):
                t = tables.get((pin, out_dir, o))
                if not t:
                    continue
                # one code (every single-rail cell): its tables; several (a dual-rail arc
                # that more than one code switches): the worst over them at each point
                # (worst_tables), each code's own kept under "codes"
                d, s = worst_tables([c["d"] for c in t["codes"]]), worst_tables([c["s"] for c in t["codes"]])
                entry[f"cell_{out_dir}"] = rounded(d)
                entry[f"{out_dir}_transition"] = rounded(s)
                a = t["codes"][0]["arc"]
                entry["conditions"][out_dir] = {"input_edge": a.in_dir, "others": a.others,
                                                "output_before": 0 if out_dir == "rise" else 1}
                for c in t["codes"]:
                    ca = c["arc"]
                    if ca.code is None:
                        continue
                    name = lg.code_name(ca.code)
                    rec = per_code.setdefault(name, {"code": dict(ca.code)})
                    if out_dir == "rise":
                        rec["when"], rec["sdf_cond"] = lg.condition(pin, ca.code)
                        rec["others_rise"] = ca.others
                    rec[f"cell_{out_dir}"] = rounded(c["d"])
                    rec[f"{out_dir}_transition"] = rounded(c["s"])
            if len(per_code) > 1:
                entry["codes"] = [per_code[k] for k in sorted(per_code)]
            arcs_out.append(entry)
        pins = {}
        for pin in (lg.inputs if caps is not None else []):
            c = caps.get(pin, {"rise": [], "fall": []})
            rv = [x["pF"] for x in c["rise"]]
            fv = [x["pF"] for x in c["fall"]]
            r, f = sum(rv) / len(rv), sum(fv) / len(fv)
            if getattr(lg, "kind", None) == "stage":
                r, f = (_mean_over_changes(c[d]) for d in ("rise", "fall"))
            pins[pin] = {"direction": "input",
                         "capacitance": round((r + f) / 2, 7),
                         "rise_capacitance": round(r, 7), "fall_capacitance": round(f, 7),
                         "rise_capacitance_range": [round(min(rv), 7), round(max(rv), 7)],
                         "fall_capacitance_range": [round(min(fv), 7), round(max(fv), 7)],
                         "max_transition": max(self.slews),
                         "samples": c}
        for o in (self.outputs if caps is not None else []):
            pins[o] = {"direction": "output", "max_capacitance": output_max_capacitance_pf(self.loads_ff)}
        leakage = []
        for (vec, q), vals in sorted((leak or {}).items()):
            terms = [(p if b else "!" + p) for p, b in zip(lg.inputs, vec)]
            if self.multi:
                terms += [(o if b else "!" + o) for o, b in zip(self.outputs, q)]
            elif lg.sequential:
                terms.append(lg.output if q else "!" + lg.output)
            leakage.append({"when": "&".join(terms), "value": round(sum(vals) / len(vals), 4)})
        # combinational cells: several entries per input vector can't occur, fine
        cell_leak = sum(x["value"] for x in leakage) / len(leakage) if leakage else None
        return {
            "cell": self.subckt,
            "netlist": str(self.netlist),
            "netlist_sha256": hashlib.sha256(self.netlist.read_bytes()).hexdigest(),
            "subckt_ports": self.ports,
            "corner": corner.as_dict(),
            "units": {"time": "ns", "capacitance": "pF", "leakage_power": "pW", "voltage": "V"},
            "thresholds": {"input_threshold_pct": 50, "output_threshold_pct": 50,
                           "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80,
                           "slew_derate_from_library": 1.0},
            "method": __doc__.strip(),
            "logic": (lg.describe() if self.multi else
                      {"inputs": list(lg.inputs), "output": lg.output, "state": lg.state,
                       "sequential": lg.sequential, "function": lg.function,
                       "statetable": liberty_statetable(lg)}),
            "index_1": self.slews,
            "index_2": [c / 1000.0 for c in self.loads_ff],
            "arcs": arcs_out,
            "pins": pins,
            "leakage": leakage,
            "cell_leakage_power": round(cell_leak, 4) if cell_leak is not None else None,
            "sim_seconds": round(sim_s, 2),
        }


def output_max_capacitance_pf(loads_ff) -> float:
    """An output's max_capacitance (pF): the largest load of the tables (fF)."""
    return max(loads_ff) / 1000.0


def tie_characterize(netlist, subckt: str, output: str, level: int, corner: Corner,
                     out_dir, max_capacitance_pf: float, power="VDD", ground="VSS") -> dict:
    """A tie cell at one corner: its output level and leakage at the DC operating
    point, output unloaded; leakage is the VDD rail's power, as for every cell.
    The output's max_capacitance is the library's limit (every cell's is the largest
    load of the tables, output_max_capacitance_pf).
    The output must sit within LEVEL_MARGIN x VDD of its rail, else RuntimeError."""
    netlist = Path(netlist)
    ports = subckt_ports(netlist, subckt)
    lines = [l for l in _deck_head(corner, netlist) if not l.startswith("VVDD")]
    lines += [".option gmin=1e-15",
              "X0 " + " ".join("vdd0" if n == "vdd" else n
                               for n in map_ports(ports, {output: "out"}, power, ground)) + f" {subckt}",
              f"VDD0 vdd0 0 {corner.voltage:g}",
              ".control", "op", "echo lk_vdd0 = $&vdd0#branch", "echo lq_0 = $&v(out)", ".endc", ".end"]
    rd = Path(out_dir) / subckt / "runs" / corner.name / "tie"
    deck = "\n".join(lines) + "\n"
    res = run_ngspice(rd, deck)
    m = _echo_values(Path(res["log"]).read_text(), deck, f"tie {subckt} ({res['log']})")
    v = m.get("lq_0")
    if level_problem(v, level, corner.voltage):
        raise RuntimeError(f"{subckt}: tie output at {v} V, not its rail ({level}); see {res['log']}")
    p = -corner.voltage * m["lk_vdd0"] * 1e12
    data = {
        "cell": subckt, "netlist": str(netlist),
        "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
        "subckt_ports": ports, "corner": corner.as_dict(),
        "units": {"time": "ns", "capacitance": "pF", "leakage_power": "pW", "voltage": "V"},
        "thresholds": {"input_threshold_pct": 50, "output_threshold_pct": 50,
                       "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80,
                       "slew_derate_from_library": 1.0},
        "method": "tie cell: DC operating point, output unloaded; leakage = VDD * I(VDD)",
        "logic": {"inputs": [], "output": output, "state": None, "sequential": False,
                  "function": str(level), "statetable": []},
        "index_1": [], "index_2": [], "arcs": [],
        "pins": {output: {"direction": "output", "v_out": round(v, 6),
                          "max_capacitance": max_capacitance_pf}},
        "leakage": [], "cell_leakage_power": round(p, 4), "sim_seconds": round(res["seconds"], 2),
    }
    d = Path(out_dir) / subckt
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{corner.name}.json").write_text(json.dumps(data, indent=1) + "\n")
    return data
