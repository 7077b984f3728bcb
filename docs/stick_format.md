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
                                   LO-HI the pin's track range on an edge (default 3-9)

## The grid (`grid` ... `end`)
    kind   d g d g ... d           d = diffusion column, g = gate column (alternating,
                                   first and last are d)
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
up to Metal2 (with `*`: `NET*^`). Equal nets next to each other in a row are joined
by a wire along the track; equal nets on consecutive `m1` tracks of one column are
joined vertically. A d column's diffusion contacts join the lowest `m1` track (N strip)
or the highest (P strip) when the net is the same. `VDD` on the P strip and `VSS` on
the N strip join their rail. The `m1` rows must cover consecutive tracks.

## What the generator does with it
Each column becomes a set of shapes about its centre; the columns are then compacted
left to right against the kit's spacing rules (contact to gate, poly space, poly contact
to Activ, Metal1/Metal2/Via1 spacing of different nets, edge margins and the pin
strips). The cell is widened to whole sites and centred; rails, taps, NWell, pSD and the
cage are added. A d column's Activ takes the larger width of its two gates around the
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

## Errors
A cell with no grid (a fill, or a tap cell with `tap`) has only the ports VDD and VSS
and no `pin` lines; `tap` on a cell with a grid, given twice or with an argument is an
error.

Every error reads `file:line:column: message` and nothing is written. Examples: a row
with the wrong number of columns, a poly contact on a d column, a poly contact whose net
is not the gate's, a track too close to the diffusion for a poly contact, Metal1 of
another net against a contact strap, a pin with no Metal2 of its net, two edge pins that
share a track, a width on a d column, an uncontacted (`-`) column where a strip ends
beside a gate with no device on it, a diffusion column with no device on either side.
