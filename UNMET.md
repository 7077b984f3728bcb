# Figures not yet met

The one list of what the library does not yet reach. CI prints it on every run. No
release is cut while a row stands here.

| figure | wanted | measured | since |
|---|---|---|---|
| skald_c2_1 input A as a load under a fast edge: its Liberty capacitance against the charge it draws during the edge | within 3 % | 14 % high: two A pins load a 20 ps edge (kit driver, skald_inv_1 falling) like 8.1 fF, their Liberty figures sum to 9.2 fF (42.0 ps against 44.3 ps with an ideal 9.2 fF), typ | 2026-12-16 |
| skald_inv_4 input as a load: the slew its driver makes at the pin against the one Liberty capacitance | within 3 % of OpenSTA's | 79 to 102 ps under a kit inv_2 (8 fF), for the cell's own output loads of 32 to 2 fF, where OpenSTA sees one 89.6 ps (the input's Miller charge grows as its output speeds up), slow | 2026-12-16 |
| the characterizer's input edge at the fastest table slew (0.02 ns): a kit inverter edge within 15 % of it | within 15 % | the fan-out-4-fed kit inverter's fastest edges are 22 ps (rise) and 26 ps (fall) at typ, 35 and 40 ps at slow: compressed up to 2.0 times to 20 ps | 2026-12-16 |
| the 8-stage ring of WCHB stages: its cycle time at typ for its best K (K = 2), in FO4 of sg13g2_inv_1 measured in the same run (CI step rings) | at most 8 FO4 | 18.96 FO4 (1481.9 ps) on the extracted ring layout, 17.43 FO4 (1362.9 ps) on the extracted cells, 10.74 FO4 (839.8 ps) on the schematic; the extracted stage is about 1.6 times as slow as its schematic (its wiring adds about 3.7 fF on each C-element node and 5 fF on each output rail); CI step rings of the fresh-clone run of commit c2486c1 on 2026-12-17 | 2026-12-17 |
| CI wall time on two cores (`.ci/run`, fresh clone, empty HOME, `taskset -c 0,1` on this machine) | within 60 min every run | 54 min 10 s for commit c2486c1 (GREEN); 60 min 5 s (GREEN) for the docs-only commit 01a24fa after it, same code, same cores, 2026-12-17: the machine ran slower in the second run (step char 1364 s against 1105 s, libcheck 2369 s against 2196 s), so the limit is missed by seconds there and holds with no margin; libcheck's ngspice runs (about 2200-2400 s) and the characterization are the largest parts | 2026-12-17 |
