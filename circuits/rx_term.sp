* rx_term: tapped termination
.subckt rx_term padp padn gatep gaten vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Pad and ESD load
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}

* Tapped 50 ohm legs
Rtopp padp gatep {25*rscale} $ half a leg, so the CTLE gate sees half the pad swing
Rbotp gatep cm {25*rscale}
Rtopn padn gaten {25*rscale}
Rbotn gaten cm {25*rscale}

* Common mode at 0.6 VDD
Rdivtop vdd cm {14k*rscale} $ 35 kohm in all keeps the divider at 20 uA
Rdivbot cm vss {21k*rscale}
Ccm cm vss {2p*cscale} $ holds the centre tap against odd-mode imbalance

* Local wiring
Cwgp gatep vss {0.15f*cscale*wirescale}
Cwgn gaten vss {0.15f*cscale*wirescale}
Cwcm cm vss {0.15f*cscale*wirescale}
.ends rx_term
