"""Fan-out-of-four delay of a one-input cell (an inverter, or a buffer).

    python3 -m skald.fo4 NETLIST SUBCKT --inp A --out Y [--corner typ] [--run-dir DIR] [--fanout 4]

The bench (one ngspice run, one thread, the kit's .spiceinit, the corner's
model section, supply and temperature as the characterizer's decks have them):

* a chain of ``stages`` (5) copies of the cell, the chain input driven by an
  ideal ramp (20-80 % time RAMP_SLEW_NS), first rising, then falling one
  period later;
* every stage's output carries ``fanout`` (4) input pins of the cell: the next
  stage's and ``fanout - 1`` extra copies (the last stage: ``fanout`` extra
  copies); the extra copies' outputs are left unloaded;
* the middle stage is measured: its input 50 % crossing to its output 50 %
  crossing, once per period; the period whose output ends high gives the
  rise delay, the other the fall delay.  fo4 is their mean.

Before the middle stage the signal has passed two loaded stages, so its input
edge is the chain's own, not the ramp's.  Every output level is checked: the
middle stage must switch once per period and settle within 10 % of a rail, else
the run is an error naming the run folder.
"""
from __future__ import annotations

import argparse
import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

from .char.characterize import _deck_head
from .spec import load_spec
from .char.corners import CORNERS, Corner
from .char.netlist import map_ports, subckt_ports
from .char.spice import run_ngspice
from .kit import NoKit, pdk_root

STAGES = 5
FANOUT = 4
RAMP_SLEW_NS = 0.08     # 20-80 % time of the chain-input ramp
PERIOD_NS = 2.0         # time from one chain-input edge to the next
T_FIRST_NS = 0.5        # the first chain-input edge
MAX_STEP_PS = 1.0       # ngspice maximum time step
SETTLE_FRACTION = load_spec()["fo4"]["settle_pct"] / 100.0   # output must end within this fraction of VDD of a rail


class FO4Error(RuntimeError):
    pass


def chain_deck(netlist: Path, subckt: str, inp: str, out: str, corner: Corner,
               fanout: int = FANOUT, stages: int = STAGES) -> tuple[str, dict]:
    """The chain deck and what its measurements mean."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"stages must be odd and at least 3, got {stages}")
    if fanout < 1:
        raise ValueError(f"fanout must be at least 1, got {fanout}")
    netlist = Path(netlist)
    ports = subckt_ports(netlist, subckt)
    vdd = corner.voltage
    mid = stages // 2 + 1                      # stage numbers 1..stages
    ramp = RAMP_SLEW_NS / 0.6                  # 0-100 % time
    t1 = T_FIRST_NS
    t2 = t1 + PERIOD_NS
    tstop = t2 + PERIOD_NS

    def inst(name, a, y):
        return f"X{name} " + " ".join(map_ports(ports, {inp: a, out: y}, "VDD", "VSS")) + f" {subckt}"

    lines = _deck_head(corner, netlist)
    lines[0] = f"* skald.fo4 chain: {stages} stages of {subckt}, fan-out {fanout}, corner {corner.name}"
    lines.append(f"VIN n0 0 PWL(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {vdd:g} "
                 f"{t2:.6g}n {vdd:g} {t2 + ramp:.6g}n 0)")
    for k in range(1, stages + 1):
        lines.append(inst(f"s{k}", f"n{k - 1}", f"n{k}"))
        extra = fanout - 1 if k < stages else fanout
        for j in range(extra):
            lines.append(inst(f"l{k}_{j}", f"n{k}", f"f{k}_{j}"))
    lines.append(f".tran 0.1p {tstop:.6g}n 0 {MAX_STEP_PS:g}p")
    a, y = f"v(n{mid - 1})", f"v(n{mid})"
    h = f"{vdd / 2:g}"
    for w, t in ((1, t1), (2, t2)):
        lines.append(f".meas tran d{w} TRIG {a} VAL={h} CROSS=1 TD={t:.6g}n "
                     f"TARG {y} VAL={h} CROSS=1 TD={t:.6g}n")
    lines.append(f".meas tran v0 FIND {y} AT={t1:.6g}n")
    lines.append(f".meas tran v1 FIND {y} AT={t2:.6g}n")
    lines.append(f".meas tran v2 FIND {y} AT={tstop - 0.001:.6g}n")
    lines.append(".end")
    meta = {"stages": stages, "fanout": fanout, "measured_stage": mid, "period_ns": PERIOD_NS,
            "ramp_slew_ns": RAMP_SLEW_NS, "max_step_ps": MAX_STEP_PS}
    return "\n".join(lines) + "\n", meta


# CI sets this for its whole run: a chain already simulated in the run (the same deck on
# the same netlist bytes) is read back instead of simulated again (steps compare and
# rings both want FO4 of the library's inverter and of its kit cell at each corner)
CACHE_ENV = "SKALD_FO4_CACHE"


def deck_key(deck: str, netlist: Path) -> str:
    """What a chain's figures depend on: its deck and the netlist it includes."""
    h = hashlib.sha256(deck.encode())
    h.update(Path(netlist).read_bytes())
    return h.hexdigest()


def fo4_delay(netlist: Path, subckt: str, inp: str, out: str, corner: Corner, run_dir: Path,
              fanout: int = FANOUT) -> dict:
    """FO4 delay of ``subckt`` (input ``inp``, output ``out``) in ``netlist`` at
    ``corner``: {'rise_ps', 'fall_ps', 'fo4_ps' (their mean), 'run_dir', ...}.
    ``run_dir`` is emptied and holds the deck and log.  ``fanout`` other than 4
    is for tests (the figure must move with the load).  With $SKALD_FO4_CACHE set,
    the figures of a chain that folder holds, made from the same deck and netlist
    bytes (deck_key), are returned as they were recorded ('run_dir' then names the run
    that made them); a caller that finds another one simulating the same chain waits
    for it."""
    pdk_root()   # NoKit ('nokit: ...') before anything is written
    netlist, run_dir = Path(netlist), Path(run_dir)
    if not netlist.is_file():
        raise FileNotFoundError(f"fo4: no netlist {netlist}")
    deck, meta = chain_deck(netlist, subckt, inp, out, corner, fanout=fanout)
    shared = os.environ.get(CACHE_ENV)
    if not shared:
        return _measure(deck, meta, netlist, subckt, inp, out, corner, run_dir)
    key = deck_key(deck, netlist)
    f = Path(shared) / f"fo4_{key[:32]}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    with open(f.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)      # other threads and processes of the run wait
        if f.is_file():
            d = json.loads(f.read_text())
            if d.get("deck_key") == key:
                return d
        d = _measure(deck, meta, netlist, subckt, inp, out, corner, run_dir)
        d["deck_key"] = key
        tmp = f.with_name(f".{f.name}.{os.getpid()}.tmp")
        tmp.write_text(json.dumps(d, indent=1) + "\n")
        os.replace(tmp, f)
        return d


def rail_distance(v: float) -> float:
    """How far a level ``v`` (a fraction of VDD) lies from the nearer rail."""
    return min(abs(v), abs(v - 1.0))


def judge(m: dict, vdd: float, where: str = "the chain") -> dict[str, float]:
    """The chain's verdict on its measurements ``m`` (d1, d2 in s; v0, v1, v2 in V) at
    supply ``vdd`` (the gate fo4-settle, skald.gates): every figure there and a number,
    the middle stage's output within SETTLE_FRACTION of VDD of a rail at each read,
    switching once per period, each delay above zero.  {'rise': ps, 'fall': ps}, or
    FO4Error."""
    vals = {k: m.get(k) for k in ("d1", "d2", "v0", "v1", "v2")}
    bad = [k for k, v in vals.items() if not isinstance(v, (int, float)) or v != v]
    if bad:
        raise FO4Error(f"fo4: measurement {', '.join(bad)} failed for {where}")
    levels = []
    for k in ("v0", "v1", "v2"):
        v = vals[k] / vdd
        if rail_distance(v) > SETTLE_FRACTION:
            raise FO4Error(f"fo4: middle-stage output at {vals[k]:.4g} V ({k}), not at a rail, for {where}")
        levels.append(round(v))
    if not (levels[0] != levels[1] != levels[2]):
        raise FO4Error(f"fo4: middle stage did not switch once per period (levels {levels}) for {where}")
    d = {}
    for w in (1, 2):
        edge = "rise" if levels[w] == 1 else "fall"
        if vals[f"d{w}"] <= 0:
            raise FO4Error(f"fo4: non-positive {edge} delay {vals[f'd{w}']:.4g} s for {where}")
        d[edge] = vals[f"d{w}"] * 1e12
    return d


def _measure(deck: str, meta: dict, netlist: Path, subckt: str, inp: str, out: str, corner: Corner,
             run_dir: Path) -> dict:
    res = run_ngspice(run_dir, deck, name="fo4")
    where = f"{subckt} in {netlist} at {corner.name} ({run_dir}, see {res['log']})"
    d = judge(res["meas"], corner.voltage, where)
    return {"rise_ps": round(d["rise"], 3), "fall_ps": round(d["fall"], 3),
            "fo4_ps": round((d["rise"] + d["fall"]) / 2, 3), "run_dir": str(run_dir),
            "netlist": str(netlist), "subckt": subckt, "inp": inp, "out": out,
            "corner": corner.name, "seconds": round(res["seconds"], 2), **meta}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.fo4", description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--inp", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    ap.add_argument("--run-dir", default="build/fo4")
    ap.add_argument("--fanout", type=int, default=FANOUT)
    a = ap.parse_args(argv)
    try:
        r = fo4_delay(Path(a.netlist), a.subckt, a.inp, a.out, CORNERS[a.corner],
                      Path(a.run_dir), fanout=a.fanout)
    except (NoKit, FO4Error, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.subckt} {a.corner} FO{a.fanout}: rise {r['rise_ps']:.2f} ps, fall {r['fall_ps']:.2f} ps, "
          f"mean {r['fo4_ps']:.2f} ps ({r['seconds']:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
