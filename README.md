# sevclk: 100 kHz always-on sleep clock for SKY130

sevclk is the sleep clock of the wake-on-LAN domain of a SKY130 Ethernet PHY. It keeps
running while the rest of the chip is powered down and delivers a glitch-free 100 kHz clock
(CLK) from one 1.62 to 1.98 V supply over 0 to 70 C, on 1.25 uA at typical. It is a
relaxation oscillator: a ramp on the timing capacitor Ct (nine cap_mim_m3_1 plates, about
9.6 pF with fringe at typical) is compared with VREF by a four-transistor hysteresis
comparator, and each decision reverses the charging current Itune. A 4-bit trim (T3..T0)
sets Itune, EN powers the IP up and down, and a wake-up gate releases CLK on the fourth
raw clock edge after enable. The datasheet is `doc/datasheet.rst`.

The comparator's window scales with the thermal voltage, ΔVH = 4 VTE (rH − 1)/(rH + 1)
with VTE = n kT/q of its input pair, and Itune is mirrored from the PTAT current
ΔVBE/R = (kT/q) ln 8 / R, so kT/q cancels in the first term of the period
T = 2 Ct ΔVH / Itune + 4 td. The comparator delay td is the second term, 4 td being about
40 % of the period. It follows 1/Itune as the first term does, because the comparator's tail and
VREF's bias are copies of the trimmed bank (section 9).

## 1. Block diagram

```
 EN ──► sevclk_wake ──ENA──► every analog block (ENA = EN or gate open)
           ▲   ▲
           │   └──RDY── sevclk_ptat (amplifier, 1:8 pnp, R, start-up, RDY, ENAB, VREF)
           │                 │ VBP, VREF
           │                 ▼
           │           sevclk_trim ──ICHG, IDIS, ITAIL──► sevclk_core ──VO──► sevclk_out
           │  T3..T0 ─► Itune = (26 + code) Iu           (switches, Ct,        (ratioed input,
           │            ITAIL = (20 + code) copy units    pair + 4T cell,       starved stages,
           │                                              VREF bias 1.5 ITAIL)  sharp inverter)
           └──────────────────────────── CLKR ◄─────────────────────────────────────┘
 CLK ◄── sevclk_wake (two-flop synchroniser, count, latch gate)
```

## 2. Results

The table below gives every row of `signoff/sevclk.toml` at each corner, written by
`scripts/results_table.tcl` from the sign-off figures of the CI run named under it. The corners
are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R
and C); a range is the least and greatest figure over the row's supply and temperature
points at that corner, and a dash means that the row does not run there. In the
last column, `core extracted` marks a transistor run of the whole IP or of its clock
generator (`sevclk_clkgen`, the IP without the wake gate), which simulates the core from its
drawn layout, extracted for capacitance, and every other block from its schematic with
junction areas and estimated wire loads (signoff's own label for such a run is
`schematic`). `ptat_pm` and `ptat_tail_headroom` come from the clock generator, with the
PTAT core's loop opened for the probe and VBP carrying every gate of the IP, the PTAT start
rows from the PTAT schematic alone, `model_err` from the model
against a transistor run, and the logic and flow rows from Icarus and OpenROAD. The rows from
`t_wake_fast_low_supply` on are the project's own. Rows that miss are listed with their
reasons in `signoff/pending`, so the run ends `SIGNOFF OPEN`.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| f_trimmed | 98 to 102 kHz | 99.31 | – | – | core extracted |
| f_drift | -12 to 12 % | -3.917 to 3.809 | -3.826 to 3.524 | -4.096 to 4.315 | core extracted |
| idd_run | ≤ 2.0 uA | 1.253 | – | – | core extracted |
| idd_pd | ≤ 50 nA | – | – | 0.9621 | core extracted |
| t_wake | ≤ 150 us | 94.02 | 120.5 | 73.17 | core extracted |
| pulse_min | ≥ 40 % | 48.63 | 48.41 | 49.4 | core extracted |
| ptat_pm | ≥ 55 deg | 61.3 to 63.24 | 63.47 to 65.25 | 58.89 to 61.01 | core extracted |
| ptat_start | ≥ 1 | 1 | 1 | 1 | schematic |
| f_sigma | ≤ 0.05 | 0.04874 | – | – | core extracted |
| trim_step | ≤ 3 % | 3.03 | 3.049 | 2.977 | core extracted |
| trim_range_dn | ≥ 20 % | 23.9 | 24.07 | 23.5 | core extracted |
| trim_range_up | ≥ 20 % | 20.28 | 20.32 | 19.91 | core extracted |
| model_err | ≤ 3 % | 0.1615 | 0.1939 | 0.2888 | model |
| f_typ | 98 to 102 kHz | 99.17 | – | – | core extracted |
| f_corners | 60 to 160 kHz | 99.17 | 83.16 | 121.7 | core extracted |
| logic_bench | ≤ 0 | 0 | – | – | Icarus |
| logic_reset | ≤ 0 | 0 | – | – | Icarus |
| flow_violations | ≤ 0 | 0 | – | – | OpenROAD |
| setup_slow | ≥ 0 ns | 98 | – | – | OpenROAD |
| hold_slow | ≥ 0 ns | 0.3785 | – | – | OpenROAD |
| setup_fast | ≥ 0 ns | 99.26 | – | – | OpenROAD |
| hold_fast | ≥ 0 ns | 0.1223 | – | – | OpenROAD |
| idd_pd_stretch | ≤ 10 nA | – | – | 0.9621 | stretch |
| drift_temp_stretch | -6 to 6 % | -2.16 to 1.961 | -2.163 to 1.692 | -2.32 to 2.457 | stretch |
| t_wake_fast_low_supply | ≤ 150 us | – | – | 74.52 | core extracted |
| wake_ramp_early | ≤ 0 | – | 0 | 0 | core extracted |
| wake_first_edge_early | ≥ 4 | 4 | 4 | 4 | core extracted |
| wake_first_edge_late | ≤ 4 | 4 | 4 | 4 | core extracted |
| wake_disable_at_edge | ≥ 40 % | 48.63 | 48.41 | 49.4 | core extracted |
| wake_off_edges | ≤ 0 | 0 | 0 | 0 | core extracted |
| wake_off_current | ≤ 50 nA | 1.579 | 1.351 | 2.219 | core extracted |
| clkr_rise | ≤ 5 ns | 0.6 | 0.8 | 0.6 | core extracted |
| clkr_fall | ≤ 5 ns | 0.4 | 0.4 | 0.4 | core extracted |
| ptat_start_fast_low_supply | ≥ 1 | – | – | 1 | schematic |
| ptat_tail_headroom | ≥ 100 mV | 737 | 380.2 | 1149 | core extracted |
| td_share | ≤ 5 % | 41.79 | 39.1 | 41.19 | core extracted |
| td_share_tracked | ≤ 55 % | 41.79 | 39.1 | 41.19 | core extracted |
| trim_untracked | -1.4 to 2.3 % | -0.511 | -1.104 | 1.39 | core extracted |
| timing_capacitor | 9.5 to 10.5 pF | 9.633 | – | – | core extracted |
| comparator_pair_headroom | ≥ 90 mV | 320.1 | 148.6 | 490.5 | core extracted |
| comparator_tail_headroom | ≥ 90 mV | 325.6 | 291.4 | 373.3 | core extracted |
| ptat_current | ≤ 400 nA | 391.1 | – | – | core extracted |
| trim_current | ≤ 300 nA | 269 | – | – | core extracted |
| core_current | ≤ 600 nA | 549.7 | – | – | core extracted |
| out_current | ≤ 50 nA | 15.91 | – | – | core extracted |

All figures come from one run: `.ci/run` in a clean clone of revision 5de109c with an empty
HOME, on 2026-12-26 (`signoff run signoff/sevclk.toml`, core extracted, wake gate netlist
written by OpenROAD from the routed database). Its `SIGNOFF OPEN` lists `trim_step`,
`trim_range_up` and `td_share`, the three rows of `signoff/pending`, with `td_share`
recorded as out of reach, and its planted faults were all caught.

The drawn core has its own configuration, `signoff/sevclk_core.toml`, whose figures from the
same CI run are below.

| item | limit | tt | from |
|---|---|---|---|
| DRC | 0 errors | 0 | layout |
| LVS | match | match | layout |
| f_trimmed | 98 to 102 kHz | 99.2212 | extracted core |

## 3. Block currents

The `blocks` bench runs the clock generator's four blocks at code 8, each on its own supply
source, with ENA from a pin driver in place of the wake gate (which draws from VDDD), and
reads each block's supply current; its rows hold the budgets of the architecture. Figures
are from the CI run of section 2, at tt, each the mean of two windows of two periods that
agree within 1 % (10 % for the output stage, whose current flows in the CLKR edges). The
whole IP draws 1.228 uA from VDDA and 0.025 uA from VDDD in the `osc` run of the same CI
run.

| block | budget | tt |
|---|---|---|
| ptat | ≤ 400 nA | 391.1 |
| trim | ≤ 300 nA | 269 |
| core | ≤ 600 nA | 549.7 |
| out | ≤ 50 nA | 15.91 |

## 4. Ports

The top level `ip/sevclk.spice` has the ports below.

| port | direction | function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | logic supply of the wake-up gate, same voltage as VDDA |
| VSS | supply | ground |
| EN | input | enable, high runs the clock |
| T3..T0 | input | trim code, Itune = (26 + code) Iu, code 8 trimmed at typical |
| CLK | output | gated clock, low while disabled |

## 5. Blocks and files

Each analog block is a hand-written SPICE subcircuit in `ip/`, and the top level is wiring
only. The core is also drawn, by `layout/sevclk_core.tcl` in Magic from the kit's device
generators. The wake-up gate is SystemVerilog, placed and routed in sky130_fd_sc_hd cells
by the stock OpenROAD flow, and its SPICE netlist is written from the routed database.

| block | file | function |
|---|---|---|
| PTAT core | `ip/sevclk_ptat.spice` | Miller two-stage amplifier with a pfet_01v8_lvt pair forcing the ΔVBE of a 1:8 pnp_05v5 pair across res_high_po, DC start-up with a switched brake, RDY detector, ENAB, VREF |
| trim bank | `ip/sevclk_trim.spice` | charge and discharge banks of (26 + code) gate-switched units, ITAIL = (20 + code) copy units of eight bank units in series for the comparator, start boost |
| relaxation core | `ip/sevclk_core.spice`, `layout/sevclk_core.tcl` | steered charge and discharge switches, Ct of nine 22.4 um cap_mim_m3_1 plates, common-centroid w=16 NMOS pair with neutralising dummies into the p-type four-transistor cell with rH = 2, tail of nine ITAIL, VREF's bias of 1.5 ITAIL, start flag |
| output stage | `ip/sevclk_out.spice` | poly-degenerated input inverter, two NMOS-starved stages, one unstarved inverter |
| wake-up gate | `rtl/sevclk_wake.sv`, `flow/` | two-flop synchroniser and count on CLKR, latch gate transparent while CLKR is low |
| real-number model | `model/sevclk_model.sv`, `model/params/` | period law of the oscillator with fitted parameters at each corner |
| top | `ip/sevclk.spice` | `sevclk_clkgen` (the four analog blocks, ENA in, CLKR and RDY out) and `sevclk` (clock generator and wake gate): wiring and estimated wire loads |

The benches are plain ngspice decks and Tcl command benches in `benches/`. `scripts/` holds
the waveform measurements of the wake and trim benches, the reading of the flow's reports
and the results table above. `crossings/` holds the configuration of the crossing runs, and
`doc/` the datasheet, the design review, the failure notes and the plots.

## 6. Sign-off

The IP is judged by `signoff`, the sign-off command installed on the design machines; the
project needs it and does not replace any of its checks. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, which CI prints. `signoff/sevclk.toml` includes the locked rows of the
specification and adds the project's own rows; `signoff/sevclk_core.toml` judges the drawn
core (DRC, LVS and the trimmed frequency on its extracted netlist).

ngspice finds the operating points of the `trim`, `drift`, `osc`, `ptat_loop` and
`ptat_start` decks only through its transient fallback, so each of them checks the state
that it has reached before it measures, and a run that does not reach that state fails.

| bench | state checked before measuring |
|---|---|
| `trim` | 200 us from the operating point, then at each code two windows of two and three CLKR periods whose mean periods agree within 0.02 %, within 40 periods of the code change |
| `drift` | at each temperature and supply point, two windows of three CLKR periods that agree within 0.2 % by 400 us |
| `osc` | five CLK rising edges after 100 us that carry CLKR's own edges within 1 us, with the two halves of the four periods agreeing within 0.2 %, then the fixture's thresholds from two cycles in a row within 0.5 mV; each mismatch sample settled within 0.2 % by 300 us |
| `ptat_loop` | in each half period, held with VO at its rail, START low and Ct at VREF's level, VREF within 2 mV of that level, the core current within 10 % of the corner's law (kT/q) ln 8 / R, and the same within 0.1 % at 1 and 20 us of a transient from that point |
| `ptat_start` | the EN-low state at the end of a 200 us transient from rest, with the core current under 1 % of the corner's law before EN rises |

## 7. Use

On a fresh machine, these two commands do all the set-up (packages, build) and then:

| command | does |
|---|---|
| `bash .ci/run sim` | runs the main job: the whole circuit at typical, printing frequency and current |
| `bash .ci/run` | builds, runs `signoff run` on every configuration, and runs the project's own tests |

On a machine that is set up, `make sim` and `make test` do the same. Three longer runs stay
outside CI:

| command | does |
|---|---|
| `make mismatch` | the `osc` bench at typical with 200 mismatch samples (SAMPLES, JOBS) and its spread, then the trim bank alone over as many samples and the spread of its steps |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make records` | frequency against code, temperature and supply from the model, and its plots |

The crossing runs of `make crossings` (configuration `crossings/sevclk_crossings.toml`) were
made on 2026-12-26 on revision 7d277fb, with the `td_share_tracked` row added to the
configuration as committed after it, and with the core extracted. The `ptat_pm` and
`ptat_tail_headroom` rows come from the `ptat_loop` bench alone, run again at the same
crossings on revision 5de109c, with the clock generator on VBP. Its corners are ss at 0 C
and 1.98 V with high R and C, ff at 70 C and 1.62 V with low R and C, ss at 0 C and 1.62 V
with low R and C, and ff at 70 C and 1.98 V with high R and C. The table gives each row at
each crossing.

| row | limit | ss 0 C 1.98 V | ff 70 C 1.62 V | ss low R and C | ff high R and C |
|---|---|---|---|---|---|
| ptat_pm | ≥ 55 deg | 65.15 | 58.93 | 60.51 | 63.9 |
| ptat_tail_headroom | ≥ 100 mV | 740.2 | 789.4 | 363.8 | 1168 |
| f_range | 60 to 160 kHz | 80.14 | 127.0 | 119.4 | 84.58 |
| td_share | ≤ 5 % | 41.43 | 37.10 | 40.98 | 37.43 |
| td_share_tracked | ≤ 55 % | 41.43 | 37.10 | 40.98 | 37.43 |
| comparator_pair_headroom | ≥ 90 mV | 495.9 | 144.9 | 110.5 | 539.1 |
| comparator_tail_headroom | ≥ 90 mV | 299.6 | 364.7 | 306.7 | 353.0 |
| clkr_rise | ≤ 5 ns | 0.5 | 0.6 | 0.8 | 0.6 |
| clkr_fall | ≤ 5 ns | 0.4 | 0.6 | 0.4 | 0.6 |
| t_wake | ≤ 150 us | 122.6 | 72.78 | 88.37 | 108.7 |
| pulse_min | ≥ 40 % | 48.82 | 48.71 | 48.33 | 49.81 |
| idd_pd | ≤ 50 nA | 0.535 | 0.79 | 0.358 | 0.962 |

Every block works at every crossing, and every row but `td_share` is met; the first gated
edge is the fourth CLKR edge and no gated edge follows the gate's closing at all four. The
run ended `SIGNOFF FAIL` for `td_share` alone, which this configuration does not list as
pending. It took 1103 s beside the mismatch runs below.

`make mismatch` ran on 2026-12-26 on revision 7d277fb, with the core extracted, as its two
commands. The first, 200 samples of the `osc` bench at tt, four at a time beside the
crossing runs, took 36 minutes: every sample settled, and the untrimmed frequency has a mean
of 99.19 kHz and a sigma of 3.87 kHz, so sigma/mean is 3.90 % against the limit of
5 % (`f_sigma` takes 30 samples in CI: 4.87 % in the run of section 2). The second, the trim bank alone over 200
samples (`mismatch/sevclk_bank.toml`), ran on revision a7432ef, seven at a time, in 701 s,
and every sample settled. The steps of the charge current, as shares of its value at code 8,
are below; the discharge current's are printed beside them (largest step 3.26 % on
average, every sample over 3 %).

| step | mean | sigma | worst | samples over 3 % |
|---|---|---|---|---|
| largest of each sample | 3.25 | 0.23 | 4.06 | 189 |
| code 7 to 8 | 3.01 | 0.40 | 4.06 | 104 |

## 8. Run time

The CI run of section 2 (revision 5de109c, a clean clone, an empty HOME, 8 cores) took
2836 s in all, over the 30 minutes that CI aims at: the build with the stock flow,
`signoff run signoff/sevclk.toml` with 1991 s of bench runs and 697 s of planted faults, and
`signoff/sevclk_core.toml`, with the gate bench on kit cells and the Tcl tests running beside
the sign-off. The machine ran slower than for the earlier runs: the `wake` deck at tt took
623 s with one other simulation beside it, for the circuit of 61bc450 and for that of
5de109c alike (268494 and 270682 Newton iterations), against 456 s as the longest `wake`
run of the CI run of a7432ef with eight simulations at a time. The `ptat_loop` bench now
has 30 runs (27 for `ptat_pm`, 3 for `ptat_tail_headroom`) of up to 45 s. The table lists
the number of runs of each bench and the wall time of its longest run, which `.ci/run`
prints from the run folders.

| bench | runs | longest run (s) |
|---|---|---|
| wake | 3 | 1180 |
| osc | 36 | 765 |
| wake_ramp | 2 | 473 |
| trim | 3 | 377 |
| ptat_start | 4 | 365 |
| model | 3 | 228 |
| wake_start | 1 | 125 |
| ptat_loop | 30 | 45 |
| drift | 18 | 42 |
| blocks | 1 | 34 |
| pd | 1 | 6 |
| logic, flow | 1 each | 1 or less |
| trim (core configuration) | 1 | 51 |

The decks that hold the wake gate (the `osc` bench's nominal runs, `wake`, `wake_start`,
`wake_ramp` and `pd`) need `trtol=1 chgtol=1e-18` for the kit's flip-flops and set the run
time. The `osc` bench takes the window fixture in a second transient of its own at the
default tolerances, and the clock generator's own runs (`drift`, `blocks`, the mismatch
samples and the model's transistor run) keep ngspice's default tolerances, the frequency
runs among them with a 50 ns step (design failure notes, section 5.10). `trim` runs at
reltol 1e-4, because its steps must be read to a few hundredths of a point (section 5.14). signoff
starts the runs in the order of the rows, so the project's rows of the longest runs come
first among its own.

## 9. Known limits of this revision

- The comparator delay is about 40 % of the period (39.1 to 41.8 % over the corners in the
  CI run of section 2), against the architecture's first budget of 5 % (`td_share`). A
  four-transistor cell cannot switch in under about 560 ns at this current, because past
  the static trip point only the pair's excess current moves the idle cell node, and four
  attempts at that cause failed (design failure notes, section 1.9; design review,
  section 7). The row stays open and lists its records (`doc/records/`). The delay now
  follows 1/Itune instead: the comparator's tail is (20 + code) copy units of the bank and
  VREF's stack runs on 1.5 ITAIL, so the period keeps the trim law, and `td_share_tracked`
  holds the share at 55 %.
- The trim law is straight to within its offset u (−0.51, −1.10 and 1.39 % at tt, slow and
  fast, inside the band of −1.4 to 2.3 %), but it is bent: the steps fall from about
  3.03 % at the low codes to 2.87 % at code 15 at tt. The largest step is 3.03 % at tt and
  3.05 % at slow (`trim_step`), and the upper range is 19.91 % at fast
  (`trim_range_up`). No slope of the ITAIL law meets both rows at every corner (design
  failure notes, section 1.13), and both stay open in `signoff/pending`.
- The 30-sample frequency spread of the CI run, 4.87 %, meets its 5 % limit but not the
  4 % that the architecture asks of a 30-sample row; the 200-sample run of section 7 gives
  3.90 %. The kit draws each device's mismatch in netlist order, so a device added to a
  block re-draws every later device and can move the 30-sample figure by about 0.5 %
  (design failure notes, section 5.17). Over 30 samples the PTAT amplifier's offset,
  about 1.8 mV against the 54 mV ΔVBE, is the largest single term.
- The PTAT core's loop has 58.9 to 65.3 deg of phase margin over the supply and
  temperature points (`ptat_pm`, limit 55 deg), under the architecture's aim of 60 deg at
  the fast corner and 70 C (design failure notes, section 2.21).
- The first gated edge comes 94.0 us after EN at tt and 120.5 us at slow (`t_wake`, limit
  150 us), over the architecture's wake budget of 95 us at slow. The first CLKR phase after
  the start lasts about 45 us at tt (figure in the datasheet, section 5), far longer than
  the others; its cause has not been analysed in this revision.
- The split of the period into window and delay in the `osc` bench rests on the
  fixture's thresholds, taken from two of its cycles in a row that agree within 0.5 mV,
  and the split moves with the time step, so the model fits its delay from the block
  periods instead (design failure notes, section 5.9).
