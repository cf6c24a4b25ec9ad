// ============================================================================
// model_probe.sv       edge log of the model for its tests
// ============================================================================
`timescale 1ns / 1ps

module model_probe;

  real        vdd   = 1.8;
  real        temp  = 27.0;
  logic       en    = 1'b0;
  logic [3:0] code  = 4'd8;
  wire        clkr, rdy;

  real stop_us    = 200.0;
  real en_on_us   = 1.0;
  real en_off_us  = 1.0e9;
  real change_us  = 1.0e9;
  int  code_start = 8;
  int  code_next  = 8;

  sevclk_model #(.PARAMS(`MODEL_PARAMS)) dut (
    .VDD(vdd), .TEMP(temp), .EN(en), .T(code), .CLKR(clkr), .RDY(rdy));

  // Edge log in seconds
  always @(clkr) $display("clkr %b %.12e", clkr, $realtime * 1e-9);
  always @(rdy)  $display("rdy %b %.12e",  rdy,  $realtime * 1e-9);
  always @(en)   $display("en %b %.12e",   en,   $realtime * 1e-9);

  initial begin
    void'($value$plusargs("vdd=%f",       vdd));
    void'($value$plusargs("temp=%f",      temp));
    void'($value$plusargs("code=%d",      code_start));
    void'($value$plusargs("code_next=%d", code_next));
    void'($value$plusargs("change_us=%f", change_us));
    void'($value$plusargs("en_on_us=%f",  en_on_us));
    void'($value$plusargs("en_off_us=%f", en_off_us));
    void'($value$plusargs("stop_us=%f",   stop_us));
    code = code_start;

    fork
      #(en_on_us * 1e3)  en = 1'b1;
      #(en_off_us * 1e3) en = 1'b0;
      #(change_us * 1e3) code = code_next;
    join_none

    #(stop_us * 1e3);
    $display("end %.12e", $realtime * 1e-9);
    $finish;
  end

endmodule
