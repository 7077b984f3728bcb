# skald_c2: extracted vs schematic delays

Middle table point: input transition 0.08 ns (20-80 %), load 0.008 pF. Delays 50 %-50 %, ps. Extraction: Magic, C mode (no extresist), cthresh 0. sg13g2_and2_1 (kit) is interpolated bilinearly in the kit Liberty at the same point (same thresholds: 50 % delay, 20-80 % slew, derate 1); "and2_1 ours" is our characterizer on the kit's spice netlist (its A/B->X arcs beside our A/B->Q).

| corner | arc | schematic | extracted | ext/sch | and2_1 kit lib | and2_1 ours |
|---|---|---:|---:|---:|---:|---:|
| typ | A->Q rise | 125.6 | 148.5 | 1.183 | 113.4 | 111.0 |
| typ | A->Q fall | 159.4 | 189.4 | 1.188 | 100.6 | 99.6 |
| typ | B->Q rise | 129.2 | 153.6 | 1.189 | 116.9 | 116.5 |
| typ | B->Q fall | 159.0 | 189.9 | 1.194 | 107.7 | 106.4 |
| slow | A->Q rise | 182.3 | 221.1 | 1.213 | 165.5 | 161.2 |
| slow | A->Q fall | 229.4 | 278.5 | 1.214 | 143.7 | 140.7 |
| slow | B->Q rise | 184.5 | 226.8 | 1.229 | 172.8 | 172.4 |
| slow | B->Q fall | 223.0 | 274.4 | 1.230 | 152.7 | 150.5 |

Input capacitance (fF, mean of rise/fall):

| corner | pin | schematic | extracted | and2_1 kit lib | and2_1 ours |
|---|---|---:|---:|---:|---:|
| typ | A | 3.431 | 4.410 | 2.543 | 2.284 |
| typ | B | 3.120 | 4.418 | 2.536 | 2.606 |
| slow | A | 3.229 | 4.209 | 2.385 | 2.175 |
| slow | B | 2.973 | 4.272 | 2.365 | 2.459 |

Area: skald_c2 21.7728 um2 (LEF), sg13g2_and2_1 9.072 um2 (kit Liberty).

## Extraction

```
skald_c2: ports (Magic order) VSS VDD A B Q
  devices: 8 (sg13_lv_nmos, sg13_lv_pmos)
  caps: 26 lines, 24 nonzero, total 4.747 fF
  total cap on A: 0.980 fF
  total cap on B: 1.330 fF
  total cap on Q: 1.492 fF
  total cap on internal a_157_104#: 0.031 fF
  total cap on internal a_265_104#: 1.359 fF  (drives an output stage: xn-like)
  total cap on internal a_157_604#: 0.057 fF
```

## Stimulus check (extracted netlist vs Verilog model in Icarus)

- typ: PASS (all 17 steps match; model from skald_typ_1p20V_25C.lib)
- slow: PASS (all 17 steps match; model from skald_slow_1p08V_125C.lib)

## One arc re-simulated from scratch

- re-sim A->Q cell_rise at index (0,2) (slew 0.02 ns, load 0.032 pF, typ): sim 201.18 ps vs lib 201.18 ps (diff +0.00 ps, tol 10.06 ps) -> PASS [skald_typ_1p20V_25C.lib]

## Run times (s)

- extraction: 0.5
- characterize extracted: 38.7
- characterize schematic: 35.3
- characterize sg13g2_and2_1: 21.6
- stimulus checks: 0.9
- re-sim check: 1.0
- total: 98.6
