==========================================
Dhavo optical receiver front end datasheet
==========================================

Dhavo is a hard-macro optical receiver front end in IHP SG13G2. It
turns a photodiode's current into full-swing CMOS data at 1 Gb/s on a
100 fF load, rests between bursts in a standby of a few hundred
microamperes, and gives valid data again within 40 ns of the request to
wake. For long idle periods a sleep mode turns the whole macro off. A
small sequencer in SystemVerilog orders the wake-up and the exit from
sleep and tells the host when the data are valid.

Every figure below names its source and its run. The main run is the
sign-off of ``.ci/run`` in a fresh clone of the repository at commit
54a3b69 (``signoff run`` on every configuration, 2026-12-22). In that
run every block (dhavo_front, dhavo_bias, dhavo_slicer with its pair,
dhavo_driver and dhavo_lvlshift) is simulated from its extracted
layout, and the macro's own rows from the whole drawn macro's
extraction (section 10). Figures of the Verilog-A model say so, and so
do the few that come from earlier runs.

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

In sleep the bias opens iref with a series switch and puts every gate
line at its off rail, so the macro draws only leakage. The clamp is
armed with its gate at vss, so a lit input is held low. Each
follower's collector is tied to its emitter and each emitter to its
base, so no collector can drift up through its well's junction. On
leaving sleep the eight switched feed-forward sources charge vdl until
a copy of the
regulator's error current shows it at its reference, and the pass gate
and the clamp's gate are preset, so the exit takes under 1066 ns rather
than the rail loop's slew time of 1.5 to 2 us. While vdl charges, each
follower's emitter is tied to its base, so that neither conducts before
its collector can be held, and a lit input's current goes to the clamp.
The sequencer holds pd high for SLEEP_CYCLES clock edges meanwhile.

The main features are listed below.

- 1 Gb/s NRZ from a photodiode of 150 fF, threshold set by a three-bit
  code at half the peak, judged on the transistors at 250 and 350 uA
  peak. At 50 uA peak (code 1) the eye loses bits at the hot corners.
- Full-swing CMOS output into 100 fF, held low in standby.
- 12.7 mW active at typical, under 400 uA standby at every corner, and
  under 1 uA in sleep.
- Valid data within 32.2 ns of en at 250 MHz, at every corner and phase
  of en, with one count of margin.
- Back from sleep to standby within 1066 ns with mismatch, and the
  sequencer holds en off for 1600 ns.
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
 0..350 uA -> in -+->in  follower|      |  +-----------+  | SV         |<-- en, rst_n, sleep
              |   |  fb inverter |      +->|inp        |  +------------+
              +---+--fb   on vdl |         |  dhavo_   |     |pd     |rx_valid
              |   +--------------+         |  slicer   |--+  v       +-------->
              |<-- sink 0..175 uA      RC  |           |  | level shift
              |    (dhavo_bias, vdl)  +--->|inn        |  v
              |   +--------------+    |    +-----------+  dhavo_driver --> dout (100 fF)
              +---|hold       er |----+
                  | dhavo_replica|  (1/8 core, on in both modes)
                  +--------------+
 iref 50 uA --> dhavo_bias <-- 5 x dhavo_lvlshift <-- pd, sleep, thr[2:0] at vddl

dhavo_core and dhavo_replica are drawn together as dhavo_front, the
slicer places its drawn input pair dhavo_slicer_pair, and the top
dhavo_rx places every block (section 10).

3 Pins
======

The pins of the analog macro dhavo_rx are listed in the following table.
Their places on the macro's edges are given in section 10.2.

====== ========= =========== ==============================================
Pin    Direction Domain      Function
====== ========= =========== ==============================================
vdd    supply    2.97-3.63 V analog, slicer and driver supply
vddl   supply    1.08-1.32 V control pins and level-shifter inputs
vss    ground
in     input     analog      photodiode anode, photocurrent into the pin
iref   input     analog      reference current, 50 uA into the pin
pd     input     vddl        power-down, high for standby
sleep  input     vddl        sleep, high turns the whole macro off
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
sleep      input     asynchronous sleep, high forces standby at once
en         input     wake request, asynchronous to clk
pd         output    power-down to dhavo_rx, first synchroniser stage
rx_valid   output    data valid, the AND of two registers
========== ========= ===================================================

The host drives the macro's sleep pin and the sequencer's sleep input
from one signal. The sequencer's parameters are listed in the following
table. Both defaults are set by one line each at the top of
rtl/dhavo_seq.sv.

============ ======= ====================================================
Parameter    Default Meaning
============ ======= ====================================================
WAKE_CYCLES  7       clk edges from the first edge that samples en to
                     rx_valid, at least 2
SLEEP_CYCLES 400     clk edges from the first edge that samples sleep low
                     to the first edge that may sample en, at least 2
============ ======= ====================================================

rx_valid is the AND of two registers that sample the same request (en,
once the sleep exit count has run out), so its inputs change only
together and in the same direction, and it cannot pulse. It is
synchronous to clk and falls at the edge where pd rises. A reset clears
the sleep exit count, so a sleep released while rst_n is low is
followed by no exit count, and the host must then keep en low for
SLEEP_CYCLES edges itself.

4 Operating conditions
======================

The conditions under which the figures of this datasheet hold are
listed in the following table.

====================== ================== ===================================================
Quantity               Range              Note
====================== ================== ===================================================
vdd                    2.97 to 3.63 V
vddl                   1.08 to 1.32 V
Junction temperature   -40 to 125 C
iref                   50 uA, 45 to 55    into the pin, see below
Photocurrent           250 to 350 uA peak unipolar, NRZ, 100 ps edges; judged on the
                                          transistors, and 50 uA (code 1) fails at the hot
                                          corners
Photodiode capacitance 150 fF
Threshold code         half the peak      section 7
Load on dout           100 fF
clk                    250 MHz            sequencer
====================== ================== ===================================================

The rows of the specification for the eye, bandwidth and wake hold with
iref 10 % low and high (``make iref-range``, rx_eye, core_ac and
rx_wake at slow_hot and fast_cold with 45 and 55 uA, 2026-12-21,
extracted front and pair), as the following table shows. At 55 uA the
standby current at fast_cold passes the project's own 400 uA, and at
45 uA the duty-cycle distortion at both corners passes the project's own
80 ps. Both rows hold at 50 uA.

==================== ============ ============ ============ ============
Figure               slow_hot 45  slow_hot 55  fast_cold 45 fast_cold 55
==================== ============ ============ ============ ============
bit errors (rx_eye)  0            0            0            0
eye width (UI)       0.867        0.922        0.898        0.970
eye height (of vdd)  0.9976       0.9961       0.9995       0.9994
dcd (ps)             94.0         -46.4        88.7         -19.9
bandwidth (GHz)      1.112        1.152        2.005        2.064
transimpedance (dBo) 55.28        54.89        49.94        49.53
wake (ns)            32.18        32.18        32.14        32.14
bit errors (rx_wake) 0            0            0            0
standby (uA)         310.7        375.0        339.0        410.7
npn Vce least (V)    0.623        0.604        0.754        0.765
==================== ============ ============ ============ ============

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
from the sign-off run named above, with every block extracted
("extracted" below). A row that the specification sets at one corner
gives that figure alone. The standby current is that of the vdd and
vddl pins, without the 50 uA into iref.

============================================= ============= ====== ======= ======== ============================
Parameter                                     Limit         Least  Typical Greatest Source
============================================= ============= ====== ======= ======== ============================
Bit errors, PRBS7, 1 Gb/s, 250 uA p-p, 100 fF 0             0      0       0        extracted
Eye height (of vdd)                           at least 0.80 0.9986 0.9994  0.9995   extracted
Eye width (UI)                                at least 0.60 0.891  0.947   0.949    extracted
Duty-cycle distortion at dout (ps)            -80 to 80     23.5   23.5    53.7     extracted
Eye width at 2 Gb/s (UI), stretch             at least 0.5         0.435            extracted, typ only, missed
Bit errors at 2 Gb/s                          0             0      15      21       extracted, missed
Transimpedance (dBohm)                        at least 46   48.52  50.81   53.40    extracted
-3 dB bandwidth with the photodiode (GHz)     at least 1.25 1.49   1.93    2.52     extracted
Current-feedback loop phase margin (deg)      at least 50   75.2   78.6    82.9     extracted
Replica loop phase margin (deg)               at least 50   68.2   68.7    74.9     extracted
Rail regulator phase margin (deg)             at least 60   71.0   72.4    73.9     extracted
Offset, sigma of 30 samples (uA)              at most 25           17.6             extracted, typ only
Offset without mismatch (uA)                  -1.9 to 1.9   -1.75  -0.25   0.25     extracted
rx_valid after en (ns)                        at most 32.5  32.14  32.17   32.20    extracted
Bit errors after rx_valid                     0             0      0       0        extracted
Standby current (uA)                          at most 400   349.3  356.5   366.8    extracted, 500 at fast_hot
Active power at 1 Gb/s (mW)                   at most 20    10.67  12.70   15.25    extracted, limit at typ
npn Vce, standby through data (V)             0.55 to 1.5   0.629          1.251    extracted
Start-up settling (ns)                        at most 1000  217    217     701      extracted
Sleep current, dark or lit (uA)               at most 5     0.002  0.003   0.170    extracted
Exit from sleep to standby (ns)               at most 853   482            833      extracted, typ not run
npn Vce after sleep (V)                       0.5 to 1.5    0.565          1.391    extracted
in above vdd, sleep rising lit (V)            at most 0.3   -1.178         -1.082   extracted, slow corners
Model bandwidth against the core's (%)        at most 15    1.59   1.59    2.16     model, extracted core
Wake time constant (ns)                       at most 24    6.40   8.91    13.76    fitted to extracted
Sequencer bench failures                      0                    0                RTL in Icarus
Unknown outputs after reset                   0                    0                RTL in Icarus
Routed sequencer bench failures               0                    0                routed netlist in Icarus
Setup slack, slow and fast, 5 % derate (ns)   at least 0           1.589            routed sequencer
Hold slack, slow and fast, 5 % derate (ns)    at least 0           0.127            routed sequencer
Routing violations                            0                    0                routed sequencer
============================================= ============= ====== ======= ======== ============================

The limits of 1.25 GHz, 60 deg, 32.5 ns, 400 uA, 0.55 V and 853 ns are
the project's own, 20 % or more inside those of the specification,
which are 1 GHz, 50 deg, 40 ns, 500 uA at fast_hot and 0.5 V, and of
the project's exit row, 1066 ns. The 2 Gb/s eye is closed on the
extracted slicer: it loses an isolated one after six zeros at every
corner but fast_cold (4 to 21 errors), and its width at typ is
0.435 UI against the specification's stretch row of 0.5 UI and the
project's 0.6 UI. Its first stages give 0.28 to 0.48 GHz on the
extraction against 0.35 to 0.61 GHz on the schematic with estimated
wiring, because nodes that swing opposite ways couple across the
cell's tracks. The rows stand in signoff/pending (design failures,
notes 29, 30 and 51).
The sleep rows are the project's own, judged on short decks without the
sequencer (section 6).

The project holds further rows of its own in signoff/dhavo.toml: the
dark wake at threshold code 7 and a lit standby with a second wake
(section 5.2), the operating point's headroom with and without mismatch,
and with mismatch 20 % inside its rows at slow_cold (section 5.1), the
slicer's rest level and swing, the state after start-up, the bits
judged after rx_valid, and the sleep exit under mismatch (section 6).
Every one is met in the same run. To hold the CI within its time, the
lit rewake and the dark wake run at slow_cold, slow_hot and fast_hot,
the sleep exit at every corner but typ, and a sleep raised during lit
data at the slow corners, which bound them on every run of the five
corners, and the configuration gives each reason.

5.1 Operating point
-------------------

The active operating point at the five corners is given in the following
table, with 125 uA into ``in`` and the sink at 125 uA (bench op;
core_loop, at 130 uA, for the inverter's own gain A; slicer_dc for the
slicer and driver alone). slicer_dc holds no part of the front end, and its
bandwidth is that of the slicer output against e less er at the decision
point with the driver as its load. The cascodes' Vsb is zero by
construction, since each sits in its own p-well tied to its source.

========================= ===== ========= ======== ========= ========
Quantity                  typ   slow_cold slow_hot fast_cold fast_hot
========================= ===== ========= ======== ========= ========
e (V)                     0.935 0.987     1.033    0.841     0.887
e less er (mV)            0.0   0.0       0.4      -0.1      0.0
in (V)                    1.712 1.837     1.717    1.679     1.551
vdl (V)                   2.128 2.283     2.245    2.010     1.975
vdd less vdl (V)          1.172 0.687     0.725    1.620     1.655
vdl less in (V)           0.416 0.447     0.528    0.331     0.424
collector (V)             1.812 1.853     1.788    1.765     1.694
Vce (V)                   0.876 0.866     0.755    0.924     0.806
cascode Vgs (V)           0.811 0.907     0.865    0.742     0.698
vdd less vcas (V)         0.677 0.210     0.317    1.124     1.238
inverter gain A           15.6  20.2      20.9     9.9       12.4
slicer gain               55.4  107.4     24.5     80.3      21.2
slicer swing (V)          2.10  2.06      1.60     2.11      1.64
rest less trip point (mV) 1.2   4.2       1.9      -1.5      -3.0
slicer bandwidth (GHz)    0.41  0.37      0.36     0.28      0.48
supply current (mA)       3.83  3.59      3.46     4.28      4.63
========================= ===== ========= ======== ========= ========

The inverter's pMOS works in a shallow linear region, as the
architecture expects. With the net input at zero the slicer sits at its
decision point, so the supply current here includes the driver's
crowbar current and is not that of data. At fast_hot the whole driver
chain rests near mid-rail there, which adds some 0.7 mA.

Mismatch moves the operating point by the amounts in the following
table, from 30 seeded samples at each of three corners (bench
op_mismatch). Every sample is held to the same limits as the nominal
operating point, and every sample met them. At slow_cold vdd less vdl
and vdd less vcas are also held 20 % inside their rows, at 0.6 and
0.18 V. The rail switches of the core, the replica and the rail's
reference are sized for that, since their drop of 20 to 80 mV comes
out of both.

======================= ========== ========== ==========
Figure, 30 samples      slow_cold  slow_hot   fast_cold
======================= ========== ========== ==========
Vce least (V)           0.846 (30) 0.733 (30) 0.893 (30)
Vce greatest (V)        0.888 (30) 0.776 (30) 0.956 (30)
vdd less vdl least (V)  0.657 (30) 0.696 (30) 1.591 (30)
vdl less in least (V)   0.422 (30) 0.503 (30) 0.309 (30)
vdd less vcas least (V) 0.193 (30) 0.301 (30) 1.098 (30)
======================= ========== ========== ==========

5.2 Data, wake and standby at each corner
-----------------------------------------

rx_eye runs one PRBS7 period and ten bits at 1 Gb/s into 100 fF and
judges the last 127 bits. dcd_ps is the mean phase of the falling
crossings of vdd/2 at dout less that of the rising ones, each taken
against the bit grid, so a negative figure means that ones come out
narrower than zeros. rx_wake runs the whole circuit with the sequencer
in d_cosim from the standby operating point, with en 0.1 ns after a
clock edge, the slowest phase, and judges the 138 or 139 bits after
rx_valid. rx_eye_2g is rx_eye at 2 Gb/s. Vce is the least and
greatest over core and replica, standby through wake-up and data. These
benches allow steps of up to 40 ps (20 ps at 2 Gb/s) with a relative
tolerance of 1e-3, against which each deck compares the finer settings.
startup ramps the supplies from zero in 1 us in both modes and runs
2 us past the ramp, and its state error is the largest distance of er, inr,
vdl, vcas or vbn at the end of the run from the same node's operating
point. The figures are given in the following table.

======================== ====== ========= ======== ========= ========
Figure                   typ    slow_cold slow_hot fast_cold fast_hot
======================== ====== ========= ======== ========= ========
bit_errors (rx_eye)      0      0         0        0         0
eye_height_frac          0.9994 0.9994    0.9986   0.9995    0.9994
eye_width_ui             0.947  0.945     0.892    0.950     0.926
dcd_ps                   23.5   25.8      53.7     31.6      37.2
active_mw                12.70  10.92     10.67    15.25     14.69
bit_errors (rx_eye_2g)   15     4         21       0         21
eye_width_ui (rx_eye_2g) 0.435  0.286     0.513    0.767     0.654
wake_ns                  32.17  32.20     32.20    32.14     32.16
bit_errors (rx_wake)     0      0         0        0         0
judged_bits (rx_wake)    139    139       139      138       139
standby_ua               356.5  362.5     349.3    366.8     353.9
vce_min_v                0.754  0.630     0.699    0.783     0.752
vce_max_v                1.187  1.060     1.165    1.205     1.251
settle_ns (startup)      217    387       305      381       701
state_error_mv (startup) 0.011  0.011     0.015    0.008     0.064
offset_ua (nominal)      -0.25  -0.25     -1.75    0.25      0.25
======================== ====== ========= ======== ========= ========

rx_mode receives data, drops en while the input is lit, stays lit in
standby for 107 ns and wakes again, and its errors are counted after the
second rx_valid. rx_wake_dark stays dark until after rx_valid at
threshold code 7, with the light's peak at 350 uA. Both run at the
three corners that bound them, and their figures are given in the
following table.

======================= ========= ======== ========
Figure                  slow_cold slow_hot fast_hot
======================= ========= ======== ========
rx_mode bit_errors      0         0        0
rx_mode vce_min_v       0.630     0.653    0.706
rx_mode vce_max_v       1.060     1.165    1.251
rx_wake_dark bit_errors 0         0        0
rx_wake_dark vce_min_v  0.817     0.699    0.757
rx_wake_dark vce_max_v  1.110     1.233    1.329
======================= ========= ======== ========

The eyes at typ and slow_hot are shown below (rx_eye, same run).

.. image:: eye_typ.png

.. image:: eye_slow_hot.png

Transimpedance against frequency at the five corners is shown below
(core_ac, same run). It is e against er for 1 A into ``in`` with the
150 fF photodiode, because er is what the slicer compares against.

.. image:: zt_corners.png

6 Wake-up and sleep timing
==========================

The sequence from en to valid data is given in the following table,
for WAKE_CYCLES = 7 at 250 MHz.

========================================= =========================================
Event                                     Time
========================================= =========================================
en rises                                  0, any phase of clk
pd falls                                  at the first clk edge that samples en,
                                          at most 4 ns
core on, hold and sink follow             3 ns after pd (bias block's RC delay)
rx_valid rises                            7 clk edges after pd falls, at most 32 ns
                                          (rx_wake: 32.20 ns worst)
en falls                                  any phase
pd rises, rx_valid falls                  at the first clk edge that samples en low
========================================= =========================================

The analog path gives correct bits well before the count ends. With the
sequencer built for a count of 6 (``make wake-count``, rx_wake at the
five corners, 2026-12-21, extracted front and pair, before the other
blocks were drawn), rx_valid rose 28.14 to 28.19 ns after en with no
bit error in the 142 or 143 bits judged at every corner, so the default
count had one count of margin. That record was not run again on the
drawn blocks.

The macro's modes are listed in the following table.

=============== ==================================== =========================== ==============
Block           Sleep (sleep = 1)                    Standby (pd = 1)            Active
=============== ==================================== =========================== ==============
bias            iref open, gate lines at their off   reference, gate lines and   on
                rails, vdl at vss                    vdl on, branches off
core            off, collectors tied to the emitters follower trickle            on
                and the emitters to in
replica         off, emitter at vss and tied to inr  on, hold closed             on, hold open
clamp           armed, gate at vss                   armed                       off
sink            off                                  off                         thr code
slicer, driver  off, dout low                        off, dout low               on
dhavo_seq       pd high and rx_valid low at once,    counts en                   counts en
                en ignored
=============== ==================================== =========================== ==============

The sequence into and out of sleep is given in the following table.

========================================= =========================================
Event                                     Time
========================================= =========================================
sleep rises                               any phase, clk may be stopped
pd rises, rx_valid falls                  at once, without a clock edge
macro off                                 within a level shifter's delay
sleep falls                               any phase
macro at its standby operating point      within 833 ns (slow_cold, sleep_exit),
                                          950 ns over 10 mismatch samples
first clk edge that may sample en         SLEEP_CYCLES edges after the first edge
                                          that samples sleep low, at least 1600 ns
========================================= =========================================

The sleep rows are judged on short decks without the sequencer or data
(same run). sleep_current takes the vdd and vddl pins' current from a
transient in sleep, dark and with 250 uA into ``in``. sleep_exit lets
sleep fall with pd held high, dark and lit, and with 1 nA from vdd into
each collector in place of the wells' junctions, which the netlist
lacks. It gives the time after which every node of the bias, replica
and slicer lines stays within 10 mV of its standby operating point, the
npn Vce in sleep and, after it, from the moment each follower carries
1 uA of emitter current, and the peak vdd current after sleep with the
time it spends above 2 mA. The emitter current is read by a bench-side
copy of each follower, whose terminals follow the follower's own nodes,
and a follower counts as carrying current from the first sample with
1 uA and 0.3 V of forward bias, which keeps the copy's junction charge
on the sleep edge out. sleep_exit_dark repeats the dark exit alone for
mismatch samples. sleep_lit raises sleep during lit data with pd
following it. The figures are given in the following table, the first
current in ns after sleep falls, dark and lit. The exit runs at every
corner but typ, and a sleep raised during lit data at the slow corners.

================================ ======== ========= ======== ========= ========
Figure                           typ      slow_cold slow_hot fast_cold fast_hot
================================ ======== ========= ======== ========= ========
sleep current, dark (uA)         0.0029   0.0023    0.0143   0.0033    0.1697
sleep current, lit (uA)          0.0029   0.0023    0.0135   0.0033    0.1580
exit to standby, dark (ns)                833       759      576       435
exit to standby, lit (ns)                 803       723      560       482
Vce in sleep (mV)                         0.004     0.003    0.002     0.020
first current, core (ns)                  268, 275  291, 282 170, 180  191, 190
first current, replica (ns)               261, 257  284, 266 168, 164  187, 176
Vce after sleep, dark, least (V)          0.741     0.569    0.829     0.678
Vce after sleep, lit, least (V)           0.672     0.565    0.816     0.680
Vce after sleep, most (V)                 1.330     1.390    1.361     1.343
in above vdd, lit (V)                     -1.083    -1.178
================================ ======== ========= ======== ========= ========

Under mismatch the dark exit at slow_cold settled in 714 to 950 ns
over the 10 samples of the same run (sleep_exit_dark, row
sleep_exit_settle_mismatch at 1066 ns), with every follower's Vce
within 0.715 to 1.351 V. vcl is the last node, as its preset leaves it
off by some tens of millivolts and it relaxes through its offset
resistor into 5 pF (design failures, notes 42 and 50). On the extracted
bias the exit is about 200 ns slower than on its schematic, and
SLEEP_CYCLES is 400 (1600 ns), set from the slowest of these exits with
half as much again. The 30-sample record of ``make sleep-records`` (422
to 818 ns at slow_cold and 445 to 549 ns at fast_hot, 2026-12-21, at
commit dc1faed) was taken before the bias was drawn and was not run
again.

The vdd current on a power-up and on a sleep exit is what an
integrator sizes the supply's decoupling for. Both end in the same
event, because the level shifters power up with sleep high: the eight
core units' feed-forward sources charge vdl while chg is set. The
power-up deck (``make sleep-records``, signoff sim on
benches/sleep.toml, 2026-12-21, at commit dc1faed, extracted front and
pair) ramps vdd in 1 us with vddl at zero, then vddl in 1 us, with pd
held high and sleep low, and takes the vdd pin's own current. Its peak is taken over 1 ns, because the instant's peak is
a spike of some 100 ps, as the level shifters switch, whose height
follows the integration method. The excess charge is what the pin
draws above its final standby current once vddl starts to ramp. The
sleep exit's figures are those of sleep_exit above, at the supply
source behind its 0.5 ohm and 20 pF. The figures are given in the
following table.

============================ ===== ========= ======== ========= ========
Figure                       typ   slow_cold slow_hot fast_cold fast_hot
============================ ===== ========= ======== ========= ========
power-up spike (mA)          4.48  3.59      2.66     6.59      5.06
power-up peak over 1 ns (mA) 1.20  1.09      1.07     1.61      1.51
power-up peak at (us)        1.70  2.04      2.02     1.61      1.59
power-up above 2 mA (ns)     0.2   0.1       0.2      0.3       0.2
power-up charge (pC)         154   188       166      143       120
standby after power-up (uA)  355.4 367.6     343.7    372.0     347.7
exit peak, dark (mA)               1.48      1.23     2.93      2.08
exit peak, lit (mA)                1.48      1.22     2.93      2.09
exit above 2 mA, dark (ns)         0.0       0.0      0.3       0.1
exit above 2 mA, lit (ns)          0.0       0.0      0.3       0.1
============================ ===== ========= ======== ========= ========

The peak over 1 ns stays under 1.7 mA and the spike under 6.6 mA
(fast_cold), the exit's peak under 3.0 mA, and the pin spends at most
0.3 ns above 2 mA. The charge
drawn above standby is 120 to 190 pC. Supplied by the decoupling
alone, it would take 10 nF on vdd down by under 20 mV. The power-up
rows come from the record named above, taken before the bias was
drawn, and were not run again; the exit rows come from the CI run on
the extracted blocks.

A wake-up at slow_cold from rx_wake (same run) is shown below, with en,
pd and rx_valid, e less er, and dout.

.. image:: wake_slow_cold.png

The sequencer's RTL is judged by a self-checking testbench in Icarus
(bench seq_bench, same run) against a reference model at every clock
edge. It sweeps the rise of en over one clock period in steps of
100 ps, applies en pulses shorter than a clock, drops en after every
count value and raises it again, asserts rst_n during a count, raises
sleep after every edge of a wake, with clk stopped and in every order
with rst_n and en, and releases sleep at three phases with en sampled
before, at and after the end of the exit count. It checks that pd falls
at the first edge that samples a permitted en, that rx_valid rises
exactly WAKE_CYCLES edges later and falls no later than pd rises, that
sleep sets pd and clears rx_valid at once, that en is let through
exactly SLEEP_CYCLES edges after sleep is released, and at every time
step that no two inputs of rx_valid's gate change in opposite
directions. It runs at the defaults and at WAKE_CYCLES of 2, 8 and 15
and SLEEP_CYCLES of 2 and 3. A reset test starts with every register
and sleep unknown and counts outputs that are unknown at any clock edge
from the first one after rst_n falls. The figures are given in the
following table.

=============== ======== =====
Figure          Result   Limit
=============== ======== =====
checks made     338374
failures        0        0
unknown_outputs 0        0
=============== ======== =====

The sequencer goes through the kit's stock OpenROAD flow (flow/run.sh,
bench seq_flow, same run) with an SDC of its own: a 4 ns clock, 1.6 ns
input and output budgets, a 5 % derate, and the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) standard-cell corners. sleep and rst_n are
timed for their release. Slack is from OpenSTA on the routed netlist
with its extracted parasitics, one corner at a time. The routed netlist
then runs both testbenches in Icarus with the kit's standard-cell
models (flow/netlist_sim.py), whose cells carry no delay, so a pair of
gate inputs that change in opposite directions shows in one time step.
Icarus cannot read the flip-flop models' edge-sensitive specify paths,
so the script runs a copy without those 68 zero-delay paths (design
failures, note 32). The figures are given in the following table.

====================== ============ ==========
Figure                 Result       Limit
====================== ============ ==========
setup slack (ns)       1.548          at least 0
hold slack (ns)        0.125           at least 0
routing violations     0            0
netlist checks made    71622
netlist failures       0            0
netlist unknown output 0            0
die (um)               100 x 100
standard cells         87, and fill
====================== ============ ==========

The die is set by the stock power grid's straps rather than by the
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
extracted front in the core_ac circuit, with the other blocks from
their schematics, at each corner: its AC, a DC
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
zt (dBohm)            50.83 49.70     53.95    48.48     52.36
f1 (GHz)              2.313 3.362     2.079    3.039     1.832
f2 (GHz)              4.846 4.524     2.366    6.102     4.003
fit_error (%)         1.31  1.45      1.50     1.58      1.48
vlim (mV)             318.7 311.6     390.5    253.3     355.8
tau_wake (ns)         8.91  13.76     11.25    10.19     6.40
core bandwidth (GHz)  1.991 2.512     1.455    2.597     1.598
model bandwidth (GHz) 1.960 2.470     1.423    2.547     1.568
bw_error (%)          1.59  1.69      2.16     1.90      1.89
===================== ===== ========= ======== ========= ========

The model bench's reference current source has a diode clamp to
0.65 V below its supply, because with a bare source its operating
points stalled on the gate generator's diode npn, the device of design
failures 15 and 37. slicer_dc has the same clamp. At slow_hot the clamp takes part of the 50 uA, so the core's
figures there differ from core_ac's (1.455 against 1.498 GHz), and the
model is fitted to the core as the bench sees it.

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
signoff sim at each corner, 2026-12-21, at commit dc1faed, extracted front and pair), with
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
transimpedance at 10 MHz (ohm)   348  306       472      266       415
density at 100 MHz (pA/sqrt(Hz)) 22.1 20.9      21.9     22.1      23.6
density at 1 GHz (pA/sqrt(Hz))   11.5 11.2      12.3     11.7      12.2
rms current (nA)                 935  960       824      1039      905
ipk_ber (uA)                     13.1 13.5      11.6     14.6      12.7
================================ ==== ========= ======== ========= ========

ipk_ber is the peak current that a bit error ratio of 1e-12 needs with
a Gaussian tail (Q = 7.03) and no offset, 2 Q times the rms current. An
offset moves the decision off the middle of the swing. With the offset's
sigma of 17.6 uA at typ (bench offset, same run as section 5), a part
three sigma out needs about 2 (7.03 x 935 nA + 3 x 17.6 uA) =
119 uA peak. On this estimate code 3 (150 uA) and the codes above it
serve every part to three sigma. Codes 1 and 2 (50 and 100 uA) serve
only parts whose offset is smaller, at code 2 those within about
2.5 sigma. Code 1 at 50 uA loses bits at the hot corners even with no
offset. rx_eye on the whole extracted macro with the light at 50 uA
peak, code 1 and no mismatch (scratch runs at commit 58e0c95,
2026-12-22) gave 10 bit errors at slow_hot and 8 at fast_hot, and none
at typ and the cold corners, with an eye of at least 0.90 UI there.

10 Area and layout
==================

The whole macro is drawn. Each block is one Magic Tcl script in layout/
that places the kit's device generators (and the kit's own npn13G2 cell)
with the matching that it needs and wires them by hand, and the top,
layout/dhavo_rx.tcl, places the blocks from their own port labels,
draws the straps between them and the pins on the macro's edge, and
writes the GDS and a LEF abstract. ``make layout`` builds them all.
Every block passes drc, lvs and pex in its own configuration, with one
row that the block alone decides, and the top passes drc, lvs, pex and
lef in signoff/dhavo_rx.toml (CI run named above). Extraction is of
capacitance only.

The blocks, their areas and their own rows are given in the following
table. The area is the cell's bounding box, the wiring is pex's total
figure, and the row's figure is the worst over the five corners.

======================= ============= ===== ====== ======================================== ============
Cell                    Size (um)     Area  Wiring Own row                                  Worst
                                      (um2) (fF)
======================= ============= ===== ====== ======================================== ============
dhavo_front             129.7 x 123.3 16013 805    transimpedance at least 46 dBohm         48.48 dBohm
dhavo_slicer            96.5 x 108.2  10442 699    gain 14 to 160                           20.7 to 108
dhavo_slicer_pair       22.9 x 13.3   304   28.3   offset at most 3.0 mV sigma, typ         2.65 mV
dhavo_bias              270.8 x 104.5 28293 3266   rail loop phase margin at least 50 deg   71.1 deg
dhavo_driver            27.0 x 19.0   513   29.7   rise and fall into 100 fF at most 300 ps 220 ps
dhavo_lvlshift (five)   26.4 x 27.5   726   48.1   delay at most 2.0 ns                     1.54 ns
dhavo_rx, the macro     282.1 x 289.3 81612 5432   section 10.2
======================= ============= ===== ====== ======================================== ============

The blocks take 58,891 um2 of the macro's 81,612 um2 (0.082 mm2), whose
aim was 0.045 mm2. The bias's four large MIM capacitors (29 pF in all)
need 261 um side by side and set its width, and the channels between
the blocks and the empty corners above the bias take the rest.

10.1 Blocks
-----------

In dhavo_front each unit holds one npn13G2 follower, its inverter pMOS
and nMOS, the sink switch and the sink. The units stand in a five by
five array, with the replica's unit at the centre, the eight core units
around it, and a ring of dummy units whose MOS devices have every
terminal on the substrate. Each row of units has its own metal3 tracks,
but in and fb rise in each unit to thin metal5 tracks that join on
metal4 spines just left of the first core column, and in's bus is the
lowest below the array, with the hold and the clamp's switch under its
left end (design failures, note 44). The replica's nets leave on metal4
through the unit below it. The cascodes, the rail and ground switches,
the trickle source and the clamp follow in one row. in leaves on the
left, e and er on the right at the height of the slicer's inputs, and
the bias's nets drop to the bottom edge.

dhavo_slicer places the drawn pair's cell and draws its tail as one row
of 52 fingers with xref in the middle and a dummy at each end. Each
nMOS pair is dummy, a, b, b, a, dummy, and each pair of load resistors
is a, b, b, a between dummy resistors. dhavo_slicer_pair holds each pMOS
of 34u in two units of two fingers around a shared source, dummy, a, b,
b, a, dummy, in one n-well tied to the tail.

dhavo_bias places its devices in rows under the large MIM capacitors,
each row followed by a channel of metal3 tracks listed by hand, and
metal4 spines join a net's tracks and reach its pin. The rail feed's
nine units run dummy, four core units, the replica's unit, four core
units, dummy. The threshold sink's sources and the reference's two
units are interdigitated with dummies, and each bit's cascode, enable
and code switch form one chain beside the sink's track, so that the
nodes between them, which hang on ``in`` when a code is set, carry
under 2 fF each (design failures, note 48). The regulator's pair and
its mirror loads are each a, b, b, a with dummies. sink, e, er, c, cr
and inr stay out from under every capacitor.

dhavo_driver places its nMOS row, a channel and its pMOS row, with the
first inverter drawn as the slicer's rest-level copy is sized.
dhavo_lvlshift mirrors its latch, keepers and both buffer chains about
the cell's axis, and carries vddl, vdd and vss as rails across its
width, so that five instances sit side by side.

10.2 The macro
--------------

From the bottom edge, the top holds the control pins, the five level
shifters under the bias's control inputs, a channel, the bias, a wider
channel, and then the front at the ``in`` pin on the left edge, the
slicer, and the driver at the ``dout`` pin on the right edge. The
front's e and er leave side by side 1.4 um apart and run straight and
at equal length into the slicer's inputs. vdd and vss of the upper
blocks join those of the bias and the level shifters in a column on the
right, where the supply pins sit on the bottom edge. No capacitor lies
over in, fb or e: the bias's capacitors cover its own rows only, and
its quiet nets stay outside them. The top joins in to fb, inr to fbr
and vdl to the bias's sense input, which the blocks keep apart for the
loop benches.

The pins' places on the macro's edges, as the LEF gives them, are listed
in the following table (origin at the lower left corner, um).

====== ====== ====== ===================
Pin    Edge   Layer  Place
====== ====== ====== ===================
in     left   Metal3 y 190.45 to 190.75
dout   right  Metal3 y 236.5 to 237.5
pd     bottom Metal3 x 9.8 to 10.2
sleep  bottom Metal3 x 37.8 to 38.2
thr0   bottom Metal3 x 65.8 to 66.2
thr1   bottom Metal3 x 93.8 to 94.2
thr2   bottom Metal3 x 121.8 to 122.2
iref   bottom Metal4 x 70.35 to 70.65
vddl   bottom Metal4 x 271.1 to 273.1
vss    bottom Metal4 x 274.35 to 276.85
vdd    bottom Metal4 x 277.85 to 280.35
====== ====== ====== ===================

The wiring of the loop's and the slicer's nets in the top's extraction
is compared with the estimates that stood in for it before the blocks
were drawn in the following table. The whole net's figure is the sum
of the extracted capacitors between it and every other net
(``python -m dhavo.netcap``), and the top's own straps are that figure
less the blocks' own. fb is part of ``in`` in the macro. The top's old
estimates were the plain capacitors of its schematic, and the front's
old extraction is that of the sign-off run at dc1faed, before the front
was floorplanned again. e and er now also carry the slicer's and the
bias's own wiring, which the old figures left out.

===== =========== ============ ================ ==========
Net   Top's old   Front's old  Whole net in the Top's own
      estimate    extraction   top's extraction straps
      (fF)        (fF)         (fF)             (fF)
===== =========== ============ ================ ==========
in    20          88.0         87.1             6.0
fb                52.9         part of in
e     10          109.4        172.8            3.0
er    10          17.9         90.9             2.1
vdl   30          25.9         444.1            4.9
inr               33.4         102.1            6.2
===== =========== ============ ================ ==========

The front's own configuration holds its wiring on in and fb under the
floorplan's aims of 45 and 30 fF (rows front_in_wiring and
front_fb_wiring, python -m dhavo.netcap on its extraction): 42.6 and
25.9 fF. Of the 87 fF on in, 43 fF are the front's own in, 26 fF its fb and
16 fF the bias's sink. vdl carries 340 fF inside the bias, beside its
29 pF of decoupling. The loop benches, which open the loops in
dhavo_rx_open, carry the top's straps as plain capacitors, in's at
6.2 fF as an extraction before the bias's sink was drawn again gave it. The macro's
own rows are given in the following table (signoff/dhavo_rx.toml, CI
run named above), each at the corners that bound it on the blocks'
extractions.

=========================================== ============= ======== =========
Row, whole extracted macro                  Limit         slow_hot fast_cold
=========================================== ============= ======== =========
Bit errors, PRBS7 at 1 Gb/s, 250 uA p-p     0             0        0
Eye width (UI)                              at least 0.6  0.890    0.947
Eye height (of vdd)                         at least 0.8  0.9986   0.9995
Active power at 1 Gb/s (mW), printed                      10.68    15.26
rx_valid after en (ns)                      at most 40    32.21
Bit errors after rx_valid                   0             0
=========================================== ============= ======== =========

Standby of the whole macro at fast_hot is 353.9 uA against 500 uA
(rx_wake at fast_hot, same run), and the whole extracted macro's eye
and wake agree with those of the blocks' extractions (section 5.2) to
within 0.003 UI and 0.01 ns, since the top's straps add at most 6 fF
to any net of the loops.

10.3 Views
----------

The macro's views are listed in the following table. The ones under
build/ are written by the commands named and are not kept in the
repository.

==================== ========================================== =====================
View                 File                                       Written by
==================== ========================================== =====================
Schematics           spice/dhavo_rx.spice and one file a block  by hand
Layout scripts       layout/dhavo_*.tcl, layout/draw.tcl        by hand
GDS                  build/layout/dhavo_rx.gds and one a block  make layout
LEF abstract         build/layout/dhavo_rx.lef                  make layout
Extracted netlists   build/extract/CELL.spice                   make merged
Simulated netlists   build/merged/CELL.spice                    make merged
Verilog stub         rtl/dhavo_rx.v                             by hand
Verilog-A model      model/dhavo_core.va                        by hand, fitted card
                                                                from make model-records
Sequencer            rtl/dhavo_seq.sv                           by hand
Datasheet            doc/datasheet.rst                          by hand
==================== ========================================== =====================

Every bench of signoff/dhavo.toml simulates the blocks from Magic's
extraction with each MOS's parallel fingers merged into one device of
the summed width, areas and perimeters, and with each coupling capacitor
under 0.5 fF moved to ground at both of its nets (dhavo/fingers.py), so
that every net keeps its total. Magic writes each finger as a device of
its own, 656 MOS devices in the five blocks against 274 once merged. On
the committed layouts, scratch runs of rx_eye at typ took 129 s with
the merged netlists and 198 s with Magic's on a loaded machine, with an
eye width of 0.9401 and 0.9390 UI, a duty-cycle distortion of 21.9 and
22.5 ps and an active power of 12.712 and 12.711 mW. Moving the small
couplings to ground then changed rx_eye at typ and slow_hot by under
0.003 UI and 0.5 ps and raised the bandwidth of core_ac by 0.9 % at typ
and 1.4 % at slow_hot (scratch runs against the CI run at 98bdcb7), and
cut the whole receiver's run time by some 14 %. signoff checks each
simulated netlist against its schematic before every run. pytest checks
that the LEF, the GDS labels, the SPICE subcircuit and the Verilog stub
name one set of pins.

The layouts are shown below (``make plots``).

.. image:: dhavo_rx.png

.. image:: dhavo_front.png

.. image:: dhavo_bias.png

.. image:: dhavo_slicer.png

.. image:: dhavo_slicer_pair.png

.. image:: dhavo_driver.png

.. image:: dhavo_lvlshift.png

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
of one sign-off share 8 cores. In that run the spec check of
signoff/dhavo.toml took 877 s of wall time and its four planted faults
196 s, the whole macro's configuration 52 s for its rows, and the whole
``.ci/run`` took 25 minutes and 147 CPU-minutes (8735 s user and 86 s
system), within the budget of 180. A clean-clone run at 139ef20, whose
layouts and simulated netlists are the same, gave every figure alike in
26 minutes and 159 CPU-minutes. A clean-clone run at afd0aff, which
changes only the datasheet's text, gave the same verdicts and the same
2 Gb/s figures in 12 minutes and 63 CPU-minutes (3732 s user and 60 s
system), on a host where ngspice ran faster. Earlier clean-clone runs at 6babdc4
and 98bdcb7, with every row of the project at five corners and no
couplings lumped, took 177 and 200 CPU-minutes, the second on a busier
machine, which is why the blocks' small couplings are now lumped and
four of the project's own rows run at the corners that bound them
(sections 5 and 10.3). The steps and tolerances that keep the long benches within the
budget are given in the design failures, note 38.

=============== ==== ========= ======== ========= ======== =======================
Bench           typ  slow_cold slow_hot fast_cold fast_hot Samples
=============== ==== ========= ======== ========= ======== =======================
core_ac         0.17 0.22      0.22     0.20      0.13
core_loop       0.32 0.52      0.44     0.41      0.36
model           0.87 0.97      1.00     1.09      0.93
offset                                                     30 samples, 7.7 in all
offset_nominal  0.26 0.66      0.28     0.56      0.18
op              0.16 0.21      0.15     0.20      0.20
op_mismatch                                                90 samples, 13.8 in all
rail_loop       0.66 0.65      0.65     0.62      0.69
replica_loop    0.44 0.70      0.60     0.63      0.61
rx_eye          1.51 1.70      1.81     1.86      1.67
rx_eye_2g       1.24 1.29      1.25     1.54      1.11
rx_mode              2.29      2.29               2.16
rx_wake         3.15 2.47      2.42     3.27      2.98
rx_wake_dark         0.96      0.87               0.91
seq_bench       0.14
seq_flow        2.31
sleep_current   0.31 0.32      0.27     0.18      0.28
sleep_exit           1.61      1.64     1.90      1.69
sleep_exit_dark                                            10 samples, 8.7 in all
sleep_lit            0.74      0.61
slicer_dc       0.60 0.86      0.70     0.36      0.74
startup         2.52 2.82      2.82     2.33      2.22
=============== ==== ========= ======== ========= ======== =======================

The whole macro's benches (signoff/dhavo_rx.toml) took 1.12 and
1.19 minutes for rx_eye at slow_hot and fast_cold and 1.77 and 1.83
for rx_wake at slow_hot and fast_hot. The blocks' own benches took
0.4 to 1.2 minutes a corner for rail_loop (bias) and slicer_dc
(slicer), 0.2 for core_ac (front), and under 0.1 for driver_edge and
lvlshift_delay, and drc took 8 to 17 s a cell.

13 What was not run
===================

The following were not run, or were run on an earlier state of the
design, as the sections above say:

- The crossings, the 750-bit burst, the wake-count margin, the iref
  range, the 30-sample sleep exits and the power-up record (sections 4,
  6 and 11) on the drawn bias, slicer, driver and level shifters. Their
  make targets now simulate the merged extractions.
- Extraction of resistance. The drawn cells are extracted with
  capacitance only, since Magic extracts no inductance and the wiring's
  resistance was not judged, and neither was electromigration in the
  rails and straps.
- The noise estimate of section 9, which was run before the blocks
  were drawn.
- A constant input held at the threshold, where the slicer and driver
  rest in their linear region with their high gain and dout may chatter
  (design failures, note 49). The slicer has no hysteresis.
- The benches of signoff/dhavo.toml simulate the blocks' extractions
  without the top's straps, which add 2 to 6 fF to the loops' nets
  (section 10.2). The whole macro's extraction runs only the rows of
  signoff/dhavo_rx.toml.
- The flow's own KLayout DRC and LVS of the sequencer, and a timing run
  of the routed sequencer with signoff's own timer. The sequencer's
  rows rest on the stock flow and OpenSTA.
- Noise in a transient. ngspice's devices are silent there, so the
  noise figures of section 9 are estimates from .noise.
- The model's records include no slicer, driver or offset (section 8),
  and they were run before the slicer's converting stage and the sleep
  mode changed.
- The wake-count margin and the iref range (sections 4 and 6) were run
  before the rail switches were widened and the sleep exit was changed,
  and with the benches' earlier 10 ps steps and relative tolerance of
  1e-4.
- A sleep entered or left with the sequencer in the same transient (the
  sequencer's sleep cases run in its own bench, and the analog exit on
  short decks), and a lit exit under mismatch (the mismatch runs of
  the exit are dark).
- The comparator that ends the charge of vdl on a sleep exit was not
  checked for its margin between vs and vdl at every corner (design
  failures, note 36).
