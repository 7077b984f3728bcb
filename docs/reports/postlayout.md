# Logic cells: extracted against the Verilog model, and extracted beside schematic

(One run of `make test` on 2026-12-17, a fresh clone on two cores, copied from build/ci/post.)

Stimulus: every single-input change from every reachable state, 2 ns a step, 0.05 ns edges, 8 fF load, output sampled at 80 % of each step; ngspice on the Magic-extracted netlist (C mode) against Icarus on the model built from the Liberty.

| cell | corner | steps | extracted = model |
|---|---|---:|---|
| skald_ac2_1 | typ | 15 | PASS |
| skald_ac2_1 | slow | 15 | PASS |
| skald_buf_2 | typ | 3 | PASS |
| skald_buf_2 | slow | 3 | PASS |
| skald_c2_1 | typ | 19 | PASS |
| skald_c2_1 | slow | 19 | PASS |
| skald_inv_1 | typ | 3 | PASS |
| skald_inv_1 | slow | 3 | PASS |
| skald_inv_2 | typ | 3 | PASS |
| skald_inv_2 | slow | 3 | PASS |
| skald_inv_4 | typ | 3 | PASS |
| skald_inv_4 | slow | 3 | PASS |
| skald_or4_1 | typ | 72 | PASS |
| skald_or4_1 | slow | 72 | PASS |
| skald_san2_1 | typ | 33 | PASS |
| skald_san2_1 | slow | 33 | PASS |
| skald_san2na_1 | typ | 33 | PASS |
| skald_san2na_1 | slow | 33 | PASS |
| skald_san2nb_1 | typ | 33 | PASS |
| skald_san2nb_1 | slow | 33 | PASS |
| skald_snor2_1 | typ | 33 | PASS |
| skald_snor2_1 | slow | 33 | PASS |

Delays at the middle table point: input transition 0.08 ns (20-80 %), load 0.008 pF, 50 %-50 %, ps.

| cell | corner | arc | schematic | extracted | ext/sch |
|---|---|---|---:|---:|---:|
| skald_ac2_1 | typ | A->Q rise | 132.5 | 158.1 | 1.193 |
| skald_ac2_1 | typ | A->Q fall | 130.8 | 155.2 | 1.187 |
| skald_ac2_1 | typ | P->Q rise | 129.8 | 157.1 | 1.210 |
| skald_ac2_1 | slow | A->Q rise | 188.3 | 229.7 | 1.220 |
| skald_ac2_1 | slow | A->Q fall | 172.9 | 211.6 | 1.224 |
| skald_ac2_1 | slow | P->Q rise | 178.3 | 221.8 | 1.244 |
| skald_buf_2 | typ | A->X rise | 98.7 | 110.1 | 1.115 |
| skald_buf_2 | typ | A->X fall | 101.0 | 113.1 | 1.119 |
| skald_buf_2 | slow | A->X rise | 135.6 | 152.8 | 1.127 |
| skald_buf_2 | slow | A->X fall | 138.1 | 156.2 | 1.132 |
| skald_c2_1 | typ | A->Q rise | 132.3 | 156.3 | 1.181 |
| skald_c2_1 | typ | A->Q fall | 165.0 | 195.1 | 1.183 |
| skald_c2_1 | typ | B->Q rise | 139.8 | 165.8 | 1.186 |
| skald_c2_1 | typ | B->Q fall | 169.2 | 200.4 | 1.184 |
| skald_c2_1 | slow | A->Q rise | 188.2 | 227.4 | 1.208 |
| skald_c2_1 | slow | A->Q fall | 232.4 | 281.3 | 1.211 |
| skald_c2_1 | slow | B->Q rise | 193.7 | 236.2 | 1.220 |
| skald_c2_1 | slow | B->Q fall | 228.9 | 279.9 | 1.223 |
| skald_inv_1 | typ | A->Y rise | 67.9 | 73.2 | 1.079 |
| skald_inv_1 | typ | A->Y fall | 65.2 | 70.1 | 1.075 |
| skald_inv_1 | slow | A->Y rise | 88.1 | 95.7 | 1.086 |
| skald_inv_1 | slow | A->Y fall | 85.7 | 92.7 | 1.082 |
| skald_inv_2 | typ | A->Y rise | 52.0 | 54.7 | 1.052 |
| skald_inv_2 | typ | A->Y fall | 50.5 | 53.0 | 1.050 |
| skald_inv_2 | slow | A->Y rise | 67.8 | 71.3 | 1.053 |
| skald_inv_2 | slow | A->Y fall | 66.3 | 69.7 | 1.051 |
| skald_inv_4 | typ | A->Y rise | 42.1 | 44.2 | 1.050 |
| skald_inv_4 | typ | A->Y fall | 41.3 | 43.2 | 1.047 |
| skald_inv_4 | slow | A->Y rise | 55.8 | 58.3 | 1.045 |
| skald_inv_4 | slow | A->Y fall | 54.7 | 57.1 | 1.043 |
| skald_or4_1 | typ | A->X rise | 110.4 | 124.9 | 1.132 |
| skald_or4_1 | typ | A->X fall | 195.5 | 233.0 | 1.192 |
| skald_or4_1 | typ | B->X rise | 119.3 | 131.8 | 1.105 |
| skald_or4_1 | typ | B->X fall | 226.7 | 257.4 | 1.135 |
| skald_or4_1 | typ | C->X rise | 124.7 | 136.8 | 1.097 |
| skald_or4_1 | typ | C->X fall | 244.3 | 272.4 | 1.115 |
| skald_or4_1 | typ | D->X rise | 127.6 | 139.6 | 1.094 |
| skald_or4_1 | typ | D->X fall | 251.4 | 277.6 | 1.104 |
| skald_or4_1 | slow | A->X rise | 155.3 | 177.3 | 1.142 |
| skald_or4_1 | slow | A->X fall | 294.5 | 354.9 | 1.205 |
| skald_or4_1 | slow | B->X rise | 167.8 | 186.9 | 1.114 |
| skald_or4_1 | slow | B->X fall | 344.0 | 392.7 | 1.142 |
| skald_or4_1 | slow | C->X rise | 175.7 | 194.3 | 1.106 |
| skald_or4_1 | slow | C->X fall | 370.8 | 415.5 | 1.120 |
| skald_or4_1 | slow | D->X rise | 179.7 | 198.3 | 1.103 |
| skald_or4_1 | slow | D->X fall | 381.7 | 423.4 | 1.109 |
| skald_san2_1 | typ | A0->Z0 rise | 200.8 | 281.8 | 1.404 |
| skald_san2_1 | typ | A0->Z0 fall | 305.8 | 439.8 | 1.438 |
| skald_san2_1 | typ | A1->Z0 rise | 196.9 | 289.7 | 1.472 |
| skald_san2_1 | typ | A1->Z0 fall | 297.5 | 465.9 | 1.566 |
| skald_san2_1 | typ | B0->Z0 rise | 208.1 | 291.6 | 1.401 |
| skald_san2_1 | typ | B0->Z0 fall | 309.9 | 445.3 | 1.437 |
| skald_san2_1 | typ | B1->Z0 rise | 204.2 | 294.5 | 1.442 |
| skald_san2_1 | typ | B1->Z0 fall | 301.7 | 451.5 | 1.496 |
| skald_san2_1 | typ | A1->Z1 rise | 200.8 | 281.8 | 1.404 |
| skald_san2_1 | typ | A1->Z1 fall | 305.0 | 438.1 | 1.436 |
| skald_san2_1 | typ | B1->Z1 rise | 208.1 | 291.6 | 1.401 |
| skald_san2_1 | typ | B1->Z1 fall | 309.1 | 443.6 | 1.435 |
| skald_san2_1 | slow | A0->Z0 rise | 300.3 | 433.8 | 1.445 |
| skald_san2_1 | slow | A0->Z0 fall | 459.8 | 679.2 | 1.477 |
| skald_san2_1 | slow | A1->Z0 rise | 293.8 | 447.7 | 1.524 |
| skald_san2_1 | slow | A1->Z0 fall | 446.6 | 721.7 | 1.616 |
| skald_san2_1 | slow | B0->Z0 rise | 305.5 | 442.9 | 1.450 |
| skald_san2_1 | slow | B0->Z0 fall | 456.2 | 678.2 | 1.487 |
| skald_san2_1 | slow | B1->Z0 rise | 299.0 | 448.1 | 1.498 |
| skald_san2_1 | slow | B1->Z0 fall | 443.2 | 688.1 | 1.553 |
| skald_san2_1 | slow | A1->Z1 rise | 300.2 | 433.9 | 1.445 |
| skald_san2_1 | slow | A1->Z1 fall | 458.5 | 676.3 | 1.475 |
| skald_san2_1 | slow | B1->Z1 rise | 305.5 | 443.0 | 1.450 |
| skald_san2_1 | slow | B1->Z1 fall | 454.9 | 675.3 | 1.485 |
| skald_san2na_1 | typ | A0->Z0 rise | 200.8 | 281.8 | 1.404 |
| skald_san2na_1 | typ | A0->Z0 fall | 305.0 | 438.1 | 1.436 |
| skald_san2na_1 | typ | A1->Z0 rise | 196.9 | 289.7 | 1.472 |
| skald_san2na_1 | typ | A1->Z0 fall | 297.6 | 466.0 | 1.566 |
| skald_san2na_1 | typ | B0->Z0 rise | 208.1 | 291.6 | 1.401 |
| skald_san2na_1 | typ | B0->Z0 fall | 309.1 | 443.6 | 1.435 |
| skald_san2na_1 | typ | B1->Z0 rise | 208.1 | 303.9 | 1.461 |
| skald_san2na_1 | typ | B1->Z0 fall | 309.9 | 477.1 | 1.540 |
| skald_san2na_1 | typ | A0->Z1 rise | 196.9 | 289.8 | 1.472 |
| skald_san2na_1 | typ | A0->Z1 fall | 297.5 | 466.0 | 1.566 |
| skald_san2na_1 | typ | B1->Z1 rise | 204.2 | 303.3 | 1.486 |
| skald_san2na_1 | typ | B1->Z1 fall | 301.6 | 473.4 | 1.569 |
| skald_san2na_1 | slow | A0->Z0 rise | 300.2 | 433.9 | 1.445 |
| skald_san2na_1 | slow | A0->Z0 fall | 458.5 | 676.3 | 1.475 |
| skald_san2na_1 | slow | A1->Z0 rise | 293.8 | 447.6 | 1.524 |
| skald_san2na_1 | slow | A1->Z0 fall | 446.8 | 721.9 | 1.616 |
| skald_san2na_1 | slow | B0->Z0 rise | 305.5 | 442.9 | 1.450 |
| skald_san2na_1 | slow | B0->Z0 fall | 454.9 | 675.3 | 1.484 |
| skald_san2na_1 | slow | B1->Z0 rise | 305.5 | 464.2 | 1.519 |
| skald_san2na_1 | slow | B1->Z0 fall | 456.2 | 730.3 | 1.601 |
| skald_san2na_1 | slow | A0->Z1 rise | 293.8 | 447.7 | 1.524 |
| skald_san2na_1 | slow | A0->Z1 fall | 446.6 | 721.8 | 1.616 |
| skald_san2na_1 | slow | B1->Z1 rise | 299.0 | 463.2 | 1.549 |
| skald_san2na_1 | slow | B1->Z1 fall | 443.0 | 723.8 | 1.634 |
| skald_san2nb_1 | typ | A0->Z0 rise | 200.8 | 281.8 | 1.404 |
| skald_san2nb_1 | typ | A0->Z0 fall | 305.8 | 439.8 | 1.438 |
| skald_san2nb_1 | typ | A1->Z0 rise | 200.8 | 293.8 | 1.463 |
| skald_san2nb_1 | typ | A1->Z0 fall | 305.0 | 470.6 | 1.543 |
| skald_san2nb_1 | typ | B0->Z0 rise | 208.1 | 291.6 | 1.401 |
| skald_san2nb_1 | typ | B0->Z0 fall | 309.9 | 445.3 | 1.437 |
| skald_san2nb_1 | typ | B1->Z0 rise | 204.2 | 294.5 | 1.442 |
| skald_san2nb_1 | typ | B1->Z0 fall | 301.7 | 451.5 | 1.496 |
| skald_san2nb_1 | typ | A1->Z1 rise | 196.9 | 282.6 | 1.435 |
| skald_san2nb_1 | typ | A1->Z1 fall | 297.5 | 444.5 | 1.494 |
| skald_san2nb_1 | typ | B0->Z1 rise | 204.2 | 294.5 | 1.442 |
| skald_san2nb_1 | typ | B0->Z1 fall | 301.6 | 451.5 | 1.497 |
| skald_san2nb_1 | slow | A0->Z0 rise | 300.3 | 433.8 | 1.445 |
| skald_san2nb_1 | slow | A0->Z0 fall | 459.8 | 679.2 | 1.477 |
| skald_san2nb_1 | slow | A1->Z0 rise | 300.2 | 454.5 | 1.514 |
| skald_san2nb_1 | slow | A1->Z0 fall | 458.5 | 729.7 | 1.592 |
| skald_san2nb_1 | slow | B0->Z0 rise | 305.5 | 442.9 | 1.450 |
| skald_san2nb_1 | slow | B0->Z0 fall | 456.2 | 678.2 | 1.487 |
| skald_san2nb_1 | slow | B1->Z0 rise | 299.0 | 448.1 | 1.499 |
| skald_san2nb_1 | slow | B1->Z0 fall | 443.2 | 688.1 | 1.553 |
| skald_san2nb_1 | slow | A1->Z1 rise | 293.8 | 435.4 | 1.482 |
| skald_san2nb_1 | slow | A1->Z1 fall | 446.6 | 686.7 | 1.538 |
| skald_san2nb_1 | slow | B0->Z1 rise | 299.0 | 448.1 | 1.498 |
| skald_san2nb_1 | slow | B0->Z1 fall | 443.0 | 687.9 | 1.553 |
| skald_snor2_1 | typ | A0->Z0 rise | 196.9 | 282.6 | 1.435 |
| skald_snor2_1 | typ | A0->Z0 fall | 297.5 | 444.5 | 1.494 |
| skald_snor2_1 | typ | A1->Z0 rise | 196.9 | 289.7 | 1.472 |
| skald_snor2_1 | typ | A1->Z0 fall | 297.6 | 466.0 | 1.566 |
| skald_snor2_1 | typ | B0->Z0 rise | 204.2 | 303.3 | 1.485 |
| skald_snor2_1 | typ | B0->Z0 fall | 301.7 | 473.4 | 1.569 |
| skald_snor2_1 | typ | B1->Z0 rise | 204.2 | 294.5 | 1.442 |
| skald_snor2_1 | typ | B1->Z0 fall | 301.6 | 451.5 | 1.497 |
| skald_snor2_1 | typ | A0->Z1 rise | 200.8 | 293.8 | 1.463 |
| skald_snor2_1 | typ | A0->Z1 fall | 305.0 | 470.7 | 1.543 |
| skald_snor2_1 | typ | B0->Z1 rise | 208.1 | 304.1 | 1.461 |
| skald_snor2_1 | typ | B0->Z1 fall | 309.1 | 476.1 | 1.540 |
| skald_snor2_1 | slow | A0->Z0 rise | 293.8 | 435.4 | 1.482 |
| skald_snor2_1 | slow | A0->Z0 fall | 446.6 | 686.7 | 1.538 |
| skald_snor2_1 | slow | A1->Z0 rise | 293.8 | 447.7 | 1.524 |
| skald_snor2_1 | slow | A1->Z0 fall | 446.8 | 721.9 | 1.616 |
| skald_snor2_1 | slow | B0->Z0 rise | 299.0 | 463.1 | 1.549 |
| skald_snor2_1 | slow | B0->Z0 fall | 443.2 | 723.8 | 1.633 |
| skald_snor2_1 | slow | B1->Z0 rise | 299.0 | 448.1 | 1.498 |
| skald_snor2_1 | slow | B1->Z0 fall | 443.0 | 687.9 | 1.553 |
| skald_snor2_1 | slow | A0->Z1 rise | 300.2 | 454.5 | 1.514 |
| skald_snor2_1 | slow | A0->Z1 fall | 458.5 | 729.8 | 1.592 |
| skald_snor2_1 | slow | B0->Z1 rise | 305.5 | 464.4 | 1.520 |
| skald_snor2_1 | slow | B0->Z1 fall | 454.9 | 728.6 | 1.602 |

## Wall times (s)

- skald_ac2_1 stimulus checks: 1.5
- skald_ac2_1 schematic characterization: 54.9
- skald_buf_2 stimulus checks: 0.4
- skald_buf_2 schematic characterization: 1.0
- skald_c2_1 stimulus checks: 1.0
- skald_c2_1 schematic characterization: 2.9
- skald_inv_1 stimulus checks: 0.4
- skald_inv_1 schematic characterization: 1.2
- skald_inv_2 stimulus checks: 0.4
- skald_inv_2 schematic characterization: 1.0
- skald_inv_4 stimulus checks: 0.4
- skald_inv_4 schematic characterization: 1.4
- skald_or4_1 stimulus checks: 2.7
- skald_or4_1 schematic characterization: 10.0
- skald_san2_1 stimulus checks: 9.5
- skald_san2_1 schematic characterization: 42.7
- skald_san2na_1 stimulus checks: 8.6
- skald_san2na_1 schematic characterization: 39.6
- skald_san2nb_1 stimulus checks: 7.8
- skald_san2nb_1 schematic characterization: 41.8
- skald_snor2_1 stimulus checks: 10.2
- skald_snor2_1 schematic characterization: 43.9
