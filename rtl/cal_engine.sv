`timescale 1ns / 1ps

module cal_engine #(
    parameter int CONVERSIONS = 65536
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [11:0]       decision,
    input  logic              decision_valid,
    output logic [11:0][15:0] weight,
    output logic              cal_done,
    output logic              cal_error
);

    localparam int GAPS = 10;
    localparam int WINDOW = 11;
    localparam int BINS = 2 * WINDOW;
    localparam int RAW_SUM = 2141;
    localparam int OUTPUT_SCALE = 1023 * 64;
    localparam int COUNT_WIDTH = $clog2(CONVERSIONS);

    typedef enum logic [2:0] {
        COLLECT_LEFT, COLLECT_RIGHT, CHECK, COLLECT_WINDOWS, ANALYZE, NORMALIZE, FINISHED
    } state_t;

    typedef enum logic [1:0] {IDLE, DISTANCE, GAPWISE} stage_t;

    typedef enum logic [2:0] {PEAKS, MEDIAN, ENDS, SUM, DIVIDE, SOLVE} step_t;

    function automatic int raw_weight(input int k);
        case (k)
            0: return 1;
            1: return 2;
            2: return 4;
            3: return 6;
            4: return 12;
            5: return 24;
            6: return 44;
            7: return 82;
            8: return 154;
            9: return 286;
            10: return 534;
            default: return 992;
        endcase
    endfunction

    function automatic logic [15:0] design_weight(input int k);
        return 16'((raw_weight(k) * OUTPUT_SCALE + RAW_SUM / 2) / RAW_SUM);
    endfunction

    // |2 raw - 2141| of the design-weight code, smallest at mid-scale
    function automatic logic [11:0] mid_distance(input logic [11:0] vector);
        logic [12:0] twice;
        twice = '0;
        for (int k = 0; k < 12; k++)
            if (vector[k])
                twice = twice + 13'(2 * raw_weight(k));
        return (twice >= 13'(RAW_SUM)) ? 12'(twice - 13'(RAW_SUM)) : 12'(13'(RAW_SUM) - twice);
    endfunction

    // a gap context has no run of four equal decisions within k to 11, whichever dk takes
    function automatic logic [GAPS-1:0] gap_context(input logic [11:0] vector);
        logic [GAPS-1:0] ok;
        for (int g = 0; g < GAPS; g++) begin
            ok[g] = 1'b1;
            for (int low = g + 3; low <= 8; low++)
                if (vector[low +: 4] == 4'h0 || vector[low +: 4] == 4'hf)
                    ok[g] = 1'b0;
            if (g + 2 <= 8 && (vector[g + 3 +: 3] == 3'h0 || vector[g + 3 +: 3] == 3'h7))
                ok[g] = 1'b0;
        end
        return ok;
    endfunction

    state_t                        state;
    stage_t                        stage;
    step_t                         step;
    logic [COUNT_WIDTH-1:0]        conversion;
    logic [11:0]                   word;
    logic [11:0]                   word_distance;
    logic [3:0]                    gap;
    logic [GAPS-1:0][11:0]         left;
    logic [GAPS-1:0][11:0]         right;
    logic [GAPS-1:0]               left_found;
    logic [GAPS-1:0]               right_found;
    logic [GAPS-1:0][BINS-1:0][7:0] counts;
    logic [GAPS-1:0][15:0]          between;

    logic [4:0]                    index;
    logic [2:0]                    bit_index;
    logic [3:0]                    weight_index;
    logic [7:0]                    previous;
    logic [7:0]                    before_previous;
    logic [BINS-1:0]               peak_flags;
    logic [4:0]                    peak_count;
    logic [4:0]                    below_count;
    logic [7:0]                    level;
    logic [12:0]                   theta;
    logic [11:0]                   end_left;
    logic [11:0]                   end_right;
    logic [3:0]                    end_left_index;
    logic [3:0]                    end_right_index;
    logic                          found_left;
    logic                          found_right;
    logic [16:0]                   sum;
    logic                          saturated;
    logic [23:0]                   remainder;
    logic [24:0]                   shift;
    logic [23:0]                   divisor;
    logic signed [28:0]            accumulator;
    logic [11:0][23:0]             solved;
    logic [27:0]                   total;
    logic                          failed;

    // gap of the current step
    logic [3:0]  k;
    logic [11:0] k_bit;
    logic [11:0] low_mask;
    logic [12:0] upper_mask;
    logic [11:0] left_now;
    logic [11:0] right_now;

    assign k          = gap + 4'd2;
    assign k_bit      = 12'd1 << k;
    assign low_mask   = 12'((13'd2 << k) - 13'd1);
    assign upper_mask = ~((13'd1 << k) - 13'd1);
    assign left_now   = left[0];
    assign right_now  = right[0];

    // one distance tree, for the new word first and then for each stored vector
    logic [11:0] distance_now;
    logic [GAPS-1:0] context_ok;

    assign distance_now = mid_distance((stage == DISTANCE) ? word : left_now);
    assign context_ok   = gap_context(word);

    // phases one and two
    logic better_left;
    logic better_right;
    logic [11:0] word_low;
    logic [11:0] left_low;

    assign word_low = word & low_mask;
    assign left_low = left_now & low_mask;

    assign better_left = state == COLLECT_LEFT && (word & k_bit) == 0 && context_ok[gap]
                         && (!left_found[0] || word_low > left_low
                             || (word_low == left_low && word_distance < distance_now));

    assign better_right = state == COLLECT_RIGHT && left_found[0] && (word & k_bit) != 0
                          && ((word ^ left_now) & ~low_mask) == 0 && (!right_found[0] || word < right_now);

    // phase three windows
    logic [12:0] below_left;
    logic [12:0] above_right;
    logic        left_hit;
    logic        right_hit;
    logic        within_gap;
    logic [4:0]  read_index;
    logic [4:0]  window_index;
    logic [7:0]  left_count;
    logic [7:0]  right_count;
    logic [7:0]  count_now;
    logic        counting;

    assign below_left  = {1'b0, left_now} - {1'b0, word};
    assign above_right = {1'b0, word} - {1'b0, right_now};
    assign left_hit    = !below_left[12] && below_left[11:0] <= 12'd10;
    assign right_hit   = !above_right[12] && above_right[11:0] <= 12'd10;
    assign within_gap  = below_left[12] && above_right[12];
    assign counting    = state == COLLECT_WINDOWS && stage == GAPWISE;

    assign read_index   = (state == ANALYZE) ? ((index > 5'd21) ? 5'd21 : index) : 5'(4'd10 - below_left[3:0]);
    assign window_index = 5'(WINDOW) + 5'(above_right[3:0]);
    assign left_count   = counts[0][read_index];
    assign right_count  = counts[0][window_index];
    assign count_now    = left_count;

    // the per-gap store turns by one gap a step, so gap 0 always holds the gap being worked on
    logic                 turn;
    logic [BINS-1:0][7:0] counts_next;
    logic [15:0]          between_now;
    logic [15:0]          between_next;

    assign turn         = stage == GAPWISE || (state == ANALYZE && step == SOLVE && index == 5'd11);
    assign between_now  = between[0];
    assign between_next = (counting && within_gap && between_now != 16'hffff) ? between_now + 16'd1 : between_now;

    always_comb begin
        counts_next = counts[0];
        if (counting && left_hit && left_count != 8'hff)
            counts_next[read_index] = left_count + 8'd1;
        if (counting && right_hit && right_count != 8'hff)
            counts_next[window_index] = right_count + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            left        <= '0;
            right       <= '0;
            left_found  <= '0;
            right_found <= '0;
            counts      <= '0;
            between     <= '0;
        end else if (turn) begin
            left        <= {better_left ? word : left[0], left[GAPS-1:1]};
            right       <= {better_right ? word : right[0], right[GAPS-1:1]};
            left_found  <= {better_left || left_found[0], left_found[GAPS-1:1]};
            right_found <= {better_right || right_found[0], right_found[GAPS-1:1]};
            counts      <= {counts_next, counts[GAPS-1:1]};
            between     <= {between_next, between[GAPS-1:1]};
        end
    end

    // median, ends and sum
    logic        first_bin;
    logic        last_bin;
    logic        is_peak;
    logic [7:0]  trial;
    logic [4:0]  below_next;
    logic [4:0]  middle;
    logic        same_bits;
    logic        above_half;
    logic        take;
    logic [16:0] sum_next;
    logic        saturated_next;

    assign first_bin  = index == 5'd1 || index == 5'd12;
    assign last_bin   = index == 5'd11 || index == 5'd22;
    assign is_peak    = previous != 0 && (first_bin || previous >= before_previous) && (last_bin || previous >= count_now);

    assign trial      = level | (8'd1 << bit_index);
    assign below_next = below_count + 5'(peak_flags[0] && count_now < trial);
    assign middle     = (peak_count - 5'd1) >> 1;

    assign same_bits  = ((theta ^ {1'b0, (index < 5'd11) ? left_now : right_now}) & upper_mask) == 0;
    assign above_half = {count_now, 1'b0} > {1'b0, level};

    assign take           = (index < 5'd11) ? index[3:0] >= end_left_index : index - 5'd11 < 5'(end_right_index);
    assign sum_next       = sum + (take ? 17'(count_now) : 17'd0);
    assign saturated_next = saturated || (take && count_now == 8'hff);

    // shared divider, restoring, one quotient bit a cycle
    logic [24:0] divide_trial;
    logic [25:0] divide_difference;
    logic        divide_fits;
    logic [23:0] remainder_next;
    logic [24:0] quotient_next;

    // bit 24 of the difference is set only once a gap has failed, and then no weight is shown
    assign divide_trial      = {remainder, shift[24]};
    assign divide_difference = {1'b0, divide_trial} - {2'b0, divisor};
    assign divide_fits       = divide_difference[25:24] == 2'b00;
    assign remainder_next    = divide_fits ? divide_difference[23:0] : divide_trial[23:0];
    assign quotient_next     = {shift[23:0], divide_fits};

    // back-substitution and scaling
    logic signed [28:0] term;
    logic signed [28:0] accumulator_next;
    logic [39:0]        numerator;
    logic [3:0]         solved_index;
    logic [23:0]        solved_now;

    assign solved_index = (state == NORMALIZE) ? weight_index : index[3:0];
    assign solved_now = solved[solved_index];

    always_comb begin
        term = '0;
        if (index < 5'(k) && end_left[index[3:0]] && !end_right[index[3:0]])
            term = 29'(solved_now);
        else if (index < 5'(k) && !end_left[index[3:0]] && end_right[index[3:0]])
            term = -29'(solved_now);
    end

    assign accumulator_next = accumulator + term;
    assign numerator = {solved_now, 16'd0} - {10'd0, solved_now, 6'd0} + {17'd0, total[23:1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= COLLECT_LEFT;
            stage           <= IDLE;
            step            <= PEAKS;
            conversion      <= '0;
            word            <= '0;
            word_distance   <= '0;
            gap             <= '0;
            index           <= '0;
            bit_index       <= '0;
            weight_index    <= '0;
            previous        <= '0;
            before_previous <= '0;
            peak_flags      <= '0;
            peak_count      <= '0;
            below_count     <= '0;
            level           <= '0;
            theta           <= '0;
            end_left        <= '0;
            end_right       <= '0;
            end_left_index  <= '0;
            end_right_index <= '0;
            found_left      <= 1'b0;
            found_right     <= 1'b0;
            sum             <= '0;
            saturated       <= 1'b0;
            remainder       <= '0;
            shift           <= '0;
            divisor         <= '0;
            accumulator     <= '0;
            solved          <= '0;
            solved[0]       <= 24'd256;
            solved[1]       <= 24'd512;
            total           <= 28'd768;
            failed          <= 1'b0;
            cal_done        <= 1'b0;
            cal_error       <= 1'b0;
        end else begin
            case (state)
                COLLECT_LEFT, COLLECT_RIGHT, COLLECT_WINDOWS: begin
                    case (stage)
                        IDLE:
                            if (decision_valid) begin
                                word  <= decision;
                                stage <= DISTANCE;
                            end

                        DISTANCE: begin
                            word_distance <= distance_now;
                            gap           <= '0;
                            stage         <= GAPWISE;
                        end

                        default: begin
                            gap <= gap + 4'd1;
                            if (gap == 4'(GAPS - 1)) begin
                                gap        <= '0;
                                stage      <= IDLE;
                                conversion <= conversion + 1'b1;
                                if (conversion == COUNT_WIDTH'(CONVERSIONS - 1)) begin
                                    conversion <= '0;
                                    case (state)
                                        COLLECT_LEFT:  state <= COLLECT_RIGHT;
                                        COLLECT_RIGHT: state <= CHECK;
                                        default: begin
                                            state <= ANALYZE;
                                            step  <= PEAKS;
                                            index <= '0;
                                        end
                                    endcase
                                end
                            end
                        end
                    endcase
                end

                // no weights without both vectors of every gap
                CHECK:
                    if (&left_found && &right_found) begin
                        state <= COLLECT_WINDOWS;
                    end else begin
                        state     <= FINISHED;
                        cal_done  <= 1'b1;
                        cal_error <= 1'b1;
                    end

                ANALYZE: begin
                    index <= index + 5'd1;

                    case (step)
                        // bin index - 1 is judged once its right neighbour is read
                        PEAKS: begin
                            before_previous <= count_now;
                            previous        <= count_now;
                            if (index != 0) begin
                                before_previous <= previous;
                                peak_flags      <= {is_peak, peak_flags[BINS-1:1]};
                                peak_count      <= peak_count + 5'(is_peak);
                            end else begin
                                peak_count <= '0;
                            end
                            if (index == 5'(BINS)) begin
                                step        <= MEDIAN;
                                index       <= '0;
                                bit_index   <= 3'd7;
                                level       <= '0;
                                below_count <= '0;
                            end
                        end

                        // lower median, one bit of the level a pass
                        MEDIAN: begin
                            peak_flags  <= {peak_flags[0], peak_flags[BINS-1:1]};
                            below_count <= below_next;
                            if (index == 5'(BINS - 1)) begin
                                index       <= '0;
                                below_count <= '0;
                                if (below_next <= middle)
                                    level <= trial;
                                bit_index <= bit_index - 3'd1;
                                if (bit_index == 0) begin
                                    step        <= ENDS;
                                    theta       <= {1'b0, left_now} - 13'd10;
                                    found_left  <= 1'b0;
                                    found_right <= 1'b0;
                                end
                            end
                        end

                        ENDS: begin
                            theta <= theta + 13'd1;
                            if (index == 5'(WINDOW - 1))
                                theta <= {1'b0, right_now};
                            if (above_half && same_bits) begin
                                if (index < 5'(WINDOW)) begin
                                    end_left       <= theta[11:0];
                                    end_left_index <= index[3:0];
                                    found_left     <= 1'b1;
                                end else if (!found_right) begin
                                    end_right       <= theta[11:0];
                                    end_right_index <= 4'(index - 5'(WINDOW));
                                    found_right     <= 1'b1;
                                end
                            end
                            if (index == 5'(BINS - 1)) begin
                                step      <= SUM;
                                index     <= '0;
                                sum       <= 17'(between_now);
                                saturated <= between_now == 16'hffff;
                            end
                        end

                        SUM: begin
                            sum       <= sum_next;
                            saturated <= saturated_next;
                            if (index == 5'(BINS - 1)) begin
                                if (saturated_next || !found_left || !found_right || peak_count < 5'd3)
                                    failed <= 1'b1;
                                step      <= DIVIDE;
                                index     <= '0;
                                remainder <= '0;
                                shift     <= {sum_next, 8'd0};
                                divisor   <= 24'(level);
                            end
                        end

                        // p_k = (sum << 8) / level
                        DIVIDE: begin
                            remainder <= remainder_next;
                            shift     <= quotient_next;
                            if (index == 5'd24) begin
                                step        <= SOLVE;
                                index       <= '0;
                                accumulator <= 29'(quotient_next);
                            end
                        end

                        // w_k = p_k + sum over i < k of w_i (l_i - r_i)
                        default: begin
                            accumulator <= accumulator_next;
                            if (index == 5'd11) begin
                                if (accumulator_next <= 0 || accumulator_next >= 29'sh100_0000)
                                    failed <= 1'b1;
                                solved[k] <= accumulator_next[23:0];
                                total     <= total + 28'(accumulator_next[23:0]);
                                step      <= PEAKS;
                                index     <= '0;
                                gap       <= gap + 4'd1;
                                if (gap == 4'(GAPS - 1)) begin
                                    state        <= NORMALIZE;
                                    gap          <= '0;
                                    weight_index <= '0;
                                end
                            end
                        end
                    endcase
                end

                // weight = (w * 65472 + total / 2) / total
                NORMALIZE: begin
                    index <= index + 5'd1;
                    if (index == 0) begin
                        remainder <= 24'(numerator[39:25]);
                        shift     <= numerator[24:0];
                        divisor   <= total[23:0];
                        if (total[27:24] != 0)
                            failed <= 1'b1;
                    end else begin
                        remainder <= remainder_next;
                        shift     <= quotient_next;
                    end
                    if (index == 5'd25) begin
                        solved[weight_index] <= 24'(quotient_next[15:0]);
                        index                <= '0;
                        weight_index         <= weight_index + 4'd1;
                        if (weight_index == 4'd11) begin
                            state     <= FINISHED;
                            cal_done  <= 1'b1;
                            cal_error <= failed;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    for (genvar n = 0; n < 12; n++) begin : outputs
        assign weight[n] = (cal_done && !cal_error) ? solved[n][15:0] : design_weight(n);
    end

endmodule
