"""Parasitic extraction of one cell GDS with Magic (C mode, no extresist).

Magic 8.3 runs in batch (``-dnull -noconsole``) with the kit's rcfile, in a
run folder of its own (``build/pex/<cell>/``), and writes an ngspice netlist:

* ``extract style ngspice()``, ``extract all``;
* ``ext2spice lvs`` then ``hierarchy off``, ``cthresh 0`` (every coupling and
  ground cap is kept, zero-valued ones included), ``subcircuit top on``;
* the ``.subckt`` port order is Magic's (it follows the labels, not the
  schematic): benches must connect ports by name (skald.char does).

R+C mode (``extresist``) is not used: in this Magic version it double-counts
coupling caps (magic issue 550).

A layout made of placed cells (a ring) is extracted with ``hierarchy=True``
(``ext2spice hierarchy on``): each cell a subcircuit with its own devices and
parasitics, the top holding the routing and the instances.  Flat, this Magic
version puts on the devices of an abutted cell's nets far more junction area than
the cell has: measured on the 8-stage WCHB ring, the output net of one stage got
2.09 pm2 and 19.1 um of drain on one device where the cell's own extraction (and its
drawn drains) give 0.98 pm2 and 5.8 um over two.  ``primitive_count`` counts the
devices of a hierarchical netlist through its instances.

Substrate: Magic names the substrate net after the net tied to it by taps
(VSS for a tapped Skald cell).  If it comes out as a separate node (VSUBS and
the like) that is not a port, it is added to the port list so that a bench
can tie it (skald.char maps VSUBS/SUB to the ground rail, or ``--tie``).

CLI::

    python3 -m skald.pex build/cells/skald_c2_1/skald_c2_1.gds --cell skald_c2_1 \
        -o build/cells/skald_c2_1/skald_c2_pex.spice

Exit 1 if the device count differs from the expected one (``--expect-devices``),
or, without it, if the devices differ from those of the schematic ``<cell>.spice``
next to the GDS when there is one (device_problems: each kind's count, W and L),
or if a cell with devices has no nonzero parasitic cap.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from skald.kit import NoKit, kit_file, pdk_root
from skald.tool import ToolError, run as run_tool

SUPPLY_NAMES = {"vdd", "vss", "vpwr", "vgnd", "gnd", "0"}
SUBSTRATE_NAMES = {"vsubs", "vsub", "sub", "substrate", "gnd!", "vss!"}

_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice hierarchy {hierarchy}
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


class PexError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: list[str]   # d g s b
    model: str
    params: dict[str, str]


@dataclass
class PexNetlist:
    cell: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    caps: list[tuple[str, str, str, float]] = field(default_factory=list)  # name, n1, n2, F
    substrate_added: list[str] = field(default_factory=list)

    @property
    def nonzero_caps(self):
        return [c for c in self.caps if c[3] > 0]

    def node_cap(self, node: str) -> float:
        """Total parasitic cap on ``node`` (ground + all coupling), F."""
        n = node.lower()
        return sum(c[3] for c in self.caps if c[1].lower() == n or c[2].lower() == n)

    def nodes(self) -> list[str]:
        seen: dict[str, None] = {}
        for d in self.devices:
            for x in d.nodes:
                seen.setdefault(x)
        for c in self.caps:
            seen.setdefault(c[1])
            seen.setdefault(c[2])
        return list(seen)

    def internal_nodes(self) -> list[str]:
        ports = {p.lower() for p in self.ports}
        return [n for n in self.nodes() if n.lower() not in ports and n != "0"]

    def driver_gate_nodes(self) -> list[str]:
        """Internal nodes that are the gate of a device whose drain or source
        is a signal port (the 'xn' of an output stage)."""
        sig = {p.lower() for p in self.ports} - SUPPLY_NAMES - SUBSTRATE_NAMES
        internal = {n.lower() for n in self.internal_nodes()}
        out = []
        for d in self.devices:
            dr, g, s = d.nodes[0], d.nodes[1], d.nodes[2]
            if g.lower() in internal and (dr.lower() in sig or s.lower() in sig) and g not in out:
                out.append(g)
        return out


def _value(v: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v)
    if not m:
        raise PexError(f"cannot read value {v!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    suf = m.group(2).lower()
    if suf.startswith("meg"):
        k = 1e6
    else:
        k = scale.get(suf[:1], None)
        if k is None:
            raise PexError(f"unknown unit in {v!r}")
    try:
        return float(m.group(1)) * k
    except ValueError:
        raise PexError(f"cannot read value {v!r}") from None


# element lines a netlist may hold beside devices and caps, read and not kept: independent
# and behavioural sources, controlled sources, inductors (a behavioural model's netlist)
OTHER_ELEMENTS = "bvieghfl"


def parse_netlist(text: str, cell: str, source: str = "netlist") -> PexNetlist:
    """Read the subckt ``cell`` of a netlist (Magic's ext2spice, or a schematic's) whole:
    between its .subckt and its .ends every line must be a device (X/M: nodes d g s b
    and a model, parameters name=value), a cap (C: two nodes and a value), an element of
    OTHER_ELEMENTS (not kept) or a comment; anything else (a resistor, diode or bipolar
    in C mode, a line of no element, a line no field reads, a .subckt without its .ends:
    a file cut off) raises PexError naming ``source`` and the line."""
    lines: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s\$\s|\s\$$", " " + s + " ", maxsplit=1)[0].strip()
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:].strip())
        else:
            lines.append((n, s))
    net = None
    inside = False
    ended = False
    for n, s in lines:
        tok = s.split()
        key = tok[0].lower()
        where = f"{source}:{n}"
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            if net is not None:
                raise PexError(f"{where}: a second .subckt {cell}")
            net = PexNetlist(cell=tok[1], ports=[t for t in tok[2:] if "=" not in t])
            inside = True
            continue
        if not inside:
            continue
        if key == ".ends":
            ended = True
            break
        if key[0] in "xm":
            pos = [t for t in tok[1:] if "=" not in t]
            kv = [t.split("=", 1) for t in tok[1:] if "=" in t]
            if any(not k or not v for k, v in kv):
                raise PexError(f"{where}: a parameter without a name or value: {s}")
            if len(pos) < 5 or (key[0] == "m" and len(pos) != 5):
                raise PexError(f"{where}: device line with {len(pos)} nodes and model, not "
                               f"{'5' if key[0] == 'm' else '5 or more'}: {s}")
            net.devices.append(Device(tok[0], pos[:4], pos[4], dict(kv)))
        elif key[0] == "c":
            if len(tok) != 4:
                raise PexError(f"{where}: cap line with {len(tok)} fields, not 4: {s}")
            try:
                net.caps.append((tok[0], tok[1], tok[2], _value(tok[3])))
            except PexError as e:
                raise PexError(f"{where}: {e}: {s}") from None
        elif key[0] in "rdq":
            raise PexError(f"{where}: unexpected element in C-mode extraction: {s}")
        elif key[0] in OTHER_ELEMENTS and len(tok) >= 3:
            continue            # a source, controlled source or inductor (a behavioural model's): no device
        else:
            raise PexError(f"{where}: a line the reader does not know: {s}")
    if net is None:
        raise PexError(f"{source}: no .subckt {cell}")
    if not ended:
        raise PexError(f"{source}: .subckt {cell} has no .ends (the file is cut off)")
    return net


def count_schematic_devices(spice: Path, cell: str) -> int:
    """Number of device (X/M) lines in subckt ``cell`` of a schematic netlist."""
    return len(parse_netlist(spice.read_text(), cell, str(spice)).devices)


def _nm(d: Device, key: str) -> float:
    """A device's W or L in nm (0.1 nm steps); PexError when it has none."""
    v = d.params.get(key, d.params.get(key.upper()))
    if v is None:
        raise PexError(f"device {d.name} ({d.model}) has no {key}")
    return round(_value(v) * 1e10) / 10


def device_sizes(net: PexNetlist) -> dict[str, list[tuple[float, float]]]:
    """Per device kind (model): the sorted (W, L) in nm of each device.  A device with a
    multiplier or fingers (m or ng other than 1) is not compared device by device: a
    PexError says so, never a pass."""
    out: dict[str, list[tuple[float, float]]] = {}
    for d in net.devices:
        for k in ("m", "ng"):
            v = d.params.get(k, d.params.get(k.upper()))
            if v is not None and _value(v) != 1:
                raise PexError(f"device {d.name} ({d.model}) has {k}={v}: the comparison takes one "
                               f"device per line")
        out.setdefault(d.model.lower(), []).append((_nm(d, "w"), _nm(d, "l")))
    return {k: sorted(v) for k, v in sorted(out.items())}


def device_problems(extracted: PexNetlist, schematic: PexNetlist) -> list[str]:
    """The extraction's devices against the schematic's, per device kind (model): the
    count, and W and L of each device (the two sorted lists of (W, L) compared, to
    0.1 nm).  [] when they agree; a netlist that cannot be compared is a problem."""
    try:
        ext, sch = device_sizes(extracted), device_sizes(schematic)
    except PexError as e:
        return [f"devices cannot be compared: {e}"]
    if not sch:
        return ["the schematic holds no device: nothing to compare the extraction with"]
    out = []
    for kind in sorted(set(ext) | set(sch)):
        e, s = ext.get(kind, []), sch.get(kind, [])
        if len(e) != len(s):
            out.append(f"{kind}: {len(e)} extracted, {len(s)} in the schematic")
            continue
        if e != s:
            lost, new = Counter(s) - Counter(e), Counter(e) - Counter(s)
            out.append(f"{kind}: W/L {_sizes_text(lost)} of the schematic extracted as {_sizes_text(new)}")
    return out


def _sizes_text(sizes: Counter) -> str:
    return ", ".join(f"{w / 1000:g}/{l / 1000:g} um" + (f" x {n}" if n > 1 else "")
                     for (w, l), n in sorted(sizes.items()))


def _atomic_write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, path)


def _fix_substrate(text: str, net: PexNetlist) -> str:
    """Add substrate-like nodes that are not ports to the port list."""
    ports = {p.lower() for p in net.ports}
    extra = [n for n in net.nodes() if n.lower() in SUBSTRATE_NAMES and n.lower() not in ports]
    if not extra:
        return text
    pat = re.compile(rf"^(\.subckt\s+{re.escape(net.cell)}\b[^\n]*)$", re.M | re.I)
    text = pat.sub(lambda m: m.group(1) + " " + " ".join(extra), text, count=1)
    net.ports += extra
    net.substrate_added = extra
    return text


def primitive_count(text: str, top: str) -> int:
    """The transistors of subcircuit ``top`` of a netlist, through its instances of the
    subcircuits the file defines (an X-line whose model is not one of them, or an
    M-line, is a transistor).  PexError on a missing subcircuit or a cycle."""
    subs: dict[str, list[list[str]]] = {}
    cur = None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s\$\s|\s\$$", " " + s + " ", maxsplit=1)[0].strip()
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1:
            cur = subs.setdefault(tok[1].lower(), [])
        elif tok[0].lower().startswith(".ends"):
            cur = None
        elif cur is not None:
            if s.startswith("+") and cur:
                cur[-1] += tok[1:] if tok[0] == "+" else [tok[0][1:]] + tok[1:]
            else:
                cur.append(tok)
    if cur is not None:
        raise PexError("the last .subckt has no .ends (the netlist is cut off)")
    memo: dict[str, int] = {}

    def count(name: str, stack: tuple) -> int:
        if name in stack:
            raise PexError(f"subcircuit {name} instantiates itself")
        if name not in subs:
            raise PexError(f"no .subckt {name} in the netlist")
        if name not in memo:
            n = 0
            for tok in subs[name]:
                key = tok[0][:1].lower()
                if key == "m":
                    n += 1
                elif key == "x":
                    pos = [t for t in tok[1:] if "=" not in t]
                    model = pos[-1].lower() if pos else ""
                    n += count(model, stack + (name,)) if model in subs else 1
            memo[name] = n
        return memo[name]

    return count(top.lower(), ())


def extract(gds, cell: str, out, run_root="build/pex", magic: str = "magic",
            hierarchy: bool = False) -> PexNetlist:
    """Extract ``cell`` from ``gds`` into the ngspice netlist ``out``; with ``hierarchy``
    each placed cell stays a subcircuit (module doc) and the returned netlist is the
    top's: its routing's caps and its instance lines."""
    gds = Path(gds).resolve()
    out = Path(out)
    rcfile = kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")  # NoKit('nokit: ...')
    exe = shutil.which(magic)
    if not exe:
        raise NoKit(f"nokit: Magic ({magic}) not found on PATH")
    if not gds.is_file():
        raise PexError(f"no GDS file {gds}")
    rd = Path(run_root) / cell
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir(parents=True)
    shutil.copy(gds, rd / gds.name)
    raw = f"{cell}_magic.spice"
    (rd / "pex.tcl").write_text(_SCRIPT.format(gds=gds.name, cell=cell, out=raw,
                                               hierarchy="on" if hierarchy else "off"))
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2")
    t0 = time.monotonic()
    # a run that cannot start, exits with an error or hangs raises skald.tool.ToolError
    proc = run_tool([exe, "-dnull", "-noconsole", "-rcfile", str(rcfile), "pex.tcl"], log=rd / "magic.log",
                    cwd=rd, env=env, tool="magic")
    secs = time.monotonic() - t0
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    if re.search(rf"Cell {re.escape(cell)} couldn't be read", log):
        raise PexError(f"cell {cell} not in {gds}; see {rd / 'magic.log'}")
    if not (rd / raw).is_file():
        raise PexError(f"magic exited 0 but wrote no {raw}; see {rd / 'magic.log'}")
    text = (rd / raw).read_text()
    net = parse_netlist(text, cell, str(rd / raw))
    text = _fix_substrate(text, net)
    head = (f"* {cell}: parasitic extraction (Magic, C mode, cthresh 0) by skald.pex\n"
            f"* source {gds.name}; port order is Magic's (by label): {' '.join(net.ports)}\n"
            f"* {len(net.devices)} devices, {len(net.caps)} caps "
            f"({len(net.nonzero_caps)} nonzero); magic {secs:.2f} s\n")
    _atomic_write(out, head + text)
    return net


def summary(net: PexNetlist) -> str:
    L = [f"{net.cell}: ports (Magic order) {' '.join(net.ports)}",
         f"  devices: {len(net.devices)} "
         f"({', '.join(sorted({d.model for d in net.devices}))})",
         f"  caps: {len(net.caps)} lines, {len(net.nonzero_caps)} nonzero, "
         f"total {sum(c[3] for c in net.caps) * 1e15:.3f} fF"]
    if net.substrate_added:
        L.append(f"  substrate node(s) {net.substrate_added} added as port(s): tie to VSS")
    sig = [p for p in net.ports if p.lower() not in SUPPLY_NAMES | SUBSTRATE_NAMES]
    for p in sig:
        L.append(f"  total cap on {p}: {net.node_cap(p) * 1e15:.3f} fF")
    drv = net.driver_gate_nodes()
    for n in net.internal_nodes():
        tag = "  (drives an output stage: xn-like)" if n in drv else ""
        L.append(f"  total cap on internal {n}: {net.node_cap(n) * 1e15:.3f} fF{tag}")
    return "\n".join(L)


def check(net: PexNetlist, expect_devices: int | None) -> list[str]:
    errs = []
    if expect_devices is not None and len(net.devices) != expect_devices:
        errs.append(f"{len(net.devices)} devices extracted, expected {expect_devices}")
    if net.devices and not net.nonzero_caps:
        errs.append("no nonzero parasitic caps extracted")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.pex", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", required=True)
    ap.add_argument("-o", "--output", help="netlist to write (default <gds dir>/<cell>_pex.spice)")
    ap.add_argument("--run-root", default="build/pex", help="run folders go to RUN_ROOT/<cell>")
    ap.add_argument("--expect-devices", type=int,
                    help="device count to require (default: from <cell>.spice next to the GDS)")
    a = ap.parse_args(argv)
    out = Path(a.output) if a.output else Path(a.gds).parent / f"{a.cell}_pex.spice"
    try:
        net = extract(a.gds, a.cell, out, a.run_root)
    except (NoKit, PexError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    sch = Path(a.gds).parent / f"{a.cell}.spice"
    print(summary(net))
    print(f"wrote {out}")
    errs = check(net, a.expect_devices)
    if a.expect_devices is None and sch.is_file():
        try:
            errs += device_problems(net, parse_netlist(sch.read_text(), a.cell))
        except PexError as e:
            errs.append(f"the schematic {sch} cannot be read: {e}")
    for e in errs:
        print(f"error: {e}", file=sys.stderr)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
