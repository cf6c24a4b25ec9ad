// ============================================================================
// reset_tb.sv          reset test of the wake-up gate
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

  // ==========================================================================
  // Model, gate and stimulus
  // ==========================================================================
  real        vdd   = 1.8;
  real        temp  = 27.0;
  logic [3:0] code  = 4'd8;
  logic       en    = 1'b0;
  logic       powered = 1'b0;
  wire        clkr, rdy_model, clk, ena;

  // RDY is unknown until the logic supply is up; its fall to low is the reset
  wire rdy = powered ? rdy_model : 1'bx;

  sevclk_model #(.PARAMS(`MODEL_PARAMS)) model (
    .VDD(vdd), .TEMP(temp), .EN(ena), .T(code), .CLKR(clkr), .RDY(rdy_model));

  sevclk_wake dut (.EN(en), .RDY(rdy), .CLKR(clkr), .CLK(clk), .ENA(ena));

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================
  // Outputs are sampled on every change and on a 100 ns grid, so that an output
  // stuck at X is counted too. Every unknown output of a sample counts once.
  localparam real GRID_NS = 100.0;

  bit sampling = 1'b0;
  int samples, unknowns, clk_rises;

  function automatic int unknown(logic value);
    return (value !== 1'b0 && value !== 1'b1) ? 1 : 0;
  endfunction

  task automatic sample();
    int count;
    count = unknown(clk) + unknown(ena) + unknown(clkr) + unknown(rdy);
    samples++;
    unknowns += count;
    if (count > 0)
      $display("unknown at %.3f ns: CLK %b ENA %b CLKR %b RDY %b", $realtime, clk, ena, clkr, rdy);
  endtask

  always @(clk or ena or clkr or rdy)
    if (sampling) sample();

  always @(posedge clk) clk_rises++;

  initial begin
    wait (sampling);
    forever begin
      sample();
      #(GRID_NS);
    end
  end

  // ==========================================================================
  // Run
  // ==========================================================================
  // +seed=N deposits random register states from that seed, +state=x leaves
  // them unknown as at power-up. The first two draws of $random and its low
  // bits follow a small seed closely, so the states come from the high bits of
  // the third draw.
  initial begin
    int    seed;
    string state, name;
    logic [31:0] bits;

    state = "random";
    seed  = 1;
    void'($value$plusargs("state=%s", state));
    void'($value$plusargs("seed=%d", seed));

    if (state == "random") begin
      name      = $sformatf("seed_%0d", seed);
      repeat (3) bits = $random(seed);
      dut.sync1 = bits[27];
      dut.sync2 = bits[28];
      dut.count = bits[29];
      dut.gate  = bits[30];
      $display("reset_state %s sync1 %b sync2 %b count %b gate %b",
               name, dut.sync1, dut.sync2, dut.count, dut.gate);
    end else if (state == "x") begin
      name = "all_x";
    end else if (state != "x") begin
      $fatal(1, "reset_tb: unknown state %s", state);
    end

    // Reset, then the first periods of an enable, then the gate closed
    #1    powered  = 1'b1;
    #1    sampling = 1'b1;
    #5000 en = 1'b1;
    #200000;
    en = 1'b0;
    #100000;

    $display("reset_case %s samples %0d unknown %0d edges %0d", name, samples, unknowns, clk_rises);
    $finish;
  end

endmodule
