# Committed cases of the ring gate (skald.ring.gate.run_cases): each is a set of rows as
# one run makes them (view, corner, K, the model's cycle time, the simulated one, in ps;
# "deadlock" where there is none) and the verdict the gate must give.  The limit is
# spec.toml [ring] max_model_error_pct (5 %); "just" means within 0.05 percentage points.
# Kmax = 3: rows for K = 1, 2, 3 (live) and K = 4 (deadlocked by the model).

[[case]]
name = "prediction 5.01 % high at K=2"
kind = "past-high"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 882.084, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "prediction 5.01 % low at K=3"
kind = "past-low"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "slow", k = 1, predicted_ps = 2100.0, simulated_ps = 2090.0},
  {view = "extracted", corner = "slow", k = 2, predicted_ps = 1300.0, simulated_ps = 1310.0},
  {view = "extracted", corner = "slow", k = 3, predicted_ps = 2469.753, simulated_ps = 2600.0},
  {view = "extracted", corner = "slow", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "prediction 4.99 % high at K=1"
kind = "inside-high"
expect = "pass"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1417.365, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "prediction 4.99 % low at K=2"
kind = "inside-low"
expect = "pass"
kmax = 3
rows = [
  {view = "schematic", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "schematic", corner = "typ", k = 2, predicted_ps = 798.084, simulated_ps = 840.0},
  {view = "schematic", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "schematic", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "K=3 of four K at two corners 6 % high, the rest within"
kind = "one-k-of-several"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1780.8, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
  {view = "extracted", corner = "slow", k = 1, predicted_ps = 2100.0, simulated_ps = 2090.0},
  {view = "extracted", corner = "slow", k = 2, predicted_ps = 1300.0, simulated_ps = 1310.0},
  {view = "extracted", corner = "slow", k = 3, predicted_ps = 2610.0, simulated_ps = 2600.0},
  {view = "extracted", corner = "slow", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "every K within, both corners (the same rows with K=3 mended)"
kind = "one-k-of-several"
expect = "pass"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
  {view = "extracted", corner = "slow", k = 1, predicted_ps = 2100.0, simulated_ps = 2090.0},
  {view = "extracted", corner = "slow", k = 2, predicted_ps = 1300.0, simulated_ps = 1310.0},
  {view = "extracted", corner = "slow", k = 3, predicted_ps = 2610.0, simulated_ps = 2600.0},
  {view = "extracted", corner = "slow", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "the simulated figure of K=2 missing"
kind = "garbled"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "a word where the model's figure of K=1 belongs"
kind = "garbled"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = "fast", simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "NaN and a negative figure"
kind = "garbled"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = nan, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = -840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "the row of K=3 missing"
kind = "garbled"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "K=4 cycles in simulation where the model predicts deadlock"
kind = "deadlock"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = 840.0},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = 3300.0},
]

[[case]]
name = "K=2 deadlocks in simulation where the model predicts a cycle"
kind = "deadlock"
expect = "fail"
kmax = 3
rows = [
  {view = "extracted", corner = "typ", k = 1, predicted_ps = 1358.0, simulated_ps = 1350.0},
  {view = "extracted", corner = "typ", k = 2, predicted_ps = 845.0, simulated_ps = "deadlock"},
  {view = "extracted", corner = "typ", k = 3, predicted_ps = 1690.0, simulated_ps = 1680.0},
  {view = "extracted", corner = "typ", k = 4, predicted_ps = "deadlock", simulated_ps = "deadlock"},
]

[[case]]
name = "no rows at all"
kind = "garbled"
expect = "fail"
kmax = 3
rows = []
