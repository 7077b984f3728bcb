"""spec.toml and skald.spec: the spec loads and validates with file:line
errors, the producers read it, every consumer agrees with it, every spec
value is compared with a consumer, every committed case (one value changed)
is caught (run in CI's step spec, not here), and the runner itself reports a case that
is not caught.
A few seconds; OpenSTA runs once on the script skald.sta writes."""
from __future__ import annotations

import copy
import subprocess
from pathlib import Path

import pytest

from skald import spec as S
from skald.sta import sdc_commands, sta_script, write_sta_script

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def spec():
    return S.load_spec()


# ------------------------------------------------------------------ the file

def test_spec_has_the_corners_and_values(spec):
    assert S.built_corners(spec) == ["typ", "slow"]
    assert spec["corners"]["typ"]["section"] == "mos_tt" and spec["corners"]["slow"]["section"] == "mos_ss"
    assert spec["corners"]["fast"]["built"] is False
    assert spec["corners"]["typ"]["rc"] == spec["corners"]["slow"]["rc"] == "nominal"
    assert spec["derate"] == {"early": 1.0, "late": 1.0}
    assert spec["limits"] == {"max_transition_ns": 0.32, "max_capacitance_pf": 0.032}
    assert spec["ring"] == {"stages": 8.0, "max_model_error_pct": 5.0, "target_fo4": 8.0,
                            "target_corner": "typ", "hold_pct": 10.0, "diffusion_tolerance_pct": 1.0,
                            "bench_min_ps": 20.0, "bench_max_ps": 400.0, "bench_rail_diff_pct": 5.0}
    assert spec["balance"] == {"target_pct": 0.05, "level_tol_pct": 5.0, "still_tol_pct": 1.0}
    assert spec["fo4"] == {"settle_pct": 10.0}
    assert spec["dual_timing"] == {"code_spread_target_pct": 2.0}
    assert spec["symmetry"] == {"codes_pct": 0.5, "mirror_dual_pct": 10.0, "mirror_stage_pct": 5.0}
    assert spec["char"] == {"level_margin_pct": 10.0, "walk_check_pct": 95.0}
    assert spec["ci"] == {"central_kinds": ["c-element", "dual-rail", "pipeline-stage"],
                          "tool_guard_minutes": 60.0}
    assert spec["libcheck"] == {"table_points": [["first", "first"], ["first", "last"], ["last", "first"],
                                                 ["last", "last"], ["centre", "centre"]],
                                "settled_high_pct": 90.0, "settled_low_pct": 10.0, "order_min_pct": 3.0}
    assert len(S.leaves(spec)) == 74


def test_producers_read_the_spec(spec):
    from skald import postlayout, views
    from skald.char.corners import CORNERS
    assert set(CORNERS) == set(spec["corners"])
    for name, c in spec["corners"].items():
        k = CORNERS[name]
        assert (k.section, k.voltage, k.temperature, k.process, k.lib_name) == \
            (c["section"], c["voltage_v"], c["temperature_c"], c["process"], c["liberty"]), name
    assert views.CORNER_NAMES == tuple(S.built_corners(spec))
    assert views.SLEWS == spec["tables"]["slews_ns"]
    assert views.LOADS_FF == pytest.approx([x * 1000 for x in spec["tables"]["loads_pf"]], rel=1e-12)
    assert postlayout.KIT_LIBS == {c: spec["corners"][c]["kit_liberty"] for c in S.built_corners(spec)}
    # Corner.as_dict keeps the keys the char JSON and the Liberty writer use
    assert set(CORNERS["typ"].as_dict()) == {"name", "section", "voltage", "temperature", "process", "lib_name"}


def test_liberty_naming_rule():
    assert S.liberty_name("typ", 1.2, 25.0) == "skald_typ_1p20V_25C"
    assert S.liberty_name("fast", 1.32, -40.0) == "skald_fast_1p32V_m40C"


def _line(text: str, s: str) -> int:
    return text[:text.index(s)].count("\n") + 1


@pytest.mark.parametrize("old, new, at, what", [
    ("voltage_v = 1.20", "voltage_v = 1.20 1", "voltage_v = 1.20", "(at line {n}"),
    ("voltage_v = 1.20", 'voltage_v = "1.2"', "voltage_v = 1.20", ":{n}: [corners.typ] voltage_v must be a number"),
    ("voltage_v = 1.20", "volts = 1.20", "voltage_v = 1.20", ":{n}: unknown key 'volts'"),
    ('section = "mos_tt"\n', "", "[corners.typ]", ":{n}: [corners.typ] lacks section"),
    ('rc = "nominal"\n', 'rc = "hot"\n', 'rc = "nominal"', ":{n}: corners.typ.rc = 'hot' names no [rc.hot]"),
    ("[derate]", "[derates]", "[derate]", ":{n}: unknown table [derates]"),
    ("slews_ns = [0.02, 0.08, 0.32]", "slews_ns = [0.02, 0.32, 0.08]", "slews_ns", ":{n}: tables.slews_ns must"),
    # [ci] central_kinds: a kind no cell can be, a kind twice, an empty list, not strings
    ('central_kinds = ["c-element", "dual-rail", "pipeline-stage"]',
     'central_kinds = ["c-element", "dual-rail", "pipeline"]', "central_kinds", ":{n}: ci.central_kinds must"),
    ('central_kinds = ["c-element", "dual-rail", "pipeline-stage"]',
     'central_kinds = ["c-element", "dual-rail", "c-element"]', "central_kinds", ":{n}: ci.central_kinds must"),
    ('central_kinds = ["c-element", "dual-rail", "pipeline-stage"]', 'central_kinds = []', "central_kinds",
     ":{n}: [ci] central_kinds must be a list of strings"),
    ('central_kinds = ["c-element", "dual-rail", "pipeline-stage"]', 'central_kinds = [1, 2]', "central_kinds",
     ":{n}: [ci] central_kinds must be a list of strings"),
    # [ci] tool_guard_minutes: zero, less, not a number, missing
    ("tool_guard_minutes = 60", "tool_guard_minutes = 0", "tool_guard_minutes",
     ":{n}: ci.tool_guard_minutes must be positive"),
    ("tool_guard_minutes = 60", "tool_guard_minutes = -1", "tool_guard_minutes",
     ":{n}: ci.tool_guard_minutes must be positive"),
    ("tool_guard_minutes = 60", 'tool_guard_minutes = "60"', "tool_guard_minutes",
     ":{n}: [ci] tool_guard_minutes must be a number"),
    ("tool_guard_minutes = 60\n", "", "[ci]", ":{n}: [ci] lacks tool_guard_minutes"),
])
def test_bad_spec_names_file_line_key(tmp_path, old, new, at, what):
    text = S.SPEC_PATH.read_text()
    assert old in text
    want = what.format(n=_line(text, at))
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(S.SpecError) as e:
        S.load_spec(p)
    msg = str(e.value)
    assert msg.startswith(str(p)) and want in msg, msg
    # the check reports it as its one problem instead of raising
    probs = S.check(ROOT, p)
    assert len(probs) == 1 and want in probs[0], probs


def test_tool_guard_reader_takes_any_positive_value(tmp_path):
    """[ci] tool_guard_minutes just inside the reader's gate (a hundredth of a minute)
    is read as it is; zero and less fail (test_bad_spec_names_file_line_key).  The
    check then finds it differs from what skald.tool uses."""
    text = S.SPEC_PATH.read_text()
    p = tmp_path / "spec.toml"
    p.write_text(text.replace("tool_guard_minutes = 60", "tool_guard_minutes = 0.01", 1))
    assert S.load_spec(p)["ci"]["tool_guard_minutes"] == 0.01
    from skald import tool
    assert tool.guard_seconds() == 60.0 * S.load_spec()["ci"]["tool_guard_minutes"]


FIVE = '[["first", "first"], ["first", "last"], ["last", "first"], ["last", "last"], ["centre", "centre"]]'


@pytest.mark.parametrize("value, what", [
    # just inside: the four corners and the centre, in any order, and more points
    ('[["centre", "centre"], ["last", "last"], ["last", "first"], ["first", "last"], ["first", "first"]]', None),
    (FIVE[:-1] + ', ["first", "centre"], ["centre", "last"]]', None),
    # just past: an unknown position (on either index), each corner missing, the centre
    # missing, a point named twice, an empty set, a point that is no pair
    (FIVE.replace('["centre", "centre"]', '["middle", "centre"]'), "names 'middle': a position is one of"),
    (FIVE.replace('["centre", "centre"]', '["centre", "mid"]'), "names 'mid': a position is one of"),
    (FIVE.replace('["first", "first"], ', ''), "lacks the corner ['first', 'first']"),
    (FIVE.replace('["first", "last"], ', ''), "lacks the corner ['first', 'last']"),
    (FIVE.replace('["last", "first"], ', ''), "lacks the corner ['last', 'first']"),
    (FIVE.replace(', ["last", "last"]', ''), "lacks the corner ['last', 'last']"),
    (FIVE.replace(', ["centre", "centre"]', ''), "lacks the centre ['centre', 'centre']"),
    (FIVE[:-1] + ', ["last", "last"]]', "names the point ['last', 'last'] twice"),
    ("[]", "is empty"),
    ('[["first", "first", "last"]]', "must be a list of [index_1, index_2] position pairs"),
])
def test_table_points_gate(tmp_path, value, what):
    """[libcheck] table_points: the reader passes a set of the four corners and the
    centre (and a larger one) and fails, naming file, line and key, an unknown
    position, a set without one of the corners or the centre, a point twice, an empty
    set; the check reports it as its one problem."""
    text = S.SPEC_PATH.read_text()
    old = "table_points = " + FIVE
    assert old in text
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, "table_points = " + value, 1))
    if what is None:
        assert S.load_spec(p)["libcheck"]["table_points"] == [list(x) for x in eval(value)]
        return
    with pytest.raises(S.SpecError) as e:
        S.load_spec(p)
    msg = str(e.value)
    n = _line(text, "table_points = ")
    assert msg.startswith(f"{p}:{n}: ") and what in msg, msg
    assert "libcheck.table_points" in msg or "[libcheck] table_points" in msg, msg
    probs = S.check(ROOT, p)
    assert len(probs) == 1 and what in probs[0], probs


@pytest.mark.parametrize("n, first, centre, last", [(1, 0, 0, 0), (2, 0, 1, 1), (3, 0, 1, 2), (4, 0, 2, 3),
                                                    (7, 0, 3, 6), (8, 0, 4, 7)])
def test_table_positions(n, first, centre, last):
    """first, centre (n // 2: of an even length the upper middle, the characterizer's
    middle point) and last, as the spec reads them and as skald.libcheck resolves them."""
    from skald.libcheck import points as LP
    assert [S.table_index(x, n) for x in ("first", "centre", "last")] == [first, centre, last]
    assert [LP.index_of(x, n) for x in ("first", "centre", "last")] == [first, centre, last]
    for bad in ("middle", "First"):
        with pytest.raises(ValueError):
            S.table_index(bad, n)
        with pytest.raises(ValueError):
            LP.index_of(bad, n)
    with pytest.raises(ValueError):
        S.table_index("first", 0)


def test_table_points_index_order():
    """index_1 positions read against index_1's length, index_2 against index_2's, in
    both orders of unequal lengths: a swap of the two is caught."""
    from skald.libcheck import points as LP
    pts = [["first", "last"], ["last", "first"], ["centre", "centre"]]
    assert S.table_points(pts, 2, 5) == [(0, 4), (1, 0), (1, 2)]
    assert S.table_points(pts, 5, 2) == [(0, 1), (2, 1), (4, 0)]
    assert LP.bench_points(2, 5, pts) == S.table_points(pts, 2, 5)
    assert LP.bench_points(5, 2, pts) == S.table_points(pts, 5, 2)
    # the spec's set on today's 3 x 3 tables: the four corners and the centre
    assert LP.bench_points(3, 3) == [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]
    # in a 2 x 2 table the centre is a corner: four points, each once; in a 4 x 4 the
    # upper middle
    assert LP.bench_points(2, 2) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert LP.bench_points(4, 4) == [(0, 0), (0, 3), (2, 2), (3, 0), (3, 3)]


def test_table_points_consumer_compared(spec):
    """The check compares the indices skald.libcheck simulates with the spec's set: a
    spec with a point more, or one that the consumer reads otherwise, is a problem."""
    s2 = copy.deepcopy(spec)
    s2["libcheck"]["table_points"] = spec["libcheck"]["table_points"] + [["first", "centre"]]
    probs = S.check(spec=s2)
    assert all(p.startswith("libcheck.table_points: spec ") and "skald.libcheck.points.bench_points(" in p
               for p in probs), probs
    assert [p.split("bench_points(")[1].split(")")[0] for p in probs] == ["3, 3", "4, 4", "7, 7", "2, 5"], probs


def test_missing_spec_file(tmp_path):
    with pytest.raises(S.SpecError, match="cannot read the spec"):
        S.load_spec(tmp_path / "none.toml")


def test_edit_spec_text_changes_one_value(spec):
    text = S.SPEC_PATH.read_text()
    new = S.edit_spec_text(text, "corners.slow.voltage_v", 1.1)
    s2 = S.parse_spec(new)
    assert s2["corners"]["slow"]["voltage_v"] == 1.1 and s2["corners"]["typ"]["voltage_v"] == 1.2
    assert [k for k in S.leaves(spec) if S.get(spec, k) != S.get(s2, k)] == ["corners.slow.voltage_v"]
    with pytest.raises(S.SpecError):
        S.edit_spec_text(text, "corners.slow.volts", 1.1)


# ------------------------------------------------------------------ readers

def test_tcl_commands_reads_sdc_forms():
    text = ('# comment\ncreate_clock -name vclk -period 2.0000 \n'
            'set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {a0}]\n'
            'set_load -pin_load 0.0080 [get_ports {y}]; set_timing_derate -late \\\n 1.05\n')
    cmds = S.tcl_commands(text, "x.sdc")
    assert [c[1][0] for c in cmds] == ["create_clock", "set_input_delay", "set_load", "set_timing_derate"]
    assert cmds[0][0] == 2 and cmds[3][1] == ["set_timing_derate", "-late", "1.05"]
    opts, pos = S._options("set_input_delay", cmds[1][1][1:])
    assert pos == ["0.0000", "[get_ports {a0}]"] and S._clock_ref(opts["-clock"]) == "vclk"
    with pytest.raises(S.ReadError, match="x.sdc:1: unclosed"):
        S.tcl_commands("set_load 1 [all_outputs\n", "x.sdc")


def test_make_vars_order_and_functions():
    design = "D := $(dir $(lastword $(MAKEFILE_LIST)))\nexport A ?= design\nexport SDC = $(D)x.sdc\n"
    plat = "export A ?= platform\nexport B = $(PLATFORM_DIR)/lib/x.lib \\\n  y.lib\nexport C = $(B)\n"
    v = S.make_vars([("d.mk", design, "/r/flow/config.mk"), ("p.mk", plat, "/p/config.mk")],
                    {"PLATFORM_DIR": "/p"})
    assert v["A"] == ("design", "d.mk:2")          # ?= in the platform does not override
    assert v["SDC"][0] == "/r/flow/x.sdc"
    assert v["C"][0].split() == ["/p/lib/x.lib", "y.lib"]
    with pytest.raises(S.ReadError, match="p.mk:1"):
        S.make_vars([("p.mk", "ifeq ($(X),1)\n", "/p.mk")], {})


# ------------------------------------------------------------------ STA scripts

def test_sta_script_from_spec(spec, tmp_path):
    t = sta_script("slow")
    assert f"read_liberty {ROOT / 'lib' / 'skald_slow_1p08V_125C.lib'}" in t
    for c in sdc_commands(spec):
        assert c in t
    assert "set_load 0.008 [all_outputs]" in t and "set_input_transition 0.08 [all_inputs]" in t
    t2 = sta_script("typ", sdc=Path("/x/6_final.sdc"), spef=Path("/x/6_final.spef"))
    assert "read_sdc /x/6_final.sdc" in t2 and "set_load" not in t2 and "read_spef /x/6_final.spef" in t2
    with pytest.raises(ValueError, match="no corner 'ff'"):
        sta_script("ff")
    s2 = copy.deepcopy(spec)
    s2["sdc"]["clock_virtual"] = False
    with pytest.raises(ValueError, match="clock_virtual"):
        sdc_commands(s2)


def test_sta_script_runs_in_opensta(tmp_path):
    p = write_sta_script(tmp_path / "sta_typ.tcl", "typ")
    r = subprocess.run(["sta", "-no_init", "-exit", str(p)], capture_output=True, text=True, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "data arrival time" in out, out
    assert not [l for l in out.splitlines() if l.startswith(("Error", "Warning"))], out
    assert "clocked by vclk" in out


# ------------------------------------------------------------------ the check

# the repository against spec.toml (every value compared with a consumer, every consumer
# agreeing) is CI's step spec (skald.spec.compare); here the check's verdicts on copies


def test_value_compared_with_nothing_fails(spec):
    s2 = copy.deepcopy(spec)
    s2["rc"]["max_c"] = {"magic_style": "ngspice(hrhc)", "orfs_rcx_rules": "rcx_patterns.rules"}
    probs = S.check(spec=s2)
    assert probs == ["rc.max_c.magic_style: spec value compared with no consumer",
                     "rc.max_c.orfs_rcx_rules: spec value compared with no consumer"], probs


def test_corner_unknown_to_the_characterizer_fails(spec):
    s2 = copy.deepcopy(spec)
    s2["corners"]["ss2"] = dict(spec["corners"]["fast"], liberty="skald_ss2_1p32V_m40C")
    probs = S.check(spec=s2)
    assert any(p.startswith("corners.ss2.section: spec 'mos_ff', skald.char.corners.CORNERS (no such corner)")
               for p in probs), probs


def test_stray_committed_liberty_fails(tmp_path):
    root = tmp_path / "repo"
    for d in ("lib", "flow"):
        (root / d).mkdir(parents=True)
        for f in (ROOT / d).iterdir():
            (root / d / f.name).write_bytes(f.read_bytes())
    assert S.check(root) == []
    (root / "lib" / "skald_fast_1p32V_m40C.lib").write_text("library (x) { }\n")
    probs = S.check(root)
    assert probs and "lib/skald_fast_1p32V_m40C.lib: committed Liberty of no built corner" in probs[0], probs
    (root / "lib" / "skald_fast_1p32V_m40C.lib").unlink()
    (root / "lib" / "skald_slow_1p08V_125C.lib").unlink()
    probs = S.check(root)
    assert "corners.slow.built: spec True, lib/skald_slow_1p08V_125C.lib committed has False" in probs, probs


def test_ci_source_with_its_own_sta_constraints(tmp_path):
    """An STA script CI writes itself (not through skald.sta) is a consumer too."""
    root = tmp_path / "repo"
    for d in ("lib", "flow"):
        (root / d).mkdir(parents=True)
        for f in (ROOT / d).iterdir():
            (root / d / f.name).write_bytes(f.read_bytes())
    (root / "skald").mkdir()
    ci = root / "skald" / "ci.py"
    ci.write_text('from .sta import write_sta_script\n')
    assert S.check(root) == []
    ci.write_text('T = ["set_input_delay 0 -clock vclk [all_inputs]",\n     "set_load 0.01 [all_outputs]"]\n')
    assert S.check(root) == ["sdc.output_load_pf: spec 0.008, skald/ci.py:2 set_load has 0.01"]
    ci.write_text('T = ["set_input_delay 0 [all_inputs]"]\n')
    assert S.check(root) == ["sdc.clock_name: spec 'vclk', skald/ci.py:1 set_input_delay -clock has none"]
    ci.write_text('x = 1\nT = f"set_load {x} [all_outputs]"\n')
    assert S.check(root) == ["skald/ci.py:2: builds an SDC command at run time; STA constraints come from "
                             "skald.sta (spec.toml)"]


WRITE_SDC = """\
current_design skald_block
create_clock -name vclk -period 2.0000
set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {a0}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {y}]
set_load -pin_load 0.0080 [get_ports {y}]
set_input_transition 0.0800 [get_ports {a0}]
"""


def test_flow_run_folder(tmp_path):
    """A skald.flow run: the sta.tcl it wrote, the SDC that reads, the platform config."""
    from skald import flow as F
    run = tmp_path / "run"
    res = run / "results"
    res.mkdir(parents=True)
    (res / "6_final.sdc").write_text(WRITE_SDC)
    (res / "6_final.spef").write_text("*D_NET y 0.001\n")
    (run / "sta.tcl").write_text(F.sta_tcl(res, ROOT / "lib" / "skald_typ_1p20V_25C.lib", res / "6_final.v"))
    (run / "platform").mkdir()
    (run / "platform" / "config.mk").write_text(F.platform_config("skald_typ_1p20V_25C.lib",
                                                                  "skald_slow_1p08V_125C.lib"))
    r = S.compare(flow_run=run)
    assert r.ok, r.problems
    assert any(src.startswith(f"run {res / '6_final.sdc'}:5 set_load") for _, src, *_ in r.comparisons)
    (res / "6_final.sdc").write_text(WRITE_SDC.replace("-pin_load 0.0080", "-pin_load 0.0100"))
    probs = S.check(flow_run=run)
    assert probs == [f"sdc.output_load_pf: spec 0.008, run {res / '6_final.sdc'}:5 set_load has 0.01"], probs


# ------------------------------------------------------------------ cases

# the committed cases (tests/cases/spec/cases.toml) run once, in CI's step spec
# (skald.spec.run_cases: every case caught, every spec value with a case, the unchanged
# spec clean); here the runner on cases of the test's own


def test_runner_reports_missed_cases(tmp_path):
    p = tmp_path / "cases.toml"
    p.write_text('[[spec]]\nkey = "sdc.clock_period_ns"\nvalue = 2.0\n'          # no change: not caught
                 '[[spec]]\nkey = "sdc.no_such"\nvalue = 1.0\n'                  # invalid
                 '[[consumer]]\ndoc = "flow/skald_block.sdc"\nold = "timed."\nnew = "timed!"\n'
                 'key = "sdc.clock_period_ns"\n'                                    # a comment: not caught
                 '[[consumer]]\ndoc = "flow/skald_block.sdc"\nold = "set_max_delay"\nnew = "x"\n'
                 'key = "sdc.clock_period_ns"\n')                                   # invalid: no such text
    lines = S.run_cases(cases_path=p)
    assert lines[0].endswith("clean")
    assert lines[1] == "spec case sdc.clock_period_ns=2.0: MISSED (0 other problem(s))", lines[1]
    assert lines[2].startswith("spec case sdc.no_such=1.0: MISSED (invalid case"), lines[2]
    assert lines[3].endswith("MISSED (0 other problem(s))"), lines[3]
    assert "MISSED (invalid case" in lines[4], lines[4]
    no_case = [l for l in lines[5:] if l.endswith("MISSED (no case changes this value)")]
    assert len(no_case) == len(S.leaves(S.load_spec())) - 1     # every value but sdc.clock_period_ns
    assert not S.cases_ok(lines)


def test_cli_exit_status(tmp_path):
    import sys
    ok = subprocess.run([sys.executable, "-m", "skald.spec"], capture_output=True, text=True, cwd=ROOT)
    assert ok.returncode == 0 and "0 problem(s)" in ok.stdout, ok.stdout + ok.stderr
    p = tmp_path / "spec.toml"
    p.write_text(S.edit_spec_text(S.SPEC_PATH.read_text(), "sdc.output_load_pf", 0.01))
    bad = subprocess.run([sys.executable, "-m", "skald.spec", "--spec", str(p)], capture_output=True,
                         text=True, cwd=ROOT)
    assert bad.returncode == 1 and "sdc.output_load_pf: spec 0.01" in bad.stdout, bad.stdout
