// Reset test of medro_trim

`timescale 1ns / 1ps

module medro_trim_reset_tb;

    logic       clk_out = 1'b0;
    logic       rst_n = 1'bx;
    logic [5:0] factory_code;
    logic [3:0] temp_code = 'x;
    logic       retune_en = 1'bx;
    logic [5:0] trim;
    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;

    medro_trim dut (.*);

    // Run clk_out at 1 MHz
    always #500 clk_out = ~clk_out;

    // Sample the pins just after each edge and between edges
    task automatic sample(input logic [5:0] expected, input string where);
        samples++;
        if ($isunknown(trim)) begin
            unknown_outputs++;
            $display("unknown: trim = %b at %0t ns, %s", trim, $time, where);
        end else if (trim !== expected) begin
            failures++;
            $display("wrong: trim = %0d, expected %0d at %0t ns, %s", trim, expected, $time, where);
        end
    endtask

    task automatic cycles(input int count, input logic [5:0] expected, input string where);
        repeat (count) begin
            @(posedge clk_out);
            #1 sample(expected, where);
            #499 sample(expected, where);
        end
    endtask

    initial begin
        // Power up with every flop unknown and the radio's inputs undriven
        factory_code = 6'd37;
        #100 rst_n = 1'b0;
        #1 sample(factory_code, "power-up reset, no edge yet");
        cycles(3, factory_code, "power-up reset");

        // Release with the retune disabled
        temp_code = 4'd15;
        retune_en = 1'b0;
        @(negedge clk_out) rst_n = 1'b1;
        cycles(8, factory_code, "after release");

        // Reset in the middle of a run, away from any edge, for the lowest and highest codes
        for (int index = 0; index < 3; index++) begin
            factory_code = index == 0 ? 6'd0 : index == 1 ? 6'd63 : 6'd21;
            cycles(4, factory_code, "new factory code");
            #(137) rst_n = 1'b0;
            #1 sample(factory_code, "asynchronous reset");
            temp_code = 'x;
            retune_en = 1'bx;
            cycles(2, factory_code, "held in reset");
            temp_code = 4'd7;
            retune_en = 1'b1;
            #(211) rst_n = 1'b1;
            cycles(2, factory_code, "released, code not yet synchronised");
            repeat (6) begin
                @(posedge clk_out);
                #1 if ($isunknown(trim)) begin
                    unknown_outputs++;
                    $display("unknown: trim = %b at %0t ns, retune running", trim, $time);
                end
                samples++;
            end
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
