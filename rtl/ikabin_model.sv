`timescale 1ns / 1ps

module ikabin_model;

    localparam int BITS = 12;
    localparam int CAPACITORS = 11;
    localparam int MAX_LEVELS = 16;
    localparam int MAX_COMMONS = 16;

    // parameter set, as ikabin/model.py writes it
    real vref;
    real vcm;
    real period;
    real settle;
    real ktc;
    real unresolved;
    int  level_count;
    int  common_count;
    real level      [MAX_LEVELS];
    real held_error [2][MAX_LEVELS];
    real step       [2][MAX_LEVELS][CAPACITORS];
    real tau        [2][MAX_LEVELS][CAPACITORS];
    real drift      [2][MAX_LEVELS][CAPACITORS];
    real common     [MAX_COMMONS];
    real threshold  [2][MAX_COMMONS];
    real noise      [MAX_COMMONS];

    // values of one conversion, interpolated at its input
    real held       [2];
    real full_step  [2][CAPACITORS];
    real time_const [2][CAPACITORS];
    real leak       [2][CAPACITORS];

    longint unsigned state;
    logic [1023:0] parameter_file, input_file, word_file;
    int  parameter_fd, input_fd, word_fd;
    longint seed;

    // seeded generator: splitmix64 start, xorshift64* stream, Box-Muller
    function automatic longint unsigned mix(input longint unsigned value);
        longint unsigned z;
        z = value + 64'h9e3779b97f4a7c15;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // file reading
    task automatic expect_word(input logic [255:0] name);
        logic [255:0] found;
        if ($fscanf(parameter_fd, "%s", found) != 1 || found != name)
            $fatal(1, "ikabin_model: parameter file: expected '%0s', found '%0s'", name, found);
    endtask

    function automatic real next_number();
        real value;
        if ($fscanf(parameter_fd, "%f", value) != 1)
            $fatal(1, "ikabin_model: parameter file: a number is missing or garbled");
        return value;
    endfunction

    function automatic int next_count(input int most);
        int value;
        if ($fscanf(parameter_fd, "%d", value) != 1 || value < 1 || value > most)
            $fatal(1, "ikabin_model: parameter file: a count is missing or out of range");
        return value;
    endfunction

    task automatic read_parameters();
        int version;
        expect_word("ikabin_model");
        if ($fscanf(parameter_fd, "%d", version) != 1 || version != 1)
            $fatal(1, "ikabin_model: parameter file: unknown version");
        expect_word("vref");
        vref = next_number();
        expect_word("vcm");
        vcm = next_number();
        expect_word("period");
        period = next_number();
        expect_word("settle");
        settle = next_number();
        expect_word("ktc");
        ktc = next_number();
        expect_word("unresolved");
        unresolved = next_number();

        expect_word("levels");
        level_count = next_count(MAX_LEVELS);
        for (int j = 0; j < level_count; j++) begin
            expect_word("level");
            level[j] = next_number();
            for (int side = 0; side < 2; side++) held_error[side][j] = next_number();
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < CAPACITORS; k++) step[side][j][k] = next_number();
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < CAPACITORS; k++) tau[side][j][k] = next_number();
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < CAPACITORS; k++) drift[side][j][k] = next_number();
            if (j > 0 && !(level[j] > level[j-1]))
                $fatal(1, "ikabin_model: parameter file: levels must rise");
        end

        expect_word("commons");
        common_count = next_count(MAX_COMMONS);
        for (int j = 0; j < common_count; j++) begin
            expect_word("common");
            common[j] = next_number();
            threshold[0][j] = next_number();
            threshold[1][j] = next_number();
            noise[j] = next_number();
            if (j > 0 && !(common[j] > common[j-1]))
                $fatal(1, "ikabin_model: parameter file: common modes must rise");
        end
        expect_word("end");
    endtask

    // position on a rising table, held at the end points
    function automatic real position(input real x, input real low_point, input real high_point);
        if (high_point <= low_point || x <= low_point) return 0.0;
        if (x >= high_point) return 1.0;
        return (x - low_point) / (high_point - low_point);
    endfunction

    function automatic real blend(input real a, input real b, input real fraction);
        return a + (b - a) * fraction;
    endfunction

    function automatic void interpolate_level(input real input_v);
        int  low;
        int  high;
        real fraction;
        low = 0;
        while (low < level_count - 2 && input_v > level[low+1]) low++;
        high = (level_count == 1) ? 0 : low + 1;
        fraction = position(input_v, level[low], level[high]);
        for (int side = 0; side < 2; side++) begin
            held[side] = blend(held_error[side][low], held_error[side][high], fraction);
            for (int k = 0; k < CAPACITORS; k++) begin
                full_step[side][k] = blend(step[side][low][k], step[side][high][k], fraction);
                time_const[side][k] = blend(tau[side][low][k], tau[side][high][k], fraction);
                leak[side][k] = blend(drift[side][low][k], drift[side][high][k], fraction);
            end
        end
    endfunction

    real comparator_offset;
    real comparator_sigma;

    function automatic void comparator_at(input real common_mode, input logic previous);
        int  low;
        int  high;
        real fraction;
        low = 0;
        while (low < common_count - 2 && common_mode > common[low+1]) low++;
        high = (common_count == 1) ? 0 : low + 1;
        fraction = position(common_mode, common[low], common[high]);
        comparator_offset = blend(threshold[previous][low], threshold[previous][high], fraction);
        comparator_sigma = blend(noise[low], noise[high], fraction);
    endfunction

    // top plates of one conversion
    real top [2];
    real settled [2];
    int  switched [CAPACITORS+1];

    // one conversion, as equations (1), (11) and (12) of "Blind SAR ADC Capacitor
    // Mismatch Calibration" (Sections II and III) read
    logic latch;

    function automatic logic [BITS-1:0] convert(input real input_v);
        logic [BITS-1:0] word;
        real  residue;
        real  elapsed;
        real  sampled_noise;

        interpolate_level(input_v);
        top[0] = vcm + input_v / 2.0 + held[0];
        top[1] = vcm - input_v / 2.0 + held[1];
        if (ktc > 0.0) begin
            sampled_noise = ktc * gaussian();
            top[0] += sampled_noise / 2.0;
            top[1] -= sampled_noise / 2.0;
        end

        word = '0;
        for (int n = BITS - 1; n >= 0; n--) begin
            settled[0] = top[0];
            settled[1] = top[1];

            // steps so far, each one time constant from its own switch
            for (int k = BITS - 1; k > n; k--) begin
                elapsed = settle + (k - n - 1) * period;
                if (time_const[switched[k]][k-1] > 0.0)
                    settled[switched[k]] -= full_step[switched[k]][k-1] * (1.0 - $exp(-elapsed / time_const[switched[k]][k-1]));
                else
                    settled[switched[k]] -= full_step[switched[k]][k-1];
            end

            comparator_at((settled[0] + settled[1]) / 2.0, latch);
            residue = settled[0] - settled[1] - comparator_offset;
            if (comparator_sigma > 0.0) residue += comparator_sigma * gaussian();

            // the nor latch keeps its state when the comparator does not resolve
            if (residue > unresolved) latch = 1'b1;
            else if (residue < -unresolved) latch = 1'b0;
            word[n] = latch;

            // monotonic switching on the higher side, drift on the other
            if (n > 0) begin
                switched[n] = latch ? 0 : 1;
                top[latch ? 1 : 0] += leak[latch ? 1 : 0][n-1];
            end
        end
        return word;
    endfunction

    initial begin
        real input_v;
        int  status;
        int  count;

        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "ikabin_model: +params=FILE is missing");
        if (!$value$plusargs("inputs=%s", input_file)) $fatal(1, "ikabin_model: +inputs=FILE is missing");
        if (!$value$plusargs("words=%s", word_file)) $fatal(1, "ikabin_model: +words=FILE is missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "ikabin_model: +seed=N is missing");

        parameter_fd = $fopen(parameter_file, "r");
        if (parameter_fd == 0) $fatal(1, "ikabin_model: cannot open %0s", parameter_file);
        read_parameters();
        $fclose(parameter_fd);

        state = mix(longint'(seed));
        if (state == 0) state = 64'h1;
        latch = 1'b0;

        input_fd = $fopen(input_file, "r");
        if (input_fd == 0) $fatal(1, "ikabin_model: cannot open %0s", input_file);
        word_fd = $fopen(word_file, "w");
        if (word_fd == 0) $fatal(1, "ikabin_model: cannot write %0s", word_file);

        count = 0;
        forever begin
            status = $fscanf(input_fd, "%f", input_v);
            if (status != 1) begin
                if ($feof(input_fd)) break;
                $fatal(1, "ikabin_model: input %0d is garbled", count);
            end
            $fwrite(word_fd, "%03h\n", convert(input_v));
            count++;
        end
        $fclose(input_fd);
        $fclose(word_fd);
        $display("ikabin_model: %0d conversions", count);
        $finish;
    end

endmodule
