* ctle: source-degenerated CML equalizer
.subckt ctle inp inn outp outn code0 code1 code2 ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Resistor loads
Rloadp vdd outp {255*rscale} $ 0.75 mA drops 0.19 V for a 0.51 V output common mode
Rloadn vdd outn {255*rscale} $ matches Rloadp

* Input pair
Ninp outn inp srcp vss nmos_slvt l=20n nfin=600 asej={aj(600)} adej={aj(600)} psej={pj(600)} pdej={pj(600)} $ 1.2 uA a fin gives gm/Id near 26 and lifts the sources to 0.22 V
Ninn outp inn srcn vss nmos_slvt l=20n nfin=600 asej={aj(600)} adej={aj(600)} psej={pj(600)} pdej={pj(600)} $ matches Ninp

* Split tails
Ntailp srcp ncml vss vss nmos_slvt l=20n nfin=75 asej={aj(75)} adej={aj(75)} psej={pj(75)} pdej={pj(75)} $ 0.75 mA a side at 10 uA a fin
Ntailn srcn ncml vss vss nmos_slvt l=20n nfin=75 asej={aj(75)} adej={aj(75)} psej={pj(75)} pdej={pj(75)} $ matches Ntailp

* Degeneration
Rdegen srcp srcn {360*rscale} $ gm RS / 2 near 3.3 keeps the outer PAM4 levels linear and leaves room to boost

* Capacitor bank
* Each switch sits between two capacitors of twice the bit value, with both ends
* pulled to vss, so that one switch per bit gets the full gate drive.
Cbit0p srcp bit0p {80f*cscale} $ 40 fF between the sources
Cbit0n bit0n srcn {80f*cscale} $ matches Cbit0p
Nsw0 bit0p code0 bit0n vss nmos_slvt l=20n nfin=45 asej={aj(45)} adej={aj(45)} psej={pj(45)} pdej={pj(45)} $ 110 ohm, 4.4 ps with its 40 fF
Rpull0p bit0p vss {20k*rscale} $ loads each source by 20 kohm at least
Rpull0n bit0n vss {20k*rscale} $ matches Rpull0p

Cbit1p srcp bit1p {160f*cscale} $ twice bit 0
Cbit1n bit1n srcn {160f*cscale} $ matches Cbit1p
Nsw1 bit1p code1 bit1n vss nmos_slvt l=20n nfin=90 asej={aj(90)} adej={aj(90)} psej={pj(90)} pdej={pj(90)} $ twice bit 0
Rpull1p bit1p vss {20k*rscale} $ as bit 0
Rpull1n bit1n vss {20k*rscale} $ as bit 0

Cbit2p srcp bit2p {320f*cscale} $ twice bit 1
Cbit2n bit2n srcn {320f*cscale} $ matches Cbit2p
Nsw2 bit2p code2 bit2n vss nmos_slvt l=20n nfin=180 asej={aj(180)} adej={aj(180)} psej={pj(180)} pdej={pj(180)} $ twice bit 1
Rpull2p bit2p vss {20k*rscale} $ as bit 0
Rpull2n bit2n vss {20k*rscale} $ as bit 0

* Local wiring
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
Cwsrcp srcp vss {0.15f*cscale*wirescale}
Cwsrcn srcn vss {0.15f*cscale*wirescale}
Cwbit0p bit0p vss {0.15f*cscale*wirescale}
Cwbit0n bit0n vss {0.15f*cscale*wirescale}
Cwbit1p bit1p vss {0.15f*cscale*wirescale}
Cwbit1n bit1n vss {0.15f*cscale*wirescale}
Cwbit2p bit2p vss {0.15f*cscale*wirescale}
Cwbit2n bit2n vss {0.15f*cscale*wirescale}
.ends ctle
