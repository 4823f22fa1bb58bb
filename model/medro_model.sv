// MEDRO real-number model

`timescale 1ns / 1fs

module medro_model (
    input  real        vdd,
    input  real        temp_c,
    input  logic [5:0] trim,
    output logic       clk_out,
    output real        freq_hz
);

    // Divider ratio of R_T to R_D, fixed by the design's strip counts
    localparam real a = 0.70;

    // Longest step of the loop's integration, s
    localparam real time_step = 50.0e-9;

    // Parameters of the whole part, then those of the blocks, which a file can give at
    // up to four temperatures
    localparam int count = 18;
    localparam int global_count = 10;
    localparam int sets_max = 4;
    string names[count];
    real values[count];
    int sets;
    real set_temp[sets_max];
    real set_value[sets_max][count];
    real set_cs[sets_max][64];
    real blocks_temp;

    // Parameters in SI units, the temperatures in C
    real tnom;
    real rh_r0, rh_tc1, rh_tc2, rh_head;
    real rg_r0, rg_tc1, rg_tc2, rg_head;
    real vos;
    real cint;
    real kick_gain, kick_tau, tail_gain, tail_tau;
    real core_gain, core_zero, core_delay;
    real c_s[64];

    real vctrl;
    real vx;
    real vref;
    real kick;
    real tail;
    real charge;
    real i_h;
    real i_g;
    real rise;
    real last_rise;
    real f_ramp;
    real phase;
    real step;
    real elapsed;

    // Resistance at a temperature, body on its fit and head without a TC
    function automatic real resistance(input real r0, input real tc1, input real tc2,
                                       input real head, input real temperature);
        real dt;
        dt = temperature - tnom;
        return r0 * (1.0 + tc1 * dt + tc2 * dt * dt) + head;
    endfunction

    function automatic int index(input string name);
        for (int k = 0; k < count; k++)
            if (names[k] == name) return k;
        return -1;
    endfunction

    // Split a line at white space into at most four words
    string words[4];
    int fields;

    task automatic split(input string line);
        string word;
        fields = 0;
        word = "";
        for (int k = 0; k < 4; k++) words[k] = "";
        for (int k = 0; k <= line.len(); k++) begin
            // Compare codes, since Icarus reads "\r" as a plain r
            if (k == line.len() || line[k] == 8'd32 || line[k] == 8'd9 || line[k] == 8'd10
                    || line[k] == 8'd13) begin
                if (word != "") begin
                    if (fields < 4) words[fields] = word;
                    fields++;
                    word = "";
                end
            end else begin
                word = {word, line.substr(k, k)};
            end
        end
    endtask

    // Read "name value" lines and 64 "cs CODE FARAD" lines; # starts a comment. A line
    // "temp T" starts the block parameters and C_S measured at T C. A file without one
    // holds a single set, used at every temperature.
    task automatic load(input string path);
        int file;
        int code;
        int column;
        string line;
        string name;
        string first;
        string second;
        real value;
        int slot;
        int current;
        bit seen[sets_max][64];
        bit found[sets_max][count];

        names = '{"tnom", "rh_r0", "rh_tc1", "rh_tc2", "rh_head", "rg_r0", "rg_tc1", "rg_tc2",
                  "rg_head", "cint", "vos", "kick_gain", "kick_tau", "tail_gain", "tail_tau",
                  "core_gain", "core_zero", "core_delay"};
        for (int k = 0; k < sets_max; k++) begin
            for (code = 0; code < 64; code++) seen[k][code] = 0;
            for (slot = 0; slot < count; slot++) found[k][slot] = 0;
        end
        sets = 0;
        current = 0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "medro_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            for (column = 0; column < line.len(); column++)
                if (line[column] == "#") break;
            line = line.substr(0, column - 1);
            split(line);
            if (fields == 0) continue;
            name = words[0];
            first = words[1];
            second = words[2];

            if (name == "temp") begin
                if (fields != 2 || $sscanf(first, "%g", value) != 1)
                    $fatal(1, "medro_model: garbled line in %s: %s", path, line);
                if (sets == sets_max)
                    $fatal(1, "medro_model: more than %0d temperatures in %s", sets_max, path);
                if (sets > 0 && value <= set_temp[sets - 1])
                    $fatal(1, "medro_model: temperatures out of order in %s: %s", path, line);
                for (slot = global_count; slot < count; slot++)
                    if (found[0][slot] && sets == 0)
                        $fatal(1, "medro_model: %s comes before the first temp line in %s",
                            names[slot], path);
                for (code = 0; code < 64; code++)
                    if (seen[0][code] && sets == 0)
                        $fatal(1, "medro_model: cs comes before the first temp line in %s", path);
                current = sets;
                set_temp[current] = value;
                sets++;
            end else if (name == "cs") begin
                if (fields != 3 || $sscanf(first, "%d", code) != 1 || $sscanf(second, "%g", value) != 1)
                    $fatal(1, "medro_model: garbled line in %s: %s", path, line);
                if (code < 0 || code > 63)
                    $fatal(1, "medro_model: trim code %0d out of range in %s", code, path);
                set_cs[current][code] = value;
                seen[current][code] = 1;
            end else begin
                slot = index(name);
                if (slot < 0) $fatal(1, "medro_model: unknown parameter %s in %s", name, path);
                if (fields != 2 || $sscanf(first, "%g", value) != 1)
                    $fatal(1, "medro_model: garbled line in %s: %s", path, line);
                if (slot < global_count) begin
                    if (sets > 0)
                        $fatal(1, "medro_model: %s comes after a temp line in %s", name, path);
                    values[slot] = value;
                end else begin
                    set_value[current][slot] = value;
                end
                found[current][slot] = 1;
            end
        end
        $fclose(file);
        if (sets == 0) begin
            sets = 1;
            set_temp[0] = 0.0;
        end

        for (slot = 0; slot < global_count; slot++)
            if (!found[0][slot]) $fatal(1, "medro_model: parameter %s missing from %s", names[slot], path);
        for (int k = 0; k < sets; k++) begin
            for (slot = global_count; slot < count; slot++)
                if (!found[k][slot])
                    $fatal(1, "medro_model: parameter %s missing from set %0d of %s", names[slot],
                        k, path);
            for (code = 0; code < 64; code++)
                if (!seen[k][code])
                    $fatal(1, "medro_model: cs of code %0d missing from set %0d of %s", code, k, path);
        end

        tnom = values[0];
        rh_r0 = values[1];
        rh_tc1 = values[2];
        rh_tc2 = values[3];
        rh_head = values[4];
        rg_r0 = values[5];
        rg_tc1 = values[6];
        rg_tc2 = values[7];
        rg_head = values[8];
        cint = values[9];
        blocks_temp = -1.0e9;
        blocks_at(temp_c);
    endtask

    // Set the block parameters and C_S at a temperature, straight between the measured
    // temperatures and held beyond the ends
    task automatic blocks_at(input real temperature);
        int low;
        real weight;

        low = 0;
        weight = 0.0;
        if (sets > 1) begin
            if (temperature >= set_temp[sets - 1]) begin
                low = sets - 2;
                weight = 1.0;
            end else if (temperature > set_temp[0]) begin
                while (temperature > set_temp[low + 1]) low++;
                weight = (temperature - set_temp[low]) / (set_temp[low + 1] - set_temp[low]);
            end
        end

        for (int slot = global_count; slot < count; slot++)
            values[slot] = sets > 1 ? (1.0 - weight) * set_value[low][slot] + weight * set_value[low + 1][slot]
                                    : set_value[0][slot];
        for (int code = 0; code < 64; code++)
            c_s[code] = sets > 1 ? (1.0 - weight) * set_cs[low][code] + weight * set_cs[low + 1][code]
                                 : set_cs[0][code];

        vos = values[10];
        kick_gain = values[11];
        kick_tau = values[12];
        tail_gain = values[13];
        tail_tau = values[14];
        core_gain = values[15];
        core_zero = values[16];
        core_delay = values[17];
        blocks_temp = temperature;
    endtask

    // Lock equation terms: the resistor currents with vx at a vdd + V_os
    task automatic balance();
        if (temp_c != blocks_temp) blocks_at(temp_c);
        vref = a * vdd + vos;
        i_h = vref / resistance(rh_r0, rh_tc1, rh_tc2, rh_head, temp_c);
        i_g = (vdd - vref) / resistance(rg_r0, rg_tc1, rg_tc2, rg_head, temp_c);
    endtask

    // Advance the loop over a step. The resistors' net current charges C_int, and vx
    // sits below vref by the lag that lets the OTA ramp vctrl, plus what is left of the
    // recent dumps' kicks. The lag is the kicks' mean, so vx averages vref.
    task automatic advance(input real seconds);
        balance();
        kick = kick * $exp(-seconds / kick_tau);
        tail = tail * $exp(-seconds / tail_tau);
        vx = vref - (i_h - i_g) * (kick_gain * kick_tau - tail_gain * tail_tau) + kick - tail;
        vctrl = vctrl + (i_h - i_g) * seconds / cint;

        // The OTA's output stays between the rails
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > vdd) vctrl = vdd;
    endtask

    // One half ends its dump at vx and the other joins vx from vdd
    task automatic dump();
        charge = 0.5 * c_s[trim] * (vdd - vx);
        vctrl = vctrl - charge / cint;
        if (vctrl < 0.0) vctrl = 0.0;
        kick = kick + kick_gain * charge;
        tail = tail + tail_gain * charge;
        advance(0.0);
    endtask

    // Wait a time in seconds, and keep the time that really passed after rounding
    task automatic wait_for(input real seconds);
        real start;
        real now;

        // Take $realtime into a variable first, because Verilator truncates it to the
        // time unit when it is scaled inside an expression
        start = $realtime;
        #(seconds * 1.0e9);
        now = $realtime;
        elapsed = (now - start) * 1.0e-9;
    endtask

    initial begin
        string path;

        clk_out = 1'b0;
        freq_hz = 0.0;
        last_rise = -1.0;
        vctrl = 0.0;
        if (!$value$plusargs("medro_params=%s", path))
            $fatal(1, "medro_model: no +medro_params=PATH given");
        load(path);
        void'($value$plusargs("medro_vctrl=%g", vctrl));

        kick = 0.0;
        tail = 0.0;
        advance(0.0);

        // One half period a pass: the ramp runs from vctrl, the comparator answers late,
        // then the halves change over
        forever begin
            phase = 0.0;
            while (phase < 0.5) begin
                f_ramp = core_gain * (vctrl - core_zero);
                step = time_step;
                if (f_ramp > 0.0 && (0.5 - phase) / f_ramp < step) step = (0.5 - phase) / f_ramp;

                // A remainder under the time precision would round to no delay at all
                if (step < 1.0e-14) break;
                wait_for(step);
                if (f_ramp > 0.0) phase = phase + f_ramp * elapsed;
                advance(elapsed);
            end

            // The ramp overshoots its threshold for t_d and takes as long to come back
            wait_for(2.0 * core_delay);
            advance(elapsed);

            clk_out = ~clk_out;
            if (clk_out) begin
                rise = $realtime;
                if (last_rise >= 0.0) freq_hz = 1.0e9 / (rise - last_rise);
                last_rise = rise;
            end
            dump();
        end
    end

endmodule
