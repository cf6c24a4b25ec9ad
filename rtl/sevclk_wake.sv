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

  logic sync1, sync2, count, open, gate, clear_n;

  // Analog enable and first-stage clear
  // sync2 is high whenever the gate is open, except after a clear by RDY, so it stands
  // in for the gate in the clear. That keeps the latch out of the clear path and
  // leaves no loop for a simulator step to flip.
  assign ENA     = EN | gate | sync2;
  assign clear_n = RDY & (EN | sync2);

  // Synchroniser and count
  // EN clears only the first stage, and only once sync2 is low. Clearing the count
  // from EN would let a fall just before a CLKR rising edge close the latch as it
  // shuts and cut a pulse.
  always_ff @(posedge CLKR or negedge clear_n)
    if (!clear_n) sync1 <= 1'b0;
    else          sync1 <= EN;

  always_ff @(posedge CLKR or negedge RDY)
    if (!RDY) {sync2, count} <= 2'b00;
    else      {sync2, count} <= {sync1, sync2};

  // Clock gate, transparent while CLKR is low
  // sync1 closes the gate. It is sampled half a period after its edge, so it has
  // settled however close to CLKR's edge EN fell.
  assign open = sync1 & sync2 & count;

  always_latch
    if (!CLKR) gate <= open;

  assign CLK = CLKR & gate;

endmodule
