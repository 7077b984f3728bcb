# The ring layout

`skald/ring/layout.py` draws a self-timed ring of N pipeline stage cells (any even N of
at least 4; the test structure wants 8, 16 and 32) as one GDS whose top cell instantiates
the library's cells. The stage cells are given in ring order, or taken from the ring
description (`skald.ring.description.place(N, K)`, the members from `skald.ring.members`).

    python3 -m skald.ring.layout --gds build/gds/skald.gds --stages 8 --tokens 2 \
        -o build/ring/skald_ring8k2.gds --cdl build/ring/skald_ring8k2.cdl --views build
    python3 -m skald.ring.layout --gds build/gds/skald.gds --cells a,b,c,d --top NAME -o OUT.gds
    python3 -m skald.ring.layout --views build --check build/ci/ring_layout

Nothing in it names a cell: a stage's pins are found through its definition's `[stage]`
table (left pair, right pair, right and left enable, reset), the tap cell is the library's
cell of class `tap`.

## Placement

Two rows fold the ring. Row 0 holds stages 0 .. N/2-1 left to right, unrotated (VSS
rail at y = 0, VDD at 5.04 um). Row 1 holds stages N/2 .. N-1 right to left, each placed
R180 about its own frame (origin at x + w, 10.08 um): its VDD rail lies on row 0's, the two
rows share that rail and the NWell, and a stage's left pins face right, so data still runs
from each stage's L side to its R side along the fold. Stage N/2 sits above stage N/2-1
(the U-turn), stage N-1 above stage 0 (the wrap-around). A tap cell closes both ends of
both rows; every cell abuts the next edge to edge, as in the abutment array
(`skald/array.py`), so the Metal2 cages form one cage per row.

The ring is (N/2 x W + 2 x 0.96) x 10.08 um for stages W wide (tap 0.96 um): with the
WCHB members at 18.24 um, 74.88 x 10.08 um for N = 8, 147.84 for 16, 293.76 for 32.

## Pins

A pin is read from the cell: the merged Metal2 pin shapes (10/2) under each Metal2 text
(10/25) with the pin's name; a pin with two strips (RE and RN of the WCHB cells, one net
on both edges) offers both. On each strip, the Via2 sites are the points on the Metal3
tracks (y = 0.42 k) where a 0.19 Via2 sits inside the pin shape with 0.005 all round and
0.05 on two opposite sides (Vn.c, Vn.c1); one site per strip and track, the one nearest
the strip's middle. A cell without a pin its `[stage]` table names, a label off every pin
shape, a cell that is not a stage, an odd N, a missing tap cell or a cell missing from the
GDS stops the layout with a message that names it.

## Nets and routes

The nets are the description's (`skald.ring.netlists.stage_nets`): `r<i>_0`, `r<i>_1`
(stage i's right pair, stage i+1's left pair), `le<i>` (stage i's LE, stage i-1's RE),
`rn` (every stage's reset). Each two-pin net is one connection; `rn` is a chain of
connections in ring order (each stage's RN strips are one net inside the cell).

A connection is a **route**: one Metal3 trunk (0.20 wide, on one track) from one pin's
site to the other's; at a pin whose site is on the trunk's track, a Via2 on the trunk;
elsewhere a **jog**: a Metal3 pad on the site's track (0.73 long for Mn.d) holding the
Via2 and a Via3 stacked, a Metal4 wire (0.20) at the site's x up or down to the trunk, a
Via3 there. Wire ends reach 0.145 past their last via (0.05 endcap). A trunk stays on the
tracks of its row (0..12 in row 0, 12..24 in row 1); a connection joining the two rows
(the U-turn and the wrap-around) may take any track, its jog crossing the shared rail on
Metal4. No Metal2 is drawn at all: nothing enters a cell's cage, and Via2 lands only on a
signal pin's own shape (or, for the supplies, on a tap cell's cage bar).

**The track plan** (`route`) chooses one route per connection so that no two break a
Metal3/Metal4 rule (space 0.21 Euclidean between different nets, and one net's wires
either overlapping or 0.21 apart) and none touches the supply shapes. Every connection's
routes are listed cheapest first: fewest jogs, fewest other pins' sites its Metal3 would
cover, shortest Metal4, shortest trunk, lower track, then by position. The plan is
negotiated the way a router settles congestion (PathFinder): in each round every
connection, in a fixed order (those joining the two rows first, then by leftmost site), is
ripped up and takes the route of least cost given all the others: its rank, plus the
history of that route (raised each round it ends in a clash), plus a present weight for
each route it would clash with (raised each round). The plan is the first round without
a clash (at most 200 rounds, else an error naming the nets still clashing); it is the
same on every run. In the CI run of commit c2486c1 (2026-12-17, `bash .ci/run`, step
rings) the WCHB ring of N = 8 planned 31 connections on 18 Metal3 tracks with 26 Metal4
jogs (573 routes tried; 0.2 s with its CDL) and the ring of N = 16 63 connections on 20
tracks with 51 jogs (5726 routes tried; 1.4 s). That the plan settles in 9 rounds for
N = 8, 16 and 32, and the plan of N = 32 (1.7 s; 127 connections, 103 jogs, 19 tracks),
are from runs whose commit and command are not recorded (commits 22de9df and af9eacf of
2026-12-17 added them, with 25 jogs for N = 8, not the 26 of the CI run).

## Supplies and labels

Over the tap cells of each end (where both rows' taps line up, as they do for stages of
one width), a VSS Metal4 stripe at the first site's centre and a VDD stripe at the
second's run from the bottom VSS bar to the top one; Via2 and Via3 on a Metal3 pad join
the VSS stripe to both VSS cage bars and the VDD stripe to the shared VDD bar, as a power
grid would. Every net carries a Metal3 text (30/25) with its name on its first trunk;
`rn`, `VDD` and `VSS` also get a Metal3 pin shape (30/2) under their text: they are the
ring's ports for LVS (the CDL's `.SUBCKT skald_ring<N>k<K> rn VDD VSS`) and for Magic,
which makes ports of pin labels and names every other net by its text.

## Checks

`ci_check(views, out)` (and `--check DIR`) is the CI step; from the built views it
runs, with the wall time of each:

| check | what passes |
|---|---|
| layout and CDL of the ring of 8 stages, 2 tokens | the plan settles; the CDL from the description (`skald.ring.cdl.write_cdl`: the members' CDL subcircuits, then the ring) |
| kit DRC (`skald.drc`, `--no_density`), the rings of 8 and of 16 stages in one run, apart (`skald.drc.run_drc_apart`; a ring with items is DRC'd again alone for its report) | zero items each, every deck log complete, no exception |
| kit LVS (`skald.lvs`, deep) | "Netlists match" in the deck's log |
| Metal2 cage (`skald.cage`, every placed instance) | every cell's cage whole, no other net on it |
| Magic extraction (`skald.pex`, C mode, hierarchical: `extract_ring`) | devices through the cells' subcircuits = N x the stage's schematic count (the taps hold none); ports rn VDD VSS; every net of the description named by its label |
| the damaged copy: a stage's LE on the wrong side | kit LVS against the same CDL says the netlists don't match |
| layout, LVS and cage of the ring of 16 stages | as above |

`ring_netlist(views, out, n, ks)` writes one netlist file with the hierarchical
extraction of the ring of n stages for each K (`extract_ring`; why hierarchical:
`docs/rings.md`), for the ring proof's `--ring-netlist` (`skald.ring`); CI's step
`rings` (`skald.ring.step`) runs `ci_check`, then `ring_netlist` (the ring `ci_check`
extracted, when its whole check passed, is not laid out and extracted again), then the
proof.

**The damaged copy** (`damaged_enable_wrong_side`, a deliberate test bug; the ring's
build has no option for it) routes stage s's LE (default s = N/2) to the RE of stage s+1
instead of stage s-1: RE of s-1 is left open, RE of s+1 joins two left enables. Kit LVS of
the 8-stage copy does not match (the CI run of commit c2486c1, 2026-12-17, `bash .ci/run`,
step rings); that it reports the top circuit's `le4` open and `le4,le6` shorted is from a
run whose commit and command are not recorded (commit cdbb5d0 of 2026-12-17 added it).

`tests/test_ring_layout.py`: geometry of rings of 4, 6 and 8 made-up stages
(definitions in `tests/cases/ring_layout/`, frames and pins drawn by the test): placement,
the nets rebuilt from the drawn wires and vias alone (each joins exactly the pins of one
description net, and carries its name), width, space, area and enclosure by KLayout
regions, the supply stripes, a repeatable track plan, the damaged copy's wrong nets and
the garbled inputs; and the extraction's judge (device count, ports, net names, routing
capacitance above zero on every net between stages) on ring
netlists the test writes. The 8-stage ring of the real cells (kit DRC, kit LVS, the
Metal2 cage, Magic extraction, the damaged copy through kit LVS) runs once, in CI's step
rings (`skald.ring.layout.ci_check`).

## Figures of one run: the CI run of commit c2486c1, 2026-12-17, `bash .ci/run`, step rings

(A fresh clone, empty HOME, two cores, the other CI worker busy beside the step; its
report is docs/reports/rings.md.)

| ring | size (um) | layout (with the CDL) | kit DRC | kit LVS | extraction |
|---|---|---|---|---|---|
| skald_ring8k2 | 74.88 x 10.08 | 0.2 s | clean, 13.5 s | match, 5.1 s | 256 devices (8 x 32), 874 routing caps in the top, 2.0 s |
| damaged copy of skald_ring8k2 (LE on the wrong side) | | | | mismatch, 4.6 s | |
| skald_ring16k2 | 147.84 x 10.08 | 1.4 s | clean, 14.9 s | match, 4.0 s | |

Rings of 16 stages at other K and of 32 stages are drawn by the same code (the CLI
above); CI checks the 16-stage ring of K = 2 only, and no run of the larger rings is
recorded here.  Nothing in the code depends on the cell width or on where the pins sit.
