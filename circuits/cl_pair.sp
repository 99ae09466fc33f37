* cl_pair: coupled latch pair
.subckt cl_pair dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss size=1 holdfins=8
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Steer I_read to the reading latch
* Make the clock switches nmos_lvt. An off nmos_slvt switch leaks about a tenth of I_read into the holding latch's read pair, and a full-swing input then overturns the held bit.
Nreadtail readtail ncml vss vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ I_read = I_up + alpha, 120 uA
Nreadclocka reada ckp readtail vss nmos_lvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ triode drop near 60 mV leaves the tail its headroom
Nreadclockb readb ckn readtail vss nmos_lvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ matches the A switch

* Steer I_hold to the holding latch
* Give the 4 GHz stages holdfins=12, so that I_hold equals I_read. Under the replica's clock at 105 C their off read switch leaks about a tenth of a hold source of 8 fins into the holding latch.
Nholdtail holdtail ncml vss vss nmos_slvt l=20n nfin={holdfins*size} asej={aj(holdfins*size)} adej={aj(holdfins*size)} psej={pj(holdfins*size)} pdej={pj(holdfins*size)} $ I_hold = I_up - alpha, 80 uA at 8 fins, and I_read itself at 12 fins
Nholdclockb holdb ckp holdtail vss nmos_lvt l=20n nfin={holdfins*size} asej={aj(holdfins*size)} adej={aj(holdfins*size)} psej={pj(holdfins*size)} pdej={pj(holdfins*size)} $ one fin per tail fin keeps the drop near 0.1 V at either I_hold, which the higher hold source affords
Nholdclocka holda ckn holdtail vss nmos_lvt l=20n nfin={holdfins*size} asej={aj(holdfins*size)} adej={aj(holdfins*size)} psej={pj(holdfins*size)} pdej={pj(holdfins*size)} $ matches the B switch

* Read and hold in latch A
Rlatchap vdd latchap {2.625k/size*rscale} $ 0.315 V at I_read, 0.21 V at an 80 uA I_hold
Rlatchan vdd latchan {2.625k/size*rscale} $ matches its partner
Nreadap latchan dap reada vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ 7.5 uA a fin puts the source at 0.24 V at ss
Nreadan latchap dan reada vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ matches its partner
Nholdap latchan latchap holda vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ low density gives a hold loop gain of 1.6 at 8 hold fins and 1.9 at 12 against the switch leak
Nholdan latchap latchan holda vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ matches its partner

* Read and hold in latch B
Rlatchbp vdd latchbp {2.625k/size*rscale} $ as latch A
Rlatchbn vdd latchbn {2.625k/size*rscale} $ as latch A
Nreadbp latchbn dbp readb vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as latch A
Nreadbn latchbp dbn readb vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as latch A
Nholdbp latchbn latchbp holdb vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ as latch A
Nholdbn latchbp latchbn holdb vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ as latch A

* Buffer latch A
Nbuffertaila buffera ncml vss vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ as much as I_read, restores full swing in hold
Nbufferap qan latchap buffera vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ steers most of its tail on the smallest hold swing, 0.21 V
Nbufferan qap latchan buffera vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ matches its partner
Rbufferap vdd qap {2.625k/size*rscale} $ CML swing of 0.45 VDD
Rbufferan vdd qan {2.625k/size*rscale} $ matches its partner

* Buffer latch B
Nbuffertailb bufferb ncml vss vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ as buffer A
Nbufferbp qbn latchbp bufferb vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as buffer A
Nbufferbn qbp latchbn bufferb vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ as buffer A
Rbufferbp vdd qbp {2.625k/size*rscale} $ as buffer A
Rbufferbn vdd qbn {2.625k/size*rscale} $ as buffer A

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
