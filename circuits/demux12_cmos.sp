* demux12_cmos: static CMOS 1:2
.subckt demux12_cmos d clk qeven qodd vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Buffer the clock locally
Nclockn ckn clk vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ keeps each of the twelve loads on clk_2g near 0.15 fF of gate
Nclockp ckn clk vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS
Nclockpn ckp ckn vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ drives ten 1-fin clock gates
Nclockpp ckp ckn vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS

* Sample even bits at the rising edge
Neven1passn d ckn even1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum pass gate, ample at 2 GHz
Neven1passp d ckp even1 vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ passes the high level the NMOS cannot
Neven1outn even1q even1 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum, drives one pass gate and the keeper
Neven1outp even1q even1 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum, a 1-fin PMOS is fast enough here
Neven1gaten even1 ckp even1down vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ off while the latch reads, so the keeper never fights the pass gate
Neven1keepn even1down even1q vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum keeper
Neven1gatep even1 ckn even1up vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ same role as the NMOS clock device
Neven1keepp even1up even1q vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ minimum keeper

* Hold them through the low phase
Neven2passn even1q ckp even2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2passp even1q ckn even2 vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2outn even2q even2 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2outp even2q even2 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2gaten even2 ckn even2down vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2keepn even2down even2q vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2gatep even2 ckp even2up vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven2keepp even2up even2q vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1

* Release them after the falling edge
Neven3passn even2q ckn even3 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3passp even2q ckp even3 vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3outn even3q even3 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3outp even3q even3 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3gaten even3 ckp even3down vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3keepn even3down even3q vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3gatep even3 ckn even3up vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Neven3keepp even3up even3q vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nevenoutn qeven even3q vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ drives qeven, the capture flop's 3-fin input and its wire
Nevenoutp qeven even3q vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS

* Sample odd bits at the falling edge
Nodd1passn d ckp odd1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1passp d ckn odd1 vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1outn odd1q odd1 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1outp odd1q odd1 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1gaten odd1 ckn odd1down vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1keepn odd1down odd1q vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1gatep odd1 ckp odd1up vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd1keepp odd1up odd1q vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1

* Release odd bits with the even ones
Nodd2passn odd1q ckn odd2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd2passp odd1q ckp odd2 vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd2outn qodd odd2 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ drives qodd, the capture flop's 3-fin input and its wire
Nodd2outp qodd odd2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ same as the NMOS, as at qeven
Nodd2gaten odd2 ckp odd2down vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd2keepn odd2down qodd vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd2gatep odd2 ckn odd2up vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1
Nodd2keepp odd2up qodd vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ as in even1

* Load each net with its wire
Cwckn ckn vss {0.15f*cscale*wirescale}
Cwckp ckp vss {0.15f*cscale*wirescale}
Cweven1 even1 vss {0.15f*cscale*wirescale}
Cweven1q even1q vss {0.15f*cscale*wirescale}
Cweven1up even1up vss {0.15f*cscale*wirescale}
Cweven1down even1down vss {0.15f*cscale*wirescale}
Cweven2 even2 vss {0.15f*cscale*wirescale}
Cweven2q even2q vss {0.15f*cscale*wirescale}
Cweven2up even2up vss {0.15f*cscale*wirescale}
Cweven2down even2down vss {0.15f*cscale*wirescale}
Cweven3 even3 vss {0.15f*cscale*wirescale}
Cweven3q even3q vss {0.15f*cscale*wirescale}
Cweven3up even3up vss {0.15f*cscale*wirescale}
Cweven3down even3down vss {0.15f*cscale*wirescale}
Cwqeven qeven vss {0.15f*cscale*wirescale}
Cwodd1 odd1 vss {0.15f*cscale*wirescale}
Cwodd1q odd1q vss {0.15f*cscale*wirescale}
Cwodd1up odd1up vss {0.15f*cscale*wirescale}
Cwodd1down odd1down vss {0.15f*cscale*wirescale}
Cwodd2 odd2 vss {0.15f*cscale*wirescale}
Cwqodd qodd vss {0.15f*cscale*wirescale}
Cwodd2up odd2up vss {0.15f*cscale*wirescale}
Cwodd2down odd2down vss {0.15f*cscale*wirescale}
.ends demux12_cmos
