// medro_trim around the oscillator model

`timescale 1ns / 1ps
`include "medro_retune_table.svh"

// One model with its own trim register, and the checks that watch its pins
module medro_trim_pair #(
    parameter logic [383:0] CORRECTIONS = `MEDRO_RETUNE_CORRECTIONS
) (
    input real        vdd,
    input real        temp_c,
    input logic       rst_n,
    input logic [5:0] factory_code,
    input logic [3:0] temp_code,
    input logic       retune_en
);

    logic       clk_out;
    real        freq_hz;
    logic [5:0] trim;
    realtime    last_edge = -1.0;
    bit         watching = 1'b0;
    int         changes = 0;
    int         failures = 0;

    medro_model model (.vdd, .temp_c, .trim, .clk_out, .freq_hz);
    medro_trim #(.CORRECTIONS(CORRECTIONS)) dut (.clk_out, .rst_n, .factory_code, .temp_code,
        .retune_en, .trim);

    // Flag any pin change that is not on a rising edge of clk_out
    always @(posedge clk_out) last_edge = $realtime;
    always @(trim) begin
        if (watching) begin
            changes++;
            if ($realtime != last_edge) begin
                failures++;
                $display("FAIL %m: trim changed to %0d at %0.3f ns, off the clock edge at %0.3f ns",
                    trim, $realtime, last_edge);
            end
        end
    end

    function automatic int group();
        return int'(factory_code) / 16;
    endfunction

    function automatic int entry(input int group_index, input int code);
        logic signed [5:0] value;
        value = CORRECTIONS[6 * (16 * group_index + code) +: 6];
        return int'(value);
    endfunction

    function automatic int correction(input int code);
        return entry(group(), code);
    endfunction

    // Expected pins: factory code plus a group's correction for the bin, held to 0 to 63
    function automatic int expected_in(input int group_index, input int code);
        int sum;
        sum = int'(factory_code) + entry(group_index, code);
        return sum < 0 ? 0 : sum > 63 ? 63 : sum;
    endfunction

    function automatic int expected(input int code);
        return expected_in(group(), code);
    endfunction

    task automatic check(input int want, input string what);
        if (trim !== 6'(want)) begin
            failures++;
            $display("FAIL %s: trim = %0d, expected %0d", what, trim, want);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_out);
    endtask

endmodule

module medro_trim_tb;

    // Corrections that pass both ends from codes near 0 and 63. Each group's row is group 0's
    // turned by four bins, so two groups never share an entry at the same bin.
    localparam logic [383:0] TEST_TABLE = {
        6'sd5, -6'sd5, 6'sd7, -6'sd7, 6'sd1, -6'sd1, 6'sd2, -6'sd2,
        6'sd3, -6'sd3, 6'sd31, -6'sd32, -6'sd6, 6'sd6, 6'sd4, -6'sd4,
        6'sd1, -6'sd1, 6'sd2, -6'sd2, 6'sd3, -6'sd3, 6'sd31, -6'sd32,
        -6'sd6, 6'sd6, 6'sd4, -6'sd4, 6'sd5, -6'sd5, 6'sd7, -6'sd7,
        6'sd3, -6'sd3, 6'sd31, -6'sd32, -6'sd6, 6'sd6, 6'sd4, -6'sd4,
        6'sd5, -6'sd5, 6'sd7, -6'sd7, 6'sd1, -6'sd1, 6'sd2, -6'sd2,
        -6'sd6, 6'sd6, 6'sd4, -6'sd4, 6'sd5, -6'sd5, 6'sd7, -6'sd7,
        6'sd1, -6'sd1, 6'sd2, -6'sd2, 6'sd3, -6'sd3, 6'sd31, -6'sd32};
    localparam int SETTLE = 60;

    real        vdd = 1.8;
    real        temp_c = 27.0;
    logic       rst_n = 1'b0;
    logic [5:0] factory_code = 6'd32;
    logic [5:0] test_factory = 6'd32;
    logic [5:0] lower_factory = 6'd31;
    logic [5:0] upper_factory = 6'd32;
    logic [3:0] temp_code = 4'd6;
    logic       retune_en = 1'b0;
    int         factory;
    string      retune_file;
    int         failures = 0;
    logic [5:0] clamp_codes [4] = '{6'd0, 6'd2, 6'd61, 6'd63};
    logic [5:0] boundaries [3] = '{6'd16, 6'd32, 6'd48};

    medro_trim_pair retune (.vdd, .temp_c, .rst_n, .factory_code, .temp_code, .retune_en);
    medro_trim_pair #(.CORRECTIONS(TEST_TABLE)) clamps (.vdd, .temp_c, .rst_n,
        .factory_code(test_factory), .temp_code, .retune_en);
    medro_trim_pair #(.CORRECTIONS(TEST_TABLE)) lower (.vdd, .temp_c, .rst_n,
        .factory_code(lower_factory), .temp_code, .retune_en);
    medro_trim_pair #(.CORRECTIONS(TEST_TABLE)) upper (.vdd, .temp_c, .rst_n,
        .factory_code(upper_factory), .temp_code, .retune_en);

    function automatic real bin_temp(input int code);
        return -40.0 + 11.0 * code;
    endfunction

    // Compare the table in the RTL with the generator's list, every entry exactly once
    task automatic compare_table(input string path);
        int file, group_index, code, correction, count, read;
        real temp;
        bit seen [64];
        file = $fopen(path, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL cannot read %s", path);
            return;
        end
        count = 0;
        while (!$feof(file)) begin
            read = $fscanf(file, "%d %d %f %d\n", group_index, code, temp, correction);
            if (read != 4) begin
                failures++;
                $display("FAIL unreadable line in %s", path);
                break;
            end
            count++;
            if (group_index < 0 || group_index > 3 || code < 0 || code > 15) begin
                failures++;
                $display("FAIL %s names group %0d, bin %0d", path, group_index, code);
                continue;
            end
            if (seen[16 * group_index + code]) begin
                failures++;
                $display("FAIL %s repeats group %0d, bin %0d", path, group_index, code);
            end
            seen[16 * group_index + code] = 1'b1;
            if (temp != bin_temp(code)) begin
                failures++;
                $display("FAIL %s gives bin %0d at %0.1f C", path, code, temp);
            end
            if (retune.entry(group_index, code) != correction) begin
                failures++;
                $display("FAIL table entry group %0d, bin %0d: RTL %0d, %s %0d", group_index, code,
                    retune.entry(group_index, code), path, correction);
            end
        end
        $fclose(file);
        if (count != 64) begin
            failures++;
            $display("FAIL %s holds %0d entries, not 64", path, count);
        end
    endtask

    // Count the pin moves of one pair for one update, and check where they land
    task automatic landed(input int code, input int moves, input int want, input int pins,
            input string what);
        if (pins !== want) begin
            failures++;
            $display("FAIL %s, bin %0d: trim = %0d, expected %0d", what, code, pins, want);
        end
        if (moves > 1) begin
            failures++;
            $display("FAIL %s, bin %0d: pins moved %0d times for one update", what, code, moves);
        end
    endtask

    // Step the temperature code at a given time after an edge of the test pair
    task automatic step_code(input int code, input real offset, input string what);
        int retune_earlier, clamps_earlier;
        @(posedge clamps.clk_out);
        #(offset);
        retune_earlier = retune.changes;
        clamps_earlier = clamps.changes;
        temp_code = 4'(code);
        temp_c = bin_temp(code);
        clamps.cycles(8);
        retune.cycles(8);
        landed(code, retune.changes - retune_earlier, retune.expected(code), retune.trim, what);
        landed(code, clamps.changes - clamps_earlier, clamps.expected(code), clamps.trim,
            {what, ", test table"});
    endtask

    initial begin
        if (!$value$plusargs("factory=%d", factory) || factory < 0 || factory > 63) begin
            $display("FAIL no factory code given (+factory=N)");
            $display("failures = 1");
            $finish;
        end
        factory_code = 6'(factory);
        if ($value$plusargs("vdd=%f", vdd)) begin end
        if ($value$plusargs("retune=%s", retune_file)) begin
            compare_table(retune_file);
        end

        // Release the reset with the retune off: the pins hold the factory code
        #3100 rst_n = 1'b1;
        retune.watching = 1'b1;
        clamps.watching = 1'b1;
        retune.cycles(SETTLE);
        retune.check(factory, "retune off");

        // Sweep the bins from -40 to 125 C with and without the retune
        for (int enable = 0; enable < 2; enable++) begin
            retune_en = 1'(enable);
            for (int code = 0; code < 16; code++) begin
                temp_code = 4'(code);
                temp_c = bin_temp(code);
                retune.cycles(SETTLE);
                retune.check(enable ? retune.expected(code) : factory,
                    $sformatf("sweep bin %0d, retune %0d", code, enable));
                $display("sweep %0d %0.1f %0.3f %0d %0d %0.6e", code, temp_c, vdd, enable,
                    retune.trim, retune.freq_hz);
            end
        end

        // Change the code mid-run, between edges and close to them, in both directions
        step_code(3, 137.0, "mid-run step up");
        step_code(12, 1.0, "step just after an edge");
        step_code(5, 0.0, "step on an edge");
        step_code(14, 499.0, "step mid-period");
        step_code(0, 3.0, "step down");

        // Flip the bits a nanosecond apart across an edge of the test pair, as a skewed bus
        // would, so that the synchroniser catches a code that is neither the old nor the new
        for (int lead = 1; lead < 4; lead++) begin
            int retune_earlier, clamps_earlier, target;
            realtime period;
            @(posedge clamps.clk_out) period = $realtime;
            @(posedge clamps.clk_out) period = $realtime - period;
            #(period - lead - 0.5);
            retune_earlier = retune.changes;
            clamps_earlier = clamps.changes;
            target = 15 - temp_code;
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                temp_code[bit_index] = ~temp_code[bit_index];
                #1;
            end
            temp_c = bin_temp(target);
            clamps.cycles(8);
            retune.cycles(8);
            landed(target, retune.changes - retune_earlier, retune.expected(target), retune.trim,
                "skewed step");
            landed(target, clamps.changes - clamps_earlier, clamps.expected(target), clamps.trim,
                "skewed step, test table");
        end

        // Disable the retune again
        retune_en = 1'b0;
        retune.cycles(8);
        retune.check(factory, "retune off again");

        // Check the clamps and signs on the second pair. Its factory code is changed under
        // reset, which also resets the first pair, so that pair is no longer watched.
        retune.watching = 1'b0;
        for (int index = 0; index < 4; index++) begin
            rst_n = 1'b0;
            clamps.watching = 1'b0;
            test_factory = clamp_codes[index];
            retune_en = 1'b0;
            #10 rst_n = 1'b1;
            clamps.cycles(6);
            clamps.watching = 1'b1;
            clamps.check(test_factory, "clamp run, retune off");
            retune_en = 1'b1;
            for (int code = 0; code < 16; code++) begin
                temp_code = 4'(code);
                clamps.cycles(8);
                clamps.check(clamps.expected(code), $sformatf("factory %0d, bin %0d (correction %0d)",
                    test_factory, code, clamps.correction(code)));
            end
        end

        // Run factory codes on either side of each group boundary side by side: at every bin
        // each must take its own group's correction, which differs from its neighbour's
        clamps.watching = 1'b0;
        for (int index = 0; index < 3; index++) begin
            int telling;
            rst_n = 1'b0;
            lower.watching = 1'b0;
            upper.watching = 1'b0;
            upper_factory = boundaries[index];
            lower_factory = boundaries[index] - 6'd1;
            retune_en = 1'b1;
            #10 rst_n = 1'b1;
            lower.cycles(6);
            lower.watching = 1'b1;
            upper.watching = 1'b1;
            telling = 0;
            for (int code = 0; code < 16; code++) begin
                temp_code = 4'(code);
                lower.cycles(8);
                lower.check(lower.expected(code), $sformatf("factory %0d (group %0d), bin %0d",
                    lower_factory, lower.group(), code));
                upper.check(upper.expected(code), $sformatf("factory %0d (group %0d), bin %0d",
                    upper_factory, upper.group(), code));
                if (lower.expected(code) != lower.expected_in(upper.group(), code)
                        && upper.expected(code) != upper.expected_in(lower.group(), code)) begin
                    telling++;
                end
            end
            if (telling < 12) begin
                failures++;
                $display("FAIL the test table tells groups %0d and %0d apart at only %0d bins",
                    lower.group(), upper.group(), telling);
            end
            $display("boundary %0d: groups %0d and %0d told apart at %0d bins", upper_factory,
                lower.group(), upper.group(), telling);
        end

        failures += retune.failures + clamps.failures + lower.failures + upper.failures;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
