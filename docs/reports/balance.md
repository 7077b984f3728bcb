# Balance of the dual-rail cells: SecLib's metric

The run that made this report:

- commit: a0c638fefd31d4dfef50ac93f9570c5b9132b66f
- date: 2026-12-18 (UTC)
- command: `bash .ci/run` (step balance)

The metric of "Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib)", section 3.4, Table 1: the relative difference of the charge drawn from the cell's supply between two events that differ in one input's value. Here, for each input pair Y (the last to arrive), each value b and each other pair X: event X=0 (X valid at 0, then Y: spacer -> b) and event X=1 (the same with X at 1); metric = (Q(X=0) - Q(X=1)) / mean(Q(X=0), Q(X=1)), in %, signed. A pair is written X=0/1, Y:s->b (X valid at 0 or at 1, then Y from spacer to b); the paper's pair is A=0/1, B:s->1 (marked).

Bench: the cell alone on its own 1.2 V supply, corner typ (mos_tt, 25 C); each input rail driven by a kit sg13g2_inv_1 of multiplicity M (m=M, the kit's spice netlist), itself driven by an ideal ramp in the inverted sense (133.3 ps 0-100 %, the middle table slew); each output rail loaded by the input of a kit sg13g2_inv_1 of multiplicity M; drivers and loads on a supply of their own. X valid at 1 ns, Y's edge 5 ns later; each event from the DC operating point of the all-spacer state.

Q: the integral of the current of the cell's own VDD source from the start of Y's ramp over 10 ns (also over 5 and 20 ns), in fC drawn. Why this window: the outputs and every driven node finish switching within about 1 ns, but the floating nodes of the C-elements' series stacks relax for microseconds (log-like; the module doc of skald.balance gives what was measured), so no window completes; the columns over half and twice the window show what they and the two final states' leakage add. Every output rail is checked settled and at its level before Y's edge and at the end of each window. Time steps: at most 50 ps, and a breakpoint every 10 ps for 1.5 ns after every input edge; the numerical check runs the paper's pair again with both halved.

Target: |metric| at most 0.05 % for every member and pair, extracted (spec.toml [balance] target_pct). Reported, never gated.

| member | view | M | pair | Q(X=0) fC | Q(X=1) fC | metric | over 5 ns | over 20 ns |
|---|---|---:|---|---:|---:|---:|---:|---:|
| skald_san2_1 | extracted | 3 | B=0/1, A:s->0 | 36.5828 | 36.4584 | +0.341 % | +0.341 % | +0.341 % |
| skald_san2_1 | extracted | 3 | B=0/1, A:s->1 | 37.0686 | 36.6050 | +1.258 % | +1.261 % | +1.256 % |
| skald_san2_1 | extracted | 3 | A=0/1, B:s->0 | 33.1067 | 33.6641 | -1.670 % | -1.673 % | -1.666 % |
| skald_san2_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 33.3527 | 33.1975 | +0.466 % | +0.467 % | +0.465 % |
| skald_san2_1 | extracted | 8 | B=0/1, A:s->0 | 59.2529 | 59.1240 | +0.218 % | +0.218 % | +0.218 % |
| skald_san2_1 | extracted | 8 | B=0/1, A:s->1 | 59.7258 | 59.2746 | +0.758 % | +0.759 % | +0.757 % |
| skald_san2_1 | extracted | 8 | A=0/1, B:s->0 | 55.7797 | 56.3290 | -0.980 % | -0.981 % | -0.979 % |
| skald_san2_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 56.0543 | 55.8704 | +0.329 % | +0.329 % | +0.328 % |
| skald_san2_1 | schematic | 3 | B=0/1, A:s->0 | 22.8367 | 22.8367 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2_1 | schematic | 3 | B=0/1, A:s->1 | 22.8378 | 22.8378 | -0.000 % | -0.000 % | -0.000 % |
| skald_san2_1 | schematic | 3 | A=0/1, B:s->0 | 24.0400 | 24.0412 | -0.005 % | -0.005 % | -0.005 % |
| skald_san2_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 24.0400 | 24.0412 | -0.005 % | -0.005 % | -0.005 % |
| skald_san2_1 | schematic | 8 | B=0/1, A:s->0 | 45.4413 | 45.4413 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2_1 | schematic | 8 | B=0/1, A:s->1 | 45.4423 | 45.4423 | -0.000 % | -0.000 % | -0.000 % |
| skald_san2_1 | schematic | 8 | A=0/1, B:s->0 | 46.6597 | 46.6608 | -0.002 % | -0.002 % | -0.002 % |
| skald_san2_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 46.6597 | 46.6608 | -0.002 % | -0.002 % | -0.002 % |
| skald_san2na_1 | extracted | 3 | B=0/1, A:s->0 | 36.6050 | 37.1545 | -1.490 % | -1.493 % | -1.487 % |
| skald_san2na_1 | extracted | 3 | B=0/1, A:s->1 | 37.0459 | 37.4096 | -0.977 % | -0.978 % | -0.976 % |
| skald_san2na_1 | extracted | 3 | A=0/1, B:s->0 | 33.1300 | 33.6413 | -1.532 % | -1.535 % | -1.528 % |
| skald_san2na_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 33.8048 | 34.2844 | -1.409 % | -1.411 % | -1.406 % |
| skald_san2na_1 | extracted | 8 | B=0/1, A:s->0 | 59.2746 | 59.8119 | -0.902 % | -0.904 % | -0.901 % |
| skald_san2na_1 | extracted | 8 | B=0/1, A:s->1 | 59.7038 | 60.0626 | -0.599 % | -0.599 % | -0.599 % |
| skald_san2na_1 | extracted | 8 | A=0/1, B:s->0 | 55.8032 | 56.3062 | -0.897 % | -0.899 % | -0.896 % |
| skald_san2na_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 56.4686 | 56.9744 | -0.892 % | -0.893 % | -0.891 % |
| skald_san2na_1 | schematic | 3 | B=0/1, A:s->0 | 22.8378 | 22.8378 | -0.000 % | -0.000 % | -0.000 % |
| skald_san2na_1 | schematic | 3 | B=0/1, A:s->1 | 22.8367 | 22.8367 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2na_1 | schematic | 3 | A=0/1, B:s->0 | 24.0412 | 24.0400 | +0.005 % | +0.005 % | +0.005 % |
| skald_san2na_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 24.0412 | 24.0400 | +0.005 % | +0.005 % | +0.005 % |
| skald_san2na_1 | schematic | 8 | B=0/1, A:s->0 | 45.4423 | 45.4423 | -0.000 % | -0.000 % | -0.000 % |
| skald_san2na_1 | schematic | 8 | B=0/1, A:s->1 | 45.4413 | 45.4413 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2na_1 | schematic | 8 | A=0/1, B:s->0 | 46.6608 | 46.6597 | +0.002 % | +0.002 % | +0.002 % |
| skald_san2na_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 46.6608 | 46.6597 | +0.002 % | +0.002 % | +0.002 % |
| skald_san2nb_1 | extracted | 3 | B=0/1, A:s->0 | 36.5828 | 36.4584 | +0.341 % | +0.341 % | +0.341 % |
| skald_san2nb_1 | extracted | 3 | B=0/1, A:s->1 | 36.4796 | 37.4301 | -2.572 % | -2.575 % | -2.568 % |
| skald_san2nb_1 | extracted | 3 | A=0/1, B:s->0 | 33.1067 | 33.3074 | -0.604 % | -0.605 % | -0.603 % |
| skald_san2nb_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 33.3527 | 34.3050 | -2.815 % | -2.820 % | -2.810 % |
| skald_san2nb_1 | extracted | 8 | B=0/1, A:s->0 | 59.2529 | 59.1240 | +0.218 % | +0.218 % | +0.218 % |
| skald_san2nb_1 | extracted | 8 | B=0/1, A:s->1 | 59.1445 | 60.0824 | -1.573 % | -1.574 % | -1.572 % |
| skald_san2nb_1 | extracted | 8 | A=0/1, B:s->0 | 55.7797 | 56.0086 | -0.409 % | -0.410 % | -0.409 % |
| skald_san2nb_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 56.0543 | 56.9943 | -1.663 % | -1.665 % | -1.661 % |
| skald_san2nb_1 | schematic | 3 | B=0/1, A:s->0 | 22.8367 | 22.8367 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2nb_1 | schematic | 3 | B=0/1, A:s->1 | 22.8378 | 22.8378 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2nb_1 | schematic | 3 | A=0/1, B:s->0 | 24.0400 | 24.0412 | -0.005 % | -0.005 % | -0.005 % |
| skald_san2nb_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 24.0400 | 24.0412 | -0.005 % | -0.005 % | -0.005 % |
| skald_san2nb_1 | schematic | 8 | B=0/1, A:s->0 | 45.4413 | 45.4413 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2nb_1 | schematic | 8 | B=0/1, A:s->1 | 45.4423 | 45.4423 | +0.000 % | +0.000 % | +0.000 % |
| skald_san2nb_1 | schematic | 8 | A=0/1, B:s->0 | 46.6597 | 46.6608 | -0.002 % | -0.002 % | -0.002 % |
| skald_san2nb_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 46.6597 | 46.6608 | -0.002 % | -0.002 % | -0.002 % |
| skald_snor2_1 | extracted | 3 | B=0/1, A:s->0 | 37.5164 | 36.4796 | +2.802 % | +2.806 % | +2.798 % |
| skald_snor2_1 | extracted | 3 | B=0/1, A:s->1 | 37.0459 | 37.4096 | -0.977 % | -0.978 % | -0.976 % |
| skald_snor2_1 | extracted | 3 | A=0/1, B:s->0 | 34.3224 | 33.6413 | +2.004 % | +2.008 % | +2.001 % |
| skald_snor2_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 33.3749 | 34.2845 | -2.689 % | -2.694 % | -2.684 % |
| skald_snor2_1 | extracted | 8 | B=0/1, A:s->0 | 60.1686 | 59.1445 | +1.717 % | +1.718 % | +1.715 % |
| skald_snor2_1 | extracted | 8 | B=0/1, A:s->1 | 59.7038 | 60.0626 | -0.599 % | -0.599 % | -0.599 % |
| skald_snor2_1 | extracted | 8 | A=0/1, B:s->0 | 57.0117 | 56.3062 | +1.245 % | +1.246 % | +1.244 % |
| skald_snor2_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 56.0759 | 56.9744 | -1.590 % | -1.591 % | -1.588 % |
| skald_snor2_1 | schematic | 3 | B=0/1, A:s->0 | 22.8378 | 22.8378 | +0.000 % | +0.000 % | +0.000 % |
| skald_snor2_1 | schematic | 3 | B=0/1, A:s->1 | 22.8367 | 22.8367 | +0.000 % | +0.000 % | +0.000 % |
| skald_snor2_1 | schematic | 3 | A=0/1, B:s->0 | 24.0412 | 24.0400 | +0.005 % | +0.005 % | +0.005 % |
| skald_snor2_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 24.0412 | 24.0400 | +0.005 % | +0.005 % | +0.005 % |
| skald_snor2_1 | schematic | 8 | B=0/1, A:s->0 | 45.4423 | 45.4423 | +0.000 % | +0.000 % | +0.000 % |
| skald_snor2_1 | schematic | 8 | B=0/1, A:s->1 | 45.4413 | 45.4413 | +0.000 % | +0.000 % | +0.000 % |
| skald_snor2_1 | schematic | 8 | A=0/1, B:s->0 | 46.6608 | 46.6597 | +0.002 % | +0.002 % | +0.002 % |
| skald_snor2_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 46.6608 | 46.6597 | +0.002 % | +0.002 % | +0.002 % |

Numerical check (the paper's pair, extracted, half the breakpoint grid and half the largest step):

| member | M | metric | half grid | change |
|---|---:|---:|---:|---:|
| skald_san2_1 | 3 | +0.4662 % | +0.4664 % | +0.0002 % |
| skald_san2na_1 | 3 | -1.4088 % | -1.4082 % | +0.0007 % |
| skald_san2nb_1 | 3 | -2.8151 % | -2.8148 % | +0.0003 % |
| skald_snor2_1 | 3 | -2.6888 % | -2.6884 % | +0.0004 % |

Verdict per member (largest |metric| of its extracted rows, both M):

- balance verdict skald_san2_1: largest |metric| 1.670 % (extracted, M=3, A=0/1, B:s->0: -1.670 %), target at most 0.05 %: UNMET
- balance verdict skald_san2na_1: largest |metric| 1.532 % (extracted, M=3, A=0/1, B:s->0: -1.532 %), target at most 0.05 %: UNMET
- balance verdict skald_san2nb_1: largest |metric| 2.815 % (extracted, M=3, A=0/1, B:s->1: -2.815 %), target at most 0.05 %: UNMET
- balance verdict skald_snor2_1: largest |metric| 2.802 % (extracted, M=3, B=0/1, A:s->0: +2.802 %), target at most 0.05 %: UNMET

20 ngspice runs, 231.4 s wall time.
