* banos comparator input noise in the decision state, an estimate from .noise

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp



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

* decision state: bottom plates at vcm and az2 open; az0 and az1 are gated by replicas carrying 30 nA
* from their cm nodes, so that each preamp input keeps a dc path of about 1 megohm to its own cm node at
* every corner. a weaker gate loses to the nanoampere gate leakage of preamp1's inputs at ss.
vtr tg_s 0 0
rtr tg_s tg 50
vdc vcmen_s 0 {vdd}
rdc vcmen_s vcmen 50
vaz az_s 0 0
raz az_s az 50
vazb azb_s 0 {vdd}
razb azb_s azb 50

* dac of each side as one 512-unit capacitor behind its switches
xswp botp vinp vcmp vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xswn botn vinn vcmn vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xcdp topp botp cap_cmim w=46u l=46u
xcdn topn botn cap_cmim w=46u l=46u
xwtp topp 0 cparasitic c=60f
xwtn topn 0 cparasitic c=60f

* the comparator's front end, az0 and az1 gates from their replicas
iw1 vdd weak1 30n
xr1 weak1 weak1 gate1 0 sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
iw2 vdd weak2 30n
xr2 weak2 weak2 gate2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbias pbias vlcm vdd 0 bias
xs0p topp weak1 gate1 0 sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs0n topn weak1 gate1 0 sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpre1 topp topn o1p o1n gate1 gate1 pbias vdd 0 preamp ngn=30 ngp=45 ngt=72 ngc=12 rl=12u cw=14u
xc1p o1p i2p cap_cmim w=33u l=33u
xc1n o1n i2n cap_cmim w=33u l=33u
xs1p i2p weak2 gate2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1n i2n weak2 gate2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre2 i2p i2n o2p o2n gate2 gate2 pbias vdd 0 preamp ngn=10 ngp=15 ngt=24 ngc=4 rl=24u cw=10u
xc2p o2p lp cap_cmim w=10u l=10u
xc2n o2n ln cap_cmim w=10u l=10u
xs2pn lp az vlcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs2pp lp azb vlcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs2nn ln az vlcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs2np ln azb vlcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
vstb strobe 0 0
xlat lp ln strobe dec valid vdd 0 latch
xwg1 gate1 0 cparasitic c=3f
xwg2 gate2 0 cparasitic c=3f
xwi2p i2p 0 cparasitic c=3f
xwi2n i2n 0 cparasitic c=3f

.control
set num_threads=1

* operating point of each stage
op
let cm_stage1 = v(gate1)
let cm_stage2 = v(gate2)
let out_stage1 = (v(o1p) + v(o1n)) / 2
let out_stage2 = (v(o2p) + v(o2n)) / 2
let cm_top = (v(topp) + v(topn)) / 2
let cm_latch = (v(lp) + v(ln)) / 2
let top_bias_error_mv = 1000 * (cm_top - cm_stage1)
print cm_stage1 cm_stage2 out_stage1 out_stage2 cm_top cm_latch top_bias_error_mv

* gain to the latch inputs and its band
ac dec 20 1k 10g
let gain = mag(v(lp) - v(ln))
meas ac gain_mid find gain at=1meg
let gain_3db = gain_mid / sqrt(2)
meas ac band when gain=gain_3db fall=1
let upper = 10 * band
set upper = $&upper
set gain_mid = $&gain_mid

* output noise from ten times the corner of that path to ten times the band, referred to the input
noise v(lp, ln) vcp dec 20 500k $upper
setplot noise2
let chain_uv = 1e6 * onoise_total / $gain_mid
let input_uv = sqrt(2) * chain_uv
let g = $gain_mid
print g chain_uv input_uv
.endc
.end
