* =====================================================================
* dhavo_rx.spice        Receiver top level
* =====================================================================
*
* The leaf blocks are not included here: a deck includes this file and
* the blocks it uses, so that each block has exactly one definition.
* dhavo_rx_open brings out both ends of the three loops (in and fb,
* inr and fbr, vdl and its sense input) for the loop benches, and
* dhavo_rx closes them.

.subckt dhavo_rx vdd vddl vss in iref pd sleep thr0 thr1 thr2 dout
xo     vdd vddl vss in in inr inr vdl vdl iref pd sleep thr0 thr1 thr2 dout dhavo_rx_open
.ends dhavo_rx

.subckt dhavo_rx_open vdd vddl vss in fb inr fbr vdl vdls iref pd sleep thr0 thr1 thr2 dout

* ---------------------------------------------------------------------
* Control pins
* ---------------------------------------------------------------------
xlpd   vddl vdd vss pd   pdv  pdbv dhavo_lvlshift
xlsl   vddl vdd vss sleep slv slbv dhavo_lvlshift
xlt0   vddl vdd vss thr0 t0   t0b  dhavo_lvlshift
xlt1   vddl vdd vss thr1 t1   t1b  dhavo_lvlshift
xlt2   vddl vdd vss thr2 t2   t2b  dhavo_lvlshift

* ---------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------
* The slicer and driver follow the hold, not pd: they wake once the core
* carries its full current, because the first pair's turn-on kicks e,
* which the standby trickle alone cannot hold.
xbias  vdd vss iref pdv pdbv t0 t1 t2 in vdl vdls vbn vcas inr pdc pdcb pdh pdhb islc vcl byp bypb
+      slv slbv c e cr er dhavo_bias
xfront vdd vss in fb e c inr fbr er cr vdl pdc pdcb pdh pdhb vbn vcas vcl dhavo_front
xslc   vdd vss e er out outb pdh pdhb islc byp bypb dhavo_slicer
xdrv   vdd vss out outb pdh pdhb dout dhavo_driver

* ---------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------
* Plain capacitors stand for routing that is not drawn yet. The front's
* own wiring, inr and vcas included, comes from its extraction.
cwin   in    vss  20f    $ pad to the front, kept at the whole node's first estimate
cwe    e     vss  10f    $ emitter to the slicer
cwer   er    vss  10f    $ replica emitter to the slicer RC
cwvdl  vdl   vss  30f
cwout  out   vss  5f
cwoutb outb  vss  5f
cwpd   pdv   vss  30f    $ pd runs to every block
cwpdb  pdbv  vss  30f
cwdo   dout  vss  10f    $ to the output pin

.ends dhavo_rx_open
