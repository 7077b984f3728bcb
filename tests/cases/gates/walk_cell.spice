* walk_cell: a behavioural inverter for the walk cases (tests/cases/gates/walk.tsv), no
* device of the kit: its output Y is the inverse of its input A, delayed by the ideal
* line T1 (TD) on its rising edge only (min: Y rises when both A and the delayed A are
* low); with max in place of min, on its falling edge only.
.subckt walk_cell A Y VDD VSS
T1 A VSS ad VSS Z0=50 TD=1.0n
R1 ad VSS 50
B1 Y VSS V = min(v(VDD,VSS)-v(A,VSS), v(VDD,VSS)-v(ad,VSS))
.ends
