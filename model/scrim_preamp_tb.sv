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
        real frequency, amplitude, settle, window, noise, step, time_s, sigma, supply;
        integer code, samples_per_cycle, channel, count, index;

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
        if (!$value$plusargs("supply=%f", supply) || supply <= 0) $fatal(1, "testbench: +supply=V needed");
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "testbench: +table=FILE needed");
        if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // white output noise of the given density, sampled at the step
        step = 1.0 / (frequency * samples_per_cycle);
        sigma = noise * $sqrt(0.5 / step);

        // static pins
        {trim3, trim2, trim1, trim0} = code[3:0];
        vss = 0.0;
        iref = 20e-6;
        vdd = supply;
        in = 0.0;

        // tone through 10 ohm; the model draws no gate current, so the source resistance drops nothing
        channel = $fopen(table_path, "w");
        if (channel == 0) $fatal(1, "testbench: cannot write %s", table_path);
        count = $rtoi((settle + window) / step + 0.5);
        for (index = 1; index <= count; index = index + 1) begin
            #(step * 1e9);
            time_s = index * step;
            if (source == "in") in = amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_s);
            else vdd = supply + amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_s);
            #0;
            if (time_s >= settle - 0.5 * step)
                $fdisplay(channel, "%.12e %.12e", time_s, out + sigma * normal());
        end
        $fclose(channel);
        $finish(0);
    end

endmodule
