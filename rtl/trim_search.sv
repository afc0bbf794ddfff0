// ---------------------------------------------------------------------------
// trim_search.sv  Trim search and latch control of the sensor pair
// ---------------------------------------------------------------------------

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       clear,
    input  logic       load,
    input  logic [3:0] code_n_in,
    input  logic [3:0] code_p_in,
    input  logic       det_n,
    input  logic       det_p,
    output logic [3:0] trim_n,
    output logic [3:0] trim_p,
    output logic       rst_latch_n,
    output logic       rst_latch_p,
    output logic       busy,
    output logic       done,
    output logic       defective_n,
    output logic       defective_p
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [3:0] CODE_FIRST  = 4'b1111;
    localparam logic [3:0] CODE_LAST   = 4'b0001;
    // The reset between codes lasts 320 ns. On the drawn sensors node A and
    // the reference lines take 100 to 300 ns to recover from a flag and a
    // code step, and a shorter reset judged each code against the last.
    localparam logic [4:0] STEP_RESET  = 5'd16;
    localparam logic [4:0] WATCH_LAST  = 5'd31;

    // The long reset lasts 500 ns, five time constants of the slowest well
    // tie (100 ns). A flag cleared before the well settles would restore the
    // sense gate to a displaced well and leave the sensor blind.
    localparam logic [4:0] LONG_RESET  = 5'd25;

    // At ss and -40 C the bias starts about 15 us after the supply ramp, and
    // the sense gate's bias VB settles some 15 us later on its capacitor. A
    // latch released earlier flags on its own, and a search run earlier
    // lands too sensitive. Both latch resets are held for 1600 cycles (32 us)
    // after reset, and a search or a load asked for meanwhile starts once the
    // wait is over.
    localparam logic [10:0] SETTLE_CYCLES = 11'd1600;

    typedef enum logic [1:0] {
        IDLE,
        STEP,
        WATCH,
        FINISH
    } state_t;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    // Release of rst_n passes two flops, so the long reset that follows it
    // ends 27 cycles after rst_n rises.

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Power-up settling wait
    // ------------------------------------------------------------------------

    logic [10:0] settle_count;
    logic        settled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)          settle_count <= SETTLE_CYCLES;
        else if (!settled)     settle_count <= settle_count - 1'b1;

    assign settled = (settle_count == '0);

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [2:0] test_sync;
    logic [1:0] det_n_sync;
    logic [1:0] det_p_sync;
    logic       load_last;
    logic       test_rise;
    logic       load_rise;
    logic       flag_n;
    logic       flag_p;

    // The edge detectors start high, so test or load held high through a
    // reset start nothing until they fall and rise again.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_sync  <= 3'b111;
            det_n_sync <= '0;
            det_p_sync <= '0;
            load_last  <= 1'b1;
        end else begin
            test_sync  <= {test_sync[1:0], test};
            det_n_sync <= {det_n_sync[0], det_n};
            det_p_sync <= {det_p_sync[0], det_p};
            load_last  <= load;
        end

    logic test_pending;
    logic load_pending;
    logic test_start;
    logic load_start;

    assign test_rise = test_sync[1] & ~test_sync[2];
    assign load_rise = load & ~load_last;

    // requests that arrive during the settling wait
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_pending <= 1'b0;
            load_pending <= 1'b0;
        end else if (!settled) begin
            test_pending <= test_pending | test_rise;
            load_pending <= load_pending | (load_rise & ~test_rise & ~test_pending);
        end else begin
            test_pending <= 1'b0;
            load_pending <= 1'b0;
        end

    assign test_start = settled & (test_rise | test_pending);
    assign load_start = settled & ~test_start & (load_rise | load_pending);
    assign flag_n    = det_n_sync[1];
    assign flag_p    = det_p_sync[1];

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    state_t     state;
    logic [4:0] hold_count;
    logic [4:0] hold_next;
    logic       latch_reset;
    logic [4:0] watch_count;
    logic       seen_n, seen_p;
    logic       landed_n, landed_p;
    logic       finished_n, finished_p;
    logic       step_n, step_p;
    logic       land_n, land_p;

    // verdict at the close of a watch
    always_comb begin
        step_n = ~finished_n & (seen_n | flag_n) & (trim_n != CODE_LAST);
        step_p = ~finished_p & (seen_p | flag_p) & (trim_p != CODE_LAST);
        land_n = landed_n | (~finished_n & ~(seen_n | flag_n) & (trim_n != CODE_LAST));
        land_p = landed_p | (~finished_p & ~(seen_p | flag_p) & (trim_p != CODE_LAST));
    end

    // latch reset length
    always_comb begin
        hold_next = (hold_count != 0) ? hold_count - 1'b1 : 5'd0;
        case (state)
            IDLE:
                if (!settled) begin
                    hold_next = LONG_RESET;
                end else if (test_start) begin
                    // Let a long reset that is still running finish first.
                    if (hold_count <= STEP_RESET)
                        hold_next = STEP_RESET;
                end else if (load_start || clear) begin
                    hold_next = LONG_RESET;
                end
            WATCH:
                if (watch_count == WATCH_LAST)
                    hold_next = (step_n || step_p) ? STEP_RESET : LONG_RESET;
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hold_count  <= LONG_RESET;
            latch_reset <= 1'b1;
        end else begin
            hold_count  <= hold_next;
            latch_reset <= (hold_next != 0);
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            watch_count <= '0;
            seen_n      <= 1'b0;
            seen_p      <= 1'b0;
            landed_n    <= 1'b0;
            landed_p    <= 1'b0;
            finished_n  <= 1'b0;
            finished_p  <= 1'b0;
            trim_n      <= CODE_LAST;
            trim_p      <= CODE_LAST;
            busy        <= 1'b0;
            done        <= 1'b0;
            defective_n <= 1'b0;
            defective_p <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (test_start) begin
                        state       <= STEP;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        defective_n <= 1'b0;
                        defective_p <= 1'b0;
                        landed_n    <= 1'b0;
                        landed_p    <= 1'b0;
                        finished_n  <= 1'b0;
                        finished_p  <= 1'b0;
                        trim_n      <= CODE_FIRST;
                        trim_p      <= CODE_FIRST;
                    end else if (load_start) begin
                        state       <= FINISH;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        trim_n      <= (code_n_in == 4'b0000) ? CODE_LAST : code_n_in;
                        trim_p      <= (code_p_in == 4'b0000) ? CODE_LAST : code_p_in;
                        defective_n <= (code_n_in == 4'b0000);
                        defective_p <= (code_p_in == 4'b0000);
                    end
                end

                STEP: begin
                    seen_n      <= 1'b0;
                    seen_p      <= 1'b0;
                    watch_count <= '0;
                    if (hold_count == 1)
                        state <= WATCH;
                end

                WATCH: begin
                    watch_count <= watch_count + 1'b1;
                    seen_n      <= seen_n | flag_n;
                    seen_p      <= seen_p | flag_p;

                    if (watch_count == WATCH_LAST) begin
                        if (!step_n && !step_p) begin
                            state       <= FINISH;
                            trim_n      <= land_n ? trim_n - 1'b1 : CODE_LAST;
                            trim_p      <= land_p ? trim_p - 1'b1 : CODE_LAST;
                            defective_n <= ~land_n;
                            defective_p <= ~land_p;
                        end else begin
                            state       <= STEP;
                            if (step_n) trim_n <= trim_n - 1'b1;
                            if (step_p) trim_p <= trim_p - 1'b1;
                        end
                        finished_n <= ~step_n;
                        finished_p <= ~step_p;
                        landed_n   <= land_n;
                        landed_p   <= land_p;
                    end
                end

                FINISH: begin
                    if (hold_count == 1) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Latch resets
    // ------------------------------------------------------------------------

    // The latch reset also follows rst_n directly, so the latches are held
    // from power-up even before the first clock edge.
    assign rst_latch_n = latch_reset | ~rst_n;
    assign rst_latch_p = latch_reset | ~rst_n;

endmodule
