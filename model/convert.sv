`timescale 1ns / 10ps

module banos_convert;

    localparam real PERIOD = 50.0;
    localparam real FRAME  = 1000.0;
    localparam real CENTRE = 0.6;
    localparam real PI     = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = CENTRE;
    real        vinn = CENTRE;
    wire  [9:0] code;
    wire        eoc;

    banos_model adc (
        .clk   (clk),
        .rst_n (rst_n),
        .vinp  (vinp),
        .vinn  (vinn),
        .code  (code),
        .eoc   (eoc)
    );

    string  mode, inputs_path, out_path;
    integer frames, cycles, inputs_file, out_file, done;
    real    start, stop, amplitude;
    real    levels [$];
    real    level;

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "banos_convert: +mode and +out are needed");
        if (mode == "dc") begin
            if (!$value$plusargs("inputs=%s", inputs_path))
                $fatal(1, "banos_convert: +inputs is needed with +mode=dc");
            inputs_file = $fopen(inputs_path, "r");
            if (inputs_file == 0)
                $fatal(1, "banos_convert: can't read %s", inputs_path);
            while ($fscanf(inputs_file, "%f", level) == 1)
                levels.push_back(level);
            if (!$feof(inputs_file))
                $fatal(1, "banos_convert: %s holds a line that is not a number", inputs_path);
            $fclose(inputs_file);
            frames = levels.size();
        end else if (mode == "ramp") begin
            if (!$value$plusargs("frames=%d", frames) || !$value$plusargs("start=%f", start)
                || !$value$plusargs("stop=%f", stop))
                $fatal(1, "banos_convert: +frames, +start and +stop are needed with +mode=ramp");
        end else if (mode == "sine") begin
            if (!$value$plusargs("frames=%d", frames) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "banos_convert: +frames, +cycles and +amplitude are needed with +mode=sine");
        end else
            $fatal(1, "banos_convert: +mode=%s is none of dc, ramp, sine", mode);

        if (frames < 1)
            $fatal(1, "banos_convert: no frames to convert");
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "banos_convert: can't write %s", out_path);
    end

    // 20 mhz clock, reset released between edges as in the transistor bench
    always #(PERIOD / 2) clk = ~clk;

    initial #40 rst_n = 1'b1;

    // the input moves on falling edges only, so it is still when az0 opens on a rising one
    function automatic real input_at(input real now);
        real frame = now / FRAME;
        if (mode == "dc")
            return levels[done < frames ? done : frames - 1];
        if (mode == "ramp")
            return start + (stop - start) * frame / frames;
        return amplitude * $sin(2.0 * PI * cycles * frame / frames);
    endfunction

    initial done = 0;

    always @(negedge clk) begin
        vinp = CENTRE + input_at($realtime) / 2.0;
        vinn = CENTRE - input_at($realtime) / 2.0;
    end

    // one code a frame, read while eoc is high
    always @(negedge clk)
        if (eoc === 1'b1) begin
            if ($isunknown(code))
                $fatal(1, "banos_convert: code %b is unknown at %t", code, $realtime);
            $fdisplay(out_file, "%0d", code);
            done = done + 1;
            if (done == frames) begin
                $fclose(out_file);
                $finish;
            end
        end

endmodule
