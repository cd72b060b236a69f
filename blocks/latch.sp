.subckt latch inp inn clk dec valid vdd vss
* junctions as drawn: strips 0.34 um wide at a row end and 0.38 um between gates, a shared strip split between its devices

* tail and input pair
xtailp tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one finger beside each end of the pair, more width buys under 0.1 ns
xtailn tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror of xtailp
xinp dp inp tail vss sg13_lv_nmos w=2.6u l=1u ng=4 ad=0.494p as=0.494p pd=4.12u ps=4.12u $ 2.6 um2 for 3.6 mV pair sigma, long and narrow to cut Cgd kickback
xinn dn inn tail vss sg13_lv_nmos w=2.6u l=1u ng=4 ad=0.494p as=0.494p pd=4.12u ps=4.12u $ matched to xinp, two drain-sharing finger pairs a side
xdummyp tail vss vss vss sg13_lv_nmos w=0.65u l=1u ng=1 ad=0.124p as=0.221p pd=1.03u ps=1.98u $ row end dummy, one pair finger
xdummyn tail vss vss vss sg13_lv_nmos w=0.65u l=1u ng=1 ad=0.124p as=0.221p pd=1.03u ps=1.98u $ as xdummyp

* regeneration
xcnp xp xn dp vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.3 um lowers the threshold at 1.08 V and keeps its offset share small
xcnn xn xp dn vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to xcnp
xcpp xp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ strong enough to stop the common-mode dip of xp and xn above the set-line trip point
xcpn xn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ matched to xcpp

* precharge while clk is low
xrxp xp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u $ near minimum, resets in well under the 25 ns low phase
xrxn xn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u $ as xrxp
xrdp dp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u $ clears the pair drains so no decision is remembered
xrdn dn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u $ as xrdp

* strobe inverter for the set-line reset
xclkbn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives two reset gates only
xclkbp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the nmos

* dynamic output inverters, held low in reset
xsetpp setp xp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the sr latch and valid gate
xsetpn setp xp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u $ weak, so the winning line rises early, yet returns the losing line to ground
xsetpr setp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u $ clears the line within the first nanosecond of reset
xsetnp setn xn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as xsetpp
xsetnn setn xn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u $ as xsetpn
xsetnr setn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u $ as xsetpr

* sr latch, cross-coupled nor
xdecn1 dec setn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u $ clears dec within 0.1 ns
xdecn2 dec decb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u $ holding device
xdecp1 deca setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ twice the nmos for the series stack
xdecp2 dec decb deca vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ drives the flop input and its route
xdecbn1 decb setp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u $ as xdecn1
xdecbn2 decb dec vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u $ as xdecn2
xdecbp1 decba setp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ as xdecp1
xdecbp2 decb dec decba vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ as xdecp2

* valid, nor and inverter
xnvn1 nvalid setp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u $ minimum useful, same load on both set lines
xnvn2 nvalid setn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u $ as xnvn1
xnvp1 nvalida setp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ twice the nmos for the series stack
xnvp2 nvalid setn nvalida vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ as xnvp1
xvalidn valid nvalid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the logic input and its route
xvalidp valid nvalid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ rising edge is the one that counts

.ends latch
