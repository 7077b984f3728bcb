"""Tests of the characterizer's input edges (skald/char/driver.py): an edge's shape
is read from a waveform by its level crossings; an edge stretched to a table slew
has exactly that 20-80 % time and its 50 % point where the function says; the check
of a recording against the table slews (a recorded edge near each, with the tail a
linear ramp lacks), on made-up recordings: CI's step char applies it to the run's
recordings of the kit inverter.  No test here simulates."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from skald.char import driver as DR
from skald.char.corners import CORNERS


def _crossing_time(pts, level):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def _exp_edge(tau_ns=0.05, t0=1.0, vdd=1.2, n=4000, rising=True):
    ts = [i * 0.001 for i in range(n)]
    vs = []
    for t in ts:
        f = 0.0 if t < t0 else 1 - math.exp(-(t - t0) / tau_ns)
        vs.append(vdd * f if rising else vdd * (1 - f))
    return ts, vs


def test_edge_shape_of_an_exponential():
    ts, vs = _exp_edge()
    e = DR.edge_shape(ts, vs, 1.2, 0.5, True)
    assert e["slew_ns"] == pytest.approx(0.05 * math.log(0.8 / 0.2), rel=1e-2)   # RC: ln 4 tau
    taus = dict((lv, tau) for tau, lv in e["shape"])
    assert taus[0.5] == pytest.approx(0.0, abs=1e-9)
    assert taus[0.8] - taus[0.2] == pytest.approx(1.0, rel=1e-9)
    f = DR.edge_shape(*_exp_edge(rising=False), 1.2, 0.5, False)
    assert f["slew_ns"] == pytest.approx(e["slew_ns"], rel=1e-3)


def test_edge_shape_ignores_a_wobble_before_the_edge():
    ts, vs = _exp_edge()
    vs = [v + (0.01 if 0.6 < t < 0.7 else 0.0) for t, v in zip(ts, vs)]   # a bump above 0.5 % early
    e = DR.edge_shape(ts, vs, 1.2, 0.5, True)
    taus = dict((lv, tau) for tau, lv in e["shape"])
    assert taus[0.005] > -2.0           # taken from the edge, not from the bump 0.35 ns before


def test_edge_points_stretch_to_the_slew():
    ts, vs = _exp_edge()
    sh = {"rise": [DR.edge_shape(ts, vs, 1.2, 0.5, True)],
          "fall": [DR.edge_shape(*_exp_edge(rising=False), 1.2, 0.5, False)]}
    for d in ("rise", "fall"):
        for slew in (0.02, 0.08, 0.32):
            pts, t50, dur = DR.edge_points(sh, d, slew, 2.0, 1.2)
            lo, hi = (0.24, 0.96) if d == "rise" else (0.96, 0.24)
            assert _crossing_time(pts, hi) - _crossing_time(pts, lo) == pytest.approx(slew, rel=1e-6)
            assert _crossing_time(pts, 0.6) == pytest.approx(t50, abs=1e-9)
            assert pts[0] == (2.0, 0.0 if d == "rise" else 1.2) and dur > slew
    # known-bad: the wrong edge direction does not pass its levels the right way
    pts, _, _ = DR.edge_points(sh, "fall", 0.08, 2.0, 1.2)
    assert pts[-1][1] == 0.0


def _recording(slews, corner="typ"):
    from conftest import made_up_recording
    return made_up_recording(DR.reference_driver(), CORNERS[corner], slews)


def test_recording_limits_are_the_stated_ones():
    """15 % from 0.05 ns up, 2.1 times below (UNMET.md, char-fast-edge), tails past 1.5
    slews: as the check states them, never widened."""
    assert (DR.FIT, DR.FAST_FIT, DR.FIT_FROM_NS, DR.TAIL_SLEWS) == (1.15, 2.1, 0.05, 1.5)


def test_recording_check_passes_a_recording_that_fits():
    """The check CI's step char applies to the run's recordings of the kit inverter
    (skald.char.driver.recording_problems; the real recordings are checked there, in
    every run): the made-up recording of tests/conftest.py fits every table slew."""
    from conftest import MADE_UP_SLEWS_NS
    from skald.views import SLEWS
    rec = _recording(MADE_UP_SLEWS_NS)
    assert DR.recording_problems(rec, SLEWS) == []
    line = DR.recording_line(rec, SLEWS)
    assert line.startswith("driver edges typ (") and line.endswith("tails past 1.5 slews: OK"), line


@pytest.mark.parametrize("slew, limit", [(0.08, DR.FIT), (0.05, DR.FIT), (0.02, DR.FAST_FIT)])
def test_recording_fit_just_inside_and_just_past(slew, limit):
    """A table slew whose nearest recorded edge is stretched or compressed by just
    under the limit passes, by just over it fails, on each side (the edge slower and
    faster than the table slew); the 15 % limit holds from 0.05 ns up, 2.1 times below."""
    assert DR.fit_limit(slew) == limit
    for side in (1, -1):                                  # recorded edge slower / faster
        inside = _recording([slew * (limit * (1 - 1e-4)) ** side])
        past = _recording([slew * (limit * (1 + 1e-4)) ** side])
        assert DR.recording_problems(inside, [slew]) == [], (slew, side)
        probs = DR.recording_problems(past, [slew])
        assert len(probs) == 2 and all(f"table slew {slew:g} ns has no recorded edge within {limit:g}"
                                       in p for p in probs), probs


def test_recording_check_catches_order_a_missing_side_and_a_short_tail():
    rec = _recording([0.08, 0.02, 0.32])
    assert any("rise edges not in order" in p for p in DR.recording_problems(rec, [0.08]))
    rec = _recording([0.08])
    rec["fall"] = []
    assert DR.recording_problems(rec, [0.08]) == ["no recorded fall edge"]
    assert "PROBLEM: no recorded fall edge" in DR.recording_line(rec, [0.08])
    # a linear ramp's shape: it reaches 99.9 % 0.83 slews after its 50 % point
    rec = _recording([0.08])
    ramp = [((lv - 0.5) / 0.6, lv) for _, lv in rec["rise"][0]["shape"]]
    rec["rise"][0] = {"slew_ns": 0.08, "shape": ramp}
    probs = DR.recording_problems(rec, [0.08])
    assert len(probs) == 1 and "99.9 % reached 0.83" in probs[0] and "not more than 1.5" in probs[0], probs
    # just past and just inside the tail limit
    for tail, ok in ((DR.TAIL_SLEWS * (1 + 1e-4), True), (DR.TAIL_SLEWS, False)):
        rec = _recording([0.08])
        rec["rise"][0]["shape"] = [(tail if lv == 0.999 else tau, lv) for tau, lv in rec["rise"][0]["shape"]]
        assert (DR.recording_problems(rec, [0.08]) == []) is ok, tail


def test_recording_kept_and_measured_again(tmp_path, monkeypatch):
    """shapes() measures once into its folder and reads the recording back after; a
    kept recording of another deck (another key) is measured again, and with
    $SKALD_DRIVER_CACHE set the recording goes there, not into the folder given.
    measure() is a stand-in here (the recordings themselves: the test above)."""
    calls = []

    def fake_measure(drv, corner, run_dir):
        calls.append(Path(run_dir))
        return {"driver": drv.subckt, "corner": corner.name, "rise": [len(calls)], "fall": []}
    monkeypatch.setattr(DR, "measure", fake_measure)
    monkeypatch.delenv(DR.CACHE_ENV, raising=False)
    drv, corner = DR.reference_driver(), CORNERS["typ"]
    m = DR.shapes(drv, corner, tmp_path / "own")
    assert len(calls) == 1 and (tmp_path / "own" / "driver_typ.json").is_file()
    assert DR.shapes(drv, corner, tmp_path / "own") == m and len(calls) == 1   # read back
    f = tmp_path / "own" / "driver_typ.json"
    f.write_text(f.read_text().replace(m["deck_key"], "0" * 64))
    again = DR.shapes(drv, corner, tmp_path / "own")
    assert len(calls) == 2 and again["deck_key"] == m["deck_key"] and again["rise"] == [2]
    monkeypatch.setenv(DR.CACHE_ENV, str(tmp_path / "shared"))
    DR.shapes(drv, corner, tmp_path / "other")
    assert (tmp_path / "shared" / "driver_typ.json").is_file() and not (tmp_path / "other").exists()
