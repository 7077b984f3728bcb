"""The kit pieces the benches use: corners, kit Liberty and SPICE, kit inverters."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from skald.kit import NoKit, kit_file
from skald.liberty import read_liberty
from skald.spec import load_spec

KIT_INV_PREFIX = "sg13g2_inv_"       # the driver chains use the kit's inverters
KIT_SUPPLY_PORTS = {"VDD": "vdd", "VSS": "vss"}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    kit_lib: Path
    voltage: float
    temperature: float


@dataclass(frozen=True)
class Inverter:
    name: str
    area: float
    pin_in: str
    pin_out: str
    cap: float          # pF, Liberty capacitance of the input


def kit_spice() -> Path:
    return kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def corner(name: str, voltage: float, temperature: float) -> Corner:
    """The corner ``name`` of spec.toml (model section, kit Liberty).  Supply and
    temperature are the Liberty's under check; they must equal the spec's and
    the kit Liberty's."""
    corners = load_spec()["corners"]
    if name not in corners:
        raise ValueError(f"corner {name!r} is not in spec.toml (has {sorted(corners)})")
    c = corners[name]
    if abs(c["voltage_v"] - voltage) > 1e-6 or abs(c["temperature_c"] - temperature) > 1e-6:
        raise ValueError(f"corner {name}: the Liberty under check is at {voltage} V, {temperature} C, "
                         f"spec.toml says {c['voltage_v']} V, {c['temperature_c']} C")
    section, lib = c["section"], c["kit_liberty"]
    path = kit_file("libs.ref", "sg13g2_stdcell", "lib", lib)
    head = path.read_text()[:20000]
    kv = re.search(r"nom_voltage\s*:\s*([\d.]+)", head)
    kt = re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", head)
    if not kv or not kt:
        raise NoKit(f"nokit: {path} has no nom_voltage / nom_temperature")
    if abs(float(kv.group(1)) - voltage) > 1e-6 or abs(float(kt.group(1)) - temperature) > 1e-6:
        raise ValueError(f"corner {name}: the Liberty under check is at {voltage} V, {temperature} C "
                         f"but {path.name} at {kv.group(1)} V, {kt.group(1)} C")
    return Corner(name, section, path, voltage, temperature)


def inverters(kit_lib: Path) -> list[Inverter]:
    """Kit inverters (KIT_INV_PREFIX, one input, function its negation) that
    have a subcircuit in the kit SPICE, by area."""
    spice = kit_spice().read_text()
    lib = read_liberty(kit_lib)
    out = []
    for c in lib.groups("cell"):
        name = c.args[0].strip('"')
        if not name.startswith(KIT_INV_PREFIX):
            continue
        ins = [p for p in c.groups("pin") if str(p.attr("direction")).strip('"') == "input"]
        outs = [p for p in c.groups("pin") if str(p.attr("direction")).strip('"') == "output"]
        if len(ins) != 1 or len(outs) != 1:
            continue
        a = ins[0].args[0].strip('"')
        f = str(outs[0].attr("function", "")).strip('"').replace(" ", "")
        if f not in (f"!({a})", f"!{a}", f"({a})'", f"{a}'"):
            continue
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", spice, re.M | re.I):
            continue
        out.append(Inverter(name, float(c.attr("area")), a, outs[0].args[0].strip('"'),
                            float(ins[0].attr("capacitance"))))
    if len(out) < 3:
        raise NoKit(f"nokit: fewer than 3 kit inverters ({KIT_INV_PREFIX}*) in {kit_lib}")
    return sorted(out, key=lambda v: v.area)


def subckt_ports(path: Path, name: str) -> list[str]:
    """Port names of ``.subckt name`` in a SPICE file (continuation lines joined)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            return [t for t in w[2:] if "=" not in t]
    raise ValueError(f"{path}: no .subckt {name}")


def inverter_liberty(kit_lib: Path, names: list[str], out: Path) -> Path:
    """A copy of the kit Liberty holding, of its cells, only ``names`` (every library
    attribute and template kept): what OpenSTA reads of the kit for a bench built of
    those kit inverters, read in a fraction of the time."""
    from .damage import _close
    text = Path(kit_lib).read_text()
    keep = set(names)
    parts, at, seen = [], 0, set()
    for m in re.finditer(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", text, re.M):
        if m.start() < at:
            continue                     # inside a cell already cut out
        end = _close(text, m.end() - 1)
        name = m.group(1)
        if name in keep:
            seen.add(name)
            continue
        parts.append(text[at:m.start()])
        at = end + 1
    parts.append(text[at:])
    missing = keep - seen
    if missing:
        raise NoKit(f"nokit: {kit_lib} has no cell {', '.join(sorted(missing))}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts))
    return out

