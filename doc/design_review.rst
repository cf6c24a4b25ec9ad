.. ==========================================================================
.. design_review.rst       failing cases found in the sevclk plan
.. ==========================================================================

==========================
sevclk Design Review Table
==========================

1. Scope
========

The plan was worked through by readers who had only the specification and the
plan, each hunting one kind of fault with concrete cases: ordinary operation,
limits and mode changes, and budgets. They worked by hand calculation from the
kit's model files. Each finding below was accepted and the plan changed before
circuit work started. A second reading of the plan added case W1.

2. Findings
===========

The table lists each failing case, its severity, the fix taken, and the bench
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A four-transistor cell matched for the mismatch budget has 0.1 to
       0.5 pF nodes, so on a 10 mV/us ramp the comparator delay td is 0.5 to
       2 us. With a fixed comparator bias td does not follow the code, code 15
       falls short of +20 %, and code 8 lands far below 100 kHz.
     - Breaks trim range, centre and model agreement
     - Comparator tail and output devices run from ITAIL, a copy of the
       trimmed bank, so td scales with 1/Itune. Code 8 is centred on the
       simulated period, td included.
     - ``osc`` prints td. ``trim`` prints td at codes 0, 8 and 15 and the
       range at every corner.
   * - R2
     - Trim switches in the unit drains add about 1 fF a unit to the charge
       node, which moves the period by a code-dependent amount and makes the
       largest step 3.2 % at the fast corner.
     - Breaks trim step at fast
     - Units are switched at their gates. Itune = (26 + code) Iu, so one step
       is 1/34 of code 8.
     - ``trim`` at every corner.
   * - R3
     - In power-down VREF collapses and Ct leaks to VSS. The first ramp to
       the window takes up to 148 us at slow, and the first gated edge comes
       after 150 us.
     - Breaks wake time
     - Ct is clamped to VSS in power-down. START adds about 10 Itune to the
       charge path until the first comparator decision.
     - ``wake`` from the EN-low operating point, no initial condition on Ct,
       at every corner.
   * - R4
     - EN falling 0.5 us after a gated rising edge, with the gate cleared at
       once, leaves a 5 % pulse.
     - Breaks pulse minimum
     - The gate is a latch that changes only while CLKR is low. ENA is held
       until the gate has closed.
     - ``wake`` disables once in a high phase and once in a low phase and
       takes every gated pulse.
   * - R5
     - A start-up bench that begins with every node at 0 V starts the PTAT
       core without its start-up branch, so it cannot fail.
     - Start-up untested
     - The start-up branch acts in DC. ``ptat_start`` runs three sequences
       from the dead state with VBP at VDDA, and ``ptat_loop`` voids its run
       when the core current is off design by more than 20 %.
     - ``ptat_start`` at every corner, and the planted fault that opens the
       start-up branch.
   * - R6
     - With EN tied high during a supply ramp, the flops power up in any
       state and CLK can follow CLKR while the core is still starting.
     - Breaks release on the fourth edge
     - RDY from the PTAT core clears the synchroniser and the count while
       the core current is below half its design value.
     - Project row ``wake_ramp_early`` at slow and fast.
   * - R7
     - At slow, the PTAT amplifier's input pair tail has 80 to 150 mV with
       standard-threshold devices, short of what it needs.
     - Margin, threatens drift and phase margin at slow
     - ``pfet_01v8_lvt`` pair and tail, wells at the pair's source.
     - ``ptat_loop`` prints the tail headroom. ``drift`` at slow.
   * - R8
     - A starved last stage gives 0.29 us CLKR edges, and each kit clock pin
       then draws about 0.55 uA.
     - Breaks running current
     - The output stage ends in one unstarved inverter driven by a sharp
       edge.
     - ``osc`` prints VDDA and VDDD currents apart and the CLKR edges.
   * - R9
     - About 200 transistor-level transients at 1 ns steps would take the
       CI run past its time limit.
     - CI time
     - Short transients from a known state, 20 ns steps with interpolated
       crossings, and one transient for all 16 trim codes.
     - The CI run is timed, and the README lists each bench's time.
   * - W1
     - EN falls within about a nanosecond before CLKR rises while the gate is
       open. A direct clear of the count makes the latch input fall as the
       latch closes, and CLK gives a runt pulse of a nanosecond or less.
     - Breaks pulse minimum
     - EN clears only the first synchroniser stage, and only while the
       second stage is low, so never while the gate is open. The fall of EN
       then passes through the CLKR synchroniser, and the latch reads the
       first stage half a period after its edge.
     - ``wake`` disables a third time with EN falling as CLKR starts to
       rise (project row ``wake_disable_at_edge``). The transistor check of
       the gate alone steps EN to 1 ns before a CLKR rising edge.

3. Review of the built changes
==============================

The changes made while building (Ct of about 4.9 pF, ITAIL = (52 + 3 code)
Iu, steered banks, the PTAT start-up clamp, the wake gate's clearing) were
reviewed the same way, by a reader who had only the specification and a
description of the changed plan. The reader worked by hand calculation and
single-device runs on the kit's models. The table lists what was found and
what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - With T = A/(26 + code) + 4 td and td only partly scaling with
       1/ITAIL, no split of the delay lets the law 52 + 3 code reach a 20 %
       range above code 8 with no step over 3 %. At 70 to 76 % of the delay
       scaling, the largest step is 3.1 to 3.2 % at code 0 to 1 when the
       range reaches 19.3 to 20.2 %, as simulated.
     - Breaks trim step and trim range up
     - Not fixed. A plain copy of the bank passes only if at least 96 % of
       the delay scales with 1/ITAIL, and the comparator tail's low
       headroom alone bends the copy by 2.4 % over the codes. Both rows
       stay open with their figures and attempts.
     - ``trim`` at every corner, td at codes 0, 8 and 15.
   * - C2
     - One w=1 l=8 unit gate is about 28.6 fF, so the IP's 160 to 170 gates
       put about 4.9 pF on VBP. With that load the loop margin estimates
       to 57 to 65 degrees, not the 83 to 91 degrees that the loop bench
       gave with 90 gates.
     - Margin on phase margin
     - Confirmed: 59.7 degrees at fast with 160 gates, still above the
       55 degree limit. The benches now load VBP with 160 unit gates. A
       0.65 pF Miller capacitor gave 71 to 80 degrees but delayed the
       oscillator's start at fast, 70 C and 1.62 V, so it was not kept; the
       start at fast with the full load stays open.
     - ``ptat_loop`` and ``ptat_start`` at every corner.
   * - C3
     - A sigma of 4.8 % from 30 samples has a sampling spread of about
       0.6 %, so another draw exceeds 5 % with a probability near one in
       three.
     - Margin on frequency spread
     - Not fixed in this revision. Larger cell devices cut the spread but
       raise the comparator delay, which already takes half the period.
     - ``osc`` with 30 fixed-seed samples. Runs with other seeds are not
       made.
   * - C4
     - The start boost (two pfet w=21.25 l=1 at VBP) carries 130 to 143 Iu,
       about 4 Itune rather than 10, so Ct reaches the window about 2 us
       later.
     - Margin only
     - The comment was corrected. The wake time stays 53 us under its limit
       at slow.
     - ``wake`` at every corner.

Budgets that the reader recomputed and found sound: the frequency at code 8
(99.5 kHz from 2 Ct ΔVH / Itune + 4 td), the Ct area, VREF over the corners,
the steering diode levels against Ct, the charge switch at the start
overshoot, the running current of about 1.6 uA by block, the wake gate's
sequences and the wake time at slow.

4. Review of the first circuit
==============================

The first circuit was read as at a design review, from its netlists, decks,
its whole sign-off run and waveforms at the corners named below, and the
revised plan was then worked through by a reader with the specification and
the first circuit's figures. The table lists each failing case, what was
changed, and the bench that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - At typical and code 8 the ramp spans 154 mV against a static window
       of about 79 mV, the cell nodes swing 0.64 to 1.78 V on about 0.4 pF,
       and td is 1.2 us, so 4 td is 48 % of the period. Ct had been halved
       to 4.9 pF to centre code 8, and the trim is concave.
     - Breaks trim step and range up, Ct off its 10 pF
     - The cell units are w=0.42 l=8 (four unit gates a node) and the
       output branch runs at the cell current. td is still about 1 us on
       the schematic and more on the extracted core, because the idle node
       lags the ramp after the trip point and is pulled down only by the
       slowly growing excess pair current (design failure notes, 1.9). Ct
       is therefore 6.8 pF rather than 10 pF, so that code 8 lands on
       100 kHz on the extracted core, and the delay share stays open.
     - ``osc`` prints td and the delay share (row ``td_share``) at every
       corner.
   * - D2
     - The window fixtures of ``osc`` and ``trim`` ran on an ideal 0.7 V
       VREF and a behavioural ITAIL, under a threshold that the circuit's
       ramp never reached.
     - Delay figure unfounded
     - The ``osc`` fixture core runs on the circuit's own VREF and on unit
       copies of its bank on VBP, switched on after the measured periods.
       ``trim`` has no fixture.
     - ``osc`` at every corner.
   * - D3
     - ``ptat_start`` judged the typical law with a 20 % band, so the fast
       corner's low R read as a dead core.
     - False failure of the start row and of the planted fault
     - Each sequence is judged against (kT/q) ln 8 / R, with R read from a
       copy of the resistor string in the same deck.
     - ``ptat_start``, ``ptat_loop`` and the planted start-up fault at every
       corner.
   * - D4
     - The comparator's reference diode took the whole ITAIL and the tail
       copied it 1:1, so the bias cost twice the tail.
     - Margin on running current
     - The bank sends (11 + code) units, a quarter of the tail, into a
       one-unit diode, and the tail is four units. The IP draws 1.14 uA at
       typical against 1.55 uA before.
     - ``osc`` at typical.
   * - D5
     - f_sigma was 4.84 % over 30 samples, with a sampling spread of about
       13 % of itself.
     - Margin on frequency spread
     - 4.32 % over the same 30 samples with the new core. Most of the
       spread is the PTAT current (design failure notes, 1.11).
     - ``osc`` with 30 samples in CI; ``make mismatch`` with 200 samples.
   * - D6
     - One 16-code trim transient took 868 s of the 23-minute run.
     - CI time
     - Each code is held until two windows agree, so a trim run takes
       about 5 minutes.
     - Bench times in the README.
   * - D7
     - ``drift`` measured three periods from 60 us with no check that the
       oscillator had started, and read -7.7 % at fast, 70 C, 1.62 V where
       the settled figure is +5.9 %.
     - Wrong drift figure at one point
     - Both frequencies come from windows that agree within 0.2 %, or the
       run fails.
     - ``drift`` at every point.
   * - D8
     - At fast, 70 C, 1.62 V the PTAT core was still at 0.2 nA 50 us after
       EN, and no row ran there.
     - Start and wake margin at an allowed crossing
     - The start-up was reworked (design failure notes, section 2), and
       project rows run ``ptat_start`` and ``wake`` at fast and 1.62 V.
     - Rows ``ptat_start_fast_low_supply`` and ``t_wake_fast_low_supply``.
   * - D9
     - A clamp on the idle cell node lets the idle side carry current and
       pulls the trip ratio below rH unevenly over the corners.
     - Breaks the corner frequency and drift
     - No clamp is used. A low-VT cell was tried and dropped, because its
       own idle diode conducts at the trip point (case E1 below).
     - ``osc`` window at every corner.
   * - D10
     - Strong-inversion cell devices raise VSG, and at slow a standard-VT
       cell leaves the pair too little drain voltage.
     - Breaks the comparator at slow
     - A low-VT pair keeps the tail near 0.2 V. With w=0.42 l=8 cell units
       the pair has 221 mV and the tail 142 mV above saturation at slow.
     - Rows ``comparator_pair_headroom`` and ``comparator_tail_headroom``
       (90 mV) at every corner.
   * - D11
     - The trim's untracked band is -1.4 % to +2.3 % of the period, not
       +-1.5 %, and with 4 td at 5 % there is no margin.
     - Breaks trim step or range up
     - ITAIL = (11 + code) units. The untracked part is -1.3 % at typical
       and -2.1 % at slow, so the largest step is 3.15 to 3.22 % while the
       range up is met. The row stays open.
     - ``trim`` prints the untracked part from codes 0, 8 and 15.
   * - D12
     - A band around the corner's settled value passes a creeping core or a
       stable wrong state, and one start sequence ended 60 us after its
       trigger.
     - ``ptat_start`` could pass a failed start
     - Corner law within 10 % at 50 us and after, every sequence at least
       300 us past its trigger.
     - ``ptat_start`` at every corner.
   * - D13
     - The block budgets summed above the total, and each 100 nA of ITAIL
       cost about 270 nA of supply.
     - Margin on running current
     - Reference at a quarter of the tail, output branch at the cell
       current. Block currents are in the README.
     - ``osc`` at typical.

5. Review of the changed core
=============================

The changed core (Ct of twelve plates, a low-VT l=12 cell, ITAIL =
(A + code) units at 1:4, and the claim that no four-transistor cell meets
the delay budget at this current) was given to a reader with only the
specification, the plan and a description of the change. The reader worked
cases with a bench of the cell alone (pair, cell, output devices, ideal tail
and ramp) at the kit's corners. The table lists what was found and what was
done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - With low-VT l=12 units the idle diode sits 74 mV above its turn-on
       level at the trip point at typical and 174 mV at ff, 70 C, 1.62 V,
       and carries 5 to 11 % of the active current. The window is 0.75 of
       the ideal cell's at typical and 0.60 at ff, 70 C, 1.62 V, so the
       comparator alone moves f by +6.3 to +9.4 % at 70 C.
     - Uses most of the drift margin, breaks the drift stretch row
     - Cell units changed to pfet_01v8 w=0.42 l=8. The reader found the
       trip ratio within 0.77 to 0.80 of ideal at 15 corner, temperature
       and supply points. The pair keeps 214 mV at fast and 1.62 V in the
       whole circuit.
     - ``drift`` at every point; ``osc`` headroom rows.
   * - E2
     - No A in ITAIL = (A + code) units meets both trim rows. With A = 11
       the steps run from 3.25 % at code 0 to 2.88 % at code 15, with
       A = 14 the range up is 19.55 %. A linear trim leaves about 5 % of
       step variation, a delay of 40 to 50 % of the period that does not
       follow 1/Itune takes about 12 %.
     - Breaks trim step or trim range up
     - None within the change. ``trim_step`` stays open with its figure.
     - ``trim`` at every corner.
   * - E3
     - The delay law td f ~ sqrt(C dV f / ITAIL) does not match the models:
       td goes as ITAIL^-0.35 and as the ramp slope^-0.34.
     - A wrong law gives a wrong A
     - A is chosen from the ``trim`` bench at every corner, not from the
       law. The design failure notes keep the law only as an estimate.
     - ``trim`` prints the untracked part.
   * - E4
     - No sizing tried reaches 4 td under 5 % of the period with the cell's
       threshold spread under 2.5 %: low-VT l=0.5 gives 7.6 % at a 56 %
       spread, pfet_01v8 l=8 at 1 uA of tail gives 25 %.
     - The plan's delay budget cannot be met
     - None. The delay-share row stays open with its best figure.
     - ``osc`` at every corner.

The reader did not run the whole circuit, the trim at slow and fast, a
mismatch run, an hvt cell or layout parasitics.

6. Review of the run-time changes
=================================

The benches were changed to bring the CI run under its 30 minutes: the
top level split into ``sevclk_clkgen`` and the wake gate, the oscillator's
own benches on the clock generator at ngspice's default tolerances, the osc
bench's nominal runs from the enabled operating point, and a one-enable
``wake_start`` bench. No circuit changed. This review was made here, against
the runs named in each row; no reader outside the change took part.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The osc deck with the gate at the default tolerances, fast corner,
       27 C and 1.8 V: the fifth CLK rising edge after 40 us came a period
       after the fifth CLKR edge, so the open gate dropped a pulse.
     - Wrong f_typ and f_corners
     - Every deck that holds the gate keeps ``trtol=1 chgtol=1e-18``; the
       osc bench fails unless CLK carries the same five CLKR edges, each
       within 1 us.
     - ``osc`` at every corner.
   * - F2
     - A bench on the clock generator alone loses the gate's load on CLKR
       and its drive of ENA.
     - Frequency and current off the whole IP's
     - CLKR carries the two kit clock buffers that the flow places on it,
       ENA comes from a pin driver. One drift run at tt, 0 C and 1.62 V read
       0.443 % on the whole IP and 0.438 % on the clock generator; the trim
       run at tt gave the same largest step (3.633 %).
     - ``drift``, ``trim``, ``blocks``.
   * - F3
     - Starting from the enabled operating point skips the start, and an
       operating point that settled wrong would bias the frequency.
     - Unsettled figures
     - The start is the ``wake`` and ``wake_start`` benches' own. drift,
       the mismatch samples and the model's transistor run wait for two
       windows that agree within 0.2 %; f_typ read 100.413 kHz both from
       EN low (revision 673ce7d) and from the enabled operating point
       (revision a004dfe). signoff notes that the operating points of these
       benches converged only by ngspice's transient fallback, as it did
       before the change.
     - ``drift``, ``osc`` samples, ``model``.
   * - F4
     - The window fixture's split of the period moved with the start:
       td_share 65.4, 48.4 and 61.1 % from EN low, 54.4, 63.8 and 57.9 %
       from the enabled operating point, at tt, slow and fast.
     - td_share known to about a quarter
     - None; the row is open by four recorded attempts at its cause, and
       the model takes its delay from the block periods.
     - ``osc`` at every corner.
   * - F5
     - The fixture in a transient of its own (revision 4c8f250) read
       td_share 50.0, 64.0 and 50.8 % at tt, slow and fast against 54.4,
       63.8 and 57.9 % in the DUT's transient, with its thresholds within
       0.3 mV at tt. Started at 0.55 V instead of 0.45 V, the fixture's
       window at slow, 27 C and 1.8 V moved from 47.0 to 31.8 mV.
     - td_share depends on the fixture's history
     - The fixture's first cycle was not settled (design failure notes,
       section 5.13). Its thresholds are now taken from two cycles in a
       row that agree within 0.5 mV, which gave 51.4, 50.3 and 52.7 % at
       tt, slow and fast (revision 954af03).
     - ``osc`` at every corner.

7. Review of the delay bound
============================

The plan's delay budget (4 td at most 5 % of the period) was set against a
bound: past the static trip point only the pair's excess current, about
I0 f t squared, moves the idle cell node, and the node must travel at least
the 130 mV from the 1 % level that the window's law allows to the level
where the loop regenerates, so td is at least sqrt(C dV / (2 I0 f)). For
70 fF, 320 nA and 100 kHz that is 380 ns, 15 % of the period, and 5 % would
need a tail near 2.9 uA or nodes near 8 fF. The change keeps the comparator
as built and leaves the delay-share row, the trim step and the timing
capacitor open. It was given to a reader with only the specification and
the change, who tried to break it with single-device runs and a bench of
the cell alone (ideal tail, ideal 9 mV/us ramp, ideal clamp where one was
used). That bench gave the cell as built a 42.7 mV window and td = 1.31 us
at tt, 27 C and 1.8 V, and 1.36 us at ff, 27 C, as in the whole IP. The
table lists what was found.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - The cell's ratio matches worse than the plan's 2 %. A 40-cell
       Monte Carlo (tt, 27 C, 1.8 V, seed 7) with the diode unit at its
       107 nA share at the trip gave 3.0 %, and 2.2 % at 213 nA, in line
       with the kit's 5.86 mV um threshold spread.
     - Margin on the frequency spread
     - None in the circuit. The whole IP's spread was measured with the
       cell as built, 3.66 % over 200 samples at tt, under the 4 % aim.
       Units of l = 10 um would take the ratio to about 2.5 % and add about
       a fifth to the node capacitance.
     - ``make mismatch``; ``osc`` samples.
   * - G2
     - The bound's arithmetic is off. Integrating the excess current gives
       a factor of one half, and the pair's slope at the 2:1 split is 8/9
       of its value at balance, so the excess charge is about
       0.92 I0 f t squared and the floor is 556 ns, not 380 ns. The loop
       gain is rH squared at any current once the idle devices conduct. At
       the 1 % level what is missing is bandwidth, a time constant of
       C n UT / (3 I_idle), about 0.4 us.
     - Low, on the safe side of the claim
     - The bound is stated with the corrected factor. With the idle node
       clamped exactly at its bound the cell bench gave 0.97 us at tt.
     - Cell bench with an ideal clamp.
   * - G3
     - The bound assumes that only the ramp moves the idle node.
       Capacitive positive feedback from the cell nodes (one directly,
       one through an inverting unit) into the VREF-side gate of the
       pair, with that gate on 6 MOhm and 90 fF and the clamp at its
       bound, gave td = 307 ns at tt with 40 fF, and with 60 to 80 fF
       anything from -227 ns (ss, 0 C, 1.62 V, the down trip 4 mV early)
       to 206 ns (ff, 70 C, where 95 ns is allowed).
     - The reasoning, not the conclusion
     - The claim rests on this family's spread as well as on the bound.
       The feedback moves the trip points as well as the delay, about ten
       points of the period apart between ss at 0 C and ff at 70 C for any
       one capacitor, and the comparator then draws 0.77 to 0.83 uA
       against its 0.6 uA, with an ideal clamp. It was not built.
     - Cell bench at tt, ff 70 C and ss 0 C.

The reader found no case that met every condition at once, so the claim
holds with these corrections. Not run: a dynamic tail boost, a cell
degenerated by res_high_po, a series resistor or level shift in the
cross-coupled drains, a clamp of kit devices, 1.98 V, mismatch of the pair
or of the feedback path, and any run of the whole IP.

8. Review of the tracked delay
==============================

The delay bound of section 7 was accepted, so the plan changed: the delay
stays near a third to a half of the period, and every time in the loop is
made to follow 1/Itune so that the trim law is straight. A review of the
drawn core's landing and one reader with the specification and the changed
plan gave cases E1 to E7. Each was accepted and built as below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With ITAIL = (11 + code) Iu the delay falls faster than 1/Itune at
       the low codes. Steps fall from 3.55 to 3.62 % at code 0 to 3.12 to
       3.23 % at code 15 at all three corners, and f/N rises 7 % over the
       codes, so trim_step reads 3.56 to 3.62 %.
     - Breaks trim_step at every corner
     - ITAIL is a copy of the bank with the same code law, (20 + code)
       copy units against the bank's (26 + code), the slope centring u.
     - ``trim`` at every corner; ``trim_untracked`` row.
   * - E2
     - VREF is a diode stack on about 9 nA. Each decision kicks it through
       the reference-side gate, and its recovery, about 130 ns of td, does
       not scale with the code: about 5 % of T untracked.
     - Breaks trim_step and trim_range_up
     - VREF's stack takes 1.5 ITAIL from the core, so its recovery follows
       the code with the rest of the comparator, and half-width dummies on
       the opposite cell nodes cancel the gate-drain overlap at the
       decision.
     - ``trim`` u at every corner (failure notes 1.13).
   * - E3
     - Trim step under mismatch: the binary step from code 7 to 8 swaps
       15 units, so about four parts in ten step more than 3 % there.
     - The 3 % step on a real part; not a locked row
     - Recorded from the bank alone over 200 samples and stated in the
       datasheet. Thermometer decoding is not built.
     - ``make mismatch``.
   * - E4
     - Tracking alone leaves u of +2.8 to +5.1 %: the pair's n kT/q rises
       over the codes, and the w=0.42 l=8 cell units travel further at the
       high codes, so trim_range_up reads 19.3 to 19.9 %.
     - Breaks trim_range_up at tt and slow
     - Cell units of w=1 l=4, five times the W/L, and the ITAIL slope put u
       inside the band of -1.4 to 2.3 % for N0 = 26 at every corner on the
       extracted core in the CI run.
     - ``trim_untracked`` row at every corner.
   * - E5
     - A pair in deep weak inversion is too wide: w of 35 to 70 um loads
       the cell nodes and kicks VREF by 30 to 45 mV a decision.
     - Breaks the delay share; risks f_drift
     - Pair of w=16 l=1, with the half-width dummies of E2.
     - ``td_share_tracked`` row; ``comparator_pair_headroom``.
   * - E6
     - A one-unit discharge reference charges 35 unit gates from VSS in 51
       to 100 us, so t_wake at slow rises to 110 to 145 us.
     - Breaks the 95 us wake budget
     - The discharge reference stays at four units.
     - ``wake`` and ``wake_start`` at every corner.
   * - E7
     - The first worked split gives a 55.3 % share, and the wider pair's
       drain needs a 400 to 490 nA tail for 53 %, over the core's 600 nA.
     - Breaks the core budget or the share
     - Split as built on the extracted core at tt: PTAT 366, trim 269,
       core 550 and output 16 nA, with a delay share of 41.8 % (39.1 to
       41.8 % over the corners).
     - ``blocks`` at tt; ``td_share_tracked`` at every corner.

The built change was then read against its own runs. The cases below were
found and fixed, or are left open where stated. Figures are from runs of
the working tree on 2026-12-26, schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - Copy units of narrow devices (w=0.42 l=8) hang less gate on VBP,
       but their share of the bank moves with temperature: ``drift`` read
       -15.6 to 13.1 % at slow. Reference copies for VREF of sixteen bank
       units in series, with the ITAIL copies, took the loop's phase margin
       to 51.9 degrees at fast.
     - Breaks f_drift and ptat_pm
     - Copy units of eight bank units in series, and VREF biased from the
       core. The loop bench carries the trim block itself in place of 160
       unit gates.
     - ``drift`` and ``ptat_loop`` at every corner.
   * - H2
     - The osc fixture's thresholds, taken against the DUT's VREF, did
       not settle within 0.5 mV in eight cycles, because VREF now steps by
       about 20 mV at each of the DUT's decisions.
     - The osc bench fails to measure
     - The fixture trips against a replica of VREF's stack on the trim's
       reference copy at code 8, the circuit's own bias without the DUT's
       steps.
     - ``osc`` at every corner.
   * - H3
     - The extracted core runs at 79 % of the schematic's frequency at the
       same currents: td 1.23 against 0.95 us and a 100 against 84 mV
       ramp, from 26 to 31 fF of wiring on each cell node and 0.49 pF on
       ct.
     - Breaks f_typ on the extracted core
     - The unit current was raised (PTAT branches of 17 units, not 25),
       VREF's bias to 1.5 ITAIL, and the output devices narrowed to w=0.5
       l=3, so code 8 lands near 100 kHz on the extracted core inside the
       block budgets.
     - ``osc`` and ``blocks`` on the extracted core.
   * - H4
     - The 16-code bench at the default reltol and a 0.1 % settle check
       read single codes 0.1 % off, and code 1 read 0.07 % high after the
       start, against a 0.06 point margin on the step.
     - Breaks trim_step by the bench alone
     - reltol 1e-4, a 0.02 % settle check and a 200 us wait before
       code 0.
     - ``trim`` at every corner.
   * - H5
     - Cell units of w=1 l=2 gave f_sigma of 5.5 % over 30 samples.
     - Breaks f_sigma
     - Units of w=1 l=4: 4.2 % over 30 samples on the schematic, and
       4.81 % on the extracted core as built in the CI run, inside the
       5 % limit but over the 4 % that the plan asks of the 30-sample row.
       A 200-sample run (make mismatch) gives 3.90 %.
     - ``osc`` samples; ``make mismatch``.
   * - H6
     - On the extracted core the steps that turn bit 0 off are about 0.04
       points larger than those that turn it on; the schematic shows no
       such pattern, and stronger gate-line switches changed nothing.
     - Takes margin from trim_step
     - None found. It is part of the bent law that keeps ``trim_step``
       open.
     - ``trim`` at every corner (failure notes 1.13).

   * - H7
     - The first gated edge comes 118.5 us after EN at slow in the CI run,
       against the plan's wake budget of 95 us; the first CLKR phase after
       the start lasts about 45 us at tt.
     - Margin on t_wake (limit 150 us)
     - None yet; the cause has not been analysed.
     - ``wake`` and ``wake_start`` at every corner.
   * - H8
     - With the clock generator on VBP and both injections, the PTAT loop
       had 50.8 degrees at fast; earlier figures read one injection.
     - Breaks ptat_pm
     - 21-unit output diode, 0.63 pF Miller capacitor: 58.9 degrees or
       more.
     - ``ptat_loop``, 27 points

Not run in this review: the pair's inversion coefficient from a run, the
cell bench over the codes before the core was drawn again (it was run
after, failure notes 1.13), and mismatch of the copy units against each
other.
