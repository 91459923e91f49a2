=========================
Dhavo design review
=========================

The receiver architecture was reviewed before design work by reviewers
who had no part in it, working concrete cases by hand. A second reading
of the architecture against the specification added three cases on mode
changes and the rail (S1 to S3). The table below keeps each finding with
its fix and the run that covers it.
"Run and met" means the run named was made on the schematic and the
figure met its limit at every corner it ran; runs are the sign-off run
of the whole configuration unless named otherwise.

1 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - npn Vce below 0.5 V at slow_cold with a bulk-tied cascode, and
       above 1.5 V at fast_hot with a fixed gate.
     - high
     - Cascode in an isolated p-well, body to source, gate one Vgs above
       a copy of inr made by a follower and diode pair of npn13G2 units.
       The generator runs at twice the cascodes' current density, so the
       collector sits about 0.1 V above in and Vce keeps its margin
       through the data swing.
     - op at five corners (Vce 0.74 to 0.91 V active, cascode gate
       headroom 0.20 V at slow_cold); rx_wake vce_min_v and vce_max_v at
       five corners: run and met (0.55 to 1.20 V).
   * - R2
     - Transimpedance below 46 dBohm at fast_cold when the inverter runs
       across vdd.
     - high
     - Inverter units fed from iref on a regulated rail vdl. Z is 320 ohm
       at fast_cold and 560 ohm at slow_hot, against the architecture's
       targets of 220 and 520 ohm; the slow_hot figure is over its target
       and inside the specification's bandwidth limit.
     - core_ac zt_dbohm and bw_ghz at five corners: run and met.
       rail_loop pm_deg: run and met.
   * - R3
     - No path for photocurrent during mode changes; a lit pd drives
       250 uA into the replica.
     - high
     - Break-before-make from one RC delay: the core turns on with pd and
       off late, the hold and sink the other way round. A clamp referred
       to inr takes the photocurrent in standby, and the hold is about
       50 kohm.
     - rx_wake vce rows at five corners (its first 2 to 4 ns are a lit
       standby): run and met. rx_mode (S1) and rx_wake_dark (S2): run and
       met.
   * - R4
     - Wake from en exceeds 40 ns with a synchroniser before pd.
     - medium
     - pd falls at the first sampling edge and rx_valid rises eight
       edges later.
     - rx_wake wake_ns at five corners: run and met (33.5 ns, later
       36.2 ns with en just after an edge). seq_bench sweeps en's rise
       over a clock in 100 ps steps at WAKE_CYCLES 2, 8 and 15: run and
       met (0 failures).
   * - R5
     - A resistor-loaded slicer output cannot track the driver's trip
       point over supply.
     - high
     - The last slicer stage converts to single-ended with mirrors, and
       a resistor ties its output to a self-biased copy of the driver's
       first inverter.
     - slicer_dc rest level less trip point at five corners: run and met
       (2 to 30 mV against 150 mV). Duty-cycle distortion at dout
       (rx_eye dcd_ps, at most 80 ps either way) at five corners, signoff
       sim on the schematic after the D5 fix: run and met (-25 to
       -68 ps). rx_eye eye width at five corners: run and met.
   * - R6
     - One pair cannot give the slicer's gain.
     - high
     - Three resistor-loaded pMOS pairs and the converting stage, about
       2.1 mA.
     - slicer_dc gain (46 to 204) and swing (2.4 to 2.9 V) at five
       corners: run and met; rx_eye at five corners: run and met.
   * - R7
     - Replica loop phase margin about 41 to 45 deg with the slicer on
       er.
     - high
     - er reaches the slicer through 20 kohm and 1 pF, with a bypass
       switch during wake; about 20 fF of cap_cmim on inr; every loop
       bench carries the biased slicer and driver.
     - replica_loop pm_deg in both modes at five corners: run and met.
   * - R8
     - CI time understated.
     - medium
     - rx_eye runs one PRBS7 period and ten bits from its operating
       point, rx_wake starts from the standby operating point, and every
       bench has a minutes value.
     - CPU minutes of each bench are recorded in the datasheet: run.
   * - S1
     - A lit input in standby moves er, and the slicer's 20 ns filter
       carries the error past rx_valid.
     - high
     - Clamp rebuilt (own-well bodies, reference at half the clamp's
       current density, vcl held by 5 pF). The hold is 50 kohm, which
       keeps the current that a lit standby pushes into the replica
       small. The slicer's filter is bypassed in standby and for about
       3 ns after the slicer wakes.
     - rx_mode: data, en dropped while lit, 110 ns of lit standby, a
       second wake; errors and Vce over the whole run at five corners:
       run and met.
   * - S2
     - A dark wake with the sink on before the core pulls in down and
       raises Vce.
     - high
     - The sink is enabled by the same signal that opens the hold, about
       3 ns after the core turns on.
     - rx_wake_dark: dark until after rx_valid, at code 7 with a 350 uA
       peak so that the sink stays at half the peak; errors and Vce at
       five corners: run and met.
   * - S3
     - rail_loop is loaded only in active mode; in standby its margin
       falls.
     - medium
     - rail_loop runs in both modes with the real standby bias and prints
       the worse margin. The loop is Miller-compensated with a bleed on
       vdl.
     - rail_loop at five corners: run and met (54.9 deg at worst).

2 Review of the first cut
=========================

The first whole receiver was reviewed on the schematic: every block's
netlist, each bench, the wake waveform at slow_hot and the slicer's inner
nodes in rx_eye at typ. Its findings are listed in the following table.
Unless a cell names another run, the runs are ``signoff sim`` of one
bench at each corner on the schematic, made on 2026-12-20 after the D5
fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - D1
     - startup measured only when er, inr, vdl, vcas and vbn stop
       moving, so a loop that settles in a wrong state (vcas through the
       replica and the gate generator, or the vdl regulator) would pass.
     - medium
     - startup also takes the operating point of the same circuit in the
       same mode, every ramp held at its end value, and prints the
       largest distance of a node's end value from it (state_error_mv).
       Row startup_state, at most 10 mV.
     - startup at five corners: run and met (0.006 to 0.016 mV, settled
       in 371 to 572 ns).
   * - D2
     - rx_wake raised en 1.25 ns before a sampling edge, a short phase
       (33.5 ns). With en 3.25 ns before the edge it took 35.5 ns, so the
       row did not hold the worst phase.
     - medium
     - en rises 0.1 ns after a clock edge in rx_wake, rx_wake_dark and
       both wakes of rx_mode, and PRBS7 still starts at the rise of en.
     - rx_wake wake_ns at five corners: run and met (36.14 to 36.19 ns
       against 40 ns). rx_wake_dark and rx_mode at five corners: run and
       met.
   * - D3
     - rx_wake judged 28 bits after rx_valid while e and er still moved
       as vdl settled (er rose about 20 mV from 50 to 88 ns at slow_hot,
       about 54 mV by 750 ns).
     - medium
     - rx_wake sends 170 bits and judges the 135 after rx_valid, more
       than one PRBS7 period (row wake_judged_bits, at least 127).
       ``make burst`` judges 715 bits after a wake at slow_hot and
       fast_cold, outside CI.
     - rx_wake at five corners: run and met (no error in 135 bits).
       ``make burst`` once: run and met (no error in 715 bits, e less er
       moved 0.4 mV at most while er moved 36 mV).
   * - D4
     - The slicer makes the jitter. The zero-crossing spread is 0.023 UI
       at e less er, then 0.094, 0.149, 0.164 and 0.243 UI after each
       stage at typ, about 200 ps of delay a stage. Eye width is
       0.703 UI at slow_hot and 0.05 UI at 2 Gb/s.
     - high
     - Slicer redesigned (section 3): after the drawn pMOS input pair,
       two resistor-loaded nMOS pairs and an nMOS converting stage with
       pMOS mirror loads, each stage about twice as fast as a pMOS pair.
     - rx_eye at five corners on the extracted front, with the slicer's
       schematic and its extracted input pair: run and met (eye width
       0.956 to 0.989 UI, dcd_ps -26.2 to +3.5 ps).
       rx_eye_2g at typ: run and met (0.773 UI against 0.5, no bit error).
   * - D5
     - The 30 offset samples at typ had a mean of +13.5 uA and a sigma of
       13.5 uA, and e less er at typ swung from -57 to +43 mV, 7 mV off
       its centre.
     - medium
     - The core's rail switches, single fingers four and eight times the
       replica's width, dropped a few mV apart from the replica's and put
       e 5.7 mV below er (13.2 uA at the input). They now have eight
       fingers as wide as the replica's. The sink, the emitter trickle,
       the gate generator's base current and the slicer were measured at
       under 1 uA each. Row offset_nominal holds the offset without
       mismatch within 1.9 uA either way, the sink's line and the
       smallest in the architecture's offset budget.
     - offset_nominal at five corners: run and met (-0.35 to +0.35 uA).
       offset at typ, 30 samples: run and met (mean -0.3 uA, sigma
       13.1 uA).
   * - D6
     - The least Vce, 0.55 V at slow_hot during the wake, lies 50 mV
       inside the limit and came from a nominal run only. Mismatch of the
       cascode gate generator against the core moves it.
     - medium
     - op_mismatch runs op with 30 samples at slow_cold, slow_hot and
       fast_cold, and every sample must hold Vce and the three headroom
       rows. No sample failed on the schematic. On the extracted front
       the wake's least Vce fell to 0.526 V, so the cascode gate's diode
       went from 1u to 0.9u, which lifts the collector about 15 mV and
       balances Vce at slow_hot against the cascode gate's headroom at
       slow_cold. The transient's least Vce less the samples' spread is
       then 0.52 V, and 0.50 V less three sigma.
     - Sign-off run of ``.ci/run``, 2026-12-21, extracted front:
       op_mismatch at three corners run and met (Vce 0.719 to 0.965 V,
       vdd less vcas at least 0.165 V at slow_cold), rx_wake's least Vce
       0.541 V at slow_hot, met.

3 Review of the slicer plan
===========================

The plan of the new slicer was reviewed by a reviewer who got only the
specification and the plan, and who worked its cases through in decks
of the reviewer's own. The failing cases below quote that review's
figures. The runs are ``signoff sim`` of one bench at each corner named,
2026-12-20, on the extracted front with the slicer's schematic and its
extracted input pair. The headroom figures are from scratch operating
points of the slicer_dc circuit with e at each corner's own level.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - V1
     - The second stage's tail leaves saturation with slow transistors,
       best-case resistors, 125 C and 2.97 V. d1's rest level followed
       the resistor corner through the common 1.3 kohm resistor while
       the nMOS Vgs followed the transistor corner. The tail had 0.20 V
       against a saturation voltage of 0.31 V, the gain fell to about
       10 and the swing to 0.72 V. At ff, 125 C and 2.97 V the margin
       was zero.
     - medium
     - The common resistor is a diode-connected nMOS of 140u/0.45u in
       four fingers. 200u left that tail 5 mV above its saturation
       voltage, and a narrower diode takes headroom from the input pair
       at fast transistors with worst-case resistors, so 140u splits
       the room: at least 35 mV for the tail (slow_hot_x) and 23 mV for
       the pair (fast_hot_x), and at least 80 mV at the five corners.
       The crossing is kept as slow_hot_x in benches/crossing.toml and
       ``make crossing``, which also runs rx_eye there.
     - slicer_dc with the plan's resistor at slow_hot_x: tail Vds
       0.20 V, as found, but gain 12.8 and swing 1.10 V, so the swing
       row held in this bench. With the diode: tail Vds 0.34 V, gain
       12.7, swing 1.09 V. slicer_dc at the other four crossings and
       five corners: run and met. rx_eye at
       slow_hot_x: run and met (0.947 UI, no bit error, dcd_ps
       -19.4 ps).
   * - V2
     - Wiring. 10 fF more on every inner slicer node cut the slicer's
       bandwidth by 24 %, and the plan budgeted wire on d1a only.
     - medium
     - Each of the 14 inner nodes carries 5 fF of estimated wire as a
       plain capacitor (subcircuit parameter wire). rx_eye_wire adds
       10 fF to each, outside CI.
     - slicer_dc bandwidth with the estimate: run (0.50 to 0.58 GHz).
       rx_eye_wire at typ: run and met (0.971 UI, no bit error,
       dcd_ps -4.3 ps) against 0.975 UI without the extra wire.
   * - V3
     - The plan claimed that the tails' drains move little on wake. An
       open switch lets its tail pull the drain to 0 V, so on release nb
       jumped 0.13 to 0.17 V and settled within 2 mV only after 24 to
       33 ns, and crossings moved by up to 196 ps.
     - low
     - Comments corrected. nb is fed by two reference units (50 uA) into
       a diode of twice the width, which halves its time constant.
     - Scratch copy of rx_wake saving nb at slow_cold: nb moved 12 mV at
       release and was within 2 mV of its active level 10 ns later,
       13 ns before rx_valid. rx_wake and rx_mode at slow_cold and
       fast_hot: run and met (no bit error, wake 36.19 ns at
       worst, standby 355 uA at worst).
   * - V4
     - The plan's four times the transconductance for the same current
       holds at equal gate drive only.
     - low
     - The datasheet says about twice, from a scratch bench at typ
       (2.03 times at 175 uA, 10u/0.45u).
     - Scratch bench at typ: run.
   * - V5
     - The plan's current table summed to 2.38 mA, not 2.43, and the
       capacitance of d1a to 33 fF, not 39.
     - low
     - The datasheet gives only measured figures: slicer and driver
       current 2.48 mA at typ at the decision point (slicer_dc).
     - slicer_dc at five corners: run (2.24 to 2.80 mA).
   * - V6
     - rx_eye was not run at slow_cold and fast_cold.
     - low
     - rx_eye runs at every corner.
     - rx_eye at five corners: run and met.
   * - V7
     - The second tail was the only stage without real margin, 0.33
       against 0.31 V at fast_hot.
     - low
     - Covered by V1.
     - Tail margin over its saturation voltage 81 mV at fast_hot and
       61 mV at fast_hot_low.

No finding of this review covers the redesigned slicer's offset without
mismatch, which exceeds the project's 1.9 uA row at fast_cold and
fast_hot (datasheet, section 5). That row is not met yet.

4 Review of the plan beyond the specification
=============================================

The plan for margin, a sleep mode, a glitch-free rx_valid and the whole
macro drawn was read by one reviewer against the specification, the
netlists of the time and the design failures, by hand estimates and no
simulation. A reading of the landed design added N6 and N7. The runs
named below are the sign-off run of the datasheet at dc1faed unless
named otherwise, with the front and slicer pair extracted and the other
blocks as schematics; N7's state comes from the later run on the whole
drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - N1
     - Leaving sleep at slow_cold with vdl at zero: the rail loop slews
       at about 10 uA into its 6 pF Miller capacitor, so vdl needs 1.5
       to 2 us and vcl another microsecond, longer than a fixed count.
       Every power-up is a sleep exit, since the level shifter powers up
       high.
     - high
     - On leaving sleep a latch turns on the eight core feed-forward
       sources until a copy of the error amplifier's current shows vdl
       at vs (or a timeout), the pass gate is preset by a diode at the
       pass device's density, the amplifier's tail runs at four times
       its current for about 100 ns, and vcl is preset by a follower.
       The Miller capacitor stays at 6 pF. SLEEP_CYCLES comes from the
       slowest exit with half as much again in reserve.
     - sleep_exit at five corners, lit and dark, row sleep_exit_settle:
       run and met, 288 to 786 ns against 800 ns,
       two thirds of 300 edges of 4 ns. startup at five corners: run
       and met.
   * - N2
     - sleep rising during lit data: the core, sink and driver go off
       within a level shifter's delay, but pd followed only through the
       synchroniser, and never with clk stopped, so the clamp armed late
       and in charged towards vdd.
     - high
     - sleep sets pd and clears the count and rx_valid asynchronously,
       with a synchronised release, and arms the clamp in the bias as
       well as pd does.
     - seq_bench: sleep during a count, during valid data and with clk
       stopped, run and met. sleep_lit at five corners, row
       sleep_lit_input: run and met, in at least 0.885 V below vdd
       (slow_cold).
   * - N3
     - Cutting standby to 250 uA takes the rail's bleed, the slicer's
       gate lines or the clamp references, and a count of 7 gives
       32.2 ns, not 32.
     - medium
     - No standby cut. The Vce lever spends 12.5 uA of standby on
       lifting vcas in standby only. The count is 7, and a count of 6
       was run once at every corner.
     - rail_loop in both modes and rx_wake at five corners: run and met
       (wake 32.15 to 32.20 ns, standby 374.9 uA at worst, rail phase
       margin 71.8 deg at worst). The least Vce of the wake at slow_hot,
       0.615 V, less three sigma of op_mismatch's Vce at slow_hot
       (11.2 mV) is 0.581 V, above 0.5 V. make wake-count (rx_wake with
       a count of 6 at five corners, on the design before the last
       change to the sleep exit): run and met, 28.14 to 28.19 ns with no
       bit error.
   * - N4
     - In sleep the cascodes are off and the collectors have no path, so
       the isolated wells' junctions pull them towards vdd and the
       followers turn on above 1.5 V on exit. Simulation without that
       junction shows a false pass.
     - high
     - Switches in the bias tie each collector to its emitter in sleep,
       and the emitters are pulled to vss. The sleep benches inject
       1 nA from vdd into c and cr.
     - sleep_exit at five corners, rows sleep_vce, sleep_exit_vce_min
       and sleep_exit_vce_max: run and met,
       Vce at most 8.4 mV in sleep and 0.678 to 1.371 V after it.
   * - N5
     - A sleep row judged on a whole-circuit microsecond with d_cosim at
       a 10 ps step costs about 40 CPU-minutes a corner.
     - medium
     - The sleep rows run on short decks without the sequencer or data,
       and the sequencer's sleep cases run in seq_bench.
     - ``time .ci/run`` in a clean clone at 2cd624d: 165 CPU-minutes
       (user and system) and 27 minutes on 8 cores, within 180. The
       run at efcffc5 had taken 264, and the whole-receiver benches
       were shortened to reach it (design failures, note 38).
   * - N6
     - rx_valid was the AND of three registers, two of which changed in
       opposite directions at one edge when en dropped for exactly one
       sampled edge after the count.
     - medium
     - rx_valid is the AND of valid_q and ~pd_q, and valid_q samples the
       same request as pd_q, so both change only together and in the
       same direction. The plan's falling-edge register for awake was
       tried and still glitched at the count's last edge (design
       failures, note 31).
     - seq_bench on the RTL and seq_flow's simulation of the routed
       netlist, each checking at every time step that no two inputs of
       the output gate change in opposite directions: run and met
       (338374 checks on the RTL and 71622 on the routed netlist, no failure).
   * - N7
     - The extracted front puts 88 fF of wiring on in and 53 fF on fb,
       and the bandwidth at slow_hot is only 13 % inside its limit.
     - medium
     - The front is floorplanned again with the rest of the macro.
     - Met. in and fb run on thin metal5 tracks and metal4 spines beside
       the first core column, and in's bus is the lowest, with the hold
       and clamp switch under it (design failures, note 44). By
       python -m dhavo.netcap on the front's extraction in carries
       42.6 fF and fb 25.9 fF, under the aims of 45 and 30 fF. With
       every block extracted the bandwidth is 1.50 GHz at slow_hot and
       1.51 GHz at fast_hot, the least of the five corners, against the
       project's 1.25 GHz row (core_ac, clean-clone CI run at 54a3b69,
       2026-12-22). The drawn bias first took it down to 1.09 GHz at
       fast_hot through the threshold sink's inner nodes, and was drawn
       again (note 48). In the whole macro in carries 87 fF with fb and
       the bias's sink, of which the top's straps are 6 fF.

5 Review of the sleep exit and the bias before they are drawn
=============================================================

A reading of the bias and a few runs beyond the sign-off, before the
bias is drawn, found the cases E1 to E6, and P5 of a review of the
later plan bears on E1. A reading of the datasheet after the macro was
drawn found E7. The runs named below are the sign-off run of
the datasheet unless named otherwise, with the front and slicer pair
extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - E1
     - Six seeded sleep exits at slow_cold settled in 753 to 816 ns,
       three over the 800 ns row. in and e settled last, about 400 ns
       after the core's collector tie opened, because a dark in follows
       inr only through the hold.
     - medium
     - A join from in to inr for the few ns after the charge of vdl,
       the followers held off by ties of e to in and er to inr while vdl
       charges, and their collectors loaded until the join ends (design
       failures, notes 39, 40 and 43). Every corner now settles in at
       most 625 ns, but the slowest of 30 dark exits at slow_cold
       took 818 ns, with vcl last (note 42). SLEEP_CYCLES is therefore
       320, half as much again as that exit, and the row follows the
       count (853 ns), as P5 allows. With the bias drawn the exit is
       about 200 ns slower, and SLEEP_CYCLES is 400 (rows 1066 and
       853 ns, design failures, note 50).
     - sleep_exit at five corners, rows sleep_exit_settle (853 ns) and
       sleep_exit_settle_margin (682 ns): run and met, 371 to
       625 ns. sleep_exit_dark over 10 samples at slow_cold, row
       sleep_exit_settle_mismatch: run and met, 428 to 818 ns. On the
       drawn blocks (CI run at 54a3b69, 2026-12-22): 482 to 833 ns at
       the four corners that it runs at and 714 to 950 ns over the 10
       samples, met against 853 and 1066 ns.
       make sleep-records, 30 samples at slow_cold and fast_hot: run, 422 to 818 ns at slow_cold and 445 to 549 ns at fast_hot with Vce 0.574 to 1.379 V, every sample inside the 853 ns row (2026-12-21, at commit dc1faed).
   * - E2
     - Under the planted fault exit_feed_off the settling measure of a
       node that never came back into its band failed at slow_hot, so
       that run gave no value and the catch came through a void run.
     - low
     - Every figure of the exit decks, and startup's settling, is taken
       by vector arithmetic, with no measure that can fail. A node still
       outside its band at the end counts as the whole run.
     - The fault's run in the sign-off: every corner gives its figures, 981 to 1000 ns of settling, and every corner misses the 853 ns row.
   * - E3
     - On a dark exit the replica's Vce reached 1.77 to 1.90 V while er
       was still under 0.3 V, where the row's window opened, and the
       replica already conducted.
     - medium
     - The window opens at the first sample with 1 uA of emitter current
       in a bench-side sense copy of each follower (with 0.3 V of
       forward bias, which rejects the copies' junction charge on the
       sleep edge). Judged so, a lit exit also saturated both followers
       (0.001 to 0.008 V), so the exit was changed (notes 39 and 40):
       vcas held near inr, then the followers held off and their
       collectors loaded until vdl and vcas are up.
     - sleep_exit at five corners, lit and dark, rows
       sleep_exit_vce_min_dark, sleep_exit_vce_min_lit and
       sleep_exit_vce_max: run and met, 0.590 to 1.359 V. sleep_exit_dark over 10
       samples at slow_cold, row sleep_exit_vce_mismatch: run and met.
   * - E4
     - Over 30 samples at slow_cold, vdd less vdl was 0.558 V and vdd
       less vcas 0.168 V, 12 % inside their rows.
     - medium
     - The rail switches of the core and the replica, and their half
       copy in the rail's reference, are twice as wide. Their drop is
       now 20 to 80 mV, which lowers vdl by about 90 mV and e, in and
       vcas by about 20 mV, so Vce is unchanged. The lower degeneration
       also raised the bandwidth at slow_hot, and the planted fault
       rail_reference_quarter, which no longer took the bandwidth under
       1 GHz (1.07 GHz at slow_hot in a scratch run), is aimed at the
       project's row of 1.25 GHz.
     - op_mismatch, 30 samples at slow_cold, rows rail_headroom_margin
       (0.6 V) and cascode_gate_headroom_margin (0.18 V): run and met,
       0.656 V and 0.189 V at worst.
   * - E5
     - A power-up with vdd 1 us before vddl drew 4.95 mA at typ, above
       2 mA for about 31 ns, and the datasheet stated no peak current.
     - low
     - The datasheet states the supply's current on a power-up with vdd
       first and on a sleep exit, at every corner.
     - make sleep-records (power-up) and sleep_exit: run, datasheet
       section 6.
   * - E6
     - The datasheet's sensitivity used an offset sigma of 12.9 uA, and
       said that code 2 keeps a little margin.
     - medium
     - Recomputed from the present offset and noise.
     - offset (30 samples at typ) and make noise: run, datasheet
       section 9.
   * - E7
     - The datasheet claimed 50 to 350 uA peak; at 50 uA (code 1) the
       extracted macro lost bits at slow_hot and fast_hot.
     - low
     - It claims 250 to 350 uA.
     - rx_eye at five corners, scratch: hot corners fail.
   * - P5
     - The two obvious levers of E1 had broken Vce before (design
       failures, notes 33 and 36).
     - medium
     - Each lever was judged against the exit's Vce and the lit wake's.
       The one kept holds both, but not the settling under mismatch, so
       SLEEP_CYCLES follows the slowest exit.
     - rx_wake and rx_mode at five corners, sleep_exit at five corners:
       run and met, the least Vce of rx_wake and rx_mode 0.664 V (slow_cold), of the exit 0.590 V (slow_hot, lit).
