* banos whole adc on transistors, two frames after reset with a full-scale input step between them

.include ../build/rtl/sar_ctrl.spice
.include ../blocks/bpswitch.sp
.include ../blocks/cdac.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp
.include ../blocks/adc_analog.sp
.include ../blocks/adc.sp

.param vin_first=-0.59 vin_second=0.59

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
* the step comes with the first eoc, as tracking for the second frame begins
vinp vinp_s 0 pwl(0 {0.6+vin_first/2} 1.125u {0.6+vin_first/2} 1.126u {0.6+vin_second/2})
rinp vinp_s vinp 1k
vinn vinn_s 0 pwl(0 {0.6-vin_first/2} 1.125u {0.6-vin_first/2} 1.126u {0.6-vin_second/2})
rinn vinn_s vinn 1k

* 20 mhz clock and a reset released between edges, 200 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_s rst_n 50

xadc vinp vinn vcm vrefp vrefn clk rst_n code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 eoc vdd 0 adc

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

* gmin stepping from nothing stalls where the bias cell's reference turns on. the nodeset holds the cell's
* operating point at the slow cold corner, where it is hardest to reach; the typical corner's values, used
* before, left the frame at ss 1.08 v -20 c and +0.5228 v with no operating point
.nodeset v(xadc.xanalog.pbias)=0.48 v(xadc.xanalog.vlcm)=0.48 v(xadc.xanalog.xbias.ngate)=0.28
+ v(xadc.xanalog.xbias.ndrain)=0.32 v(xadc.xanalog.xbias.nres)=0.053 v(xadc.xanalog.xbias.ncasc)=0.71
+ v(xadc.xanalog.xbias.nstack)=0.32 v(xadc.xanalog.xbias.kick)=0.006

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) v(code_9) v(code_8) v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 2n 2.2u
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
wrdata frame.txt eoc code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0
.endc
.end
