`timescale 1ns / 1ps

// d_cosim lists a vector most significant bit first, and ivlng maps at most 32 bits a port,
// so the decision word reaches the testbench as a printed line, not as nodes
module sar_cosim (
    input  logic [3:0]  in,
    output logic [23:0] out
);

    logic        clk;
    logic        rst_n;
    logic        compp;
    logic        compn;
    logic        sample;
    logic        compclk;
    logic [10:0] swp_b;
    logic [10:0] swn_b;
    logic [11:0] decision;
    logic        decision_valid;

    assign {clk, rst_n, compp, compn} = in;
    assign out = {sample, compclk, swp_b, swn_b};

    sar_sequencer sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .compp          (compp),
        .compn          (compn),
        .sample         (sample),
        .compclk        (compclk),
        .swp_b          (swp_b),
        .swn_b          (swn_b),
        .decision       (decision),
        .decision_valid (decision_valid)
    );

    always @(posedge decision_valid)
        $display("decision %b at %0.3f ns", decision, $realtime);

endmodule
