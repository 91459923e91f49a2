// =====================================================================
// dhavo_seq_tb.sv      Self-checking testbench of the sequencer
// =====================================================================

`timescale 1ns / 1fs

module dhavo_seq_tb;

    parameter int WAKE_CYCLES  = `DHAVO_WAKE_CYCLES;
    parameter int SLEEP_CYCLES = `DHAVO_SLEEP_CYCLES;

    localparam real PERIOD = 4.0;
    localparam real SETTLE = 0.0005;
    localparam real SAME   = 0.000001;

    // Every phase sits in the open period after a rising edge, from 1 ps
    // after it to 1 ps before the next one, so that en, rst_n and sleep
    // never move in an edge's own time step and the flops never race the
    // bench.
    localparam real FIRST_PHASE = 0.001;
    localparam real LAST_PHASE  = PERIOD - 0.001;

    // rx_valid must follow en within (WAKE_CYCLES + 1) periods for every
    // phase, which is 32 ns at the default count of 7, inside the 32.5 ns
    // aim of the wake budget. Other counts are held to the same number of
    // periods.
    localparam real LATENCY_LIMIT = (WAKE_CYCLES + 1) * PERIOD;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic sleep = 1'b0;
    logic en    = 1'b0;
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

    // The clock stops low once clock_on is cleared, and restarts on the
    // same half-period grid.
    bit clock_on = 1'b1;

    always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

    // Inputs of rx_valid's output gate. A netlist run names the gate's
    // pins instead, for example +define+VALID_TERMS={dut.u1.A,dut.u1.B}.
`ifndef VALID_TERMS
`define VALID_TERMS dut.valid_terms
`endif
    wire [7:0] terms = `VALID_TERMS;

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
    // run counts the edges since reset or sleep that sampled en high in a
    // row while en was let through. pd must be low exactly while run is
    // non-zero, and rx_valid high from the WAKE_CYCLES-th edge after the
    // first of them. sleep_age counts the edges that sampled sleep low
    // since it was last high. en is let through from the SLEEP_CYCLES-th
    // edge after the first of them, or as soon as rst_n has been low from
    // the second of them on, since a reset ends the exit count.

    localparam int LONG_AGO = 1 << 20;

    int  run        = 0;
    int  sleep_age  = LONG_AGO;
    bit  hold_cut   = 1'b0;
    real edge_time  = -1.0;
    real reset_time = -1.0;
    real sleep_time = -1.0;

    always @(posedge clk) begin
        edge_time = $realtime;
        if (sleep) begin
            sleep_age = 0;
            hold_cut  = 1'b0;
        end else if (sleep_age < LONG_AGO) begin
            sleep_age++;
        end
        if (!rst_n && sleep_age >= 2)
            hold_cut = 1'b1;
        run = (rst_n && !sleep && en && (sleep_age > SLEEP_CYCLES || hold_cut)) ? run + 1 : 0;
        #(SETTLE);
        check(pd === (run == 0), $sformatf("pd %b after an edge with run %0d", pd, run));
        check(rx_valid === (run > WAKE_CYCLES),
              $sformatf("rx_valid %b after an edge with run %0d", rx_valid, run));
    end

    always @(negedge rst_n) begin
        reset_time = $realtime;
        run = 0;
        if (sleep_age >= 2)
            hold_cut = 1'b1;
        #(SETTLE);
        check(pd === 1'b1, $sformatf("pd %b with rst_n asserted", pd));
        check(rx_valid === 1'b0, $sformatf("rx_valid %b with rst_n asserted", rx_valid));
    end

    always @(posedge sleep) begin
        sleep_time = $realtime;
        sleep_age = 0;
        hold_cut = 1'b0;
        run = 0;
        #(SETTLE);
        check(pd === 1'b1, $sformatf("pd %b at once with sleep asserted", pd));
        check(rx_valid === 1'b0, $sformatf("rx_valid %b at once with sleep asserted", rx_valid));
    end

    // ------------------------------------------------------------------
    // Output monitors
    // ------------------------------------------------------------------
    // Each change is timed against the last clock edge, reset or sleep,
    // and the pair is judged once the time step has settled.

    real pd_fall_time  = -1.0;
    real pd_rise_time  = -1.0;
    real valid_rise_time = -1.0;
    real valid_fall_time = -1.0;
    real valid_change_time = -1.0;
    int  pd_falls      = 0;
    int  valid_rises   = 0;

    function automatic bit at_event();
        return same_time($realtime, edge_time) || same_time($realtime, reset_time) ||
               same_time($realtime, sleep_time);
    endfunction

    always @(pd) begin
        check(at_event(), "pd moved away from a clock edge, reset or sleep");
        if (pd === 1'b0) begin
            pd_fall_time = $realtime;
            pd_falls++;
        end else begin
            pd_rise_time = $realtime;
        end
    end

    always @(rx_valid) begin
        check(at_event(), "rx_valid moved away from a clock edge, reset or sleep");
        check(!same_time($realtime, valid_change_time), "rx_valid pulsed within one time step");
        valid_change_time = $realtime;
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

    // No two inputs of the output gate may change in opposite directions
    // in one time step, or a netlist can pulse rx_valid for their skew.
    // Changes from or to an unknown level are not counted.

    logic [7:0] terms_last = '0;
    logic [7:0] terms_rose = '0;
    logic [7:0] terms_fell = '0;
    real        terms_time = -1.0;

    always @(terms) begin
        if (!same_time($realtime, terms_time)) begin
            terms_time = $realtime;
            terms_rose = '0;
            terms_fell = '0;
        end
        for (int i = 0; i < 8; i++) begin
            if (terms_last[i] === 1'b0 && terms[i] === 1'b1) terms_rose[i] = 1'b1;
            if (terms_last[i] === 1'b1 && terms[i] === 1'b0) terms_fell[i] = 1'b1;
        end
        terms_last = terms;
    end

    always @(terms) begin
        #(SETTLE);
        check(!(|terms_rose && |terms_fell),
              $sformatf("inputs of rx_valid's gate rose (%b) and fell (%b) at once", terms_rose, terms_fell));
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

    // pd falls once, at the SLEEP_CYCLES-th edge after the first edge that
    // samples sleep low or at the first edge that samples en if that is
    // later, and rx_valid rises WAKE_CYCLES edges after it
    task automatic expect_exit(input real low_edge, input real en_edge, input int pd_before,
                               input int valid_before);
        real first_edge;
        first_edge = low_edge + SLEEP_CYCLES * PERIOD;
        if (en_edge > first_edge)
            first_edge = en_edge;
        check(pd_falls == pd_before + 1, $sformatf("pd fell %0d times in a sleep exit", pd_falls - pd_before));
        check(same_time(pd_fall_time, first_edge),
              $sformatf("pd fell %0.3f ns after the first edge that sampled sleep low, expected %0.3f ns",
                        pd_fall_time - low_edge, first_edge - low_edge));
        check(valid_rises == valid_before + 1,
              $sformatf("rx_valid rose %0d times in a sleep exit", valid_rises - valid_before));
        check(same_time(valid_rise_time, first_edge + WAKE_CYCLES * PERIOD),
              $sformatf("rx_valid rose %0.3f ns after pd fell", valid_rise_time - pd_fall_time));
    endtask

    // stops the clock low, 1 ns after its last falling edge
    task automatic stop_clock;
        clock_on = 1'b0;
        wait (clk === 1'b0);
        #(1.0);
    endtask

    // returns the time of the first edge that samples sleep low
    task automatic release_sleep(input real phase, output real low_edge);
        @(posedge clk);
        #(phase);
        sleep = 1'b0;
        low_edge = edge_time + PERIOD;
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

    // sleep rises after the k-th edge of a wake with en held high, and
    // falls two edges later
    task automatic sleep_during_wake;
        real rise_phases[$] = '{0.3, 2.1, 3.7};
        real first_edge, low_edge, unused;
        int  pd_before, valid_before;
        foreach (rise_phases[p]) begin
            for (int k = 0; k <= WAKE_CYCLES + 1; k++) begin
                case_name = $sformatf("sleep %0.1f ns after edge %0d of a wake", rise_phases[p], k);
                standby();
                set_en(1'b1, 1.3, first_edge);
                edges(k);
                @(posedge clk);
                #(rise_phases[p]);
                sleep = 1'b1;
                edges(2);
                pd_before = pd_falls;
                valid_before = valid_rises;
                release_sleep(0.9 + p, low_edge);
                edges(SLEEP_CYCLES + WAKE_CYCLES + 3);
                expect_exit(low_edge, 0.0, pd_before, valid_before);
                set_en(1'b0, 1.0, unused);
            end
        end
    endtask

    // sleep rises with the clock stopped, during data or a count, and
    // falls with the clock stopped or after it has restarted
    task automatic sleep_clock_stopped;
        real first_edge, low_edge, unused;
        int  pd_before, valid_before;
        for (int variant = 0; variant < 4; variant++) begin
            case_name = $sformatf("sleep with the clock stopped %s, released %s",
                                  variant[0] ? "during data" : "during a count",
                                  variant[1] ? "before the clock restarts" : "after");
            standby();
            set_en(1'b1, 1.3, first_edge);
            edges(variant[0] ? WAKE_CYCLES + 2 : WAKE_CYCLES / 2);
            stop_clock();
            sleep = 1'b1;
            #(7.3);
            if (variant[1]) begin
                sleep = 1'b0;
                #(5.1);
            end
            pd_before = pd_falls;
            valid_before = valid_rises;
            clock_on = 1'b1;
            @(posedge clk);
            if (variant[1]) begin
                low_edge = $realtime;
            end else begin
                edges(2);
                release_sleep(0.9, low_edge);
            end
            edges(SLEEP_CYCLES + WAKE_CYCLES + 3);
            expect_exit(low_edge, 0.0, pd_before, valid_before);
            set_en(1'b0, 1.0, unused);
        end
    endtask

    // en first sampled at the given edge after the first edge that
    // samples sleep low, or raised during sleep where it is negative
    task automatic sleep_release_sweep;
        int  offsets[$] = '{-3, 0, 1, SLEEP_CYCLES - 1, SLEEP_CYCLES, SLEEP_CYCLES + 1};
        real release_phases[$] = '{FIRST_PHASE, 2.0, LAST_PHASE};
        real low_edge, en_edge, unused;
        int  pd_before, valid_before;
        foreach (release_phases[r]) begin
            foreach (offsets[o]) begin
                case_name = $sformatf("sleep released %0.3f ns after an edge, en sampled from edge %0d",
                                      release_phases[r], offsets[o]);
                standby();
                @(posedge clk);
                #(1.0);
                sleep = 1'b1;
                edges(2);
                if (offsets[o] < 0)
                    set_en(1'b1, 0.5, unused);
                edges(2);
                pd_before = pd_falls;
                valid_before = valid_rises;
                release_sleep(release_phases[r], low_edge);
                if (offsets[o] == 0)
                    en = 1'b1;
                if (offsets[o] > 0) begin
                    edges(offsets[o]);
                    #(1.3);
                    en = 1'b1;
                end
                en_edge = low_edge + (offsets[o] > 0 ? offsets[o] : 0) * PERIOD;
                edges(SLEEP_CYCLES + WAKE_CYCLES + 3);
                expect_exit(low_edge, en_edge, pd_before, valid_before);
                set_en(1'b0, 1.0, unused);
            end
        end
    endtask

    // sleep pulses that no clock edge samples, during data and in standby
    task automatic sleep_pulses;
        real widths[$] = '{0.001, 0.5, 2.5};
        real first_edge, low_edge, unused;
        int  pd_before, valid_before;
        foreach (widths[w]) begin
            for (int data = 0; data <= 1; data++) begin
                case_name = $sformatf("sleep pulse of %0.3f ns %s", widths[w], data ? "during data" : "in standby");
                standby();
                if (data) begin
                    set_en(1'b1, 1.3, first_edge);
                    edges(WAKE_CYCLES + 2);
                end
                pd_before = pd_falls;
                valid_before = valid_rises;
                @(posedge clk);
                #(1.0);
                sleep = 1'b1;
                #(widths[w]);
                sleep = 1'b0;
                low_edge = edge_time + PERIOD;
                if (!data) begin
                    #(0.2);
                    en = 1'b1;
                end
                edges(SLEEP_CYCLES + WAKE_CYCLES + 3);
                expect_exit(low_edge, 0.0, pd_before, valid_before);
                set_en(1'b0, 1.0, unused);
            end
        end
    endtask

    // rst_n low during a sleep exit with en high: a reset that starts
    // between the two edges of the sleep synchroniser and ends before the
    // second keeps the exit count, any later one ends it
    task automatic reset_during_exit;
        real starts[$] = '{0.5, 1.0, 2.0, SLEEP_CYCLES / 2, SLEEP_CYCLES - 1};
        real low_edge, reset_end, unused;
        int  pd_before, valid_before;
        foreach (starts[i]) begin
            case_name = $sformatf("rst_n %0.1f edges into a sleep exit", starts[i]);
            standby();
            set_en(1'b1, 1.3, unused);
            edges(2);
            @(posedge clk);
            #(1.0);
            sleep = 1'b1;
            edges(2);
            release_sleep(2.0, low_edge);
            pd_before = pd_falls;
            valid_before = valid_rises;
            @(posedge clk);
            if (starts[i] < 1.0) begin
                #(1.0);
                rst_n = 1'b0;
                #(2.0);
                rst_n = 1'b1;
                edges(SLEEP_CYCLES + WAKE_CYCLES + 3);
                expect_exit(low_edge, 0.0, pd_before, valid_before);
            end else begin
                edges(int'(starts[i]) - 1);
                #(1.1);
                rst_n = 1'b0;
                edges(2);
                #(0.7);
                rst_n = 1'b1;
                reset_end = edge_time + PERIOD;
                edges(WAKE_CYCLES + 3);
                check(same_time(pd_fall_time, reset_end),
                      $sformatf("pd fell at %0.3f ns, first edge after reset at %0.3f ns", pd_fall_time, reset_end));
                check(same_time(valid_rise_time, reset_end + WAKE_CYCLES * PERIOD),
                      $sformatf("rx_valid rose %0.3f ns after pd fell", valid_rise_time - pd_fall_time));
            end
            set_en(1'b0, 1.0, unused);
        end
    endtask

    // sleep and rst_n asserted and released in each order, gap edges
    // apart or 0.4 ns apart for a gap of 0, with en high throughout or
    // raised after the last step; the reference model judges each edge
    task automatic sleep_and_reset;
        // steps: 0 sleep rises, 1 sleep falls, 2 rst_n falls, 3 rst_n rises
        int orders[4][4] = '{'{0, 2, 1, 3}, '{0, 2, 3, 1}, '{2, 0, 1, 3}, '{2, 0, 3, 1}};
        int gaps[$] = '{0, 1, 3};
        real unused;
        foreach (orders[o]) begin
            foreach (gaps[g]) begin
                for (int late_en = 0; late_en <= 1; late_en++) begin
                    case_name = $sformatf("steps %0d%0d%0d%0d, %0d edges apart, en %s", orders[o][0],
                                          orders[o][1], orders[o][2], orders[o][3], gaps[g],
                                          late_en ? "raised after" : "high throughout");
                    standby();
                    if (!late_en)
                        set_en(1'b1, 1.3, unused);
                    edges(WAKE_CYCLES + 2);
                    @(posedge clk);
                    #(1.1);
                    for (int step = 0; step < 4; step++) begin
                        case (orders[o][step])
                            0: sleep = 1'b1;
                            1: sleep = 1'b0;
                            2: rst_n = 1'b0;
                            3: rst_n = 1'b1;
                        endcase
                        if (gaps[g] == 0) begin
                            #(0.4);
                        end else begin
                            edges(gaps[g]);
                            #(1.1);
                        end
                    end
                    if (late_en) begin
                        edges(2);
                        set_en(1'b1, 0.6, unused);
                    end
                    edges(SLEEP_CYCLES + WAKE_CYCLES + 3);
                    check(rx_valid === 1'b1, "no wake after sleep and reset");
                    set_en(1'b0, 1.0, unused);
                end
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

        $display("dhavo_seq_tb: WAKE_CYCLES %0d, SLEEP_CYCLES %0d, %0d phases of en", WAKE_CYCLES,
                 SLEEP_CYCLES, phases.size());

        edges(2);
        #(0.7);
        rst_n = 1'b1;

        phase_sweep();
        short_pulses();
        drop_and_return();
        reset_during_count();
        sleep_during_wake();
        sleep_clock_stopped();
        sleep_release_sweep();
        sleep_pulses();
        reset_during_exit();
        sleep_and_reset();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
