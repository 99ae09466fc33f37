bias_gen bench: unit currents, supply and iref steps, tail kick

.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}
.csparam rscale_value = {rscale}
.csparam cscale_value = {cscale}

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

* Keep each device's Vdsat for the margins
save all @n.xbias.ncascode[vdssat] @n.xbias.nmirror[vdssat] @n.xbias.npbias[vdssat] @n.xbias.npdiode[vdssat] @n.xbias.nptail[vdssat] @n.xbias.nreplica[vdssat] @n.xbias.npplus[vdssat] @n.xbias.npminus[vdssat] @n.xbias.nmdiode[vdssat] @n.xbias.nmout[vdssat]
echo "rscale = $&rscale_value"
echo "cscale = $&cscale_value"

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
set measures = ( ncml_before ncml_after ncml_peak ncml_late vdd_before vdd_after vdd_late nbias_start nbias_before nbias_after nbias_peak ncml_rest ncml_dip nbias_rest nbias_dip )
foreach name $measures
  let $name = -1
end

* Measure the supply step on the ncml unit
meas tran ncml_before avg incml from=0.5n to=1n
meas tran vdd_before avg v(vdd) from=0.5n to=1n
meas tran ncml_after avg incml from=8.5n to=9n
meas tran ncml_peak max incml from=1n to=9n
meas tran vdd_after avg v(vdd) from=8.5n to=9n

* Measure the iref step on the nbias unit
meas tran nbias_start avg inbias from=0.5n to=1n
meas tran nbias_before avg inbias from=8.5n to=9n
meas tran nbias_after avg inbias from=18.5n to=19n
meas tran nbias_peak max inbias from=9n to=19n
meas tran ncml_late avg incml from=18.5n to=19n
meas tran vdd_late avg v(vdd) from=18.5n to=19n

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

* Compare both units with their targets at every settled level
* The levels are the operating point (0.5 to 1 ns), the supply step
* (8.5 to 9 ns) and the iref step (18.5 to 19 ns). The ncml unit should be
* VDD / (70 x 1 kohm x rscale) at each, and the nbias unit 10 uA until the
* iref step and 11 uA after it.
let unit_errors = vector(3)
let unit_errors[0] = 100 * (ncml_before * 1e-6 * 70e3 * rscale_value / vdd_before - 1)
let unit_errors[1] = 100 * (ncml_after * 1e-6 * 70e3 * rscale_value / vdd_after - 1)
let unit_errors[2] = 100 * (ncml_late * 1e-6 * 70e3 * rscale_value / vdd_late - 1)
let nbias_errors = vector(3)
let nbias_errors[0] = 100 * (nbias_start / 10 - 1)
let nbias_errors[1] = 100 * (nbias_before / 10 - 1)
let nbias_errors[2] = 100 * (nbias_after / 11 - 1)
echo "ncml unit errors in percent: $&unit_errors"
echo "nbias unit errors in percent: $&nbias_errors"
let unit_error_pct = vecmax(abs(unit_errors))
let nbias_error_pct = vecmax(abs(nbias_errors))
echo "unit_error_pct = $&unit_error_pct"
echo "nbias_error_pct = $&nbias_error_pct"

* Find the saturation margins at the settled levels
* The windows are the operating point (0 to 0.9 ns) and the level after both
* steps (18.5 to 19 ns). A PMOS margin is Vsd - Vdsat. Nreplica and Nmirror
* are left out of saturation_margin_mv, because they copy the slice's tails
* at the drain voltage that defines each unit, so their margin is the tails'
* own. unit_margin_mv reports them.
let levels = (time lt 0.9n) or ((time gt 18.5n) and (time lt 19n))
let away = 1 - levels
let margin = vector(8)
let margin[0] = vecmin(v(nbias) - v(xbias.refdrain) - @n.xbias.ncascode[vdssat] + away)
let margin[1] = vecmin(v(xbias.pbias) - @n.xbias.npbias[vdssat] + away)
let margin[2] = vecmin(v(vdd) - v(xbias.pbias) - @n.xbias.npdiode[vdssat] + away)
let margin[3] = vecmin(v(vdd) - v(xbias.tail) - @n.xbias.nptail[vdssat] + away)
let margin[4] = vecmin(v(xbias.tail) - v(xbias.mirror) - @n.xbias.npplus[vdssat] + away)
let margin[5] = vecmin(v(xbias.tail) - v(ncml) - @n.xbias.npminus[vdssat] + away)
let margin[6] = vecmin(v(xbias.mirror) - @n.xbias.nmdiode[vdssat] + away)
let margin[7] = vecmin(v(ncml) - @n.xbias.nmout[vdssat] + away)
let unit_margin = vector(2)
let unit_margin[0] = vecmin(v(xbias.replica) - @n.xbias.nreplica[vdssat] + away)
let unit_margin[1] = vecmin(v(xbias.refdrain) - @n.xbias.nmirror[vdssat] + away)
let saturation_margin_mv = 1000 * vecmin(margin)
let unit_margin_mv = 1000 * vecmin(unit_margin)
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "unit_margin_mv = $&unit_margin_mv"
.endc
.end
