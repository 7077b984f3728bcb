"""The ring proof's spec values (spec.toml [ring]), read once at the bottom of the import
graph: this module imports nothing of skald.ring, and every module of it that needs a
value takes it from here (skald.spec compares these with spec.toml)."""
from __future__ import annotations

from ..spec import load_spec

_RING = load_spec()["ring"]

STAGES = int(_RING["stages"])                          # N of the ring
MAX_MODEL_ERROR_PCT = float(_RING["max_model_error_pct"])   # the gate: |model - sim| / sim
TARGET_FO4 = float(_RING["target_fo4"])                # cycle time wanted for the best K ...
TARGET_CORNER = str(_RING["target_corner"])            # ... at this corner (reported)
HOLD_FRACTION = _RING["hold_pct"] / 100.0              # hold check: band around each held value, x VDD
DIFFUSION_TOLERANCE = _RING["diffusion_tolerance_pct"] / 100.0   # ring's diffusion against the cells'
BOUNDS_PS = (float(_RING["bench_min_ps"]), float(_RING["bench_max_ps"]))   # the stage bench's delays
RAIL_DIFF_PCT = float(_RING["bench_rail_diff_pct"])    # ... and its rails' difference, % of their mean
