"""The hold check: every C-element of a stage holds both values at DC while its inputs
disagree (the keeper fault of the spec's CI list).

A static C-element holds its output through a weak keeper while its two inputs
disagree; without the keeper its inner node floats and a DC operating point settles
wherever leakage puts it, which cannot be both values.  So, for a stage netlist at a
corner:

* the states: every state the stage's environment reaches from reset (skald.stage,
  RN high) in which a rail holds (its L<k> and RE disagree), with its outputs; these
  must include, for each rail and each disagreeing input pair, both held values (else
  the check cannot decide and fails);
* one ngspice run (.op, one thread): one instance of the stage per state, ideal DC
  inputs, a .nodeset on every output at the state's value and on each rail's inner node
  (the gate of the devices that drive the rail) at the other level; every output must
  come out within HOLD_FRACTION of VDD of its value.  (With the outputs' nodesets alone
  the operating point of a token member needed gmin stepping, which let go of the
  nodesets and found both rails high; the inner nodes' nodesets spare it that.)  A
  run that still needed gmin or source stepping says so beside any value it lost.

``remove_keeper`` makes the damaged copy the check must catch.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..char.corners import Corner
from ..char.netlist import map_ports, subckt_ports
from ..char.spice import run_ngspice
from ..stage import Stage
from .limits import HOLD_FRACTION     # spec.toml [ring] hold_pct / 100: the band around each held value


class HoldError(RuntimeError):
    pass


@dataclass
class HoldResult:
    cell: str
    netlist: str
    corner: str
    states: int = 0
    failures: list[str] = field(default_factory=list)
    seconds: float = 0.0
    view: str = ""

    @property
    def ok(self) -> bool:
        return self.states > 0 and not self.failures

    def line(self) -> str:
        head = (f"hold {self.view + ' ' if self.view else ''}{self.cell} {self.corner} "
                f"({Path(self.netlist).name}): {self.states} states")
        if self.ok:
            return head + ", every output kept its value"
        return head + f", {len(self.failures)} output(s) lost: " + "; ".join(self.failures[:4])


def hold_states(st: Stage) -> list[tuple[tuple[int, ...], tuple[int, ...]]]:
    """The reachable states (inputs, outputs) with RN high in which a rail holds."""
    s = st.spec
    out, cover = [], set()
    for vec, outs in st.reachable():
        v = dict(zip(st.inputs, vec))
        o = dict(zip(st.outputs, outs))
        if not v[s.reset]:
            continue
        held = [(k, r) for k, r in enumerate(s.right) if v[s.left[k]] != v[s.right_enable]]
        if held:
            out.append((vec, outs))
            for k, r in held:
                cover.add((r, v[s.left[k]], o[r]))
    want = {(r, a, b) for r in s.right for a in (0, 1) for b in (0, 1)}
    if cover != want:
        raise HoldError(f"{st.name}: the reachable states hold {sorted(cover)}, not every rail at both "
                        f"values under both disagreeing inputs: the hold check cannot decide")
    return out


def deck(cell: str, netlist: Path, st: Stage, corner: Corner, states) -> tuple[str, list]:
    vdd = corner.voltage
    L = [f"* skald.ring hold check of {cell}, corner {corner.name}",
         f".lib cornerMOSlv.lib {corner.section}", f".include {Path(netlist).resolve()}",
         f".temp {corner.temperature:g}", f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0"]
    ports = subckt_ports(netlist, cell)
    text = Path(netlist).read_text()
    inner = {r: inner_nodes(text, cell, r) for r in st.spec.right}
    checks = []
    for k, (vec, outs) in enumerate(states):
        sig = {}
        for p, b in zip(st.inputs, vec):
            sig[p] = f"s{k}_{p.lower()}"
            L.append(f"Vi{k}_{p.lower()} {sig[p]} 0 {b * vdd:g}")
        sets = []
        for p, b in zip(st.outputs, outs):
            sig[p] = f"s{k}_{p.lower()}"
            sets.append(f"v({sig[p]})={b * vdd:g}")
            checks.append((k, p, sig[p], b, dict(zip(st.inputs, vec))))
            # the C-element's inner node (the gate of the rail's driver) at the other level
            for x in inner.get(p, ()):
                sets.append(f"v(x{k}.{x})={(1 - b) * vdd:g}")
        L.append(".nodeset " + " ".join(sets))
        try:
            nodes = map_ports(ports, {**sig, "VDD": "vdd", "VSS": "vss"}, "VDD", "VSS")
        except ValueError as e:
            raise HoldError(f"{cell} in {netlist}: {e}") from None
        L.append(f"X{k} {' '.join(nodes)} {cell}")
    L += [".control", "op"] + [f"print v({c[2]})" for c in checks] + [".endc", ".end"]
    return "\n".join(L) + "\n", checks


_PRINT = re.compile(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)", re.M | re.I)


def hold_check(cell: str, netlist: Path, st: Stage, corner: Corner, run_dir: Path,
               view: str = "") -> HoldResult:
    states = hold_states(st)
    text, checks = deck(cell, Path(netlist), st, corner, states)
    res = HoldResult(cell, str(netlist), corner.name, states=len(states), view=view)
    try:
        r = run_ngspice(Path(run_dir), text, name="hold")
    except RuntimeError as e:
        raise HoldError(f"hold {cell} {corner.name}: {e}") from None
    res.seconds = r["seconds"]
    log = Path(r["log"]).read_text()
    res.failures += judge(log, checks, corner.voltage, f"hold {cell} {corner.name}", r["log"])
    return res


def judge(log: str, checks, vdd: float, where: str = "hold", log_path="the log") -> list[str]:
    """The hold check's verdict on one ngspice run's log: one failure per output of
    ``checks`` ((state, pin, node, held value, inputs), as deck() gives them) whose
    printed operating point lies more than HOLD_FRACTION x vdd from its held value
    (0 or vdd), either way.  An output with no printed value, or one that is no finite
    number, is a HoldError (the check cannot decide), never a pass."""
    got = {m.group(1).lower(): m.group(2) for m in _PRINT.finditer(log)}
    stepped = re.search(r"(gmin|source) stepping", log, re.I)
    out = []
    for k, pin, node, want, ins in checks:
        raw = got.get(node.lower())
        try:
            x = float(raw)
        except (TypeError, ValueError):
            raise HoldError(f"{where}: no operating point for {node} (see {log_path})") from None
        if not math.isfinite(x):
            raise HoldError(f"{where}: the operating point of {node} is {raw} (see {log_path})")
        if abs(x - want * vdd) > HOLD_FRACTION * vdd:
            out.append(f"state {k} ({' '.join(f'{p}={b}' for p, b in ins.items())}): {pin} "
                       f"{x:.3f} V, held {want}" + (f" (the operating point needed "
                                                    f"{stepped.group(0)})" if stepped else ""))
    return out


def probe_limit() -> float | None:
    """The band judge applies, in % of VDD, found from its verdicts alone (skald.probe, on
    an output held at 0, each way), for the spec check (spec.toml [ring] hold_pct)."""
    from ..probe import two_sided
    checks = [(0, "Z", "z", 0, {})]
    f = two_sided(lambda x: not judge(f"v(z) = {x!r}\n", checks, 1.0), 1.0)
    return None if f is None else round(f * 100.0, 9)


# ------------------------------------------------------------------ the damaged copy
def _logical(body: list[str]) -> list[list[str]]:
    """Group raw lines into logical lines (a line and its '+' continuations)."""
    out: list[list[str]] = []
    for line in body:
        if line.lstrip().startswith("+") and out:
            out[-1].append(line)
        else:
            out.append([line])
    return out


def inner_nodes(text: str, cell: str, rail: str) -> list[str]:
    """The C-element's inner node(s) of ``rail``: the gates of the devices whose drain or
    source is ``rail`` (rails apart)."""
    from ..pex import parse_netlist
    net = parse_netlist(text, cell)
    r = rail.lower()
    rails = {"vdd", "vss", "0", "gnd", "vsubs"}
    out = []
    for d in net.devices:
        if r in (d.nodes[0].lower(), d.nodes[2].lower()) and d.nodes[1].lower() not in rails:
            if d.nodes[1] not in out:
                out.append(d.nodes[1])
    return out


def keeper_devices(text: str, cell: str, rail: str) -> list[str]:
    """Names of the keeper devices of the C-element that drives ``rail``: the devices
    whose gate is ``rail`` and whose drain or source is the node whose devices drive
    ``rail`` (the C-element's inner node), the other end on VDD or VSS."""
    from ..pex import parse_netlist
    net = parse_netlist(text, cell)
    r = rail.lower()
    rails = {"vdd", "vss", "0", "gnd", "vsubs"}
    drivers = [d for d in net.devices if r in (d.nodes[0].lower(), d.nodes[2].lower())]
    inner = {d.nodes[1].lower() for d in drivers} - rails
    keep = []
    for d in net.devices:
        dd, g, s = (x.lower() for x in d.nodes[:3])
        if g != r:
            continue
        if (dd in inner and s in rails) or (s in inner and dd in rails):
            keep.append(d.name)
    return keep


def remove_keeper(text: str, cell: str, rail: str) -> str:
    """Deliberate test bug: the keeper of the C-element that drives ``rail`` removed.

    A copy of the netlist text of ``cell`` with every keeper device of that one
    C-element (keeper_devices) deleted, for the hold check to catch; HoldError when the
    netlist has no such keeper (a PMOS and an NMOS at least)."""
    names = keeper_devices(text, cell, rail)
    if len(names) < 2:
        raise HoldError(f"{cell}: no keeper (two devices or more) found on the C-element of {rail}: {names}")
    lines = text.splitlines()
    out, inside, removed = [], False, []
    groups = _logical(lines)
    for g in groups:
        tok = g[0].split()
        key = tok[0].lower() if tok else ""
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            inside = True
        elif key == ".ends":
            inside = False
        if inside and tok and tok[0] in names:
            removed.append(tok[0])
            continue
        out += g
    if sorted(removed) != sorted(names):
        raise HoldError(f"{cell}: removed {removed}, meant to remove {names}")
    return "\n".join(out) + "\n"
