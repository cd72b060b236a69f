latch decision at 1 and 0.2 mV through cos2, both signs, and its hold through tracking in either state
.include ../blocks/latch.sp
.include ../blocks/bias.sp

.param period=50n t0=30n
.param tk1={t0+period} tk2={t0+2*period} tk3={t0+3*period} tk4={t0+4*period} tk5={t0+5*period} tk6={t0+18*period}
.param tk7={t0+24*period}
.param big=11m one=1.1m small=0.22m
.param kick=10u kick1={tk5+300n} kick2={tk6+150n} recovery=5n

* supplies
vsupply vdd 0 {vdd}
vlatch vddlatch 0 {vdd}

* latch common mode from the bias block
xbias pbias vlcm vdd 0 bias

* strobe, six decisions, a tracking gap of twelve cycles, one decision, a gap of five, one more decision
vstrobe1 strobea 0 pulse(0 {vdd} {t0-0.1n} 0.2n 0.2n {period/2-0.2n} {period} 6)
vstrobe2 strobe strobea pulse(0 {vdd} {tk6-0.1n} 0.2n 0.2n {period/2-0.2n} {tk7-tk6} 2)
xrstrobe strobe clk 0 rppd w=10u l=1.7u b=0

* az2 closed at the start and through both tracking gaps
vaz2 az2source 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 {tk5+35n} 0 {tk5+35.2n} {vdd} {tk6-60n} {vdd} {tk6-59.8n} 0
+ {tk6+35n} 0 {tk6+35.2n} {vdd} {tk7-60n} {vdd} {tk7-59.8n} 0)
xraz2 az2source az2 0 rppd w=10u l=1.7u b=0
xaz2bp az2b az2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xaz2bn az2b az2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xresetpn inp az2 vlcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xresetpp inp az2b vlcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xresetnn inn az2 vlcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xresetnp inn az2b vlcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u

* preamp2 output through about its output resistance, 10.8 kohm at tt, into each side of cos2
* steps between decisions: -10 mV sets dec low, then +1, -1, +0.2, -0.2, +1 mV, -1 mV after tracking and +1 mV
* after the second gap
vdiff diff 0 pwl(0 0 12n 0 12.2n {-big} {tk1-20n} {-big} {tk1-19.8n} {one}
+ {tk2-20n} {one} {tk2-19.8n} {-one} {tk3-20n} {-one} {tk3-19.8n} {small} {tk4-20n} {small} {tk4-19.8n} {-small}
+ {tk5-20n} {-small} {tk5-19.8n} {one} {tk5+35n} {one} {tk5+35.2n} 0 {tk6-20n} 0 {tk6-19.8n} {-one}
+ {tk6+35n} {-one} {tk6+35.2n} 0 {tk7-20n} 0 {tk7-19.8n} {one})
bsourcep sourcep 0 v=0.45+v(diff)/2
bsourcen sourcen 0 v=0.45-v(diff)/2
xrsourcep sourcep drivep 0 rppd w=0.5u l=21u b=0
xrsourcen sourcen driven 0 rppd w=0.5u l=21u b=0
xcosp1 drivep inp cap_cmim w=10u l=10u
xcosp2 drivep inp cap_cmim w=10u l=10u
xcosn1 driven inn cap_cmim w=10u l=10u
xcosn2 driven inn cap_cmim w=10u l=10u
xwirep inp 0 cparasitic c=1f
xwiren inn 0 cparasitic c=1f

* the sr latch starts low
xdut inp inn clk dec valid vddlatch 0 latch
.ic v(dec)=0

* 20 fC kick in each gap, out of dec while it is high and into it while it is low. The held latch gives way
* by about 50 mV at most, while a dec node left floating by a missing holding device flips
ikick dec 0 pwl(0 0 {kick1} 0 {kick1+0.2n} {kick} {kick1+2n} {kick} {kick1+2.2n} 0
+ {kick2} 0 {kick2+0.2n} {-kick} {kick2+2n} {-kick} {kick2+2.2n} 0)

* sar register, sampled half a cycle after each strobe over an estimated route
xwiredec dec 0 cparasitic c=5f
vsample sample 0 pulse(0 {vdd} {t0+period/2-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
xrsample sample sampleclk 0 rppd w=10u l=1.7u b=0
xflop q qb sampleclk dec vdd vdd 0 sg13g2_dfrbp_1

.save v(clk) v(dec) v(valid) v(q) v(inp) v(inn) v(vlcm) v(xdut.setp) v(xdut.setn) i(vlatch)
.tran 10p {tk7+40n}

* strobe 50 % at the latch pin
.meas tran clk1 when v(clk)={vdd/2} rise=2
.meas tran clk2 when v(clk)={vdd/2} rise=3
.meas tran clk3 when v(clk)={vdd/2} rise=4
.meas tran clk4 when v(clk)={vdd/2} rise=5
.meas tran clk6 when v(clk)={vdd/2} rise=7
.meas tran clk7 when v(clk)={vdd/2} rise=8

* decision times, strobe 50 % to dec 50 %, from the time dec spends on its old side
.meas tran old1 integ par('v(dec) < vdd/2') from={tk1-1n} to={tk1+20n}
.meas tran old2 integ par('v(dec) > vdd/2') from={tk2-1n} to={tk2+20n}
.meas tran old3 integ par('v(dec) < vdd/2') from={tk3-1n} to={tk3+20n}
.meas tran old4 integ par('v(dec) > vdd/2') from={tk4-1n} to={tk4+20n}
.meas tran old6 integ par('v(dec) > vdd/2') from={tk6-1n} to={tk6+20n}
.meas tran old7 integ par('v(dec) < vdd/2') from={tk7-1n} to={tk7+20n}
.meas tran rise_ns param='(old1-clk1+tk1-1n)*1e9'
.meas tran fall_ns param='(old2-clk2+tk2-1n)*1e9'
.meas tran small_rise_ns param='(old3-clk3+tk3-1n)*1e9'
.meas tran small_fall_ns param='(old4-clk4+tk4-1n)*1e9'
.meas tran after_tracking_ns param='(old6-clk6+tk6-1n)*1e9'
.meas tran after_low_tracking_ns param='(old7-clk7+tk7-1n)*1e9'
.meas tran small_ns param='max(small_rise_ns,small_fall_ns)'

* strobe 50 % to valid 50 %
.meas tran low1 integ par('v(valid) < vdd/2') from={tk1-1n} to={tk1+20n}
.meas tran low2 integ par('v(valid) < vdd/2') from={tk2-1n} to={tk2+20n}
.meas tran low3 integ par('v(valid) < vdd/2') from={tk3-1n} to={tk3+20n}
.meas tran low4 integ par('v(valid) < vdd/2') from={tk4-1n} to={tk4+20n}
.meas tran valid_ns param='(max(low1-clk1+tk1,low2-clk2+tk2)-1n)*1e9'
.meas tran valid_small_ns param='(max(low3-clk3+tk3,low4-clk4+tk4)-1n)*1e9'

* latch input just before each strobe
.meas tran input1 find par('v(inp)-v(inn)') at={tk1-0.5n}
.meas tran input2 find par('v(inp)-v(inn)') at={tk2-0.5n}
.meas tran input3 find par('v(inp)-v(inn)') at={tk3-0.5n}
.meas tran input4 find par('v(inp)-v(inn)') at={tk4-0.5n}
.meas tran input6 find par('v(inp)-v(inn)') at={tk6-0.5n}
.meas tran input7 find par('v(inp)-v(inn)') at={tk7-0.5n}
.meas tran input_mv param='min(input1,-input2)*1e3'
.meas tran small_input_mv param='min(input3,-input4)*1e3'
.meas tran vlcm_v find v(vlcm) at=4n
.meas tran input_cm_v find par('(v(inp)+v(inn))/2') at={tk1-0.5n}

* end of each evaluation: dec at the right rail, valid high
.meas tran dec1 find v(dec) at={tk1+24n}
.meas tran dec2 find v(dec) at={tk2+24n}
.meas tran dec3 find v(dec) at={tk3+24n}
.meas tran dec4 find v(dec) at={tk4+24n}
.meas tran dec6 find v(dec) at={tk6+24n}
.meas tran dec7 find v(dec) at={tk7+24n}
.meas tran valid1 find v(valid) at={tk1+24n}
.meas tran valid2 find v(valid) at={tk2+24n}
.meas tran valid3 find v(valid) at={tk3+24n}
.meas tran valid4 find v(valid) at={tk4+24n}
.meas tran valid6 find v(valid) at={tk6+24n}
.meas tran valid7 find v(valid) at={tk7+24n}

* losing set line during each evaluation
.meas tran loser1 max par('min(v(xdut.setp),v(xdut.setn))') from={tk1} to={tk1+24n}
.meas tran loser2 max par('min(v(xdut.setp),v(xdut.setn))') from={tk2} to={tk2+24n}
.meas tran loser3 max par('min(v(xdut.setp),v(xdut.setn))') from={tk3} to={tk3+24n}
.meas tran loser4 max par('min(v(xdut.setp),v(xdut.setn))') from={tk4} to={tk4+24n}
.meas tran loser_v param='max(max(loser1,loser2),max(loser3,loser4))'

* each reset: dec holds its decision, valid low
.meas tran hold0 max v(dec) from={t0+26n} to={tk1-0.5n}
.meas tran hold1 min v(dec) from={tk1+26n} to={tk2-0.5n}
.meas tran hold2 max v(dec) from={tk2+26n} to={tk3-0.5n}
.meas tran hold3 min v(dec) from={tk3+26n} to={tk4-0.5n}
.meas tran hold4 max v(dec) from={tk4+26n} to={tk5-0.5n}
.meas tran rest0 max v(valid) from={t0+26n} to={tk1-0.5n}
.meas tran rest1 max v(valid) from={tk1+26n} to={tk2-0.5n}
.meas tran rest2 max v(valid) from={tk2+26n} to={tk3-0.5n}
.meas tran rest3 max v(valid) from={tk3+26n} to={tk4-0.5n}
.meas tran rest4 max v(valid) from={tk4+26n} to={tk5-0.5n}

* tracking gaps: dec holds high, then low, valid stays low
.meas tran track_dec min v(dec) from={tk5+26n} to={kick1}
.meas tran track_valid max v(valid) from={tk5+26n} to={tk6-0.5n}
.meas tran track_low_dec max v(dec) from={tk6+26n} to={kick2}
.meas tran track_low_valid max v(valid) from={tk6+26n} to={tk7-0.5n}

* each kick: the dip it makes, dec 5 ns after its start, and the worst until the gap ends
.meas tran kick_high_dip min v(dec) from={kick1} to={kick1+recovery}
.meas tran kick_high_dec find v(dec) at={kick1+recovery}
.meas tran kick_high_after min v(dec) from={kick1+recovery} to={tk6-0.5n}
.meas tran kick_low_peak max v(dec) from={kick2} to={kick2+recovery}
.meas tran kick_low_dec find v(dec) at={kick2+recovery}
.meas tran kick_low_after max v(dec) from={kick2+recovery} to={tk7-0.5n}

* sar register after each decision
.meas tran q1 find v(q) at={tk2-1n}
.meas tran q2 find v(q) at={tk3-1n}
.meas tran q3 find v(q) at={tk4-1n}
.meas tran q4 find v(q) at={tk5-1n}
.meas tran q5 find v(q) at={tk6-1n}
.meas tran q6 find v(q) at={tk6+40n}
.meas tran q7 find v(q) at={tk7-1n}
.meas tran q8 find v(q) at={tk7+40n}

* every check, each a count of one when it fails
.meas tran wrong_input param='(input_mv<1)+(max(input1,-input2)>1.25m)+(small_input_mv<0.2)+(max(input3,-input4)>0.25m)+(input6>-1m)+(input7<1m)'
.meas tran wrong_dec param='(dec1<0.9*vdd)+(dec2>0.1*vdd)+(dec3<0.9*vdd)+(dec4>0.1*vdd)+(dec6>0.1*vdd)+(dec7<0.9*vdd)'
.meas tran wrong_valid param='(valid1<0.9*vdd)+(valid2<0.9*vdd)+(valid3<0.9*vdd)+(valid4<0.9*vdd)+(valid6<0.9*vdd)+(valid7<0.9*vdd)'
.meas tran wrong_hold param='(hold0>0.1*vdd)+(hold1<0.9*vdd)+(hold2>0.1*vdd)+(hold3<0.9*vdd)+(hold4>0.1*vdd)+(track_dec<0.9*vdd)+(track_low_dec>0.1*vdd)'
.meas tran wrong_rest param='(rest0>0.1*vdd)+(rest1>0.1*vdd)+(rest2>0.1*vdd)+(rest3>0.1*vdd)+(rest4>0.1*vdd)+(track_valid>0.1*vdd)+(track_low_valid>0.1*vdd)'
.meas tran wrong_register param='(q1<vdd/2)+(q2>vdd/2)+(q3<vdd/2)+(q4>vdd/2)+(q5<vdd/2)+(q6>vdd/2)+(q7>vdd/2)+(q8<vdd/2)'
.meas tran wrong_set param='loser_v>0.25*vdd'
.meas tran wrong_kick param='(kick_high_after<0.9*vdd)+(kick_low_after>0.1*vdd)'
.meas tran failures param='wrong_input+wrong_dec+wrong_valid+wrong_hold+wrong_rest+wrong_register+wrong_set+wrong_kick'

* the row figure, worst of both signs at 1 mV, or 1000 ns when any check fails
.meas tran decision_ns param='failures>0 ? 1000 : max(rise_ns,fall_ns)'

* latch supply over four strobes at 20 MHz
.meas tran current avg i(vlatch) from={tk1-5n} to={tk5-5n}
.meas tran power_uw param='-current*vdd*1e6'

.end
