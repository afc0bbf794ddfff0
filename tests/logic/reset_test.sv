// ---------------------------------------------------------------------------
// reset_test.sv  Unknown outputs of the trim search after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD        = 20.0;
    localparam int  POWER_UP_HOLD = 1600 + 2 + 25;
    localparam int  WIDTH         = 14;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test = 1'b0;
    logic       clear = 1'b0;
    logic       load = 1'b0;
    logic [3:0] code_n_in = 4'b1010;
    logic [3:0] code_p_in = 4'b0101;
    logic       det_n = 1'b0;
    logic       det_p = 1'b0;
    logic [3:0] trim_n, trim_p;
    logic       rst_latch_n, rst_latch_p;
    logic       busy, done, defective_n, defective_p;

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

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int               samples = 0;

    string names [WIDTH] = '{
        "trim_n[3]", "trim_n[2]", "trim_n[1]", "trim_n[0]",
        "trim_p[3]", "trim_p[2]", "trim_p[1]", "trim_p[0]",
        "rst_latch_n", "rst_latch_p", "busy", "done", "defective_n", "defective_p"
    };

    assign outputs = {trim_n, trim_p, rst_latch_n, rst_latch_p, busy, done,
                      defective_n, defective_p};

    // Each bit is compared by case equality, because $isunknown on a
    // variable bit select in an automatic task read wrong in Icarus.
    task automatic sample(input string when);
        logic value;
        samples++;
        for (int index = 0; index < WIDTH; index++) begin
            value = outputs[WIDTH - 1 - index];
            if (value !== 1'b0 && value !== 1'b1 && !unknown[WIDTH - 1 - index]) begin
                unknown[WIDTH - 1 - index] = 1'b1;
                $display("unknown  %s  %s", names[index], when);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // rst_n starts unknown and is then driven low, because an initial value
    // in a declaration raises no edge for the asynchronous resets. The first
    // sample comes before any clock edge, so only those resets can have set
    // the outputs.
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 sample("before the first clock edge");

        repeat (8) begin
            @(posedge clk);
            #1 sample("with rst_n low");
        end

        #6 rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1 sample("after rst_n rose");
        end

        repeat (POWER_UP_HOLD) begin
            @(posedge clk);
            #1 sample("during the settling wait");
        end

        repeat (20) begin
            @(posedge clk);
            #1 sample("after the settling wait");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
