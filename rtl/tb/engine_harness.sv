`timescale 1ns / 1ps

module engine_harness #(
    parameter int CONVERSIONS = 65536
);

    localparam int LIMIT = 16 * (3 * CONVERSIONS + 2) + 10000;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [11:0]       decision = '0;
    logic              decision_valid = 1'b0;
    logic [11:0][15:0] weight;
    logic              cal_done;
    logic              cal_error;

    logic [11:0] stream [3 * CONVERSIONS];
    int          length = 0;
    int          sent = 0;
    int          next_edge = 0;

    cal_engine #(.CONVERSIONS(CONVERSIONS)) engine (.*);

    // stream file, one hex word a line
    initial begin
        string path;
        int    file;
        int    value;

        if (!$value$plusargs("stream=%s", path)) begin
            $display("harness error: no +stream=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("harness error: cannot open %s", path);
            $finish;
        end
        while (length < 3 * CONVERSIONS && $fscanf(file, "%h", value) == 1) begin
            stream[length] = 12'(value);
            length++;
        end
        $fclose(file);
        $display("harness read %0d words", length);

        // a falling edge, so the asynchronous reset is taken
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
    end

    always #31.25 clk = ~clk;

    // a pulse every 16 cycles, taken on rising edges 16, 32 and so on, driven on the falling edge before
    always @(negedge clk) begin
        if (rst_n && next_edge % 16 == 0 && next_edge >= 16 && sent < length) begin
            decision       <= stream[sent];
            decision_valid <= 1'b1;
            sent           <= sent + 1;
        end else begin
            decision_valid <= 1'b0;
        end
    end

    // cal_done as sampled on the edge, so the edge after the one that sets it
    always @(posedge clk) begin
        if (rst_n) begin
            if (cal_done) begin
                $write("result cycles %0d error %0d weights", next_edge, cal_error);
                for (int k = 0; k < 12; k++)
                    $write(" %0d", weight[k]);
                $write("\n");
                $finish;
            end
            if (next_edge > LIMIT) begin
                $display("harness error: no cal_done within %0d cycles", LIMIT);
                $finish;
            end
            next_edge <= next_edge + 1;
        end
    end

endmodule
