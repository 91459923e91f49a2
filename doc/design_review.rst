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
     - rx_wake wake_ns at five corners: run and met (33.5 ns). The
       sweep of en's phase over a clock is part of the logic bench,
       still to run.
   * - R5
     - A resistor-loaded slicer output cannot track the driver's trip
       point over supply.
     - high
     - The last slicer stage converts to single-ended with mirrors, and
       a resistor ties its output to a self-biased copy of the driver's
       first inverter.
     - slicer_dc rest level less trip point at five corners: run and met
       (2 to 30 mV against 150 mV). Duty-cycle distortion at dout as a
       figure of its own: still to run (listed); rx_eye eye width at five
       corners: run and met.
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
