// ---------------------------------------------------------------------------
// logic_bench.sv  Trim search around the real-number sensor model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD        = 20.0;
    localparam int  SETTLE        = 1600;
    localparam int  LONG_RESET    = 25;
    localparam int  STEP_RESET    = 16;
    localparam int  CODE_SPAN     = 48;
    localparam int  SYNC_START    = 3;
    localparam int  POWER_UP_HOLD = SETTLE + 2 + LONG_RESET;
    localparam int  TIMEOUT       = 3000;
    localparam real STEP_MV       = 7.0;
    localparam real LATENCY_NS    = 2.0;
    localparam int  N             = 0;
    localparam int  P             = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       clear = 1'b0;
    logic       load = 1'b0;
    logic [3:0] code_n_in = 4'b0000;
    logic [3:0] code_p_in = 4'b0000;
    logic       det_n, det_p;
    logic [3:0] trim_n, trim_p;
    logic       rst_latch_n, rst_latch_p;
    logic       busy, done, defective_n, defective_p;
    logic       inj_n = 1'b0;
    logic       inj_p = 1'b0;
    logic       strike_n = 1'b0;
    logic       strike_p = 1'b0;
    real        strike_n_fc = 0.0;
    real        strike_p_fc = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    trim_search search (
        .clk         (clk),
        .rst_n       (rst_n),
        .test        (test),
        .clear       (clear),
        .load        (load),
        .code_n_in   (code_n_in),
        .code_p_in   (code_p_in),
        .det_n       (det_n),
        .det_p       (det_p),
        .trim_n      (trim_n),
        .trim_p      (trim_p),
        .rst_latch_n (rst_latch_n),
        .rst_latch_p (rst_latch_p),
        .busy        (busy),
        .done        (done),
        .defective_n (defective_n),
        .defective_p (defective_p)
    );

    tbics model (
        .TRIM_N      (trim_n),
        .TRIM_P      (trim_p),
        .RST_N       (rst_latch_n),
        .RST_P       (rst_latch_p),
        .DET_N       (det_n),
        .DET_P       (det_p),
        .INJ_N       (inj_n),
        .INJ_P       (inj_p),
        .STRIKE_N    (strike_n),
        .STRIKE_P    (strike_p),
        .STRIKE_N_FC (strike_n_fc),
        .STRIKE_P_FC (strike_p_fc)
    );

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    logic [19:0] outputs;
    logic        watching = 1'b0;
    int          unknown_count = 0;
    int          mismatch_count = 0;
    int          unused_code_count = 0;
    int          reset_cycles;
    int          reset_pulses;
    int          short_pulses;
    int          other_pulses;
    int          run_length;
    bit          reset_last;

    assign outputs = {trim_n, trim_p, rst_latch_n, rst_latch_p, busy, done,
                      defective_n, defective_p, det_n, det_p};

    always @(posedge clk)
        if (watching) begin
            if ($isunknown(outputs))
                unknown_count++;
            if (rst_latch_n !== rst_latch_p)
                mismatch_count++;
            if (trim_n == 4'b0000 || trim_p == 4'b0000)
                unused_code_count++;
        end

    // latch reset pulse widths
    always @(posedge clk) begin
        if (rst_latch_n) begin
            reset_cycles++;
            run_length++;
        end else if (reset_last) begin
            reset_pulses++;
            if (run_length == STEP_RESET)
                short_pulses++;
            else if (run_length != LONG_RESET)
                other_pulses++;
            run_length = 0;
        end
        reset_last = rst_latch_n;
    end

    task automatic clear_counts();
        reset_cycles = 0;
        reset_pulses = 0;
        short_pulses = 0;
        other_pulses = 0;
        run_length   = 0;
        reset_last   = rst_latch_n;
    endtask

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    int cases = 0;
    int failures = 0;

    task automatic report(input string name, input bit ok, input string detail);
        cases++;
        if (ok) begin
            $display("pass  %s  %s", name, detail);
        end else begin
            failures++;
            $display("FAIL  %s  %s", name, detail);
        end
    endtask

    task automatic print_figures();
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
    endtask

    // ------------------------------------------------------------------------
    // Model settings
    // ------------------------------------------------------------------------

    real default_trip_mv [0:1][1:15];
    real default_idle_mv [0:1];

    task automatic keep_defaults();
        for (int side = N; side <= P; side++) begin
            default_idle_mv[side] = model.idle_mv[side];
            for (int code = 1; code <= 15; code++)
                default_trip_mv[side][code] = model.trip_mv[side][code];
        end
    endtask

    task automatic restore_model();
        for (int side = N; side <= P; side++) begin
            model.idle_mv[side] = default_idle_mv[side];
            for (int code = 1; code <= 15; code++)
                model.trip_mv[side][code] = default_trip_mv[side][code];
        end
    endtask

    // Equal steps around the idle level, half a step clear of it on either
    // side of the first holding code. A first holding code of 0 holds nowhere.
    task automatic place_trips(input int side, input int holding);
        for (int code = 1; code <= 15; code++)
            model.trip_mv[side][code] = model.idle_mv[side]
                                      + STEP_MV * (holding - code) + STEP_MV / 2;
    endtask

    task automatic place_both(input int holding_n, input int holding_p);
        restore_model();
        place_trips(N, holding_n);
        place_trips(P, holding_p);
    endtask

    // ------------------------------------------------------------------------
    // Expected search result from the model's own table
    // ------------------------------------------------------------------------

    function automatic int first_holding(input int side);
        for (int code = 15; code >= 1; code--)
            if (model.trip_mv[side][code] >= model.idle_mv[side])
                return code;
        return 0;
    endfunction

    function automatic int expect_code(input int holding);
        return (holding >= 2) ? holding - 1 : 1;
    endfunction

    function automatic int codes_visited(input int holding_n, input int holding_p);
        int last_n, last_p;
        last_n = (holding_n < 1) ? 1 : holding_n;
        last_p = (holding_p < 1) ? 1 : holding_p;
        return 16 - ((last_n < last_p) ? last_n : last_p);
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Inputs change 3 ns after an edge, off the clock as a tester would.
    task automatic settle();
        @(posedge clk);
        #3;
    endtask

    // Outputs are read 1 ns after each edge, once they have settled.
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic await_done(inout int edges);
        bit was_done;
        bit rose;
        was_done = done;
        rose = 1'b0;
        while (!rose && edges < TIMEOUT) begin
            next_edge();
            edges++;
            rose = done && !was_done;
            was_done = done;
        end
    endtask

    // Pulse test and count edges until done rises.
    task automatic run_search(output int edges);
        settle();
        clear_counts();
        test = 1'b1;
        edges = 0;
        fork
            begin
                cycles(3);
                test = 1'b0;
            end
            await_done(edges);
        join
    endtask

    task automatic pulse_load(input logic [3:0] code_n, input logic [3:0] code_p);
        code_n_in = code_n;
        code_p_in = code_p;
        settle();
        load = 1'b1;
        settle();
        load = 1'b0;
    endtask

    task automatic pulse_clear();
        settle();
        clear = 1'b1;
        settle();
        clear = 1'b0;
    endtask

    task automatic power_cycle();
        #5 rst_n = 1'b0;
        cycles(3);
        #7 rst_n = 1'b1;
    endtask

    task automatic strike(input int side, input real charge_fc);
        if (side == N) begin
            strike_n_fc = charge_fc;
            strike_n    = 1'b1;
            #0.1 strike_n = 1'b0;
        end else begin
            strike_p_fc = charge_fc;
            strike_p    = 1'b1;
            #0.1 strike_p = 1'b0;
        end
    endtask

    function automatic logic flag(input int side);
        return (side == N) ? det_n : det_p;
    endfunction

    // Time from a strike to its flag, or -1 with no flag within 20 ns
    task automatic strike_latency(input int side, input real charge_fc, output real latency);
        real start;
        start = $realtime;
        fork
            strike(side, charge_fc);
        join_none
        // Icarus does not wake a wait on a function call, so each flag is named.
        fork : look
            if (side == N)
                wait (det_n === 1'b1);
            else
                wait (det_p === 1'b1);
            #20;
        join_any
        disable look;
        latency = (flag(side) === 1'b1) ? $realtime - start : -1.0;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check_search(input string name, input int holding_n,
                                input int holding_p, input int edges);
        string detail;
        int    codes;
        int    edges_expected;
        bit    ok;

        codes = codes_visited(holding_n, holding_p);
        edges_expected = SYNC_START + CODE_SPAN * codes + LONG_RESET;
        ok = (trim_n === expect_code(holding_n))
           && (trim_p === expect_code(holding_p))
           && (defective_n === (holding_n < 2))
           && (defective_p === (holding_p < 2))
           && done && !busy
           && (edges == edges_expected)
           && (short_pulses == codes) && (other_pulses == 0);
        detail = $sformatf({"trim %b/%b (want %0d/%0d) defective %b/%b edges %0d (want %0d) ",
                            "short resets %0d other %0d"},
                           trim_n, trim_p, expect_code(holding_n), expect_code(holding_p),
                           defective_n, defective_p, edges, edges_expected,
                           short_pulses, other_pulses);
        report(name, ok, detail);
    endtask

    task automatic search_and_check(input string name);
        int holding_n, holding_p, edges;
        holding_n = first_holding(N);
        holding_p = first_holding(P);
        run_search(edges);
        check_search(name, holding_n, holding_p, edges);
    endtask

    task automatic check_quiet(input string name);
        cycles(100);
        report(name, det_n === 1'b0 && det_p === 1'b0,
               $sformatf("det %b/%b at trim %b/%b", det_n, det_p, trim_n, trim_p));
    endtask

    task automatic check_outputs_at_reset(input string name);
        bit ok;
        ok = (trim_n === 4'b0001) && (trim_p === 4'b0001)
           && (rst_latch_n === 1'b1) && (rst_latch_p === 1'b1)
           && (busy === 1'b0) && (done === 1'b0)
           && (defective_n === 1'b0) && (defective_p === 1'b0);
        report(name, ok, $sformatf("outputs %b", outputs));
    endtask

    task automatic check_power_up_hold(input string name);
        int count;
        count = 0;
        while (rst_latch_n && count < TIMEOUT) begin
            next_edge();
            count++;
        end
        report(name, count == POWER_UP_HOLD && rst_latch_p === rst_latch_n,
               $sformatf("held %0d edges, want %0d", count, POWER_UP_HOLD));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int  edges;
    int  count;
    real latency_n, latency_p;
    bit  ok;

    initial begin
        #1 keep_defaults();

        // ----------------------------------------------------------------
        // Power-up
        // ----------------------------------------------------------------

        cycles(3);
        #1;
        check_outputs_at_reset("power-up: outputs at reset values while rst_n is low");
        report("power-up: no output unknown while rst_n is low", !$isunknown(outputs),
               $sformatf("outputs %b", outputs));

        watching = 1'b1;
        #6 rst_n = 1'b1;
        check_power_up_hold("power-up: both latch resets held through the settling wait");
        check_quiet("power-up: no flag after the first release at the design-target trips");

        // The gate settles 30 us after reset at a level above every trip, so
        // a search run before then would find both sensors defective.
        power_cycle();
        model.idle_mv[N] = 60.0;
        model.idle_mv[P] = 60.0;
        fork
            begin
                #30us;
                restore_model();
            end
        join_none
        cycles(100);
        run_search(edges);
        ok = (trim_n === expect_code(8)) && (trim_p === expect_code(8))
           && !defective_n && !defective_p && done && !busy;
        report("power-up: a search asked for during the wait lands at the settled codes", ok,
               $sformatf("trim %b/%b defective %b/%b", trim_n, trim_p, defective_n, defective_p));
        count = SETTLE - 100 + LONG_RESET + CODE_SPAN * codes_visited(8, 8) + LONG_RESET;
        report("power-up: the search starts only once the wait is over",
               edges > SETTLE - 100 && edges <= count,
               $sformatf("done after %0d edges, at most %0d", edges, count));

        power_cycle();
        cycles(200);
        pulse_load(4'b1001, 4'b0101);
        count = 0;
        await_done(count);
        ok = (trim_n === 4'b1001) && (trim_p === 4'b0101) && !defective_n && !defective_p
           && (count > SETTLE - 250) && !det_n && !det_p;
        report("power-up: a load during the wait is applied once it ends", ok,
               $sformatf("trim %b/%b done after %0d edges", trim_n, trim_p, count));

        // ----------------------------------------------------------------
        // Searches
        // ----------------------------------------------------------------

        restore_model();
        search_and_check("search: design-target trips, no idle disturbance");
        check_quiet("search: both sensors hold at the reported codes");

        strike_latency(N, 50.0, latency_n);
        strike_latency(P, 50.0, latency_p);
        report("search: 50 fC caught on each well within 2 ns with the reported codes",
               latency_n > 0.0 && latency_n <= LATENCY_NS && latency_p > 0.0 && latency_p <= LATENCY_NS,
               $sformatf("latency %.2f / %.2f ns", latency_n, latency_p));
        cycles(50);
        report("search: flags held until reset", det_n === 1'b1 && det_p === 1'b1,
               $sformatf("det %b/%b", det_n, det_p));

        pulse_clear();
        cycles(30);
        model.idle_mv[N] = 12.0;
        model.idle_mv[P] = 20.0;
        search_and_check("search: idle disturbance of 12 / 20 mV moves the landing codes");
        check_quiet("search: both sensors hold with the disturbance");

        place_both(15, 2);
        search_and_check("search: N holds at 1111 and reports 1110, P holds at 0010 and reports 0001");
        check_quiet("search: sensors hold at 1110 / 0001");

        place_both(2, 15);
        search_and_check("search: N holds at 0010 and reports 0001, P holds at 1111 and reports 1110");

        place_both(11, 4);
        search_and_check("search: N and P land at separate codes, N stops stepping first");

        // A flag 24 cycles into each watch, from an overdrive of 25 uV
        place_both(9, 6);
        for (int code = 10; code <= 15; code++)
            model.trip_mv[N][code] = model.idle_mv[N] - 0.025;
        search_and_check("search: slow decisions late in the watch still step the code");

        // An overdrive of 15 uV decides in 800 ns, after the watch has closed,
        // so the search keeps 1111 and the flag rises once it has ended.
        place_both(9, 6);
        for (int code = 10; code <= 15; code++)
            model.trip_mv[N][code] = model.idle_mv[N] - 0.015;
        run_search(edges);
        check_search("search: decisions slower than the watch are not seen", 15, 6, edges);
        cycles(60);
        report("search: the slow flag rises after the search at 1110", det_n === 1'b1,
               $sformatf("det %b/%b", det_n, det_p));
        pulse_clear();
        cycles(30);

        // one strike in the watch of the N holding code
        place_both(10, 7);
        fork
            begin
                // Wait on the release itself, because trim and reset change
                // on the same edge and a level wait can see them a delta apart.
                do
                    @(negedge rst_latch_n);
                while (trim_n !== 4'd10);
                cycles(10);
                strike(N, 20.0);
            end
        join_none
        run_search(edges);
        check_search("search: a strike during the watch of the holding code steps past it",
                     9, 7, edges);

        // ----------------------------------------------------------------
        // Defective sensors
        // ----------------------------------------------------------------

        place_both(1, 9);
        search_and_check("defective: N holds only at 0001");

        place_both(8, 0);
        search_and_check("defective: P holds nowhere");

        place_both(0, 1);
        search_and_check("defective: N holds nowhere, P only at 0001");

        // ----------------------------------------------------------------
        // Clear after a detection
        // ----------------------------------------------------------------

        restore_model();
        run_search(edges);
        cycles(20);
        strike_latency(N, 50.0, latency_n);
        cycles(50);
        ok = det_n && !det_p && !rst_latch_n;
        settle();
        clear_counts();
        clear = 1'b1;
        @(posedge clk);
        #3 clear = 1'b0;
        cycles(60);
        ok = ok && (reset_cycles == LONG_RESET) && (reset_pulses == 1) && !det_n && !det_p;
        report("clear: a 25-cycle latch reset clears the held N flag", ok,
               $sformatf("held %0d cycles in %0d pulses, det %b/%b", reset_cycles,
                         reset_pulses, det_n, det_p));
        strike_latency(N, 50.0, latency_n);
        report("clear: the N sensor is re-armed", latency_n > 0.0 && latency_n <= LATENCY_NS,
               $sformatf("latency %.2f ns", latency_n));

        pulse_clear();
        cycles(30);
        settle();
        inj_n = 1'b1;
        inj_p = 1'b1;
        cycles(5);
        ok = det_n && det_p;
        inj_n = 1'b0;
        inj_p = 1'b0;
        pulse_clear();
        cycles(30);
        report("clear: both test charges caught and cleared", ok && !det_n && !det_p,
               $sformatf("det %b/%b", det_n, det_p));

        // ----------------------------------------------------------------
        // Stored codes
        // ----------------------------------------------------------------

        place_both(3, 14);
        clear_counts();
        pulse_load(4'b0110, 4'b1010);
        count = 0;
        await_done(count);
        ok = (trim_n === 4'b0110) && (trim_p === 4'b1010) && !defective_n && !defective_p
           && (reset_cycles == LONG_RESET) && !busy && (count == LONG_RESET);
        report("load: stored codes applied with a 25-cycle reset and no search", ok,
               $sformatf("trim %b/%b defective %b/%b reset %0d cycles, done after %0d",
                         trim_n, trim_p, defective_n, defective_p, reset_cycles, count));
        cycles(20);
        report("load: N at 0110 flags at once against trips that hold only to 0011",
               det_n === 1'b1 && det_p === 1'b0, $sformatf("det %b/%b", det_n, det_p));

        restore_model();
        pulse_load(4'b0000, 4'b0101);
        count = 0;
        await_done(count);
        ok = (trim_n === 4'b0001) && (trim_p === 4'b0101) && defective_n && !defective_p;
        cycles(20);
        report("load: 0000 on N applies 0001 and marks N defective", ok && det_n === 1'b0,
               $sformatf("trim %b/%b defective %b/%b det %b", trim_n, trim_p, defective_n,
                         defective_p, det_n));

        pulse_load(4'b1001, 4'b0000);
        count = 0;
        await_done(count);
        ok = (trim_n === 4'b1001) && (trim_p === 4'b0001) && !defective_n && defective_p;
        report("load: 0000 on P applies 0001 and marks P defective", ok,
               $sformatf("trim %b/%b defective %b/%b", trim_n, trim_p, defective_n, defective_p));

        // ----------------------------------------------------------------
        // Requests during a search
        // ----------------------------------------------------------------

        place_both(6, 9);
        settle();
        clear_counts();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        edges = 3;
        for (int i = 0; i < 2; i++) begin
            cycles(100);
            test = 1'b1;
            cycles(5);
            test = 1'b0;
            edges += 105;
        end
        await_done(edges);
        check_search("during a search: test edges are ignored", 6, 9, edges);

        place_both(6, 9);
        settle();
        clear_counts();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        edges = 3;
        cycles(150);
        code_n_in = 4'b0011;
        code_p_in = 4'b0011;
        load = 1'b1;
        cycles(2);
        load = 1'b0;
        edges += 152;
        await_done(edges);
        check_search("during a search: a load is ignored", 6, 9, edges);

        place_both(6, 9);
        settle();
        clear_counts();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        edges = 3;
        cycles(210);
        clear = 1'b1;
        cycles(2);
        clear = 1'b0;
        edges += 212;
        await_done(edges);
        check_search("during a search: a clear is ignored", 6, 9, edges);

        // ----------------------------------------------------------------
        // Reset during a search
        // ----------------------------------------------------------------

        place_both(5, 5);
        settle();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        cycles(200);
        #5 rst_n = 1'b0;
        #1;
        check_outputs_at_reset("reset: a search is abandoned at once");
        cycles(3);
        #6 rst_n = 1'b1;
        check_power_up_hold("reset: the settling wait runs again after the reset");
        check_quiet("reset: no flag after the release");
        place_both(12, 3);
        search_and_check("reset: a search after the abandoned one");

        // ----------------------------------------------------------------
        // Whole run
        // ----------------------------------------------------------------

        report("monitor: no unknown output after the first reset", unknown_count == 0,
               $sformatf("%0d samples with X or Z", unknown_count));
        report("monitor: both latch resets identical", mismatch_count == 0,
               $sformatf("%0d mismatches", mismatch_count));
        report("monitor: code 0000 never applied", unused_code_count == 0,
               $sformatf("%0d samples", unused_code_count));

        print_figures();
        $finish;
    end

    initial begin
        #5ms;
        report("bench finished within 5 ms", 1'b0, "timed out");
        print_figures();
        $fatal(1, "logic_bench timed out");
    end

endmodule
