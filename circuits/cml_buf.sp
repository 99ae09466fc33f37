* cml_buf: CML buffer on swing-held loads
.subckt cml_buf inp inn outp outn nbias pload vdd vss size=1 pairfins=16
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Loads
* Put a resistor beside each PMOS. A PMOS alone saturates near the low level at this supply, which left the falling edges twice as slow as the rising ones.
Rloadp vdd outp {15.6k*rscale/size} $ about three quarters of the unit current at tt
Rloadn vdd outn {15.6k*rscale/size} $ as Rloadp
Nloadp outp pload vdd vdd pmos_slvt l=20n nfin={2*size} asej={aj(2*size)} adej={aj(2*size)} psej={pj(2*size)} pdej={pj(2*size)} $ carries the rest, and its gate from clock_load_bias takes up the resistor spread
Nloadn outn pload vdd vdd pmos_slvt l=20n nfin={2*size} asej={aj(2*size)} adej={aj(2*size)} psej={pj(2*size)} pdej={pj(2*size)} $ as Nloadp

* Input pair
Ninp outn inp tail vss nmos_slvt l=20n nfin={pairfins*size} asej={aj(pairfins*size)} adej={aj(pairfins*size)} psej={pj(pairfins*size)} pdej={pj(pairfins*size)} $ 16 fins a unit set the stage delay through their gate capacitance, and 5 give a fast last stage
Ninn outp inn tail vss nmos_slvt l=20n nfin={pairfins*size} asej={aj(pairfins*size)} adej={aj(pairfins*size)} psej={pj(pairfins*size)} pdej={pj(pairfins*size)} $ as Ninp

* Tail
Ntail tail nbias vss vss nmos_slvt l=20n nfin={3*size} asej={aj(3*size)} adej={aj(3*size)} psej={pj(3*size)} pdej={pj(3*size)} $ 30 uA a unit from nbias, which does not follow the resistors

* Local wiring
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
Cwtail tail vss {0.15f*cscale*wirescale}
.ends cml_buf
