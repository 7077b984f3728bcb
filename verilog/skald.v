// Behavioural models of skald_typ_1p20V_25C cells, written by skald.verilog_model
// from skald_typ_1p20V_25C.lib; delays at the middle table point.
`timescale 1ns/1ps

`celldefine
module skald_ac2_1 (A, P, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  input P;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IQ;
  initial IQ = 1'bx;
  always @(A or P) begin
    casez ({A, P, IQ})
      3'b11?: IQ = 1'b1;  // H H : - : H
      3'b0??: IQ = 1'b0;  // L - : - : L
      3'b10?: ;  // H L : - : N (hold)
      default: IQ = 1'bx;  // unknown inputs
    endcase
  end
  buf (Q, IQ);
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => Q) = (0.158, 0.155);
    (P => Q) = (0.157, 0.157);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_buf_2 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = A;
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => X) = (0.110, 0.113);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_c2_1 (A, B, Q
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
    (A => Q) = (0.156, 0.195);
    (B => Q) = (0.166, 0.200);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => Y) = (0.073, 0.070);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_inv_2 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => Y) = (0.055, 0.053);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_inv_4 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => Y) = (0.044, 0.043);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_or4_1 (A, B, C, D, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  input B;
  input C;
  input D;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = A|B|C|D;
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (A => X) = (0.125, 0.233);
    (B => X) = (0.132, 0.257);
    (C => X) = (0.137, 0.272);
    (D => X) = (0.140, 0.278);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_san2_1 (A0, A1, B0, B1, Z0, Z1
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A0;
  input A1;
  input B0;
  input B1;
  output Z0;
  output Z1;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IZ0, IZ1;
  initial IZ0 = 1'bx;
  initial IZ1 = 1'bx;
  always @(A0 or A1 or B0 or B1) begin
    casez ({A0, A1, B0, B1, IZ0, IZ1})
      6'b0000??: begin IZ0 = 1'b0; IZ1 = 1'b0; end  // L L L L : - - : L L
      6'b0001??: ;  // L L L H : - - : N N (hold)
      6'b001???: ;  // L L H - : - - : N N (hold)
      6'b0100??: ;  // L H L L : - - : N N (hold)
      6'b0101??: IZ1 = 1'b1;  // L H L H : - - : N H
      6'b0110??: IZ0 = 1'b1;  // L H H L : - - : H N
      6'b0111??: ;  // L H H H : - - : N N (hold)
      6'b1000??: ;  // H L L L : - - : N N (hold)
      6'b1001??: IZ0 = 1'b1;  // H L L H : - - : H N
      6'b1010??: IZ0 = 1'b1;  // H L H L : - - : H N
      6'b1011??: ;  // H L H H : - - : N N (hold)
      6'b11????: ;  // H H - - : - - : N N (hold)
      default: begin IZ0 = 1'bx; IZ1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (Z0, IZ0);
  buf (Z1, IZ1);
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    // a conditional group (Liberty when) is an if path; the default group beside it (the worst of the codes) the ifnone path
    if (B0&~B1) (A0 => Z0) = (0.298, 0.298);
    if (~B0&B1) (A0 => Z0) = (0.298, 0.298);
    ifnone (A0 => Z0) = (0.298, 0.460);
    (A1 => Z0) = (0.301, 0.473);
    if (A0&~A1) (B0 => Z0) = (0.308, 0.308);
    if (~A0&A1) (B0 => Z0) = (0.311, 0.311);
    ifnone (B0 => Z0) = (0.311, 0.478);
    (B1 => Z0) = (0.309, 0.465);
    (A1 => Z1) = (0.298, 0.461);
    (B1 => Z1) = (0.308, 0.466);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_san2na_1 (A0, A1, B0, B1, Z0, Z1
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A0;
  input A1;
  input B0;
  input B1;
  output Z0;
  output Z1;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IZ0, IZ1;
  initial IZ0 = 1'bx;
  initial IZ1 = 1'bx;
  always @(A0 or A1 or B0 or B1) begin
    casez ({A0, A1, B0, B1, IZ0, IZ1})
      6'b0000??: begin IZ0 = 1'b0; IZ1 = 1'b0; end  // L L L L : - - : L L
      6'b0001??: ;  // L L L H : - - : N N (hold)
      6'b001???: ;  // L L H - : - - : N N (hold)
      6'b0100??: ;  // L H L L : - - : N N (hold)
      6'b0101??: IZ0 = 1'b1;  // L H L H : - - : H N
      6'b0110??: IZ0 = 1'b1;  // L H H L : - - : H N
      6'b0111??: ;  // L H H H : - - : N N (hold)
      6'b1000??: ;  // H L L L : - - : N N (hold)
      6'b1001??: IZ1 = 1'b1;  // H L L H : - - : N H
      6'b1010??: IZ0 = 1'b1;  // H L H L : - - : H N
      6'b1011??: ;  // H L H H : - - : N N (hold)
      6'b11????: ;  // H H - - : - - : N N (hold)
      default: begin IZ0 = 1'bx; IZ1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (Z0, IZ0);
  buf (Z1, IZ1);
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    // a conditional group (Liberty when) is an if path; the default group beside it (the worst of the codes) the ifnone path
    (A0 => Z0) = (0.298, 0.461);
    if (B0&~B1) (A1 => Z0) = (0.301, 0.301);
    if (~B0&B1) (A1 => Z0) = (0.301, 0.301);
    ifnone (A1 => Z0) = (0.301, 0.472);
    if (A0&~A1) (B0 => Z0) = (0.308, 0.308);
    if (~A0&A1) (B0 => Z0) = (0.311, 0.311);
    ifnone (B0 => Z0) = (0.311, 0.477);
    (B1 => Z0) = (0.313, 0.477);
    (A0 => Z1) = (0.301, 0.473);
    (B1 => Z1) = (0.311, 0.478);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_san2nb_1 (A0, A1, B0, B1, Z0, Z1
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A0;
  input A1;
  input B0;
  input B1;
  output Z0;
  output Z1;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IZ0, IZ1;
  initial IZ0 = 1'bx;
  initial IZ1 = 1'bx;
  always @(A0 or A1 or B0 or B1) begin
    casez ({A0, A1, B0, B1, IZ0, IZ1})
      6'b0000??: begin IZ0 = 1'b0; IZ1 = 1'b0; end  // L L L L : - - : L L
      6'b0001??: ;  // L L L H : - - : N N (hold)
      6'b001???: ;  // L L H - : - - : N N (hold)
      6'b0100??: ;  // L H L L : - - : N N (hold)
      6'b0101??: IZ0 = 1'b1;  // L H L H : - - : H N
      6'b0110??: IZ1 = 1'b1;  // L H H L : - - : N H
      6'b0111??: ;  // L H H H : - - : N N (hold)
      6'b1000??: ;  // H L L L : - - : N N (hold)
      6'b1001??: IZ0 = 1'b1;  // H L L H : - - : H N
      6'b1010??: IZ0 = 1'b1;  // H L H L : - - : H N
      6'b1011??: ;  // H L H H : - - : N N (hold)
      6'b11????: ;  // H H - - : - - : N N (hold)
      default: begin IZ0 = 1'bx; IZ1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (Z0, IZ0);
  buf (Z1, IZ1);
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    // a conditional group (Liberty when) is an if path; the default group beside it (the worst of the codes) the ifnone path
    if (B0&~B1) (A0 => Z0) = (0.298, 0.298);
    if (~B0&B1) (A0 => Z0) = (0.298, 0.298);
    ifnone (A0 => Z0) = (0.298, 0.460);
    (A1 => Z0) = (0.301, 0.473);
    (B0 => Z0) = (0.308, 0.465);
    if (A0&~A1) (B1 => Z0) = (0.309, 0.309);
    if (~A0&A1) (B1 => Z0) = (0.313, 0.313);
    ifnone (B1 => Z0) = (0.313, 0.478);
    (A1 => Z1) = (0.298, 0.461);
    (B0 => Z1) = (0.309, 0.466);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_snor2_1 (A0, A1, B0, B1, Z0, Z1
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A0;
  input A1;
  input B0;
  input B1;
  output Z0;
  output Z1;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IZ0, IZ1;
  initial IZ0 = 1'bx;
  initial IZ1 = 1'bx;
  always @(A0 or A1 or B0 or B1) begin
    casez ({A0, A1, B0, B1, IZ0, IZ1})
      6'b0000??: begin IZ0 = 1'b0; IZ1 = 1'b0; end  // L L L L : - - : L L
      6'b0001??: ;  // L L L H : - - : N N (hold)
      6'b001???: ;  // L L H - : - - : N N (hold)
      6'b0100??: ;  // L H L L : - - : N N (hold)
      6'b0101??: IZ0 = 1'b1;  // L H L H : - - : H N
      6'b0110??: IZ0 = 1'b1;  // L H H L : - - : H N
      6'b0111??: ;  // L H H H : - - : N N (hold)
      6'b1000??: ;  // H L L L : - - : N N (hold)
      6'b1001??: IZ0 = 1'b1;  // H L L H : - - : H N
      6'b1010??: IZ1 = 1'b1;  // H L H L : - - : N H
      6'b1011??: ;  // H L H H : - - : N N (hold)
      6'b11????: ;  // H H - - : - - : N N (hold)
      default: begin IZ0 = 1'bx; IZ1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (Z0, IZ0);
  buf (Z1, IZ1);
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    // a conditional group (Liberty when) is an if path; the default group beside it (the worst of the codes) the ifnone path
    (A0 => Z0) = (0.298, 0.461);
    if (B0&~B1) (A1 => Z0) = (0.301, 0.301);
    if (~B0&B1) (A1 => Z0) = (0.301, 0.301);
    ifnone (A1 => Z0) = (0.301, 0.472);
    (B0 => Z0) = (0.311, 0.477);
    if (A0&~A1) (B1 => Z0) = (0.309, 0.309);
    if (~A0&A1) (B1 => Z0) = (0.313, 0.313);
    ifnone (B1 => Z0) = (0.313, 0.477);
    (A0 => Z1) = (0.301, 0.473);
    (B0 => Z1) = (0.313, 0.478);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_tiehi_1 (HI
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module skald_tielo_1 (LO
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module skald_wchb_1 (L0, L1, RE, RN, R0, R1, LE
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input L0;
  input L1;
  input RE;
  input RN;
  output R0;
  output R1;
  output LE;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IR0, IR1;
  initial IR0 = 1'bx;
  initial IR1 = 1'bx;
  always @(L0 or L1 or RE or RN) begin
    casez ({L0, L1, RE, RN, IR0, IR1})
      6'b000???: begin IR0 = 1'b0; IR1 = 1'b0; end  // L L L - : - - : L L
      6'b0010??: begin IR0 = 1'b0; IR1 = 1'b0; end  // L L H L : - - : L L
      6'b0011??: ;  // L L H H : - - : N N (hold)
      6'b0100??: begin IR0 = 1'b0; IR1 = 1'b0; end  // L H L L : - - : L L
      6'b0101??: IR0 = 1'b0;  // L H L H : - - : L N
      6'b0110??: begin IR0 = 1'b0; IR1 = 1'b0; end  // L H H L : - - : L L
      6'b0111??: IR1 = 1'b1;  // L H H H : - - : N H
      6'b1000??: begin IR0 = 1'b0; IR1 = 1'b0; end  // H L L L : - - : L L
      6'b1001??: IR1 = 1'b0;  // H L L H : - - : N L
      6'b1010??: begin IR0 = 1'b0; IR1 = 1'b0; end  // H L H L : - - : L L
      6'b1011??: IR0 = 1'b1;  // H L H H : - - : H N
      6'b1100??: begin IR0 = 1'b0; IR1 = 1'b0; end  // H H L L : - - : L L
      6'b1101??: ;  // H H L H : - - : N N (hold)
      6'b1110??: begin IR0 = 1'b0; IR1 = 1'b0; end  // H H H L : - - : L L
      6'b1111??: begin IR0 = 1'b1; IR1 = 1'b1; end  // H H H H : - - : H H
      default: begin IR0 = 1'bx; IR1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (R0, IR0);
  buf (R1, IR1);
  buf (LE, ~(IR0|IR1));
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (L0 => R0) = (0.220, 0.263);
    (RE => R0) = (0.229, 0.258);
    (RN => R0) = (0.635, 0.635);
    (L1 => R1) = (0.220, 0.263);
    (RE => R1) = (0.229, 0.258);
    (RN => R1) = (0.635, 0.635);
    (L0 => LE) = (0.343, 0.327);
    (L1 => LE) = (0.343, 0.327);
    (RE => LE) = (0.339, 0.337);
    (RN => LE) = (0.720, 0.720);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_wchbt0_1 (L0, L1, RE, RN, R0, R1, LE
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input L0;
  input L1;
  input RE;
  input RN;
  output R0;
  output R1;
  output LE;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IR0, IR1;
  initial IR0 = 1'bx;
  initial IR1 = 1'bx;
  always @(L0 or L1 or RE or RN) begin
    casez ({L0, L1, RE, RN, IR0, IR1})
      6'b0000??: begin IR0 = 1'bx; IR1 = 1'b0; end  // L L L L : - - : X L
      6'b0001??: begin IR0 = 1'b0; IR1 = 1'b0; end  // L L L H : - - : L L
      6'b0010??: begin IR0 = 1'b1; IR1 = 1'b0; end  // L L H L : - - : H L
      6'b0011??: ;  // L L H H : - - : N N (hold)
      6'b0100??: begin IR0 = 1'bx; IR1 = 1'b0; end  // L H L L : - - : X L
      6'b0101??: IR0 = 1'b0;  // L H L H : - - : L N
      6'b0110??: begin IR0 = 1'b1; IR1 = 1'b0; end  // L H H L : - - : H L
      6'b0111??: IR1 = 1'b1;  // L H H H : - - : N H
      6'b1000??: begin IR0 = 1'bx; IR1 = 1'b0; end  // H L L L : - - : X L
      6'b1001??: IR1 = 1'b0;  // H L L H : - - : N L
      6'b1010??: begin IR0 = 1'b1; IR1 = 1'b0; end  // H L H L : - - : H L
      6'b1011??: IR0 = 1'b1;  // H L H H : - - : H N
      6'b1100??: begin IR0 = 1'bx; IR1 = 1'b0; end  // H H L L : - - : X L
      6'b1101??: ;  // H H L H : - - : N N (hold)
      6'b1110??: begin IR0 = 1'b1; IR1 = 1'b0; end  // H H H L : - - : H L
      6'b1111??: begin IR0 = 1'b1; IR1 = 1'b1; end  // H H H H : - - : H H
      default: begin IR0 = 1'bx; IR1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (R0, IR0);
  buf (R1, IR1);
  buf (LE, ~(IR0|IR1));
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (L0 => R0) = (0.220, 0.263);
    (RE => R0) = (0.229, 0.258);
    (RN => R0) = (0.283, 0.283);
    (L1 => R1) = (0.220, 0.263);
    (RE => R1) = (0.229, 0.258);
    (L0 => LE) = (0.343, 0.327);
    (L1 => LE) = (0.343, 0.327);
    (RE => LE) = (0.342, 0.337);
    (RN => LE) = (0.390, 0.390);
  endspecify
endmodule
`endcelldefine

`celldefine
module skald_wchbt1_1 (L0, L1, RE, RN, R0, R1, LE
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input L0;
  input L1;
  input RE;
  input RN;
  output R0;
  output R1;
  output LE;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  reg IR0, IR1;
  initial IR0 = 1'bx;
  initial IR1 = 1'bx;
  always @(L0 or L1 or RE or RN) begin
    casez ({L0, L1, RE, RN, IR0, IR1})
      6'b0000??: begin IR0 = 1'b0; IR1 = 1'bx; end  // L L L L : - - : L X
      6'b0001??: begin IR0 = 1'b0; IR1 = 1'b0; end  // L L L H : - - : L L
      6'b0010??: begin IR0 = 1'b0; IR1 = 1'b1; end  // L L H L : - - : L H
      6'b0011??: ;  // L L H H : - - : N N (hold)
      6'b0100??: begin IR0 = 1'b0; IR1 = 1'bx; end  // L H L L : - - : L X
      6'b0101??: IR0 = 1'b0;  // L H L H : - - : L N
      6'b0110??: begin IR0 = 1'b0; IR1 = 1'b1; end  // L H H L : - - : L H
      6'b0111??: IR1 = 1'b1;  // L H H H : - - : N H
      6'b1000??: begin IR0 = 1'b0; IR1 = 1'bx; end  // H L L L : - - : L X
      6'b1001??: IR1 = 1'b0;  // H L L H : - - : N L
      6'b1010??: begin IR0 = 1'b0; IR1 = 1'b1; end  // H L H L : - - : L H
      6'b1011??: IR0 = 1'b1;  // H L H H : - - : H N
      6'b1100??: begin IR0 = 1'b0; IR1 = 1'bx; end  // H H L L : - - : L X
      6'b1101??: ;  // H H L H : - - : N N (hold)
      6'b1110??: begin IR0 = 1'b0; IR1 = 1'b1; end  // H H H L : - - : L H
      6'b1111??: begin IR0 = 1'b1; IR1 = 1'b1; end  // H H H H : - - : H H
      default: begin IR0 = 1'bx; IR1 = 1'bx; end  // unknown inputs
    endcase
  end
  buf (R0, IR0);
  buf (R1, IR1);
  buf (LE, ~(IR0|IR1));
  specify
    // delays: cell_rise/cell_fall at the middle table point (index_1[n/2], index_2[n/2]), ns
    (L0 => R0) = (0.220, 0.263);
    (RE => R0) = (0.229, 0.258);
    (L1 => R1) = (0.220, 0.263);
    (RE => R1) = (0.229, 0.258);
    (RN => R1) = (0.283, 0.283);
    (L0 => LE) = (0.343, 0.327);
    (L1 => LE) = (0.343, 0.327);
    (RE => LE) = (0.342, 0.337);
    (RN => LE) = (0.390, 0.390);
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

`celldefine
module skald_fill_2 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module skald_fill_4 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module skald_tap_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine
