# Balance of the dual-rail cells: SecLib's metric

The run that made this report:

- commit: 5f1970f470d0b421c2cc2e09c8716fd5f3dbaee8
- date: 2026-12-18 (UTC)
- command: `/work/main/.venv/bin/python -m skald.balance --views /work/main/build --out /work/runs/balance/nominal3 --workers 2 --report /work/runs/balance/nominal3/report.md`

The metric of "Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib)", section 3.4, Table 1: the relative difference of the charge drawn from the cell's supply between two events that differ in one input's value. Here, for each input pair Y (the last to arrive), each value b and each other pair X: event X=0 (X valid at 0, then Y: spacer -> b) and event X=1 (the same with X at 1); metric = (Q(X=0) - Q(X=1)) / mean(Q(X=0), Q(X=1)), in %, signed. A pair is written X=0/1, Y:s->b (X valid at 0 or at 1, then Y from spacer to b); the paper's pair is A=0/1, B:s->1 (marked).

Bench: the cell alone on its own 1.2 V supply, corner typ (mos_tt, 25 C); each input rail driven by a kit sg13g2_inv_1 of multiplicity M (m=M, the kit's spice netlist), itself driven by an ideal ramp in the inverted sense (133.3 ps 0-100 %, the middle table slew); each output rail loaded by the input of a kit sg13g2_inv_1 of multiplicity M; drivers and loads on a supply of their own. X valid at 1 ns, Y's edge 5 ns later; each event from the DC operating point of the all-spacer state.

Q: the integral of the current of the cell's own VDD source from the start of Y's ramp over 10 ns (also over 5 and 20 ns), in fC drawn. Why this window: the outputs and every driven node finish switching within about 1 ns, but the floating nodes of the C-elements' series stacks relax for microseconds (log-like; the module doc of skald.balance gives what was measured), so no window completes; the columns over half and twice the window show what they and the two final states' leakage add. Every output rail is checked settled and at its level before Y's edge and at the end of each window. Time steps: at most 50 ps, and a breakpoint every 10 ps for 1.5 ns after every input edge; the numerical check runs the paper's pair again with both halved.

Target: |metric| at most 0.05 % for every member and pair, extracted (spec.toml [balance] target_pct). Reported, never gated.

| member | view | M | pair | Q(X=0) fC | Q(X=1) fC | metric | over 5 ns | over 20 ns |
|---|---|---:|---|---:|---:|---:|---:|---:|
| skald_san2_1 | extracted | 3 | B=0/1, A:s->0 | 31.5274 | 31.5326 | -0.017 % | -0.059 % | +0.024 % |
| skald_san2_1 | extracted | 3 | B=0/1, A:s->1 | 31.5571 | 31.5323 | +0.079 % | +0.121 % | +0.038 % |
| skald_san2_1 | extracted | 3 | A=0/1, B:s->0 | 29.3587 | 30.1013 | -2.498 % | -2.547 % | -2.451 % |
| skald_san2_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 29.7991 | 29.4357 | +1.227 % | +1.274 % | +1.182 % |
| skald_san2_1 | extracted | 8 | B=0/1, A:s->0 | 54.2031 | 54.2149 | -0.022 % | -0.047 % | +0.002 % |
| skald_san2_1 | extracted | 8 | B=0/1, A:s->1 | 54.2180 | 54.2079 | +0.019 % | +0.043 % | -0.005 % |
| skald_san2_1 | extracted | 8 | A=0/1, B:s->0 | 52.0500 | 52.8053 | -1.441 % | -1.468 % | -1.415 % |
| skald_san2_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 52.5003 | 52.1270 | +0.714 % | +0.740 % | +0.689 % |
| skald_san2_1 | schematic | 3 | B=0/1, A:s->0 | 22.1144 | 21.9772 | +0.622 % | +0.569 % | +0.673 % |
| skald_san2_1 | schematic | 3 | B=0/1, A:s->1 | 21.9773 | 22.1158 | -0.628 % | -0.575 % | -0.679 % |
| skald_san2_1 | schematic | 3 | A=0/1, B:s->0 | 23.3163 | 23.1796 | +0.588 % | +0.538 % | +0.636 % |
| skald_san2_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 23.1796 | 23.3180 | -0.595 % | -0.544 % | -0.643 % |
| skald_san2_1 | schematic | 8 | B=0/1, A:s->0 | 44.7335 | 44.5891 | +0.323 % | +0.297 % | +0.349 % |
| skald_san2_1 | schematic | 8 | B=0/1, A:s->1 | 44.5893 | 44.7346 | -0.325 % | -0.299 % | -0.351 % |
| skald_san2_1 | schematic | 8 | A=0/1, B:s->0 | 45.9504 | 45.8064 | +0.314 % | +0.288 % | +0.339 % |
| skald_san2_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 45.8065 | 45.9518 | -0.317 % | -0.291 % | -0.342 % |
| skald_san2na_1 | extracted | 3 | B=0/1, A:s->0 | 31.5322 | 31.4710 | +0.194 % | +0.152 % | +0.235 % |
| skald_san2na_1 | extracted | 3 | B=0/1, A:s->1 | 31.5566 | 32.8504 | -4.018 % | -3.981 % | -4.051 % |
| skald_san2na_1 | extracted | 3 | A=0/1, B:s->0 | 29.3638 | 30.1012 | -2.480 % | -2.529 % | -2.433 % |
| skald_san2na_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 30.0866 | 30.8167 | -2.397 % | -2.358 % | -2.435 % |
| skald_san2na_1 | extracted | 8 | B=0/1, A:s->0 | 54.2079 | 54.1319 | +0.140 % | +0.116 % | +0.164 % |
| skald_san2na_1 | extracted | 8 | B=0/1, A:s->1 | 54.2175 | 55.5199 | -2.374 % | -2.351 % | -2.395 % |
| skald_san2na_1 | extracted | 8 | A=0/1, B:s->0 | 52.0549 | 52.8053 | -1.431 % | -1.458 % | -1.406 % |
| skald_san2na_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 52.7906 | 53.5017 | -1.338 % | -1.314 % | -1.360 % |
| skald_san2na_1 | schematic | 3 | B=0/1, A:s->0 | 22.1158 | 21.9774 | +0.628 % | +0.574 % | +0.679 % |
| skald_san2na_1 | schematic | 3 | B=0/1, A:s->1 | 21.9773 | 22.1144 | -0.622 % | -0.569 % | -0.673 % |
| skald_san2na_1 | schematic | 3 | A=0/1, B:s->0 | 23.3180 | 23.1797 | +0.595 % | +0.544 % | +0.643 % |
| skald_san2na_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 23.1796 | 23.3163 | -0.588 % | -0.537 % | -0.636 % |
| skald_san2na_1 | schematic | 8 | B=0/1, A:s->0 | 44.7346 | 44.5893 | +0.325 % | +0.299 % | +0.351 % |
| skald_san2na_1 | schematic | 8 | B=0/1, A:s->1 | 44.5891 | 44.7335 | -0.323 % | -0.297 % | -0.349 % |
| skald_san2na_1 | schematic | 8 | A=0/1, B:s->0 | 45.9518 | 45.8064 | +0.317 % | +0.291 % | +0.342 % |
| skald_san2na_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 45.8065 | 45.9505 | -0.314 % | -0.288 % | -0.339 % |
| skald_san2nb_1 | extracted | 3 | B=0/1, A:s->0 | 31.5275 | 31.5327 | -0.017 % | -0.059 % | +0.024 % |
| skald_san2nb_1 | extracted | 3 | B=0/1, A:s->1 | 31.5340 | 32.8541 | -4.101 % | -4.064 % | -4.134 % |
| skald_san2nb_1 | extracted | 3 | A=0/1, B:s->0 | 29.3587 | 29.7305 | -1.258 % | -1.306 % | -1.213 % |
| skald_san2nb_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 29.7992 | 30.8208 | -3.371 % | -3.332 % | -3.407 % |
| skald_san2nb_1 | extracted | 8 | B=0/1, A:s->0 | 54.2032 | 54.2150 | -0.022 % | -0.047 % | +0.002 % |
| skald_san2nb_1 | extracted | 8 | B=0/1, A:s->1 | 54.2163 | 55.5235 | -2.382 % | -2.360 % | -2.404 % |
| skald_san2nb_1 | extracted | 8 | A=0/1, B:s->0 | 52.0500 | 52.4321 | -0.731 % | -0.758 % | -0.706 % |
| skald_san2nb_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 52.5003 | 53.5057 | -1.897 % | -1.873 % | -1.919 % |
| skald_san2nb_1 | schematic | 3 | B=0/1, A:s->0 | 22.1144 | 21.9773 | +0.622 % | +0.569 % | +0.673 % |
| skald_san2nb_1 | schematic | 3 | B=0/1, A:s->1 | 21.9774 | 22.1158 | -0.628 % | -0.574 % | -0.679 % |
| skald_san2nb_1 | schematic | 3 | A=0/1, B:s->0 | 23.3163 | 23.1796 | +0.588 % | +0.537 % | +0.636 % |
| skald_san2nb_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 23.1797 | 23.3180 | -0.595 % | -0.544 % | -0.643 % |
| skald_san2nb_1 | schematic | 8 | B=0/1, A:s->0 | 44.7335 | 44.5891 | +0.323 % | +0.297 % | +0.349 % |
| skald_san2nb_1 | schematic | 8 | B=0/1, A:s->1 | 44.5893 | 44.7346 | -0.325 % | -0.299 % | -0.351 % |
| skald_san2nb_1 | schematic | 8 | A=0/1, B:s->0 | 45.9505 | 45.8065 | +0.314 % | +0.288 % | +0.339 % |
| skald_san2nb_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 45.8064 | 45.9518 | -0.317 % | -0.291 % | -0.342 % |
| skald_snor2_1 | extracted | 3 | B=0/1, A:s->0 | 32.7684 | 31.5339 | +3.840 % | +3.803 % | +3.874 % |
| skald_snor2_1 | extracted | 3 | B=0/1, A:s->1 | 31.5566 | 32.8504 | -4.018 % | -3.981 % | -4.051 % |
| skald_snor2_1 | extracted | 3 | A=0/1, B:s->0 | 30.6832 | 30.1013 | +1.914 % | +1.874 % | +1.953 % |
| skald_snor2_1 | extracted | 3 | A=0/1, B:s->1 (paper) | 29.8001 | 30.8168 | -3.354 % | -3.316 % | -3.391 % |
| skald_snor2_1 | extracted | 8 | B=0/1, A:s->0 | 55.4376 | 54.2161 | +2.228 % | +2.205 % | +2.249 % |
| skald_snor2_1 | extracted | 8 | B=0/1, A:s->1 | 54.2176 | 55.5200 | -2.374 % | -2.351 % | -2.395 % |
| skald_snor2_1 | extracted | 8 | A=0/1, B:s->0 | 53.3693 | 52.8054 | +1.062 % | +1.038 % | +1.085 % |
| skald_snor2_1 | extracted | 8 | A=0/1, B:s->1 (paper) | 52.5012 | 53.5018 | -1.888 % | -1.865 % | -1.910 % |
| skald_snor2_1 | schematic | 3 | B=0/1, A:s->0 | 22.1158 | 21.9773 | +0.628 % | +0.575 % | +0.679 % |
| skald_snor2_1 | schematic | 3 | B=0/1, A:s->1 | 21.9772 | 22.1144 | -0.622 % | -0.569 % | -0.673 % |
| skald_snor2_1 | schematic | 3 | A=0/1, B:s->0 | 23.3180 | 23.1796 | +0.595 % | +0.544 % | +0.643 % |
| skald_snor2_1 | schematic | 3 | A=0/1, B:s->1 (paper) | 23.1796 | 23.3163 | -0.588 % | -0.538 % | -0.636 % |
| skald_snor2_1 | schematic | 8 | B=0/1, A:s->0 | 44.7346 | 44.5893 | +0.325 % | +0.299 % | +0.351 % |
| skald_snor2_1 | schematic | 8 | B=0/1, A:s->1 | 44.5891 | 44.7335 | -0.323 % | -0.297 % | -0.349 % |
| skald_snor2_1 | schematic | 8 | A=0/1, B:s->0 | 45.9518 | 45.8065 | +0.317 % | +0.291 % | +0.342 % |
| skald_snor2_1 | schematic | 8 | A=0/1, B:s->1 (paper) | 45.8064 | 45.9504 | -0.314 % | -0.288 % | -0.339 % |

Numerical check (the paper's pair, extracted, half the breakpoint grid and half the largest step):

| member | M | metric | half grid | change |
|---|---:|---:|---:|---:|
| skald_san2_1 | 3 | +1.2269 % | +1.2271 % | +0.0002 % |
| skald_san2na_1 | 3 | -2.3974 % | -2.3971 % | +0.0003 % |
| skald_san2nb_1 | 3 | -3.3706 % | -3.3686 % | +0.0020 % |
| skald_snor2_1 | 3 | -3.3543 % | -3.3521 % | +0.0022 % |

Verdict per member (largest |metric| of its extracted rows, both M):

- balance verdict skald_san2_1: largest |metric| 2.498 % (extracted, M=3, A=0/1, B:s->0: -2.498 %), target at most 0.05 %: UNMET
- balance verdict skald_san2na_1: largest |metric| 4.018 % (extracted, M=3, B=0/1, A:s->1: -4.018 %), target at most 0.05 %: UNMET
- balance verdict skald_san2nb_1: largest |metric| 4.101 % (extracted, M=3, B=0/1, A:s->1: -4.101 %), target at most 0.05 %: UNMET
- balance verdict skald_snor2_1: largest |metric| 4.018 % (extracted, M=3, B=0/1, A:s->1: -4.018 %), target at most 0.05 %: UNMET

20 ngspice runs, 141.2 s wall time.
