// Gate-level netlist in the form that Yosys writes, for the SPICE converter's tests

module top(a, clk, rst_n, y, q);
  input a;
  wire a;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output y;
  wire y;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire \tie.hi ;
  cell_inv u1 (
    .Y(_0_),
    .A(a)
  );
  cell_inv u2 (
    .A(_0_),
    .Y(y)
  );
  cell_ff \state[0] (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  cell_tie tie (
    .HI(\tie.hi )
  );
  keeper hold (
    .clk(clk),
    .d(\tie.hi ),
    .q(q[1])
  );
endmodule

module keeper(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  cell_ff _1_ (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
endmodule
