/* Escaped names and bus bits, as Yosys writes them */
module buses (data, \clock.in , q);
  input [1:0] data;
  input \clock.in ;
  output [1:0] q;
  wire \u0/mid[3] ;
  wire [2:0] bits;
  sky130_fd_sc_hd__inv_1 \u0/inv  (.A(data[1]), .Y(\u0/mid[3] ));
  sky130_fd_sc_hd__inv_1 \u1/inv  (.A(\u0/mid[3] ), .Y(bits[2]));
  sky130_fd_sc_hd__dfrtp_1 _5_ (.CLK(\clock.in ), .D(bits[2]), .RESET_B(data[0]), .Q(q[0]));
  assign q[1] = bits[2];
endmodule
