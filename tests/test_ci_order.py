"""The spec's CI order (skald.ci.run_stages): the central cells first through every
per-cell step, the other cells only after every step of the first stage passed."""
from __future__ import annotations

import os
import re

import pytest

from skald import ci
from skald import cells as D
from skald.spec import CELL_KINDS, load_spec


def _ctx(tmp_path):
    return ci.Ctx(tmp_path / "ci", 2)


def test_every_definition_has_a_kind_the_spec_knows():
    kinds = {cd.name: cd.kind for cd in D.library()}
    assert set(kinds.values()) <= set(CELL_KINDS)
    central = set(load_spec()["ci"]["central_kinds"])
    # the spec's central cells: the C-elements, the dual-rail family, the pipeline stages
    assert ci.part_names("central") == {n for n, k in kinds.items() if k in central}
    assert ci.part_names("rest") == set(kinds) - ci.part_names("central")
    assert ci.part_names("central") and ci.part_names("rest")
    assert ci.part_names(None) is None
    with pytest.raises(ValueError):
        ci.part_names("middle")


def test_kind_of_each_sort_of_definition():
    by = {cd.kind: cd for cd in D.library()}
    assert by["dual-rail"].dual is not None and by["dual-rail"].stage is None
    assert by["pipeline-stage"].stage is not None
    assert by["c-element"].sequential and by["c-element"].dual is None
    assert not by["combinational"].sequential
    assert {by[k].cls for k in ("tie", "tap", "fill")} == {"tie", "tap", "fill"}


def _seen_step(seen: dict, name: str, ok: bool = True):
    def fn(ctx):
        seen[name] = [cd.name for cd in ci.defs()]
        if not ok:
            raise ci.StepFail(f"{name} failed on purpose")
        return [f"{name}: {len(seen[name])} cells"]
    return fn


def test_each_part_takes_its_cells_and_central_ones_come_first(tmp_path):
    seen: dict = {}
    steps = [ci.Step("a", "a", _seen_step(seen, "a1"), cells="central"),
             ci.Step("whole", "w", _seen_step(seen, "w")),
             ci.Step("a", "a", _seen_step(seen, "a2"), stage=2, cells="rest")]
    ok, lines = ci.run_stages(steps, _ctx(tmp_path))
    assert ok
    assert set(seen["a1"]) == ci.part_names("central")
    assert set(seen["a2"]) == ci.part_names("rest")
    every = seen["w"]
    assert set(every) == {cd.name for cd in D.library()}
    n = len(seen["a1"])
    assert set(every[:n]) == ci.part_names("central")          # the central cells first
    assert re.match(r"stage 1 \(.*\): 2 steps, passed \(", lines[0])
    assert re.match(r"stage 2 \(.*\): 1 steps, passed .*; started after stage 1 passed$", lines[1])
    # the scope is the step's own: none is left behind in the thread
    assert ci.scope() is None


@pytest.mark.parametrize("which", ["central part", "whole step"])
def test_a_failure_in_the_first_stage_ends_the_run(tmp_path, which):
    seen: dict = {}
    steps = [ci.Step("a", "a", _seen_step(seen, "a1", ok=which != "central part"), cells="central"),
             ci.Step("whole", "w", _seen_step(seen, "w", ok=which != "whole step")),
             ci.Step("a", "a", _seen_step(seen, "a2"), stage=2, cells="rest"),
             ci.Step("lib", "l", _seen_step(seen, "l"), stage=2)]
    ok, lines = ci.run_stages(steps, _ctx(tmp_path))
    assert not ok
    assert "a2" not in seen and "l" not in seen                 # stage 2 never started
    failed = "a[central]" if which == "central part" else "whole"
    assert steps[2].ok is False and steps[3].ok is False
    assert steps[2].lines == [f"not run: stage 1 failed ({failed})"]
    assert "FAILED" in lines[0]
    assert lines[1].endswith(f"not run, stage 1 failed in {failed}")


def test_a_failure_in_the_second_stage_fails_the_run(tmp_path):
    seen: dict = {}
    steps = [ci.Step("a", "a", _seen_step(seen, "a1"), cells="central"),
             ci.Step("a", "a", _seen_step(seen, "a2", ok=False), stage=2, cells="rest")]
    ok, lines = ci.run_stages(steps, _ctx(tmp_path))
    assert not ok and "FAILED" in lines[1]


@pytest.mark.parametrize("first, second, want", [(True, True, True), (True, False, False),
                                                  (False, True, False), (None, True, False)])
def test_a_step_passes_when_each_of_its_parts_passed(first, second, want):
    s1 = ci.Step("x", "x", lambda c: [], cells="central", ok=first, lines=["one"])
    s2 = ci.Step("x", "x", lambda c: [], stage=2, cells="rest", ok=second, lines=["two"])
    m = ci.merged([s1, s2])
    assert m["x"] == (want, ["one", "two"])
    # in both orders
    assert ci.merged([s2, s1])["x"] == (want, ["two", "one"])


def test_workers_are_the_cores_found():
    assert ci.cores() == len(os.sched_getaffinity(0))
    a = ci.main.__code__      # the default of --workers is cores(): read from the parser
    assert "cores" in a.co_names


def test_every_per_cell_step_runs_in_both_stages_and_stage_two_needs_no_stage_one_step():
    by: dict = {}
    for s in ci.STEPS:
        by.setdefault(s.name, []).append(s)
    for name, parts in by.items():
        if any(p.cells for p in parts):
            assert sorted(p.cells for p in parts) == ["central", "rest"], name
            assert [p.stage for p in sorted(parts, key=lambda p: p.cells)] == [1, 2], name
    names1 = {s.name for s in ci.STEPS if s.stage == 1}
    for s in ci.STEPS:
        if s.stage == 2:
            assert not set(s.deps) & (names1 - {x.name for x in ci.STEPS if x.stage == 2}), s.key
    # the routed block is in the first stage
    assert {s.stage for s in ci.STEPS if s.name == "flow"} == {1}


def test_the_unit_step_sees_none_of_the_runs_shared_recordings(monkeypatch, tmp_path):
    for k in ci.SHARED_ENV:
        monkeypatch.setenv(k, "/nowhere/shared")
    code = "import os; print([os.environ.get(k) for k in %r])" % (ci.SHARED_ENV,)
    p = ci.run([ci.PY, "-c", code], tmp_path / "unit.log", drop=ci.SHARED_ENV)
    assert p.stdout.strip() == str([None] * len(ci.SHARED_ENV))
    p = ci.run([ci.PY, "-c", code], tmp_path / "other.log")   # other steps' commands do see them
    assert p.stdout.strip() == str(["/nowhere/shared"] * len(ci.SHARED_ENV))
    src = ci.s_unit.__code__.co_names
    assert "SHARED_ENV" in src


@pytest.mark.parametrize("omp", ["1", None])
def test_make_runs_as_many_jobs_as_the_cores_it_may_use(omp):
    """The Makefile's JOBS (what make test gives CI as --workers): the cores of this
    process's affinity, whatever OMP_NUM_THREADS says (GNU nproc obeys it)."""
    import subprocess
    env = {k: v for k, v in os.environ.items() if k not in ("OMP_NUM_THREADS", "OMP_THREAD_LIMIT", "JOBS",
                                                            "MAKEFLAGS")}
    if omp:
        env["OMP_NUM_THREADS"] = omp
    root = ci.ROOT
    p = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(root), "jobs"], env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert int(p.stdout.strip()) == len(os.sched_getaffinity(0))
