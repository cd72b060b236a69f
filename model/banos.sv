`timescale 1ns / 10ps

module banos_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] code,
    output logic       eoc
);

    localparam int  BITS      = 9;
    localparam real BOLTZMANN = 1.380649e-23;

    // block figures, given as plusargs by the bench that measured them
    real cap_p [0:BITS-1];
    real cap_n [0:BITS-1];
    real dummy_p, dummy_n;
    real parasitic_p, parasitic_n;
    real vrefp, vrefn, vcm;
    real offset;
    real chain_noise;
    real latch_noise;
    real gain;
    real kelvin;
    integer seed;

    // each side's sampling capacitance, and its total with the top-plate parasitic
    real sampling_p, sampling_n;
    real total_p, total_n;

    logic       dec;
    logic       tg, az0, az1, az2, vcmen, strobe;
    logic [8:0] hi, lo;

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

    function automatic real figure(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "banos_model: no +%s given", name);
        return value;
    endfunction

    function automatic real normal(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        for (int j = 0; j < BITS; j++) begin
            cap_p[j] = figure($sformatf("cap_p%0d", j));
            cap_n[j] = figure($sformatf("cap_n%0d", j));
        end
        dummy_p     = figure("dummy_p");
        dummy_n     = figure("dummy_n");
        parasitic_p = figure("parasitic_p");
        parasitic_n = figure("parasitic_n");
        vrefp       = figure("vrefp");
        vrefn       = figure("vrefn");
        vcm         = figure("vcm");
        offset      = figure("offset");
        chain_noise = figure("chain_noise");
        latch_noise = figure("latch_noise");
        gain        = figure("gain");
        kelvin      = figure("temp") + 273.15;
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "banos_model: no +seed given");

        sampling_p = dummy_p;
        sampling_n = dummy_n;
        for (int j = 0; j < BITS; j++) begin
            sampling_p += cap_p[j];
            sampling_n += cap_n[j];
        end
        total_p = sampling_p + parasitic_p;
        total_n = sampling_n + parasitic_n;
    end

    // sampling: the top plates float when az0 opens, each with its kT/C
    real sampled_p, sampled_n;
    real ktc_p, ktc_n;
    real stored_noise;

    // the chain's noise sample held on Cos1 and Cos2 stays for the whole frame
    always @(negedge az2)
        stored_noise = normal(chain_noise);

    always @(negedge az0) begin
        sampled_p = vinp;
        sampled_n = vinn;
        ktc_p = normal($sqrt(BOLTZMANN * kelvin / total_p));
        ktc_n = normal($sqrt(BOLTZMANN * kelvin / total_n));
    end

    // top plates: each bottom plate's move since sampling, through its capacitance over the total
    function automatic real bottom(input logic up, input logic down);
        return up ? vrefp : (down ? vrefn : vcm);
    endfunction

    function automatic real top_p();
        real charge = dummy_p * (vcm - sampled_p);
        for (int j = 0; j < BITS; j++)
            charge += cap_p[j] * (bottom(hi[j], lo[j]) - sampled_p);
        return charge / total_p + ktc_p;
    endfunction

    function automatic real top_n();
        real charge = dummy_n * (vcm - sampled_n);
        for (int j = 0; j < BITS; j++)
            charge += cap_n[j] * (bottom(lo[j], hi[j]) - sampled_n);
        return charge / total_n + ktc_n;
    endfunction

    // comparator: offset and noise are referred to the bottom plates, as they are measured, so the top
    // difference is taken back through the array's own division before the chain's gain
    real difference, latch_input;

    always @(posedge strobe) begin
        difference  = (top_n() - top_p()) * total_p / sampling_p;
        latch_input = gain * (difference - offset + stored_noise + normal(chain_noise)) + normal(latch_noise);
        dec <= latch_input > 0.0;
    end

    initial dec = 1'b0;

endmodule
