"""Quick characterization of a pipeline stage (skald_wchb_1 or the test stage syn_wchb,
resets empty; skald_wchbt0_1, syn_wchbt0 and skald_wchbt1_1, reset holding a token of value
0 or 1), from a SPICE netlist of it: the figures of tests/cases/stage/wchb_typ.lib (of
skald_wchb_1's schematic, 2 x 2 points) and of tests/cases/stage/syn_wchb_typ.lib (of the
stage written for the tests in tests/cases/stage/syn_wchb.spice, 1 x 2 points), Liberty
files written for the tests, not by skald.char, which the tests of the independent check
(skald.libcheck) run against.  Not the library's characterizer (skald.char): only a
second, plain way to the figures, written apart from skald.libcheck (nothing imported from
skald).

Bench (one ngspice transient per table point, one thread):
* each input pin is an ideal source whose edges have the shape of a kit inverter's
  output: sg13g2_inv_1 driving sg13g2_inv_1, each output loaded by 4 fF, fed by a 40 ps
  ramp, recorded once per corner and stretched to each table slew (20-80 %);
* every output (R0, R1, LE) is loaded by the table's capacitor;
* the inputs walk the stage's neighbours' moves from reset (RN low, left pair spacer, RE
  high), every move from every reachable state at least once, one move per period;
* delay 50 % -> 50 %, transition 20-80 %, the charge into each pin over the period;
* leakage: the VDD-rail power of each reachable state at its DC operating point
  (ideal sources, .nodeset on each rail's output and its inverted node x0 / x1).
A table value is the mean of the arc's samples (its sensitizations: a token stage's
RN falling raises its rail from empty, never from the other rail); the sense follows the
edges measured.  Pin capacitance: charge / VDD of every move of the pin from
every reachable state, each the mean of its samples over the walk and every table
point; rise/fall_capacitance the mean over those moves, the ranges the smallest and
largest sample.

    .venv/bin/python tests/cases/stage/quick_char.py --netlist N.spice --corner typ \
        [--cell skald_wchb_1] --index1 0.02,0.08 --index2 0.002,0.008 --run DIR -o OUT.lib
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import statistics
import subprocess
from collections import deque
from pathlib import Path

CELL = "skald_wchb_1"
RESET_TO = {"skald_wchb_1": "spacer", "skald_wchbt0_1": 0, "skald_wchbt1_1": 1,
            # the stages written for the tests (tests/cases/stage/syn_wchb.spice)
            "syn_wchb": "spacer", "syn_wchbt0": 0}
INPUTS = ("L0", "L1", "RE", "RN")
OUTPUTS = ("R0", "R1", "LE")
CORNERS = {"typ": ("mos_tt", 1.2, 25.0, "skald_typ_1p20V_25C", 2.0),
           "slow": ("mos_ss", 1.08, 125.0, "skald_slow_1p08V_125C", 3.0)}
ROWS = ["L L L H : - - : L L", "L L H H : - - : N N", "L H L H : - - : L N", "L H H H : - - : N H",
        "H L L H : - - : N L", "H L H H : - - : H N", "H H L H : - - : N N", "H H H H : - - : H H"]
RESET_ROWS = {"spacer": ["- - - L : - - : L L"], 0: ["- - H L : - - : H L", "- - L L : - - : X L"],
              1: ["- - H L : - - : L H", "- - L L : - - : L X"]}


def held():
    """The right rails while reset (RE high, as the protocol keeps it)."""
    r = RESET_TO[CELL]
    return tuple(1 if r == k else 0 for k in (0, 1))


# ------------------------------------------------------------- the stage's logic
def settle(ins, r):
    l0, l1, re_, rn = ins
    if not rn:
        return held()
    out = []
    for lk, rk in ((l0, r[0]), (l1, r[1])):
        out.append(1 if lk and re_ else 0 if not lk and not re_ else rk)
    return tuple(out)


def outputs(st):
    r0, r1 = st[1]
    return {"R0": r0, "R1": r1, "LE": int(not (r0 or r1))}


def moves(st):
    (l0, l1, re_, rn), _ = st
    o = outputs(st)
    spacer = not l0 and not l1
    if not rn:
        return [3] if spacer else []
    out = set()
    if spacer and o["LE"]:
        out |= {0, 1}
    if l0 != l1 and not o["LE"]:
        out.add(0 if l0 else 1)
    full = o["R0"] or o["R1"]
    if (full and re_) or (not full and not re_):
        out.add(2)
    rt = RESET_TO[CELL]
    other = rt != "spacer" and (o["R0"], o["R1"])[1 - int(rt)]
    if spacer and re_ and not other:       # never from the other token of a token stage
        out.add(3)
    return sorted(out)


def flip(st, i):
    ins = list(st[0])
    ins[i] ^= 1
    return (tuple(ins), settle(tuple(ins), st[1]))


def reachable():
    START = ((0, 0, 1, 0), held())
    seen, dq = {START}, deque([START])
    while dq:
        s = dq.popleft()
        for i in moves(s):
            t = flip(s, i)
            if t not in seen:
                seen.add(t)
                dq.append(t)
    return sorted(seen)


def covering_walk():
    todo = {(s, i) for s in reachable() for i in moves(s)}
    cur, steps = ((0, 0, 1, 0), held()), []
    while todo:
        free = [i for i in moves(cur) if (cur, i) in todo]
        if free:
            todo.discard((cur, free[0]))
            steps.append((cur, free[0]))
            cur = flip(cur, free[0])
            continue
        prev, dq, goal = {cur: None}, deque([cur]), None
        while dq and goal is None:
            s = dq.popleft()
            for i in moves(s):
                t = flip(s, i)
                if t not in prev:
                    prev[t] = (s, i)
                    if any(t == a for a, _ in todo):
                        goal = t
                        break
                    dq.append(t)
        path, s = [], goal
        while prev[s] is not None:
            path.append(prev[s])
            s = prev[s][0]
        for s, i in reversed(path):
            todo.discard((s, i))
            steps.append((s, i))
            cur = flip(s, i)
    return steps


# --------------------------------------------------------------------- ngspice
def run_ngspice(d: Path, deck: str, pdk: Path) -> str:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    init = (pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (d / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (d / "deck.cir").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(pdk), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True, text=True)
    (d / "deck.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"ngspice failed in {d}")
    return p.stdout


def values(text):
    return {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*([\w()]+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text, re.M | re.I)}


def kit_edges(run: Path, pdk: Path, section, vdd, temp):
    """Normalized rising and falling edges of sg13g2_inv_1 driving sg13g2_inv_1: lists of
    (t / t2080, v / vdd) from 0.5 % to 99.5 % of the swing."""
    spice = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = f"""* kit inverter edge
.lib cornerMOSlv.lib {section}
.include {spice}
.temp {temp:g}
Vdd vdd 0 {vdd:g}
Vss vss 0 0
Va a 0 PWL(0 0 1n 0 1.0667n {vdd:g} 3n {vdd:g} 3.0667n 0)
X1 m a vdd vss sg13g2_inv_1
X2 y m vdd vss sg13g2_inv_1
C1 m 0 4f
C2 y 0 4f
.tran 0.5p 5n 0 0.5p
.control
run
wrdata edge.txt v(y)
.endc
.end
"""
    run_ngspice(run / "edge", deck, pdk)
    pts = [tuple(map(float, ln.split()[:2])) for ln in (run / "edge" / "edge.txt").read_text().splitlines()
           if ln.strip()]
    out = {}
    for name, lo_t, hi_t in (("rise", 0.9e-9, 2.9e-9), ("fall", 2.9e-9, 4.9e-9)):
        seg = [(t, v / vdd) for t, v in pts if lo_t <= t <= hi_t]
        if name == "fall":
            seg = [(t, 1 - v) for t, v in seg]          # as a rising edge
        def cross(x):
            for (t0, v0), (t1, v1) in zip(seg, seg[1:]):
                if v0 < x <= v1:
                    return t0 + (x - v0) / (v1 - v0) * (t1 - t0)
            raise RuntimeError(f"kit edge {name}: no crossing of {x}")
        t20, t80 = cross(0.2), cross(0.8)
        a, b = cross(0.005), cross(0.995)
        shape = [(0.0, 0.0)] + [((t - a) / (t80 - t20), v) for t, v in seg if a < t < b] + \
            [((b - a) / (t80 - t20), 1.0)]
        out[name] = shape
    return out


def edge_points(shape, t0, slew, rising, vdd):
    """PWL points of one stretched edge starting at t0 (ns)."""
    pts = []
    for tau, v in shape:
        pts.append((t0 + tau * slew, (v if rising else 1 - v) * vdd))
    return pts


def transient(run, netlist, pdk, corner, shapes, slew, load, steps, period):
    section, vdd, temp = corner[0], corner[1], corner[2]
    t0 = period
    L = [f"* {CELL} quick char, slew {slew} ns, load {load} pF", f".lib cornerMOSlv.lib {section}",
         f".include {Path(netlist).resolve()}", f".temp {temp:g}", ".option reltol=1e-4",
         f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0"]
    ins = [0, 0, 1, 0]
    srcs = {p: [(0.0, ins[k] * vdd)] for k, p in enumerate(INPUTS)}
    for n, (st, i) in enumerate(steps):
        p = INPUTS[i]
        t = t0 + n * period
        rising = not st[0][i]
        name = "rise" if rising else "fall"
        pts = edge_points(shapes[name], t, slew, rising, vdd)
        srcs[p].append((t, pts[0][1]))
        srcs[p] += pts[1:]
    for p in INPUTS:
        L.append(f"V{p} {p.lower()}_s 0 PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in srcs[p]) + ")")
        L.append(f"Vm{p} {p.lower()}_s {p.lower()} 0")
    L.append("Xdut l0 l1 re rn r0 r1 le vdd vss " + CELL)
    for o in OUTPUTS:
        L.append(f"C{o} {o.lower()} 0 {load * 1000:g}f")
    tstop = t0 + len(steps) * period
    L.append(f".tran 1p {tstop:g}n 0 {max(0.5, min(5.0, slew * 100)):g}p")
    meas = []
    for n, (st, i) in enumerate(steps):
        p = INPUTS[i]
        t = t0 + n * period
        ie = "RISE" if not st[0][i] else "FALL"
        nxt = flip(st, i)
        a, b = outputs(st), outputs(nxt)
        L.append(f".meas tran q{n} INTEG i(Vm{p}) FROM={t:g}n TO={t + period:g}n")
        for o in OUTPUTS:
            if a[o] == b[o]:
                continue
            oe = "RISE" if b[o] else "FALL"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if b[o] else (0.8 * vdd, 0.2 * vdd)
            L.append(f".meas tran d{n}_{o.lower()} TRIG v({p.lower()}) VAL={vdd / 2:g} {ie}=1 TD={t:g}n "
                     f"TARG v({o.lower()}) VAL={vdd / 2:g} {oe}=1 TD={t:g}n")
            L.append(f".meas tran t{n}_{o.lower()} TRIG v({o.lower()}) VAL={lo:g} {oe}=1 TD={t:g}n "
                     f"TARG v({o.lower()}) VAL={hi:g} {oe}=1 TD={t:g}n")
            meas.append((n, p, "rise" if ie == "RISE" else "fall", o, "rise" if b[o] else "fall"))
    L.append(".end")
    v = values(run_ngspice(run, "\n".join(L) + "\n", pdk))
    arcs = {}
    for n, p, ie, o, oe in meas:
        d, t = v.get(f"d{n}_{o.lower()}"), v.get(f"t{n}_{o.lower()}")
        if d is None or t is None:
            raise RuntimeError(f"{run}: step {n} {p} {ie} -> {o} {oe} not measured")
        arcs.setdefault((p, o, oe), []).append((d * 1e9, t * 1e9))
        SEEN.setdefault((p, o), set()).add(ie == oe)
    charges = {}
    for n, (st, i) in enumerate(steps):
        q = v.get(f"q{n}")
        if q is None:
            raise RuntimeError(f"{run}: charge of step {n} not measured")
        charges.setdefault((st, i), []).append(q / vdd * 1e12)
    return arcs, charges


def leakage(run, netlist, pdk, corner, states):
    section, vdd, temp = corner[0], corner[1], corner[2]
    L = [f"* {CELL} quick leakage", f".lib cornerMOSlv.lib {section}", f".include {Path(netlist).resolve()}",
         f".temp {temp:g}", "Vss vss 0 0"]
    for k, st in enumerate(states):
        for p, b in zip(INPUTS, st[0]):
            L.append(f"V{k}{p} s{k}_{p.lower()} 0 {b * vdd:g}")
        L.append(f"Vdd{k} s{k}_vdd 0 {vdd:g}")
        L.append(f"X{k} s{k}_l0 s{k}_l1 s{k}_re s{k}_rn s{k}_r0 s{k}_r1 s{k}_le s{k}_vdd vss {CELL}")
        r0, r1 = st[1]
        L.append(f".nodeset v(s{k}_r0)={r0 * vdd:g} v(s{k}_r1)={r1 * vdd:g} "
                 f"v(x{k}.x0)={(1 - r0) * vdd:g} v(x{k}.x1)={(1 - r1) * vdd:g}")
    L += [".control", "op"] + [f"print i(vdd{k})" for k in range(len(states))] + [".endc", ".end"]
    v = values(run_ngspice(run, "\n".join(L) + "\n", pdk))
    return [-v[f"i(vdd{k})"] * vdd * 1e12 for k in range(len(states))]


def when(st):
    o = outputs(st)
    vals = list(zip(INPUTS, st[0])) + [(p, o[p]) for p in OUTPUTS]
    return "&".join(p if b else f"!{p}" for p, b in vals)


def fmt(x):
    return f"{x:.7g}"


def main():
    global CELL
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    ap.add_argument("--cell", default="skald_wchb_1", choices=sorted(RESET_TO))
    ap.add_argument("--index1", default="0.02,0.08")
    ap.add_argument("--index2", default="0.002,0.008")
    ap.add_argument("--run", required=True)
    ap.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--area", type=float, default=1.0, help="area to write (um2)")
    ap.add_argument("-o", required=True)
    a = ap.parse_args()
    CELL = a.cell
    corner = CORNERS[a.corner]
    pdk, run = Path(a.pdk), Path(a.run)
    i1 = [float(x) for x in a.index1.split(",")]
    i2 = [float(x) for x in a.index2.split(",")]
    shapes = kit_edges(run, pdk, corner[0], corner[1], corner[2])
    steps = covering_walk()
    states = reachable()
    from concurrent.futures import ThreadPoolExecutor
    jobs = [(i, j) for i in range(len(i1)) for j in range(len(i2))]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda ij: transient(run / f"p{ij[0]}{ij[1]}", a.netlist, pdk, corner, shapes,
                                                i1[ij[0]], i2[ij[1]], steps, corner[4]), jobs))
    leak = leakage(run / "leak", a.netlist, pdk, corner, states)
    tables = {}
    charges: dict = {}
    for (i, j), (arcs, ch) in zip(jobs, res):
        for key, samples in arcs.items():
            tables.setdefault(key, {})[(i, j)] = (statistics.mean(d for d, _ in samples),
                                                  statistics.mean(t for _, t in samples))
        for key, qs in ch.items():
            charges.setdefault(key, []).extend(qs)
    cap, every = {}, {}
    for (st, i), qs in charges.items():
        key = (INPUTS[i], "rise" if not st[0][i] else "fall")
        cap.setdefault(key, []).append(statistics.mean(qs))
        every.setdefault(key, []).extend(qs)
    name = f"stage_{CELL.split('_')[1]}_{corner[3].split('_', 1)[1]}"
    vdd, temp = corner[1], corner[2]
    t = f"stage_{len(i1)}x{len(i2)}"
    idx1, idx2 = ", ".join(fmt(x) for x in i1), ", ".join(fmt(x) for x in i2)
    L = [f"library ({name}) {{",
         '  comment : "' + CELL + ': figures from a quick ngspice run of its schematic netlist '
         '(tests/cases/stage/quick_char.py: kit-inverter-shaped edges at the pins, every output '
         'loaded, the neighbours\' moves from reset), written for the tests of skald.libcheck; '
         'leakage is the power of the VDD rail alone";',
         "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
         "  capacitive_load_unit (1, pf);"]
    for k in ("input_threshold_pct", "output_threshold_pct"):
        L += [f"  {k}_rise : 50;", f"  {k}_fall : 50;"]
    L += ["  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
          "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
          "  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {temp:g};",
          f"  nom_voltage : {vdd:g};", f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
          f"  lu_table_template ({t}) {{", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");',
          f'    index_2 ("{idx2}");', "  }", f"  cell ({CELL}) {{", f"    area : {fmt(a.area)};",
          f"    cell_leakage_power : {fmt(statistics.mean(leak))};",
          "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for st, w in zip(states, leak):
        L += ["    leakage_power () {", f"      value : {fmt(w)};", f'      when : "{when(st)}";',
              "      related_pg_pin : VDD;", "    }"]
    L += ['    statetable ("L0 L1 RE RN", "IR0 IR1") {',
          '      table : "' + ", \\\n              ".join(ROWS + RESET_ROWS[RESET_TO[CELL]]) + '";', "    }"]
    for p in INPUTS:
        r, f = [abs(x) for x in cap[(p, "rise")]], [abs(x) for x in cap[(p, "fall")]]
        er, ef = [abs(x) for x in every[(p, "rise")]], [abs(x) for x in every[(p, "fall")]]
        L += [f"    pin ({p}) {{", "      direction : input;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              f"      capacitance : {fmt((statistics.mean(r) + statistics.mean(f)) / 2)};",
              f"      rise_capacitance : {fmt(statistics.mean(r))};",
              f"      rise_capacitance_range ({fmt(min(er))}, {fmt(max(er))});",
              f"      fall_capacitance : {fmt(statistics.mean(f))};",
              f"      fall_capacitance_range ({fmt(min(ef))}, {fmt(max(ef))});",
              f"      max_transition : {fmt(max(i1))};", "    }"]
    for o in OUTPUTS:
        fn = 'state_function : "!(IR0+IR1)"' if o == "LE" else f'internal_node : "I{o}"'
        L += [f"    pin ({o}) {{", "      direction : output;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;", f"      {fn};", f"      max_capacitance : {fmt(max(i2))};"]
        for p in INPUTS:
            edges = {oe: tables[(p, o, oe)] for oe in ("rise", "fall") if (p, o, oe) in tables}
            if not edges:
                continue
            same = SEEN[(p, o)]
            sense = "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"
            L += ["      timing () {", f'        related_pin : "{p}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
            for oe in ("rise", "fall"):
                if oe not in edges:
                    continue
                for g, k in ((f"cell_{oe}", 0), (f"{oe}_transition", 1)):
                    rows = ", ".join('"' + ", ".join(fmt(edges[oe][(i, j)][k]) for j in range(len(i2))) + '"'
                                     for i in range(len(i1)))
                    L += [f"        {g} ({t}) {{", f"          values ({rows});", "        }"]
            L.append("      }")
        L.append("    }")
    L += ["  }", "}"]
    Path(a.o).write_text("\n".join(L) + "\n")


SEEN: dict = {}         # (pin, output) -> {input edge == output edge} over the samples

if __name__ == "__main__":
    main()
