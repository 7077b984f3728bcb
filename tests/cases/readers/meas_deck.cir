* skald tests: an RC deck whose measurements ok1, a_long_measurement_name and ok2 succeed
* and bad1 (a target never reached) and bad2 (a time past the run's end) fail
V1 a 0 PWL(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.meas tran ok1 TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1
.meas tran bad1 TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=2 RISE=1
.meas tran a_long_measurement_name FIND v(b) AT=2n
.meas tran bad2 FIND v(b) AT=10n
.meas tran ok2 INTEG i(V1) FROM=0 TO=2n
.end
