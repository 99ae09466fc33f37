* ckbuf_cml: 8 GHz clock receiver on swing-held loads
.subckt ckbuf_cml inp inn outp outn nbias pload vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Termination
Rtermp inp tap {50*rscale} $ half of the 100 ohm differential termination
Rtermn inn tap {50*rscale} $ as Rtermp
Ctap tap vss {1p*cscale} $ 50 ps with the legs in parallel, so the tap follows the source common mode and holds at 8 GHz

* Loads
* Each load is fifty cml_buf unit loads, so clock_load_bias holds the trunk swing with the chain's.
Rloadp vdd outp {312*rscale} $ fifty unit resistors
Rloadn vdd outn {312*rscale} $ as Rloadp
Nloadp outp pload vdd vdd pmos_slvt l=20n nfin=100 asej={aj(100)} adej={aj(100)} psej={pj(100)} pdej={pj(100)} $ fifty unit PMOS loads
Nloadn outn pload vdd vdd pmos_slvt l=20n nfin=100 asej={aj(100)} adej={aj(100)} psej={pj(100)} pdej={pj(100)} $ as Nloadp

* Input pair
Ninp outn inp tail vss nmos_slvt l=20n nfin=180 asej={aj(180)} adej={aj(180)} psej={pj(180)} pdej={pj(180)} $ 4.2 uA a fin at balance keeps the tail in saturation at ss
Ninn outp inn tail vss nmos_slvt l=20n nfin=180 asej={aj(180)} adej={aj(180)} psej={pj(180)} pdej={pj(180)} $ as Ninp

* Tail
Ntail tail nbias vss vss nmos_slvt l=20n nfin=150 asej={aj(150)} adej={aj(150)} psej={pj(150)} pdej={pj(150)} $ fifty cml_buf units, 1.5 mA from nbias for sharp trunk edges into the samplers and the divider

* Local wiring
Cwtap tap vss {0.15f*cscale*wirescale}
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
Cwtail tail vss {0.15f*cscale*wirescale}
.ends ckbuf_cml
