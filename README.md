# sevclk: 100 kHz always-on sleep clock for SKY130

sevclk is the sleep clock of the wake-on-LAN domain of a SKY130 Ethernet PHY. It keeps
running while the rest of the chip is powered down and delivers a glitch-free 100 kHz clock
(CLK) from one 1.62 to 1.98 V supply over 0 to 70 C, on 1.55 uA at typical. It is a relaxation
oscillator: a ramp on the timing capacitor Ct is compared with VREF by a four-transistor
hysteresis comparator, and each decision reverses the charging current Itune. A 4-bit trim
(T3..T0) sets Itune, EN powers the IP up and down, and a wake-up gate releases CLK on the
fourth raw clock edge after enable.

The comparator's window scales with the thermal voltage, ΔVH = 4 VTE (rH − 1)/(rH + 1)
with VTE = n kT/q of its input pair, and Itune is mirrored from the PTAT current
ΔVBE/R = (kT/q) ln 8 / R, so kT/q cancels in f = Itune / (2 Ct ΔVH + 4 td Itune), where td
is the comparator delay, itself biased from a copy of the trimmed bank.

## 1. Block diagram

```
 EN ──► sevclk_wake ──ENA──► every analog block (ENA = EN or gate open)
           ▲   ▲
           │   └──RDY── sevclk_ptat (amplifier, 1:8 pnp, R, start-up, RDY, ENAB, VREF)
           │                 │ VBP, VREF
           │                 ▼
           │           sevclk_trim ──ICHG, IDIS, ITAIL──► sevclk_core ──VO──► sevclk_out
           │  T3..T0 ─► (26 + code) Iu                   (switches, Ct,        (ratioed input,
           │                                              pair + 4T cell)       starved stages,
           │                                                                    sharp inverter)
           └──────────────────────────── CLKR ◄─────────────────────────────────────┘
 CLK ◄── sevclk_wake (two-flop synchroniser, count, latch gate)
```

## 2. Results

Every figure below comes from one `signoff run signoff/sevclk.toml`, made by `.ci/run` in a
clean clone of this revision (23.1 minutes on 8 cores). Each is simulated on the schematic,
with junction areas and estimated wire loads, because no block is drawn yet. A range is the
least and greatest value over the row's supply and temperature points at that corner. The
corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V,
70 C, low R and C); a dash means that the row does not run at that corner. The rows after
`drift_temp_stretch` are the project's own. Rows that miss, and parts not built, are listed
with their reasons in `signoff/pending`, so the run is expected to end `SIGNOFF OPEN`. In the run that made these figures the
planted-fault check failed, because `ptat_start` already fails at fast without the fault;
that check has since been listed in `signoff/pending`, and no whole run was made after it.

| row | limit | tt | slow | fast | status | from |
|---|---|---|---|---|---|---|
| f_trimmed | ≥ 98 and ≤ 102 kHz | 99.23 | – | – | met | schematic |
| f_drift | ≥ -12 and ≤ 12 % | -4.813 to 5.402 | -4.654 to 4.988 | -7.713 to 3.91 | met | schematic |
| idd_run | ≤ 2 uA | 1.554 | – | – | met | schematic |
| idd_pd | ≤ 50 nA | – | – | 1.011 | met | schematic |
| t_wake | ≤ 150 us | 71.41 | 97.36 | 65.78 | met | schematic |
| pulse_min | ≥ 40 % | 49.76 | 49.14 | 48.69 | met | schematic |
| ptat_pm | ≥ 55 deg | 65.56 | 71.69 | 59.71 | met | schematic |
| ptat_start | ≥ 1 | 1 | 1 | 0 | missed, pending | schematic |
| f_sigma | sigma/mean ≤ 0.05 | 0.04844 | – | – | met | schematic |
| trim_step | ≤ 3 % | 3.085 | 3.114 | 3.036 | missed, pending | schematic |
| trim_range_dn | ≥ 20 % | 23.88 | 24.24 | 23.41 | met | schematic |
| trim_range_up | ≥ 20 % | 19.99 | 20.02 | 19.44 | missed, pending | schematic |
| model_err | ≤ 3 % | – | – | – | pending, not built | – |
| f_typ | ≥ 98 and ≤ 102 kHz | 99.28 | – | – | met | schematic |
| f_corners | ≥ 60 and ≤ 160 kHz | 99.28 | 83.96 | 120.8 | met | schematic |
| logic_bench | ≤ 0 | – | – | – | pending, not built | – |
| logic_reset | ≤ 0 | – | – | – | pending, not built | – |
| flow_violations | ≤ 0 | – | – | – | pending, not built | – |
| setup_slow | ≥ 0 ns | – | – | – | pending, not built | – |
| hold_slow | ≥ 0 ns | – | – | – | pending, not built | – |
| setup_fast | ≥ 0 ns | – | – | – | pending, not built | – |
| hold_fast | ≥ 0 ns | – | – | – | pending, not built | – |
| idd_pd_stretch | ≤ 10 nA | – | – | 1.011 | met (stretch) | schematic |
| drift_temp_stretch | ≥ -6 and ≤ 6 % | -3.557 to 4.063 | -3.441 to 3.786 | -3.681 to 4.29 | met (stretch) | schematic |
| wake_ramp_early | ≤ 0 | – | 0 | 0 | met | schematic |
| wake_first_edge_early | ≥ 4 | 4 | 4 | 4 | met | schematic |
| wake_first_edge_late | ≤ 4 | 4 | 4 | 4 | met | schematic |
| wake_disable_at_edge | ≥ 40 % | 49.76 | 49.14 | 48.69 | met | schematic |
| wake_off_edges | ≤ 0 | 0 | 0 | 0 | met | schematic |
| wake_off_current | ≤ 50 nA | 0.7285 | 0.5277 | 1.315 | met | schematic |
| clkr_rise | ≤ 5 ns | 0.65 | 0.9 | 0.56 | met | schematic |
| clkr_fall | ≤ 5 ns | 0.38 | 0.4 | 0.57 | met | schematic |
| ptat_tail_headroom | ≥ 100 mV | 748.2 | 391.1 | 1161 | met | schematic |

## 3. Ports

The top level `ip/sevclk.spice` has the ports below.

| port | direction | function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | logic supply of the wake-up gate, same voltage as VDDA |
| VSS | supply | ground |
| EN | input | enable, high runs the clock |
| T3..T0 | input | trim code, Itune = (26 + code) Iu, code 8 trimmed at typical |
| CLK | output | gated clock, low while disabled |

## 4. Blocks and files

Each analog block is a hand-written SPICE subcircuit in `ip/`, and the top level is wiring
only. The wake-up gate is SystemVerilog, placed and routed in sky130_fd_sc_hd cells by the
stock OpenROAD flow, and its SPICE netlist is written from the routed database (section 9).

| block | file | function |
|---|---|---|
| PTAT core | `ip/sevclk_ptat.spice` | Miller two-stage amplifier with a pfet_01v8_lvt pair forcing the ΔVBE of a 1:8 pnp_05v5 pair across res_high_po, DC start-up, RDY, ENAB, VREF |
| trim bank | `ip/sevclk_trim.spice` | charge and discharge banks of (26 + code) gate-switched units, ITAIL = (52 + 3 code) Iu for the comparator, start boost |
| relaxation core | `ip/sevclk_core.spice` | steered charge and discharge switches, Ct (four cap_mim_m3_1 plates, about 4.9 pF), NMOS pair into the p-type four-transistor cell with rH = 2, start flag |
| output stage | `ip/sevclk_out.spice` | poly-degenerated input inverter, two NMOS-starved stages, one unstarved inverter |
| wake-up gate | `rtl/sevclk_wake.sv` | two-flop synchroniser and count on CLKR, latch gate transparent while CLKR is low |
| top | `ip/sevclk.spice` | wiring and estimated wire loads |

The benches are plain ngspice decks in `benches/`, and `scripts/` holds the waveform
measurements of the wake and trim benches and the reading of the flow's reports. `flow/`
holds the wake gate's flow settings, constraints and OpenROAD scripts.

## 5. Sign-off

The IP is judged by `signoff`, the sign-off command installed on the design machines; the
project needs it and does not replace any of its checks. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, which CI prints. `signoff/sevclk.toml` includes the locked rows of the
specification and adds the project's own rows.

## 6. Use

On a fresh machine, these two commands do all the set-up (packages, build) and then:

| command | does |
|---|---|
| `bash .ci/run sim` | runs the main job: the whole circuit at typical, printing frequency and current |
| `bash .ci/run` | builds, runs `signoff run` on every configuration, and runs the project's own tests |

On a machine that is set up, `make sim` and `make test` do the same.

## 7. Run time

The CI run of this revision took 1385 s on 8 cores. The table
lists the wall time of each bench's longest single run in that CI run, which `.ci/run`
prints from the run folders.

| bench | runs | longest run (s) |
|---|---|---|
| osc | 36 | 101 |
| trim | 3 | 868 |
| drift | 18 | 102 |
| pd | 1 | 1 |
| wake | 3 | 126 |
| wake_ramp | 2 | 119 |
| ptat_loop | 3 | 1 |
| ptat_start | 3 | 16 |

The trim bench sets the run time: one transient holds each of the 16 codes for 90 us after a
100 us settle.

## 8. Known limits of this revision

- The trim step (3.04 to 3.11 %) and the range above code 8 (19.4 to 20.0 %) miss their
  limits by a few percent of themselves. The comparator delay goes as ITAIL^-0.57 over the
  codes and the window shrinks as ITAIL grows, so the frequency is slightly concave in the
  code (see `doc/failures.rst`, section 1.7).
- With the IP's full load of 160 unit gates on VBP, the PTAT core at the fast corner is
  still 20.05 % above design 50 us after EN, just outside the start band, and its phase
  margin there is 59.7 degrees (see `doc/failures.rst`, section 2.2).
- Ct is about 4.9 pF rather than 10 pF. The four-transistor cell, sized for the mismatch row,
  gives a comparator delay of 1.2 us, so 4 td is nearly half of the 10 us period.
- The real-number model, the logic bench and reset test, the drawn core,
  three of the four planted faults and the datasheet are not built yet.


## 9. Real-number model and wake gate testbench

`model/sevclk_model.sv` is a real-number model of the oscillator for Icarus Verilog
(`-g2012`). It gives the period from T = 2 Ct ΔVH / Itune + 4 td, recomputed at every half
period from the present VDD, TEMP and trim code, raises RDY t_ready after EN and starts CLKR
t_first after EN. Its parameters come from a text file that is named by the PARAMS parameter
and listed at the top of the model. A missing, unknown or unparsed entry stops the run.
Until parameter files fitted from block runs exist, the testbench uses the hand-written
typical set `tests/cases/model_typical.params` (code 8 at 100.4 kHz, t_wake 53.8 us).

The `logic` bench of `signoff/sevclk.toml` runs `benches/logic/run.tcl`, which compiles and
runs the two Icarus benches below around the model and `rtl/sevclk_wake.sv`. It prints no
figure and exits with status 1 when a compile or a run fails or a check is missing.

| bench | checks | figure |
|---|---|---|
| `benches/logic/logic_tb.sv` | release on the fourth CLKR rising edge after EN and RDY, no gated pulse under 40 % of a period for EN falling in a high phase, in a low phase and up to 1 ns either side of a CLKR rising edge, EN pulses of one to three periods from off and while running, RDY late and RDY dropped while running, CLK and ENA low once the gate closes (122 checks) | failures |
| `benches/logic/reset_tb.sv` | X or Z on CLK, ENA, CLKR and RDY from the reset by RDY through 200 us of a following enable (16 gated edges) and 100 us after it, from 16 seeded random register states and from all registers unknown | reset_x |

The planted fault `tests/faults/wake_count_short.patch` drops the count stage from the
gate, so CLK is released on the third edge, and must fail `logic_bench`.
## 9. Wake-up gate layout

The wake-up gate is placed and routed by the stock OpenROAD flow for sky130hd, with the
settings in `flow/config.mk` and the constraints in `flow/sevclk_wake.sdc`. Yosys reads
`rtl/sevclk_wake.sv` through its slang front end. The flow repairs timing at two corners,
each with the kit's own Liberty (slow `ss_100C_1v60`, fast `ff_n40C_1v95`), with a hold
margin of 0.1 ns and derates of 5 % early and late on cells and nets. CLKR is the only
clock, at 10 us. EN, RDY and ENA are bounded to 100 ns rather than timed against an edge,
because no clock at the other end samples them. The die is 45 um square with a 35 um
core, the least that takes the stock power grid.

The build takes three things from the routed database. Each corner is timed again in its
own OpenROAD session, with that corner's Liberty alone and the parasitics that the flow
extracted (`flow/timing.tcl`). The SPICE netlist for the whole-circuit benches is written
by `write_cdl` against the kit's CDL, after `global_connect` has tied VPWR and VPB to
VDDD and VGND and VNB to VSS (`flow/netlist.tcl`). Yosys proves the routed netlist equal
in function to the plain synthesis of `rtl/synth.tcl`, by temporal induction from the
cleared state (`flow/equiv.tcl`). A failure in any of these stops the build.

The netlist's subcircuit `sevclk_wake` has the ports below, in this order. The supplies
are the power grid's own pins, with VDD renamed VDDD, so the netlist is used as written.

| position | port | direction |
|---|---|---|
| 1 | CLK | output |
| 2 | CLKR | input |
| 3 | EN | input |
| 4 | ENA | output |
| 5 | RDY | input |
| 6 | VSS | supply |
| 7 | VDDD | supply |

The `flow` bench reads the routing metrics and both timing reports, and gives the figures
below, shown by `signoff sim signoff/sevclk.toml flow --corner tt`.

| figure | slow | fast |
|---|---|---|
| routing and antenna violations | 0 | 0 |
| setup slack | 96.69 ns | 98.91 ns |
| hold slack | 0.644 ns | 0.163 ns |

At both corners the setup figure is the 100 ns bound on ENA, and the hold figure is the
check from sync2 to the count. The flow took 143 s on two cores, and `make all` 147 s
from an empty flow folder.

The routed gate has 26 logic cells and 14 taps against the plain synthesis's 8 cells,
because the flow adds port buffers, a clock tree and one hold buffer. The transistor
bench of the gate alone (`benches/wake_gate_dev.sp`) still passes, with the first gated
edge 0.6 ns after CLKR's fourth rising edge. Its VDDD current while running at typical
is 24.3 nA against 8.4 nA for the plain netlist, within the gate's 50 nA budget. The
whole circuit's wake bench at tt (`signoff sim signoff/sevclk.toml wake --corner tt`)
moves by 2 ns at most, as the table below gives.

| figure | plain netlist | routed netlist |
|---|---|---|
| t_first_us, 1.8 V | 51.127 | 51.127 |
| t_first_us, 1.62 V | 57.251 | 57.253 |
| pulse_min_pct, 1.8 V | 49.157 | 49.157 |
| first gated edge after EN and RDY | 4th | 4th |

Known limits of the layout:

- CLKR is given the 5 ns edge that the output stage may have. That is past the kit's
  1.5 ns transition limit at the two first clock buffers, whose delays are then taken
  from beyond their Liberty tables. The timing reports list both pins.
- OpenSTA infers no clock-gating check at the NAND that gates CLK, so a glitch-free CLK
  is shown by the transistor benches only.
- The flow extracts one nominal set of parasitics, which the bench uses at both corners.

## 10. Model parameters and records

The model's parameters for each corner are fitted by the `model` bench of
`signoff/sevclk.toml` from block simulations at that corner. The bench (`benches/model.tcl`)
simulates through the netlists that signoff gives it, with the core extracted from its
layout. The committed sets are `model/params/tt.par`, `slow.par` and `fast.par`, and
`make model-params` runs the bench at the three corners and copies them out (`make -j3`
runs the corners side by side).

Each corner's run makes the simulations below, one after the other on one core.

| deck | what it gives |
|---|---|
| `benches/model_cap.sp` | capacitance of one MIM plate of the drawn size at the corner; Ct is the plates on ct plus every extracted capacitor on ct |
| `benches/model_bias.sp` | charge, discharge and tail currents of the bank held at VREF, code 8 at 0, 27 and 70 C and 1.62, 1.8 and 1.98 V, codes 0 and 15 at the corner's point, each read from a settled transient |
| `benches/model_block.sp` | PTAT core, trim bank, core and output stage started by ENA, code 8 at 0, 27 and 70 C and the corner's supply: period, duty, RDY and first CLKR times, and the window and delay from the osc bench's fixture |
| `benches/model_code.sp` | the same blocks at codes 0 and 15 at the corner's point: period |
| `benches/model_tb.sv` | the fitted model in Icarus at the corner's point and code 8 |
| `benches/model_whole.sp` | the whole circuit as in the osc bench: CLK frequency over four periods once the bias has settled |

Itune is taken as the harmonic mean of the charge and discharge currents, because the two
halves of the ramp add. units_fixed and tail_fixed are the fixed parts of the bank and of
the comparator tail in switched units, from codes 0 and 15. The slopes in temperature and
supply are least-squares lines over the runs, and every parameter is anchored at the
corner's own point. The delay is the part of each block period that the ramp term leaves,
so the model gives the blocks' own period at the corner's point and code 8. The period law
with the fixture's own delay runs about 6 % fast (`doc/failures.rst`, section 5.9), and
that delay is printed beside the model's. The judged figure is
f_err_pct = 100 |f_model − f_transistor| / f_transistor.

The table below gives the bench's figures at each corner, from
`signoff sim signoff/sevclk.toml model --corner NAME` on this revision. f_model comes from
the model, f_block from the blocks on the schematic with the core extracted from its
layout, and f_transistor from the whole circuit on the same netlists. The run times were
taken on a machine loaded with about 11 other simulations on 8 cores.

| figure | tt | slow | fast |
|---|---|---|---|
| Ct (pF) | 7.318 | 8.193 | 6.494 |
| Iu at the corner's point (nA) | 4.525 | 3.752 | 5.787 |
| units_fixed | 26.02 | 26.00 | 27.19 |
| tail_fixed | 11.01 | 11.00 | 11.01 |
| window, fixture (mV) | 46.57 | 35.38 | 38.04 |
| td, fixture (ns) | 1241 | 1827 | 1334 |
| td, model (ns) | 1379 | 1820 | 1387 |
| worst miss against the block runs (%) | 0.60 | 0.61 | 0.42 |
| f_block (kHz) | 100.57 | 84.57 | 125.43 |
| f_model (kHz) | 100.57 | 84.57 | 125.43 |
| f_transistor (kHz) | 100.29 | 84.56 | 124.77 |
| f_err_pct (limit 3) | 0.282 | 0.016 | 0.523 |
| run time (s) | 507 | 562 | 564 |

`make records` runs the model from the committed parameter files and writes tables of the
frequency against code at each corner's point, against temperature at 1.62, 1.8 and 1.98 V
and against supply at 27 C under `build/records`, and the plots
`doc/model_f_code.png`, `doc/model_f_temp.png` and `doc/model_f_supply.png`. It needs
gnuplot (Debian package `gnuplot-nox`), which CI does not use. Every record comes from the
model.

The planted fault `tests/faults/charge_bank_units.patch` types the fixed part of the charge
bank as 36 units instead of 26, and must fail `f_typ`. On a patched copy at tt the model
bench gave 108.16 kHz from the model and 107.85 kHz from the whole circuit, against
100.57 and 100.29 kHz without the fault.

Known limits of the model:

- The supply law is that of the bank current alone (iu_kv). The window and delay have no
  supply term and the blocks are run at the corner's supply only, so the records against
  supply hold only the bank's share.
- The temperature laws are straight lines. At each corner the model misses the block
  runs at the other two temperatures and at codes 0 and 15 by up to 0.61 %.
- The whole-circuit transient takes most of each corner's run (285 to 343 s of 8.5 to
  9.4 minutes on a loaded machine), so a corner takes longer than the 6 minutes aimed at.
