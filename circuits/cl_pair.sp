* cl_pair: coupled latch pair
.subckt cl_pair dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss size=1 holdfins=8
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Steer I_read to the reading latch
* Make the clock switches nmos_lvt. An off nmos_slvt switch leaks about a tenth of I_read into the holding latch's read pair, and a full-swing input then overturns the held bit.
Nreadtail readtail ncml vss vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ I_read = I_up + alpha, 120 uA
Nreadclocka reada ckp readtail vss nmos_lvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ 5 uA a fin, a triode drop near 40 mV at the ss_low_rc density
Nreadclockb readb ckn readtail vss nmos_lvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ matches the A switch

* Steer I_hold to the holding latch
* Give the 4 GHz stages holdfins=12, so that I_hold equals I_read. Under the replica's clock at 105 C their off read switch leaks about a tenth of a hold source of 8 fins into the holding latch.
Nholdtail holdtail ncml vss vss nmos_slvt l=20n nfin={holdfins*size} asej={aj(holdfins*size)} adej={aj(holdfins*size)} psej={pj(holdfins*size)} pdej={pj(holdfins*size)} $ I_hold = I_up - alpha, 80 uA at 8 fins, and I_read itself at 12 fins
Nholdclockb holdb ckp holdtail vss nmos_lvt l=20n nfin={2*holdfins*size} asej={aj(2*holdfins*size)} adej={aj(2*holdfins*size)} psej={pj(2*holdfins*size)} pdej={pj(2*holdfins*size)} $ two fins a tail fin halve the drop that held the tail in triode at ss_low_rc
Nholdclocka holda ckn holdtail vss nmos_lvt l=20n nfin={2*holdfins*size} asej={aj(2*holdfins*size)} adej={aj(2*holdfins*size)} psej={pj(2*holdfins*size)} pdej={pj(2*holdfins*size)} $ matches the B switch

* Read and hold in latch A
* Size the switches and pairs for the current density of ss_low_rc, where ncml carries 1.35 times the ss current. Wide switches and low-density pairs lift the common sources until every tail keeps 20 mV above saturation there.
Rlatchap vdd latchap {2.625k/size*rscale} $ 0.315 V at I_read, 0.21 V at an 80 uA I_hold
Rlatchan vdd latchan {2.625k/size*rscale} $ matches its partner
Nreadap latchan dap reada vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ 1.9 uA a fin lifts the source enough for the tail at ss_low_rc
Nreadan latchap dan reada vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ matches its partner
Nholdap latchan latchap holda vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ low density lifts the hold source for the tail and keeps the hold loop gain high against the switch leak
Nholdan latchap latchan holda vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ matches its partner

* Read and hold in latch B
Rlatchbp vdd latchbp {2.625k/size*rscale} $ as latch A
Rlatchbn vdd latchbn {2.625k/size*rscale} $ as latch A
Nreadbp latchbn dbp readb vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ as latch A
Nreadbn latchbp dbn readb vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ as latch A
Nholdbp latchbn latchbp holdb vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ as latch A
Nholdbn latchbp latchbn holdb vss nmos_slvt l=20n nfin={32*size} asej={aj(32*size)} adej={aj(32*size)} psej={pj(32*size)} pdej={pj(32*size)} $ as latch A

* Buffer latch A
Nbuffertaila buffera ncml vss vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ two thirds of I_read restores full swing in hold and drives the next 32-fin read pair within a 62.5 ps bit
Nbufferap qan latchap buffera vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ 5 uA a fin at balance keeps the tail in saturation at ss_low_rc and steers fully on the 0.21 V hold swing
Nbufferan qap latchan buffera vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ matches its partner
Rbufferap vdd qap {3.9375k/size*rscale} $ CML swing of 0.45 VDD at 8 tail fins
Rbufferan vdd qan {3.9375k/size*rscale} $ matches its partner

* Buffer latch B
Nbuffertailb bufferb ncml vss vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as buffer A
Nbufferbp qbn latchbp bufferb vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as buffer A
Nbufferbn qbp latchbn bufferb vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as buffer A
Rbufferbp vdd qbp {3.9375k/size*rscale} $ as buffer A
Rbufferbn vdd qbn {3.9375k/size*rscale} $ as buffer A

* Load the local wiring
Cwirereadtail readtail vss {0.15f*cscale*wirescale}
Cwirereada reada vss {0.15f*cscale*wirescale}
Cwirereadb readb vss {0.15f*cscale*wirescale}
Cwireholdtail holdtail vss {0.15f*cscale*wirescale}
Cwireholda holda vss {0.15f*cscale*wirescale}
Cwireholdb holdb vss {0.15f*cscale*wirescale}
Cwirelatchap latchap vss {0.15f*cscale*wirescale}
Cwirelatchan latchan vss {0.15f*cscale*wirescale}
Cwirelatchbp latchbp vss {0.15f*cscale*wirescale}
Cwirelatchbn latchbn vss {0.15f*cscale*wirescale}
Cwirebuffera buffera vss {0.15f*cscale*wirescale}
Cwirebufferb bufferb vss {0.15f*cscale*wirescale}
Cwireqap qap vss {0.15f*cscale*wirescale}
Cwireqan qan vss {0.15f*cscale*wirescale}
Cwireqbp qbp vss {0.15f*cscale*wirescale}
Cwireqbn qbn vss {0.15f*cscale*wirescale}
.ends cl_pair
