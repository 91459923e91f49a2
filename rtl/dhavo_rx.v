// =====================================================================
// dhavo_rx.v             Receiver macro, black box of its ports
// =====================================================================

(* blackbox *)
module dhavo_rx (
    inout  wire vdd,
    inout  wire vddl,
    inout  wire vss,
    inout  wire in,
    inout  wire iref,
    input  wire pd,
    input  wire sleep,
    input  wire thr0,
    input  wire thr1,
    input  wire thr2,
    output wire dout
);
endmodule
