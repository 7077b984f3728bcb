"""Where the netlists come from, the ring's netlists written from them, and the gate
depth of a stage's paths.

A *view* is one set of netlists the ring work runs on:

* ``schematic``: each stage cell's ngspice netlist from its Hdl21 schematic,
  DIR/cells/<cell>/<cell>.spice when the views hold it (skald.views), else written now
  by skald.build.write_netlist into the run folder (the report notes it);
* ``extracted``: each stage cell's Magic extraction, DIR/cells/<cell>/<cell>_pex.spice
  (skald.pex, C mode); missing is an error, never a skip;
* ``ring layout``: a netlist file extracted from a ring layout, holding the subcircuit
  the ring's CDL names (``Ring.name``, ports rn VDD VSS, nets named as in
  skald.ring.description); the stage cells' extracted netlists still serve the stage
  bench and the hold check.

``ring_spice`` and ``ring_cdl`` write the ring's subcircuit from a description: stage i
an instance of its member, connected by port name (a Magic netlist orders its ports by
label), rails VDD and VSS; the CDL copies each member's CDL subcircuit (M-lines) in front
of the top, for the kit LVS of a ring layout.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..char.netlist import map_ports, subckt_ports
from ..pex import PexError, parse_netlist
from .description import Ring, check
from .limits import DIFFUSION_TOLERANCE   # spec.toml [ring] diffusion_tolerance_pct / 100
from .members import Members


class NetlistError(RuntimeError):
    pass


@dataclass
class View:
    name: str                                   # schematic | extracted | ring layout
    cells: dict[str, Path]                      # cell -> netlist holding .subckt <cell>
    ring: Path | None = None                    # a ring layout's extracted netlist
    notes: list[str] = field(default_factory=list)


def schematic_view(members: Members, views: Path | None, out: Path) -> View:
    from ..build import write_netlist
    from ..tool import ToolError
    cells, notes = {}, []
    for c in members.names:
        p = Path(views) / "cells" / c / f"{c}.spice" if views else None
        if p is not None and p.is_file():
            cells[c] = p
            continue
        q = Path(out) / "netlists" / f"{c}.spice"
        try:
            write_netlist(c, "spice", q)
        except ToolError as e:   # the writer failed: cannot start, an error, a hang
            raise NetlistError(f"schematic netlist of {c}: {e}") from None
        cells[c] = q
        notes.append(f"{c}: schematic netlist written from hdl/skald_cells.py ({q}); "
                     f"the views hold none")
    return View("schematic", cells, notes=notes)


def extracted_view(members: Members, views: Path | None) -> View:
    if views is None:
        raise NetlistError("extracted view: no views folder (--views) to take the extracted "
                           "stage netlists from")
    cells, missing = {}, []
    for c in members.names:
        p = Path(views) / "cells" / c / f"{c}_pex.spice"
        (cells.__setitem__(c, p) if p.is_file() else missing.append(str(p)))
    if missing:
        raise NetlistError("extracted view: no extracted netlist " + ", ".join(missing) +
                           " (skald.views extracts every cell of cells/ with a stick file)")
    return View("extracted", cells)


def ring_layout_view(members: Members, views: Path | None, ring_netlist: Path) -> View:
    v = extracted_view(members, views)
    if not Path(ring_netlist).is_file():
        raise NetlistError(f"ring layout view: no netlist file {ring_netlist}")
    return View("ring layout", v.cells, Path(ring_netlist))


# ------------------------------------------------------------------ the ring's netlists
def stage_nets(ring: Ring, i: int) -> dict[str, str]:
    """Stage i's connections by role: left pair, right pair, RE, LE, reset."""
    n = ring.n
    p, q = (i - 1) % n, (i + 1) % n
    return {"L0": f"r{p}_0", "L1": f"r{p}_1", "R0": f"r{i}_0", "R1": f"r{i}_1",
            "RE": f"le{q}", "LE": f"le{i}", "RN": "rn"}


def _pin_map(members: Members, ring: Ring, i: int) -> dict[str, str]:
    """Stage i's pins (its member's [stage] names) to ring nets."""
    st = members.cell(ring.reset[i]).stage
    nets = stage_nets(ring, i)
    return {st["left"][0]: nets["L0"], st["left"][1]: nets["L1"], st["right"][0]: nets["R0"],
            st["right"][1]: nets["R1"], st["right_enable"]: nets["RE"], st["left_enable"]: nets["LE"],
            st["reset"]: nets["RN"], "VDD": "VDD", "VSS": "VSS"}


def ring_ports() -> list[str]:
    return ["rn", "VDD", "VSS"]


def ring_spice(ring: Ring, members: Members, cells: dict[str, Path]) -> str:
    """The ring's subcircuit for ngspice (instances of the members' subcircuits, which the
    deck includes from ``cells``)."""
    check(ring)
    L = [f"* {ring.name}: {ring.describe()}; written by skald.ring.netlists",
         f".subckt {ring.name} {' '.join(ring_ports())}"]
    for i in range(ring.n):
        cell = members.cell(ring.reset[i]).name
        try:
            ports = subckt_ports(cells[cell], cell)
            nodes = map_ports(ports, _pin_map(members, ring, i), "VDD", "VSS")
        except (ValueError, KeyError) as e:
            raise NetlistError(f"{ring.name} stage {i} ({cell}): {e}") from None
        L.append(f"X{i} {' '.join(nodes)} {cell}")
    L.append(".ends")
    return "\n".join(L) + "\n"


def ring_cdl(ring: Ring, members: Members, cell_cdls: dict[str, Path]) -> str:
    """The ring's CDL for LVS of a ring layout: every member's CDL subcircuit, then the top
    (``Ring.name``, ports rn VDD VSS; the nets carry the description's names, which the
    layout labels)."""
    check(ring)
    used = []
    for r in ring.reset:
        c = members.cell(r).name
        if c not in used:
            used.append(c)
    L = [f"* {ring.name}: {ring.describe()}; CDL written by skald.ring.netlists", ""]
    for c in used:
        if c not in cell_cdls or not Path(cell_cdls[c]).is_file():
            raise NetlistError(f"{ring.name}: no CDL of {c} ({cell_cdls.get(c)})")
        L.append(Path(cell_cdls[c]).read_text().rstrip("\n"))
        L.append("")
    L.append(f".SUBCKT {ring.name} {' '.join(ring_ports())}")
    L.append("*.PININFO rn:I VDD:B VSS:B")
    for i in range(ring.n):
        cell = members.cell(ring.reset[i]).name
        try:
            ports = subckt_ports(cell_cdls[cell], cell)
        except ValueError as e:
            raise NetlistError(f"{ring.name} stage {i}: {e}") from None
        pins = _pin_map(members, ring, i)
        missing = [p for p in ports if p not in pins]
        if missing:
            raise NetlistError(f"{ring.name} stage {i} ({cell}): CDL ports {missing} have no ring net")
        L.append(f"X{i} {' '.join(pins[p] for p in ports)} {cell}")
    L.append(".ENDS")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ gate depth
_RAILS = {"vdd", "vss", "0", "gnd", "vsubs", "sub", "vsub"}


def depth(netlist: Path, cell: str, src: str, dst: str) -> int:
    """The gate transitions from pin ``src`` to pin ``dst`` of ``cell``: the fewest
    channel-connected components (nodes joined by source and drain, rails apart) a
    signal passes from a gate at ``src`` until it reaches ``dst``."""
    try:
        net = parse_netlist(Path(netlist).read_text(), cell, str(netlist))
    except (OSError, PexError) as e:
        raise NetlistError(f"{netlist}: {e}") from None
    parent: dict[str, str] = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for d in net.devices:
        a, b = d.nodes[0].lower(), d.nodes[2].lower()
        if a not in _RAILS and b not in _RAILS:
            parent[find(a)] = find(b)
        for x in (a, b):
            if x not in _RAILS:
                find(x)
    # component -> components whose gates its nodes drive
    drives: dict[str, set[str]] = {}
    for d in net.devices:
        g = d.nodes[1].lower()
        for x in (d.nodes[0].lower(), d.nodes[2].lower()):
            if x not in _RAILS:
                drives.setdefault(g, set()).add(find(x))
    comp_nodes: dict[str, set[str]] = {}
    for x in list(parent):
        comp_nodes.setdefault(find(x), set()).add(x)
    s, t = src.lower(), dst.lower()
    if s not in drives:
        raise NetlistError(f"{cell}: pin {src} drives no gate in {netlist}")
    if t not in parent:
        raise NetlistError(f"{cell}: pin {dst} is driven by no device in {netlist}")
    frontier, seen, k = set(drives[s]), set(), 1
    while frontier:
        if find(t) in frontier:
            return k
        seen |= frontier
        nxt = set()
        for c in frontier:
            for x in comp_nodes[c]:
                nxt |= drives.get(x, set())
        frontier = nxt - seen
        k += 1
    raise NetlistError(f"{cell}: no path from {src} to {dst} through gates in {netlist}")


# ------------------------------------------------------------------ a ring layout's netlist
def ring_subckts(path: Path, n: int) -> dict[int, str]:
    """K -> subcircuit name of every ring of n stages (named as Ring.name) in a netlist file."""
    import re
    out = {}
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NetlistError(f"{path}: {e.strerror}") from None
    for m in re.finditer(rf"^\s*\.subckt\s+(skald_ring{n}k(\d+))\b", text, re.M | re.I):
        out[int(m.group(2))] = m.group(1)
    return out


def _top_lines(text: str, top: str) -> list[list[str]]:
    """The logical lines (tokens) of subcircuit ``top``, continuations joined."""
    import re
    lines: list[str] = []
    for raw in text.splitlines():
        t = raw.strip()
        if not t or t.startswith("*"):
            continue
        t = re.split(r"\s\$\s|\s\$$", " " + t + " ", maxsplit=1)[0].strip()
        if t.startswith("+") and lines:
            lines[-1] += " " + t[1:].strip()
        else:
            lines.append(t)
    out, inside = [], False
    for t in lines:
        w = t.split()
        k = w[0].lower()
        if k == ".subckt" and len(w) > 1 and w[1].lower() == top.lower():
            inside = True
            continue
        if inside and k == ".ends":
            break
        if inside:
            out.append(w)
    if not inside:
        raise NetlistError(f"no .subckt {top}")
    return out


def hierarchical(text: str, top: str) -> bool:
    """True when subcircuit ``top`` instantiates subcircuits the file defines (a
    hierarchical extraction: each cell's devices and own parasitics inside its own
    subcircuit, the top holding the routing's); False when its devices are flat."""
    import re
    defined = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    for w in _top_lines(text, top):
        if w[0][:1].lower() == "x":
            pos = [t for t in w[1:] if "=" not in t]
            if pos and pos[-1].lower() in defined:
                return True
    return False


def wire_caps(ring_netlist: Path, ring: Ring, members: Members, cells: dict[str, Path]) -> dict[str, float]:
    """The wire capacitance (F) of the ring's nets from a ring layout's extracted netlist,
    the mean over the ring of the output-pair nets ("R") and of the enable nets ("LE"):

    * a hierarchical extraction (the stage cells as subcircuits): each net's capacitance
      in the top subcircuit, the routing's (the cells' own sit inside their subcircuits);
    * a flat one: each net's capacitance less what the stage cells' own extractions put
      on the pins it joins.

    NetlistError when a net is missing, or carries no wire capacitance (0 fF: an
    extraction without the routing's caps) or less than its pins."""
    try:
        text = Path(ring_netlist).read_text()
        hier = hierarchical(text, ring.name)
        net = parse_netlist(text, ring.name)
    except (OSError, PexError, NetlistError) as e:
        raise NetlistError(f"{ring_netlist}: {e}") from None
    cellnets = {}
    for c, p in cells.items():
        try:
            cellnets[c] = parse_netlist(Path(p).read_text(), c, str(p))
        except (OSError, PexError) as e:
            raise NetlistError(f"{p}: {e}") from None
    have = {x.lower() for x in net.nodes()}
    if hier:
        have |= {t.lower() for w in _top_lines(text, ring.name) for t in w[1:] if "=" not in t}
    sums: dict[str, list[float]] = {"R": [], "LE": []}
    n = ring.n
    for i in range(n):
        nets = stage_nets(ring, i)
        me, nxt, prv = (members.cell(ring.reset[j % n]) for j in (i, i + 1, i - 1))
        for role, name, pins in (
                ("R", nets["R0"], [(me, me.stage["right"][0]), (nxt, nxt.stage["left"][0])]),
                ("R", nets["R1"], [(me, me.stage["right"][1]), (nxt, nxt.stage["left"][1])]),
                ("LE", nets["LE"], [(me, me.stage["left_enable"]), (prv, prv.stage["right_enable"])])):
            if name.lower() not in have:
                raise NetlistError(f"{ring_netlist}: no net {name} in {ring.name} (the ring layout labels "
                                   f"its nets with the description's names)")
            if any(c.name not in cellnets for c, _ in pins):
                raise NetlistError(f"{ring.name}: no extracted netlist of {[c.name for c, _ in pins]}")
            own = 0.0 if hier else sum(cellnets[c.name].node_cap(p) for c, p in pins)
            w = net.node_cap(name) - own
            if w < 0:
                raise NetlistError(f"{ring_netlist}: net {name} holds {net.node_cap(name) * 1e15:.3f} fF, less "
                                   f"than its pins in the cells' own extractions")
            if w == 0:
                # a net between two placed cells is routed: no wire capacitance means an
                # extraction without the routing's caps, never a wire of 0 fF
                raise NetlistError(f"{ring_netlist}: net {name} carries no wire capacitance "
                                   + ("in the ring's top (the routing's)" if hier else
                                      "beyond its pins in the cells' own extractions")
                                   + ": the extraction has no routing caps")
            sums[role].append(w)
    return {k: sum(v) / len(v) for k, v in sums.items()}


def _diffusion(devices, node: str) -> tuple[float, float]:
    """Drain/source diffusion (area m2, perimeter m) the devices put on ``node``."""
    from ..pex import _value
    a = p = 0.0
    for d in devices:
        for term, ka, kp in ((d.nodes[0], "ad", "pd"), (d.nodes[2], "as", "ps")):
            if term.lower() == node.lower():
                a += _value(d.params.get(ka, "0"))
                p += _value(d.params.get(kp, "0"))
    return a, p


def diffusion_within(ring: float, cells: float) -> bool:
    """The ring's figure (area or perimeter) within DIFFUSION_TOLERANCE (spec.toml [ring]
    diffusion_tolerance_pct) of the cells' own, either way."""
    return abs(ring - cells) <= DIFFUSION_TOLERANCE * cells


def probe_tolerance() -> float | None:
    """The tolerance diffusion_within applies, in %, found from its verdicts alone
    (skald.probe, each way), for the spec check."""
    from ..probe import two_sided
    f = two_sided(lambda e: diffusion_within(1.0 + e, 1.0), 1.0)
    return None if f is None else round(f * 100.0, 9)


def diffusion_problems(ring_netlist: Path, ring: Ring, members: Members, cells: dict[str, Path]) -> list[str]:
    """Where a flat ring extraction's devices put another drain/source diffusion (area or
    perimeter, beyond DIFFUSION_TOLERANCE) on a net between stages than the stage cells'
    own extractions put on the pins it joins: the stage bench, built of the cells'
    extractions, would not see that junction capacitance.  A hierarchical extraction keeps
    each cell's devices in its own subcircuit: nothing to compare."""
    try:
        text = Path(ring_netlist).read_text()
        if hierarchical(text, ring.name):
            return []
        net = parse_netlist(text, ring.name)
        cellnets = {c: parse_netlist(Path(p).read_text(), c, str(p)) for c, p in cells.items()}
    except (OSError, PexError, NetlistError) as e:
        return [f"{ring_netlist}: {e}"]
    out = []
    n = ring.n
    for i in range(n):
        nets = stage_nets(ring, i)
        me, nxt, prv = (members.cell(ring.reset[j % n]) for j in (i, i + 1, i - 1))
        for name, pins in ((nets["R0"], [(me, me.stage["right"][0]), (nxt, nxt.stage["left"][0])]),
                           (nets["R1"], [(me, me.stage["right"][1]), (nxt, nxt.stage["left"][1])]),
                           (nets["LE"], [(me, me.stage["left_enable"]), (prv, prv.stage["right_enable"])])):
            try:
                ra, rp = _diffusion(net.devices, name)
                ca = sum(_diffusion(cellnets[c.name].devices, p)[0] for c, p in pins)
                cp = sum(_diffusion(cellnets[c.name].devices, p)[1] for c, p in pins)
            except PexError as e:
                out.append(f"{ring.name} net {name}: {e}")
                continue
            if ca <= 0 or cp <= 0:
                out.append(f"{ring.name} net {name}: the cells' own extractions put no drain or source "
                           f"diffusion (area {ca * 1e12:.3f} pm2, perimeter {cp * 1e6:.2f} um) on the pins "
                           f"it joins: nothing to compare the ring's with")
                continue
            if not (diffusion_within(ra, ca) and diffusion_within(rp, cp)):
                out.append(f"{ring.name} net {name}: the ring's extraction puts {ra * 1e12:.3f} pm2 / "
                           f"{rp * 1e6:.2f} um of drain and source diffusion on it, the cells' own "
                           f"{ca * 1e12:.3f} pm2 / {cp * 1e6:.2f} um")
    return out
