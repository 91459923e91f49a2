# Dhavo optical receiver front end

Dhavo is a hard-macro optical receiver front end in IHP SG13G2. It turns a
photodiode current of 0 to 250 uA into full-swing CMOS data at 1 Gb/s on a
100 fF load, rests between bursts in a standby of a few hundred uA, and
gives valid data again within 40 ns of the request to wake.

The input stage is a negative current-feedback receiver after Vilches et
al., "Monolithic Large-Signal Transimpedance Amplifier for Use in
Multi-Gigabit, Short-Range Optoelectronic Interconnect Applications" (IEEE
Trans. Circuits and Systems II, section II). A CMOS inverter is the
dynamic load of the input node, with its output tied to the input and no
feedback resistor, so the photodiode sees about 1/gm and no Miller term.
An npn13G2 emitter follower drives the inverter and hides its gate
capacitance. The inverter's current comes from a reference, not from the
supply, through a regulated rail. A one-eighth replica of the core gives
the slicer its reference, so data are sliced against the replica's
emitter and never against an inverter threshold.

## 1 Block diagram

```
                 vdd 2.97..3.63 V                         vddl 1.08..1.32 V
 photodiode       +--------------+  e                     +------------+
 150 fF           |  dhavo_core  |------+                 | dhavo_seq  |<-- clk 250 MHz
 0..250 uA -> in -+->in  follower|      |  +-----------+  | SV, cosim  |<-- en, rst_n, sleep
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
```

## 2 Results

The figures below come from the sign-off run of `.ci/run` in a fresh
clone (`signoff run` on every configuration, 2026-12-22, at commit
54a3b69), at the five corners of the locked limits. Every block is
drawn, and the benches of signoff/dhavo.toml simulate each block from
its extracted layout (capacitance only, each MOS's parallel fingers
merged and couplings under 0.5 fF moved to ground). The rows marked "whole macro" come from signoff/dhavo_rx.toml,
which simulates the whole drawn macro from one flat extraction at the
corners that bound them. The model's figure compares the compiled
Verilog-A model with the extracted front, and the sequencer's come from
its RTL and its routed netlist in Icarus and its routed layout.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Bit errors, PRBS7 at 1 Gb/s, 250 uA p-p, 100 fF | 0 | 0 | every corner | extracted blocks; whole macro at slow_hot and fast_cold |
| Eye height | at least 0.80 of vdd | 0.9986 | slow_hot | extracted blocks; whole macro 0.9986 |
| Eye width | at least 0.60 UI | 0.891 | slow_hot | extracted blocks; whole macro 0.889 |
| Offset, sigma of 30 seeded samples | at most 25 uA | 17.6 uA | typ | extracted blocks |
| Transimpedance | at least 46 dBohm | 48.5 dBohm | fast_cold | extracted blocks |
| -3 dB bandwidth with the photodiode | at least 1 GHz | 1.50 GHz | slow_hot | extracted blocks |
| Current-feedback loop phase margin | at least 50 deg | 75.2 deg | slow_cold | extracted blocks |
| Replica loop phase margin, both modes | at least 50 deg | 68.2 deg | fast_cold | extracted blocks |
| Rail regulator phase margin, both modes | at least 50 deg | 71.0 deg | fast_hot | extracted blocks |
| rx_valid after en, en just after a clock edge | at most 40 ns | 32.20 ns | slow_cold | extracted blocks; whole macro 32.21 ns at slow_hot |
| Bit errors after rx_valid, 138 or more bits | 0 | 0 | every corner | extracted blocks; whole macro at slow_hot |
| Standby current | at most 500 uA | 353.9 uA at fast_hot, 366.8 uA at worst | fast_hot, fast_cold | extracted blocks; whole macro 353.9 uA at fast_hot |
| Active power at 1 Gb/s | at most 20 mW | 12.7 mW | typ | extracted blocks |
| npn Vce, standby through wake-up and data | 0.5 to 1.5 V | 0.629 to 1.251 V | slow_cold, fast_hot | extracted blocks |
| Start-up settling after the supply ramp | at most 1000 ns | 701 ns | fast_hot | extracted blocks |
| Model -3 dB bandwidth against the core's | at most 15 % | 2.16 % | slow_hot | model against extracted front |
| Sequencer bench failures | 0 | 0 of 413174 checks | | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| Setup slack, slow and fast, 5 % derate | at least 0 ns | 1.589 ns | slow | routed sequencer |
| Hold slack, slow and fast, 5 % derate | at least 0 ns | 0.127 ns | fast | routed sequencer |
| Routing violations | 0 | 0 | | routed sequencer |
| Eye width at 2 Gb/s (stretch) | at least 0.5 UI | 0.435 UI, missed | typ | extracted blocks |

The project holds rows of its own beyond these, each met in the same
run unless named below. The margin rows hold the thin rows 20 % or more
inside their limits, and the sleep rows judge the sleep mode on short
decks. Each drawn block has a row of its own in its configuration. They
are listed in the following table.

| Row | Limit | Worst | Where |
|---|---|---|---|
| rx_valid after en, default count of 7 | at most 32.5 ns | 32.20 ns | slow_hot |
| -3 dB bandwidth with the photodiode | at least 1.25 GHz | 1.50 GHz | slow_hot |
| Least npn Vce through every wake, dark and lit | at least 0.55 V | 0.629 V | slow_cold |
| Standby current at every corner | at most 400 uA | 366.8 uA | fast_cold |
| Rail regulator phase margin, both modes | at least 60 deg | 71.0 deg | fast_hot |
| vdd less vdl, 30 samples | at least 0.6 V | 0.657 V | slow_cold |
| vdd less vcas, 30 samples | at least 0.18 V | 0.193 V | slow_cold |
| Bit errors at 2 Gb/s at every corner | 0 | 21, missed | slow_hot, fast_hot |
| Eye width at 2 Gb/s | at least 0.6 UI | 0.435 UI, missed | typ |
| Offset without mismatch | -1.9 to 1.9 uA | -1.75 to 0.25 uA | slow_hot, fast_cold |
| Sleep current, dark and lit | at most 5 uA | 0.170 uA | fast_hot |
| Exit from sleep, every node within 10 mV | at most 853 ns | 833 ns | slow_cold |
| Exit from sleep, 10 samples, dark | at most 1066 ns | 950 ns | slow_cold |
| npn Vce in sleep | at most 1.5 V | 0.02 mV | |
| npn Vce after sleep, from each follower's first current | 0.5 to 1.5 V | 0.565 to 1.391 V | slow_hot |
| in above vdd when sleep rises lit | at most 0.3 V | -1.082 V | slow_cold |
| Routed sequencer bench failures | 0 | 0 of 89722 checks | |
| Bias: rail loop phase margin (drawn bias) | at least 50 deg | 71.1 deg | fast_hot |
| Slicer: small-signal gain (drawn slicer) | 14 to 160 | 20.7 to 108 | fast_hot, slow_cold |
| Driver: rise and fall into 100 fF (drawn driver) | at most 300 ps | 220 ps | slow_hot |
| Level shifter: delay (drawn shifter) | at most 2.0 ns | 1.54 ns | slow_hot |
| Front: transimpedance (drawn front) | at least 46 dBohm | 48.48 dBohm | fast_cold |
| Front: extracted wiring on in and on fb (drawn front) | at most 45 and 30 fF | 42.6 and 25.9 fF | |
| Slicer pair: offset, 30 samples | at most 3.0 mV | 2.65 mV | typ |

The 2 Gb/s rows stand in signoff/pending. On the extracted slicer, whose
first stages give 0.28 to 0.48 GHz against 0.35 to 0.61 GHz on its
schematic with estimated wiring, the eye at 2 Gb/s loses an isolated
one after six zeros at every corner but fast_cold (4 to 21 errors),
and its width at typ is 0.435 UI, under the specification's stretch
row of 0.5 UI and the project's 0.6 UI (design failures, notes 29, 30
and 51, with three drawings of the slicer). The stretch row gates
nothing. The lit rewake and the dark wake run at slow_cold, slow_hot
and fast_hot, the sleep exit at every corner but typ, and a sleep
raised during lit data at the slow corners, which bound them. The datasheet in doc/datasheet.rst
has every corner, the modes and the sleep timing, the supply's current
on a power-up and a sleep exit, the iref range, the model's parameters,
the noise estimate, the layouts with their areas and wiring, the
macro's pins and views, and the bench times.

The macro is 282.1 by 289.3 um (0.082 mm2, against an aim of
0.045 mm2). Its views are the SPICE schematics in spice/, the Magic
scripts in layout/, the GDS and LEF abstract that `make layout` writes
to build/layout/ (dhavo_rx.gds, dhavo_rx.lef), the extracted and merged
netlists that `make merged` writes to build/extract/ and build/merged/,
the Verilog stub rtl/dhavo_rx.v for an integrator's netlist, the
Verilog-A model in model/, and the datasheet.

## 3 Use

Two commands do all the set-up on a fresh machine. The first runs the
main job, the whole receiver at the typical corner, and writes its eye
diagram to build/eye_typ.png. The second runs the tests and the whole
sign-off.

```
make sim
make test
```

Both build a Python virtual environment in .venv from requirements.txt
(NumPy, Matplotlib, pytest), draw the layouts first (`make layout`,
which runs the Magic scripts in layout/, adds the resistor marks with
KLayout's Python module through $PYTHON_EXE and writes build/layout/)
and extract them (`make merged`). They
need ngspice with XSPICE d_cosim, Icarus Verilog, Magic and the IHP
SG13G2 PDK under $PDK_ROOT, OpenVAF for the model, and
OpenROAD-flow-scripts under $FLOW_HOME (with Yosys, OpenROAD, OpenSTA and
KLayout) for the sequencer's flow. `.ci/run` installs the Debian
packages that are missing, stops if OpenVAF or the flow's tools are
absent, and calls `make test`.

Seven targets run outside CI and their results are recorded in the
datasheet. `make model-records` runs the model bench at typ and then
the compiled model over PRBS15 at peak currents of 100 to 500 uA.
`make crossing` and `make burst` run the crossings and a 750-bit burst
on the transistors, and `make noise` the core's .noise at the five
corners. `make wake-count` runs rx_wake at the five corners with the
sequencer built for one count fewer than the default, and `make
iref-range` runs rx_eye, core_ac and rx_wake at slow_hot and fast_cold
with iref 10 % low and high. `make sleep-records` runs a power-up with
vdd first at the five corners for the supply's peak current, and the
dark sleep exit over 30 mismatch samples at slow_cold and fast_hot
(benches/sleep.toml). `make plots` redraws the layout pictures with
KLayout through $PYTHON_EXE, and the eyes, transimpedance and wake-up
plots in doc/ from a finished sign-off run (RUN, default
build/signoff/dhavo).

## 4 Sign-off

The project needs the sign-off tool `signoff`, which is installed on the
machine and is not part of this repository. `make test` runs
`signoff run` on each configuration in signoff/ and prints
signoff/pending. Only a last line of `SIGNOFF PASS` is signed off. While
items stand in signoff/pending the verdict is `SIGNOFF OPEN`. The last
whole run (a clean clone at 54a3b69) gave `SIGNOFF PASS` for every
drawn cell's configuration and for the macro's, and `SIGNOFF OPEN` for
signoff/dhavo.toml, where every row and planted fault passed except the
2 Gb/s rows, which stand in signoff/pending. It took 25 minutes and
147 CPU-minutes (user and system) on 8 cores, within the budget of 180.
A clean-clone run at 139ef20, with the same layouts and netlists, gave
the same figures and verdicts in 26 minutes and 159 CPU-minutes, and
one at afd0aff, whose changes are to the datasheet's text alone, gave
the same verdicts in 12 minutes and 63 CPU-minutes on a faster host.

The configurations are listed in the following table.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/dhavo.toml | models | every locked row on the whole receiver, simulated from the blocks' merged extractions, the model bench, the sequencer's bench and reset test, and its flow; planted faults: rail_reference_quarter (bias, drawn and schematic) must fail the project's bandwidth row of 1.25 GHz, mode_delay_long (circuit) the model's wake time constant, exit_feed_off (bias, drawn and schematic) the sleep exit's settling, seq_valid_late (logic) the sequencer's bench |
| signoff/dhavo_rx.toml | analog | drc, lvs, pex and lef of the drawn macro, and on its whole extraction the eye at 1 Gb/s at slow_hot and fast_cold, the wake at slow_hot and standby at fast_hot; planted layout fault tests/faults/top_fbr_via.patch (a via left out between fbr and inr) must fail lvs |
| signoff/dhavo_front.toml | analog | drc, lvs and pex of the drawn core and replica, the front's transimpedance and its wiring on in and fb; planted layout fault tests/faults/front_body_tie.patch must fail lvs |
| signoff/dhavo_bias.toml | analog | drc, lvs and pex of the drawn bias, and the rail loop's phase margin |
| signoff/dhavo_slicer.toml | analog | drc, lvs and pex of the drawn slicer with its pair inside, and its small-signal gain |
| signoff/dhavo_slicer_pair.toml | analog | drc, lvs and pex of the drawn slicer pair, and its offset over 30 samples |
| signoff/dhavo_driver.toml | analog | drc, lvs and pex of the drawn driver, and its rise and fall into 100 fF |
| signoff/dhavo_lvlshift.toml | analog | drc, lvs and pex of the drawn level shifter, and its delay |

signoff/dhavo.toml includes the locked limits. It lists the five leaf
blocks with their layouts and the merged netlists that `make merged`
writes (Magic's extraction with each MOS's parallel fingers joined and
each coupling under 0.5 fF moved to ground at both nets, every net's
total kept, which runs a whole-receiver transient some 2.5 times
faster); signoff checks each against its schematic. The
decks include the files of the levels above (dhavo_rx, dhavo_slicer)
and of the drawn cells (dhavo_front), never their children, so each
subcircuit has exactly one definition. lvs of the top reads the
blocks' schematics as the other cells of signoff/dhavo_rx.toml. The
drawn cells' configurations share their corners from
signoff/include/corners.toml.

## 5 Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | one block a file, the drawn cells' schematics, and dhavo_rx.spice joining them |
| layout/ | Magic Tcl scripts of the drawn cells and the top, their shared drawing primitives (draw.tcl), the resistor marks added to the GDS (resmark.py), and the picture script |
| benches/ | ngspice decks, one a bench, and their shared supplies |
| rtl/, tb/ | the macro's Verilog stub dhavo_rx.v, dhavo_seq.sv, its d_cosim wrapper, its self-checking testbench and reset test, and seq_bench.sh that runs them in Icarus |
| model/ | dhavo_core.va, the Verilog-A model of the core |
| flow/ | the stock OpenROAD flow on dhavo_seq: configuration, SDC, run script |
| dhavo/ | Python: PRBS stimuli, eye, bandwidth, phase margin, wake figures, wiring capacitance, merged extractions, the macro's pin sets, model fit and records, flow reports, datasheet plots |
| tests/ | pytest, generated stimuli in cases/, planted faults in faults/ |
| signoff/ | the configurations, the locked limits copy, the pending list |
| doc/ | datasheet, design review, design failures |

## 6 Measurement package

The benches' post scripts call `python -m dhavo.post`, which reads
`wrdata` files written with `wr_singlescale` and `wr_vecnames` from
`$SIGNOFF_DIR` and prints each figure as `name = number`. A missing file,
column or supply, an unparsable row, a NaN or an undefined figure stops
the run with a message on stderr and a non-zero exit, and no figure is
printed. The sub-commands are listed in the following table.

| Command | Figures |
|---|---|
| `eye --file F --rate R --t0 T --pattern P --skip N [--png G]` | bit_errors, eye_height_frac, eye_width_ui, dcd_ps |
| `ac --file F --vector Z` | zt_dbohm, bw_ghz |
| `loop --file F [--file F2 ...]` | pm_deg, the worst file named |
| `wake --file F --rate R --vce C:E [...] [--after T]` | wake_ns, bit_errors, judged_bits, vce_min_v, vce_max_v |

`python -m dhavo.model bench` is the model bench's command. It runs
the extracted front through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits
the model and prints bw_error_pct, wake_tau_ns and the fitted
parameters. `python -m dhavo.records --card C --out D` runs the
compiled model over PRBS15 from a card that the bench wrote.
`python -m dhavo.flowreport` turns the flow's OpenSTA reports and route
metrics into setup_slack_ns, hold_slack_ns and route_violations.

`python -m dhavo.netcap --file F --net N [...]` reads an extracted
netlist and prints `wiring_N_ff`, the sum of the capacitors between net
N and every other net. The datasheet's wiring figures come from it.

`python -m dhavo.fingers [--lump C] SOURCE TARGET` writes an extracted
netlist with the parallel fingers of each MOS joined into one device of
the summed width, areas and perimeters, each coupling capacitor under C
moved to ground at both of its nets, and every other line as it was
(`make merged`, with C of 0.5 fF). `python -m dhavo.pins [CELL]` prints the pin names of
the macro's LEF, GDS labels, SPICE subcircuit and Verilog stub and
fails unless they are one set, as tests/test_pins.py checks.

The stimuli in tests/cases are generated by `python -m dhavo.stimuli`
(`make stimuli`) and must not be edited by hand. Each is a subcircuit
with pins `cathode anode` whose current flows into the anode, 250 uA for
a one and 0 A for a zero, with linear edges centred on the bit
boundaries. The eye is sampled half a UI after the circular mean of the
vdd/2 crossings, and the bit latency (0 to 5 UI) is taken where the
sampled bits correlate most strongly with the pattern, so an inverted
output counts every judged bit as an error.

Loop gain is measured by Tian's method. `vinj` is placed with its + node
at the loop's output node and `iinj` drives from ground into that node.
Run 1 sets vinj ac 1 and run 2 sets iinj ac 1. A negative-feedback loop
has T near 0 deg at low frequency, and the phase margin is 180 deg plus
the phase of T where |T| falls through 1. Bandwidth is the first
frequency at which |Z| is 3.01 dB below its value at the lowest
frequency.
