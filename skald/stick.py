"""Reader for Skald stick files (format: docs/stick_format.md).

A stick file is a small text grid.  Columns are layout columns (d = diffusion,
g = gate), rows are the PMOS strip (P), the NMOS strip (N), Metal1 channel
tracks (m1.K) and Metal2 tracks (m2.K).  Every error names the file, the line and
the column (1-based character position) of the offending token.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

NET_RE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
RAILS = ("VDD", "VSS")


class StickError(Exception):
    """A malformed stick file.  str() reads 'file:line:col: message'."""

    def __init__(self, path, line: int, col: int, msg: str):
        self.path, self.line, self.col, self.msg = str(path), line, col, msg
        super().__init__(f"{self.path}:{line}:{col}: {msg}")


@dataclass
class Tok:
    text: str
    line: int
    col: int          # 1-based character column in the file
    path: str | None = None   # the file it was read from (the cell's or its template's)


@dataclass
class Node:
    """One grid point of a routing row."""
    net: str
    pcont: bool = False   # '*': poly contact (gate columns, Metal1 rows)
    via1: bool = False    # '^': Via1 up to Metal2 (Metal1 rows)
    tok: Tok | None = None
    site: str | None = None   # '@NAME': a programming Via1 site (drawn when programmed)


@dataclass
class Pin:
    name: str
    direction: str        # input | output | inout
    side: str             # left | right | inner
    tracks: tuple[int, int] | None
    line: int


@dataclass
class Stick:
    path: str                         # the file of the drawing (the template's, with 'template')
    cell: str = ""
    cell_path: str = ""               # the cell's own stick file
    cell_line: int = 1
    template: str | None = None       # 'template NAME': the drawing is templates/NAME.stick
    template_tok: Tok | None = None
    kinds: list[str] = field(default_factory=list)
    kind_toks: list[Tok] = field(default_factory=list)
    # per column (None for d columns)
    wp: list[float | None] = field(default_factory=list)
    wn: list[float | None] = field(default_factory=list)
    l: list[float | None] = field(default_factory=list)
    # diffusion rows: per column token text ('.' none, '-' uncontacted, net)
    prow: list[Tok] = field(default_factory=list)
    nrow: list[Tok] = field(default_factory=list)
    m1: dict[int, list[Node | None]] = field(default_factory=dict)
    m2: dict[int, list[Node | None]] = field(default_factory=dict)
    pins: list[Pin] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)   # port order for views
    row_lines: dict[str, int] = field(default_factory=dict)
    ports_line: int = 1
    sites: int | None = None          # fixed width in sites (required without a grid)
    sites_line: int = 1
    tap: bool = False                 # 'tap': a tap cell (ties drawn by the generator)
    tap_line: int = 0
    # a half-gate ('mirror' lines): the grid is the left half, drawn R0 and mirrored
    mirror: dict[str, str] = field(default_factory=dict)    # net -> its image, both ways
    mirror_toks: dict[str, Tok] = field(default_factory=dict)
    cross: list[tuple[str, str, Tok]] = field(default_factory=list)   # crossing net pairs
    # 'axis NET ...': nets of a half-gate that are their own image and meet it on the axis
    axis: dict[str, Tok] = field(default_factory=dict)
    # programming vias: site -> (column, track, net, token); program side -> active sites
    sites_at: dict[str, tuple[int, int, str, Tok]] = field(default_factory=dict)
    program: dict[str, list[Tok]] = field(default_factory=dict)
    half_pins: list[Pin] = field(default_factory=list)      # the half's own pins (half-gate)
    # 'match A-B C-D': two column runs placed with equal pitches (C > D: mirrored)
    match: list[tuple[list[int], list[int], Tok]] = field(default_factory=list)
    size_rows: dict[str, list[Tok]] = field(default_factory=dict)

    @property
    def ncols(self) -> int:
        return len(self.kinds)

    def err(self, tok_or_line, msg, col=1):
        if isinstance(tok_or_line, Tok):
            raise StickError(tok_or_line.path or self.path, tok_or_line.line, tok_or_line.col, msg)
        raise StickError(self.path, tok_or_line, col, msg)

    def device(self, c: int, side: str) -> bool:
        """Whether gate column c has a transistor on strip side ('P' or 'N')."""
        row = self.prow if side == "P" else self.nrow
        return self.kinds[c] == "g" and row[c].text != "."

    @property
    def half(self) -> bool:
        """A half-gate: the grid is drawn R0 and mirrored about the cell's centre line."""
        return bool(self.mirror)

    def image(self, net: str) -> str:
        """The net's name in the mirrored half (rails and 'axis' nets stay; unnamed
        nets get '_m')."""
        if net in RAILS or net in self.axis:
            return net
        return self.mirror.get(net, f"{net}_m")

    def gate_net(self, c: int) -> str | None:
        for row in (self.prow, self.nrow):
            t = row[c].text
            if t not in (".",):
                return t
        return None


def _tokens(line: str, lineno: int, path: str | None = None) -> list[Tok]:
    return [Tok(m.group(0), lineno, m.start() + 1, path) for m in re.finditer(r"\S+", line)]


def _float(st: Stick, tok: Tok, what: str) -> float:
    try:
        v = float(tok.text)
    except ValueError:
        st.err(tok, f"{what} must be a number in um, got {tok.text!r}")
    if v <= 0:
        st.err(tok, f"{what} must be positive, got {tok.text!r}")
    return v


TEMPLATE_DIR = "templates"      # a cell's templates: <folder of its stick file>/templates/NAME.stick
# the lines that are each cell's own: a template holds none of them, and a cell drawn
# from a template holds nothing else
OWN_KEYWORDS = ("cell", "template", "program")


def template_path(stick: str | Path, name: str) -> Path:
    """The file of template ``name`` for the cell stick file ``stick``."""
    return Path(stick).parent / TEMPLATE_DIR / f"{name}.stick"


def _lines(path: Path):
    """(line number, tokens) of every line with something before its comment."""
    for lineno, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].rstrip()
        if line.strip():
            yield lineno, _tokens(line, lineno, str(path))


def parse(path: str | Path) -> Stick:
    """A cell's stick file.  With a 'template NAME' line the drawing (every header
    but 'cell' and 'program', and the grid) is read from templates/NAME.stick beside
    it, and the cell's file gives its name and its program only."""
    path = Path(path)
    if not path.is_file():
        raise StickError(path, 0, 0, "stick file not found")
    st = Stick(path=str(path), cell_path=str(path))
    tmpl = [toks for _, toks in _lines(path) if toks[0].text == "template"]
    if tmpl:
        toks = tmpl[0]
        if len(tmpl) > 1:
            st.err(tmpl[1][0], f"'template' given twice (first on line {toks[0].line})")
        if len(toks) != 2 or not NET_RE.match(toks[1].text):
            st.err(toks[0], "expected 'template NAME' (the drawing is templates/NAME.stick)")
        tp = template_path(path, toks[1].text)
        if not tp.is_file():
            st.err(toks[1], f"template {toks[1].text}: no file {tp}")
        st.path, st.template, st.template_tok = str(tp), toks[1].text, toks[1]
        _read(st, tp, "template")
        _read(st, path, "member")
    else:
        _read(st, path, "cell")
    return _finish(st)


def _read(st: Stick, path: Path, role: str):
    """The header lines and the grid of one file into ``st``.  role: 'cell' (a whole
    stick file), 'template' (a drawing without cell or program) or 'member' (a cell
    drawn from a template: cell, template and program lines only)."""
    in_grid = False
    size_rows: dict[str, list[Tok]] = {}
    lineno = 0
    for lineno, toks in _lines(path):
        head = toks[0].text
        if role == "template" and not in_grid and head in OWN_KEYWORDS:
            st.err(toks[0], f"a template holds no '{head}' line: the name and the program are "
                            f"each cell's own (in the cell's stick file)")
        if role == "member" and head not in OWN_KEYWORDS:
            st.err(toks[0], f"{head!r}: a cell drawn from template {st.template} holds only "
                            f"'cell', 'template' and 'program' lines; the drawing is {st.path}")
        if not in_grid:
            if head == "cell":
                if len(toks) != 2 or not NET_RE.match(toks[1].text):
                    st.err(toks[0], "expected 'cell NAME'")
                st.cell, st.cell_line = toks[1].text, lineno
            elif head == "template":
                pass        # read by parse(), which reads the template first
            elif head == "ports":
                st.ports = [t.text for t in toks[1:]]
                st.ports_line = lineno
                for t in toks[1:]:
                    if not NET_RE.match(t.text):
                        st.err(t, f"bad port name {t.text!r}")
            elif head == "sites":
                if len(toks) != 2 or not toks[1].text.isdigit() or int(toks[1].text) < 1:
                    st.err(toks[0], "expected 'sites N' with N a positive whole number")
                st.sites, st.sites_line = int(toks[1].text), lineno
            elif head == "tap":
                if len(toks) != 1:
                    st.err(toks[1], "'tap' takes no arguments")
                if st.tap:
                    st.err(toks[0], f"'tap' given twice (first on line {st.tap_line})")
                st.tap, st.tap_line = True, lineno
            elif head == "pin":
                _parse_pin(st, toks)
            elif head == "mirror":
                _parse_mirror(st, toks)
            elif head == "axis":
                _parse_axis(st, toks)
            elif head == "cross":
                if len(toks) != 3:
                    st.err(toks[0], "expected 'cross NET IMAGE' (two nets of the half, each the other's image)")
                st.cross.append((toks[1].text, toks[2].text, toks[0]))
            elif head == "program":
                _parse_program(st, toks)
            elif head == "match":
                _parse_match(st, toks)
            elif head == "grid":
                if len(toks) != 1:
                    st.err(toks[1], "'grid' takes no arguments")
                in_grid = True
            else:
                st.err(toks[0], f"unknown keyword {head!r} (cell, template, ports, sites, tap, pin, "
                                f"mirror, axis, cross, program, match, grid)")
            continue
        # ---- grid rows ----
        if head == "end":
            in_grid = False
            continue
        if head in st.row_lines and head not in ("m1", "m2"):
            st.err(toks[0], f"row {head!r} given twice (first on line {st.row_lines[head]})")
        st.row_lines[head] = lineno
        body = toks[1:]
        if head == "kind":
            for t in body:
                if t.text not in ("d", "g", "b"):
                    st.err(t, f"column kind must be 'd', 'g' or 'b' (a break in the diffusion), got {t.text!r}")
            st.kinds = [t.text for t in body]
            st.kind_toks = body
            _check_alternation(st)
            continue
        if not st.kinds:
            st.err(toks[0], "the 'kind' row must come first in the grid")
        if len(body) != st.ncols:
            where = body[st.ncols] if len(body) > st.ncols else toks[-1]
            st.err(where, f"row {head!r} has {len(body)} columns, the 'kind' row has {st.ncols}")
        if head in ("wp", "wn", "l"):
            size_rows[head] = body
            _sizes(st, {head: body})
        elif head == "P":
            st.prow = body
        elif head == "N":
            st.nrow = body
        else:
            m = re.fullmatch(r"(m1|m2)\.(\d+)", head)
            if not m:
                st.err(toks[0], f"unknown row {head!r} (kind, wp, wn, l, P, N, m1.K, m2.K)")
            layer, k = m.group(1), int(m.group(2))
            table = st.m1 if layer == "m1" else st.m2
            if k in table:
                st.err(toks[0], f"track {head} given twice")
            table[k] = [_node(st, t, layer, c) for c, t in enumerate(body)]
    if in_grid:
        raise StickError(path, lineno, 1, "grid not closed with 'end'")
    if size_rows:
        st.size_rows.update(size_rows)


def _finish(st: Stick) -> Stick:
    """The checks of a whole stick (after every file of it is read)."""
    path = Path(st.path)
    if not st.cell:
        raise StickError(st.cell_path, 1, 1, "no 'cell NAME' line")
    if st.tap and st.kinds:
        raise StickError(path, st.tap_line, 1, "'tap' is for a cell without a grid (the generator "
                                               "draws the ties): remove the grid or the 'tap' line")
    if not st.kinds:
        if st.sites is None:
            raise StickError(path, 1, 1, "no grid with a 'kind' row (a cell without devices needs 'sites N')")
        if st.pins:
            what = "a tap cell" if st.tap else "a cell without a grid"
            raise StickError(path, st.pins[0].line, 1, f"{what} cannot have signal pins")
        if not st.ports:
            st.ports = list(RAILS)
        if sorted(st.ports) != sorted(RAILS):
            raise StickError(path, st.ports_line, 1, f"a cell without a grid has the ports "
                                                     f"{' and '.join(RAILS)} only, got {' '.join(st.ports)}")
        from .template import TAP_SITES
        if st.tap and st.sites < TAP_SITES:
            raise StickError(path, st.sites_line, 1, f"a tap cell is at least {TAP_SITES} sites wide, so "
                                                     f"that two taps abut (docs/template.md), got {st.sites}")
        return st
    for name in ("P", "N", "wp", "wn", "l"):
        if name not in st.row_lines:
            raise StickError(path, max(st.row_lines.values(), default=1), 1, f"grid has no {name!r} row")
    _sizes(st, st.size_rows)
    _check_diffusion(st)
    _check_routing(st)
    _check_sites(st)
    _check_match(st)
    if st.axis and not st.half:
        t = next(iter(st.axis.values()))
        st.err(t, "'axis' names nets of a half-gate (a cell with 'mirror' lines): this cell is "
                  "drawn whole")
    if st.half:
        _check_half(st)
    _check_pins(st)
    return st


def _parse_match(st: Stick, toks: list[Tok]):
    """'match A-B C-D': columns A..B and C..D (C > D: read right to left, a mirror
    image) are placed with equal pitches (Stick files, "Matched columns")."""
    if len(toks) != 3:
        st.err(toks[0], "expected 'match A-B C-D': two column runs of the grid with equal pitches")
    runs = []
    for t in toks[1:]:
        m = re.fullmatch(r"(\d+)-(\d+)", t.text)
        if not m:
            st.err(t, f"expected a column run A-B, got {t.text!r}")
        a, b = int(m.group(1)), int(m.group(2))
        runs.append(list(range(a, b + 1)) if a <= b else list(range(a, b - 1, -1)))
    st.match.append((runs[0], runs[1], toks[0]))


def _check_match(st: Stick):
    """Each 'match' pairs two runs of the grid's columns of the same length and the same
    column kinds in order, that do not overlap (but for one shared end column)."""
    for a, b, t in st.match:
        for run in (a, b):
            if len(run) < 2 or max(run) >= st.ncols:
                st.err(t, f"match: a run of at least two columns inside the grid's "
                          f"{st.ncols} columns, got {run[0]}-{run[-1]}")
        if len(a) != len(b):
            st.err(t, f"match: runs of {len(a)} and {len(b)} columns; a matched run has the "
                      f"other's length")
        ka, kb = [st.kinds[c] for c in a], [st.kinds[c] for c in b]
        if ka != kb:
            st.err(t, f"match: column kinds {''.join(ka)} and {''.join(kb)} differ; a matched run "
                      f"has the other's kinds in order")
        if len(set(a) & set(b)) > 1:
            st.err(t, "match: the runs overlap in more than one column")


def _parse_pin(st: Stick, toks: list[Tok]):
    if len(toks) not in (4, 5):
        st.err(toks[0], "expected 'pin NAME input|output|inout left|right|inner [LO-HI]'")
    name, direction, side = toks[1].text, toks[2].text, toks[3].text
    if not NET_RE.match(name) or name in RAILS:
        st.err(toks[1], f"bad pin name {name!r}")
    if direction not in ("input", "output", "inout"):
        st.err(toks[2], f"pin direction must be input, output or inout, got {direction!r}")
    if side not in ("left", "right", "inner"):
        st.err(toks[3], f"pin side must be left, right or inner, got {side!r}")
    tracks = None
    if len(toks) == 5:
        m = re.fullmatch(r"(\d+)-(\d+)", toks[4].text)
        if not m or int(m.group(1)) > int(m.group(2)):
            st.err(toks[4], f"pin track range must read LO-HI, got {toks[4].text!r}")
        tracks = (int(m.group(1)), int(m.group(2)))
    if any(p.name == name for p in st.pins):
        st.err(toks[1], f"pin {name!r} declared twice")
    st.pins.append(Pin(name, direction, side, tracks, toks[0].line))


def _parse_mirror(st: Stick, toks: list[Tok]):
    body = toks[1:]
    if not body or len(body) % 2:
        st.err(toks[0], "expected 'mirror NET IMAGE [NET IMAGE ...]': nets of the half and their "
                        "names in the mirrored half")
    for a, b in zip(body[::2], body[1::2]):
        for t in (a, b):
            if not NET_RE.match(t.text):
                st.err(t, f"bad net name {t.text!r}")
            if t.text in RAILS:
                st.err(t, f"{t.text} is its own image (the rails are symmetric); do not map it")
            if t.text in st.mirror:
                st.err(t, f"net {t.text} is mapped twice (first on line {st.mirror_toks[t.text].line})")
        if a.text == b.text:
            st.err(b, f"net {a.text} cannot be its own image in 'mirror' (a net that is its own image "
                      f"and meets it on the axis is named by 'axis {a.text}')")
        st.mirror[a.text], st.mirror[b.text] = b.text, a.text
        st.mirror_toks[a.text], st.mirror_toks[b.text] = a, b


def _parse_axis(st: Stick, toks: list[Tok]):
    """'axis NET ...': nets of a half-gate that are their own image and run to the
    axis, where they meet it (Stick files, "Nets on the axis")."""
    if len(toks) < 2:
        st.err(toks[0], "expected 'axis NET ...': nets of the half that are their own image and "
                        "meet it on the axis")
    for t in toks[1:]:
        if not NET_RE.match(t.text):
            st.err(t, f"bad net name {t.text!r}")
        if t.text in st.axis:
            st.err(t, f"net {t.text} is named by 'axis' twice (first on line {st.axis[t.text].line})")
        st.axis[t.text] = t


def _parse_program(st: Stick, toks: list[Tok]):
    if len(toks) < 2:
        st.err(toks[0], "expected 'program [half|mirror] SITE ...'")
    side, names = "cell", toks[1:]
    if toks[1].text in ("half", "mirror"):
        side, names = toks[1].text, toks[2:]
    if side in st.program:
        what = "program" if side == "cell" else f"program {side}"
        st.err(toks[0], f"'{what}' given twice (first on line {st.program[side][0].line})")
    for t in names:
        if not NET_RE.match(t.text):
            st.err(t, f"bad site name {t.text!r}")
    st.program[side] = [toks[0]] + names


def _check_sites(st: Stick):
    """Programming vias: every site named in a program exists; every net that carries
    sites (a programmable gate input) gets exactly one via on each side."""
    sides = ("half", "mirror") if st.half else ("cell",)
    for side, toks in st.program.items():
        if side not in sides:
            want = "'program half ...' and 'program mirror ...'" if st.half else "'program SITE ...'"
            st.err(toks[0], f"this cell takes {want}")
        seen = set()
        for t in toks[1:]:
            if t.text not in st.sites_at:
                st.err(t, f"no programming via site {t.text} in the grid")
            if t.text in seen:
                st.err(t, f"site {t.text} programmed twice")
            seen.add(t.text)
    nets: dict[str, list[str]] = {}
    for site, (_c, _k, net, _t) in st.sites_at.items():
        nets.setdefault(net, []).append(site)
    for side in sides:
        active = {t.text for t in st.program.get(side, [])[1:]}
        for net, sites in sorted(nets.items()):
            on = sorted(s for s in sites if s in active)
            if len(on) != 1:
                where = (st.program[side][0] if side in st.program else
                         st.template_tok or st.sites_at[sites[0]][3])
                what = "no programming via" if not on else f"{len(on)} programming vias ({', '.join(on)})"
                half = f" in the {side} half" if st.half else ""
                st.err(where, f"net {net} has {what}{half}: exactly one of its sites "
                              f"({', '.join(sorted(sites))}) must be programmed")


def _check_half(st: Stick):
    """A half-gate: the pins, the net images, the nets on the axis and the crossing pairs."""
    if st.sites is not None:
        raise StickError(st.path, st.sites_line, 1, "a half-gate takes its width from the grid: no 'sites'")
    for net, t in st.axis.items():
        if net in st.mirror:
            st.err(t, f"net {net} is named by 'axis' (its own image) and mapped by 'mirror' to "
                      f"{st.mirror[net]} (line {st.mirror_toks[net].line}): one or the other")
    for p in st.pins:
        if p.side == "right":
            raise StickError(st.path, p.line, 1, f"pin {p.name}: a half-gate has its pins on the left "
                                                 f"or inner; the mirror puts their images on the right")
        if p.name in st.axis:
            continue          # its own image: a left pin's is the right-edge strip of the same net
        if p.name not in st.mirror:
            raise StickError(st.path, p.line, 1, f"pin {p.name} has no image: add 'mirror {p.name} NAME' "
                                                 f"(or 'axis {p.name}' for a net that is its own image)")
        if st.mirror[p.name] in {q.name for q in st.pins}:
            raise StickError(st.path, p.line, 1, f"pin {p.name}'s image {st.mirror[p.name]} is also a "
                                                 f"pin of the half")
    last = st.ncols - 1
    col = {k: row[last] for k, row in st.m1.items()}
    pairs = []
    for a, b, tok in st.cross:
        for net in (a, b):
            if net in st.axis:
                st.err(tok, f"cross {a} {b}: {net} is named by 'axis' (its own image, line "
                            f"{st.axis[net].line}); a crossing pair is a net and its image")
        if st.mirror.get(a) != b:
            st.err(tok, f"cross {a} {b}: {b} must be the image of {a} (a 'mirror {a} {b}' line)")
        tracks = []
        for net in (a, b):
            ks = [k for k, n in col.items() if n is not None and n.net == net]
            if len(ks) != 1:
                st.err(tok, f"cross {a} {b}: {net} must reach the half's last column (the axis side) "
                            f"on exactly one m1 track, found {len(ks)}")
            tracks.append(ks[0])
        if abs(tracks[0] - tracks[1]) != 1:
            st.err(tok, f"cross {a} {b}: the two nets must end on adjacent m1 tracks of the last "
                        f"column, got tracks {tracks[0]} and {tracks[1]}")
        pairs.append((min(tracks), a, b, tok))
    if len(pairs) > 2:
        st.err(pairs[2][3], "at most two crossing pairs fit the crossbar (one below, one above)")
    pairs.sort()
    if len(pairs) == 2 and pairs[1][0] < pairs[0][0] + 2:
        st.err(pairs[1][3], "the two crossing pairs share a track")
    crossing = {n for _, a, b, _ in pairs for n in (a, b)}
    own = (st.prow[last].text, st.nrow[last].text) if st.kinds[last] == "d" else ()
    for k, n in col.items():
        if (n is not None and n.net not in crossing and n.net not in RAILS and n.net not in own
                and n.net not in st.axis):
            st.err(n.tok, f"net {n.net} ends on the axis side of the half but does not cross "
                          f"(add a 'cross' line, an 'axis' line, or end it earlier)")
    _check_axis(st)
    used = set()
    for table in (st.m1, st.m2):
        for row in table.values():
            used |= {n.net for n in row if n is not None}
    used |= {t.text for t in st.prow + st.nrow}
    for net in used:
        if net.endswith("_m") and net[:-2] in used:
            raise StickError(st.path, 1, 1, f"net {net} clashes with the default image of {net[:-2]}")
    st.half_pins = list(st.pins)
    # an 'axis' pin is its own image: one pin, whose shapes are the half's and their images
    st.pins = st.pins + [Pin(st.mirror[p.name], p.direction, "right" if p.side == "left" else p.side,
                             p.tracks, p.line) for p in st.half_pins if p.name not in st.axis]


def axis_tracks(st: Stick, net: str) -> dict[str, list[int]]:
    """The tracks on which an 'axis' net reaches the half's last column, per layer
    ('m1', 'm2'), in order."""
    last = st.ncols - 1
    out: dict[str, list[int]] = {}
    for layer, table in (("m1", st.m1), ("m2", st.m2)):
        ks = sorted(k for k, row in table.items() if row[last] is not None and row[last].net == net)
        if ks:
            out[layer] = ks
    return out


def axis_pin_range(st: Stick, p: Pin) -> tuple[int, int]:
    """The track range of an 'axis' inner pin's strip on the axis: its LO-HI, else its
    Metal2 tracks on the last column."""
    if p.tracks:
        return p.tracks
    ks = axis_tracks(st, p.name).get("m2", [])
    return (ks[0], ks[-1])


def _check_axis(st: Stick):
    """Each 'axis' net reaches the last column (its wire to the axis starts there); an
    'axis' inner pin reaches it in Metal2, on tracks of its strip."""
    for net, t in st.axis.items():
        tracks = axis_tracks(st, net)
        if not tracks:
            st.err(t, f"axis net {net} must reach the half's last column (column {st.ncols - 1}, the "
                      f"axis side) on an m1 or m2 track: it runs from there to the axis")
    for p in st.pins:
        if p.name not in st.axis or p.side != "inner":
            continue
        ks = axis_tracks(st, p.name).get("m2", [])
        if not ks:
            raise StickError(st.path, p.line, 1, f"pin {p.name} is an inner pin on the axis ('axis "
                                                 f"{p.name}'): it must reach the last column on an m2 "
                                                 f"track (its strip on the axis is Metal2)")
        lo, hi = axis_pin_range(st, p)
        out = [k for k in ks if not lo <= k <= hi]
        if out:
            raise StickError(st.path, p.line, 1, f"pin {p.name}: its Metal2 reaches the axis on track "
                                                 f"{out[0]}, outside its strip's tracks {lo}-{hi}")


def _check_alternation(st: Stick):
    k = st.kinds
    if not k:
        st.err(st.row_lines["kind"], "the 'kind' row has no columns")
    for i in range(1, len(k)):
        if (k[i] == k[i - 1] and k[i] != "b") or {k[i], k[i - 1]} == {"g", "b"}:
            st.err(st.kind_toks[i], "columns must alternate d g d ... d (a break 'b' stands between two "
                                    "d columns, or after the last one)")
    if k[0] != "d":
        st.err(st.kind_toks[0], "the column row must start with a 'd' column")
    if k[-1] == "g":
        st.err(st.kind_toks[-1], "the column row must end with a 'd' column (or routing-only 'b' columns)")
    if "g" not in k:
        st.err(st.kind_toks[0], "the grid has no gate column")


def _node(st: Stick, t: Tok, layer: str, c: int) -> Node | None:
    if t.text == ".":
        return None
    m = re.fullmatch(r"([A-Za-z][A-Za-z0-9_]*)([*^]*)(?:@([A-Za-z][A-Za-z0-9_]*))?", t.text)
    if not m:
        st.err(t, f"bad routing token {t.text!r} (NET, NET*, NET^, NET*^, NET@SITE, NET*@SITE or '.')")
    flags = m.group(2)
    if len(set(flags)) != len(flags):
        st.err(t, f"repeated flag in {t.text!r}")
    n = Node(m.group(1), "*" in flags, "^" in flags, t, m.group(3))
    if layer == "m2" and (flags or n.site):
        st.err(t, "flags '*', '^' and '@SITE' belong on m1 rows")
    if n.via1 and n.site:
        st.err(t, "a node has a Via1 '^' or a programming via site '@SITE', not both")
    if n.pcont and st.kinds[c] != "g":
        st.err(t, "poly contact '*' only on a 'g' column")
    return n


def _sizes(st: Stick, rows: dict[str, list[Tok]]):
    for name in rows:
        vals: list[float | None] = []
        for c, t in enumerate(rows[name]):
            if st.kinds[c] != "g":
                if t.text != ".":
                    st.err(t, f"{name} is given on gate columns only; put '.' on a "
                              f"'{st.kinds[c]}' column")
                vals.append(None)
            else:
                if t.text == "." and name != "l":
                    vals.append(None)   # no device on that side
                else:
                    vals.append(_float(st, t, name))
        setattr(st, name, vals)


def _check_diffusion(st: Stick):
    for c, kind in enumerate(st.kinds):
        for row, side, rail in ((st.prow, "P", "VDD"), (st.nrow, "N", "VSS")):
            t = row[c]
            w = (st.wp if side == "P" else st.wn)[c]
            if kind == "b":
                if t.text != ".":
                    st.err(t, f"a break column has no diffusion: put '.' on the {side} strip")
                continue
            if kind == "g":
                if t.text == ".":
                    if w is not None:
                        st.err(t, f"no gate on the {side} strip here, so w{side.lower()} must be '.'")
                    continue
                if not NET_RE.match(t.text) or t.text in RAILS:
                    st.err(t, f"a gate needs a signal net name, got {t.text!r}")
                if w is None:
                    st.err(t, f"gate {t.text} on the {side} strip has no width in row w{side.lower()}")
            else:
                if t.text == ".":
                    st.err(t, "breaks in the diffusion strip are not supported; use '-' or a net")
                if t.text == "-":
                    continue
                if not NET_RE.match(t.text):
                    st.err(t, f"bad net name {t.text!r}")
                other = "VSS" if side == "P" else "VDD"
                if t.text == other:
                    st.err(t, f"{other} cannot contact the {side} strip")
        if kind == "g":
            p, n = st.prow[c].text, st.nrow[c].text
            if p != "." and n != "." and p != n:
                st.err(st.nrow[c], f"gate column carries {p} on P and {n} on N: one poly, one net")
            if p == "." and n == ".":
                st.err(st.prow[c], "gate column with no gate on either strip")
    # a gate with a device on one strip only: the other strip is broken under the
    # poly, so the diffusion there ends at the two neighbouring d columns, and each
    # of them must be contacted and still have a device on its other side
    for c, kind in enumerate(st.kinds):
        if kind != "g":
            continue
        for row, side in ((st.prow, "P"), (st.nrow, "N")):
            if row[c].text != ".":
                continue
            gate = st.gate_net(c)
            for d in (c - 1, c + 1):
                t = row[d]
                if t.text == "-":
                    st.err(t, f"the {side} strip ends here (gate {gate} has no device on {side}): "
                              f"this d column needs a contact, not '-'")
    for c, kind in enumerate(st.kinds):
        if kind != "b":
            continue
        for d in (c - 1, c + 1):
            if not 0 <= d < st.ncols or st.kinds[d] != "d":
                continue
            for row, side in ((st.prow, "P"), (st.nrow, "N")):
                if row[d].text == "-":
                    st.err(row[d], f"the {side} strip ends at the break beside this column: "
                                   f"it needs a contact, not '-'")
    for c, kind in enumerate(st.kinds):
        if kind != "d":
            continue
        for side in ("P", "N"):
            if not any(st.device(g, side) for g in (c - 1, c + 1) if 0 <= g < st.ncols):
                st.err((st.prow if side == "P" else st.nrow)[c],
                       f"diffusion with no device on the {side} strip: no gate beside this "
                       f"column has a device on {side}")


def _check_routing(st: Stick):
    for table, layer in ((st.m1, "m1"), (st.m2, "m2")):
        if not table:
            continue
        ks = sorted(table)
        if layer == "m1" and ks != list(range(ks[0], ks[-1] + 1)):
            line = st.row_lines.get(f"m1.{ks[0]}", 1)
            raise StickError(st.path, line, 1, f"m1 rows must be consecutive tracks, got {ks}")
        for k in ks:
            for c, n in enumerate(table[k]):
                if n is None:
                    continue
                if n.pcont and layer == "m1" and st.kinds[c] == "g":
                    g = st.gate_net(c)
                    if n.net != g:
                        st.err(n.tok, f"poly contact on net {n.net} but the gate here is {g}")
    for k, row in st.m1.items():
        for c, n in enumerate(row):
            if n is not None and n.site:
                if n.site in st.sites_at:
                    st.err(n.tok, f"programming via site {n.site} given twice (first on line "
                                  f"{st.sites_at[n.site][3].line})")
                st.sites_at[n.site] = (c, k, n.net, n.tok)
                above = st.m2.get(k, [None] * st.ncols)[c]
                if above is None:
                    st.err(n.tok, f"programming via site {n.site} has no Metal2 above it "
                                  f"(an m2.{k} token in this column)")
                if above.net == n.net:
                    st.err(n.tok, f"programming via site {n.site} joins {n.net} to itself: the Metal2 "
                                  f"above must be the net it programs the node onto")
    for k, row in st.m2.items():
        for c, n in enumerate(row):
            if n is None:
                continue
            below = st.m1.get(k, [None] * st.ncols)[c]
            # an m2 node is fine on its own; a via under it must agree on the net
            if below is not None and below.via1 and below.net != n.net:
                st.err(n.tok, f"Metal2 {n.net} sits on a Via1 of net {below.net}")


def _check_pins(st: Stick):
    nets = set()
    for table in (st.m1, st.m2):
        for row in table.values():
            nets |= {n.net for n in row if n is not None}
    for t in st.prow + st.nrow:
        nets.add(t.text)
    m2nets = {n.net for row in st.m2.values() for n in row if n is not None}
    m2nets |= {n.net for row in st.m1.values() for n in row if n is not None and n.via1}
    for p in (st.half_pins if st.half else st.pins):
        if p.name not in nets:
            raise StickError(st.path, p.line, 1, f"pin {p.name} is not a net of the grid")
        if p.name not in m2nets:
            raise StickError(st.path, p.line, 1,
                             f"pin {p.name} has no Metal2 in the grid (add a Via1 '^' on its net)")
    if not st.ports:
        st.ports = [p.name for p in st.pins] + list(RAILS)
    for name in st.ports:
        if name not in RAILS and name not in {p.name for p in st.pins}:
            raise StickError(st.path, st.ports_line, 1, f"port {name} has no 'pin' line")
