# Stick files (`cells/<cell>.stick`)

A stick file is a small text grid: columns are layout columns from left to right,
rows are the strips and routing tracks. `skald/stick.py` reads it; `skald/layout.py`
turns it into a layout on the template (`docs/template.md`). Anything after `#` is a
comment. Tokens are separated by blanks; their columns need not line up, only their count.

## Header lines
    cell NAME                      the cell name (must match the file name)
    ports P1 P2 ...                port order of the views (default: pins, then VDD VSS)
    sites N                        fixed width in sites; required for a cell with no grid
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
                                   the gate net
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
contact; a narrower gate keeps its own width (the keeper of `skald_c2`).

## Errors
Every error reads `file:line:column: message` and nothing is written. Examples: a row
with the wrong number of columns, a poly contact on a d column, a poly contact whose net
is not the gate's, a track too close to the diffusion for a poly contact, Metal1 of
another net against a contact strap, a pin with no Metal2 of its net, two edge pins that
share a track, a width on a d column.
