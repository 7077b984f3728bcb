"""skald.ring netlists, chain logic, hold-check damage, waveform edges and the ring
measurement, on the stage cells' schematic netlists and on made-up waveforms.  No
simulator."""
from __future__ import annotations

import re

import pytest

from skald import spice_writer as sw
from skald.char.corners import CORNERS
from skald.ring import hold as H
from skald.ring import sim as S
from skald.ring.chain import KINDS, Chain
from skald.ring.description import place
from skald.ring.members import MembersError, find, pick
from skald.ring.netlists import depth, ring_cdl, ring_spice, stage_nets
from skald.ring.waves import Waves


@pytest.fixture(scope="module")
def members():
    return find()


@pytest.fixture(scope="module")
def nets(members, tmp_path_factory):
    """The stage cells' schematic netlists, written in this process by the plain writer
    from the snapshot hdl/cells.json (CI's step hdl holds them to those written from
    Hdl21: hdl/netlist.py --check)."""
    d = tmp_path_factory.mktemp("ring_netlists")
    lib = sw.Library.load()
    out = {}
    for c in members.names:
        for fmt in ("spice", "cdl"):
            p = d / f"{c}.{fmt}"
            p.write_text(sw.render(lib.get(c), fmt))
            out[(c, fmt)] = p
    return out


def test_members_one_per_reset_value(members):
    assert set(members.by_reset) == {"spacer", 0, 1}
    assert members.empty.stage["reset_to"] == "spacer"
    for r, c in members.by_reset.items():
        assert c.stage["reset_to"] == r
    with pytest.raises(MembersError, match="no stage cell"):
        pick([members.empty], "test")
    with pytest.raises(MembersError, match="two stage cells"):
        pick([members.empty, members.empty], "test")


def _instances(text: str) -> list[list[str]]:
    return [l.split() for l in text.splitlines() if l[:1] in ("X", "x")]


@pytest.mark.parametrize("k", [1, 2, 3, 4])
def test_ring_spice_connects_each_net_once(members, nets, k):
    ring = place(8, k)
    cells = {c: nets[(c, "spice")] for c in members.names}
    text = ring_spice(ring, members, cells)
    inst = _instances(text)
    assert len(inst) == 8
    for i, words in enumerate(inst):
        assert words[-1] == members.cell(ring.reset[i]).name
    # every ring net appears on exactly two pins: its driver and its load
    count: dict[str, int] = {}
    for words in inst:
        for n in words[1:-1]:
            count[n] = count.get(n, 0) + 1
    for i in range(8):
        for n in (f"r{i}_0", f"r{i}_1", f"le{i}"):
            assert count[n] == 2, n
    assert count["rn"] == 8


def test_ports_by_name_not_position(members, nets, tmp_path):
    """A Magic netlist orders its ports by label: the ring still connects by name."""
    c = members.empty.name
    text = nets[(c, "spice")].read_text()
    m = re.search(rf"^\.subckt {c} (.*)$", text, re.M)
    ports = m.group(1).split()
    shuffled = list(reversed(ports))
    p = tmp_path / f"{c}_pex.spice"
    p.write_text(text.replace(m.group(0), f".subckt {c} {' '.join(shuffled)}"))
    cells = {x: nets[(x, "spice")] for x in members.names}
    cells[c] = p
    ring = place(8, 1)
    a = _instances(ring_spice(ring, members, {x: nets[(x, "spice")] for x in members.names}))
    b = _instances(ring_spice(ring, members, cells))
    for i in range(8):
        if a[i][-1] != c:
            continue
        assert dict(zip(ports, a[i][1:-1])) == dict(zip(shuffled, b[i][1:-1]))


def test_ring_cdl(members, nets):
    ring = place(8, 3)
    text = ring_cdl(ring, members, {c: nets[(c, "cdl")] for c in members.names})
    for c in members.names:
        assert f".SUBCKT {c} " in text
    assert ".SUBCKT skald_ring8k3 rn VDD VSS" in text and text.rstrip().endswith(".ENDS")
    top = text.split(".SUBCKT skald_ring8k3", 1)[1]
    assert len([l for l in top.splitlines() if l.startswith("X")]) == 8
    assert "X1 r0_0 r0_1 le2 rn r1_0 r1_1 le1 VDD VSS" in top


def test_stage_nets_wrap():
    ring = place(8, 1)
    assert stage_nets(ring, 0)["L0"] == "r7_0" and stage_nets(ring, 7)["RE"] == "le0"


def test_depth_of_the_stage(members, nets):
    c = members.empty.name
    st = members.empty.stage
    p = nets[(c, "spice")]
    for k in (0, 1):
        assert depth(p, c, st["left"][k], st["right"][k]) == 2
        assert depth(p, c, st["right"][k], st["left_enable"]) == 1
        assert depth(p, c, st["right_enable"], st["right"][k]) == 2


# ------------------------------------------------------------------ the chain's schedule
@pytest.mark.parametrize("reset", ["spacer", 0, 1])
def test_chain_schedule_covers_every_kind(members, reset):
    stages = [members.stage("spacer")] * 5
    stages[2] = members.stage(reset)
    ch = Chain(stages)
    wins = ch.schedule(2)
    assert wins[0].move == "release"
    got = {(k, r) for w in wins for k, r, _ in ch.edges_of(w, 2)}
    assert got == {(k, r) for k in KINDS for r in (0, 1)}
    # each window follows from the one before, and only the environment's moves are made
    for a, b in zip(wins, wins[1:]):
        assert b.before == a.after and b.move in ch.moves(a.after)
    # nothing is measured in the release window
    assert ch.edges_of(wins[0], 2) == []


def test_chain_sensitisation(members):
    ch = Chain([members.stage("spacer")] * 5)
    st = ch.settle(ch.reset_state(), "release").after
    w = ch.settle(st, "L0+")                  # a token runs down the chain to the last stage
    d = [e for e in w.events if e.stage == 2]
    assert [(e.out, e.value, e.cause) for e in d] == [("R0", 1, "L0"), ("LE", 0, "R0")]
    assert not d[0].other_moved
    assert w.after.outs == ((1, 0, 0),) * 5


# ------------------------------------------------------------------ the damage
def test_remove_keeper(members, nets):
    c = members.empty.name
    text = nets[(c, "spice")].read_text()
    rail = members.empty.stage["right"][0]
    keep = H.keeper_devices(text, c, rail)
    assert len(keep) == 2
    assert H.inner_nodes(text, c, rail) and all(x not in ("VDD", "VSS") for x in H.inner_nodes(text, c, rail))
    dmg = H.remove_keeper(text, c, rail)
    assert len(_instances(dmg)) == len(_instances(text)) - 2
    assert not H.keeper_devices(dmg, c, rail)
    assert H.keeper_devices(dmg, c, members.empty.stage["right"][1])   # the other rail keeps its keeper
    with pytest.raises(H.HoldError):
        H.remove_keeper(dmg, c, rail)                                   # nothing left to remove
    assert H.remove_keeper.__doc__.splitlines()[0].startswith("Deliberate test bug")


def test_hold_states_cover_both_values(members):
    for r in ("spacer", 0, 1):
        states = H.hold_states(members.stage(r))
        assert len(states) >= 8


# ------------------------------------------------------------------ waveforms, measurement
def _waves(t, cols: dict) -> Waves:
    names = ["time"] + list(cols)
    pts = [[t[j]] + [cols[n][j] for n in cols] for j in range(len(t))]
    return Waves({"names": names, "points": pts})


def test_crossings():
    w = _waves([0, 1, 2, 3, 4], {"v(a)": [0, 1.2, 1.2, 0, 0]})
    assert w.crossings("v(a)", 0.6, "rise") == [0.5]
    assert w.crossings("v(a)", 0.6, "fall") == [2.5]
    assert w.crossings("v(a)", 0.6, "fall", after=3.0) == []
    assert w.value_at("v(a)", 2.75) == pytest.approx(0.3)


def _plan(k=1, predicted=1000.0, count=2, settle=1, span=None):
    ring = place(4, k)
    return S.RingPlan(ring, "schematic", CORNERS["typ"], predicted,
                      span if span is not None else 10.0, 5.0, count, settle=settle, stated=0)


def _ring_waves(n, period_ns, arrivals, end_ns, offset=0.0):
    """Made-up ring waveforms: LE<i> falls every period from offset + i/n period on."""
    dt = 0.01
    t = [round(j * dt, 6) for j in range(int(end_ns / dt) + 1)]
    cols = {}
    for i in range(n):
        le, r0 = [], []
        for x in t:
            ph = (x - S.RELEASE_NS - S.RAMP_NS - offset - i * period_ns / n)
            cyc = ph / period_ns
            on = ph > 0 and (cyc % 1.0) < 0.5 and cyc < arrivals
            le.append(0.0 if on else 1.2)
            r0.append(1.2 if on else 0.0)
        cols[f"v(xring.le{i})"] = le
        cols[f"v(xring.r{i}_0)"] = r0
        cols[f"v(xring.r{i}_1)"] = [0.0] * len(t)
    return _waves([x * 1e-9 for x in t], cols)


def test_measure_a_live_ring():
    p = _plan(count=2, settle=1)
    out = S.RingRun(p)
    S.measure(out, _ring_waves(4, 1.0, 6, 8.0))
    assert not out.deadlock
    assert out.cycle_ps == pytest.approx(1000.0, rel=1e-3)
    assert out.toggles == 4 and out.toggle_hz == pytest.approx(2e9, rel=1e-3)
    assert out.spread_pct == pytest.approx(0.0, abs=0.2)


def test_measure_a_deadlock_and_an_undecided_run():
    p = _plan(predicted=None, span=5.0)
    out = S.RingRun(p)
    S.measure(out, _ring_waves(4, 1.0, 0, 5.5))
    assert out.deadlock and out.edges_after_release == 0
    # a run that stopped before the span's end cannot say deadlock
    with pytest.raises(S.RingSimError, match="before the span"):
        S.measure(S.RingRun(p), _ring_waves(4, 1.0, 0, 2.0))
    # edges, but fewer arrivals than the count needs: neither
    with pytest.raises(S.RingSimError, match="neither live"):
        S.measure(S.RingRun(_plan(count=8, settle=4)), _ring_waves(4, 1.0, 3, 8.0))


def test_count_and_span():
    assert S.count_for(1, 1) == 8 and S.count_for(3, 1) == 9 and S.count_for(2, 2) == 8
    assert S.count_for(3, 2) == 12
    assert S.span_ns(1000.0, 8) == pytest.approx((S.SETTLE + 8 + 1) * S.SPAN_MARGIN)
    assert S.max_step_ps(40.0) == pytest.approx(40.0 / S.STEP_DIVISOR)
    assert S.max_step_ps(1000.0) == S.MAX_STEP_PS


def test_log_errors():
    assert S.log_errors("Error: no such vector v(x)\nok\n")
    assert S.log_errors("doAnalyses: TRAN:  Timestep too small")
    assert not S.log_errors("Note: Dynamic gmin stepping completed\n")


# ------------------------------------------------------------------ a ring layout's wire caps
def test_wire_caps_from_a_ring_netlist(members, nets, tmp_path):
    """Made-up 'extracted' netlists: each cell's pins carry 1 fF, each ring net 5 fF (R)
    or 4 fF (LE) in the ring's extraction: the wire is 3 fF and 2 fF."""
    from skald.ring.netlists import NetlistError, ring_subckts, wire_caps
    ring = place(8, 1)
    cells = {}
    for c in members.names:
        text = nets[(c, "spice")].read_text()
        cd = members.by_reset[[r for r, x in members.by_reset.items() if x.name == c][0]]
        st = cd.stage
        caps = "\n".join(f"Cp{j} {p} VSS 1f" for j, p in enumerate(
            [*st["left"], *st["right"], st["left_enable"], st["right_enable"]]))
        p = tmp_path / f"{c}_pex.spice"
        p.write_text(text.replace(".ends", caps + "\n.ends"))
        cells[c] = p
    body = ring_spice(ring, members, {c: nets[(c, "spice")] for c in members.names})
    extra = "\n".join([f"Cw{i}a r{i}_0 VSS 5f\nCw{i}b r{i}_1 VSS 5f\nCw{i}c le{i} VSS 4f" for i in range(8)])
    rp = tmp_path / "ring_pex.spice"
    rp.write_text(body.replace(".ends", extra + "\n.ends"))
    assert ring_subckts(rp, 8) == {1: "skald_ring8k1"}
    w = wire_caps(rp, ring, members, cells)
    assert w["R"] == pytest.approx(3e-15) and w["LE"] == pytest.approx(2e-15)
    # a flat ring whose net holds its pins' caps and nothing more: no wire, no routing caps
    rp.write_text(body.replace(".ends", extra.replace("Cw2b r2_1 VSS 5f", "Cw2b r2_1 VSS 2f") + "\n.ends"))
    with pytest.raises(NetlistError, match=r"net r2_1 carries no wire capacitance beyond its pins"):
        wire_caps(rp, ring, members, cells)
    rp.write_text(body.replace(".ends", extra + "\n.ends"))
    # a ring layout that does not label its nets cannot give wire caps
    rp.write_text(rp.read_text().replace("le3", "net17"))
    with pytest.raises(NetlistError, match="no net le3"):
        wire_caps(rp, ring, members, cells)


# ------------------------------------------------------------------ the report
def test_report_on_made_up_figures(members):
    from types import SimpleNamespace as NS
    from skald.ring import model as Mo
    from skald.ring.report import lines, markdown, target
    from skald.ring.run import Case, Result
    d = Mo.StageDelays(136.0, 170.0, 68.0, 56.0, 155.0, 144.0)
    res = Result(n=8, kmax=3, corners=["typ"], members=members, inverter="inv", kit_inverter="kitinv")
    res.fo4 = {"typ": {"ours": {"fo4_ps": 110.0}, "kit": {"fo4_ps": 78.0}}}
    cs = Case(NS(name="extracted", ring=None), "typ")
    cs.depths = Mo.Depths(2, 1, 2)
    for k in (1, 2, 3, 4):
        g = Mo.ring_graph(place(8, k).valid, [d] * 8, cs.depths)
        try:
            cs.model[k] = Mo.max_cycle_ratio(g)
            cs.closed[k] = Mo.closed_form(8, k, d)
            cs.sims[k] = NS(deadlock=False, cycle_ps=cs.model[k].ps * 0.99, toggle_hz=1e9,
                            spread_pct=0.1, seconds=1.0)
        except Mo.Deadlock:
            cs.model[k], cs.closed[k] = None, None
            cs.sims[k] = NS(deadlock=True, cycle_ps=None, toggle_hz=None, spread_pct=None, seconds=1.0)
    res.cases = [cs]
    word, line = target(res)
    assert word == "NOT MET" and "K=2" in line
    text = "\n".join(lines(res))
    assert "K = 1..3 live" in text and "deadlock / deadlock" in text
    md = markdown(res)
    assert "| extracted | typ | 2 |" in md and "Ramamoorthy" in md and "Karp" in md and "Williams" in md


def test_hold_check_needs_its_cell(members, nets, tmp_path):
    """A netlist without the stage's subcircuit is an error, never a pass."""
    p = tmp_path / "other.spice"
    p.write_text(".subckt other a b\n.ends\n")
    with pytest.raises((ValueError, H.HoldError)):
        H.deck(members.empty.name, p, members.stage("spacer"), CORNERS["typ"],
               H.hold_states(members.stage("spacer")))


def _hier_ring(members, nets, ring, extra: str) -> str:
    """A made-up hierarchical ring netlist: the cells' subcircuits, then the ring's top
    instancing them, with ``extra`` lines in the top."""
    body = "\n".join(nets[(c, "spice")].read_text() for c in members.names)
    top = ring_spice(ring, members, {c: nets[(c, "spice")] for c in members.names})
    return body + "\n" + top.replace(".ends", extra + "\n.ends")


def test_wire_caps_of_a_hierarchical_ring(members, nets, tmp_path):
    """The cells inside their own subcircuits: the top's caps are the wire's, as they are."""
    from skald.ring.netlists import diffusion_problems, hierarchical, wire_caps
    ring = place(8, 1)
    extra = "\n".join(f"Cw{i}a r{i}_0 VSS 3f\nCw{i}b r{i}_1 VSS 3f\nCw{i}c le{i} VSS 2f" for i in range(8))
    p = tmp_path / "hier.spice"
    p.write_text(_hier_ring(members, nets, ring, extra))
    assert hierarchical(p.read_text(), ring.name)
    cells = {c: nets[(c, "spice")] for c in members.names}
    w = wire_caps(p, ring, members, cells)
    assert w["R"] == pytest.approx(3e-15) and w["LE"] == pytest.approx(2e-15)
    assert diffusion_problems(p, ring, members, cells) == []
    # no wire caps in the top (an extraction without the routing's): never 0 fF
    from skald.ring.netlists import NetlistError
    p.write_text(_hier_ring(members, nets, ring, ""))
    with pytest.raises(NetlistError, match=r"net r0_0 carries no wire capacitance in the ring's top"):
        wire_caps(p, ring, members, cells)
    # one net without its cap among the rest that have theirs
    p.write_text(_hier_ring(members, nets, ring, extra.replace("Cw5c le5 VSS 2f\n", "")))
    with pytest.raises(NetlistError, match=r"net le5 carries no wire capacitance"):
        wire_caps(p, ring, members, cells)


def _flat_ring(members, nets, ring) -> str:
    """A made-up flat ring netlist: every stage's devices at the top, internal nodes
    prefixed by the instance."""
    cells = {c: nets[(c, "spice")] for c in members.names}
    from skald.ring.netlists import stage_nets
    lines = [f".subckt {ring.name} rn VDD VSS"]
    for i in range(ring.n):
        cd = members.cell(ring.reset[i])
        text = cells[cd.name].read_text()
        m = re.search(rf"^\.subckt {cd.name} (.*)$", text, re.M)
        ports = m.group(1).split()
        roles = stage_nets(ring, i)
        st = cd.stage
        pinmap = {st["left"][0]: roles["L0"], st["left"][1]: roles["L1"], st["right"][0]: roles["R0"],
                  st["right"][1]: roles["R1"], st["right_enable"]: roles["RE"], st["left_enable"]: roles["LE"],
                  st["reset"]: "rn", "VDD": "VDD", "VSS": "VSS"}
        body = text[m.end():text.index(".ends", m.end())]
        for l in body.strip().splitlines():
            w = l.split()
            nodes = [pinmap.get(x, f"s{i}/{x}") for x in w[1:5]]
            lines.append(" ".join([f"{w[0]}_{i}"] + nodes + w[5:]))
        assert set(ports) <= set(pinmap)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _scaled(text: str, net: str, what: str, factor: float) -> str:
    """Every drain or source diffusion on ``net``: its area (what 'a': ad/as) or perimeter
    ('p': pd/ps) multiplied by factor."""
    from skald.pex import _value
    out, hit = [], 0
    for line in text.splitlines():
        w = line.split()
        if len(w) > 5 and w[0][:1] == "X":
            for node, key in ((w[1], f"{what}d"), (w[3], f"{what}s")):
                if node == net:
                    w = [f"{key}={_value(x[len(key) + 1:]) * factor:.12g}" if x.startswith(key + "=") else x
                         for x in w]
                    hit += 1
            line = " ".join(w)
        out.append(line)
    assert hit
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("net", ["r3_0", "le5"])
@pytest.mark.parametrize("what", ["a", "p"])
@pytest.mark.parametrize("factor,ok", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_diffusion_of_a_flat_ring(members, nets, tmp_path, net, what, factor, ok):
    """A flat extraction whose devices carry the cells' own diffusion passes; one whose
    devices put 1.01 % more or less drain and source area (or perimeter) on one net between
    stages than the cells' own (just past DIFFUSION_TOLERANCE, 1 %) is named, and 0.99 %
    (just inside) passes."""
    from skald.ring.netlists import DIFFUSION_TOLERANCE, diffusion_problems, hierarchical
    assert DIFFUSION_TOLERANCE == 0.01
    ring = place(8, 1)
    cells = {c: nets[(c, "spice")] for c in members.names}
    text = _flat_ring(members, nets, ring)
    p = tmp_path / "flat.spice"
    p.write_text(text)
    assert not hierarchical(text, ring.name)
    assert diffusion_problems(p, ring, members, cells) == []
    p.write_text(_scaled(text, net, what, factor))
    probs = diffusion_problems(p, ring, members, cells)
    if ok:
        assert probs == []
    else:
        assert len(probs) == 1 and f"net {net}:" in probs[0], probs


def test_diffusion_with_nothing_to_compare_fails(members, nets, tmp_path):
    """Cells whose netlists carry no diffusion at all, and a ring likewise: every net
    fails (nothing to compare), never a pass of 0 against 0; a garbled value fails."""
    from skald.ring.netlists import diffusion_problems
    ring = place(8, 1)
    bare = {}
    for c in members.names:
        bare[c] = tmp_path / f"{c}.spice"
        bare[c].write_text(re.sub(r"\s(ad|as|pd|ps)=\S+", "", nets[(c, "spice")].read_text()))
    p = tmp_path / "flat.spice"
    p.write_text(re.sub(r"\s(ad|as|pd|ps)=\S+", "", _flat_ring(members, nets, ring)))
    probs = diffusion_problems(p, ring, members, bare)
    assert len(probs) == 3 * ring.n and all("nothing to compare" in x for x in probs)
    cells = {c: nets[(c, "spice")] for c in members.names}
    text = _flat_ring(members, nets, ring)
    line = next(l for l in text.splitlines() if l.split()[1:2] == ["r3_0"] and " ad=" in l)
    p.write_text(text.replace(line, re.sub(r" ad=\S+", " ad=0.5q", line)))
    probs = diffusion_problems(p, ring, members, cells)
    assert len(probs) == 1 and "net r3_0" in probs[0] and "unknown unit" in probs[0]
