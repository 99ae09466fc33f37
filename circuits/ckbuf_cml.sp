* ckbuf_cml: 8 GHz clock receiver
.subckt ckbuf_cml inp inn outp outn ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Termination
Rtermp inp tap {50*rscale} $ half of the 100 ohm differential termination
Rtermn inn tap {50*rscale} $ as Rtermp
Ctap tap vss {1p*cscale} $ 50 ps with the legs in parallel, so the tap follows the source common mode and holds at 8 GHz

* Loads
Rloadp vdd outp {210*rscale} $ 150 tail fins x 10 uA x 210 ohm gives the 0.45 VDD swing
Rloadn vdd outn {210*rscale} $ as Rloadp

* Input pair
Ninp outn inp tail vss nmos_slvt l=20n nfin=150 asej={aj(150)} adej={aj(150)} psej={pj(150)} pdej={pj(150)} $ 5 uA a fin at balance keeps the tail in saturation at ss
Ninn outp inn tail vss nmos_slvt l=20n nfin=150 asej={aj(150)} adej={aj(150)} psej={pj(150)} pdej={pj(150)} $ as Ninp

* Tail
Ntail tail ncml vss vss nmos_slvt l=20n nfin=150 asej={aj(150)} adej={aj(150)} psej={pj(150)} pdej={pj(150)} $ 1.5 mA gives 7 ps trunk edges into the samplers and the divider

* Local wiring
Cwtap tap vss {0.15f*cscale*wirescale}
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
Cwtail tail vss {0.15f*cscale*wirescale}
.ends ckbuf_cml
