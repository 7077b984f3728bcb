"""The readers of files and tool output refuse input cut off or garbled, with a reason
naming the file and line, instead of reading what they can: the Liberty reader, the
ngspice measurement and print readers, OpenSTA's reports (the STA gate and
skald.libcheck's queries), the netlist reader of Magic's extraction, the LEF reader, the
ASCII raw reader and the DRC report reader.  Each reader passes its committed input and
fails every cut or garbled copy made here."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from skald import liberty as L
from skald.char import spice as S

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "readers"
LIB = ROOT / "lib" / "skald_typ_1p20V_25C.lib"


# ------------------------------------------------------------------ Liberty
def _lib_text() -> str:
    return LIB.read_text()


def test_committed_liberties_read():
    for p in sorted((ROOT / "lib").glob("*.lib")):
        lib = L.read_liberty(p)
        assert lib.name == "library" and lib.groups("cell"), p


def test_every_cut_of_a_committed_liberty_fails():
    """The committed typ Liberty cut at 400 places spread over it (every cut leaves the
    library group open): each must raise, naming the file and a line."""
    text = _lib_text()
    end = len(text.rstrip())
    cuts = sorted({round(end * k / 400) for k in range(400)} | {end - 1})
    for cut in cuts:
        with pytest.raises(L.LibertyError, match=r"^cut\.lib:\d+: "):
            L.parse_liberty(text[:cut], "cut.lib")
    assert len(cuts) >= 400


def _sub(text: str, pattern: str, repl: str) -> str:
    out, n = re.subn(pattern, repl, text, count=1)
    assert n == 1, pattern
    return out


GARBLES = {
    "a closing brace removed": (lambda t: _sub(t, r"\n(\s*)\}\n", "\n"), r"the file ends inside group library"),
    "a closing brace too many": (lambda t: _sub(t, r"\n(\s*)\}\n", "\n}\n}\n"), r"'}' closes no group"),
    "a group after the library": (lambda t: t + "cell (x) {\n}\n", r"nothing else at the top"),
    "an attribute after the library": (lambda t: t + "area : 1;\n", r"nothing else at the top"),
    "an unterminated string": (lambda t: t.replace('"1ns"', '"1ns', 1), r"an unterminated string"),
    "an unterminated comment": (lambda t: t.rstrip()[:-1] + "/* open\n}\n", r"an unterminated comment"),
    "an attribute cut off at the end": (lambda t: t.rstrip()[:-1] + "  area : 1", r"the file ends"),
    "an attribute without its ';'": (lambda t: _sub(t, r"(area : [\d.]+);", r"\1"), r"attribute area .* not ';'"),
    "an attribute without a value": (lambda t: _sub(t, r"area : [\d.]+;", "area : ;"), r"attribute area has no value"),
    "a word in index_1": (lambda t: _sub(t, r'index_1 \("([\d.]+),', r'index_1 ("\1, x,'), r"index_1 .*'x' is not a number"),
    "a word in index_2": (lambda t: _sub(t, r'index_2 \("([\d.]+),', r'index_2 ("\1, fast,'), r"'fast' is not a number"),
    "an empty item in index_2": (lambda t: _sub(t, r'index_2 \("([\d.]+),', r'index_2 ("\1,,'), r"is not a number"),
    "a number with two points in values": (lambda t: _sub(t, r'values \( \\\n(\s*)"([\d.]+),', r'values ( \\\n\1"\2, 0.1.2,'),
                                           r"values .*'0\.1\.2' is not a number"),
    "a row of values cut short": (lambda t: _sub(t, r'values \( \\\n(\s*)"([\d.]+), ', r'values ( \\\n\1"'),
                                  r"values rows of \[2, 3, 3\] items"),
    "a word for a capacitance": (lambda t: _sub(t, r"capacitance : [\d.]+;", "capacitance : high;"), r"capacitance .*'high' is not a number"),
    "a word in a capacitance range": (lambda t: _sub(t, r"rise_capacitance_range \([\d.]+,", "rise_capacitance_range (low,"),
                                      r"'low' is not a number"),
    "a word for a leakage value": (lambda t: _sub(t, r"value : [\d.e-]+;", "value : abc;"), r"value in leakage_power.*'abc'"),
    "a word for a voltage": (lambda t: _sub(t, r"voltage_map \(VDD, [\d.]+\)", "voltage_map (VDD, high)"), r"'high' is not a number"),
    "a word for the area": (lambda t: _sub(t, r"area : [\d.]+;", "area : big;"), r"area .*'big' is not a number"),
    "a brace inside an argument list": (lambda t: _sub(t, r"pin \(A\)", "pin (A {)"), r"'\{' inside pin\("),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_a_garbled_liberty_fails(name, tmp_path):
    edit, why = GARBLES[name]
    bad = tmp_path / "bad.lib"
    bad.write_text(edit(_lib_text()))
    with pytest.raises(L.LibertyError, match=r"bad\.lib(:\d+)?: .*" + why):
        L.read_liberty(bad)


def test_cut_liberty_fails_its_users(tmp_path):
    """The library check and the compare of two Liberty files fail on a cut copy, with
    the reader's reason."""
    from skald.libcheck.libview import LibertyCheckError, read
    text = _lib_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyCheckError, match=r"cut\.lib:\d+: "):
        read(cut)
    with pytest.raises(L.LibertyError, match=r"cut\.lib:\d+: "):
        L.compare_files(cut, LIB)


def test_the_reports_own_liberty_reading_refuses_a_garbled_table():
    """skald.compare_check reads a Liberty's tables with regexes of its own (apart from
    skald.liberty, on purpose): a table it cannot read whole is a CheckError, not a crash
    or a partial table."""
    from skald.compare_check import CheckError, lib_text_table
    text = _lib_text()
    i1, i2, vals = lib_text_table(text, "skald_inv_1", "A", "cell_rise")
    assert len(vals) == len(i1) and all(len(r) == len(i2) for r in vals)
    cell = text[text.index("cell (skald_inv_1)"):]
    for old, new, why in (('index_1 ("0.02,', 'index_1 ("0.02x,', "not a number"),
                          ('values ( \\\n', 'values ( \\\n  "1, 2", \\\n', "not 3 rows of 3"),
                          ("related_pin", "related_pni", "no related_pin"),
                          ("index_2 (", "index_2 ((", "no index_2")):
        assert old in cell, old
        bad = text.replace(cell, cell.replace(old, new, 1))
        with pytest.raises(CheckError, match=why):
            lib_text_table(bad, "skald_inv_1", "A", "cell_rise")


# ------------------------------------------------------------------ ngspice measurements
def _case(name: str) -> str:
    return (CASES / name).read_text()


DECK = _case("meas_deck.cir")


def test_meas_names_of_a_deck():
    assert S.meas_names(DECK) == ["ok1", "bad1", "a_long_measurement_name", "bad2", "ok2"]
    assert S.meas_names("* x\n.control\nmeas tran q_a integ i(v1) from=0 to=1n\n.endc\n") == ["q_a"]


@pytest.mark.parametrize("mode", ["batch", "pipe"])
def test_failed_and_absent_measurements_are_reported(mode):
    out = _case("meas_batch_stdout.txt") if mode == "batch" else _case("meas_pipe.txt")
    err = _case("meas_batch_stderr.txt") if mode == "batch" else ""
    deck = DECK + ".meas tran never_printed FIND v(b) AT=1n\n"      # asked, absent from the output
    res = S._results(deck, out, err)
    m = res["meas"]
    assert m["ok1"] == pytest.approx(7.344779e-10) and m["ok2"] == pytest.approx(-7.67459e-13)
    assert m["a_long_measurement_name"] == pytest.approx(0.7674536)
    assert m["bad1"] is None and m["bad2"] is None and m["never_printed"] is None
    assert set(res["failed"]) == {"bad1", "bad2", "never_printed"}
    assert "out of interval" in res["failed"]["bad1"] and "find(AT)" in res["failed"]["bad2"]
    assert res["failed"]["never_printed"] == "absent from ngspice's output"
    assert S.need(dict(res, log="x.log"), ["ok1", "ok2"]) == {"ok1": m["ok1"], "ok2": m["ok2"]}
    with pytest.raises(S.MeasureMissing, match=r"bench: measurement\(s\) not given: bad1 \(ngspice: .*"
                                                 r"out of interval\); never_printed \(absent"):
        S.need(dict(res, log="x.log"), ["ok1", "bad1", "never_printed"], "bench")


def test_a_garbled_measurement_value_fails():
    out = _case("meas_batch_stdout.txt").replace("7.344779e-10", "7.34477?e-10")
    with pytest.raises(ValueError, match="measurement ok1: value '7.34477\\?e-10' is not a number"):
        S.parse_meas(out, S.meas_names(DECK))
    with pytest.raises(RuntimeError, match="ngspice output unreadable: measurement ok1: .*; see run.log"):
        S._results(DECK, out, "", "run.log")           # as run_ngspice and a session give it
    # a value that is not finite is no value
    out = _case("meas_batch_stdout.txt").replace("7.674536e-01", "nan")
    assert S.parse_meas(out, S.meas_names(DECK))["a_long_measurement_name"] is None


def test_run_ngspice_reports_a_failed_measurement(tmp_path):
    """ngspice itself on the deck, alone and in a session: the failed measurements are None
    with ngspice's reason, and a caller that needs one fails."""
    res = S.run_ngspice(tmp_path / "alone", DECK)
    assert res["meas"]["ok1"] == pytest.approx(7.344779e-10, rel=1e-4)
    assert res["meas"]["bad1"] is None and "out of interval" in res["failed"]["bad1"]
    with pytest.raises(S.MeasureMissing, match="bad2"):
        S.need(res, ["ok1", "bad2"])
    with S.Session(tmp_path / "session") as ses:
        r2 = ses.run_tran(tmp_path / "s1", DECK)
    assert r2["meas"]["ok2"] == pytest.approx(res["meas"]["ok2"], rel=1e-6)
    assert set(r2["failed"]) == {"bad1", "bad2"} and "out of interval" in r2["failed"]["bad2"]


def test_libcheck_values_asked_for_must_come():
    from skald.libcheck import bench as B
    deck, out = _case("print_deck.cir"), _case("print_stdout.txt")
    vals = B.read_values(out, deck)
    assert vals["v(s0_o_y)"] == pytest.approx(0.9) and vals["i(vdd0)"] == pytest.approx(-3e-4)
    assert B.required(vals, ["v(s0_o_y)", "i(vdd0)"], "leak") == [vals["v(s0_o_y)"], vals["i(vdd0)"]]
    # a print that never came, and a value that is not a number
    gone = out.replace("i(vdd0) = -3.00000e-04\n", "")
    assert B.read_values(gone, deck)["i(vdd0)"] is None
    with pytest.raises(RuntimeError, match=r"leak, state 0: ngspice gave no value for i\(vdd0\)"):
        B.required(B.read_values(gone, deck), ["v(s0_o_y)", "i(vdd0)"], "leak, state 0")
    with pytest.raises(ValueError, match=r"v\(s0_a\): '0\.0000x0e\+00' is not a number"):
        B.read_values(out.replace("0.000000e+00", "0.0000x0e+00"), deck)
    # the bench's measurements: a failed one is None, and required() names it
    vals = B.read_values(_case("meas_batch_stdout.txt"), DECK)
    assert vals["bad1"] is None and vals["ok1"] == pytest.approx(7.344779e-10)
    with pytest.raises(RuntimeError, match="no value for bad1, bad2"):
        B.required(vals, ["ok1", "bad1", "bad2"], "bench b0, step 1")


def test_echoed_values_must_come():
    from skald.char.characterize import _echo_values
    deck = ".control\nop\necho lk_vdd0 = $&vdd0#branch\necho lq_0 = $&v(out)\n.endc\n"
    good = "lk_vdd0 = -1.5e-12\nlq_0 = 1.2\n"
    assert _echo_values(good, deck, "tie") == {"lk_vdd0": -1.5e-12, "lq_0": 1.2}
    with pytest.raises(RuntimeError, match="tie: ngspice printed no value for lk_vdd0"):
        _echo_values("lq_0 = 1.2\n", deck, "tie")
    with pytest.raises(RuntimeError, match=r"tie: lk_vdd0 is not a number: '\$&vdd0#branch'"):
        _echo_values("lk_vdd0 = $&vdd0#branch\nlq_0 = 1.2\n", deck, "tie")


RAW = """Title: * raw
Date: Fri Dec 18 15:01:29  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t1.000000000000000e-09
\t1.000000000000000e+00
\t-6.347571747044320e-04

 1\t2.000000000000000e-09
\t1.000000000000000e+00
\t-2.320420648270171e-04

"""


def test_ascii_raw_cut_or_garbled_fails(tmp_path):
    from skald.libcheck.bench import read_raw_last
    p = tmp_path / "r.raw"
    p.write_text(RAW)
    assert S.read_raw_ascii(p)["points"][1] == [2e-9, 1.0, -2.320420648270171e-04]
    assert read_raw_last(p)["i(v1)"] == pytest.approx(-2.320420648270171e-04)
    cut = RAW[:RAW.index(" 1\t2.0")]
    for text, why in ((cut, "numbers for 2 points"),
                      (RAW.replace("-2.320420648270171e-04", "-2.32042x648270171e-04"), "not a number"),
                      (RAW.replace(" 1\t2.0", " 7\t2.0"), "point 1 is numbered '7'")):
        p.write_text(text)
        with pytest.raises(ValueError, match=why):
            S.read_raw_ascii(p)
        with pytest.raises(RuntimeError, match=why):
            read_raw_last(p)


# ------------------------------------------------------------------ OpenSTA
def test_sta_gate_fails_a_cut_path_report():
    from skald.sta import log_problems
    logs = ROOT / "tests" / "cases" / "gates" / "logs"
    assert log_problems((logs / "sta_clocked_clean.txt").read_text()) == []
    full = (logs / "sta_clocked_clean.txt").read_text()
    for cut, why in ((full[:full.index("slack (VIOLATED)")], "has no slack"),
                     (full[:full.index("data required time")], "has no data required time"),
                     (full[:full.index("  13.1358   data arrival")], "has no data arrival time"),
                     (full.replace("Endpoint:", "Endpiont:"), "has no Endpoint")):
        probs = log_problems(cut)
        assert any(why in p and "line 1 (Startpoint: din1_0" in p for p in probs), (why, probs)


def _lsta_queries():
    from skald.libcheck import sta as T
    return [T.Query("arc", "u_skald_wchbt1_1_2/L1", "fall", "u_skald_wchbt1_1_2/R1", "fall"),
            T.Query("pin", "u_skald_wchbt1_1_2/L1", "fall")]


def test_libcheck_sta_output_read_whole():
    from skald.libcheck import sta as T
    out = T.read_output(_case("libcheck_sta_output.txt"), _lsta_queries(), "sta.log")
    assert out["arc"]["u_skald_wchbt1_1_2/R1"]["max"]["arrival"] == pytest.approx(13.1)
    assert out["pin"]["u_skald_wchbt1_1_2/L1"]["min"]["slew"] == pytest.approx(0.086775)


def _cut_json(t: str) -> str:
    i = t.index("@@libcheck arc@min")
    return t[:i - 200] + "\n" + t[i:]


LSTA_GARBLES = {
    "the end marker cut off": (lambda t: t[:t.index("@@libcheck end")], "end marker"),
    "the JSON of one answer cut": (_cut_json, "OpenSTA JSON for arc@max unreadable"),
    "an answer left empty": (lambda t: re.sub(r"(@@libcheck arc@min\n)\{.*?\n\}\n", r"\1", t, flags=re.S),
                             "nothing printed for arc@min"),
    "a path point without its arrival": (lambda t: t.replace('"arrival"', '"arival"', 1), "lacks a pin, arrival"),
    "an arrival that is no number": (lambda t: t.replace('"arrival": ', '"arrival": "x', 1).replace(
        '"arrival": "x', '"arrival": "x', 1), "unreadable|not a number"),
    "checks not a list": (lambda t: t.replace('"checks": [', '"checks": {"a": [', 1).replace(
        "  ]\n}\n@@libcheck arc@min", "  ]}\n}\n@@libcheck arc@min", 1), "no list of checks"),
    "a marker of no query": (lambda t: t.replace("@@libcheck arc@min", "@@libcheck arx@min"), "'arx@min', which no query"),
    "an answer missing": (lambda t: t[:t.index("@@libcheck pin@pin")] + "@@libcheck end\n", "no answer for \\['pin'\\]"),
    "the pin figures garbled": (lambda t: t.replace("\nr 0.27", "\nr 0,27"), "no arrival or slew"),
}


@pytest.mark.parametrize("name", sorted(LSTA_GARBLES))
def test_libcheck_sta_output_garbled_fails(name):
    from skald.libcheck import sta as T
    edit, why = LSTA_GARBLES[name]
    text = edit(_case("libcheck_sta_output.txt"))
    assert text != _case("libcheck_sta_output.txt")
    with pytest.raises(RuntimeError, match=why):
        T.read_output(text, _lsta_queries(), "sta.log")


# ------------------------------------------------------------------ Magic's extraction
PEX = ROOT / "tests" / "cases" / "pex" / "tc2_ext.spice"

PEX_GARBLES = {
    "cut before .ends": (lambda t: t[:t.index(".ends")], r"has no \.ends"),
    "cut inside the caps": (lambda t: t[:t.index("C3 ")], r"has no \.ends"),
    "a cap without its value": (lambda t: t.replace("C1 Q VSS 0.9f", "C1 Q VSS"), r"tc2_ext\.spice:\d+: cap line with 3 fields"),
    "a cap value garbled": (lambda t: t.replace("C1 Q VSS 0.9f", "C1 Q VSS 0.9.f"), r"cannot read value"),
    "a line of no element": (lambda t: t.replace("C2 A VSS 0.5f", "?2 A VSS 0.5f"), r"a line the reader does not know"),
    "a resistor in C mode": (lambda t: t.replace("C2 A VSS 0.5f", "R2 A VSS 5"), r"unexpected element"),
    "a device cut short": (lambda t: t.replace("X2 a_10_60# A VSS VSS sg13_lv_nmos", "X2 a_10_60# A VSS"),
                           r"device line with 3 nodes and model"),
    "a parameter without a value": (lambda t: t.replace("w=0.74u l=0.13u", "w= l=0.13u", 1), r"parameter without"),
}


@pytest.mark.parametrize("name", sorted(PEX_GARBLES))
def test_extraction_cut_or_garbled_fails(name):
    from skald.pex import PexError, parse_netlist, primitive_count
    text = PEX.read_text()
    assert len(parse_netlist(text, "tc2", str(PEX)).devices) == 8
    edit, why = PEX_GARBLES[name]
    with pytest.raises(PexError, match=why):
        parse_netlist(edit(text), "tc2", str(PEX))
    if name.startswith("cut "):
        with pytest.raises(PexError, match="no .ends"):
            primitive_count(edit(text), "tc2")


# ------------------------------------------------------------------ LEF
LEF = ROOT / "lef" / "skald.lef"


def test_every_cut_of_the_committed_lef_fails():
    from skald.lef import LefError, parse_lef
    text = LEF.read_text()
    assert len(parse_lef(text, "lef")) >= 20
    lines = text.splitlines(keepends=True)
    cuts = sorted({round(len(lines) * k / 200) for k in range(200)})
    for n in cuts:
        with pytest.raises(LefError, match=r"^cut\.lef(:\d+)?: "):
            parse_lef("".join(lines[:n]), "cut.lef")


LEF_GARBLES = {
    "a RECT cut short": (lambda t: _sub(t, r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", r"RECT \1 \2 ;"), r"bad RECT"),
    "a RECT value garbled": (lambda t: _sub(t, r"RECT ([\d.]+) ", r"RECT \1x "), r"RECT: '[\d.]+x' is not a number"),
    "a RECT without its ';'": (lambda t: _sub(t, r"(RECT [\d. ]+) ;", r"\1"), r"RECT without its ';'"),
    "a SIZE garbled": (lambda t: _sub(t, r"  SIZE ([\d.]+) BY", r"  SIZE \1 BX"), r"SIZE is 'SIZE w BY h ;'"),
    "an END PIN missing": (lambda t: _sub(t, r"\n  END A\n", "\n"), r"does not know in PIN A: 'PIN"),
    "an END MACRO missing": (lambda t: _sub(t, r"\nEND skald_ac2_1\n", "\n"), r"does not know in MACRO skald_ac2_1"),
    "an END of another block": (lambda t: _sub(t, r"\n  END A\n", "\n  END B\n"), r"END B does not close the open PIN A"),
    "a misspelt keyword": (lambda t: _sub(t, r"DIRECTION INPUT", "DIRECTOIN INPUT"), r"does not know in PIN"),
    "text after END LIBRARY": (lambda t: t + "MACRO x\n", r"text after END LIBRARY"),
    "END LIBRARY missing": (lambda t: t.replace("END LIBRARY", ""), r"no END LIBRARY"),
}


@pytest.mark.parametrize("name", sorted(LEF_GARBLES))
def test_a_garbled_lef_fails_its_readers(name, tmp_path):
    from skald.lef import LefError, parse_lef
    from skald.libcheck.libview import LibertyCheckError, read_lef_macros
    from skald.pinrel import PinRelInputError, read_lef
    edit, why = LEF_GARBLES[name]
    bad = tmp_path / "bad.lef"
    bad.write_text(edit(LEF.read_text()))
    with pytest.raises(LefError, match=r"bad\.lef(:\d+)?: .*" + why):
        parse_lef(bad.read_text(), str(bad))
    with pytest.raises(PinRelInputError, match=r"bad\.lef(:\d+)?: "):
        read_lef(bad)
    with pytest.raises(LibertyCheckError, match=why):
        read_lef_macros(bad)


def test_the_kit_cell_lef_reads():
    """The kit's cell LEF (density and area figures read it): its property definitions
    are no macro, every macro has its SIZE."""
    from skald.compare import KIT_LEF
    from skald.kit import kit_file
    from skald.lef import parse_lef
    p = kit_file(*KIT_LEF)
    m = parse_lef(p.read_text(), str(p))
    assert len(m) >= 80 and "CatenaDesignType" not in m
    assert all(v["size"] is not None for v in m.values())


def test_lef_macros_read_by_the_library_check():
    from skald.libcheck.libview import read_lef_macros
    m = read_lef_macros(LEF)
    assert m["skald_ac2_1"]["size"] == (4.32, 5.04)
    assert m["skald_ac2_1"]["pins"]["VDD"] == ("INOUT", "POWER")
    assert m["skald_ac2_1"]["pins"]["A"] == ("INPUT", "SIGNAL")


# ------------------------------------------------------------------ the DRC report
def test_a_cut_drc_report_fails(tmp_path):
    """skald.drc.count_lyrdb (KLayout's report reader) on a cut report raises; the whole
    report gives its items."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    from skald.drc import count_lyrdb
    r = rdb.ReportDatabase("t")
    top = r.create_cell("TOP")
    for nm in ("M1.a", "M2.b"):
        cat = r.create_category(nm)
        for k in range(2):
            it = r.create_item(top.rdb_id(), cat.rdb_id())
            it.add_value(kdb.DBox(0, 0, 1 + k, 1))
    full = tmp_path / "full.lyrdb"
    r.save(str(full))
    assert count_lyrdb(full)[0] == {"M1.a": 2, "M2.b": 2}
    text = full.read_text()
    cut = tmp_path / "cut.lyrdb"
    for n in (len(text) // 3, len(text) // 2, len(text) - 20):
        cut.write_text(text[:n])
        with pytest.raises(ValueError, match="not a report database"):
            count_lyrdb(cut)
    # its items section renamed (read as none by KLayout), or holding another element
    renamed = tmp_path / "renamed.lyrdb"
    renamed.write_text(text.replace("<items>", "<itmes>").replace("</items>", "</itmes>"))
    with pytest.raises(ValueError, match="items section"):
        count_lyrdb(renamed)
    odd = tmp_path / "odd.lyrdb"
    odd.write_text(text.replace("<items>", "<items><thing/>", 1))
    with pytest.raises(ValueError, match="not only item"):
        count_lyrdb(odd)
