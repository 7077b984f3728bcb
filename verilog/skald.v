// Behavioural models of skald_typ_1p20V_25C cells, written by skald.verilog_model
// from skald_typ_1p20V_25C.lib; delays at the middle table point.
`timescale 1ns/1ps

`celldefine
module skald_c2 (A, B, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  input B;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IQ;
  initial IQ = 1'bx;
  always @(A or B) begin
    casez ({A, B, IQ})
      3'b00?: IQ = 1'b0;  // L L : - : L
      3'b11?: IQ = 1'b1;  // H H : - : H
      3'b01?: ;  // L H : - : N (hold)
      3'b10?: ;  // H L : - : N (hold)
      default: IQ = 1'bx;  // unknown inputs
    endcase
  end
  buf (Q, IQ);
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => Q) = (0.149, 0.189);
    (B => Q) = (0.154, 0.190);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine
