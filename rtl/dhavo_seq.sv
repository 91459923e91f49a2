// =====================================================================
// dhavo_seq.sv      Standby, sleep and wake-up sequencer
// =====================================================================

`timescale 1ns / 1ps

// Default counts, also taken by the co-simulation wrapper and the benches
`define DHAVO_WAKE_CYCLES  7
`define DHAVO_SLEEP_CYCLES 400

module dhavo_seq #(
    parameter int WAKE_CYCLES  = `DHAVO_WAKE_CYCLES,
    parameter int SLEEP_CYCLES = `DHAVO_SLEEP_CYCLES
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic en,
    output logic pd,
    output logic rx_valid
);

    localparam int COUNT_BITS = (WAKE_CYCLES > 2) ? $clog2(WAKE_CYCLES - 1) : 1;
    localparam int LAST       = WAKE_CYCLES - 2;
    localparam int REST_BITS  = (SLEEP_CYCLES > 2) ? $clog2(SLEEP_CYCLES - 1) : 1;
    localparam int REST_LOAD  = SLEEP_CYCLES - 2;

    // The two synchroniser stages cover the first two cycles of each count.
    if (WAKE_CYCLES < 2) begin : g_wake_check
        $error("WAKE_CYCLES must be at least 2");
    end
    if (SLEEP_CYCLES < 2) begin : g_sleep_check
        $error("SLEEP_CYCLES must be at least 2");
    end

    logic                  sleep_meta;
    logic                  asleep;
    logic                  quiet;
    logic [REST_BITS-1:0]  rest;
    logic                  request;
    logic                  pd_q;
    logic                  awake;
    logic                  valid_q;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            valid_terms;

    // ------------------------------------------------------------------
    // Sleep synchroniser and exit count
    // ------------------------------------------------------------------
    // sleep sets both stages at once and leaves through them, so asleep
    // falls at the second edge that samples sleep low. asleep holds rest
    // loaded, which keeps pd high for SLEEP_CYCLES edges from the first
    // of those two. A reset clears rest and so ends an exit count, because
    // rest needs a known value after reset and a reset alone must not
    // hold pd.

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) begin
            sleep_meta <= 1'b1;
            asleep     <= 1'b1;
        end else begin
            sleep_meta <= 1'b0;
            asleep     <= sleep_meta;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rest <= '0;
        else if (asleep)
            rest <= REST_BITS'(REST_LOAD);
        else if (rest != '0)
            rest <= rest - 1'b1;
    end

    assign quiet   = ~rst_n | asleep;
    assign request = en & (rest == '0);

    // ------------------------------------------------------------------
    // En synchroniser and wake count
    // ------------------------------------------------------------------
    // pd_q is the first stage, so pd drops at the first edge that samples
    // en. asleep leaves on a clock edge, and rst_n leaves with every D
    // input but pd_q's at its standby value, so only pd_q can see a
    // recovery hazard, and it already tolerates metastability.
    //
    // valid_q samples request as well, so that it falls at the edge where
    // pd_q rises and can rise only where pd_q stays low. The count runs
    // from the second stage.

    always_ff @(posedge clk or posedge quiet) begin
        if (quiet) begin
            pd_q    <= 1'b1;
            awake   <= 1'b0;
            count   <= '0;
            valid_q <= 1'b0;
        end else begin
            pd_q    <= ~request;
            awake   <= ~pd_q;
            valid_q <= request & ~pd_q & awake & (count == COUNT_BITS'(LAST));

            if (!awake)
                count <= '0;
            else if (count != COUNT_BITS'(LAST))
                count <= count + 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    // Both terms change only together at an edge, and in the same
    // direction, so the gate cannot pulse. The pd_q term keeps rx_valid
    // low with pd even if the two flops resolve a late en differently.

    assign valid_terms = {valid_q, ~pd_q};
    assign pd          = pd_q;
    assign rx_valid    = &valid_terms;

endmodule
