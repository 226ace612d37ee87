`timescale 1ns / 1ps

module sar_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        compp,
    input  logic        compn,
    output logic        sample,
    output logic        compclk,
    output logic [10:0] swp_b,
    output logic [10:0] swn_b,
    output logic [11:0] decision,
    output logic        decision_valid
);

    localparam int TRACK_CYCLES = 4;
    localparam int LAST_CYCLE = 15;

    logic [3:0]  cycle;
    logic        track;
    logic        closing;
    logic        evaluate;
    logic [10:0] switch_p;
    logic [10:0] switch_n;
    logic [11:1] upper;
    logic        bit_value;
    logic [3:0]  bit_index;

    // cycle count and tracking window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            track <= 1'b1;
        end else begin
            cycle <= cycle + 4'd1;
            track <= (cycle == 4'(LAST_CYCLE)) || (cycle < 4'(TRACK_CYCLES - 1));
        end
    end

    // compp and compn come from the nor latch, which keeps its last state when the
    // comparator does not resolve, so an unresolved decision repeats the previous one
    assign bit_value = compp & ~compn;
    assign bit_index = 4'(LAST_CYCLE) - cycle;

    // decisions on the falling edge, while compclk is low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            closing        <= 1'b0;
            evaluate       <= 1'b0;
            switch_p       <= '0;
            switch_n       <= '0;
            upper          <= '0;
            decision       <= '0;
            decision_valid <= 1'b0;
        end else begin
            closing        <= (cycle == 4'(TRACK_CYCLES - 1));
            evaluate       <= (cycle >= 4'(TRACK_CYCLES - 1)) && (cycle < 4'(LAST_CYCLE));
            decision_valid <= 1'b0;

            if (cycle < 4'(TRACK_CYCLES)) begin
                switch_p <= '0;
                switch_n <= '0;
            end else if (cycle < 4'(LAST_CYCLE)) begin
                upper[bit_index]      <= bit_value;
                switch_p[bit_index-1] <= bit_value;
                switch_n[bit_index-1] <= ~bit_value;
            end else begin
                decision       <= {upper, bit_value};
                decision_valid <= 1'b1;
            end
        end
    end

    // evaluate changes only while clk is low, so the gated clock has no glitch
    assign compclk = clk & evaluate;

    // the switch opens on the falling edge of the last tracking cycle, half a cycle
    // before the first evaluation, so the held step settles before d11 is taken
    assign sample = track & ~closing;

    // bottom plates return to vref from the first tracking edge. The words leave active low
    // because each line reaches its driver through one kit inverter
    assign swp_b = ~(switch_p & {11{~sample}});
    assign swn_b = ~(switch_n & {11{~sample}});

endmodule
