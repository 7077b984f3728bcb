"""The pin relation of dual-rail cells, recomputed from the LEF (docs/dual_rail.md).

    python3 -m skald.pinrel LEF [--cell NAME ...] [--cells-dir cells]

Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib) (section 3.3, Fig. 6) asks the false pin F and the
true pin T of each input pair to obey two symmetries at once:

    routing:  F = T_v(T)                the routed pair is one route translated by v
    cell:     F = T_(v_par) o S_D(T)    the cell's two halves: a glide reflection

where S_D is the reflection about the cell's symmetry axis D and v_par the part
of v along D.  The paper's axis is horizontal (S_D: y -> 2 D_y - y, v_par = v_x).
Skald cells mirror their half-gate about the vertical centre line, so here the
axis is x = W/2 (W from the macro SIZE) and the relations are transposed:

    S_D(x, y) = (W - x, y)              v_par = v_y (along the axis, vertical)
    routing:  F = T_v(T):               (x, y) in T  <=>  (x + v_x, y + v_y) in F
    cell:     F = T_(0,v_y) o S_D(T):   (x, y) in T  <=>  (W - x, y + v_y) in F

Both together give the paper's local constraints, transposed: each pin is its own
mirror image about its own vertical axis,

    T = S_(x = W/2 - v_x/2)(T)          F = S_(x = W/2 + v_x/2)(F)

(for T: (x, y) -> F at (x + v_x, y + v_y) -> back through the cell relation to
(W - v_x - x, y) in T).  For the template's edge pins (F on the left edge track
x = 0.48, T on the right one x = W - 0.48, the same tracks) v = (0.96 - W, 0):
each pin's axis is its own Metal2 track.

What is checked, per input pair [false, true] of a cell's [dual.pairs], or of a
pipeline stage's [stage] (its left pair, named 'left'; its right pair is an output
pair, listed and not checked):

* v is recomputed from the shapes: the lower-left corner of F's bounding box less
  that of T's (the only translation that can map T onto F);
* routing: F == T_v(T) on every layer, as point sets (the union of the pin's
  RECTs), exactly, in dbu, with every LEF coordinate on the 5 nm grid;
* cell: F == T_(0,v_y)(S_D(T)) on every layer, exactly;
* local: T and F each equal their mirror about their own axis;
* routing grid: v maps the routing grid onto itself: v_x a whole number of the
  vertical track pitch (Metal2/Metal4, 0.48 um, the site) and v_y of the
  horizontal one (Metal1/Metal3, 0.42 um);
* routing offsets: the router reaches a pin from a horizontal Metal3 track
  (y = 0.42 k; rows are 12 tracks tall, so flipped rows keep them) by a Via2 down
  onto its Metal2.  A landing on T at track k is a Via2 cut (0.19 um) centred on
  T's axis at y = 0.42 k, enclosed by T's Metal2 by Vn.c1 (0.05) on two opposite
  sides and Vn.c (0.005) on the others.  It counts when T_v maps it onto a
  landing on F centred on a Metal3 track, and the cell relation maps it onto the
  same cut.  The routing offsets are these tracks, k on T -> k + v_y / 0.42 on F,
  i.e. where the true route's Via2 and its translated twin both land.  There
  must be at least one.

A pin moved by one grid step (5 nm) in x breaks the cell relation (in y, the
routing grid: v_y is then no whole number of tracks), a pin grown or shrunk the
routing translation.  Exit 0 when every pair holds, 1 otherwise, 2 on bad input.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as T
from .lef import parse_lef

ROOT = Path(__file__).resolve().parent.parent
PIN_LAYER = "Metal2"          # the layer Via2 lands on
V_PITCH = T.SITE_W            # vertical routing tracks (Metal2, Metal4) at x = 0.48 k
H_PITCH = T.TRACK             # horizontal routing tracks (Metal1, Metal3) at y = 0.42 k
CUT = T.VIA2
ENC_LONG, ENC_SHORT = T.VIA2_ENC, T.VIA2_ENC_MIN


class PinRelInputError(ValueError):
    """Bad input: the message names the file (and the line where there is one)."""


@dataclass
class Check:
    relation: str
    ok: bool
    detail: str = ""


@dataclass
class PairResult:
    cell: str
    pair: str
    false: str
    true: str
    W: int
    v: tuple[int, int]
    checks: list[Check] = field(default_factory=list)
    offsets: list[tuple[int, int]] = field(default_factory=list)   # (track on T, track on F)

    @property
    def ok(self) -> bool:
        return all(c.ok for c in self.checks)

    def lines(self) -> list[str]:
        vx, vy = self.v
        L = [f"{self.cell} pair {self.pair} (false {self.false}, true {self.true}): "
             f"v = ({_um(vx)}, {_um(vy)}) um, mirror axis x = {_um2(self.W)} um (W {_um(self.W)})"]
        for c in self.checks:
            L.append(f"  {'OK  ' if c.ok else 'FAIL'} {c.relation}" + (f": {c.detail}" if c.detail else ""))
        return L

    def failures(self) -> list[str]:
        return [f"FAIL {self.cell} pair {self.pair} ({self.false}/{self.true}): {c.relation}: {c.detail}"
                for c in self.checks if not c.ok]


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v else "0"


def _um2(v2: int) -> str:
    """v2 / 2 in um (an axis given by twice its coordinate)."""
    return f"{v2 / 2000:.4f}".rstrip("0").rstrip(".")


def _where(reg: db.Region) -> str:
    b = reg.bbox()
    return f"({_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)})"


def _ranges(ks: list[int]) -> str:
    out, i = [], 0
    while i < len(ks):
        j = i
        while j + 1 < len(ks) and ks[j + 1] == ks[j] + 1:
            j += 1
        out.append(f"{ks[i]}" if i == j else f"{ks[i]}..{ks[j]}")
        i = j + 1
    return ", ".join(out)


# ------------------------------------------------------------------ the LEF
_NUM_LINE = re.compile(r"^\s*(RECT|SIZE)\b(.*)$")


def grid_problems(text: str, path: str) -> list[str]:
    """Every SIZE or RECT value of a LEF that is not on the 5 nm grid, as file:line."""
    probs = []
    for i, raw in enumerate(text.splitlines(), start=1):
        m = _NUM_LINE.match(raw.split("#", 1)[0])
        if not m:
            continue
        for tok in m.group(2).replace(";", " ").split():
            if tok == "BY":
                continue
            try:
                nm = float(tok) * 1000
            except ValueError:
                probs.append(f"{path}:{i}: {m.group(1)} value {tok!r} is not a number")
                continue
            if abs(nm - round(nm)) > 1e-6 or round(nm) % T.GRID:
                probs.append(f"{path}:{i}: {m.group(1)} value {tok} is off the {T.GRID} nm grid")
    return probs


def read_lef(path: Path) -> dict:
    """parse_lef of a file, refusing a missing file and off-grid coordinates."""
    path = Path(path)
    if not path.is_file():
        raise PinRelInputError(f"{path}: no such file")
    text = path.read_text()
    probs = grid_problems(text, str(path))
    if probs:
        raise PinRelInputError("\n".join(probs))
    try:
        macros = parse_lef(text, str(path))
    except ValueError as e:             # skald.lef.LefError: names the file and line
        raise PinRelInputError(str(e)) from None
    if not macros:
        raise PinRelInputError(f"{path}: no MACRO")
    return macros


def pin_regions(macro: dict, pin: str, where: str) -> dict[str, db.Region]:
    """layer -> merged Region (dbu) of one pin's RECTs in a parsed macro."""
    if pin not in macro["pins"]:
        raise PinRelInputError(f"{where}: no PIN {pin}")
    layers = macro["pins"][pin]
    if not any(layers.values()):
        raise PinRelInputError(f"{where}: PIN {pin} has no RECT")
    return {ln: db.Region([db.Box(*[round(v * 1000) for v in r]) for r in rects]).merged()
            for ln, rects in layers.items() if rects}


def _bbox(regs: dict[str, db.Region]) -> db.Box:
    b = db.Box()
    for r in regs.values():
        b += r.bbox()
    return b


def _size(regs: dict[str, db.Region]) -> str:
    b = _bbox(regs)
    return f"{_um(b.width())} x {_um(b.height())} um at ({_um(b.left)} {_um(b.bottom)})"


def _same(a: dict[str, db.Region], b: dict[str, db.Region]) -> str:
    """'' when a and b are the same point sets on every layer, else where they differ."""
    out = []
    for ln in sorted(set(a) | set(b)):
        ra, rb = a.get(ln, db.Region()), b.get(ln, db.Region())
        extra, missing = ra - rb, rb - ra
        if not extra.is_empty():
            out.append(f"{ln} {_where(extra)} only in the first")
        if not missing.is_empty():
            out.append(f"{ln} {_where(missing)} only in the second")
    return "; ".join(out)


def _tr(regs: dict[str, db.Region], t: db.Trans) -> dict[str, db.Region]:
    return {ln: r.transformed(t) for ln, r in regs.items()}


def _lands(m2: db.Region, cut: db.Box) -> bool:
    """A Via2 cut enclosed by this Metal2 as Vn.c1 (two opposite sides) and Vn.c ask."""
    return any((db.Region(cut.enlarged(ex, ey)) - m2).is_empty()
               for ex, ey in ((ENC_SHORT, ENC_LONG), (ENC_LONG, ENC_SHORT)))


def check_pair(macro: dict, false_pin: str, true_pin: str, pair: str = "", cell: str = "",
               where: str = "<lef>") -> PairResult:
    """Both relations, the local symmetries, the routing grid and the routing
    offsets of one pair of a parsed LEF macro (see the module docstring)."""
    if macro.get("size") is None:
        raise PinRelInputError(f"{where}: no SIZE")
    W = round(macro["size"][0] * 1000)
    F = pin_regions(macro, false_pin, where)
    Tp = pin_regions(macro, true_pin, where)
    bf, bt = _bbox(F), _bbox(Tp)
    vx, vy = bf.left - bt.left, bf.bottom - bt.bottom
    res = PairResult(cell, pair or f"{false_pin}/{true_pin}", false_pin, true_pin, W, (vx, vy))
    f, t = false_pin, true_pin

    diff = _same(F, _tr(Tp, db.Trans(vx, vy)))
    res.checks.append(Check(f"routing translation {f} = T_v({t})", not diff,
                            "" if not diff else f"{f} is {_size(F)}, {t} is {_size(Tp)}; {f} against "
                            f"T_v({t}): {diff}"))
    glide = db.Trans(db.Trans.M90, db.Vector(W, vy))            # (x, y) -> (W - x, y + v_y)
    diff = _same(F, _tr(Tp, glide))
    res.checks.append(Check(f"cell glide reflection {f} = T_(0,v_y) o S(x -> W - x)({t})", not diff,
                            "" if not diff else f"{f} against the mirror of {t} moved by v_y: {diff}"))
    for name, regs, ax2 in ((t, Tp, W - vx), (f, F, W + vx)):
        diff = _same(regs, _tr(regs, db.Trans(db.Trans.M90, db.Vector(ax2, 0))))
        res.checks.append(Check(f"local symmetry of {name} about x = {_um2(ax2)} um (W/2 "
                                f"{'-' if name == t else '+'} v_x/2)", not diff,
                                "" if not diff else f"{name} against its mirror: {diff}"))
    bad = []
    if vx % V_PITCH:
        bad.append(f"v_x = {_um(vx)} um is not a whole number of vertical tracks ({_um(V_PITCH)} um)")
    if vy % H_PITCH:
        bad.append(f"v_y = {_um(vy)} um is not a whole number of Metal3 tracks ({_um(H_PITCH)} um)")
    res.checks.append(Check("routing grid: T_v maps the tracks onto the tracks", not bad, "; ".join(bad)))

    # routing offsets: Via2 landings on T's axis at a Metal3 track, mapped by both relations
    m2t, m2f = Tp.get(PIN_LAYER, db.Region()), F.get(PIN_LAYER, db.Region())
    ax2 = W - vx
    why = ""
    if m2t.is_empty() or m2f.is_empty():
        why = f"no {PIN_LAYER} on {t if m2t.is_empty() else f}"
    elif ax2 % (2 * T.GRID):
        why = f"the axis of {t}, x = {_um2(ax2)} um, is off the {T.GRID} nm grid: no Via2 centred on it"
    else:
        xa, h = ax2 // 2, CUT // 2
        lo, hi = m2t.bbox().bottom // H_PITCH, -(-m2t.bbox().top // H_PITCH)
        on_t = []
        for k in range(lo, hi + 1):
            cut = db.Box(xa - h, k * H_PITCH - h, xa + h, k * H_PITCH + h)
            if not _lands(m2t, cut):
                continue
            on_t.append(k)
            moved, mirrored = cut.moved(vx, vy), cut.transformed(glide)
            yk = k * H_PITCH + vy
            if moved == mirrored and _lands(m2f, moved) and yk % H_PITCH == 0:
                res.offsets.append((k, yk // H_PITCH))
        if not on_t:
            why = (f"no Via2 ({_um(CUT)} um, {PIN_LAYER} past it {_um(ENC_LONG)} on two opposite sides, "
                   f"{_um(ENC_SHORT)} on the others) lands on {t} centred on its axis x = {_um2(ax2)} um "
                   f"at any Metal3 track")
        elif not res.offsets:
            why = (f"a Via2 lands on {t} (x = {_um2(ax2)} um) at Metal3 tracks {_ranges(on_t)}, but none "
                   f"maps by T_v (v_y = {_um(vy)} um) onto a landing on {f} at a Metal3 track")
    if res.offsets:
        kt = [k for k, _ in res.offsets]
        detail = (f"Metal3 tracks {_ranges(kt)} on {t} (Via2 at x = {_um2(ax2)} um) -> tracks "
                  f"{_ranges([k for _, k in res.offsets])} on {f} (x = {_um2(W + vx)} um): "
                  f"offset {vy // H_PITCH:+d} track(s)")
    else:
        detail = why
    res.checks.append(Check("routing offsets", bool(res.offsets), detail))
    return res


def declared_check(res: PairResult, declared: dict) -> Check:
    """The pair's pins where its stick program declares them (a gate of step pinrel):
    declared = {pin: (side, (lo, hi) or None)} from the cell's stick file (skald.stick
    Pin.side and Pin.tracks).  The false pin on its declared edge track and the true pin
    on the other one (v = (2 SITE_W - W, 0) for a false pin on the left edge, (W - 2 SITE_W,
    0) on the right), and the routing offsets exactly the declared tracks, lo to hi, on
    both pins (a track more or less fails).  A pin with no declared edge or tracks
    fails: there is nothing to hold it to."""
    f, t = res.false, res.true
    name = "declared tracks"
    df, dt = declared.get(f), declared.get(t)
    if df is None or dt is None:
        return Check(name, False, f"the stick program declares no pin {f if df is None else t}")
    (fs, ft), (ts, tt) = df, dt
    if fs not in ("left", "right") or {fs, ts} != {"left", "right"}:
        return Check(name, False, f"the stick program puts {f} on side {fs} and {t} on side {ts}: "
                                  f"not one on each edge")
    if ft is None or tt is None or tuple(ft) != tuple(tt):
        return Check(name, False, f"the stick program declares tracks {ft} for {f} and {tt} for {t}: "
                                  f"no common track range to hold the pins to")
    lo, hi = ft
    W = res.W
    want_v = (2 * V_PITCH - W, 0) if fs == "left" else (W - 2 * V_PITCH, 0)
    want = [(k, k) for k in range(lo, hi + 1)]
    bad = []
    if res.v != want_v:
        bad.append(f"v = ({_um(res.v[0])}, {_um(res.v[1])}) um, not ({_um(want_v[0])}, {_um(want_v[1])}) "
                   f"um of {f} on the {fs} edge track and {t} on the {ts} one")
    if res.offsets != want:
        got = (f"tracks {_ranges([k for k, _ in res.offsets])} on {t} -> {_ranges([k for _, k in res.offsets])} "
               f"on {f}" if res.offsets else "none")
        bad.append(f"routing offsets {got}, not tracks {lo}..{hi} on both")
    detail = (f"{f} on the {fs} edge track, {t} on the {ts} one, Via2 landings on tracks {lo}..{hi} "
              f"of both, as the stick program declares ({lo}-{hi})")
    return Check(name, not bad, detail if not bad else "; ".join(bad) + f" (the stick program: {f} {fs} "
                 f"{lo}-{hi}, {t} {ts} {lo}-{hi})")


# ------------------------------------------------------------------ the definitions
def _line(text: str, pattern: str, after: str | None = None) -> int:
    start = 0
    lines = text.splitlines()
    if after is not None:
        for i, s in enumerate(lines):
            if s.strip().startswith(after):
                start = i
                break
    for i in range(start, len(lines)):
        if re.match(pattern, lines[i]):
            return i + 1
    return start + 1


def read_definition(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise PinRelInputError(f"{path}: no such file")
    text = path.read_text()
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise PinRelInputError(f"{path}: {e}")


def _pair(path: Path, text: str, pins: dict, name: str, value, ln: int, what: str):
    """(false, true) of one pair, or None for a pair of outputs; an error otherwise."""
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(p, str) for p in value)
            and value[0] != value[1]):
        raise PinRelInputError(f"{path}:{ln}: {what} {name} must be [false pin, true pin], got {value!r}")
    for p in value:
        if p not in pins:
            raise PinRelInputError(f"{path}:{ln}: {what} {name}: pin {p} is not in [pins]")
    dirs = [pins[p] for p in value]
    if dirs == ["input", "input"]:
        return (value[0], value[1])
    if "input" in dirs:
        raise PinRelInputError(f"{path}:{ln}: {what} {name} mixes an input and an {dirs[dirs[0] == 'input']}")
    return None


def input_pairs(path: Path) -> tuple[dict[str, tuple[str, str]], list[str]]:
    """The input pairs {pair: (false, true)} of a definition, and notes on the pairs
    left out (outputs): a dual-rail gate's [dual.pairs], or a pipeline stage's [stage]
    pairs (its left pair is an input pair, named 'left'; its right pair an output
    pair).  A pair whose pins are not both in [pins], or are one input and one
    output, is an error naming file and line."""
    path = Path(path)
    d = read_definition(path)
    text = path.read_text()
    pins = d.get("pins", {})
    if d.get("dual") is None and d.get("stage") is not None:
        stage = d["stage"]
        if not isinstance(stage, dict) or "left" not in stage:
            ln = _line(text, r"^\s*\[stage")
            raise PinRelInputError(f"{path}:{ln}: [stage] has no left pair (left = [false pin, true pin])")
        out, notes = {}, []
        for name in ("left", "right"):
            if name not in stage:
                continue
            ln = _line(text, rf"^\s*{name}\s*=", after="[stage]")
            pair = _pair(path, text, pins, name, stage[name], ln, "[stage] pair")
            if pair is not None:
                out[name] = pair
            else:
                notes.append(f"[stage] pair {name} ({stage[name][0]}/{stage[name][1]}): outputs, not an "
                             f"input pair, not checked")
        return out, notes
    dual = d.get("dual")
    if dual is None:
        raise PinRelInputError(f"{path}: no [dual] or [stage] table")
    pairs = dual.get("pairs") if isinstance(dual, dict) else None
    if not isinstance(pairs, dict) or not pairs:
        ln = _line(text, r"^\s*\[dual")
        raise PinRelInputError(f"{path}:{ln}: [dual] has no pairs table "
                               f"([dual.pairs], pair = [false pin, true pin])")
    out, notes = {}, []
    for name, value in pairs.items():
        ln = _line(text, rf"^\s*{re.escape(name)}\s*=", after="[dual.pairs]")
        pair = _pair(path, text, pins, name, value, ln, "pair")
        if pair is not None:
            out[name] = pair
        else:
            notes.append(f"pair {name} ({value[0]}/{value[1]}): {pins[value[0]]}s, not an input pair, not checked")
    return out, notes


def dual_cells(cells_dir: Path) -> list[str]:
    """Every cell of a definitions folder with dual-rail input pairs: its definition
    has [dual] (a dual-rail gate) or [stage] (a pipeline stage, its left pair)."""
    return sorted(p.stem for p in Path(cells_dir).glob("*.toml")
                  if {"dual", "stage"} & set(read_definition(p)))


def check_lef(lef: Path, pairs: dict[str, dict[str, tuple[str, str]]],
              declared: dict[str, dict] | None = None) -> list[PairResult]:
    """Every pair of every cell: pairs = {cell: {pair: (false, true)}}; with declared =
    {cell: {pin: (side, tracks)}} (the stick programs' pins), each pair's declared_check
    too (a cell missing from declared fails it)."""
    macros = read_lef(lef)
    out = []
    for cell, cp in pairs.items():
        if cell not in macros:
            raise PinRelInputError(f"{lef}: no MACRO {cell}")
        for pair, (f, t) in cp.items():
            out.append(check_pair(macros[cell], f, t, pair, cell, f"{lef}: MACRO {cell}"))
            if declared is not None:
                out[-1].checks.append(declared_check(out[-1], declared.get(cell, {})))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Recompute the dual-rail pin relation from a LEF.")
    ap.add_argument("lef")
    ap.add_argument("--cell", nargs="+", help="cells to check (default: every cell whose definition has "
                                              "[dual] or [stage])")
    ap.add_argument("--cells-dir", default=str(ROOT / "cells"), help="the cell definitions (cells/<cell>.toml)")
    a = ap.parse_args(argv)
    cdir = Path(a.cells_dir)
    try:
        names = a.cell or dual_cells(cdir)
        if not names:
            raise PinRelInputError(f"{cdir}: no cell definition has [dual] or [stage]: nothing to check")
        pairs, notes = {}, []
        for name in names:
            cp, nn = input_pairs(cdir / f"{name}.toml")
            notes += [f"{name} {n}" for n in nn]
            if not cp:
                raise PinRelInputError(f"{cdir / (name + '.toml')}: no input pair ([dual.pairs] or "
                                       f"[stage] left)")
            pairs[name] = cp
        results = check_lef(Path(a.lef), pairs)
    except PinRelInputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for n in notes:
        print(n)
    for r in results:
        print("\n".join(r.lines()))
    fails = [line for r in results for line in r.failures()]
    for line in fails:
        print(line)
    print(f"pin relation of {len(results)} pair(s) in {len(pairs)} cell(s) from {a.lef}: "
          + ("OK" if not fails else f"FAIL ({sum(not r.ok for r in results)} pair(s))"))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())


def edge_inputs(lef: Path, inputs: dict[str, list[str]]) -> tuple[list[str], list[str]]:
    """The spec's 'input pins lie on Metal2 at the left and right edges', from a LEF:
    every input pin of every cell named (cell -> its input pins, from the definitions)
    is Metal2 only, and each of its strips is M2_W wide, centred on the first Metal2
    track inside the left edge (x = SITE_W) or the right one (x = W - SITE_W)
    (docs/template.md, "How pins reach the router through the cage").  Returns
    (a line per cell, the problems); a cell or pin missing from the LEF is a problem."""
    macros = read_lef(lef)
    lines, probs = [], []
    if not inputs:
        probs.append(f"{lef}: no cell with an input pin was named: nothing to check")
    for cell, pins in sorted(inputs.items()):
        m = macros.get(cell)
        if m is None or m["size"] is None:
            probs.append(f"{lef}: no MACRO {cell} with a SIZE")
            continue
        w = round(m["size"][0] * 1000)
        edges = {T.SITE_W: "left", w - T.SITE_W: "right"}
        bad = []
        got = []
        for pin in pins:
            try:
                regs = pin_regions(m, pin, f"{lef}: {cell}")
            except PinRelInputError as e:
                bad.append(str(e))
                continue
            other = sorted(set(regs) - {"Metal2"})
            if other or "Metal2" not in regs:
                bad.append(f"{cell}/{pin}: on {', '.join(sorted(regs))}, not Metal2 alone")
                continue
            sides = []
            for poly in regs["Metal2"].each():
                b = poly.bbox()
                cx2 = b.left + b.right            # twice the centre, exact in dbu
                side = next((s for x, s in edges.items() if cx2 == 2 * x), None)
                if b.width() != T.M2_W or side is None:
                    bad.append(f"{cell}/{pin}: Metal2 strip x {b.left / 1000:g}..{b.right / 1000:g} um is "
                               f"not a {T.M2_W / 1000:g} um strip on an edge track (x = "
                               f"{T.SITE_W / 1000:g} or {(w - T.SITE_W) / 1000:g} um)")
                else:
                    sides.append(side)
            got.append(f"{pin} {'+'.join(sorted(set(sides))) or '-'}")
        probs += bad
        lines.append(f"{'OK  ' if not bad else 'FAIL'} {cell}: inputs on the edge tracks: {', '.join(got)}")
    return lines, probs
