"""Process/voltage/temperature corners and Liberty library names, from spec.toml."""
from __future__ import annotations

from dataclasses import dataclass, asdict

from ..spec import liberty_name, load_spec


@dataclass(frozen=True)
class Corner:
    name: str      # short name: typ, slow, fast
    section: str   # section of cornerMOSlv.lib
    voltage: float
    temperature: float
    process: float = 1.0
    liberty: str = ""   # Liberty library name; empty: the naming rule (skald.spec.liberty_name)

    @property
    def lib_name(self) -> str:
        return self.liberty or liberty_name(self.name, self.voltage, self.temperature)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.pop("liberty")
        d["lib_name"] = self.lib_name
        return d


def corners_from_spec(spec: dict) -> dict[str, Corner]:
    """Every corner of spec.toml (built or declared), by name."""
    return {n: Corner(n, c["section"], c["voltage_v"], c["temperature_c"], c["process"], c["liberty"])
            for n, c in spec["corners"].items()}


CORNERS = corners_from_spec(load_spec())
