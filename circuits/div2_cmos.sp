* div2_cmos: CMOS divide-by-2 with the clk_2g drivers
.subckt div2_cmos ckin clk2 clk2b vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Buffer the 4 GHz clock
Nclockn ckn ckin vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ light load on the converter output
Nclockp ckn ckin vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS
Nclockpn ckp ckn vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ drives four 1-fin clock gates
Nclockpp ckp ckn vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS

* Read the feedback while ckin is low
Nmasterpassn back ckn master vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum pass gate, the loop has a whole 4 GHz period
Nmasterpassp back ckp master vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ passes the high level the NMOS cannot
Nmasteroutn masterq master vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum, drives one pass gate and the keeper
Nmasteroutp masterq master vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum, a 1-fin PMOS is fast enough here
Nmastergaten master ckp masterdown vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ off while the latch reads, so the keeper never fights the pass gate
Nmasterkeepn masterdown masterq vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum keeper
Nmastergatep master ckn masterup vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ same role as the NMOS clock device
Nmasterkeepp masterup masterq vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum keeper

* Toggle at the rising edge of ckin
Nslavepassn masterq ckp slave vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in the master
Nslavepassp masterq ckn slave vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in the master
Nslaveoutn slaveq slave vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum, drives the feedback inverter and the keeper
Nslaveoutp slaveq slave vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum, as in the master
Nslavegaten slave ckn slavedown vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in the master
Nslavekeepn slavedown slaveq vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in the master
Nslavegatep slave ckp slaveup vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in the master
Nslavekeepp slaveup slaveq vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in the master

* Invert the state for the master
Nbackn back slaveq vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ feeds the master and both drivers
Nbackp back slaveq vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS

* Drive clk_2g
Nmiddlen middle back vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ a third of the final stage
Nmiddlep middle back vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)} $ 1.25 times the NMOS for equal edges
Nfinaln clk2 middle vss vss nmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ drives about 18 fF of clk_2g with 18 ps edges
Nfinalp clk2 middle vdd vdd pmos_slvt l=20n nfin=15 asej={aj(15)} adej={aj(15)} psej={pj(15)} pdej={pj(15)} $ 1.25 times the NMOS for equal edges

* Drive the complement
Ncomplementn clk2b back vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ clk2b carries only its wire
Ncomplementp clk2b back vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS

* Load each net with its wire
Cwckn ckn vss {0.15f*cscale*wirescale}
Cwckp ckp vss {0.15f*cscale*wirescale}
Cwmaster master vss {0.15f*cscale*wirescale}
Cwmasterq masterq vss {0.15f*cscale*wirescale}
Cwmasterup masterup vss {0.15f*cscale*wirescale}
Cwmasterdown masterdown vss {0.15f*cscale*wirescale}
Cwslave slave vss {0.15f*cscale*wirescale}
Cwslaveq slaveq vss {0.15f*cscale*wirescale}
Cwslaveup slaveup vss {0.15f*cscale*wirescale}
Cwslavedown slavedown vss {0.15f*cscale*wirescale}
Cwback back vss {0.15f*cscale*wirescale}
Cwmiddle middle vss {0.15f*cscale*wirescale}
Cwclk2 clk2 vss {0.15f*cscale*wirescale}
Cwclk2b clk2b vss {0.15f*cscale*wirescale}
.ends div2_cmos
