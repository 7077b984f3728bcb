"""One item off among several: the gates cases where one corner (dc, postlayout,
consistency, STA) or one cell type (the routed block's paths) fails while the rest
pass, through the very functions the CI steps apply (skald.dctest.corner_verdicts,
skald.postlayout.corner_verdict, skald.liberty.compare_corners, skald.sta.corner_verdicts,
skald.flow.lacking_paths), and the tables' own checks (a base case, each built corner
and term failing alone, each DRC layer, each XOR layer).  No kit tool, no ngspice."""
from pathlib import Path

import pytest

from skald import gates
from skald.dctest import corner_verdicts as dc_verdicts, tie_result
from skald.flow import THROUGH, lacking_paths, paths_through
from skald.liberty import compare_corners
from skald.postlayout import corner_verdict
from skald.sta import corner_verdicts as sta_verdicts
from skald.views import CORNER_NAMES

READERS = {"dc_corners.tsv": (gates.dc_corner_cases, gates.DC_TERMS),
           "post_corners.tsv": (gates.post_corner_cases, gates.POST_TERMS),
           "lib_corners.tsv": (gates.lib_corner_cases, gates.LIB_TERMS),
           "sta_corners.tsv": (gates.sta_corner_cases, gates.STA_TERMS)}


def test_there_are_corners_to_take_one_of():
    assert len(CORNER_NAMES) >= 2, CORNER_NAMES


@pytest.mark.parametrize("table", READERS)
def test_each_corner_fails_alone_for_each_term(table):
    fn, terms = READERS[table]
    res = fn()
    bad = [r.line() for r in res if not r.ok]
    assert res and not bad, "\n".join(bad)
    for k in CORNER_NAMES:
        for t, (inside, words) in terms.items():
            fails = [r for r in res if r.case.endswith(f"({k} off: {t})") and r.expect == "fail"]
            assert fails, (k, t)
            # the failure is that corner's alone, for the term's reason
            assert all(r.detail.startswith(f"{k}: ") and words in r.detail and
                       not any(f"{o}: " in r.detail for o in CORNER_NAMES if o != k) for r in fails), fails
            if inside:
                assert [r for r in res if r.case.endswith(f"({k} off: {t})") and r.expect == "pass"
                        and r.passed], (k, t)


def _without(tmp_path: Path, table: str, pred) -> Path:
    lines = (gates.CASES / table).read_text().splitlines()
    keep = [l for l in lines if l.startswith("#") or not pred(l.split("\t"))]
    assert len(keep) < len(lines)
    f = tmp_path / table
    f.write_text("\n".join(keep) + "\n")
    return f


@pytest.mark.parametrize("table", READERS)
def test_a_table_that_loses_a_corners_failure_is_a_problem(tmp_path, table):
    fn, terms = READERS[table]
    k, t = CORNER_NAMES[-1], next(iter(terms))
    f = _without(tmp_path, table, lambda c: c[1] == k and c[2] == t and c[-1] == "fail")
    with pytest.raises(gates.CaseError, match=f"no {t} at {k}: a fail case"):
        fn(f)


@pytest.mark.parametrize("table", READERS)
def test_a_table_without_its_base_is_a_problem(tmp_path, table):
    fn, _ = READERS[table]
    f = _without(tmp_path, table, lambda c: c[1] == "-")
    with pytest.raises(gates.CaseError, match="no a base case that passes"):
        fn(f)


def test_a_fail_case_that_passes_is_wrong(tmp_path):
    # the STA 'exit' case with a clean log and exit 0 passes: expected fail, it is BAD
    text = (gates.CASES / "sta_corners.tsv").read_text()
    k = CORNER_NAMES[0]
    f = tmp_path / "sta_corners.tsv"
    f.write_text(text.replace(f"exit\t{k}\texit\tsta_clean.txt\t1\tfail", f"exit\t{k}\texit\tsta_clean.txt\t0\tfail"))
    bad = [r for r in gates.sta_corner_cases(f) if not r.ok]
    assert len(bad) == 1 and bad[0].case.endswith(f"({k} off: exit)") and "WRONG" in bad[0].detail


def test_a_failure_for_another_reason_is_wrong(tmp_path):
    # the 'warning' case given the log without an arrival: it fails, but not for a Warning
    text = (gates.CASES / "sta_corners.tsv").read_text()
    k = CORNER_NAMES[-1]
    f = tmp_path / "sta_corners.tsv"
    f.write_text(text.replace(f"warning\t{k}\twarning\tsta_warning.txt", f"warning\t{k}\twarning\tsta_noarrival.txt"))
    bad = [r for r in gates.sta_corner_cases(f) if not r.ok]
    assert len(bad) == 1 and not bad[0].passed and "WRONG" in bad[0].detail


# ------------------------------------------------------------------ the steps' functions
def _tie(corner: str, v: float, warn: str = "") -> dict:
    return tie_result(warn + f"dc_vout = {v}\ndc_ivdd = -1e-05\n", "t", corner, 1, 10)


def test_dc_verdicts_each_corner_and_a_missing_one():
    from skald.char.corners import CORNERS
    good = {k: _tie(k, CORNERS[k].voltage - 0.02) for k in CORNER_NAMES}
    assert dc_verdicts(good, 50, CORNER_NAMES) == {k: "" for k in CORNER_NAMES}
    for k in CORNER_NAMES:
        res = dict(good) | {k: _tie(k, CORNERS[k].voltage - 0.0505)}
        why = dc_verdicts(res, 50, CORNER_NAMES)
        assert [c for c, w in why.items() if w] == [k] and "50.50 mV" in why[k]
        res = dict(good) | {k: _tie(k, CORNERS[k].voltage - 0.02, "Warning: singular matrix\n")}
        assert [c for c, w in dc_verdicts(res, 50, CORNER_NAMES).items() if w] == [k]
        res = {c: r for c, r in good.items() if c != k}
        assert dc_verdicts(res, 50, CORNER_NAMES)[k] == "no result"
    assert dc_verdicts(good, 50, CORNER_NAMES[:1])[CORNER_NAMES[-1]] == "a result of a corner not asked for"


def test_dc_result_refuses_a_missing_figure():
    from skald.dctest import DcTestError
    with pytest.raises(DcTestError, match="no dc_vout"):
        tie_result("dc_ivdd = -1e-05\n", "t", CORNER_NAMES[0], 1, 10)


def test_sta_verdicts_each_corner_and_a_missing_one():
    clean = (gates.CASES / "logs" / "sta_clean.txt").read_text()
    runs = {k: (0, clean) for k in CORNER_NAMES}
    assert sta_verdicts(runs, CORNER_NAMES) == {k: [] for k in CORNER_NAMES}
    for k in CORNER_NAMES:
        v = sta_verdicts(runs | {k: (2, clean)}, CORNER_NAMES)
        assert [c for c, p in v.items() if p] == [k] and v[k] == ["exit code 2"]
        v = sta_verdicts({c: r for c, r in runs.items() if c != k}, CORNER_NAMES)
        assert v[k] == ["not run"]
    assert sta_verdicts(runs, CORNER_NAMES[:1])[CORNER_NAMES[-1]] == ["a run of a corner not asked for"]


def test_compare_corners_each_corner_and_a_missing_file(tmp_path):
    base = (gates.CASES / "liberty_base.lib").read_text()
    pairs = {}
    for k in CORNER_NAMES:
        for side in ("lib", "views"):
            (tmp_path / side).mkdir(exist_ok=True)
            (tmp_path / side / f"{k}.lib").write_text(base)
        pairs[k] = (tmp_path / "lib" / f"{k}.lib", tmp_path / "views" / f"{k}.lib")
    lines, bad = compare_corners(pairs)
    assert bad == {k: [] for k in CORNER_NAMES} and all(l.endswith(": yes") for l in lines)
    k = CORNER_NAMES[-1]
    pairs[k][1].unlink()
    lines, bad = compare_corners(pairs)
    assert [c for c, d in bad.items() if d] == [k] and "regenerated" in bad[k][0] and "NO" in lines[-1]


def test_postlayout_verdict_each_corner_and_a_missing_one():
    stim = {k: {"ok": True, "msg": "all 6 steps match"} for k in CORNER_NAMES}
    sym = {k: [] for k in CORNER_NAMES}
    assert corner_verdict(stim, sym, CORNER_NAMES) == {k: [] for k in CORNER_NAMES}
    for k in CORNER_NAMES:
        v = corner_verdict(stim | {k: {"ok": False, "msg": "step 3"}}, sym, CORNER_NAMES)
        assert [c for c, p in v.items() if p] == [k]
        v = corner_verdict(stim, sym | {k: ["schematic codes ... FAIL"]}, CORNER_NAMES)
        assert [c for c, p in v.items() if p] == [k]
        v = corner_verdict({c: s for c, s in stim.items() if c != k}, sym, CORNER_NAMES)
        assert v[k] == ["no stimulus check"]
        v = corner_verdict(stim, {c: s for c, s in sym.items() if c != k}, CORNER_NAMES)
        assert v[k] == ["no schematic symmetry check"]


def _report(cells):
    return "".join(f"{THROUGH} {c}\n   0.1 0.1 ^ u/Q ({c})\n            0.151   data arrival time\n"
                   for c in cells)


def test_lacking_paths_one_type_of_several():
    cells = ["ca", "cb", "cc"]
    assert lacking_paths(_report(cells), cells) == []
    for c in cells:
        assert lacking_paths(_report([x for x in cells if x != c]), cells) == [c]
        text = _report(cells).replace(f"{THROUGH} {c}\n   0.1 0.1 ^ u/Q ({c})\n            0.151   data arrival time",
                                      f"{THROUGH} {c}\nNo paths found.")
        assert paths_through(text)[c] is None and lacking_paths(text, cells) == [c]


def test_block_path_table_needs_each_type_both_ways(tmp_path):
    f = _without(tmp_path, "block_paths.tsv", lambda c: c[2] == "arrival")
    with pytest.raises(gates.CaseError, match="for each cell type"):
        gates.block_path_cases(f)
    res = gates.block_path_cases()
    from skald.flow import timed_cells
    types = timed_cells()
    assert all(r.ok for r in res) and len(res) == 1 + 2 * len(types)
    for t in types:
        assert sum(r.case.startswith(("no-report: " + t + " ", "no-path: " + t + " ")) and not r.passed
                   for r in res) == 2


# ------------------------------------------------------------------ the tool cases' tables
def test_drc_table_needs_each_layer_both_ways(tmp_path):
    for la in gates.DRC_LAYERS:
        f = _without(tmp_path, "drc.tsv", lambda c, la=la: c[2] == la and c[7] == "fail")
        with pytest.raises(gates.CaseError, match=f"no fail case on {la}"):
            gates.drc_cases(Path("unused"), tmp_path, f)


def test_drc_items_name_their_rule(tmp_path):
    f = tmp_path / "drc.tsv"
    f.write_text((gates.CASES / "drc.tsv").read_text().replace("fail\tM1.b=1", "fail\t1"))
    with pytest.raises(gates.CaseError, match="not '-' or RULE=N"):
        gates.drc_cases(Path("unused"), tmp_path, f)


def test_xor_table_needs_each_layer_differing_alone(tmp_path):
    from skald.xor_kit import LAYERS
    for la in LAYERS:
        f = _without(tmp_path, "xor.tsv", lambda c, la=la: c[3].startswith(f"{la}:"))
        with pytest.raises(gates.CaseError, match=f"differs on {la} alone"):
            gates.xor_cases(Path("unused"), tmp_path, f)


# ------------------------------------------------------------------ the post-layout gate's garbled input
def test_codes_alike_refuses_a_nan_code_in_either_place():
    """A code's delay that is NaN never passes the codes' spread, first or not (min and
    max skip a NaN that is not first: the garbled case of gate postlayout caught it)."""
    from skald.postlayout import codes_alike
    assert codes_alike([0.1010, 0.1012])
    assert not codes_alike([0.1010, float("nan")])
    assert not codes_alike([float("nan"), 0.1010])
    assert not codes_alike([0.1010, float("inf")])


def test_each_corner_table_gives_its_gate_s_edges():
    """Each one-corner-off table's cases sit on their gate's edges (the base inside, a
    garbled input garbled), and each such gate has a garbled case among them or in its
    other tables."""
    res = [r for fn, _ in READERS.values() for r in fn()] + gates.block_path_cases()
    assert gates.coverage(res, judged=set()) == []
    assert {r.edge for r in res if r.case.endswith("(no corner off)")} == {gates.INSIDE}
    assert [r for r in gates.post_corner_cases() if r.edge == gates.GARBLED and r.expect == "fail"]


def test_postlayout_without_its_garbled_cases_fails_coverage(tmp_path):
    f = _without(tmp_path, "post_corners.tsv", lambda c: c[2] == "garbled")
    res = gates.post_corner_cases(f)
    assert gates.coverage(res, judged={"postlayout"}) == \
        ["gate postlayout: no case with its input removed or garbled"]
    assert gates.coverage(gates.post_corner_cases(), judged={"postlayout"}) == []
