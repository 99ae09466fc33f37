clockchain: clock path from the 8 GHz receiver to the 4 GHz trunk and clk_2g

* Include the levels and the leaves inside them that the bench does not list as its cells
.include $ROOT/circuits/clockpath.sp
.include $ROOT/circuits/clock_load_bias.sp
.include $ROOT/circuits/ckbuf_cml.sp
.include $ROOT/circuits/div2_cml.sp
.include $ROOT/circuits/cml_buf.sp
.include $ROOT/circuits/cq_replica.sp
.include $ROOT/circuits/cml2cmos.sp
.include $ROOT/circuits/div2_cmos.sp
.param swing=0.3
.csparam rscale={rscale}
.csparam cscale={cscale}

* Give every node 1 Gohm to ground, as the lane does. Without it the operating
* point of the clock path failed at some corners, as Newton steps ran away.
.option rshunt=1e9

* Supply, one sense source for the clock path
Vsupply vdd 0 {vdd}
Vclock vdd vdd_clock 0

* Bias
Ireference vdd iref 20u
xbias iref nbias ncml vdd 0 bias_gen

* Clock source
* The Thevenin source swings twice the wanted level, because the 100 ohm
* termination halves it. swing is the peak-to-peak level at each input, and
* its sign sets which input starts high in the operating point.
Vclockp sourcep 0 pulse({vdd-0.15-swing} {vdd-0.15+swing} 100p 15p 15p 47.5p 125p)
Vclockn sourcen 0 pulse({vdd-0.15+swing} {vdd-0.15-swing} 100p 15p 15p 47.5p 125p)
Rsourcep sourcep ckinp 50
Rsourcen sourcen ckinn 50
Cwckinp ckinp 0 {0.15f*cscale*wirescale}
Cwckinn ckinn 0 {0.15f*cscale*wirescale}

* Clock path
xclock ckinp ckinn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd_clock 0 clockpath

* Trunk wires
Cwck8p ck8p 0 {6f*cscale*wirescale}
Cwck8n ck8n 0 {6f*cscale*wirescale}
Cwck4p ck4p 0 {6f*cscale*wirescale}
Cwck4n ck4n 0 {6f*cscale*wirescale}
Cwclk2 clk2 0 {4f*cscale*wirescale}

* Stand in for the clock pins beyond the clock path
* Three size-1 demux12_cml draw 3.46 fF a side each on the 8 GHz trunk at the
* first lane's swing and 3.2 fF at this path's swing, so the trunk carries the
* larger, 10.4 fF. Each of the six 4 GHz stages draws 3.0 fF a side. The
* stand-ins model gates, so they carry no cscale.
Csamplersp ck8p 0 10.4f
Csamplersn ck8n 0 10.4f
Cstagesp ck4p 0 18f
Cstagesn ck4n 0 18f

.control
echo "rscale = $&rscale"
echo "cscale = $&cscale"

* Run the nominal clock
echo "running the nominal clock for 3 ns"
tran 1p 3n 0 1p
let supply = v(vdd)[0]
let clock = v(ck8p)-v(ck8n)
let idiff = v(xclock.ip)-v(xclock.in)
let qdiff = v(xclock.qp)-v(xclock.qn)
let chain = v(xclock.t3p)-v(xclock.t3n)
let clock4 = v(ck4p)-v(ck4n)
let imagnitude = abs(idiff)

* Find the first full toggle
meas tran start when imagnitude=0.15 rise=1 > /dev/null
let divider_start_ps = start*1e12
echo "divider_start_ps = $&divider_start_ps"

* Measure the chain delay on two edges
meas tran edge1 when clock=0 rise=1 from=2n > /dev/null
meas tran edge2 when clock=0 rise=2 from=2n > /dev/null
meas tran out1 when chain=0 cross=1 from=$&edge1 > /dev/null
meas tran out2 when chain=0 cross=1 from=$&edge2 > /dev/null
let chain_delay_ps = (out1-edge1+out2-edge2)*0.5e12
echo "chain_delay_ps = $&chain_delay_ps"

* Measure the 4 GHz trunk on the same edges
meas tran trunk1 when clock4=0 cross=1 from=$&edge1 > /dev/null
meas tran trunk2 when clock4=0 cross=1 from=$&edge2 > /dev/null
let clock4_delay_ps = (trunk1-edge1+trunk2-edge2)*0.5e12
echo "clock4_delay_ps = $&clock4_delay_ps"

* Measure the chain duty cycle
meas tran high when chain=0 rise=1 from=2n > /dev/null
meas tran low when chain=0 fall=1 from=$&high > /dev/null
let duty_error_ps = (low-high)*1e12-125
echo "duty_error_ps = $&duty_error_ps"

* Measure the quadrature
meas tran qedge when qdiff=0 cross=1 from=2n > /dev/null
meas tran iedge when idiff=0 cross=1 from=$&qedge > /dev/null
let q_to_i_ps = (iedge-qedge)*1e12
echo "q_to_i_ps = $&q_to_i_ps"

* Measure swing and edges of every clock into a latch
* The 8 GHz trunk clocks the samplers and the divider, the chain output
* drives cq_replica, and the 4 GHz trunk clocks the 4 GHz stages. Each side
* is taken single-ended, from 20% to 80% of its own swing, on both edges.
let swings = vector(6)
let edges = vector(6)
let k = 0
foreach signal ck8p ck8n xclock.t3p xclock.t3n ck4p ck4n
  let y = v($signal)
  meas tran top max y from=2n to=3n > /dev/null
  meas tran bottom min y from=2n to=3n > /dev/null
  let level20 = bottom+0.2*(top-bottom)
  let level80 = bottom+0.8*(top-bottom)
  meas tran rise20 when y=$&level20 rise=1 from=2n > /dev/null
  meas tran rise80 when y=$&level80 rise=1 from=$&rise20 > /dev/null
  meas tran fall80 when y=$&level80 fall=1 from=2n > /dev/null
  meas tran fall20 when y=$&level20 fall=1 from=$&fall80 > /dev/null
  let swings[k] = (top-bottom)/supply
  let edges[k] = max(rise80-rise20, fall20-fall80)*1e12
  let swing_ratio = swings[k]
  let rise_ps = (rise80-rise20)*1e12
  let fall_ps = (fall20-fall80)*1e12
  echo "clock $signal: swing $&swing_ratio of VDD, rise $&rise_ps ps, fall $&fall_ps ps"
  let k = k+1
end
let trunk_swing_ratio = min(swings[0], swings[1])
let trunk_edge_ps = max(edges[0], edges[1])
let chain_swing_ratio = min(swings[2], swings[3])
let chain_edge_ps = max(edges[2], edges[3])
let clock4_swing_ratio = min(swings[4], swings[5])
let clock4_edge_ps = max(edges[4], edges[5])
let clock_swing_ratio = vecmin(swings)
let clock_edge_ps = vecmax(edges)
echo "trunk_swing_ratio = $&trunk_swing_ratio"
echo "trunk_edge_ps = $&trunk_edge_ps"
echo "chain_swing_ratio = $&chain_swing_ratio"
echo "chain_edge_ps = $&chain_edge_ps"
echo "clock4_swing_ratio = $&clock4_swing_ratio"
echo "clock4_edge_ps = $&clock4_edge_ps"
echo "clock_swing_ratio = $&clock_swing_ratio"
echo "clock_edge_ps = $&clock_edge_ps"
meas tran ihigh max v(xclock.ip) from=2n to=3n > /dev/null
meas tran ilow min v(xclock.ip) from=2n to=3n > /dev/null
let i_swing_ratio = (ihigh-ilow)/supply
echo "i_swing_ratio = $&i_swing_ratio"

* Measure the supply current
meas tran iclock avg i(vclock) from=2n to=3n > /dev/null
let clockpath_supply_ma = iclock*1e3
echo "clockpath_supply_ma = $&clockpath_supply_ma"

* Check saturation at the clock crossing and at both clock levels
* Left out: the PMOS loads, which work as trimmed resistors; the divider's
* clock pairs and the swing replica's input device, which are switches; and
* at the two held levels the signal pairs, which are then fully switched.
* cq_replica is checked on its own, because its input common mode is the
* chain's.
set worst_margin = 1
set worst_replica = 1
foreach level 0 0.3 -0.3
  echo "solving the operating point with swing $level V"
  alterparam swing=$level
  reset
  op
  let tails = vector(20)
  let tails[0] = v(xclock.xckbuf.tail)-@n.xclock.xckbuf.ntail[vdssat]
  let tails[1] = v(xclock.xdivider.taila)-@n.xclock.xdivider.ntaila[vdssat]
  let tails[2] = v(xclock.xdivider.tailb)-@n.xclock.xdivider.ntailb[vdssat]
  let tails[3] = v(xclock.xminimum0.tail)-@n.xclock.xminimum0.ntail[vdssat]
  let tails[4] = v(xclock.xminimum1.tail)-@n.xclock.xminimum1.ntail[vdssat]
  let tails[5] = v(xclock.xchain1.tail)-@n.xclock.xchain1.ntail[vdssat]
  let tails[6] = v(xclock.xchain2.tail)-@n.xclock.xchain2.ntail[vdssat]
  let tails[7] = v(xclock.xchain3.tail)-@n.xclock.xchain3.ntail[vdssat]
  let tails[8] = v(xclock.xloadbias.common)-@n.xclock.xloadbias.ntail[vdssat]
  let tails[9] = v(xclock.xloadbias.sourcegate)-@n.xclock.xloadbias.nsink[vdssat]
  let tails[10] = v(vdd_clock)-v(xclock.xloadbias.sourcegate)-@n.xclock.xloadbias.nsourcediode[vdssat]
  let tails[11] = v(vdd_clock)-v(xclock.xloadbias.threshold)-@n.xclock.xloadbias.nthreshold[vdssat]
  let tails[12] = v(vdd_clock)-v(xclock.xloadbias.pairsource)-@n.xclock.xloadbias.npairtail[vdssat]
  let tails[13] = v(xclock.xloadbias.pairsource)-v(xclock.xloadbias.mirror)-@n.xclock.xloadbias.nplus[vdssat]
  let tails[14] = v(xclock.xloadbias.pairsource)-v(xclock.xloadbias.steer)-@n.xclock.xloadbias.nminus[vdssat]
  let tails[15] = v(xclock.xloadbias.mirror)-@n.xclock.xloadbias.nmirror[vdssat]
  let tails[16] = v(xclock.xloadbias.steer)-@n.xclock.xloadbias.noutput[vdssat]
  let tails[17] = v(vdd_clock)-v(xclock.pload)-@n.xclock.xloadbias.nsource[vdssat]
  let tails[18] = v(xclock.pload)-@n.xclock.xloadbias.nsteer[vdssat]
  let tails[19] = v(xclock.xloadbias.threshold)-@n.xclock.xloadbias.ncopy[vdssat]
  let tails_mv = tails*1e3
  echo "tails and clock_load_bias, mV: $&tails_mv"
  let smallest = vecmin(tails)
  let replica = vector(2)
  let replica[0] = v(xclock.xreplica.readtail)-@n.xclock.xreplica.nreadtail[vdssat]
  let replica[1] = v(xclock.xreplica.buffer)-@n.xclock.xreplica.nbuffertail[vdssat]
  if $level = 0
    let pairs = vector(20)
    let pairs[0] = v(ck8n)-v(xclock.xckbuf.tail)-@n.xclock.xckbuf.ninp[vdssat]
    let pairs[1] = v(ck8p)-v(xclock.xckbuf.tail)-@n.xclock.xckbuf.ninn[vdssat]
    let pairs[2] = v(xclock.in)-v(xclock.xdivider.readsa)-@n.xclock.xdivider.nreadap[vdssat]
    let pairs[3] = v(xclock.ip)-v(xclock.xdivider.readsa)-@n.xclock.xdivider.nreadan[vdssat]
    let pairs[4] = v(xclock.in)-v(xclock.xdivider.holdsa)-@n.xclock.xdivider.nholdap[vdssat]
    let pairs[5] = v(xclock.ip)-v(xclock.xdivider.holdsa)-@n.xclock.xdivider.nholdan[vdssat]
    let pairs[6] = v(xclock.qn)-v(xclock.xdivider.readsb)-@n.xclock.xdivider.nreadbp[vdssat]
    let pairs[7] = v(xclock.qp)-v(xclock.xdivider.readsb)-@n.xclock.xdivider.nreadbn[vdssat]
    let pairs[8] = v(xclock.qn)-v(xclock.xdivider.holdsb)-@n.xclock.xdivider.nholdbp[vdssat]
    let pairs[9] = v(xclock.qp)-v(xclock.xdivider.holdsb)-@n.xclock.xdivider.nholdbn[vdssat]
    let pairs[10] = v(xclock.m0n)-v(xclock.xminimum0.tail)-@n.xclock.xminimum0.ninp[vdssat]
    let pairs[11] = v(xclock.m0p)-v(xclock.xminimum0.tail)-@n.xclock.xminimum0.ninn[vdssat]
    let pairs[12] = v(xclock.m1n)-v(xclock.xminimum1.tail)-@n.xclock.xminimum1.ninp[vdssat]
    let pairs[13] = v(xclock.m1p)-v(xclock.xminimum1.tail)-@n.xclock.xminimum1.ninn[vdssat]
    let pairs[14] = v(xclock.t1n)-v(xclock.xchain1.tail)-@n.xclock.xchain1.ninp[vdssat]
    let pairs[15] = v(xclock.t1p)-v(xclock.xchain1.tail)-@n.xclock.xchain1.ninn[vdssat]
    let pairs[16] = v(xclock.t2n)-v(xclock.xchain2.tail)-@n.xclock.xchain2.ninp[vdssat]
    let pairs[17] = v(xclock.t2p)-v(xclock.xchain2.tail)-@n.xclock.xchain2.ninn[vdssat]
    let pairs[18] = v(xclock.t3n)-v(xclock.xchain3.tail)-@n.xclock.xchain3.ninp[vdssat]
    let pairs[19] = v(xclock.t3p)-v(xclock.xchain3.tail)-@n.xclock.xchain3.ninn[vdssat]
    let pairs_mv = pairs*1e3
    echo "signal pairs at the crossing, mV: $&pairs_mv"
    let smallest = min(smallest, vecmin(pairs))
    let replica = vector(6)
    let replica[0] = v(xclock.xreplica.readtail)-@n.xclock.xreplica.nreadtail[vdssat]
    let replica[1] = v(xclock.xreplica.buffer)-@n.xclock.xreplica.nbuffertail[vdssat]
    let replica[2] = v(xclock.xreplica.latchn)-v(xclock.xreplica.read)-@n.xclock.xreplica.nreadp[vdssat]
    let replica[3] = v(xclock.xreplica.latchp)-v(xclock.xreplica.read)-@n.xclock.xreplica.nreadn[vdssat]
    let replica[4] = v(ck4n)-v(xclock.xreplica.buffer)-@n.xclock.xreplica.nbufferp[vdssat]
    let replica[5] = v(ck4p)-v(xclock.xreplica.buffer)-@n.xclock.xreplica.nbuffern[vdssat]
  end
  let replica_mv = replica*1e3
  echo "cq_replica, mV: $&replica_mv"
  let earlier = $worst_margin
  let worst = min(earlier, smallest)
  set worst_margin = "$&worst"
  let earlier = $worst_replica
  let worst = min(earlier, vecmin(replica))
  set worst_replica = "$&worst"
end
let saturation_margin_mv = $worst_margin*1e3
let replica_saturation_margin_mv = $worst_replica*1e3
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "replica_saturation_margin_mv = $&replica_saturation_margin_mv"

* Sweep the clock amplitude down until the divider stops
* The divider passes when I toggles once in each of six clock periods with
* 0.2 V of swing. I is counted through +/-0.1 V, so a toggle is not counted
* twice, and the window stops 50 ps short of the end of the run.
set lowest = 0
set lowest_clock = 0
foreach amplitude 0.05 0.02 0.01
  echo "sweep: source swing $amplitude V"
  alterparam swing=$amplitude
  reset
  tran 1p 1.6n 0 1p
  let idiff = v(xclock.ip)-v(xclock.in)
  let clockp = v(ck8p)
  let ip = v(xclock.ip)
  linearize idiff clockp ip
  let window = idiff[800,1549]
  let later = idiff[801,1550]
  let rising = ((later gt 0.1)-(window gt 0.1)) gt 0
  let falling = ((later lt -0.1)-(window lt -0.1)) gt 0
  let toggles = length(window)*(mean(rising)+mean(falling))
  let iswing = vecmax(ip[800,1550])-vecmin(ip[800,1550])
  let clockswing = vecmax(clockp[800,1550])-vecmin(clockp[800,1550])
  echo "sweep: $&toggles toggles, I swing $&iswing V, clock swing $&clockswing V"
  if abs(toggles-6) < 0.5 and iswing > 0.2
    set lowest = $amplitude
    set lowest_clock = "$&clockswing"
  else
    break
  end
end
echo "divider_min_source_swing_v = $lowest"
echo "divider_min_clock_swing_v = $lowest_clock"
.endc
.end
