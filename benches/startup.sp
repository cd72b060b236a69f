* banos preamplifier start-up from every node at 0 v, reset held, fast and slow supply ramps

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp

.param ramp=100n

* supply ramp; phases, references and input follow it as the held reset does
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrp vrefp_s 0 dc {vrefp} pwl(0 0 {ramp} {vrefp})
rrp vrefp_s vrefp 50
vrn vrefn_s 0 dc {vrefn} pwl(0 0 {ramp} {vrefn})
rrn vrefn_s vrefn 50
vcs vcm_s 0 dc {vcm} pwl(0 0 {ramp} {vcm})
rcs vcm_s vcm 50
vip vin_s 0 dc 0.6 pwl(0 0 {ramp} 0.6)
rip vin_s vinp 1k
rin vin_s vinn 1k
vtr tg_s 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rtr tg_s tg 50
vaz az_s 0 dc {vdd} pwl(0 0 {ramp} {vdd})
raz az_s az 50
vstb strobe_s 0 0
rstb strobe_s strobe 50

* dac of each side as one 512-unit capacitor behind its switches
xswp botp vinp vcm vrefp vrefn tg 0 0 0 vdd 0 bpswitch wt=512
xswn botn vinn vcm vrefp vrefn tg 0 0 0 vdd 0 bpswitch wt=512
xcdp topp botp cap_cmim w=46u l=46u
xcdn topn botn cap_cmim w=46u l=46u

xbias pbias vlcm vdd 0 bias
xcmp topp topn az az az strobe dec valid cm1 cm1 cm2 cm2 pbias vlcm vdd 0 comparator

* one mirror unit reads the reference current
xprobe probe pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vprobe probe 0 0.3

.options klu

.control
set num_threads=1
set mirror_units = 3

* the conducting operating point, every supply at its final value
op
let cm1_on = v(cm1)
let cm2_on = v(cm2)
let bias_on_ua = i(vprobe) * $mirror_units * 1e6
print cm1_on cm2_on bias_on_ua
set cm1_on = $&cm1_on
set cm2_on = $&cm2_on

* fast ramp timed from vdd at 90 %, then a slow one, in which the supply gives the mirror gates no kick,
* timed from the end of the ramp because each cm follows the supply while it rises
alterparam ramp = 100n
reset
tran 0.5n 2.1u uic
let error1 = abs(v(cm1) - $cm1_on)
let error2 = abs(v(cm2) - $cm2_on)
let reference = i(vprobe) * $mirror_units * 1e6
let end = length(time) - 1
let level90 = 0.9 * v(vdd)[end]
set level90 = $&level90
meas tran t90 when v(vdd)=$level90 rise=1
meas tran last1 when error1=10m cross=last
meas tran last2 when error2=10m cross=last
let settle = max(0, 1e9 * (max(last1, last2) - t90))
let bias_end = reference[end]
let started = (max(error1[end], error2[end]) lt 10m) * (bias_end ge 5) * (bias_end le 10)
if started lt 0.5
  let settle = 1e6
end
set settle_fast = $&settle
set bias_fast = $&bias_end
set started_fast = $&started

alterparam ramp = 1m
reset
tran 50n 1.002m uic
let error1 = abs(v(cm1) - $cm1_on)
let error2 = abs(v(cm2) - $cm2_on)
let reference = i(vprobe) * $mirror_units * 1e6
let end = length(time) - 1
let ramp_end = 1m
meas tran last1 when error1=10m cross=last
meas tran last2 when error2=10m cross=last
let settle = max(0, 1e9 * (max(last1, last2) - ramp_end))
let bias_end = reference[end]
let started = (max(error1[end], error2[end]) lt 10m) * (bias_end ge 5) * (bias_end le 10)
if started lt 0.5
  let settle = 1e6
end
set settle_slow = $&settle
set bias_slow = $&bias_end
set started_slow = $&started

* a start that misses the conducting point or the 5 to 10 uA reference counts as never settled
let settle_fast_ns = $settle_fast
let settle_slow_ns = $settle_slow
let settle_ns = max(settle_fast_ns, settle_slow_ns)
let bias_fast_ua = $bias_fast
let bias_slow_ua = $bias_slow
let started_fast = $started_fast
let started_slow = $started_slow
print settle_fast_ns settle_slow_ns settle_ns bias_fast_ua bias_slow_ua started_fast started_slow
.endc
.end
