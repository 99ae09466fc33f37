bias_gen bench: unit currents, supply and iref steps, tail kick

.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}
.csparam rscale_value = {rscale}

* Step the supply by 20 mV at 1 ns
* A 1 ohm grid resistance stands for the supply's source impedance.
Vsupply supply 0 pwl(0 {vdd} 1n {vdd} 1.015n {vdd+0.02})
Rsupply supply vdd 1

* Step iref by 10% at 9 ns
* The SoC's bandgap supplies iref. An ideal source with 10 Mohm of output
* resistance and 5 fF of routing stands for it.
Iref vdd iref pwl(0 20u 9n 20u 9.015n 22u)
Rirefout vdd iref 10meg
Cirefwire iref 0 {5f*cscale*wirescale}

* Place the block
Xbias iref nbias ncml vdd 0 bias_gen

* Load with the tails of the slice
* The tails' drains sit at 0.2 V and dip by 50 mV for 60 ps at 19 ns. The dip
* moves every tail at once, the worst case for the kick through gate-drain
* capacitance.
Vtaildrain taildrain 0 pwl(0 0.2 19n 0.2 19.015n 0.15 19.075n 0.15 19.09n 0.2)
Rtaildrain taildrain tails 0.1
Ntaila tails ncml 0 0 nmos_slvt l=20n nfin=500 asej={aj(500)} adej={aj(500)} psej={pj(500)} pdej={pj(500)} $ a third of the 1,500 fins on ncml
Ntailb tails ncml 0 0 nmos_slvt l=20n nfin=500 asej={aj(500)} adej={aj(500)} psej={pj(500)} pdej={pj(500)} $ a third of the 1,500 fins on ncml
Ntailc tails ncml 0 0 nmos_slvt l=20n nfin=500 asej={aj(500)} adej={aj(500)} psej={pj(500)} pdej={pj(500)} $ a third of the 1,500 fins on ncml
Ntaild tails nbias 0 0 nmos_slvt l=20n nfin=100 asej={aj(100)} adej={aj(100)} psej={pj(100)} pdej={pj(100)} $ the 100 fins on nbias

* Add the routing across the slice
* The estimate is 150 um for ncml and 100 um for nbias at 0.2 fF/um.
Cncmlwire ncml 0 {30f*cscale*wirescale}
Cnbiaswire nbias 0 {20f*cscale*wirescale}

* Probe one fin on each net at a clean 0.2 V
Vprobencml probencml 0 0.2
Vprobenbias probenbias 0 0.2
Nprobencml probencml ncml 0 0 nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one fin defines I_u
Nprobenbias probenbias nbias 0 0 nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one fin defines the nbias unit

.control
set noaskquit

* Run the operating point
op
let ncml_unit_ua = -1e6 * i(vprobencml)
let nbias_unit_ua = -1e6 * i(vprobenbias)
let iu_r_over_vdd = ncml_unit_ua * 1e-6 * 1000 * rscale_value / v(vdd)
let ncml_v = v(ncml)
let nbias_v = v(nbias)
let iref_v = v(iref)
let supply_ma = -1000 * i(vsupply)
echo "operating point done"
echo "ncml_unit_ua = $&ncml_unit_ua"
echo "nbias_unit_ua = $&nbias_unit_ua"
echo "iu_r_over_vdd = $&iu_r_over_vdd"
echo "ncml_v = $&ncml_v"
echo "nbias_v = $&nbias_v"
echo "iref_v = $&iref_v"
echo "supply_ma = $&supply_ma"

* Run the transient at a fixed 1 ps step
tran 1p 22n 0 1p
echo "transient done"
let incml = -1e6 * i(vprobencml)
let inbias = -1e6 * i(vprobenbias)

* Mark every measure unfound
* A measure that misses its event keeps its old value, so each starts
* below zero and is checked after the last one.
set measures = ( ncml_before ncml_after ncml_peak nbias_before nbias_after nbias_peak ncml_rest ncml_dip nbias_rest nbias_dip )
foreach name $measures
  let $name = -1
end

* Measure the supply step on the ncml unit
meas tran ncml_before avg incml from=0.5n to=1n
meas tran ncml_after avg incml from=8.5n to=9n
meas tran ncml_peak max incml from=1n to=9n

* Measure the iref step on the nbias unit
meas tran nbias_before avg inbias from=8.5n to=9n
meas tran nbias_after avg inbias from=18.5n to=19n
meas tran nbias_peak max inbias from=9n to=19n

* Measure the tail kick
meas tran ncml_rest avg v(ncml) from=18.5n to=19n
meas tran ncml_dip min v(ncml) from=19n to=22n
meas tran nbias_rest avg v(nbias) from=18.5n to=19n
meas tran nbias_dip min v(nbias) from=19n to=22n

* Check the measures
let missing = 0
foreach name $measures
  let found = $name
  if found < 0
    echo "error: measure $name found no event"
    let missing = missing + 1
  end
end
echo "checked the measures, $&missing missing"

* Find the settling after the supply step
* The unit counts as settled once it stays within 2% of the step from its
* mean over 8.5 to 9 ns.
let ncml_step = ncml_after - ncml_before
let band = 0.02 * abs(ncml_step)
let outside = abs(incml - ncml_after) gt band
let window = (time gt 1n) and (time lt 9n)
let settle_ns = (vecmax(time * outside * window) - 1n) * 1e9
let overshoot_pct = max(0, 100 * (ncml_peak - ncml_after) / ncml_step)
echo "supply step moved the ncml unit from $&ncml_before to $&ncml_after uA"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"

* Find the overshoot after the iref step
let nbias_overshoot_pct = max(0, 100 * (nbias_peak - nbias_after) / (nbias_after - nbias_before))
echo "iref step moved the nbias unit from $&nbias_before to $&nbias_after uA"
echo "nbias_overshoot_pct = $&nbias_overshoot_pct"

* Report the tails' kick
let ncml_kick_mv = 1000 * (ncml_rest - ncml_dip)
let nbias_kick_mv = 1000 * (nbias_rest - nbias_dip)
echo "ncml_kick_mv = $&ncml_kick_mv"
echo "nbias_kick_mv = $&nbias_kick_mv"
.endc
.end
