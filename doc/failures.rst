.. ==========================================================================
.. failures.rst            design failures met while building sevclk
.. ==========================================================================

=======================
sevclk Design Failures
=======================

Each entry gives the failure as it was seen in simulation, its cause and the
fix. Entries are grouped by block.

1. Relaxation core and trim bank
================================

1.1 Bank current kicked by its own switch
   With plain series switches, the discharge bank pulled IDIS to VSS while it
   was off. At switch-on the drain step coupled into the bank's gate line
   VBN, which has 2.3 pF of gates on an 18 nA diode, and IDIS ran at two to
   three times its value for several microseconds. The charge side did the
   same at VDDA. Both banks are now steered: when off, ICHG flows into an
   NMOS diode and IDIS draws from a PMOS diode, each near the ramp level.

1.2 Narrow units carry more current
   Half-width units (w=0.5 l=8) meant to halve ITAIL carried 5.0 nA against
   4.5 nA for the w=1 unit, because of the reverse narrow-width effect.
   Every copy now uses whole unit devices.

1.3 One mismatch draw for a whole group
   Kit devices with ``m=N`` but no ``mult=N`` take one mismatch draw at the
   size of a single unit, which overstated the spread of a 26-unit group by
   a factor of five. Every multiplied kit device now carries ``mult`` equal
   to ``m``.

1.4 Frequency spread from the hysteresis cell
   With 2 um2 cell devices the untrimmed frequency spread was 8.5 % under
   mismatch, because the window goes as ln(rH) and the loads and
   cross-coupled devices set rH. The cell devices are now 16 um2 units
   (w=2 l=8) and the spread is 4.8 % (30 samples at typical).

1.5 Comparator delay near half the period
   The idle side of the four-transistor cell is pulled to VDDA by its
   cross-coupled device, so each decision slews the cell nodes by a full
   VSG (about 1 V) on 0.4 pF. A bleed on each node did not help, for the
   same reason, and was removed. ITAIL was doubled, which took td from 1.45
   to 1.25 us, and Ct was reduced to about 4.6 pF to centre code 8. The
   delay still scales with 1/Itune, because ITAIL is a copy of the trimmed
   bank.

1.6 Static window fixture that could not follow its ramp
   The first window fixture drove the fixture core's ICHG and IDIS with
   voltage ramps. The PMOS switch could not pass a 0.6 to 0.8 V level, so Ct
   never reached the threshold. The fixture now charges and discharges at
   20 nA and oscillates slowly between its static thresholds.

1.7 Trim range and step
   With ITAIL a copy of the bank at two units a step, code 15 gave only
   17.6 to 18.2 % above code 8, because part of the comparator delay does not
   scale with ITAIL (td goes as ITAIL^-0.57 over the codes). Three units a
   step brought code 15 to 19.4 to 20.2 %, but the steps are then 2.8 to
   3.3 %, largest at code 0. The window also shrinks as ITAIL grows, so the
   frequency is concave in the code. A model fitted to the simulated td and
   window gives a ratio of range to largest step near 6.5 for any base and
   weight of ITAIL at sane currents, where 20 % over 3 % needs 6.67. Cell
   loads in weak inversion (w=4 l=4) raised the ratio to 6.59 at typical,
   and the frequency spread under mismatch to 4.97 %, so they were not
   kept. Both rows stay open with their figures.

1.8 Trim measured while VBP recovers
   A code change connects the switched gate lines to VBP and dumps their
   charge onto it. Measured 12 us after the change over two periods, the
   steps scattered by 20 %. The trim bench now measures three periods from
   25 us after each change.

1.9 Comparator delay set by the passage through the trip point
   With Ct back near 10 pF the comparator delay stayed near a third of the
   period. Waveforms of the cell show why. Up to the static trip point the
   idle node follows the ramp. At the trip point the cross-coupled device on
   that node saturates, so the node has no restoring force, and it falls only
   by the excess pair current that the ramp adds after the trip. The loop
   closes only when the node reaches the turn-on level of the idle diode and
   of the other cross-coupled device, about VT below VDDA. A node of
   capacitance C that must travel dV before the loop closes takes about
   td = sqrt(2 C dV / ((1 + rH) g S)), where g is the pair's differential
   transconductance at the trip point and S the ramp slope. In the relaxation
   loop g S is about (2/3) ITAIL f, so td f grows as sqrt(C dV f / ITAIL).
   The formula gives 0.7 us for a 100 fF node, a 0.25 V travel, 342 nA and a
   15 mV/us ramp, as simulated. Three ideas were tried at this cause, each in
   a bench of the cell alone (pair, cell and output devices, 342 nA tail,
   15 mV/us ramp, typical) and then in the whole core:

   - Smaller nodes (narrow, long units, w=0.42 l=8 standard VT instead of
     w=2 l=8): td 1.96 us to 0.91 us in the cell bench, 0.71 us in the core
     at 4.9 pF.
   - A shorter travel (low-VT units, so the idle diode turns on closer to
     the trip level): 0.68 us in the cell bench, 0.61 us in the core.
   - Regeneration through capacitors (a detector on each cell node driving
     a 10 to 30 fF capacitor into the other node): the cell then trips
     before the static trip point, by up to 35 mV, because the detector must
     fire above the trip level to gain anything, so the window is no longer
     the cell's.

   A fourth idea, a tail boost driven by the cell itself (a stack of two
   low-VT devices on d1 and d2 that conducts only while both nodes are low,
   mirrored into the tail), gave 0.96 us to 0.20 us in the cell bench with
   the low-VT l=12 units. The boost flows already near the trip point,
   where the idle diode of a low-VT cell conducts, so the static threshold
   moved by 1.4 to 4.6 mV, up to a fifth of the half window, with the boost
   strength. It was not kept.

   A larger tail helps only as its square root (1 uA gave 0.58 us), and a
   node small enough for 4 td under 5 % of the period (a few fF) mismatches
   by tens of percent. The delay share therefore stays near 35 to 50 % of
   the period and stays open with its figure.

   The same argument gives a floor for any sizing. Past the trip point the
   pair's excess current delivers about 0.92 I0 f t squared, and the idle
   node must move at least the 130 mV between the 1 % level that keeps the
   window's law and the level where the loop regenerates. With 70 fF, a
   320 nA tail and 100 kHz that is 556 ns, 22 % of the period. The design
   review (section 7) checked the floor with a cell bench: a clamp exactly
   at the bound gave 0.97 us, and capacitive feedback into the VREF-side
   gate of the pair moved the trip points by about ten points of the period
   between ss at 0 C and ff at 70 C.

1.10 VREF moved by the comparator pair
   VREF is a diode stack on two units, about 9 nA, so it is a node of several
   megohms. When the pair switches, its tail node moves and couples into VREF
   through the gate of the reference-side device. With VREF replaced by a
   stiff source in a trial bench the delay fell by about 130 ns at typical.
   A decoupling capacitor large enough to hold VREF would take tens of
   microseconds to charge at start-up, so it was not added.

1.11 Frequency spread from the PTAT amplifier
   Over 12 mismatch samples of the whole circuit the frequency followed the
   supply current: the current spread was about 6 % and the ratio of
   frequency to current spread only 1.4 to 2.7 %. The spread therefore comes
   from the PTAT current, and there mostly from the amplifier's low-VT input
   pair (32 um2 a side, about 2.7 mV of offset against a 54 mV dVBE), not
   from the hysteresis cell.

1.12 Trim law with a large comparator delay
   With ITAIL a fixed multiple of the bank, (26 + code) units, the delay fell
   only slightly with the code and code 15 reached 18 % above code 8. A
   steeper law makes the delay follow 1/Itune more closely, but the window
   of the low-VT cell also grows where ITAIL is small. The ``trim`` bench at
   typical gave, for ITAIL = (A + code) units mirrored 1:4:

   ====  ===========  ============  ==========
   A     step max     range down    range up
   ====  ===========  ============  ==========
   11    3.17 %       24.27 %       20.08 %
   13    3.01 %       23.32 %       19.56 %
   15    2.89 %       22.62 %       19.14 %
   ====  ===========  ============  ==========

   The ratio of range up to largest step stays between 6.3 and 6.6 where
   6.67 is needed, so no value of A meets both rows. A = 11 is kept, because
   it meets the range at every corner and puts the tail at 76 units.

   With the cell of w=0.42 l=8 units and the extracted core, larger A was
   run later with the 16-code ``trim`` bench (revision 4c8f250 and copies of
   it). Units of half the current (l=16 or l=20) keep the tail near its 76
   units at code 8, and w=0.7 units came out stronger than their width.

   ================  ======  ===========  ============  ==========  =====
   ITAIL law         f8      step max     range down    range up    ratio
   ================  ======  ===========  ============  ==========  =====
   11 + code         100.4   3.59 %       27.53 %       22.64 %     6.31
   19 + code         110.0   2.96 %       23.05 %       19.97 %     6.75
   19 + code, w=0.7  108.8   2.96 %       23.09 %       19.92 %     6.73
   30 + code, l=16   100.3   2.67 %       20.67 %       17.97 %     6.73
   38 + code, l=20   99.5    2.54 %       19.72 %       16.90 %     6.66
   ================  ======  ===========  ============  ==========  =====

   Above A = 15 the ratio passes 6.67 but by about 1 %, and the range falls
   with it, so the bank's fixed part and unit would have to move the whole
   law by a few percent with that 1 % to spare. At slow and fast the w=0.7
   law read 2.95 and 2.91 % with 20.02 and 19.62 %: the corners move the
   scale of the law by 2 %, so no one scale puts the range over 20 % and
   the step under 3 % at all three.

1.13 Period that did not follow 1/Itune
   The core was rebuilt so that every time in the loop follows Itune:
   ITAIL is a copy of the bank with the same code law, VREF's diode stack
   takes its current from ITAIL, and the input pair is w=16 l=1 with
   half-width dummies on the opposite cell nodes. The untracked part u
   of the period (``trim.untracked_pct``, T = a/(26 + code) + b through
   codes 0 and 15) was read at tt, slow and fast, first on the schematic
   with a three-code copy of the ``trim`` bench and with separate
   steady-state runs of codes 0, 8 and 15, then with the 16-code bench on
   the extracted core. Each step below was a different idea at the cause.

   ==============================================  ===================  =====================
   change                                          u tt / slow / fast   what it showed
   ==============================================  ===================  =====================
   ITAIL (26 + code) in stacks of eight bank       13.4 / 13.4 / 14.0   VREF on a fixed stack
   units, VREF on its old fixed two units                               kicks by 21 mV pp
   VREF replaced by an ideal source                8.3 / 8.4 / 9.5      the rest is the cell
   VREF on (26 + code) stacks of sixteen units     7.9 / 8.0 / 12.0     the copy tracks; fast
                                                                        code 15 kicked 36 mV
   ITAIL law (20 + code), the plan's slope         1.6 / 0.6 / 3.0      spread 2.4 points
   same with the ideal VREF (19 + code)            -0.6 / -1.3 / 1.2    spread is the cell's
   cell units w=1 l=2 near moderate inversion      -2.0 / -2.3 / -0.9   spread 1.4, f_sigma
                                                                        5.5 % over 30 samples
   narrow copy units, law (20.5 + code)            0.4 / 0.9 / 1.5      spread 1.1
   cell units w=1 l=4, law (20 + code)             0.2 / -0.4 / 1.7     spread 2.1, f_sigma
                                                                        4.2 %
   ==============================================  ===================  =====================

   The cell's w=0.42 l=8 units ran in strong inversion, so the idle node's
   travel to the trip point grew with the square root of the current and
   td Itune grew over the codes, differently at each corner. Units with
   about five times the W/L travel less and grow less, and l=4 rather than l=2
   keeps their ratio's mismatch inside ``f_sigma``.

   The 16-code bench at first read single codes up to 1 % off a smooth
   law (largest step 3.3 to 3.6 %). That was the bench's settle check
   (section 5.14), but it was taken at first for the load of the copy
   stacks, about a thousand w=1 l=8 unit gates on VBP and the gate lines,
   and copy units of eight w=0.42 l=8 devices in series were tried. Narrow
   devices carry far more than their W/L, about a fifth of Iu on 27 um2
   of gate, but their threshold differs from the bank unit's, so their
   share of the bank moves with temperature and process. With them the
   ``drift`` bench read -15.6 to 13.1 % at slow and -10.5 to 9.6 % at tt.
   The copy unit is again eight w=1 l=8 bank units in series. The
   reference copy for VREF, (26 + code) stacks of sixteen, then loaded
   VBP so that the loop's phase margin fell to 51.9 degrees at fast, so
   VREF's stack now takes its current from the core, 1.5 ITAIL from a
   half-width tail unit and a 1:3 PMOS mirror. VREF's recovery is part of
   td: at 0.5 ITAIL the extracted core ran 3.3 % slower than at ITAIL.

   On the extracted core the 16-code bench, at a settle tolerance of
   0.02 % and reltol 1e-4 (section 5.14), gave for the circuit as built
   (copy units of eight bank units, VREF on 1.5 ITAIL, output devices
   w=0.5 l=3, tail of nine ITAIL):

   ==============  =====================  ====================  ====================
   ITAIL law       u tt / slow / fast     step max              range up
   ==============  =====================  ====================  ====================
   21 + code       1.26 / 0.83 / 3.24     2.98 / 2.99 / 2.92    19.99 / 19.98 / 19.59
   20 + code       -0.64 / -1.12 / 1.37   3.03 / 3.05 / 2.98    20.33 / 20.33 / 19.92
   19.5 + code     -1.55 / -2.18 / 0.38   3.06 / 3.08 / 3.00    20.45 / 20.51 / 20.10
   ==============  =====================  ====================  ====================

   The row for (20 + code) is the CI run of revision a7432ef. At every slope
   the steps fall over the codes, at typical in the CI run from 3.03 % at
   code 1 to 2.87 % at code 15, about 0.4 % of a step a code: the law is bent as
   well as offset, and u, the offset, no longer sets the rows alone. The
   bend needs the ratio of the upper range to the largest step above
   6.67 with the step at 3 %, and it leaves 6.70, 6.67 and 6.69 at tt, slow
   and fast, while the scale moves between the corners, so no
   slope meets both rows at every corner. Earlier in the same work, with
   narrow copy units (a law that moved with temperature, see above) the
   steps fell by half as much and both rows were met with 2.98 % and
   20.09 % at worst. ``trim_step`` and ``trim_range_up`` stay open with
   the (20 + code) law, which keeps u in its band at every corner.

   The ``cell`` bench (benches/cell.sp) runs the clock generator at codes
   0, 8 and 15 beside a copy of itself with 40 pF more on ct, whose slow
   trips give the static thresholds, and takes td from the running core's
   ramp crossing a threshold to VO at mid-supply. It was run on the
   circuit with the (19.5 + code) law, otherwise as built, on 2026-12-26
   (td in ns, td Itune in fC, and that product over its value at code 8):

   =========  ======  ====  ======  ========  ======  ======
   view       corner  code  Itune   td mean   td I    ratio
   =========  ======  ====  ======  ========  ======  ======
   schematic  tt      0     163.5   971       158.8   1.067
   schematic  tt      15    257.8   554       142.7   0.959
   schematic  slow    0     135.3   1070      144.8   1.145
   schematic  slow    15    213.3   530       112.9   0.893
   schematic  fast    0     216.3   784       169.7   1.052
   schematic  fast    15    336.4   465       156.5   0.970
   extracted  tt      0     163.6   1346      220.1   1.060
   extracted  tt      8     213.8   971       207.6   1
   extracted  tt      15    257.8   778       200.6   0.966
   extracted  slow    0     135.3   1577      213.3   1.099
   extracted  slow    15    213.3   851       181.4   0.935
   extracted  fast    0     216.4   1065      230.4   1.053
   extracted  fast    15    336.4   636       213.9   0.978
   =========  ======  ====  ======  ========  ======  ======

   td Itune falls over the codes by 9 to 25 %, most at slow: with the
   steeper ITAIL law the delay falls faster than 1/Itune, and the slope
   that centres u leaves a bend. td itself moves by about 16 % with the
   fixture's ramp (696 ns at code 8 with 40 pF, 805 ns with 90 pF at tt on
   the schematic), and the ratios by about one point. On the extracted
   core the rising decision is two to four times slower than the falling
   one, and the static window is lopsided, about +16 and -40 mV at tt
   against +21 and -29 mV on the schematic.

   In every run the steps that turn bit 0 off were about 0.04 points
   larger than those that turn it on, on the extracted core only: steady
   runs of codes 2, 3, 4, 7 and 8 gave 2.95, 3.00 and 2.99 % on the
   extracted core and 2.93, 2.94 and 2.94 % on the schematic. Gate-line
   switches of w=2 l=0.15 in place of w=0.42 l=0.5 changed neither, and
   the cause is not found.

2. PTAT core
============

2.1 Slow creep after start-up
   After the start-up overshoot the amplifier's first stage was dragged about
   0.25 V below its working level and recovered through a 2 pF Miller
   capacitor on a few nA, so the core current ran 40 % low for more than
   100 us and the oscillator frequency followed. The start-up now clamps the
   first stage instead of integrating into it, the Miller capacitor is
   small, and the output diode carries 24 units so that the VBP pole is
   fast.

2.2 Loop bench lighter than the real VBP load
   The loop and start benches loaded VBP with 90 unit gates, while the IP
   hangs about 160 on it at code 15. With the real load the phase margin is
   59.7 degrees at the fast corner instead of 83, and the fast start misses
   its 50 us band by 0.05 %. The benches now carry 160 unit gates. A 0.65 pF
   Miller capacitor gave 71 to 80 degrees and a start inside the band at
   every corner, but in the whole IP at the fast corner, 70 C and 1.62 V the
   oscillator then ran only about 100 us after EN, so it was not kept. The
   fast start stays open with its figure.

2.3 Start current into the amplifier tail
   With both emitters at 0 V the amplifier input has no defined sign, so a
   start current into the tail pulled the first stage to VSS and the core
   stayed dead for 100 us or more. That start-up was abandoned.

2.4 Clamp released by RDY
   Releasing the start clamp with RDY gave a stable operating point at 30 %
   of design current with RDY half-way and a 1.5 uA crowbar current. The
   pass device is now gated by ``notready``, and the RDY inverter has a low
   threshold.

2.5 Stale charge after a short EN pulse
   After a 1 us EN-low pulse the mirror node, the tail well and the emitters
   kept their charge. RDY read high on a dead core, and a 300 mV input error
   drove the amplifier against the start-up. Those nodes are now clamped in
   power-down.

2.6 Limit cycle at the fast corner
   A strong start current overshot the core to 2.7 times its design value,
   RDY fell and the start-up fired again. The clamp diode was widened to
   w=4.

2.7 Leakage as a weak pull-down
   Off currents span 2e-16 to 6e-12 A across corners and gmin hides them in
   simulation, so a start-up detector on leakage was abandoned.

2.8 NaN operating point at the slow corner
   A stack of ``nfet_01v8 w=0.42 l=20`` devices gives a singular matrix at
   every ss corner. Long stacks use w=0.5.

2.9 Dead core at the fast corner and low supply
   At ff, 70 C and 1.62 V the core was still at 0.2 nA 50 us after EN.
   The stage1 clamp moved the driver at only 1.3 times the design current,
   which slewed VBP and its gates through the dead zone at 15 to
   35 mV/us. Meanwhile the clamped stage1 sat above the unbiased pair tail
   and fed the pair backwards, so the mirror side read ready 15 us after EN
   and released the clamp with the core at 50 pA. The ready flag now comes
   from a small pair of its own, and a separate pull of six times the start
   current drives VBP through the dead zone.

2.10 Overshoot and limit cycle after a strong pull
   A pull of about 1 uA released by the ready flag took the core to seven
   times its design current at tt. The amplifier then drove stage1 close
   to VSS, the core fell to about 10 % and the start-up fired again. A
   brake diode (15 units of w=4 l=1) is now switched onto VBP with the
   pull, so VBP settles within a factor of two of the design current on
   its own, and pull, brake and stage1 clamp let go together.

2.11 Start current with a copy of the core subtracted
   Subtracting a mirrored copy of the core current from the start current
   was meant to fade the pull as the core came up. The copy's mirror, with
   0.25 pF of gates, could not follow VBP, and the core overshot to 2.6
   times design. The amplifier drove stage1 to VSS and the core decayed to
   4 % with RDY still high, because the ratio of the old detector reads
   close to a third at a few percent of design. The idea was abandoned.

2.12 Source follower clamp on VBP
   A pfet follower whose gate sat two VSG below VDDA was meant to stop the
   pull at a fixed VBP. At ss, 0 C and 1.62 V the two VSG did not fit under
   the supply and the pull stopped at 1.14 V, far above the running 0.66 V.
   The idea was abandoned.

2.13 Brake left on after the clamp let go
   With the clamp and the pull released by notready and the brake by RDY,
   the amplifier drove the tenfold diode for about 10 us and pushed the
   driver to five times the design current, so the core overshot when the
   brake opened. All three now follow one inverter with a high
   threshold, ahead of RDY.

2.14 Slow ready decision
   With a long detector mirror (0.14 pF) charged by 1 to 2 nA, the decision
   took 15 to 20 us at the slow corner. The detector mirror uses short
   devices, and the pull-up and tail are two units each.

2.15 Non-convergent and false operating points
   With the start-up logic the DC solver often failed and returned states
   with the core dead and notready half-way, or converged differently
   after a small change. Both benches take the operating point from a
   transient from rest (``optran``), and the loop bench checks with a
   short transient that it has settled.

2.16 Leakage of a minimum-length pfet
   A ``pfet_01v8 w=1 l=0.15`` in the release inverter leaked 29 nA with
   its gate at VDDA at ff and 70 C, which set the power-down current. The
   inverter uses l=0.5 and leaks femtoamps.

2.17 Phase margin at the fast corner
   With the full VBP load the margin was 59.2 degrees at ff, against the
   60 degrees aimed for. The tail was reduced from six to four units,
   which gives 77 degrees at fast and 82 degrees at tt.

2.18 Ready detector lost under mismatch
   In one of four mismatch samples at typical RDY rose at 12 us and fell
   again while the core ran, so the wake gate stayed closed and CLK never
   toggled. The detector's own pair (w=2 l=4 low-VT) and its mirror
   (w=0.42 l=1) sit at a 1.5 to 1 current margin, which a few millivolts of
   their mismatch used up. The pair is now w=4 l=8 and the mirror w=1 l=4,
   and 30 samples all run.

2.19 Amplifier offset in the frequency spread
   The amplifier's input pair (32 um2 a side, low-VT) had about 2.7 mV of
   offset against the 54 mV dVBE, the largest share of the frequency
   spread (design failure notes, 1.11). The pair is now w=8 l=8, two a
   side. Four a side would have halved the offset again, but the larger
   input capacitance then held the start at slow past 50 us.

2.20 Loop bench load far from the IP's
   The loop bench loaded VBP with 160 unit gates. The copy stacks of the
   trim block add several hundred, and with reference copies of sixteen
   bank units in series for VREF the margin fell to 51.9 degrees at fast.
   The bench then carried the trim block itself at code 15 and ten unit
   gates. Its margins read current injection alone (section 5.16).

2.21 Loop margin with the clock generator on VBP
   With both injections applied and VBP loaded by the clock generator at
   code 8, the margin was 50.8 degrees at fast, 70 C and 1.98 V and 54.8
   degrees at tt, and under 55 degrees at 15 of the 27 supply and
   temperature points. The second pole sat at VBP, where the output
   diode's 1/gm (a few hundred kOhm at 108 nA) drove about 6 pF of
   gates, the trim block's and the core's own, close to the 27 to 36 kHz
   crossover. Three fixes were tried.

   A Miller capacitor of 0.88 pF moved the crossover down and gave 62.2
   degrees, but the core then settled so slowly after the start-up let go
   that the start at slow took 54 us against its 50 us band. A tail of two
   units with a 20-unit diode and 0.56 pF failed the same way (59 us).

   VBP fed to the trim block and the output bias through 1 MOhm of
   res_high_po took their gates out of the loop above about 16 kHz and gave
   64.1 to 68.4 degrees, with the start-up pulling VBP through a switch of
   its own so that the banks did not lag the core. In its CI run, though,
   the 30-sample frequency spread read 5.08 % against 5 % (4.81 % before),
   because the added devices re-drew the mismatch of every device after
   them (section 5.17), not because the isolation carries any current. The
   change was left out.

   The output diode now has 21 units (about 133 nA) and the Miller
   capacitor is 0.63 pF, which raises the second pole and lowers the
   crossover together without adding a device: 58.9 to 65.3 degrees at
   the 27 points, the start at slow in 46 us, and 25 nA more in the PTAT
   core (391 nA of its 400 nA budget). The margin stays short of the 60
   degrees that the design aims at.

3. Output stage
===============

3.1 Starved first stage
   With both halves of the first stage at their current limit, its
   threshold sits at whichever rail the top and bottom mismatch favours,
   worth several percent of duty on 2 us VO edges. The first stage is an
   inverter degenerated by res_high_po on both sides, whose threshold is set
   by the switch ratio.

3.2 MOS stacks as degeneration
   Long MOS stacks gave a threshold spread of 80 to 170 mV over the corners.
   Poly resistors give about 10 mV.

3.3 False logic-supply current
   The trapezoidal method rang on the kit cells' inputs and gave an average
   of about 1 uA on VDDD at the fast corner. Every transient deck uses the
   gear method.

4. Wake-up gate
===============

4.1 Flip-flops capture on the wrong edge in ngspice
   With the default ``trtol`` and ``chgtol`` and steps above about 1 ns, the
   kit's dfrtp_1 captured on the falling CLKR edge, so the count ran a
   period early. The kit cells' SPICE has no junction areas, and their inner
   nodes move less charge than the default charge tolerance. Every deck
   that holds the wake gate sets ``trtol=1 chgtol=1e-18`` (section 5.10).

4.2 Latch loop with two stable states
   EN low cleared the whole count while the gate was closed, and with CLKR
   low both gate states held themselves through the clear, the count and the
   transparent latch. EN now clears only the first synchroniser stage, and
   only while the second is low.

4.3 Clock pulses after a short EN pulse
   With the latch fed by the last two stages, an EN pulse of one to three
   periods passed up to three clock pulses after EN had fallen. The latch
   input is now the AND of all three stages.

4.4 Yosys port order
   The converter first wrote the wake gate's ports in Yosys's order, which
   did not match the top level's positional instance. The port order is now
   a required argument of the converter, and the build passes it. The
   converter has since given way to the netlist that OpenROAD writes from
   the routed database, whose port order the build checks.

4.5 Core too small for the stock power grid
   The first flow runs sized the core from a utilisation figure and stopped
   in the power grid step (PDN-0185), because the gate's 150 um2 of cells
   gave a core narrower than the stock grid's met4 and met5 strap offset and
   width. The flow now sets a 45 um die with a 35 um core.

5. Benches
==========

5.1 First gated edge counted one late
   The wake bench counted CLKR edges up to the first CLK edge, which trails
   its CLKR edge by a gate delay, so the fourth edge was reported as the
   fifth. The count now ends a tenth of a period after the CLK edge.

5.2 EN stepped inside a CLKR high phase
   The third disable of the wake bench was to fall as CLKR rises, but its
   first stop condition was already true in the high phase. The bench now
   waits for CLKR low before it waits for the rising edge.

5.3 Unknown outputs reported while every output was known
   The first Icarus testbench of the wake gate tested its outputs with
   ``$isunknown({clk, ena})`` and counted 22 unknown outputs, each printed
   with known values. Icarus 13 returns 1 for a concatenation of nets even
   when every bit is known. Each output is now tested on its own against 0
   and 1.

5.4 Equal register states from every reset seed
   The reset test first took each register's state from the low bit of one
   ``$random`` draw, and all 16 seeds gave the same states for two of the
   four registers. The first draws and the low bits follow a small seed
   closely. The states now come from the high bits of the third draw, which
   give 14 of the 16 states over the 16 seeds.

5.5 Parameter file name not passed to the model
   A testbench parameter handed on to the model's string parameter PARAMS
   stopped Icarus 13 at elaboration ("Unable to bind variable"), while a
   literal string was accepted. The benches pass the file name as a macro
   (``-DMODEL_PARAMS``), which expands to a literal.

5.6 Gated edge at the instant EN fell counted after it
   With EN stepped low in the same time step as a CLKR rising edge, the
   testbench counted the gated edge of that instant as one after EN fell and
   reported two. The count now leaves out an edge at the instant of the
   fall.

5.7 Bank currents from an unsettled operating point
   The model bench first read the bank currents from a ``.op`` of the PTAT
   core and bank. Gmin and source stepping failed, ngspice fell back to a
   transient operating point without saying so in the figures, and the
   charge current came out between 37 and 240 nA for one circuit. Each
   point is now a transient from EN low, read 60 us after ENA rises, and
   the run fails unless the current agrees with its value 10 us earlier.

5.8 Window fixture started below ground
   With the fixture's Ct started at the wrong level (a VREF read as zero),
   its input sat below VSS, the open VREF switch of the fixture conducted
   from its source side, and the blocks ran 2.8 % fast before the fixture
   was ever switched on. The fixture's Ct now starts 30 mV below the VREF
   of the bias run at the same temperature.

5.9 Period law on the fixture's window and delay
   At typical the fixture gives a window of 46.6 mV and a delay of 1.24 us
   on the blocks' own bias, and the period law with these figures,
   2 Ct dVH / Itune + 4 td, gives about 6 % more than the blocks' own
   frequency. The fixture's delay is taken from the crossing of the static
   threshold to the VO edge, but the ramp turns only once VO has moved the
   switches, so the overshoot lasts longer than td. Its window also moves
   by several millivolts with the time step, because the fixture trips on
   a ramp of its own. The model's delay is therefore the part of each
   block period that the ramp term leaves, and the fixture's delay is
   printed beside it.

5.10 Run time held by the flip-flops' tolerances
   The whole-circuit runs take about three times as many time points with
   ``trtol=1`` as with the default, and the CI run takes longer than its
   30 minutes on 8 cores. The gate alone (``benches/wake_gate_dev.sp``) was
   run with the tolerances relaxed: ``chgtol=1e-18`` alone gave 9 failed
   checks, ``trtol=1`` alone 3, neither 4, ``trtol=2`` or ``3`` with
   ``chgtol=1e-18`` 4 and 3, and the gear method with ``chgtol=1e-18`` 7.
   Each time the first enable released a pulse half a period early. Only
   ``trtol=1 chgtol=1e-18`` passes, so it stays for every deck. Measuring
   the mismatch samples on CLKR from 40 us instead of CLK from 80 us was
   tried as well, and read 3.6 % low on one sample, because the frequency
   is still rising then. It was not kept.

   Fix: the tolerances belong to the flip-flops, not to the oscillator. One
   drift run at tt (0 C, 1.62 V, with its 27 C, 1.8 V reference) was run
   four ways on one unloaded machine: the whole IP with ``trtol=1
   chgtol=1e-18`` took 207 s, the whole IP at the default tolerances 56 s,
   the clock generator without the gate at ``trtol=1 chgtol=1e-18`` 49 s,
   and the clock generator at the defaults 21 s; ``f_dev_pct`` read 0.443,
   0.434, 0.444 and 0.438 %. The top level is now split into
   ``sevclk_clkgen`` (the four analog blocks) and the wake gate, and the
   benches whose rows are the oscillator's frequency alone (``drift``,
   ``trim``, ``blocks``, the model's transistor run and the core's trim
   search) run the clock generator at the default tolerances, with CLKR
   loaded by the gate's two clock buffers. The mismatch samples of ``osc``
   keep the whole IP, take CLKR with EN high from the operating point and
   the default tolerances, and wait for two windows that agree within
   0.2 %. Every deck that holds the gate and reads it sets ``trtol=1
   chgtol=1e-18`` itself. At tt a sample took about 60 s against about
   800 s before, and the first three samples read within 0.05 % of the
   earlier ones; the 16-code trim run took 151 s against 1789 s and more,
   with the same largest step (3.633 %).

   The CI run of revision 673ce7d with these benches took 2389 s, still over
   its 30 minutes: the decks that hold the gate (osc's six nominal runs, wake
   and wake_ramp, 9000 of the 13100 core-seconds of its runs) set the time.
   The osc deck was then run at fast at the default tolerances with the
   gate: at 27 C and 1.8 V its fifth CLK edge came a period after the fifth
   CLKR edge, so the gate dropped a pulse while open, and those decks keep
   ``trtol=1 chgtol=1e-18``. A node capacitance of 0.1, 1 and 10 fF on every
   node (``cshunt``) with the default tolerances left 5, 3 and 1 failed
   checks in ``benches/wake_gate_dev.sp``. What was changed instead: the
   osc bench's nominal runs start with EN high from the operating point and
   read the frequency from 40 us rather than 80 us, and check that CLK
   carries the same five CLKR edges; its mismatch samples take two windows
   of two periods; the project row of t_wake at fast and 1.62 V reads the
   first enable alone from the ``wake_start`` bench (the three enables of
   the wake bench agreed within 0.12 us at each of its four points in that
   run); wake_ramp ends at 200 us, where the fourth CLKR edge after RDY came
   by 127 us at slow; the stock flow keeps the kit's delay cells
   (``clkdlybuf4s*``, ``dlygate*``, ``dlymetal*``) out of the gate, which
   took one drift run with the whole IP from 264 to 222 s on a shared
   machine; and ``make test`` runs the gate bench and the Tcl tests beside
   the sign-off runs. Leaving the port buffers out of the flow instead made
   OpenROAD's clock tree synthesis crash on the unbuffered clock port.

   Three CI runs of these benches took 1604 to 1804 s, at the edge of the
   30 minutes. Two further ideas did not help. An ``option trtol=7`` issued
   between the DUT's part of the osc run and the fixture's, before
   ``resume``, left the run time (344 and 345 s) and every figure unchanged,
   because a resumed transient keeps the tolerances it started with. A
   50 ns step in place of 20 ns in the decks that hold the gate did not
   shorten them, because their steps are set by ``trtol=1``. Starting the
   fixture's Ct at 0.55 V instead of 0.45 V shortened its first ramp but
   moved its window at slow, 27 C and 1.8 V from 47.0 to 31.8 mV, so the
   fixture's thresholds depend on its history and the change was not
   kept. What was changed: the fixture now runs in a second transient of
   the osc deck, from the same operating point at the default tolerances,
   which took the tt run from 344 to about 190 s with the fixture's
   thresholds within 0.3 mV of the single run's; and the clock generator's
   frequency runs (``drift``, ``trim`` and the mismatch samples) take a
   50 ns step, which took a sample from 55 to 30 s and read f 0.1 % higher
   at tt, and the 16-code trim 3.59 % for its largest step against 3.63 %.

5.13 Fixture thresholds from its first cycle
   The osc bench took the fixture's thresholds from its first upper and
   lower trips after Ct of the fixture started at 0.45 V. That cycle is not
   settled: at slow the upper threshold read 19.9 mV in the first cycle and
   24.3 mV in the second, and td_share 64.0 % against 50.3 % once settled.
   The fixture now cycles until two cycles in a row give thresholds within
   0.5 mV (two to four cycles at the three corners) and takes the later
   one. A first version of the check passed on two failed measurements,
   because a let vector in an ngspice control block is a copy of the data
   so far, so the fixture's ramp vector, taken before the run, held its
   first microsecond alone. The vector is taken anew each cycle, and a
   threshold that is not measured fails the run.

5.11 Block currents from an unsettled window
   The ``blocks`` bench averaged each block's supply current over four
   periods from 110 us and did not show that the circuit had settled. It now
   takes two windows of two periods, fails unless the frequency of the two
   agrees within 0.2 % and each block's current within 1 %, and prints the
   mean. At tt the PTAT core, trim bank and core agreed within 0.05 %, but
   the output stage read 14.95 and 13.93 nA, because it draws its current in
   the CLKR edges and the default tolerances integrate their charge only to
   a few percent. Its windows must agree within 10 %.

5.12 Bank currents read on ideal holds
   The model's bias run held the bank outputs at VREF with
   voltage-controlled sources. Real loads were put in their place. The
   core's own dump diodes were tried first, but the discharge dump sits
   at VDDA less a VSG, so the unit sinks' output resistance gave Iu a
   supply law of 4.9 %/V against 0.2 %/V on the holds. The discharge node
   is now fed by 48 bank units on VBP, and their excess over IDIS holds it
   on a dump diode near 0.5 V whatever the supply. The charge current runs
   through a closed switch into the charge dump diode, and ITAIL into a
   copy of the tail's reference diode. At tt the fit gave Iu = 4.468 nA
   (4.525 on the holds) and 0.048 %/V, and ``f_err_pct`` stayed at
   0.19 %.

5.14 Trim steps read through the bench's own noise
   With the trim law close to straight, the 16-code bench read single
   codes up to 1 % off a smooth law. At the default reltol the period of
   one cycle moves by up to 0.1 % from the next (steady runs of one code
   agreed only to 1000 ppm between windows of four periods), and a code
   was taken once two windows agreed within 0.1 %. After the start the
   bias settles with a tail that two windows a few periods apart do not
   see, which read code 1 0.07 % high. Since the step's margin is 0.06
   points, the bench now runs at reltol 1e-4, takes a code once its
   windows agree within 0.02 %, and waits 200 us before code 0. In the CI
   run a corner then took 177 s at most, against 123 s before.

5.15 Fixture on a reference that steps
   With VREF biased from ITAIL, VREF steps by about 20 mV at each
   decision of the DUT and recovers within a few microseconds. The osc
   fixture, a second core that trips slowly against the DUT's VREF, then
   gave thresholds that never agreed within 0.5 mV. The fixture now has a
   replica of VREF's diode stack, biased by the fixture core from its own
   ITAIL as the DUT's is. The model's bias run, which has no core, feeds
   VREF's stack with the same 1.5 ITAIL mirror, and its block runs' fixture
   started 0.7 V below its window until it did. The osc bench also waits
   100 us instead of 40 us before it takes the DUT's frequency, because the
   bias now settles more slowly from the start.

5.16 Loop gain from current injection alone
   The loop bench's voltage probe was declared with ``ac 0`` and never
   raised before its first AC run, so Tian's formula reduced to current
   injection alone. At VBP, a node of gates only, that read about 142 dB
   at DC and margins of 73 to 87 degrees, and the bench's gain check let
   it pass. Every margin in sections 1.13, 2.2, 2.17 and 2.20 came from
   that bench. The loop gain is now computed by the bench's Tcl
   post-script, which fails when either injection reads zero at every
   frequency or the low-frequency gain lies outside 20 to 100 dB, and is
   tested on two analytic loops behind the same probe.

5.17 Mismatch samples re-drawn by an added device
   The kit's models draw each device's mismatch in netlist order from the
   sample's seed, so a device added to the PTAT core gives every device
   after it, the banks and the comparator included, a new draw. Two
   electrically equal variants of the VBP isolation (section 2.21) moved
   single samples of the ``osc`` bench by up to 4.5 % and read 4.40 and
   5.08 % over the 30 samples, against 4.81 % before, while the core
   currents of the PTAT block, drawn before the added devices, stayed the
   same to five digits. A change that adds or removes devices therefore
   re-rolls the 30-sample spread, whose standard error is about 0.5 %.
   Runs of the ``ptat_loop`` deck's held state over the same 30 seeds,
   outside CI, put the spread of the PTAT current at 3.8 %, mostly from
   the amplifier's offset: 1.8 mV against the 54 mV dVBE, in about equal
   shares from the input pair and the mirror load.

6. Layout
=========

6.1 Magic ends a failed script with status 0
   In batch mode Magic reports a Tcl error in the layout script and still
   exits with status 0, so make took a missing or half-drawn GDS as built.
   The script prints one line after the GDS is written, and the make rule
   fails without it.

6.2 Timing capacitor placed among the channel tracks
   The stub loop reused the variable that held the top of the last row, so
   the MIM array and its top-plate bar were placed over the last channel.
   DRC reported third-metal spacing and capm.2b_a errors. The top of the
   rows is now kept in its own variable.

6.3 Guard ring vias at the corners
   With local-interconnect-to-metal vias on all four sides of the kit's
   guard ring, the via strips met at the corners and broke the contact
   spacing and first-metal width rules. The rings take vias on their top
   and bottom sides only.

6.4 Gate pads below the minimum metal area
   A gate of 0.3 um or less gets a first-metal pad of 0.29 by 0.23 um
   (0.067 um2, rule 0.083 um2), and the generator draws pads on both sides
   of the gate. The pad that carried no via failed the area rule, and each
   unused pad of a long cell device added about 1.7 fF to its gate over the
   well. Every unit now has one pad, on the side its gate is routed to.
   The generator then centres the lopsided device in its cell (0.18 um off
   for a pfet), so the script reads the diffusion's position back from the
   drawn cell instead of assuming it at the origin.

6.5 Comparator nodes loaded by channel tracks
   In the first placement every net ran on a full-length track in the
   channels of four rows, and the cell nodes d1 and d2 carried about 70 fF
   of wiring each, with 20 fF between them. With the first comparator the
   extracted core ran at 77.4 kHz at code 8 (99.8 kHz on the schematic).
   Long-gate rows now take their gates up into the drain and source
   channel, the input pair sits directly below the cell, and d1 and d2 take
   the tracks next to the row with a free track beside each. The long cell
   units stand on end in a turned row, which made the cell of w=0.42,
   l=12 units 20 um long instead of 130 um.

6.6 Gate pads of long devices
   With the low-VT comparator (cell units w=0.42, l=12) the extracted core
   ran at 78.6 kHz at code 8 (100.9 kHz on the schematic), and the trim
   search ended at code 15 and 95.4 kHz. Removing the extracted
   capacitance of some nets in a copy of the netlist gave 90.3 kHz without
   that of d1 and d2, 81.1 kHz without that of ct and 100.7 kHz without
   any. The generator's gate pad runs the whole length of the gate, and for
   a 12 um unit it put 3.4 fF on the gate over the well, 13 fF on each cell
   node. A gate longer than 1 um now gets a narrow neck and one contact at
   its middle, which took d1 and d2 from 33 and 37 fF to 24 and 26 fF and
   the search to code 15 and 98.1 kHz.

6.7 Switching nodes on long tracks
   With the standard-VT cell (w=0.42, l=8) and 20 um Ct units the core ran
   at 78.6 kHz at code 8 and the search ended at 96.0 kHz. VO and om ran
   from spines at the far left to devices in the middle of their rows. The
   output devices now sit at the row ends next to the spines, the spines
   of VO, vob, om, d1 and d2 sit next to the rows, and VO and its inverse
   vob get a free track beside each, like d1 and d2. VO fell from 35 to
   21 fF, with 2.7 fF to vob instead of 7.5 fF, and the core runs at
   80.6 kHz at code 8 and 98.3 kHz at code 15. Of the 502 fF on ct, about
   38 fF for each of the twelve MIM units is the plate-to-plate fringe
   that the kit's extraction adds (53.6 fF for a 24.6 um unit).

6.8 Trim search window too short
   At 77 kHz the fourth CLKR edge after 100 us could fall beyond a 150 us
   run, and the search stopped with an error. Each run now lasts 160 us
   and counts edges from 95 us.

6.9 Layout picture from Magic in batch
   ``plot pnm`` in Magic without a display draws only the contact layers,
   because the display styles that it takes colours from are not loaded.
   The picture is drawn by KLayout in batch mode with the kit's layer
   properties.

6.10 Core slower drawn than in its schematic
   Drawn with the w=16 pair, its dummies and the larger Ct, the core ran
   at 78 kHz at code 8 where its schematic ran at 101.5 kHz. The osc bench
   showed the delay at 1.23 us against 0.95 us and the ramp at 100 against
   84 mV, from 26 to 31 fF of wiring on each cell node and 0.49 pF on ct.
   The unit current was raised (PTAT branches of 17 units instead of 25),
   and output devices of w=0.5 l=3, about the cell unit's current on under
   half its gate, took load off the cell nodes, so code 8 lands near
   100 kHz on the extracted core inside the block budgets.

