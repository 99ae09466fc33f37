* cq_replica: clock-to-Q replica delay buffer
.subckt cq_replica inp inn outp outn ncml vdd vss size=1
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Hold the read switch on
Nreadtail readtail ncml vss vss nmos_slvt l=20n nfin={12*size} asej={aj(12*size)} adej={aj(12*size)} psej={pj(12*size)} pdej={pj(12*size)} $ I_read of the coupled latch
Nreadclock read vdd readtail vss nmos_lvt l=20n nfin={192*size} asej={aj(192*size)} adej={aj(192*size)} psej={pj(192*size)} pdej={pj(192*size)} $ held on, so its size loads no clock, and its 8 mV drop leaves the tail its headroom at ss_low_rc

* Read the input as a latch in read mode
Rlatchp vdd latchp {2.917k/size*rscale} $ 0.5 VDD at I_read steers the buffer's large pair and keeps the buffer tail above saturation
Rlatchn vdd latchn {2.917k/size*rscale} $ matches its partner
Nreadp latchn inp read vss nmos_slvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ 2.5 uA a fin keeps the tail in saturation with the chain's common mode at 0.71 VDD at ss_low_rc, three times the first lane's load on the chain
Nreadn latchp inn read vss nmos_slvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ matches its partner

* Load the latch with an idle hold pair
* Size the idle hold pair for the delay. Its load brings the replica to within about 1.5 ps of the sampler's clock-to-Q, which the fast buffer alone would undercut by about 4 ps.
Nholdp latchn latchp hold vss nmos_slvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ sets the delay
Nholdn latchp latchn hold vss nmos_slvt l=20n nfin={24*size} asej={aj(24*size)} adej={aj(24*size)} psej={pj(24*size)} pdej={pj(24*size)} $ matches its partner
Nholdclock hold vss vss vss nmos_lvt l=20n nfin={16*size} asej={aj(16*size)} adej={aj(16*size)} psej={pj(16*size)} pdej={pj(16*size)} $ hold switch of the sampler's latch, held off

* Drive the 4 GHz trunk
* The trunk carries the clock pins of six 4 GHz stages, and its edge settles as the load resistor times that charge. The buffer therefore runs at 56/12 of I_read on a low resistance.
Nbuffertail buffer ncml vss vss nmos_slvt l=20n nfin={56*size} asej={aj(56*size)} adej={aj(56*size)} psej={pj(56*size)} pdej={pj(56*size)} $ 2.8 mA at size 5 holds the 20% to 80% edge under 15 ps at ss
Nbufferp outn latchp buffer vss nmos_slvt l=20n nfin={64*size} asej={aj(64*size)} adej={aj(64*size)} psej={pj(64*size)} pdej={pj(64*size)} $ 4.4 uA a fin at balance, which the latch steers fully and which keeps the tail in saturation at ss_low_rc
Nbuffern outp latchn buffer vss nmos_slvt l=20n nfin={64*size} asej={aj(64*size)} adej={aj(64*size)} psej={pj(64*size)} pdej={pj(64*size)} $ matches its partner
Rbufferp vdd outp {0.6625k/size*rscale} $ 0.53 VDD, which leaves 0.49 VDD on the trunk at ss_low_rc
Rbuffern vdd outn {0.6625k/size*rscale} $ matches its partner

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
