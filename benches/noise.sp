* banos comparator input noise in the decision state, an estimate from .noise

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp

* evaluate strobes the lone latch for its own noise run only, so the chain's operating point holds no bistable
.param evaluate=0

* supplies, references and the tracked input through their bench impedances
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 50
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 50
vcp vcmp_s 0 dc {vcm} ac 1
rcp vcmp_s vcmp 50
vcn vcmn_s 0 {vcm}
rcn vcmn_s vcmn 50
vip vinp_s 0 0.6
rip vinp_s vinp 1k
vin vinn_s 0 0.6
rin vinn_s vinn 1k

* decision state: bottom plates at vcm, az2 open, the latch in reset
vtr tg_s 0 0
rtr tg_s tg 50
vdc vcmen_s 0 {vdd}
rdc vcmen_s vcmen 50
vaz2 az2_s 0 0
raz2 az2_s az2 50
vstb strobe_s 0 0
rstb strobe_s strobe 50

* az0 and az1 gated by diode replicas carrying 30 nA from the cm1 and cm2 pins: each preamp input keeps a
* dc path of about 1 megohm to its own cm node at every corner, since a weaker gate loses to the nanoampere
* gate leakage of preamp1's input pair at ss
iw1 vdd az0 30n
xr1 az0 az0 cm1 0 sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
iw2 vdd az1 30n
xr2 az1 az1 cm2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* dac of each side as one 512-unit capacitor behind its switches
xswp botp vinp vcmp vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xswn botn vinn vcmn vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xcdp topp botp cap_cmim w=46u l=46u
xcdn topn botn cap_cmim w=46u l=46u
xwtp topp 0 cparasitic c=60f
xwtn topn 0 cparasitic c=60f

xbias pbias vlcm vdd 0 bias
xcmp topp topn az0 az1 az2 strobe dec valid cm1 cm1 cm2 cm2 pbias vlcm vdd 0 comparator
xff q qn strobe dec vdd vdd 0 sg13g2_dfrbp_1

* a latch cell of its own in evaluation, inputs at the bias block's vlcm and driven differentially by vld,
* for its own input noise; 50 ohm feeds add under 1 nV per root hertz
veval eval_s 0 {evaluate*vdd}
reval eval_s eval 50
rlp vlcm lat_a 50
vld lat_inp lat_a dc 0 ac 1
rln vlcm lat_inn 50
xlone lat_inp lat_inn eval lat_dec lat_valid vdd 0 latch
.nodeset v(xlone.xp)={vdd/2} v(xlone.xn)={vdd/2}
xfl lq lqn eval lat_dec vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* operating point of each stage, latch in reset
op
let cm_stage1 = v(cm1)
let cm_stage2 = v(cm2)
let out_stage1 = (v(xcmp.o1p) + v(xcmp.o1n)) / 2
let out_stage2 = (v(xcmp.o2p) + v(xcmp.o2n)) / 2
let cm_latch = (v(xcmp.lp) + v(xcmp.ln)) / 2
let vlcm = v(vlcm)
let top_bias_error_mv = 1000 * ((v(topp) + v(topn)) / 2 - cm_stage1)
let stage2_bias_error_mv = 1000 * ((v(xcmp.i2p) + v(xcmp.i2n)) / 2 - cm_stage2)
let latch_bias_error_mv = 1000 * (cm_latch - vlcm)
print cm_stage1 cm_stage2 out_stage1 out_stage2 cm_latch vlcm top_bias_error_mv stage2_bias_error_mv latch_bias_error_mv

* the operating point must be a true dc solution: from it, with every source held, no preamplifier node moves
tran 0.5n 200n
let last = length(time) - 1
let moved = max(max(abs(v(cm1)[last] - v(cm1)[0]), abs(v(cm2)[last] - v(cm2)[0])), max(abs(v(topp)[last] - v(topp)[0]), abs(v(xcmp.i2p)[last] - v(xcmp.i2p)[0])))
let op_moved_mv = 1000 * max(moved, max(abs(v(xcmp.o1p)[last] - v(xcmp.o1p)[0]), abs(v(xcmp.o2p)[last] - v(xcmp.o2p)[0])))
set op_moved_mv = $&op_moved_mv

* gain to the latch inputs and its band
ac dec 20 1k 10g
let gain = mag(v(xcmp.lp) - v(xcmp.ln))
meas ac gain_mid find gain at=1meg
let gain_3db = gain_mid / sqrt(2)
meas ac band when gain=gain_3db fall=1
let upper = 10 * band
set upper = $&upper
set gain_mid = $&gain_mid
set band = $&band

* preamplifier chain: output noise at the latch inputs from ten times the corner of the az replica path
* to ten times the band, over the mid-band gain
noise v(xcmp.lp, xcmp.ln) vcp dec 20 500k $upper
setplot noise2
let chain_uv = 1e6 * onoise_total / $gain_mid
set chain_uv = $&chain_uv

* the latch's own input noise at its balanced point in evaluation, over the same band, over the gain;
* an operating point with the pair already tipped is no balanced point
alterparam evaluate = 1
reset
op
let latch_split_mv = 1000 * (v(xlone.xp) - v(xlone.xn))
set latch_split_mv = $&latch_split_mv
noise v(xlone.xp, xlone.xn) vld dec 20 500k $upper
setplot noise4
let latch_own_uv = 1e6 * inoise_total
let latch_term_uv = latch_own_uv / $gain_mid

* the preamplifier noise is sampled twice (stored, then at the decision), the latch's once
let g = $gain_mid
let band_mhz = $band / 1e6
let chain_uv = $chain_uv
let input_uv = sqrt(2 * chain_uv^2 + latch_term_uv^2)
let latch_split_mv = $latch_split_mv
let op_moved_mv = $op_moved_mv
if op_moved_mv ge 1
  echo "operating point not settled"
  let input_uv = 1e6
end
if abs(latch_split_mv) ge 1
  echo "lone latch not at its balanced point"
  let input_uv = 1e6
end
print op_moved_mv g band_mhz chain_uv latch_own_uv latch_term_uv input_uv latch_split_mv
.endc
.end
