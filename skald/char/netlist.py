"""Read the port list of a subcircuit from any SPICE netlist file.

Port order differs between netlists of the same cell (a Magic-extracted
netlist orders ports by label), so callers connect ports by name.
"""
from __future__ import annotations

import re
from pathlib import Path


def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        # inline comments: ngspice accepts ';' and '$ ' forms
        line = re.split(r"\s;|^;|\s\$\s", line)[0].rstrip()
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt_ports(path: str | Path, name: str) -> list[str]:
    """Ports of subcircuit ``name`` (case-insensitive) in file order."""
    text = Path(path).read_text()
    for line in _logical_lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            ports = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break  # parameters follow
                ports.append(t)
            return ports
    raise ValueError(f"no .subckt {name} in {path}")


POWER_ALIASES = ("vdd", "vpwr", "vcc", "vdd!")
GROUND_ALIASES = ("vss", "vgnd", "gnd", "vss!", "gnd!", "vsubs", "sub", "vsub", "0")


def map_ports(ports: list[str], signals: dict[str, str], power: str, ground: str,
              extra: dict[str, str] | None = None) -> list[str]:
    """Node name for each subckt port, in subckt order.

    ``signals`` maps port names (case-insensitive) to deck nodes; ``power`` /
    ``ground`` are the supply port names.  Unknown ports that look like a
    supply or substrate are tied to the matching rail; ``extra`` may tie any
    other port explicitly.  Anything else is an error.
    """
    extra = {k.lower(): v for k, v in (extra or {}).items()}
    sig = {k.lower(): v for k, v in signals.items()}
    nodes = []
    seen = set()
    for p in ports:
        lp = p.lower()
        if lp in sig:
            nodes.append(sig[lp])
        elif lp in extra:
            nodes.append(extra[lp])
        elif lp == power.lower() or lp in POWER_ALIASES:
            nodes.append("vdd")
        elif lp == ground.lower() or lp in GROUND_ALIASES:
            nodes.append("vss")
        else:
            raise ValueError(f"port {p} of the subckt has no connection; "
                             f"known: {sorted(sig)} + {power}/{ground}")
        seen.add(lp)
    missing = [k for k in sig if k not in seen]
    if missing:
        raise ValueError(f"subckt lacks ports {missing} (has {ports})")
    if power.lower() not in seen or ground.lower() not in seen:
        raise ValueError(f"subckt lacks supply ports {power}/{ground} (has {ports})")
    return nodes
