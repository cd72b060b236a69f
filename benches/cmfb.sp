* banos preamplifier common-mode loop gain by tian's injection, tracking and decisions

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp

.param tv1=0 ti1=0 tv2=0 ti2=0 track=1 topbias=0.4 kac=0

* supplies, references and the tracked input through their bench impedances
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 50
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 50
vcs vcm_s 0 dc {vcm} ac {kac}
rcs vcm_s vcm 50
vip vinp_s 0 0.6
rip vinp_s vinp 1k
vin vinn_s 0 0.6
rin vinn_s vinn 1k

* tracking: tg, az0, az1 and az2 on. decisions: bottom plates at vcm, az0 and az2 open
vtr tg_s 0 {track*vdd}
rtr tg_s tg 50
vdc vcmen_s 0 {(1-track)*vdd}
rdc vcmen_s vcmen 50
vaz0 az0_s 0 {track*vdd}
raz0 az0_s az0 50
vaz1 az1_s 0 {track*vdd}
raz1 az1_s az1 {50 + (1-track)*1e12}
vaz2 az2_s 0 {track*vdd}
raz2 az2_s az2 50
vstb strobe_s 0 0
rstb strobe_s strobe 50

* in decisions az1 is gated by a diode replica carrying 30 nA from cm2, about 1 megohm to its own cm node
iw2 vdd weak2 {(1-track)*30n}
xr2 weak2 weak2 cm2 0 sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
rrep weak2 az1 {50 + track*1e12}

* in decisions the floating top plates are held where the converter has them, k (vcm - 0.6) off preamp1's
* cm, by 1 megohm from a bench source, so that each loop is linearised at its real bias; the tie corners at
* 50 khz with the dac and carries no part of either cm loop
vtb topbias_s 0 {topbias}
rtbp topbias_s topp {1meg + track*1e12}
rtbn topbias_s topn {1meg + track*1e12}

* dac of each side as one 512-unit capacitor behind its switches
xswp botp vinp vcm vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xswn botn vinn vcm vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xcdp topp botp cap_cmim w=46u l=46u
xcdn topn botn cap_cmim w=46u l=46u
xwtp topp 0 cparasitic c=60f
xwtn topn 0 cparasitic c=60f

* each loop broken between its resistor midpoint (cm) and its nmos tail gate (cmt)
xbias pbias vlcm vdd 0 bias
xcmp topp topn az0 az1 az2 strobe dec valid cm1 tail1 cm2 tail2 pbias vlcm vdd 0 comparator
vt1 tail1 cm1 dc 0 ac {tv1}
it1 0 cm1 dc 0 ac {ti1}
vt2 tail2 cm2 dc 0 ac {tv2}
it2 0 cm2 dc 0 ac {ti2}

* the latch stays in reset, so dec only holds. 1 kohm to ground leaves the hold latch a single operating point,
* where it carries nothing, and the flop that loads dec is held in reset for the same reason. without them
* gmin stepping ended at the hold latch's balance point at tt
rdec dec 0 1k
xff q qn strobe dec 0 vdd 0 sg13g2_dfrbp_1

* only the first operating point starts from nothing. its gmin stepping must cross the bias cell's start-up
* near a gmin of 50 nS, where the reference turns on within one step, and that step often failed. every later
* one starts warm (warm = 1), from nodesets at the last operating point found, and newton alone converges.
* the unloaded outputs (valid, q, qn) are seeded too, since without them newton went to nan
.param warm=0
.param seed_cm1=0 seed_cm2=0 seed_topp=0 seed_topn=0 seed_pbias=0 seed_vlcm=0 seed_weak2=0
.param seed_ngate=0 seed_ndrain=0 seed_nres=0 seed_ncasc=0 seed_nstack=0 seed_kick=0
.param seed_o1p=0 seed_o1n=0 seed_i2p=0 seed_i2n=0 seed_o2p=0 seed_o2n=0 seed_lp=0 seed_ln=0
.param seed_sp1=0 seed_sn1=0 seed_sp2=0 seed_sn2=0 seed_tail=0 seed_dec=0 seed_valid=0 seed_q=0
.param seed_qn=0
.if (warm == 1)
.nodeset v(cm1)={seed_cm1} v(cm2)={seed_cm2} v(topp)={seed_topp} v(topn)={seed_topn}
+ v(pbias)={seed_pbias} v(vlcm)={seed_vlcm} v(weak2)={seed_weak2}
+ v(xbias.ngate)={seed_ngate} v(xbias.ndrain)={seed_ndrain} v(xbias.nres)={seed_nres}
+ v(xbias.ncasc)={seed_ncasc} v(xbias.nstack)={seed_nstack} v(xbias.kick)={seed_kick}
+ v(xcmp.o1p)={seed_o1p} v(xcmp.o1n)={seed_o1n} v(xcmp.i2p)={seed_i2p} v(xcmp.i2n)={seed_i2n}
+ v(xcmp.o2p)={seed_o2p} v(xcmp.o2n)={seed_o2n} v(xcmp.lp)={seed_lp} v(xcmp.ln)={seed_ln}
+ v(xcmp.xpre1.sp)={seed_sp1} v(xcmp.xpre1.sn)={seed_sn1} v(xcmp.xpre2.sp)={seed_sp2}
+ v(xcmp.xpre2.sn)={seed_sn2} v(xcmp.xlat.tail)={seed_tail} v(dec)={seed_dec} v(valid)={seed_valid}
+ v(q)={seed_q} v(qn)={seed_qn}
.endif

* newton takes 80 to 800 iterations from a warm start, and a gmin step across the start-up more than 100
.options itl1=1000 itl2=1000

.control
set num_threads=1

* no transient fallback: its end need not be a dc solution, so an operating point that fails stops the run
optran 1 1 1 0 10u 0
set strict_errorhandling

* each seeded node and its parameter
set seeds = ( cm1 seed_cm1 cm2 seed_cm2 topp seed_topp topn seed_topn pbias seed_pbias vlcm seed_vlcm )
set seeds = ( $seeds weak2 seed_weak2 xbias.ngate seed_ngate xbias.ndrain seed_ndrain xbias.nres seed_nres )
set seeds = ( $seeds xbias.ncasc seed_ncasc xbias.nstack seed_nstack xbias.kick seed_kick )
set seeds = ( $seeds xcmp.o1p seed_o1p xcmp.o1n seed_o1n xcmp.i2p seed_i2p xcmp.i2n seed_i2n )
set seeds = ( $seeds xcmp.o2p seed_o2p xcmp.o2n seed_o2n xcmp.lp seed_lp xcmp.ln seed_ln )
set seeds = ( $seeds xcmp.xpre1.sp seed_sp1 xcmp.xpre1.sn seed_sn1 xcmp.xpre2.sp seed_sp2 )
set seeds = ( $seeds xcmp.xpre2.sn seed_sn2 xcmp.xlat.tail seed_tail dec seed_dec valid seed_valid )
set seeds = ( $seeds q seed_q qn seed_qn )

* top-plate coupling k, from the bottom plates to the top plates in the decision state
alterparam track = 0
reset
op
let cm1_now = v(cm1)
let vcm_now = v(vcm)
set cm1_now = $&cm1_now
set vcm_now = $&vcm_now
set rest = ( $seeds )
while $#rest > 0
  let value = v($rest[1])
  alterparam $rest[2] = $&value
  shift rest 2
end
alterparam warm = 1
alterparam topbias = $cm1_now
alterparam kac = 1
reset
ac lin 1 10meg 10meg
let k_top = mag((v(topp) + v(topn)) / 2)
set k_top = $&k_top
alterparam kac = 0

* the top-plate bias follows preamp1's cm, which moves a little with it: two passes
repeat 2
  let shift = $k_top * ($vcm_now - 0.6)
  let topbias = $cm1_now + shift
  set topbias = $&topbias
  alterparam topbias = $topbias
  reset
  op
  let cm1_now = v(cm1)
  set cm1_now = $&cm1_now
  set rest = ( $seeds )
  while $#rest > 0
    let value = v($rest[1])
    alterparam $rest[2] = $&value
    shift rest 2
  end
end
let shift_mv = 1000 * $k_top * ($vcm_now - 0.6)
let top_bias_error_mv = 1000 * ((v(topp) + v(topn)) / 2 - v(cm1)) - shift_mv
let stage2_bias_error_mv = 1000 * ((v(xcmp.i2p) + v(xcmp.i2n)) / 2 - v(cm2))
let out1_cm = (v(xcmp.o1p) + v(xcmp.o1n)) / 2
let out2_cm = (v(xcmp.o2p) + v(xcmp.o2n)) / 2
let k_top = $k_top
let hold_from_rail_mv = 1000 * max(min(v(dec), v(vdd) - v(dec)), min(v(q), v(vdd) - v(q)))
set hold_from_rail_mv = $&hold_from_rail_mv
print k_top shift_mv top_bias_error_mv stage2_bias_error_mv out1_cm out2_cm hold_from_rail_mv

* the decision-state operating point must be a true dc solution: from it, with every source held, no node moves
tran 0.5n 200n
let moved = max(max(abs(v(cm1)[length(time) - 1] - v(cm1)[0]), abs(v(cm2)[length(time) - 1] - v(cm2)[0])), abs(v(xcmp.o1p)[length(time) - 1] - v(xcmp.o1p)[0]))
let op_moved_mv = 1000 * max(moved, abs(v(xcmp.o2p)[length(time) - 1] - v(xcmp.o2p)[0]))
set op_moved_mv = $&op_moved_mv

* each loop: a voltage run and a current run, then T = -h zl / (zl + zs) from the two, each run warm from
* its state's own operating point
foreach mode 0 1
  alterparam track = $mode
  reset
  op
  set rest = ( $seeds )
  while $#rest > 0
    let value = v($rest[1])
    alterparam $rest[2] = $&value
    shift rest 2
  end
  foreach stage 1 2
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
    let va1 = {$voltage_run}.v(cm$stage)
    let vb1 = {$voltage_run}.v(tail$stage)
    let is1 = -{$voltage_run}.i(vt$stage)
    let va2 = {$current_run}.v(cm$stage)
    let vb2 = {$current_run}.v(tail$stage)
    let is2 = -{$current_run}.i(vt$stage)
    let zl = vb1 / is1
    let det = vb1 * (1 - is2) + is1 * vb2
    let h = (va1 * (1 - is2) + is1 * va2) / det
    let zs = (vb1 * va2 - vb2 * va1) / det
    let loop = -h * zl / (zl + zs)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac dc_gain_db find loop_db at=10k
    let loop_real = real(loop)
    meas ac dc_real find loop_real at=10k
    meas ac unity when loop_db=0 fall=1
    meas ac phase_at_unity find loop_phase at=unity
    let margin = 180 + phase_at_unity
    * a loop whose low-frequency gain is not positive is positive feedback, whatever its margin
    if dc_real le 0
      let margin = -180
    end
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
let gain_track2_db = $gain_12
let gain_decide1_db = $gain_01
let gain_decide2_db = $gain_02
let phase_margin_deg = min(min(pm_track1, pm_track2), min(pm_decide1, pm_decide2))
let op_moved_mv = $op_moved_mv
if op_moved_mv ge 1
  echo "decision-state operating point not settled"
  let phase_margin_deg = -180
end
let hold_from_rail_mv = $hold_from_rail_mv
if hold_from_rail_mv ge 100
  echo "dec or q at its balance point"
  let phase_margin_deg = -180
end
print op_moved_mv pm_track1 pm_track2 pm_decide1 pm_decide2 gain_track1_db gain_track2_db gain_decide1_db gain_decide2_db phase_margin_deg
.endc
.end
