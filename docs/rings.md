# Self-timed rings: the throughput model against ngspice

`python3 -m skald.ring --views DIR --out DIR --workers 2` (or `make rings`) runs the ring
proof of the spec: an N-stage ring of the WCHB stage cells, started by reset with K
tokens for every K from 1 to the largest that keeps the ring live, and one K past it,
which must deadlock as the model predicts; ngspice at typ and slow on the schematic and
the extracted netlists; the cycle time predicted from one stage's delays against the
simulated one, within 5 %. CI's step `rings` (and `make rings`) calls
`skald.ring.step.check(views, out, workers)`: the ring layout's checks
(`docs/ring_layout.md`), then the rings of K = 1 .. Kmax + 1 laid out and extracted
(Magic, hierarchical), then `skald.ring.run.ci_check(views, out, workers, ring_netlist)`,
which returns `(ok, lines)` and writes `OUT/proof/rings.md`; the report opens with the
run that made it (`skald.runinfo`: commit, UTC date, command). Nothing under `skald/ring/`
names a cell.

## The ring (`skald/ring/description.py`, `members.py`, `netlists.py`)

* N is `spec.toml [ring] stages` (8). The stage cells are the definitions with a
  `[stage]` table (`skald.stage`), one per `reset_to` ("spacer", 0, 1), from
  `skald.cells.library()` (a library without them has no ring: an error).
* Placement rule: the K tokens at stages 0, 2, ..., 2(K-1), values 0, 1, 0, ...; every
  token stage is followed, in ring order, by a stage that resets empty (checked: a token
  stage resets its rail high only while its RE is high).
* Nets: `r<i>_0`, `r<i>_1` the output pair of stage i (stage i+1's input pair), `le<i>`
  stage i's left enable (stage i-1's RE), `rn`, `VDD`, `VSS`. Instances connect by port
  name (a Magic netlist orders its ports by label).
* `ring_spice` writes the ring for ngspice from the cells' netlists; `ring_cdl` (and
  `python3 -m skald.ring --cdl OUT.cdl --k K [--views DIR]`) writes the CDL for the kit
  LVS of a ring layout: the members' CDL subcircuits, then `.SUBCKT skald_ring<N>k<K> rn
  VDD VSS`. A ring layout is expected to label its nets with these names; its extracted
  netlist (`--ring-netlist FILE`, the subcircuits `skald_ring<N>k<K>` it holds) is
  simulated by the same code, and its wire capacitance (each net's capacitance less what
  the cells' own extractions put on its pins) loads the stage bench.

## The model (`skald/ring/model.py`)

The ring is a timed marked graph with two transitions per stage, `R<i>+` (the output
pair becomes valid) and `R<i>-` (it returns to spacer):

| arc | delay | token at reset when (v_from, v_to) |
|---|---|---|
| `R<i-1>+ -> R<i>+` | f_up: L rise -> R rise, RE already high | (1, 0) |
| `R<i-1>- -> R<i>-` | f_dn: L fall -> R fall, RE already low | (0, 1) |
| `R<i+1>+ -> R<i>-` | r_dn = le_dn (R rise -> LE fall in stage i+1) + re_dn (RE fall -> R fall, L already low) | (1, 1) |
| `R<i+1>- -> R<i>+` | r_up = le_up (R fall -> LE rise) + re_up (RE rise -> R rise, L already high) | (0, 0) |

(v = 1 for a stage that resets valid.) Each neighbour pair's four arcs form a cycle with
exactly one token. The cycle time (time between successive valid arrivals at one stage)
is the largest cycle ratio, delay on a cycle over tokens on it (the marked-graph
cycle-time theorem: Ramamoorthy and Ho, "Performance Evaluation of Asynchronous
Concurrent Systems Using Petri Nets", IEEE Trans. Software Engineering 1980, the section
on decision-free systems). It is computed exactly in plain Python: a cycle with t tokens
splits into t segments each ending on a marked arc, so the largest ratio is the largest
cycle *mean* of the graph of those segments (longest path between their ends over the
token-free arcs, which are acyclic unless the ring deadlocks), found by Karp's
characterization in each strongly connected part (R. M. Karp, "A characterization of the
minimum cycle mean in a digraph", Discrete Mathematics 1978, with maxima for minima);
the critical cycle is read off Karp's walk. A cycle with no token is a deadlock.

For a homogeneous ring with this placement it reduces to the closed form

    T(N, K) = max( N f_up / K,  N f_dn / K,  N (r_up + r_dn) / (N - 2K),  f_up + f_dn + r_up + r_dn )

the forward (token-limited) cycles through all `R+` or all `R-` (K tokens each), the two
backward (bubble-limited) cycles ((N - 2K)/2 tokens each), and a neighbour pair's local
loop (one token): the regimes of a self-timed ring's throughput in its tokens and
bubbles (T. E. Williams, "Self-Timed Rings and their Application to Division", PhD
thesis, Stanford 1991; "Performance of Iterative Computation in Self-Timed Rings",
J. VLSI Signal Processing 1994). The local term is the mean of the other three weighted
K/N, K/N and (N-2K)/N, so it never exceeds them; it is kept because the formula is the
cycle structure. Every run computes both and fails where they differ (tests compare
Karp with every simple cycle enumerated, on random rings, homogeneous and not).
Sparsø and Furber's book is not cited here: what its ring section says could not be
checked.

Kmax is derived from the model: the largest K whose placed ring has a token on every
cycle (delays play no part); N = 8 gives Kmax = 3 and K = 4 deadlocks (N - 2K = 0: the
backward cycles hold no token). A K past Kmax that the rule cannot place (odd N) is an
error, not a skip.

Transitions per cycle: the gate transitions (channel-connected stages switched, counted
from the netlist: L -> R 2, R -> LE 1, RE -> R 2) on the critical cycle, per token on
it: 16 for K = 1 (forward), 12 for K = 2 and 24 for K = 3 (backward).

## The stage bench (`skald/ring/bench.py`, `chain.py`)

One stage in isolation, driven and loaded as in the ring: a chain of five stages, the
stage under test in the middle, neighbours of the member that resets empty, an ideal
four-phase producer on the first stage's inputs and an ideal RE on the last. The
schedule comes from the chain's logic (the stages' `[stage]` definitions, unit delay):
from reset, one source move per window, the nearest move that makes a not yet measured
edge of the stage under test, until f_up, f_dn, le_dn, le_up, re_dn and re_up are each
measured on both rails, each with the other input settled in an earlier window and none
in the window that releases RN. A window lasts (its cascade's ticks + 3) x 4 kit FO4 of
that corner (measured in the same run); every stage output is checked against the logic
at the end of every window (a short window or a stage that does not follow its
definition is an error). Delays are pin to pin at 50 % of VDD; the model takes the mean
of the two rails (the tokens alternate 0, 1) and the report gives both. The bench runs
the member that resets empty, the stage that repeats around the ring: the token members
differ from it only in their reset programming, whose gates are static while the ring
runs. Largest time step 5 ps (against 2 ps it moved le_up by 0.15 % and every other
delay by less than 0.1 %; 10 ps moved le_up by 0.5 %: the run of this comparison is not
recorded, commit 2f9076f of 2026-12-17 added the figures without naming it).

The bench's bounds are a gate of step rings (`skald.ring.bench.bounds`, a line `stage
bench bounds (<member> schematic typ): ...: yes`; the step fails on a `FAIL`): on the
schematic cells at typ, each kind's delay (the mean of its two rails) strictly between 20
and 400 ps, and the two rails of each kind within 5 % of their mean. A missing bench there,
or a figure that is not a number above zero, fails. The other views and corners are
reported and not held to these bounds: in the fresh-clone CI run of commit dfa4d1f
(2026-12-18, `bash .ci/run`, step rings) the extracted cells at slow gave f_dn 405.2 ps. Its
cases: `tests/cases/gates/bench.tsv` (each bound at, just past and just inside, the rails
5.1 % and 4.9 % apart either way round, a missing or unreadable rail).

## The ring simulation (`skald/ring/sim.py`)

One ngspice run per (view, corner, K), one thread (`.spiceinit` with `num_threads=1`),
the corner's `.lib` section, supply and temperature as the characterizer has them
(`spec.toml`). RN is low until 0.3 ns (the DC operating point is the reset state), then
rises in 50 ps. The span is derived from the model: (4 settling + COUNT + 1) predicted
cycles x 1.5, COUNT at least 8 and a multiple of K and of the critical cycle's tokens;
`.option autostop` ends a live run at the last arrival the count needs, so the margin
costs nothing when the model is right. The largest time step is the shortest stage
delay / 5, at most 10 ps (on the K = 2 schematic ring at typ, 2.5, 5 and 10 ps gave
838.9, 839.1 and 839.8 ps; the run is not recorded, commit eef3f00 of 2026-12-17 added
the figures without naming it). The deck runs ngspice in its control mode (not `-b`): in
batch mode a deck with `.meas` and a `.control` `run` is simulated twice.

Measured from the waveforms of every R0, R1, LE: a valid arrival at stage i is LE<i>
falling through VDD/2; the cycle time is the mean time between arrivals over COUNT
cycles after 4, at stage 0 (the stated stage); the report also gives the spread of the
stages' own means. The toggle rate is R0 of stage 0, rising and falling edges per
second over the same window. A ring the model finds deadlocked runs over the span of
the slowest live ring of the same view and corner (time step x 5): no edge on any R0,
R1 or LE after the release is a deadlock; a run with edges but fewer arrivals than the
count needs, or one that stops before its span, is an error, never a figure.

## FO4 (same run)

`skald.fo4` on our inverter of drive 1 (extracted, from the views) and on its kit cell
(`sg13g2_inv_1`, kit netlist) at each corner. Cycle times are given in FO4 of the kit
inverter (and of ours). The target, `spec.toml [ring] target_fo4` (8) at `target_corner`
(typ) for the best K, is judged on the extracted view and reported met or not; it is not
gated.

## The hold check (`skald/ring/hold.py`): the keeper fault

A static C-element must hold both values at DC while its inputs disagree. For every
member and corner, the states the stage's environment reaches with a rail holding (from
`skald.stage`, 9 per member, covering each rail at both values under both disagreeing
input pairs) are DC operating points of the stage netlist, one instance per state, with
a `.nodeset` on every output at its value and on each rail's inner node (the gate of the
rail's driver, found in the netlist) at the other level; every output must come out
within 10 % of VDD of its value (`spec.toml` [ring] `hold_pct`; the gate `ring-hold`, `skald.ring.hold.judge` on made-up logs in
`tests/cases/gates/hold.tsv`: 0.1 mV past and inside the band on each side of each held
value, one output of three past, a value missing, a word or NaN, which fail). `remove_keeper` (a deliberate test bug, on a copy)
deletes the keeper devices of one C-element (found from the netlist: gate on the rail,
drain on its inner node); the copy must fail, at every corner. Without the inner-node
nodesets a token member's operating point needed gmin stepping, which dropped the
nodesets and found both rails high.

## The gate (`skald/ring/gate.py`, `tests/cases/ring/cases.toml`)

For every view, corner and K: |model - simulation| / simulation <= `spec.toml [ring]
max_model_error_pct` (5 %); a ring the model finds deadlocked must deadlock and a live
one must not; every view holds each K from 1 to Kmax + 1 once (a ring layout: the rings
it holds). Unreadable figures fail. The committed cases: 5.01 % high and 5.01 % low
(fail), 4.99 % high and low (pass), one K of several past the limit (fail) and the same
rows mended (pass), a missing figure, a word, NaN and a negative figure, a missing row,
deadlock where the model predicts a cycle and the reverse, no rows at all (fail). The
case runner also fails when a kind is missing or a "just" case is not within 0.05
percentage points of the spec's limit. `skald.spec` compares the `[ring]` values with
what `skald.ring` uses (the gate's limit probed from its verdicts) and has a case for
each.

## What is run, what is not

Run: the 8-stage ring, K = 1..4, typ and slow, schematic and extracted (and a ring
layout's netlist when given); the stage bench per view and corner; FO4 of both
inverters; the hold check of all three members and of the damaged copy, on every view;
the gate and its cases (times below).

`make rings` runs the schematic and extracted views; a ring layout's netlist is given
with `--ring-netlist FILE` (it holds the rings it holds, each checked like the others).

Not run: the 16- and 32-stage rings of the test structure (the code takes any N; the
spec's N is 8); the fast corner (not built); Monte Carlo; the token members on the
bench (see above); the coupling of the ring's routing to the cells' inner nodes (the
bench adds the ring nets' wire load to ground only); the divide-by-64 counter and the
pads.

## A ring layout's extraction: hierarchical

`skald.ring.layout.ring_netlist` extracts each ring with Magic hierarchically
(`skald.pex` with `hierarchy=True`, `ext2spice hierarchy on`: each stage cell its own
subcircuit with its devices and parasitics as the cell's own extraction has them, the
top holding the routing's capacitance and the instances; the cells' subcircuits renamed
`<cell>__k<K>` per ring, since each ring's carry their own extra ports). A flat
extraction (`hierarchy off`) of the same GDS puts on the devices of the nets between
stages far more drain and source diffusion than the cells have: r1_0 got 2.093 pm2 and
19.09 um on one device where the cell's own extraction and its drawn drains give 0.976
pm2 and 5.82 um over two (18 of the 24 nets of the K = 1 ring differed), and that ring
ran 7.0 % (typ) and 8.1 % (slow) slower than the model at K = 1, 3.4 to 3.9 % at K = 2
and 3. The run of these figures is not recorded (a flat extraction of the ring layout
before the hierarchical one came in; commit 5e37768 of 2026-12-17 added them without
naming the run, and CI runs no flat extraction). The proof still names every net whose
diffusion differs from the cells' own by more than 1 % (`spec.toml` [ring]
`diffusion_tolerance_pct`) and fails on it, and on a net whose cells carry no
diffusion to compare; a hierarchical netlist's wire load is its top's capacitance as it
is. The gate `ring-diffusion` (`tests/cases/gates/diffusion.tsv`, on a ring written flat
from the members' schematic netlists) holds one net's area or perimeter 1.01 % past the
limit either way (fails) and 0.99 % inside it (passes), and fails a garbled value, a ring
with no diffusion, a missing netlist or subcircuit.

## Figures of one run: the CI run of commit c2486c1, 2026-12-17, `bash .ci/run`, step rings

Every figure of this section is from that run (a fresh clone, empty HOME, two cores; its
report is docs/reports/rings.md) unless it says otherwise. FO4 (skald.fo4, same run):
skald_inv_1 110.3 / 174.0 ps, sg13g2_inv_1 78.2 / 121.3 ps (typ / slow). Stage bench of
skald_wchb_1 (ps, mean of the rails):

| view | corner | f_up | f_dn | le_dn | le_up | re_dn | re_up |
|---|---|---|---|---|---|---|---|
| schematic | typ | 135.7 | 169.8 | 68.2 | 55.8 | 154.6 | 144.2 |
| schematic | slow | 209.9 | 262.5 | 108.0 | 88.3 | 237.9 | 225.8 |
| extracted | typ | 218.2 | 259.8 | 116.1 | 91.9 | 252.0 | 223.1 |
| extracted | slow | 341.8 | 405.2 | 187.1 | 147.3 | 393.0 | 353.0 |
| ring layout | typ | 238.1 | 278.9 | 130.3 | 101.9 | 271.2 | 239.1 |
| ring layout | slow | 372.5 | 435.6 | 210.4 | 163.8 | 423.1 | 377.9 |

(ring layout: the extracted cells with the ring's wire load, the mean over the K = 1
ring, 3.68 fF on each output-pair net and 2.59 fF on each enable net. The run does not
print these two: `skald.ring.netlists.wire_caps`, the function its bench takes them from,
gave them afterwards from that run's extracted ring netlist at the same commit.) Cycle
time, model against ngspice (the ring layout row from its hierarchical extraction; FO4 of
sg13g2_inv_1):

| view | corner | K | model (ps) | regime | simulation (ps) | error | FO4 | transitions / cycle | R0 toggle (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| schematic | typ | 1 | 1358.1 | forward | 1351.5 | 0.48 % | 17.29 | 16 | 1479.8 |
| schematic | typ | 2 | 845.4 | backward | 839.8 | 0.68 % | 10.74 | 12 | 1190.8 |
| schematic | typ | 3 | 1690.9 | backward | 1680.6 | 0.61 % | 21.50 | 24 | 793.3 |
| schematic | slow | 1 | 2099.8 | forward | 2086.2 | 0.65 % | 17.20 | 16 | 958.7 |
| schematic | slow | 2 | 1320.0 | backward | 1308.0 | 0.92 % | 10.78 | 12 | 764.5 |
| schematic | slow | 3 | 2640.0 | backward | 2620.9 | 0.73 % | 21.61 | 24 | 508.7 |
| extracted | typ | 1 | 2078.6 | forward | 2074.8 | 0.18 % | 26.54 | 16 | 963.9 |
| extracted | typ | 2 | 1366.4 | backward | 1362.9 | 0.26 % | 17.43 | 12 | 733.7 |
| extracted | typ | 3 | 2732.8 | backward | 2723.5 | 0.34 % | 34.84 | 24 | 489.6 |
| extracted | slow | 1 | 3241.3 | forward | 3233.1 | 0.25 % | 26.65 | 16 | 618.6 |
| extracted | slow | 2 | 2160.9 | backward | 2153.1 | 0.36 % | 17.75 | 12 | 464.4 |
| extracted | slow | 3 | 4321.8 | backward | 4303.0 | 0.44 % | 35.47 | 24 | 309.9 |
| ring layout | typ | 1 | 2231.0 | forward | 2212.6 | 0.83 % | 28.30 | 16 | 903.9 |
| ring layout | typ | 2 | 1484.9 | backward | 1481.9 | 0.20 % | 18.96 | 12 | 674.8 |
| ring layout | typ | 3 | 2969.7 | backward | 2961.9 | 0.26 % | 37.89 | 24 | 450.2 |
| ring layout | slow | 1 | 3484.7 | forward | 3453.4 | 0.91 % | 28.47 | 16 | 579.1 |
| ring layout | slow | 2 | 2350.2 | backward | 2343.0 | 0.30 % | 19.32 | 12 | 426.8 |
| ring layout | slow | 3 | 4700.4 | backward | 4683.6 | 0.36 % | 38.61 | 24 | 284.7 |

K = 4 deadlocks in every view and corner, as the model predicts. The hold check passes
all three members (schematic and extracted, typ and slow) and catches the copy without
one keeper at both corners. Best K at typ: K = 2, 17.43 FO4 extracted (18.96 FO4 in the
ring layout; 10.74 FO4 from the schematic): the 8 FO4 target is not met (UNMET.md). The
extracted stage's delays are 1.53 to 1.73 times its schematic's (the enable delays le_dn
and le_up the most), and the extracted cells' simulated cycle times 1.535 to 1.646 times
the schematic's (the report's "Schematic beside extracted" table).

Wall time of step rings in that run: 391.4 s (two workers, the other CI worker busy
beside it).
