==========================
Dhavo design failures
==========================

Each failure met while building the receiver is kept here with its
symptom, cause, fix and the run that showed it. Runs named "scratch" were
single benches at one corner with ``signoff sim``, on the schematic, and
are not part of the committed benches.

1 Inverter rail too close to vdd
================================

:Symptom: With inverter units of 1.5u/3u at 75 uA, the rail needed by a
   unit at its trip point was 2.70 V at slow_cold, 0.27 V below vdd.
:Cause: The units ran at an overdrive of about 0.45 V per device, and
   vdl is the sum of both gate-source voltages.
:Fix: Units of 2.5u/5u at 40 uA. vdl is now 2.32 V at slow_cold and the
   transimpedance stayed within the limits.
:Run: scratch core exploration with an ideal rail, five corners.

2 Mode timing inverted
======================

:Symptom: In active mode the hold was closed and the sink was off.
:Cause: The delay chain had three inversions, so pdl was the complement
   of pd instead of its delayed copy.
:Fix: Two inversions around the RC.
:Run: scratch operating point of bias, core and replica at typ.

3 Rail trim without loop gain
=============================

:Symptom: vdl sat 70 to 140 mV below the reference vs, and the
   transimpedance rose with it (585 ohm at slow_hot).
:Cause: The first rail was fed by nine unit sources and trimmed by a
   one-stage OTA into vdl. The OTA's transconductance was a tenth of the
   inverters' own conductance on vdl, so the loop gain was below one.
:Fix: A two-stage regulator, with the OTA driving a pMOS pass device.
   The unit sources stay as feed-forward, eight of them switched with the
   core, so the pass device carries only a bleed and the difference
   between a unit at its trip point and at its operating point.
:Run: scratch operating point at typ, slow_hot and fast_cold.

4 Rail loop phase margin in standby
===================================

:Symptom: rail_loop gave 75 deg in active mode but 17 deg in standby at
   typ.
:Cause: With the dominant pole at the pass gate, the rail's own pole
   falls about nine times in standby, when only the replica inverter
   loads vdl. This is the second review's third case.
:Fix: Miller compensation from the pass gate to vdl (6 pF) and a 50 uA
   bleed on vdl, which keeps the pass device's transconductance up in
   standby. Worst margin is now 54.9 deg (slow_cold, standby).
:Run: rail_loop at all five corners, both modes.

5 Operating point of the whole receiver
=======================================

:Symptom: ngspice stopped with "Transient op failed" on every bench of
   the whole receiver, after a NaN in the HBT self-heating network.
:Cause: The npn13G2 card carries a thermal node that gmin stepping
   drove to NaN. Blocks alone converged, the assembly did not.
:Fix: ``rshunt=1e12`` in the simulator options, which puts 1 Tohm from
   every node to ground (3 pA at most) and lets gmin stepping converge.
:Run: core_ac at typ.

6 Rail shift in the transimpedance
==================================

:Symptom: The transimpedance measured at e alone was 735 ohm at 1 MHz
   and 560 ohm from 30 MHz up at slow_hot, and the -3 dB point fell to
   0.58 GHz.
:Cause: Between the rail loop's crossover (about 1 MHz) and the corner
   of its decoupling, signal current in the inverters' pMOS moves vdl.
   That moves e and er alike.
:Fix: core_ac measures e against er, which is what the slicer compares.
   The rail's common shift then drops out, and the bandwidth is 1.52 GHz
   at slow_hot.
:Run: core_ac at all five corners.

7 Standby clamp did not clamp
=============================

:Symptom: With light in standby, in rose 0.55 to 0.72 V and the core's
   Vce went negative in rx_wake.
:Cause: Three faults. The clamp and its reference had their bodies at
   vdd, so the reference's Vsg carried 0.3 V more body effect than the
   clamp's. The reference ran in deep subthreshold, far from the clamp's
   full current. The clamp's 0.9 pF of gate capacitance coupled every
   step of the input into the 200 kohm reference node, so vcl followed in
   and the clamp never turned on.
:Fix: Bodies tied to sources in their own wells, the reference at half
   the clamp's full current density, a 0.18 V offset resistor, and 5 pF
   on vcl. In the scratch standby operating point at typ, 250 uA of
   light then lifted in by 0.28 V where it had lifted it by 0.72 V.
:Run: scratch standby operating point lit and dark; rx_wake at five
   corners.

8 Slicer turn-on kicked e
=========================

:Symptom: At the wake edge e jumped 0.45 V while in stayed put, and Vce
   fell to 0.05 V.
:Cause: The slicer woke with pd, while the core's emitter still carried
   only the standby trickle. The first pair's turn-on coupled into e,
   which 12.5 uA could not hold.
:Fix: The slicer and driver follow the hold signal, so they wake about
   3 ns after the core.
:Run: rx_wake at typ and fast_hot.

9 Slicer reference disturbed on wake
====================================

:Symptom: Seven bit errors after rx_valid at slow_cold.
:Cause: The first pair's turn-on charge lands on the filtered reference
   innf, which recovers with the filter's 20 ns. A charge-return device
   matched at typ only.
:Fix: A switch across the filter resistor, closed in standby and opened
   about 3 ns after the slicer wakes (a second RC in the mode timing).
:Run: rx_wake at five corners.

10 Bench time
=============

:Symptom: rx_eye did not finish in 10 minutes.
:Cause: A 2 ps step limit on 153 ns of the whole receiver.
:Fix: A 10 ps limit. The step control still refines every edge, and the
   run takes about 2 minutes at typ.
:Run: rx_eye at typ.

11 Standby current
==================

:Symptom: rx_wake gave 463 uA of standby current at typ.
:Cause: The bench reference was drawn from vdd and counted, and the rail
   reference branches each ran a whole unit current.
:Fix: iref from a source of its own, the unit pMOS line at a quarter and
   the trip-point reference at half a unit. Now 283 to 310 uA.
:Run: rx_wake at five corners.

12 Operating point of rx_wake started active
============================================

:Symptom: The receiver left its operating point in active mode and took
   2 ns to enter standby, so rx_wake did not start from standby.
:Cause: d_cosim holds its outputs at 0 before the first event, so pd was
   low at the operating point.
:Fix: The wrapper sends pd inverted, and a standard-cell inverter on the
   SPICE side turns it back, so the operating point is the standby one.
:Run: scratch copy of rx_wake at typ.

13 Loop benches lost the operating point after a clamp change
===============================================================

:Symptom: The bandwidth row fell to 0.45 to 0.89 GHz at every corner.
:Cause: The 400 um clamp hung on the input node with only a drain-side
   switch, so its source junction and overlap loaded in in active mode.
:Fix: The arming switch moved to the input side, a 60 um pMOS (an nMOS
   switch there barely conducted at slow corners). Bandwidth is back to
   1.45 GHz at slow_hot.
:Run: core_ac at five corners in a whole sign-off run.

14 Active Vce margin at slow_hot
================================

:Symptom: vce_min_v was 0.48 V at slow_hot, during the seven ones at the
   start of the data.
:Cause: The collector sat at in, so Vce was one Vbe less the rise of in
   with light, and Vbe is smallest hot.
:Fix: The cascode gate generator's diode runs at twice the cascodes'
   current density, which puts the collector about 0.1 V above in.
   vce_min_v is now 0.55 V at slow_hot and vce_max_v 1.20 V at fast_cold.
:Run: rx_wake at five corners.

15 Start-up at slow_hot
=======================

:Symptom: startup stopped with "Timestep too small" at 0.72 us of the
   ramp at slow_hot, on the gate generator's diode npn.
:Cause: Gear integration and the HBT card together during the ramp.
:Fix: startup uses trapezoidal integration. It settles in 571 ns.
:Run: startup at slow_hot.

16 Dark wake at code 7 judged against a 250 uA peak
===================================================

:Symptom: Five bit errors at every corner in the dark wake, all on
   isolated ones.
:Cause: Code 7 sinks 175 uA, 70 % of a 250 uA peak, so an isolated one
   barely crosses the threshold. The stimulus broke the rule that the
   sink is half the peak current.
:Fix: The dark wake's light peaks at 350 uA. No error at any corner.
:Run: rx_wake_dark at five corners.

17 Systematic offset from the rail switches
===========================================

:Symptom: The 30 offset samples at typ had a mean of +13.5 uA and a
   sigma of 13.5 uA. Without mismatch the offset was 13.6 uA at typ and
   12 to 16 uA at the other corners, and e sat 5.7 mV below er at zero
   net input current.
:Cause: The core's inverter rail switches were single fingers of 20u
   (pMOS) and 10u (nMOS), the replica's 2.5u and 1.25u. At the same
   current density the wide pMOS dropped 7.4 mV more and the wide nMOS
   3.5 mV less than the narrow ones, so the core's inverters tripped
   5.7 mV low, which is 13.2 uA at the input. The other parts were
   measured by nulling them one at a time: the sink's ratio +0.7 uA,
   the core's emitter trickle +0.15 uA, the gate generator's base
   current on inr -0.15 uA, and the slicer -0.5 uA.
:Fix: The core's switches are drawn in eight fingers as wide as the
   replica's. e less er at zero net input is -0.3 mV at typ, the offset
   without mismatch is -0.35 to +0.35 uA at the five corners, and the
   30 samples have a mean of -0.3 uA and a sigma of 13.1 uA.
:Run: scratch decks at typ and the five corners; offset_nominal at five
   corners and offset with 30 samples at typ.

18 Vias drawn without cuts
==========================

:Symptom: lvs of the first unit array found nine npn13G2 in the layout
   against two in the schematic, and every unit's nets stood alone.
:Cause: The script painted vias as 0.19 um squares. Magic draws a via's
   cuts only where the via area holds a cut and its 5 nm border, so the
   GDS that lvs extracts had no Via1 or Via2 at all, although Magic's own
   extraction joined the layers.
:Fix: Vias are painted 0.2 um square inside 0.29 um metal pads. lvs
   matched at once.
:Run: scratch ``signoff run`` of the front's configuration, drc and lvs.

19 Thick-oxide marker too narrow at an isolated well
====================================================

:Symptom: drc gave TGO.f (ThickGateOx under 0.86 um) on the top edge of
   both isolated p-wells of the cascodes, and NW.d1 or NW.f1 when the
   devices and body ties were moved to clear it.
:Cause: The marker grows from the hv diffusions. The tap of the deep
   n-well's ring makes a strip 0.85 um wide, which merges with the
   devices' marker only where the gap between them is under 0.86 um.
   A mask hint over the whole region did not reach the GDS. Moving the
   devices closer to the ring runs into the well's spacing rules.
:Fix: The well's box leaves 1.5 um over the devices at the top and
   1.4 um at the bottom, and a second body tie on the right of each
   cascode fills the gap to the ring. drc is clean.
:Run: scratch ``signoff run`` of the front's configuration, drc.

20 Input wiring of the drawn front
==================================

:Symptom: With the first drawn front, core_ac gave 1.14 GHz at slow_hot
   against 1.45 GHz on the schematic with its 20 fF estimate on in.
:Cause: in and fb each run across three rows, the spine and a bus. pex
   gave 103 fF on in, of which 41 fF to the collector track beside it
   and 32 fF to vss, and the fb track lay beside the vdls rail.
:Fix: The row tracks were reordered so that in lies between e, which
   follows it, and fb, which is the same node once the loop is closed.
   in and fb are drawn narrow with 1.2 um to the next rail, and every
   track and bus ends at its last tap. in fell to 88 fF and fb to
   53 fF, but the bandwidth at slow_hot stayed at 1.11 GHz, 11 % above
   the specification's limit, because most of what remains is the
   coupling along the rows. No further change was made.
:Run: pex of the front (``signoff extract`` and ``python -m
   dhavo.netcap``), core_ac at slow_hot and fast_cold on the extracted
   front.

21 Vce margin on the extracted front
====================================

:Symptom: rx_wake on the extracted front gave a least Vce of 0.526 V at
   slow_hot, against 0.550 V on the schematic. The operating point's
   mismatch samples spread by about 20 mV, so a sample could come
   within a few mV of the 0.5 V limit.
:Cause: In a wake into a run of ones the core's cascodes step from the
   standby trickle to full current while the input is still lifted by
   the light, so the collector falls about 0.3 V while e is high. The
   front's wiring made the dip about 25 mV deeper.
:Fix: The cascode gate generator's diode xmgd went from 1u to 0.9u, so
   vcas and the collector sit about 15 mV higher. The least Vce in
   rx_wake at slow_hot is 0.540 V, and the least vdd less vcas over 30
   mismatch samples at slow_cold is 0.162 V against the project's
   0.15 V row. An xmgd of 0.8u gave 0.556 V, but its nominal headroom
   of 0.177 V less the spread seen at 0.9u would leave only about 3 mV
   (an estimate, not run with samples).
:Run: rx_wake at slow_hot and op at slow_cold with xmgd at 0.8u, then
   rx_wake at slow_hot and op_mismatch with 30 samples at slow_cold with
   0.9u, all on the extracted front.

22 Reference filter switch closed during data
=============================================

:Symptom: The prototype of the new slicer showed byp high in active
   mode, so the switch across the slicer's 20 kohm reference filter is
   closed during data. The comments and failure 9 described it the
   other way round.
:Cause: byp is the complement of the delayed pd, not its copy. The fix
   of failure 9 works because the switch is open while the slicer's
   turn-on charge lands and closes about 3 ns later, which snaps innf
   back to er.
:Fix: The circuit is kept as it is and the comments now describe it.
   With the gates swapped, so that the filter is in circuit during data,
   the prototype's eye at typ was 0.902 UI against 0.918 UI, because
   innf then wanders by about 7 mV while e and er share 17 mV of ripple.
:Run: op at typ and rx_eye at typ on the slicer prototype, schematic.

23 Slicer too slow for the eye
==============================

:Symptom: Eye width 0.703 UI at slow_hot and 0.05 UI with 15 bit errors
   at 2 Gb/s. In a copy of rx_eye at typ that saved the slicer's inner
   nodes, the crossings of e less er spread by 0.023 UI and those after
   each following stage by 0.094, 0.149, 0.164 and 0.243 UI, with about
   200 ps of delay a stage.
:Cause: Each of the three resistor-loaded pMOS stages drove the next
   pMOS pair, whose gate and Miller capacitance made most of the node,
   so every stage's pole lay near 1 GHz or below. The few millivolts by
   which e less er sits off its centre became more time at each slow
   stage.
:Fix: After the drawn pMOS input pair, two resistor-loaded nMOS pairs
   and an nMOS converting stage with pMOS mirror loads. The hv nMOS has
   about twice the pMOS's transconductance at the same current, so each
   stage is faster at about the same current. The slicer's bandwidth is
   0.50 to 0.58 GHz at the five corners, with 5 fF of estimated wire on
   every inner node (slicer_dc). Eye width is 0.956 to 0.989 UI at the
   five corners and 0.773 UI at 2 Gb/s, with no bit error.
:Run: rx_eye at five corners and rx_eye_2g at typ, with the slicer's
   schematic and its extracted input pair on the extracted front.

24 Second slicer tail out of saturation at a crossing
=====================================================

:Symptom: With slow transistors, best-case resistors, 125 C and 2.97 V
   (crossing slow_hot_x), the second slicer stage's tail had 0.20 V
   across it against a saturation voltage of about 0.31 V. The swing row
   still held in slicer_dc (1.10 V, gain 12.8).
:Cause: The first outputs' loads met on a common 1.3 kohm resistor, so
   their rest level followed the resistor corner while the Vgs of the
   nMOS pair after them followed the transistor corner.
:Fix: A diode-connected nMOS of 140u/0.45u in place of the resistor.
   The tail now has 0.34 V there, 35 mV above its saturation voltage,
   and the input pair keeps at least 23 mV at fast transistors with
   worst-case resistors. A diode of 200u left the tail only 5 mV above
   it.
:Run: slicer_dc at slow_hot_x with each load; scratch operating points
   of the slicer_dc circuit at the five corners and five crossings;
   rx_eye at slow_hot_x.

25 Offset without mismatch of the new slicer
============================================

:Symptom: offset_nominal gave 1.95 uA at fast_cold and 3.65 uA at
   fast_hot against 1.9 uA, where the earlier slicer on the same front
   gave -0.25 uA at fast_hot.
:Cause: The slicer and driver alone need 1.19 mV at e to trip dout at
   fast_hot, 0.25 mV at typ and -0.41 mV at slow_hot. The offset grows
   with the supply, as the converting stage's copies (xup, xp5b, xdown)
   see other drain voltages than their diodes, and the slicer's gain is
   least at fast_hot (19).
:Fix: Attempt 1: mirror devices of 0.6 and 0.9 um lowered the
   slicer's own offset at typ and slow_hot in scratch DC sweeps, but the
   operating point at fast_hot did not converge with them. Attempt 2:
   the six mirror devices of the converting stage at 0.9 um and twice
   the width gave 2.25 uA at fast_hot and 1.05 uA at typ, so it was not
   taken. Attempt 3, taken: a DC sweep of slicer and driver at fast_hot
   showed two parts, the rest level 4 to 13 mV under the copy's trip
   point and the driver chain tripping 3.9 mV above it, because its
   second inverter tripped 24 mV under the first. Lengthening only the
   nMOS mirror (xn5b, xdown) did most of the first part, while long
   pMOS mirrors gave 3.25 uA alone and cost 0.17 GHz of slicer
   bandwidth. The second inverter's pMOS went from 3 to 4 um so that it
   trips with the first, and the third inverter's pMOS from 11 to 14 um
   to balance the edges again. The nMOS mirror was first taken at
   1.5 um, which met the row (1.75 uA at fast_hot) but closed the
   2 Gb/s eye to 0.027 UI with 8 errors in the sign-off run, since its
   gates load the folded path; at 1 um it gives the same 1.75 uA. A
   level shift of 3 or 6 kohm with a 2 pF bypass under xp5b, so that it
   sees the drain voltage of xup, kept the short mirror and a 0.74 UI
   eye at 2 Gb/s, but gave -4.3 to -14.9 uA at slow_hot, where the trip
   point is lowest, and was not taken. The offset comes from the
   converting stage's mirrors seeing the output's level against their
   diodes' gate voltage, and only cascodes there would remove it.
:Run: offset_nominal at five corners; scratch copy of the offset bench
   with the earlier slicer at typ and fast_hot; scratch DC sweeps of
   slicer and driver alone; offset_nominal at fast_hot and typ with the
   attempt 2 mirrors, extracted front. Attempt 3 in scratch copies with
   signoff sim on the extracted front: offset_nominal 0.95, 0.25,
   -0.65, 1.05 and 1.75 uA at typ, slow_cold, slow_hot, fast_cold and
   fast_hot; rx_eye 0.949, 0.932, 0.920, 0.945 and 0.964 UI with dcd_ps
   28.9, 45.0, 40.4, 40.4 and 14.1; rx_eye_2g 0.496 UI at typ. The
   sign-off run has the figures at every corner.

26 Sequencer flow stopped at the power grid
===========================================

:Symptom: The stock OpenROAD flow on dhavo_seq stopped at the power grid
   with PDN-0185 when the core was sized from a utilisation of 30 %. The
   grid had 36.96 um of width for 40 um of TopMetal straps at an offset
   of 13.6 um.
:Cause: The platform's grid is drawn for large blocks, while the
   sequencer's 26 cells take 475 um2.
:Fix: A fixed die of 100 by 100 um, whose core is 64.3 by 60.5 um on the
   row grid. Dies of 85 and 90 um stopped the same way, with 49.44 and
   52.92 um of width.
:Run: scratch runs of the flow's make command to the floorplan; seq_flow
   with the fixed die.

27 Compiled core model with no output
=====================================

:Symptom: The first compiled model of the core gave 0 V at out for any
   current into in, at the operating point, in AC and in a transient,
   while its wake state rose to 1 as pd fell.
:Cause: The input was a zero-volt branch whose current was probed. OpenVAF
   collapses such a branch, named or not, and its flow probe then reads
   zero.
:Fix: The photocurrent is sensed on an input resistance rin of 1 ohm.
   The model bench at typ now gives a model bandwidth 1.3 % from the
   core's, and a model wake time constant within 0.01 % of the fitted
   one.
:Run: scratch ngspice operating points of the compiled model with
   100 uA into in, for a plain and a named branch and for rin.

28 Wake time constant fitted to the turn-on kick
================================================

:Symptom: A least-squares first-order step fitted to the dark wake of
   e less er gave 0.8 ns at typ, and a fit that matched the settling
   area gave a negative time constant for records of 60 ns and more.
:Cause: When pd falls the core's turn-on kicks e less er to -190 mV
   within 2 ns, before the hold opens and the sink turns on about 5 ns
   after pd, and that kick outweighs the step the model has to follow.
   A lit step at the wake, taken against a dark run to isolate the
   gain, was within 1/e of its final difference 2.3 ns after pd fell.
   The input follows the light as soon as the core turns on, so that
   figure shows nothing of the hold and sink timing that decides when
   the data are valid.
:Fix: The time constant is taken where the dark record last leaves the
   band within 1/e of its DC value, which a first-order state reaches
   after exactly one time constant. It is 8.6 ns at typ and 6.0 to
   13.2 ns over the corners.
:Run: scratch dark and lit wakes of the model bench's circuit at typ,
   pd falling at 5 ns, 80 ns long; model bench at the five corners.

29 Cascodes in the converting stage
===================================

:Symptom: The converting stage's mirrors, cascoded to bring the offset
   without mismatch inside 1.9 uA without the 1 um nMOS mirror that
   closed the 2 Gb/s eye (note 25), failed in three ways before the
   fourth form met both.
:Cause: Self-biased cascodes on both mirrors left the pMOS devices in
   triode at fast_hot (Vds 0.29 V against a saturation voltage of
   0.51 V, rest error -9.6 mV), since a pMOS of 6u/0.45u runs at about
   0.9 V of overdrive and leaves no room for a cascode. An nMOS cascode
   biased by a resistor tap put about 3 kohm in the signal path and
   lost isolated zeros at 2 Gb/s. A fixed cascode bias with a 3.6 kohm
   level shift under xp5b put xp5b near triode at slow_hot (input offset
   -1.5 mV) and gave 0.493 UI at 2 Gb/s.
:Fix: The nMOS mirror alone is cascoded, with short devices and a gate
   of its own from a 50 uA branch that opens in standby. The pMOS
   mirrors' error, proportional to how far out rests above d5b (0.2 to
   0.7 V over the corners), is centred by 2 kohm in the drain of the
   pMOS diode xp4a, outside the signal path. The offset without
   mismatch is -0.25 to 1.16 uA and the 2 Gb/s eye 0.717 UI at typ.
   The offset sigma of 30 samples at typ rose from 12.9 to 18.5 uA.
:Run: scratch DC decks of the slicer alone at fast_hot; offset_nominal
   at fast_hot and rx_eye_2g at typ for the resistor tap; a scratch
   copy of the offset bench at five corners and rx_eye_2g at typ for
   the level shift; offset_nominal, rx_eye, rx_eye_2g and slicer_dc at
   five corners and offset with 30 samples at typ for the fix, all on
   the extracted front and pair.

30 Isolated ones lost at 2 Gb/s at the hot corners
==================================================

:Symptom: rx_eye_2g gives 21 bit errors at slow_hot and 16 at fast_hot,
   and none at the three other corners. A one after six zeros is lost.
   At fast_hot out starts to rise about 0.3 ns after e crosses er and
   peaks only 0.36 V above the driver's trip point for about 0.4 ns, so
   dout never toggles.
:Cause: The slicer's small-signal bandwidth is 0.49 to 0.61 GHz at the
   hot corners (slicer_dc), set by its first three stages. The slicer
   before note 29 lost the same bits at fast_hot (18 errors, 0.450 UI).
:Fix: None yet, and the row stands in signoff/pending. Three attempts
   were not taken. The driver's first and second inverters and the
   rest-level copy at twice the width gave +0.04 UI at typ and still 16
   errors at fast_hot. 20 uA keep-alive bleeds on d4a and d4b gave 18
   errors and 0.279 UI at fast_hot. Wider first stages (a 0.75 mA first
   tail into 2 kohm loads, larger second and third tails and pairs)
   and a stronger converting stage (xup at 12u, the nMOS mirror at
   8.8u, rout at 1 kohm) raised the slicer's bandwidth at typ from 0.55
   to 0.76 GHz and widened the eye at fast_hot from 0.43 to 0.72 UI, but
   every variant still lost 16 to 21 bits there. A one-UI pulse lifts
   out only 0.17 to 0.24 V above outb in each of them, and out lags e
   by about 0.5 ns. Less gain made the count worse. The slicer's whole
   delay against out's swing and the driver's trip point has to change
   together, which these attempts did not do.
:Run: scratch copies of rx_eye_2g at fast_hot with the front's e and er
   recorded at typ and replayed into the slicer alone, which reproduce
   the bench's counts (16 at fast_hot, 21 at slow_hot); a small-signal
   deck of the slicer with its offset loop closed at DC; rx_eye_2g at
   five corners on the extracted front and pair.

31 A falling-edge register does not remove the rx_valid glitch
==============================================================

:Symptom: A sequencer in which pd_q alone samples en, with awake on a
   falling-edge register, still had two inputs of rx_valid's gate
   change in opposite directions at one clock edge: 12 failures of the
   gate check, in the RTL and in a netlist synthesised by Yosys.
:Cause: At the edge where the count ends, one input of the gate must
   rise whatever en does, while ~pd_q falls if en dropped in the cycle
   before. No gate of pd_q and a count can avoid that edge.
:Fix: valid_q samples the same request as pd_q (en, once the sleep exit
   count has run out), so rx_valid = valid_q & ~pd_q, and the two flops
   change only together and in the same direction. rx_valid falls at the
   edge where pd rises. Two flops now sample en and can disagree only
   when en changes at an edge, and the ~pd_q term keeps rx_valid low
   whenever pd is high.
:Run: scratch mutants of dhavo_seq in seq_bench and in a Yosys netlist
   through the netlist simulation; seq_bench and seq_flow on the fix.

32 The kit's cell models refused by Icarus
==========================================

:Symptom: Icarus stopped on the kit's standard-cell Verilog models with
   "sorry: ifnone with an edge-sensitive path is not supported".
:Cause: The flip-flop models carry specify paths that Icarus cannot
   read.
:Fix: flow/netlist_sim.py writes a copy of the models for the run
   without those 68 module paths, after checking that each has zero
   delay, so the copy behaves as the original.
:Run: seq_flow, whose netlist simulation prints gate_failures.

33 A standby trickle on e lowered the wake's Vce
================================================

:Symptom: A 25 uA trickle on e in standby only, meant to raise the
   least Vce of a lit wake, lowered it at slow_hot from 0.541 to
   0.529 V.
:Cause: The extra emitter current pulls the collector down in standby
   as much as it lowers e, and the collector's dip on a lit wake starts
   from there.
:Fix: The trickle was removed. In standby vcas gets 12.5 uA more, with a
   matched 12.5 uA sink on the gate generator's emitter node, which lifts
   vcas and the collectors by about 0.1 V. The boost ends with the hold,
   about 3 ns after pd falls, so the active operating point and its
   headroom rows are as before. The least Vce through a wake is now
   0.597 V (slow_cold) and standby 374.9 uA at worst (fast_cold).
:Run: scratch rx_wake at slow_hot with the trickle; rx_wake at five
   corners with the vcas boost.

34 The sleep exit took its time from the rail loop
==================================================

:Symptom: With the pass gate pulled to vdd in sleep, the supply ramp of
   startup settled in 1067 to 1823 ns, and a latch that charged vdl on
   exit stayed set in active mode (state error 159 mV at typ).
:Cause: After sleep the error amplifier's output slews at its tail
   current into the 6 pF Miller capacitor, and a latch with no other
   way out stays set when the amplifier's copy never trips.
:Fix: The pass gate is preset by a diode at the pass device's density
   for the present mode until about 15 ns after the latch clears, the
   amplifier's tail runs at four times its current for about 100 ns,
   and a timeout clears the latch in any case. startup settles in 350 to
   486 ns with a state error of 9 uV or less.
:Run: startup at five corners; scratch sleep exits at typ.

35 Presetting vcl
=================

:Symptom: The clamp's gate reference vcl came out of sleep wrong three
   times: a pMOS switch could not pass its 0.3 to 0.5 V level, a preset
   that drew its charge from n1 moved the gate generator, and an rhigh
   drawn 2.5 um wide gave 0.10 V where five times a 0.5u/9u resistor was
   meant (0.15 V).
:Cause: The level is below a pMOS switch's threshold, n1 is the gate
   generator's own reference, and an rhigh's resistance does not scale
   with its width by the ratio of the drawn widths.
:Fix: vcl is preset by a follower from vdd whose reference is five
   copies of the offset resistor, until the exit's last step.
:Run: scratch sleep exits at typ.

36 Releasing the replica and the core from sleep
================================================

:Symptom: Holding the replica's collector tie until vdl was charged kept
   inr at 0 V. Releasing the core's tie at the same moment gave Vce of
   1.6 to 1.8 V on a dark exit, because in lags inr through the hold.
   With the replica released with sleep, a lit exit still took its Vce
   to 0.439 V at slow_hot and the core's and replica's to 0.351 V at
   fast_hot, and the comparator cleared the charge latch with vdl at
   0.78 V of 2.10 V, so the exit took 1164 ns at fast_hot.
:Cause: The replica loop needs its collector free to start. On a lit
   exit the input jumped about 0.3 V as soon as sleep fell and pulled
   inr up through the hold before vdl and vcas were up, which saturated
   the replica, and vs lagged vdl at that moment.
:Fix: The replica's tie opens with sleep and the core's stays closed
   until the exit's last step. The emitters stay pulled to vss until vdl
   reaches its reference, so the input is held one Vbe up by the tied
   junctions. The exit's vcas boost is switched on its output side and
   stops as soon as the latch clears, and its matched sink is released
   about 15 ns later, so that vcas sheds the boost while the gate
   generator's follower keeps its current. The least exit Vce is now
   0.678 V (fast_hot) and the exit settles in 288 to 786 ns. The
   comparator itself was not changed, and its margin between vs and vdl
   was not measured at every corner.
:Run: sleep_exit at five corners before and after; scratch lit exits at
   fast_hot saving in, inr, vdl and vcas.

37 The gate generator's diode stalled a sleep exit
==================================================

:Symptom: sleep_exit at typ stopped at 281 ns with "timestep too small"
   on the gate generator's diode npn xqga, which voids the bench. The
   same happened in startup at fast_cold during the work on note 34.
:Cause: When the charge latch cleared, the gate generator's emitter sink
   switched off at once while the exit boost still fed vcas, and vcas
   discharged into that node, so the follower's current fell from about
   29 uA to 4 to 7 uA within 1 ns. Note 15 met the same device
   stalling during the supply ramp.
:Fix: In sleep cg and n1 are tied to the emitter node rather than that
   node being pulled down, and the boost and its sink are released in
   the order of note 36. Gear integration, the configuration's own,
   runs every corner. Trapezoidal integration in the deck was tried
   first and stalled at fast_hot.
:Run: sleep_exit at typ and fast_hot, dark, with Gear and with
   trapezoidal integration; startup at five corners.

38 Benches cut off by their time-outs, and a run over its budget
=================================================================

:Symptom: The clean-clone run at efcffc5 ended SIGNOFF FAIL for
   signoff/dhavo.toml. The model bench ran into its 3-minute time-out
   at slow_cold, slow_hot and fast_cold and offset_nominal into its
   1-minute one at four corners, and the planted fault mode_delay_long
   could not run against a passing bench. The run took 264 CPU-minutes
   (user and system), well over the budget of 180.
:Cause: The time-outs were set from runs alone and left little
   headroom, while eight runs sharing the machine each take about a
   quarter longer (offset_nominal at slow_cold took 60 s alone and 70 to
   79 s beside seven copies). The whole-receiver transients held 10 ps
   steps (5 ps at 2 Gb/s) and the configuration's relative tolerance of
   1e-4 throughout, where their figures do not need them, and the offset
   sweep took 2000 points.
:Fix: Time-outs of about three times the longest run seen. Steps of up
   to 40 ps and a relative tolerance of 1e-3 in rx_wake, rx_wake_dark,
   rx_mode, rx_eye and the model's wake, 20 ps and 1e-3 in rx_eye_2g,
   0.5 uA steps and 1e-3 in the offset sweep, and a start-up run that
   ends 2 us after the ramp, each compared with the finer setting at the
   corners where it matters (the figures stand in the decks' comments).
   The operating points of the DC and loop benches skip the plain Newton
   attempt, which never converges on the receiver, with the same
   solutions, and the dark wake and the lit standby start at en's first
   slow phase, 16 ns earlier, as neither measures standby. The
   clean-clone run then took 165 CPU-minutes.
:Tried: KLU saved a tenth of rx_eye's time with the same figures, but
   slicer_dc at typ, offset_nominal and the model bench at slow_cold
   lost their operating points. A relative tolerance of 1e-3 stalled
   sleep_exit at fast_hot and startup at fast_cold on the gate
   generator's diode npn (note 37), so both keep 1e-4, and steps of up
   to 2 ns stalled sleep_exit at typ on the same device. A nodeset taken
   from the operating point at typ cut it from about 1400 Newton
   iterations to 40 at typ and fast_cold, but not at the hot corners or
   slow_cold, where it took longer than none. A sleep exit ending 1.1 us
   after sleep falls gave the same figures at slow_cold, but the planted
   fault exit_feed_off was then caught only through measures that found
   nothing, because its Vce excursions come later, so the run stays at
   1.6 us. A coarse and a fine offset sweep took longer than one sweep,
   because each opens with an operating point.
:Run: the clean-clone runs at efcffc5 (264 CPU-minutes, with the
   time-outs), d9c152a (229), 8cbab2a (170), 4adf7d0 (177, with
   sleep_exit back at 1.6 us) and 2cd624d (165); signoff sim of
   single benches at one corner for each change.

39 Vce from the first current, and the dark input's lag on a sleep exit
========================================================================

:Symptom: Judged from each follower's first 1 uA of emitter current, a
   dark sleep exit took the replica to a Vce of 1.895 V and the core to
   0.356 to 1.501 V at slow_cold, and settled in 786 ns, with in and e
   last. A lit exit gave 0.008 V on the core and 0.001 V on the replica.
   The measure of the settling with ``cross=last`` found nothing under
   the planted fault exit_feed_off at slow_hot, which voided the run.
:Cause: While inr is below a Vbe, qgb is off and n1 rests one Vbe of qga
   above vss, so the boosted vcas set the replica's collector near 1.9 V
   over an emitter at vss. A dark in follows inr only through the hold
   and was still 0.5 V below it when chg cleared, and the collector tie,
   held until pre fell, then lifted e above in for about 180 ns. On a
   lit exit the core's junctions hold in at one Vbe with the collectors
   tied (note 36), and the replica conducts from the moment sleep falls,
   before vcas is up. The sleep edge also kicks the sense copies'
   junction capacitances, which reads as more than 1 uA for under a
   nanosecond.
:Fix: sleep_exit and sleep_exit_dark take every figure by vector
   arithmetic, a node still outside its band at the end counting as the
   whole run, and open the Vce window at the first sample with 1 uA of
   emitter current and 0.3 V of forward bias in a bench-side sense copy.
   While chg is set, a 16u pMOS from vcas with its gate on inr holds vcas
   within one Vsg of inr. A transmission gate joins in to inr from chg
   clearing until chgx falls, and the core's collector tie opens with
   chg. The vcl preset's switch, in the source of its current source, is
   16u wide, which trims the preset to within 17 mV of vcl's standby
   offset from n1 at slow_cold and slow_hot. The exit now settles in 344
   to 571 ns at the five corners, lit and dark, with the dark replica at
   0.602 to 1.107 V and the dark core at 0.836 to 1.438 V. Over 10
   mismatch samples at slow_cold the dark exit takes 402 to 750 ns, and
   vcl is the last node in the slow ones. The lit exit is unchanged, so
   the least Vce after sleep stays at 0.0007 to 0.008 V, and the core's
   tied junctions keep it there by design.
:Tried: Dark exits at slow_cold unless named. A 4u vcas clamp alone took
   the replica to 0.895 to 1.087 V, but left the core at 0.356 V and the
   exit at 785 ns. The transmission gate alone stopped the run at 312
   ns, as chg fell, with "timestep too small" on xqga. The clamp with
   the gate gave 690 ns and a core Vce of 0.317 V with the tie held
   until pre, and 551 ns and 0.316 V with the tie held until chgx. With
   the tie opened with chg the core reached 1.505 V as the tie opened,
   and 1.503 V with the clamp held until chgx, before the 16u clamp.
   With the vcl preset switch at 8u, vcl was 63 mV under its standby
   level when the preset ended at slow_hot (31 mV of it the preset's
   offset, the rest inr still rising) and relaxed with a time constant
   of about 200 ns, so the exit there took 724 ns. The switch on the
   drain side gave 499 ns at slow_hot but 807 ns at slow_cold (offsets
   of -2 and +19 mV), and with the follower's sink raised to the diode's
   25 uA as well, slow_hot took 653 ns and slow_cold stopped at 312 ns
   on xqga. At 32u the switch gave 458 ns at slow_hot and 861 ns at
   slow_cold.
:Run: sleep_exit at five corners before and after, and under the planted
   fault exit_feed_off (1000 to 1500 ns); sleep_exit_dark over 10
   samples at slow_cold with either switch; startup, sleep_lit and
   sleep_current at five corners; scratch sleep exits for each variant
   at the corners named.

40 A lit sleep exit saturated both followers
============================================

:Symptom: On a lit exit both followers carried current from the moment
   sleep fell, at a Vce of 0.0007 to 0.008 V, against a row of 0.5 to
   1.5 V from each follower's first current. At slow_cold the lit exit
   also stopped at 291 ns with "timestep too small" on qgb.
:Cause: The core's collectors were tied to e and e pulled to vss while
   chg was set, so the core's junctions carried a lit input's current
   and held in at one Vbe by design (note 36). The replica was released
   with sleep, and the lit input dragged inr up through the hold before
   vdl and vcas were up.
:Fix: While chg is set, e is tied to in and er to inr, so neither
   follower conducts and the photocurrent goes to the standby clamp.
   The replica's inverter then has its input on its output and brings
   inr and er up with vdl. The trickle on e is returned by a matched
   12.5 uA source while chg is set, so that a dark in stays at inr. eg
   is tied to er until chgx falls, so n1 and vcas rise one Vbe of qga
   above the tied replica and are most of the way up when it is
   released. The collectors are tied to their emitters in sleep only,
   and c and cr carry their standby currents (12.5 and 62.5 uA) from
   sinks until chgx falls. The pMOS that held vcas within one Vsg of inr
   was removed. The least Vce after sleep is now 0.595 V (slow_hot,
   lit) and the greatest 1.358 V (slow_cold, dark), and the exit
   settles in 370 to 625 ns at the five corners, lit and dark. The peak
   vdd current of an exit is now 1.10 to 2.82 mA, against 1.64 to 3.51
   mA before, because the cascodes no longer drive tied collectors.
   chg clears about 13 ns later than before at slow_cold. Over 10
   mismatch samples at slow_cold the dark exit takes 439 to 818 ns,
   against 402 to 750 ns in note 39, so
   sleep_exit_settle_mismatch is missed, with vcl the last node as in
   note 39. Sample 5 stopped at 322 ns on qga, and ran (733 ns) with
   the eg tie at 4u or 16u, so the stall is not understood.
:Tried: Figures at slow_cold, slow_hot and fast_hot. With e tied to in
   until chgx and er tied to inr while chg was set, the tied inr sat
   0.8 to 1.0 V under its standby level. When chg cleared it jumped in a
   few ns, vcas held by the pMOS could not follow, and the replica
   reached 0.017 to 0.114 V lit and 0.080 to 0.149 V dark. The core
   reached 0.473 V lit at fast_hot, and the dark exit stopped at 315 ns
   at slow_cold with "timestep too small" on qga. With the pMOS removed,
   eg tied to er while chg was set and the core's collectors released
   with sleep, the least Vce was 0.658 V, but the unloaded collectors
   floated up (c to 2.8 V at slow_hot) and the replica reached 1.79 to
   1.90 V. e, released from in when chgx fell, pulled in down about
   0.12 V through the core's junction capacitance, the dark exit took
   677 ns at slow_cold, and the lit exit stopped at 314 ns at slow_cold
   on qga. With the collector sinks, the replica's released with chg
   let cr step up 0.2 V while er dipped, which gave 1.541 V at slow_cold
   and 1.570 V at fast_hot, dark. The eg tie at 2u stopped the exit at
   typ (lit, 280 ns) and fast_cold (232 ns) on qga, as chg started to
   fall. Released with chg, or tied to inr, it ran at typ, with the
   replica at 1.437 V and 1.509 V, and the former still stopped at
   fast_cold.
:Run: sleep_exit at slow_cold, slow_hot and fast_hot before and at five
   corners after; sleep_exit_dark over 10 samples at slow_cold after;
   startup at slow_hot, sleep_lit and sleep_current at five corners
   after; a scratch sleep exit at slow_hot under the planted fault
   exit_feed_off (1446 ns); scratch sleep exits for each variant at the
   corners named.

41 The gate generator's followers stopped exits and start-ups
=============================================================

:Symptom: With the rail switches widened (section 5.1 of the datasheet)
   and the exit of note 39, sleep_exit stopped at slow_cold at 291 ns
   with "timestep too small" on qgb, while inr was still rising
   smoothly and nothing switched. startup stopped at fast_cold at 510 ns
   on the same device, and the power-up deck at slow_hot and fast_cold
   on qga. In the clean-clone run of the lit exit, one offset sample of
   30 at typ lost its operating point on qga and ran into its time-out.
   Each such stop voids its bench.
:Cause: The gate generator's npn pair runs at tens of uA with
   self-heating and is stiff whenever its current changes quickly
   (notes 15 and 37). Where a run stops depends on the step history,
   so a small change elsewhere moves the stop to another corner.
:Fix: The sleep exit decks take steps of at most 0.5 ns, which ran the
   stopped case to the same figures within 0.6 ns of settling and every
   corner and mismatch sample since. startup returns to the
   configuration's Gear integration, which runs the five corners, and
   the power-up deck, whose ramp stopped with Gear, takes trapezoidal
   integration with 0.5 ns steps. The offset deck shunts every node with
   1e10 ohm, with which all 30 samples converge, each within one 0.5 uA
   step of its figure at 1e12 ohm.
:Tried: A gmin of 1e-11 S ran the stopped sleep exit through but lost
   the operating point of the same deck at slow_hot, and in the offset
   deck it ran the lost sample but lost another. Self-heating switched
   off in qga and qgb (selft=0) did not help the lost offset sample, nor
   did nodesets on the exit's latch, more gmin and source steps, or the
   plain Newton attempt. A shunt of 1e9 ohm moved two samples by one
   step. At fast_cold, startup with trapezoidal integration ran through
   with 0.5 ns steps too, in about twice the CPU time of Gear.
:Run: sleep_exit at slow_cold with each setting in the run's own
   folder, and at five corners after; sleep_exit_dark over 10 samples
   at slow_cold; startup at five corners with Gear; the power-up deck
   at five corners; the lost offset sample of the clean-clone run with
   each setting in its own folder, and offset over 30 samples at typ and
   offset_nominal at five corners with the shunt.

42 The exit under mismatch over its row
=======================================

:Symptom: With the lit exit of note 40, the dark exit over 30 mismatch
   samples at slow_cold settled in 436 to 818 ns, four samples over the
   800 ns row that two thirds of 300 sleep cycles set, while every
   corner without mismatch settled in 372 to 626 ns.
:Cause: vcl is the last node in the slow samples. The preset leaves it
   up to some 30 mV from its standby level, depending on the matching of
   its diode and resistor copies, and it then relaxes with a time
   constant of about 200 ns through the offset resistor into its 5 pF.
:Fix: As the sleep mode's plan provides when no lever holds the Vce
   rows, SLEEP_CYCLES is set from the slowest exit over the samples with
   half as much again, 1.5 x 818 ns against 320 edges of 4 ns
   (1280 ns). The row follows the count (853 ns), and the exit at each
   corner is held 20 % inside it (682 ns).
:Tried: A shorter relaxation of vcl (less capacitance on it or less
   offset resistance) was not tried, because vcl holds the clamp's gate
   against the hold's steps on every wake. The preset switch's width
   was tried in note 39.
:Run: make sleep-records (sleep_exit_dark over 30 samples at slow_cold
   and fast_hot); seq_bench and seq_flow with the new count.

43 The exit's join loaded the input in active mode
==================================================

:Symptom: With the exits of notes 39 and 40 the bandwidth at slow_hot
   fell from 1.40 to 1.15 GHz, under the project's 1.25 GHz row.
:Cause: The join from in to inr had its halves on in's side gated by
   chgb and chg, which hold them on in active mode, so in carried their
   channels and the nodes between the halves. Without the join the
   bandwidth was 1.37 GHz, and the exit missed its Vce and settling rows.
   With all four halves at 1u and 2u it was 1.31 GHz, and the exit
   stopped at fast_cold on qga (note 41).
:Fix: The halves on in's side are gated by chgx and chgxb, which turn
   them off outside an exit, and the halves on inr's side by chgb and
   chg. The gate is the same AND of the two signals. The bandwidth at
   slow_hot is 1.33 GHz and the exit's figures are as in note 40.
:Run: core_ac and sleep_exit at five corners with each order and size,
   sleep_exit_dark over 10 samples at slow_cold.

44 The front's input wiring
===========================

:Symptom: The extracted front carried 88 fF of wiring on in and 53 fF on
   fb, and the bandwidth at slow_hot fell from 1.44 GHz on the schematic
   to 1.13 GHz on the extraction.
:Cause: in and fb ran on metal3 row tracks 0.7 um from e and c, from
   spines at the far left across the dummy column, and in's bus ran the
   width of the cell to reach the hold and the clamp's switch.
:Fix: in and fb rise in each unit to thin metal5 tracks, joined by
   metal4 spines just left of the first core column; in's bus is the
   lowest and the hold and clamp switch sit under its left end. The
   wiring is 42.6 fF on in and 25.9 fF on fb, and the bandwidth at
   slow_hot 1.59 GHz on the extraction.
:Tried: Spreading the metal3 tracks alone gave 58 fF on in. A first
   metal4 stack in each unit shorted in to inr and fb to fbr in the
   unit below the replica, where the replica's escape lines run on
   metal4 at the same x; the stacks now step aside on metal3 first.
:Run: dhavo_front drc, lvs and pex, python -m dhavo.netcap on the
   extraction, core_ac at slow_hot.

45 Keepers and latch tracks of the level shifter
================================================

:Symptom: The extracted level shifter's falling delay was 1.69 ns at
   slow_hot against 1.18 ns on the schematic.
:Cause: latch_n and latch_p ran on adjacent metal3 tracks across most of
   the cell, because the keepers' crossed gates sat at the outer ends.
   The two nodes move in opposite directions, so the 4.2 fF between
   them was charged twice by the weak pull-up.
:Fix: The keepers sit next to the axis, which shortens the tracks, and
   a_n runs between the two latch tracks. The coupling is 1.95 fF and
   the falling delay 1.54 ns at slow_hot.
:Run: dhavo_lvlshift configuration, lvlshift_delay at five corners.

46 Layout rules met on the first drawn blocks
=============================================

:Symptom: The level shifter, driver and bias failed drc on NW.e1, M1.d,
   pSD.j1 and TGO.f, and the bias's generators broke outright.
:Cause: The n-well must enclose a thick-oxide n+ tap by 0.62 um, and a
   p+ tap must stand 0.40 um from a thick-oxide nMOS gate. A via pad
   alone on a 0.3 um device is under metal1's least area. Around an
   isolated nMOS a deep n-well box more than about 1.5 um from the
   device leaves the thick-oxide marker over its ring tap as a separate
   0.85 um strip. A Tcl procedure named units replaced Magic's own
   command, and the cap_cmim generator clamps a side to 30 um unless
   wmax and lmax are given, although the rules allow a MIM of up to
   5625 um2.
:Fix: Taps moved and wells widened, metal1 added beside such vias, the
   deep n-well boxes held within 1.4 um, the procedure renamed, and the
   large capacitors drawn with wmax and lmax of 75.
:Run: drc of dhavo_lvlshift, dhavo_driver and dhavo_bias.

47 Straps of the top on the blocks' own vias
============================================

:Symptom: The first top failed drc on V3.a and V3.b where its straps
   met the pins of the bias, slicer and driver, and lvs found the upper
   blocks' vdd apart from the macro's.
:Cause: Those pins already carry a via3 of their block, and a second
   via placed off its centre merged with it into a cut of another size.
   The upper vdd and vss tracks ended at the driver, short of the power
   column.
:Fix: The top reads from each block whether a pin has a via3 already
   and adds one only where it has none, and the upper rails run on to
   the power column.
:Run: dhavo_rx drc and lvs.

48 The threshold sink's inner nodes on the input
================================================

:Symptom: With the drawn bias extracted, the bandwidth with the
   photodiode fell to 1.09 GHz at fast_hot and 1.32 GHz at slow_hot,
   under the project's 1.25 GHz row, against 1.59 GHz with the bias's
   schematic.
:Cause: With a threshold code set, each bit's code and enable switches
   are on, so the nodes between them and the cascode hang on in through
   a few kohm. The cascodes were interdigitated with the sources, which
   spread those nodes across the row: 13 to 29 fF each, and 37 fF on the
   trickle's node vte, which hangs on e in active mode.
:Fix: The sources stay interdigitated, and each bit's cascode, enable
   and code switch form one chain joined on metal1 beside the sink's
   track; xmte sits beside xmtes. The inner nodes carry 0.4 to 1.8 fF,
   vte 0.65 fF and the sink 16 fF, and the bandwidth is 1.50 GHz at
   fast_hot and 1.48 GHz at slow_hot.
:Tried: Deleting each group of capacitors from a copy of the extraction
   found the nodes. The sink's own wiring alone cost 0.14 GHz at
   fast_hot, and the nodes' junction areas nothing.
:Run: core_ac at fast_hot and slow_hot on copies of the extraction and
   on the redrawn bias.

49 A second loop through the slicer and driver in core_loop
===========================================================

:Symptom: On the extracted blocks core_loop gave no phase margin at
   fast_hot: the loop gain had a phase of 94 deg at 1 MHz and the
   inverter's gain came out at -1.2 instead of 12.
:Cause: At 125 uA the photocurrent balances the sink exactly, so e
   equals er and the slicer and driver rest at their trip points, where
   they are a linear amplifier of very high gain. Their supply current
   through the bench's 0.5 ohm then closes a second loop around in. The
   schematic's slightly different balance had left the driver at a
   rail.
:Fix: The bench's photocurrent is 130 uA, 5 uA above the sink, so the
   driver rests at a rail. The phase margin at fast_hot is 88.6 deg and
   the inverter's gain 12.4. The transimpedance bench core_ac gave the
   same bandwidth at 120, 125 and 130 uA.
:Run: core_loop at fast_hot and typ; core_ac at fast_hot at three
   currents.

50 The sleep exit on the extracted bias
=======================================

:Symptom: The exit at slow_cold took 832 ns against 625 ns with the
   bias's schematic, and 10 seeded dark exits at slow_cold took up to
   949 ns, over the 853 ns row that 320 cycles set.
:Cause: vcl is again the last node. On the extraction the followers'
   first current comes some 50 ns later, since the timing nodes prer,
   chgr and slr carry 67 to 95 fF of wiring besides their 0.4 to 0.7 pF,
   and vcl then relaxes from a larger residue of its preset.
:Fix: As the sleep mode's plan provides where no lever holds, the count
   follows the slowest exit over the samples with half as much again:
   SLEEP_CYCLES is 400 (1600 ns), the exit row 1066 ns and the margin
   row 853 ns. The exit decks run 1200 ns past sleep, so that a node
   that never returns still fails the row.
:Tried: The exit with the bias's schematic and every other block
   extracted settled in 625 ns, which places the change in the bias's
   layout.
:Run: sleep_exit at five corners, sleep_exit_dark over 10 samples at
   slow_cold, seq_bench and seq_flow with the new count.

51 The 2 Gb/s eye on the drawn slicer
=====================================

:Symptom: With the slicer drawn, its bandwidth fell from 0.5 to 0.6 GHz
   on the schematic with 5 fF of estimated wiring a node to 0.23 to
   0.42 GHz on the extraction, and the 2 Gb/s eye at typ from 0.705 to
   0.428 UI, under the project's 0.6 UI row, with 16 to 21 errors at
   every corner but fast_cold.
:Cause: Each fast node carries 13 to 24 fF of wiring, and what costs
   most is coupling between nodes that swing opposite ways: deleting
   those capacitors from a copy of the extraction gave 0.544 GHz at
   typ, and deleting every capacitor on the fast nodes 0.755 GHz. The
   pair cell's own da and db lines set a floor on d1.
:Fix: None that meets the row. The tracks are ordered by the phase of
   their swing, a vss track shields the nMOS stages' two sides, and the
   complements' spines across the resistor row stand apart. The
   bandwidth at typ is 0.410 GHz and the 2 Gb/s eye there 0.439 UI.
:Tried: (1) The a and b tracks set apart in the first drawing: about
   3.5 % more bandwidth. (2) The tracks by phase with the shield, as
   above. (3) The pair cell's source line run between its two drain
   lines: d1a fell from 22.7 to 21.0 fF and the bandwidth at typ rose
   from 0.410 to 0.416 GHz, but the 2 Gb/s eye at typ gave 14 errors
   and 0.257 UI, so it was not kept. With no coupling between fast
   nodes at all the slicer would reach about 0.54 GHz, the schematic's
   bandwidth at typ with its estimated wiring, so a drawing by stage
   with the fast nodes far apart might approach the row; it was not
   tried. The row waits for the slicer designed again for 2 Gb/s, with
   fewer or faster stages at lower load resistance, and drawn so.
:Run: slicer_dc and rx_eye_2g at five corners on the first two
   drawings and at typ on the third, and slicer_dc at typ on copies of
   the extraction with capacitors deleted.
