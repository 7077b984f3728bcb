# Skald cells beside their nearest kit cells

(One run of `make test` on 2026-12-16/17, copied from build/ci/compare; `make report` writes it again.)

Our figures are skald.char's results on the Magic-extracted netlist (C mode) that skald.views built. Each kit cell's spice netlist (sg13g2_stdcell.spice) is characterized in this run by the same characterizer, same table indices, same decks (input edges shaped as the kit inverter's output, delay 50 %-50 %, transition 20-80 %, load an ideal capacitor), its logic taken from the kit Liberty's `function`; "kit Liberty" is the kit's own table, interpolated bilinearly at the same point. Delays and transitions are at the middle table point (input transition 0.08 ns, load 0.008 pF). Input capacitance: charge drawn by the pin over its edges, mean of rise and fall (kit Liberty: its `capacitance`). Leakage: cell_leakage_power, the mean over the DC states of the power the VDD rail supplies (the kit Liberty's figure is its own, convention not stated there). FO4: a 5-stage chain of the inverter, each stage loaded by 4 copies, middle stage, mean of rise and fall (skald.fo4), run in this same run at each corner for our inverter skald_inv_1 (extracted) and for the kit's sg13g2_inv_1; delays "in FO4" are divided by the FO4 of sg13g2_inv_1 at that corner.

## FO4

| corner | skald_inv_1 rise (ps) | fall (ps) | FO4 (ps) | sg13g2_inv_1 rise (ps) | fall (ps) | FO4 (ps) | ours / kit |
|---|---:|---:|---:|---:|---:|---:|---:|
| typ | 107.7 | 112.9 | 110.3 | 76.1 | 80.3 | 78.2 | 1.411 |
| slow | 170.3 | 177.6 | 174.0 | 118.6 | 124.0 | 121.3 | 1.434 |

## Area and leakage

| cell | kit cell | area ours (um2) | area kit (um2) | ours / kit | corner | leakage ours (pW) | kit, our char. (pW) | kit Liberty (pW) |
|---|---|---:|---:|---:|---|---:|---:|---:|
| skald_ac2_1 | sg13g2_and2_1 | 21.7728 | 9.0720 | 2.400 | typ | 103.89 | 115.34 | 137.61 |
| skald_ac2_1 | sg13g2_and2_1 | 21.7728 | 9.0720 | 2.400 | slow | 590.84 | 627.20 | 635.37 |
| skald_buf_2 | sg13g2_buf_2 | 12.0960 | 9.0720 | 1.333 | typ | 162.33 | 162.38 | 181.54 |
| skald_buf_2 | sg13g2_buf_2 | 12.0960 | 9.0720 | 1.333 | slow | 873.44 | 873.38 | 882.34 |
| skald_c2_1 | sg13g2_and2_1 | 21.7728 | 9.0720 | 2.400 | typ | 119.31 | 115.34 | 137.61 |
| skald_c2_1 | sg13g2_and2_1 | 21.7728 | 9.0720 | 2.400 | slow | 680.69 | 627.20 | 635.37 |
| skald_inv_1 | sg13g2_inv_1 | 7.2576 | 5.4432 | 1.333 | typ | 47.38 | 47.38 | 63.00 |
| skald_inv_1 | sg13g2_inv_1 | 7.2576 | 5.4432 | 1.333 | slow | 301.89 | 301.86 | 306.52 |
| skald_inv_2 | sg13g2_inv_2 | 9.6768 | 7.2576 | 1.333 | typ | 94.75 | 94.47 | 125.96 |
| skald_inv_2 | sg13g2_inv_2 | 9.6768 | 7.2576 | 1.333 | slow | 603.62 | 603.50 | 612.86 |
| skald_inv_4 | sg13g2_inv_4 | 14.5152 | 10.8864 | 1.333 | typ | 189.51 | 188.65 | 251.89 |
| skald_inv_4 | sg13g2_inv_4 | 14.5152 | 10.8864 | 1.333 | slow | 1207.21 | 1206.93 | 1225.71 |
| skald_or4_1 | sg13g2_or4_1 | 21.7728 | 14.5152 | 1.500 | typ | 83.10 | 83.10 | 124.11 |
| skald_or4_1 | sg13g2_or4_1 | 21.7728 | 14.5152 | 1.500 | slow | 536.12 | 536.10 | 547.85 |
| skald_san2_1 | sg13g2_and2_1 | 154.8288 | 9.0720 | 17.067 | typ | 960.12 | 115.34 | 137.61 |
| skald_san2_1 | sg13g2_and2_1 | 154.8288 | 9.0720 | 17.067 | slow | 4348.28 | 627.20 | 635.37 |

## Transistor density

Transistors per mm2 of cell footprint (skald.density). A transistor is an M element or an instance of a kit MOS device (sg13_lv_nmos, sg13_lv_pmos, ...), times its m= and its gate fingers (ng=): each finger is a gate over a channel of its own, and Magic extracts it as a device of its own. Ours: the extracted netlist (equal to the schematic CDL's count) on our LEF SIZE; the kit's: its spice netlist (sg13g2_stdcell.spice) on its LEF SIZE. The kit's mean is over every sg13g2_stdcell cell with transistors (79, decaps, ties and flip-flops included; sg13g2_antennanp, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8 have none and are left out); ours over every Skald cell with transistors (10, classes logic and tie; taps and fills have none). "The kit's mean density" is the mean of the per-cell densities (each cell counts once, as in a cell list); the density of all transistors on all area is beside it.

| cell | class | transistors | area (um2) | transistors/mm2 | kit cell | kit transistors | kit area (um2) | kit transistors/mm2 | ours / kit |
|---|---|---:|---:|---:|---|---:|---:|---:|---:|
| skald_ac2_1 | logic | 7 | 21.7728 | 321 502 | sg13g2_and2_1 | 6 | 9.0720 | 661 376 | 0.486 |
| skald_buf_2 | logic | 6 | 12.0960 | 496 032 | sg13g2_buf_2 | 6 | 9.0720 | 661 376 | 0.750 |
| skald_c2_1 | logic | 8 | 21.7728 | 367 431 | sg13g2_and2_1 | 6 | 9.0720 | 661 376 | 0.556 |
| skald_inv_1 | logic | 2 | 7.2576 | 275 573 | sg13g2_inv_1 | 2 | 5.4432 | 367 431 | 0.750 |
| skald_inv_2 | logic | 4 | 9.6768 | 413 360 | sg13g2_inv_2 | 4 | 7.2576 | 551 146 | 0.750 |
| skald_inv_4 | logic | 8 | 14.5152 | 551 146 | sg13g2_inv_4 | 8 | 10.8864 | 734 862 | 0.750 |
| skald_or4_1 | logic | 10 | 21.7728 | 459 289 | sg13g2_or4_1 | 10 | 14.5152 | 688 933 | 0.667 |
| skald_san2_1 | logic | 64 | 154.8288 | 413 360 | sg13g2_and2_1 | 6 | 9.0720 | 661 376 | 0.625 |
| skald_tiehi_1 | tie | 2 | 7.2576 | 275 573 | sg13g2_tiehi | 4 | 7.2576 | 551 146 | 0.500 |
| skald_tielo_1 | tie | 2 | 7.2576 | 275 573 | sg13g2_tielo | 4 | 7.2576 | 551 146 | 0.500 |

| library | cells | mean density (transistors/mm2) | all transistors / all area (transistors/mm2) |
|---|---:|---:|---:|
| Skald | 10 | 384 884 | 406 171 |
| sg13g2_stdcell | 79 | 676 942 | 703 005 |
| Skald / sg13g2_stdcell | | 0.569 | 0.578 |
| SecLib / its kit (published) | | 545 527 / 766 586 = 0.712 | |

For reference, SecLib reports 545 527 transistors/mm2 for its cells against 766 586 for its kit's standard cells, a ratio of 0.71 (Guilley et al., Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib), DCIS 2008, section 3.3; how it counted is not stated there). Skald's ratio is 0.57. Counted with each multi-finger device once, the means are 384 884 (Skald) and 530 493 (kit). The kit's Liberty `area` differs from its LEF SIZE for sg13g2_a22oi_1 10.8486 against 10.8864 um2, sg13g2_sdfrbpq_2 72.576 against 65.3184 um2; with the Liberty area the kit's mean is 676 122.

## typ: delay and transition at the middle point

Slew 0.08 ns, load 0.008 pF. FO4 = FO4 of sg13g2_inv_1 at typ, 78.2 ps. "kit" is our characterizer on the kit netlist, "kit Liberty" the kit's table.

| cell | arc | kit arc | delay ours (ps) | (FO4) | delay kit (ps) | (FO4) | delay kit Liberty (ps) | (FO4) | transition ours (ps) | transition kit (ps) | transition kit Liberty (ps) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| skald_ac2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 158.1 | 2.022 | 116.6 | 1.491 | 113.4 | 1.450 | 59.5 | 45.4 | 47.3 |
| skald_ac2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 155.3 | 1.986 | 102.5 | 1.312 | 100.6 | 1.287 | 49.8 | 35.2 | 36.7 |
| skald_ac2_1 | P->Q rise | sg13g2_and2_1 B->X rise | 157.1 | 2.010 | 121.2 | 1.550 | 116.9 | 1.495 | 59.7 | 45.1 | 46.8 |
| skald_ac2_1 | P->Q fall | sg13g2_and2_1 B->X fall | no arc | no arc | 110.4 | 1.412 | 107.7 | 1.377 | no arc | 35.6 | 37.0 |
| skald_buf_2 | A->X rise | sg13g2_buf_2 A->X rise | 110.0 | 1.407 | 93.8 | 1.200 | 96.4 | 1.233 | 31.9 | 27.7 | 31.1 |
| skald_buf_2 | A->X fall | sg13g2_buf_2 A->X fall | 113.1 | 1.447 | 95.9 | 1.226 | 99.2 | 1.268 | 29.9 | 25.5 | 27.9 |
| skald_c2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 156.3 | 1.999 | 116.6 | 1.491 | 113.4 | 1.450 | 59.5 | 45.4 | 47.3 |
| skald_c2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 195.2 | 2.497 | 102.5 | 1.312 | 100.6 | 1.287 | 58.8 | 35.2 | 36.7 |
| skald_c2_1 | B->Q rise | sg13g2_and2_1 B->X rise | 165.8 | 2.120 | 121.2 | 1.550 | 116.9 | 1.495 | 59.7 | 45.1 | 46.8 |
| skald_c2_1 | B->Q fall | sg13g2_and2_1 B->X fall | 200.4 | 2.563 | 110.4 | 1.412 | 107.7 | 1.377 | 58.9 | 35.6 | 37.0 |
| skald_inv_1 | A->Y rise | sg13g2_inv_1 A->Y rise | 73.2 | 0.937 | 67.9 | 0.869 | 61.5 | 0.787 | 54.6 | 50.5 | 51.6 |
| skald_inv_1 | A->Y fall | sg13g2_inv_1 A->Y fall | 70.1 | 0.897 | 65.2 | 0.834 | 58.2 | 0.744 | 46.4 | 43.2 | 42.0 |
| skald_inv_2 | A->Y rise | sg13g2_inv_2 A->Y rise | 54.8 | 0.700 | 49.7 | 0.636 | 43.7 | 0.558 | 38.0 | 35.3 | 35.0 |
| skald_inv_2 | A->Y fall | sg13g2_inv_2 A->Y fall | 53.1 | 0.679 | 48.3 | 0.618 | 42.4 | 0.542 | 33.0 | 30.8 | 28.9 |
| skald_inv_4 | A->Y rise | sg13g2_inv_4 A->Y rise | 44.2 | 0.566 | 38.6 | 0.494 | 34.8 | 0.445 | 30.2 | 27.5 | 27.0 |
| skald_inv_4 | A->Y fall | sg13g2_inv_4 A->Y fall | 43.3 | 0.554 | 38.1 | 0.487 | 34.6 | 0.443 | 26.3 | 24.0 | 22.7 |
| skald_or4_1 | A->X rise | sg13g2_or4_1 A->X rise | 124.9 | 1.598 | 127.6 | 1.632 | 123.2 | 1.576 | 47.4 | 44.9 | 46.7 |
| skald_or4_1 | A->X fall | sg13g2_or4_1 A->X fall | 233.0 | 2.981 | 251.4 | 3.215 | 234.1 | 2.994 | 70.2 | 61.4 | 58.0 |
| skald_or4_1 | B->X rise | sg13g2_or4_1 B->X rise | 131.7 | 1.685 | 124.7 | 1.595 | 120.7 | 1.544 | 47.8 | 43.9 | 45.9 |
| skald_or4_1 | B->X fall | sg13g2_or4_1 B->X fall | 257.4 | 3.293 | 244.3 | 3.125 | 229.4 | 2.934 | 70.2 | 61.5 | 58.1 |
| skald_or4_1 | C->X rise | sg13g2_or4_1 C->X rise | 136.8 | 1.750 | 119.2 | 1.525 | 115.5 | 1.477 | 48.5 | 43.1 | 45.1 |
| skald_or4_1 | C->X fall | sg13g2_or4_1 C->X fall | 272.4 | 3.484 | 226.7 | 2.900 | 213.6 | 2.733 | 70.1 | 61.5 | 58.0 |
| skald_or4_1 | D->X rise | sg13g2_or4_1 D->X rise | 139.6 | 1.786 | 110.3 | 1.411 | 107.6 | 1.377 | 49.4 | 42.6 | 44.7 |
| skald_or4_1 | D->X fall | sg13g2_or4_1 D->X fall | 277.6 | 3.551 | 195.5 | 2.501 | 188.3 | 2.408 | 70.1 | 61.5 | 58.0 |
| skald_san2_1 | A0->Z0 rise | sg13g2_and2_1 A->X rise | 281.8 | 3.604 | 116.6 | 1.491 | 113.4 | 1.450 | 57.8 | 45.4 | 47.3 |
| skald_san2_1 | A0->Z0 fall | sg13g2_and2_1 A->X fall | 439.8 | 5.625 | 102.5 | 1.312 | 100.6 | 1.287 | 82.6 | 35.2 | 36.7 |
| skald_san2_1 | A1->Z0 rise | sg13g2_and2_1 A->X rise | 289.7 | 3.705 | 116.6 | 1.491 | 113.4 | 1.450 | 59.2 | 45.4 | 47.3 |
| skald_san2_1 | A1->Z0 fall | sg13g2_and2_1 A->X fall | 465.9 | 5.960 | 102.5 | 1.312 | 100.6 | 1.287 | 88.2 | 35.2 | 36.7 |
| skald_san2_1 | B0->Z0 rise | sg13g2_and2_1 B->X rise | 291.6 | 3.729 | 121.2 | 1.550 | 116.9 | 1.495 | 57.8 | 45.1 | 46.8 |
| skald_san2_1 | B0->Z0 fall | sg13g2_and2_1 B->X fall | 445.3 | 5.696 | 110.4 | 1.412 | 107.7 | 1.377 | 82.6 | 35.6 | 37.0 |
| skald_san2_1 | B1->Z0 rise | sg13g2_and2_1 B->X rise | 294.4 | 3.766 | 121.2 | 1.550 | 116.9 | 1.495 | 57.7 | 45.1 | 46.8 |
| skald_san2_1 | B1->Z0 fall | sg13g2_and2_1 B->X fall | 451.5 | 5.776 | 110.4 | 1.412 | 107.7 | 1.377 | 82.5 | 35.6 | 37.0 |
| skald_san2_1 | A1->Z1 rise | sg13g2_and2_1 A->X rise | 281.8 | 3.605 | 116.6 | 1.491 | 113.4 | 1.450 | 57.7 | 45.4 | 47.3 |
| skald_san2_1 | A1->Z1 fall | sg13g2_and2_1 A->X fall | 438.1 | 5.603 | 102.5 | 1.312 | 100.6 | 1.287 | 82.3 | 35.2 | 36.7 |
| skald_san2_1 | B1->Z1 rise | sg13g2_and2_1 B->X rise | 291.6 | 3.730 | 121.2 | 1.550 | 116.9 | 1.495 | 57.8 | 45.1 | 46.8 |
| skald_san2_1 | B1->Z1 fall | sg13g2_and2_1 B->X fall | 443.6 | 5.675 | 110.4 | 1.412 | 107.7 | 1.377 | 82.3 | 35.6 | 37.0 |

## typ: input capacitance

| cell | pin | kit pin | ours (fF) | kit, our char. (fF) | kit Liberty (fF) |
|---|---|---|---:|---:|---:|
| skald_ac2_1 | A | sg13g2_and2_1 A | 4.026 | 2.284 | 2.543 |
| skald_ac2_1 | P | sg13g2_and2_1 B | 2.657 | 2.606 | 2.536 |
| skald_buf_2 | A | sg13g2_buf_2 A | 4.694 | 3.292 | 2.619 |
| skald_c2_1 | A | sg13g2_and2_1 A | 4.410 | 2.284 | 2.543 |
| skald_c2_1 | B | sg13g2_and2_1 B | 4.418 | 2.606 | 2.536 |
| skald_inv_1 | A | sg13g2_inv_1 A | 5.192 | 3.740 | 2.868 |
| skald_inv_2 | A | sg13g2_inv_2 A | 9.398 | 6.706 | 5.675 |
| skald_inv_4 | A | sg13g2_inv_4 A | 17.677 | 12.645 | 11.221 |
| skald_or4_1 | A | sg13g2_or4_1 A | 2.926 | 2.421 | 2.588 |
| skald_or4_1 | B | sg13g2_or4_1 B | 2.954 | 2.051 | 2.497 |
| skald_or4_1 | C | sg13g2_or4_1 C | 3.289 | 1.921 | 2.464 |
| skald_or4_1 | D | sg13g2_or4_1 D | 3.292 | 1.945 | 2.382 |
| skald_san2_1 | A0 | sg13g2_and2_1 A | 8.344 | 2.284 | 2.543 |
| skald_san2_1 | A1 | sg13g2_and2_1 A | 8.408 | 2.284 | 2.543 |
| skald_san2_1 | B0 | sg13g2_and2_1 B | 14.901 | 2.606 | 2.536 |
| skald_san2_1 | B1 | sg13g2_and2_1 B | 14.685 | 2.606 | 2.536 |

## slow: delay and transition at the middle point

Slew 0.08 ns, load 0.008 pF. FO4 = FO4 of sg13g2_inv_1 at slow, 121.3 ps. "kit" is our characterizer on the kit netlist, "kit Liberty" the kit's table.

| cell | arc | kit arc | delay ours (ps) | (FO4) | delay kit (ps) | (FO4) | delay kit Liberty (ps) | (FO4) | transition ours (ps) | transition kit (ps) | transition kit Liberty (ps) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| skald_ac2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 229.7 | 1.894 | 167.3 | 1.379 | 165.5 | 1.364 | 90.9 | 69.7 | 72.3 |
| skald_ac2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 211.6 | 1.745 | 143.6 | 1.184 | 143.7 | 1.185 | 78.3 | 56.1 | 58.1 |
| skald_ac2_1 | P->Q rise | sg13g2_and2_1 B->X rise | 221.8 | 1.829 | 177.0 | 1.460 | 172.8 | 1.425 | 91.1 | 69.5 | 71.9 |
| skald_ac2_1 | P->Q fall | sg13g2_and2_1 B->X fall | no arc | no arc | 153.9 | 1.269 | 152.7 | 1.259 | no arc | 57.0 | 58.7 |
| skald_buf_2 | A->X rise | sg13g2_buf_2 A->X rise | 152.8 | 1.260 | 128.0 | 1.055 | 135.8 | 1.119 | 47.9 | 41.1 | 46.1 |
| skald_buf_2 | A->X fall | sg13g2_buf_2 A->X fall | 156.3 | 1.288 | 130.1 | 1.073 | 138.0 | 1.138 | 46.2 | 38.8 | 42.3 |
| skald_c2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 227.4 | 1.874 | 167.3 | 1.379 | 165.5 | 1.364 | 91.2 | 69.7 | 72.3 |
| skald_c2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 281.3 | 2.319 | 143.6 | 1.184 | 143.7 | 1.185 | 91.4 | 56.1 | 58.1 |
| skald_c2_1 | B->Q rise | sg13g2_and2_1 B->X rise | 236.2 | 1.947 | 177.0 | 1.460 | 172.8 | 1.425 | 91.3 | 69.5 | 71.9 |
| skald_c2_1 | B->Q fall | sg13g2_and2_1 B->X fall | 280.0 | 2.308 | 153.9 | 1.269 | 152.7 | 1.259 | 91.5 | 57.0 | 58.7 |
| skald_inv_1 | A->Y rise | sg13g2_inv_1 A->Y rise | 95.7 | 0.789 | 88.2 | 0.727 | 85.1 | 0.701 | 73.6 | 66.7 | 71.2 |
| skald_inv_1 | A->Y fall | sg13g2_inv_1 A->Y fall | 92.7 | 0.764 | 85.7 | 0.706 | 81.1 | 0.668 | 63.4 | 58.1 | 59.9 |
| skald_inv_2 | A->Y rise | sg13g2_inv_2 A->Y rise | 71.3 | 0.588 | 64.5 | 0.531 | 60.7 | 0.500 | 47.0 | 42.8 | 46.3 |
| skald_inv_2 | A->Y fall | sg13g2_inv_2 A->Y fall | 69.7 | 0.575 | 63.2 | 0.521 | 58.8 | 0.485 | 42.0 | 38.6 | 39.6 |
| skald_inv_4 | A->Y rise | sg13g2_inv_4 A->Y rise | 58.3 | 0.480 | 51.1 | 0.421 | 48.9 | 0.404 | 35.5 | 32.0 | 34.4 |
| skald_inv_4 | A->Y fall | sg13g2_inv_4 A->Y fall | 57.1 | 0.471 | 50.2 | 0.414 | 48.0 | 0.396 | 32.0 | 29.1 | 30.0 |
| skald_or4_1 | A->X rise | sg13g2_or4_1 A->X rise | 177.3 | 1.462 | 179.7 | 1.481 | 176.6 | 1.456 | 73.1 | 69.4 | 71.3 |
| skald_or4_1 | A->X fall | sg13g2_or4_1 A->X fall | 354.9 | 2.926 | 381.7 | 3.147 | 354.1 | 2.919 | 112.2 | 98.2 | 92.7 |
| skald_or4_1 | B->X rise | sg13g2_or4_1 B->X rise | 186.9 | 1.541 | 175.7 | 1.448 | 173.3 | 1.429 | 73.8 | 67.7 | 70.0 |
| skald_or4_1 | B->X fall | sg13g2_or4_1 B->X fall | 392.7 | 3.238 | 370.8 | 3.057 | 346.8 | 2.859 | 112.2 | 98.2 | 92.8 |
| skald_or4_1 | C->X rise | sg13g2_or4_1 C->X rise | 194.3 | 1.602 | 167.8 | 1.384 | 165.7 | 1.366 | 75.0 | 66.2 | 68.8 |
| skald_or4_1 | C->X fall | sg13g2_or4_1 C->X fall | 415.5 | 3.425 | 344.0 | 2.836 | 322.6 | 2.659 | 112.2 | 98.2 | 92.6 |
| skald_or4_1 | D->X rise | sg13g2_or4_1 D->X rise | 198.3 | 1.635 | 155.3 | 1.280 | 154.7 | 1.276 | 76.4 | 65.4 | 68.1 |
| skald_or4_1 | D->X fall | sg13g2_or4_1 D->X fall | 423.4 | 3.491 | 294.5 | 2.428 | 282.7 | 2.331 | 112.2 | 98.2 | 92.9 |
| skald_san2_1 | A0->Z0 rise | sg13g2_and2_1 A->X rise | 433.8 | 3.576 | 167.3 | 1.379 | 165.5 | 1.364 | 90.6 | 69.7 | 72.3 |
| skald_san2_1 | A0->Z0 fall | sg13g2_and2_1 A->X fall | 679.2 | 5.599 | 143.6 | 1.184 | 143.7 | 1.185 | 133.9 | 56.1 | 58.1 |
| skald_san2_1 | A1->Z0 rise | sg13g2_and2_1 A->X rise | 447.6 | 3.690 | 167.3 | 1.379 | 165.5 | 1.364 | 92.9 | 69.7 | 72.3 |
| skald_san2_1 | A1->Z0 fall | sg13g2_and2_1 A->X fall | 721.7 | 5.950 | 143.6 | 1.184 | 143.7 | 1.185 | 143.1 | 56.1 | 58.1 |
| skald_san2_1 | B0->Z0 rise | sg13g2_and2_1 B->X rise | 442.9 | 3.651 | 177.0 | 1.460 | 172.8 | 1.425 | 90.6 | 69.5 | 71.9 |
| skald_san2_1 | B0->Z0 fall | sg13g2_and2_1 B->X fall | 678.2 | 5.591 | 153.9 | 1.269 | 152.7 | 1.259 | 133.9 | 57.0 | 58.7 |
| skald_san2_1 | B1->Z0 rise | sg13g2_and2_1 B->X rise | 448.1 | 3.694 | 177.0 | 1.460 | 172.8 | 1.425 | 90.4 | 69.5 | 71.9 |
| skald_san2_1 | B1->Z0 fall | sg13g2_and2_1 B->X fall | 688.1 | 5.673 | 153.9 | 1.269 | 152.7 | 1.259 | 133.9 | 57.0 | 58.7 |
| skald_san2_1 | A1->Z1 rise | sg13g2_and2_1 A->X rise | 433.8 | 3.577 | 167.3 | 1.379 | 165.5 | 1.364 | 90.5 | 69.7 | 72.3 |
| skald_san2_1 | A1->Z1 fall | sg13g2_and2_1 A->X fall | 676.3 | 5.575 | 143.6 | 1.184 | 143.7 | 1.185 | 133.5 | 56.1 | 58.1 |
| skald_san2_1 | B1->Z1 rise | sg13g2_and2_1 B->X rise | 442.9 | 3.652 | 177.0 | 1.460 | 172.8 | 1.425 | 90.5 | 69.5 | 71.9 |
| skald_san2_1 | B1->Z1 fall | sg13g2_and2_1 B->X fall | 675.3 | 5.567 | 153.9 | 1.269 | 152.7 | 1.259 | 133.5 | 57.0 | 58.7 |

## slow: input capacitance

| cell | pin | kit pin | ours (fF) | kit, our char. (fF) | kit Liberty (fF) |
|---|---|---|---:|---:|---:|
| skald_ac2_1 | A | sg13g2_and2_1 A | 3.858 | 2.175 | 2.385 |
| skald_ac2_1 | P | sg13g2_and2_1 B | 2.597 | 2.459 | 2.365 |
| skald_buf_2 | A | sg13g2_buf_2 A | 4.526 | 3.124 | 2.453 |
| skald_c2_1 | A | sg13g2_and2_1 A | 4.209 | 2.175 | 2.385 |
| skald_c2_1 | B | sg13g2_and2_1 B | 4.272 | 2.459 | 2.365 |
| skald_inv_1 | A | sg13g2_inv_1 A | 5.001 | 3.549 | 2.703 |
| skald_inv_2 | A | sg13g2_inv_2 A | 9.017 | 6.320 | 5.343 |
| skald_inv_4 | A | sg13g2_inv_4 A | 16.874 | 11.863 | 10.552 |
| skald_or4_1 | A | sg13g2_or4_1 A | 2.838 | 2.276 | 2.408 |
| skald_or4_1 | B | sg13g2_or4_1 B | 2.848 | 1.953 | 2.323 |
| skald_or4_1 | C | sg13g2_or4_1 C | 3.170 | 1.840 | 2.292 |
| skald_or4_1 | D | sg13g2_or4_1 D | 3.147 | 1.865 | 2.229 |
| skald_san2_1 | A0 | sg13g2_and2_1 A | 7.941 | 2.175 | 2.385 |
| skald_san2_1 | A1 | sg13g2_and2_1 A | 8.003 | 2.175 | 2.385 |
| skald_san2_1 | B0 | sg13g2_and2_1 B | 14.602 | 2.459 | 2.365 |
| skald_san2_1 | B1 | sg13g2_and2_1 B | 14.385 | 2.459 | 2.365 |

## Run times

| step | wall (s) |
|---|---:|
| read definitions and kit Liberty | 0.5 |
| simulations (kit characterizations and FO4, pooled) | 161.9 |
|   characterize sg13g2_or4_1 (kit) typ | 121.3 |
|   characterize sg13g2_or4_1 (kit) slow | 118.7 |
|   characterize sg13g2_and2_1 (kit) typ | 16.5 |
|   characterize sg13g2_and2_1 (kit) slow | 17.4 |
|   characterize sg13g2_buf_2 (kit) typ | 4.5 |
|   characterize sg13g2_buf_2 (kit) slow | 5.4 |
|   characterize sg13g2_inv_1 (kit) typ | 4.1 |
|   characterize sg13g2_inv_1 (kit) slow | 3.4 |
|   characterize sg13g2_inv_2 (kit) typ | 4.3 |
|   characterize sg13g2_inv_2 (kit) slow | 4.6 |
|   characterize sg13g2_inv_4 (kit) typ | 2.6 |
|   characterize sg13g2_inv_4 (kit) slow | 4.0 |
|   FO4 skald_inv_1 typ | 3.6 |
|   FO4 sg13g2_inv_1 typ | 3.7 |
|   FO4 skald_inv_1 slow | 4.9 |
|   FO4 sg13g2_inv_1 slow | 2.9 |
| assemble | 0.1 |
| total | 162.6 |
