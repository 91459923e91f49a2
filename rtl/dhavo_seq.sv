// =====================================================================
// dhavo_seq.sv      Standby and wake-up sequencer
// =====================================================================

`timescale 1ns / 1ps

module dhavo_seq #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic rx_valid
);

    localparam int COUNT_BITS = (WAKE_CYCLES > 2) ? $clog2(WAKE_CYCLES - 1) : 1;
    localparam int LAST       = WAKE_CYCLES - 2;

    // The two synchroniser stages cover the first two wake cycles.
    if (WAKE_CYCLES < 2) begin : g_check
        $error("WAKE_CYCLES must be at least 2");
    end

    logic                  pd_q;
    logic                  awake;
    logic                  valid_q;
    logic [COUNT_BITS-1:0] count;

    // ------------------------------------------------------------------
    // Synchroniser and wake count
    // ------------------------------------------------------------------
    // pd_q is the first synchroniser stage, so pd drops at the first edge
    // that samples en. Every other flop has its reset value at its D input
    // while reset is held, so only pd_q can see a recovery hazard, and it
    // already tolerates metastability.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_q    <= 1'b1;
            awake   <= 1'b0;
            count   <= '0;
            valid_q <= 1'b0;
        end else begin
            pd_q  <= ~en;
            awake <= ~pd_q;

            if (!awake) begin
                count   <= '0;
                valid_q <= 1'b0;
            end else if (count == COUNT_BITS'(LAST)) begin
                valid_q <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    // rx_valid is gated with both stages. The pd_q term drops it at the
    // same edge that raises pd, and the awake term masks a valid_q that is
    // still set for one cycle when en returns right after a short drop.

    assign pd       = pd_q;
    assign rx_valid = valid_q & awake & ~pd_q;

endmodule
