`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int OUTPUT_BITS = 37;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        compp = 1'b0;
    logic        compn = 1'b1;
    logic        sample;
    logic        compclk;
    logic [10:0] swp_b;
    logic [10:0] swn_b;
    logic [9:0]  code;
    logic        code_valid;
    logic        cal_done;
    logic        cal_error;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int conversions = 64;
    int seed = 1;
    int reads = 0;
    int codes = 0;
    bit checking = 1'b0;

    ikabin_logic dut (.*);

    assign outputs = {sample, compclk, swp_b, swn_b, code, code_valid, cal_done, cal_error};

    always #31.25 clk = ~clk;

    // comparator and nor latch: a new decision 5 ns into each evaluation, held through the reset
    always @(posedge compclk) begin
        #5;
        compp = $random(seed) & 1;
        compn = ~compp;
    end

    // every output bit, 1 ns after each clock edge
    always @(clk) begin
        #1;
        if (checking) begin
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown[index] = 1'b1;
            reads = reads + OUTPUT_BITS;
        end
    end

    always @(posedge clk)
        if (code_valid === 1'b1)
            codes = codes + 1;

    initial begin
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("seed=%d", seed));

        // reset while the clock runs, then conversions
        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (4) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (16 * conversions) @(posedge clk);
        #2;

        for (int index = 0; index < OUTPUT_BITS; index++)
            if (unknown[index])
                $display("unknown output bit %0d of {sample, compclk, swp_b, swn_b, code, code_valid, cal_done, cal_error}", index);
        $display("codes_seen = %0d", codes);
        $display("output_reads = %0d", reads);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs_checked = %0d", OUTPUT_BITS);
        $finish;
    end

endmodule
