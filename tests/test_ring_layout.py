"""The ring layout (skald.ring.layout).

Geometry, fast: a ring of made-up stage and tap cells (definitions in
tests/cases/ring_layout/, frames and pins drawn here) is placed and routed; the test
checks the placement (two rows, row 1 R180 on the shared VDD rail, taps at every row end,
cells abutted), rebuilds the connectivity from the drawn Metal3/Metal4/Via2/Via3 and the
cells' pin shapes on its own (every net of the description joins exactly its pins; the
damaged copy joins the wrong ones), checks width, space, area and via enclosure of the
drawn wires with KLayout regions, the track plan and that the plan is the same twice.
Garbled input (a cell without a needed pin, a label off its pin, an odd N, a cell that is
not a stage, a cell missing from the GDS) fails with a message naming it.

The judge of the ring's extraction (device count, ports, every net named by its label)
on netlists written here, each fault named.  The library ring itself (the stage and tap
cells built from their stick files, the 8-stage ring with two tokens: kit DRC, kit LVS
against its CDL and of the copy with a stage's LE on the wrong side, the Metal2 cage,
the Magic extraction) is CI's step rings (skald.ring.layout.ci_check), not run here."""
from pathlib import Path

import klayout.db as db
import pytest

from skald import cells as D
from skald import template as T
from skald.ring import layout as L
from skald.ring.description import Ring
from skald.ring.netlists import stage_nets

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ring_layout"
STAGE, TAP, INV = "ringfake_stage", "ringfake_tap", "ringfake_inv"
W = 16 * T.SITE_W                      # the made-up stage: 16 sites


# ------------------------------------------------------------------ made-up cells
def _pin(c, ly, name, box):
    c.shapes(ly.layer(*T.L["Metal2"])).insert(box)
    c.shapes(ly.layer(*T.L["Metal2.pin"])).insert(box)
    c.shapes(ly.layer(*T.L["Metal2.text"])).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def _strip(x, t1, t2):
    """A 0.20 Metal2 strip at x covering tracks t1..t2 with Via2 endcaps."""
    return db.Box(x - 100, t1 * T.TRACK - 145, x + 100, t2 * T.TRACK + 145)


def fake_library(path: Path, drop: str | None = None, off: str | None = None) -> Path:
    """A GDS with the made-up stage (pins like the WCHB stage's: L0/L1 on the edges on
    tracks 8-10, RE on both edges on 2-3, RN on both edges on 6, R0/R1 inner on 4-5, LE on
    the axis on 9-10), the made-up tap (VDD/VSS bars) and the not-a-stage cell.  ``drop``:
    a stage pin left out; ``off``: a stage pin whose label sits off its shape."""
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    st = ly.create_cell(STAGE)
    st.shapes(ly.layer(*T.L["prBoundary"])).insert(db.Box(0, 0, W, T.ROW_H))
    pins = [("L0", _strip(480, 8, 10)), ("L1", _strip(W - 480, 8, 10)),
            ("RE", _strip(480, 2, 3)), ("RE", _strip(W - 480, 2, 3)),
            ("RN", _strip(480, 6, 6)), ("RN", _strip(W - 480, 6, 6)),
            ("R0", _strip(1920, 4, 5)), ("R1", _strip(W - 1920, 4, 5)),
            ("LE", _strip(W // 2, 9, 10))]
    for name, box in pins:
        if name == drop:
            continue
        if name == off:
            st.shapes(ly.layer(*T.L["Metal2.text"])).insert(db.Text(name, db.Trans(box.left - 500, box.bottom)))
            st.shapes(ly.layer(*T.L["Metal2.pin"])).insert(box)
            continue
        _pin(st, ly, name, box)
    tap = ly.create_cell(TAP)
    tap.shapes(ly.layer(*T.L["prBoundary"])).insert(db.Box(0, 0, 960, T.ROW_H))
    _pin(tap, ly, "VSS", db.Box(-100, -200, 1060, 200))
    _pin(tap, ly, "VDD", db.Box(-100, T.ROW_H - 200, 1060, T.ROW_H + 200))
    inv = ly.create_cell(INV)
    inv.shapes(ly.layer(*T.L["prBoundary"])).insert(db.Box(0, 0, 960, T.ROW_H))
    _pin(inv, ly, "A", _strip(480, 3, 9))
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def defs():
    return {n: D.load(CASES / f"{n}.toml") for n in (STAGE, TAP, INV)}


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return fake_library(tmp_path_factory.mktemp("fake") / "fake.gds")


# ------------------------------------------------------------------ independent readers
def _region(cell, ly, name):
    return db.Region(cell.begin_shapes_rec(ly.layer(*L.LY[name])))


def _top_shapes(top, ly, name):
    return db.Region(top.shapes(ly.layer(*L.LY[name])))


def connectivity(gds: Path, top_name: str, stage_of_inst) -> list[tuple[set, set]]:
    """The nets the drawn ring makes, rebuilt from the GDS alone: Metal3 and Metal4
    polygons joined by Via3, Via2 from Metal3 onto the cells' labelled Metal2 pin shapes
    (a pin being (instance key, pin name): its strips are one net inside the cell).
    Returns [(pins, labels)] per net.  Every via must sit on metal above and below it."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    m3 = list(_top_shapes(top, ly, "Metal3").merged().each())
    m4 = list(_top_shapes(top, ly, "Metal4").merged().each())
    strips = []        # (polygon in ring coordinates, (stage, pin))
    for inst in top.each_inst():
        c = inst.cell
        s = stage_of_inst(inst)
        shapes = _region(c, ly, "Metal2.pin").merged()
        for t in c.shapes(ly.layer(*L.LY["Metal2.text"])).each():
            p = db.Point(t.text.x, t.text.y)
            for q in shapes.each():
                if q.inside(p):
                    strips.append((q.transformed(inst.trans), (s, t.text.string)))
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            x = parent[x]
        return x

    def union(a, b):
        parent[find(a)] = find(b)

    def holder(polys, box, tag):
        hit = [k for k, q in enumerate(polys) if (db.Region(box) - db.Region(q)).is_empty()]
        assert len(hit) == 1, f"{tag} at {box.center()} not inside one polygon ({len(hit)})"
        return hit[0]

    for v in _top_shapes(top, ly, "Via3").each():
        b = v.bbox()
        union(("m3", holder(m3, b, "Via3 on Metal3")), ("m4", holder(m4, b, "Via3 under Metal4")))
    for v in _top_shapes(top, ly, "Via2").each():
        b = v.bbox()
        k = holder(m3, b, "Via2 under Metal3")
        on = [pin for q, pin in strips if (db.Region(b) - db.Region(q)).is_empty()]
        assert on, f"Via2 at {b.center()} on no pin shape"
        assert len({key for key, _ in on}) == len(on) and len({n for _, n in on}) == 1, \
            f"Via2 at {b.center()} on the pins {on}"        # the shared VDD bar: two taps' VDD
        for pin in on:
            union(("m3", k), pin)
    labels = {}
    for t in top.shapes(ly.layer(*L.LY["Metal3.text"])).each():
        p = db.Point(t.text.x, t.text.y)
        k = [i for i, q in enumerate(m3) if q.inside(p)]
        assert len(k) == 1, f"label {t.text.string} not on one Metal3 polygon"
        labels.setdefault(find(("m3", k[0])), set()).add(t.text.string)
    nets = {}
    for node in list(parent):
        if node[0] not in ("m3", "m4"):          # a pin (instance key, name)
            nets.setdefault(find(node), set()).add(node)
    out = [(pins, labels.get(root, set())) for root, pins in nets.items()]
    dangling = [k for k in range(len(m3)) if ("m3", k) in parent and find(("m3", k)) not in nets]
    assert not dangling, f"Metal3 polygons joined to no pin: {dangling}"
    return out


def expected_nets(ring: Ring, pin_of: dict) -> dict[str, set]:
    out = {}
    for i in range(ring.n):
        for role, net in stage_nets(ring, i).items():
            out.setdefault(net, set()).add((i, pin_of[role]))
    return out


def _stage_of(plan):
    """Instance -> its stage index, or ("tap", row, x) for a tap cell."""
    by_trans = {str(p.trans): p.stage if p.stage is not None else ("tap", p.row, p.x) for p in plan.placed}
    return lambda inst: by_trans[str(inst.trans)]


def rule_problems(gds: Path, top_name: str) -> list[str]:
    """Width, space and area of the drawn Metal3/Metal4, via size and space and the
    enclosure of every via, checked with KLayout regions (Mn.a, Mn.b, Mn.d, Vn.a, Vn.b,
    Vn.c, Vn.c1)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    out = []
    m = {k: _top_shapes(top, ly, k).merged() for k in ("Metal3", "Metal4")}
    for k, r in m.items():
        if r.width_check(L.MN_W).count():
            out.append(f"{k} narrower than {L.MN_W}")
        if r.space_check(L.MN_SPACE).count():
            out.append(f"{k} closer than {L.MN_SPACE}: {r.space_check(L.MN_SPACE).count()}")
        small = [p for p in r.each() if p.area() < L.MN_AREA]
        if small:
            out.append(f"{k}: {len(small)} polygons under {L.MN_AREA} nm2")
    for via in ("Via2", "Via3"):
        if _top_shapes(top, ly, via).merged().space_check(L.VN_SPACE).count():
            out.append(f"{via} closer than {L.VN_SPACE}")
    for via, below, above in (("Via2", None, "Metal3"), ("Via3", "Metal3", "Metal4")):
        for v in _top_shapes(top, ly, via).each():
            b = v.bbox()
            if b.width() != L.VN or b.height() != L.VN:
                out.append(f"{via} at {b.center()} is not {L.VN} square")
            for lay in (below, above):
                if lay is None:
                    continue
                ok = any((db.Region(b.enlarged(ex, ey)) - m[lay]).is_empty()
                         for ex, ey in ((L.VN_ENC, L.VN_END), (L.VN_END, L.VN_ENC)))
                if not ok:
                    out.append(f"{via} at {b.center()}: {lay} enclosure short")
    return out


# ------------------------------------------------------------------ geometry tests
@pytest.mark.parametrize("n", [4, 6])
def test_placement_folds_the_ring_into_two_rows(lib, defs, tmp_path, n):
    plan = L.ring_layout(lib, [STAGE] * n, f"ring{n}", tmp_path / "r.gds", defs)
    rows = plan.rows()
    assert len(rows) == 2
    for r, row in enumerate(rows):
        assert [p.cell for p in row] == [TAP] + [STAGE] * (n // 2) + [TAP]
        assert row[0].x == 0
        for a, b in zip(row, row[1:]):
            assert b.x == a.x + a.width                     # abutted
        for p in row:
            if r == 0:
                assert p.trans == db.Trans(db.Trans.R0, p.x, 0)
            else:                                           # R180: cell y 0 -> 2 rows, VDD shared
                assert p.trans == db.Trans(db.Trans.R180, p.x + p.width, 2 * T.ROW_H)
                assert (p.trans * db.Point(0, T.ROW_H)).y == T.ROW_H
    assert [p.stage for p in rows[0][1:-1]] == list(range(n // 2))
    assert [p.stage for p in rows[1][1:-1]] == list(range(n - 1, n // 2 - 1, -1))
    assert plan.width == 2 * 960 + n // 2 * W and plan.height == 2 * T.ROW_H
    # data runs L -> R: in row 1, a stage's left-edge pin L0 lies right of its R0
    s = plan.sites
    for i in range(n // 2, n):
        assert min(x.x for x in s[(i, "L0")]) > max(x.x for x in s[(i, "R0")])
    for i in range(n // 2):
        assert max(x.x for x in s[(i, "L0")]) < min(x.x for x in s[(i, "R0")])


@pytest.mark.parametrize("n", [4, 6, 8])
def test_every_net_joins_exactly_its_pins(lib, defs, tmp_path, n):
    gds = tmp_path / "r.gds"
    plan = L.ring_layout(lib, [STAGE] * n, f"ring{n}", gds, defs)
    pin_of = L.roles(defs[STAGE])
    want = expected_nets(plan.ring, pin_of)
    got = connectivity(gds, plan.top, _stage_of(plan))
    signal = [(p, lab) for p, lab in got if all(isinstance(k, int) for k, _ in p)]
    supply = [(p, lab) for p, lab in got if not all(isinstance(k, int) for k, _ in p)]
    assert sorted(sorted(p) for p, _ in signal) == sorted(sorted(p) for p in want.values())
    for pins, labels in signal:
        name = next(k for k, v in want.items() if v == pins)
        assert labels == {name}, f"net {name} carries labels {labels}"
    # at each end one stripe joins both rows' VSS bars, another the shared VDD bar (the
    # ends meet through the cells' rails, which the made-up cells do not draw); the left
    # end's stripes carry the labels
    want_supply = []
    for x in (0, plan.width - 960):
        for net in ("VDD", "VSS"):
            want_supply.append(([net] if x == 0 else [], [(("tap", 0, x), net), (("tap", 1, x), net)]))
    assert sorted((sorted(lab), sorted(p)) for p, lab in supply) == sorted(want_supply)
    assert rule_problems(gds, plan.top) == []


def test_supplies_join_both_vss_bars_and_the_vdd_bar(lib, defs, tmp_path):
    gds = tmp_path / "r.gds"
    plan = L.ring_layout(lib, [STAGE] * 4, "ring4", gds, defs)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("ring4")
    v2 = [v.bbox().center() for v in _top_shapes(top, ly, "Via2").each()]
    ends = {0, plan.width - 960}
    for x0 in ends:
        assert db.Point(x0 + 240, 0) in v2 and db.Point(x0 + 240, 2 * T.ROW_H) in v2   # VSS bars
        assert db.Point(x0 + 720, T.ROW_H) in v2                                       # VDD bar
    m4 = _top_shapes(top, ly, "Metal4").merged()
    for x0 in ends:
        for x in (x0 + 240, x0 + 720):
            col = [p.bbox() for p in m4.each() if p.bbox().center().x == x]
            assert col and col[0].bottom < 0 and col[0].top > 2 * T.ROW_H
    texts = {t.text.string for t in top.shapes(ly.layer(*L.LY["Metal3.text"])).each()}
    assert {"VDD", "VSS", "rn"} <= texts
    pins = _top_shapes(top, ly, "Metal3.pin")
    assert pins.count() == 3 and (pins - _top_shapes(top, ly, "Metal3")).is_empty()
    assert _top_shapes(top, ly, "Metal2.pin").is_empty()                 # no Metal2 at the top
    assert db.Region(top.shapes(ly.layer(*T.L["Metal2"]))).is_empty()


def test_track_plan_is_on_the_tracks_and_repeatable(lib, defs, tmp_path):
    a = L.ring_layout(lib, [STAGE] * 6, "ring6", tmp_path / "a.gds", defs)
    b = L.ring_layout(lib, [STAGE] * 6, "ring6", tmp_path / "b.gds", defs)
    assert a.track_plan() == b.track_plan()
    assert (tmp_path / "a.gds").read_bytes() != b""
    for r in a.routes:
        for t, box in r.m3:
            assert box.center().y == t * T.TRACK and box.height() == L.WIRE
            assert 0 <= t <= 2 * T.N_TRACKS
        for box in r.m4:
            assert box.width() == L.WIRE
        # a Via2 on each pin's site; where the trunk's track is not the site's, a jog:
        # Metal4 at the site from its track to the trunk's, a Via3 at both ends
        for s in (r.sa, r.sb):
            assert db.Point(s.x, s.t * T.TRACK) in r.v2
            if s.t != r.t:
                lo, hi = sorted((s.t * T.TRACK, r.t * T.TRACK))
                assert any(b.center().x == s.x and b.bottom < lo and b.top > hi for b in r.m4)
                assert {db.Point(s.x, lo), db.Point(s.x, hi)} <= set(r.v3)
    row_of = {p.stage: p.row for p in a.placed if p.stage is not None}
    for r in a.routes:
        ra, rb = row_of[r.conn.a[0]], row_of[r.conn.b[0]]
        if ra == rb:
            assert ra * T.N_TRACKS <= r.t <= (ra + 1) * T.N_TRACKS
    assert len(a.routes) == len(a.conns) == 3 * 6 + 5     # r0, r1, le per stage; rn chain of N-1


def test_damaged_copy_wires_one_enable_to_the_wrong_side(lib, defs, tmp_path):
    gds = tmp_path / "bad.gds"
    plan = L.damaged_enable_wrong_side(lib, [STAGE] * 6, "ring6", gds, stage=2, defs=defs)
    got = [p for p, _ in connectivity(gds, plan.top, _stage_of(plan))
           if all(isinstance(k, int) for k, _ in p)]
    assert {(2, "LE"), (3, "RE"), (4, "LE")} in got       # LE2 on RE3, shorted to le4
    assert not any((1, "RE") in p for p in got)           # RE of the stage before: open
    want = expected_nets(plan.ring, L.roles(defs[STAGE]))
    assert sorted(sorted(p) for p in got) != sorted(sorted(p) for p in want.values())
    assert rule_problems(gds, plan.top) == []
    assert L.damaged_enable_wrong_side.__doc__.splitlines()[0].startswith("Deliberate test bug")


# ------------------------------------------------------------------ garbled input
def test_odd_n_fails(lib, defs, tmp_path):
    with pytest.raises(L.RingLayoutError, match=r"even number of stages.*N = 5"):
        L.ring_layout(lib, [STAGE] * 5, "r", tmp_path / "r.gds", defs)


def test_a_cell_without_a_needed_pin_fails(defs, tmp_path):
    gds = fake_library(tmp_path / "nole.gds", drop="LE")
    with pytest.raises(L.RingLayoutError, match=rf"cell {STAGE} has no Metal2 pin shape labelled LE"):
        L.ring_layout(gds, [STAGE] * 4, "r", tmp_path / "r.gds", defs)


def test_a_label_off_its_pin_fails(defs, tmp_path):
    gds = fake_library(tmp_path / "off.gds", off="R1")
    with pytest.raises(L.RingLayoutError, match=rf"cell {STAGE}: label R1 .* lies on no Metal2 pin shape"):
        L.ring_layout(gds, [STAGE] * 4, "r", tmp_path / "r.gds", defs)


def test_a_cell_that_is_not_a_stage_fails(lib, defs, tmp_path):
    with pytest.raises(L.RingLayoutError, match=rf"stage 1: cell {INV} is not a pipeline stage"):
        L.ring_layout(lib, [STAGE, INV, STAGE, STAGE], "r", tmp_path / "r.gds", defs)


def test_a_cell_missing_from_the_gds_fails(defs, tmp_path):
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    c = ly.create_cell(TAP)
    c.shapes(ly.layer(*T.L["prBoundary"])).insert(db.Box(0, 0, 960, T.ROW_H))
    ly.write(str(tmp_path / "tap_only.gds"))
    with pytest.raises(L.RingLayoutError, match=rf"cell {STAGE} is not in .*tap_only.gds"):
        L.ring_layout(tmp_path / "tap_only.gds", [STAGE] * 4, "r", tmp_path / "r.gds", defs)


def test_no_tap_cell_fails(lib, defs, tmp_path):
    no_tap = {k: v for k, v in defs.items() if v.cls != "tap"}
    with pytest.raises(L.RingLayoutError, match="no cell of class tap"):
        L.ring_layout(lib, [STAGE] * 4, "r", tmp_path / "r.gds", no_tap)


def test_cli_says_what_is_wrong(lib, tmp_path, capsys):
    rc = L.main(["--gds", str(lib), "--cells", "no_such_cell,b,c,d", "--top", "r", "-o", str(tmp_path / "r.gds")])
    assert rc == 2 and "no_such_cell" in capsys.readouterr().err


# ------------------------------------------------------------------ the kit
def test_rule_values_are_the_kits():
    import json
    from skald.kit import kit_file
    rules = json.loads(kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib",
                                "sg13g2_tech_mod.json").read_text())["drc_rules"]
    for k, v in L.RULES.items():
        want = rules[k] * (1e6 if k == "Mn_d" else 1e3)
        assert abs(v - want) < 1e-6, f"{k}: {v} here, {rules[k]} in the kit"


def _ring_netlist(ring, rename=None, ports="rn VDD VSS", bare=()) -> str:
    """A hierarchical netlist of the ring as its extraction gives it: one instance of a
    made-up stage per stage on the description's nets and a routing cap on every net
    but those of ``bare``; ``rename`` maps a net to the name a lost label leaves
    (Magic's a_x_y#)."""
    rename = rename or {}
    lines = [f".subckt {ring.name} {ports}"]
    nets_all = []
    for i in range(ring.n):
        nets = stage_nets(ring, i)
        pins = [rename.get(nets[r], nets[r]) for r in ("L0", "L1", "RE", "RN", "R0", "R1", "LE")]
        lines.append(f"X{i} " + " ".join(pins + ["VDD", "VSS"]) + f" {STAGE}")
        nets_all += [p for p in pins if p not in nets_all]
    lines += [f"C{k} {x} VSS 1e-17" for k, x in enumerate(nets_all + ["VDD"]) if x not in bare]
    lines.append(f".ends {ring.name}")
    return "\n".join(lines) + "\n"


def test_extraction_problems_name_each_fault():
    """The ring extraction's judge (skald.ring.layout.extraction_problems, which step
    rings applies to the extracted ring): the device count, the ports and every net's
    name; each fault named."""
    from skald.pex import parse_netlist
    from skald.ring.description import place
    ring = place(4, 1)
    good = parse_netlist(_ring_netlist(ring), ring.name)
    assert L.extraction_problems(good, ring, 4 * 30, count=4 * 30) == []
    assert L.extraction_problems(good, ring, 4 * 30, count=4 * 30 - 1) == \
        [f"{4 * 30 - 1} devices extracted, the stages hold {4 * 30}"]
    shuffled = parse_netlist(_ring_netlist(ring, ports="VDD rn VSS"), ring.name)
    assert L.extraction_problems(shuffled, ring, 1, count=1) == []          # by name, not order
    no_rn = parse_netlist(_ring_netlist(ring, ports="VDD VSS"), ring.name)
    assert L.extraction_problems(no_rn, ring, 1, count=1) == ["ports VDD VSS, expected rn VDD VSS"]
    lost = parse_netlist(_ring_netlist(ring, rename={"le2": "a_120_40#"}), ring.name)
    assert L.extraction_problems(lost, ring, 1, count=1) == ["nets not named by their labels: le2"]
    # the routing's caps: a net between stages with none (an extraction without the
    # routing's caps) is named; one such net among the rest, and every net
    one = parse_netlist(_ring_netlist(ring, bare=("r2_1",)), ring.name)
    assert L.extraction_problems(one, ring, 1, count=1) == \
        ["no routing capacitance on r2_1 (a net between stages carries none: an extraction without the "
         "routing's caps)"]
    every = {x for i in range(ring.n) for x in stage_nets(ring, i).values()}
    none = parse_netlist(_ring_netlist(ring, bare=every), ring.name)
    probs = L.extraction_problems(none, ring, 1, count=1)
    assert len(probs) == 1 and probs[0].startswith("no routing capacitance on r0_0, r0_1, le0, r1_0"), probs
    # a cap of 0 F is no cap: the first cap line (on stage 0's L0, r3_0) made 0
    text = _ring_netlist(ring)
    assert "C0 r3_0 VSS 1e-17" in text
    zero = parse_netlist(text.replace("C0 r3_0 VSS 1e-17", "C0 r3_0 VSS 0"), ring.name)
    assert L.extraction_problems(zero, ring, 1, count=1)[0].startswith("no routing capacitance on r3_0 ")

