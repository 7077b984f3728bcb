"""Process/voltage/temperature corners and Liberty library names."""
from __future__ import annotations

from dataclasses import dataclass, asdict


@dataclass(frozen=True)
class Corner:
    name: str      # short name: typ, slow, fast
    section: str   # section of cornerMOSlv.lib
    voltage: float
    temperature: float
    process: float = 1.0

    @property
    def lib_name(self) -> str:
        v = f"{self.voltage:.2f}".replace(".", "p")
        t = f"{self.temperature:g}".replace("-", "m")
        return f"skald_{self.name}_{v}V_{t}C"

    def as_dict(self) -> dict:
        d = asdict(self)
        d["lib_name"] = self.lib_name
        return d


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0),
}
