"""skald.drc.reports_alone: after a DRC run with the layouts apart, each layout the run
gave items to (every one, when the run has a problem) is DRC'd again on its own for a
report of its own, and a run alone that finds other items than the run apart gave it
says so.  The kit's run is replaced here by a stand-in that returns set counts (the
real run apart is tested in test_drc_apart.py)."""
from __future__ import annotations

from pathlib import Path

from skald import drc


def _fake(counts: dict[str, dict[str, int]], calls: list):
    def run(gds, top, run_dir, *a, **k):
        calls.append(top)
        return drc.DrcResult(top, Path(run_dir), counts=dict(counts.get(top, {})))
    return run


def _per(counts: dict[str, dict[str, int]], problems=()):
    return {c: drc.DrcResult(c, Path("apart"), counts=dict(n), problems=list(problems))
            for c, n in counts.items()}


def test_only_a_layout_with_items_is_run_again(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(drc, "run_drc", _fake({"b": {"M1.b": 2}}, calls))
    per = _per({"a": {}, "b": {"M1.b": 2}, "c": {}})
    got = drc.reports_alone({c: (tmp_path / f"{c}.gds", c) for c in per}, per, tmp_path)
    assert calls == ["b"]
    assert list(got) == ["b"] and got["b"].counts == {"M1.b": 2} and not got["b"].problems


def test_a_clean_run_runs_nothing_again(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(drc, "run_drc", _fake({}, calls))
    per = _per({"a": {}, "b": {}})
    whole = drc.DrcResult("top", tmp_path)
    assert drc.reports_alone({c: (tmp_path / f"{c}.gds", c) for c in per}, per, tmp_path, whole) == {}
    assert calls == []


def test_other_items_alone_are_a_problem(monkeypatch, tmp_path):
    """The run alone finds a rule the run apart did not give the layout (and misses the
    one it gave): its result says both counts; the verdict stays the run apart's."""
    calls = []
    monkeypatch.setattr(drc, "run_drc", _fake({"b": {"M2.b": 1}}, calls))
    per = _per({"a": {}, "b": {"M1.b": 1}})
    got = drc.reports_alone({c: (tmp_path / f"{c}.gds", c) for c in per}, per, tmp_path)
    assert len(got["b"].problems) == 1
    assert "M1.b=1" in got["b"].problems[0] and "M2.b=1" in got["b"].problems[0]
    assert not per["b"].ok


def test_a_run_with_a_problem_runs_every_layout_again(monkeypatch, tmp_path):
    """An item the run apart could give to no layout (or a deck that did not complete):
    every layout gets a run of its own, in order."""
    calls = []
    monkeypatch.setattr(drc, "run_drc", _fake({"b": {"M1.b": 1}}, calls))
    per = _per({"a": {}, "b": {}}, problems=["M1.b item at (0,0;1,1) in x lies in no cell's frame"])
    whole = drc.DrcResult("top", tmp_path, problems=list(per["a"].problems))
    got = drc.reports_alone({c: (tmp_path / f"{c}.gds", c) for c in per}, per, tmp_path, whole)
    assert calls == ["a", "b"]
    assert not got["a"].problems
    assert got["b"].problems and "no item" in got["b"].problems[0]
