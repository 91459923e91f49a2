// =====================================================================
// dhavo_seq_tb.sv      Self-checking testbench of the sequencer
// =====================================================================

`timescale 1ns / 1fs

module dhavo_seq_tb;

    parameter int WAKE_CYCLES = 8;

    localparam real PERIOD = 4.0;
    localparam real SETTLE = 0.0005;
    localparam real SAME   = 0.000001;

    // Every phase sits in the open period after a rising edge, from 1 ps
    // after it to 1 ps before the next one, so that en and rst_n never
    // move in an edge's own time step and the flops never race the bench.
    localparam real FIRST_PHASE = 0.001;
    localparam real LAST_PHASE  = PERIOD - 0.001;

    // rx_valid must follow en within (WAKE_CYCLES + 1) periods for every
    // phase, which is the 36 ns wake budget at the default count of 8.
    // The counts of 2 and 15 are held to the same number of periods.
    localparam real LATENCY_LIMIT = (WAKE_CYCLES + 1) * PERIOD;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b0;
    logic pd;
    logic rx_valid;

    dhavo_seq #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .pd       (pd),
        .rx_valid (rx_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------

    int    failures = 0;
    int    checks   = 0;
    string case_name = "start";

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f ns  %s  %s", $realtime, case_name, what);
        end
    endtask

    function automatic bit same_time(input real a, input real b);
        return (a - b < SAME) && (b - a < SAME);
    endfunction

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------
    // run counts the edges since reset that sampled en high in a row.
    // pd must be low exactly while run is non-zero, and rx_valid high
    // from the WAKE_CYCLES-th edge after the first of them.

    int  run = 0;
    real edge_time = -1.0;
    real reset_time = -1.0;

    always @(posedge clk) begin
        edge_time = $realtime;
        run = (rst_n && en) ? run + 1 : 0;
        #(SETTLE);
        check(pd === (run == 0), $sformatf("pd %b after an edge with run %0d", pd, run));
        check(rx_valid === (run > WAKE_CYCLES),
              $sformatf("rx_valid %b after an edge with run %0d", rx_valid, run));
    end

    always @(negedge rst_n) begin
        reset_time = $realtime;
        run = 0;
        #(SETTLE);
        check(pd === 1'b1, $sformatf("pd %b with rst_n asserted", pd));
        check(rx_valid === 1'b0, $sformatf("rx_valid %b with rst_n asserted", rx_valid));
    end

    // ------------------------------------------------------------------
    // Output monitors
    // ------------------------------------------------------------------
    // Each change is timed against the last clock edge or reset, and the
    // pair is judged once the time step has settled.

    real pd_fall_time  = -1.0;
    real pd_rise_time  = -1.0;
    real valid_rise_time = -1.0;
    real valid_fall_time = -1.0;
    int  pd_falls      = 0;
    int  valid_rises   = 0;

    always @(pd) begin
        check(same_time($realtime, edge_time) || same_time($realtime, reset_time),
              "pd moved away from a clock edge or reset");
        if (pd === 1'b0) begin
            pd_fall_time = $realtime;
            pd_falls++;
        end else begin
            pd_rise_time = $realtime;
        end
    end

    always @(rx_valid) begin
        check(same_time($realtime, edge_time) || same_time($realtime, reset_time),
              "rx_valid moved away from a clock edge or reset");
        if (rx_valid === 1'b1) begin
            valid_rise_time = $realtime;
            valid_rises++;
        end else begin
            valid_fall_time = $realtime;
        end
    end

    always @(pd or rx_valid) begin
        #(SETTLE);
        check(!(pd === 1'b1 && rx_valid === 1'b1), "rx_valid high while pd is high");
    end

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // returns the time of the first edge that will sample the new level
    task automatic set_en(input logic level, input real phase, output real sampled_at);
        @(posedge clk);
        #(phase);
        en = level;
        sampled_at = edge_time + PERIOD;
    endtask

    task automatic standby;
        real unused;
        set_en(1'b0, 1.0, unused);
        edges(4);
    endtask

    task automatic expect_wake(input real en_rise, input real first_edge, input int pd_before,
                               input int valid_before);
        check(pd_falls == pd_before + 1, $sformatf("pd fell %0d times in a wake", pd_falls - pd_before));
        check(same_time(pd_fall_time, first_edge),
              $sformatf("pd fell at %0.3f ns, first sampling edge at %0.3f ns", pd_fall_time, first_edge));
        check(valid_rises == valid_before + 1,
              $sformatf("rx_valid rose %0d times in a wake", valid_rises - valid_before));
        check(same_time(valid_rise_time, first_edge + WAKE_CYCLES * PERIOD),
              $sformatf("rx_valid rose %0.3f ns after the first sampling edge",
                        valid_rise_time - first_edge));
        check(valid_rise_time - en_rise <= LATENCY_LIMIT + SAME,
              $sformatf("rx_valid rose %0.3f ns after the wake request", valid_rise_time - en_rise));
    endtask

    task automatic expect_sleep(input real low_edge);
        check(same_time(pd_rise_time, low_edge),
              $sformatf("pd rose at %0.3f ns, edge sampling en low at %0.3f ns", pd_rise_time, low_edge));
        check(valid_fall_time > low_edge - PERIOD + SAME && valid_fall_time <= pd_rise_time + SAME,
              $sformatf("rx_valid fell at %0.3f ns, pd rose at %0.3f ns", valid_fall_time, pd_rise_time));
    endtask

    // a wake from standby with en rising at the given phase
    task automatic wake(input real phase, output real en_rise, output real first_edge);
        int pd_before, valid_before;
        pd_before = pd_falls;
        valid_before = valid_rises;
        set_en(1'b1, phase, first_edge);
        en_rise = $realtime;
        edges(WAKE_CYCLES + 3);
        expect_wake(en_rise, first_edge, pd_before, valid_before);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    real phases[$];

    task automatic phase_sweep;
        real en_rise, first_edge, low_edge;
        foreach (phases[i]) begin
            case_name = $sformatf("phase sweep, en at %0.3f ns after an edge", phases[i]);
            standby();
            wake(phases[i], en_rise, first_edge);
            set_en(1'b0, phases[i], low_edge);
            edges(3);
            expect_sleep(low_edge);
        end
    endtask

    task automatic short_pulses;
        real widths[$] = '{0.001, 0.1, 0.5, 1.0, 2.0, 2.5, 3.0, 3.5, 3.9, 3.999};
        real starts[$] = '{0.001, 0.3, 1.0, 1.9, 2.5, 3.2, 3.7, 3.999};
        real last_edge, end_phase;
        int  pd_before, valid_before;
        bit  straddles;
        foreach (widths[w]) begin
            foreach (starts[s]) begin
                // a pulse that would end on an edge ends 1 ps before it instead
                end_phase = starts[s] + widths[w];
                if (end_phase > PERIOD - SETTLE && end_phase < PERIOD + SETTLE)
                    end_phase = LAST_PHASE;
                straddles = end_phase > PERIOD;
                case_name = $sformatf("pulse of %0.3f ns at %0.3f ns after an edge",
                                      end_phase - starts[s], starts[s]);
                standby();
                pd_before = pd_falls;
                valid_before = valid_rises;
                @(posedge clk);
                last_edge = $realtime;
                #(starts[s]);
                en = 1'b1;
                #(end_phase - starts[s]);
                en = 1'b0;
                edges(WAKE_CYCLES + 3);
                check(valid_rises == valid_before, "rx_valid rose after a short pulse");
                check(pd_falls == pd_before + (straddles ? 1 : 0),
                      $sformatf("pd fell %0d times, the pulse %s an edge", pd_falls - pd_before,
                                straddles ? "straddles" : "misses"));
                if (straddles)
                    check(same_time(pd_fall_time, last_edge + PERIOD) &&
                          same_time(pd_rise_time, last_edge + 2 * PERIOD),
                          "pd was not low for exactly the cycle after the sampling edge");
            end
        end
    endtask

    // en falls after the k-th edge of a wake (k = 0 is the first sampling
    // edge), stays low for `low` sampling edges, and rises again
    task automatic drop_and_return;
        real en_rise, first_edge, low_edge, unused;
        real fall_phases[$] = '{0.2, 3.8};
        foreach (fall_phases[f]) begin
            for (int low = 1; low <= 3; low++) begin
                for (int k = 0; k <= WAKE_CYCLES + 1; k++) begin
                    case_name = $sformatf("en low for %0d edges after edge %0d of a wake, phase %0.1f ns",
                                          low, k, fall_phases[f]);
                    standby();
                    set_en(1'b1, fall_phases[f], first_edge);
                    edges(k);
                    set_en(1'b0, fall_phases[f], low_edge);
                    edges(low - 1);
                    wake(PERIOD - fall_phases[f], en_rise, first_edge);
                    check(same_time(pd_rise_time, low_edge),
                          $sformatf("pd rose at %0.3f ns, edge sampling en low at %0.3f ns",
                                    pd_rise_time, low_edge));
                    check(k < WAKE_CYCLES || valid_fall_time <= pd_rise_time + SAME,
                          "rx_valid fell after pd rose");
                    set_en(1'b0, 1.0, unused);
                end
            end
        end
    endtask

    // rst_n is asserted after the k-th edge of a wake, held for two
    // edges, and released with en held high or with en low and raised later
    task automatic reset_during_count;
        real en_rise, first_edge, unused;
        int  pd_before, valid_before;
        for (int held_high = 0; held_high <= 1; held_high++) begin
            for (int k = 0; k <= WAKE_CYCLES + 1; k++) begin
                case_name = $sformatf("rst_n after edge %0d of a wake, en %s through reset", k,
                                      held_high ? "high" : "low");
                standby();
                set_en(1'b1, 1.3, first_edge);
                edges(k);
                @(posedge clk);
                #(2.1);
                rst_n = 1'b0;
                if (!held_high) begin
                    #(0.5);
                    en = 1'b0;
                end
                edges(2);
                pd_before = pd_falls;
                valid_before = valid_rises;
                #(0.7);
                rst_n = 1'b1;
                if (held_high) begin
                    en_rise = $realtime;
                    first_edge = edge_time + PERIOD;
                    edges(WAKE_CYCLES + 3);
                    expect_wake(en_rise, first_edge, pd_before, valid_before);
                end else begin
                    edges(2);
                    check(pd_falls == pd_before && valid_rises == valid_before,
                          "outputs moved after reset with en low");
                    wake(2.9, en_rise, first_edge);
                end
                set_en(1'b0, 1.0, unused);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        phases.push_back(FIRST_PHASE);
        for (int i = 1; i * 0.1 < PERIOD - SAME; i++)
            phases.push_back(i * 0.1);
        phases.push_back(LAST_PHASE);

        $display("dhavo_seq_tb: WAKE_CYCLES %0d, %0d phases of en", WAKE_CYCLES, phases.size());

        edges(2);
        #(0.7);
        rst_n = 1'b1;

        phase_sweep();
        short_pulses();
        drop_and_return();
        reset_during_count();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
