`timescale 1ns / 1ps

// sar_ctrl for ngspice's d_cosim. Ports are scalars, since the shim maps them to the bridge pins in order.
// d_cosim holds every output at zero through the operating point, so the phases that reset high leave as
// their complements and the deck inverts them back. The cells' delays are added in the deck: a delay here
// puts icarus ahead of a time step that ngspice then rejects, which the shim reports as a time reversal.
module sar_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    output wire  tg_b,
    output wire  az0_b,
    output wire  az1_b,
    output wire  az2_b,
    output wire  vcmen,
    output wire  strobe,
    output wire  hi_8, hi_7, hi_6, hi_5, hi_4, hi_3, hi_2, hi_1, hi_0,
    output wire  lo_8, lo_7, lo_6, lo_5, lo_4, lo_3, lo_2, lo_1, lo_0,
    output wire  code_9, code_8, code_7, code_6, code_5, code_4, code_3, code_2, code_1, code_0,
    output wire  eoc
);

    logic       tg_q, az0_q, az1_q, az2_q, vcmen_q, strobe_q, eoc_q;
    logic [8:0] hi_q, lo_q;
    logic [9:0] code_q;

    sar_ctrl logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .dec    (dec),
        .tg     (tg_q),
        .az0    (az0_q),
        .az1    (az1_q),
        .az2    (az2_q),
        .vcmen  (vcmen_q),
        .strobe (strobe_q),
        .hi     (hi_q),
        .lo     (lo_q),
        .code   (code_q),
        .eoc    (eoc_q)
    );

    // phases as complements
    assign tg_b  = !tg_q;
    assign az0_b = !az0_q;
    assign az1_b = !az1_q;
    assign az2_b = !az2_q;

    assign strobe = strobe_q;
    assign vcmen  = vcmen_q;
    assign {hi_8, hi_7, hi_6, hi_5, hi_4, hi_3, hi_2, hi_1, hi_0} = hi_q;
    assign {lo_8, lo_7, lo_6, lo_5, lo_4, lo_3, lo_2, lo_1, lo_0} = lo_q;
    assign {code_9, code_8, code_7, code_6, code_5, code_4, code_3, code_2, code_1, code_0} = code_q;
    assign eoc = eoc_q;

endmodule
