// ============================================================================
// model_tb.sv          model frequency at one supply, temperature and code
// ============================================================================
`timescale 1ns / 1ps

module model_tb;

  real        vdd   = 1.8;
  real        temp  = 27.0;
  int         value = 8;
  logic       en    = 1'b0;
  logic [3:0] code  = 4'd8;
  wire        clkr, rdy;

  real rises [7];
  int  count = 0;
  real period;

  sevclk_model #(.PARAMS(`MODEL_PARAMS)) model (
    .VDD(vdd), .TEMP(temp), .EN(en), .T(code), .CLKR(clkr), .RDY(rdy));

  always @(posedge clkr) begin
    if (count < 7) rises[count] = $realtime;
    count++;
  end

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp)
        || !$value$plusargs("code=%d", value))
      $fatal(1, "model_tb: +vdd, +temp and +code are needed");
    if (value < 0 || value > 15) $fatal(1, "model_tb: code %0d out of range", value);
    code = value;

    #1000 en = 1'b1;

    // first rising edge, then six periods; the first two are left out
    wait (count >= 7);
    period = (rises[6] - rises[2]) / 4.0;
    $display("f_model_khz = %.6f", 1e6 / period);
    $display("t_first_us = %.6f", (rises[0] - 1000.0) * 1e-3);
    $finish;
  end

  // a model that never oscillates ends the run
  initial begin
    #10_000_000;
    $fatal(1, "model_tb: fewer than seven CLKR rising edges in 10 ms");
  end

endmodule
