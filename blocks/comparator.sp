* offset-cancelled comparator: two preamplifiers with output offset storage ahead of the latch

.subckt comparator inp inn az0 az1 az2 strobe dec valid cm1 cm1t cm2 cm2t pbias vlcm vdd vss
* cm1, cm2 are the cmfb resistor midpoints and cm1t, cm2t the nmos tail gates: the level above joins each pair

* az0 ties the dac top plates to preamp1's own cm node, long channel for a low threshold at 0.45 V
xs0p inp az0 cm1 vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
xs0n inn az0 cm1 vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u

* preamp1, 90 uA at tt from 38 mirror units (the bias diode is 3 units), 44 pmos fingers for a mirrored row
* lead capacitors of both stages kept small (8 um and 5 um): each also loads its output, and larger ones let the
* chain carry the MSB step past the next strobe at ss 1.08 V -20 C, while these keep the cm loops above 60 degrees
xpre1 inp inn o1p o1n cm1 cm1t pbias vdd vss preamp ngn=30 ngp=44 ngt=38 ngc=12 rl=13u cw=8u

* cos1, 1.63 pF a side in 8 units of a 4 x 4 common-centroid array: at least 4 times preamp2's miller input
* top plates on the preamp1 side: the kit's series resistor node on a floating input defeats the operating point
xc1p1 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p2 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p3 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p4 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p5 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p6 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p7 o1p i2p cap_cmim w=11.6u l=11.6u
xc1p8 o1p i2p cap_cmim w=11.6u l=11.6u
xc1n1 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n2 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n3 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n4 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n5 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n6 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n7 o1n i2n cap_cmim w=11.6u l=11.6u
xc1n8 o1n i2n cap_cmim w=11.6u l=11.6u

* az1 ties preamp2's inputs to its own cm node
xs1p i2p az1 cm2 vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xs1n i2n az1 cm2 vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u

* preamp2, 30 uA at tt from 13 mirror units: a third of preamp1's width keeps its miller input small against cos1,
* 28 um loads, with 13 um in preamp1, keep the extracted gate-to-gate gain above 30 at ff
xpre2 i2p i2n o2p o2n cm2 cm2t pbias vdd vss preamp ngn=10 ngp=14 ngt=13 ngc=4 rl=28u cw=5u

* cos2, 303 fF a side in 2 units, cross-quad, top plates on the preamp2 side: 9 times the latch input with its wiring
xc2p1 o2p lp cap_cmim w=10u l=10u
xc2p2 o2p lp cap_cmim w=10u l=10u
xc2n1 o2n ln cap_cmim w=10u l=10u
xc2n2 o2n ln cap_cmim w=10u l=10u

* az2 resets the latch inputs to vlcm, a tg because vlcm sits 0.55 to 0.7 V up
xs2pn lp az2 vlcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xs2pp lp az2b vlcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xs2nn ln az2 vlcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xs2np ln az2b vlcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xiap az2b az2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xian az2b az2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch, dec high when inp is above inn: the two stages invert twice
xlat lp ln strobe dec valid vdd vss latch
.ends comparator
