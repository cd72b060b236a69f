`timescale 1ns / 10ps

module reset_tb;

    localparam real PERIOD = 50.0;

    // the first instant after an edge's own time step
    localparam real SETTLE = 0.01;

    // counting starts just after the first rising edge, at 25 ns
    localparam real FIRST_RISE = PERIOD / 2.0;

    localparam int OUTPUT_BITS = 35;
    localparam int FRAMES      = 3;

    logic clk = 1'b0;
    bit   counting = 1'b0;
    integer unknown_outputs = 0;
    real    counting_from;

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
        integer count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic string unknown_names(input logic [OUTPUT_BITS-1:0] outputs);
        string names = "";
        if ($isunknown(outputs[34]))    names = {names, " tg"};
        if ($isunknown(outputs[33]))    names = {names, " az0"};
        if ($isunknown(outputs[32]))    names = {names, " az1"};
        if ($isunknown(outputs[31]))    names = {names, " az2"};
        if ($isunknown(outputs[30]))    names = {names, " vcmen"};
        if ($isunknown(outputs[29]))    names = {names, " strobe"};
        if ($isunknown(outputs[28:20])) names = {names, " hi"};
        if ($isunknown(outputs[19:11])) names = {names, " lo"};
        if ($isunknown(outputs[10:1]))  names = {names, " code"};
        if ($isunknown(outputs[0]))     names = {names, " eoc"};
        return names;
    endfunction

    // unit 0 sees rst_n go from x to 0, unit 1 has it low from time 0 with no event
    genvar unit;
    generate
        for (unit = 0; unit < 2; unit++) begin : units
            logic       rst_n = unit == 1 ? 1'b0 : 1'bx;
            logic       dec = 1'b0;
            wire        tg, az0, az1, az2, vcmen, strobe, eoc;
            wire  [8:0] hi, lo;
            wire  [9:0] code;
            wire  [OUTPUT_BITS-1:0] outputs = {tg, az0, az1, az2, vcmen, strobe, hi, lo, code, eoc};
            string      label = unit == 1 ? "rst_n low from 0 ns" : "rst_n from x";

            sar_ctrl control (
                .clk    (clk),
                .rst_n  (rst_n),
                .dec    (dec),
                .tg     (tg),
                .az0    (az0),
                .az1    (az1),
                .az2    (az2),
                .vcmen  (vcmen),
                .strobe (strobe),
                .hi     (hi),
                .lo     (lo),
                .code   (code),
                .eoc    (eoc)
            );

            integer instants = 0;
            integer frames   = 0;
            real    known_from = 0.0;
            bit     unknown_seen = 1'b0;
            string  unknown_until = " none";

            task automatic inspect(input string instant);
                integer count;
                count = unknown_bits(outputs);
                if (!counting) begin
                    if (count > 0) begin
                        unknown_seen = 1'b1;
                        unknown_until = unknown_names(outputs);
                    end else if (unknown_seen) begin
                        unknown_seen = 1'b0;
                        known_from = $realtime;
                    end
                end else begin
                    instants++;
                    if (count > 0) begin
                        unknown_outputs += count;
                        $display("unknown: %0.2f ns, %s, %s:%s", $realtime, label, instant, unknown_names(outputs));
                    end
                end
            endtask

            always @(posedge clk) #(SETTLE) inspect("after a rising edge");
            always @(negedge clk) #(SETTLE) inspect("after a falling edge");
            always @(outputs) inspect("at an output change");

            // the comparator's decision, a fixed pseudo-random sequence
            logic [15:0] pattern = 16'hace1 + unit;
            always @(posedge strobe) begin
                pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
                dec <= pattern[0];
            end

            always @(posedge eoc)
                frames++;
        end
    endgenerate

    task automatic release_between_edges(input integer edges);
        repeat (edges) @(posedge clk);
        @(negedge clk);
        #10;
        units[0].rst_n = 1'b1;
        units[1].rst_n = 1'b1;
    endtask

    initial begin
        #5 units[0].rst_n = 1'b0;

        #(FIRST_RISE - 5.0 + SETTLE);
        counting = 1'b1;
        counting_from = $realtime;

        // reset released, then two whole frames
        release_between_edges(2);
        wait (units[0].frames == 2 && units[1].frames == 2);
        repeat (3) @(posedge clk);

        // asserted again in the low half of a decision cycle, while the strobe is high
        @(posedge units[0].strobe);
        #5;
        units[0].rst_n = 1'b0;
        units[1].rst_n = 1'b0;
        release_between_edges(3);
        wait (units[0].frames == FRAMES && units[1].frames == FRAMES);
        repeat (3) @(posedge clk);

        $display("note: %s, every output known from %0.2f ns (the last unknown:%s), %0d instants checked from %0.2f ns",
                 units[0].label, units[0].known_from, units[0].unknown_until, units[0].instants, counting_from);
        $display("note: %s, every output known from %0.2f ns (the last unknown:%s), %0d instants checked from %0.2f ns",
                 units[1].label, units[1].known_from, units[1].unknown_until, units[1].instants, counting_from);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a unit that never finishes its frames leaves the test unrun
    initial begin
        #10000;
        $fatal(1, "reset_tb: %0d and %0d frames after 10 us, not %0d", units[0].frames, units[1].frames, FRAMES);
    end

endmodule
