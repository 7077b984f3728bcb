# What is not met

The one list of what the library does not yet have or reach: every item of the spec not
yet built, every figure not reached, and every test case of ours that fails. CI prints it,
and the count of its rows, at the end of every run. No release is cut while a row stands.

Each row's `id` is named by an entry of `inventory.toml`, the spec inventory (an entry per
item of the spec, `built` with the CI steps that prove it or `unmet` with its row here).
CI fails when an unmet entry has no row here and when a row here is named by no entry
(skald.inventory). A row of the last table is a test case of ours (its pytest node id)
that fails: it stays in, and the unit step fails when it passes, until its row goes.

## Not yet built

| id | item of the spec | reason | since |
|---|---|---|---|
| `datasheet` | the one-page datasheet of every cell | not built: the page needs figures the Liberty does not have yet (internal power, 7x7 tables, the fast corner), which are built first | 2026-12-16 |
| `mirror-program-vias` | a KLayout XOR of each cell against its own mirror differs only in the crossing jumpers | departure: the mirror check (skald.mirror, CI step mirror) also lets a programming site's Via1 drawn on one side only differ from its mirror image, in six cells: the four members of the via-programmed template dual2 (skald_san2_1, skald_san2na_1, skald_san2nb_1, skald_snor2_1: a program is its own mirror only for a function with f(a, b) = !f(!a, !b), and none of theirs is) and the token stages skald_wchbt0_1 and skald_wchbt1_1 (they reset one rail high and the other low); the jumpers and these vias are listed one by one, and any other difference fails (docs/dual_rail.md) | 2026-12-17 |
| `wchb-beside-kit` | each cell beside the nearest kit cell: the half-buffer stages skald_wchb_1, skald_wchbt0_1, skald_wchbt1_1 | not built: the kit has no half-buffer, and no kit cell is named as its nearest (the spec names sg13g2_inv_1, sg13g2_or4_1 and sg13g2_and2_1 for the other cells); the stage's cycle time is compared with the kit's FO4 instead (CI step rings) | 2026-12-17 |
| `frame` | the 1.5 x 1.5 mm frame, its sg13g2_io pads and its seal ring | not built: the structures it carries (the rings of 16 and 32 stages, the inverter ring, the shift chain, the SAN2 array, the counters) come first | 2026-12-16 |
| `rings-16-32` | self-timed rings of 8, 16 and 32 half-buffer stages holding 2 to 8 tokens | partly built: the 8-stage ring is laid out, checked and simulated at K = 1 to 3 (all it holds live; K = 4 deadlocks, as the model predicts) in CI step rings; the 16-stage ring is laid out and passes the kit's DRC and LVS there but is not simulated; the 32-stage ring is not drawn; no ring holds more than 3 tokens yet | 2026-12-16 |
| `inverter-ring` | a plain inverter ring on our template | not built | 2026-12-16 |
| `shift-chain` | a shift chain of 64 dual-rail stages with scan-in and scan-out | not built | 2026-12-16 |
| `san2-array` | an array of SAN2 cells driven with each of the four input codes | not built | 2026-12-16 |
| `divide-by-64` | each ring feeds a divide-by-64 counter made of our own cells | not built: the library has no sequential single-rail cell (flip-flop or toggle) to count with yet | 2026-12-16 |
| `checks-not-gates` | every check that can fail CI a registered gate of skald.gates, with a case just past each edge, one just inside and one garbled | not built in full: step rings' own checks of the ring layout (the kit DRC, LVS and cage verdict of the ring, skald/ring/layout.py ci_check) and its damages (LE on the wrong side caught by LVS, the copy without a keeper caught by the hold check, skald/ring/run.py) fail the step but are not registered gates: their verdicts are not yet pure functions the gates step can feed small cases; the other step checks a reading of skald/ci.py listed (of steps views, char, cage, lvs, dc, compare, nokit, kit, balance, rings' FO4, flow and unit) are registered gates (skald/gates.py GATES, 58 gates) | 2026-12-18 |
| `later-cells` | the later-release cells: a mutex, a three-input C-element and the 1-of-4 adder gate | not built: the spec puts them after the first release | 2026-12-16 |
| `fast-corner` | the fast corner (spec.toml [corners.fast]: mos_ff, 1.32 V, -40 C) | not built: declared in spec.toml with built = false; no Liberty, no characterization, no extraction check at it | 2026-12-16 |

## Figures not reached

| id | figure | wanted | measured | since |
|---|---|---|---|---|
| `balance-target` | SecLib's metric (the relative difference of the charge from the cell's own supply between two events that differ in one input's value: Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib), section 3.4, Table 1) of every dual-rail member, every pair of events sharing one input, extracted, nominal, typ, kit-inverter drivers and loads of M = 3 and 8 (CI step balance) | absolute metric at most 0.05 % (spec.toml [balance]) | largest extracted: skald_san2_1 1.670 %, skald_san2na_1 1.532 %, skald_san2nb_1 2.815 %, skald_snor2_1 2.802 % (M = 3; at M = 8 each smaller); the paper's pair of skald_san2_1 +0.466 % nominal and +0.553 +- 1.014 % over 200 mismatch samples (the Monte Carlo report in docs/reports); schematic at most 0.005 % (met there); before the redraw of dual2 (commit f654111, run of commit 5f1970f on 2026-12-18, python -m skald.balance): 2.498, 4.018, 4.101, 4.018 % extracted, 0.59 to 0.63 % schematic. What is left: the crossbar couples P0R to P1L (and P1L to P0R) by about 1 fF, which P0L and P1R match only in part (the VDD line under them), and the input lines run beside NOR outputs (Dual-rail cells, "Balance of the dual2 members"). Figures of CI step balance in the fresh-clone CI run of commit df1f4c8 (`bash .ci/run`, 2026-12-18); the Monte Carlo figures of the `make montecarlo` run of commit b1a9bab (same cells) | 2026-12-18 |
| `c2-input-cap` | skald_c2_1 input A as a load under a fast edge: its Liberty capacitance against the charge it draws during the edge | within 3 % | 14 % high: two A pins load a 20 ps edge (kit driver, skald_inv_1 falling) like 8.1 fF, their Liberty figures sum to 9.2 fF (42.0 ps against 44.3 ps with an ideal 9.2 fF), typ; measured in the work of commit 76bcd12 (2026-12-16), its run not recorded, and no CI step prints it again (CI step libcheck checks input capacitance by charge instead) | 2026-12-16 |
| `inv4-input-slew` | skald_inv_4 input as a load: the slew its driver makes at the pin against the one Liberty capacitance | within 3 % of OpenSTA's | 79 to 102 ps under a kit inv_2 (8 fF), for the cell's own output loads of 32 to 2 fF, where OpenSTA sees one 89.6 ps (the input's Miller charge grows as its output speeds up), slow; measured in the work of commit 76bcd12 (2026-12-16), its run not recorded, and no CI step prints it again | 2026-12-16 |
| `char-fast-edge` | the characterizer's input edge at the fastest table slew (0.02 ns): a kit inverter edge within 15 % of it | within 15 % | the fan-out-4-fed kit inverter's fastest edges are 22 ps (rise) and 26 ps (fall) at typ, 35 and 40 ps at slow: compressed up to 2.0 times to 20 ps; measured in the work of commit 76bcd12 (2026-12-16), its run not recorded; CI's step char checks the recordings every run's characterizations were driven with (its `driver edges` lines) and holds the 0.02 ns point to 2.1 times | 2026-12-16 |
| `ring-8fo4` | the 8-stage ring of WCHB stages: its cycle time at typ for its best K (K = 2), in FO4 of sg13g2_inv_1 measured in the same run (CI step rings) | at most 8 FO4 | 18.96 FO4 (1481.9 ps) on the extracted ring layout, 17.43 FO4 (1362.9 ps) on the extracted cells, 10.74 FO4 (839.8 ps) on the schematic; CI step rings of the fresh-clone run of commit c2486c1 (`bash .ci/run`) on 2026-12-17; there the extracted stage's delays are 1.53 to 1.73 times its schematic's (docs/rings.md); its wiring adds about 3.7 fF on each C-element node and 5 fF on each output rail (from the work of commit 05e5965, 2026-12-17, its run not recorded) | 2026-12-17 |
| `ci-time` | CI wall time on two cores (`.ci/run`, fresh clone, empty HOME, `taskset -c 0,1` on this machine) | within 60 min every run (the spec), and within 30 min while the library grows (the project's target) | 50 min 41 s (real, set-up included; stage 1 2645 s, stage 2 361 s, 2 workers) for commit 0b9487a (GREEN, fresh clone, `taskset -c 0,1`, 2026-12-18, while a local CI run used four other cores of the machine for the first 22 min): within the spec's 60 min, not within 30 min. Its longest steps: libcheck 1612 s (central cells) + 132 s, char 1318 s, unit 464 s (1246 tests), damage 461 s + 204 s, rings 355 s, balance 302 s, drc-array 285 s, flow 202 s, postlayout 190 s + 13 s; the checks of issue 19 (more unit tests, the LVS-only damages, 870 gate cases) added to unit, damage and gates. Before it: 45 min 20 s (real, set-up included; steps 44.6 min, 2 workers) for commit a0c638f (GREEN, fresh clone, `taskset -c 0,1`, 2026-12-18): within the spec's 60 min, not within 30 min. The longest steps of that run: libcheck 1478 s (central cells) + 92 s (the others), char 1367 s, rings 407 s, damage 319 s + 42 s, balance 263 s, postlayout 230 s + 11 s, drc-array 227 s, flow 205 s, unit 172 s; libcheck and the characterization are each bound by ngspice's time step over the dual-rail cells' walks and arcs (the same step bound everywhere in a run, also between edges), which no change here altered; a larger bound with ngspice's error control tightened instead (trtol=1) cut a slow bench's time points 3.4 times but moved a fast edge's transition by 3 to 4 % (skald/libcheck/bench.py, measured on the views of commit 19908ca, 2026-12-18), so it was not taken. Before: 61 min 28 s for commit dfa4d1f (GREEN, same conditions, 2026-12-18; libcheck 2575 s, char 1585 s, unit 1052 s); earlier runs 43 to 65 min | 2026-12-17 |

## Test cases of ours that fail

| id | what it checks | how it fails | since |
|---|---|---|---|
