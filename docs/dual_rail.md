# Dual-rail cells: the mirror check, the family check and the pin relation

A dual-rail cell (the four members of the template `dual2`: `skald_san2_1`,
`skald_snor2_1`, `skald_san2na_1`, `skald_san2nb_1`; the three WCHB stage cells of the
template `wchb`: `skald_wchb_1`, `skald_wchbt0_1`, `skald_wchbt1_1`) is a half-gate placed
R0 and mirrored about the cell's vertical centre line x = W/2 (W from the prBoundary,
189/4); the crossing nets are closed by minimum poly jumpers (GatPoly, 0.13 x 0.18 um),
the nets that are their own image meet it on the axis in metal (symmetric, nothing to
allow), and a via-programmed template is specialised by programming vias (Via1). Three checks hold
such a cell to that: `skald/mirror.py` on the layout of each cell, `skald/family.py` on
the layouts of a template's members, `skald/pinrel.py` on the LEF. None names a cell.

## The XOR mirror check (`skald.mirror`)

    python3 -m skald.mirror GDS --cell NAME [--stick cells/NAME.stick]

The cell (flattened) is mirrored about x = W/2 (x -> W - x) and XORed against itself
on every layer that holds a polygon (labels are not compared). Every merged polygon of
an XOR is a difference region and is listed with its layer, its box (x1 y1 x2 y2, um),
its size, whether it is drawn in the cell or only in the mirror image, and what it is:
`allowed <label>`, `image of <label>` or `NOT ALLOWED`.

The allowed boxes come from the generator: with `--stick`, the stick file is built on a
fresh layout (`skald.layout.build`) and `Builder.jumpers` (GatPoly) and
`Builder.program_asym` (Via1: the programming vias of a site programmed on one side
only; a site programmed on both sides is its own image), lists of `(label,
klayout.db.Box)` in dbu, are the shapes allowed to differ. Without `--stick` nothing may differ.

It passes only when on every layer the XOR is exactly the union of the allowed boxes
and their mirror images:

| what | result |
|---|---|
| a difference region reaching outside every allowed box and image (an asymmetric shape on any layer, a jumper grown or moved across its bar) | fails: `NOT ALLOWED`, with where it spreads past an allowed box |
| an allowed box or its image that is not wholly a difference (a jumper missing, moved along its bar, shrunk, drawn on both sides, or drawn over another shape of its layer) | fails, naming the box |
| an allowed box centred on the axis (its own image: it can never differ) | fails |

So the generator reports as allowed exactly the asymmetric shape: a jumper that fills
the gap between two poly ends, a programming via cut. Exit 0 on a pass, 1 on a failure,
2 on bad input (no file, no such cell, no prBoundary, a stick error, a generator that
does not report `jumpers` / `program_asym`).

From Python: `skald.mirror.mirror_check(layout, cell_name, allowed)` returns a
`MirrorResult` (`.ok`, `.diffs`, `.problems`, `.report()`).

CI's step mirror also holds each half-gate cell's structure (`skald.mirror.half_structure`,
a line `half-gate structure of <cell>: W ... = 2 x axis ..., N jumper(s) = 4 x K crossing
pair(s): yes`; the step fails on a `NO`): the drawn prBoundary runs from x = 0 to W with
W = 2 x the generator's axis (`Builder.axis`), and the generator reports four jumpers per
crossing pair of the stick (`cross` lines: a jumper at each end of each of the pair's two
nets). Its cases (`tests/cases/gates/half.tsv`, on the generator's test sticks): the
prBoundary's right edge one grid step (5 nm) out or in, a jumper more or fewer, a stick
with no half-gate, each fails; the sticks as drawn pass. The XOR itself is the gate
`mirror-xor` (`tests/cases/gates/mirror.tsv`, on the same sticks drawn and flattened): a
jumper one grid step (5 nm) longer or shorter at either end, gone or drawn on both sides,
a 5 nm sliver on Metal1, Metal2 or Activ or a Via1 on one side, each fails; the same
growth or sliver drawn on both sides passes; no prBoundary, no generator report or no such
cell fails.

### The spec's words, and what the check allows beyond them

The spec says that a KLayout XOR of each cell against its own mirror may differ only in
the crossing jumpers. `skald.mirror` allows more: the Via1 of every programming site
drawn on one side only (`Builder.program_asym`) may differ too, each such via and its
image wholly a difference, exactly as a jumper. This is a departure from the spec's
words, not a reading of them (UNMET.md).

Why: a via-programmed template's programming vias select the member's function, and
the half and its mirror carry different parts of it. In `dual2` the half holds C00 and
C01 and the mirror C11 and C10, and each C-element goes to Z0 or to Z1 by the four vias
of its own sites (the template's header, `cells/templates/dual2.stick`); from that table
a program is its own mirror only when C00 and C11 go to opposite rails and so do C01
and C10, that is for a function with f(a, b) = !f(!a, !b). None of the four members'
functions is such (each is true on one code of four: from the truth table), so each
member has eight sites programmed on one side only, sixteen Via1 regions in its XOR. In
`wchb` the half programs rail 0's reset and the mirror rail 1's: a token stage resets
one rail high and the other low, so `skald_wchbt0_1` and `skald_wchbt1_1` each have
four one-sided sites; `skald_wchb_1` resets both rails low, is programmed alike on both
sides (`t_vss e_rn`) and has none. So the departure concerns six cells: `skald_san2_1`,
`skald_san2na_1`, `skald_san2nb_1`, `skald_snor2_1`, `skald_wchbt0_1` and
`skald_wchbt1_1`. A check that allowed the jumpers alone would fail each of them on
vias its function needs. In the fresh-clone CI run of commit df1f4c8 (2026-12-18,
`bash .ci/run`, step mirror) the four `dual2` members each listed 32 difference regions (16
GatPoly: jumpers and their images; 16 Via1: one-sided vias and their images); in the CI
run of commit c2486c1 (2026-12-17, `bash .ci/run`, step mirror) `skald_wchb_1` listed 8
(GatPoly only) and the two token stages 16 each (8 GatPoly, 8 Via1), all allowed.

What the check still holds: a one-sided via that is missing, moved along the row to
another site, or drawn on both sides is no longer the allowed difference and fails. What
it cannot see is a via added on both sides at once (a symmetric pair): the family check
and kit LVS catch that (the table of damages below).

## The family check (`skald.family`)

    python3 -m skald.family [--views DIR] [--template NAME]

A via-programmed template (`cells/templates/NAME.stick`) is one drawing for a family of
cells: each member's stick file is its name, `template NAME` and its program, the Via1s
drawn on some of the template's programming via sites (docs/stick_format.md). So a KLayout
XOR between any two members may differ only in those vias. The families come from the
definitions (`skald.cells.library()`) and each stick's `template` line (`families()`:
`dual2` -> `skald_san2_1 skald_san2na_1 skald_san2nb_1 skald_snor2_1`); the GDS of each
member is read from the views (`DIR/cells/<cell>/<cell>.gds`, default `build/`). Nothing
names a cell or a template.

What each member's stick file says is taken from the generator: the stick built on a fresh
layout (`expected()`) gives `Builder.site_vias`, the Via1 box of every site on every side
(`q00ac (half)`, `q00ac (mirror)`, ..., drawn or not), and `Builder.program_vias`, the sites
the program draws. Then:

- **each pair** (a, b): both cells flattened and XORed on every layer that holds a polygon
  in either (text shapes and the text datatype 25 are not compared; the prBoundary, 189/4,
  is compared, and both cells must have the same one). The XOR must be exactly the union
  of the Via1 boxes of the sites programmed in exactly one of the two. Every such site is
  listed as `site (side): in <a> / not in <b>`;
- **each member alone**: its Via1 on the template's sites is exactly its program (each
  programmed site wholly a Via1, no Via1 on another site, none spreading past a site), so a
  damaged member is caught even against a member whose program shares the damaged site.

| what | result |
|---|---|
| a difference region reaching outside those boxes, on any layer (a Metal1 box added, a GatPoly shape moved by 5 nm, a via on a site both or neither program) | fails: `<layer> difference (x1 y1 x2 y2) um drawn in <cell> only: NOT ALLOWED`, with the site a Via1 region stands on and whether both or neither member programs it |
| a site programmed in one member only that is not wholly a difference | fails, naming the site: `is no difference` / `is only partly a difference` |
| a programmed site of a member without its Via1, or only partly covered | fails, naming the member and the site |
| a Via1 on a site its member does not program, or spreading past a site | fails, naming the member and the site |
| two members with different prBoundaries | fails: `the prBoundary differs` (and the prBoundary XOR is `NOT ALLOWED`) |

In the fresh-clone CI run of commit df1f4c8 (2026-12-18, `bash .ci/run`, step family) the
four members of `dual2` pass: each of the six pairs differs in exactly sixteen Via1 boxes
(the stick files' program tables give the same sixteen), nothing else on any of the 11
compared layers; the three members of `wchb` pass too: `skald_wchb_1` differs from `skald_wchbt0_1`
and from `skald_wchbt1_1` in the four reset sites of one side, `skald_wchbt0_1` from
`skald_wchbt1_1` in all eight.
CI's step family then holds each family's pairs to the members' stick programs as
written (`skald.family.program_differences`, the sites each `program` line names, read
from the stick's text rather than from what the generator draws): every pair of members
compared once, each pair's listed differences exactly the sites where the two programs
differ, named and counted, and at least one (two members with one program would be one
cell under two names). The step prints a line per pair (`<a> / <b>: N site(s) differ,
where their stick programs differ (N)`) and one per template (`programs of template wchb:
3 pair(s) of 3 member(s), ... (4, 4, 8), at least one: yes`) and fails on a `FAIL`. Its
cases (`tests/cases/gates/family.tsv`, on the test template of the family check): a site
added to or dropped from one member's program, a pair not compared, a member with
another's program, each fails; the members as drawn pass. The XOR itself is the gate
`family-xor` (`tests/cases/gates/family_xor.tsv`, on the same members): a programming via
one grid step (5 nm) past its site or short of it, gone, or drawn on a site outside the
program, a 5 nm sliver on Metal1 or GatPoly in one member, each fails; the same sliver in
both members passes; no prBoundary, no GDS or a GDS cut in half fails.

Exit 0 on a pass, 1 on a failure, 2 on bad input, naming the file (no GDS, no such cell in
it, no prBoundary, a cell that is no member of a family or has no stick file, members of
different templates, fewer than two members, a stick error, an unknown `--template`).
From Python: `skald.family.family_check({cell: gds}, {cell: stick})` returns a
`FamilyResult` (`.ok`, `.problems`, `.pairs`, `.lines()`).

The damages (`skald.damage`), and which check catches each. The family column is what
`tests/test_family.py` asserted on `skald_san2_1` at commit df1f4c8 (it passed in the
fresh-clone CI run of commit df1f4c8, 2026-12-18, `bash .ci/run`, step unit; the test
now makes the same damages on a small template of its own, `tests/cases/family/`, and
builds no library cell); in the same run step damage made the first three on every template member, with other
programs added for `two_programs` (on `skald_san2_1` it added `skald_san2na_1`'s), and kit
LVS and the family check caught each; that step runs no mirror check on them. The mirror
column and the LVS verdicts with `skald_snor2_1`'s program come from a run of the same
damage functions, `python -m skald.mirror --stick` and `python -m skald.lvs` on the views
of `skald_san2_1` that a CI run (`python -m skald.ci`) of commit b1a9bab built on
2026-12-18 (the same layout as df1f4c8's).

| damage | family | mirror (`skald.mirror`, allowed from the stick) | kit LVS |
|---|---|---|---|
| `program_via_moved`: the first programmed via (`q00ac (half)`) moved to the nearest unprogrammed site of its side (`q00av (half)`) | fails: both sites, in the member's check and in every pair | fails (both sites are one-sided now) | mismatch |
| `program_via_missing`: the first programmed via (`q00ac (half)`) erased | fails: the site, in the member's check and in every pair | fails | mismatch |
| `two_programs`: every via of another member's program added (`skald_snor2_1`'s: `q00av`, `q00bv`, `r00ac`, `r00bc` on both sides) | fails: each added site, in the member's check and in every pair | **passes** (the added vias are mirror pairs); with `skald_san2na_1`'s or `skald_san2nb_1`'s program it fails | mismatch |
| a Metal1 box added, a GatPoly shape moved by 5 nm, a Via1 moved by 5 nm, a wider prBoundary | fails (`NOT ALLOWED`, the site, the prBoundary) | not run | not run |

So the mirror check alone cannot tell a member with two symmetric programs from a good
one: the family check and LVS both can.

## Balance of the `dual2` members (SecLib's metric)

SecLib measures balance as the relative difference of the charge a gate draws from its own
supply between two events that differ in one input's value ("Security Evaluation of a
Balanced Quasi-Delay Insensitive Library (SecLib)", section 3.4, Table 1); CI step balance
measures it for every member and every pair of events that share one input
(`skald.balance`, `docs/reports/balance.md`). The template `dual2` is drawn for it:

- **C-elements**: the half's two C-elements are mirror images about the break between
  them, placed at the same pitches (stick `match`), so the four C-elements of a cell are
  copies of one drawing with the same junction areas; their outputs start side by side
  at the break and run to the NOR2s as two Metal2 lines of equal length between VSS
  lines; B0 is drawn up beside C00's stack node as B1 is beside C01's.
- **NOR2s**: each is two series PMOS stacks in opposite order and four parallel NMOS,
  so every input has a gate at the VDD end and one at the output end; the code that
  fires a C-element no longer picks a stack position.
- **The crossing**: P0R reaches the NAND2 of Z0 through the crossbar, whose poly pads
  and bars couple it to P1L (and P1L to P0R) by about 1 fF; a falling input of a NAND2
  coupled to a node held high draws that charge from the supply. P0L and its image P1R
  run over a VDD line instead, which matches that coupling in part.

Figures of CI step balance (extracted, typ, kit-inverter drivers and loads of M = 3, the
largest |metric| of a member over its four pairs of events), before the redraw (the
cells of commit f654111, a run of `python -m skald.balance` at commit 5f1970f on
2026-12-18) and after it (the fresh-clone CI run of commit df1f4c8, `bash .ci/run`,
2026-12-18):

| member | before, extracted | after, extracted | before, schematic | after, schematic |
|---|---:|---:|---:|---:|
| `skald_san2_1` | 2.498 % | 1.670 % | 0.63 % | 0.005 % |
| `skald_san2na_1` | 4.018 % | 1.532 % | 0.63 % | 0.005 % |
| `skald_san2nb_1` | 4.101 % | 2.815 % | 0.63 % | 0.005 % |
| `skald_snor2_1` | 4.018 % | 2.802 % | 0.63 % | 0.005 % |

The schematic is within the target of `spec.toml` `[balance]` (0.05 %); the extracted
cells are not (UNMET.md, `balance-target`). What is left is wiring that no mirror can
pair: the crossbar's coupling of the crossing pair, and the input lines (B0 along the
bottom track from its pin to the crossbar, B1 along the top track from the crossbar to
C01) running beside the NOR2 outputs. A scratch sensitivity bench (each coupling
capacitor between two signal nets of the extracted `skald_san2_1` moved to ground in
turn, on a draft of this redraw that commit 299b436 then finished, 2026-12-18, not
kept in the project) showed the P0R-P1L coupling alone worth
about 3.5 points of the pair A=0/1, B:s->0 before the VDD line, and each
C-element-to-stack-node coupling about 1.8 points of the pairs it fires in, so every
coupling of a switching node must match its counterpart to about 3 % for the target.
The same redraw evens the members' evaluation delay over the input codes (Liberty: a
timing group per code, README "Characterization"): the spread (skald.spread, the
largest (max - min) / min of the codes' cell_rise at a table point) was 3.6 to 4.8 % at
typ and 3.8 to 5.1 % at slow on the cells of commit f654111 (`python -m skald.char` on
their extracted netlists, branch commit 9ce9a91, 2026-12-18) and is 1.3 to 1.4 % at typ
and 1.4 to 1.5 % at slow after it (CI step char of the same run of df1f4c8), within the
2 % of `spec.toml` `[dual_timing]`.
The area cost of the redraw: 39.84 um wide against 30.72 um (200.79 um2 against
154.83 um2), 80 devices against 64.

## The pin relation (`skald.pinrel`)

    python3 -m skald.pinrel LEF [--cell NAME ...] [--cells-dir cells]

### The paper's relation, transposed to our vertical axis

Section 3.3 of Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib) (Fig. 6) asks the
false pin F and the true pin T of a pair to obey, at once, the routing's translation
and the cell's glide reflection:

    F = T_v(T)                    (routing: the pair is one route translated by v)
    F = T_(v_par) o S_D(T)        (cell: reflection about the axis D, then a glide along it)

with v_par the component of v along D. The paper's axis is horizontal (S_D: y -> 2 D_y - y,
v_par = v_x). Our cells are mirrored about the **vertical** line x = W/2, so:

    S_D(x, y) = (W - x, y)        v_par = v_y (along the axis)
    routing:  (x, y) in T  <=>  (x + v_x, y + v_y) in F
    cell:     (x, y) in T  <=>  (W - x, y + v_y) in F

and the paper's local constraints become: each pin is its own mirror image about its
own vertical axis, **T about x = W/2 - v_x/2, F about x = W/2 + v_x/2** (follow a point
of T to F by the translation, and back to T by the inverse of the cell relation: it
lands at (W - v_x - x, y)). For the template's edge pins, F on the first Metal2 track
inside the left edge (x = 0.48) and T on the one inside the right edge (x = W - 0.48),
over the same tracks, v = (0.96 - W, 0) and each pin's axis is its own track.

### What is checked

The pairs come from the cell definitions: `[dual.pairs]` in `cells/<cell>.toml`, each
`pair = [false pin, true pin]`; only pairs of two inputs (`[pins]`) are checked, output
pairs are listed as not checked. A pipeline stage (`[stage]`, Cell definitions) has one
input pair, its `left = [false pin, true pin]`, checked as the pair `left` (its `right`
pair is an output pair, listed). Every cell with `[dual]` or `[stage]` is checked unless
`--cell` names some. The WCHB stage cells (template `wchb`) hold it with L0 on the left
edge track and L1 on the right one, tracks 8-10: v = (0.96 - W, 0), routing offsets on
tracks 8, 9 and 10 (the CI run of commit c2486c1, 2026-12-17, `bash .ci/run`, step pinrel:
v = (-17.28, 0) um for W = 18.24 um, offsets on tracks 8..10, from the built and the
committed LEF). CI's step pinrel holds every pair to what its cell's stick program declares
(`skald.pinrel.declared_check`, a check `declared tracks` under each pair and a line
`input pairs of every dual-rail and stage cell ... on the edge tracks and Metal3 tracks
their stick programs declare: yes`; the step fails on a `FAIL`): the false pin on its
declared edge track and the true pin on the other one (v = (0.96 - W, 0) for a false pin
on the left), and the routing offsets exactly the declared track range on both pins
(`pin L0 input left 8-10` in `cells/templates/wchb.stick`: tracks 8, 9 and 10; a track
more or fewer fails; a pin with no declared range fails). Its cases
(`tests/cases/gates/pin_tracks.tsv`) run on the relation's LEF cases below. For each pair, from the pins' RECTs in the LEF (`skald.lef.parse_lef`;
every SIZE and RECT value must lie on the 5 nm grid, else file:line and exit 2):

1. v is recomputed from the shapes: the lower-left corner of F's bounding box less
   T's (the only translation that can map T onto F);
2. **routing translation**: F = T_v(T) on every layer, as point sets, exactly;
3. **cell glide reflection**: F = T_(0,v_y)(S_D(T)) on every layer, exactly;
4. **local symmetry** of T about x = W/2 - v_x/2 and of F about x = W/2 + v_x/2;
5. **routing grid**: v maps the tracks onto the tracks: v_x a whole number of the
   vertical pitch (Metal2/Metal4, 0.48 um = the site) and v_y of the horizontal one
   (Metal1/Metal3, 0.42 um). The duplicated route is the true route translated by v,
   so every wire of it must stay on a track;
6. **routing offsets**: the router reaches an edge pin from a horizontal Metal3 track
   (y = 0.42 k; a row is 12 tracks, so flipped rows keep them) by a Via2 down onto its
   Metal2 strip. A *landing* on T at track k is a Via2 cut (0.19 um, Vn.a) centred on
   T's axis at y = 0.42 k with T's Metal2 past it by 0.05 (Vn.c1) on two opposite sides
   and 0.005 (Vn.c) on the others. The routing offsets are the tracks k whose landing
   T_v maps onto a landing on F at a Metal3 track, k + v_y / 0.42, and the cell
   relation maps onto the same cut: where the true route's Via2 and its translated twin
   both land. They are printed as `tracks 2..5 on A1 (Via2 at x = ...) -> tracks 2..5
   on A0 (x = ...): offset +0 track(s)`. There must be at least one.

What each kind of damage breaks (the cases in `tests/cases/pinrel/`; the gate
`pin-relation` runs them all, `tests/cases/gates/pin_relation.tsv`, and the gate
`edge-inputs` the cases of the inputs on the edge tracks, `tests/cases/gates/edge_inputs.tsv`
on `tests/cases/edge_inputs/`):

| damage | fails |
|---|---|
| F moved 5 nm in x (either way) | cell glide reflection, local symmetries, routing grid (v_x), routing offsets (axis off grid) |
| F or T moved 5 nm in y (either way) | routing grid (v_y), routing offsets |
| T one grid step taller, shorter or wider | routing translation, cell glide reflection (wider: T's local symmetry) |
| pins that translate but are not mirror images | cell glide reflection, local symmetries |
| pins that are mirror images but do not translate | routing translation, local symmetries, routing grid |
| both pins moved 5 nm inwards | routing grid (v_x) |
| both pins 5 nm shorter than one landing (either end) | routing offsets |

Just inside, these pass: both pins moved together by 5 nm in y, F one whole Metal3
track below T (a glide of v_y = -0.42), both pins exactly one landing (0.29 um) tall.

Exit 0 when every pair holds, 1 when one does not (each failure printed as
`FAIL <cell> pair <P> (<F>/<T>): <relation>: <where>`), 2 on bad input (no LEF, no
macro or pin, off-grid coordinates, a definition without `[dual]` or `[stage]` or with a
malformed pair, nothing to check). From Python: `skald.pinrel.check_lef(lef, {cell: {pair:
(false, true)}})` returns one `PairResult` per pair (`.ok`, `.v`, `.offsets`,
`.lines()`, `.failures()`); `skald.pinrel.input_pairs(toml)` reads a definition.
