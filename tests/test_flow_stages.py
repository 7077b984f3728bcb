"""skald.flow.stage_seconds: the wall time of each make stage from ORFS's step logs
(the flow runs every stage in one make, so a stage's time is what its logs say)."""
from __future__ import annotations

from skald import flow as F


def test_stage_seconds_sums_each_stages_logs(tmp_path):
    (tmp_path / "1_1_yosys_canonicalize.log").write_text("x\nElapsed time: 0:00.12[h:]min:sec. CPU time\n")
    (tmp_path / "1_synth.log").write_text("Elapsed time: 0:00.50[h:]min:sec.\n")
    (tmp_path / "5_1_grt.log").write_text("Elapsed time: 1:02.25[h:]min:sec.\n")
    (tmp_path / "5_2_route.log").write_text("Elapsed time: 1:00:01.5[h:]min:sec.\n")
    (tmp_path / "notes.log").write_text("Elapsed time: 9:99.0\n")          # no stage number
    got = F.stage_seconds(tmp_path)
    assert list(got) == ["synth", "route"]
    assert abs(got["synth"] - 0.62) < 1e-9
    assert abs(got["route"] - (62.25 + 3601.5)) < 1e-9


def test_a_stage_without_logs_is_absent(tmp_path):
    (tmp_path / "2_1_floorplan.log").write_text("no time here\n")
    assert F.stage_seconds(tmp_path) == {}
    assert F.stage_seconds(tmp_path / "missing") == {}
