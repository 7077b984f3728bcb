# Monte Carlo of SecLib's metric: a dual-rail cell beside a WDDL AND of kit cells

The run that made this report:

- commit: b1a9babc58e7608c87726e6acf0f15b9471df861
- date: 2026-12-18 (UTC)
- command: `make montecarlo`

The metric of "Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib)", section 3.4, Table 1: (Q(A=0) - Q(A=1)) / mean, in %, signed, Q the charge drawn from the cell's own supply for the event A=0, B:0->1 and for A=1, B:0->1. Compared with the paper's figures, never gated.

Bench (skald.balance): the cell alone on its own 1.2 V supply, corner typ (mos_tt_mismatch of the kit's cornerMOSlv.lib: per-device mismatch on every device, drivers and loads included), 25 C; each input rail driven by a kit sg13g2_inv_1 of multiplicity 3 (itself driven by an ideal ramp of 133.3 ps), each output rail loaded by a kit sg13g2_inv_1 of multiplicity 3; Q from B's edge over 10 ns (skald.balance gives why), outputs checked settled.

- the dual-rail cell, extracted: A valid at 1 ns, then B: spacer -> 1 5 ns later (four-phase, one input pair at a time);
- the WDDL AND of kit cells: Z1 = sg13g2_and2_1(A1, B1), Z0 = sg13g2_or2_1(A0, B0) on the cell's own supply; A and B leave the spacer together, as WDDL evaluates.

Sample k (k = 0, 1, ...) draws with the seed first + k (ngspice `setseed`, then `mc_source`); both events of a sample run in one ngspice process with the same draw, and a sample's figures depend on its seed alone. A driver or load of multiplicity M is one drawn device scaled by M. Standard deviation: of the sample (n - 1). Nominal: the same bench without mismatch. View 'kit cells': the kit's spice netlists of the standard cells (no extraction).

| design | view | samples | seeds | mean | std | min | max | nominal | paper (Table 1) |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|
| skald_san2_1 | extracted | 200 | 1..200 | +0.553 % | 1.014 % | -2.084 % | +2.936 % | +0.466 % | +0.01 +- 0.33 % |
| WDDL AND (sg13g2_and2_1, sg13g2_or2_1) | kit cells | 200 | 1..200 | -0.163 % | 0.960 % | -2.823 % | +2.631 % | -0.186 % | +1.63 +- 0.22 % |

Mean charges (fC):

| design | Q(A=0) | Q(A=1) |
|---|---:|---:|
| skald_san2_1 | 33.3909 | 33.2066 |
| wddl_and | 15.7145 | 15.7401 |

18 ngspice runs, 826.9 s wall time.
