// =====================================================================
// dhavo_seq_reset_tb.sv      Sequencer reset from an unknown state
// =====================================================================

`timescale 1ns / 1ps

module dhavo_seq_reset_tb;

    parameter int WAKE_CYCLES  = `DHAVO_WAKE_CYCLES;
    parameter int SLEEP_CYCLES = `DHAVO_SLEEP_CYCLES;

    localparam real PERIOD = 4.0;
    localparam real PHASE  = 1.3;

    // rst_n, sleep and en start unknown, so every flop stays unknown
    // until rst_n falls
    logic clk   = 1'b0;
    logic rst_n = 1'bx;
    logic sleep = 1'bx;
    logic en    = 1'bx;
    logic pd;
    logic rx_valid;

    // A routed netlist has its counts built in and no parameters.
`ifdef NETLIST
`define SEQ_PARAMETERS
`else
`define SEQ_PARAMETERS #(.WAKE_CYCLES(WAKE_CYCLES), .SLEEP_CYCLES(SLEEP_CYCLES))
`endif

    dhavo_seq `SEQ_PARAMETERS dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep    (sleep),
        .en       (en),
        .pd       (pd),
        .rx_valid (rx_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------
    // pd and rx_valid are sampled 1 ps after every rising and falling
    // clock edge, from the first rising edge after rst_n falls, each an
    // unknown output when it is X or Z.

    bit armed           = 1'b0;
    int samples         = 0;
    int unknown_outputs = 0;

    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    always @(posedge clk) if (rst_n === 1'b0) armed = 1'b1;

    always @(clk) begin
        #0.001;
        if (armed) begin
            samples += 2;
            if (unknown(pd)) begin
                unknown_outputs++;
                $display("UNKNOWN %0.3f ns  pd %b", $realtime, pd);
            end
            if (unknown(rx_valid)) begin
                unknown_outputs++;
                $display("UNKNOWN %0.3f ns  rx_valid %b", $realtime, rx_valid);
            end
        end
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    // Every change is placed PHASE after a rising edge, away from the
    // flops' sampling instant.

    task automatic after_edges(input int count);
        repeat (count) @(posedge clk);
        #(PHASE);
    endtask

    initial begin
        after_edges(2);
        $display("before reset: pd %b, rx_valid %b", pd, rx_valid);

        // reset with sleep still unknown, then with en low, high, low
        rst_n = 1'b0;
        after_edges(2);
        sleep = 1'b0;
        en = 1'b0;
        after_edges(3);
        en = 1'b1;
        after_edges(3);
        en = 1'b0;
        after_edges(2);
        rst_n = 1'b1;

        // wakes
        repeat (3) begin
            after_edges(3);
            en = 1'b1;
            after_edges(WAKE_CYCLES + 3);
            en = 1'b0;
        end

        // reset during a wake, released with en high
        after_edges(3);
        en = 1'b1;
        after_edges(WAKE_CYCLES / 2);
        rst_n = 1'b0;
        after_edges(3);
        rst_n = 1'b1;
        after_edges(WAKE_CYCLES + 3);
        en = 1'b0;
        after_edges(4);

        // sleep during data, and during a reset that ends before it
        en = 1'b1;
        after_edges(WAKE_CYCLES + 3);
        sleep = 1'b1;
        after_edges(2);
        rst_n = 1'b0;
        after_edges(3);
        rst_n = 1'b1;
        after_edges(2);
        sleep = 1'b0;
        after_edges(SLEEP_CYCLES + WAKE_CYCLES + 3);

        // sleep during a count, released within a reset
        en = 1'b0;
        after_edges(4);
        en = 1'b1;
        after_edges(WAKE_CYCLES / 2);
        sleep = 1'b1;
        after_edges(2);
        rst_n = 1'b0;
        after_edges(1);
        sleep = 1'b0;
        after_edges(3);
        rst_n = 1'b1;
        after_edges(WAKE_CYCLES + 3);
        en = 1'b0;
        after_edges(4);

        $display("dhavo_seq_reset_tb: WAKE_CYCLES %0d, SLEEP_CYCLES %0d, %0d output samples", WAKE_CYCLES,
                 SLEEP_CYCLES, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
