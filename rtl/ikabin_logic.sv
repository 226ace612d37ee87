`timescale 1ns / 1ps

module ikabin_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        compp,
    input  logic        compn,
    output logic        sample,
    output logic        compclk,
    output logic [10:0] swp_b,
    output logic [10:0] swn_b,
    output logic [9:0]  code,
    output logic        code_valid,
    output logic        cal_done,
    output logic        cal_error
);

    logic [1:0]        reset_sync;
    logic              reset_n;
    logic              engine_enable;
    logic              engine_clk;
    logic [11:0]       decision;
    logic              decision_valid;
    logic [11:0][15:0] weight;
    logic [19:0]       weighted_sum;
    logic [13:0]       rounded;

    // the engine's clock stops once the engine is done. The gate also keeps the engine's
    // registers off the sequencer's clock tree, whose latency the DAC switch outputs cannot spare
    always_latch
        if (!clk)
            engine_enable <= ~cal_done;

    assign engine_clk = clk & engine_enable;

    // rst_n is asserted at once and released on a rising edge. The synchroniser runs on the
    // engine's clock, the later of the two trees, so that the release reaches every register
    // after that register's own edge. rst_n clears cal_done, which opens the clock gate again.
    always_ff @(posedge engine_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    sar_sequencer sequencer (
        .clk            (clk),
        .rst_n          (reset_n),
        .compp          (compp),
        .compn          (compn),
        .sample         (sample),
        .compclk        (compclk),
        .swp_b          (swp_b),
        .swn_b          (swn_b),
        .decision       (decision),
        .decision_valid (decision_valid)
    );

    cal_engine engine (
        .clk            (engine_clk),
        .rst_n          (reset_n),
        .decision       (decision),
        .decision_valid (decision_valid),
        .weight         (weight),
        .cal_done       (cal_done),
        .cal_error      (cal_error)
    );

    // reconstruction
    always_comb begin
        weighted_sum = '0;
        for (int k = 0; k < 12; k++)
            if (decision[k])
                weighted_sum = weighted_sum + 20'(weight[k]);
    end

    assign rounded = 14'((weighted_sum + 20'd32) >> 6);

    // decision_valid is registered on the falling edge and spans one whole cycle,
    // so exactly one rising edge takes each decision word
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code       <= '0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= decision_valid;
            if (decision_valid)
                code <= (rounded > 14'd1023) ? 10'd1023 : rounded[9:0];
        end
    end

endmodule
