// ---------------------------------------------------------------------------
// trim_search_tb.sv  Self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Behavioural sensor
// ---------------------------------------------------------------------------

module sensor_stub (
    input  logic [3:0] trim,
    input  logic       reset,
    output logic       flag
);

    int  landing      = 8;
    real set_delay    = 70.0;
    int  disturb_code = -1;
    int  strike_floor = 3;

    initial flag = 1'b0;

    always @(posedge reset)
        flag = 1'b0;

    // Codes above the landing code flag idle a set time after release. The
    // delay stays under 48 cycles so the next release is never missed.
    always @(negedge reset) begin
        if (trim > landing || trim == disturb_code) begin
            if (trim == disturb_code)
                disturb_code = -1;
            #(set_delay);
            if (!reset)
                flag = 1'b1;
        end
    end

    task automatic strike();
        if (!reset && trim >= strike_floor)
            flag = 1'b1;
    endtask

endmodule

// ---------------------------------------------------------------------------
// Testbench
// ---------------------------------------------------------------------------

module trim_search_tb;

    localparam real PERIOD     = 20.0;
    localparam int  LONG_RESET = 25;
    localparam int  STEP_RESET = 16;
    localparam int  CODE_SPAN  = 48;
    localparam int  SYNC_START = 3;
    localparam int  SETTLE     = 1600;
    localparam int  TIMEOUT    = 3000;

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

    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) clk = ~clk;

    trim_search dut (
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

    sensor_stub sensor_n (.trim(trim_n), .reset(rst_latch_n), .flag(det_n));
    sensor_stub sensor_p (.trim(trim_p), .reset(rst_latch_p), .flag(det_p));

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    logic [19:0] outputs;
    logic        watching = 1'b0;
    int          unknown_count = 0;
    int          mismatch_count = 0;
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
    // Helpers
    // ------------------------------------------------------------------------

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s  %s", name, detail);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Inputs change 3 ns after an edge, off the clock as a tester would.
    task automatic settle();
        @(posedge clk);
        #3;
    endtask

    task automatic power_on();
        rst_n = 1'b0;
        cycles(5);
        #7 rst_n = 1'b1;
        wait (!rst_latch_n);
        settle();
    endtask

    task automatic set_sensors(input int landing_n, input int landing_p);
        sensor_n.landing      = landing_n;
        sensor_p.landing      = landing_p;
        sensor_n.set_delay    = 70.0;
        sensor_p.set_delay    = 110.0;
        sensor_n.disturb_code = -1;
        sensor_p.disturb_code = -1;
    endtask

    function automatic int expect_code(input int landing);
        return (landing >= 2) ? landing - 1 : 1;
    endfunction

    function automatic int codes_visited(input int landing_n, input int landing_p);
        int last_n, last_p;
        last_n = (landing_n < 1) ? 1 : (landing_n > 15 ? 15 : landing_n);
        last_p = (landing_p < 1) ? 1 : (landing_p > 15 ? 15 : landing_p);
        return 16 - ((last_n < last_p) ? last_n : last_p);
    endfunction

    // Outputs are read 1 ns after each edge, once they have settled.
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    // Count edges up to the one that raises done.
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

    task automatic pulse_load();
        settle();
        load = 1'b1;
        settle();
        load = 1'b0;
    endtask

    // Pulse test and count edges until done rises.
    task automatic start_search(output int edges);
        settle();
        clear_counts();
        test = 1'b1;
        edges = 0;
        fork
            begin
                cycles(3);
                test = 1'b0;
            end
            begin
                await_done(edges);
            end
        join
    endtask

    task automatic check_search(input string name, input int landing_n,
                                input int landing_p, input int edges);
        string detail;
        int    codes;
        bit    ok;

        codes = codes_visited(landing_n, landing_p);
        ok = (trim_n == expect_code(landing_n))
           && (trim_p == expect_code(landing_p))
           && (defective_n == (landing_n < 2))
           && (defective_p == (landing_p < 2))
           && done && !busy
           && (edges == SYNC_START + CODE_SPAN * codes + LONG_RESET)
           && (short_pulses == codes) && (other_pulses == 0);
        detail = $sformatf({"trim %b/%b defective %b/%b edges %0d (want %0d) ",
                            "pulses %0d short %0d other %0d"},
                           trim_n, trim_p, defective_n, defective_p, edges,
                           SYNC_START + CODE_SPAN * codes + LONG_RESET,
                           reset_pulses, short_pulses, other_pulses);
        report(name, ok, detail);
    endtask

    task automatic check_idle(input string name);
        cycles(100);
        report(name, !det_n && !det_p, $sformatf("det %b/%b", det_n, det_p));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // landing codes of the N and P stand-ins, one pair a search
    function automatic int landing_pair(input int index, input bit p_side);
        case (index)
            0:       return p_side ? 4 : 15;
            1:       return p_side ? 13 : 11;
            2:       return p_side ? 7 : 7;
            3:       return p_side ? 12 : 2;
            default: return p_side ? 2 : 9;
        endcase
    endfunction

    int edges;
    int reference;
    int count;
    bit ok;

    initial begin
        set_sensors(8, 8);

        // reset
        cycles(3);
        #1;
        ok = (trim_n == 4'b0001) && (trim_p == 4'b0001) && rst_latch_n && rst_latch_p
           && !busy && !done && !defective_n && !defective_p;
        ok = ok && !$isunknown(outputs);
        report("reset: outputs defined and at reset values", ok,
               $sformatf("outputs %b", outputs));

        watching = 1'b1;
        clear_counts();
        #7 rst_n = 1'b1;
        count = 0;
        while (rst_latch_n && count < TIMEOUT) begin
            next_edge();
            count++;
        end
        report("reset: latch reset held through the settling wait and 25 cycles more",
               count == SETTLE + LONG_RESET + 2, $sformatf("held %0d edges", count));

        // search asked for during the settling wait
        rst_n = 1'b0;
        cycles(3);
        set_sensors(9, 6);
        #7 rst_n = 1'b1;
        cycles(100);
        start_search(edges);
        ok = (trim_n == expect_code(9)) && (trim_p == expect_code(6))
           && !defective_n && !defective_p && done && !busy;
        report("power-up: a search asked for during the settling wait lands right", ok,
               $sformatf("trim %b/%b defective %b/%b", trim_n, trim_p, defective_n, defective_p));
        reference = SETTLE - 100 + LONG_RESET + CODE_SPAN * codes_visited(9, 6) + LONG_RESET;
        ok = (edges > SETTLE - 100) && (edges <= reference);
        report("power-up: the search starts only once the wait is over", ok,
               $sformatf("done after %0d edges, at most %0d", edges, reference));

        // load asked for during the settling wait
        rst_n = 1'b0;
        cycles(3);
        #7 rst_n = 1'b1;
        cycles(200);
        code_n_in = 4'b1001;
        code_p_in = 4'b0101;
        pulse_load();
        count = 0;
        await_done(count);
        ok = (trim_n == 4'b1001) && (trim_p == 4'b0101) && !defective_n && !defective_p
           && (count > SETTLE - 250) && !det_n && !det_p;
        report("power-up: a load during the settling wait is applied once it ends", ok,
               $sformatf("trim %b/%b done after %0d edges", trim_n, trim_p, count));

        // landing codes
        for (int i = 0; i < 5; i++) begin
            set_sensors(landing_pair(i, 0), landing_pair(i, 1));
            start_search(edges);
            check_search($sformatf("search: N lands at %0d, P lands at %0d",
                                   landing_pair(i, 0), landing_pair(i, 1)),
                         landing_pair(i, 0), landing_pair(i, 1), edges);
            check_idle($sformatf("search: sensors hold at %0d/%0d after the search",
                                 expect_code(landing_pair(i, 0)), expect_code(landing_pair(i, 1))));
        end

        // defective sensors
        set_sensors(0, 10);
        start_search(edges);
        check_search("defective: N still set at 0001", 0, 10, edges);

        set_sensors(9, 1);
        start_search(edges);
        check_search("defective: P holds only at 0001", 9, 1, edges);

        set_sensors(1, 0);
        start_search(edges);
        check_search("defective: N holds only at 0001, P set at 0001", 1, 0, edges);

        // disturbances
        set_sensors(12, 6);
        sensor_n.set_delay = 565.0;
        start_search(edges);
        check_search("disturbance: N flags 28 cycles into each watch", 12, 6, edges);

        set_sensors(12, 6);
        sensor_n.disturb_code = 12;
        start_search(edges);
        check_search("disturbance: one flag at the N landing code steps past it",
                     11, 6, edges);

        // retrigger during a search
        set_sensors(6, 9);
        start_search(reference);
        set_sensors(6, 9);
        settle();
        clear_counts();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        edges = 3;
        for (int i = 0; i < 2; i++) begin
            cycles(100);
            edges += 100;
            test = 1'b1;
            cycles(5);
            test = 1'b0;
            edges += 5;
        end
        await_done(edges);
        check_search("retrigger: test edges during a search are ignored", 6, 9, edges);

        // clear and load during a search
        set_sensors(6, 9);
        settle();
        clear_counts();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        edges = 3;
        cycles(150);
        edges += 150;
        clear = 1'b1;
        cycles(2);
        clear = 1'b0;
        edges += 2;
        cycles(60);
        edges += 60;
        code_n_in = 4'b0011;
        code_p_in = 4'b0011;
        load = 1'b1;
        cycles(2);
        load = 1'b0;
        edges += 2;
        await_done(edges);
        check_search("clear: ignored during a search, load likewise", 6, 9, edges);

        // clear after a detection
        set_sensors(6, 9);
        start_search(edges);
        cycles(20);
        sensor_n.strike();
        cycles(10);
        ok = det_n && !det_p && !rst_latch_n;
        settle();
        clear_counts();
        clear = 1'b1;
        @(posedge clk);
        #3 clear = 1'b0;
        count = 0;
        while (count < 60) begin
            @(posedge clk);
            count++;
        end
        ok = ok && (reset_cycles == LONG_RESET) && (reset_pulses == 1) && !det_n && !det_p;
        report("clear: re-arms after a detection with a 25-cycle latch reset", ok,
               $sformatf("held %0d cycles in %0d pulses, det %b/%b", reset_cycles,
                         reset_pulses, det_n, det_p));

        // load of stored codes
        rst_n = 1'b0;
        cycles(3);
        set_sensors(7, 11);
        power_on();
        code_n_in = 4'b0110;
        code_p_in = 4'b1010;
        clear_counts();
        pulse_load();
        count = 0;
        await_done(count);
        ok = (trim_n == 4'b0110) && (trim_p == 4'b1010) && !defective_n && !defective_p
           && (reset_cycles == LONG_RESET) && !busy && (count == LONG_RESET);
        report("load: stored codes applied after a power-up with a 25-cycle reset", ok,
               $sformatf("trim %b/%b defective %b/%b reset %0d cycles, done after %0d",
                         trim_n, trim_p, defective_n, defective_p, reset_cycles, count));

        cycles(50);
        ok = !det_n && !det_p;
        sensor_p.strike();
        cycles(5);
        ok = ok && !det_n && det_p;
        sensor_n.strike();
        cycles(5);
        ok = ok && det_n && det_p && !rst_latch_n;
        report("load: strikes are caught with the loaded codes, no search", ok,
               $sformatf("det %b/%b", det_n, det_p));

        // load of 0000
        code_n_in = 4'b0000;
        code_p_in = 4'b0101;
        pulse_load();
        count = 0;
        await_done(count);
        ok = (trim_n == 4'b0001) && (trim_p == 4'b0101) && defective_n && !defective_p;
        report("load: 0000 applies 0001 and marks the sensor defective", ok,
               $sformatf("trim %b/%b defective %b/%b", trim_n, trim_p, defective_n,
                         defective_p));

        code_n_in = 4'b1001;
        code_p_in = 4'b0000;
        pulse_load();
        count = 0;
        await_done(count);
        ok = (trim_n == 4'b1001) && (trim_p == 4'b0001) && !defective_n && defective_p;
        report("load: 0000 on P alone", ok,
               $sformatf("trim %b/%b defective %b/%b", trim_n, trim_p, defective_n,
                         defective_p));

        // reset in the middle of a search
        set_sensors(5, 5);
        settle();
        test = 1'b1;
        cycles(3);
        test = 1'b0;
        cycles(200);
        #5 rst_n = 1'b0;
        #1;
        ok = (trim_n == 4'b0001) && (trim_p == 4'b0001) && rst_latch_n && !busy && !done
           && !defective_n && !defective_p;
        cycles(3);
        #7 rst_n = 1'b1;
        report("reset: a search is abandoned and outputs return to reset values", ok,
               $sformatf("outputs %b", outputs));
        wait (!rst_latch_n);
        set_sensors(5, 5);
        start_search(edges);
        check_search("reset: a search after the abandoned one", 5, 5, edges);

        // test and load held through a reset
        settle();
        test = 1'b1;
        load = 1'b1;
        code_n_in = 4'b0011;
        code_p_in = 4'b0011;
        cycles(2);
        #5 rst_n = 1'b0;
        cycles(3);
        #7 rst_n = 1'b1;
        count = 0;
        ok = 1'b1;
        while (count < 100) begin
            next_edge();
            count++;
            ok = ok && !busy && !done && (trim_n == 4'b0001) && (trim_p == 4'b0001);
        end
        test = 1'b0;
        load = 1'b0;
        report("reset: test and load held high through a reset start nothing", ok,
               $sformatf("busy %b done %b trim %b/%b", busy, done, trim_n, trim_p));
        wait (!rst_latch_n);
        set_sensors(10, 3);
        start_search(edges);
        check_search("reset: test works again once it has fallen", 10, 3, edges);

        // whole run
        report("monitor: no unknown output after reset", unknown_count == 0,
               $sformatf("%0d samples with X or Z", unknown_count));
        report("monitor: both latch resets identical", mismatch_count == 0,
               $sformatf("%0d mismatches", mismatch_count));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

    initial begin
        #2ms;
        $display("FAIL  testbench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1);
    end

endmodule
