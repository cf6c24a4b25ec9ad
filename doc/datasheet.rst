======================================================
sevclk: 100 kHz always-on sleep clock, SKY130, 1.2 uA
======================================================

1. Description
==============

sevclk is the sleep clock of the wake-on-LAN domain of a SKY130 Ethernet PHY. It runs
while the rest of the chip is powered down and delivers a glitch-free 100 kHz clock on
CLK from one 1.62 to 1.98 V supply over 0 to 70 C, drawing 1.25 uA at typical.

The clock is a relaxation oscillator. A ramp on the timing capacitor Ct is compared with
VREF by a four-transistor hysteresis comparator (an NMOS pair into a p-type cross-coupled
cell with a load ratio rH = 2), and each decision reverses the current Itune into Ct. The
comparator's window scales with the thermal voltage of its pair in weak inversion,
ΔVH = (4/3) n kT/q, and Itune is mirrored from a PTAT current (kT/q) ln 8 / R, so kT/q
cancels in the first term of the period

.. code-block:: text

   T = 2 Ct ΔVH / Itune + 4 td        Itune = (26 + code) Iu

where td is the comparator delay, 4 td being about 40 % of the period. The comparator's tail
(ITAIL, (20 + code) copy units of the bank) and the bias of VREF (1.5 ITAIL) follow the
code, so td follows 1/Itune as the first term does. A 4-bit code on T3..T0 trims Itune in
steps of one unit, EN powers the clock up and down, and a wake-up gate releases CLK on the
fourth rising edge of the raw clock CLKR after EN and the PTAT core's ready flag RDY.

The IP contains the blocks below.

.. code-block:: text

    EN ──► sevclk_wake ──ENA──► every analog block (ENA = EN or gate open)
              ▲   ▲
              │   └──RDY── sevclk_ptat (amplifier, 1:8 pnp, R, start-up, RDY, VREF)
              │                 │ VBP, VREF
              │                 ▼
              │           sevclk_trim ──ICHG, IDIS, ITAIL──► sevclk_core ──VO──► sevclk_out
              │  T3..T0 ─► Itune = (26 + code) Iu           (switches, Ct,       (starved
              │            ITAIL = (20 + code) copy units    pair + 4T cell,      stages)
              │                                              VREF bias)
              └──────────────────────────── CLKR ◄────────────────────────────────┘
    CLK ◄── sevclk_wake (two-flop synchroniser, count, latch gate)

2. Pins
=======

The top level ``sevclk`` (``ip/sevclk.spice``) has the pins below.

==========  =========  ====================================================================
pin         direction  function
==========  =========  ====================================================================
VDDA        supply     analog supply, 1.62 to 1.98 V
VDDD        supply     logic supply of the wake-up gate, at the voltage of VDDA
VSS         supply     ground
EN          input      enable; high runs the clock, low powers every analog block down
T3..T0      input      trim code; code 8 is the code trimmed at typical
CLK         output     gated clock, low while disabled
==========  =========  ====================================================================

3. Operating conditions
=======================

The figures of section 4 hold over the conditions below.

=====================  ==================  ==================================================
parameter              range               note
=====================  ==================  ==================================================
supply VDDA = VDDD     1.62 to 1.98 V      one supply; VDDD is a separate pin for measurement
temperature            0 to 70 C
process                tt, ss, ff          slow corner with high R and C, fast with low R and C
trim code              0 to 15             static while EN is high
EN edges               10 ns or slower     driven through 1 kOhm and 200 fF in the benches
CLK load               two clkbuf_1 gates  and 10 fF of wire
=====================  ==================  ==================================================

4. Electrical characteristics
=============================

Every row of the sign-off configuration ``signoff/sevclk.toml`` is given below at each
corner, with its limit. The table was written by ``scripts/results_table.tcl`` from the sign-off
figures of the CI run named below it. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R
and C) and fast (ff, 1.98 V, 70 C, low R and C); a range is the least and greatest figure
over the row's supply and temperature points, and a dash means that the row does not run at
that corner. In the last column, ``core extracted`` marks a transistor figure of the whole
IP or of its clock generator, taken with the core's extracted layout (capacitance only) and
the schematics of the other blocks. ``ptat_pm`` and ``ptat_tail_headroom`` come from the clock
generator, with the PTAT core's loop opened for the probe and VBP carrying every gate of the
IP, and the PTAT start rows from the PTAT schematic alone. ``model_err`` compares the model
with a transistor run, and the logic and flow rows come from Icarus and OpenROAD.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 14 12

   * - row
     - limit
     - tt
     - slow
     - fast
     - from
   * - f_trimmed
     - 98 to 102 kHz
     - 99.31
     - –
     - –
     - core extracted
   * - f_drift
     - -12 to 12 %
     - -3.917 to 3.809
     - -3.826 to 3.524
     - -4.096 to 4.315
     - core extracted
   * - idd_run
     - ≤ 2.0 uA
     - 1.253
     - –
     - –
     - core extracted
   * - idd_pd
     - ≤ 50 nA
     - –
     - –
     - 0.9621
     - core extracted
   * - t_wake
     - ≤ 150 us
     - 94.02
     - 120.5
     - 73.17
     - core extracted
   * - pulse_min
     - ≥ 40 %
     - 48.63
     - 48.41
     - 49.4
     - core extracted
   * - ptat_pm
     - ≥ 55 deg
     - 61.3 to 63.24
     - 63.47 to 65.25
     - 58.89 to 61.01
     - core extracted
   * - ptat_start
     - ≥ 1
     - 1
     - 1
     - 1
     - schematic
   * - f_sigma
     - ≤ 0.05
     - 0.04874
     - –
     - –
     - core extracted
   * - trim_step
     - ≤ 3 %
     - 3.03
     - 3.049
     - 2.977
     - core extracted
   * - trim_range_dn
     - ≥ 20 %
     - 23.9
     - 24.07
     - 23.5
     - core extracted
   * - trim_range_up
     - ≥ 20 %
     - 20.28
     - 20.32
     - 19.91
     - core extracted
   * - model_err
     - ≤ 3 %
     - 0.1615
     - 0.1939
     - 0.2888
     - model
   * - f_typ
     - 98 to 102 kHz
     - 99.17
     - –
     - –
     - core extracted
   * - f_corners
     - 60 to 160 kHz
     - 99.17
     - 83.16
     - 121.7
     - core extracted
   * - logic_bench
     - ≤ 0
     - 0
     - –
     - –
     - Icarus
   * - logic_reset
     - ≤ 0
     - 0
     - –
     - –
     - Icarus
   * - flow_violations
     - ≤ 0
     - 0
     - –
     - –
     - OpenROAD
   * - setup_slow
     - ≥ 0 ns
     - 98
     - –
     - –
     - OpenROAD
   * - hold_slow
     - ≥ 0 ns
     - 0.3785
     - –
     - –
     - OpenROAD
   * - setup_fast
     - ≥ 0 ns
     - 99.26
     - –
     - –
     - OpenROAD
   * - hold_fast
     - ≥ 0 ns
     - 0.1223
     - –
     - –
     - OpenROAD
   * - idd_pd_stretch
     - ≤ 10 nA
     - –
     - –
     - 0.9621
     - stretch
   * - drift_temp_stretch
     - -6 to 6 %
     - -2.16 to 1.961
     - -2.163 to 1.692
     - -2.32 to 2.457
     - stretch
   * - t_wake_fast_low_supply
     - ≤ 150 us
     - –
     - –
     - 74.52
     - core extracted
   * - wake_ramp_early
     - ≤ 0
     - –
     - 0
     - 0
     - core extracted
   * - wake_first_edge_early
     - ≥ 4
     - 4
     - 4
     - 4
     - core extracted
   * - wake_first_edge_late
     - ≤ 4
     - 4
     - 4
     - 4
     - core extracted
   * - wake_disable_at_edge
     - ≥ 40 %
     - 48.63
     - 48.41
     - 49.4
     - core extracted
   * - wake_off_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - core extracted
   * - wake_off_current
     - ≤ 50 nA
     - 1.579
     - 1.351
     - 2.219
     - core extracted
   * - clkr_rise
     - ≤ 5 ns
     - 0.6
     - 0.8
     - 0.6
     - core extracted
   * - clkr_fall
     - ≤ 5 ns
     - 0.4
     - 0.4
     - 0.4
     - core extracted
   * - ptat_start_fast_low_supply
     - ≥ 1
     - –
     - –
     - 1
     - schematic
   * - ptat_tail_headroom
     - ≥ 100 mV
     - 737
     - 380.2
     - 1149
     - core extracted
   * - td_share
     - ≤ 5 %
     - 41.79
     - 39.1
     - 41.19
     - core extracted
   * - td_share_tracked
     - ≤ 55 %
     - 41.79
     - 39.1
     - 41.19
     - core extracted
   * - trim_untracked
     - -1.4 to 2.3 %
     - -0.511
     - -1.104
     - 1.39
     - core extracted
   * - timing_capacitor
     - 9.5 to 10.5 pF
     - 9.633
     - –
     - –
     - core extracted
   * - comparator_pair_headroom
     - ≥ 90 mV
     - 320.1
     - 148.6
     - 490.5
     - core extracted
   * - comparator_tail_headroom
     - ≥ 90 mV
     - 325.6
     - 291.4
     - 373.3
     - core extracted
   * - ptat_current
     - ≤ 400 nA
     - 391.1
     - –
     - –
     - core extracted
   * - trim_current
     - ≤ 300 nA
     - 269
     - –
     - –
     - core extracted
   * - core_current
     - ≤ 600 nA
     - 549.7
     - –
     - –
     - core extracted
   * - out_current
     - ≤ 50 nA
     - 15.91
     - –
     - –
     - core extracted

All figures come from one run: ``.ci/run`` in a clean clone of revision 5de109c with an
empty HOME, made on 2026-12-26 (``signoff run signoff/sevclk.toml``, core extracted, wake gate
netlist written by OpenROAD from the routed database). ``core extracted`` marks a
transistor run of the whole IP or of its clock generator (``sevclk_clkgen``, the IP without
the wake gate), which takes the core from its extracted layout.

The mismatch row takes 30 samples. A longer run of the ``osc`` bench at tt with 200
samples (``make mismatch`` on revision 7d277fb, 2026-12-26, core extracted) gives a mean of
99.19 kHz and sigma/mean of 3.90 %.

The drawn core is judged by its own configuration, ``signoff/sevclk_core.toml``, with the
results below from the same CI run.

==========  ===============  ==========  ===============
item        limit            tt          from
==========  ===============  ==========  ===============
DRC         0 errors         0           layout
LVS         match            match       layout
f_trimmed   98 to 102 kHz    99.2212     extracted core
==========  ===============  ==========  ===============


The rows not met (``td_share``, ``trim_step`` and ``trim_range_up``) are explained in section 9.

5. Typical characteristics
==========================

The curves of frequency against temperature, code and supply come from the real-number
model with the parameters fitted at each corner (``model/params/``), written by
``make records``; the model agrees with the transistor circuit within the ``model_err``
figure of section 4. The wake-up waveform comes from the ``wake`` bench at tt of the CI run of
revision 5de109c named in section 4, plotted by ``scripts/plot_wake.tcl``.

.. figure:: model_f_temp.png

   Frequency against temperature at code 8, 1.62, 1.8 and 1.98 V (model).

.. figure:: model_f_code.png

   Frequency against trim code at each corner (model).

.. figure:: model_f_supply.png

   Frequency against supply at code 8 (model).

.. figure:: sevclk_wake.png

   Wake-up at tt, 1.8 V, 27 C (transistors, extracted core): EN, RDY, CLKR, CLK and ENA.

6. Power-down and wake-up
=========================

With EN low the wake-up gate holds ENA low, and every analog block is off: the PTAT core's
gates are pulled to their rails, the banks' gate lines are parked, Ct is clamped to VSS,
and CLKR and CLK are low. The VDDA current is then the ``idd_pd`` figure of section 4; the
wake-up gate's leakage on VDDD comes on top of it.

When EN rises, ENA rises at once. The PTAT core starts from zero current through its DC
start-up branch and raises RDY once its current passes half its design value. The start
boost of the trim bank brings Ct into the comparator's window, and CLKR starts. The
synchroniser and count of the gate are cleared until EN and RDY are both high, and the
latch gate opens in the low phase before CLKR's fourth rising edge after that, so the first
gated edge of CLK is that fourth edge (``t_wake`` in section 4).

When EN falls, the first synchroniser stage samples it on the next CLKR rising edge, and
the latch closes in the following low phase. CLK therefore ends with at most one more full
pulse and never with a shortened one (``pulse_min``, ``wake_disable_at_edge``). ENA falls
after the gate has closed, and the analog blocks power down.

7. Trim procedure
=================

The code is static while the clock runs. Itune is (26 + code) units of the PTAT current, so
each code step moves the frequency by about 1/34 of its value at code 8, and the comparator
tail ((20 + code) copy units) follows the code. To trim a part:

1. Enable the clock at code 8 and measure the frequency of CLK over at least four periods,
   from 100 us after EN.
2. Pick the code whose frequency is nearest 100 kHz, using a step of about 3 % of the
   frequency at code 8, and measure again.
3. Correct by one code if the measured frequency is more than half a step from 100 kHz.

The ``f_trimmed`` row of the drawn core's configuration runs this search on the extracted
core at typical (section 4).

The step of section 4 is that of matched units. Under mismatch the units of the bank
differ, and the binary step from code 7 to 8 swaps 15 of them. Over 200 mismatch samples
of the trim bank alone (``make mismatch`` on revision a7432ef, 2026-12-26, schematic of the
PTAT core and the bank), the steps of the charge current, as shares of its value at code 8,
were as below.

==================================  =======  =======  =======  ================
step                                mean     sigma    worst    samples over 3 %
==================================  =======  =======  =======  ================
largest of each sample              3.25     0.23     4.06     189
code 7 to 8                         3.01     0.40     4.06     104
==================================  =======  =======  =======  ================

A part can therefore need the code on either side of the one that the search picks, and
step 3 of the procedure allows for it.

8. Verification of the logic and the model
==========================================

The wake-up gate (``rtl/sevclk_wake.sv``) is verified in Icarus around the real-number
model. The ``logic`` bench checks release on exactly the fourth CLKR rising edge after EN
and RDY, no gated pulse under 40 % of a period for EN falling in a high phase, in a low
phase and within a nanosecond of a CLKR rising edge, EN pulses of one to three periods,
RDY late and RDY falling while running, and CLK and ENA low after the gate closes. The
reset test starts from all-unknown and from seeded random register states and counts any
X or Z on the outputs. The gate is placed and routed by the kit's stock OpenROAD flow for
sky130hd at the slow and fast Liberty corners with a 5 % derate, keeping the kit's delay
cells out, and its SPICE netlist for the benches that hold the gate is written from the
routed database.

The model (``model/sevclk_model.sv``) gives the period from the equation of section 1
with Iu(T, VDD), ΔVH(T) and td(code, T) fitted from block simulations at each corner. The
``model`` bench makes those runs, fits the parameters, runs the model and a transistor
run of the same corner, and prints their difference (``model_err``). The delay is fitted
as the part of each block period that the ramp term leaves, because the window fixture's
own split of the period moves with the time step. The transistor run is the clock
generator with the extracted core at the default tolerances, as the block runs, and its
frequency is taken from two settled windows. The fitted figures below are from ``make
model-params`` (``signoff sim signoff/sevclk.toml model --corner NAME``) on revision
7d277fb, 2026-12-26, core extracted, and the committed sets are in ``model/params/``.

=========================  =======  =======  =======
figure                     tt       slow     fast
=========================  =======  =======  =======
Ct (pF)                    9.633    10.77    8.558
Iu at the corner (nA)      6.308    5.217    8.047
fixed charge units         26.29    26.36    26.81
fixed tail units           20.01    20.07    20.05
td, model (ns)             1300     1451     1056
f, model (kHz)             99.33    83.20    123.40
f, transistors (kHz)       99.30    83.15    123.07
model error (%)            0.030    0.055    0.27
=========================  =======  =======  =======

The model's supply law is that of the bank current alone, so the curve of frequency
against supply in section 5 holds only the bank's share, and its temperature laws are
straight lines, which miss the block runs at 0 and 70 C and at codes 0 and 15 by up to
0.6 %.

Four planted faults are run by sign-off on patched copies, and each must fail its row.

==================  =============================================  =====================
fault               slip                                           caught by
==================  =============================================  =====================
ptat_startup_open   PTAT start-up branch left open                 ``ptat_start``
wake_count_short    count stage dropped from the gate              ``logic_bench``
charge_bank_units   fixed part of the charge bank typed as 36      ``f_typ``
                    units instead of 26
ct_column_open      Ct top-plate bar drawn to the first column     LVS of the drawn core
                    only
==================  =============================================  =====================

9. Limits of this revision
==========================

The comparator delay td is 0.84 to 1.18 us, so 4 td is 39 to 42 % of the period against a
first budget of 5 % (row ``td_share``, CI run of section 4). The delay is set by the time
that the idle node of the cell takes to reach the loop's turn-on level once the ramp
passes the static trip point. Only the pair's excess current moves the node there, so a
70 fF node on a 320 nA tail at 100 kHz needs at least about 560 ns, 22 % of the period,
and four attempts at that cause failed. The delay is tracked instead: the comparator's
tail and the bias of VREF are copies of the trimmed bank, so the period follows 1/Itune,
and the share is held at 55 % (row ``td_share_tracked``).

The trim law is straight to within its offset u, but it is bent: the steps fall from about
3.03 % at the low codes to 2.87 % at code 15 at tt. The largest step is 3.03 % at tt and
3.05 % at slow against 3 % (row ``trim_step``), and the upper range is 19.91 % at fast
against 20 % (row ``trim_range_up``). The lower range is met at every corner.

The 30-sample frequency spread of section 4 meets its limit of 5 % but not the 4 % that the
design aims at for a 30-sample figure; 200 samples give 3.90 %. The 30 samples are drawn
in netlist order, so a device added to a block draws the mismatch of every later device
anew, and the figure can then move by about 0.5 % with no change of the spread itself.

The phase margin of the PTAT core's loop is 58.9 to 65.3 deg over the supply and
temperature points, above its limit of 55 deg but under the 60 deg that the design aims
at, worst at the fast corner and 70 C.

The first gated edge comes 120.5 us after EN at slow, inside its limit of 150 us but over
the design's wake budget of 95 us. The first CLKR phase after the start is much longer
than the others (section 5).

10. Not characterised
=====================

The following are not characterised in this revision: jitter and phase noise (ngspice has
no periodic noise analysis and its devices are silent in transient), supply rejection
beyond the supply points of section 4, ageing, the extracted layout of the PTAT core, the
trim bank and the output stage (simulated from their schematics with estimated wire loads),
wire resistance in the core (capacitance-only extraction), and temperatures outside 0 to
70 C.
