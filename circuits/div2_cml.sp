* div2_cml: static divide-by-2
.subckt div2_cml ckp ckn ip in qp qn ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Latch A reads the inverted Q while ckp is high
Rloadap vdd ip {3.15k*rscale} $ 10 tail fins x 10 uA x 3.15 kohm gives the 0.45 VDD swing
Rloadan vdd in {3.15k*rscale} $ as Rloadap
Nreadap in qn readsa vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ 2.5 uA a fin at balance leaves the tail its headroom
Nreadan ip qp readsa vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ as Nreadap
Nholdap in ip holdsa vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ 1.5 times the read pair, so the latch holds through a small clock
Nholdan ip in holdsa vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nholdap
Nclockreada readsa ckp taila vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ drops about 30 mV in triode when on
Nclockholda holdsa ckn taila vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nclockreada
Ntaila taila ncml vss vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ 100 uA puts the self-oscillation near 12 GHz, so an 8 GHz clock of 0.06 V still divides

* Latch B reads I while ckp is low
Rloadbp vdd qp {3.15k*rscale} $ as Rloadap
Rloadbn vdd qn {3.15k*rscale} $ as Rloadap
Nreadbp qn ip readsb vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ as Nreadap
Nreadbn qp in readsb vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ as Nreadap
Nholdbp qn qp holdsb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nholdap
Nholdbn qp qn holdsb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nholdap
Nclockreadb readsb ckn tailb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nclockreada
Nclockholdb holdsb ckp tailb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nclockreada
Ntailb tailb ncml vss vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ as Ntaila

* Local wiring
Cwip ip vss {0.15f*cscale*wirescale}
Cwin in vss {0.15f*cscale*wirescale}
Cwqp qp vss {0.15f*cscale*wirescale}
Cwqn qn vss {0.15f*cscale*wirescale}
Cwreadsa readsa vss {0.15f*cscale*wirescale}
Cwholdsa holdsa vss {0.15f*cscale*wirescale}
Cwtaila taila vss {0.15f*cscale*wirescale}
Cwreadsb readsb vss {0.15f*cscale*wirescale}
Cwholdsb holdsb vss {0.15f*cscale*wirescale}
Cwtailb tailb vss {0.15f*cscale*wirescale}
.ends div2_cml
