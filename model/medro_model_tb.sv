// MEDRO model testbench

`timescale 1ns / 1fs

module medro_model_tb;

    real vdd = 1.8;
    real temp_c = 27.0;
    logic [5:0] trim = 6'd32;
    logic clk_out;
    real freq_hz;

    medro_model model (
        .vdd(vdd), .temp_c(temp_c), .trim(trim), .clk_out(clk_out), .freq_hz(freq_hz)
    );

    string mode = "settle";
    int code = 32;
    int step_code = -1;
    int count = 20;
    real settle_us = 60.0;
    real step_us = 30.0;
    real stop_us = 80.0;
    real first_temp = -40.0;
    real last_temp = 125.0;
    real temp_step = 5.0;
    real now;

    // Mean frequency of the next count whole periods
    task automatic average(output real mean);
        real first;
        real last;
        @(posedge clk_out);
        first = $realtime;
        repeat (count) @(posedge clk_out);
        last = $realtime;
        mean = 1.0e9 * count / (last - first);
    endtask

    initial begin
        real mean;

        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("step_code=%d", step_code));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("vdd=%g", vdd));
        void'($value$plusargs("temp=%g", temp_c));
        void'($value$plusargs("settle_us=%g", settle_us));
        void'($value$plusargs("step_us=%g", step_us));
        void'($value$plusargs("stop_us=%g", stop_us));
        void'($value$plusargs("first_temp=%g", first_temp));
        void'($value$plusargs("last_temp=%g", last_temp));
        void'($value$plusargs("temp_step=%g", temp_step));
        trim = code[5:0];

        // Settle at one point and average
        if (mode == "settle") begin
            #(settle_us * 1.0e3);
            average(mean);
            $display("settled code %0d temp %.2f vdd %.4f freq_hz %.9e vctrl %.6f", code, temp_c,
                vdd, mean, model.vctrl);

        // Step the temperature, settling at each point
        end else if (mode == "sweep") begin
            #(settle_us * 1.0e3);
            for (temp_c = first_temp; temp_c <= last_temp + 1.0e-9; temp_c = temp_c + temp_step) begin
                #(settle_us * 1.0e3);
                average(mean);
                $display("point code %0d temp %.2f vdd %.4f freq_hz %.9e vctrl %.6f", code, temp_c,
                    vdd, mean, model.vctrl);
            end

        // Print every period of a start-up or a trim step
        end else if (mode == "trace") begin
            fork
                if (step_code >= 0) begin
                    #(step_us * 1.0e3);
                    trim = step_code[5:0];
                end
                forever begin
                    @(posedge clk_out);
                    now = $realtime;
                    if (freq_hz > 0.0)
                        $display("edge time_us %.6f code %0d freq_hz %.9e vctrl %.6f",
                            now * 1.0e-3, trim, freq_hz, model.vctrl);
                end
            join_none
            #(stop_us * 1.0e3);
        end else begin
            $fatal(1, "medro_model_tb: unknown mode %s", mode);
        end
        $display("done");
        $finish;
    end

endmodule
