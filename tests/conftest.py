"""Shared by the tests that run the characterizer: a made-up recording of the
characterizer's driver edges (skald.char.driver), so that no test simulates the kit
inverter chain (about 20 s a corner).

The recording stands in for skald.char.driver.measure() of the reference kit
inverter: RC (exponential) edges, rising and falling, whose 20-80 % times run from
10 ps to about 1.7 ns in steps of 1.25 (every table slew has one within 12 %), each
reduced to its shape by skald.char.driver.edge_shape.  It carries the deck key of
the real recording, so skald.char.driver.shapes() takes it as it would the real one.
CI's step char checks the run's real recordings (skald.char.driver.recording_problems).
"""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

import pytest

MADE_UP_SLEWS_NS = [round(0.01 * 1.25 ** k, 6) for k in range(24)]


def exp_edge(slew_ns: float, vdd: float, rising: bool, t0: float = 0.5):
    """(times ns, volts) of an RC edge of 20-80 % time slew_ns starting at t0."""
    tau = slew_ns / math.log(4.0)
    dt = tau / 40
    n = int((t0 + 12 * tau) / dt) + 2
    ts = [i * dt for i in range(n)]
    vs = []
    for t in ts:
        f = 0.0 if t < t0 else 1 - math.exp(-(t - t0) / tau)
        vs.append(vdd * f if rising else vdd * (1 - f))
    return ts, vs


def made_up_recording(drv, corner, slews=MADE_UP_SLEWS_NS) -> dict:
    """A recording of the form skald.char.driver.shapes() returns, of RC edges of
    20-80 % times ``slews`` (ns), keyed to ``drv`` at ``corner``."""
    from skald.char import driver as DR
    vdd = corner.voltage
    rec = {"driver": drv.subckt, "corner": corner.name, "caps_ff": [], "rise": [], "fall": [],
           "seconds": 0.0, "made_up": "RC edges (tests/conftest.py), not a simulation"}
    for s in slews:
        for d, rising in (("rise", True), ("fall", False)):
            ts, vs = exp_edge(s, vdd, rising)
            rec[d].append(DR.edge_shape(ts, vs, vdd, 0.25, rising))
    rec["deck_key"] = DR.deck_key(drv, corner)
    return rec


@pytest.fixture(scope="session")
def made_up_driver_dir(tmp_path_factory) -> Path:
    """A folder holding the made-up recordings of the reference driver at every corner."""
    from skald.char import driver as DR
    from skald.char.corners import CORNERS
    d = tmp_path_factory.mktemp("made_up_driver")
    drv = DR.reference_driver()
    for name, corner in CORNERS.items():
        (d / f"driver_{name}.json").write_text(json.dumps(made_up_recording(drv, corner), indent=1) + "\n")
    return d


@pytest.fixture(scope="module")
def made_up_driver(made_up_driver_dir):
    """For one test module: $SKALD_DRIVER_CACHE names the made-up recordings (every
    characterization with the reference driver reads them), restored after."""
    from skald.char import driver as DR
    old = os.environ.get(DR.CACHE_ENV)
    os.environ[DR.CACHE_ENV] = str(made_up_driver_dir)
    yield made_up_driver_dir
    if old is None:
        os.environ.pop(DR.CACHE_ENV, None)
    else:
        os.environ[DR.CACHE_ENV] = old
