* converter without its logic: bias, comparator, two capacitor arrays with their switches, control wiring

.subckt adc_analog vinp vinn vcm vrefp vrefn dec tg az0 az1 az2 vcmen strobe hi_8 hi_7 hi_6 hi_5 hi_4 hi_3 hi_2 hi_1 hi_0 lo_8 lo_7 lo_6 lo_5 lo_4 lo_3 lo_2 lo_1 lo_0 vdd vss

* reference and comparator
xbias pbias vlcm vdd vss bias
* dec high when vinp - vinn is above the dac level, so the negative top plate goes first
xcmp topn topp az0 az1 az2 strobe dec valid cm1 cm1 cm2 cm2 pbias vlcm vdd vss comparator

* capacitor arrays
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd vss cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vss cdac

* bottom-plate switches, the negative side with hi and lo swapped
xswp8 bp8 vinp vcm vrefp vrefn tg vcmen hi_8 lo_8 vdd vss bpswitch wt=256
xswp7 bp7 vinp vcm vrefp vrefn tg vcmen hi_7 lo_7 vdd vss bpswitch wt=128
xswp6 bp6 vinp vcm vrefp vrefn tg vcmen hi_6 lo_6 vdd vss bpswitch wt=64
xswp5 bp5 vinp vcm vrefp vrefn tg vcmen hi_5 lo_5 vdd vss bpswitch wt=32
xswp4 bp4 vinp vcm vrefp vrefn tg vcmen hi_4 lo_4 vdd vss bpswitch wt=16
xswp3 bp3 vinp vcm vrefp vrefn tg vcmen hi_3 lo_3 vdd vss bpswitch wt=8
xswp2 bp2 vinp vcm vrefp vrefn tg vcmen hi_2 lo_2 vdd vss bpswitch wt=4
xswp1 bp1 vinp vcm vrefp vrefn tg vcmen hi_1 lo_1 vdd vss bpswitch wt=2
xswp0 bp0 vinp vcm vrefp vrefn tg vcmen hi_0 lo_0 vdd vss bpswitch wt=1
xswn8 bn8 vinn vcm vrefp vrefn tg vcmen lo_8 hi_8 vdd vss bpswitch wt=256
xswn7 bn7 vinn vcm vrefp vrefn tg vcmen lo_7 hi_7 vdd vss bpswitch wt=128
xswn6 bn6 vinn vcm vrefp vrefn tg vcmen lo_6 hi_6 vdd vss bpswitch wt=64
xswn5 bn5 vinn vcm vrefp vrefn tg vcmen lo_5 hi_5 vdd vss bpswitch wt=32
xswn4 bn4 vinn vcm vrefp vrefn tg vcmen lo_4 hi_4 vdd vss bpswitch wt=16
xswn3 bn3 vinn vcm vrefp vrefn tg vcmen lo_3 hi_3 vdd vss bpswitch wt=8
xswn2 bn2 vinn vcm vrefp vrefn tg vcmen lo_2 hi_2 vdd vss bpswitch wt=4
xswn1 bn1 vinn vcm vrefp vrefn tg vcmen lo_1 hi_1 vdd vss bpswitch wt=2
xswn0 bn0 vinn vcm vrefp vrefn tg vcmen lo_0 hi_0 vdd vss bpswitch wt=1
xswpd bpd vinp vcm vrefp vrefn tg vcmen vss vss vdd vss bpswitch wt=1
xswnd bnd vinn vcm vrefp vrefn tg vcmen vss vss vdd vss bpswitch wt=1

* control routing across the array
xwtg tg vss cparasitic c=20f
xwvcmen vcmen vss cparasitic c=20f
xwaz0 az0 vss cparasitic c=20f
xwaz1 az1 vss cparasitic c=20f
xwaz2 az2 vss cparasitic c=20f
xwstrobe strobe vss cparasitic c=20f
xwdec dec vss cparasitic c=20f
xwhi8 hi_8 vss cparasitic c=8f
xwlo8 lo_8 vss cparasitic c=8f
xwhi7 hi_7 vss cparasitic c=8f
xwlo7 lo_7 vss cparasitic c=8f
xwhi6 hi_6 vss cparasitic c=8f
xwlo6 lo_6 vss cparasitic c=8f
xwhi5 hi_5 vss cparasitic c=8f
xwlo5 lo_5 vss cparasitic c=8f
xwhi4 hi_4 vss cparasitic c=8f
xwlo4 lo_4 vss cparasitic c=8f
xwhi3 hi_3 vss cparasitic c=8f
xwlo3 lo_3 vss cparasitic c=8f
xwhi2 hi_2 vss cparasitic c=8f
xwlo2 lo_2 vss cparasitic c=8f
xwhi1 hi_1 vss cparasitic c=8f
xwlo1 lo_1 vss cparasitic c=8f
xwhi0 hi_0 vss cparasitic c=8f
xwlo0 lo_0 vss cparasitic c=8f
xwpb pbias vss cparasitic c=20f
xwvl vlcm vss cparasitic c=10f
.ends adc_analog
