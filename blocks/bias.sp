.subckt bias pbias vlcm vdd vss

* reference core
xm1 pbias pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; three preamp tail units (2u/2u a finger), so a tail of n units carries n/3 of iref
xm2 ngate pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; same three units as xm1, both branches carry iref
xm3 ngate ngate vss vss sg13_lv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; w/l 32 keeps it near weak inversion, so the resistor drop stays close to kT/q ln(8)
xm4 ndrain ngate nres vss sg13_lv_nmos w=256u l=1u ng=32 ad=48.64p as=51.04p pd=268.2u ps=284.8u ; eight times xm3 in equal fingers, sets the ln(8) drop
xm5 pbias ncasc ndrain vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; cascode holds xm4 drain near ngate, so drain-induced barrier lowering adds no supply or corner shift
xr1 nres vss vss rppd w=1u l=35u b=0 ; 35 squares center iref at 7 uA between the slow cold and fast hot corners

* cascode bias
xm6 ncasc pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; quarter-width unit, about iref/10 is enough for a gate bias
xm7 ncasc ncasc nstack vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; denser than xm5, lifts ndrain about 40 mV above ngate at every corner
xm8 nstack nstack vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copies the xm3 gate voltage, so ncasc tracks ngate over temperature

* latch common mode
xm9 vlcm pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; two units give 2/3 of iref, enough for about 150 mV overdrive in xm10 at the slow cold corner
xm10 vlcm vlcm vss vss sg13_lv_nmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; the latch pair length, so vlcm tracks the pair, with 145 mV overdrive at the slow cold corner

* start-up
xm11 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-up, 0.2 to 0.35 uA
xm12 kick ngate vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; one xm3 finger, sinks several times the pull-up once iref flows
xm13 pbias kick ngate vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls pbias down into ngate while kick is high, gate below source once running

* wire loads
xc1 ngate vss cparasitic c=6f
xc2 ndrain vss cparasitic c=5f
xc3 nres vss cparasitic c=5f
xc4 ncasc vss cparasitic c=2f
xc5 nstack vss cparasitic c=1f
xc6 kick vss cparasitic c=1f

.ends bias
