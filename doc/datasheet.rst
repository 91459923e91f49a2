==========================================
Dhavo optical receiver front end datasheet
==========================================

The core with its replica and the slicer's input pair are drawn, and
the receiver's benches simulate their extracted netlists with the bias,
the rest of the slicer, the driver and the level shifters as schematics
with estimated wire loads. No figure comes from the model, which is not
written yet. Each section names the run behind its figures. The main
one is the sign-off run of ``.ci/run`` in a fresh clone (``signoff run
signoff/dhavo.toml``, 2026-12-21), which ended ``SIGNOFF FAIL`` only on
the offset without mismatch, a row of the project's own that now stands
in the pending list. The crossings and the long burst were run earlier
on the schematic front and say so.

1 Design
========

A photodiode on ``in`` sees the dynamic load of eight inverter units on
the regulated rail ``vdl``, driven by eight npn13G2 emitter followers.
Each follower's collector is held about 0.1 V above ``in`` by an nMOS
cascode in an isolated p-well, so Vce is one Vbe and a little more. A replica of one unit, with its own input
``inr``, sets the slicer's reference ``er`` and the cascodes' gate. A
threshold sink of 25 uA a step takes half the peak photocurrent from
``in``, so the decision is made at zero net input current.

The slicer compares ``e`` with ``er`` after a 20 kohm and 1 pF filter,
which a switch bypasses during data. Its input pair is the drawn cell
dhavo_slicer_pair, two pMOS of 34u/0.45u in four fingers on a 0.5 mA
tail. Their 3 kohm loads meet on a diode-connected nMOS, so the rest
level of the first outputs follows an nMOS gate-source voltage and suits
the nMOS pairs that follow. Two resistor-loaded nMOS pairs give most of
the gain, because the hv nMOS has about twice the transconductance of
the hv pMOS at the same current (2.0 times at 175 uA, 10u/0.45u, typ,
scratch operating point of the two devices).
A last nMOS pair with pMOS diode loads converts to single-ended, and
each output edge passes one direct and one folded mirror, so rise and
fall see the same delay. A 2 kohm resistor ties the output to a
self-biased copy of the driver's first inverter, so the output rests on
its trip point. The nMOS tails take their gate line ``nb`` from two
units of the slicer's 25 uA reference. Slicer and driver draw 2.5 mA at
the decision point (typ). A tapered inverter chain drives ``dout``. In standby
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

The operating point at the five corners is given in the following table,
active, with 125 uA into ``in`` and the sink at 125 uA (bench op,
core_loop for the inverter's own gain A, slicer_dc for the slicer). Every
figure in sections 3 to 5 comes from the sign-off run of ``.ci/run`` in
a fresh clone (``signoff run signoff/dhavo.toml``, 2026-12-21), on the
extracted front and slicer pair with the other blocks' schematics,
unless a paragraph names another run. slicer_dc holds no part of the
front end. Its bandwidth is that of the slicer output against
e less er at the decision point, with the driver as its load. The cascodes' Vsb is zero by construction, since each sits in
its own p-well tied to its source.

=========================== ====== ========= ======== ========= ========
Quantity                    typ    slow_cold slow_hot fast_cold fast_hot
=========================== ====== ========= ======== ========= ========
e (V)                       0.973  1.021     1.077    0.880     0.935
e less er (mV)              -0.3   -0.2      -0.1     -0.2      -0.5
in (V)                      1.750  1.871     1.761    1.717     1.598
vdl (V)                     2.236  2.388     2.362    2.122     2.100
vdd less vdl (V)            1.064  0.582     0.608    1.508     1.530
vdl less in (V)             0.486  0.518     0.601    0.405     0.503
collector (V)               1.848  1.874     1.818    1.803     1.738
Vce (V)                     0.875  0.854     0.741    0.923     0.804
cascode Vgs (V)             0.812  0.909     0.864    0.744     0.698
vdd less vcas (V)           0.640  0.187     0.288    1.083     1.194
inverter gain A             15.2   20.3      20.6     9.8       12.2
slicer gain                 48.3   89.4      24.2     68.5      19.2
slicer swing (V)            1.95   1.95      1.58     1.91      1.51
rest less trip point (mV)   -7.3   -0.3      6.4      -16.8     -13.0
slicer bandwidth (GHz)      0.53   0.50      0.50     0.58      0.57
supply current (mA)         3.57   3.44      3.32     3.97      3.73
=========================== ====== ========= ======== ========= ========

The inverter's pMOS works in a shallow linear region, as the architecture
expects, and A stays between 9.8 and 20.6. With the net input at zero
the slicer sits at its decision point, and its output rests within
10 mV of the driver's trip point (typ), so the supply current here
includes the first driver inverter's crowbar current and is not that of
data.

Mismatch moves the operating point by the amounts in the following
table, from 30 seeded samples at each of three corners (bench
op_mismatch). Every sample is held to the same limits as the nominal
operating point, and every sample met them.

======================== ========= ======== ========= =========
Figure, 30 samples       slow_cold slow_hot fast_cold limit
======================== ========= ======== ========= =========
Vce least (V)            0.835     0.719     0.897     0.5
Vce greatest (V)         0.878     0.767     0.965     1.5
Vce sigma (mV)           11.6      12.7      17.1
vdd less vdl least (V)   0.552     0.578     1.478     0.5
vdl less in least (V)    0.495     0.582     0.384     0.2
vdd less vcas least (V)  0.165     0.263     1.043     0.15
======================== ========= ======== ========= =========

The least Vce of the wake transient is 0.541 V at slow_hot (rx_wake,
section 5). The lowest sample at slow_hot lies 22 mV below the nominal
0.741 V, which leaves 0.519 V, and three sigma of the samples (38 mV)
leave 0.503 V. The greatest Vce, 1.151 V at fast_cold, grows by 42 mV
with the highest sample to 1.193 V. The cascode gate generator was set
for this balance against the cascode gate's headroom at slow_cold (the
design failures, Vce margin on the extracted front).

4 Transimpedance and loops
==========================

Transimpedance is e against er for 1 A into ``in`` with the 150 fF
photodiode, because er is what the slicer compares against. Loop margins
are from Tian's method with the biased slicer and driver loading e and
er. The replica and rail figures are the worse of active and standby.
The figures are given in the following table.

===================== ====== ========= ======== ========= ========
Figure                typ    slow_cold slow_hot fast_cold fast_hot
===================== ====== ========= ======== ========= ========
zt_dbohm              52.20  51.18     55.06    49.72     53.66
bw_ghz                1.52   1.90      1.13     2.02      1.23
core_loop pm_deg      76.2   73.4      75.7     77.5      78.2
replica_loop pm_deg   69.5   71.8      77.4     66.7      68.9
rail_loop pm_deg      57.9   55.8      59.6     57.6      60.4
===================== ====== ========= ======== ========= ========

The bandwidth fell from 1.44 GHz at slow_hot on the schematic with its
20 fF estimate on ``in`` to 1.13 GHz on the extracted front, whose
wiring adds 88 fF to ``in`` and 53 fF to fb (section 8). The replica
loop lost about 10 degrees with the new slicer's first stage.

5 Data, wake and standby
========================

rx_eye runs one PRBS7 period and ten bits at 1 Gb/s into 100 fF, judging
the last 127 bits. rx_wake runs the whole circuit with the sequencer in
d_cosim, from the standby operating point. en rises at 21.4 ns, 0.1 ns
after a clock edge, so the first edge that samples it comes almost a
whole clock later, the slowest phase. PRBS7 starts from its all-ones
state at the rise of en, and of its 170 bits the 134 or 135 after
rx_valid are judged. Vce is the least and greatest over both core and replica,
standby through wake-up and data. startup ramps the supplies from zero
in 1 us in both modes, and its state error is the largest distance of
er, inr, vdl, vcas or vbn at the end of the run from the same node's
operating point in the same mode. The figures are given in the
following table.

========================= ====== ========= ======== ========= ========
Figure                    typ    slow_cold slow_hot fast_cold fast_hot
========================= ====== ========= ======== ========= ========
bit_errors (rx_eye)       0      0         0        0         0
eye_height_frac           0.9994 0.9993    0.9967   0.9995    0.9993
eye_width_ui              0.975  0.979     0.967    0.989     0.956
dcd_ps                    -8.6   3.5       -0.3     2.6       -26.2
active_mw                 12.20  10.55     10.15    14.85     14.10
wake_ns                   36.16  36.19     36.18    36.14     36.14
bit_errors (rx_wake)      0      0         0        0         0
judged_bits (rx_wake)     134    134       135      134       135
standby_ua                343.8  354.6     331.8    361.3     338.2
vce_min_v                 0.626  0.550     0.541    0.663     0.601
vce_max_v                 1.080  1.039     1.082    1.151     1.115
settle_ns (startup)       425    404       570      372       562
state_error_mv (startup)  0.008  0.004     0.005    0.006     0.009
offset_ua (nominal)       1.45   0.35      -0.45    1.95      3.65
========================= ====== ========= ======== ========= ========

Standby current is limited at fast_hot only. It rose by about 50 uA
with the new slicer's nb line, which stays biased in standby. A scratch
copy of rx_wake at slow_cold that saved nb showed it 12 mV off at the
slicer's release and within 2 mV of its active level 10 ns later, 13 ns
before rx_valid.

The duty-cycle distortion dcd_ps is the mean phase of the falling
crossings of vdd/2 at dout less that of the rising ones, each taken
against the bit grid. A negative figure means that ones come out
narrower than zeros. With the earlier slicer, a copy of rx_eye at typ
that saved the slicer's inner nodes showed 1 ps at e less er, 13, 19
and 21 ps after its three pMOS pairs and 73 ps after its converting
stage, and dcd_ps reached -68 ps. The new converting stage passes each
edge through one direct and one folded mirror, and dcd_ps lies within
27 ps of zero at every corner.

The eye at typ, from rx_eye with the redesigned slicer (signoff sim,
2026-12-20), is the figure eye_typ.png beside this datasheet. At 2 Gb/s (rx_eye_2g, a stretch row
at typ, signoff sim, 2026-12-20, redesigned slicer on the extracted
front) the eye is 0.773 UI wide and 0.988 of vdd high, with no bit
error and dcd_ps of -18.3 ps.

The input-referred offset of core, replica, sink and slicer together is
12.9 uA sigma over 30 seeded mismatch samples at typ (bench offset,
redesigned slicer), with a mean of -0.3 uA. Without mismatch
(offset_nominal) it is the last row of the table above, and it exceeds
the project's 1.9 uA at fast_cold (1.95 uA) and fast_hot (3.65 uA). The
earlier slicer on the same front gave 0.35 uA at typ and -0.25 uA at
fast_hot (scratch copy of the offset bench), so the excess is the new
slicer's. Its slicer and driver alone need 1.19 mV at e for dout to
cross half of vdd at fast_hot, against 0.25 mV at typ and -0.41 mV at
slow_hot (scratch DC sweeps), which grows with the supply as the
converting stage's mirrors see unequal drain voltages. The row is not
met yet. Before the core's rail switches were matched to the replica's,
the offset without mismatch was 13.6 uA at typ.

Two mode-change runs of the project's own are listed in the following
table. rx_mode receives data, drops en while the input is lit, stays lit
in standby for 107 ns and wakes again, and its errors are counted after
the second rx_valid. rx_wake_dark stays dark until after rx_valid at
threshold code 7, with the light's peak at 350 uA so that the sink is
half the peak. Each rise of en comes 0.1 ns after a clock edge.

================================ ====== ========= ======== ========= ========
Figure                           typ    slow_cold slow_hot fast_cold fast_hot
================================ ====== ========= ======== ========= ========
rx_mode bit_errors               0      0         0        0         0
rx_mode vce_min_v                0.626  0.550     0.541    0.663     0.601
rx_mode vce_max_v                1.080  1.039     1.082    1.151     1.115
rx_wake_dark bit_errors          0      0         0        0         0
rx_wake_dark vce_min_v           0.805  0.796     0.662    0.855     0.723
rx_wake_dark vce_max_v           1.128  1.050     1.136    1.150     1.184
================================ ====== ========= ======== ========= ========

A burst of 750 bits after a wake is too long for CI and is run outside
it by ``make burst`` at slow_hot and fast_cold. It was run once with
that target's signoff sim commands on benches/burst.toml (schematic
front and the earlier slicer, 2026-12-20), and not again since the front
was drawn and the slicer redesigned. Its drifts compare the means over
the first and the last whole PRBS7 period after rx_valid (61.4 to
188.4 ns and 642.4 to 769.4 ns). The figures are given in the following
table.

============================== ======== =========
Figure                         slow_hot fast_cold
============================== ======== =========
wake_ns                        36.18    36.14
judged bits after rx_valid     715      715
bit_errors                     0        0
vce_min_v                      0.550    0.685
vce_max_v                      1.069    1.217
vdl drift (mV)                 85.5     61.8
er drift (mV)                  36.0     24.1
e less er, drift of mean (mV)  0.42     0.13
============================== ======== =========

vdl and er still rise hundreds of nanoseconds after the wake, but e
follows er, so the centre of e less er moves by less than 0.5 mV and no
bit is lost.

6 Crossings
===========

Each block's shortest bench was run once at the crossings that the
specification's ranges allow (``make crossing``, signoff sim on
benches/crossing.toml, schematic, 2026-12-20). The slicer rows come
from slicer_dc on the redesigned slicer, run again that day with its
input pair extracted. The crossings are listed in the following table.

============= ======= ========== ========= ======== ================
Crossing      Process vdd (V)    vddl (V)  Temp (C) Passives and HBT
============= ======= ========== ========= ======== ================
slow_cold_x   ss      2.97       1.08      -40      best case
fast_hot_low  ff      2.97       1.08      125      best case
slow_typ_x    ss      3.30       1.20      27       best case
fast_hot_x    ff      3.63       1.32      125      worst case
slow_hot_x    ss      2.97       1.08      125      best case
============= ======= ========== ========= ======== ================

The figures at the crossings are given in the following table.

=========================== =========== ============ ========== ==========
Figure                      slow_cold_x fast_hot_low slow_typ_x fast_hot_x
=========================== =========== ============ ========== ==========
e (V)                       1.022       0.921        1.050      0.932
in (V)                      1.860       1.585        1.821      1.615
vdd less vdl (V)            0.582       0.914        0.908      1.530
vdl less in (V)             0.529       0.472        0.572      0.486
Vce (V)                     0.837       0.763        0.849      0.804
vdd less vcas (V)           0.203       0.575        0.514      1.197
inverter gain A             20.5        11.8         21.0       14.1
zt_dbohm                    51.18       54.12        52.71      53.65
bw_ghz                      2.45        1.47         1.82       1.51
core_loop pm_deg            76.0        82.2         78.3       81.3
replica_loop pm_deg         75.5        80.5         76.6       82.6
rail_loop pm_deg            55.9        59.8         57.2       60.5
slicer gain                 48.1        17.0         29.4       33.8
slicer swing (V)            1.82        1.31         1.75       2.02
rest less trip point (mV)   -0.1        -2.2         -3.1       -15.7
=========================== =========== ============ ========== ==========

Every figure meets the limit that holds it at the five corners, and
no crossing was added as a row. Only these six benches were run at the
first four crossings, and no transient.

slow_hot_x is the slicer's own crossing. There the first outputs' rest
level follows the fast resistors and the second stage's Vgs the slow
transistors, which leaves the second stage's tail the least headroom.
The slicer's diode load was sized for it (design review, section 3).
Only slicer_dc and rx_eye were run at slow_hot_x, and their figures are
given in the following table.

=========================== ==========
Figure                      slow_hot_x
=========================== ==========
slicer gain                 12.7
slicer swing (V)            1.09
rest less trip point (mV)   5.7
bit_errors (rx_eye)         0
eye_width_ui                0.947
dcd_ps                      -19.4
=========================== ==========

7 Bench times
=============

The minutes that each run took are given in the following table, from
the first and last file times of its run folder in the sign-off run of
``.ci/run`` (2026-12-21), so they include the post scripts. Every run
uses one core, the runs of one sign-off share 8 cores, and the spec
check of signoff/dhavo.toml took 1223 s of wall time. The whole
``.ci/run`` took about 25 minutes, the two drawn cells' configurations
about a minute of it. The benches run the extracted front and pair.

============== ===== ========= ======== ========= ========
Bench          typ   slow_cold slow_hot fast_cold fast_hot
============== ===== ========= ======== ========= ========
rx_eye         3.93  4.09      4.09     4.11      3.89
rx_eye_2g      4.12
rx_wake        6.28  6.42      5.94     6.67      6.02
rx_wake_dark   2.76  2.86      2.78     2.81      2.86
rx_mode        7.14  7.50      7.10     7.20      6.67
startup        2.40  2.48      2.43     2.47      2.28
offset_nominal 0.53  0.79      0.68     0.66      0.64
core_ac        0.11  0.14      0.08     0.11      0.12
core_loop      0.18  0.25      0.14     0.19      0.17
replica_loop   0.39  0.48      0.35     0.33      0.37
rail_loop      0.38  0.42      0.31     0.34      0.37
op             0.12  0.13      0.11     0.12      0.12
slicer_dc      0.10  0.38      0.13     0.14      0.12
============== ===== ========= ======== ========= ========

The offset bench is 30 runs at typ of at most 0.52 minutes each (14.0
minutes in all), and op_mismatch 90 runs at three corners of at most
0.18 minutes each (10.5 minutes in all). Against the schematic run
before the layouts, rx_eye grew from about 2.7 to 4 minutes a corner,
and rx_wake and rx_mode run longer records than they did then.

8 Layout
========

Two cells are drawn: dhavo_front, the core's eight units with the
replica's unit, and dhavo_slicer_pair, the slicer's first pMOS pair.
Each is a Magic Tcl script in layout/ that places the kit's device
generators (and the kit's own npn13G2 cell) and wires them by hand, and
``make layout`` writes their GDS. Both pass the kit's drc and lvs in
their own configurations, and every bench of the receiver simulates
their extracted netlists, with capacitance only.

In dhavo_front each unit holds one npn13G2 follower, its inverter pMOS
and nMOS, the sink switch and the sink, all in one orientation. The
units stand in a five by five array, with the replica's unit at the
centre, the eight core units around it, and a ring of dummy units whose
MOS devices have every terminal on the substrate. The dummy units carry
no npn13G2. Each row of units has its own metal3 tracks, joined by metal2
spines at the left, and the replica's nets leave on metal4 through the
unit below it. The cascodes sit below the array, the core's eight as one
eight-finger device in one isolated p-well and the replica's in a well of
its own, each with a body tie on both sides. The rail and ground
switches, the trickle source, the hold, the standby clamp and the
replica's capacitor follow in one row.

dhavo_slicer_pair holds each pMOS of 34u in two units of two fingers
around a shared source. The units run dummy, a, b, b, a, dummy in one
n-well tied to the tail, so both devices share one centroid.

The areas and wiring capacitances are given in the following table. The
area is the cell's bounding box (lvs figure area_um2), the total wiring
is pex's figure wiring_fF (``signoff run --only pex``, 2026-12-20), and a net's wiring is the sum of the
extracted capacitors between it and every other net (``python -m
dhavo.netcap`` on the netlist of ``signoff extract``, 2026-12-20).

=========================== =============== ==================
Figure                      dhavo_front     dhavo_slicer_pair
=========================== =============== ==================
size (um)                   129.9 x 123.3   22.9 x 13.3
area (um2)                  16013           304
total wiring (fF)           705             28.3
in (fF)                     88.0
fb (fF)                     52.9
e (fF)                      109.4
er (fF)                     17.9
inr (fF)                    33.4
gates ga, gb (fF)                           6.9, 7.0
drains da, db (fF)                          12.0, 9.7
=========================== =============== ==================

Of the 88 fF on in, 30 fF couple to e, which follows in, and 20 fF to
fb, which is in itself once the loop is closed. The layouts are shown in
dhavo_front.png and dhavo_slicer_pair.png beside this datasheet, drawn by
``make plots``.
