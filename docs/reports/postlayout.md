# Logic cells: extracted against the Verilog model, and extracted beside schematic

The run that made this report:

- commit: a0c638fefd31d4dfef50ac93f9570c5b9132b66f
- date: 2026-12-18 (UTC)
- command: `bash .ci/run` (step postlayout)

Stimulus: every single-input change from every reachable state, 2 ns a step, 0.05 ns edges, 8 fF load, output sampled at 80 % of each step; ngspice on the Magic-extracted netlist (C mode) against Icarus on the model built from the Liberty.

| cell | corner | steps | extracted = model |
|---|---|---:|---|
| skald_ac2_1 | typ | 15 | PASS |
| skald_ac2_1 | slow | 15 | PASS |
| skald_c2_1 | typ | 19 | PASS |
| skald_c2_1 | slow | 19 | PASS |
| skald_san2_1 | typ | 33 | PASS |
| skald_san2_1 | slow | 33 | PASS |
| skald_san2na_1 | typ | 33 | PASS |
| skald_san2na_1 | slow | 33 | PASS |
| skald_san2nb_1 | typ | 33 | PASS |
| skald_san2nb_1 | slow | 33 | PASS |
| skald_snor2_1 | typ | 33 | PASS |
| skald_snor2_1 | slow | 33 | PASS |
| skald_wchb_1 | typ | 27 | PASS |
| skald_wchb_1 | slow | 27 | PASS |
| skald_wchbt0_1 | typ | 23 | PASS |
| skald_wchbt0_1 | slow | 23 | PASS |
| skald_wchbt1_1 | typ | 23 | PASS |
| skald_wchbt1_1 | slow | 23 | PASS |

Delays at the middle table point: input transition 0.08 ns (20-80 %), load 0.008 pF, 50 %-50 %, ps.

| cell | corner | arc | schematic | extracted | ext/sch |
|---|---|---|---:|---:|---:|
| skald_ac2_1 | typ | A->Q rise | 132.5 | 158.1 | 1.193 |
| skald_ac2_1 | typ | A->Q fall | 130.8 | 155.2 | 1.187 |
| skald_ac2_1 | typ | P->Q rise | 129.8 | 157.1 | 1.210 |
| skald_ac2_1 | slow | A->Q rise | 188.3 | 229.7 | 1.220 |
| skald_ac2_1 | slow | A->Q fall | 172.9 | 211.6 | 1.224 |
| skald_ac2_1 | slow | P->Q rise | 178.3 | 221.8 | 1.244 |
| skald_c2_1 | typ | A->Q rise | 132.4 | 156.3 | 1.181 |
| skald_c2_1 | typ | A->Q fall | 165.0 | 195.2 | 1.183 |
| skald_c2_1 | typ | B->Q rise | 139.8 | 165.8 | 1.186 |
| skald_c2_1 | typ | B->Q fall | 169.2 | 200.4 | 1.184 |
| skald_c2_1 | slow | A->Q rise | 188.3 | 227.4 | 1.208 |
| skald_c2_1 | slow | A->Q fall | 232.4 | 281.3 | 1.211 |
| skald_c2_1 | slow | B->Q rise | 193.6 | 236.2 | 1.220 |
| skald_c2_1 | slow | B->Q fall | 228.9 | 279.9 | 1.223 |
| skald_san2_1 | typ | A0->Z0 rise | 193.2 | 297.8 | 1.542 |
| skald_san2_1 | typ | A0->Z0 fall | 295.0 | 460.3 | 1.560 |
| skald_san2_1 | typ | A1->Z0 rise | 193.2 | 301.0 | 1.559 |
| skald_san2_1 | typ | A1->Z0 fall | 294.5 | 472.7 | 1.605 |
| skald_san2_1 | typ | B0->Z0 rise | 200.5 | 311.4 | 1.553 |
| skald_san2_1 | typ | B0->Z0 fall | 299.1 | 477.7 | 1.597 |
| skald_san2_1 | typ | B1->Z0 rise | 200.5 | 309.1 | 1.542 |
| skald_san2_1 | typ | B1->Z0 fall | 299.1 | 465.5 | 1.556 |
| skald_san2_1 | typ | A1->Z1 rise | 193.2 | 297.8 | 1.542 |
| skald_san2_1 | typ | A1->Z1 fall | 294.5 | 461.3 | 1.566 |
| skald_san2_1 | typ | B1->Z1 rise | 200.5 | 307.9 | 1.536 |
| skald_san2_1 | typ | B1->Z1 fall | 298.6 | 466.3 | 1.562 |
| skald_san2_1 | slow | A0->Z0 rise | 288.1 | 459.0 | 1.593 |
| skald_san2_1 | slow | A0->Z0 fall | 447.3 | 718.6 | 1.606 |
| skald_san2_1 | slow | A1->Z0 rise | 288.1 | 464.6 | 1.612 |
| skald_san2_1 | slow | A1->Z0 fall | 446.4 | 739.3 | 1.656 |
| skald_san2_1 | slow | B0->Z0 rise | 293.4 | 474.3 | 1.617 |
| skald_san2_1 | slow | B0->Z0 fall | 443.7 | 737.2 | 1.662 |
| skald_san2_1 | slow | B1->Z0 rise | 293.4 | 470.1 | 1.602 |
| skald_san2_1 | slow | B1->Z0 fall | 443.7 | 716.7 | 1.615 |
| skald_san2_1 | slow | A1->Z1 rise | 288.1 | 458.9 | 1.593 |
| skald_san2_1 | slow | A1->Z1 fall | 446.4 | 720.0 | 1.613 |
| skald_san2_1 | slow | B1->Z1 rise | 293.3 | 468.2 | 1.596 |
| skald_san2_1 | slow | B1->Z1 fall | 442.8 | 717.9 | 1.622 |
| skald_san2na_1 | typ | A0->Z0 rise | 193.2 | 297.8 | 1.542 |
| skald_san2na_1 | typ | A0->Z0 fall | 294.5 | 461.3 | 1.566 |
| skald_san2na_1 | typ | A1->Z0 rise | 193.2 | 301.4 | 1.561 |
| skald_san2na_1 | typ | A1->Z0 fall | 295.0 | 472.4 | 1.601 |
| skald_san2na_1 | typ | B0->Z0 rise | 200.5 | 311.4 | 1.553 |
| skald_san2na_1 | typ | B0->Z0 fall | 299.1 | 476.8 | 1.594 |
| skald_san2na_1 | typ | B1->Z0 rise | 200.5 | 312.6 | 1.559 |
| skald_san2na_1 | typ | B1->Z0 fall | 299.1 | 477.4 | 1.596 |
| skald_san2na_1 | typ | A0->Z1 rise | 193.2 | 301.0 | 1.558 |
| skald_san2na_1 | typ | A0->Z1 fall | 294.5 | 472.7 | 1.605 |
| skald_san2na_1 | typ | B1->Z1 rise | 200.5 | 311.4 | 1.553 |
| skald_san2na_1 | typ | B1->Z1 fall | 298.6 | 477.7 | 1.600 |
| skald_san2na_1 | slow | A0->Z0 rise | 288.1 | 458.9 | 1.593 |
| skald_san2na_1 | slow | A0->Z0 fall | 446.4 | 720.0 | 1.613 |
| skald_san2na_1 | slow | A1->Z0 rise | 288.1 | 465.3 | 1.615 |
| skald_san2na_1 | slow | A1->Z0 fall | 447.3 | 739.0 | 1.652 |
| skald_san2na_1 | slow | B0->Z0 rise | 293.4 | 474.3 | 1.617 |
| skald_san2na_1 | slow | B0->Z0 fall | 443.7 | 735.8 | 1.658 |
| skald_san2na_1 | slow | B1->Z0 rise | 293.4 | 476.2 | 1.623 |
| skald_san2na_1 | slow | B1->Z0 fall | 443.7 | 736.9 | 1.661 |
| skald_san2na_1 | slow | A0->Z1 rise | 288.1 | 464.6 | 1.612 |
| skald_san2na_1 | slow | A0->Z1 fall | 446.4 | 739.2 | 1.656 |
| skald_san2na_1 | slow | B1->Z1 rise | 293.3 | 474.2 | 1.617 |
| skald_san2na_1 | slow | B1->Z1 fall | 442.8 | 737.1 | 1.665 |
| skald_san2nb_1 | typ | A0->Z0 rise | 193.2 | 297.8 | 1.542 |
| skald_san2nb_1 | typ | A0->Z0 fall | 295.0 | 460.3 | 1.560 |
| skald_san2nb_1 | typ | A1->Z0 rise | 193.2 | 301.4 | 1.561 |
| skald_san2nb_1 | typ | A1->Z0 fall | 294.5 | 473.3 | 1.607 |
| skald_san2nb_1 | typ | B0->Z0 rise | 200.5 | 307.9 | 1.536 |
| skald_san2nb_1 | typ | B0->Z0 fall | 299.1 | 465.4 | 1.556 |
| skald_san2nb_1 | typ | B1->Z0 rise | 200.5 | 312.6 | 1.559 |
| skald_san2nb_1 | typ | B1->Z0 fall | 299.1 | 478.3 | 1.599 |
| skald_san2nb_1 | typ | A1->Z1 rise | 193.2 | 297.8 | 1.542 |
| skald_san2nb_1 | typ | A1->Z1 fall | 294.5 | 461.1 | 1.566 |
| skald_san2nb_1 | typ | B0->Z1 rise | 200.5 | 309.1 | 1.542 |
| skald_san2nb_1 | typ | B0->Z1 fall | 298.6 | 466.4 | 1.562 |
| skald_san2nb_1 | slow | A0->Z0 rise | 288.1 | 459.0 | 1.593 |
| skald_san2nb_1 | slow | A0->Z0 fall | 447.3 | 718.6 | 1.606 |
| skald_san2nb_1 | slow | A1->Z0 rise | 288.1 | 465.3 | 1.615 |
| skald_san2nb_1 | slow | A1->Z0 fall | 446.4 | 740.3 | 1.658 |
| skald_san2nb_1 | slow | B0->Z0 rise | 293.4 | 468.2 | 1.596 |
| skald_san2nb_1 | slow | B0->Z0 fall | 443.7 | 716.6 | 1.615 |
| skald_san2nb_1 | slow | B1->Z0 rise | 293.4 | 476.2 | 1.623 |
| skald_san2nb_1 | slow | B1->Z0 fall | 443.7 | 738.2 | 1.664 |
| skald_san2nb_1 | slow | A1->Z1 rise | 288.1 | 458.9 | 1.593 |
| skald_san2nb_1 | slow | A1->Z1 fall | 446.4 | 719.7 | 1.612 |
| skald_san2nb_1 | slow | B0->Z1 rise | 293.3 | 470.0 | 1.602 |
| skald_san2nb_1 | slow | B0->Z1 fall | 442.8 | 718.0 | 1.622 |
| skald_snor2_1 | typ | A0->Z0 rise | 193.2 | 297.8 | 1.542 |
| skald_snor2_1 | typ | A0->Z0 fall | 294.5 | 461.1 | 1.566 |
| skald_snor2_1 | typ | A1->Z0 rise | 193.2 | 301.4 | 1.561 |
| skald_snor2_1 | typ | A1->Z0 fall | 295.0 | 472.4 | 1.601 |
| skald_snor2_1 | typ | B0->Z0 rise | 200.5 | 311.4 | 1.553 |
| skald_snor2_1 | typ | B0->Z0 fall | 299.1 | 476.8 | 1.594 |
| skald_snor2_1 | typ | B1->Z0 rise | 200.5 | 312.6 | 1.559 |
| skald_snor2_1 | typ | B1->Z0 fall | 299.1 | 477.4 | 1.596 |
| skald_snor2_1 | typ | A0->Z1 rise | 193.2 | 301.4 | 1.560 |
| skald_snor2_1 | typ | A0->Z1 fall | 294.5 | 473.3 | 1.607 |
| skald_snor2_1 | typ | B0->Z1 rise | 200.5 | 312.6 | 1.559 |
| skald_snor2_1 | typ | B0->Z1 fall | 298.6 | 478.3 | 1.602 |
| skald_snor2_1 | slow | A0->Z0 rise | 288.1 | 458.9 | 1.593 |
| skald_snor2_1 | slow | A0->Z0 fall | 446.4 | 719.7 | 1.612 |
| skald_snor2_1 | slow | A1->Z0 rise | 288.1 | 465.3 | 1.615 |
| skald_snor2_1 | slow | A1->Z0 fall | 447.3 | 739.0 | 1.652 |
| skald_snor2_1 | slow | B0->Z0 rise | 293.4 | 474.3 | 1.617 |
| skald_snor2_1 | slow | B0->Z0 fall | 443.7 | 735.8 | 1.658 |
| skald_snor2_1 | slow | B1->Z0 rise | 293.4 | 476.2 | 1.623 |
| skald_snor2_1 | slow | B1->Z0 fall | 443.7 | 736.9 | 1.661 |
| skald_snor2_1 | slow | A0->Z1 rise | 288.1 | 465.2 | 1.615 |
| skald_snor2_1 | slow | A0->Z1 fall | 446.4 | 740.2 | 1.658 |
| skald_snor2_1 | slow | B0->Z1 rise | 293.3 | 476.1 | 1.623 |
| skald_snor2_1 | slow | B0->Z1 fall | 442.8 | 738.1 | 1.667 |
| skald_wchb_1 | typ | L0->R0 rise | 161.9 | 219.7 | 1.357 |
| skald_wchb_1 | typ | L0->R0 fall | 195.5 | 263.0 | 1.345 |
| skald_wchb_1 | typ | RE->R0 rise | 172.8 | 229.2 | 1.326 |
| skald_wchb_1 | typ | RE->R0 fall | 194.1 | 258.3 | 1.331 |
| skald_wchb_1 | typ | RN->R0 fall | 451.2 | 635.0 | 1.408 |
| skald_wchb_1 | typ | L1->R1 rise | 161.9 | 219.7 | 1.357 |
| skald_wchb_1 | typ | L1->R1 fall | 195.5 | 263.0 | 1.345 |
| skald_wchb_1 | typ | RE->R1 rise | 172.8 | 229.2 | 1.326 |
| skald_wchb_1 | typ | RE->R1 fall | 194.1 | 258.3 | 1.331 |
| skald_wchb_1 | typ | RN->R1 fall | 451.2 | 635.0 | 1.408 |
| skald_wchb_1 | typ | L0->LE rise | 256.9 | 343.3 | 1.336 |
| skald_wchb_1 | typ | L0->LE fall | 242.5 | 327.1 | 1.349 |
| skald_wchb_1 | typ | L1->LE rise | 256.9 | 343.4 | 1.337 |
| skald_wchb_1 | typ | L1->LE fall | 242.5 | 327.1 | 1.349 |
| skald_wchb_1 | typ | RE->LE rise | 255.5 | 338.6 | 1.325 |
| skald_wchb_1 | typ | RE->LE fall | 253.5 | 336.7 | 1.328 |
| skald_wchb_1 | typ | RN->LE rise | 515.5 | 719.8 | 1.396 |
| skald_wchb_1 | slow | L0->R0 rise | 228.3 | 320.1 | 1.402 |
| skald_wchb_1 | slow | L0->R0 fall | 278.6 | 385.2 | 1.383 |
| skald_wchb_1 | slow | RE->R0 rise | 249.8 | 340.8 | 1.364 |
| skald_wchb_1 | slow | RE->R0 fall | 267.2 | 368.6 | 1.380 |
| skald_wchb_1 | slow | RN->R0 fall | 598.0 | 866.8 | 1.449 |
| skald_wchb_1 | slow | L1->R1 rise | 228.3 | 320.1 | 1.402 |
| skald_wchb_1 | slow | L1->R1 fall | 278.6 | 385.2 | 1.383 |
| skald_wchb_1 | slow | RE->R1 rise | 249.8 | 340.8 | 1.364 |
| skald_wchb_1 | slow | RE->R1 fall | 267.2 | 368.6 | 1.380 |
| skald_wchb_1 | slow | RN->R1 fall | 598.0 | 866.8 | 1.449 |
| skald_wchb_1 | slow | L0->LE rise | 378.0 | 516.1 | 1.365 |
| skald_wchb_1 | slow | L0->LE fall | 358.8 | 495.2 | 1.380 |
| skald_wchb_1 | slow | L1->LE rise | 378.0 | 516.1 | 1.365 |
| skald_wchb_1 | slow | L1->LE fall | 358.8 | 495.2 | 1.380 |
| skald_wchb_1 | slow | RE->LE rise | 366.6 | 499.4 | 1.362 |
| skald_wchb_1 | slow | RE->LE fall | 380.3 | 515.9 | 1.357 |
| skald_wchb_1 | slow | RN->LE rise | 702.2 | 1004.9 | 1.431 |
| skald_wchbt0_1 | typ | L0->R0 rise | 161.9 | 219.7 | 1.357 |
| skald_wchbt0_1 | typ | L0->R0 fall | 195.5 | 263.0 | 1.345 |
| skald_wchbt0_1 | typ | RE->R0 rise | 172.8 | 229.2 | 1.326 |
| skald_wchbt0_1 | typ | RE->R0 fall | 194.1 | 258.2 | 1.330 |
| skald_wchbt0_1 | typ | RN->R0 rise | 159.8 | 283.4 | 1.773 |
| skald_wchbt0_1 | typ | L1->R1 rise | 161.9 | 219.7 | 1.357 |
| skald_wchbt0_1 | typ | L1->R1 fall | 195.5 | 263.0 | 1.345 |
| skald_wchbt0_1 | typ | RE->R1 rise | 172.8 | 229.2 | 1.326 |
| skald_wchbt0_1 | typ | RE->R1 fall | 194.1 | 258.3 | 1.331 |
| skald_wchbt0_1 | typ | L0->LE rise | 256.9 | 343.3 | 1.336 |
| skald_wchbt0_1 | typ | L0->LE fall | 242.5 | 327.1 | 1.349 |
| skald_wchbt0_1 | typ | L1->LE rise | 256.9 | 343.4 | 1.337 |
| skald_wchbt0_1 | typ | L1->LE fall | 242.5 | 327.1 | 1.349 |
| skald_wchbt0_1 | typ | RE->LE rise | 256.9 | 341.7 | 1.330 |
| skald_wchbt0_1 | typ | RE->LE fall | 253.5 | 336.7 | 1.328 |
| skald_wchbt0_1 | typ | RN->LE fall | 239.8 | 389.9 | 1.626 |
| skald_wchbt0_1 | slow | L0->R0 rise | 228.3 | 320.1 | 1.402 |
| skald_wchbt0_1 | slow | L0->R0 fall | 278.6 | 385.2 | 1.383 |
| skald_wchbt0_1 | slow | RE->R0 rise | 249.8 | 340.8 | 1.364 |
| skald_wchbt0_1 | slow | RE->R0 fall | 267.2 | 368.6 | 1.379 |
| skald_wchbt0_1 | slow | RN->R0 rise | 242.2 | 430.9 | 1.779 |
| skald_wchbt0_1 | slow | L1->R1 rise | 228.3 | 320.1 | 1.402 |
| skald_wchbt0_1 | slow | L1->R1 fall | 278.6 | 385.2 | 1.383 |
| skald_wchbt0_1 | slow | RE->R1 rise | 249.8 | 340.8 | 1.364 |
| skald_wchbt0_1 | slow | RE->R1 fall | 267.2 | 368.6 | 1.380 |
| skald_wchbt0_1 | slow | L0->LE rise | 378.0 | 516.1 | 1.365 |
| skald_wchbt0_1 | slow | L0->LE fall | 358.8 | 495.1 | 1.380 |
| skald_wchbt0_1 | slow | L1->LE rise | 378.0 | 516.1 | 1.365 |
| skald_wchbt0_1 | slow | L1->LE fall | 358.8 | 495.2 | 1.380 |
| skald_wchbt0_1 | slow | RE->LE rise | 368.6 | 504.2 | 1.368 |
| skald_wchbt0_1 | slow | RE->LE fall | 380.3 | 515.9 | 1.356 |
| skald_wchbt0_1 | slow | RN->LE fall | 371.8 | 604.8 | 1.627 |
| skald_wchbt1_1 | typ | L0->R0 rise | 161.9 | 219.7 | 1.357 |
| skald_wchbt1_1 | typ | L0->R0 fall | 195.5 | 263.0 | 1.345 |
| skald_wchbt1_1 | typ | RE->R0 rise | 172.8 | 229.2 | 1.326 |
| skald_wchbt1_1 | typ | RE->R0 fall | 194.1 | 258.3 | 1.331 |
| skald_wchbt1_1 | typ | L1->R1 rise | 161.9 | 219.7 | 1.357 |
| skald_wchbt1_1 | typ | L1->R1 fall | 195.5 | 263.0 | 1.345 |
| skald_wchbt1_1 | typ | RE->R1 rise | 172.8 | 229.2 | 1.326 |
| skald_wchbt1_1 | typ | RE->R1 fall | 194.1 | 258.2 | 1.330 |
| skald_wchbt1_1 | typ | RN->R1 rise | 159.8 | 283.4 | 1.773 |
| skald_wchbt1_1 | typ | L0->LE rise | 256.9 | 343.3 | 1.336 |
| skald_wchbt1_1 | typ | L0->LE fall | 242.5 | 327.1 | 1.349 |
| skald_wchbt1_1 | typ | L1->LE rise | 256.9 | 343.3 | 1.336 |
| skald_wchbt1_1 | typ | L1->LE fall | 242.5 | 327.1 | 1.349 |
| skald_wchbt1_1 | typ | RE->LE rise | 256.9 | 341.8 | 1.330 |
| skald_wchbt1_1 | typ | RE->LE fall | 253.5 | 336.7 | 1.328 |
| skald_wchbt1_1 | typ | RN->LE fall | 239.8 | 389.9 | 1.626 |
| skald_wchbt1_1 | slow | L0->R0 rise | 228.3 | 320.1 | 1.402 |
| skald_wchbt1_1 | slow | L0->R0 fall | 278.6 | 385.2 | 1.383 |
| skald_wchbt1_1 | slow | RE->R0 rise | 249.8 | 340.8 | 1.364 |
| skald_wchbt1_1 | slow | RE->R0 fall | 267.2 | 368.6 | 1.380 |
| skald_wchbt1_1 | slow | L1->R1 rise | 228.3 | 320.1 | 1.402 |
| skald_wchbt1_1 | slow | L1->R1 fall | 278.6 | 385.2 | 1.383 |
| skald_wchbt1_1 | slow | RE->R1 rise | 249.8 | 340.8 | 1.364 |
| skald_wchbt1_1 | slow | RE->R1 fall | 267.2 | 368.6 | 1.379 |
| skald_wchbt1_1 | slow | RN->R1 rise | 242.2 | 430.9 | 1.779 |
| skald_wchbt1_1 | slow | L0->LE rise | 378.0 | 516.1 | 1.365 |
| skald_wchbt1_1 | slow | L0->LE fall | 358.8 | 495.2 | 1.380 |
| skald_wchbt1_1 | slow | L1->LE rise | 378.0 | 516.1 | 1.365 |
| skald_wchbt1_1 | slow | L1->LE fall | 358.8 | 495.2 | 1.380 |
| skald_wchbt1_1 | slow | RE->LE rise | 368.6 | 504.3 | 1.368 |
| skald_wchbt1_1 | slow | RE->LE fall | 380.3 | 515.9 | 1.357 |
| skald_wchbt1_1 | slow | RN->LE fall | 371.8 | 604.8 | 1.627 |

## Wall times (s)

- skald_ac2_1 stimulus checks: 0.9
- skald_ac2_1 schematic characterization: 1.3
- skald_c2_1 stimulus checks: 1.0
- skald_c2_1 schematic characterization: 1.3
- skald_san2_1 stimulus checks: 12.5
- skald_san2_1 schematic characterization: 21.1
- skald_san2na_1 stimulus checks: 13.5
- skald_san2na_1 schematic characterization: 28.5
- skald_san2nb_1 stimulus checks: 16.1
- skald_san2nb_1 schematic characterization: 30.2
- skald_snor2_1 stimulus checks: 22.4
- skald_snor2_1 schematic characterization: 26.7
- skald_wchb_1 stimulus checks: 5.2
- skald_wchb_1 schematic characterization: 16.2
- skald_wchbt0_1 stimulus checks: 4.2
- skald_wchbt0_1 schematic characterization: 11.4
- skald_wchbt1_1 stimulus checks: 4.6
- skald_wchbt1_1 schematic characterization: 12.3

---

The same step on the other cells, in the second stage of the same run:

# Logic cells: extracted against the Verilog model, and extracted beside schematic

The run that made this report:

- commit: a0c638fefd31d4dfef50ac93f9570c5b9132b66f
- date: 2026-12-18 (UTC)
- command: `bash .ci/run` (step postlayout)

Stimulus: every single-input change from every reachable state, 2 ns a step, 0.05 ns edges, 8 fF load, output sampled at 80 % of each step; ngspice on the Magic-extracted netlist (C mode) against Icarus on the model built from the Liberty.

| cell | corner | steps | extracted = model |
|---|---|---:|---|
| skald_buf_2 | typ | 3 | PASS |
| skald_buf_2 | slow | 3 | PASS |
| skald_inv_1 | typ | 3 | PASS |
| skald_inv_1 | slow | 3 | PASS |
| skald_inv_2 | typ | 3 | PASS |
| skald_inv_2 | slow | 3 | PASS |
| skald_inv_4 | typ | 3 | PASS |
| skald_inv_4 | slow | 3 | PASS |
| skald_or4_1 | typ | 72 | PASS |
| skald_or4_1 | slow | 72 | PASS |

Delays at the middle table point: input transition 0.08 ns (20-80 %), load 0.008 pF, 50 %-50 %, ps.

| cell | corner | arc | schematic | extracted | ext/sch |
|---|---|---|---:|---:|---:|
| skald_buf_2 | typ | A->X rise | 98.7 | 110.1 | 1.115 |
| skald_buf_2 | typ | A->X fall | 101.0 | 113.1 | 1.119 |
| skald_buf_2 | slow | A->X rise | 135.6 | 152.8 | 1.127 |
| skald_buf_2 | slow | A->X fall | 138.1 | 156.2 | 1.132 |
| skald_inv_1 | typ | A->Y rise | 67.9 | 73.2 | 1.079 |
| skald_inv_1 | typ | A->Y fall | 65.2 | 70.1 | 1.075 |
| skald_inv_1 | slow | A->Y rise | 88.1 | 95.7 | 1.086 |
| skald_inv_1 | slow | A->Y fall | 85.7 | 92.7 | 1.082 |
| skald_inv_2 | typ | A->Y rise | 52.0 | 54.7 | 1.052 |
| skald_inv_2 | typ | A->Y fall | 50.5 | 53.0 | 1.050 |
| skald_inv_2 | slow | A->Y rise | 67.7 | 71.3 | 1.053 |
| skald_inv_2 | slow | A->Y fall | 66.3 | 69.7 | 1.051 |
| skald_inv_4 | typ | A->Y rise | 42.1 | 44.2 | 1.050 |
| skald_inv_4 | typ | A->Y fall | 41.3 | 43.2 | 1.047 |
| skald_inv_4 | slow | A->Y rise | 55.7 | 58.3 | 1.045 |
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
| skald_or4_1 | slow | C->X fall | 370.8 | 415.4 | 1.120 |
| skald_or4_1 | slow | D->X rise | 179.7 | 198.3 | 1.103 |
| skald_or4_1 | slow | D->X fall | 381.7 | 423.4 | 1.109 |

## Wall times (s)

- skald_buf_2 stimulus checks: 0.4
- skald_buf_2 schematic characterization: 1.0
- skald_inv_1 stimulus checks: 0.3
- skald_inv_1 schematic characterization: 0.6
- skald_inv_2 stimulus checks: 0.3
- skald_inv_2 schematic characterization: 0.6
- skald_inv_4 stimulus checks: 0.4
- skald_inv_4 schematic characterization: 0.6
- skald_or4_1 stimulus checks: 3.6
- skald_or4_1 schematic characterization: 2.5
