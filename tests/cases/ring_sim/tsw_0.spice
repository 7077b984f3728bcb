* tsw_0 -- a made-up pipeline stage for the ring simulation tests (not a library cell):
* the WCHB's logic on one dual-rail bit, resets holding a token of value 0 (R0 high).
* Each rail R<k> = C(L<k>, RE): its C-element is a conductance (1 mS) pulling the inner
* node x<k> to !L<k> while L<k> and RE agree, or to its reset level while RN is low,
* and open while they disagree, where only the keeper (a weak inverter from R<k>)
* holds x<k>; R<k> is x<k> through a MOS inverter.  LE = NOR(R0, R1), behavioural.
* Written for tests/test_ring_sim.py (tests/cases/ring_sim/tsw_*.toml define them).
.subckt tsw_0 L0 L1 RE RN R0 R1 LE VDD VSS
Bx0 x0 VSS I=1m*((1-(1-0.5*(1+tanh(20*(v(RN,VSS)/v(VDD,VSS)-0.5)))))*(0.5*(1+tanh(20*(v(L0,VSS)/v(VDD,VSS)-0.5)))*0.5*(1+tanh(20*(v(RE,VSS)/v(VDD,VSS)-0.5)))+(1-0.5*(1+tanh(20*(v(L0,VSS)/v(VDD,VSS)-0.5))))*(1-0.5*(1+tanh(20*(v(RE,VSS)/v(VDD,VSS)-0.5)))))*(v(x0,VSS)-v(VDD,VSS)*(1-0.5*(1+tanh(20*(v(L0,VSS)/v(VDD,VSS)-0.5)))))+(1-0.5*(1+tanh(20*(v(RN,VSS)/v(VDD,VSS)-0.5))))*(v(x0,VSS)-v(VDD,VSS)*0))
Cx0 x0 VSS 10f
XMP_I0 R0 x0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN_I0 R0 x0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP_K0 x0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN_K0 x0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Bx1 x1 VSS I=1m*((1-(1-0.5*(1+tanh(20*(v(RN,VSS)/v(VDD,VSS)-0.5)))))*(0.5*(1+tanh(20*(v(L1,VSS)/v(VDD,VSS)-0.5)))*0.5*(1+tanh(20*(v(RE,VSS)/v(VDD,VSS)-0.5)))+(1-0.5*(1+tanh(20*(v(L1,VSS)/v(VDD,VSS)-0.5))))*(1-0.5*(1+tanh(20*(v(RE,VSS)/v(VDD,VSS)-0.5)))))*(v(x1,VSS)-v(VDD,VSS)*(1-0.5*(1+tanh(20*(v(L1,VSS)/v(VDD,VSS)-0.5)))))+(1-0.5*(1+tanh(20*(v(RN,VSS)/v(VDD,VSS)-0.5))))*(v(x1,VSS)-v(VDD,VSS)*1))
Cx1 x1 VSS 10f
XMP_I1 R1 x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN_I1 R1 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP_K1 x1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN_K1 x1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Ble LE VSS I=1m*(v(LE,VSS)-v(VDD,VSS)*(1-0.5*(1+tanh(20*(v(R0,VSS)/v(VDD,VSS)-0.5))))*(1-0.5*(1+tanh(20*(v(R1,VSS)/v(VDD,VSS)-0.5)))))
Cle LE VSS 10f
.ends
