* Two tie cells written for tests/test_dctest.py (not Skald cells, not extracted): the
* output device's gate held by a diode-connected device of the other kind, and a
* capacitor on each net as an extracted netlist has them.  Ports in the order Magic
* writes them (by label), as an extracted netlist has them.
* syn_tiehi: HI through the PMOS XP (gate on n, which the diode XN holds near VSS)
* syn_tielo: LO through the NMOS XN (gate on p, which the diode XP holds near VDD)

.subckt syn_tiehi VSS VDD HI
XP HI n VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN n n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 HI VSS 0.3f
C1 n VDD 0.1f
.ends

.subckt syn_tielo VSS VDD LO
XP p p VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN LO p VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 LO VSS 0.3f
C1 p VDD 0.1f
.ends
