// Cell ports in Liberty order, as Yosys writes them with write_verilog -blackboxes

module cell_inv(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
endmodule

module cell_ff(CLK, D, Q, RESET_B);
  input CLK;
  wire CLK;
  input D;
  wire D;
  output Q;
  wire Q;
  input RESET_B;
  wire RESET_B;
endmodule

module cell_tie(HI, LO);
  output HI;
  wire HI;
  output LO;
  wire LO;
endmodule
