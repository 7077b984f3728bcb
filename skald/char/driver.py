"""Input edges shaped like the output of a kit inverter (the characterizer's driver).

A cell in a block sees its input edges from other cells, not as linear ramps:
the edge starts slowly, runs, and ends in a long tail.  The characterizer
therefore drives the measured input with that shape: for each corner, one
ngspice run drives pairs of kit inverters (the first from a fast ramp and at
fan-out 4, so that the second sees a typical edge of a block; the second loaded
by each of DRIVER_CAPS_FF) and records the second one's output.
Every recorded edge is reduced to its shape: the times at which it passes the
LEVELS of its swing, relative to its 50 % crossing and in units of its 20-80 %
time.  A table point of input transition S then takes the recorded edge whose
20-80 % time is nearest S and stretches it to exactly S.

The kit inverter is the kit neighbour of the library's inverter of drive 1
(its definition's ``kit`` and ``kit_pins``): ``reference_driver()``.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import threading
from dataclasses import dataclass
from pathlib import Path

from .corners import Corner
from .netlist import map_ports, subckt_ports
from .spice import run_ngspice

# loads of the recorded stage, 0.4 to 164 fF in steps of 1.25 (neighbouring edges
# differ by less than 25 % in 20-80 % time, so no table slew is stretched by more
# than about 12 %; the slowest edge, about 0.8 ns at slow, is past the tables' 0.32)
DRIVER_CAPS_FF = tuple(round(0.4 * 1.25 ** k, 4) for k in range(28))
LEVELS = (0.001, 0.005, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9,
          0.95, 0.98, 0.995, 0.999)
RAMP_NS = 0.02          # 0-100 % time of the first stage's input ramp
FANOUT = 4              # load of the first stage, in copies of the inverter
T_RISE_NS, T_FALL_NS, T_STOP_NS = 0.2, 8.0, 16.0
MAX_STEP_PS = 2.0
_lock = threading.Lock()


@dataclass(frozen=True)
class Driver:
    netlist: Path       # the kit's spice netlist
    subckt: str         # the kit inverter
    pin_in: str
    pin_out: str


def reference_driver() -> Driver:
    """The kit neighbour of the library's inverter of drive 1 (cells/*.toml)."""
    from .. import cells as D
    from ..compare import reference_inverter
    from ..kit import kit_file
    inv = reference_inverter(D.library())
    return Driver(kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"), inv.kit,
                  inv.kit_pins[inv.inputs[0]], inv.kit_pins[inv.outputs[0]])


def deck(drv: Driver, corner: Corner) -> str:
    from .characterize import _deck_head
    ports = subckt_ports(drv.netlist, drv.subckt)
    vdd = corner.voltage
    lines = _deck_head(corner, Path(drv.netlist))
    lines[0] = f"* skald.char.driver: {drv.subckt} edges at corner {corner.name}"
    lines.append(f"VIN n0 0 PWL(0 0 {T_RISE_NS:g}n 0 {T_RISE_NS + RAMP_NS:g}n {vdd:g} "
                 f"{T_FALL_NS:g}n {vdd:g} {T_FALL_NS + RAMP_NS:g}n 0)")
    for k, c in enumerate(DRIVER_CAPS_FF):
        # the recorded stage (b) is fed by a like inverter (a) at fan-out 4 (b and
        # FANOUT - 1 more copies), so its input edge is a typical one in a block;
        # (b) is loaded by the capacitor
        insts = [(f"a{k}", "n0", f"m{k}"), (f"b{k}", f"m{k}", f"o{k}")]
        insts += [(f"f{k}_{j}", f"m{k}", f"z{k}_{j}") for j in range(FANOUT - 1)]
        for name, a, y in insts:
            nodes = map_ports(ports, {drv.pin_in: a, drv.pin_out: y}, "VDD", "VSS")
            lines.append(f"X{name} " + " ".join(nodes) + f" {drv.subckt}")
        lines.append(f"C{k} o{k} 0 {c:g}f")
    outs = " ".join(f"v(o{k})" for k in range(len(DRIVER_CAPS_FF)))
    lines += [f".tran 0.1p {T_STOP_NS:g}n 0 {MAX_STEP_PS:g}p", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata edges.txt {outs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossing(ts, vs, level, t0, t1=math.inf, last=False) -> float | None:
    """The first (or last) time in [t0, t1] a rising curve passes ``level``
    (linear between samples)."""
    hit = None
    for i in range(1, len(ts)):
        if ts[i] < t0 or ts[i - 1] > t1:
            continue
        a, b = vs[i - 1], vs[i]
        if a < level <= b:
            hit = ts[i - 1] + (level - a) * (ts[i] - ts[i - 1]) / (b - a)
            if not last:
                return hit
    return hit


def edge_shape(ts, vs, vdd: float, t0: float, rising: bool) -> dict:
    """An edge's 20-80 % time (ns) and its shape [(tau, level)], tau = (t - t50) / slew."""
    frac = [v / vdd for v in vs] if rising else [1 - v / vdd for v in vs]
    t50 = _crossing(ts, frac, 0.5, t0)
    if t50 is None:
        raise ValueError(f"the driver's edge after {t0:g} ns never reaches half its swing")
    times = {}
    for lv in LEVELS:
        # below half swing: the last passage before the 50 % point (so that a small
        # wobble before the edge is not taken for its start); above: the first after
        t = _crossing(ts, frac, lv, t0, t50, last=True) if lv < 0.5 else _crossing(ts, frac, lv, t50)
        if t is None:
            raise ValueError(f"the driver's edge after {t0:g} ns never reaches {lv:g} of its swing")
        times[lv] = t
    slew = times[0.8] - times[0.2]
    if slew <= 0:
        raise ValueError("the driver's edge has no positive 20-80 % time")
    return {"slew_ns": slew,
            "shape": [((times[lv] - times[0.5]) / slew, lv) for lv in LEVELS]}


def measure(drv: Driver, corner: Corner, run_dir: Path) -> dict:
    """{'rise': [edge...], 'fall': [edge...]}: every recorded edge of the corner, by
    the direction of the edge (= of the driven input pin)."""
    res = run_ngspice(Path(run_dir), deck(drv, corner), name="driver")
    rows = []
    for line in (Path(run_dir) / "edges.txt").read_text().splitlines()[1:]:
        w = line.split()
        if w:
            rows.append([float(x) for x in w])
    ts = [r[0] * 1e9 for r in rows]
    out = {"driver": drv.subckt, "corner": corner.name, "caps_ff": list(DRIVER_CAPS_FF),
           "rise": [], "fall": [], "seconds": round(res["seconds"], 2)}
    for k in range(len(DRIVER_CAPS_FF)):
        vs = [r[k + 1] for r in rows]
        out["rise"].append(edge_shape(ts, vs, corner.voltage, T_RISE_NS, True))
        out["fall"].append(edge_shape(ts, vs, corner.voltage, T_FALL_NS, False))
    return out


CACHE_ENV = "SKALD_DRIVER_CACHE"


def deck_key(drv: Driver, corner: Corner) -> str:
    """What a recording depends on: its deck and the kit netlist it includes."""
    h = hashlib.sha256(deck(drv, corner).encode())
    h.update(Path(drv.netlist).read_bytes())
    return h.hexdigest()


def shapes(drv: Driver, corner: Corner, cache_dir: Path) -> dict:
    """measure(), kept in cache_dir/driver_<corner>.json for the run's other decks; with
    $SKALD_DRIVER_CACHE set (CI sets it for its whole run), in that folder instead,
    shared by every process of the run.  A kept recording is used only when its deck
    and kit netlist are the ones this call would simulate (deck_key)."""
    shared = os.environ.get(CACHE_ENV)
    cache_dir = Path(shared) if shared else Path(cache_dir)
    f = cache_dir / f"driver_{corner.name}.json"
    key = deck_key(drv, corner)
    with _lock:
        if f.is_file():
            d = json.loads(f.read_text())
            if d.get("driver") == drv.subckt and d.get("corner") == corner.name and d.get("deck_key") == key:
                return d
        d = measure(drv, corner, cache_dir / f"driver_{corner.name}_{os.getpid()}")
        d["deck_key"] = key
        f.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps(d, indent=1) + "\n"
        tmp = f.with_name(f".{f.name}.{os.getpid()}.tmp")     # whole or not at all, for the
        tmp.write_text(text)                                 # other processes sharing it
        os.replace(tmp, f)
        return json.loads(text)      # the same form as when read back


def edge_points(sh: dict, direction: str, slew_ns: float, t_start: float, vdd: float):
    """PWL points (ns, V) of one input edge of 20-80 % time slew_ns starting at
    t_start: the recorded edge nearest in 20-80 % time, stretched to slew_ns.
    Returns (points, time of its 50 % crossing, its duration)."""
    edges = sh[direction]
    e = min(edges, key=lambda e: abs(math.log(e["slew_ns"] / slew_ns)))
    tau0 = e["shape"][0][0]
    pts = [(t_start, 0.0 if direction == "rise" else vdd)]
    for tau, lv in e["shape"]:
        t = t_start + (tau - tau0) * slew_ns
        pts.append((t, lv * vdd if direction == "rise" else (1 - lv) * vdd))
    end = pts[-1][0]
    pts.append((end + 0.001, vdd if direction == "rise" else 0.0))
    return pts, t_start - tau0 * slew_ns, end + 0.001 - t_start


# What a recording must give the tables (CI's step char checks the run's own recordings
# with recording_problems): every table slew from FIT_FROM_NS up has a recorded edge
# within FIT (15 %) in 20-80 % time, so no edge is stretched by more than that; a table
# slew below it (0.02 ns: faster than the fastest edge a fan-out-4-fed kit inverter
# makes) is compressed FAST_FIT (2.1) times at the most (UNMET.md, char-fast-edge); every
# edge's tail reaches 99.9 % of its swing more than TAIL_SLEWS of its 20-80 % times
# after its 50 % point (a linear ramp ends 0.83 of them after it).
FIT, FAST_FIT, FIT_FROM_NS, TAIL_SLEWS = 1.15, 2.1, 0.05, 1.5


def fit_limit(slew_ns: float) -> float:
    """The largest stretch or compression (a ratio >= 1) allowed at table slew slew_ns."""
    return FIT if slew_ns >= FIT_FROM_NS else FAST_FIT


def worst_fit(rec: dict, direction: str, slew_ns: float) -> float:
    """The stretch or compression (>= 1) of the recorded edge nearest slew_ns in 20-80 % time."""
    return min(max(e["slew_ns"] / slew_ns, slew_ns / e["slew_ns"]) for e in rec[direction])


def recording_problems(rec: dict, slews: list[float]) -> list[str]:
    """What a recording (measure(), shapes()) lacks for tables of slews ``slews``: an
    edge direction without edges or out of order, a table slew without an edge within
    fit_limit (strictly inside), an edge without its tail."""
    probs = []
    for d in ("rise", "fall"):
        edges = rec.get(d) or []
        if not edges:
            probs.append(f"no recorded {d} edge")
            continue
        got = [e["slew_ns"] for e in edges]
        if got != sorted(got):
            probs.append(f"{d} edges not in order of 20-80 % time: {got}")
        for s in slews:
            w, lim = worst_fit(rec, d, s), fit_limit(s)
            if not w < lim:
                probs.append(f"{d}: table slew {s:g} ns has no recorded edge within {lim:g} times "
                             f"(nearest {w:.3f} times)")
        for e in edges:
            tail = dict((lv, tau) for tau, lv in e["shape"]).get(0.999)
            if tail is None or not tail > TAIL_SLEWS:
                probs.append(f"{d} edge of {e['slew_ns']:.4g} ns: 99.9 % reached {tail} slews after "
                             f"its 50 % point, not more than {TAIL_SLEWS:g}")
    return probs


def recording_line(rec: dict, slews: list[float]) -> str:
    """One line on a recording against the table slews, with its verdict."""
    probs = recording_problems(rec, slews)
    fits = "none" if any(not rec.get(d) for d in ("rise", "fall")) else ", ".join(
        f"{s:g} ns {max(worst_fit(rec, d, s) for d in ('rise', 'fall')):.3f}x (limit {fit_limit(s):g})"
        for s in slews)
    return (f"driver edges {rec.get('corner')} ({rec.get('driver')}, {len(rec.get('rise', []))} recorded "
            f"per direction): nearest edge per table slew {fits}; tails past {TAIL_SLEWS:g} slews: "
            + ("OK" if not probs else "PROBLEM: " + "; ".join(probs)))
