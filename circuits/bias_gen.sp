* bias_gen: iref mirror and replica-bias loop
.subckt bias_gen iref nbias ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Mirror iref through a cascode
* Rshift lifts the cascode gate by iref x Rshift, which holds the mirror drain
* at 0.2 V, the drain voltage of the tails that nbias feeds.
Rshift iref nbias {6.9k*rscale} $ puts refdrain at 0.2 V at tt
Ncascode nbias iref refdrain vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 5 uA a fin keeps iref low for the bandgap's headroom
Nmirror refdrain nbias vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 10 uA a fin, the density of every nbias tail
Cnbias nbias vss {200f*cscale} $ holds nbias against the kick of 100 switching fins

* Bias the amplifier tail
Npbias pbias nbias vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ about 40 uA from nbias
Npdiode pbias pbias vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 10 uA a fin
Nptail tail pbias vdd vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ three times the diode, about 105 uA at its lower drain voltage

* Divide VDD for the reference
Rtop vdd reference {50k*rscale} $ 70 kohm in all keeps the divider at 10 uA
Rbottom reference vss {20k*rscale} $ 2/7 of the string

* Replicate a loaded tail
* Five fins at I_u drop I_u x 50 kohm x rscale, which is 5/7 VDD exactly when
* I_u x 1 kohm x rscale is VDD / 70.
Rreplica vdd replica {10k*rscale} $ 50 kohm over five fins
Nreplica replica ncml vss vss nmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)} $ five fins average the unit and keep the load at 10 kohm

* Compare replica and reference
* The inputs sit at 0.2 V, too low for an NMOS pair. The replica drives the
* diode side, so a rising replica drain raises ncml.
Npplus mirror replica tail vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ 4.4 uA a fin for a high gm/Id and a low source
Npminus ncml reference tail vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ matches the plus side
Nmdiode mirror mirror vss vss nmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)} $ 10.6 uA a fin puts the diode at the ncml level, which cancels the systematic offset
Nmout ncml mirror vss vss nmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)} $ matches the diode
Cncml ncml vss {500f*cscale} $ sets the dominant pole and holds ncml against the tails' kick

* Add local wiring
Cwnbias nbias vss {0.15f*cscale*wirescale}
Cwncml ncml vss {0.15f*cscale*wirescale}
Cwrefdrain refdrain vss {0.15f*cscale*wirescale}
Cwpbias pbias vss {0.15f*cscale*wirescale}
Cwtail tail vss {0.15f*cscale*wirescale}
Cwreference reference vss {0.15f*cscale*wirescale}
Cwreplica replica vss {0.15f*cscale*wirescale}
Cwmirror mirror vss {0.15f*cscale*wirescale}
.ends bias_gen
