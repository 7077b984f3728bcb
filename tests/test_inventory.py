"""skald.inventory: the spec inventory against UNMET.md, a run's steps and pytest's report.

The committed cases in tests/cases/inventory/ (each file's first line says what it is):
mini.toml with mini_unmet.md passes over the scratch library LIB; every bad_*.toml (with
mini_unmet.md) and every unmet_*.md (with mini.toml) must fail; junit_*.xml are pytest
reports judged against mini_unmet.md's one failing-case row."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from skald import inventory as I
from skald.ci import step_names

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "inventory"
LIB = {"scr_a_1": "logic", "scr_b_1": "logic", "scr_fill_1": "fill"}
STEP_NAMES = ["views", "drc", "lvs"]
LINES = {"views": ["scr_a_1: LEF written", "scr_b_1: LEF written"],
         "drc": ["DRC scr_a_1: clean", "DRC scr_b_1: clean"], "lvs": ["LVS scr_a_1: match"]}


def judge(inv="mini.toml", unmet="mini_unmet.md", results=None):
    return I.check(results, STEP_NAMES, CASES / inv, CASES / unmet, LIB)


def ran(**change):
    r = {s: (True, list(ls)) for s, ls in LINES.items()}
    r.update(change)
    return r


# ------------------------------------------------------------------ the committed inventory
def test_committed_inventory_and_unmet_agree():
    ok, lines = I.check(None, step_names())
    assert ok, "\n".join(lines)
    entries = I.load()
    assert I.counts(entries)["built"] > 0 and I.counts(entries)["unmet"] > 0
    # every kind of the spec's items is there
    assert {e.kind for e in entries} == set(I.KINDS)


def test_committed_unmet_rows_are_named_and_well_formed():
    rows = I.parse_unmet()
    named = {e.row for e in I.load() if e.status == "unmet"}
    assert {r.id for r in rows if not r.case} == named


# ------------------------------------------------------------------ static
def test_mini_passes():
    ok, lines = judge()
    assert ok, lines
    assert lines[0].startswith("inventory: 8 entries, 4 built, 4 unmet")
    assert lines[1] == "UNMET.md: 3 rows (1 failing test cases)"


@pytest.mark.parametrize("case,says", [
    ("bad_row_missing.toml", "UNMET.md has no row frames"),
    ("bad_step.toml", "proof step 'drcc' is not a CI step"),
    ("bad_cell.toml", "cell scr_fill_2 is not in the library"),
    ("bad_uncovered.toml", "library cell scr_b_1: no cell entry"),
    ("bad_built_no_proof.toml", "names the CI steps that prove it"),
    ("bad_status.toml", "is not built or unmet"),
    ("bad_syntax.toml", "cannot be read"),
    ("bad_dup.toml", "id used twice"),
    ("bad_regex.toml", "regex '^DRC (scr_a_1: clean': missing )"),
    ("unmet_unnamed_row.md", "row mutex (line"),
    ("unmet_no_row.md", "UNMET.md has no row datasheet"),
    ("unmet_columns.md", "3 columns where the table has 4"),
    ("unmet_no_id.md", "first column is not 'id'"),
    ("unmet_dup.md", "row id frame also at line"),
    ("unmet_empty_cell.md", "an empty cell"),
])
def test_bad_case_fails(case, says):
    """Each bad inventory with mini_unmet.md, each bad UNMET.md with mini.toml."""
    ok, lines = judge(**({"inv": case} if case.endswith(".toml") else {"unmet": case}))
    assert not ok
    assert any(says in l for l in lines), lines


def test_missing_files_fail():
    assert not judge(inv="absent.toml")[0]
    assert not judge(unmet="absent.md")[0]


def test_every_case_file_is_used():
    used = {"mini.toml", "mini_unmet.md"}
    used |= {p.name for p in CASES.glob("bad_*.toml")} | {p.name for p in CASES.glob("unmet_*.md")}
    used |= {p.name for p in CASES.glob("junit_*.xml")}
    assert {p.name for p in CASES.iterdir()} == used
    assert len(list(CASES.glob("bad_*.toml"))) == 9 and len(list(CASES.glob("unmet_*.md"))) == 6


# ------------------------------------------------------------------ a run
def test_run_with_every_line_passes():
    ok, lines = judge(results=ran())
    assert ok, lines


def test_a_step_not_run_fails():
    r = ran()
    del r["lvs"]
    ok, lines = judge(results=r)
    assert not ok and any("entry cell.a: step lvs did not run" in l for l in lines)


def test_a_failed_step_fails():
    ok, lines = judge(results=ran(drc=(False, LINES["drc"])))
    assert not ok
    assert sum("step drc did not pass" in l for l in lines) == 2      # cell.a and cell.fill


def test_one_cell_of_a_per_cell_entry_missing_fails_alone():
    ok, lines = judge(results=ran(views=(True, ["scr_a_1: LEF written"])))
    probs = [l for l in lines if "PROBLEM" in l]
    assert not ok and len(probs) == 1
    assert "view.lef.scr_b_1: step views printed no line" in probs[0]


def test_a_line_elsewhere_in_the_step_does_not_prove_another_cell():
    # the regex is anchored and escaped per cell: scr_a_1's line is no proof of scr_b_1's
    ok, _ = judge(results=ran(views=(True, ["scr_a_1: LEF written", "xscr_b_1: LEF written"])))
    assert not ok


def test_per_cell_classes_and_expansion():
    entries = I.load(CASES / "mini.toml", LIB)
    ids = {e.id for e in entries}
    assert {"view.lef.scr_a_1", "view.lef.scr_b_1"} <= ids and "view.lef.scr_fill_1" not in ids
    assert {"view.datasheet.scr_a_1", "view.datasheet.scr_b_1", "view.datasheet.scr_fill_1"} <= ids


# ------------------------------------------------------------------ failing test cases

def rows():
    return I.parse_unmet(CASES / "mini_unmet.md")


@pytest.mark.parametrize("case", ["junit_ok.xml", "junit_listed_error.xml"])
def test_listed_failing_case_passes_the_step(case):
    lines, probs = I.judge_cases(CASES / case, rows())
    assert probs == []
    assert "  failing as UNMET.md lists: tests/test_scr.py::test_listed" in lines


@pytest.mark.parametrize("case,says", [
    ("junit_listed_passes.xml", "tests/test_scr.py::test_listed: passes, and UNMET.md still lists it"),
    ("junit_listed_absent.xml", "UNMET.md row tests/test_scr.py::test_listed: no such test case ran"),
    ("junit_unlisted_fails.xml", "tests/test_scr.py::test_b[x1]: failed, and UNMET.md has no row"),
    ("junit_unlisted_error.xml", "tests/test_scr.py::TestKind::test_k: error, and UNMET.md has no row"),
    ("junit_skipped.xml", "tests/test_scr.py::test_b[x1]: skipped"),
    ("junit_no_cases.xml", "no test case in the report"),
    ("junit_garbled.xml", "not readable as XML"),
    ("junit_absent.xml", "pytest wrote no JUnit report"),
])
def test_case_verdict_fails(case, says):
    _, probs = I.judge_cases(CASES / case, rows())
    assert len(probs) == 1 and says in probs[0], probs


def test_no_rows_and_a_failure_fails():
    _, probs = I.judge_cases(CASES / "junit_ok.xml", [])
    assert probs == ["tests/test_scr.py::test_listed: failed, and UNMET.md has no row for it"]


# ------------------------------------------------------------------ in skald.ci
def test_ci_fails_when_a_built_entrys_step_did_not_run(tmp_path, monkeypatch, capsys):
    """skald.ci.main judges the committed inventory after its steps: with two steps that
    pass and none of the others, the inventory fails the run, and UNMET.md's row count
    ends the output."""
    from skald import ci
    monkeypatch.setenv("SKALD_DRIVER_CACHE", str(tmp_path / "driver"))
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setenv("SKALD_RUN_COMMAND", "pytest tests/test_inventory.py")
    fake = [ci.Step("kit", "fake kit", lambda c: ["python 3.11.0 (fake)"]),
            ci.Step("xor", "fake xor", lambda c: ["1 pairs, none equal"])]
    monkeypatch.setattr(ci, "STEPS", fake)
    assert ci.main(["--out", str(tmp_path / "ci")]) == 1
    out = capsys.readouterr().out
    assert re.search(r"^FAIL +[0-9.]+ s  inventory ", out, re.M)
    assert re.search(r"^PASS +[0-9.]+ s  kit ", out, re.M)
    assert "entry check.drc-array: step drc-array did not run" in out
    n = len(I.parse_unmet())
    assert out.rstrip().splitlines()[-2] == f"UNMET.md: {n} rows not met (0 of them failing test cases)"
    assert out.rstrip().splitlines()[-1] == "CI: RED"
