// medro_trim around the oscillator model

`timescale 1ns / 1ps
`include "medro_retune_table.svh"

// One model with its own trim register, and the checks that watch its pins
module medro_trim_pair #(
    parameter logic [95:0] CORRECTIONS = `MEDRO_RETUNE_CORRECTIONS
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

    function automatic int correction(input int code);
        logic signed [5:0] entry;
        entry = CORRECTIONS[6 * code +: 6];
        return int'(entry);
    endfunction

    // Expected pins: factory code plus the bin's correction, held to 0 to 63
    function automatic int expected(input int code);
        int sum;
        sum = int'(factory_code) + correction(code);
        return sum < 0 ? 0 : sum > 63 ? 63 : sum;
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

    // Corrections that pass both ends from codes near 0 and 63
    localparam logic [95:0] TEST_TABLE = {-6'sd6, 6'sd6, 6'sd4, -6'sd4, 6'sd5, -6'sd5, 6'sd7, -6'sd7,
        6'sd1, -6'sd1, 6'sd2, -6'sd2, 6'sd3, -6'sd3, 6'sd31, -6'sd32};
    localparam int SETTLE = 60;

    real        vdd = 1.8;
    real        temp_c = 27.0;
    logic       rst_n = 1'b0;
    logic [5:0] factory_code = 6'd32;
    logic [5:0] test_factory = 6'd32;
    logic [3:0] temp_code = 4'd6;
    logic       retune_en = 1'b0;
    int         factory;
    string      retune_file;
    int         failures = 0;
    logic [5:0] clamp_codes [4] = '{6'd0, 6'd2, 6'd61, 6'd63};

    medro_trim_pair retune (.vdd, .temp_c, .rst_n, .factory_code, .temp_code, .retune_en);
    medro_trim_pair #(.CORRECTIONS(TEST_TABLE)) clamps (.vdd, .temp_c, .rst_n,
        .factory_code(test_factory), .temp_code, .retune_en);

    function automatic real bin_temp(input int code);
        return -40.0 + 11.0 * code;
    endfunction

    // Compare the table in the RTL with the generator's list
    task automatic compare_table(input string path);
        int file, code, correction, count, read;
        real temp;
        file = $fopen(path, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL cannot read %s", path);
            return;
        end
        count = 0;
        while (!$feof(file)) begin
            read = $fscanf(file, "%d %f %d\n", code, temp, correction);
            if (read != 3) begin
                failures++;
                $display("FAIL unreadable line in %s", path);
                break;
            end
            count++;
            if (code < 0 || code > 15 || retune.correction(code) != correction) begin
                failures++;
                $display("FAIL table entry %0d: RTL %0d, %s %0d", code,
                    retune.correction(code & 15), path, correction);
            end
        end
        $fclose(file);
        if (count != 16) begin
            failures++;
            $display("FAIL %s holds %0d codes, not 16", path, count);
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

        failures += retune.failures + clamps.failures;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
