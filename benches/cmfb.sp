* banos preamplifier common-mode loop gain by tian's injection, tracking and decisions

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp

.param tv1=0 ti1=0 tv2=0 ti2=0 track=1

* supplies, references and the tracked input through their bench impedances
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 50
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 50
vcs vcm_s 0 {vcm}
rcs vcm_s vcm 50
vip vinp_s 0 0.6
rip vinp_s vinp 1k
vin vinn_s 0 0.6
rin vinn_s vinn 1k

* phases held at tracking or at decisions, the open switches leaking only
vtr tg_s 0 {track*vdd}
rtr tg_s tg 50
vdc vcmen_s 0 {(1-track)*vdd}
rdc vcmen_s vcmen 50
vaz az_s 0 {track*vdd}
raz az_s az 50
vazb azb_s 0 {(1-track)*vdd}
razb azb_s azb 50

* dac of each side as one 512-unit capacitor behind its switches
xswp botp vinp vcm vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xswn botn vinn vcm vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xcdp topp botp cap_cmim w=46u l=46u
xcdn topn botn cap_cmim w=46u l=46u
xwtp topp 0 cparasitic c=60f
xwtn topn 0 cparasitic c=60f

* the comparator's front end with each cmfb node split by a probe: resistor midpoint to tail gate
xbias pbias vlcm vdd 0 bias
xs0p topp az gate1 0 sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs0n topn az gate1 0 sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpre1 topp topn o1p o1n mid1 gate1 pbias vdd 0 preamp ngn=30 ngp=45 ngt=38 ngc=12 rl=12u cw=14u
vt1 gate1 mid1 dc 0 ac {tv1}
it1 0 mid1 dc 0 ac {ti1}
xc1p o1p i2p cap_cmim w=33u l=33u
xc1n o1n i2n cap_cmim w=33u l=33u
xs1p i2p az gate2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1n i2n az gate2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre2 i2p i2n o2p o2n mid2 gate2 pbias vdd 0 preamp ngn=10 ngp=15 ngt=13 ngc=4 rl=24u cw=10u
vt2 gate2 mid2 dc 0 ac {tv2}
it2 0 mid2 dc 0 ac {ti2}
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

* each loop: a voltage run and a current run, then T = -h zl / (zl + zs) from the two
foreach mode 1 0
  foreach stage 1 2
    alterparam track = $mode
    alterparam tv$stage = 1
    alterparam ti$stage = 0
    reset
    ac dec 20 1k 10g
    set voltage_run = $curplot
    alterparam tv$stage = 0
    alterparam ti$stage = 1
    reset
    ac dec 20 1k 10g
    set current_run = $curplot
    let va1 = {$voltage_run}.v(mid$stage)
    let vb1 = {$voltage_run}.v(gate$stage)
    let is1 = -{$voltage_run}.i(vt$stage)
    let va2 = {$current_run}.v(mid$stage)
    let vb2 = {$current_run}.v(gate$stage)
    let is2 = -{$current_run}.i(vt$stage)
    let zl = vb1 / is1
    let det = vb1 * (1 - is2) + is1 * vb2
    let h = (va1 * (1 - is2) + is1 * va2) / det
    let zs = (vb1 * va2 - vb2 * va1) / det
    let loop = -h * zl / (zl + zs)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac dc_gain_db find loop_db at=10k
    meas ac unity when loop_db=0 fall=1
    meas ac phase_at_unity find loop_phase at=unity
    let margin = 180 + phase_at_unity
    set margin_$mode$stage = $&margin
    set gain_$mode$stage = $&dc_gain_db
    alterparam tv$stage = 0
    alterparam ti$stage = 0
  end
end
let pm_track1 = $margin_11
let pm_track2 = $margin_12
let pm_decide1 = $margin_01
let pm_decide2 = $margin_02
let gain_track1_db = $gain_11
let gain_decide1_db = $gain_01
let phase_margin_deg = min(min(pm_track1, pm_track2), min(pm_decide1, pm_decide2))
print pm_track1 pm_track2 pm_decide1 pm_decide2 gain_track1_db gain_decide1_db phase_margin_deg
.endc
.end
