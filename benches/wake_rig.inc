* =====================================================================
* wake_rig.inc          Receiver with its sequencer, for the wake benches
* =====================================================================
* A deck adds en's source (ven, from node ens) and the photocurrent
* (xpd, from pdbias into in).

* 250 MHz clock and reset
vclk   clks   0      pulse(0 {vddl} 1.3n 50p 50p 1.95n 4n)
rclk   clks   clk    50
vrst   rsts   0      pwl(0 0 2n 0 2.05n {vddl})
rrst   rsts   rst_n  50
ren    ens    en     50

xseq   vddl 0 clk en rst_n sleep pd rx_valid dhavo_seq_cosim
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f

* photodiode bias from its own supply
vpdb   pdbias 0      {vdd}
cpd    in     pdbias 150f
