# Characterization benchmark: CPU seconds per table point

The run that made this report:

- commit: 2e12dd3b3b9cf3b73eec0c8614c6394e98c6a145
- date: 2026-12-18 (UTC)
- command: `/work/main/.venv/bin/python -m skald.char.bench --views /work/main/build --out /work/runs/i18/char/bench_new --workers 1 --json /work/runs/i18/char/bench_new.json`

The library's logic and tie cells characterized as the views are (skald.views, corners typ, slow, 1 worker), CPU seconds of the ngspice processes and of the Python process (getrusage); a table point is one slew and load of one timing arc, edge and input code, at one corner (skald.char.bench).  The CPU figures are the comparison; wall seconds depend on the machine's load (load average 2.41 at the start, 4.73 at the end of this run).  Reported, never gated.

This run and the run of the figure before ran at the same time, one worker each, on the same extracted views (the views of commit dfa4d1f), on a machine shared with other work: two cells of one drawing (skald_wchbt0_1 and skald_wchbt1_1, below) took CPU seconds 37 % apart in this run, so a ratio is good to about a tenth.  This report was written from the run's figures by `python -m skald.char.bench --figures <its JSON> --before docs/reports/bench_before.json --report docs/reports/bench.md`.

Before (one ngspice process per run): the same module run at commit: dfa4d1f7e1749498090994bdb76bfd4f73a06da8 (uncommitted changes in the tree); date: 2026-12-18 (UTC); command: `/work/main/.venv/bin/python -m skald.char.bench --views /work/main/build --out /work/runs/i18/char/bench_old --workers 1 --json /work/runs/i18/char/bench_old.json`; load average 2.41 at the start, 4.68 at the end.  The tree of that commit (the characterizer as it was: one ngspice process per run) with skald/char/bench.py of commit 2e12dd3 added, its only uncommitted change; run at the same time as the run of this report, one worker each, on the same extracted views (the views of commit dfa4d1f); both wrote the same Liberty to the last digit.

| cell | table points | CPU s before | CPU s now | CPU s per point before | CPU s per point now | now / before |
|---|---:|---:|---:|---:|---:|---:|
| driver edges (once per corner) | - | 48.2 | 48.3 | - | - | 1.00 |
| skald_ac2_1 | 54 | 7.2 | 4.7 | 0.133 | 0.087 | 0.65 |
| skald_buf_2 | 36 | 3.8 | 2.4 | 0.106 | 0.067 | 0.63 |
| skald_c2_1 | 72 | 9.6 | 6.6 | 0.133 | 0.092 | 0.69 |
| skald_inv_1 | 36 | 2.8 | 1.6 | 0.078 | 0.044 | 0.57 |
| skald_inv_2 | 36 | 3.1 | 1.9 | 0.086 | 0.053 | 0.61 |
| skald_inv_4 | 36 | 3.8 | 2.5 | 0.106 | 0.069 | 0.66 |
| skald_or4_1 | 144 | 26.7 | 19.5 | 0.185 | 0.135 | 0.73 |
| skald_san2_1 | 288 | 281.0 | 213.9 | 0.976 | 0.743 | 0.76 |
| skald_san2na_1 | 288 | 308.6 | 217.9 | 1.072 | 0.757 | 0.71 |
| skald_san2nb_1 | 288 | 295.2 | 261.0 | 1.025 | 0.906 | 0.88 |
| skald_snor2_1 | 288 | 272.3 | 245.1 | 0.945 | 0.851 | 0.90 |
| skald_tiehi_1 | 0 | 0.2 | 0.3 | - | - | 1.50 |
| skald_tielo_1 | 0 | 0.3 | 0.2 | - | - | 0.67 |
| skald_wchb_1 | 306 | 150.0 | 91.5 | 0.490 | 0.299 | 0.61 |
| skald_wchbt0_1 | 288 | 131.6 | 83.2 | 0.457 | 0.289 | 0.63 |
| skald_wchbt1_1 | 288 | 128.3 | 114.1 | 0.445 | 0.396 | 0.89 |
| **library** | 2448 | 1672.7 | 1314.7 | 0.683 | 0.537 | 0.79 |

Library now: 1314.7 CPU s (1300.3 ngspice, 14.4 Python) for 2448 table points, 0.537 CPU s per point; 1316.0 s wall with 1 worker.
Library before: 1672.7 CPU s (1658.7 ngspice, 14.0 Python) for 2448 table points, 0.683 CPU s per point; 1674.2 s wall with 1 worker.
Now / before: 0.79 in CPU seconds.

Now, by kind of run (ngspice CPU seconds, from each session's record): setup 171.7 s in 272 runs, measured 728.0 s in 816 runs, walk 233.6 s in 28 runs, leakage 114.5 s in 42 runs; the sessions' own (start-up, removing circuits) 4.5 s; 136 sessions; runs by way: 352 sourced a circuit, 736 changed the loaded one's sources (alter), 70 ran a deck of their own.
