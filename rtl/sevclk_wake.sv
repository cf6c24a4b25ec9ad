// ============================================================================
// sevclk_wake.sv      wake-up gate for the sleep clock
// ============================================================================

module sevclk_wake (
  input  logic EN,
  input  logic RDY,
  input  logic CLKR,
  output logic CLK,
  output logic ENA
);

  logic sync1, sync2, count, gate, clear_n;

  // Analog enable and clear
  // EN may clear the count directly only while the gate is closed. While it is open,
  // the fall of EN goes through the synchroniser, or a late fall would cut a pulse.
  assign ENA     = EN | gate;
  assign clear_n = RDY & ENA;

  // Synchroniser and count
  always_ff @(posedge CLKR or negedge clear_n)
    if (!clear_n) {sync1, sync2, count} <= 3'b000;
    else          {sync1, sync2, count} <= {EN, sync1, sync2};

  // Clock gate, transparent while CLKR is low
  always_latch
    if (!CLKR) gate <= sync2 & count;

  assign CLK = CLKR & gate;

endmodule
