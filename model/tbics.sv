// ---------------------------------------------------------------------------
// tbics.sv  Real-number model of the sensor pair
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tbics #(
    // Design targets of the budget, not characterised figures. Levels are in
    // mV toward detect, so the P-sensor's falling n-well counts as positive.
    parameter real C_WELL_N_PF           = 1.1,
    parameter real C_WELL_P_PF           = 1.5,
    parameter real TAU_N_NS              = 50.0,
    parameter real TAU_P_NS              = 50.0,
    parameter real COUPLING_N            = 0.93,
    parameter real COUPLING_P            = 0.93,
    parameter real TRIP_0001_N_MV        = 53.0,
    parameter real TRIP_0001_P_MV        = 53.0,
    parameter real TRIM_STEP_N_MV        = 7.0,
    parameter real TRIM_STEP_P_MV        = 7.0,
    parameter real LATENCY_BASE_N_NS     = 0.6,
    parameter real LATENCY_BASE_P_NS     = 0.6,
    parameter real LATENCY_SLOPE_N_MV_NS = 12.0,
    parameter real LATENCY_SLOPE_P_MV_NS = 12.0,
    parameter real IDLE_N_MV             = 0.0,
    parameter real IDLE_P_MV             = 0.0,
    parameter real INJECT_N_FC           = 40.0,
    parameter real INJECT_P_FC           = 40.0
) (
    input  logic [3:0] TRIM_N,
    input  logic [3:0] TRIM_P,
    input  logic       RST_N,
    input  logic       RST_P,
    output logic       DET_N,
    output logic       DET_P,
    input  logic       INJ_N,
    input  logic       INJ_P,
    input  logic       STRIKE_N,
    input  logic       STRIKE_P,
    input  real        STRIKE_N_FC,
    input  real        STRIKE_P_FC
);

    localparam int N = 0;
    localparam int P = 1;

    // ------------------------------------------------------------------------
    // Figures of each sensor
    // ------------------------------------------------------------------------

    // Icarus takes no array parameter, so the trip of each code is a variable
    // filled from equal steps at time 0. A bench may overwrite any entry by
    // hierarchical reference, as it may the idle level.
    real c_well_pf           [0:1] = '{C_WELL_N_PF, C_WELL_P_PF};
    real tau_ns              [0:1] = '{TAU_N_NS, TAU_P_NS};
    real coupling            [0:1] = '{COUPLING_N, COUPLING_P};
    real latency_base_ns     [0:1] = '{LATENCY_BASE_N_NS, LATENCY_BASE_P_NS};
    real latency_slope_mv_ns [0:1] = '{LATENCY_SLOPE_N_MV_NS, LATENCY_SLOPE_P_MV_NS};
    real idle_mv             [0:1] = '{IDLE_N_MV, IDLE_P_MV};
    real inject_fc           [0:1] = '{INJECT_N_FC, INJECT_P_FC};
    real trip_mv             [0:1][1:15];

    initial
        for (int code = 1; code <= 15; code++) begin
            trip_mv[N][code] = TRIP_0001_N_MV - TRIM_STEP_N_MV * (code - 1);
            trip_mv[P][code] = TRIP_0001_P_MV - TRIM_STEP_P_MV * (code - 1);
        end

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real  well_mv    [0:1] = '{0.0, 0.0};
    real  well_time  [0:1] = '{0.0, 0.0};
    real  release_mv [0:1] = '{0.0, 0.0};
    bit   released   [0:1] = '{1'b0, 1'b0};
    int   ticket     [0:1] = '{0, 0};
    logic det        [0:1];

    assign DET_N = det[N];
    assign DET_P = det[P];

    function automatic logic [3:0] trim(input int side);
        return (side == N) ? TRIM_N : TRIM_P;
    endfunction

    function automatic logic latch_reset(input int side);
        return (side == N) ? RST_N : RST_P;
    endfunction

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    function automatic real well_level_mv(input int side);
        return well_mv[side] * $exp(-($realtime - well_time[side]) / tau_ns[side]);
    endfunction

    // The restore switch holds the gate at its bias during reset, so after a
    // release the gate follows the well from where it stood at the release.
    function automatic real gate_level_mv(input int side);
        return coupling[side] * (well_level_mv(side) - release_mv[side]) + idle_mv[side];
    endfunction

    function automatic real overdrive_mv(input int side);
        return gate_level_mv(side) - trip_mv[side][trim(side)];
    endfunction

    function automatic real latency_ns(input int side, input real overdrive);
        return latency_base_ns[side] + latency_slope_mv_ns[side] / overdrive;
    endfunction

    // ------------------------------------------------------------------------
    // Latch
    // ------------------------------------------------------------------------

    // A decision stands only if nothing reset or retrimmed the latch since it
    // was scheduled, and the gate is still past the trip when it falls due.
    task automatic decide(input int side, input int issued, input real delay);
        #(delay);
        if (issued == ticket[side] && det[side] === 1'b0 && overdrive_mv(side) > 0.0)
            det[side] = 1'b1;
    endtask

    task automatic watch(input int side);
        real overdrive;
        if (!released[side] || det[side] !== 1'b0)
            return;
        overdrive = overdrive_mv(side);
        if (overdrive > 0.0)
            fork
                decide(side, ticket[side], latency_ns(side, overdrive));
            join_none
    endtask

    // An unknown reset or trim, or the unused code 0000 on a released latch,
    // leaves the flag unknown until the next reset.
    task automatic restart(input int side);
        logic       reset;
        logic [3:0] code;
        reset = latch_reset(side);
        code  = trim(side);
        ticket[side]++;
        if (reset === 1'b1) begin
            det[side]      = 1'b0;
            released[side] = 1'b0;
        end else if (reset !== 1'b0 || ^code === 1'bx || code == 4'b0000) begin
            det[side] = 1'bx;
        end else begin
            if (!released[side]) begin
                release_mv[side] = well_level_mv(side);
                released[side]   = 1'b1;
            end
            watch(side);
        end
    endtask

    always @(RST_N or TRIM_N) restart(N);
    always @(RST_P or TRIM_P) restart(P);

    // ------------------------------------------------------------------------
    // Wells
    // ------------------------------------------------------------------------

    task automatic deposit(input int side, input real charge_fc);
        well_mv[side]   = well_level_mv(side) + charge_fc / c_well_pf[side];
        well_time[side] = $realtime;
        watch(side);
    endtask

    always @(posedge STRIKE_N) deposit(N, STRIKE_N_FC);
    always @(posedge STRIKE_P) deposit(P, STRIKE_P_FC);

    // The injector's falling edge is a slow ramp and moves no charge here.
    always @(posedge INJ_N) deposit(N, inject_fc[N]);
    always @(posedge INJ_P) deposit(P, inject_fc[P]);

    initial begin
        #0;
        restart(N);
        restart(P);
    end

endmodule
