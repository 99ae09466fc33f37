* cml2cmos: CML to rail-to-rail converter
.subckt cml2cmos inp inn out nbias vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Steer the tail into the mirror
Ntail tail nbias vss vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ ten nbias units, about 70 uA once the pair pulls the tail near 0.1 V
Npairp mirror inp tail vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ steers fully on 0.3 V and adds about 0.2 fF to the CML net
Npairn amplified inn tail vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ matches Npairp
Ndiode mirror mirror vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ same as Nmirror for a 1:1 mirror
Nmirror amplified mirror vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ returns the Npairp current to amplified, which swings from 0.12 V to 0.67 V

* Restore full swing
Ntripn inverted amplified vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ with Ntripp, the trip point that gives equal rise and fall delay
Ntripp inverted amplified vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ see Ntripn
Ndriven out inverted vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ drives the demux's two input pass gates or the divider clock inverter
Ndrivep out inverted vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 1.5 times Ndriven for the weaker PMOS

* Load each net with its wire
Cwtail tail vss {0.15f*cscale*wirescale}
Cwmirror mirror vss {0.15f*cscale*wirescale}
Cwamplified amplified vss {0.15f*cscale*wirescale}
Cwinverted inverted vss {0.15f*cscale*wirescale}
Cwout out vss {0.15f*cscale*wirescale}
.ends cml2cmos
