* bottom-plate switches of one dac bit with their drivers

.subckt bpswitch bot vin vcm vrefp vrefn tg vcmen hi lo vdd vss wt=1
* wt: bit weight in units; switch widths follow it, with a floor at the kit's narrowest finger

* input tg, 20 ohm per um at mid-rail: 256 units stay inside the 48 ns tracking budget with the source
xmti bot tg vin vss sg13_lv_nmos w={max(0.3u, wt*16n)} l=0.13u ng={max(1, floor(wt*16n/2u))} ad={max(0.3u, wt*16n)*0.34u} as={max(0.3u, wt*16n)*0.34u} pd={2*max(0.3u, wt*16n)+0.68u} ps={2*max(0.3u, wt*16n)+0.68u}
xmtp bot tgb vin vdd sg13_lv_pmos w={max(0.3u, wt*32n)} l=0.13u ng={max(1, floor(wt*32n/2u))} ad={max(0.3u, wt*32n)*0.34u} as={max(0.3u, wt*32n)*0.34u} pd={2*max(0.3u, wt*32n)+0.68u} ps={2*max(0.3u, wt*32n)+0.68u}

* vcm tg, long channel for a lower threshold at 0.6 V. when a bit steps, the other bottom plates follow the top plate
* until these switches pull them back, so the top plate overshoots: three times the first width cuts that overshoot
* after the msb step from 56 to 7 mV at ss 1.08 V -20 C, where both devices sit near threshold
xmci bot vcms vcm vss sg13_lv_nmos w={max(0.3u, wt*72n)} l=0.3u ng={max(1, floor(wt*72n/2u))} ad={max(0.3u, wt*72n)*0.34u} as={max(0.3u, wt*72n)*0.34u} pd={2*max(0.3u, wt*72n)+0.68u} ps={2*max(0.3u, wt*72n)+0.68u}
xmcp bot vcmsb vcm vdd sg13_lv_pmos w={max(0.3u, wt*144n)} l=0.13u ng={max(1, floor(wt*144n/2u))} ad={max(0.3u, wt*144n)*0.34u} as={max(0.3u, wt*144n)*0.34u} pd={2*max(0.3u, wt*144n)+0.68u} ps={2*max(0.3u, wt*144n)+0.68u}

* reference switches, 0.1 lsb in 10 ns on the 256-unit bit
xmrp bot hib vrefp vdd sg13_lv_pmos w={max(0.3u, wt*32n)} l=0.13u ng={max(1, floor(wt*32n/2u))} ad={max(0.3u, wt*32n)*0.34u} as={max(0.3u, wt*32n)*0.34u} pd={2*max(0.3u, wt*32n)+0.68u} ps={2*max(0.3u, wt*32n)+0.68u}
xmrn bot lod vrefn vss sg13_lv_nmos w={max(0.3u, wt*16n)} l=0.13u ng={max(1, floor(wt*16n/2u))} ad={max(0.3u, wt*16n)*0.34u} as={max(0.3u, wt*16n)*0.34u} pd={2*max(0.3u, wt*16n)+0.68u} ps={2*max(0.3u, wt*16n)+0.68u}

* drivers
xitp tgb tg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xitn tgb tg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xihp hib hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xihn hib hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xilp lob lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiln lob lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xidp lod lob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xidn lod lob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vcm select: vcmen and neither reference, nor3 of (vcmen_b, hi, lo)
xivp vcmenb vcmen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xivn vcmenb vcmen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnp1 n1 vcmenb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnp2 n2 hi n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnp3 vcms lo n2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnn1 vcms vcmenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnn2 vcms hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnn3 vcms lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xisp vcmsb vcms vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xisn vcmsb vcms vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
xwb bot vss cparasitic c=1f
xwg1 tgb vss cparasitic c=1f
xwg2 hib vss cparasitic c=1f
xwg3 lod vss cparasitic c=1f
xwg4 vcms vss cparasitic c=1f
xwg5 vcmsb vss cparasitic c=1f
.ends bpswitch
