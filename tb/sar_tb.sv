`timescale 1ns / 10ps

module sar_tb;

    localparam real PERIOD = 50.0;
    localparam real SETTLE = 1.0;
    localparam real CENTRE = 0.6;
    localparam real LSB    = 1.2 / 1024.0;
    localparam int  CYCLES = 20;

    // the model's kT/C is about 0.045 LSB rms, so every level keeps 0.2 LSB from a code edge
    localparam real MARGIN = 0.2;

    // two synchroniser flops: the second rising edge after release acts as edge 18
    localparam int RELEASE_EDGES = 2;

    localparam int RISE   = 0;
    localparam int FALL   = 1;
    localparam int ASSERT = 2;

    localparam int OUTPUTS = 10;
    localparam int TG      = 0;
    localparam int AZ0     = 1;
    localparam int AZ1     = 2;
    localparam int AZ2     = 3;
    localparam int VCMEN   = 4;
    localparam int STROBE  = 5;
    localparam int HI      = 6;
    localparam int LO      = 7;
    localparam int CODE    = 8;
    localparam int EOC     = 9;

    logic       clk = 1'b0;
    logic       rst_n;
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

    integer checks   = 0;
    integer failures = 0;
    bit     checking = 1'b0;

    // frame position from the bench's own edge count
    integer released_edges = 0;
    integer position       = -1;
    bit     frame_started  = 1'b0;
    bit     eoc_due        = 1'b0;
    real    rise_time, fall_time, assert_time;
    logic   dec_before;

    // reference
    logic [8:0] expected_hi   = 9'd0;
    logic [8:0] expected_lo   = 9'd0;
    logic [9:0] expected_code = 10'd0;
    integer     reference     = -1;
    real        difference    = 0.0;
    real        levels [$];
    integer     pushed        = 0;

    // what was seen
    integer frames_done    = 0;
    integer odd_codes      = 0;
    integer even_codes     = 0;
    integer repeated_codes = 0;
    integer last_code      = -1;
    integer strobe_rises   = 0;
    integer eoc_rises      = 0;
    integer changes      [OUTPUTS];
    real    first_change [OUTPUTS];
    logic   strobe_before;

    event   sampled;
    integer sampled_kind;

    function automatic string name_of(input integer index);
        case (index)
            TG:      return "tg";
            AZ0:     return "az0";
            AZ1:     return "az1";
            AZ2:     return "az2";
            VCMEN:   return "vcmen";
            STROBE:  return "strobe";
            HI:      return "hi";
            LO:      return "lo";
            CODE:    return "code";
            default: return "eoc";
        endcase
    endfunction

    task automatic check(input bit pass, input string what, input string expected, input string seen);
        checks++;
        if (!pass) begin
            failures++;
            $display("fail: %0.2f ns, %s: expected %s, seen %s", $realtime, what, expected, seen);
        end
    endtask

    task automatic check_bit(input string what, input logic expected, input logic seen);
        check(seen === expected, what, $sformatf("%b", expected), $sformatf("%b", seen));
    endtask

    task automatic check_bits(input string what, input logic [8:0] expected, input logic [8:0] seen);
        check(seen === expected, what, $sformatf("%b", expected), $sformatf("%b", seen));
    endtask

    task automatic check_code(input string what, input logic [9:0] expected, input logic [9:0] seen);
        check(seen === expected, what, $sformatf("%0d (%b)", expected, expected), $sformatf("%0d (%b)", seen, seen));
    endtask

    function automatic integer ideal_code(input real level);
        real steps = $floor(level / LSB) + 512.0;
        if (steps > 1023.0)
            return 1023;
        if (steps < 0.0)
            return 0;
        return $rtoi(steps);
    endfunction

    // a differential level inside code, at fraction of an LSB above its lower edge
    function automatic real level_in(input integer code_value, input real fraction);
        return (code_value - 512 + fraction) * LSB;
    endfunction

    task automatic push(input real level);
        real steps = level / LSB;
        real fraction = steps - $floor(steps);
        if (steps > -511.0 - MARGIN && steps < 511.0 + MARGIN && (fraction < MARGIN || fraction > 1.0 - MARGIN))
            $fatal(1, "sar_tb: level %g V lies within %g LSB of a code edge", level, MARGIN);
        levels.push_back(level);
        pushed++;
    endtask

    // output changes, timed against the clock edges
    task automatic note_change(input integer index);
        changes[index]++;
        if (changes[index] == 1)
            first_change[index] = $realtime;
    endtask

    always @(adc.tg)     note_change(TG);
    always @(adc.az0)    note_change(AZ0);
    always @(adc.az1)    note_change(AZ1);
    always @(adc.az2)    note_change(AZ2);
    always @(adc.vcmen)  note_change(VCMEN);
    always @(adc.strobe) note_change(STROBE);
    always @(adc.hi)     note_change(HI);
    always @(adc.lo)     note_change(LO);
    always @(code)       note_change(CODE);
    always @(eoc)        note_change(EOC);

    always @(posedge adc.strobe) strobe_rises++;
    always @(posedge eoc)        eoc_rises++;

    initial
        for (int index = 0; index < OUTPUTS; index++) begin
            changes[index] = 0;
            first_change[index] = 0.0;
        end

    // frame table: what each output holds after the rising (RISE) or falling (FALL) edge of cycle
    function automatic logic phase(input integer index, input integer cycle, input integer kind);
        case (index)
            AZ1:     return !(cycle >= 6 && cycle <= 17);
            AZ2:     return !(cycle >= (kind == FALL ? 6 : 7) && cycle <= 17);
            AZ0:     return !(cycle >= 7 && cycle <= 17);
            TG:      return !(cycle >= (kind == FALL ? 7 : 8) && cycle <= 17);
            VCMEN:   return cycle >= 8 && cycle <= 17;
            STROBE:  return kind == FALL && cycle >= 8 && cycle <= 17;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic seen_phase(input integer index);
        case (index)
            TG:      return adc.tg;
            AZ0:     return adc.az0;
            AZ1:     return adc.az1;
            AZ2:     return adc.az2;
            VCMEN:   return adc.vcmen;
            STROBE:  return adc.strobe;
            default: return 1'bx;
        endcase
    endfunction

    task automatic leave_frame();
        position       = -1;
        released_edges = 0;
        frame_started  = 1'b0;
        eoc_due        = 1'b0;
        expected_hi    = 9'd0;
        expected_lo    = 9'd0;
        expected_code  = 10'd0;
        reference      = -1;
        last_code      = -1;
        eoc_rises      = 0;
    endtask

    task automatic sample(input integer kind);
        real    edge_time;
        string  instant;
        integer cycle;
        integer bit_index;

        edge_time = kind == RISE ? rise_time : (kind == FALL ? fall_time : assert_time);
        if (kind == ASSERT)
            instant = "at reset";
        else if (position < 0 && kind == RISE)
            instant = "in reset, after a rising edge";
        else if (position < 0)
            instant = "in reset, after a falling edge";
        else if (kind == RISE)
            instant = $sformatf("after edge %0d", position);
        else
            instant = $sformatf("after edge %0d.5", position);
        if (kind == ASSERT)
            leave_frame();

        if (checking) begin
            // each output changes at most once between samples, and exactly at the edge
            for (int index = 0; index < OUTPUTS; index++)
                check(changes[index] == 0 || (changes[index] == 1 && first_change[index] == edge_time),
                      {name_of(index), " change ", instant}, $sformatf("none, or one at %0.2f ns", edge_time),
                      $sformatf("%0d, the first at %0.2f ns", changes[index], first_change[index]));

            // frame bookkeeping at the rising edges
            if (kind == RISE && position == 0) begin
                frame_started = 1'b1;
                strobe_rises = 0;
            end
            if (kind == RISE && frame_started && position == 7)
                reference = ideal_code(difference);
            if (kind == RISE && frame_started && position >= 9 && position <= 17) begin
                bit_index = 17 - position;
                check_bit($sformatf("decision %0d of code %0d %s", position - 9, reference, instant),
                          reference[bit_index + 1], dec_before);
                expected_hi[bit_index] = dec_before;
                expected_lo[bit_index] = !dec_before;
            end
            if (kind == RISE && frame_started && position == 18) begin
                check_bit($sformatf("last decision of code %0d %s", reference, instant), reference[0], dec_before);
                check(strobe_rises == 10, {"strobe pulses in the frame ", instant}, "10",
                      $sformatf("%0d", strobe_rises));
                expected_code = {expected_hi, dec_before};
                check_code({"code against the ideal ", instant}, reference[9:0], code);
                check_bit({"code lsb against the last decision ", instant}, dec_before, code[0]);
                expected_hi = 9'd0;
                expected_lo = 9'd0;
                eoc_due = 1'b1;
                frames_done++;
                if (code[0] === 1'b1)
                    odd_codes++;
                if (code[0] === 1'b0)
                    even_codes++;
                if (code === last_code[9:0] && last_code >= 0)
                    repeated_codes++;
                last_code = code;
                frame_started = 1'b0;
            end
            if (kind == RISE && position == 19) begin
                check(eoc_rises == (eoc_due ? 1 : 0), {"eoc pulses in the frame ", instant},
                      eoc_due ? "1" : "0", $sformatf("%0d", eoc_rises));
                eoc_rises = 0;
                eoc_due = 1'b0;
            end

            // outputs against the frame table
            cycle = position < 0 ? 19 : position;
            for (int index = TG; index <= STROBE; index++) begin
                if (index == AZ2 && kind == RISE && cycle == 18)
                    continue;
                if (index == STROBE && kind == ASSERT)
                    check(adc.strobe === 1'b0 || adc.strobe === strobe_before, {"strobe ", instant},
                          $sformatf("0 or %b", strobe_before), $sformatf("%b", adc.strobe));
                else
                    check_bit({name_of(index), " ", instant}, phase(index, cycle, kind == ASSERT ? RISE : kind),
                              seen_phase(index));
            end
            check_bits({"hi ", instant}, expected_hi, adc.hi);
            check_bits({"lo ", instant}, expected_lo, adc.lo);
            check_code({"code register ", instant}, expected_code, code);
            check_bit({"eoc ", instant}, eoc_due && cycle == 18, eoc);
        end

        // next input, half a cycle after the frame's last edge
        if (kind == FALL && position == 19 && levels.size() > 0) begin
            difference = levels.pop_front();
            vinp = CENTRE + difference / 2.0;
            vinn = CENTRE - difference / 2.0;
        end

        strobe_before = adc.strobe;
        for (int index = 0; index < OUTPUTS; index++)
            changes[index] = 0;
        sampled_kind = kind;
        -> sampled;
    endtask

    // 20 mhz clock
    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        rise_time = $realtime;
        dec_before = adc.dec;
        if (rst_n !== 1'b1) begin
            released_edges = 0;
            position = -1;
        end else begin
            released_edges++;
            if (released_edges >= RELEASE_EDGES)
                position = (released_edges - RELEASE_EDGES + 18) % CYCLES;
        end
        #(SETTLE) sample(RISE);
    end

    always @(negedge clk) begin
        fall_time = $realtime;
        #(SETTLE) sample(FALL);
    end

    task automatic assert_reset();
        rst_n = 1'b0;
        assert_time = $realtime;
        #(SETTLE) sample(ASSERT);
    endtask

    // released 10 ns after a falling edge, so between edges
    task automatic release_reset(input integer edges);
        repeat (edges) @(posedge clk);
        @(negedge clk);
        #10 rst_n = 1'b1;
    endtask

    task automatic wait_for(input integer cycle, input integer kind);
        do
            @(sampled);
        while (!(position == cycle && sampled_kind == kind));
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    endtask

    initial begin
        // held in reset from the start; checked from the second rising edge on
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        checking = 1'b1;

        // midscale, with one code in several frames in a row
        push(level_in(512, 0.3));
        push(level_in(512, 0.3));
        push(level_in(512, 0.7));
        push(level_in(511, 0.7));
        push(level_in(511, 0.3));
        push(level_in(513, 0.5));
        push(level_in(514, 0.5));
        push(level_in(510, 0.5));

        // both ends and beyond
        push(0.9);
        push(0.6);
        push(level_in(1023, 0.5));
        push(level_in(1022, 0.5));
        push(-0.9);
        push(-0.6);
        push(level_in(0, 0.5));
        push(level_in(1, 0.5));
        push(level_in(341, 0.4));
        push(level_in(682, 0.6));

        // spread over the range
        for (int step = 0; step < 48; step++)
            push(level_in((step * 1023 + 23) / 47, 0.3 + 0.4 * ((step * 7) % 9) / 8.0));

        release_reset(2);
        wait (frames_done == pushed);

        // reset in the decisions, in the high half of cycle 12
        push(level_in(1000, 0.5));
        wait_for(12, RISE);
        #(10.0 - SETTLE) assert_reset();
        push(level_in(700, 0.4));
        push(level_in(700, 0.6));
        push(level_in(25, 0.5));
        push(level_in(1000, 0.35));
        release_reset(3);
        wait (frames_done == pushed - 1);

        // reset during a strobe, in the low half of cycle 14
        push(level_in(300, 0.5));
        wait_for(14, FALL);
        #(5.0 - SETTLE) assert_reset();
        push(level_in(512, 0.3));
        push(level_in(123, 0.55));
        push(level_in(900, 0.45));
        release_reset(2);
        wait (frames_done == pushed - 2);

        // the last frame's eoc and hold, then the figures
        wait_for(1, RISE);
        check(frames_done == pushed - 2, "frames converted", $sformatf("%0d", pushed - 2), $sformatf("%0d", frames_done));
        check(odd_codes > 0, "frames with an odd code", "1 or more", $sformatf("%0d", odd_codes));
        check(even_codes > 0, "frames with an even code", "1 or more", $sformatf("%0d", even_codes));
        check(repeated_codes > 0, "frames repeating the last code", "1 or more", $sformatf("%0d", repeated_codes));
        report();
    end

    initial begin
        #200000;
        check(1'b0, "run", "the end within 200 us", "no end");
        report();
    end

endmodule
