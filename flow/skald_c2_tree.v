// 16-input Muller C-element tree: 15 skald_c2 cells (8 + 4 + 2 + 1).
// y rises once all a* are high and falls once all are low.
// Structural netlist for ORFS (SYNTH_NETLIST_FILES): no synthesis.
module skald_c2_tree (a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, a13, a14, a15, y);
  input a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, a13, a14, a15;
  output y;
  wire n1_0, n1_1, n1_2, n1_3, n1_4, n1_5, n1_6, n1_7, n2_0, n2_1, n2_2, n2_3, n3_0, n3_1;
  skald_c2 c1_0 (.A(a0), .B(a1), .Q(n1_0));
  skald_c2 c1_1 (.A(a2), .B(a3), .Q(n1_1));
  skald_c2 c1_2 (.A(a4), .B(a5), .Q(n1_2));
  skald_c2 c1_3 (.A(a6), .B(a7), .Q(n1_3));
  skald_c2 c1_4 (.A(a8), .B(a9), .Q(n1_4));
  skald_c2 c1_5 (.A(a10), .B(a11), .Q(n1_5));
  skald_c2 c1_6 (.A(a12), .B(a13), .Q(n1_6));
  skald_c2 c1_7 (.A(a14), .B(a15), .Q(n1_7));
  skald_c2 c2_0 (.A(n1_0), .B(n1_1), .Q(n2_0));
  skald_c2 c2_1 (.A(n1_2), .B(n1_3), .Q(n2_1));
  skald_c2 c2_2 (.A(n1_4), .B(n1_5), .Q(n2_2));
  skald_c2 c2_3 (.A(n1_6), .B(n1_7), .Q(n2_3));
  skald_c2 c3_0 (.A(n2_0), .B(n2_1), .Q(n3_0));
  skald_c2 c3_1 (.A(n2_2), .B(n2_3), .Q(n3_1));
  skald_c2 c4_0 (.A(n3_0), .B(n3_1), .Q(y));
endmodule
