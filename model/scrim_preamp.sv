// scrim-preamp real-number model

`timescale 1ns / 1fs

module scrim_preamp (
    input  real  in,
    output real  out,
    output real  bypass,
    input  real  iref,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    input  real  vdd,
    input  real  vss
);

    // fixed fed-back and output units of the load array
    localparam real A = 52.0;
    localparam real B = 52.0;
    localparam real PI = 3.14159265358979;

    // parameters from the block benches
    real gm_in, c_bypass, esr_bypass, esl_bypass;
    real share_fold, pole_fold_hz;
    real gm_unit_fb, gm_unit_out, g_mirror, c_mirror, tau_hold;
    real servo_unity_hz, servo_pole_hz, gm_source;
    real g_out, c_out, c_next, g_feed, c_feed;
    real out_level, bypass_level, vdd_level, iref_level;

    // part-to-part terms, unity for the nominal part
    real gain_factor;
    real weight [0:3];

    // states, as signals about the operating point
    real i_bypass, v_cap, i_cascode, v_mirror, v_hold, servo_integral, v_xgate, q_out;
    real last_in, last_time;

    // units on each side at the applied code
    function automatic real enabled_feedback();
        return A + weight[3] * (1 - trim3) + weight[2] * (1 - trim2)
            + weight[1] * (1 - trim1) + weight[0] * (1 - trim0);
    endfunction

    function automatic real enabled_output();
        return B + weight[3] * trim3 + weight[2] * trim2 + weight[1] * trim1 + weight[0] * trim0;
    endfunction

    function automatic real held_feedback();
        return weight[3] + weight[2] + weight[1] + weight[0] + A - enabled_feedback();
    endfunction

    function automatic real held_output();
        return weight[3] + weight[2] + weight[1] + weight[0] + B - enabled_output();
    endfunction

    // first-order lag, tau dy/dt = u - y, by the trapezoidal rule
    function automatic real lag(real y, real u_before, real u_now, real tau, real step);
        return (y * (tau / step - 0.5) + 0.5 * (u_before + u_now)) / (tau / step + 0.5);
    endfunction

    // parameter file, one "name value" pair a line, every name exactly once
    localparam int COUNT = 28;
    string names [0:COUNT-1];
    real values [0:COUNT-1];
    int seen [0:COUNT-1];

    task automatic name_parameters();
        names[0] = "gm_in";
        names[1] = "c_bypass";
        names[2] = "esr_bypass";
        names[3] = "esl_bypass";
        names[4] = "share_fold";
        names[5] = "pole_fold_hz";
        names[6] = "gm_unit_fb";
        names[7] = "gm_unit_out";
        names[8] = "g_mirror";
        names[9] = "c_mirror";
        names[10] = "tau_hold";
        names[11] = "servo_unity_hz";
        names[12] = "servo_pole_hz";
        names[13] = "gm_source";
        names[14] = "g_out";
        names[15] = "c_out";
        names[16] = "c_next";
        names[17] = "g_feed";
        names[18] = "c_feed";
        names[19] = "out_level";
        names[20] = "bypass_level";
        names[21] = "vdd_level";
        names[22] = "iref_level";
        names[23] = "gain_factor";
        names[24] = "weight3";
        names[25] = "weight2";
        names[26] = "weight1";
        names[27] = "weight0";
    endtask

    task automatic load_parameters(input string path);
        int channel, count, slot;
        string name, text;
        real value;
        name_parameters();
        for (slot = 0; slot < COUNT; slot = slot + 1) seen[slot] = 0;
        channel = $fopen(path, "r");
        if (channel == 0) $fatal(1, "model parameters: cannot open %s", path);
        name = "the start";
        while (!$feof(channel)) begin
            count = $fscanf(channel, " %s %s ", name, text);
            if (count <= 0 && $feof(channel)) break;
            if (count != 2) $fatal(1, "model parameters: unreadable line after %s in %s", name, path);
            if ($sscanf(text, "%f", value) != 1) $fatal(1, "model parameters: %s is not a number: %s", name, text);
            if (value != value || value > 1e30 || value < -1e30) $fatal(1, "model parameters: %s is not finite", name);
            slot = -1;
            for (int index = 0; index < COUNT; index = index + 1) if (names[index] == name) slot = index;
            if (slot < 0) $fatal(1, "model parameters: unknown name %s", name);
            if (seen[slot]) $fatal(1, "model parameters: %s given twice", name);
            seen[slot] = 1;
            values[slot] = value;
        end
        $fclose(channel);
        for (slot = 0; slot < COUNT; slot = slot + 1)
            if (!seen[slot]) $fatal(1, "model parameters: %s missing from %s", names[slot], path);

        gm_in = values[0];
        c_bypass = values[1];
        esr_bypass = values[2];
        esl_bypass = values[3];
        share_fold = values[4];
        pole_fold_hz = values[5];
        gm_unit_fb = values[6];
        gm_unit_out = values[7];
        g_mirror = values[8];
        c_mirror = values[9];
        tau_hold = values[10];
        servo_unity_hz = values[11];
        servo_pole_hz = values[12];
        gm_source = values[13];
        g_out = values[14];
        c_out = values[15];
        c_next = values[16];
        g_feed = values[17];
        c_feed = values[18];
        out_level = values[19];
        bypass_level = values[20];
        vdd_level = values[21];
        iref_level = values[22];
        gain_factor = values[23];
        weight[3] = values[24];
        weight[2] = values[25];
        weight[1] = values[26];
        weight[0] = values[27];

        if (gm_in <= 0 || c_bypass <= 0 || esl_bypass <= 0 || pole_fold_hz <= 0 || gm_unit_fb <= 0
            || gm_unit_out <= 0 || c_mirror <= 0 || tau_hold <= 0 || servo_unity_hz <= 0 || servo_pole_hz <= 0
            || g_out <= 0 || c_out + c_next <= 0 || gain_factor <= 0)
            $fatal(1, "model parameters: a conductance, capacitance or time constant is not positive");
    endtask

    // trapezoidal step of a node, C dv/dt = u - G v
    function automatic real node(real v, real u_before, real u_now, real capacitance, real conductance, real step);
        return (v * (capacitance / step - conductance / 2.0) + 0.5 * (u_before + u_now))
            / (capacitance / step + conductance / 2.0);
    endfunction

    // drives of the mirror and out nodes at the previous step
    real mirror_drive, out_drive;

    // one step of every state from last_time to now
    task automatic advance();
        real step, supply, r_loop, a, b, i_now, fold_before, drive, c_total, feed_share;
        real hold_k, hold_a, hold_b, integral_a, integral_b, xgate_tau, xgate_k, xgate_a, xgate_b;
        real conductance, held, v_mirror_new;
        step = ($realtime - last_time) * 1e-9;
        supply = vdd - vdd_level;
        if (step > 0) begin
            // tail bypass, L di/dt = in - v_cap - (esr + 1/gm_in) i and C dv_cap/dt = i
            r_loop = esr_bypass + 1.0 / gm_in;
            a = esl_bypass / step + step / (4.0 * c_bypass) + r_loop / 2.0;
            b = esl_bypass / step - step / (4.0 * c_bypass) - r_loop / 2.0;
            i_now = (b * i_bypass + 0.5 * (last_in + in) - vss - v_cap) / a;
            v_cap = v_cap + step / (2.0 * c_bypass) * (i_bypass + i_now);
            fold_before = share_fold * i_bypass;
            i_bypass = i_now;

            // cascode current after the fold pole
            i_cascode = lag(i_cascode, fold_before, share_fold * i_bypass, 1.0 / (2.0 * PI * pole_fold_hz), step);

            // hold and servo at the end of the step, each as a + b v_mirror
            // The servo loop gain at mirror is near 1 at f_low, so the three states are solved together.
            hold_k = 1.0 / (tau_hold / step + 0.5);
            hold_a = (v_hold * (tau_hold / step - 0.5) + 0.5 * v_mirror) * hold_k;
            hold_b = 0.5 * hold_k;
            integral_a = servo_integral + PI * servo_unity_hz * step * v_mirror;
            integral_b = PI * servo_unity_hz * step;
            xgate_tau = 1.0 / (2.0 * PI * servo_pole_hz);
            xgate_k = 1.0 / (xgate_tau / step + 0.5);
            xgate_a = (v_xgate * (xgate_tau / step - 0.5) + 0.5 * (servo_integral + integral_a)) * xgate_k;
            xgate_b = 0.5 * integral_b * xgate_k;

            // mirror, loaded by the enabled fed-back units, by the trapezoidal rule
            conductance = gm_unit_fb * enabled_feedback() + g_mirror;
            held = gm_unit_fb * held_feedback();
            v_mirror_new = (v_mirror * (c_mirror / step - conductance / 2.0) + 0.5 * mirror_drive
                + 0.5 * (-i_cascode - held * hold_a - gm_source * xgate_a))
                / (c_mirror / step + conductance / 2.0 + 0.5 * (held * hold_b + gm_source * xgate_b));
            v_hold = hold_a + hold_b * v_mirror_new;
            servo_integral = integral_a + integral_b * v_mirror_new;
            v_xgate = xgate_a + xgate_b * v_mirror_new;
            v_mirror = v_mirror_new;
            mirror_drive = -i_cascode - held * v_hold - gm_source * v_xgate;

            // out, solved for q_out = v_out - (c_feed / C) supply so that the feedthrough capacitor needs no derivative
            c_total = c_out + c_next;
            feed_share = c_feed / c_total;
            drive = -gain_factor * gm_unit_out * (enabled_output() * v_mirror + held_output() * v_hold)
                + (g_feed - g_out * feed_share) * supply;
            q_out = node(q_out, out_drive, drive, c_total, g_out, step);
            out_drive = drive;
        end
        last_time = $realtime;
        last_in = in;

        // pins
        if (iref > 0.5 * iref_level) begin
            out = out_level + q_out + c_feed / (c_out + c_next) * supply;
            bypass = bypass_level + (in - vss) - i_bypass / gm_in;
        end else begin
            out = vss;
            bypass = vss;
        end
    endtask

    // start at the operating point
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE given");
        load_parameters(path);
        i_bypass = 0.0;
        v_cap = 0.0;
        i_cascode = 0.0;
        v_mirror = 0.0;
        v_hold = 0.0;
        servo_integral = 0.0;
        v_xgate = 0.0;
        q_out = 0.0;
        mirror_drive = 0.0;
        out_drive = 0.0;
        last_time = 0.0;
        last_in = vss;
        out = out_level;
        bypass = bypass_level;
    end

    // every input change advances the states
    // The testbench changes in and vdd in one process at each time point, so this runs once a point.
    always @(in, vdd, trim3, trim2, trim1, trim0, iref) advance();

endmodule
