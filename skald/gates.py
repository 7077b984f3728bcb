"""Every gate CI applies, each shown to fail just past its limit and to pass just inside.

    python3 -m skald.gates --views build/ci/views --out build/ci/gates [--no-tools]

GATES lists the gates: what each one counts, compares or tolerates, its limit, and
the CI steps that apply it.  The cases are committed data in tests/cases/gates/
(one table per kind of case, each line a case with its expected verdict).  Every
case is run through the very function the CI step uses, and a gate whose cases do
not cover each side (above, below) of each figure kind and regime it gates, both
just past (fail) and just inside (pass), makes the run fail.  Cases that need the
kit's tools (DRC, LVS, XOR on built cells) need --views; --no-tools runs the rest.
"""
from __future__ import annotations

import argparse
import re
import shlex
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .libcheck.tolerance import LIMITS, within as libcheck_within

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gates"


class CaseError(ValueError):
    """A malformed case file: the message names the file and line."""


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str            # count | tolerance | equality | verdict
    limit: str
    steps: str           # the CI steps that apply it
    cases: str           # case table under tests/cases/gates/ (or another module's)
    kinds: tuple[str, ...] = ()     # figure kinds a tolerance gate covers
    regimes: tuple[str, ...] = ()   # rel / abs, where a tolerance has both


GATES: list[Gate] = [
    Gate("drc-items", "count", "0 items in the kit DRC report (run_drc.py --no_density)",
         "drc, drc-array, flow, gates", "drc.tsv"),
    Gate("drc-log", "verdict", "every deck log says it completed, none mentions an exception",
         "drc, drc-array, flow", "logs.tsv"),
    Gate("lvs-verdict", "count", "the kit LVS log says the netlists match (0 mismatches)",
         "lvs, flow, damage", "lvs.tsv, logs.tsv"),
    Gate("xor-equal", "count", "0 Skald cells equal to a kit cell (XOR Activ, GatPoly, Metal1)",
         "xor", "xor.tsv"),
    Gate("liberty", "tolerance", "committed Liberty within 1 % of the regenerated value, or 0.5 ps "
         "for a time", "consistency, damage", "tolerance.tsv",
         ("delay", "transition", "capacitance", "leakage", "power"), ("rel", "abs")),
    Gate("resim", "tolerance", "one arc re-simulated within 5 % of its table or 2 ps, whichever "
         "is larger", "consistency", "tolerance.tsv", ("delay", "transition"), ("rel", "abs")),
    Gate("libcheck", "tolerance", "independent check: sim / Liberty inside skald.libcheck LIMITS ("
         + ", ".join(f"{k} {lo:g}-{hi:g}" for k, (lo, hi) in LIMITS.items()) + ")",
         "libcheck", "tolerance.tsv", ("delay", "transition", "capacitance", "leakage"), ("rel",)),
    Gate("tie-dc", "tolerance", "a tie's output within [dc] max_drop_mv of its rail under [dc] "
         "load_ua, either way (skald.dctest.tie_within)", "dc", "tolerance.tsv", ("drop",), ("abs",)),
    Gate("libcheck-order", "verdict", "independent check: where the simulated rise and fall "
         "delays of an arc differ by ORDER_MIN (3 %) of their mean or more, OpenSTA's are in the same "
         "order (skald.libcheck.tolerance.order_agrees)", "libcheck", "order.tsv"),
    Gate("libcheck-stage", "verdict", "independent check: a pipeline stage's Liberty logic gives "
         "the outputs its definition's [stage] gives on every move of its neighbours from reset "
         "and meets no statetable X there, and its timing groups are exactly the arcs of those "
         "moves with their senses (skald.libcheck.check.structure_problems)", "libcheck",
         "stage.tsv (Liberty cases in ../stage/)"),
    Gate("lef-equal", "equality", "committed LEF equals the regenerated one, byte for byte",
         "consistency", "equality.tsv"),
    Gate("verilog-equal", "equality", "committed Verilog equals the model written from the "
         "committed Liberty", "consistency", "equality.tsv"),
    Gate("stimulus", "equality", "extracted netlist equals the Verilog model at every sampled step",
         "postlayout", "stimulus.tsv"),
    Gate("stimulus-cover", "count", "0 single-input changes from a reachable state that the "
         "stimulus never takes, 0 steps that change two inputs (skald.postlayout.missing_transitions)",
         "postlayout", "cover.tsv"),
    Gate("array-pairs", "count", "0 ordered (cell, orientation) neighbour pairs missing from the "
         "abutment array (skald.array.build_array)", "drc-array", "cover.tsv"),
    Gate("cage", "count", "0 cage problems: both bars whole, posts on both edges on their "
         "supplies, no opening as wide as a Metal2 wire with its spacing (0.62 um)",
         "cage, flow, damage, gates", "cage.tsv"),
    Gate("spec", "equality", "every value in use equals spec.toml, and every spec.toml value is "
         "compared with something in use", "spec, flow",
         "../spec/cases.toml (one case per value; run and printed by the spec step)"),
    Gate("sta-log", "verdict", "OpenSTA prints no Error or Warning and reports an arrival",
         "sta, flow", "logs.tsv"),
    Gate("ring-model", "verdict", "a ring's cycle time by the model within spec.toml [ring] "
         "max_model_error_pct of the ngspice ring, every K, corner and view; deadlock exactly where the "
         "model says (skald.ring.gate.judge)", "rings",
         "../ring/cases.toml (skald.ring.gate: just past and inside each side, one K of several, garbled)"),
    Gate("bench-bounds", "verdict", "the stage bench of the empty stage member on the schematic cells at "
         "typ: each kind's delay (mean of its rails) strictly between 20 and 400 ps, its two rails "
         "within 5 % of their mean (skald.ring.bench.bounds)", "rings", "bench.tsv"),
    Gate("pin-tracks", "equality", "each input pair of a dual-rail or stage cell: the false pin on its "
         "declared edge track, the true pin on the other, Via2 landings on exactly the Metal3 tracks "
         "its stick program declares (skald.pinrel.declared_check)", "pinrel",
         "pin_tracks.tsv (LEF cases in ../pinrel/)"),
    Gate("half-structure", "equality", "each half-gate cell: prBoundary 0 .. W with W = 2 x the "
         "generator's axis, 4 jumpers per crossing pair (skald.mirror.half_structure)", "mirror",
         "half.tsv (sticks in ../half/)"),
    Gate("c-driver", "count", "each C-element's extraction: one driver node per output, each "
         "carrying capacitance above zero (skald.views.driver_node)", "views",
         "driver.tsv (netlists in ../pex/)"),
    Gate("family-programs", "equality", "each template family: every pair of members once, each "
         "pair's listed differences exactly the sites where their stick programs differ, at "
         "least one (skald.family.program_differences)", "family", "family.tsv (sticks in ../family/)"),
]

# figure kind -> the Liberty compare's number class (skald.liberty._kind)
_LIB_KIND = {"delay": "time", "transition": "time", "capacitance": "cap", "leakage": "other",
             "power": "other"}


@dataclass
class Result:
    gate: str
    case: str
    expect: str        # pass | fail
    passed: bool       # what the gate said
    detail: str = ""
    key: tuple = ()    # (gate, kind, regime, side, expect) of a tolerance case
    count_ok: bool = True   # a count case found exactly the number of items it plants

    @property
    def ok(self) -> bool:
        return self.count_ok and self.passed == (self.expect == "pass")

    def line(self) -> str:
        got = "pass" if self.passed else "fail"
        mark = "ok " if self.ok else "BAD"
        return f"{mark} {self.gate:<13} {self.case:<52} expect {self.expect}, gate says {got}" + (
            f": {self.detail}" if self.detail else "")


@dataclass
class Report:
    results: list[Result] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems and all(r.ok for r in self.results)

    def lines(self) -> list[str]:
        out = [f"{g.name:<13} {g.kind:<9} {g.limit} [steps: {g.steps}; cases: {g.cases}]"
               for g in GATES]
        out += [""] + [r.line() for r in self.results]
        out += [f"PROBLEM {p}" for p in self.problems]
        n_bad = sum(not r.ok for r in self.results)
        out.append(f"{len(self.results)} cases, {n_bad} with the wrong verdict, "
                   f"{len(self.problems)} problem(s)")
        return out


# ------------------------------------------------------------------ case tables
def read_table(path: Path, ncols: int) -> list[tuple[int, list[str]]]:
    """(line number, fields) of each case line; '#' lines and blank lines skipped."""
    rows = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if not raw.strip() or raw.lstrip().startswith("#"):
            continue
        try:
            f = shlex.split(raw)
        except ValueError as e:
            raise CaseError(f"{path}:{n}: {e}")
        if len(f) != ncols:
            raise CaseError(f"{path}:{n}: expected {ncols} fields, found {len(f)}")
        if f[-1] not in ("pass", "fail") and f[-2] not in ("pass", "fail"):
            raise CaseError(f"{path}:{n}: the expected verdict must be 'pass' or 'fail'")
        rows.append((n, f))
    if not rows:
        raise CaseError(f"{path}: no cases")
    return rows


def _replace_once(text: str, old: str, new: str, where: str, numeric: bool = False) -> str:
    pat = (r"(?<![\d.])" + re.escape(old) + r"(?![\d])") if numeric else re.escape(old)
    hits = list(re.finditer(pat, text))
    if len(hits) != 1:
        raise CaseError(f"{where}: {old!r} occurs {len(hits)} times in the base, not once")
    m = hits[0]
    return text[:m.start()] + new + text[m.end():]


# ------------------------------------------------------------------ tolerance gates
def tolerance_cases(path: Path = CASES / "tolerance.tsv") -> list[Result]:
    from .liberty import compare_files
    from .postlayout import resim_within
    base = CASES / "liberty_base.lib"
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (gate, kind, side, regime, ref, cand, expect) in read_table(path, 7):
            where = f"{path.name}:{n}"
            name = f"{kind} {side} {regime}: {ref} -> {cand}"
            if gate == "liberty":
                if kind not in _LIB_KIND:
                    raise CaseError(f"{where}: unknown figure kind {kind!r}")
                f = Path(tmp) / f"case_{n}.lib"
                f.write_text(_replace_once(base.read_text(), ref, cand, where, numeric=True))
                diffs = compare_files(f, base)
                out.append(Result(gate, name, expect, not diffs, diffs[0] if diffs else ""))
            elif gate == "resim":
                ok = resim_within(float(cand), float(ref))
                out.append(Result(gate, name, expect, ok))
            elif gate == "libcheck":
                out.append(Result(gate, name, expect, libcheck_within(kind, float(cand), float(ref))))
            elif gate == "tie-dc":
                from .dctest import tie_within
                # reference = the limit (mV); candidate = the output's distance from its
                # rail, positive towards the other rail ('above'), negative beyond it ('below')
                out.append(Result(gate, name, expect, tie_within(float(cand), float(ref))))
            else:
                raise CaseError(f"{where}: unknown gate {gate!r}")
            out[-1].key = (gate, kind, regime, side, expect)
    return out


def coverage(results: list[Result]) -> list[str]:
    """Each tolerance gate needs pass and fail cases on both sides of every kind and regime."""
    have = {r.key for r in results}
    missing = []
    for g in GATES:
        if g.kind != "tolerance":
            continue
        for k in g.kinds:
            for reg in g.regimes:
                if reg == "abs" and k not in ("delay", "transition", "drop"):
                    continue
                for side in ("above", "below"):
                    for exp in ("pass", "fail"):
                        if (g.name, k, reg, side, exp) not in have:
                            missing.append(f"gate {g.name}: no {exp} case for {k} {side} ({reg})")
    return missing


# ------------------------------------------------------------------ equality and verdict gates
def equal_text(committed: str, regenerated: str) -> list[str]:
    """The equality gate: [] when the texts are equal, else where they first differ."""
    if committed == regenerated:
        return []
    a, b = committed.splitlines(), regenerated.splitlines()
    for i, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return [f"line {i}: {x.strip()!r} vs {y.strip()!r}"]
    if len(a) != len(b):
        return [f"{len(a)} lines vs {len(b)}"]
    return ["the texts differ in line endings or trailing bytes"]


def equality_cases(path: Path = CASES / "equality.tsv") -> list[Result]:
    out = []
    for n, (gate, base, old, new, expect) in read_table(path, 5):
        text = (CASES / base).read_bytes().decode()
        cand = _replace_once(text, old, new, f"{path.name}:{n}")
        d = equal_text(cand, text)
        out.append(Result(f"{gate}-equal", f"{old!r} -> {new!r}", expect, not d, d[0] if d else ""))
    return out


def stimulus_cases(path: Path = CASES / "stimulus.tsv") -> list[Result]:
    from .char.stimulus import compare_sequences
    out = []
    for n, (exp_s, got_s, expect) in read_table(path, 3):
        e = [(float(k), v) for k, v in enumerate(exp_s.split())]
        g = [(float(k), v) for k, v in enumerate(got_s.split())]
        ok, msg = compare_sequences(e, g)
        out.append(Result("stimulus", f"{exp_s} vs {got_s}", expect, ok, "" if ok else msg))
    return out


def cover_cases(path: Path = CASES / "cover.tsv") -> list[Result]:
    """Coverage counts: a stimulus file against a cell's logic; an abutment row plan."""
    from . import cells as D
    from .array import cut_rows, neighbour_pairs, pair_circuit, row_plan
    from .char.stimulus import read_stimulus
    from .postlayout import missing_transitions
    out = []
    for n, (gate, cell, what, want, expect) in read_table(path, 5):
        where = f"{path.name}:{n}"
        if gate == "stimulus-cover":
            _, steps = read_stimulus(ROOT / what)
            gaps = missing_transitions(D.load(cell).logic(), [v for _, v in steps])
            found = len(gaps)
        elif gate == "array-pairs":
            names = cell.split(",")
            seq = pair_circuit(names)
            # 'plan R' is the array's plan with rows of R cells; 'cut R' drops the
            # overlap of one cell between rows (the fault the plan guards against)
            kind, r = what.split()
            rows = row_plan(seq, int(r)) if kind == "plan" else \
                [seq[i:i + int(r)] for i in range(0, len(seq), int(r))]
            got = set().union(*(neighbour_pairs(x) for x in rows))
            found = len({(a, b) for a in set(seq) for b in set(seq)} - got)
        else:
            raise CaseError(f"{where}: unknown gate {gate!r}")
        out.append(Result(gate, f"{cell} {what} ({found} missing, want {want})", expect, found == 0,
                          count_ok=found == int(want)))
    return out


def order_cases(path: Path = CASES / "order.tsv") -> list[Result]:
    from .libcheck.tolerance import order_agrees
    out = []
    for n, (sr, sf, tr, tf, expect) in read_table(path, 5):
        ok = order_agrees(float(sr), float(sf), float(tr), float(tf))
        out.append(Result("libcheck-order", f"sim rise {sr} fall {sf}, STA rise {tr} fall {tf}", expect, ok))
    return out


def stage_cases(path: Path = CASES / "stage.tsv") -> list[Result]:
    """Liberty files of pipeline stages written for the tests (tests/cases/stage/, not by
    the characterizer), judged against the stage definitions in cells/ or, until their
    layout lands, cells/pending/."""
    from .libcheck.check import structure_problems
    defs = [ROOT / "cells", ROOT / "cells" / "pending"]
    out = []
    for n, (case, expect) in read_table(path, 2):
        src = ROOT / "tests" / "cases" / "stage" / case
        if not src.is_file():
            raise CaseError(f"{path}:{n}: no case {src}")
        probs = structure_problems(src, defs)
        out.append(Result("libcheck-stage", case, expect, not probs, probs[0] if probs else ""))
    return out


def ring_cases(path: Path | None = None) -> list[Result]:
    """The ring gate's committed cases (tests/cases/ring/cases.toml) through skald.ring.gate."""
    from .ring import gate as RG
    try:
        res = RG.case_results(path or RG.CASES)
    except RG.CaseError as e:
        raise CaseError(str(e)) from None
    kinds = {r.kind for r in res}
    missing = [k for k in RG.CASE_KINDS if k not in kinds]
    if missing:
        raise CaseError(f"{path or RG.CASES}: no case of kind {', '.join(missing)}")
    # right: the expected verdict and, for the 'just' kinds, just past or inside the limit
    return [Result("ring-model", f"{r.kind}: {r.name}", r.expect, r.passed if r.right else
                   (not (r.expect == "pass")), r.detail) for r in res]


def log_cases(path: Path = CASES / "logs.tsv") -> list[Result]:
    from .drc import log_problems
    from .lvs import verdict
    from .sta import log_problems as sta_problems
    out = []
    for n, (gate, case, expect) in read_table(path, 3):
        src = CASES / "logs" / case
        if not src.exists():
            raise CaseError(f"{path}:{n}: no case {src}")
        if gate == "drc-log":
            with tempfile.TemporaryDirectory() as tmp:
                for f in src.glob("*.log.txt"):
                    shutil.copyfile(f, Path(tmp) / f.name[:-len(".txt")])
                probs = log_problems(Path(tmp))
            out.append(Result(gate, case, expect, not probs, "; ".join(probs)))
        elif gate == "lvs-log":
            ok, detail = verdict(src.read_text())
            out.append(Result(gate, case, expect, ok, detail))
        elif gate == "sta-log":
            probs = sta_problems(src.read_text())
            out.append(Result(gate, case, expect, not probs, "; ".join(probs)))
        else:
            raise CaseError(f"{path}:{n}: unknown gate {gate!r}")
    return out


# ------------------------------------------------------------------ the steps' gates on library cells
BENCH_BASE_PS = 100.0      # bench.tsv: every delay not replaced by a case, both rails


def bench_cases(path: Path = CASES / "bench.tsv") -> list[Result]:
    """The stage bench's bounds: equal rails of BENCH_BASE_PS with one kind's rails
    replaced ('-': left out; a word: unreadable)."""
    from .ring.bench import KINDS, bounds
    out = []
    for n, (name, kind, r0, r1, expect) in read_table(path, 5):
        if kind not in KINDS:
            raise CaseError(f"{path.name}:{n}: unknown kind {kind!r} (kinds: {', '.join(KINDS)})")
        rails = {(k, r): BENCH_BASE_PS for k in KINDS for r in (0, 1)}
        for r, v in ((0, r0), (1, r1)):
            if v == "-":
                del rails[(kind, r)]
                continue
            try:
                rails[(kind, r)] = float(v)
            except ValueError:
                rails[(kind, r)] = v
        ok, lines = bounds(rails, f"case {name}")
        out.append(Result("bench-bounds", f"{name}: {kind} rails {r0}/{r1} ps", expect, ok,
                          lines[0] if ok else "; ".join(lines[1:]) or lines[0]))
    return out


def _declared(text: str, where: str) -> dict:
    """'PIN:SIDE:LO-HI ...' ('-' for no tracks) -> {pin: (side, (lo, hi) or None)}."""
    out = {}
    for item in text.split():
        try:
            pin, side, rng = item.split(":")
            out[pin] = (side, None if rng == "-" else tuple(int(x) for x in rng.split("-")))
        except ValueError:
            raise CaseError(f"{where}: declared pin {item!r} is not PIN:SIDE:LO-HI") from None
    return out


def pin_track_cases(path: Path = CASES / "pin_tracks.tsv") -> list[Result]:
    """The declared tracks on the pin relation's LEF cases (tests/cases/pinrel/, the
    pairs of the definition the case names in its cells/ folder): only LEF cases whose
    pin relation holds, so that the verdict is the declared check's alone."""
    from .pinrel import check_lef, input_pairs
    base = ROOT / "tests" / "cases" / "pinrel"
    out = []
    for n, (lef, cell, decl, expect) in read_table(path, 4):
        where = f"{path.name}:{n}"
        src = base / f"{lef}.lef"
        if not src.is_file():
            raise CaseError(f"{where}: no LEF case {src}")
        pairs = {cell: input_pairs(base / "cells" / f"{cell}.toml")[0]}
        res = check_lef(src, pairs, {cell: _declared(decl, where)})
        rel = [c for r in res for c in r.checks[:-1] if not c.ok]
        if rel:
            raise CaseError(f"{where}: the pin relation fails on {lef} ({rel[0].relation}): the case "
                            f"would not judge the declared tracks alone")
        dc = [r.checks[-1] for r in res]
        bad = [c.detail for c in dc if not c.ok]
        out.append(Result("pin-tracks", f"{lef} declared {decl}", expect, not bad,
                          bad[0] if bad else dc[0].detail))
    return out


def half_cases(path: Path = CASES / "half.tsv") -> list[Result]:
    """The half-gate structure on sticks of the tests (tests/cases/half/), drawn here:
    the prBoundary's right edge moved by dx nm, the jumper count changed by dj (a copy
    of the generator's report)."""
    import klayout.db as db
    from . import template as T
    from .layout import build, new_layout
    from .mirror import drawn_from_stick, half_structure, mirror_check
    from .stick import parse
    base = ROOT / "tests" / "cases" / "half"
    out = []
    for n, (stick, dx, dj, expect) in read_table(path, 4):
        src = base / f"{stick}.stick"
        if not src.is_file():
            raise CaseError(f"{path.name}:{n}: no stick {src}")
        ly = new_layout()
        cell, _b = build(parse(src), ly)
        if int(dx):
            li = ly.layer(*T.L["prBoundary"])
            shapes = list(cell.shapes(li).each())
            if len(shapes) != 1:
                raise CaseError(f"{path.name}:{n}: {stick} has {len(shapes)} prBoundary shapes, not one")
            bb = shapes[0].bbox()
            cell.shapes(li).erase(shapes[0])
            cell.shapes(li).insert(db.Box(bb.left, bb.bottom, bb.right + int(dx), bb.top))
        drawn = drawn_from_stick(src)
        res = mirror_check(ly, cell.name, drawn.allowed)
        ok, line = half_structure(res, drawn.axis, drawn.jumpers + int(dj), drawn.crossings)
        out.append(Result("half-structure", f"{stick}: prBoundary right {int(dx):+d} nm, jumpers "
                          f"{int(dj):+d}", expect, ok, line))
    return out


def driver_cases(path: Path = CASES / "driver.tsv") -> list[Result]:
    """A C-element's driver node on an extracted netlist written for the tests (the
    case's base in tests/cases/pex/, its cell the first .subckt in it), one text
    replaced per case ('\\n' a new line)."""
    from .pex import parse_netlist
    from .views import driver_node
    out = []
    for n, (base, old, new, outputs, expect) in read_table(path, 5):
        where = f"{path.name}:{n}"
        src = ROOT / "tests" / "cases" / "pex" / base
        if not src.is_file():
            raise CaseError(f"{where}: no netlist {src}")
        text = src.read_text()
        m = re.search(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        if not m:
            raise CaseError(f"{where}: no .subckt in {src}")
        cand = text if old == "-" else _replace_once(text, old.replace("\\n", "\n"),
                                                      new.replace("\\n", "\n"), where)
        ok, what = driver_node(parse_netlist(cand, m.group(1)), int(outputs))
        out.append(Result("c-driver", f"{old!r} -> {new!r}, {outputs} output(s)", expect, ok, what))
    return out


def family_cases(path: Path = CASES / "family.tsv") -> list[Result]:
    """The program differences of a family of the tests (tests/cases/family/: template
    tfam and its members), drawn here; a patch 'CELL+SITE (SIDE)' or 'CELL-SITE (SIDE)'
    adds a site to or drops one from a copy of that member's program as read, and
    'drop-pair' drops the last pair compared."""
    import tempfile as tf
    from .family import family_check, program_differences, program_sites
    from .layout import build, new_layout, write_atomic
    from .stick import parse
    base = ROOT / "tests" / "cases" / "family"
    out = []
    with tf.TemporaryDirectory() as tmp:
        for n, (members, patch, expect) in read_table(path, 3):
            where = f"{path.name}:{n}"
            cells = members.split(",")
            gds = {}
            for c in cells:
                src = base / f"{c}.stick"
                if not src.is_file():
                    raise CaseError(f"{where}: no stick {src}")
                ly = new_layout()
                cc, _ = build(parse(src), ly)
                gds[c] = Path(tmp) / f"{n}_{c}.gds"
                write_atomic(ly, gds[c], cc.cell_index())
            res = family_check(gds, {c: base / f"{c}.stick" for c in cells})
            progs = {c: program_sites(base / f"{c}.stick") for c in cells}
            if patch == "drop-pair":
                res.pairs = res.pairs[:-1]
            elif patch != "-":
                m = re.fullmatch(r"(\w+)([+-])(.+)", patch)
                if not m or m.group(1) not in progs:
                    raise CaseError(f"{where}: patch {patch!r} is not CELL+SITE (SIDE) or CELL-SITE (SIDE)")
                c, op, site = m.groups()
                if (site in progs[c]) == (op == "+"):
                    raise CaseError(f"{where}: patch {patch!r} changes nothing")
                progs[c] = progs[c] | {site} if op == "+" else progs[c] - {site}
            if not res.ok:
                raise CaseError(f"{where}: the family check itself fails on {members}: the case would "
                                f"not judge the program differences alone")
            ok, lines = program_differences(res, progs)
            bad = [x for x in lines if x.startswith("FAIL")]
            out.append(Result("family-programs", f"{members} {patch}", expect, ok,
                              bad[0] if bad else lines[-1]))
    return out


# ------------------------------------------------------------------ count gates with the kit's tools
def _um(v: str) -> int:
    return int(round(float(v) * 1000))


def drc_cases(views: Path, out: Path, path: Path = CASES / "drc.tsv") -> list[Result]:
    """The DRC count gate's cases in one kit DRC run, as CI's step drc runs its cells
    (skald.drc.run_drc_apart): each case a copy of a built cell with one box added,
    under the case's own name, the copies apart from each other, each item given to
    the copy it lies in; a case must get exactly the items it plants."""
    import klayout.db as db
    from . import template as T
    from .drc import gather_copies, run_drc_apart
    rows = []
    copies = {}
    for n, (name, cell, layer, x1, y1, x2, y2, expect, items) in read_table(path, 9):
        if layer not in T.L:
            raise CaseError(f"{path}:{n}: unknown layer {layer!r}")
        if name in copies:
            raise CaseError(f"{path}:{n}: case {name} given twice")
        src = views / "cells" / cell / f"{cell}.gds"
        ly = db.Layout()
        ly.read(str(src))
        c = ly.cell(cell)
        if c is None:
            raise CaseError(f"{path}:{n}: no cell {cell} in {src}")
        c.shapes(ly.layer(*T.L[layer])).insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))
        d = out / "drc" / name
        d.mkdir(parents=True, exist_ok=True)
        ly.write(str(d / f"{cell}.gds"))
        copies[name] = (d / f"{cell}.gds", cell)
        rows.append((name, expect, items))
    run = out / "drc" / "apart"
    gathered = gather_copies(copies, run / "cases.gds")
    whole, per = run_drc_apart(gathered, list(copies), run)
    res = []
    for name, expect, items in rows:
        r = per[name]
        right_count = r.errors == int(items) and not r.problems and not whole.problems
        res.append(Result("drc-items", f"{name} ({r.errors} item(s), want {items})", expect, r.ok,
                          r.summary().splitlines()[0] + ("" if right_count else " -- WRONG COUNT")
                          + "".join(f"; run: {p}" for p in whole.problems),
                          count_ok=right_count))
    return res


def lvs_cases(views: Path, out: Path, path: Path = CASES / "lvs.tsv") -> list[Result]:
    from .damage import lvs_mismatch, swap_labels
    from .lvs import run_lvs
    res = []
    for n, (name, cell, swap, expect) in read_table(path, 4):
        d = views / "cells" / cell
        gds, cdl = d / f"{cell}.gds", d / f"{cell}.cdl"
        run = out / "lvs" / name
        if swap != "-":
            a, b = swap.split(",")
            gds = swap_labels(gds, cell, a, b, run / f"{cell}.gds")
        r = run_lvs(gds, cdl, cell, run / "run")
        # a fail is the log's mismatch verdict: a run with no log or no verdict is no fail case
        said = r.ok or lvs_mismatch(r)
        res.append(Result("lvs-verdict", f"{name} ({cell}, swap {swap})", expect, r.ok,
                          r.summary() + ("" if said else " -- NO MISMATCH VERDICT"), count_ok=said))
    return res


def xor_cases(views: Path, out: Path, path: Path = CASES / "xor.tsv") -> list[Result]:
    import klayout.db as db
    from .kit import stdcell_gds
    from .xor_kit import compare
    res = []
    lib = views / "gds" / "skald.gds"
    for n, (name, plant, expect, equal) in read_table(path, 4):
        gds = lib
        if plant != "-":
            ly, kit = db.Layout(), db.Layout()
            ly.read(str(lib))
            kit.read(str(stdcell_gds()))
            kc = kit.cell(plant)
            if kc is None:
                raise CaseError(f"{path}:{n}: no kit cell {plant}")
            new = ly.create_cell(f"planted_{n}")
            new.copy_tree(kc)
            gds = out / "xor" / name / "skald.gds"
            gds.parent.mkdir(parents=True, exist_ok=True)
            ly.write(str(gds))
        npairs, hits = compare(gds)
        passed = npairs > 0 and not hits
        detail = f"{npairs} pairs, {len(hits)} equal" + (
            "" if len(hits) == int(equal) else f" -- WRONG COUNT (want {equal})")
        res.append(Result("xor-equal", f"{name} (planted {plant})", expect, passed, detail,
                          count_ok=len(hits) == int(equal)))
    return res


def cage_cases(views: Path, out: Path, path: Path = CASES / "cage.tsv") -> list[Result]:
    import klayout.db as db
    from . import template as T
    from .cage import check_cell
    res = []
    for n, (name, cell, edge, gap, expect) in read_table(path, 5):
        if edge not in ("left", "right"):
            raise CaseError(f"{path}:{n}: edge must be left or right")
        ly = db.Layout()
        ly.read(str(views / "cells" / cell / f"{cell}.gds"))
        c = ly.cell(cell)
        if c is None:
            raise CaseError(f"{path}:{n}: no cell {cell}")
        bb = db.Region(c.begin_shapes_rec(ly.layer(*T.L["prBoundary"]))).bbox()
        xe = bb.left if edge == "left" else bb.right
        g, p, mid = int(gap), T.CAGE_POST_W // 2, T.ROW_H // 2
        li = ly.layer(*T.L["Metal2"])
        m2 = db.Region(c.shapes(li))
        c.shapes(li).clear()
        c.shapes(li).insert(m2 - db.Region(db.Box(xe - p, mid - g // 2, xe + p, mid + g - g // 2)))
        probs = check_cell(ly, c)
        res.append(Result("cage", f"{name} ({cell}, {edge} gap {g} nm)", expect, not probs,
                          probs[0] if probs else ""))
    return res


# ------------------------------------------------------------------ all of it
def run(views: Path | None, out: Path) -> Report:
    rep = Report()
    for fn in (tolerance_cases, equality_cases, stimulus_cases, cover_cases, order_cases, stage_cases,
               log_cases, ring_cases, bench_cases, pin_track_cases, half_cases, driver_cases, family_cases):
        try:
            rep.results += fn()
        except CaseError as e:
            rep.problems.append(str(e))
    rep.problems += coverage(rep.results)
    if views is not None:
        for fn in (cage_cases, drc_cases, lvs_cases, xor_cases):
            try:
                rep.results += fn(Path(views), Path(out))
            except CaseError as e:
                rep.problems.append(str(e))
    return rep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--views", help="built views (skald.views --out); needed by the DRC, LVS, XOR cases")
    ap.add_argument("--out", default=str(ROOT / "build" / "gates"))
    ap.add_argument("--no-tools", action="store_true", help="only the cases that need no kit tool")
    a = ap.parse_args(argv)
    if not a.no_tools and not a.views:
        ap.error("--views is needed unless --no-tools")
    rep = run(None if a.no_tools else Path(a.views), Path(a.out))
    print("\n".join(rep.lines()))
    return 0 if rep.ok else 1


if __name__ == "__main__":
    sys.exit(main())
