* cml2cmos: CML to rail-to-rail converter
.subckt cml2cmos inp inn out nbias vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Steer the tail into the mirror
Ntail tail nbias vss vss nmos_slvt l=20n nfin=7 asej={aj(7)} adej={aj(7)} psej={pj(7)} pdej={pj(7)} $ seven nbias units for 70 uA, which it carries in saturation at balance
Npairp mirror inp tail vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)} $ 2.5 uA a fin at balance keeps the tail saturated down to an input common mode of 0.7 VDD at ss
Npairn amplified inn tail vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)} $ matches Npairp
Ndiode mirror mirror vdd vdd pmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ 1.75 uA a fin at balance keeps the pair saturated up to an input common mode of 0.8 VDD at ss
Nmirror amplified mirror vdd vdd pmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ same as Ndiode for a 1:1 mirror, returns the Npairp current to amplified

* Restore full swing
Ntripn inverted amplified vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ with Ntripp, a trip point high enough for equal rise and fall delays behind the slow turn-off of the mirror
Ntripp inverted amplified vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)} $ see Ntripn
Ndriven out inverted vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ drives the demux's two input pass gates or the divider clock inverter
Ndrivep out inverted vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 1.5 times Ndriven for the weaker PMOS

* Load each net with its wire
Cwtail tail vss {0.15f*cscale*wirescale}
Cwmirror mirror vss {0.15f*cscale*wirescale}
Cwamplified amplified vss {0.15f*cscale*wirescale}
Cwinverted inverted vss {0.15f*cscale*wirescale}
Cwout out vss {0.15f*cscale*wirescale}
.ends cml2cmos
