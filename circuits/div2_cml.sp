* div2_cml: static divide-by-2 on swing-held loads
.subckt div2_cml ckp ckn ip in qp qn nbias pload vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Latch A reads the inverted Q while ckp is high
* Each load is three cml_buf unit loads, a resistor beside a PMOS, so clock_load_bias sets the swing.
Rloadap vdd ip {5.2k*rscale} $ three unit resistors
Nloadap ip pload vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ three unit PMOS loads
Rloadan vdd in {5.2k*rscale} $ as Rloadap
Nloadan in pload vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ as Nloadap
Nreadap in qn readsa vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ 2.25 uA a fin while reading leaves the tail its headroom
Nreadan ip qp readsa vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ as Nreadap
Nholdap in ip holdsa vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ 1.5 times the read pair, so the latch holds through a small clock
Nholdan ip in holdsa vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nholdap
Nclockreada readsa ckp taila vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ works in triode when on
Nclockholda holdsa ckn taila vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nclockreada
Ntaila taila nbias vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ three cml_buf units, 90 uA from nbias

* Latch B reads I while ckp is low
Rloadbp vdd qp {5.2k*rscale} $ as Rloadap
Nloadbp qp pload vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ as Nloadap
Rloadbn vdd qn {5.2k*rscale} $ as Rloadap
Nloadbn qn pload vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ as Nloadap
Nreadbp qn ip readsb vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ as Nreadap
Nreadbn qp in readsb vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ as Nreadap
Nholdbp qn qp holdsb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nholdap
Nholdbn qp qn holdsb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nholdap
Nclockreadb readsb ckn tailb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nclockreada
Nclockholdb holdsb ckp tailb vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ as Nclockreada
Ntailb tailb nbias vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ as Ntaila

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
