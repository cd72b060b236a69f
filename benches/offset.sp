* banos comparator offset after cancellation, one mismatch sample

.include ../blocks/bpswitch.sp
.include ../blocks/latch.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp

.param vx=0 vover=0 vtarget=0 tover=1u tight=0 tfine=1u
.csparam tight={tight}

* supplies and references through their bench impedances
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 50
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 50

* pad and esd capacitance of the reference pins: a pin of 50 ohm and a few femtofarad of junction made
* 2 of 30 recovery frames at ss abort with a timestep too small at vrefp
xpadp vrefp 0 cparasitic c=200f
xpadn vrefn 0 cparasitic c=200f

* input at 0.6 v common mode and zero difference, 1 kohm a side
vip vinp_s 0 0.6
rip vinp_s vinp 1k
vin vinn_s 0 0.6
rin vinn_s vinn 1k

* vcm of each side carries half the test difference vx. Only the last strobe's frame moves it on, after its
* decision, to the overload vover at tover and 25 ns later to vtarget in 1 ns, about the rate at which the
* bottom plates follow a bit's switches. Every other frame leaves tover at 1 us, past its end, so that its
* source is flat and sets no breakpoint, because a lone one at 176 ns moved the search by up to 0.2 mV
vcp vcmp_s 0 pwl(0 {vcm+vx/2} {tover} {vcm+vx/2} {tover+1n} {vcm+vover/2} {tover+25n} {vcm+vover/2} {tover+26n} {vcm+vtarget/2})
rcp vcmp_s vcmp 50
vcn vcmn_s 0 pwl(0 {vcm-vx/2} {tover} {vcm-vx/2} {tover+1n} {vcm-vover/2} {tover+25n} {vcm-vover/2} {tover+26n} {vcm-vtarget/2})
rcn vcmn_s vcmn 50

* frame phases, 20 mhz, edge 6 at 50 ns: az1, az2, az0, tg, vcm, then one strobe
vaz1 az1_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vaz2 az2_s 0 pwl(0 {vdd} 75n {vdd} 75.2n 0)
vaz0 az0_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vtg tg_s 0 pwl(0 {vdd} 125n {vdd} 125.2n 0)
vvcm vcmen_s 0 pwl(0 0 150n 0 150.2n {vdd})
vstr strobe_s 0 pwl(0 0 175n 0 175.2n {vdd} 200n {vdd} 200.2n 0)

* a breakpoint every 0.1 ns for 3 ns after the strobe edge holds the step short through the latch's first
* phase, since steps that grew to 0.4 ns there ended two runs with a timestep too small. The tight
* variant adds one every 10 ps over the same 3 ns from tfine, which every other run leaves past the end
vpace pace 0 pwl(0 0 175.3n 0 175.4n 0 175.5n 0 175.6n 0 175.7n 0 175.8n 0 175.9n 0 176.0n 0 176.1n 0 176.2n 0 176.3n 0 176.4n 0 176.5n 0 176.6n 0 176.7n 0 176.8n 0 176.9n 0 177.0n 0 177.1n 0 177.2n 0 177.3n 0 177.4n 0 177.5n 0 177.6n 0 177.7n 0 177.8n 0 177.9n 0 178.0n 0 178.1n 0 178.2n 0)
rpace pace 0 1k
vfine fine 0 pwl(0 0
+ {tfine+10p} 0 {tfine+20p} 0 {tfine+30p} 0 {tfine+40p} 0 {tfine+50p} 0 {tfine+60p} 0 {tfine+70p} 0 {tfine+80p} 0 {tfine+90p} 0 {tfine+100p} 0 {tfine+110p} 0 {tfine+120p} 0 {tfine+130p} 0 {tfine+140p} 0 {tfine+150p} 0 {tfine+160p} 0 {tfine+170p} 0 {tfine+180p} 0 {tfine+190p} 0 {tfine+200p} 0 {tfine+210p} 0 {tfine+220p} 0 {tfine+230p} 0 {tfine+240p} 0 {tfine+250p} 0 {tfine+260p} 0 {tfine+270p} 0 {tfine+280p} 0 {tfine+290p} 0 {tfine+300p} 0
+ {tfine+310p} 0 {tfine+320p} 0 {tfine+330p} 0 {tfine+340p} 0 {tfine+350p} 0 {tfine+360p} 0 {tfine+370p} 0 {tfine+380p} 0 {tfine+390p} 0 {tfine+400p} 0 {tfine+410p} 0 {tfine+420p} 0 {tfine+430p} 0 {tfine+440p} 0 {tfine+450p} 0 {tfine+460p} 0 {tfine+470p} 0 {tfine+480p} 0 {tfine+490p} 0 {tfine+500p} 0 {tfine+510p} 0 {tfine+520p} 0 {tfine+530p} 0 {tfine+540p} 0 {tfine+550p} 0 {tfine+560p} 0 {tfine+570p} 0 {tfine+580p} 0 {tfine+590p} 0 {tfine+600p} 0
+ {tfine+610p} 0 {tfine+620p} 0 {tfine+630p} 0 {tfine+640p} 0 {tfine+650p} 0 {tfine+660p} 0 {tfine+670p} 0 {tfine+680p} 0 {tfine+690p} 0 {tfine+700p} 0 {tfine+710p} 0 {tfine+720p} 0 {tfine+730p} 0 {tfine+740p} 0 {tfine+750p} 0 {tfine+760p} 0 {tfine+770p} 0 {tfine+780p} 0 {tfine+790p} 0 {tfine+800p} 0 {tfine+810p} 0 {tfine+820p} 0 {tfine+830p} 0 {tfine+840p} 0 {tfine+850p} 0 {tfine+860p} 0 {tfine+870p} 0 {tfine+880p} 0 {tfine+890p} 0 {tfine+900p} 0
+ {tfine+910p} 0 {tfine+920p} 0 {tfine+930p} 0 {tfine+940p} 0 {tfine+950p} 0 {tfine+960p} 0 {tfine+970p} 0 {tfine+980p} 0 {tfine+990p} 0 {tfine+1000p} 0 {tfine+1010p} 0 {tfine+1020p} 0 {tfine+1030p} 0 {tfine+1040p} 0 {tfine+1050p} 0 {tfine+1060p} 0 {tfine+1070p} 0 {tfine+1080p} 0 {tfine+1090p} 0 {tfine+1100p} 0 {tfine+1110p} 0 {tfine+1120p} 0 {tfine+1130p} 0 {tfine+1140p} 0 {tfine+1150p} 0 {tfine+1160p} 0 {tfine+1170p} 0 {tfine+1180p} 0 {tfine+1190p} 0 {tfine+1200p} 0
+ {tfine+1210p} 0 {tfine+1220p} 0 {tfine+1230p} 0 {tfine+1240p} 0 {tfine+1250p} 0 {tfine+1260p} 0 {tfine+1270p} 0 {tfine+1280p} 0 {tfine+1290p} 0 {tfine+1300p} 0 {tfine+1310p} 0 {tfine+1320p} 0 {tfine+1330p} 0 {tfine+1340p} 0 {tfine+1350p} 0 {tfine+1360p} 0 {tfine+1370p} 0 {tfine+1380p} 0 {tfine+1390p} 0 {tfine+1400p} 0 {tfine+1410p} 0 {tfine+1420p} 0 {tfine+1430p} 0 {tfine+1440p} 0 {tfine+1450p} 0 {tfine+1460p} 0 {tfine+1470p} 0 {tfine+1480p} 0 {tfine+1490p} 0 {tfine+1500p} 0
+ {tfine+1510p} 0 {tfine+1520p} 0 {tfine+1530p} 0 {tfine+1540p} 0 {tfine+1550p} 0 {tfine+1560p} 0 {tfine+1570p} 0 {tfine+1580p} 0 {tfine+1590p} 0 {tfine+1600p} 0 {tfine+1610p} 0 {tfine+1620p} 0 {tfine+1630p} 0 {tfine+1640p} 0 {tfine+1650p} 0 {tfine+1660p} 0 {tfine+1670p} 0 {tfine+1680p} 0 {tfine+1690p} 0 {tfine+1700p} 0 {tfine+1710p} 0 {tfine+1720p} 0 {tfine+1730p} 0 {tfine+1740p} 0 {tfine+1750p} 0 {tfine+1760p} 0 {tfine+1770p} 0 {tfine+1780p} 0 {tfine+1790p} 0 {tfine+1800p} 0
+ {tfine+1810p} 0 {tfine+1820p} 0 {tfine+1830p} 0 {tfine+1840p} 0 {tfine+1850p} 0 {tfine+1860p} 0 {tfine+1870p} 0 {tfine+1880p} 0 {tfine+1890p} 0 {tfine+1900p} 0 {tfine+1910p} 0 {tfine+1920p} 0 {tfine+1930p} 0 {tfine+1940p} 0 {tfine+1950p} 0 {tfine+1960p} 0 {tfine+1970p} 0 {tfine+1980p} 0 {tfine+1990p} 0 {tfine+2000p} 0 {tfine+2010p} 0 {tfine+2020p} 0 {tfine+2030p} 0 {tfine+2040p} 0 {tfine+2050p} 0 {tfine+2060p} 0 {tfine+2070p} 0 {tfine+2080p} 0 {tfine+2090p} 0 {tfine+2100p} 0
+ {tfine+2110p} 0 {tfine+2120p} 0 {tfine+2130p} 0 {tfine+2140p} 0 {tfine+2150p} 0 {tfine+2160p} 0 {tfine+2170p} 0 {tfine+2180p} 0 {tfine+2190p} 0 {tfine+2200p} 0 {tfine+2210p} 0 {tfine+2220p} 0 {tfine+2230p} 0 {tfine+2240p} 0 {tfine+2250p} 0 {tfine+2260p} 0 {tfine+2270p} 0 {tfine+2280p} 0 {tfine+2290p} 0 {tfine+2300p} 0 {tfine+2310p} 0 {tfine+2320p} 0 {tfine+2330p} 0 {tfine+2340p} 0 {tfine+2350p} 0 {tfine+2360p} 0 {tfine+2370p} 0 {tfine+2380p} 0 {tfine+2390p} 0 {tfine+2400p} 0
+ {tfine+2410p} 0 {tfine+2420p} 0 {tfine+2430p} 0 {tfine+2440p} 0 {tfine+2450p} 0 {tfine+2460p} 0 {tfine+2470p} 0 {tfine+2480p} 0 {tfine+2490p} 0 {tfine+2500p} 0 {tfine+2510p} 0 {tfine+2520p} 0 {tfine+2530p} 0 {tfine+2540p} 0 {tfine+2550p} 0 {tfine+2560p} 0 {tfine+2570p} 0 {tfine+2580p} 0 {tfine+2590p} 0 {tfine+2600p} 0 {tfine+2610p} 0 {tfine+2620p} 0 {tfine+2630p} 0 {tfine+2640p} 0 {tfine+2650p} 0 {tfine+2660p} 0 {tfine+2670p} 0 {tfine+2680p} 0 {tfine+2690p} 0 {tfine+2700p} 0
+ {tfine+2710p} 0 {tfine+2720p} 0 {tfine+2730p} 0 {tfine+2740p} 0 {tfine+2750p} 0 {tfine+2760p} 0 {tfine+2770p} 0 {tfine+2780p} 0 {tfine+2790p} 0 {tfine+2800p} 0 {tfine+2810p} 0 {tfine+2820p} 0 {tfine+2830p} 0 {tfine+2840p} 0 {tfine+2850p} 0 {tfine+2860p} 0 {tfine+2870p} 0 {tfine+2880p} 0 {tfine+2890p} 0 {tfine+2900p} 0 {tfine+2910p} 0 {tfine+2920p} 0 {tfine+2930p} 0 {tfine+2940p} 0 {tfine+2950p} 0 {tfine+2960p} 0 {tfine+2970p} 0 {tfine+2980p} 0 {tfine+2990p} 0 {tfine+3000p} 0)
rfine fine 0 1k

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

* comparator with its own bias, both cmfb loops closed, decision loaded by a flip-flop
xbias pbias vlcm vdd 0 bias
xcmp topp topn az0 az1 az2 strobe dec valid cm1 cm1 cm2 cm2 pbias vlcm vdd 0 comparator
xff q qn strobe dec vdd vdd 0 sg13g2_dfrbp_1

* the sr latch holding dec is held low through the operating point: a nodeset let one mismatch sample at ss
* settle near its metastable point, and dec then moved before the first phase
.ic v(dec)=0

* klu, which gave the default solver's figures to every printed digit on 20 samples at ss. Without the
* transient fallback, sparse 1.3 finds no operating point in 16 of 540 runs of seed 11 at ss, klu in 2
.options klu

* the bottom plates start at the input's 0.6 v, where the tracking switches hold them: without this, source
* stepping left them floating behind open switches (a singular matrix at botn), and 3 of the sign-off
* seed's 270 runs at ss found no operating point once the transient fallback was off
.nodeset v(botp)=0.6 v(botn)=0.6

.control
set num_threads=1

* no transient fallback: an operating point that gmin or source stepping can't find stops the run with an
* error, which voids it, where the fallback's end state would have passed unchecked in every frame after the
* first
optran 1 1 1 0 10u 0
set lsb = 1.171875e-3
save v(dec) v(valid) v(topp) v(topn) v(cm1) v(cm2) v(xcmp.o1p) v(xcmp.o1n) v(xcmp.o2p) v(xcmp.o2n) v(xcmp.lp) v(xcmp.ln)

* tight = 1 bounds the numerical error with reltol and the largest step ten times below the sign-off's in
* every frame. ngspice drops an option at each reset, so reltol is set again after each one
set tight = $&tight
set step = 0.5n
if $tight > 0
  set step = 0.05n
  alterparam tfine = 175.2n
end

* two frames 1 mV apart give the gains, the stored offsets and a first estimate of the trip point
alterparam vx = 0
reset
if $tight > 0
  option reltol = 1e-5
end
tran $step 175n
let top = v(topp) - v(topn)
let out1 = v(xcmp.o1p) - v(xcmp.o1n)
let out2 = v(xcmp.o2p) - v(xcmp.o2n)
let latch_in = v(xcmp.lp) - v(xcmp.ln)

* the frame starts from the operating point with every phase held, so no node may move before az1 opens;
* a point that ngspice's transient fallback left unsettled, or a latch left metastable, shows here
meas tran cm1_start find v(cm1) at=0
meas tran cm1_late find v(cm1) at=45n
meas tran cm2_start find v(cm2) at=0
meas tran cm2_late find v(cm2) at=45n
meas tran out1_start find out1 at=0
meas tran out1_late find out1 at=45n
meas tran out2_start find out2 at=0
meas tran out2_late find out2 at=45n
meas tran dec_start find v(dec) at=0
meas tran dec_late find v(dec) at=45n
let op_moved_mv = 1000 * max(max(abs(cm1_late - cm1_start), abs(cm2_late - cm2_start)), max(abs(out1_late - out1_start), abs(out2_late - out2_start)))
let dec_moved_mv = 1000 * abs(dec_late - dec_start)
set op_moved_mv = $&op_moved_mv
set dec_moved_mv = $&dec_moved_mv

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
if $tight > 0
  option reltol = 1e-5
end
tran $step 202n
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
meas tran valid_second find v(valid) at=199n
set valid_second = $&valid_second

* stored output offsets, each just before its own storage switch opens
meas tran stored1 find out1 at=49n
meas tran stored2 find out2 at=74n
set stored1 = $&stored1
set stored2 = $&stored2

* gain from the bottom-plate difference to the top plates, each stage output and the latch input
let gain_top = ($top_above - $top_below) / 1m
let gain_1 = ($out1_above - $out1_below) / 1m
let gain_2 = ($out2_above - $out2_below) / 1m
let g = ($latch_above - $latch_below) / 1m
set gain_top = $&gain_top
set gain_1 = $&gain_1
set gain_2 = $&gain_2
set g = $&g
let stage1_mv = 1000 * $stored1 / $gain_1
let stage2_mv = 1000 * $stored2 / $gain_2
set stage1_mv = $&stage1_mv
set stage2_mv = $&stage2_mv

* a latch that raised no valid at a 1 mV input is dead: the residual fails, decided counts zero beside the
* stored offsets, and the other frames are spared
if $valid_second lt 0.5
  echo "the latch gave no decision at a 1 mV input"
  let residual_mv = 1000
  let raw_mv = 1000
  let decided = 0
  let stage1_mv = $stage1_mv
  let stage2_mv = $stage2_mv
  print residual_mv raw_mv decided stage1_mv stage2_mv
else
  * the estimate misses the trip point by the latch's own offset over G, about 0.1 mV sigma, so the window
  * is 0.5 mV either side and six strobes reach a step of 15.6 uV
  let estimate = -$latch_below / $g
  let low = estimate - 0.5m
  let high = estimate + 0.5m
  let overload = estimate + 0.3 / $gain_top
  set estimate = $&estimate
  set low = $&low
  set high = $&high
  set low_bound = $&low
  set high_bound = $&high
  set overload = $&overload

  * successive approximation on vx around the estimate, a fresh frame for each strobe
  set strobe = 0
  repeat 6
    let strobe = $strobe + 1
    set strobe = $&strobe
    let mid = ( $low + $high ) / 2
    set mid = $&mid
    alterparam vx = $mid
    set stop = 202n

    * the last strobe's frame also measures the recovery after its decision, once the latch is reset: a
    * 300 mV top-plate residue from 205 ns, then at 230 ns a step to 0.25 lsb below that strobe's input,
    * which lies within half a search step of the trip point
    if $strobe eq 6
      let target = $mid - 0.25 * $lsb
      set target = $&target
      alterparam vover = $overload
      alterparam vtarget = $target
      alterparam tover = 205n
      set stop = 271n
    end
    reset
    if $tight > 0
      option reltol = 1e-5
    end
    tran $step $stop
    meas tran dec_end find v(dec) at=199n
    let latch_in = v(xcmp.lp) - v(xcmp.ln)
    meas tran latch_at_trip find latch_in at=174n
    set latch_at_trip = $&latch_at_trip
    if dec_end > vdd / 2
      set high = $mid
    else
      set low = $mid
    end
  end

  * recovery: the time from the step until the latch input, referred to the bottom plates, stays within
  * 0.25 lsb of its value 40 ns after the step
  let referred = (v(xcmp.lp) - v(xcmp.ln)) / $g
  meas tran referred_end find referred at=270n
  let error_lsb = abs(referred - referred_end) / $lsb
  meas tran recovered when error_lsb=0.25 cross=last from=230n
  let recovery_ns = 1e9 * (recovered - 230e-9)

  * a search that never flipped ends on a bound: that is a dead or stuck comparator, not an offset
  let flipped = ($low gt $low_bound) * ($high lt $high_bound)
  let residual_mv = 500 * ( $low + $high )
  let search_mv = 1000 * ( ( $low + $high ) / 2 - $estimate )
  let settled = ($op_moved_mv lt 1) * ($dec_moved_mv lt 100)

  * offset before cancellation: each stored offset and the latch's own offset over the gain in front of it
  let raw_mv = 1000 * ($latch_at_trip / $g - $stored1 / $gain_1 - $stored2 / $gain_2)
  let stage1_mv = $stage1_mv
  let stage2_mv = $stage2_mv
  let latch_mv = 1000 * $latch_at_trip / $g
  let decided = flipped * settled

  if flipped lt 0.5
    echo "search never flipped: the decision stayed the same across the whole 1 mV window"
    let residual_mv = 1000
  end
  if settled lt 0.5
    echo "operating point not settled: a node moved before the first phase"
    let residual_mv = 1000
  end
  let op_moved_mv = $op_moved_mv
  let g = $g
  let gain_top = $gain_top
  let gain_1 = $gain_1
  let gain_2 = $gain_2
  print residual_mv search_mv raw_mv stage1_mv stage2_mv latch_mv g gain_top gain_1 gain_2 recovery_ns op_moved_mv decided
end
.endc
.end
