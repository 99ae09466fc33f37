clockchain: 8 GHz clock buffer, divider and 4 GHz chain
.param swing=0.3

* Supply, one sense source for each block
Vsupply vdd 0 {vdd}
Vckbuf vdd vdd_ckbuf 0
Vdivider vdd vdd_divider 0
Vbufferi vdd vdd_bufferi 0
Vbufferq vdd vdd_bufferq 0
Vreplica vdd vdd_replica 0
Vconverter vdd vdd_converter 0
Vchain2 vdd vdd_chain2 0
Vchain4 vdd vdd_chain4 0
Vchain6 vdd vdd_chain6 0

* Bias
Ireference vdd iref 20u
xbias iref nbias ncml vdd 0 bias_gen

* Clock source
* The Thevenin source swings twice the wanted level, because the 100 ohm
* termination halves it. swing is the peak-to-peak level at each input.
Vclockp sourcep 0 pulse({vdd-0.15-swing} {vdd-0.15+swing} 100p 15p 15p 47.5p 125p)
Vclockn sourcen 0 pulse({vdd-0.15+swing} {vdd-0.15-swing} 100p 15p 15p 47.5p 125p)
Rsourcep sourcep ckinp 50
Rsourcen sourcen ckinn 50
Cwckinp ckinp 0 {0.15f*cscale*wirescale}
Cwckinn ckinn 0 {0.15f*cscale*wirescale}

* Clock receiver and 8 GHz trunk
xckbuf ckinp ckinn ck8p ck8n ncml vdd_ckbuf 0 ckbuf_cml
Cwck8p ck8p 0 {6f*cscale*wirescale}
Cwck8n ck8n 0 {6f*cscale*wirescale}

* Stand in for the gates beyond the clock blocks
* These carry no cscale, because they model FinFET gates and not passives.
* The nine cl_pair stages of the three samplers switch 8.2 fF each side,
* taken from the clock charge of three demux12_cml at tt. Each of the six
* 4 GHz stages takes 3.0 fF a side by the same measure, and div2_cmos
* presents 0.2 fF at its clock input.
Csamplerp ck8p 0 8.2f
Csamplern ck8n 0 8.2f
Cstagesp ck4p 0 18f
Cstagesn ck4n 0 18f
Cdivider ck4cmos 0 0.2f

* Divider
xdivider ck8p ck8n ip in qp qn ncml vdd_divider 0 div2_cml

* Minimum buffers
* The second buffer reads I inverted, so that the converted clock rises when I falls.
xbufferi ip in chainp chainn ncml vdd_bufferi 0 cml_buf size=1
xbufferq in ip converterp convertern ncml vdd_bufferq 0 cml_buf size=1

* Tapered chain
xchain2 chainp chainn c2p c2n ncml vdd_chain2 0 cml_buf size=2
xchain4 c2p c2n c4p c4n ncml vdd_chain4 0 cml_buf size=4
xchain6 c4p c4n replicap replican ncml vdd_chain6 0 cml_buf size=6

* Replica and 4 GHz trunk
xreplica replicap replican ck4p ck4n ncml vdd_replica 0 cq_replica size=5
Cwck4p ck4p 0 {6f*cscale*wirescale}
Cwck4n ck4n 0 {6f*cscale*wirescale}

* Converter of the CMOS stages' clock
xconverter converterp convertern ck4cmos nbias vdd_converter 0 cml2cmos

.control
* Run the nominal clock
echo "running the nominal clock for 3 ns"
tran 1p 3n 0 1p
let clock = v(ck8p)-v(ck8n)
let idiff = v(ip)-v(in)
let qdiff = v(qp)-v(qn)
let chain = v(replicap)-v(replican)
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

* Measure the single-ended swings
meas tran ihigh max v(ip) from=2n to=3n > /dev/null
meas tran ilow min v(ip) from=2n to=3n > /dev/null
meas tran chainhigh max v(replicap) from=2n to=3n > /dev/null
meas tran chainlow min v(replicap) from=2n to=3n > /dev/null
meas tran clockhigh max v(ck8p) from=2n to=3n > /dev/null
meas tran clocklow min v(ck8p) from=2n to=3n > /dev/null
let i_swing_v = ihigh-ilow
let chain_swing_v = chainhigh-chainlow
let clock_swing_v = clockhigh-clocklow
echo "i_swing_v = $&i_swing_v"
echo "chain_swing_v = $&chain_swing_v"
echo "clock_swing_v = $&clock_swing_v"

* Measure the trunk edge from 20% to 80%
let edgelow = -0.6*clock_swing_v
let edgehigh = 0.6*clock_swing_v
meas tran edge trig clock val=$&edgelow rise=1 from=2n targ clock val=$&edgehigh rise=1 from=2n > /dev/null
let clock_edge_ps = edge*1e12
echo "clock_edge_ps = $&clock_edge_ps"

* Measure the supply currents
meas tran ickbuf avg i(vckbuf) from=2n to=3n > /dev/null
meas tran idivider avg i(vdivider) from=2n to=3n > /dev/null
meas tran ibufferi avg i(vbufferi) from=2n to=3n > /dev/null
meas tran ibufferq avg i(vbufferq) from=2n to=3n > /dev/null
meas tran ichain2 avg i(vchain2) from=2n to=3n > /dev/null
meas tran ichain4 avg i(vchain4) from=2n to=3n > /dev/null
meas tran ichain6 avg i(vchain6) from=2n to=3n > /dev/null
meas tran ireplica avg i(vreplica) from=2n to=3n > /dev/null
meas tran iconverter avg i(vconverter) from=2n to=3n > /dev/null
let ckbuf_supply_ma = ickbuf*1e3
let divider_supply_ma = idivider*1e3
let buffer_i_supply_ma = ibufferi*1e3
let buffer_q_supply_ma = ibufferq*1e3
let chain_supply_ma = (ichain2+ichain4+ichain6)*1e3
echo "ckbuf_supply_ma = $&ckbuf_supply_ma"
echo "divider_supply_ma = $&divider_supply_ma"
echo "buffer_i_supply_ma = $&buffer_i_supply_ma"
echo "buffer_q_supply_ma = $&buffer_q_supply_ma"
let replica_supply_ma = ireplica*1e3
let converter_supply_ma = iconverter*1e3
echo "chain_supply_ma = $&chain_supply_ma"
echo "replica_supply_ma = $&replica_supply_ma"
echo "converter_supply_ma = $&converter_supply_ma"

* Check saturation with the clock held at its crossing
* The divider's clock switches are left out, because they work in triode.
echo "solving the operating point at the clock crossing"
alterparam swing=0
reset
op
let margin = vector(28)
let margin[0] = v(ck8n)-v(xckbuf.tail)-@n.xckbuf.ninp[vdssat]
let margin[1] = v(ck8p)-v(xckbuf.tail)-@n.xckbuf.ninn[vdssat]
let margin[2] = v(xckbuf.tail)-@n.xckbuf.ntail[vdssat]
let margin[3] = v(in)-v(xdivider.readsa)-@n.xdivider.nreadap[vdssat]
let margin[4] = v(ip)-v(xdivider.readsa)-@n.xdivider.nreadan[vdssat]
let margin[5] = v(in)-v(xdivider.holdsa)-@n.xdivider.nholdap[vdssat]
let margin[6] = v(ip)-v(xdivider.holdsa)-@n.xdivider.nholdan[vdssat]
let margin[7] = v(xdivider.taila)-@n.xdivider.ntaila[vdssat]
let margin[8] = v(qn)-v(xdivider.readsb)-@n.xdivider.nreadbp[vdssat]
let margin[9] = v(qp)-v(xdivider.readsb)-@n.xdivider.nreadbn[vdssat]
let margin[10] = v(qn)-v(xdivider.holdsb)-@n.xdivider.nholdbp[vdssat]
let margin[11] = v(qp)-v(xdivider.holdsb)-@n.xdivider.nholdbn[vdssat]
let margin[12] = v(xdivider.tailb)-@n.xdivider.ntailb[vdssat]
let margin[13] = v(chainn)-v(xbufferi.tail)-@n.xbufferi.ninp[vdssat]
let margin[14] = v(chainp)-v(xbufferi.tail)-@n.xbufferi.ninn[vdssat]
let margin[15] = v(xbufferi.tail)-@n.xbufferi.ntail[vdssat]
let margin[16] = v(convertern)-v(xbufferq.tail)-@n.xbufferq.ninp[vdssat]
let margin[17] = v(converterp)-v(xbufferq.tail)-@n.xbufferq.ninn[vdssat]
let margin[18] = v(xbufferq.tail)-@n.xbufferq.ntail[vdssat]
let margin[19] = v(c2n)-v(xchain2.tail)-@n.xchain2.ninp[vdssat]
let margin[20] = v(c2p)-v(xchain2.tail)-@n.xchain2.ninn[vdssat]
let margin[21] = v(xchain2.tail)-@n.xchain2.ntail[vdssat]
let margin[22] = v(c4n)-v(xchain4.tail)-@n.xchain4.ninp[vdssat]
let margin[23] = v(c4p)-v(xchain4.tail)-@n.xchain4.ninn[vdssat]
let margin[24] = v(xchain4.tail)-@n.xchain4.ntail[vdssat]
let margin[25] = v(replican)-v(xchain6.tail)-@n.xchain6.ninp[vdssat]
let margin[26] = v(replicap)-v(xchain6.tail)-@n.xchain6.ninn[vdssat]
let margin[27] = v(xchain6.tail)-@n.xchain6.ntail[vdssat]
let saturation_margin_v = vecmin(margin)
echo "saturation_margin_v = $&saturation_margin_v"

* Sweep the clock amplitude down until the divider stops
* The divider passes when I toggles once in each of eight clock periods
* with 0.2 V of swing. I is counted through +/-0.1 V, so a toggle is not
* counted twice, and the window stops 55 ps short of the end of the run.
set lowest = 0
set lowest_clock = 0
foreach amplitude 0.2 0.1 0.05 0.03 0.02 0.015 0.01 0.007 0.005
  echo "sweep: source swing $amplitude V"
  alterparam swing=$amplitude
  reset
  tran 1p 2.1n 0 1p
  let idiff = v(ip)-v(in)
  let clockp = v(ck8p)
  let ip = v(ip)
  linearize idiff clockp ip
  let window = idiff[1045,2044]
  let later = idiff[1046,2045]
  let rising = ((later gt 0.1)-(window gt 0.1)) gt 0
  let falling = ((later lt -0.1)-(window lt -0.1)) gt 0
  let toggles = length(window)*(mean(rising)+mean(falling))
  let iswing = vecmax(ip[1045,2045])-vecmin(ip[1045,2045])
  let clockswing = vecmax(clockp[1045,2045])-vecmin(clockp[1045,2045])
  echo "sweep: $&toggles toggles, I swing $&iswing V, clock swing $&clockswing V"
  if abs(toggles-8) < 0.5 and iswing > 0.2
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
