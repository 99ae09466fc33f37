* cq_replica: clock-to-Q replica delay buffer
.subckt cq_replica inp inn outp outn ncml vdd vss size=1
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Hold the read switch on
Nreadtail readtail ncml vss vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ I_read of the coupled latch
Nreadclock read vdd readtail vss nmos_lvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ read switch of the coupled latch, gate at the clock high level

* Read the input as a latch in read mode
Rlatchp vdd latchp {2.625k/size*rscale} $ latch load of the coupled latch
Rlatchn vdd latchn {2.625k/size*rscale} $ matches its partner
Nreadp latchn inp read vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ read pair of the coupled latch
Nreadn latchp inn read vss nmos_slvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ matches its partner

* Load the latch with an idle hold pair
Nholdp latchn latchp hold vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ gate and drain load of the hold pair
Nholdn latchp latchn hold vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ matches its partner
Nholdclock hold vss vss vss nmos_lvt l=20n nfin={8*size} asej={aj(8*size)} adej={aj(8*size)} psej={pj(8*size)} pdej={pj(8*size)} $ hold switch of the coupled latch, held off

* Buffer the latch
* Build the buffer at twice the latch's scale, because it drives the whole 4 GHz clock trunk while the latch drives only the buffer.
Nbuffertail buffer ncml vss vss nmos_slvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ twice the inserted buffer of the coupled latch
Nbufferp outn latchp buffer vss nmos_slvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ same density as the inserted buffer
Nbuffern outp latchn buffer vss nmos_slvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ matches its partner
Rbufferp vdd outp {1.3125k/size*rscale} $ CML swing of 0.45 VDD
Rbuffern vdd outn {1.3125k/size*rscale} $ matches its partner

* Load the local wiring
Cwirereadtail readtail vss {0.15f*cscale*wirescale}
Cwireread read vss {0.15f*cscale*wirescale}
Cwirelatchp latchp vss {0.15f*cscale*wirescale}
Cwirelatchn latchn vss {0.15f*cscale*wirescale}
Cwirehold hold vss {0.15f*cscale*wirescale}
Cwirebuffer buffer vss {0.15f*cscale*wirescale}
Cwireoutp outp vss {0.15f*cscale*wirescale}
Cwireoutn outn vss {0.15f*cscale*wirescale}
.ends cq_replica
