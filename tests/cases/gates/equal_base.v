`timescale 1ns/1ps
module gate_case_buf (A, Q);
  input A;
  output Q;
  assign Q = A;
  specify
    (A => Q) = (0.148522, 0.189389);
  endspecify
endmodule
