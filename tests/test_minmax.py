"""Every least, greatest, worst or largest value under skald/ that is judged, reported,
written to Liberty or sets a run, on unequal inputs in both orders: each test fails when
min and max change places (or when the pick is taken by position instead).

The inventory of the sites is tests/cases/minmax.tsv; test_minmax_table_lists_every_site
scans skald/ (every call of min or max, every sorted(...)[0] and [-1]) and fails on a
site the table lacks, a row no site has, a row without its role or test, or a test the
table names that does not exist.  Small synthetic inputs only; no tool runs."""
from __future__ import annotations

import ast
import csv
import math
from collections import Counter
from pathlib import Path
from types import SimpleNamespace as NS

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "cases" / "minmax.tsv"
COLUMNS = ["file", "function", "site", "n", "picks", "role", "test", "note"]
# judged: decides a verdict; reported: printed in a step line or a report; liberty:
# written to the Liberty (or the characterization JSON it is written from); setting:
# sets a run (time step, stop time, period, driver or edge chosen, the ring measured),
# so a swap moves judged figures.  These need a test.  clamp: bounds a number to a
# range; geometry: drawing coordinates (DRC, LVS and the drawing checks judge the
# result); internal: an index, an order, a label, a message's line.  These need a note.
NEED_TEST = {"judged", "reported", "liberty", "setting"}
ROLES = NEED_TEST | {"clamp", "geometry", "internal"}


# ------------------------------------------------------------------ the inventory
def _qualname_sites(path: Path) -> tuple[list[tuple[str, str, int]], set[str]]:
    """(function, site, line) of every min/max call and sorted(...)[0]/[-1] in one file,
    and every function's qualified name in it."""
    tree = ast.parse(path.read_text())
    sites, names = [], set()

    def first_or_last(sl) -> bool:
        return ((isinstance(sl, ast.Constant) and sl.value == 0)
                or (isinstance(sl, ast.UnaryOp) and isinstance(sl.op, ast.USub)
                    and isinstance(sl.operand, ast.Constant) and sl.operand.value == 1))

    def visit(node, qual):
        for ch in ast.iter_child_nodes(node):
            q = qual
            if isinstance(ch, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                q = f"{qual}.{ch.name}" if qual else ch.name
                names.add(q)
            if isinstance(ch, ast.Call) and isinstance(ch.func, ast.Name) and ch.func.id in ("min", "max"):
                sites.append((q or "<module>", ast.unparse(ch), ch.lineno))
            if (isinstance(ch, ast.Subscript) and isinstance(ch.value, ast.Call)
                    and isinstance(ch.value.func, ast.Name) and ch.value.func.id == "sorted"
                    and first_or_last(ch.slice)):
                sites.append((q or "<module>", ast.unparse(ch), ch.lineno))
            visit(ch, q)
    visit(tree, "")
    names.add("<module>")
    return sites, names


def scan(root: Path = ROOT / "skald") -> tuple[Counter, dict, dict]:
    """Counter of (file, function, site) over skald/, the first line of each, and each
    file's function names."""
    found, where, names = Counter(), {}, {}
    for p in sorted(root.rglob("*.py")):
        rel = p.relative_to(root.parent).as_posix()
        sites, names[rel] = _qualname_sites(p)
        for fn, site, line in sites:
            found[(rel, fn, site)] += 1
            where.setdefault((rel, fn, site), line)
    return found, where, names


def read_table(path: Path = TABLE) -> list[dict]:
    with open(path, newline="") as f:
        rows = list(csv.reader(f, delimiter="\t", quoting=csv.QUOTE_NONE))
    assert rows and rows[0] == COLUMNS, f"{path}: header must be {COLUMNS}, is {rows[:1]}"
    out = []
    for k, r in enumerate(rows[1:], start=2):
        assert len(r) == len(COLUMNS), f"{path}:{k}: {len(r)} columns, not {len(COLUMNS)}: {r}"
        out.append(dict(zip(COLUMNS, r)) | {"line": k})
    return out


def _test_names(path: Path) -> set[str]:
    return {n.name for n in ast.parse(path.read_text()).body if isinstance(n, ast.FunctionDef)}


def table_problems(rows: list[dict], found: Counter, where: dict, names: dict) -> list[str]:
    """What the table lacks or gets wrong against a scan of skald/."""
    probs = []
    listed = Counter()
    tests_of: dict[str, set[str]] = {}
    for r in rows:
        at = f"{TABLE.name}:{r['line']}"
        if r["role"] not in ROLES:
            probs.append(f"{at}: role {r['role']!r} is not one of {sorted(ROLES)}")
        tests = [t.strip() for t in r["test"].split(";") if t.strip() and t.strip() != "-"]
        if r["role"] in NEED_TEST and not tests:
            probs.append(f"{at}: a {r['role']} site needs a test: {r['file']} {r['function']} {r['site']}")
        if not tests and not r["note"].strip():
            probs.append(f"{at}: a site without a test needs a note saying why none is needed")
        if not r["picks"].strip():
            probs.append(f"{at}: says not what the site picks")
        for t in tests:
            f, _, name = t.partition("::")
            if f not in tests_of:
                tests_of[f] = _test_names(ROOT / f) if (ROOT / f).is_file() else set()
            if name not in tests_of[f]:
                probs.append(f"{at}: names {t}, which does not exist")
        if r["file"] not in names:
            probs.append(f"{at}: no file {r['file']} under skald/")
            continue
        if r["function"] not in names[r["file"]]:
            probs.append(f"{at}: no function {r['function']} in {r['file']}")
        if r["site"].startswith("#"):
            continue                       # a site the scan does not see (a loop, a position)
        try:
            n = int(r["n"])
        except ValueError:
            probs.append(f"{at}: count {r['n']!r} is not a whole number")
            continue
        listed[(r["file"], r["function"], r["site"])] += n
        if r["role"] == "clamp":
            call = ast.parse(r["site"], mode="eval").body
            if not (isinstance(call, ast.Call) and len(call.args) == 2 and not call.keywords):
                probs.append(f"{at}: a clamp is a call of two arguments without a key: {r['site']}")
    for key in sorted(set(found) | set(listed)):
        if found[key] != listed[key]:
            f, fn, site = key
            line = where.get(key)
            probs.append(f"{f}{':' + str(line) if line else ''} ({fn}): {site}: {found[key]} in skald/, "
                         f"{listed[key]} in the table")
    return probs


def test_minmax_table_lists_every_site():
    found, where, names = scan()
    assert len(found) > 100                              # the scan sees the code
    probs = table_problems(read_table(), found, where, names)
    assert probs == [], "\n".join(probs)


def test_the_table_check_catches_a_new_site_and_a_stale_row(tmp_path):
    """A min or max added under skald/ without its row, a row whose site is gone, a
    judged site without a test and a test that does not exist all fail the check."""
    found, where, names = scan()
    rows = read_table()
    f = "skald/spread.py"
    new = (f, "arc_spread", "max(spread_pcts)")
    grown = found + Counter({new: 1})
    assert any("max(spread_pcts)" in p for p in table_problems(rows, grown, where, names))
    stale = [dict(r) for r in rows] + [dict(rows[0], site="min(gone)", n="1", line=9999)]
    assert any("min(gone)" in p for p in table_problems(stale, found, where, names))
    judged = next(r for r in rows if r["role"] == "judged")
    bad = [dict(r) for r in rows if r is not judged] + [dict(judged, test="-", note="x")]
    assert any("needs a test" in p for p in table_problems(bad, found, where, names))
    bad = [dict(r) for r in rows if r is not judged] + [dict(judged, test="tests/test_minmax.py::test_nothing")]
    assert any("does not exist" in p for p in table_problems(bad, found, where, names))
    clamp = next(r for r in rows if r["role"] == "clamp")
    bad = [dict(r) for r in rows if r is not clamp] + [dict(clamp, role="bogus")]
    assert any("role 'bogus'" in p for p in table_problems(bad, found, where, names))
    # a clamp is recognized by its form: a worst over a collection is not one
    wrong = next(r for r in rows if r["site"] == "max(vals)" and r["file"] == "skald/spread.py")
    bad = [dict(r) for r in rows if r is not wrong] + [dict(wrong, role="clamp")]
    assert any("a clamp is a call of two arguments" in p for p in table_problems(bad, found, where, names))


# ------------------------------------------------------------------ libcheck
def test_slew_fraction_both_orders():
    from skald.libcheck.check import slew_fraction
    a = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
         "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90}
    b = {k.replace("rise", "x").replace("fall", "rise").replace("x", "fall"): v for k, v in a.items()}
    assert slew_fraction(a) == slew_fraction(b) == pytest.approx(0.6)


def test_driver_candidate_figures_both_orders():
    """A candidate's slower edge (judged against the pin's max_transition) and later
    arrival, whichever of its rise and fall has them."""
    from skald.libcheck.check import candidate_figures
    rise, fall = (0.04, 0.30), (0.09, 0.20)
    for vals in ([rise, fall], [fall, rise]):
        s, arr, smax = candidate_figures(vals)
        assert (s, arr, smax) == (pytest.approx(0.06), 0.30, 0.09)


def test_nearest_driver_candidate_both_orders():
    from skald.libcheck.check import nearest_candidate
    slews = {0: 0.02, 1: 0.05, 2: 0.20}
    for inside in ([0, 1, 2], [2, 1, 0]):
        assert nearest_candidate(inside, slews.get, 0.018) == 0
        assert nearest_candidate(inside, slews.get, 0.045) == 1
        assert nearest_candidate(inside, slews.get, 0.30) == 2


def _timing(rise, rise_tr, fall, fall_tr):
    t = lambda v: NS(values=[[v]])      # noqa: E731
    return NS(tables={"cell_rise": t(rise), "rise_transition": t(rise_tr),
                      "cell_fall": t(fall), "fall_transition": t(fall_tr)})


def test_bench_settle_and_fastest_both_orders():
    """The bench's period follows the latest pin and the slowest arc, its time step the
    fastest edge (a pin's slew or an arc's transition), each extreme in either place."""
    from skald.libcheck.check import settle_and_fastest
    slow = _timing(0.30, 0.08, 0.10, 0.03)        # 0.38 the slowest delay + transition
    fast = _timing(0.10, 0.04, 0.20, 0.06)
    pin_time = {("A", 0): 0.3, ("B", 0): 0.5}
    for timings in ([slow, fast], [fast, slow]):
        for inputs in (["A", "B"], ["B", "A"]):
            settle, fastest = settle_and_fastest(timings, inputs, 0, 0, pin_time,
                                                 {("A", 0): 0.05, ("B", 0): 0.02})
            assert settle == pytest.approx(0.5 + 0.38) and fastest == 0.02       # a pin's slew
            _, fastest = settle_and_fastest(timings, inputs, 0, 0, pin_time, {("A", 0): 0.1, ("B", 0): 0.2})
            assert fastest == 0.03                                              # an arc's transition


def test_worst_of_codes_both_orders():
    """The group without when is held to the worst of the codes: per kind the largest
    code's mean, the delay's and the transition's from different codes."""
    from skald.libcheck.check import worst_of_codes

    def s(d, t):
        return {"delay": {"Z0": d}, "transition": {"Z0": t}}
    by = {(0, 0): [s(0.10, 0.05), s(0.12, 0.05)], (1, 0): [s(0.105, 0.07)]}
    for codes in (by, dict(reversed(by.items()))):
        w = worst_of_codes(codes, "Z0")
        assert w["delay"] == pytest.approx(0.11) and w["transition"] == pytest.approx(0.07)


def test_charge_sign_both_orders():
    from skald.libcheck.check import charge_sign_problem
    good_r, good_f = [0.002, 0.004], [-0.003, -0.001]
    for r in (good_r, good_r[::-1]):
        for f in (good_f, good_f[::-1]):
            assert charge_sign_problem("c/A", r, f) is None
    for r in ([0.002, -0.0001], [-0.0001, 0.002]):
        assert charge_sign_problem("c/A", r, good_f) == "c/A: charge of wrong sign (rise -0.0001, fall -0.001 pF*V/V)"
    for f in ([-0.002, 0.0001], [0.0001, -0.002]):
        assert charge_sign_problem("c/A", good_r, f) == "c/A: charge of wrong sign (rise 0.002, fall 0.0001 pF*V/V)"


def test_capacitance_range_items_both_orders():
    from skald.libcheck.check import range_items
    vals = [0.004, 0.003, 0.005]
    for v in (vals, vals[::-1]):
        assert range_items("rise", v, 0.0031, 0.0049) == [("rise_capacitance_range min", 0.003, 0.0031),
                                                          ("rise_capacitance_range max", 0.005, 0.0049)]


def test_report_ratio_span_both_orders():
    from skald.libcheck.check import ratio_span
    for v in ([0.10, 0.12, 0.11], [0.11, 0.12, 0.10]):
        assert ratio_span(v, 0.1) == "1.000-1.200"
    assert ratio_span([0.1], 0.1) == "1.000" and ratio_span([], 0.1) == "-"


def test_state_walk_stop_both_orders():
    from skald.libcheck.bench import STATE_STEP_NS, walk_stop_ns
    short, long_ = [(0, 0)] * 2, [(0, 0)] * 5
    assert walk_stop_ns([short, long_]) == walk_stop_ns([long_, short]) == 6 * STATE_STEP_NS


# ------------------------------------------------------------------ the characterizer
PINS = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "Z0": "output", "Z1": "output"}
AND = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A*B"}}
CELL = "tminmax_and"


def _characterizer(tmp_path, slews, loads):
    from skald.char.characterize import Characterizer
    from skald.dual import Dual
    net = tmp_path / f"{CELL}.spice"
    net.write_text(f".subckt {CELL} A0 A1 B0 B1 Z0 Z1 VDD VSS\n.ends\n")
    return Characterizer(net, CELL, Dual(PINS, AND, CELL), slews, loads, out_dir=tmp_path / "char", workers=1)


def _tran(lines) -> list[float]:
    line = next(l for l in lines if l.startswith(".tran"))
    return [float(x.rstrip("n")) for x in line.split()[2:] if x.endswith("n")]


def test_characterizer_tail_and_walk_both_orders(tmp_path):
    """An arc run lasts past the largest load's settling; its step is a tenth of the
    ramp, at most ARC_TMAX_NS (each side); the walk's period follows the largest load."""
    from skald.char.characterize import ARC_TMAX_NS, ARC_TMAX_OF_RAMP
    from skald.char.corners import CORNERS
    for loads in ([2.0, 8.0], [8.0, 2.0]):
        ch = _characterizer(tmp_path, [0.02, 0.08], loads)
        stop, tmax = _tran(ch._measured_tail(CORNERS["typ"], ch.arcs[0], 0.02, 1.0, 0.5))
        assert stop == pytest.approx(1.0 + 0.5 + 1.5 + 0.05 * 8.0)
        assert tmax == pytest.approx(0.02 / 0.6 * ARC_TMAX_OF_RAMP, rel=1e-5) and tmax < ARC_TMAX_NS
        _, tmax = _tran(ch._measured_tail(CORNERS["typ"], ch.arcs[0], 0.32, 1.0, 0.5))
        assert tmax == ARC_TMAX_NS < 0.32 / 0.6 * ARC_TMAX_OF_RAMP
        _, steps, _ = ch.walk_deck(CORNERS["typ"])
        assert steps[1]["t"] - steps[0]["t"] == pytest.approx(2.0 + 0.05 * 8.0)


def test_characterizer_pin_ranges_and_limits_both_orders(tmp_path):
    """The JSON the Liberty is written from: each input's capacitance ranges the least
    and the greatest sample, its max_transition the largest table slew, each output's
    max_capacitance the largest table load, whatever their order."""
    from skald.char.corners import CORNERS
    rise = [0.0041, 0.0039, 0.0040]
    fall = [0.0042, 0.0038, 0.0040]
    for order in (1, -1):
        ch = _characterizer(tmp_path, [0.02, 0.32][::order], [2.0, 32.0][::order])
        caps = {p: {"rise": [{"pF": x} for x in rise[::order]], "fall": [{"pF": x} for x in fall[::order]]}
                for p in ("A0", "A1", "B0", "B1")}
        data = ch._assemble(CORNERS["typ"], [(("caps", "typ", None, None), (caps, {}, 0.0))])
        a = data["pins"]["A0"]
        assert a["rise_capacitance_range"] == [0.0039, 0.0041]
        assert a["fall_capacitance_range"] == [0.0038, 0.0042]
        assert a["max_transition"] == 0.32
        assert data["pins"]["Z0"]["max_capacitance"] == data["pins"]["Z1"]["max_capacitance"] == 0.032


def test_output_max_capacitance_both_orders():
    """A tie cell's max_capacitance (skald.views) and every cell's: the largest load."""
    from skald.char.characterize import output_max_capacitance_pf
    assert output_max_capacitance_pf([2.0, 32.0, 8.0]) == output_max_capacitance_pf([32.0, 8.0, 2.0]) == 0.032


# ------------------------------------------------------------------ the driver's edges
def _edge(slew, n):
    """A made-up recorded edge of 20-80 % time ``slew`` whose shape has n points."""
    shape = [(-1.0 + 2.0 * k / (n - 1), k / (n - 1)) for k in range(n)]
    return {"slew_ns": slew, "shape": shape}


def test_driver_nearest_edge_both_orders():
    """The input edge is the recorded one nearest the table slew (by ratio), and its fit
    is that edge's stretch or compression, with the nearer edge first or last."""
    from skald.char import driver as DR
    near, far = _edge(0.05, 3), _edge(0.20, 5)
    for edges in ([near, far], [far, near]):
        sh = {"rise": edges, "fall": edges}
        pts, _, _ = DR.edge_points(sh, "rise", 0.06, 1.0, 1.2)
        assert len(pts) == 3 + 2                         # the 3-point edge, stretched
        pts, _, _ = DR.edge_points(sh, "rise", 0.15, 1.0, 1.2)
        assert len(pts) == 5 + 2
        assert DR.worst_fit(sh, "rise", 0.06) == pytest.approx(0.06 / 0.05)      # stretched
        assert DR.worst_fit(sh, "rise", 0.04) == pytest.approx(0.05 / 0.04)      # compressed
        assert DR.worst_fit(sh, "rise", 0.25) == pytest.approx(0.25 / 0.20)


def test_recording_line_names_the_worse_direction_both_orders():
    from skald.char import driver as DR
    good, off = [_edge(0.08, 3)], [_edge(0.09, 3)]
    for rise, fall in ((good, off), (off, good)):
        line = DR.recording_line({"rise": rise, "fall": fall, "corner": "typ", "driver": "x"}, [0.08])
        assert "0.08 ns 1.125x (limit 1.15)" in line, line


# ------------------------------------------------------------------ the kit control
def test_nearest_index_and_interp_both_orders():
    """The kit Liberty's control: the table point nearest the figure's (at either end),
    and the interpolation's segment (the last index at or below the value), which a
    table bent between its segments tells apart."""
    from skald.compare_check import interp, nearest_index
    idx = [0.01, 0.04, 0.16]
    assert [nearest_index(idx, v) for v in (0.012, 0.05, 0.15)] == [0, 1, 2]
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 1.0, 3.0]
    rows = [[0.0, 0.0, 0.0], [1.0, 1.0, 1.0], [5.0, 5.0, 5.0]]          # bent in index_1
    cols = [list(r) for r in zip(*rows)]                                 # bent in index_2
    assert interp(i1, i2, rows, 0.5, 2.0) == pytest.approx(0.5)
    assert interp(i1, i2, rows, 2.0, 0.5) == pytest.approx(3.0)          # 1 + 0.5 * 4, not 2
    assert interp(i1, i2, cols, 2.0, 0.5) == pytest.approx(0.5)
    assert interp(i1, i2, cols, 0.5, 2.0) == pytest.approx(3.0)


def test_fo4_rail_distance_both_rails():
    from skald.fo4 import SETTLE_FRACTION, rail_distance
    assert rail_distance(0.03) == pytest.approx(0.03) and rail_distance(0.97) == pytest.approx(0.03)
    assert rail_distance(0.5) == 0.5 > SETTLE_FRACTION
    assert rail_distance(-0.02) == pytest.approx(0.02) and rail_distance(1.02) == pytest.approx(0.02)


# ------------------------------------------------------------------ Monte Carlo
def test_montecarlo_summary_and_seconds_both_orders():
    """What CI compares the report with (summary) and the report's wall time, with the
    least and the greatest sample, and the longest run, in either place."""
    from skald import montecarlo as MC
    s = [MC.Sample(5, 10.0, 9.0), MC.Sample(6, 9.0, 10.0), MC.Sample(7, 10.0, 9.5)]
    for order in (1, -1):
        r = MC.MCResult("cellx", "extracted", "A=0/1, B:s->1", 3, 5, s[::order])
        got = MC.summary(r)
        assert got["min"] == round(MC.Sample(6, 9.0, 10.0).metric, 3) < 0
        assert got["max"] == round(MC.Sample(5, 10.0, 9.0).metric, 3) > 0
        assert MC.report_rows(MC.markdown([r], 3, head=["(made-up samples)", ""]))["cellx"] == got
        rs = [MC.MCResult(n, "extracted", "A=0/1, B:s->1", 3, 5, s, seconds=t)
              for n, t in (("a", 5.0), ("b", 12.0))][::order]
        assert "ngspice runs, 12.0 s wall time." in MC.markdown(rs, 3, head=["(made-up)", ""])


# ------------------------------------------------------------------ post-layout
@pytest.mark.parametrize("sign", [1, -1])
def test_resim_tolerance_both_regimes(sign):
    """The re-simulation gate: 5 % of the table value or 2 ps, whichever is larger,
    with the relative term larger (0.1 ns) and the absolute one (0.01 ns)."""
    from skald.postlayout import RESIM_ABS_NS, RESIM_REL, resim_tol_ns, resim_within
    assert resim_tol_ns(0.1) == pytest.approx(RESIM_REL * 0.1) and RESIM_REL * 0.1 > RESIM_ABS_NS
    assert resim_tol_ns(0.01) == RESIM_ABS_NS > RESIM_REL * 0.01
    for lib in (0.1, 0.01):
        tol = resim_tol_ns(lib)
        assert resim_within(lib + sign * tol * (1 - 1e-6), lib)
        assert not resim_within(lib + sign * tol * (1 + 1e-3), lib)


def test_schematic_symmetry_lines_both_orders():
    """The reported spread of the codes, (max - min) / min, and the mirror's distance
    relative to the smaller figure, with the larger figure first or last."""
    from skald.dual import Dual
    from skald.postlayout import schematic_symmetry
    lg = Dual(PINS, AND, CELL)
    for order in (1, -1):
        codes = [{"code": {"A": 0, "B": 0}, "cell_rise": [[0.200]]},
                 {"code": {"A": 1, "B": 0}, "cell_rise": [[0.201]]}][::order]
        a0, a1 = (0.20, 0.21)[::order]
        arcs = [{"related_pin": "B0", "pin": "Z0", "codes": codes},
                {"related_pin": "A0", "pin": "Z0", "cell_rise": [[a0]]},
                {"related_pin": "A1", "pin": "Z1", "cell_rise": [[a1]]}]
        lines, _ = schematic_symmetry(CELL, lg, {"index_1": [0.1], "index_2": [0.01], "arcs": arcs}, "typ")
        assert any("B0->Z0 rise" in l and "spread 0.500 %" in l for l in lines), lines
        assert any("A0->Z0 against A1->Z1 cell_rise" in l and "5.000 % apart" in l for l in lines), lines


# ------------------------------------------------------------------ rings
def test_ring_caps_k_both_orders():
    """The wire caps that load the stage bench come from the layout's ring of fewest tokens."""
    from skald.ring.run import caps_k
    assert caps_k({1: "skald_ring8k1", 3: "skald_ring8k3"}) == caps_k({3: "skald_ring8k3", 1: "skald_ring8k1"}) == 1
    assert caps_k({5: "a", 2: "b", 4: "c"}) == 2


@pytest.mark.parametrize("short", ["f_up", "f_dn", "le_dn", "le_up", "re_dn", "re_up"])
def test_ring_plans_both_orders(short):
    """The time step of every ring from the shortest of the six stage delays (each in
    its turn), and the deadlocked ring (Kmax + 1) over the longest live span (first
    or last)."""
    from skald.char.corners import CORNERS
    from skald.ring import model as M, sim as S
    from skald.ring.description import kmax
    from skald.ring.run import DEADLOCK_STEP_FACTOR, ring_plans
    d = M.StageDelays(**{k: (12.0 if k == short else 20.0) for k in
                         ("f_up", "f_dn", "le_dn", "le_up", "re_dn", "re_up")})
    step = S.max_step_ps(12.0)
    assert step == pytest.approx(12.0 / S.STEP_DIVISOR) and step < S.MAX_STEP_PS
    km, kp = kmax(8)
    assert km >= 2
    cts = {1: NS(ps=1500.0, tokens=1), 2: NS(ps=900.0, tokens=2)}
    for live in (cts, dict(reversed(cts.items()))):
        plans = ring_plans(8, live, d, "schematic", CORNERS["typ"], kp)
        longest = max(S.span_ns(ct.ps, S.count_for(k, ct.tokens)) for k, ct in cts.items())
        assert longest == S.span_ns(1500.0, S.count_for(1, 1)) > S.span_ns(900.0, S.count_for(2, 2))
        assert plans[kp].span_ns == longest and plans[kp].predicted_ps is None
        assert plans[kp].max_step_ps == pytest.approx(step * DEADLOCK_STEP_FACTOR)
        assert all(plans[k].max_step_ps == step for k in cts)


def test_chain_window_ticks_both_orders():
    """A stage bench window lasts until its last event."""
    from skald.ring.chain import Event, Window
    a, b = Event(3, 0, "R0", 1, "L0", False), Event(1, 1, "LE", 0, "R0", False)
    assert Window("L0+", None, None, [a, b]).ticks == Window("L0+", None, None, [b, a]).ticks == 3
    assert Window("L0+", None, None, []).ticks == 0


# ------------------------------------------------------------------ balance
def test_balance_stop_both_orders():
    """The balance bench runs past the latest input edge by the longest window asked."""
    from skald import balance as B
    t = B.default_timing()
    want = 1.5 + 2.0 * t.window_ns + t.window_ns / 100
    for edges in ([1.0, 1.5], [1.5, 1.0]):
        for windows in (("half", "double"), ("double", "half")):
            assert B.stop_ns(edges, windows, t) == pytest.approx(want)


def test_codes_and_mirror_alike_both_orders():
    """The schematic's symmetry gates: the codes within CODES_REL of the smallest (ends
    included), an arc and its image within MIRROR_REL of the smaller (ends excluded),
    with the larger figure first or last, just inside and just past."""
    from skald.postlayout import CODES_REL, codes_alike, mirror_alike
    for rel, ok in ((CODES_REL * (1 - 1e-4), True), (CODES_REL * (1 + 1e-4), False)):
        v = [0.2, 0.2 * (1 + rel), 0.2005]
        assert codes_alike(v) is ok and codes_alike(v[::-1]) is ok
    for rel, ok in ((0.1 * (1 - 1e-4), True), (0.1 * (1 + 1e-4), False)):
        x, y = 0.2, 0.2 * (1 + rel)
        assert mirror_alike(x, y, 0.1) is ok and mirror_alike(y, x, 0.1) is ok


# ------------------------------------------------------------------ the cage
def test_cage_openings_merge_both_orders():
    """A post line's openings: overlapping or touching pieces merge to the later end,
    whether the piece that reaches further comes first or second."""
    import klayout.db as db
    from skald.cage import _openings
    nested = db.Region(db.Box(0, 0, 10, 500)) + db.Region(db.Box(20, 100, 30, 200))     # ends earlier
    assert _openings(nested) == [(0, 500)]
    stair = db.Region(db.Box(0, 0, 10, 300)) + db.Region(db.Box(20, 200, 30, 500))      # ends later
    assert _openings(stair) == [(0, 500)]
    apart = db.Region(db.Box(0, 0, 10, 100)) + db.Region(db.Box(0, 300, 10, 400))
    assert _openings(apart) == [(0, 100), (300, 400)]


# ------------------------------------------------------------------ drawing, tables, graphs
@pytest.mark.parametrize("apart", ["x", "y"])
def test_axis_zone_gaps_both_orders(apart):
    """The axis zone's spacing check (skald.layout.Builder._check_axis_zone) on two
    Metal2 shapes of different nets, apart in x or in y, either one first: one nm inside
    the rule is a clash naming the gap, at the rule it is none."""
    from skald import template as T
    from skald.layout import Builder, Shape
    from skald.stick import Pin, StickError
    sp = T.M2_SPACE

    def run(gap, first):
        a = Shape("M2", 0, 300, 0, 200, "S")
        b = (Shape("M2", 300 + gap, 600 + gap, 0, 200, "Z") if apart == "x"
             else Shape("M2", 0, 300, 200 + gap, 400 + gap, "Z"))
        pin = Pin("S", "input", "left", None, 7)
        zone = [(a, pin), (b, pin)] if first else [(b, pin), (a, pin)]
        fake = NS(st=NS(ncols=1, path="zone.stick"), axis_shapes=lambda: zone, cols=[[]], x=[0],
                  xbar_shapes=lambda: [], axis=0)
        Builder._check_axis_zone(fake)

    for first in (True, False):
        run(sp, first)                                   # at the rule: no clash
        with pytest.raises(StickError, match=f"comes {sp - 1} nm from Metal2 of "):
            run(sp - 1, first)


def test_table_at_ends_both_orders():
    """A Liberty table read between its points: the segment's far index kept inside the
    table (a one-point table; a three-point one, whose first segment ends at index 1)."""
    from skald.libcheck.check import table_at
    from skald.libcheck.libview import Table
    assert table_at(Table([0.1], [0.01], [[7.0]]), 0.2, 0.02) == 7.0
    t = Table([0.0, 1.0, 3.0], [0.0, 1.0, 3.0], [[0.0, 0.0, 0.0], [1.0, 1.0, 1.0], [5.0, 5.0, 5.0]])
    assert table_at(t, 0.5, 0.5) == pytest.approx(0.5)
    assert table_at(t, 2.0, 2.0) == pytest.approx(3.0)
    tt = Table(t.index_2, t.index_1, [list(r) for r in zip(*t.values)])
    assert table_at(tt, 0.5, 0.5) == pytest.approx(0.5) and table_at(tt, 2.0, 2.0) == pytest.approx(3.0)


def test_sccs_both_orders():
    """Tarjan's strongly connected parts (the model's Karp runs on each): the low link is
    the least index reached, whatever order the nodes and edges come in."""
    from skald.ring.model import _sccs
    succ = {"a": ["b"], "b": ["c"], "c": ["a", "d"], "d": ["e"], "e": ["d", "f"], "f": []}
    want = {frozenset("abc"), frozenset("de"), frozenset("f")}
    for nodes in (list("abcdef"), list("fedcba"), list("dafcbe")):
        for s in (succ, {k: v[::-1] for k, v in succ.items()}):
            assert {frozenset(c) for c in _sccs(nodes, s)} == want
    # a cycle closed through a node met first from elsewhere
    succ = {"a": ["b", "c"], "b": ["d"], "c": ["d"], "d": ["b", "a"]}
    for nodes in (list("abcd"), list("dcba")):
        assert {frozenset(c) for c in _sccs(nodes, succ)} == {frozenset("abcd")}
