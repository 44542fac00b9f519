// real-number model of the moorc loop, one call of cycle() a modulator period
// Charges are in coulombs and levels in volts. Each phase solves the charge balance of the first
// integrator with a finite-gain OTA, then adds what the block benches measured on top of it.
module moorc_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic tsel,
    output logic y
);

    // references and capacitors
    real vref = 1.2, vcmi = 0.55, vcmg = 0.55, vcmo = 0.9;
    real cf1 = 30e-12, ch = 4e-12, cs_sensor = 10e-12, cs_test = 0.0;
    real c1_sensor = 5.5e-12, c2_sensor = 4.5e-12;
    real c1_equal = 5e-12, c2_equal = 5e-12, c1_gain = 5e-12, c2_gain = 4.5e-12;
    real ca2 = 1e-12, cb2 = 0.5e-12, cf2 = 1.5e-12;

    // block terms, ideal until a parameter file gives them
    real gain1 = 1e12, gain2 = 1e12;
    real residue_ppm [4] = '{0.0, 0.0, 0.0, 0.0};
    real injection_sensor [4] = '{0.0, 0.0, 0.0, 0.0};
    real injection_test [4] = '{0.0, 0.0, 0.0, 0.0};
    real leak_sensor_a = 0.0, leak_sensor_g = 0.0, leak_test_a = 0.0, leak_test_g = 0.0;
    real kick_left = 0.0, kick_per_coulomb = 0.0, kick_phase2 = 0.0;
    real comparator_offset = 0.0, noise_rms = 0.0, swing = 0.5;
    int seed = 1;

    // state
    real qf, hold [2], vcmg_error, g_end, d2_level, o1_phase1, o1_phase2, o2;
    logic previous;
    logic running;

    // forced decisions and sensor values, one line a cycle
    int script = 0;
    logic scripted = 0;

    // swing and flags
    real o1_low = 1e9, o1_high = -1e9, o2_low = 1e9, o2_high = -1e9;
    int o1_flags = 0, o2_flags = 0, cycles = 0;
    int trace = 0;

    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic void set_parameter(string name, real value);
        case (name)
            "vref": vref = value;
            "vcmi": vcmi = value;
            "vcmg": vcmg = value;
            "vcmo": vcmo = value;
            "cf1": cf1 = value;
            "ch": ch = value;
            "cs_sensor": cs_sensor = value;
            "cs_test": cs_test = value;
            "c1_equal": c1_equal = value;
            "c2_equal": c2_equal = value;
            "c1_gain": c1_gain = value;
            "c2_gain": c2_gain = value;
            "ca2": ca2 = value;
            "cb2": cb2 = value;
            "cf2": cf2 = value;
            "gain1": gain1 = value;
            "gain2": gain2 = value;
            "residue_ppm_01": residue_ppm[1] = value;
            "residue_ppm_11": residue_ppm[3] = value;
            "residue_ppm_10": residue_ppm[2] = value;
            "residue_ppm_00": residue_ppm[0] = value;
            "injection_sensor_01": injection_sensor[1] = value;
            "injection_sensor_11": injection_sensor[3] = value;
            "injection_sensor_10": injection_sensor[2] = value;
            "injection_sensor_00": injection_sensor[0] = value;
            "injection_test_01": injection_test[1] = value;
            "injection_test_11": injection_test[3] = value;
            "injection_test_10": injection_test[2] = value;
            "injection_test_00": injection_test[0] = value;
            "leak_sensor_a": leak_sensor_a = value;
            "leak_sensor_g": leak_sensor_g = value;
            "leak_test_a": leak_test_a = value;
            "leak_test_g": leak_test_g = value;
            "kick_left": kick_left = value;
            "kick_per_coulomb": kick_per_coulomb = value;
            "kick_phase2": kick_phase2 = value;
            "comparator_offset": comparator_offset = value;
            "noise_rms": noise_rms = value;
            "swing": swing = value;
            default: begin
                $display("error: unknown model parameter %s", name);
                $fatal(1);
            end
        endcase
    endfunction

    initial begin
        string path, name;
        int file, status;
        real value;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("error: cannot open %s", path);
                $fatal(1);
            end
            while (!$feof(file)) begin
                status = $fscanf(file, "%s %f\n", name, value);
                if (status == 2) set_parameter(name, value);
                else if (status > 0) begin
                    $display("error: unreadable line in %s", path);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
        if ($value$plusargs("c1=%f", value)) c1_sensor = value;
        if ($value$plusargs("c2=%f", value)) c2_sensor = value;
        if ($value$plusargs("seed=%d", status)) seed = status;
        if ($value$plusargs("script=%s", path)) begin
            script = $fopen(path, "r");
            if (script == 0) begin
                $display("error: cannot open %s", path);
                $fatal(1);
            end
            scripted = 1;
        end
        if ($value$plusargs("trace=%s", path)) trace = $fopen(path, "w");
        y = 0;
        running = 0;
    end

    // one modulator period: decision at the edge, then phase 1 and phase 2
    task automatic cycle(input logic decision, input logic test_mode, input logic pair, input real c1_in,
                         input real c2_in);
        real c1, c2, cs, cg, g1, a, o1, q_drive, charge, gnode, step, late, deviation, leak_a, leak_g;
        int kind;

        if (test_mode) begin
            c1 = pair ? c1_gain : c1_equal;
            c2 = pair ? c2_gain : c2_equal;
            cs = cs_test;
            leak_a = leak_test_a;
            leak_g = leak_test_g;
        end else begin
            c1 = c1_in;
            c2 = c2_in;
            cs = cs_sensor;
            leak_a = leak_sensor_a;
            leak_g = leak_sensor_g;
        end
        cg = c1 + c2 + cs;
        kind = 2 * int'(previous) + int'(decision);

        // phase 1: c1 precharged for y = 1, c2 returned, g on vcmg, ch(y[n-1]) samples
        q_drive = vref * c1 * decision - c2 * d2_level;
        vcmg_error = kick_left * vcmg_error + kick_per_coulomb * q_drive;
        g1 = vcmg + vcmg_error + noise_rms * normal();
        // the ota holds a = vcmi - (o1 - vcmo) / gain1, solved for the output's deviation from vcmo
        charge = qf + ch * hold[previous] - leak_a;
        deviation = -(charge - cf1 * (vcmi - vcmo) - ch * (vcmi - g1)) / (cf1 * (1.0 + 1.0 / gain1) + ch / gain1);
        a = vcmi - deviation / gain1;
        o1 = vcmo + deviation;
        qf = cf1 * (a - o1);
        hold[previous] = a - g1;
        o1_phase1 = o1;

        // phase 2: c1 returned or c2 driven, cf1 on g, ch(y[n]) floats between g and a
        // The leak out of a discharges the floating hold capacitor, whose lower plate takes the same charge
        // from g, so it moves g and reaches o1 through every capacitor on g.
        hold[decision] = hold[decision] - leak_a / ch;
        charge = c1 * (g1 - vref * decision) + c2 * g1 + cs * g1 + qf - leak_a - leak_g;
        d2_level = vref * !decision;
        deviation = -(charge + c2 * d2_level - (cg + cf1) * (vcmi - hold[decision]) + cf1 * vcmo)
                    / (cf1 + (cg + cf1) / gain1);
        gnode = vcmi - hold[decision] - deviation / gain1;
        o1 = vcmo + deviation;

        // settling residue of this kind of step, then the injected charge
        late = residue_ppm[kind] * 1e-6 * (o1 - o1_phase1);
        o1 = o1 + late;
        gnode = gnode + cf1 * late / (cg + cf1);
        o1 = o1 + (test_mode ? injection_test[kind] : injection_sensor[kind]);
        qf = cf1 * (gnode - o1);
        g_end = gnode;
        o1_phase2 = o1;
        vcmg_error = kick_phase2 * vcmg_error;

        // second integrator, a2 = ca2 / cf2 and b2 = cb2 / cf2
        step = (ca2 * (o1_phase2 - vcmo) - cb2 * (o1_phase1 - vcmo)) / cf2;
        o2 = vcmo + (o2 - vcmo - step) * (1.0 - (ca2 + cb2 + cf2) / (cf2 * gain2));

        previous = decision;
        cycles++;
        if (o1_phase1 < o1_low) o1_low = o1_phase1;
        if (o1_phase2 < o1_low) o1_low = o1_phase2;
        if (o1_phase1 > o1_high) o1_high = o1_phase1;
        if (o1_phase2 > o1_high) o1_high = o1_phase2;
        if (o2 < o2_low) o2_low = o2;
        if (o2 > o2_high) o2_high = o2;
        if (magnitude(o1_phase1 - vcmo) > swing || magnitude(o1_phase2 - vcmo) > swing) o1_flags++;
        if (magnitude(o2 - vcmo) > swing) o2_flags++;
        if (trace != 0) $fdisplay(trace, "%0d %0d %.9e %.9e %.9e", cycles, decision, o1_phase1, o1_phase2, o2);
    endtask

    // reset: both ota in unity gain, cf1 and cf2 on vcmo, y and y[n-1] cleared
    task automatic reset_state(input logic test_mode, input logic pair);
        real cg;
        cg = (test_mode ? (pair ? c1_gain + c2_gain : c1_equal + c2_equal) + cs_test
                        : c1_sensor + c2_sensor + cs_sensor);
        g_end = (cg * vcmg + cf1 * vcmi) / (cg + cf1);
        qf = cf1 * (g_end - vcmo);
        hold[0] = vcmi - vcmg;
        hold[1] = 0.0;
        vcmg_error = 0.0;
        d2_level = 0.0;
        o2 = vcmo;
        previous = 0;
        o1_low = 1e9;
        o1_high = -1e9;
        o2_low = 1e9;
        o2_high = -1e9;
        o1_flags = 0;
        o2_flags = 0;
        cycles = 0;
    endtask

    always @(posedge clk) begin
        logic decision, test_mode, pair;
        real c1, c2;
        int forced, mode, select, status;

        if (!rst_n) begin
            reset_state(test, tsel);
            running <= 0;
            y <= 0;
        end else begin
            decision = running && (o2 - vcmo > comparator_offset);
            test_mode = test;
            pair = tsel;
            c1 = c1_sensor;
            c2 = c2_sensor;
            status = 5;
            if (scripted) begin
                status = $fscanf(script, "%d %d %d %f %f\n", forced, mode, select, c1, c2);
                if (status != 5 && !$feof(script)) begin
                    $display("error: unreadable script line after cycle %0d", cycles);
                    $fatal(1);
                end
                if (forced >= 0) decision = forced[0];
                test_mode = mode[0];
                pair = select[0];
            end
            if (status == 5) cycle(decision, test_mode, pair, c1, c2);
            else $finish;
            running <= 1;
            y <= decision;
        end
    end

    final begin
        $display("model_cycles = %0d", cycles);
        $display("vo1_min = %.6f", o1_low);
        $display("vo1_max = %.6f", o1_high);
        $display("vo2_min = %.6f", o2_low);
        $display("vo2_max = %.6f", o2_high);
        $display("vo1_flags = %0d", o1_flags);
        $display("vo2_flags = %0d", o2_flags);
        if (trace != 0) $fclose(trace);
    end

endmodule
