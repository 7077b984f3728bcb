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


# ------------------------------------------------------------------ the routed block's STA inputs
SPEF = "*SPEF \"IEEE 1481-1998\"\n*D_NET n1 0.00123\n*CONN\n*I u1:X O\n*CAP\n1 n1 0.00123\n*END\n"


def _results(tmp_path, sdc=True, spef=SPEF):
    res = tmp_path / "results"
    res.mkdir()
    if sdc:
        (res / "6_final.sdc").write_text("create_clock -name vclk -period 2\n")
    if spef is not None:
        (res / "6_final.spef").write_text(spef)
    return res


def test_sta_reads_the_routed_sdc_and_spef(tmp_path):
    """The routed block's STA script reads the results folder's SDC and SPEF, never
    the committed SDC, never without parasitics."""
    res = _results(tmp_path)
    tcl = F.sta_tcl(res, tmp_path / "typ.lib", res / "6_final.v")
    assert f"read_sdc {res / '6_final.sdc'}" in tcl and f"read_spef {res / '6_final.spef'}" in tcl
    assert F.SPEC["flow"]["sdc"] not in tcl


def test_sta_without_sdc_or_parasitics_fails(tmp_path):
    """No SDC, no SPEF, or a SPEF with no net's parasitics: the STA cannot run and says why."""
    import pytest
    for name, kw, why in (("nosdc", {"sdc": False}, r"no SDC of the routed design"),
                          ("nospef", {"spef": None}, r"no parasitics of the routed design \(no SPEF"),
                          ("empty", {"spef": "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"skald_block\"\n"},
                           r"holds no net's parasitics \(no \*D_NET section\)"),
                          ("neither", {"sdc": False, "spef": None}, r"no SDC .*; no parasitics")):
        d = tmp_path / name
        d.mkdir()
        res = _results(d, **kw)
        with pytest.raises(F.FlowError, match=r"the routed block's STA cannot run: .*" + why):
            F.sta_tcl(res, d / "typ.lib", res / "6_final.v")
