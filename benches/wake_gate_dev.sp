wake gate alone on kit cells, three enable cycles
* ============================================================================
* wake_gate_dev.sp    synthesised wake gate on transistors
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/sevclk_wake.spice
.param vdd = 1.8
.temp 27
.option seed = 1

* Tight charge and truncation tolerances
* The kit cells carry no junction areas, so their inner nodes swing less charge than
* the default chgtol of 10 fC. With the defaults and steps over 1 ns, flops captured
* on the CLKR falling edge and the count ran a period early.
.option trtol = 1 chgtol = 1e-18

* ---------------------------------------------------------------------------
* Supply and sources
* ---------------------------------------------------------------------------
* CLKR rises at 5 us + k * 10 us. Ramps are 0 to 100 %, so 6.25 ns gives a
* 5 ns 10-90 % edge and 12.5 ns a 10 ns one.
vddd   vddd     0   {vdd}
vclkr  clkr_src 0   pulse(0 {vdd} 5u 6.25n 6.25n 4.99375u 10u)
rclkr  clkr_src clkr 1k
* RDY low for the first microsecond clears whatever state the operating point left
vrdy   rdy      0   pwl(0 0 1u 0 1.01u {vdd})

* EN: cycle 1 falls in a high phase (127.5 us), cycle 2 in a low phase (312 us),
* cycle 3 with its 50 % point 1 ns ahead of CLKR's at 515.003125 us
ven    en_src   0   pwl(0 0
+                       12u 0          12.0125u {vdd}
+                       127.5u {vdd}   127.5125u 0
+                       202u 0         202.0125u {vdd}
+                       312u {vdd}     312.0125u 0
+                       402u 0         402.0125u {vdd}
+                       514.995875u {vdd} 515.008375u 0)
ren    en_src   en  1k

* ---------------------------------------------------------------------------
* Gate and loads
* ---------------------------------------------------------------------------
xwake  clk clkr en ena rdy 0 vddd sevclk_wake
cclk   clk  0   10f
cena   ena  0   50f

.control
set num_threads = 1
save v(vddd) v(clkr) v(en) v(clk) v(ena) v(xwake.gate) i(vddd)
tran 1n 600u 0 50n

let period = 10u
let supply = v(vddd)[0]
let half = supply / 2
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let errors = 0
let pulse_min_all = 100

* ---------------------------------------------------------------------------
* Enable cycles, one in each 200 us window
* ---------------------------------------------------------------------------
* A failed meas keeps its old value, so every result is preset to -1 and checked.
foreach c 1 2 3
  let w0 = ($c - 1) * 200u
  let w1 = $c * 200u

  * EN edges and CLKR's fourth rising edge after EN rises
  let t_en_up = -1
  let t_en_down = -1
  let t_clkr4 = -1
  meas tran t_en_up   when v(en)=$&half rise=1 from=$&w0 to=$&w1
  meas tran t_en_down when v(en)=$&half fall=1 from=$&w0 to=$&w1
  meas tran t_clkr4   when v(clkr)=$&half rise=4 from=$&t_en_up to=$&w1
  if t_en_up < 0 or t_en_down < 0 or t_clkr4 < 0
    echo "FAIL cycle $c: EN or CLKR edges not found"
    let errors = errors + 1
  end

  * every gated pulse, high and low, and edges that reach 10 % but not 90 %
  let pulses = 0
  let after_fall = 0
  let short = 0
  let pulse_min = 100
  let t_first = -1
  let t_last_fall = -1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_rise = -1
    let t_fall = -1
    let t_low = -1
    let t_high = -1
    meas tran t_rise when v(clk)=$&half       rise=$k from=$&w0 to=$&w1
    meas tran t_fall when v(clk)=$&half       fall=$k from=$&w0 to=$&w1
    meas tran t_low  when v(clk)=$&low_level  rise=$k from=$&w0 to=$&w1
    meas tran t_high when v(clk)=$&high_level rise=$k from=$&w0 to=$&w1
    if t_low > 0 and t_high < 0
      let short = short + 1
    end
    if t_rise > 0
      let pulses = pulses + 1
      if t_rise > t_en_down
        let after_fall = after_fall + 1
      end
      if t_first < 0
        let t_first = t_rise
      end
      if t_fall < t_rise
        let short = short + 1
      end
      let width = 100 * (t_fall - t_rise) / period
      if width < pulse_min
        let pulse_min = width
      end
      if t_last_fall > 0
        let width = 100 * (t_rise - t_last_fall) / period
        if width < pulse_min
          let pulse_min = width
        end
      end
      let t_last_fall = t_fall
    end
  end
  let first_lag_ns = (t_first - t_clkr4) / 1n
  echo "pulses_$c = $&pulses"
  echo "pulses_after_en_$c = $&after_fall"
  echo "runts_$c = $&short"
  echo "first_lag_ns_$c = $&first_lag_ns"
  echo "pulse_min_pct_$c = $&pulse_min"
  if t_first < 0 or abs(first_lag_ns) > 2
    echo "FAIL cycle $c: first CLK edge is not on CLKR's fourth rising edge"
    let errors = errors + 1
  end
  * one gated edge follows EN's fall, or two if EN fell inside sync1's window
  if after_fall < 1 or after_fall > 2 or (after_fall = 2 and $c < 3)
    echo "FAIL cycle $c: $&after_fall gated edges after EN fell"
    let errors = errors + 1
  end
  if pulse_min < 40 or short > 0
    echo "FAIL cycle $c: short pulse"
    let errors = errors + 1
  end
  if pulse_min < pulse_min_all
    let pulse_min_all = pulse_min
  end

  * the gate closes, then ENA falls, and CLK stays low
  let t_gate = -1
  let t_ena = -1
  let clk_after = 1
  meas tran t_gate when v(xwake.gate)=$&half fall=1 from=$&w0 to=$&w1
  meas tran t_ena  when v(ena)=$&half fall=1 from=$&w0 to=$&w1
  if t_gate < 0 or t_ena < 0
    echo "FAIL cycle $c: gate or ENA never falls"
    let errors = errors + 1
  else
    * ENA falls on the CLKR rising edge that clears sync2
    let t_clear = -1
    let n_clear = after_fall + 1
    meas tran t_clear when v(clkr)=$&half rise=$&n_clear from=$&t_en_down to=$&w1
    let ena_after_clear_ns = (t_ena - t_clear) / 1n
    echo "ena_after_clkr_ns_$c = $&ena_after_clear_ns"
    if t_clear < 0 or abs(ena_after_clear_ns) > 5
      echo "FAIL cycle $c: ENA does not fall on the CLKR edge that clears sync2"
      let errors = errors + 1
    end
    let quiet_from = t_ena + 10n
    meas tran clk_after max v(clk) from=$&quiet_from to=$&w1
    let ena_after_en_us = (t_ena - t_en_down) / 1u
    let ena_after_gate_ns = (t_ena - t_gate) / 1n
    let ena_after_clk_ns = (t_ena - t_last_fall) / 1n
    echo "ena_after_en_us_$c = $&ena_after_en_us"
    echo "ena_after_gate_ns_$c = $&ena_after_gate_ns"
    echo "ena_after_last_clk_ns_$c = $&ena_after_clk_ns"
    echo "clk_after_v_$c = $&clk_after"
    if t_ena < t_gate or t_ena < t_last_fall or clk_after > low_level
      echo "FAIL cycle $c: ENA falls before the gate closes, or CLK moves afterwards"
      let errors = errors + 1
    end
  end
end
echo "pulse_min_pct = $&pulse_min_all"

* ---------------------------------------------------------------------------
* VDDD current
* ---------------------------------------------------------------------------
* Running over seven whole periods of cycle 1, idle over four periods with EN low
* and CLKR still toggling, and static within one quiet low phase.
let i_run = 1
let i_idle = 1
let i_static = 1
meas tran i_run    avg i(vddd) from=55u  to=125u
meas tran i_idle   avg i(vddd) from=160u to=200u
meas tran i_static avg i(vddd) from=101u to=104.5u
let idd_run_na = -i_run / 1n
let idd_idle_na = -i_idle / 1n
let idd_static_na = -i_static / 1n
echo "idd_run_na = $&idd_run_na"
echo "idd_idle_na = $&idd_idle_na"
echo "idd_static_na = $&idd_static_na"
if i_run > 0 or i_idle > 0 or i_static > 0 or idd_run_na > 50
  echo "FAIL VDDD current missing or over 50 nA"
  let errors = errors + 1
end

echo "failures = $&errors"
if errors > 0
  quit 1
end
.endc
.end
