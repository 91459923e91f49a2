* =====================================================================
* dhavo_rx.spice        Receiver macro
* =====================================================================

* The blocks are not included here. A deck includes this file and the
* blocks that it uses, and lvs of the drawn top reads them as the other
* cells of its configuration, so each block has exactly one definition.

* ---------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------
* The slicer and driver follow the hold, not pd: they wake once the core
* carries its full current, because the first pair's turn-on kicks e,
* which the standby trickle alone cannot hold. The drawn top joins in to
* fb, inr to fbr and vdl to its sense input.

.subckt dhavo_rx vdd vddl vss in iref pd sleep thr0 thr1 thr2 dout
xlpd   vddl vdd vss pd    pdv  pdbv dhavo_lvlshift
xlsl   vddl vdd vss sleep slv  slbv dhavo_lvlshift
xlt0   vddl vdd vss thr0  t0   t0b  dhavo_lvlshift
xlt1   vddl vdd vss thr1  t1   t1b  dhavo_lvlshift
xlt2   vddl vdd vss thr2  t2   t2b  dhavo_lvlshift
xbias  vdd vss iref pdv pdbv t0 t1 t2 in vdl vdl vbn vcas inr pdc pdcb pdh pdhb islc vcl byp bypb
+      slv slbv c e cr er dhavo_bias
xfront vdd vss in in e c inr inr er cr vdl pdc pdcb pdh pdhb vbn vcas vcl dhavo_front
xslc   vdd vss e er out outb pdh pdhb islc byp bypb dhavo_slicer
xdrv   vdd vss out outb pdh pdhb dout dhavo_driver
.ends dhavo_rx

* ---------------------------------------------------------------------
* Loops opened for the loop benches
* ---------------------------------------------------------------------
* Both ends of the three loops come out (in and fb, inr and fbr, vdl and
* its sense input). The capacitors are the top's own straps on the nets
* that the loops pass: the drawn top's extraction less the blocks' own,
* both summed by python -m dhavo.netcap.

.subckt dhavo_rx_open vdd vddl vss in fb inr fbr vdl vdls iref pd sleep thr0 thr1 thr2 dout
xlpd   vddl vdd vss pd    pdv  pdbv dhavo_lvlshift
xlsl   vddl vdd vss sleep slv  slbv dhavo_lvlshift
xlt0   vddl vdd vss thr0  t0   t0b  dhavo_lvlshift
xlt1   vddl vdd vss thr1  t1   t1b  dhavo_lvlshift
xlt2   vddl vdd vss thr2  t2   t2b  dhavo_lvlshift
xbias  vdd vss iref pdv pdbv t0 t1 t2 in vdl vdls vbn vcas inr pdc pdcb pdh pdhb islc vcl byp bypb
+      slv slbv c e cr er dhavo_bias
xfront vdd vss in fb e c inr fbr er cr vdl pdc pdcb pdh pdhb vbn vcas vcl dhavo_front
xslc   vdd vss e er out outb pdh pdhb islc byp bypb dhavo_slicer
xdrv   vdd vss out outb pdh pdhb dout dhavo_driver

cwin   in    vss  6.2f
cwinr  inr   vss  6.2f
cwe    e     vss  3.0f
cwer   er    vss  2.0f
cwvdl  vdl   vss  4.9f
.ends dhavo_rx_open
