// ---------------------------------------------------------------------------
// trim_search_cosim.sv  Trim search packed for ngspice d_cosim
// ---------------------------------------------------------------------------

// The shim of vlnggen sorts ports its own way, so the search is packed into
// one input and one output vector. The first pin listed on the d_cosim
// instance is bit 14 of inputs and bit 13 of outputs.
module trim_search_cosim (
    input  logic [14:0] inputs,
    output logic [13:0] outputs
);

    trim_search search (
        .clk         (inputs[14]),
        .rst_n       (inputs[13]),
        .test        (inputs[12]),
        .clear       (inputs[11]),
        .load        (inputs[10]),
        .code_n_in   (inputs[9:6]),
        .code_p_in   (inputs[5:2]),
        .det_n       (inputs[1]),
        .det_p       (inputs[0]),
        .trim_n      (outputs[13:10]),
        .trim_p      (outputs[9:6]),
        .rst_latch_n (outputs[5]),
        .rst_latch_p (outputs[4]),
        .busy        (outputs[3]),
        .done        (outputs[2]),
        .defective_n (outputs[1]),
        .defective_p (outputs[0])
    );

endmodule
