"""The ring as one sign-off step: its layout, then the proof on the layout's extraction.

    check(views, out, workers) -> (ok, lines)

1. skald.ring.layout.ci_check: the ring of N stages (spec.toml [ring]) laid out as a
   whole, kit DRC and LVS against the CDL written from the description, the Metal2
   cage, the hierarchical Magic extraction, and the damaged copy with a stage's
   enable wired to the wrong side (kit LVS must mismatch); the 16-stage ring's DRC,
   LVS and cage;
2. the rings of N stages with K = 1 .. Kmax + 1 tokens laid out and extracted
   (skald.ring.layout.ring_netlist);
3. skald.ring.run.ci_check on the schematic cells, the extracted cells and those
   extracted rings: the throughput model against every simulation, the hold check and
   its damaged copy, FO4 of this run, the report OUT/proof/rings.md.

Every part that cannot run fails the step.  CI's step ``rings`` and ``make rings`` call
this function and nothing else.
"""
from __future__ import annotations

import time
from pathlib import Path

from .description import kmax
from .layout import RingLayoutError, ci_check as layout_check, ring_netlist, stage_cells
from .limits import STAGES
from .run import ci_check as proof_check

LAYOUT_K = 2        # tokens of the ring the layout check lays out (and extracts)


def check(views: Path, out: Path, workers: int = 2) -> tuple[bool, list[str]]:
    views, out = Path(views), Path(out)
    t0 = time.monotonic()
    ok1, lay = layout_check(views, out / "layout", STAGES, LAYOUT_K)
    lines = ["ring layout:"] + [f"  {l}" for l in lay]
    _, kpast = kmax(STAGES)
    t1 = time.monotonic()
    # the ring the layout check extracted (its whole check passed in this run) is not
    # extracted again
    ring, _ = stage_cells(STAGES, LAYOUT_K)
    done = {LAYOUT_K: out / "layout" / f"{ring.name}_pex.spice"} if ok1 else {}
    try:
        net = ring_netlist(views, out / "extracted", STAGES, list(range(1, kpast + 1)), done)
    except (RingLayoutError, OSError, ValueError, RuntimeError) as e:
        return False, lines + [f"FAIL the rings of {STAGES} stages, K = 1..{kpast}, laid out and "
                               f"extracted for the proof: {e}"]
    lines.append(f"the rings of {STAGES} stages, K = 1..{kpast}, laid out and extracted: {net} "
                 f"({time.monotonic() - t1:.1f} s)")
    ok2, proof = proof_check(views, out / "proof", workers, net)
    lines += ["ring proof:"] + [f"  {l}" for l in proof]
    lines.append(f"rings: {'OK' if ok1 and ok2 else 'FAILED'} in {time.monotonic() - t0:.1f} s")
    return ok1 and ok2, lines
