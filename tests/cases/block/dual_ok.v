// scr_block: every Skald cell with logic, 3 of each (scr_and2_1, scr_dand2_1, scr_tiehi_1).
// Written by python3 -m skald.block from cells/*.toml; do not edit.
// Structural netlist for ORFS (SYNTH_NETLIST_FILES): no synthesis.
// Dual-rail cells (scr_dand2_1): each input pair takes both rails of one dual-rail signal <sig>_0 (false) / <sig>_1 (true).
module scr_block (in0, din0_0, din0_1, din1_0, din1_1, din2_0, din2_1, din3_0, din3_1, out0, dout0_0, dout0_1);
  input in0;
  input din0_0;
  input din0_1;
  input din1_0;
  input din1_1;
  input din2_0;
  input din2_1;
  input din3_0;
  input din3_1;
  output out0;
  output dout0_0;
  output dout0_1;
  wire n_u_scr_and2_1_0;
  wire n_u_scr_and2_1_1;
  wire n_u_scr_dand2_1_0_Z_0;
  wire n_u_scr_dand2_1_0_Z_1;
  wire n_u_scr_dand2_1_1_Z_0;
  wire n_u_scr_dand2_1_1_Z_1;
  wire n_u_scr_tiehi_1_0;
  wire n_u_scr_tiehi_1_1;
  wire n_u_scr_tiehi_1_2;
  scr_tiehi_1 u_scr_tiehi_1_0 (.HI(n_u_scr_tiehi_1_0));
  scr_tiehi_1 u_scr_tiehi_1_1 (.HI(n_u_scr_tiehi_1_1));
  scr_tiehi_1 u_scr_tiehi_1_2 (.HI(n_u_scr_tiehi_1_2));
  scr_and2_1 u_scr_and2_1_0 (.A(n_u_scr_tiehi_1_0), .B(in0), .X(n_u_scr_and2_1_0));
  scr_and2_1 u_scr_and2_1_1 (.A(n_u_scr_tiehi_1_1), .B(n_u_scr_and2_1_0), .X(n_u_scr_and2_1_1));
  scr_and2_1 u_scr_and2_1_2 (.A(n_u_scr_tiehi_1_2), .B(n_u_scr_and2_1_1), .X(out0));
  scr_dand2_1 u_scr_dand2_1_0 (.A0(din0_0), .A1(din0_1), .B0(din1_0), .B1(din1_1), .Z0(n_u_scr_dand2_1_0_Z_0), .Z1(n_u_scr_dand2_1_0_Z_1));
  scr_dand2_1 u_scr_dand2_1_1 (.A0(n_u_scr_dand2_1_0_Z_0), .A1(n_u_scr_dand2_1_0_Z_1), .B0(din2_0), .B1(din2_1), .Z0(n_u_scr_dand2_1_1_Z_0), .Z1(n_u_scr_dand2_1_1_Z_1));
  scr_dand2_1 u_scr_dand2_1_2 (.A0(n_u_scr_dand2_1_1_Z_0), .A1(n_u_scr_dand2_1_1_Z_1), .B0(din3_0), .B1(din3_1), .Z0(dout0_0), .Z1(dout0_1));
endmodule
