// ============================================================================
// sevclk_model.sv      real-number model of the sleep clock
// ============================================================================
`timescale 1ns / 1ps

// Parameter file
// PARAMS names a text file with one "name value" pair a line, in SI units, and
// "#" comments. Every name below must be given exactly once. A missing file,
// a missing, repeated or unknown name, a value out of range or a line that does
// not parse stops the simulation with $fatal.
//
//   name          unit   meaning
//   ct            F      timing capacitor Ct
//   iu_ref        A      unit current Iu at 27 C and 1.8 V
//   iu_tc         1/K    relative slope of Iu beyond PTAT (minus the tempco of R)
//   iu_kv         1/V    relative slope of Iu with VDD
//   units_fixed   -      fixed units of Itune, Itune = (units_fixed + code) Iu
//   dvh_ref       V      comparator window at 27 C
//   dvh_tc        1/K    relative slope of the window beyond PTAT
//   td_ref        s      comparator delay at code 8 and 27 C
//   td_exp        -      delay law, td ~ ((tail_fixed + 8) / (tail_fixed + code))^td_exp
//   tail_fixed    -      fixed units of the comparator tail, ITAIL ~ tail_fixed + code
//   td_tc         1/K    relative slope of td with temperature
//   duty          -      CLKR high time over the period (discharge half)
//   t_ready       s      EN rising to RDY rising
//   t_first       s      EN rising to the first CLKR rising edge
//
// Icarus 13 takes a literal string as the override of PARAMS but not another
// parameter, so a bench passes the file name through a macro.

module sevclk_model #(parameter string PARAMS = "") (
  input  real        VDD,
  input  real        TEMP,
  input  logic       EN,
  input  logic [3:0] T,
  output logic       CLKR,
  output logic       RDY);

  // ==========================================================================
  // Parameters
  // ==========================================================================
  localparam real KELVIN   = 273.15;
  localparam real TEMP_REF = 27.0;
  localparam real VDD_REF  = 1.8;
  localparam int  COUNT    = 14;

  real ct, iu_ref, iu_tc, iu_kv, units_fixed, dvh_ref, dvh_tc;
  real td_ref, td_exp, tail_fixed, td_tc, duty, t_ready, t_first;

  real values [COUNT];
  bit  given  [COUNT];

  function automatic string name_of(int index);
    case (index)
      0:  return "ct";
      1:  return "iu_ref";
      2:  return "iu_tc";
      3:  return "iu_kv";
      4:  return "units_fixed";
      5:  return "dvh_ref";
      6:  return "dvh_tc";
      7:  return "td_ref";
      8:  return "td_exp";
      9:  return "tail_fixed";
      10: return "td_tc";
      11: return "duty";
      12: return "t_ready";
      13: return "t_first";
      default: return "";
    endcase
  endfunction

  function automatic int index_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (name_of(index) == name) return index;
    return -1;
  endfunction

  function automatic string strip_comment(string line);
    for (int position = 0; position < line.len(); position++)
      if (line[position] == "#") return line.substr(0, position - 1);
    return line;
  endfunction

  task automatic read_parameters();
    int    file, number, fields, index;
    string line, name, rest;
    real   value;

    if (PARAMS == "") $fatal(1, "sevclk_model: no parameter file given (PARAMS)");
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "sevclk_model: cannot open parameter file %s", PARAMS);

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line   = strip_comment(line);
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "sevclk_model: %s line %0d does not parse as \"name value\"", PARAMS, number);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "sevclk_model: %s line %0d: unknown parameter %s", PARAMS, number, name);
      if (given[index])
        $fatal(1, "sevclk_model: %s line %0d: %s given twice", PARAMS, number, name);
      if (value != value)
        $fatal(1, "sevclk_model: %s line %0d: %s is not a number", PARAMS, number, name);
      values[index] = value;
      given[index]  = 1;
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!given[index])
        $fatal(1, "sevclk_model: %s has no value for %s", PARAMS, name_of(index));

    ct          = values[0];
    iu_ref      = values[1];
    iu_tc       = values[2];
    iu_kv       = values[3];
    units_fixed = values[4];
    dvh_ref     = values[5];
    dvh_tc      = values[6];
    td_ref      = values[7];
    td_exp      = values[8];
    tail_fixed  = values[9];
    td_tc       = values[10];
    duty        = values[11];
    t_ready     = values[12];
    t_first     = values[13];

    // Range checks
    if (!(ct > 0.0 && iu_ref > 0.0 && dvh_ref > 0.0))
      $fatal(1, "sevclk_model: %s: ct, iu_ref and dvh_ref must be positive", PARAMS);
    if (!(units_fixed >= 0.0 && tail_fixed > 0.0 && td_ref >= 0.0))
      $fatal(1, "sevclk_model: %s: units_fixed, tail_fixed or td_ref out of range", PARAMS);
    if (!(duty > 0.0 && duty < 1.0))
      $fatal(1, "sevclk_model: %s: duty must lie between 0 and 1", PARAMS);
    if (!(t_ready >= 0.0 && t_first > 0.0))
      $fatal(1, "sevclk_model: %s: t_ready or t_first out of range", PARAMS);
  endtask

  // ==========================================================================
  // Period law
  // ==========================================================================
  function automatic real ptat(real temp);
    return (temp + KELVIN) / (TEMP_REF + KELVIN);
  endfunction

  function automatic real unit_current(real vdd, real temp);
    return iu_ref * ptat(temp) * (1.0 + iu_tc * (temp - TEMP_REF))
                               * (1.0 + iu_kv * (vdd - VDD_REF));
  endfunction

  function automatic real window(real temp);
    return dvh_ref * ptat(temp) * (1.0 + dvh_tc * (temp - TEMP_REF));
  endfunction

  function automatic real delay(int code, real temp);
    return td_ref * ((tail_fixed + 8.0) / (tail_fixed + code)) ** td_exp
                  * (1.0 + td_tc * (temp - TEMP_REF));
  endfunction

  // T = 2 Ct dVH / Itune + 4 td, Itune = (units_fixed + code) Iu
  function automatic real period(real vdd, real temp, int code);
    real itune, result;
    itune  = (units_fixed + code) * unit_current(vdd, temp);
    result = 2.0 * ct * window(temp) / itune + 4.0 * delay(code, temp);
    if (!(itune > 0.0 && result > 0.0 && result < 1.0))
      $fatal(1, "sevclk_model: no period at VDD = %g V, TEMP = %g C, code %0d", vdd, temp, code);
    return result;
  endfunction

  // ==========================================================================
  // Enable, ready and oscillation
  // ==========================================================================
  // Every change of EN starts a new run and retires the timers of the old one.
  // An unknown EN gives unknown outputs, but only once the output would have
  // moved, because CLKR and RDY are low for t_first and t_ready after any enable.
  int run;

  task automatic follow_enable();
    run++;
    if (EN === 1'b0) begin
      RDY  = 1'b0;
      CLKR = 1'b0;
    end else begin
      fork
        ready(run, EN === 1'b1);
        oscillate(run, EN === 1'b1);
      join_none
    end
  endtask

  task automatic ready(int own, bit known);
    if (!known && RDY !== 1'b0) RDY = 1'bx;
    #(t_ready * 1e9);
    if (own == run) RDY = known ? 1'b1 : 1'bx;
  endtask

  // Ct starts at VSS and the start boost brings it into the window, so the
  // first decision is a rising edge. CLKR high is the discharge half.
  task automatic oscillate(int own, bit known);
    logic level;

    if (!known && CLKR !== 1'b0) CLKR = 1'bx;
    #(t_first * 1e9);
    if (own != run) return;
    if (!known) begin
      CLKR = 1'bx;
      return;
    end

    level = 1'b1;
    forever begin
      while (^T === 1'bx) begin
        CLKR  = 1'bx;
        level = 1'b1;
        @(T);
        if (own != run) return;
      end
      CLKR = level;
      #((level ? duty : 1.0 - duty) * period(VDD, TEMP, T) * 1e9);
      if (own != run) return;
      level = !level;
    end
  endtask

  initial begin
    run  = 0;
    CLKR = 1'b0;
    RDY  = 1'b0;
    read_parameters();
    follow_enable();
    forever @(EN) follow_enable();
  end

endmodule
