// ============================================================================
// logic_tb.sv          self-checking testbench of the wake-up gate
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

  // ==========================================================================
  // Model, gate and stimulus
  // ==========================================================================
  real        vdd   = 1.8;
  real        temp  = 27.0;
  logic [3:0] code  = 4'd8;
  logic       en    = 1'b0;
  logic       rdy_hold = 1'b0;
  logic       powered  = 1'b0;
  wire        clkr, rdy_model, clk, ena;

  // RDY is unknown until the logic supply is up, then the bench can hold it low
  // for the late and dropped RDY cases.
  wire rdy = powered ? (rdy_model & ~rdy_hold) : 1'bx;

  sevclk_model #(.PARAMS(`MODEL_PARAMS)) model (
    .VDD(vdd), .TEMP(temp), .EN(ena), .T(code), .CLKR(clkr), .RDY(rdy_model));

  sevclk_wake dut (.EN(en), .RDY(rdy), .CLKR(clkr), .CLK(clk), .ENA(ena));

  // ==========================================================================
  // Monitors
  // ==========================================================================
  localparam real RUNT_SHARE = 0.4;

  realtime clkr_rise_time = -1.0;
  realtime clk_rise_time  = -1.0;
  realtime clk_fall_time  = -1.0;
  real     period_ns      = 0.0;
  int      clkr_rises, clk_rises, ena_rises;
  int      clkr_rise_of_last_clk = -10;
  int      armed_rises;
  int      last_release_index;
  int      releases, bad_releases, runts, misaligned, unknowns;

  // CLKR period, from rises of one run only
  always @(posedge clkr) begin
    if (clkr_rise_time >= 0.0 && ($realtime - clkr_rise_time < 1.5 * period_ns || period_ns == 0.0))
      period_ns = $realtime - clkr_rise_time;
    clkr_rise_time = $realtime;
    clkr_rises++;
    armed_rises++;
  end

  // CLKR rising edges are counted from the moment EN and RDY are both high
  always @(posedge (en & rdy)) armed_rises = 0;

  // Gated pulses
  // Checks wait 100 ps so that the CLKR monitor has run for the same edge.
  always @(posedge clk) begin
    realtime rise;
    rise = $realtime;
    clk_rises++;
    if (clk_fall_time >= 0.0 && rise - clk_fall_time < RUNT_SHARE * period_ns) begin
      runts++;
      $display("runt: CLK low for %.3f ns at %.3f ns", rise - clk_fall_time, rise);
    end
    clk_rise_time = rise;
    #0.1;
    if (clkr_rise_time != rise) begin
      misaligned++;
      $display("misaligned: CLK rose at %.3f ns without CLKR", rise);
    end
    if (clkr_rise_of_last_clk != clkr_rises - 1) begin
      releases++;
      last_release_index = armed_rises;
      if (armed_rises != 4) begin
        bad_releases++;
        $display("release on CLKR rising edge %0d after EN and RDY at %.3f ns", armed_rises, rise);
      end
    end
    clkr_rise_of_last_clk = clkr_rises;
  end

  always @(negedge clk) begin
    clk_fall_time = $realtime;
    if (clk_rise_time >= 0.0 && $realtime - clk_rise_time < RUNT_SHARE * period_ns) begin
      runts++;
      $display("runt: CLK high for %.3f ns at %.3f ns", $realtime - clk_rise_time, $realtime);
    end
  end

  always @(posedge ena) ena_rises++;

  // Icarus 13 gives $isunknown of a concatenation of nets as 1 even when
  // every bit is known, so each output is tested alone.
  function automatic bit unknown(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  always @(clk or ena)
    if (powered && (unknown(clk) || unknown(ena))) begin
      unknowns++;
      $display("unknown output at %.3f ns: CLK %b ENA %b", $realtime, clk, ena);
    end

  // ==========================================================================
  // Checks and waits
  // ==========================================================================
  int checks, failures;

  task automatic check(string name, bit ok, string detail = "");
    checks++;
    if (!ok) failures++;
    $display("check %s %s %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // Times in ns agree to the 1 ps step
  function automatic bit near(real value, real expected);
    return value - expected < 0.0005 && expected - value < 0.0005;
  endfunction

  // Waits end at a timeout, so that a broken gate fails checks instead of hanging
  task automatic wait_rise_clkr(real timeout_ns, output bit seen);
    seen = 1'b0;
    fork
      begin @(posedge clkr); seen = 1'b1; end
      #(timeout_ns);
    join_any
    disable fork;
  endtask

  task automatic wait_fall_clkr(real timeout_ns, output bit seen);
    seen = 1'b0;
    fork
      begin @(negedge clkr); seen = 1'b1; end
      #(timeout_ns);
    join_any
    disable fork;
  endtask

  task automatic wait_rise_clk(real timeout_ns, output bit seen);
    seen = 1'b0;
    fork
      begin @(posedge clk); seen = 1'b1; end
      #(timeout_ns);
    join_any
    disable fork;
  endtask

  task automatic wait_ena_low(real timeout_ns, output bit seen);
    seen = 1'b0;
    fork
      begin wait (ena === 1'b0); seen = 1'b1; end
      #(timeout_ns);
    join_any
    disable fork;
  endtask

  // ==========================================================================
  // Sequences
  // ==========================================================================
  real nominal_ns = 20000.0;

  // Enable and wait for the release; checks the release edge
  task automatic enable_and_release(string name);
    bit seen;
    realtime enabled;
    int bad_before;

    bad_before = bad_releases;
    enabled    = $realtime;
    en         = 1'b1;
    wait_rise_clk(40 * nominal_ns, seen);
    #1;
    check({name, "_released"}, seen, $sformatf("t_wake %.3f us", ($realtime - enabled) * 1e-3));
    check({name, "_fourth"}, seen && last_release_index == 4 && bad_releases == bad_before,
          $sformatf("edge %0d", last_release_index));
  endtask

  // After EN falls: one more gated pulse at most, ENA falls with CLK low, and
  // then CLK, ENA and CLKR stay low
  task automatic after_disable(string name, realtime disabled, int runts_before);
    bit seen;
    int rises_before, clk_before, ena_before, clkr_before;

    // an edge at the instant EN fell is not after it
    #0.2;
    rises_before = clk_rises - (clk_rise_time > disabled ? 1 : 0);
    wait_ena_low(12 * nominal_ns, seen);
    check({name, "_ena_falls"}, seen && clk === 1'b0,
          $sformatf("after %.3f us", ($realtime - disabled) * 1e-3));
    check({name, "_edges_after"}, clk_rises - rises_before <= 1 && clk_rise_time <= disabled + 1.5 * period_ns,
          $sformatf("%0d gated edges after EN fell", clk_rises - rises_before));

    clk_before  = clk_rises;
    ena_before  = ena_rises;
    clkr_before = clkr_rises;
    #(6 * nominal_ns);
    check({name, "_quiet"}, clk_rises == clk_before && ena_rises == ena_before
          && clkr_rises == clkr_before && clk === 1'b0 && ena === 1'b0,
          $sformatf("CLK %b ENA %b", clk, ena));
    check({name, "_no_runt"}, runts == runts_before);
  endtask

  // Runs and disables; moment is "high", "low" or an offset from a CLKR rising
  // edge in ns (negative: EN falls ahead of the edge)
  task automatic disable_case(string name, string moment, real offset_ns);
    bit seen;
    realtime disabled;
    int runts_before;

    runts_before = runts;
    enable_and_release(name);
    repeat (3) wait_rise_clkr(2 * nominal_ns, seen);

    if (moment == "high") begin
      wait_rise_clkr(2 * nominal_ns, seen);
      #(0.25 * period_ns);
      check({name, "_in_high_phase"}, seen && clkr === 1'b1);
      en = 1'b0;
    end else if (moment == "low") begin
      wait_fall_clkr(2 * nominal_ns, seen);
      #(0.25 * period_ns);
      check({name, "_in_low_phase"}, seen && clkr === 1'b0);
      en = 1'b0;
    end else begin
      realtime target;
      wait_rise_clkr(2 * nominal_ns, seen);
      target = $realtime + period_ns;
      if (offset_ns < 0.0) #(period_ns + offset_ns);
      else if (offset_ns > 0.0) #(offset_ns);
      en = 1'b0;
      disabled = $realtime;
      if (offset_ns < 0.0) begin
        wait_rise_clkr(2 * nominal_ns, seen);
        check({name, "_timing"}, seen && near($realtime, target)
                && near($realtime - disabled, -offset_ns),
              $sformatf("EN fell %.3f ns before CLKR rose", $realtime - disabled));
      end else begin
        check({name, "_timing"}, seen && near(disabled - clkr_rise_time, offset_ns),
              $sformatf("EN fell %.3f ns after CLKR rose", disabled - clkr_rise_time));
      end
    end
    disabled = $realtime;
    after_disable(name, disabled, runts_before);
  endtask

  // EN high for a number of periods from the off state
  task automatic pulse_case(string name, int periods);
    realtime disabled;
    int runts_before, releases_before;

    runts_before    = runts;
    releases_before = bad_releases;
    en = 1'b1;
    #(periods * period_ns);
    en = 1'b0;
    disabled = $realtime;
    after_disable(name, disabled, runts_before);
    check({name, "_release_rule"}, bad_releases == releases_before);
  endtask

  // EN high for a number of periods while the clock still runs after a disable
  task automatic repulse_case(string name, int periods);
    bit seen;
    realtime disabled;
    int runts_before, releases_before;

    runts_before    = runts;
    releases_before = bad_releases;
    enable_and_release(name);
    repeat (2) wait_rise_clkr(2 * nominal_ns, seen);
    wait_fall_clkr(2 * nominal_ns, seen);
    #(0.25 * period_ns);
    en = 1'b0;
    #(period_ns);
    check({name, "_running"}, rdy === 1'b1 && ena === 1'b1 && clkr === 1'b0,
          $sformatf("RDY %b ENA %b CLKR %b", rdy, ena, clkr));
    en = 1'b1;
    #(periods * period_ns);
    en = 1'b0;
    disabled = $realtime;
    after_disable(name, disabled, runts_before);
    check({name, "_release_rule"}, bad_releases == releases_before);
  endtask

  // RDY held low for eight periods after the model raises it
  task automatic rdy_late_case(string name);
    bit seen;
    int runts_before, clk_before;

    runts_before = runts;
    rdy_hold = 1'b1;
    en       = 1'b1;
    wait (rdy_model === 1'b1);
    clk_before = clk_rises;
    #(8 * period_ns + 0.3 * period_ns);
    check({name, "_held"}, clk_rises == clk_before && ena === 1'b1,
          $sformatf("%0d gated edges with RDY low", clk_rises - clk_before));
    rdy_hold = 1'b0;
    wait_rise_clk(12 * nominal_ns, seen);
    #1;
    check({name, "_fourth"}, seen && last_release_index == 4, $sformatf("edge %0d", last_release_index));
    repeat (3) wait_rise_clkr(2 * nominal_ns, seen);
    #(0.25 * period_ns);
    en = 1'b0;
    after_disable(name, $realtime, runts_before);
  endtask

  // RDY dropped for three periods while the gate is open
  task automatic rdy_drop_case(string name, string phase);
    bit seen;
    int runts_before, clk_before;

    runts_before = runts;
    enable_and_release(name);
    repeat (2) wait_rise_clkr(2 * nominal_ns, seen);
    if (phase == "high") wait_rise_clkr(2 * nominal_ns, seen);
    else                 wait_fall_clkr(2 * nominal_ns, seen);
    #(0.25 * period_ns);
    rdy_hold = 1'b1;
    #1;
    clk_before = clk_rises;
    #(3 * period_ns);
    check({name, "_stops"}, clk_rises == clk_before && clk === 1'b0 && ena === 1'b1,
          $sformatf("%0d gated edges with RDY low, ENA %b", clk_rises - clk_before, ena));
    rdy_hold = 1'b0;
    wait_rise_clk(12 * nominal_ns, seen);
    #1;
    check({name, "_rerelease"}, seen && last_release_index == 4, $sformatf("edge %0d", last_release_index));
    repeat (3) wait_rise_clkr(2 * nominal_ns, seen);
    #(0.25 * period_ns);
    en = 1'b0;
    after_disable(name, $realtime, runts_before);
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    bit seen;
    int clk_before, clkr_before;

    // Power-up: RDY goes from unknown to low, which clears the gate
    #1 powered = 1'b1;
    #(5000);
    check("idle_start", clk === 1'b0 && ena === 1'b0 && clkr === 1'b0 && rdy === 1'b0,
          $sformatf("CLK %b ENA %b CLKR %b RDY %b", clk, ena, clkr, rdy));

    // First run: every CLKR rising edge is gated once released, and the
    // period found here sets the timeouts
    enable_and_release("first");
    clk_before  = clk_rises;
    clkr_before = clkr_rises;
    repeat (8) wait_rise_clkr(2 * nominal_ns, seen);
    #1;
    nominal_ns = period_ns;
    check("first_every_edge", clk_rises - clk_before == 8 && clkr_rises - clkr_before == 8,
          $sformatf("%0d gated of %0d, period %.3f us", clk_rises - clk_before,
                    clkr_rises - clkr_before, period_ns * 1e-3));
    #(0.25 * period_ns);
    en = 1'b0;
    after_disable("first", $realtime, 0);

    disable_case("disable_high",   "high",  0.0);
    disable_case("disable_low",    "low",   0.0);
    disable_case("edge_m1000ps",   "edge", -1.0);
    disable_case("edge_m1ps",      "edge", -0.001);
    disable_case("edge_0",         "edge",  0.0);
    disable_case("edge_p1ps",      "edge",  0.001);
    disable_case("edge_p1000ps",   "edge",  1.0);

    pulse_case("pulse_1p", 1);
    pulse_case("pulse_2p", 2);
    pulse_case("pulse_3p", 3);

    repulse_case("repulse_1p", 1);
    repulse_case("repulse_2p", 2);
    repulse_case("repulse_3p", 3);

    rdy_late_case("rdy_late");
    rdy_drop_case("rdy_drop_high", "high");
    rdy_drop_case("rdy_drop_low",  "low");

    // Whole run
    check("all_no_runt",       runts == 0,        $sformatf("%0d short pulses", runts));
    check("all_on_fourth",     bad_releases == 0 && releases > 0,
          $sformatf("%0d releases, %0d off the fourth edge", releases, bad_releases));
    check("all_with_clkr",     misaligned == 0,   $sformatf("%0d CLK edges without CLKR", misaligned));
    check("all_known",         unknowns == 0,     $sformatf("%0d unknown outputs", unknowns));

    $display("bench_done checks %0d failures %0d", checks, failures);
    $finish;
  end

  // Whole-run limit; a run that reaches it fails
  initial begin
    #(50.0e6);
    $fatal(1, "logic_tb: time limit reached");
  end

endmodule
