* banos comparator offset after cancellation, one mismatch sample

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp

.param vx=0
.param cm_in=0.6

* supplies and references through their bench impedances
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 50
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 50

* input at 0.6 v common mode and zero difference, 1 kohm a side
vip vinp_s 0 {cm_in}
rip vinp_s vinp 1k
vin vinn_s 0 {cm_in}
rin vinn_s vinn 1k

* vcm of each side carries half the test difference vx
vcp vcmp_s 0 {vcm+vx/2}
rcp vcmp_s vcmp 50
vcn vcmn_s 0 {vcm-vx/2}
rcn vcmn_s vcmn 50

* frame phases, 20 mhz, edge 6 at 50 ns: az1, az2, az0, tg, vcm, then one strobe
vaz1 az1_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vaz2 az2_s 0 pwl(0 {vdd} 75n {vdd} 75.2n 0)
vaz0 az0_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vtg tg_s 0 pwl(0 {vdd} 125n {vdd} 125.2n 0)
vvcm vcmen_s 0 pwl(0 0 150n 0 150.2n {vdd})
vstr strobe_s 0 pwl(0 0 175n 0 175.2n {vdd} 200n {vdd} 200.2n 0)
ra1 az1_s az1 50
ra2 az2_s az2 50
ra0 az0_s az0 50
rtg tg_s tg 50
rvc vcmen_s vcmen 50
rst strobe_s strobe 50

* the whole dac of each side as one 512-unit capacitor behind its switches
xswp botp vinp vcmp vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xswn botn vinn vcmn vrefp vrefn tg vcmen 0 0 vdd 0 bpswitch wt=512
xcdp topp botp cap_cmim w=46u l=46u
xcdn topn botn cap_cmim w=46u l=46u
xwtp topp 0 cparasitic c=60f
xwtn topn 0 cparasitic c=60f

* comparator with its own bias, decision loaded by a flip-flop
xbias pbias vlcm vdd 0 bias
xcmp topp topn az0 az1 az2 strobe dec valid pbias vlcm vdd 0 comparator
xff q qn strobe dec vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(dec) v(topp) v(topn) v(xcmp.o1p) v(xcmp.o1n) v(xcmp.o2p) v(xcmp.o2n) v(xcmp.lp) v(xcmp.ln) v(xcmp.cm1) v(xcmp.cm2)

* two frames 1 mV apart give the gains, the stored offsets and a first estimate of the trip point
alterparam vx = 0
reset
tran 0.5n 202n
let top = v(topp) - v(topn)
let out1 = v(xcmp.o1p) - v(xcmp.o1n)
let out2 = v(xcmp.o2p) - v(xcmp.o2n)
let latch_in = v(xcmp.lp) - v(xcmp.ln)
meas tran top_below find top at=174n
meas tran out1_below find out1 at=174n
meas tran out2_below find out2 at=174n
meas tran latch_below find latch_in at=174n
set top_below = $&top_below
set out1_below = $&out1_below
set out2_below = $&out2_below
set latch_below = $&latch_below

alterparam vx = 1m
reset
tran 0.5n 202n
let top = v(topp) - v(topn)
let out1 = v(xcmp.o1p) - v(xcmp.o1n)
let out2 = v(xcmp.o2p) - v(xcmp.o2n)
let latch_in = v(xcmp.lp) - v(xcmp.ln)
meas tran top_above find top at=174n
meas tran out1_above find out1 at=174n
meas tran out2_above find out2 at=174n
meas tran latch_above find latch_in at=174n
set top_above = $&top_above
set out1_above = $&out1_above
set out2_above = $&out2_above
set latch_above = $&latch_above
meas tran stored1 find out1 at=49n
meas tran stored2 find out2 at=74n
meas tran cm1 find v(xcmp.cm1) at=49n
meas tran cm2 find v(xcmp.cm2) at=49n
meas tran cm_top find v(topp) at=174n
let gain_1 = ($out1_above - $out1_below) / 1m
let gain_2 = ($out2_above - $out2_below) / 1m
let g = ($latch_above - $latch_below) / 1m
let gain_top = ($top_above - $top_below) / 1m
let raw_mv = 1000 * (stored1 / gain_1 + stored2 / gain_2)
let estimate = -$latch_below / g
print raw_mv g gain_top gain_1 gain_2
let low = estimate - 2m
let high = estimate + 2m
set estimate = $&estimate
set low = $&low
set high = $&high

* successive approximation on vx around the estimate, a fresh frame for each strobe
repeat 8
  let mid = ( $low + $high ) / 2
  set mid = $&mid
  alterparam vx = $mid
  reset
  tran 0.5n 202n
  meas tran decided find v(dec) at=199n
  if decided > vdd / 2
    set high = $mid
  else
    set low = $mid
  end
end
let residual_mv = 500 * ( $low + $high )
let search_mv = 1000 * ( ( $low + $high ) / 2 - $estimate )
print residual_mv search_mv
.endc
.end
