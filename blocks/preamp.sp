* current-reuse inverter preamplifier with two tails and resistive cmfb

.subckt preamp inp inn outp outn cm cmt pbias vdd vss ngn=20 ngp=30 ngt=36 ngc=6 rl=15u cw=8u
* cm is the resistor midpoint and cmt the nmos tail gate, joined by the user; ngn, ngp: input fingers of 2 um a side; ngt: tail units of the bias mirror; ngc: cmfb tail fingers; rl: load resistor length; cw: side of the capacitors across the resistors

* input inverters, near weak inversion for the stacked headroom at ss 1.08 V
* junction areas as drawn: every finger shares both its 0.38 um strips with a neighbour
xmnp outp inp sn vss sg13_lv_nmos w={ngn*2u} l=0.5u ng={ngn} ad={ngn*0.38p} as={ngn*0.38p} pd={ngn*2.38u} ps={ngn*2.38u}
xmnn outn inn sn vss sg13_lv_nmos w={ngn*2u} l=0.5u ng={ngn} ad={ngn*0.38p} as={ngn*0.38p} pd={ngn*2.38u} ps={ngn*2.38u}
* pmos bulk on its own source node: no body effect, 0.1 V more headroom
xmpp outp inp sp sp sg13_lv_pmos w={ngp*2u} l=0.3u ng={ngp} ad={ngp*0.38p} as={ngp*0.38p} pd={ngp*2.38u} ps={ngp*2.38u}
xmpn outn inn sp sp sg13_lv_pmos w={ngp*2u} l=0.3u ng={ngp} ad={ngp*0.38p} as={ngp*0.38p} pd={ngp*2.38u} ps={ngp*2.38u}

* pmos tail, unit of the bias mirror (2 um / 2 um), sets the stage current
xmpt sp pbias vdd vdd sg13_lv_pmos w={ngt*2u} l=2u ng={ngt} ad={ngt*0.38p} as={ngt*0.38p} pd={ngt*2.38u} ps={ngt*2.38u}

* nmos tail driven by the output common mode, its vgs sets the input level, so its threshold sits between the pairs
xmnt sn cmt vss vss sg13_lv_nmos w={ngc*2u} l=0.3u ng={ngc} ad={ngc*0.38p} as={ngc*0.38p} pd={ngc*2.38u} ps={ngc*2.38u}

* cmfb resistors set the differential gain gm*r
xrp outp cm vss rppd w=0.5u l={rl} b=0
xrn outn cm vss rppd w=0.5u l={rl} b=0

* lead capacitors across the resistors cancel the midpoint pole of the cm loop (tail gate behind r/2)
xccp outp cm cap_cmim w={cw} l={cw}
xccn outn cm cap_cmim w={cw} l={cw}

.ends preamp
