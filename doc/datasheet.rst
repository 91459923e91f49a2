==========================================
Dhavo optical receiver front end datasheet
==========================================

Every figure in this datasheet comes from the schematic, with estimated
wire loads, and none from an extracted layout or from the model. Unless
a table says otherwise, the run is the sign-off run of the whole
configuration (``signoff run signoff/dhavo.toml``) made on 2026-12-20
before the first landing, which ended ``SIGNOFF OPEN``. The crossing
column comes from ``make crossing`` on the same netlists.

1 Design
========

A photodiode on ``in`` sees the dynamic load of eight inverter units on
the regulated rail ``vdl``, driven by eight npn13G2 emitter followers.
Each follower's collector is held about 0.1 V above ``in`` by an nMOS
cascode in an isolated p-well, so Vce is one Vbe and a little more. A replica of one unit, with its own input
``inr``, sets the slicer's reference ``er`` and the cascodes' gate. A
threshold sink of 25 uA a step takes half the peak photocurrent from
``in``, so the decision is made at zero net input current.

The slicer has three resistor-loaded pMOS pairs and a stage that converts
to single-ended, and a tapered inverter chain drives ``dout``. In standby
the core's inverters and sinks are off, the followers keep a trickle, the
replica holds ``in`` through a 50 kohm switch, and a clamp referred to
``inr`` takes any photocurrent. One RC delay in the bias block orders
every mode change: the core turns on with pd and off about 3 ns late,
while the hold, sink, slicer and driver do the opposite, and the slicer's
reference filter stays bypassed 3 ns longer.

2 Pins
======

The pins of dhavo_rx are listed in the following table.

====== ========= =========== ==============================================
Pin    Direction Domain      Function
====== ========= =========== ==============================================
vdd    supply    2.97-3.63 V analog, slicer and driver supply
vddl   supply    1.08-1.32 V control pins and level-shifter inputs
vss    ground
in     input     analog      photodiode anode, photocurrent into the pin
iref   input     analog      reference current, 50 uA into the pin
pd     input     vddl        power-down, high for standby
thr0-2 input     vddl        threshold sink, 25 uA a step, static
dout   output    vdd         data, high for light, held low in standby
====== ========= =========== ==============================================

3 Operating point
=================

The operating point at the five corners and at the slow_cold crossing
(ss transistors at 2.97 V and -40 C against best-case passives and HBT)
is given in the following table, active, with 125 uA into ``in`` and the
sink at 125 uA (bench op, and core_loop for the inverter's own gain A,
slicer_dc for the slicer). The cascodes' Vsb is zero by construction,
since each sits in its own p-well tied to its source.

=========================== ====== ========= ======== ========= ======== ===========
Quantity                    typ    slow_cold slow_hot fast_cold fast_hot slow_cold_x
=========================== ====== ========= ======== ========= ======== ===========
e (V)                       0.968  1.016     1.071    0.875     0.928    1.017
in (V)                      1.745  1.866     1.754    1.713     1.592    1.855
vdl (V)                     2.236  2.389     2.362    2.122     2.101    2.389
vdd less vdl (V)            1.064  0.582     0.608    1.508     1.529    0.582
vdl less in (V)             0.491  0.523     0.608    0.410     0.509    0.534
collector (V)               1.832  1.866     1.806    1.788     1.719    1.859
Vce (V)                     0.864  0.850     0.735    0.914     0.791    0.842
cascode Vgs (V)             0.811  0.909     0.864    0.744     0.697    0.909
vdd less vcas (V)           0.657  0.196     0.301    1.098     1.214    0.203
inverter gain A             15.4   20.2      21.0     9.9       12.4     20.3
slicer gain                 110    204       77       125       46       100
slicer swing (V)            2.69   2.53      2.44     2.87      2.64     2.45
rest less trip point (mV)   16.9   7.0       1.7      30.5      23.0     5.8
supply current (mA)         3.18   3.06      2.94     3.53      3.31     3.13
=========================== ====== ========= ======== ========= ======== ===========

The inverter's pMOS works in a shallow linear region, as the architecture
expects, and A stays between 10 and 21.

4 Transimpedance and loops
==========================

Transimpedance is e against er for 1 A into ``in`` with the 150 fF
photodiode, because er is what the slicer compares against. Loop margins
are from Tian's method with the biased slicer and driver loading e and
er. The replica and rail figures are the worse of active and standby.
The figures are given in the following table.

===================== ====== ========= ======== ========= ======== ===========
Figure                typ    slow_cold slow_hot fast_cold fast_hot slow_cold_x
===================== ====== ========= ======== ========= ======== ===========
zt_dbohm              52.17  51.17     54.98    49.75     53.64    51.18
bw_ghz                1.90   2.43      1.45     2.50      1.52     2.45
core_loop pm_deg      79.0   75.9      78.6     79.9      81.0     76.1
replica_loop pm_deg   78.5   77.3      79.3     76.9      78.8     75.5
rail_loop pm_deg      58.0   55.9      59.6     57.7      60.4     55.8
===================== ====== ========= ======== ========= ======== ===========

5 Data, wake and standby
========================

rx_eye runs one PRBS7 period and ten bits at 1 Gb/s into 100 fF, judging
the last 127 bits. rx_wake runs the whole circuit with the sequencer in
d_cosim, from the standby operating point, with PRBS7 starting from its
all-ones state at the rise of en. Vce is the least and greatest over
both core and replica, standby through wake-up and data. The figures are
given in the following table.

===================== ====== ========= ======== ========= ========
Figure                typ    slow_cold slow_hot fast_cold fast_hot
===================== ====== ========= ======== ========= ========
bit_errors (rx_eye)   0      0         0        0         0
eye_height_frac       0.999  0.998     0.991    0.9995    0.999
eye_width_ui          0.767  0.767     0.703    0.798     0.799
active_mw             11.23  9.79      9.29     13.72     12.84
wake_ns               33.53  33.56     33.56    33.52     33.52
bit_errors (rx_wake)  0      0         0        0         0
standby_ua            293.8  303.8     282.5    310.2     288.6
vce_min_v             0.634  0.567     0.550    0.670     0.599
vce_max_v             1.164  1.142     1.069    1.200     1.096
settle_ns (startup)   425    403       571      371       564
===================== ====== ========= ======== ========= ========

The eye at typ, from that run's rx_eye, is the figure eye_typ.png beside
this datasheet. At 2 Gb/s (rx_eye_2g, a stretch
row at typ) the eye is 0.05 UI wide with 15 bit errors. The slicer and
driver were sized for 1 Gb/s, and their bandwidth at 2 Gb/s has not been
measured on its own.

The input-referred offset of core, replica, sink and slicer together is
13.5 uA sigma over 30 seeded mismatch samples at typ (bench offset).

Two mode-change runs of the project's own are listed in the following
table. rx_mode receives data, drops en while the input is lit, stays lit
in standby for 110 ns and wakes again, and its errors are counted after
the second rx_valid. rx_wake_dark stays dark until after rx_valid at
threshold code 7, with the light's peak at 350 uA so that the sink is
half the peak.

================================ ====== ========= ======== ========= ========
Figure                           typ    slow_cold slow_hot fast_cold fast_hot
================================ ====== ========= ======== ========= ========
rx_mode bit_errors               0      0         0        0         0
rx_mode vce_min_v                0.634  0.567     0.550    0.670     0.599
rx_mode vce_max_v                1.164  1.142     1.069    1.205     1.096
rx_wake_dark bit_errors          0      0         0        0         0
rx_wake_dark vce_min_v           0.788  0.793     0.652    0.850     0.705
rx_wake_dark vce_max_v           1.181  1.149     1.161    1.215     1.205
================================ ====== ========= ======== ========= ========

6 Bench times
=============

The minutes of one core that each run took are given in the following
table, from the start and end times of the run folders of the sign-off
run, so they include the post scripts. The runs of one sign-off share 8
cores, and the whole spec check took 700 s of wall time. The offset bench
is 30 runs of at most 0.42 minutes each.

============= ===== ========= ======== ========= ========
Bench         typ   slow_cold slow_hot fast_cold fast_hot
============= ===== ========= ======== ========= ========
rx_eye        2.71  2.99      2.59     2.62      2.79
rx_eye_2g     2.68
rx_wake       1.55  1.51      1.52     1.80      1.52
rx_wake_dark  1.80  1.89      1.78     1.86      1.63
rx_mode       4.98  4.86      4.53     5.08      4.81
startup       1.49  1.54      1.48     1.45      1.37
core_ac       0.08  0.11      0.08     0.11      0.08
core_loop     0.13  0.18      0.14     0.18      0.17
replica_loop  0.23  0.20      0.22     0.20      0.17
rail_loop     0.20  0.23      0.20     0.23      0.23
op            0.07  0.08      0.06     0.10      0.07
slicer_dc     0.07  0.09      0.06     0.11      0.07
============= ===== ========= ======== ========= ========
