module known (q, reset_n, data, clock);
  output q;
  input reset_n, data, clock;
  sky130_fd_sc_hd__dfrtp_1 flop (.Q(q), .RESET_B(reset_n), .D(data), .CLK(clock));
endmodule
