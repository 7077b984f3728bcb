# Stick files (`cells/<cell>.stick`)

A stick file is a small text grid: columns are layout columns from left to right,
rows are the strips and routing tracks. `skald/stick.py` reads it; `skald/layout.py`
turns it into a layout on the template (`docs/template.md`). Anything after `#` is a
comment. Tokens are separated by blanks; their columns need not line up, only their count.

## Header lines
    cell NAME                      the cell name (must match the file name)
    ports P1 P2 ...                port order of the views (default: pins, then VDD VSS)
    sites N                        fixed width in sites; required for a cell with no grid
    tap                            a tap cell: the generator draws a substrate tie and a
                                   well tie (docs/template.md, "The tap cell"); only on a
                                   cell with no grid, no pins and the ports VDD VSS
    pin NAME DIR SIDE [LO-HI]      DIR input|output|inout; SIDE left|right|inner;
                                   LO-HI the pin's track range on an edge (default 3-9);
                                   on an inner pin, the tracks of its Metal2 strip (below)

    template NAME                  the drawing is templates/NAME.stick beside this file
                                   (below): this file then holds only cell, template and
                                   program lines

    mirror NET IMAGE [NET IMAGE ...]   a half-gate (below): each net of the half with its
                                   name in the mirrored half (both ways)
    cross NET IMAGE                a crossing pair of a half-gate (below)
    axis NET ...                   nets of a half-gate that are their own image and meet
                                   it on the axis (below, "Nets on the axis")
    program [half|mirror] SITE ... the programming vias that are drawn (below)
    match A-B C-D                  two runs of grid columns placed at the same pitches
                                   (C > D: the second run read right to left, a mirror
                                   image of the first; below, "Matched columns")

## The grid (`grid` ... `end`)
    kind   d g d g ... d           d = diffusion column, g = gate column (alternating,
                                   first is d, last is d); b = a break: the diffusion
                                   ends on both sides, no poly; a b column stands
                                   between two d columns, or after the last d column
                                   (routing-only columns at the end of the grid)
    wp     . 1.5 . ...             PMOS width in um on each g column ('.' on d columns)
    wn     . 0.74 . ...            NMOS width
    l      . 0.13 . ...            gate length
    P      VDD A - B Xn ...        the PMOS strip: on a d column the net of a contacted
                                   diffusion, '-' for an uncontacted one; on a g column
                                   the gate net, or '.' for no device on this strip
    N      VSS A - B Xn ...        the NMOS strip, the same way
    m1.K   . A*^ . Xn ...          Metal1 on track K (y = 0.42 K um)
    m2.K   . . Q ...               Metal2 on track K

Routing tokens: `.` nothing, `NET` metal of that net at this column and track,
`NET*` a poly contact (g columns only; NET must be the gate's net), `NET^` a Via1
up to Metal2 (with `*`: `NET*^`), `NET@SITE` a programming via site (below; with
`*`: `NET*@SITE`). Equal nets next to each other in a row are joined
by a wire along the track; equal nets on consecutive `m1` tracks of one column are
joined vertically. A d column's diffusion contacts join the lowest `m1` track (N strip)
or the highest (P strip) when the net is the same. `VDD` on the P strip and `VSS` on
the N strip join their rail. The `m1` rows must cover consecutive tracks.

Metal2: a node on a horizontal Metal2 line (an m2 token with a token of its net
beside it in its row) is drawn as a wire, 0.20 high and 0.29 long (the Via1 under it
keeps its 0.005 enclosure across the wire and 0.05 along it), so lines run on
neighbouring tracks (0.22 apart); any other Metal2 node is a 0.29 pad. A left or right
pin is linked to its net's nearest Metal2 node on each track of its range, except on a
track where Metal2 of another net lies in the way; at least one link must be made.

An inner pin is its net's Metal2 nodes (their pads and the links between tracks in a
column). With a track range LO-HI it is a vertical strip instead: its net's Metal2
between tracks LO and HI (pads included) in the columns that carry it on every one of
those tracks, and the Metal2 between two such columns side by side; the rest of the net's
Metal2 (a line it runs along) is not in the pin. At least one column must qualify.
`cells/templates/wchb.stick` uses it: R0 runs on track 4 to the gates it drives, and its
pin is the strip on tracks 3-4 of columns 17 and 18.

## What the generator does with it
Each column becomes a set of shapes about its centre; the columns are then compacted
left to right against the kit's spacing rules (contact to gate, poly space, poly contact
to Activ, Metal1/Metal2/Via1 spacing of different nets, edge margins and the pin
strips). The cell is widened to whole sites and centred; rails, taps, NWell, pSD and the
cage are added. Shapes of one net may come as close as they like (they are one net), so
two of them can leave a notch narrower than the layer's spacing between facing edges of
one merged Metal1 or Metal2 polygon (a Metal1 vertical in one column beside its net's poly
contact pad in the next); the generator fills every such notch (`fill_notches`: it lies
inside one polygon, so it joins nothing new; a notch left after its four rounds fails the
cell's build, named). A d column's Activ takes the larger width of its two gates around the
contact; a narrower gate keeps its own width (the keeper of `skald_c2_1`). A d column
may be contacted on one strip and uncontacted (`-`) on the other; the uncontacted
strip's diffusion runs through it. An edge pin's strip is joined to its net's Metal2
node on each of its tracks by a 0.20 um link, drawn as tall as the node's 0.29 um pad
when the pad stands nearer the strip than the Metal2 spacing (so no notch is left).

## A gate with a device on one strip only
The poly of a g column always crosses both strips. Give the gate net on one strip
and `.` on the other (and `.` in that strip's width row) for a transistor on one
strip only: the other strip is broken there. Its diffusion ends at the two
neighbouring d columns, so both must be contacted (a net, not `-`); every d column
needs a gate with a device beside it on each strip (no diffusion island). Such an end
column is at least one contact high (0.30 um) even beside a narrower gate. The poly
runs on over field to its usual end, and the compaction keeps it Gat.d (0.07 um) from
the diffusion on either side. Nothing joins the two ends: where they are one net, the
stick routes them in Metal1.
`cells/skald_ac2_1.stick` uses it: gate P pulls down only, the PMOS strip breaks
under it and the two Xn contacts beside it are joined on track 6:

    P        VDD  A     Xn   .     Xn   Q  ...
    m1.6     .    .     Xn   Xn    Xn   .  ...
    N        VSS  A     -    P     Xn   Q  ...

## Matched columns: `match`
`match A-B C-D` places two runs of columns of the grid at the same pitches: the distance
between columns k and k+1 of the first run equals that between the k-th and (k+1)-th
columns of the second. `C-D` with C > D reads the second run right to left, so the two
runs are mirror images of each other (a block drawn once and once flipped). The
compaction places every column as far left as the rules allow; for each matched pair
of pitches it then raises the smaller to the larger and places the columns again, until
every matched pair is equal (pitches only grow; more than 100 rounds is an error). Two
blocks that carry the same devices are so drawn with the same diffusion, contacts and
gates, whatever their routing: the extraction gives their devices the same junction
areas and perimeters. The runs must lie inside the grid, be of the same length and of
the same column kinds in order, and share at most one column (errors name the line).
`cells/templates/dual2.stick` matches its two C-elements (mirror images about the break
between them), the two stacks of each NOR2 and the two NOR2s, and the two stacks of the
NAND2.

## Breaks
A `b` column ends the diffusion of both strips: the d columns on either side must
be contacted on each strip (a net, not `-`), and their Activ keeps Act.b (0.21) apart.
Routing tokens may stand on a `b` column (no poly contact: there is no gate). The grid
may end with `b` columns: routing-only columns after the last device, where nets
change layer before they leave the half (see Half-gates).

## Half-gates: `mirror` and `cross`
A stick file with `mirror` lines describes the left half of a cell. The generator
draws the half R0, then its mirror image about the cell's vertical centre line
x = W/2 (the axis), and closes the nets that cross the axis with minimum poly jumpers.
The mirror is x -> W - x: it keeps every y, so the rails (y = 0 and 5.04), the fixed
NWell edge (y = 2.52), the PMOS strip above it and the NMOS strip below it stay in
place, and the image is a legal row cell; a mirror about a horizontal line would swap
the wells. The axis stands on a half site (W is a whole number of sites, so the
cage's Via1s, on x = 0.24 + 0.48 k, are symmetric too).

- `mirror NET IMAGE` names the image of each pin and of each net that crosses; the
  rails are their own images; any other net of the half gets the image `NET_m`.
- Pins of the half are `left` or `inner`; the image of a left pin is a right pin of
  the cell, at W - 0.48, on the same tracks. `ports` lists the whole cell's ports.
  A pin on a net named by `axis` is its own image (below).
- `cross NET IMAGE` is a pair of nets that both live in the half (NET made there,
  IMAGE arriving from the mirrored half): each must end on the grid's last column on
  an m1 track, the two on adjacent tracks. Nothing else ends on the last column but
  the nets of its own d column, the rails and the nets named by `axis`.
  At most two pairs: one below (its pads on its lower track) and one above (pads on
  its upper track); their tracks must not overlap.

The crossbar, between the half and its image, for each pair (numbers in
`skald/template.py`, `XBAR_*`, `JUMPER_*`):
- the net on the pad track (the "straight" one) ends on a poly pad (0.30, Cnt.d around
  a contact) at 0.72 from the axis; the other (the "jog") runs to 0.24 from the axis
  and down (or up) in Metal1 to its pad on the pad track. The image does the same on
  the right, so four pads stand 0.48 apart (Gat.b between pads);
- two poly bars, Gat.a (0.13) wide, cross the axis 0.395 above and below the pad
  track: a pad and a bar leave exactly Gat.b (0.18) open;
- a jumper is a GatPoly rectangle Gat.a wide and Gat.b long that closes one such gap:
  the jog net's left pad and its right pad join the outer bar, the straight net's the
  inner one. It is the least poly that joins a pad to a bar, and an unjumpered gap is
  the least the rules allow, so the drawing is symmetric but for the four jumpers of
  a pair (and their images in a mirror XOR) and, in a member of a via-programmed
  template, its programming vias drawn on one side only ("Programming vias", below).
  The generator lists the jumpers (`Builder.jumpers`).

## Nets on the axis: `axis`
Some nets of a half-gate are their own image: an input both halves take (an enable, a
reset), an internal net both halves drive in parallel, an output both halves make. They
are neither mapped by `mirror` (a net cannot be mapped onto itself) nor crossing pairs;
`axis NET ...` names them, and the half and its image join on the axis:

- every node of such a net on the grid's last column, on an m1 or an m2 track, is drawn
  on to the axis along its track (Metal1 or Metal2, 0.20 high; as tall as the node where
  the node and its image would leave less than the layer's spacing between them), where
  it meets its image. Nodes of the net on consecutive tracks of the last column have the
  space between their wires filled. Each `axis` net must reach the last column;
- the rails are their own images already and join through the rails; naming VDD or VSS
  by `axis` only draws their last-column nodes on to the axis (a program line on Metal2,
  say);
- a left pin on such a net is its own image: one pin of the cell with two strips, the
  left edge strip and its image on the right edge (`ports` names it once);
- an inner pin on such a net is a Metal2 strip on the axis, 0.20 wide, over its track
  range LO-HI (default: the tracks on which its net reaches the last column in Metal2),
  0.145 past the first and last track (a Via2 landing); its net must reach the last
  column in Metal2 on tracks of that range. The strip is the pin and carries its label,
  on the axis;
- the metal a half-gate draws between its last column and the axis (these wires and
  strips, the crossbar, the last column's own metal) keeps the layer's spacing between
  different nets: the axis cannot be moved to cure a clash there, so it is an error
  naming the node (move one of the nets to another track). Elsewhere the compaction lets
  an `axis` net's metal on the last column come to the axis (it meets its image) and keeps
  every other shape half a spacing from it, as before.

`cells/templates/wchb.stick` names RE, RN (inputs, left pins: each a strip on both edges),
RST (the reset inverter's output, drawn in each half and in parallel) and LE (the left
enable, an inner pin on the axis, tracks 9-10).

## Programming vias: `NET@SITE` and `program`
A node `NET@SITE` is a Via1 site: the Metal2 above it (an m2 token of another net at
the same column and track) is the net NET is programmed onto. The site is always kept
clear (the compaction treats it as a Via1), and the Via1 is drawn only where a
`program` line names it, so every program of a template is the same drawing but for
its vias. Every net that carries sites (a programmable gate input) takes exactly one
programmed via: none would float the gate, two would short the alternatives.
In a half-gate, `program half SITE ...` programs the half and `program mirror SITE ...`
the image (each site stands at x and at W - x); in another cell, `program SITE ...`.
A site programmed on one side only breaks the cell's mirror symmetry: the generator
lists those vias (`Builder.program_asym`), and the mirror check lets them differ besides
the crossing jumpers. The spec's words allow the jumpers alone, so this is a departure
from them, needed because the two sides carry different parts of the function (the four
`dual2` members, the token stages `skald_wchbt0_1` and `skald_wchbt1_1`; Dual-rail
cells, "The spec's words, and what the check allows beyond them").

## Templates: `template NAME`
A via-programmed template is one drawing for a family of cells that differ only in
their programming vias ("Security Evaluation of a Balanced Quasi-Delay Insensitive
Library (SecLib)", section 3.3 and appendix A). The drawing lives in
`cells/templates/NAME.stick`: a stick file without `cell` and `program` lines (every
other header line and the grid). Each member of the family is a cell of its own,
whose stick file `cells/<cell>.stick` holds three kinds of line only:

    cell skald_snor2_1
    template dual2
    program half   q00av q00bv q01ac q01bc r00ac r00bc r01av r01bv
    program mirror q00av q00bv q01av q01bv r00ac r00bc r01ac r01bc

The reader takes the template's lines first, then the member's, and checks the whole
as one stick file; so every program of a template is checked against the template's
sites (exactly one via per programmable net, on each side). An error in the template's
lines names the template's file, an error in the name or the program the member's.
`Stick.path` is the file of the drawing (the template's), `Stick.cell_path` the
cell's own file, `Stick.template` the template's name.

The library's template is `dual2` (`cells/templates/dual2.stick`): the two-input
dual-rail gate of SecLib, four C-elements C<a><b> = C(A<a>, B<b>) and per output rail
an OR4 split as NAND2(NOR2, NOR2) whose eight NOR2 inputs are each programmed onto a
C-element or onto VSS (a dummy input, so both rails are built alike). Each NOR2 is two
series PMOS stacks in opposite order, so every input has a gate at the VDD end of one
stack and at the output end of the other, and each of those sixteen gates takes its
own via (a program sets both gates of an input alike; kit LVS against the schematic,
which has one net per NOR2 input, fails one that does not). The two C-elements of the
half are mirror images of each other about a break (`match`), so all four are copies of
one C-element, and their outputs run to the NOR2s as two Metal2 lines of equal length
between VSS lines (Security Evaluation of a Balanced Quasi-Delay Insensitive Library
(SecLib), section 3.4: every code should load what it switches alike). Its header lists
the sites and the program that sends each C-element to Z0 or to Z1. Four members:

| cell | Z (true rail Z1) | Z1 = | kit neighbour |
|---|---|---|---|
| `skald_san2_1` | A.B (SecLib SAN2) | C11 | sg13g2_and2_1 |
| `skald_snor2_1` | !A.!B (SecLib SNOR) | C00 | sg13g2_nor2_1 |
| `skald_san2na_1` | !A.B | C01 | sg13g2_nor2b_1 (A = A, B_N = B) |
| `skald_san2nb_1` | A.!B | C10 | sg13g2_nor2b_1 (A = B, B_N = A) |

These are the family (A, B) -> {!A.!B, !A.B, A.!B, A.B}: the functions true on one
code, whose rails are unbalanced (one C-element on Z1, three on Z0). **Their
complements are the same cells with the output rails swapped**: NAND = `skald_san2_1`
with Z0 read as the true rail, OR = `skald_snor2_1` so read, A + !B = `skald_san2na_1`,
!A + B = `skald_san2nb_1`; a dual-rail netlist gets them by exchanging the two output
nets, and no cell is drawn for them. Inverting an input is the same exchange on that
input's rails, which is why A.!B and !A.B are also SAN2 with one pair crossed; they are
cells of their own so that a netlist needs no crossed pair (a crossed pair breaks the
routing translation of the pin relation: Dual-rail cells, "The pin relation"). The balanced functions
(XOR, XNOR: two codes on each rail) take two C-elements per rail and are programs of the
same template too; they are not in the library yet.

The library's second template is `wchb` (`cells/templates/wchb.stick`): one dual-rail bit
of a weak-conditioned half-buffer, R<k> = C(L<k>, RE) with a weak keeper, the left enable
LE = NOR(R0, R1) (two series stacks, one in each order, whose middle nodes a0/a1 cross the
axis) and a reset inverter RN -> RST in each half, in parallel. RE, RN, RST and LE are
their own images (`axis`). Each rail's reset is programmed by two vias: T0 onto VSS or
RST, E0 onto RN or VDD (sites `t_vss`/`t_rst`, `e_rn`/`e_vdd`); a rail resets low with
`t_vss e_rn`, high with `t_rst e_vdd`. Three members, 18.24 um wide:

| cell | program half | program mirror | resets |
|---|---|---|---|
| `skald_wchb_1` | t_vss e_rn | t_vss e_rn | empty (spacer) |
| `skald_wchbt0_1` | t_rst e_vdd | t_vss e_rn | holding a 0 (R0 high) |
| `skald_wchbt1_1` | t_vss e_rn | t_rst e_vdd | holding a 1 (R1 high) |

Its pins: L0 on the left edge, tracks 8-10 (L1 on the right edge); RE (tracks 2-3) and
RN (tracks 5-6) on both edges; R0 (R1) a Metal2 strip over tracks 4-5; LE a Metal2 strip
on the axis over tracks 9-10. Its header also says why a0 runs on a lower Metal2 track
than a1: the kit LVS compare cannot tell the two apart by their neighbours and, when the
two rails are programmed alike, pairs them with the schematic's in the order the
extraction numbers them.

`python3 -m skald.family` checks that the members differ only in their programming
vias (`docs/dual_rail.md`, "The family check").

## Errors
A cell with no grid (a fill, or a tap cell with `tap`) has only the ports VDD and VSS
and no `pin` lines; `tap` on a cell with a grid, given twice or with an argument is an
error.

Every error reads `file:line:column: message` and nothing is written. Templates add:
a template file that does not exist, `template` given twice or without a name, a
member line other than cell, template and program (a pin, a grid), a template with a
`cell`, `program` or `template` line, a member with no program or two vias on one net,
a program naming a site the template lacks (cases in `tests/cases/bad_templates/`).
Half-gates and programs add: a right pin in a half, a pin without an image, a net mapped twice or onto
itself, a mapped rail, a crossing pair that is not a net and its image, a crossing net
that does not end on the last column or ends on a track not beside its partner, a net
ending on the last column without a `cross` or an `axis`, more than two pairs, `sites` in a half, a
site without Metal2 above, a program naming no site, a programmable net with no via or
two, `program half` on a cell that is not a half-gate, a break beside a gate column, an
uncontacted column beside a break. Nets on the axis add: `axis` without a net, a net
named by `axis` twice, `axis` in a cell drawn whole, a net both named by `axis` and mapped
by `mirror`, an `axis` net in a crossing pair, an `axis` net that does not reach the last
column, an inner pin on the axis without Metal2 on the last column or reaching it outside
its strip's tracks, and metal between the last column and the axis closer to another
net's than the spacing; an inner pin with a track range that no column of its net covers
is an error too (cases in `tests/cases/bad_sticks/`, `axis_*` and `range_pin_no_column`). Examples: a row
with the wrong number of columns, a poly contact on a d column, a poly contact whose net
is not the gate's, a track too close to the diffusion for a poly contact, Metal1 of
another net against a contact strap, a pin with no Metal2 of its net, two edge pins that
share a track, a width on a d column, an uncontacted (`-`) column where a strip ends
beside a gate with no device on it, a diffusion column with no device on either side.
