"""The gate registry and its committed cases (the parts that need no kit tool)."""
from pathlib import Path

import pytest

from skald import gates


def test_cases_without_tools_all_right():
    rep = gates.run(None, Path("unused"))
    assert rep.results and rep.ok, "\n".join(rep.lines())


def test_coverage_finds_a_missing_case(tmp_path):
    src = gates.CASES / "tolerance.tsv"
    lines = src.read_text().splitlines()
    drop = next(i for i, l in enumerate(lines) if l.startswith("liberty\tleakage\tbelow\trel")
                and l.endswith("fail"))
    (tmp_path / "t.tsv").write_text("\n".join(lines[:drop] + lines[drop + 1:]) + "\n")
    # with the cases of the tolerance gates that have tables of their own
    missing = gates.coverage(gates.tolerance_cases(tmp_path / "t.tsv") + gates.hold_cases()
                             + gates.diffusion_cases())
    assert missing == ["gate liberty: no fail case for leakage below (rel)"]


def test_a_case_with_the_wrong_expectation_is_reported(tmp_path):
    src = gates.CASES / "tolerance.tsv"
    text = src.read_text().replace("0.1247029\tfail", "0.1247029\tpass", 1)
    (tmp_path / "t.tsv").write_text(text)
    res = gates.tolerance_cases(tmp_path / "t.tsv")
    bad = [r for r in res if not r.ok]
    assert len(bad) == 1 and bad[0].case.startswith("delay above rel")


def test_malformed_case_names_file_and_line(tmp_path):
    f = tmp_path / "t.tsv"
    f.write_text("# header\nliberty\tdelay\tabove\n")
    with pytest.raises(gates.CaseError, match=r"t\.tsv:2: expected 7 fields"):
        gates.tolerance_cases(f)


def test_case_edit_must_hit_exactly_one_value(tmp_path):
    f = tmp_path / "t.tsv"
    f.write_text("liberty\tdelay\tabove\trel\t0.999999\t1.0\tfail\n")
    with pytest.raises(gates.CaseError, match="occurs 0 times"):
        gates.tolerance_cases(f)
