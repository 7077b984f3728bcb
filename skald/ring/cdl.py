"""The ring's CDL for the kit LVS of a ring layout: ``write_cdl(path, k, views)``."""
from __future__ import annotations

from pathlib import Path

from .description import place
from .limits import STAGES
from .members import find
from .netlists import NetlistError, ring_cdl


def write_cdl(path: Path, k: int, views: Path | None = None, n: int = STAGES) -> Path:
    """The CDL of the ring of ``n`` stages with ``k`` tokens (placement rule of
    skald.ring.description), the members' CDL from ``views`` (DIR/cells/<cell>/<cell>.cdl)
    or written now from the schematics."""
    from ..build import write_netlist
    from ..tool import ToolError
    members = find()
    ring = place(n, k)
    path = Path(path)
    cdls = {}
    for c in members.names:
        p = Path(views) / "cells" / c / f"{c}.cdl" if views else None
        if p is None or not p.is_file():
            p = path.parent / f"{c}.cdl"
            try:
                write_netlist(c, "cdl", p)
            except ToolError as e:   # the writer failed: cannot start, an error, a hang
                raise NetlistError(f"CDL of {c}: {e}") from None
        cdls[c] = p
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ring_cdl(ring, members, cdls))
    return path
