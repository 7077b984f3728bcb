# Self-timed rings: model against simulation (8 stages)

The run that made this report:

- commit: a0c638fefd31d4dfef50ac93f9570c5b9132b66f
- date: 2026-12-18 (UTC)
- command: `bash .ci/run` (step rings)

Written by skald.ring (docs/rings.md); the figures of the run above. Verdict: **OK**.

Stage cells: skald_wchb_1, skald_wchbt0_1, skald_wchbt1_1 (cells/). Tokens at stages 0, 2, 4, ..., values 0, 1, 0, ...; K = 1..3 keeps the ring live by the model, K = 4 deadlocks by it.

## FO4 (same run)

skald.fo4: a 5-stage chain of the inverter, each stage loaded by 4 copies, middle stage, mean of rise and fall. "FO4" below is the kit inverter's (sg13g2_inv_1).

| corner | skald_inv_1 FO4 (ps) | sg13g2_inv_1 FO4 (ps) |
|---|---|---|
| typ | 110.3 | 78.2 |
| slow | 174.0 | 121.3 |

## Stage delays (stage bench, the member that resets empty)

A chain of 5 stages, the stage under test in the middle, ideal sources beyond its neighbours; pin to pin at 50 %, mean of the two rails (the rails' values in brackets); windows of (ticks + spare) x 4 kit FO4.

| view | corner | f_up (ps) | f_dn (ps) | re_up (ps) | re_dn (ps) | le_dn (ps) | le_up (ps) |
|---|---|---|---|---|---|---|---|
| schematic | typ | 135.7 (136.1/135.3) | 169.8 (169.4/170.1) | 144.2 (144.2/144.2) | 154.6 (154.6/154.6) | 68.2 (69.3/67.1) | 55.8 (56.4/55.2) |
| schematic | slow | 209.9 (210.4/209.4) | 262.5 (261.9/263.0) | 225.8 (225.8/225.8) | 237.9 (237.9/237.9) | 108.0 (109.7/106.3) | 88.3 (89.3/87.3) |
| extracted | typ | 218.2 (218.8/217.7) | 259.8 (259.6/260.1) | 223.1 (223.1/223.1) | 252.0 (252.0/252.0) | 116.1 (117.9/114.3) | 91.9 (92.7/91.1) |
| extracted | slow | 341.8 (342.4/341.1) | 405.2 (404.8/405.6) | 353.0 (353.0/353.0) | 393.0 (393.0/393.0) | 187.1 (190.0/184.3) | 147.3 (148.7/145.9) |
| ring layout | typ | 238.1 (238.6/237.6) | 278.9 (278.7/279.1) | 239.1 (239.1/239.1) | 271.2 (271.2/271.2) | 130.3 (132.2/128.4) | 101.9 (102.6/101.1) |
| ring layout | slow | 372.5 (373.2/371.8) | 435.6 (435.2/435.9) | 377.9 (377.9/377.9) | 423.1 (423.1/423.1) | 210.4 (213.4/207.4) | 163.8 (165.1/162.4) |

- OK   stage bench bounds (skald_wchb_1 schematic typ): delays 55.78 ps (le_up) .. 169.76 ps (f_dn), each strictly between 20 and 400 ps; rails differ by at most 3.22 % (le_dn), less than 5 % of their mean: yes

## Cycle time: model against simulation

Model: the largest cycle ratio of the ring's marked graph (f_up, f_dn forward; r_dn = le_dn + re_dn and r_up = le_up + re_up backward), equal to the closed form max(N f_up / K, N f_dn / K, N (r_up + r_dn) / (N - 2K), f_up + f_dn + r_up + r_dn). Simulation: LE falling at stage 0, mean over the count after 4 cycles (count at least 8, a multiple of K and of the critical cycle's tokens), span 1.5 x the predicted cycles; spread: the stages' own means, largest less smallest. Gate: |model - simulation| / simulation <= 5 %. Transitions per cycle: gate transitions on the critical cycle per token on it. Toggle rate: R0 of the stated stage, rising and falling edges per second.

| view | corner | K | model (ps) | regime | simulation (ps) | error | model (FO4) | simulation (FO4) | simulation (FO4 of ours) | transitions / cycle | R0 toggle rate (MHz) | deadlock (model / sim) | stage spread |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | typ | 1 | 1358.1 | forward, token-limited | 1351.5 | 0.48 % | 17.37 | 17.29 | 12.26 | 16.0 | 1479.8 | live / live | 0.00 % |
| schematic | typ | 2 | 845.4 | backward, bubble-limited | 839.8 | 0.68 % | 10.81 | 10.74 | 7.62 | 12.0 | 1190.8 | live / live | 0.84 % |
| schematic | typ | 3 | 1690.9 | backward, bubble-limited | 1680.6 | 0.61 % | 21.63 | 21.50 | 15.24 | 24.0 | 793.3 | live / live | 0.11 % |
| schematic | typ | 4 | - | - | - | - | - | - | - | - | - | deadlock / deadlock | - |
| schematic | slow | 1 | 2099.8 | forward, token-limited | 2086.2 | 0.65 % | 17.31 | 17.20 | 11.99 | 16.0 | 958.7 | live / live | 0.00 % |
| schematic | slow | 2 | 1320.0 | backward, bubble-limited | 1308.0 | 0.92 % | 10.88 | 10.78 | 7.52 | 12.0 | 764.5 | live / live | 0.90 % |
| schematic | slow | 3 | 2640.0 | backward, bubble-limited | 2620.9 | 0.73 % | 21.76 | 21.61 | 15.07 | 24.0 | 508.7 | live / live | 0.07 % |
| schematic | slow | 4 | - | - | - | - | - | - | - | - | - | deadlock / deadlock | - |
| extracted | typ | 1 | 2078.6 | forward, token-limited | 2074.8 | 0.18 % | 26.59 | 26.54 | 18.82 | 16.0 | 963.9 | live / live | 0.00 % |
| extracted | typ | 2 | 1366.4 | backward, bubble-limited | 1362.9 | 0.26 % | 17.48 | 17.43 | 12.36 | 12.0 | 733.7 | live / live | 0.93 % |
| extracted | typ | 3 | 2732.8 | backward, bubble-limited | 2723.5 | 0.34 % | 34.96 | 34.84 | 24.70 | 24.0 | 489.6 | live / live | 0.24 % |
| extracted | typ | 4 | - | - | - | - | - | - | - | - | - | deadlock / deadlock | - |
| extracted | slow | 1 | 3241.3 | forward, token-limited | 3233.1 | 0.25 % | 26.72 | 26.65 | 18.59 | 16.0 | 618.6 | live / live | 0.00 % |
| extracted | slow | 2 | 2160.9 | backward, bubble-limited | 2153.1 | 0.36 % | 17.81 | 17.75 | 12.38 | 12.0 | 464.4 | live / live | 0.96 % |
| extracted | slow | 3 | 4321.8 | backward, bubble-limited | 4303.0 | 0.44 % | 35.63 | 35.47 | 24.74 | 24.0 | 309.9 | live / live | 0.21 % |
| extracted | slow | 4 | - | - | - | - | - | - | - | - | - | deadlock / deadlock | - |
| ring layout | typ | 1 | 2231.0 | forward, token-limited | 2212.6 | 0.83 % | 28.54 | 28.30 | 20.06 | 16.0 | 903.9 | live / live | 0.00 % |
| ring layout | typ | 2 | 1484.9 | backward, bubble-limited | 1481.9 | 0.20 % | 18.99 | 18.96 | 13.44 | 12.0 | 674.8 | live / live | 1.20 % |
| ring layout | typ | 3 | 2969.7 | backward, bubble-limited | 2961.9 | 0.26 % | 37.99 | 37.89 | 26.86 | 24.0 | 450.2 | live / live | 0.32 % |
| ring layout | typ | 4 | - | - | - | - | - | - | - | - | - | deadlock / deadlock | - |
| ring layout | slow | 1 | 3484.7 | forward, token-limited | 3453.4 | 0.91 % | 28.73 | 28.47 | 19.85 | 16.0 | 579.1 | live / live | 0.00 % |
| ring layout | slow | 2 | 2350.2 | backward, bubble-limited | 2343.0 | 0.30 % | 19.38 | 19.32 | 13.47 | 12.0 | 426.8 | live / live | 1.30 % |
| ring layout | slow | 3 | 4700.4 | backward, bubble-limited | 4683.6 | 0.36 % | 38.75 | 38.61 | 26.92 | 24.0 | 284.7 | live / live | 0.28 % |
| ring layout | slow | 4 | - | - | - | - | - | - | - | - | - | deadlock / deadlock | - |

## Schematic beside extracted (simulated cycle time, ps)

| corner | K | schematic | extracted | ring layout | extracted / schematic | ring layout / schematic |
|---|---|---|---|---|---|---|
| typ | 1 | 1351.5 | 2074.8 | 2212.6 | 1.535 | 1.637 |
| typ | 2 | 839.8 | 1362.9 | 1481.9 | 1.623 | 1.765 |
| typ | 3 | 1680.6 | 2723.5 | 2961.9 | 1.621 | 1.762 |
| typ | 4 | deadlock | deadlock | deadlock | - | - |
| slow | 1 | 2086.2 | 3233.1 | 3453.4 | 1.550 | 1.655 |
| slow | 2 | 1308.0 | 2153.1 | 2343.0 | 1.646 | 1.791 |
| slow | 3 | 2620.9 | 4303.0 | 4683.6 | 1.642 | 1.787 |
| slow | 4 | deadlock | deadlock | deadlock | - | - |

## Target

target 8 FO4 at typ for the best K (ring layout): K=2, 1481.9 ps = 18.96 FO4 of sg13g2_inv_1 (78.2 ps): NOT MET.

## Hold check (keeper fault)

Every state the stage's environment reaches with a rail holding (its L and RE disagree), DC operating point from a .nodeset at the held values; a copy of the empty member with the keeper of one C-element removed must lose a value.

- hold schematic skald_wchb_1 typ (skald_wchb_1.spice): 9 states, every output kept its value
- hold schematic skald_wchbt0_1 typ (skald_wchbt0_1.spice): 9 states, every output kept its value
- hold schematic skald_wchbt1_1 typ (skald_wchbt1_1.spice): 9 states, every output kept its value
- hold schematic skald_wchb_1 slow (skald_wchb_1.spice): 9 states, every output kept its value
- hold schematic skald_wchbt0_1 slow (skald_wchbt0_1.spice): 9 states, every output kept its value
- hold schematic skald_wchbt1_1 slow (skald_wchbt1_1.spice): 9 states, every output kept its value
- hold extracted skald_wchb_1 typ (skald_wchb_1_pex.spice): 9 states, every output kept its value
- hold extracted skald_wchbt0_1 typ (skald_wchbt0_1_pex.spice): 9 states, every output kept its value
- hold extracted skald_wchbt1_1 typ (skald_wchbt1_1_pex.spice): 9 states, every output kept its value
- hold extracted skald_wchb_1 slow (skald_wchb_1_pex.spice): 9 states, every output kept its value
- hold extracted skald_wchbt0_1 slow (skald_wchbt0_1_pex.spice): 9 states, every output kept its value
- hold extracted skald_wchbt1_1 slow (skald_wchbt1_1_pex.spice): 9 states, every output kept its value
- caught: hold schematic skald_wchb_1 typ (skald_wchb_1_no_keeper_R0.spice): 9 states, 4 output(s) lost: state 3 (L0=0 L1=0 RE=1 RN=1): R0 0.000 V, held 1; state 3 (L0=0 L1=0 RE=1 RN=1): LE 1.200 V, held 0; state 4 (L0=1 L1=0 RE=0 RN=1): R0 0.001 V, held 1; state 4 (L0=1 L1=0 RE=0 RN=1): LE 1.200 V, held 0
- caught: hold schematic skald_wchb_1 slow (skald_wchb_1_no_keeper_R0.spice): 9 states, 4 output(s) lost: state 3 (L0=0 L1=0 RE=1 RN=1): R0 0.000 V, held 1; state 3 (L0=0 L1=0 RE=1 RN=1): LE 1.080 V, held 0; state 4 (L0=1 L1=0 RE=0 RN=1): R0 0.000 V, held 1; state 4 (L0=1 L1=0 RE=0 RN=1): LE 1.080 V, held 0
- caught: hold extracted skald_wchb_1 typ (skald_wchb_1_no_keeper_R0.spice): 9 states, 4 output(s) lost: state 3 (L0=0 L1=0 RE=1 RN=1): R0 0.000 V, held 1; state 3 (L0=0 L1=0 RE=1 RN=1): LE 1.200 V, held 0; state 4 (L0=1 L1=0 RE=0 RN=1): R0 0.001 V, held 1; state 4 (L0=1 L1=0 RE=0 RN=1): LE 1.200 V, held 0
- caught: hold extracted skald_wchb_1 slow (skald_wchb_1_no_keeper_R0.spice): 9 states, 4 output(s) lost: state 3 (L0=0 L1=0 RE=1 RN=1): R0 0.000 V, held 1; state 3 (L0=0 L1=0 RE=1 RN=1): LE 1.080 V, held 0; state 4 (L0=1 L1=0 RE=0 RN=1): R0 0.000 V, held 1; state 4 (L0=1 L1=0 RE=0 RN=1): LE 1.080 V, held 0

## Gate

    ok   schematic typ K=1: model 1358.1 ps, simulation 1351.5 ps, 0.48 % within 5 %
    ok   schematic typ K=2: model 845.4 ps, simulation 839.8 ps, 0.68 % within 5 %
    ok   schematic typ K=3: model 1690.9 ps, simulation 1680.6 ps, 0.61 % within 5 %
    ok   schematic typ K=4: deadlock, as the model predicts
    ok   schematic slow K=1: model 2099.8 ps, simulation 2086.2 ps, 0.65 % within 5 %
    ok   schematic slow K=2: model 1320.0 ps, simulation 1308.0 ps, 0.92 % within 5 %
    ok   schematic slow K=3: model 2640.0 ps, simulation 2620.9 ps, 0.73 % within 5 %
    ok   schematic slow K=4: deadlock, as the model predicts
    ok   extracted typ K=1: model 2078.6 ps, simulation 2074.8 ps, 0.18 % within 5 %
    ok   extracted typ K=2: model 1366.4 ps, simulation 1362.9 ps, 0.26 % within 5 %
    ok   extracted typ K=3: model 2732.8 ps, simulation 2723.5 ps, 0.34 % within 5 %
    ok   extracted typ K=4: deadlock, as the model predicts
    ok   extracted slow K=1: model 3241.3 ps, simulation 3233.1 ps, 0.25 % within 5 %
    ok   extracted slow K=2: model 2160.9 ps, simulation 2153.1 ps, 0.36 % within 5 %
    ok   extracted slow K=3: model 4321.8 ps, simulation 4303.0 ps, 0.44 % within 5 %
    ok   extracted slow K=4: deadlock, as the model predicts
    ok   ring layout typ K=1: model 2231.0 ps, simulation 2212.6 ps, 0.83 % within 5 %
    ok   ring layout typ K=2: model 1484.9 ps, simulation 1481.9 ps, 0.20 % within 5 %
    ok   ring layout typ K=3: model 2969.7 ps, simulation 2961.9 ps, 0.26 % within 5 %
    ok   ring layout typ K=4: deadlock, as the model predicts
    ok   ring layout slow K=1: model 3484.7 ps, simulation 3453.4 ps, 0.91 % within 5 %
    ok   ring layout slow K=2: model 2350.2 ps, simulation 2343.0 ps, 0.30 % within 5 %
    ok   ring layout slow K=3: model 4700.4 ps, simulation 4683.6 ps, 0.36 % within 5 %
    ok   ring layout slow K=4: deadlock, as the model predicts

Committed cases (tests/cases/ring/cases.toml):

    ok  ring gate case 'prediction 5.01 % high at K=2' (past-high): expect fail, gate says fail: FAIL extracted typ K=2: model 882.1 ps, simulation 840.0 ps, 5.01 % PAST 5 %
    ok  ring gate case 'prediction 5.01 % low at K=3' (past-low): expect fail, gate says fail: FAIL extracted slow K=3: model 2469.8 ps, simulation 2600.0 ps, 5.01 % PAST 5 %
    ok  ring gate case 'prediction 4.99 % high at K=1' (inside-high): expect pass, gate says pass: extracted typ K=1: model 1417.4 ps, simulation 1350.0 ps, 4.99 % within 5 %
    ok  ring gate case 'prediction 4.99 % low at K=2' (inside-low): expect pass, gate says pass: schematic typ K=2: model 798.1 ps, simulation 840.0 ps, 4.99 % within 5 %
    ok  ring gate case 'K=3 of four K at two corners 6 % high, the rest within' (one-k-of-several): expect fail, gate says fail: FAIL extracted typ K=3: model 1780.8 ps, simulation 1680.0 ps, 6.00 % PAST 5 %
    ok  ring gate case 'every K within, both corners (the same rows with K=3 mended)' (one-k-of-several): expect pass, gate says pass: extracted slow K=2: model 1300.0 ps, simulation 1310.0 ps, 0.76 % within 5 %
    ok  ring gate case 'the simulated figure of K=2 missing' (garbled): expect fail, gate says fail: FAIL extracted typ K=2: unreadable figure (model 845.0, simulation None)
    ok  ring gate case "a word where the model's figure of K=1 belongs" (garbled): expect fail, gate says fail: FAIL extracted typ K=1: unreadable figure (model 'fast', simulation 1350.0)
    ok  ring gate case 'NaN and a negative figure' (garbled): expect fail, gate says fail: FAIL extracted typ K=1: unreadable figure (model nan, simulation 1350.0)
    ok  ring gate case 'the row of K=3 missing' (garbled): expect fail, gate says fail: extracted typ: rows for K = [1, 2, 4], want each of [1, 2, 3, 4] once
    ok  ring gate case 'K=4 cycles in simulation where the model predicts deadlock' (garbled): expect fail, gate says fail: FAIL extracted typ K=4: the model predicts deadlock, the simulation cycles at 3300.0 ps
    ok  ring gate case 'K=2 deadlocks in simulation where the model predicts a cycle' (garbled): expect fail, gate says fail: FAIL extracted typ K=2: the model predicts 845.0 ps, the simulation deadlocks
    ok  ring gate case 'no rows at all' (garbled): expect fail, gate says fail: no rows: nothing was judged

## Sources

- Cycle time of a marked graph (decision-free timed Petri net) = the largest, over its cycles, of the delay on the cycle over the tokens on it: C. V. Ramamoorthy and G. S. Ho, "Performance Evaluation of Asynchronous Concurrent Systems Using Petri Nets", IEEE Transactions on Software Engineering, 1980, the section on decision-free systems.
- The largest cycle mean by Karp's characterization: R. M. Karp, "A characterization of the minimum cycle mean in a digraph", Discrete Mathematics, 1978 (with maxima for minima).
- The ring's throughput limited by its tokens, by its bubbles, or by a neighbour pair's local loop: T. E. Williams, "Self-Timed Rings and their Application to Division", PhD thesis, Stanford University, 1991, and "Performance of Iterative Computation in Self-Timed Rings", Journal of VLSI Signal Processing, 1994.

## Run times (s)

| job | s |
|---|---|
| fo4 ours typ | 3.6 |
| fo4 kit typ | 2.3 |
| fo4 ours slow | 2.3 |
| fo4 kit slow | 3.6 |
| hold schematic skald_wchb_1 typ | 0.7 |
| hold schematic skald_wchbt0_1 typ | 0.7 |
| hold schematic skald_wchbt1_1 typ | 1.0 |
| hold damaged schematic skald_wchb_1 typ | 1.3 |
| hold schematic skald_wchb_1 slow | 0.6 |
| hold schematic skald_wchbt0_1 slow | 0.7 |
| hold schematic skald_wchbt1_1 slow | 1.4 |
| hold damaged schematic skald_wchb_1 slow | 0.7 |
| hold extracted skald_wchb_1 typ | 1.1 |
| hold extracted skald_wchbt0_1 typ | 1.5 |
| hold extracted skald_wchbt1_1 typ | 1.5 |
| hold damaged extracted skald_wchb_1 typ | 1.5 |
| hold extracted skald_wchb_1 slow | 1.4 |
| hold extracted skald_wchbt0_1 slow | 1.5 |
| hold extracted skald_wchbt1_1 slow | 0.7 |
| hold damaged extracted skald_wchb_1 slow | 0.7 |
| bench schematic typ | 14.9 |
| bench schematic slow | 36.3 |
| bench extracted typ | 23.0 |
| bench extracted slow | 36.2 |
| bench ring layout typ | 20.5 |
| bench ring layout slow | 30.3 |
| ring ring layout slow K=3 | 65.6 |
| ring extracted slow K=3 | 59.2 |
| ring ring layout slow K=1 | 39.0 |
| ring extracted slow K=1 | 37.9 |
| ring ring layout typ K=3 | 23.3 |
| ring extracted typ K=3 | 25.0 |
| ring schematic slow K=3 | 27.4 |
| ring ring layout slow K=2 | 16.6 |
| ring ring layout typ K=1 | 20.4 |
| ring extracted slow K=2 | 16.9 |
| ring schematic slow K=1 | 23.9 |
| ring extracted typ K=1 | 20.7 |
| ring schematic typ K=3 | 22.8 |
| ring ring layout typ K=2 | 19.6 |
| ring extracted typ K=2 | 16.6 |
| ring schematic typ K=1 | 17.4 |
| ring schematic slow K=2 | 12.7 |
| ring ring layout slow K=4 | 11.3 |
| ring extracted slow K=4 | 9.5 |
| ring schematic typ K=2 | 11.8 |
| ring ring layout typ K=4 | 6.6 |
| ring extracted typ K=4 | 11.1 |
| ring schematic slow K=4 | 4.3 |
| ring schematic typ K=4 | 4.3 |

Whole run: 366 s.
