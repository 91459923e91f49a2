// =====================================================================
// dhavo_core.va          Receiver core, behavioural model
// =====================================================================

`include "constants.vams"
`include "disciplines.vams"

module dhavo_core(in, out, pd, vss);
    inout in, out, pd, vss;
    electrical in, out, pd, vss;
    electrical p1, p2, w;

    parameter real rin      = 1.0    from (0:inf);   // input sense resistance (ohm)
    parameter real zt       = 400.0  from (0:inf);   // transimpedance (ohm)
    parameter real f1       = 1.5e9  from (0:inf);   // first pole (Hz)
    parameter real f2       = 10e9   from (0:inf);   // second pole (Hz)
    parameter real vlim     = 0.5    from (0:inf);   // output limit (V)
    parameter real tau_wake = 5e-9   from (0:inf);   // wake time constant (s)
    parameter real pd_mid   = 0.6;                   // pd level of half wake (V)
    parameter real pd_width = 0.05   from (0:inf);   // pd transition width (V)

    real current, awake;

    analog begin
        // OpenVAF collapses a zero-volt branch, and its current probe then
        // reads zero, so the photocurrent is sensed on rin instead.
        current = V(in, vss) / rin;
        I(in, vss) <+ current;

        // two poles
        I(p1, vss) <+ V(p1, vss) - zt * current + ddt(V(p1, vss)) / (`M_TWO_PI * f1);
        I(p2, vss) <+ V(p2, vss) - V(p1, vss) + ddt(V(p2, vss)) / (`M_TWO_PI * f2);

        // wake state, 1 awake and 0 in standby
        awake = 0.5 * (1.0 - tanh((V(pd, vss) - pd_mid) / pd_width));
        I(w, vss) <+ V(w, vss) - awake + tau_wake * ddt(V(w, vss));

        // e less er
        V(out, vss) <+ V(w, vss) * vlim * tanh(V(p2, vss) / vlim);
    end
endmodule
