* ctle: source-degenerated CML equalizer
.subckt ctle inp inn outp outn code0 code1 code2 ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Resistor loads
Rloadp vdd outp {210*rscale} $ 0.75 mA drops 0.16 V, and the higher common mode keeps the high-side pair saturated on the outer levels at ss
Rloadn vdd outn {210*rscale} $ matches Rloadp

* Input pair
Ninp outn inp srcp vss nmos_slvt l=20n nfin=600 asej={aj(600)} adej={aj(600)} psej={pj(600)} pdej={pj(600)} $ 1.2 uA a fin gives gm/Id near 26 and lifts the sources to 0.22 V
Ninn outp inn srcn vss nmos_slvt l=20n nfin=600 asej={aj(600)} adej={aj(600)} psej={pj(600)} pdej={pj(600)} $ matches Ninp

* Tail bias at a low density
* The tails run at about a fifth of the ncml density, because at ncml's own density
* their saturation voltage reaches 0.19 V at ss with passives 15% low, more than
* the low-side source keeps on the outer PAM4 levels. A PMOS mirror copies eight
* ncml units into a diode at the tails' density.
Nreference referencedrain ncml vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ eight ncml units, because fewer would raise the tails' mismatch and more would cost current
Nmirrordiode referencedrain referencedrain vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 10 uA a fin; the reference drain sits at 0.25 to 0.38 V, above its saturation voltage
Nmirrorout tailbias referencedrain vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches Nmirrordiode
Ntaildiode tailbias tailbias vss vss nmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)} $ the tails' density; 48 fins hold its share of the tail current's mismatch to 3.5% sigma
Ctailbias tailbias vss {200f*cscale} $ holds tailbias against the source swing coupled through the tails' gate-drain capacitance

* Split tails
Ntailp srcp tailbias vss vss nmos_slvt l=20n nfin=400 asej={aj(400)} adej={aj(400)} psej={pj(400)} pdej={pj(400)} $ 0.75 mA a side at tt, 13% above the fin ratio because the reference and mirror drains sit above their diodes
Ntailn srcn tailbias vss vss nmos_slvt l=20n nfin=400 asej={aj(400)} adej={aj(400)} psej={pj(400)} pdej={pj(400)} $ matches Ntailp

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
Cwreferencedrain referencedrain vss {0.15f*cscale*wirescale}
Cwtailbias tailbias vss {0.15f*cscale*wirescale}
.ends ctle
