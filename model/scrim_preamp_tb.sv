// scrim-preamp model tone testbench

`timescale 1ns / 1fs

module scrim_preamp_tb;

    real  in, out, bypass, iref, vdd, vss;
    logic trim3, trim2, trim1, trim0;

    scrim_preamp dut (
        .in(in), .out(out), .bypass(bypass), .iref(iref),
        .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0),
        .vdd(vdd), .vss(vss)
    );

    // Box-Muller draw from the seeded generator
    integer seed;
    function automatic real normal();
        real first, second;
        first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    initial begin
        string source, table_path;
        real frequency, amplitude, settle, window, noise, noise_pole, tester_noise, supply;
        real settle_step, step, time_s, sigma, decay, drive, shaped;
        integer code, samples_per_cycle, capture_samples, channel, settle_count, count, index;

        // run settings
        if (!$value$plusargs("source=%s", source)) $fatal(1, "testbench: no +source=in|vdd");
        if (source != "in" && source != "vdd") $fatal(1, "testbench: source must be in or vdd, not %s", source);
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15) $fatal(1, "testbench: +code=0..15 needed");
        if (!$value$plusargs("frequency=%f", frequency) || frequency <= 0) $fatal(1, "testbench: +frequency=HZ needed");
        if (!$value$plusargs("amplitude=%f", amplitude) || amplitude <= 0) $fatal(1, "testbench: +amplitude=V needed");
        if (!$value$plusargs("settle=%f", settle) || settle < 0) $fatal(1, "testbench: +settle=S needed");
        if (!$value$plusargs("window=%f", window) || window <= 0) $fatal(1, "testbench: +window=S needed");
        if (!$value$plusargs("samples_per_cycle=%d", samples_per_cycle) || samples_per_cycle < 8)
            $fatal(1, "testbench: +samples_per_cycle=N, at least 8");
        if (!$value$plusargs("capture_samples_per_cycle=%d", capture_samples)) capture_samples = samples_per_cycle;
        if (capture_samples < 8) $fatal(1, "testbench: +capture_samples_per_cycle=N, at least 8");
        if (!$value$plusargs("supply=%f", supply) || supply <= 0) $fatal(1, "testbench: +supply=V needed");
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "testbench: +table=FILE needed");
        if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
        if (!$value$plusargs("noise_pole=%f", noise_pole)) noise_pole = 0.0;
        if (!$value$plusargs("tester_noise=%f", tester_noise)) tester_noise = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (noise < 0 || noise_pole < 0 || tester_noise < 0)
            $fatal(1, "testbench: +noise, +noise_pole and +tester_noise must not be negative");

        // settling at the model's step, capture at the digitizer's
        settle_step = 1.0 / (frequency * samples_per_cycle);
        step = 1.0 / (frequency * capture_samples);
        settle_count = $rtoi(settle / settle_step + 0.5);
        count = $rtoi(window / step + 0.5);

        // output noise of the given density, white to the Nyquist rate or through one pole
        // With a pole, each sample is the exact sampled response of the pole to white noise, so noise above
        // the Nyquist rate aliases into the capture as on a digitizer without an anti-alias filter.
        if (noise_pole > 0) begin
            sigma = noise * $sqrt(0.5 * 3.14159265358979 * noise_pole);
            decay = $exp(-2.0 * 3.14159265358979 * noise_pole * step);
            drive = sigma * $sqrt(1.0 - decay * decay);
        end else begin
            sigma = noise * $sqrt(0.5 / step);
            decay = 0.0;
            drive = sigma;
        end
        shaped = sigma * normal();

        // static pins
        {trim3, trim2, trim1, trim0} = code[3:0];
        vss = 0.0;
        iref = 20e-6;
        vdd = supply;
        in = 0.0;

        // tone through 10 ohm; the model draws no gate current, so the source resistance drops nothing
        channel = $fopen(table_path, "w");
        if (channel == 0) $fatal(1, "testbench: cannot write %s", table_path);
        for (index = 1; index <= settle_count + count; index = index + 1) begin
            if (index <= settle_count) begin
                #(settle_step * 1e9);
                time_s = index * settle_step;
            end else begin
                #(step * 1e9);
                time_s = settle_count * settle_step + (index - settle_count) * step;
            end
            if (source == "in") in = amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_s);
            else vdd = supply + amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_s);
            #0;

            // the capture starts at the end of the settling
            if (index >= settle_count) begin
                if (index > settle_count) shaped = decay * shaped + drive * normal();
                $fdisplay(channel, "%.12e %.12e", time_s, out + shaped + tester_noise * normal());
            end
        end
        $fclose(channel);
        $finish(0);
    end

endmodule
