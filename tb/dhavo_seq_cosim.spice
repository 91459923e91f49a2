* =====================================================================
* dhavo_seq_cosim.spice      Sequencer in Icarus behind ngspice bridges
* =====================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt dhavo_seq_cosim vddl vss clk en rst_n sleep pd rx_valid

* Input bridges
aclk   [%vd(clk vss)]    [clk_d]    seq_in
aen    [%vd(en vss)]     [en_d]     seq_in
arst   [%vd(rst_n vss)]  [rst_n_d]  seq_in
asleep [%vd(sleep vss)]  [sleep_d]  seq_in

* Sequencer
* ivlng opens dhavo_seq_cosim.vvp in the run folder at the first evaluation,
* so the deck links $ROOT/build/cosim/dhavo_seq_cosim.vvp there from .control
* before run. Vector bits map to d_cosim ports MSB first.
aseq   [sleep_d rst_n_d en_d clk_d]  [rx_valid_d pd_n_d]  seq_logic

* Output bridges and drivers
adpd   [pd_n_d]      [pd_n_a]      seq_out
adval  [rx_valid_d]  [rx_valid_a]  seq_out
xpd    pd        pd_n_a      vddl vss  sg13g2_inv_2
xvalid rx_valid  rx_valid_a  vddl vss  sg13g2_buf_2

.model seq_in    adc_bridge  in_low={0.42*vddl}  in_high={0.58*vddl}
+                            rise_delay=10p      fall_delay=10p
.model seq_logic d_cosim     simulation="ivlng"  sim_args=["dhavo_seq_cosim.vvp"]
+                            delay=100p
.model seq_out   dac_bridge  out_low=0           out_high={vddl}     out_undef={0.5*vddl}
+                            input_load=1f       t_rise=100p         t_fall=100p

.ends
