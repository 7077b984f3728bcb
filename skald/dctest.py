"""The stated DC test of a cell with no logic to simulate: a tie cell.

A tie cell's output must stay at its rail (VDD for a tie-high, VSS for a
tie-low) while it feeds the inputs it is tied to.  The test loads the output
with a DC current source of ``load_ua`` microamperes drawn towards the other
rail (out of a tie-high's output into VSS, from VDD into a tie-low's output),
finds the DC operating point in ngspice at one corner of spec.toml, and
reports how far the output sits from its rail.  The gate is
``tie_within(drop_mv, max_drop_mv)``; the load and the limit of each cell are
its definition's ``[dc]`` section (docs/cell_definition.md).

    python3 -m skald.dctest NETLIST --cell CELL --ports HI VDD VSS --output HI \
        --level 1 --load-ua 10 --corner slow --run-dir DIR [--max-drop-mv 50]

The netlist may be a schematic or a Magic-extracted one: its subcircuit is
connected by port name (an extracted netlist orders its ports by label and may
carry a substrate port, which is tied to VSS).  ngspice runs on one thread in a
fresh run folder with the kit's .spiceinit (skald.char.spice).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .char.characterize import _deck_head
from .char.corners import CORNERS
from .char.netlist import map_ports, subckt_ports
from .char.spice import run_ngspice

POWER, GROUND = "VDD", "VSS"


class DcTestError(RuntimeError):
    """The DC test could not be run or gave no operating point."""


def tie_within(drop_mv: float, max_drop_mv: float) -> bool:
    """The tie gate: the output lies within ``max_drop_mv`` of its rail.

    ``drop_mv`` is the distance from the rail towards the other one; an output
    beyond its rail by more than the limit fails too, and so does a value that
    is not a number."""
    if not (isinstance(max_drop_mv, (int, float)) and max_drop_mv > 0):
        raise ValueError(f"max_drop_mv must be a positive number, got {max_drop_mv!r}")
    if not math.isfinite(drop_mv):
        return False
    return abs(drop_mv) <= max_drop_mv


def tie_deck(netlist: Path, cell: str, ports: list[str], output: str, level: int,
             load_ua: float, corner: str) -> str:
    """The ngspice deck of tie_dc (see there for the arguments)."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; spec.toml has {', '.join(sorted(CORNERS))}")
    if level not in (0, 1):
        raise ValueError(f"level must be 1 (tie-high) or 0 (tie-low), got {level!r}")
    if not (isinstance(load_ua, (int, float)) and math.isfinite(load_ua) and load_ua >= 0):
        raise ValueError(f"load_ua must be a number >= 0, got {load_ua!r}")
    if output not in ports:
        raise ValueError(f"output {output} is not one of the ports {ports}")
    for rail in (POWER, GROUND):
        if rail not in ports:
            raise ValueError(f"ports {ports} lack the supply {rail}")
    others = [p for p in ports if p not in (output, POWER, GROUND)]
    if others:
        raise ValueError(f"a tie cell has one output and the supplies; ports {others} too")
    c = CORNERS[corner]
    netlist = Path(netlist)
    try:
        sub = subckt_ports(netlist, cell)
    except (OSError, ValueError) as e:
        raise DcTestError(f"{netlist}: {e}") from None
    try:
        nodes = map_ports(sub, {output: "out"}, POWER, GROUND)
    except ValueError as e:
        raise DcTestError(f"{netlist}: subckt {cell}: {e}") from None
    # the load: out of the output into VSS (tie-high), from VDD into it (tie-low)
    load = f"ILOAD out vss DC {load_ua:g}u" if level == 1 else f"ILOAD vdd out DC {load_ua:g}u"
    lines = [*_deck_head(c, netlist),
             ".option gmin=1e-15",
             f"X1 {' '.join(nodes)} {cell}",
             load,
             ".control",
             "op",
             "echo dc_vout = $&v(out)",
             "echo dc_ivdd = $&vvdd#branch",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def _echoed(log_text: str, name: str) -> float:
    m = re.search(rf"^{name} = (\S+)\s*$", log_text, re.M)
    if not m:
        raise DcTestError(f"no {name} in the ngspice output")
    try:
        v = float(m.group(1))
    except ValueError:
        raise DcTestError(f"{name} is not a number: {m.group(1)!r}") from None
    if not math.isfinite(v):
        raise DcTestError(f"{name} is {v}")
    return v


# what ngspice says when the operating point has a node without a DC path (an
# output whose device is missing floats) or was only found by falling back
_TROUBLE = ("singular matrix", "gmin stepping failed", "source stepping failed",
            "transient op started")


def op_trouble(log_text: str) -> list[str]:
    """The warnings of an ngspice log that make its operating point unsound."""
    low = log_text.lower()
    return [t for t in _TROUBLE if t in low]


def tie_dc(netlist: Path, cell: str, ports: list[str], output: str, level: int,
           load_ua: float, corner: str, run_dir: Path) -> dict:
    """DC operating point of a tie cell with its output loaded.

    netlist: a SPICE file holding subckt ``cell`` (schematic or extracted);
    ports: the cell's ports (its output, VDD, VSS), matched by name;
    output: the output port; level: 1 for a tie-high, 0 for a tie-low;
    load_ua: the DC load in uA, drawn towards the other rail; corner: a corner
    name of spec.toml (model section, supply, temperature); run_dir: a fresh
    folder for the deck and ngspice's log.

    Returns {'cell', 'corner', 'vdd', 'level', 'load_ua', 'v_out', 'drop_mv',
    'i_vdd_ua', 'op_trouble', 'ok', 'run_dir', 'log'}: drop_mv is the output's
    distance from its rail in mV (towards the other rail); op_trouble lists
    ngspice's warnings of an unsound operating point (a singular matrix: some
    node, such as an output whose device is missing, has no DC path); ok says
    the operating point is sound and the output still reads as its logic level
    (on its side of VDD/2).  The stated limit is applied by
    tie_within(drop_mv, max_drop_mv).  Raises DcTestError when ngspice gives
    no operating point at all."""
    deck = tie_deck(netlist, cell, ports, output, level, load_ua, corner)
    run_dir = Path(run_dir)
    try:
        res = run_ngspice(run_dir, deck, name="tie_dc")
    except RuntimeError as e:
        raise DcTestError(str(e)) from None
    text = Path(res["log"]).read_text(errors="replace")
    try:
        r = tie_result(text, cell, corner, level, load_ua)
    except DcTestError as e:
        raise DcTestError(f"{e}; see {res['log']}") from None
    return r | {"run_dir": str(run_dir), "log": res["log"]}


def tie_result(log_text: str, cell: str, corner: str, level: int, load_ua: float) -> dict:
    """tie_dc's result (without run_dir and log) read from the ngspice output of its
    deck: the echoed output voltage and supply current, and the warnings of an
    unsound operating point.  DcTestError when a figure is missing or not a number."""
    c = CORNERS[corner]
    v_out = _echoed(log_text, "dc_vout")
    i_vdd = _echoed(log_text, "dc_ivdd")
    drop_v = (c.voltage - v_out) if level == 1 else v_out
    trouble = op_trouble(log_text)
    reads = (v_out > c.voltage / 2) if level == 1 else (v_out < c.voltage / 2)
    return {"cell": cell, "corner": corner, "vdd": c.voltage, "level": level,
            "load_ua": load_ua, "v_out": v_out, "drop_mv": drop_v * 1e3,
            "i_vdd_ua": -i_vdd * 1e6, "op_trouble": trouble,
            "ok": reads and not trouble}


def tie_verdict(r: dict, max_drop_mv: float) -> str:
    """One corner's verdict on a tie (r: tie_dc's result): '' when it holds, else why.
    It holds when the operating point is sound, the output reads as its logic level
    (r['ok']) and it lies within ``max_drop_mv`` of its rail (tie_within)."""
    if r["op_trouble"]:
        return "unsound operating point (" + ", ".join(r["op_trouble"]) + ")"
    if not r["ok"]:
        return f"the output ({r['v_out']:.4f} V) does not read as {r['level']}"
    if not tie_within(r["drop_mv"], max_drop_mv):
        return f"{r['drop_mv']:.2f} mV from its rail, limit {max_drop_mv:g} mV"
    return ""


def corner_verdicts(results: dict[str, dict], max_drop_mv: float, corners) -> dict[str, str]:
    """The tie's verdict at each corner (results: corner -> tie_dc's result): corner ->
    '' when it holds there, else why (tie_verdict).  A corner of ``corners`` without
    a result fails, and so does a result of a corner not asked for."""
    out = {k: tie_verdict(results[k], max_drop_mv) if k in results else "no result" for k in corners}
    out |= {k: "a result of a corner not asked for" for k in results if k not in out}
    return out


# The controls CI's step dc runs beside each tie's test, each of which must fail: the
# output's device removed (the output floats: an unsound operating point) at the first
# built corner, and LOAD_PAST times the stated load at the last.
LOAD_PAST = 20


def output_device_removed(netlist: Path, cell: str, output: str, dst: Path) -> tuple[Path, str]:
    """A copy of ``netlist`` at ``dst`` without the one device of subckt ``cell`` whose
    drain or source is ``output`` (a tie's output device): a deliberate test bug,
    said in the copy's first line.  Returns (the copy, the device's name).
    DcTestError unless exactly one device touches the output."""
    from .pex import PexError, parse_netlist
    text = Path(netlist).read_text()
    try:
        net = parse_netlist(text, cell)
    except PexError as e:
        raise DcTestError(f"{netlist}: {e}") from None
    out = output.lower()
    drv = [d.name for d in net.devices if out in (d.nodes[0].lower(), d.nodes[2].lower())]
    if len(drv) != 1:
        raise DcTestError(f"{netlist}: {len(drv)} devices of {cell} have {output} as drain or source "
                          f"({', '.join(drv) or 'none'}), not one")
    lines = text.splitlines()
    head = next(k for k, ln in enumerate(lines)
                if ln.split()[:2] and ln.split()[0].lower() == ".subckt" and ln.split()[1].lower() == cell.lower())
    end = next((k for k in range(head, len(lines)) if lines[k].split()[:1] and
                lines[k].split()[0].lower() == ".ends"), len(lines))
    at = [k for k in range(head, end) if lines[k].split()[:1] == [drv[0]]]
    if len(at) != 1 or (at[0] + 1 < len(lines) and lines[at[0] + 1].lstrip().startswith("+")):
        raise DcTestError(f"{netlist}: device {drv[0]} is not on one line of its own")
    kept = lines[:at[0]] + lines[at[0] + 1:]
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* deliberate test bug: {cell} with device {drv[0]} (its output {output}'s) "
                   f"removed, a copy of {netlist}\n" + "\n".join(kept) + "\n")
    return dst, drv[0]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.dctest",
                                 description="DC test of a tie cell: output loaded towards the other rail.")
    ap.add_argument("netlist")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ports", nargs="+", required=True, help="the cell's ports: output VDD VSS")
    ap.add_argument("--output", required=True)
    ap.add_argument("--level", type=int, choices=(0, 1), required=True)
    ap.add_argument("--load-ua", type=float, required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--max-drop-mv", type=float, help="apply the gate with this limit")
    a = ap.parse_args(argv)
    try:
        r = tie_dc(Path(a.netlist), a.cell, a.ports, a.output, a.level, a.load_ua, a.corner,
                   Path(a.run_dir))
    except (DcTestError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    verdict = r["ok"]
    if a.max_drop_mv is not None:
        r["max_drop_mv"] = a.max_drop_mv
        r["within"] = tie_within(r["drop_mv"], a.max_drop_mv)
        verdict = verdict and r["within"]
    print(json.dumps(r, indent=1))
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
