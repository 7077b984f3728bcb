"""The gates steps rings, pinrel, mirror, views and family apply to the library's cells
(the checks that the unit tests once made on library cells), each on its committed cases
in tests/cases/gates/ (bench.tsv, pin_tracks.tsv, half.tsv, driver.tsv, family.tsv): every
case gets its verdict, and each table holds a case just inside its limit that passes and
cases just past it on each side that fail.  No kit tool, no ngspice: the cases are the
tests' own figures, LEF files, sticks drawn by the generator and a netlist written for
them."""
import math

import pytest

from skald import gates
from skald.ring.bench import BOUNDS_PS, KINDS, RAIL_DIFF_PCT, bounds


def _verdicts(results):
    bad = [r.line() for r in results if not r.ok]
    assert results and not bad, "\n".join(bad)
    return {r.case.split(":")[0] if r.gate == "bench-bounds" else r.case: r.passed for r in results}


def test_bench_bounds_cases():
    v = _verdicts(gates.bench_cases())
    # just inside and just past each bound, and the rails either way round
    assert v["low-inside"] and not v["low-at"] and not v["low-past"]
    assert v["high-inside"] and not v["high-at"] and not v["high-past"]
    assert v["rails-inside-0"] and not v["rails-past-0"] and v["rails-inside-1"] and not v["rails-past-1"]
    assert not any(v[c] for c in ("missing-rail", "unreadable", "word", "zero"))
    assert BOUNDS_PS == (20.0, 400.0) and RAIL_DIFF_PCT == 5.0


def _rails(**means):
    r = {(k, x): 100.0 for k in KINDS for x in (0, 1)}
    for k, (a, b) in means.items():
        r[(k, 0)], r[(k, 1)] = a, b
    return r


def test_bench_bounds_names_the_least_and_the_greatest_in_both_orders():
    ok, lines = bounds(_rails(f_up=(50.0, 50.0), le_up=(300.0, 300.0)))
    assert ok and "delays 50.00 ps (f_up) .. 300.00 ps (le_up)" in lines[0], lines
    ok, lines = bounds(_rails(f_up=(300.0, 300.0), le_up=(50.0, 50.0)))
    assert ok and "delays 50.00 ps (le_up) .. 300.00 ps (f_up)" in lines[0], lines
    # the largest rail difference, whichever kind and rail holds it
    ok, lines = bounds(_rails(f_dn=(101.0, 99.0), re_dn=(98.0, 102.0)))
    assert ok and "at most 4.00 % (re_dn)" in lines[0], lines
    ok, lines = bounds(_rails(f_dn=(102.0, 98.0), re_dn=(99.0, 101.0)))
    assert ok and "at most 4.00 % (f_dn)" in lines[0], lines
    # past the bounds on either side at once: both named
    ok, lines = bounds(_rails(f_up=(19.0, 19.0), le_up=(401.0, 401.0)))
    assert not ok and any("f_up: 19.00 ps" in l for l in lines) and any("le_up: 401.00 ps" in l for l in lines)
    ok, lines = bounds(_rails(f_up=(math.inf, 100.0)))
    assert not ok


def test_pin_track_cases():
    v = _verdicts(gates.pin_track_cases())
    exact = 'good declared A0:left:2-5 A1:right:2-5 B0:left:7-10 B1:right:7-10'
    assert v[exact]
    for rng in ("2-4", "3-5", "2-6", "1-5"):          # a track more or fewer, at either end
        assert not v[f'good declared A0:left:{rng} A1:right:{rng} B0:left:7-10 B1:right:7-10'], rng


def test_half_structure_cases():
    v = _verdicts(gates.half_cases())
    assert v["half_ok: prBoundary right +0 nm, jumpers +0"]
    for past in ("prBoundary right +5 nm, jumpers +0", "prBoundary right -5 nm, jumpers +0",
                 "prBoundary right +0 nm, jumpers +1", "prBoundary right +0 nm, jumpers -1"):
        assert not v[f"half_ok: {past}"], past


def test_driver_node_cases():
    v = _verdicts(gates.driver_cases())
    assert sum(v.values()) == 2 and len(v) == 7       # as is and 1 aF pass; the rest fail


def test_family_program_cases():
    v = _verdicts(gates.family_cases())
    assert v["fam_a,fam_b,fam_c -"] and v["fam_a,fam_b -"]
    assert not v["fam_a,fam_b,fam_c fam_b+h_b (cell)"] and not v["fam_a,fam_b,fam_c fam_b-h_v (cell)"]
    assert not v["fam_a,fam_twin -"] and not v["fam_a,fam_b,fam_c drop-pair"]


@pytest.mark.parametrize("name", ["bench-bounds", "pin-tracks", "half-structure", "c-driver",
                                  "family-programs"])
def test_each_gate_is_registered_with_its_steps(name):
    g = {g.name: g for g in gates.GATES}[name]
    assert g.steps and g.cases and (gates.CASES / g.cases.split()[0]).is_file()


def test_the_ring_run_fails_without_the_bench_it_bounds():
    """Step rings judges the bench on the schematic cells at typ; none there (a bench that
    did not run, or only other views) fails, never a pass."""
    from types import SimpleNamespace as NS
    from skald.ring.members import find
    from skald.ring.run import Case, _bounds
    members = find()
    for cases in ([], [Case(NS(name="schematic", ring=None), "typ")],
                  [Case(NS(name="extracted", ring=None), "typ")]):
        ok, lines = _bounds(cases, members)
        assert not ok and "no bench" in lines[0]
    cs = Case(NS(name="schematic", ring=None), "typ")
    cs.bench = NS(rails={(k, r): 100.0 for k in KINDS for r in (0, 1)})
    ok, lines = _bounds([cs], members)
    assert ok and lines[0].startswith("OK   stage bench bounds") and members.empty.name in lines[0]
