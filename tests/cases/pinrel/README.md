# Pin-relation cases (tests/test_pinrel.py, skald.pinrel)

One macro `skald_dualpin_1`, 3.84 x 5.04 um (8 sites), checked with the definition
`cells/skald_dualpin_1.toml` (pairs A = [A0, A1], B = [B0, B1] inputs, Z = [Z0, Z1]
outputs, not checked). In `good.lef` the false pins are 0.20 um Metal2 strips on the
left edge track (x = 0.48), the true pins on the right one (x = 3.36): A over Metal3
tracks 2-5 (y 0.695-2.245), B over tracks 7-10 (y 2.795-4.345). Every other case
changes one thing; its first line says what.

| case | change | verdict |
|---|---|---|
| good | - | pass |
| both_y_plus, both_y_minus | A0 and A1 moved together by +/-5 nm in y | pass |
| glide_track | A0 one Metal3 track lower than A1 (v_y = -0.42) | pass |
| short_ok | A0 and A1 0.29 um tall on track 3: one Via2 landing | pass |
| f_x_plus, f_x_minus | A0 moved +/-5 nm in x | fail |
| f_y_plus, f_y_minus | A0 moved +/-5 nm in y | fail |
| t_y_plus | A1 moved +5 nm in y | fail |
| t_taller, t_shorter, t_wider | A1 one grid step taller, shorter, wider | fail |
| not_mirror | B0 and B1 with a stub on the same side: translates, not mirror images | fail |
| not_translate | B0 and B1 with a stub towards the inside: mirror images, not translates | fail |
| t_off_track | A1 on the second track from the right edge | fail |
| both_inward | A0 +5 nm, A1 -5 nm in x: v_x off the 0.48 track grid | fail |
| short_bottom, short_top | A0 and A1 0.285 um tall (5 nm short at either end) | fail |
| off_grid | A1 top at 2.247 um, off the 5 nm grid | bad input (exit 2) |
| no_b1 | no pin B1 | bad input (exit 2) |
