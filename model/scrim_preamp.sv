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

    localparam real PI = 3.14159265358979;

    // parameters from the block benches, the load cell and the core's extraction
    real gm_in, c_bypass, esr_bypass, esl_bypass;
    real g_tail, g_tail_gate, tail_gate_hz, g_input_supply, g_input_ripple, input_ripple_hz;
    real share_fold, pole_fold_hz;
    real feedback_units, output_units;
    real gm_unit_fb, gm_unit_out, switch_hz, c_switch, g_mirror, c_mirror, tau_hold;
    real servo_unity_hz, servo_pole_hz, gm_source;
    real g_out, c_out, c_next, c_mirror_out;
    real c_wire_mirror, c_wire_out, c_wire_mirror_out;
    real g_supply_out, c_supply_out, g_mirror_ground, c_mirror_ground;
    real g_ripple_slow, ripple_slow_hz, g_ripple_fast, ripple_fast_hz;
    real out_level, bypass_level, vdd_level, iref_level;

    // part-to-part terms, unity for the nominal part
    real gain_factor;
    real weight [0:3];

    // states, as signals about the operating point
    real i_bypass, v_cap, i_tail_gate, i_input_ripple, i_cascode, v_mirror, v_hold, servo_integral, v_xgate, v_out;
    real i_ripple_slow, i_ripple_fast, v_switch;
    real last_in, last_supply, last_time;

    // units of the switched groups at the applied code
    // A group whose bit is low feeds back and holds its output units, one whose bit is high drives out.
    function automatic real groups_fed_back();
        return weight[3] * (1 - trim3) + weight[2] * (1 - trim2) + weight[1] * (1 - trim1) + weight[0] * (1 - trim0);
    endfunction

    function automatic real groups_at_output();
        return weight[3] * trim3 + weight[2] * trim2 + weight[1] * trim1 + weight[0] * trim0;
    endfunction

    // first-order lag, tau dy/dt = u - y, by the trapezoidal rule from u's mean over the step
    function automatic real lag(real y, real u_mean, real tau, real step);
        return (y * (tau / step - 0.5) + u_mean) / (tau / step + 0.5);
    endfunction

    // parameter file, one "name value" pair a line, every name exactly once
    // Each name has a rule: any finite value, positive, not negative, or a positive whole count.
    localparam int COUNT = 48;
    localparam int ANY = 0, POSITIVE = 1, NOT_NEGATIVE = 2, COUNT_OF_UNITS = 3;
    string names [0:COUNT-1];
    int rules [0:COUNT-1];
    real values [0:COUNT-1];
    int seen [0:COUNT-1];

    task automatic name(input int slot, input string text, input int rule);
        names[slot] = text;
        rules[slot] = rule;
    endtask

    task automatic name_parameters();
        name(0, "gm_in", POSITIVE);
        name(1, "c_bypass", POSITIVE);
        name(2, "esr_bypass", NOT_NEGATIVE);
        name(3, "esl_bypass", POSITIVE);
        name(4, "g_tail", NOT_NEGATIVE);
        name(5, "g_tail_gate", NOT_NEGATIVE);
        name(6, "tail_gate_hz", POSITIVE);
        name(7, "g_input_supply", ANY);
        name(8, "g_input_ripple", ANY);
        name(9, "input_ripple_hz", POSITIVE);
        name(10, "share_fold", POSITIVE);
        name(11, "pole_fold_hz", POSITIVE);
        name(12, "feedback_units", COUNT_OF_UNITS);
        name(13, "output_units", COUNT_OF_UNITS);
        name(14, "gm_unit_fb", POSITIVE);
        name(15, "gm_unit_out", POSITIVE);
        name(16, "switch_hz", POSITIVE);
        name(17, "c_switch", NOT_NEGATIVE);
        name(18, "g_mirror", NOT_NEGATIVE);
        name(19, "c_mirror", POSITIVE);
        name(20, "c_wire_mirror", NOT_NEGATIVE);
        name(21, "tau_hold", POSITIVE);
        name(22, "servo_unity_hz", POSITIVE);
        name(23, "servo_pole_hz", POSITIVE);
        name(24, "gm_source", NOT_NEGATIVE);
        name(25, "g_out", POSITIVE);
        name(26, "c_out", NOT_NEGATIVE);
        name(27, "c_wire_out", NOT_NEGATIVE);
        name(28, "c_next", NOT_NEGATIVE);
        name(29, "c_mirror_out", NOT_NEGATIVE);
        name(30, "c_wire_mirror_out", NOT_NEGATIVE);
        name(31, "g_supply_out", NOT_NEGATIVE);
        name(32, "c_supply_out", NOT_NEGATIVE);
        name(33, "g_mirror_ground", NOT_NEGATIVE);
        name(34, "c_mirror_ground", NOT_NEGATIVE);
        name(35, "g_ripple_slow", ANY);
        name(36, "ripple_slow_hz", POSITIVE);
        name(37, "g_ripple_fast", ANY);
        name(38, "ripple_fast_hz", POSITIVE);
        name(39, "out_level", ANY);
        name(40, "bypass_level", ANY);
        name(41, "vdd_level", POSITIVE);
        name(42, "iref_level", POSITIVE);
        name(43, "gain_factor", POSITIVE);
        name(44, "weight3", NOT_NEGATIVE);
        name(45, "weight2", NOT_NEGATIVE);
        name(46, "weight1", NOT_NEGATIVE);
        name(47, "weight0", NOT_NEGATIVE);
    endtask

    task automatic load_parameters(input string path);
        int channel, count, slot;
        string text, label;
        real value;
        name_parameters();
        for (slot = 0; slot < COUNT; slot = slot + 1) seen[slot] = 0;
        channel = $fopen(path, "r");
        if (channel == 0) $fatal(1, "model parameters: cannot open %s", path);
        label = "the start";
        while (!$feof(channel)) begin
            count = $fscanf(channel, " %s %s ", label, text);
            if (count <= 0 && $feof(channel)) break;
            if (count != 2) $fatal(1, "model parameters: unreadable line after %s in %s", label, path);
            if ($sscanf(text, "%f", value) != 1) $fatal(1, "model parameters: %s is not a number: %s", label, text);
            if (value != value || value > 1e30 || value < -1e30) $fatal(1, "model parameters: %s is not finite", label);
            slot = -1;
            for (int index = 0; index < COUNT; index = index + 1) if (names[index] == label) slot = index;
            if (slot < 0) $fatal(1, "model parameters: unknown name %s", label);
            if (seen[slot]) $fatal(1, "model parameters: %s given twice", label);
            if (rules[slot] == POSITIVE && value <= 0) $fatal(1, "model parameters: %s must be positive: %g", label, value);
            if (rules[slot] == NOT_NEGATIVE && value < 0) $fatal(1, "model parameters: %s must not be negative: %g", label, value);
            if (rules[slot] == COUNT_OF_UNITS && (value < 1 || value != $floor(value)))
                $fatal(1, "model parameters: %s must be a positive whole count: %g", label, value);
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
        g_tail = values[4];
        g_tail_gate = values[5];
        tail_gate_hz = values[6];
        g_input_supply = values[7];
        g_input_ripple = values[8];
        input_ripple_hz = values[9];
        share_fold = values[10];
        pole_fold_hz = values[11];
        feedback_units = values[12];
        output_units = values[13];
        gm_unit_fb = values[14];
        gm_unit_out = values[15];
        switch_hz = values[16];
        c_switch = values[17];
        g_mirror = values[18];
        c_mirror = values[19];
        c_wire_mirror = values[20];
        tau_hold = values[21];
        servo_unity_hz = values[22];
        servo_pole_hz = values[23];
        gm_source = values[24];
        g_out = values[25];
        c_out = values[26];
        c_wire_out = values[27];
        c_next = values[28];
        c_mirror_out = values[29];
        c_wire_mirror_out = values[30];
        g_supply_out = values[31];
        c_supply_out = values[32];
        g_mirror_ground = values[33];
        c_mirror_ground = values[34];
        g_ripple_slow = values[35];
        ripple_slow_hz = values[36];
        g_ripple_fast = values[37];
        ripple_fast_hz = values[38];
        out_level = values[39];
        bypass_level = values[40];
        vdd_level = values[41];
        iref_level = values[42];
        gain_factor = values[43];
        weight[3] = values[44];
        weight[2] = values[45];
        weight[1] = values[46];
        weight[0] = values[47];

        if (c_out + c_wire_out + c_next <= 0) $fatal(1, "model parameters: out carries no capacitance");
    endtask

    // drives of the mirror and out nodes at the previous step, besides their own conductance
    real mirror_drive, out_drive;

    // one step of every state from last_time to now
    task automatic advance();
        real step, supply, source_before, source_mean, r_loop, a, b, i_now, loop_drive;
        real ripple_before;
        real hold_k, hold_a, hold_b, integral_a, integral_b, xgate_tau, xgate_k, xgate_a, xgate_b;
        real switch_tau, switch_k, switch_a, switch_b, switched_fb, switched_out;
        real c_at_mirror, c_at_out, c_between, g_at_mirror, held, k_out, supply_at_mirror;
        real m_mirror, m_out, m_rest, o_mirror, o_out, o_rest, determinant, v_mirror_new;
        step = ($realtime - last_time) * 1e-9;
        supply = vdd - vdd_level;
        if (step > 0) begin
            // supply current into the source node from the tail and from the input device as fold ripples
            // Each has a conductance and a lagged part, the tail's through its gate filter, the input's through the cascode gate.
            source_before = (g_tail + g_input_supply) * last_supply + i_tail_gate + i_input_ripple;
            i_tail_gate = lag(i_tail_gate, g_tail_gate * 0.5 * (last_supply + supply),
                1.0 / (2.0 * PI * tail_gate_hz), step);
            i_input_ripple = lag(i_input_ripple, g_input_ripple * 0.5 * (last_supply + supply),
                1.0 / (2.0 * PI * input_ripple_hz), step);
            source_mean = 0.5 * (source_before + (g_tail + g_input_supply) * supply + i_tail_gate + i_input_ripple);

            // bypass loop, L di/dt = in + i_source/gm_in - v_cap - (esr + 1/gm_in) i and C dv_cap/dt = i
            // The input device carries i_source - i, so the supply current returns through the capacitor above f_low.
            r_loop = esr_bypass + 1.0 / gm_in;
            a = esl_bypass / step + step / (4.0 * c_bypass) + r_loop / 2.0;
            b = esl_bypass / step - step / (4.0 * c_bypass) - r_loop / 2.0;
            loop_drive = 0.5 * (last_in + in) - vss + source_mean / gm_in;
            i_now = (b * i_bypass + loop_drive - v_cap) / a;
            v_cap = v_cap + step / (2.0 * c_bypass) * (i_bypass + i_now);

            // cascode current after the fold pole
            i_cascode = lag(i_cascode, share_fold * (0.5 * (i_bypass + i_now) - source_mean),
                1.0 / (2.0 * PI * pole_fold_hz), step);
            i_bypass = i_now;

            // current drawn from mirror as the bias blocks ripple, through a slow and a fast lag
            ripple_before = i_ripple_slow + i_ripple_fast;
            i_ripple_slow = lag(i_ripple_slow, g_ripple_slow * 0.5 * (last_supply + supply),
                1.0 / (2.0 * PI * ripple_slow_hz), step);
            i_ripple_fast = lag(i_ripple_fast, g_ripple_fast * 0.5 * (last_supply + supply),
                1.0 / (2.0 * PI * ripple_fast_hz), step);

            // switched groups' gates, hold and servo at the end of the step, each as a + b v_mirror
            // The enabled groups' gates follow mirror through the trim switches.
            // The servo loop gain at mirror is near 1 at f_low, so these states are solved with mirror.
            switch_tau = 1.0 / (2.0 * PI * switch_hz);
            switch_k = 1.0 / (switch_tau / step + 0.5);
            switch_a = (v_switch * (switch_tau / step - 0.5) + 0.5 * v_mirror) * switch_k;
            switch_b = 0.5 * switch_k;
            hold_k = 1.0 / (tau_hold / step + 0.5);
            hold_a = (v_hold * (tau_hold / step - 0.5) + 0.5 * v_mirror) * hold_k;
            hold_b = 0.5 * hold_k;
            integral_a = servo_integral + PI * servo_unity_hz * step * v_mirror;
            integral_b = PI * servo_unity_hz * step;
            xgate_tau = 1.0 / (2.0 * PI * servo_pole_hz);
            xgate_k = 1.0 / (xgate_tau / step + 0.5);
            xgate_a = (v_xgate * (xgate_tau / step - 0.5) + 0.5 * (servo_integral + integral_a)) * xgate_k;
            xgate_b = 0.5 * integral_b * xgate_k;

            // mirror and out, coupled by their capacitance, by the trapezoidal rule
            // row mirror: m_mirror v_mirror + m_out v_out = m_rest, row out: o_mirror v_mirror + o_out v_out = o_rest
            // The switched groups' gate capacitance charges through the trim switches.
            c_at_mirror = c_mirror + c_wire_mirror;
            c_at_out = c_out + c_wire_out + c_next;
            c_between = c_mirror_out + c_wire_mirror_out;
            g_at_mirror = gm_unit_fb * feedback_units + g_mirror;
            switched_fb = gm_unit_fb * groups_fed_back();
            held = gm_unit_fb * groups_at_output();
            k_out = gain_factor * gm_unit_out;
            switched_out = k_out * groups_at_output();

            // mirror rides on vdd through the load, so the fold and the servo draw current from it to ground
            supply_at_mirror = -0.5 * (ripple_before + i_ripple_slow + i_ripple_fast + g_mirror_ground * (last_supply + supply))
                - c_mirror_ground * (supply - last_supply) / step;
            m_mirror = (c_at_mirror + c_between + c_switch * switch_b) / step
                + 0.5 * (g_at_mirror + switched_fb * switch_b + held * hold_b + gm_source * xgate_b);
            m_out = -c_between / step;
            m_rest = ((c_at_mirror + c_between) / step - 0.5 * g_at_mirror) * v_mirror - c_between / step * v_out
                + 0.5 * mirror_drive + 0.5 * (-i_cascode - switched_fb * switch_a - held * hold_a - gm_source * xgate_a)
                + supply_at_mirror - c_switch * (switch_a - v_switch) / step;
            o_mirror = -c_between / step + 0.5 * (k_out * (output_units + groups_fed_back() * hold_b) + switched_out * switch_b);
            o_out = (c_at_out + c_between) / step + 0.5 * g_out;
            o_rest = ((c_at_out + c_between) / step - 0.5 * g_out) * v_out - c_between / step * v_mirror
                + 0.5 * out_drive + 0.5 * (-switched_out * switch_a - k_out * groups_fed_back() * hold_a + g_supply_out * supply)
                + c_supply_out * (supply - last_supply) / step;
            determinant = m_mirror * o_out - m_out * o_mirror;
            v_mirror_new = (m_rest * o_out - m_out * o_rest) / determinant;
            v_out = (m_mirror * o_rest - o_mirror * m_rest) / determinant;
            v_switch = switch_a + switch_b * v_mirror_new;
            v_hold = hold_a + hold_b * v_mirror_new;
            servo_integral = integral_a + integral_b * v_mirror_new;
            v_xgate = xgate_a + xgate_b * v_mirror_new;
            v_mirror = v_mirror_new;
            mirror_drive = -i_cascode - switched_fb * v_switch - held * v_hold - gm_source * v_xgate;
            out_drive = -k_out * (output_units * v_mirror + groups_fed_back() * v_hold) - switched_out * v_switch
                + g_supply_out * supply;
        end
        last_time = $realtime;
        last_in = in;
        last_supply = supply;

        // pins
        if (iref > 0.5 * iref_level) begin
            out = out_level + v_out;
            bypass = bypass_level + (in - vss)
                + ((g_tail + g_input_supply) * supply + i_tail_gate + i_input_ripple - i_bypass) / gm_in;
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
        i_tail_gate = 0.0;
        i_input_ripple = 0.0;
        i_ripple_slow = 0.0;
        i_ripple_fast = 0.0;
        i_cascode = 0.0;
        v_mirror = 0.0;
        v_switch = 0.0;
        v_hold = 0.0;
        servo_integral = 0.0;
        v_xgate = 0.0;
        v_out = 0.0;
        mirror_drive = 0.0;
        out_drive = 0.0;
        last_time = 0.0;
        last_in = vss;
        last_supply = 0.0;
        out = out_level;
        bypass = bypass_level;
    end

    // every input change advances the states
    // The testbench changes in and vdd in one process at each time point, so this runs once a point.
    always @(in, vdd, trim3, trim2, trim1, trim0, iref) advance();

endmodule
