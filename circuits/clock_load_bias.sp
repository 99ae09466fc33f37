* clock_load_bias: swing replica for the clock path's loads
.subckt clock_load_bias nbias pload vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Divide VDD for the reference
Rtop vdd reference {49.3k*rscale} $ 10 uA at tt, and the ratio alone sets the level
Rbottom reference vss {20.7k*rscale} $ puts the reference at 0.296 VDD

* Replicate one cml_buf unit with its input fully on
Rload vdd replica {15.6k*rscale} $ the unit's resistor
Nload replica pload vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ the unit's PMOS
Npair replica vdd common vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ the unit's input device with its gate at the high level
Ntail common nbias vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ the unit's tail at the same drain voltage

* Bias the PMOS sources from nbias
Nsink sourcegate nbias vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 20 uA
Nsourcediode sourcegate sourcegate vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ 0.6 uA a fin keeps the saturation voltage of every PMOS source low

* Copy the nbias threshold
Nthreshold threshold sourcegate vdd vdd pmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 10 uA
Ncopy threshold threshold vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 10 uA a fin, the density of every nbias tail

* Mix the replica's low level with the threshold
* The loop holds 0.381 x replica + 0.244 x threshold at the reference, so the swing is 0.224 VDD + 0.640 x threshold. The threshold part widens the swing where the devices are slow and narrows it where they are fast and their capacitance is high, which flattens the chain delay over the corners.
Rreplica replica sense {1.26meg*rscale} $ draws under 0.1 uA from the replica
Rthreshold threshold sense {1.97meg*rscale} $ sets the threshold's weight
Rground sense vss {1.28meg*rscale} $ brings sense down to the reference

* Compare the mix with the reference
* The inputs sit near 0.2 V, too low for an NMOS pair above an nbias tail, so the pair is PMOS.
Npairtail pairsource sourcegate vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ 20 uA
Nplus mirror reference pairsource vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 1.25 uA a fin keeps the source low enough for the tail
Nminus steer sense pairsource vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches Nplus
Nmirror mirror mirror vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 1.25 uA a fin keeps the pair's drains low
Noutput steer mirror vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches Nmirror

* Drive the load gate
* A rising replica lowers steer and raises pload, which weakens the PMOS loads. Rbleed gives pload a resistive path to vss. Without it the operating point of the whole clock path failed at ff, because Newton steps on this high-impedance node ran away.
Nsource pload sourcegate vdd vdd pmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 10 uA
Nsteer pload steer vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ the mirror's density, so steer rests at the mirror's level
Rbleed pload vss {300k*rscale} $ 1 to 2 uA, a tenth of Nsource
Cpload pload vss {2p*cscale} $ sets the dominant pole and holds pload against the loads' kick

* Load the local wiring
Cwreference reference vss {0.15f*cscale*wirescale}
Cwreplica replica vss {0.15f*cscale*wirescale}
Cwcommon common vss {0.15f*cscale*wirescale}
Cwsourcegate sourcegate vss {0.15f*cscale*wirescale}
Cwthreshold threshold vss {0.15f*cscale*wirescale}
Cwsense sense vss {0.15f*cscale*wirescale}
Cwpairsource pairsource vss {0.15f*cscale*wirescale}
Cwmirror mirror vss {0.15f*cscale*wirescale}
Cwsteer steer vss {0.15f*cscale*wirescale}
Cwpload pload vss {0.15f*cscale*wirescale}
.ends clock_load_bias
