// Settled model frequency at a list of points

`timescale 1ns / 1fs

module medro_retune_sweep_tb;

    real        vdd = 1.8;
    real        temp_c = 27.0;
    logic [5:0] trim = 6'd32;
    logic       clk_out;
    real        freq_hz;
    string      path;
    int         settle = 40;
    int         count = 10;

    medro_model model (.vdd, .temp_c, .trim, .clk_out, .freq_hz);

    initial begin
        int file, read, code, points;
        real temp, supply, first;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=PATH given");
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("count=%d", count));
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // Set each point, let the loop settle, and average whole periods
        points = 0;
        while (!$feof(file)) begin
            read = $fscanf(file, "%d %f %f\n", code, temp, supply);
            if (read != 3 || code < 0 || code > 63) $fatal(1, "garbled point %0d in %s", points + 1, path);
            trim = 6'(code);
            temp_c = temp;
            vdd = supply;
            repeat (settle) @(posedge clk_out);
            first = $realtime;
            repeat (count) @(posedge clk_out);
            $display("point %0d %.2f %.4f %.9e", code, temp, supply, 1.0e9 * count / ($realtime - first));
            points++;
        end
        $fclose(file);
        $display("points = %0d", points);
        $finish;
    end

endmodule
