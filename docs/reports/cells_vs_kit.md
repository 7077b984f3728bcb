# Skald cells beside their nearest kit cells

The run that made this report:

- commit: a0c638fefd31d4dfef50ac93f9570c5b9132b66f
- date: 2026-12-18 (UTC)
- command: `bash .ci/run` (step compare)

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
| skald_san2_1 | sg13g2_and2_1 | 200.7936 | 9.0720 | 22.133 | typ | 983.11 | 115.34 | 137.61 |
| skald_san2_1 | sg13g2_and2_1 | 200.7936 | 9.0720 | 22.133 | slow | 4466.48 | 627.20 | 635.37 |
| skald_san2na_1 | sg13g2_nor2b_1 | 200.7936 | 9.0720 | 22.133 | typ | 983.11 | 102.17 | 130.26 |
| skald_san2na_1 | sg13g2_nor2b_1 | 200.7936 | 9.0720 | 22.133 | slow | 4466.48 | 624.86 | 634.15 |
| skald_san2nb_1 | sg13g2_nor2b_1 | 200.7936 | 9.0720 | 22.133 | typ | 983.11 | 102.17 | 130.26 |
| skald_san2nb_1 | sg13g2_nor2b_1 | 200.7936 | 9.0720 | 22.133 | slow | 4466.48 | 624.86 | 634.15 |
| skald_snor2_1 | sg13g2_nor2_1 | 200.7936 | 7.2576 | 27.667 | typ | 983.11 | 53.96 | 82.92 |
| skald_snor2_1 | sg13g2_nor2_1 | 200.7936 | 7.2576 | 27.667 | slow | 4466.48 | 401.40 | 408.95 |

## Transistor density

Transistors per mm2 of cell footprint (skald.density). A transistor is an M element or an instance of a kit MOS device (sg13_lv_nmos, sg13_lv_pmos, ...), times its m= and its gate fingers (ng=): each finger is a gate over a channel of its own, and Magic extracts it as a device of its own. Ours: the extracted netlist (equal to the schematic CDL's count) on our LEF SIZE; the kit's: its spice netlist (sg13g2_stdcell.spice) on its LEF SIZE. The kit's mean is over every sg13g2_stdcell cell with transistors (79, decaps, ties and flip-flops included; sg13g2_antennanp, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8 have none and are left out); ours over every Skald cell with transistors (16, classes logic and tie; taps and fills have none). "The kit's mean density" is the mean of the per-cell densities (each cell counts once, as in a cell list); the density of all transistors on all area is beside it.

| cell | class | transistors | area (um2) | transistors/mm2 | kit cell | kit transistors | kit area (um2) | kit transistors/mm2 | ours / kit |
|---|---|---:|---:|---:|---|---:|---:|---:|---:|
| skald_ac2_1 | logic | 7 | 21.7728 | 321 502 | sg13g2_and2_1 | 6 | 9.0720 | 661 376 | 0.486 |
| skald_buf_2 | logic | 6 | 12.0960 | 496 032 | sg13g2_buf_2 | 6 | 9.0720 | 661 376 | 0.750 |
| skald_c2_1 | logic | 8 | 21.7728 | 367 431 | sg13g2_and2_1 | 6 | 9.0720 | 661 376 | 0.556 |
| skald_inv_1 | logic | 2 | 7.2576 | 275 573 | sg13g2_inv_1 | 2 | 5.4432 | 367 431 | 0.750 |
| skald_inv_2 | logic | 4 | 9.6768 | 413 360 | sg13g2_inv_2 | 4 | 7.2576 | 551 146 | 0.750 |
| skald_inv_4 | logic | 8 | 14.5152 | 551 146 | sg13g2_inv_4 | 8 | 10.8864 | 734 862 | 0.750 |
| skald_or4_1 | logic | 10 | 21.7728 | 459 289 | sg13g2_or4_1 | 10 | 14.5152 | 688 933 | 0.667 |
| skald_san2_1 | logic | 80 | 200.7936 | 398 419 | sg13g2_and2_1 | 6 | 9.0720 | 661 376 | 0.602 |
| skald_san2na_1 | logic | 80 | 200.7936 | 398 419 | sg13g2_nor2b_1 | 6 | 9.0720 | 661 376 | 0.602 |
| skald_san2nb_1 | logic | 80 | 200.7936 | 398 419 | sg13g2_nor2b_1 | 6 | 9.0720 | 661 376 | 0.602 |
| skald_snor2_1 | logic | 80 | 200.7936 | 398 419 | sg13g2_nor2_1 | 4 | 7.2576 | 551 146 | 0.723 |
| skald_tiehi_1 | tie | 2 | 7.2576 | 275 573 | sg13g2_tiehi | 4 | 7.2576 | 551 146 | 0.500 |
| skald_tielo_1 | tie | 2 | 7.2576 | 275 573 | sg13g2_tielo | 4 | 7.2576 | 551 146 | 0.500 |
| skald_wchb_1 | logic | 32 | 91.9296 | 348 092 | - | - | - | - | - |
| skald_wchbt0_1 | logic | 32 | 91.9296 | 348 092 | - | - | - | - | - |
| skald_wchbt1_1 | logic | 32 | 91.9296 | 348 092 | - | - | - | - | - |

| library | cells | mean density (transistors/mm2) | all transistors / all area (transistors/mm2) |
|---|---:|---:|---:|
| Skald | 16 | 379 590 | 386 745 |
| sg13g2_stdcell | 79 | 676 942 | 703 005 |
| Skald / sg13g2_stdcell | | 0.561 | 0.550 |
| SecLib / its kit (published) | | 545 527 / 766 586 = 0.712 | |

For reference, SecLib reports 545 527 transistors/mm2 for its cells against 766 586 for its kit's standard cells, a ratio of 0.71 (Guilley et al., Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib), DCIS 2008, section 3.3; how it counted is not stated there). Skald's ratio is 0.56. Counted with each multi-finger device once, the means are 379 590 (Skald) and 530 493 (kit). The kit's Liberty `area` differs from its LEF SIZE for sg13g2_a22oi_1 10.8486 against 10.8864 um2, sg13g2_sdfrbpq_2 72.576 against 65.3184 um2; with the Liberty area the kit's mean is 676 122.

## typ: delay and transition at the middle point

Slew 0.08 ns, load 0.008 pF. FO4 = FO4 of sg13g2_inv_1 at typ, 78.2 ps. "kit" is our characterizer on the kit netlist, "kit Liberty" the kit's table.

| cell | arc | kit arc | delay ours (ps) | (FO4) | delay kit (ps) | (FO4) | delay kit Liberty (ps) | (FO4) | transition ours (ps) | transition kit (ps) | transition kit Liberty (ps) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| skald_ac2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 158.1 | 2.022 | 116.6 | 1.491 | 113.4 | 1.450 | 59.5 | 45.5 | 47.3 |
| skald_ac2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 155.2 | 1.986 | 102.6 | 1.312 | 100.6 | 1.287 | 49.9 | 35.3 | 36.7 |
| skald_ac2_1 | P->Q rise | sg13g2_and2_1 B->X rise | 157.1 | 2.010 | 121.3 | 1.551 | 116.9 | 1.495 | 59.8 | 45.2 | 46.8 |
| skald_ac2_1 | P->Q fall | sg13g2_and2_1 B->X fall | no arc | no arc | 110.4 | 1.412 | 107.7 | 1.377 | no arc | 35.7 | 37.0 |
| skald_buf_2 | A->X rise | sg13g2_buf_2 A->X rise | 110.1 | 1.408 | 93.8 | 1.200 | 96.4 | 1.233 | 32.0 | 27.9 | 31.1 |
| skald_buf_2 | A->X fall | sg13g2_buf_2 A->X fall | 113.1 | 1.447 | 95.9 | 1.227 | 99.2 | 1.268 | 30.1 | 25.6 | 27.9 |
| skald_c2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 156.3 | 1.999 | 116.6 | 1.491 | 113.4 | 1.450 | 59.6 | 45.5 | 47.3 |
| skald_c2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 195.2 | 2.496 | 102.6 | 1.312 | 100.6 | 1.287 | 58.9 | 35.3 | 36.7 |
| skald_c2_1 | B->Q rise | sg13g2_and2_1 B->X rise | 165.8 | 2.120 | 121.3 | 1.551 | 116.9 | 1.495 | 59.8 | 45.2 | 46.8 |
| skald_c2_1 | B->Q fall | sg13g2_and2_1 B->X fall | 200.4 | 2.563 | 110.4 | 1.412 | 107.7 | 1.377 | 59.0 | 35.7 | 37.0 |
| skald_inv_1 | A->Y rise | sg13g2_inv_1 A->Y rise | 73.2 | 0.937 | 67.9 | 0.869 | 61.5 | 0.787 | 54.8 | 50.6 | 51.6 |
| skald_inv_1 | A->Y fall | sg13g2_inv_1 A->Y fall | 70.1 | 0.897 | 65.2 | 0.834 | 58.2 | 0.744 | 46.5 | 43.4 | 42.0 |
| skald_inv_2 | A->Y rise | sg13g2_inv_2 A->Y rise | 54.7 | 0.700 | 49.7 | 0.635 | 43.7 | 0.558 | 38.2 | 35.4 | 35.0 |
| skald_inv_2 | A->Y fall | sg13g2_inv_2 A->Y fall | 53.0 | 0.678 | 48.3 | 0.618 | 42.4 | 0.542 | 33.1 | 30.9 | 28.9 |
| skald_inv_4 | A->Y rise | sg13g2_inv_4 A->Y rise | 44.2 | 0.565 | 38.6 | 0.494 | 34.8 | 0.445 | 30.3 | 27.6 | 27.0 |
| skald_inv_4 | A->Y fall | sg13g2_inv_4 A->Y fall | 43.2 | 0.553 | 38.0 | 0.486 | 34.6 | 0.443 | 26.4 | 24.3 | 22.7 |
| skald_or4_1 | A->X rise | sg13g2_or4_1 A->X rise | 124.9 | 1.598 | 127.6 | 1.632 | 123.2 | 1.576 | 47.6 | 45.0 | 46.7 |
| skald_or4_1 | A->X fall | sg13g2_or4_1 A->X fall | 233.0 | 2.980 | 251.4 | 3.215 | 234.1 | 2.994 | 70.3 | 61.5 | 58.0 |
| skald_or4_1 | B->X rise | sg13g2_or4_1 B->X rise | 131.8 | 1.685 | 124.7 | 1.595 | 120.7 | 1.544 | 47.9 | 44.0 | 45.9 |
| skald_or4_1 | B->X fall | sg13g2_or4_1 B->X fall | 257.4 | 3.292 | 244.3 | 3.124 | 229.4 | 2.934 | 70.2 | 61.6 | 58.1 |
| skald_or4_1 | C->X rise | sg13g2_or4_1 C->X rise | 136.8 | 1.750 | 119.3 | 1.526 | 115.5 | 1.477 | 48.6 | 43.2 | 45.1 |
| skald_or4_1 | C->X fall | sg13g2_or4_1 C->X fall | 272.4 | 3.484 | 226.7 | 2.900 | 213.6 | 2.733 | 70.2 | 61.6 | 58.0 |
| skald_or4_1 | D->X rise | sg13g2_or4_1 D->X rise | 139.6 | 1.786 | 110.4 | 1.412 | 107.6 | 1.377 | 49.5 | 42.7 | 44.7 |
| skald_or4_1 | D->X fall | sg13g2_or4_1 D->X fall | 277.6 | 3.551 | 195.5 | 2.501 | 188.3 | 2.408 | 70.2 | 61.6 | 58.0 |
| skald_san2_1 | A0->Z0 rise | sg13g2_and2_1 A->X rise | 297.8 | 3.809 | 116.6 | 1.491 | 113.4 | 1.450 | 57.9 | 45.5 | 47.3 |
| skald_san2_1 | A0->Z0 fall | sg13g2_and2_1 A->X fall | 460.3 | 5.888 | 102.6 | 1.312 | 100.6 | 1.287 | 82.3 | 35.3 | 36.7 |
| skald_san2_1 | A1->Z0 rise | sg13g2_and2_1 A->X rise | 301.0 | 3.851 | 116.6 | 1.491 | 113.4 | 1.450 | 58.3 | 45.5 | 47.3 |
| skald_san2_1 | A1->Z0 fall | sg13g2_and2_1 A->X fall | 472.7 | 6.047 | 102.6 | 1.312 | 100.6 | 1.287 | 84.2 | 35.3 | 36.7 |
| skald_san2_1 | B0->Z0 rise | sg13g2_and2_1 B->X rise | 311.4 | 3.983 | 121.3 | 1.551 | 116.9 | 1.495 | 58.3 | 45.2 | 46.8 |
| skald_san2_1 | B0->Z0 fall | sg13g2_and2_1 B->X fall | 477.7 | 6.111 | 110.4 | 1.412 | 107.7 | 1.377 | 84.2 | 35.7 | 37.0 |
| skald_san2_1 | B1->Z0 rise | sg13g2_and2_1 B->X rise | 309.1 | 3.954 | 121.3 | 1.551 | 116.9 | 1.495 | 57.9 | 45.2 | 46.8 |
| skald_san2_1 | B1->Z0 fall | sg13g2_and2_1 B->X fall | 465.5 | 5.954 | 110.4 | 1.412 | 107.7 | 1.377 | 82.3 | 35.7 | 37.0 |
| skald_san2_1 | A1->Z1 rise | sg13g2_and2_1 A->X rise | 297.8 | 3.809 | 116.6 | 1.491 | 113.4 | 1.450 | 57.9 | 45.5 | 47.3 |
| skald_san2_1 | A1->Z1 fall | sg13g2_and2_1 A->X fall | 461.3 | 5.900 | 102.6 | 1.312 | 100.6 | 1.287 | 82.2 | 35.3 | 36.7 |
| skald_san2_1 | B1->Z1 rise | sg13g2_and2_1 B->X rise | 307.9 | 3.938 | 121.3 | 1.551 | 116.9 | 1.495 | 57.9 | 45.2 | 46.8 |
| skald_san2_1 | B1->Z1 fall | sg13g2_and2_1 B->X fall | 466.3 | 5.964 | 110.4 | 1.412 | 107.7 | 1.377 | 82.2 | 35.7 | 37.0 |
| skald_san2na_1 | A0->Z0 rise | sg13g2_nor2b_1 A->Y rise | 297.8 | 3.809 | 103.1 | 1.319 | 97.9 | 1.252 | 57.9 | 91.4 | 93.4 |
| skald_san2na_1 | A0->Z0 fall | sg13g2_nor2b_1 A->Y fall | 461.3 | 5.900 | 68.1 | 0.872 | 60.9 | 0.779 | 82.2 | 44.8 | 43.2 |
| skald_san2na_1 | A1->Z0 rise | sg13g2_nor2b_1 A->Y rise | 301.4 | 3.856 | 103.1 | 1.319 | 97.9 | 1.252 | 58.3 | 91.4 | 93.4 |
| skald_san2na_1 | A1->Z0 fall | sg13g2_nor2b_1 A->Y fall | 472.4 | 6.042 | 68.1 | 0.872 | 60.9 | 0.779 | 84.3 | 44.8 | 43.2 |
| skald_san2na_1 | B0->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 311.4 | 3.984 | 141.4 | 1.808 | 139.4 | 1.783 | 58.3 | 85.6 | 84.5 |
| skald_san2na_1 | B0->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 476.8 | 6.099 | 101.9 | 1.303 | 102.4 | 1.310 | 84.3 | 40.0 | 39.9 |
| skald_san2na_1 | B1->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 312.6 | 3.998 | 141.4 | 1.808 | 139.4 | 1.783 | 58.3 | 85.6 | 84.5 |
| skald_san2na_1 | B1->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 477.4 | 6.106 | 101.9 | 1.303 | 102.4 | 1.310 | 84.3 | 40.0 | 39.9 |
| skald_san2na_1 | A0->Z1 rise | sg13g2_nor2b_1 A->Y rise | 301.0 | 3.850 | 103.1 | 1.319 | 97.9 | 1.252 | 58.2 | 91.4 | 93.4 |
| skald_san2na_1 | A0->Z1 fall | sg13g2_nor2b_1 A->Y fall | 472.7 | 6.046 | 68.1 | 0.872 | 60.9 | 0.779 | 84.2 | 44.8 | 43.2 |
| skald_san2na_1 | B1->Z1 rise | sg13g2_nor2b_1 B_N->Y rise | 311.4 | 3.983 | 141.4 | 1.808 | 139.4 | 1.783 | 58.3 | 85.6 | 84.5 |
| skald_san2na_1 | B1->Z1 fall | sg13g2_nor2b_1 B_N->Y fall | 477.7 | 6.110 | 101.9 | 1.303 | 102.4 | 1.310 | 84.2 | 40.0 | 39.9 |
| skald_san2nb_1 | A0->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 297.8 | 3.809 | 141.4 | 1.808 | 139.4 | 1.783 | 58.0 | 85.6 | 84.5 |
| skald_san2nb_1 | A0->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 460.3 | 5.888 | 101.9 | 1.303 | 102.4 | 1.310 | 82.3 | 40.0 | 39.9 |
| skald_san2nb_1 | A1->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 301.4 | 3.856 | 141.4 | 1.808 | 139.4 | 1.783 | 58.3 | 85.6 | 84.5 |
| skald_san2nb_1 | A1->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 473.3 | 6.054 | 101.9 | 1.303 | 102.4 | 1.310 | 84.2 | 40.0 | 39.9 |
| skald_san2nb_1 | B0->Z0 rise | sg13g2_nor2b_1 A->Y rise | 307.9 | 3.938 | 103.1 | 1.319 | 97.9 | 1.252 | 58.0 | 91.4 | 93.4 |
| skald_san2nb_1 | B0->Z0 fall | sg13g2_nor2b_1 A->Y fall | 465.4 | 5.952 | 68.1 | 0.872 | 60.9 | 0.779 | 82.3 | 44.8 | 43.2 |
| skald_san2nb_1 | B1->Z0 rise | sg13g2_nor2b_1 A->Y rise | 312.6 | 3.998 | 103.1 | 1.319 | 97.9 | 1.252 | 58.3 | 91.4 | 93.4 |
| skald_san2nb_1 | B1->Z0 fall | sg13g2_nor2b_1 A->Y fall | 478.3 | 6.118 | 68.1 | 0.872 | 60.9 | 0.779 | 84.2 | 44.8 | 43.2 |
| skald_san2nb_1 | A1->Z1 rise | sg13g2_nor2b_1 B_N->Y rise | 297.8 | 3.809 | 141.4 | 1.808 | 139.4 | 1.783 | 57.9 | 85.6 | 84.5 |
| skald_san2nb_1 | A1->Z1 fall | sg13g2_nor2b_1 B_N->Y fall | 461.1 | 5.898 | 101.9 | 1.303 | 102.4 | 1.310 | 82.2 | 40.0 | 39.9 |
| skald_san2nb_1 | B0->Z1 rise | sg13g2_nor2b_1 A->Y rise | 309.1 | 3.953 | 103.1 | 1.319 | 97.9 | 1.252 | 57.9 | 91.4 | 93.4 |
| skald_san2nb_1 | B0->Z1 fall | sg13g2_nor2b_1 A->Y fall | 466.4 | 5.965 | 68.1 | 0.872 | 60.9 | 0.779 | 82.2 | 44.8 | 43.2 |
| skald_snor2_1 | A0->Z0 rise | sg13g2_nor2_1 A->Y rise | 297.8 | 3.809 | 109.5 | 1.400 | 103.3 | 1.322 | 57.9 | 88.0 | 88.7 |
| skald_snor2_1 | A0->Z0 fall | sg13g2_nor2_1 A->Y fall | 461.1 | 5.898 | 73.5 | 0.940 | 66.9 | 0.856 | 82.2 | 48.5 | 46.6 |
| skald_snor2_1 | A1->Z0 rise | sg13g2_nor2_1 A->Y rise | 301.4 | 3.856 | 109.5 | 1.400 | 103.3 | 1.322 | 58.3 | 88.0 | 88.7 |
| skald_snor2_1 | A1->Z0 fall | sg13g2_nor2_1 A->Y fall | 472.4 | 6.042 | 73.5 | 0.940 | 66.9 | 0.856 | 84.3 | 48.5 | 46.6 |
| skald_snor2_1 | B0->Z0 rise | sg13g2_nor2_1 B->Y rise | 311.4 | 3.984 | 103.1 | 1.318 | 97.9 | 1.252 | 58.3 | 91.1 | 93.2 |
| skald_snor2_1 | B0->Z0 fall | sg13g2_nor2_1 B->Y fall | 476.8 | 6.099 | 68.2 | 0.872 | 61.0 | 0.780 | 84.3 | 44.8 | 43.2 |
| skald_snor2_1 | B1->Z0 rise | sg13g2_nor2_1 B->Y rise | 312.6 | 3.998 | 103.1 | 1.318 | 97.9 | 1.252 | 58.3 | 91.1 | 93.2 |
| skald_snor2_1 | B1->Z0 fall | sg13g2_nor2_1 B->Y fall | 477.4 | 6.106 | 68.2 | 0.872 | 61.0 | 0.780 | 84.3 | 44.8 | 43.2 |
| skald_snor2_1 | A0->Z1 rise | sg13g2_nor2_1 A->Y rise | 301.4 | 3.855 | 109.5 | 1.400 | 103.3 | 1.322 | 58.3 | 88.0 | 88.7 |
| skald_snor2_1 | A0->Z1 fall | sg13g2_nor2_1 A->Y fall | 473.3 | 6.054 | 73.5 | 0.940 | 66.9 | 0.856 | 84.2 | 48.5 | 46.6 |
| skald_snor2_1 | B0->Z1 rise | sg13g2_nor2_1 B->Y rise | 312.6 | 3.998 | 103.1 | 1.318 | 97.9 | 1.252 | 58.3 | 91.1 | 93.2 |
| skald_snor2_1 | B0->Z1 fall | sg13g2_nor2_1 B->Y fall | 478.3 | 6.117 | 68.2 | 0.872 | 61.0 | 0.780 | 84.2 | 44.8 | 43.2 |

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
| skald_san2_1 | A0 | sg13g2_and2_1 A | 9.886 | 2.284 | 2.543 |
| skald_san2_1 | A1 | sg13g2_and2_1 A | 9.958 | 2.284 | 2.543 |
| skald_san2_1 | B0 | sg13g2_and2_1 B | 17.195 | 2.606 | 2.536 |
| skald_san2_1 | B1 | sg13g2_and2_1 B | 17.476 | 2.606 | 2.536 |
| skald_san2na_1 | A0 | sg13g2_nor2b_1 A | 9.885 | 2.842 | 2.924 |
| skald_san2na_1 | A1 | sg13g2_nor2b_1 A | 9.961 | 2.842 | 2.924 |
| skald_san2na_1 | B0 | sg13g2_nor2b_1 B_N | 17.195 | 2.797 | 2.266 |
| skald_san2na_1 | B1 | sg13g2_nor2b_1 B_N | 17.519 | 2.797 | 2.266 |
| skald_san2nb_1 | A0 | sg13g2_nor2b_1 B_N | 9.886 | 2.797 | 2.266 |
| skald_san2nb_1 | A1 | sg13g2_nor2b_1 B_N | 9.963 | 2.797 | 2.266 |
| skald_san2nb_1 | B0 | sg13g2_nor2b_1 A | 17.453 | 2.842 | 2.924 |
| skald_san2nb_1 | B1 | sg13g2_nor2b_1 A | 17.792 | 2.842 | 2.924 |
| skald_snor2_1 | A0 | sg13g2_nor2_1 A | 9.890 | 3.258 | 3.041 |
| skald_snor2_1 | A1 | sg13g2_nor2_1 A | 9.961 | 3.258 | 3.041 |
| skald_snor2_1 | B0 | sg13g2_nor2_1 B | 17.510 | 2.975 | 2.919 |
| skald_snor2_1 | B1 | sg13g2_nor2_1 B | 17.792 | 2.975 | 2.919 |

## slow: delay and transition at the middle point

Slew 0.08 ns, load 0.008 pF. FO4 = FO4 of sg13g2_inv_1 at slow, 121.3 ps. "kit" is our characterizer on the kit netlist, "kit Liberty" the kit's table.

| cell | arc | kit arc | delay ours (ps) | (FO4) | delay kit (ps) | (FO4) | delay kit Liberty (ps) | (FO4) | transition ours (ps) | transition kit (ps) | transition kit Liberty (ps) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| skald_ac2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 229.7 | 1.894 | 167.3 | 1.379 | 165.5 | 1.364 | 91.0 | 69.8 | 72.3 |
| skald_ac2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 211.6 | 1.744 | 143.6 | 1.184 | 143.7 | 1.185 | 78.4 | 56.2 | 58.1 |
| skald_ac2_1 | P->Q rise | sg13g2_and2_1 B->X rise | 221.8 | 1.829 | 177.1 | 1.460 | 172.8 | 1.425 | 91.1 | 69.6 | 71.9 |
| skald_ac2_1 | P->Q fall | sg13g2_and2_1 B->X fall | no arc | no arc | 153.9 | 1.269 | 152.7 | 1.259 | no arc | 57.1 | 58.7 |
| skald_buf_2 | A->X rise | sg13g2_buf_2 A->X rise | 152.8 | 1.260 | 128.0 | 1.055 | 135.8 | 1.119 | 48.0 | 41.1 | 46.1 |
| skald_buf_2 | A->X fall | sg13g2_buf_2 A->X fall | 156.2 | 1.288 | 130.1 | 1.073 | 138.0 | 1.138 | 46.4 | 38.9 | 42.3 |
| skald_c2_1 | A->Q rise | sg13g2_and2_1 A->X rise | 227.4 | 1.875 | 167.3 | 1.379 | 165.5 | 1.364 | 91.2 | 69.8 | 72.3 |
| skald_c2_1 | A->Q fall | sg13g2_and2_1 A->X fall | 281.3 | 2.319 | 143.6 | 1.184 | 143.7 | 1.185 | 91.5 | 56.2 | 58.1 |
| skald_c2_1 | B->Q rise | sg13g2_and2_1 B->X rise | 236.2 | 1.947 | 177.1 | 1.460 | 172.8 | 1.425 | 91.4 | 69.6 | 71.9 |
| skald_c2_1 | B->Q fall | sg13g2_and2_1 B->X fall | 279.9 | 2.308 | 153.9 | 1.269 | 152.7 | 1.259 | 91.6 | 57.1 | 58.7 |
| skald_inv_1 | A->Y rise | sg13g2_inv_1 A->Y rise | 95.7 | 0.789 | 88.1 | 0.727 | 85.1 | 0.701 | 73.7 | 66.7 | 71.2 |
| skald_inv_1 | A->Y fall | sg13g2_inv_1 A->Y fall | 92.7 | 0.764 | 85.7 | 0.706 | 81.1 | 0.668 | 63.5 | 58.1 | 59.9 |
| skald_inv_2 | A->Y rise | sg13g2_inv_2 A->Y rise | 71.3 | 0.588 | 64.4 | 0.531 | 60.7 | 0.500 | 47.1 | 43.0 | 46.3 |
| skald_inv_2 | A->Y fall | sg13g2_inv_2 A->Y fall | 69.7 | 0.574 | 63.1 | 0.520 | 58.8 | 0.485 | 42.1 | 38.6 | 39.6 |
| skald_inv_4 | A->Y rise | sg13g2_inv_4 A->Y rise | 58.3 | 0.480 | 51.1 | 0.421 | 48.9 | 0.404 | 35.6 | 32.3 | 34.4 |
| skald_inv_4 | A->Y fall | sg13g2_inv_4 A->Y fall | 57.1 | 0.471 | 50.2 | 0.414 | 48.0 | 0.396 | 32.2 | 29.2 | 30.0 |
| skald_or4_1 | A->X rise | sg13g2_or4_1 A->X rise | 177.3 | 1.462 | 179.7 | 1.482 | 176.6 | 1.456 | 73.1 | 69.4 | 71.3 |
| skald_or4_1 | A->X fall | sg13g2_or4_1 A->X fall | 354.9 | 2.925 | 381.7 | 3.146 | 354.1 | 2.919 | 112.3 | 98.3 | 92.7 |
| skald_or4_1 | B->X rise | sg13g2_or4_1 B->X rise | 186.9 | 1.541 | 175.7 | 1.448 | 173.3 | 1.429 | 73.8 | 67.7 | 70.0 |
| skald_or4_1 | B->X fall | sg13g2_or4_1 B->X fall | 392.7 | 3.238 | 370.8 | 3.057 | 346.8 | 2.859 | 112.3 | 98.3 | 92.8 |
| skald_or4_1 | C->X rise | sg13g2_or4_1 C->X rise | 194.3 | 1.602 | 167.8 | 1.384 | 165.7 | 1.366 | 75.1 | 66.3 | 68.8 |
| skald_or4_1 | C->X fall | sg13g2_or4_1 C->X fall | 415.4 | 3.425 | 344.0 | 2.836 | 322.6 | 2.659 | 112.3 | 98.3 | 92.6 |
| skald_or4_1 | D->X rise | sg13g2_or4_1 D->X rise | 198.3 | 1.635 | 155.3 | 1.280 | 154.7 | 1.276 | 76.5 | 65.5 | 68.1 |
| skald_or4_1 | D->X fall | sg13g2_or4_1 D->X fall | 423.4 | 3.491 | 294.5 | 2.428 | 282.7 | 2.331 | 112.3 | 98.2 | 92.9 |
| skald_san2_1 | A0->Z0 rise | sg13g2_and2_1 A->X rise | 459.0 | 3.784 | 167.3 | 1.379 | 165.5 | 1.364 | 90.6 | 69.8 | 72.3 |
| skald_san2_1 | A0->Z0 fall | sg13g2_and2_1 A->X fall | 718.6 | 5.925 | 143.6 | 1.184 | 143.7 | 1.185 | 134.9 | 56.2 | 58.1 |
| skald_san2_1 | A1->Z0 rise | sg13g2_and2_1 A->X rise | 464.6 | 3.830 | 167.3 | 1.379 | 165.5 | 1.364 | 91.1 | 69.8 | 72.3 |
| skald_san2_1 | A1->Z0 fall | sg13g2_and2_1 A->X fall | 739.3 | 6.095 | 143.6 | 1.184 | 143.7 | 1.185 | 138.2 | 56.2 | 58.1 |
| skald_san2_1 | B0->Z0 rise | sg13g2_and2_1 B->X rise | 474.3 | 3.910 | 177.1 | 1.460 | 172.8 | 1.425 | 91.1 | 69.6 | 71.9 |
| skald_san2_1 | B0->Z0 fall | sg13g2_and2_1 B->X fall | 737.2 | 6.077 | 153.9 | 1.269 | 152.7 | 1.259 | 138.2 | 57.1 | 58.7 |
| skald_san2_1 | B1->Z0 rise | sg13g2_and2_1 B->X rise | 470.1 | 3.875 | 177.1 | 1.460 | 172.8 | 1.425 | 90.6 | 69.6 | 71.9 |
| skald_san2_1 | B1->Z0 fall | sg13g2_and2_1 B->X fall | 716.7 | 5.909 | 153.9 | 1.269 | 152.7 | 1.259 | 134.9 | 57.1 | 58.7 |
| skald_san2_1 | A1->Z1 rise | sg13g2_and2_1 A->X rise | 458.9 | 3.784 | 167.3 | 1.379 | 165.5 | 1.364 | 90.6 | 69.8 | 72.3 |
| skald_san2_1 | A1->Z1 fall | sg13g2_and2_1 A->X fall | 720.0 | 5.936 | 143.6 | 1.184 | 143.7 | 1.185 | 134.7 | 56.2 | 58.1 |
| skald_san2_1 | B1->Z1 rise | sg13g2_and2_1 B->X rise | 468.2 | 3.860 | 177.1 | 1.460 | 172.8 | 1.425 | 90.6 | 69.6 | 71.9 |
| skald_san2_1 | B1->Z1 fall | sg13g2_and2_1 B->X fall | 718.0 | 5.919 | 153.9 | 1.269 | 152.7 | 1.259 | 134.8 | 57.1 | 58.7 |
| skald_san2na_1 | A0->Z0 rise | sg13g2_nor2b_1 A->Y rise | 458.9 | 3.784 | 142.8 | 1.177 | 141.2 | 1.164 | 90.6 | 134.7 | 137.3 |
| skald_san2na_1 | A0->Z0 fall | sg13g2_nor2b_1 A->Y fall | 720.0 | 5.936 | 89.7 | 0.739 | 84.8 | 0.699 | 134.7 | 60.9 | 61.7 |
| skald_san2na_1 | A1->Z0 rise | sg13g2_nor2b_1 A->Y rise | 465.3 | 3.836 | 142.8 | 1.177 | 141.2 | 1.164 | 91.2 | 134.7 | 137.3 |
| skald_san2na_1 | A1->Z0 fall | sg13g2_nor2b_1 A->Y fall | 739.0 | 6.092 | 89.7 | 0.739 | 84.8 | 0.699 | 138.4 | 60.9 | 61.7 |
| skald_san2na_1 | B0->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 474.3 | 3.910 | 206.3 | 1.701 | 205.3 | 1.692 | 91.1 | 133.1 | 131.1 |
| skald_san2na_1 | B0->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 735.8 | 6.066 | 143.6 | 1.184 | 146.6 | 1.209 | 138.4 | 64.0 | 63.1 |
| skald_san2na_1 | B1->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 476.2 | 3.926 | 206.3 | 1.701 | 205.3 | 1.692 | 91.2 | 133.1 | 131.1 |
| skald_san2na_1 | B1->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 736.9 | 6.075 | 143.6 | 1.184 | 146.6 | 1.209 | 138.4 | 64.0 | 63.1 |
| skald_san2na_1 | A0->Z1 rise | sg13g2_nor2b_1 A->Y rise | 464.6 | 3.830 | 142.8 | 1.177 | 141.2 | 1.164 | 91.1 | 134.7 | 137.3 |
| skald_san2na_1 | A0->Z1 fall | sg13g2_nor2b_1 A->Y fall | 739.2 | 6.094 | 89.7 | 0.739 | 84.8 | 0.699 | 138.2 | 60.9 | 61.7 |
| skald_san2na_1 | B1->Z1 rise | sg13g2_nor2b_1 B_N->Y rise | 474.2 | 3.909 | 206.3 | 1.701 | 205.3 | 1.692 | 91.1 | 133.1 | 131.1 |
| skald_san2na_1 | B1->Z1 fall | sg13g2_nor2b_1 B_N->Y fall | 737.1 | 6.077 | 143.6 | 1.184 | 146.6 | 1.209 | 138.2 | 64.0 | 63.1 |
| skald_san2nb_1 | A0->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 459.0 | 3.784 | 206.3 | 1.701 | 205.3 | 1.692 | 90.6 | 133.1 | 131.1 |
| skald_san2nb_1 | A0->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 718.6 | 5.925 | 143.6 | 1.184 | 146.6 | 1.209 | 134.9 | 64.0 | 63.1 |
| skald_san2nb_1 | A1->Z0 rise | sg13g2_nor2b_1 B_N->Y rise | 465.3 | 3.836 | 206.3 | 1.701 | 205.3 | 1.692 | 91.2 | 133.1 | 131.1 |
| skald_san2nb_1 | A1->Z0 fall | sg13g2_nor2b_1 B_N->Y fall | 740.3 | 6.103 | 143.6 | 1.184 | 146.6 | 1.209 | 138.2 | 64.0 | 63.1 |
| skald_san2nb_1 | B0->Z0 rise | sg13g2_nor2b_1 A->Y rise | 468.2 | 3.860 | 142.8 | 1.177 | 141.2 | 1.164 | 90.6 | 134.7 | 137.3 |
| skald_san2nb_1 | B0->Z0 fall | sg13g2_nor2b_1 A->Y fall | 716.6 | 5.907 | 89.7 | 0.739 | 84.8 | 0.699 | 134.9 | 60.9 | 61.7 |
| skald_san2nb_1 | B1->Z0 rise | sg13g2_nor2b_1 A->Y rise | 476.2 | 3.926 | 142.8 | 1.177 | 141.2 | 1.164 | 91.2 | 134.7 | 137.3 |
| skald_san2nb_1 | B1->Z0 fall | sg13g2_nor2b_1 A->Y fall | 738.2 | 6.086 | 89.7 | 0.739 | 84.8 | 0.699 | 138.2 | 60.9 | 61.7 |
| skald_san2nb_1 | A1->Z1 rise | sg13g2_nor2b_1 B_N->Y rise | 458.9 | 3.783 | 206.3 | 1.701 | 205.3 | 1.692 | 90.6 | 133.1 | 131.1 |
| skald_san2nb_1 | A1->Z1 fall | sg13g2_nor2b_1 B_N->Y fall | 719.7 | 5.933 | 143.6 | 1.184 | 146.6 | 1.209 | 134.7 | 64.0 | 63.1 |
| skald_san2nb_1 | B0->Z1 rise | sg13g2_nor2b_1 A->Y rise | 470.0 | 3.875 | 142.8 | 1.177 | 141.2 | 1.164 | 90.6 | 134.7 | 137.3 |
| skald_san2nb_1 | B0->Z1 fall | sg13g2_nor2b_1 A->Y fall | 718.0 | 5.919 | 89.7 | 0.739 | 84.8 | 0.699 | 134.7 | 60.9 | 61.7 |
| skald_snor2_1 | A0->Z0 rise | sg13g2_nor2_1 A->Y rise | 458.9 | 3.783 | 156.2 | 1.288 | 150.7 | 1.243 | 90.6 | 133.2 | 132.9 |
| skald_snor2_1 | A0->Z0 fall | sg13g2_nor2_1 A->Y fall | 719.7 | 5.933 | 96.8 | 0.798 | 92.4 | 0.762 | 134.7 | 66.8 | 66.3 |
| skald_snor2_1 | A1->Z0 rise | sg13g2_nor2_1 A->Y rise | 465.3 | 3.836 | 156.2 | 1.288 | 150.7 | 1.243 | 91.2 | 133.2 | 132.9 |
| skald_snor2_1 | A1->Z0 fall | sg13g2_nor2_1 A->Y fall | 739.0 | 6.092 | 96.8 | 0.798 | 92.4 | 0.762 | 138.4 | 66.8 | 66.3 |
| skald_snor2_1 | B0->Z0 rise | sg13g2_nor2_1 B->Y rise | 474.3 | 3.910 | 142.7 | 1.176 | 141.2 | 1.164 | 91.1 | 134.2 | 136.8 |
| skald_snor2_1 | B0->Z0 fall | sg13g2_nor2_1 B->Y fall | 735.8 | 6.066 | 89.7 | 0.740 | 84.9 | 0.700 | 138.3 | 60.9 | 61.8 |
| skald_snor2_1 | B1->Z0 rise | sg13g2_nor2_1 B->Y rise | 476.2 | 3.926 | 142.7 | 1.176 | 141.2 | 1.164 | 91.2 | 134.2 | 136.8 |
| skald_snor2_1 | B1->Z0 fall | sg13g2_nor2_1 B->Y fall | 736.9 | 6.075 | 89.7 | 0.740 | 84.9 | 0.700 | 138.4 | 60.9 | 61.8 |
| skald_snor2_1 | A0->Z1 rise | sg13g2_nor2_1 A->Y rise | 465.2 | 3.835 | 156.2 | 1.288 | 150.7 | 1.243 | 91.2 | 133.2 | 132.9 |
| skald_snor2_1 | A0->Z1 fall | sg13g2_nor2_1 A->Y fall | 740.2 | 6.102 | 96.8 | 0.798 | 92.4 | 0.762 | 138.2 | 66.8 | 66.3 |
| skald_snor2_1 | B0->Z1 rise | sg13g2_nor2_1 B->Y rise | 476.1 | 3.925 | 142.7 | 1.176 | 141.2 | 1.164 | 91.2 | 134.2 | 136.8 |
| skald_snor2_1 | B0->Z1 fall | sg13g2_nor2_1 B->Y fall | 738.1 | 6.085 | 89.7 | 0.740 | 84.9 | 0.700 | 138.2 | 60.9 | 61.8 |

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
| skald_san2_1 | A0 | sg13g2_and2_1 A | 9.478 | 2.175 | 2.385 |
| skald_san2_1 | A1 | sg13g2_and2_1 A | 9.549 | 2.175 | 2.385 |
| skald_san2_1 | B0 | sg13g2_and2_1 B | 16.892 | 2.459 | 2.365 |
| skald_san2_1 | B1 | sg13g2_and2_1 B | 17.174 | 2.459 | 2.365 |
| skald_san2na_1 | A0 | sg13g2_nor2b_1 A | 9.477 | 2.711 | 2.763 |
| skald_san2na_1 | A1 | sg13g2_nor2b_1 A | 9.553 | 2.711 | 2.763 |
| skald_san2na_1 | B0 | sg13g2_nor2b_1 B_N | 16.892 | 2.652 | 2.118 |
| skald_san2na_1 | B1 | sg13g2_nor2b_1 B_N | 17.217 | 2.652 | 2.118 |
| skald_san2nb_1 | A0 | sg13g2_nor2b_1 B_N | 9.478 | 2.652 | 2.118 |
| skald_san2nb_1 | A1 | sg13g2_nor2b_1 B_N | 9.554 | 2.652 | 2.118 |
| skald_san2nb_1 | B0 | sg13g2_nor2b_1 A | 17.151 | 2.711 | 2.763 |
| skald_san2nb_1 | B1 | sg13g2_nor2b_1 A | 17.490 | 2.711 | 2.763 |
| skald_snor2_1 | A0 | sg13g2_nor2_1 A | 9.482 | 3.077 | 2.840 |
| skald_snor2_1 | A1 | sg13g2_nor2_1 A | 9.553 | 3.077 | 2.840 |
| skald_snor2_1 | B0 | sg13g2_nor2_1 B | 17.208 | 2.834 | 2.758 |
| skald_snor2_1 | B1 | sg13g2_nor2_1 B | 17.490 | 2.834 | 2.758 |

## Run times

| step | wall (s) |
|---|---:|
| read definitions and kit Liberty | 0.5 |
| simulations (kit characterizations and FO4, pooled) | 49.2 |
|   characterize sg13g2_or4_1 (kit) typ | 21.2 |
|   characterize sg13g2_or4_1 (kit) slow | 23.1 |
|   characterize sg13g2_and2_1 (kit) typ | 5.3 |
|   characterize sg13g2_and2_1 (kit) slow | 6.2 |
|   characterize sg13g2_nor2b_1 (kit) typ | 5.9 |
|   characterize sg13g2_nor2b_1 (kit) slow | 8.0 |
|   characterize sg13g2_nor2_1 (kit) typ | 4.6 |
|   characterize sg13g2_nor2_1 (kit) slow | 4.8 |
|   characterize sg13g2_buf_2 (kit) typ | 2.6 |
|   characterize sg13g2_buf_2 (kit) slow | 2.3 |
|   characterize sg13g2_inv_1 (kit) typ | 1.4 |
|   characterize sg13g2_inv_1 (kit) slow | 2.2 |
|   characterize sg13g2_inv_2 (kit) typ | 2.1 |
|   characterize sg13g2_inv_2 (kit) slow | 2.0 |
|   characterize sg13g2_inv_4 (kit) typ | 2.6 |
|   characterize sg13g2_inv_4 (kit) slow | 2.0 |
|   FO4 skald_inv_1 typ | 0.0 |
|   FO4 sg13g2_inv_1 typ | 0.0 |
|   FO4 skald_inv_1 slow | 0.0 |
|   FO4 sg13g2_inv_1 slow | 0.0 |
| assemble | 0.2 |
| total | 49.9 |
