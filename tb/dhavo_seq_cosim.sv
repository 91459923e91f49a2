// =====================================================================
// dhavo_seq_cosim.sv      Sequencer wrapper for ngspice d_cosim
// =====================================================================

`timescale 1ns / 1ps

module dhavo_seq_cosim #(
    parameter int WAKE_CYCLES  = `DHAVO_WAKE_CYCLES,
    parameter int SLEEP_CYCLES = `DHAVO_SLEEP_CYCLES
) (
    input  wire [3:0] inputs,    // {sleep, rst_n, en, clk}
    output wire [1:0] outputs    // {rx_valid, pd_n}
);

    reg clk;
    reg en;
    reg rst_n;
    reg sleep;

    // Input hysteresis
    // adc_bridge reports an unknown level between in_low and in_high, and
    // 0 -> x -> 1 would clock the flops twice. Each input therefore keeps
    // its last known level until it crosses the far threshold.
    always @(inputs[0]) if (inputs[0] === 1'b0 || inputs[0] === 1'b1) clk   = inputs[0];
    always @(inputs[1]) if (inputs[1] === 1'b0 || inputs[1] === 1'b1) en    = inputs[1];
    always @(inputs[2]) if (inputs[2] === 1'b0 || inputs[2] === 1'b1) rst_n = inputs[2];
    always @(inputs[3]) if (inputs[3] === 1'b0 || inputs[3] === 1'b1) sleep = inputs[3];

    wire pd;

    // pd leaves inverted: d_cosim holds its outputs at 0 before the first
    // event, and an inverter on the SPICE side then puts the receiver in
    // standby at the operating point.
    assign outputs[0] = ~pd;

    dhavo_seq #(
        .WAKE_CYCLES  (WAKE_CYCLES),
        .SLEEP_CYCLES (SLEEP_CYCLES)
    ) sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep    (sleep),
        .en       (en),
        .pd       (pd),
        .rx_valid (outputs[1])
    );

endmodule
