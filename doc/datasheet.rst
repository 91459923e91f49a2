==========================================
Dhavo optical receiver front end datasheet
==========================================

Dhavo is a hard-macro optical receiver front end in IHP SG13G2. It
turns a photodiode's current into full-swing CMOS data at 1 Gb/s on a
100 fF load, rests between bursts in a standby of a few hundred
microamperes, and gives valid data again within 40 ns of the request to
wake. A small sequencer in SystemVerilog orders the wake-up and tells
the host when the data are valid.

Every figure below names its source and its run. The main run is the
sign-off of ``.ci/run`` in a fresh clone of the repository
(``signoff run signoff/dhavo.toml``, 2026-12-21), in which the core with
its replica (dhavo_front) and the slicer's input pair
(dhavo_slicer_pair) are simulated from their extracted layouts and the
bias, the rest of the slicer, the driver and the level shifters from
their schematics with estimated wire loads. Figures of the Verilog-A
model say so, and so do the few that come from earlier runs.

1 Description and features
==========================

A photodiode on ``in`` sees the dynamic load of eight inverter units on
the regulated rail ``vdl``, each driven by an npn13G2 emitter follower,
after the negative current-feedback receiver of Vilches et al.
("Monolithic Large-Signal Transimpedance Amplifier for Use in
Multi-Gigabit, Short-Range Optoelectronic Interconnect Applications",
IEEE Transactions on Circuits and Systems II, section II). The inverter's
output is tied to the input with no feedback resistor, so the input sees
about 1/gm and no Miller term, and the follower hides the inverter's gate
capacitance. Each follower's collector is held about 0.1 V above ``in``
by an nMOS cascode in an isolated p-well, so Vce is one Vbe and a little
more at every corner and through wake-up.

A replica of one unit, with its own input ``inr``, sets the slicer's
reference ``er`` and the cascodes' gate, so the data are sliced against
the replica's emitter and never against an inverter threshold. A
threshold sink of 25 uA a step takes half the peak photocurrent from
``in``, so the decision is made at zero net input current.

The slicer compares ``e`` with ``er``. Its drawn input pair, two pMOS
of 34u/0.45u on a 0.5 mA tail, feeds two resistor-loaded nMOS pairs
and a converting stage whose output rests on the trip point of a
self-biased copy of the driver's first inverter. A tapered inverter
chain drives ``dout``. In standby the core's inverters, the sink, the
slicer and the driver are off, the followers keep a trickle, the replica
holds ``in`` through a 50 kohm switch, and a clamp referred to ``inr``
takes any photocurrent. One RC delay in the bias block orders every
mode change: the core turns on with pd and off about 3 ns late, while
the hold, sink, slicer and driver do the opposite.

The main features are listed below.

- 1 Gb/s NRZ from a photodiode of 150 fF, threshold set by a three-bit
  code for 50 to 350 uA peak, judged on the transistors at 250 and
  350 uA.
- Full-swing CMOS output into 100 fF, held low in standby.
- 12.2 mW active at typical, under 400 uA standby at every corner.
- Valid data within 36.2 ns of en at 250 MHz, at every corner and phase
  of en.
- Supplies of 2.97 to 3.63 V and 1.08 to 1.32 V, -40 to 125 C.
- Verilog-A model of the core, fitted to the extracted front at each
  corner, for system simulation.

2 Block diagram
===============

The blocks and their connections are shown in the following diagram.

::

                 vdd 2.97..3.63 V                         vddl 1.08..1.32 V
 photodiode       +--------------+  e                     +------------+
 150 fF           |  dhavo_core  |------+                 | dhavo_seq  |<-- clk 250 MHz
 0..350 uA -> in -+->in  follower|      |  +-----------+  | SV         |<-- en, rst_n
              |   |  fb inverter |      +->|inp        |  +------------+
              +---+--fb   on vdl |         |  dhavo_   |     |pd     |rx_valid
              |   +--------------+         |  slicer   |--+  v       +-------->
              |<-- sink 0..175 uA      RC  |           |  | level shift
              |    (dhavo_bias, vdl)  +--->|inn        |  v
              |   +--------------+    |    +-----------+  dhavo_driver --> dout (100 fF)
              +---|hold       er |----+
                  | dhavo_replica|  (1/8 core, on in both modes)
                  +--------------+
 iref 50 uA --> dhavo_bias <-- 4 x dhavo_lvlshift <-- pd, thr[2:0] at vddl

dhavo_core and dhavo_replica are drawn together as dhavo_front, and the
slicer's input pair as dhavo_slicer_pair.

3 Pins
======

The pins of the analog macro dhavo_rx are listed in the following table.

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

The pins of the sequencer dhavo_seq are listed in the following table.
It runs on vddl and its pd drives the macro's pd.

========== ========= ===================================================
Pin        Direction Function
========== ========= ===================================================
clk        input     250 MHz clock
rst_n      input     asynchronous reset, low forces standby
en         input     wake request, asynchronous to clk
pd         output    power-down to dhavo_rx, first synchroniser stage
rx_valid   output    data valid, decoded from three registers
========== ========= ===================================================

The parameter WAKE_CYCLES (default 8, at least 2) sets the clock edges
from the first edge that samples en to rx_valid. rx_valid is a gate of
three register outputs, so it is synchronous to clk and must be sampled
on clk. When en drops for exactly one sampled edge after the count has
finished, two of its inputs change at the same edge in opposite
directions, and a synthesised netlist can then pulse rx_valid for the
skew between them.

4 Operating conditions
======================

The conditions under which the figures of this datasheet hold are
listed in the following table.

====================== ================= ===========================
Quantity               Range             Note
====================== ================= ===========================
vdd                    2.97 to 3.63 V
vddl                   1.08 to 1.32 V
Junction temperature   -40 to 125 C
iref                   50 uA             into the pin
Photocurrent           50 to 350 uA peak unipolar, NRZ, 100 ps edges
Photodiode capacitance 150 fF
Threshold code         half the peak     section 7
Load on dout           100 fF
clk                    250 MHz           sequencer
====================== ================= ===========================

The five corners of the specification are listed in the following
table. Slow corners pair ss transistors with worst-case-speed passives
and HBTs, fast corners ff with best-case ones.

========== ======= ======== ========= ======== ================
Corner     Process vdd (V)  vddl (V)  Temp (C) Passives and HBT
========== ======= ======== ========= ======== ================
typ        tt      3.30     1.20      27       typical
slow_cold  ss      2.97     1.08      -40      worst case
slow_hot   ss      2.97     1.08      125      worst case
fast_cold  ff      3.63     1.32      -40      best case
fast_hot   ff      3.63     1.32      125      best case
========== ======= ======== ========= ======== ================

5 Electrical characteristics
============================

The rows of the specification and of the project are listed in the
following table with their least, typical and greatest figures over the
five corners. Unless the source column says otherwise, every figure is
from the sign-off run named above, with the front and slicer pair
extracted and the other blocks as schematics ("extracted" below). A
row that the specification sets at one corner gives that figure alone.

============================================= ============= ====== ======= ======== ============================
Parameter                                     Limit         Least  Typical Greatest Source
============================================= ============= ====== ======= ======== ============================
Bit errors, PRBS7, 1 Gb/s, 250 uA p-p, 100 fF 0             0      0       0        extracted
Eye height (of vdd)                           at least 0.80 0.9971 0.9994  0.9995   extracted
Eye width (UI)                                at least 0.60 0.920  0.949   0.964    extracted
Duty-cycle distortion at dout (ps)            -80 to 80     14.1   28.9    45.0     extracted
Eye width at 2 Gb/s (UI), stretch             at least 0.5         0.496            extracted, typ only
Transimpedance (dBohm)                        at least 46   49.72  52.20   55.06    extracted
-3 dB bandwidth with the photodiode (GHz)     at least 1    1.13   1.52    2.02     extracted
Current-feedback loop phase margin (deg)      at least 50   73.4   76.2    78.2     extracted
Replica loop phase margin (deg)               at least 50   66.7   69.5    77.4     extracted
Rail regulator phase margin (deg)             at least 50   55.8   57.9    60.4     extracted
Offset, sigma of 30 samples (uA)              at most 25           12.9             extracted, typ only
Offset without mismatch (uA)                  -1.9 to 1.9   -0.65  0.95    1.75     extracted
rx_valid after en (ns)                        at most 40    36.14  36.15   36.18    extracted
Bit errors after rx_valid                     0             0      0       0        extracted
Standby current (uA)                          at most 500   331.8  343.8   361.3    extracted, limit at fast_hot
Active power at 1 Gb/s (mW)                   at most 20    10.18  12.24   14.91    extracted, limit at typ
npn Vce, standby through data (V)             0.5 to 1.5    0.541          1.151    extracted
Start-up settling (ns)                        at most 1000  372    425     570      extracted
Model bandwidth against the core's (%)        at most 15    1.17   1.28    1.86     model, extracted core
Wake time constant (ns)                       at most 24    5.98   8.60    13.18    fitted to extracted
Sequencer bench failures                      0                    0                RTL in Icarus
Unknown outputs after reset                   0                    0                RTL in Icarus
Setup slack, slow and fast, 5 % derate (ns)   at least 0           1.627            routed sequencer
Hold slack, slow and fast, 5 % derate (ns)    at least 0           0.123            routed sequencer
Routing violations                            0                    0                routed sequencer
============================================= ============= ====== ======= ======== ============================

The 2 Gb/s eye is a stretch row, printed and gating nothing, and it is
missed by 0.004 UI. It was 0.773 UI before the converting stage's
nMOS mirror was lengthened to 1 um to bring the offset without mismatch
within 1.9 uA at every corner, because that mirror's gates load the
folded path (design failures, note 25).

The project holds further rows of its own in signoff/dhavo.toml: the
dark wake at threshold code 7 and a lit standby with a second wake
(section 5.2), the operating point's headroom with and without mismatch
(section 5.1), the slicer's rest level and swing, the state after
start-up and the bits judged after rx_valid. Every one is met in the
same run.

5.1 Operating point
-------------------

The active operating point at the five corners is given in the following
table, with 125 uA into ``in`` and the sink at 125 uA (bench op,
core_loop for the inverter's own gain A, slicer_dc for the slicer and
driver alone). slicer_dc holds no part of the front end, and its
bandwidth is that of the slicer output against e less er at the decision
point with the driver as its load. The cascodes' Vsb is zero by
construction, since each sits in its own p-well tied to its source.

========================= ===== ========= ======== ========= ========
Quantity                  typ   slow_cold slow_hot fast_cold fast_hot
========================= ===== ========= ======== ========= ========
e (V)                     0.973 1.021     1.077    0.880     0.935
e less er (mV)            -0.3  -0.1      -0.2     -0.2      -0.5
in (V)                    1.750 1.871     1.761    1.717     1.598
vdl (V)                   2.236 2.388     2.362    2.122     2.100
vdd less vdl (V)          1.064 0.582     0.608    1.508     1.530
vdl less in (V)           0.486 0.518     0.601    0.405     0.503
collector (V)             1.848 1.874     1.818    1.803     1.738
Vce (V)                   0.875 0.854     0.741    0.923     0.804
cascode Vgs (V)           0.812 0.909     0.864    0.744     0.698
vdd less vcas (V)         0.640 0.187     0.288    1.083     1.194
inverter gain A           15.3  20.6      20.5     9.9       12.2
slicer gain               49.7  92.0      25.0     70.2      19.5
slicer swing (V)          1.96  1.94      1.60     1.93      1.54
rest less trip point (mV) -2.8  1.6       6.9      -7.4      -6.0
slicer bandwidth (GHz)    0.51  0.48      0.46     0.56      0.53
supply current (mA)       3.59  3.46      3.32     4.02      3.78
========================= ===== ========= ======== ========= ========

The inverter's pMOS works in a shallow linear region, as the
architecture expects. With the net input at zero the slicer sits at its
decision point, so the supply current here includes the first driver
inverter's crowbar current and is not that of data.

Mismatch moves the operating point by the amounts in the following
table, from 30 seeded samples at each of three corners (bench
op_mismatch). Every sample is held to the same limits as the nominal
operating point, and every sample met them.

======================= ========== ========== ==========
Figure, 30 samples      slow_cold  slow_hot   fast_cold
======================= ========== ========== ==========
Vce least (V)           0.835 (30) 0.719 (30) 0.897 (30)
Vce greatest (V)        0.878 (30) 0.767 (30) 0.965 (30)
Vce sigma (mV)          11.6 (30)  12.7 (30)  17.1 (30)
vdd less vdl least (V)  0.552 (30) 0.578 (30) 1.478 (30)
vdl less in least (V)   0.495 (30) 0.582 (30) 0.384 (30)
vdd less vcas least (V) 0.165 (30) 0.263 (30) 1.043 (30)
======================= ========== ========== ==========

5.2 Data, wake and standby at each corner
-----------------------------------------

rx_eye runs one PRBS7 period and ten bits at 1 Gb/s into 100 fF and
judges the last 127 bits. dcd_ps is the mean phase of the falling
crossings of vdd/2 at dout less that of the rising ones, each taken
against the bit grid, so a negative figure means that ones come out
narrower than zeros. rx_wake runs the whole circuit with the sequencer
in d_cosim from the standby operating point, with en 0.1 ns after a
clock edge, the slowest phase, and judges the 134 or 135 bits after
rx_valid. Vce is the least and greatest over core and replica, standby
through wake-up and data. startup ramps the supplies from zero in 1 us
in both modes, and its state error is the largest distance of er, inr,
vdl, vcas or vbn at the end of the run from the same node's operating
point. The figures are given in the following table.

======================== ====== ========= ======== ========= ========
Figure                   typ    slow_cold slow_hot fast_cold fast_hot
======================== ====== ========= ======== ========= ========
bit_errors (rx_eye)      0      0         0        0         0
eye_height_frac          0.9994 0.9994    0.9971   0.9995    0.9993
eye_width_ui             0.949  0.932     0.920    0.945     0.964
dcd_ps                   28.9   45.0      40.4     40.4      14.1
active_mw                12.24  10.58     10.18    14.91     14.16
wake_ns                  36.15  36.18     36.18    36.14     36.14
bit_errors (rx_wake)     0      0         0        0         0
judged_bits (rx_wake)    135    135       135      134       135
standby_ua               343.8  354.6     331.8    361.3     338.2
vce_min_v                0.626  0.550     0.541    0.663     0.601
vce_max_v                1.080  1.039     1.082    1.151     1.115
settle_ns (startup)      425    404       570      372       562
state_error_mv (startup) 0.008  0.005     0.005    0.006     0.010
offset_ua (nominal)      0.95   0.25      -0.65    1.05      1.75
======================== ====== ========= ======== ========= ========

rx_mode receives data, drops en while the input is lit, stays lit in
standby for 107 ns and wakes again, and its errors are counted after the
second rx_valid. rx_wake_dark stays dark until after rx_valid at
threshold code 7, with the light's peak at 350 uA. Their figures are
given in the following table.

======================= ===== ========= ======== ========= ========
Figure                  typ   slow_cold slow_hot fast_cold fast_hot
======================= ===== ========= ======== ========= ========
rx_mode bit_errors      0     0         0        0         0
rx_mode vce_min_v       0.626 0.550     0.541    0.663     0.601
rx_mode vce_max_v       1.080 1.039     1.082    1.151     1.115
rx_wake_dark bit_errors 0     0         0        0         0
rx_wake_dark vce_min_v  0.805 0.796     0.662    0.855     0.723
rx_wake_dark vce_max_v  1.127 1.050     1.136    1.150     1.184
======================= ===== ========= ======== ========= ========

The eyes at typ and slow_hot are shown below (rx_eye, same run).

.. image:: eye_typ.png

.. image:: eye_slow_hot.png

Transimpedance against frequency at the five corners is shown below
(core_ac, same run). It is e against er for 1 A into ``in`` with the
150 fF photodiode, because er is what the slicer compares against.

.. image:: zt_corners.png

6 Wake-up timing
================

The sequence from en to valid data is given in the following table,
for WAKE_CYCLES = 8 at 250 MHz.

========================================= =========================================
Event                                     Time
========================================= =========================================
en rises                                  0, any phase of clk
pd falls                                  at the first clk edge that samples en,
                                          at most 4 ns
core on, hold and sink follow             3 ns after pd (bias block's RC delay)
rx_valid rises                            8 clk edges after pd falls, at most 36 ns
                                          (rx_wake: 36.18 ns worst)
en falls                                  any phase
pd rises, rx_valid falls                  at the first clk edge that samples en low
========================================= =========================================

A wake-up at slow_cold from rx_wake (same run) is shown below, with en,
pd and rx_valid, e less er, and dout.

.. image:: wake_slow_cold.png

The sequencer's RTL is judged by a self-checking testbench in Icarus
(bench seq_bench, same run). It sweeps the rise of en over one clock
period in steps of 100 ps, applies en pulses shorter than a clock at
several widths and phases, drops en after every count value and raises
it again, asserts rst_n during a count, and runs at WAKE_CYCLES of 2, 8
and 15. It checks at every clock edge that pd falls at the first edge
that samples en, that rx_valid rises exactly WAKE_CYCLES edges later and
within WAKE_CYCLES + 1 periods of en (36 ns at the default), that
rx_valid falls no later than pd rises and is never high with pd, and
that a short pulse never raises rx_valid. A reset test starts with every
register unknown and counts outputs that are unknown at any clock edge
from the first one after rst_n falls. The figures are given in the
following table.

=============== ====== =====
Figure          Result Limit
=============== ====== =====
checks made     36375
failures        0      0
unknown_outputs 0      0
=============== ====== =====

The sequencer goes through the kit's stock OpenROAD flow (flow/run.sh,
bench seq_flow, same run) with an SDC of its own: a 4 ns clock, 1.6 ns
input and output budgets, a 5 % derate, and the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) standard-cell corners. Slack is from OpenSTA on
the routed netlist with its extracted parasitics, one corner at a time.
The figures are given in the following table.

================== ============ ==========
Figure             Result       Limit
================== ============ ==========
setup slack (ns)   1.627        at least 0
hold slack (ns)    0.123        at least 0
routing violations 0            0
die (um)           100 x 100
standard cells     26, and fill
================== ============ ==========

The die is set by the stock power grid's straps rather than by the 26
cells (design failures, note 26).

7 Threshold codes
=================

thr2 to thr0 set the threshold sink in steps of 25 uA, and the sink must
be half the peak photocurrent. The codes are given in the following
table.

==== ==== ==== ==== ========= =================
Code thr2 thr1 thr0 Sink (uA) Peak current (uA)
==== ==== ==== ==== ========= =================
0    0    0    0    0         not for data
1    0    0    1    25        50
2    0    1    0    50        100
3    0    1    1    75        150
4    1    0    0    100       200
5    1    0    1    125       250
6    1    1    0    150       300
7    1    1    1    175       350
==== ==== ==== ==== ========= =================

Every bench of the sign-off runs at code 5 with 250 uA peak, except
rx_wake_dark at code 7 with 350 uA.

8 Model
=======

model/dhavo_core.va is a behavioural model of the core for OpenVAF. It
takes the photocurrent into ``in`` and gives e less er at ``out``. The
current i is sensed on an input resistance rin of 1 ohm, because
OpenVAF collapses a zero-volt sense branch (design failures, note 27).
Its equations are

    p1 + dp1/dt / (2 pi f1) = zt i

    p2 + dp2/dt / (2 pi f2) = p1

    w + tau_wake dw/dt = (1 - tanh((pd - pd_mid) / pd_width)) / 2

    out = w vlim tanh(p2 / vlim)

so it has a transimpedance zt, two real poles f1 and f2, tanh limiting
at vlim, and a wake state w that relaxes towards 1 when pd is low and
towards 0 when pd is high. pd_mid is half of vddl and pd_width 50 mV.
The model has no offset term.

The model bench (bench model, python -m dhavo.model bench) runs the
extracted front in the core_ac circuit at each corner: its AC, a DC
sweep of the photocurrent from 0 to 500 uA with the sink at 125 uA,
and a dark wake from the standby operating point. zt is the response at
1 MHz. f1 and f2 are fitted to the complex response up to twice the
core's bandwidth, vlim to the DC sweep with its offset at zero net input
removed, and tau_wake is the time after pd falls at which the dark
e less er last leaves the band within 1/e of its final value, which a
first-order state reaches after exactly one time constant. The bench
then compiles the model, runs its AC and wake in ngspice from an ideal
current source, and compares the two -3 dB bandwidths. The fitted
parameters and the agreement are given in the following table (bench
model, same run).

===================== ===== ========= ======== ========= ========
Parameter             typ   slow_cold slow_hot fast_cold fast_hot
===================== ===== ========= ======== ========= ========
zt (dBohm)            52.20 51.18     55.06    49.72     53.66
f1 (GHz)              1.553 1.964     1.156    2.067     1.254
f2 (GHz)              7.784 7.901     5.753    9.571     6.464
fit_error (%)         1.18  1.26      1.29     1.23      1.22
vlim (mV)             396.2 388.9     570.6    310.7     447.7
tau_wake (ns)         8.60  13.18     10.59    9.00      5.98
core bandwidth (GHz)  1.516 1.893     1.127    2.012     1.225
model bandwidth (GHz) 1.497 1.858     1.114    1.979     1.210
bw_error (%)          1.28  1.86      1.17     1.63      1.18
===================== ===== ========= ======== ========= ========

fit_error is the rms relative error of the two-pole fit over its band,
and the model's own wake, measured as the core's, lies within 0.01 % of
tau_wake at every corner. vlim describes the compression over a net
input of -125 to +375 uA. A scratch sweep at typ kept the core nearly
linear to about 2.6 mA, where it clipped near 0.83 V.

Records too long for the sign-off run use the compiled model, with the
card that the model bench fitted at typ (``make model-records``,
2026-12-21, before the last sizing change of the slicer's converting
stage, which the model does not contain). Each record is one PRBS15 period from the all-ones state,
32777 bits at 1 Gb/s with 100 ps edges, of which the first ten are not
judged, and the decision is an ideal comparator of e less er against
zero. These figures come from the model and leave out the slicer and
driver, whose bandwidth and offset the transistor benches of section 5
include, so they bound what the core alone allows. The eye width against
peak current is given in the following table.

================= ===== ===== ===== ===== ===== ===== ===== ===== =====
Peak current (uA) 100   150   200   250   300   350   400   450   500
================= ===== ===== ===== ===== ===== ===== ===== ===== =====
Threshold code    2     3     4     5     6     7     7     7     7
Bit errors        0     0     0     0     0     0     0     0     0
Eye width (UI)    1.000 1.000 1.000 1.000 1.000 1.000 0.973 0.950 0.932
Opening (mV)      40.4  60.5  80.5  100.5 120.3 139.9 159.3 178.3 196.7
DCD (ps)          0     0     0     0     0     0     27.2  49.6  67.9
================= ===== ===== ===== ===== ===== ===== ===== ===== =====

Above 350 uA the sink stays at its largest code, 175 uA, so the decision
sits below the middle of the swing, ones widen, and the eye closes from
its edges. At the matching codes the model's poles settle well within
one bit, so its crossings do not spread.

9 Input-referred noise
======================

The noise figures are estimates from ngspice's small-signal .noise on
the core_ac circuit (bench core_noise, run by ``make noise`` with
signoff sim at each corner, 2026-12-21, extracted front and pair), with
the photodiode and the biased slicer as the core's loads. The bench is
not part of the sign-off run, since no row holds its figures. The noise
is taken at e less er against the current source on ``in``. The input-referred density is
the output density divided by the transimpedance at each frequency. The
rms current is the output noise integrated from 1 MHz to 30 GHz,
divided by the transimpedance at 10 MHz, so the core's own response
limits the band. The kit's rppd resistors make noise in .noise: a
scratch run of one 0.5u/38u rppd gave 17.9 nV/sqrt(Hz) at 10 MHz,
against 18.2 for an ideal 20 kohm. ngspice's devices are silent in a
transient, so no transient bench of this datasheet contains noise.

The figures at the five corners are given in the following table. The
worst corner is fast_cold, where the transimpedance is lowest.

================================ ==== ========= ======== ========= ========
Figure                           typ  slow_cold slow_hot fast_cold fast_hot
================================ ==== ========= ======== ========= ========
transimpedance at 10 MHz (ohm)   407  362       566      306       482
density at 100 MHz (pA/sqrt(Hz)) 20.8 19.5      20.6     20.9      22.3
density at 1 GHz (pA/sqrt(Hz))   11.6 11.1      12.1     12.0      12.2
rms current (nA)                 894  902       778      1000      876
ipk_ber (uA)                     12.6 12.7      10.9     14.1      12.3
================================ ==== ========= ======== ========= ========

ipk_ber is the peak current that a bit error ratio of 1e-12 needs with
a Gaussian tail (Q = 7.03) and no offset, 2 Q times the rms current. An
offset moves the decision off the middle of the swing. With the offset's
sigma of 12.9 uA at typ, a part three sigma out needs
about 2 (7.03 x 894 nA + 3 x 12.9 uA) =
90 uA peak. On this estimate code 2 (100 uA) keeps a little
margin, and code 1 (50 uA) serves only parts with a smaller offset.

10 Area and layout
==================

Two cells are drawn: dhavo_front, the core's eight units with the
replica's unit, and dhavo_slicer_pair, the slicer's first pMOS pair.
Each is a Magic Tcl script in layout/ that places the kit's device
generators (and the kit's own npn13G2 cell) and wires them by hand, and
``make layout`` writes their GDS. Both pass the kit's drc and lvs in
their own configurations (signoff/dhavo_front.toml and
signoff/dhavo_slicer_pair.toml, same run), and every bench of the
receiver simulates their extracted netlists, with capacitance only.

In dhavo_front each unit holds one npn13G2 follower, its inverter pMOS
and nMOS, the sink switch and the sink, all in one orientation. The
units stand in a five by five array, with the replica's unit at the
centre, the eight core units around it, and a ring of dummy units whose
MOS devices have every terminal on the substrate. The dummy units carry
no npn13G2. Each row of units has its own metal3 tracks, joined by
metal2 spines at the left, and the replica's nets leave on metal4
through the unit below it. The cascodes sit below the array, the core's
eight as one eight-finger device in one isolated p-well and the
replica's in a well of its own, each with a body tie on both sides. The
rail and ground switches, the trickle source, the hold, the standby
clamp and the replica's capacitor follow in one row.

dhavo_slicer_pair holds each pMOS of 34u in two units of two fingers
around a shared source. The units run dummy, a, b, b, a, dummy in one
n-well tied to the tail, so both devices share one centroid. Its
offset over 30 samples is 2.65 mV sigma (row pair_offset, 3.0 mV
at most, same run). The front's own configuration holds its
transimpedance in the core_ac circuit at 46 dBohm or more (row
front_transimpedance), and the least of the five corners is 49.72 dBohm
at fast_cold in the same run.

The areas and wiring capacitances are given in the following table. The
area is the cell's bounding box, the total wiring is pex's figure
wiring_fF, and a net's wiring is the sum of the extracted capacitors
between it and every other net (``python -m dhavo.netcap`` on the
netlist of ``signoff extract``, 2026-12-20, from the same scripts).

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
fb, which is in itself once the loop is closed. The bandwidth fell from
1.44 GHz at slow_hot on the schematic with its 20 fF estimate on ``in``
to 1.13 GHz on the extracted front. The layouts are shown below
(``make plots``).

.. image:: dhavo_front.png

.. image:: dhavo_slicer_pair.png

11 Crossings and long burst
===========================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow (``make crossing``, signoff sim on
benches/crossing.toml, 2026-12-20), on the schematic front before it
was drawn and with the earlier converting stage and driver sizes of the
slicer. They were not run again on the extracted front. The crossings
are listed in the following table.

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

Every figure meets the limit that holds it at the five corners. Only
these six benches were run at the first four crossings, and no
transient. slow_hot_x is the slicer's own crossing, where the first
outputs' rest level follows the fast resistors and the second stage's
Vgs the slow transistors. There slicer_dc gave a gain of 12.7, a swing
of 1.09 V and a rest level 5.7 mV above the trip point, and rx_eye gave
no bit error, an eye of 0.947 UI and dcd_ps of -19.4 (with the drawn
pair, 2026-12-20).

A burst of 750 bits after a wake is too long for the sign-off run and is
run by ``make burst`` at slow_hot and fast_cold. It was run once
(signoff sim on benches/burst.toml, 2026-12-20) on the schematic front
with the earlier slicer, and not again since. Its drifts compare the
means over the first and the last whole PRBS7 period after rx_valid.
The figures are given in the following table.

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

12 Bench times
==============

The minutes that each run took in the sign-off run are given in the
following table, from the first and last file times of its run folder,
so they include the post scripts. Every run uses one core, and the runs
of one sign-off share 8 cores. The spec check of signoff/dhavo.toml
took 1330 s of wall time and its three planted faults 253 s, and the
whole ``.ci/run`` about 28 minutes.

============== ==== ========= ======== ========= ======== =======================
Bench          typ  slow_cold slow_hot fast_cold fast_hot Samples
============== ==== ========= ======== ========= ======== =======================
core_ac        0.11 0.18      0.13     0.17      0.12
core_loop      0.19 0.26      0.19     0.27      0.19
model          2.04 2.48      2.01     2.27      1.97
offset                                                    30 samples, 14.5 in all
offset_nominal 0.51 0.68      0.72     0.67      0.65
op             0.11 0.14      0.12     0.16      0.14
op_mismatch                                               90 samples, 10.4 in all
rail_loop      0.34 0.43      0.38     0.38      0.43
replica_loop   0.33 0.45      0.40     0.39      0.35
rx_eye         4.00 4.15      4.09     4.05      3.97
rx_eye_2g      4.19
rx_mode        7.45 7.68      7.34     7.44      7.20
rx_wake        6.96 6.96      6.38     7.08      6.68
rx_wake_dark   3.02 2.99      3.07     3.17      2.97
seq_bench      0.01
seq_flow       2.09
slicer_dc      0.11 0.16      0.12     0.14      0.11
startup        2.38 2.59      2.62     2.72      2.52
============== ==== ========= ======== ========= ======== =======================

13 What was not run
===================

The following were not run, or were run on an earlier state of the
design, as the sections above say:

- The crossings and the 750-bit burst on the extracted front and with
  the present slicer and driver sizes (section 11).
- Extraction of resistance. The drawn cells are extracted with
  capacitance only, since Magic extracts no inductance and the wiring's
  resistance was not judged.
- The bias, the rest of the slicer, the driver and the level shifters
  are not drawn, and run as schematics with estimated wire loads.
- The flow's own KLayout DRC and LVS of the sequencer, and a timing run
  of the routed sequencer with signoff's own timer. The sequencer's
  rows rest on the stock flow and OpenSTA.
- Noise in a transient. ngspice's devices are silent there, so the
  noise figures of section 9 are estimates from .noise.
- The model's records include no slicer, driver or offset (section 8).
