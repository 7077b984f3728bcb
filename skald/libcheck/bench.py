"""Benches of the independent Liberty check: a cell's extracted netlist driven
by chains of kit inverters and loaded by real cells, the same circuit as a
Verilog netlist for OpenSTA, and the ngspice runs.

Bench of a cell at one table point (index_1 i, index_2 j):

* each input pin has its own driver: an ideal ramp (the chain input), two kit
  inverters, and a capacitor on the pin's net (``set_load`` on that net in
  STA); a 0 V source in series with the pin measures the charge the pin draws.
  The extra load is a capacitor, not kit inverter inputs: the kit inverters'
  input pins draw 15-35 % more charge in ngspice than their kit Liberty
  capacitance (inv_4: 15.2 fF by charge, Liberty 9.9-13.2 fF), which put the
  STA slew at the pin 10-15 % below the simulated one;
* the driver of each pin and point is the candidate whose STA slew at the pin
  is nearest index_1[i] (log scale), chosen once per corner by one STA run;
  the comparison then times the cell at the slew the simulation had at its pin
  (the driver's slew there moves with the cell's own output load, through its
  input's Miller charge: skald_inv_4 under a kit inv_2, 79 to 102 ps for loads
  of 32 to 2 fF, where STA sees one 90 ps);
* the output carries an ideal capacitor of index_2[j] (``set_load`` in STA):
  the quantity the table is indexed by.  Input pins of our own cells as loads
  put the timing check at the mercy of the loads' dynamic charge, which under
  a fast edge is below their Liberty capacitance (two skald_c2_1 A pins under
  a 20 ps edge from a kit driver loaded skald_inv_1 like 8.1 fF, not the 9.2
  fF of their Liberty figures: 42.0 ps against 44.3 ps with 9.2 fF); the pins'
  capacitance is checked by charge on its own (``compare``);
* the inputs walk through every single-input change from every reachable
  state (skald.libcheck.logic.walk), one change per period.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from skald.kit import NoKit, pdk_root
from skald.pex import SUBSTRATE_NAMES
from skald.tool import ToolError, run as run_tool

from .kitlib import KIT_SUPPLY_PORTS, Corner, Inverter, kit_spice, subckt_ports
from .libview import CellInfo, LibInfo
from .logic import Step

RAMP_SLEW_NS = 0.04            # 20-80 % slew of the ideal ramp at each chain input
EXTRA_CAPS_PF = (0.0, 0.002, 0.004, 0.008, 0.012, 0.016, 0.024, 0.032, 0.048, 0.064, 0.096, 0.128)
FIRST_STAGE_DROP = 2           # chain's first stage: two sizes below its last
PERIOD_MARGIN = 1.6            # period = margin x (pin arrival + pin slew + delay + transition)
PERIOD_MIN_NS = 0.75
PERIOD_STEP_NS = 0.25
TSTEP_OF_RAMP = 0.1            # ngspice max time step = this fraction of the fastest expected
TSTEP_RANGE_PS = (0.5, 5.0)    # edge's 0-100 % ramp (its 20-80 % time / 0.6), clamped to this
# range: the characterizer's rule (skald.char.characterize ARC_TMAX_OF_RAMP, ARC_TMAX_NS),
# applied to the fastest of the pins' slews and the outputs' transitions at the point.
# Measured 2026-12-18 (the views built from dfa4d1f, typ, one ngspice run each,
# against a 0.5 ps step; every .meas of the bench): skald_san2_1 at slew point 0, load
# point 0 (fastest edge 19.9 ps, 32 steps over 33 ns):
#   step            delay    transition  pin charge  pin slew   seconds
#   1.99 ps (old)   0.008 %  0.12 %      0.008 %     0.29 %     17.9
#   3.33 ps (rule)  0.022 %  0.35 %      0.068 %     0.66 %     10.9
#   5 ps            0.049 %  0.72 %      0.19 %      1.3 %       7.5
#   10 ps           0.17 %   3.0 %       0.52 %      5.4 %       4.5
# (largest relative change of any measurement; seconds on a machine shared with other
# runs).  skald_inv_4 at point 0, 0 (fastest edge 9.6 ps): 1.6 ps (the rule) against
# 0.2 ps moved a transition by 0.65 %, a delay 0.05 %, a charge 0.02 %: 10 to 100 times
# less than the limits lie from 1 (skald.libcheck.tolerance: delay -6/+15 %, transition
# -6/+20 %, capacitance +-3 %).  The pin slew is no figure judged: OpenSTA times the cell
# at it (0.66 % of a 20 ps slew moves a delay by well under 0.1 %).  A coarser step
# measures transitions longer (both cells above).  The ratios nearest a limit at the
# fixed table points: in the CI run of dfa4d1f (2026-12-18, the old step) a transition
# at 0.9445 (skald_wchbt1_1 RE -> LE, typ), a capacitance range at 0.9728, the largest
# transition at 1.1729; with this rule (libcheck step alone, b875d6c, 2026-12-18)
# 0.9465, 0.9728 and 1.1763 (skald_inv_4 A -> Y, slow).  10 ps moves transitions by 3 %:
# not taken.  A larger step with ngspice's truncation-error control tightened instead
# (trtol=1; the views of commit 19908ca, 2026-12-18, one ngspice run each, against a
# 0.5 ps or 0.2 ps step): skald_san2_1 slow, slew point 2, load point 2 (107 ns): the
# rule's 5 ps 21652 time points, largest change 0.023 %; trtol=1 with 20 ps 6088 points,
# 0.17 % (transition).  But skald_ac2_1 typ at point 0, 0 (edges near 20 ps): trtol=1
# with 10 ps moved a transition by 3.0 % and a delay by 0.29 %, with 20 ps 3.9 %; and
# a characterizer edge of skald_san2_1 (slow, 0.02 ns) moved 0.6 to 1.9 % for trtol 0.1
# to 1 at 20 ps.  The error control alone does not hold a fast edge: not taken.
SETTLE_FRACTION = 0.97         # output value read at this fraction of each period


@dataclass(frozen=True)
class Driver:
    first: str
    last: str
    cap_pF: float


@dataclass
class Bench:
    name: str
    cell: str
    corner: str
    slew_index: int
    load_index: int
    drivers: dict[str, Driver]
    load_cell: str | None
    load_pin: str | None
    load_ties: dict[str, int]
    n_loads: int
    period_ns: float
    t0_ns: float
    tstep_ps: float
    load_pF: float = 0.0       # an ideal capacitor on every output (with n_loads 0)


def loaded_outputs(b: Bench, outputs) -> list[str]:
    """The outputs that carry the bench's ideal capacitor: every one, since each output
    of a cell with several (a dual-rail cell's rails, a stage's rails and enable) has
    tables of its own, timed at the bench's load point."""
    return list(outputs)


def node(pin: str) -> str:
    return re.sub(r"\W", "_", pin).lower()


# ------------------------------------------------------------------ netlists
def instance_nodes(ports: list[str], cell: CellInfo, sig: dict[str, str], where: str) -> list[str]:
    out = []
    for p in ports:
        if p in sig:
            out.append(sig[p])
        elif p == cell.power:
            out.append("vdd")
        elif p == cell.ground or p.lower() in SUBSTRATE_NAMES:
            out.append("vss")
        else:
            raise ValueError(f"{where}: port {p} of {cell.name} is neither a Liberty pin nor a supply")
    return out


def _chain_nodes(b: str, pin: str) -> tuple[str, str, str]:
    n = node(pin)
    return f"{b}_r_{n}", f"{b}_m_{n}", f"{b}_d_{n}"


def verilog(top: str, benches: list[Bench], lib: LibInfo, invs: dict[str, Inverter]) -> str:
    """One module holding every bench of a corner; each bench its own nets and ports."""
    ports, body = [], []
    for b in benches:
        cell = lib.cells[b.cell]
        lg = cell.logic
        conn = {}
        for pin in lg.inputs:
            r, m, d = _chain_nodes(b.name, pin)
            drv = b.drivers[pin]
            ports.append(("input", r))
            f, l = invs[drv.first], invs[drv.last]
            body.append(f"  {f.name} {b.name}_u0_{node(pin)} (.{f.pin_in}({r}), .{f.pin_out}({m}));")
            body.append(f"  {l.name} {b.name}_u1_{node(pin)} (.{l.pin_in}({m}), .{l.pin_out}({d}));")
            conn[pin] = d
        for o in lg.outputs:
            q = f"{b.name}_o_{node(o)}"
            ports.append(("output", q))
            conn[o] = q
        body.append(f"  {cell.name} {b.name}_dut (" + ", ".join(f".{p}({n})" for p, n in conn.items()) + ");")
        if b.n_loads:
            lc = lib.cells[b.load_cell]
            out0 = next(iter(lg.outputs))
            for k in range(b.n_loads):
                c = [f".{b.load_pin}({b.name}_o_{node(out0)})"]
                c += [f".{p}(1'b{v})" for p, v in b.load_ties.items()]
                body.append(f"  {lc.name} {b.name}_l{k} (" + ", ".join(c) + ");")
    head = f"module {top} (" + ", ".join(n for _, n in ports) + ");"
    decl = [f"  {d} {n};" for d, n in ports]
    return "\n".join([f"// skald.libcheck benches ({top})", head] + decl + body + ["endmodule", ""])


def net_loads(benches: list[Bench], lib: LibInfo) -> dict[str, float]:
    """The driver capacitors and the output capacitors, as STA set_load values (pF) per net."""
    out = {}
    for b in benches:
        for pin in lib.cells[b.cell].logic.inputs:
            c = b.drivers[pin].cap_pF
            if c > 0:
                out[_chain_nodes(b.name, pin)[2]] = c
        if b.load_pF > 0:
            for o in loaded_outputs(b, lib.cells[b.cell].logic.outputs):
                out[f"{b.name}_o_{node(o)}"] = b.load_pF
    return out


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def spice_deck(b: Bench, lib: LibInfo, corner: Corner, invs: dict[str, Inverter],
               pex: dict[str, Path], steps: list[Step], start, kit_th: dict) -> tuple[str, list[dict]]:
    """ngspice deck of one bench and the list of measurements it makes."""
    cell = lib.cells[b.cell]
    lg = cell.logic
    vdd = corner.voltage
    th = lib.thresholds
    ramp_full = RAMP_SLEW_NS / ((kit_th["hi"] - kit_th["lo"]) / 100.0)
    L = [f"* skald.libcheck bench {b.name}: {b.cell}, corner {corner.name}, "
         f"slew point {b.slew_index}, load point {b.load_index}",
         f".lib cornerMOSlv.lib {corner.section}",
         f".include {kit_spice()}"]
    for c in sorted({b.cell} | ({b.load_cell} if b.n_loads else set())):
        L.append(f".include {pex[c].resolve()}")
    L += [f".temp {corner.temperature:g}", ".option reltol=1e-4",
          f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0"]
    kports = {}
    for name in {d.first for d in b.drivers.values()} | {d.last for d in b.drivers.values()}:
        kports[name] = subckt_ports(kit_spice(), name)

    def kit_inst(iname, inv: Inverter, a, y):
        nodes = []
        for p in kports[inv.name]:
            if p == inv.pin_in:
                nodes.append(a)
            elif p == inv.pin_out:
                nodes.append(y)
            elif p in KIT_SUPPLY_PORTS:
                nodes.append(KIT_SUPPLY_PORTS[p])
            else:
                raise ValueError(f"kit {inv.name}: unknown port {p}")
        return f"X{iname} " + " ".join(nodes) + f" {inv.name}"

    times = [b.t0_ns + k * b.period_ns for k in range(len(steps))]
    tstop = b.t0_ns + len(steps) * b.period_ns
    sig = {}
    for i, pin in enumerate(lg.inputs):
        r, m, d = _chain_nodes(b.name, pin)
        v = start[0][i]
        pts = [(0.0, v * vdd)]
        for st, t in zip(steps, times):
            if st.pin == pin:
                pts.append((t, v * vdd))
                v ^= 1
                pts.append((t + ramp_full, v * vdd))
        L.append(f"Vr_{node(pin)} {r} 0 {_pwl(pts)}")
        drv = b.drivers[pin]
        L.append(kit_inst(f"u0_{node(pin)}", invs[drv.first], r, m))
        L.append(kit_inst(f"u1_{node(pin)}", invs[drv.last], m, d))
        if drv.cap_pF > 0:
            L.append(f"Cx_{node(pin)} {d} vss {drv.cap_pF * 1000:.6g}f")
        pn = f"{b.name}_p_{node(pin)}"
        L.append(f"Vs_{node(pin)} {d} {pn} 0")
        sig[pin] = pn
    for o in lg.outputs:
        sig[o] = f"{b.name}_o_{node(o)}"
    L.append(f"Xdut " + " ".join(instance_nodes(pex_ports(pex[b.cell], b.cell), cell, sig, b.name))
             + f" {b.cell}")
    if b.n_loads:
        lc = lib.cells[b.load_cell]
        out0 = next(iter(lg.outputs))
        for k in range(b.n_loads):
            s = {b.load_pin: sig[out0]}
            s.update({p: ("vdd" if v else "vss") for p, v in b.load_ties.items()})
            for p in lc.logic.outputs:
                s[p] = f"{b.name}_l{k}_{node(p)}"
            L.append(f"Xl{k} " + " ".join(instance_nodes(pex_ports(pex[lc.name], lc.name), lc, s, b.name))
                     + f" {lc.name}")
    if b.load_pF > 0:
        for k, o in enumerate(loaded_outputs(b, lg.outputs)):
            L.append(f"CL{k or ''} {sig[o]} vss {b.load_pF * 1000:.6g}f")
    L.append(f".tran 1p {tstop:.6g}n 0 {b.tstep_ps:.3g}p")
    meas = []

    def pct(kind, d):
        return th[f"{kind}_pct_{d}"] / 100.0 * vdd

    def edge(d):
        return "RISE" if d == "rise" else "FALL"

    for st, t in zip(steps, times):
        k = st.index
        pn = sig[st.pin]
        td = f"TD={t:.6g}n"
        lo, hi = pct("slew_lower_threshold", st.in_dir), pct("slew_upper_threshold", st.in_dir)
        a, z = (lo, hi) if st.in_dir == "rise" else (hi, lo)
        e = edge(st.in_dir)
        L.append(f".meas tran k{k}_s TRIG v({pn}) VAL={a:.6g} {e}=1 {td} TARG v({pn}) VAL={z:.6g} {e}=1 {td}")
        L.append(f".meas tran k{k}_q INTEG i(Vs_{node(st.pin)}) FROM={t:.6g}n TO={t + b.period_ns:.6g}n")
        entry = {"step": k, "pin": st.pin, "in_dir": st.in_dir, "t": t,
                 "before": [list(st.before[0]), list(st.before[1])],
                 "outputs_after": st.outputs_after, "out_edges": st.out_edges}
        for o in lg.outputs:
            on = node(o)
            L.append(f".meas tran k{k}_v_{on} FIND v({sig[o]}) AT={t + SETTLE_FRACTION * b.period_ns:.6g}n")
            if o in st.out_edges:
                od = st.out_edges[o]
                oe = edge(od)
                L.append(f".meas tran k{k}_d_{on} TRIG v({pn}) VAL={pct('input_threshold', st.in_dir):.6g} "
                         f"{e}=1 {td} TARG v({sig[o]}) VAL={pct('output_threshold', od):.6g} {oe}=1 {td}")
                lo, hi = pct("slew_lower_threshold", od), pct("slew_upper_threshold", od)
                a, z = (lo, hi) if od == "rise" else (hi, lo)
                L.append(f".meas tran k{k}_t_{on} TRIG v({sig[o]}) VAL={a:.6g} {oe}=1 {td} "
                         f"TARG v({sig[o]}) VAL={z:.6g} {oe}=1 {td}")
        meas.append(entry)
    L.append(".end")
    return "\n".join(L) + "\n", meas


def pex_ports(path: Path, cell: str) -> list[str]:
    return subckt_ports(path, cell)


STATE_STEP_NS = 1.0          # dual-rail state walk: one four-phase move per ns
STATE_EDGE_NS = 0.02


def state_path(logic, target) -> list[tuple[int, ...]]:
    """Input vectors from the logic's start to state ``target`` by its moves (shortest)."""
    start = logic.start()
    prev, dq = {start: None}, [start]
    while dq:
        s = dq.pop(0)
        if s == target:
            break
        for i in logic.moves(s):
            t = logic.flip(s, i)
            if t not in prev:
                prev[t] = s
                dq.append(t)
    if target not in prev:
        raise ValueError(f"state {target} is not reachable by the cell's moves")
    path, s = [], target
    while s is not None:
        path.append(s[0])
        s = prev[s]
    return path[::-1]


def state_variants(logic, target) -> list[list[tuple[int, ...]]]:
    """Paths (input vectors from the start) to state ``target`` of a dual-rail cell, one
    per complete code it can hold there: a state whose outputs are high was set by a
    complete code (one rail of every pair) and keeps, inside, which one; the Liberty's
    ``when`` cannot tell them apart.  A state with every output low: its shortest path."""
    if not logic.pairs or not any(logic.output_values(target).values()):
        return [state_path(logic, target)]
    ins = dict(zip(logic.inputs, target[0]))
    out = []
    for choice in product((0, 1), repeat=len(logic.pairs)):
        rails = [pr[c] for pr, c in zip(logic.pairs, choice)]
        if any(ins[r] and r not in rails for r in logic.inputs):
            continue
        st = logic.start()
        path = [st[0]]
        for r in rails:                                   # arrive, pair by pair
            st = logic.flip(st, logic.inputs.index(r))
            path.append(st[0])
        for r in rails:                                   # leave the pairs spacer in target
            if not ins[r]:
                st = logic.flip(st, logic.inputs.index(r))
                path.append(st[0])
        if st == target:
            out.append(path)
    if not out:
        raise ValueError(f"no complete code leads to state {target}")
    return out


def walk_stop_ns(paths: list[list]) -> float:
    """A state walk's end: the longest path's moves, and one more (STATE_STEP_NS each)."""
    return (max(len(p) for p in paths) + 1) * STATE_STEP_NS


def state_walk_deck(cell: CellInfo, corner: Corner, pex: Path, states) -> str:
    """A dual-rail cell's stored state lies in nodes no pin shows: one instance per
    state (or per given path of input vectors), each walked from the start to its
    state by four-phase moves (ideal sources, STATE_STEP_NS a move), every node
    written at the end (ASCII raw file states.raw) for the .nodeset of its DC
    operating point."""
    lg = cell.logic
    vdd = corner.voltage
    paths = [p if isinstance(p, list) else state_path(lg, p) for p in states]
    tstop = walk_stop_ns(paths)
    L = [f"* skald.libcheck state walk of {cell.name}, corner {corner.name}",
         f".lib cornerMOSlv.lib {corner.section}", f".include {pex.resolve()}",
         f".temp {corner.temperature:g}", "Vvss vss 0 0", f"Vvdd vdd 0 {vdd:g}"]
    for k, path in enumerate(paths):
        sig = {}
        for i, p in enumerate(lg.inputs):
            sig[p] = f"s{k}_{node(p)}"
            pts = [(0.0, path[0][i])]
            for m in range(1, len(path)):
                if path[m][i] != path[m - 1][i]:
                    pts += [(m * STATE_STEP_NS, path[m - 1][i]), (m * STATE_STEP_NS + STATE_EDGE_NS, path[m][i])]
            L.append(f"Vi{k}_{node(p)} {sig[p]} 0 PWL(" +
                     " ".join(f"{t:.6g}n {v * vdd:g}" for t, v in pts) + ")")
        for o in lg.outputs:
            sig[o] = f"s{k}_o_{node(o)}"
        L.append(f"X{k} " + " ".join(instance_nodes(pex_ports(pex, cell.name), cell, sig, "state walk"))
                 + f" {cell.name}")
    L.append(f".tran 0.01n {tstop:g}n {tstop - 0.05:g}n 0.01n")
    L += [".control", "set filetype=ascii", "run", "write states.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_raw_last(path: Path) -> dict[str, float]:
    """Every vector of an ngspice ASCII raw file at its last point (the file read whole:
    skald.char.spice.read_raw_ascii; a file cut or garbled raises RuntimeError)."""
    from skald.char.spice import read_raw_ascii
    try:
        raw = read_raw_ascii(path)
    except (OSError, ValueError) as e:
        raise RuntimeError(str(e)) from None
    if not raw["points"]:
        raise RuntimeError(f"{path}: no point")
    return {n.lower(): v for n, v in zip(raw["names"], raw["points"][-1])}


def leakage_deck(cell: CellInfo, corner: Corner, pex: Path, states, nodesets=None) -> str:
    """One DC operating point: one instance per state, each with its own VDD
    source (the power measured), ideal input levels, a .nodeset per output
    (and, given ``nodesets``, on every node of the instance: {k: {node: V}})."""
    lg = cell.logic
    vdd = corner.voltage
    L = [f"* skald.libcheck leakage of {cell.name}, corner {corner.name}",
         f".lib cornerMOSlv.lib {corner.section}", f".include {pex.resolve()}",
         f".temp {corner.temperature:g}", "Vvss vss 0 0"]
    prints = []
    for k, st in enumerate(states):
        sig = {}
        for p, v in zip(lg.inputs, st[0]):
            sig[p] = f"s{k}_{node(p)}"
            L.append(f"Vi{k}_{node(p)} {sig[p]} 0 {v * vdd:g}")
        outs = lg.output_values(st)
        for o, v in outs.items():
            sig[o] = f"s{k}_o_{node(o)}"
            L.append(f".nodeset v({sig[o]})={v * vdd:g}")
            prints.append(f"v({sig[o]})")
        nodes = instance_nodes(pex_ports(pex, cell.name), cell, sig, "leakage")
        nodes = [f"s{k}_vdd" if n == "vdd" else n for n in nodes]
        L.append(f"Vdd{k} s{k}_vdd 0 {vdd:g}")
        L.append(f"X{k} " + " ".join(nodes) + f" {cell.name}")
        sets = [f"v(x{k}.{n})={v:.6g}" for n, v in sorted((nodesets or {}).get(k, {}).items())]
        for j in range(0, len(sets), 8):
            L.append(".nodeset " + " ".join(sets[j:j + 8]))
        prints.append(f"i(vdd{k})")
    L += [".control", "op"] + [f"print {p}" for p in prints] + [".endc", ".end"]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------- ngspice
def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise NoKit("nokit: ngspice not found on PATH")
    return exe


def run_ngspice(run_dir: Path, deck: str) -> tuple[str, float]:
    exe = ngspice_exe()
    root = pdk_root()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (run_dir / "bench.cir").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(root.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        # ngspice that cannot start, exits with an error or hangs raises ToolError (a RuntimeError)
        p = run_tool([exe, "-b", "bench.cir"], log=run_dir / "bench.log", cwd=run_dir, env=env)
    except ToolError as e:
        tran = re.search(r"^\.tran (\S+) (\S+) 0 ([\d.]+)p$", deck, re.M)
        finest = TSTEP_RANGE_PS[0]
        if e.status and "Timestep too small" in (e.output or "") and tran and float(tran.group(3)) > finest:
            # ngspice stalled at a breakpoint: the same deck with the finest time
            # step of the range (figures move < 1 % between steps of the range: TSTEP_OF_RAMP)
            secs = time.monotonic() - t0
            finer = deck[:tran.start()] + f".tran {tran.group(1)} {tran.group(2)} 0 {finest:g}p" + deck[tran.end():]
            text, s2 = run_ngspice(run_dir, finer)
            return text, secs + s2
        raise
    return p.stdout, p.seconds


_VAL = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*(\S+)", re.M)
_PRINT = re.compile(r"^\s*print\s+(.+)$", re.M | re.I)


def asked_values(deck: str) -> list[str]:
    """The values a bench deck asks ngspice for, lowercase: its measurements (.meas) and
    what its .control block prints."""
    from skald.char.spice import meas_names
    names = meas_names(deck)
    ctl = re.search(r"^\s*\.control\b(.*?)^\s*\.endc\b", deck, re.M | re.S | re.I)
    if ctl:
        for m in _PRINT.finditer(ctl.group(1)):
            names += [w.lower() for w in m.group(1).split()]
    return list(dict.fromkeys(names))


def read_values(text: str, deck: str | None = None) -> dict[str, float | None]:
    """``name = value`` lines of an ngspice run's output (.meas results, op prints).  With
    ``deck``: every value it asks for (asked_values) is in the result, None when the
    output holds no number for it (a measurement that failed prints none), and a line
    that gives an asked name something that is not a number raises ValueError."""
    asked = set(asked_values(deck)) if deck is not None else set()
    out: dict[str, float | None] = {}
    for m in _VAL.finditer(text):
        name = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            if name in asked:
                raise ValueError(f"{name}: {m.group(2)!r} is not a number (line {m.group(0).strip()!r})") from None
            continue
        out[name] = v if math.isfinite(v) else None
    for a in asked:
        out.setdefault(a, None)
    return out


def required(vals: dict, names, where: str) -> list[float]:
    """The values of ``names`` (read_values); RuntimeError naming each the run did not
    give."""
    miss = [n for n in names if vals.get(n) is None]
    if miss:
        raise RuntimeError(f"{where}: ngspice gave no value for {', '.join(miss)} "
                           f"(a measurement that failed, or absent from its output)")
    return [vals[n] for n in names]


def pool(jobs, workers: int):
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as ex:
        return list(ex.map(lambda j: j(), jobs))


# ------------------------------------------------------------- bench design
def tstep_ps(fastest_ns: float, slew_fraction: float) -> float:
    """ngspice's largest time step (ps) in a bench whose fastest expected edge has the
    20-80 % (``slew_fraction`` of the swing) time ``fastest_ns``: TSTEP_OF_RAMP of that
    edge's 0-100 % ramp, within TSTEP_RANGE_PS."""
    if not fastest_ns > 0 or not 0 < slew_fraction <= 1:
        raise ValueError(f"no time step for an edge of {fastest_ns} ns ({slew_fraction} of the swing)")
    lo, hi = TSTEP_RANGE_PS
    return min(hi, max(lo, fastest_ns / slew_fraction * TSTEP_OF_RAMP * 1000.0))


def candidates(invs: list[Inverter]) -> list[Driver]:
    out = []
    for r, last in enumerate(invs):
        first = invs[max(0, r - FIRST_STAGE_DROP)].name
        for c in EXTRA_CAPS_PF:
            out.append(Driver(first, last.name, c))
    return out
