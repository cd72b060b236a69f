* banos whole adc, analog blocks on transistors and the sar logic in icarus, one frame after reset at the input vin

.include ../blocks/bpswitch.sp
.include ../blocks/cdac.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp
.include ../blocks/adc_analog.sp

.param vin=0

* supply and references, each through its bench impedance
vvdd vdd 0 {vdd}
vvrp vrefp_s 0 {vrefp}
rvrp vrefp_s vrefp 50
vvrn vrefn_s 0 {vrefn}
rvrn vrefn_s vrefn 50

* pad and esd capacitance of the reference pins
xpadp vrefp 0 cparasitic c=200f
xpadn vrefn 0 cparasitic c=200f
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 50

* differential input at 0.6 v common mode, 1 kohm a side
vinp vinp_s 0 {0.6+vin/2}
rinp vinp_s vinp 1k
vinn vinn_s 0 {0.6-vin/2}
rinn vinn_s vinn 1k

* 20 mhz clock and a reset released between edges, 200 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_s rst_n 50

* the converter of blocks/adc.sp without its logic
xanalog vinp vinn vcm vrefp vrefn dec tg az0 az1 az2 vcmen strobe hi_8 hi_7 hi_6 hi_5 hi_4 hi_3 hi_2 hi_1 hi_0
+ lo_8 lo_7 lo_6 lo_5 lo_4 lo_3 lo_2 lo_1 lo_0 vdd 0 adc_analog

* logic inputs, loaded by the cell pins that they reach in the synthesised netlist (capacitances of the
* kit's slow 1.08 V liberty: 40 flop clocks and an inverter, two flop resets, eight gate inputs)
xlclk clk 0 cparasitic c=107.3f
xlrst rst_n 0 cparasitic c=9.56f
xldec dec 0 cparasitic c=21.86f
ainputs [clk rst_n dec] [clk_d rst_n_d dec_d] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* sar_ctrl in icarus
alogic [clk_d rst_n_d dec_d] [tg_b_d az0_b_d az1_b_d az2_b_d vcmen_d strobe_d hi_8_d hi_7_d hi_6_d hi_5_d hi_4_d
+ hi_3_d hi_2_d hi_1_d hi_0_d lo_8_d lo_7_d lo_6_d lo_5_d lo_4_d lo_3_d lo_2_d lo_1_d lo_0_d code_9_d code_8_d
+ code_7_d code_6_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d eoc_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=1p

* each cell's clock-to-output delay less half its ramp; the phases come as complements, so that the
* zeros that d_cosim holds through the operating point give the reset state
atgi tg_b_d tg_t tg_delay
.model tg_delay d_inverter rise_delay=0.500n fall_delay=0.295n
aaz0i az0_b_d az0_t az0_delay
.model az0_delay d_inverter rise_delay=0.221n fall_delay=0.289n
aaz1i az1_b_d az1_t az1_delay
.model az1_delay d_inverter rise_delay=0.208n fall_delay=0.273n
aaz2i az2_b_d az2_t az2_delay
.model az2_delay d_inverter rise_delay=0.662n fall_delay=0.387n
astrobeb strobe_d strobe_t strobe_delay
.model strobe_delay d_buffer rise_delay=0.191n fall_delay=0.195n
avcmenb vcmen_d vcmen_t vcmen_delay
.model vcmen_delay d_buffer rise_delay=0.209n fall_delay=0.221n
ahi_8b hi_8_d hi_8_t bit_delay
ahi_7b hi_7_d hi_7_t bit_delay
ahi_6b hi_6_d hi_6_t bit_delay
ahi_5b hi_5_d hi_5_t bit_delay
ahi_4b hi_4_d hi_4_t bit_delay
ahi_3b hi_3_d hi_3_t bit_delay
ahi_2b hi_2_d hi_2_t bit_delay
ahi_1b hi_1_d hi_1_t bit_delay
ahi_0b hi_0_d hi_0_t bit_delay
alo_8b lo_8_d lo_8_t bit_delay
alo_7b lo_7_d lo_7_t bit_delay
alo_6b lo_6_d lo_6_t bit_delay
alo_5b lo_5_d lo_5_t bit_delay
alo_4b lo_4_d lo_4_t bit_delay
alo_3b lo_3_d lo_3_t bit_delay
alo_2b lo_2_d lo_2_t bit_delay
alo_1b lo_1_d lo_1_t bit_delay
alo_0b lo_0_d lo_0_t bit_delay
.model bit_delay d_buffer rise_delay=0.297n fall_delay=0.278n
acode_9b code_9_d code_9_t code_delay
acode_8b code_8_d code_8_t code_delay
acode_7b code_7_d code_7_t code_delay
acode_6b code_6_d code_6_t code_delay
acode_5b code_5_d code_5_t code_delay
acode_4b code_4_d code_4_t code_delay
acode_3b code_3_d code_3_t code_delay
acode_2b code_2_d code_2_t code_delay
acode_1b code_1_d code_1_t code_delay
acode_0b code_0_d code_0_t code_delay
aeocb eoc_d eoc_t code_delay
.model code_delay d_buffer rise_delay=0.322n fall_delay=0.322n

* outputs with the edges of the cells that drive them: each ramp is the 10-90 % time of that output of the
* transistor logic at ss_1p08V_m20C over 0.8
aphases [az0_t az1_t az2_t] [az0 az1 az2] phase_edge
.model phase_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.349n t_fall=0.301n
atg [tg_t] [tg] tg_edge
.model tg_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1.195n t_fall=0.901n
astrobe [strobe_t] [strobe] strobe_edge
.model strobe_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.588n t_fall=0.438n
avcmen [vcmen_t] [vcmen] vcmen_edge
.model vcmen_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.675n t_fall=0.501n
abits [hi_8_t hi_7_t hi_6_t hi_5_t hi_4_t hi_3_t hi_2_t hi_1_t hi_0_t lo_8_t lo_7_t lo_6_t lo_5_t lo_4_t lo_3_t
+ lo_2_t lo_1_t lo_0_t] [hi_8 hi_7 hi_6 hi_5 hi_4 hi_3 hi_2 hi_1 hi_0 lo_8 lo_7 lo_6 lo_5 lo_4 lo_3 lo_2 lo_1
+ lo_0] bit_edge
.model bit_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.280n t_fall=0.208n
acode [code_9_t code_8_t code_7_t code_6_t code_5_t code_4_t code_3_t code_2_t code_1_t code_0_t eoc_t] [code_9
+ code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 eoc] code_edge
.model code_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.156n t_fall=0.156n

* output loads
xlc9 code_9 0 cparasitic c=10f
xlc8 code_8 0 cparasitic c=10f
xlc7 code_7 0 cparasitic c=10f
xlc6 code_6 0 cparasitic c=10f
xlc5 code_5 0 cparasitic c=10f
xlc4 code_4 0 cparasitic c=10f
xlc3 code_3 0 cparasitic c=10f
xlc2 code_2 0 cparasitic c=10f
xlc1 code_1 0 cparasitic c=10f
xlc0 code_0 0 cparasitic c=10f
xleoc eoc 0 cparasitic c=10f

* the operating point goes straight to gmin stepping: a plain newton step from all nodes at 0 v sends the
* kit's psp models to nan, which every later fallback then starts from and fails on
.options noopiter

* xspice devices would otherwise cut trtol to 1, which the transistor frames do not use
.options xtrtol=7

* dynamic gmin stepping fails here and true gmin stepping needs up to 1000 iterations a step. the sr latch
* that holds dec starts low, as with the transistor logic, not at the mid-rail point that the solver can
* also find
.options itl1=1000 itl6=1000
.ic v(dec)=0

* gmin stepping from nothing stalls where the bias cell's reference turns on. the nodeset holds the cell's
* operating point at the slow cold corner, where it is hardest to reach; the typical corner's values, used
* before, left the frame at ss 1.08 v -20 c and +0.5228 v with no operating point
.nodeset v(xanalog.pbias)=0.48 v(xanalog.vlcm)=0.48 v(xanalog.xbias.ngate)=0.28
+ v(xanalog.xbias.ndrain)=0.32 v(xanalog.xbias.nres)=0.053 v(xanalog.xbias.ncasc)=0.71
+ v(xanalog.xbias.nstack)=0.32 v(xanalog.xbias.kick)=0.006

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) v(code_9) v(code_8) v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
save v(vdd) v(vrefp_s) v(vrefn_s) v(vcm_s) v(clk_s) v(rst_s) i(vvdd) i(vvrp) i(vvrn) i(vvcm) i(vclk) i(vrst)
* stop 35 ns after eoc, once the code is read: the next frame's tracking holds nothing to measure
tran 2n 1.16u
let eoc = v(eoc)
let code_9 = v(code_9)
let code_8 = v(code_8)
let code_7 = v(code_7)
let code_6 = v(code_6)
let code_5 = v(code_5)
let code_4 = v(code_4)
let code_3 = v(code_3)
let code_2 = v(code_2)
let code_1 = v(code_1)
let code_0 = v(code_0)

* each bench source's own terminal voltage and current
let v_vdd = v(vdd)
let i_vdd = i(vvdd)
let v_vrefp = v(vrefp_s)
let i_vrefp = i(vvrp)
let v_vrefn = v(vrefn_s)
let i_vrefn = i(vvrn)
let v_vcm = v(vcm_s)
let i_vcm = i(vvcm)
let v_clk = v(clk_s)
let i_clk = i(vclk)
let v_rst = v(rst_s)
let i_rst = i(vrst)
wrdata frame.txt eoc code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 v_vdd i_vdd v_vrefp i_vrefp v_vrefn i_vrefn v_vcm i_vcm v_clk i_clk v_rst i_rst
.endc
.end
