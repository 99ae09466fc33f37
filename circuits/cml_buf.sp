* cml_buf: CML buffer
.subckt cml_buf inp inn outp outn ncml vdd vss size=1
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Loads
Rloadp vdd outp {10.5k*rscale/size} $ 3 tail fins x 10 uA x 10.5 kohm gives the 0.45 VDD swing
Rloadn vdd outn {10.5k*rscale/size} $ as Rloadp

* Input pair
Ninp outn inp tail vss nmos_slvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ 16 fins a unit load the stage before for about 13 ps, which the chain needs for its 62.5 ps
Ninn outp inn tail vss nmos_slvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ as Ninp

* Tail
Ntail tail ncml vss vss nmos_slvt l=20n nfin={3*size} asej={aj(3*size)} adej={aj(3*size)} psej={pj(3*size)} pdej={pj(3*size)} $ 30 uA a unit, since a faster chain would fall short of the delay

* Local wiring
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
Cwtail tail vss {0.15f*cscale*wirescale}
.ends cml_buf
