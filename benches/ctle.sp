ctle bench

* Supplies
* Feed the equalizer from its own source, so that supply_ma holds its current alone.
Vsupply vdd 0 {vdd}
Vctle vddctle 0 {vdd}

* Bias from the reference current
Ireference vdd iref 20u
Xbias iref nbias ncml vdd 0 bias_gen

* Transmitter, 50 ohm a side
* The two sources float on 1 Gohm, so rx_term sets the pad common mode as it does
* behind the coupling capacitors. Each source's value is the differential pad
* level. The staircase holds zero for 200 ps, then -400, -133, +133 and +400 mV
* for 500 ps each, with 15 ps edges.
Vtxp txsp middle dc 0 ac 0.5 pwl(0 0 200p 0 215p -0.4 700p -0.4 715p -0.133333 1200p -0.133333 1215p 0.133333 1700p 0.133333 1715p 0.4)
Vtxn middle txsn dc 0 ac 0.5 pwl(0 0 200p 0 215p -0.4 700p -0.4 715p -0.133333 1200p -0.133333 1215p 0.133333 1700p 0.133333 1715p 0.4)
Rmiddle middle 0 1G
Rtxp txsp padp 50
Rtxn txsn padn 50

* Termination and equalizer
Xterm padp padn gatep gaten vdd 0 rx_term
Xctle gatep gaten outp outn code0 code1 code2 ncml vddctle 0 ctle

* Peaking code
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}

* Output load
* The three slicers' preamps take their thresholds from DACs at the lane's codes
* at tt (166, 128 and 89), and the output wire carries its 3 fF estimate. The
* preamp outputs carry only their own wiring, because the sampler beyond them
* does not reach the CTLE.
Xdacupper 0 vdd vdd 0 0 vdd 0 vdd upperthp upperthn ncml vdd 0 offset_dac
Xdacmiddle 0 0 0 0 0 0 0 vdd middlethp middlethn ncml vdd 0 offset_dac
Xdaclower vdd 0 0 vdd vdd 0 vdd 0 lowerthp lowerthn ncml vdd 0 offset_dac
Xpreampupper outp outn upperthp upperthn upperp uppern ncml vdd 0 preamp
Xpreampmiddle outp outn middlethp middlethn middlep middlen ncml vdd 0 preamp
Xpreamplower outp outn lowerthp lowerthn lowerp lowern ncml vdd 0 preamp
Cwirep outp 0 {3f*cscale*wirescale}
Cwiren outn 0 {3f*cscale*wirescale}

* Passive scales of the run
.csparam passive_rscale = {rscale}
.csparam passive_cscale = {cscale}

.control
* Declare the figures
* A vector made after an analysis lives in that analysis's plot and is lost
* with the next one, so every figure is made here in the constant plot first.
let supply = @vsupply[dc]
let failures = 0
let code = 0
let boost = 0
let boost_db = 0
let peak_ghz = 0
let out_cm = 0
let gate_cm = 0
let supply_ma = 0
let outer_eye_ratio = 0
let settled_eye_ratio = 0
let lower_step_mv = 0
let middle_step_mv = 0
let upper_step_mv = 0
let settled = vector(5)
let index = 0
let margins = vector(8)
let pair_margin_mv = 1000
let tail_margin_mv = 1000
let bias_margin_mv = 1000
let held_margin_mv = 1000
let staircase_margin_mv = 1000
let saturation_margin_mv = 1000
let level_margin_mv = 0
let least = 0
let held = vector(4)
let groups = vector(4)
let rscale = passive_rscale
let cscale = passive_cscale

* Check saturation on every settled level
* Every device but the bank switches, which work in triode, must stay saturated.
* The levels run lowest first, with zero last, so that the zero level's
* operating point is the one left for the figures below.
echo "ctle bench: settled PAM4 levels at code 7"
foreach level -0.4 -0.133333 0.133333 0.4 0
  alter vtxp dc = $level
  alter vtxn dc = $level
  op
  let margins[0] = v(outn) - v(xctle.srcp) - @n.xctle.ninp[vdssat]
  let margins[1] = v(outp) - v(xctle.srcn) - @n.xctle.ninn[vdssat]
  let margins[2] = v(xctle.srcp) - @n.xctle.ntailp[vdssat]
  let margins[3] = v(xctle.srcn) - @n.xctle.ntailn[vdssat]
  let margins[4] = v(xctle.referencedrain) - @n.xctle.nreference[vdssat]
  let margins[5] = v(vddctle) - v(xctle.referencedrain) - @n.xctle.nmirrordiode[vdssat]
  let margins[6] = v(vddctle) - v(xctle.tailbias) - @n.xctle.nmirrorout[vdssat]
  let margins[7] = v(xctle.tailbias) - @n.xctle.ntaildiode[vdssat]
  let least = 1000 * vecmin(margins[0,1])
  let pair_margin_mv = (pair_margin_mv + least - abs(pair_margin_mv - least)) / 2
  let least = 1000 * vecmin(margins[2,3])
  let tail_margin_mv = (tail_margin_mv + least - abs(tail_margin_mv - least)) / 2
  let least = 1000 * vecmin(margins[4,7])
  let bias_margin_mv = (bias_margin_mv + least - abs(bias_margin_mv - least)) / 2
  let settled[index] = v(outp) - v(outn)
  let index = index + 1
  let level_margin_mv = 1000 * vecmin(margins)
  echo "ctle bench: level $level V, least margin $&level_margin_mv mV"
end
let out_cm = (v(outp) + v(outn)) / 2
let gate_cm = (v(gatep) + v(gaten)) / 2
let supply_ma = -1000 * i(vctle)

* Compare the settled steps
let settled_lower = settled[1] - settled[0]
let settled_middle = settled[2] - settled[1]
let settled_upper = settled[3] - settled[2]
if (settled_lower > 0) & (settled_middle > 0) & (settled_upper > 0)
  let settled_eye_ratio = (settled_lower + settled_upper - abs(settled_lower - settled_upper)) / 2 / settled_middle
else
  let failures = failures + 1
  echo "ctle bench: the settled levels do not rise with the transmitter's"
end

* Sweep the codes
echo "ctle bench: AC response at codes 0 to 7"
while code < 8
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  alter vcode0 dc = bit0 * supply
  alter vcode1 dc = bit1 * supply
  alter vcode2 dc = bit2 * supply
  ac dec 50 1meg 100g
  let gain = db((v(outp) - v(outn)) / (v(gatep) - v(gaten)))
  let dc_gain_db = -999
  let gain_8g_db = -999
  meas ac dc_gain_db find gain at=1e6
  meas ac gain_8g_db find gain at=8e9
  if (dc_gain_db > -999) & (gain_8g_db > -999)
    let boost = gain_8g_db - dc_gain_db
    echo "boost_db_code$&code = $&boost"
  else
    let failures = failures + 1
    echo "ctle bench: gain measure failed at code $&code"
  end
  let code = code + 1
end

* Find the peak at code 7
let boost_db = boost
let slope = deriv(gain)
let peak_hz = -1
meas ac peak_hz when slope=0 fall=1 from=1e9
if peak_hz > 0
  let peak_ghz = peak_hz / 1e9
else
  let failures = failures + 1
  echo "ctle bench: no gain peak above 1 GHz"
end

* Run the staircase at code 7
echo "ctle bench: PAM4 staircase at code 7"
save v(outp) v(outn) v(vddctle) v(xctle.srcp) v(xctle.srcn) v(xctle.referencedrain) v(xctle.tailbias)
save @n.xctle.ninp[vdssat] @n.xctle.ninn[vdssat] @n.xctle.ntailp[vdssat] @n.xctle.ntailn[vdssat]
save @n.xctle.nreference[vdssat] @n.xctle.nmirrordiode[vdssat] @n.xctle.nmirrorout[vdssat] @n.xctle.ntaildiode[vdssat]
alter vtxp dc = 0
alter vtxn dc = 0
tran 1p 2200p 0 1p
let vout = v(outp) - v(outn)
let out_level0_v = -999
let out_level1_v = -999
let out_level2_v = -999
let out_level3_v = -999
meas tran out_level0_v find vout at=680p
meas tran out_level1_v find vout at=1180p
meas tran out_level2_v find vout at=1680p
meas tran out_level3_v find vout at=2180p
if (out_level0_v > -999) & (out_level1_v > -999) & (out_level2_v > -999) & (out_level3_v > -999)
  let lower_step_mv = 1000 * (out_level1_v - out_level0_v)
  let middle_step_mv = 1000 * (out_level2_v - out_level1_v)
  let upper_step_mv = 1000 * (out_level3_v - out_level2_v)
  let outer_eye_ratio = (lower_step_mv + upper_step_mv - abs(lower_step_mv - upper_step_mv)) / 2 / middle_step_mv
else
  let failures = failures + 1
  echo "ctle bench: staircase level measure failed"
end

* Take the worst device at every time point
* min(a, b) is written (a + b - |a - b|) / 2 here and below, because ngspice
* has no minimum of two vectors or two numbers.
let pairp = v(outn) - v(xctle.srcp) - @n.xctle.ninp[vdssat]
let pairn = v(outp) - v(xctle.srcn) - @n.xctle.ninn[vdssat]
let worst = (pairp + pairn - abs(pairp - pairn)) / 2
let device = v(xctle.srcp) - @n.xctle.ntailp[vdssat]
let worst = (worst + device - abs(worst - device)) / 2
let device = v(xctle.srcn) - @n.xctle.ntailn[vdssat]
let worst = (worst + device - abs(worst - device)) / 2
let device = v(xctle.referencedrain) - @n.xctle.nreference[vdssat]
let worst = (worst + device - abs(worst - device)) / 2
let device = v(vddctle) - v(xctle.referencedrain) - @n.xctle.nmirrordiode[vdssat]
let worst = (worst + device - abs(worst - device)) / 2
let device = v(vddctle) - v(xctle.tailbias) - @n.xctle.nmirrorout[vdssat]
let worst = (worst + device - abs(worst - device)) / 2
let device = v(xctle.tailbias) - @n.xctle.ntaildiode[vdssat]
let worst = (worst + device - abs(worst - device)) / 2

* Find the least margin at the end of each hold
* The last 100 ps of each hold count as the level. The edges between them are
* left out of the rule, because the boosted overshoot drives the pair into
* triode for a few picoseconds, a compression that outer_eye_ratio measures.
let held0 = 999
let held1 = 999
let held2 = 999
let held3 = 999
let whole = 999
meas tran held0 min worst from=600p to=700p
meas tran held1 min worst from=1100p to=1200p
meas tran held2 min worst from=1600p to=1700p
meas tran held3 min worst from=2100p to=2200p
meas tran whole min worst from=200p to=2200p
if (held0 < 999) & (held1 < 999) & (held2 < 999) & (held3 < 999) & (whole < 999)
  let held = vector(4)
  let held[0] = held0
  let held[1] = held1
  let held[2] = held2
  let held[3] = held3
  let held_margin_mv = 1000 * vecmin(held)
  let staircase_margin_mv = 1000 * whole
else
  let failures = failures + 1
  echo "ctle bench: headroom measure failed"
end
let groups = vector(4)
let groups[0] = pair_margin_mv
let groups[1] = tail_margin_mv
let groups[2] = bias_margin_mv
let groups[3] = held_margin_mv
let saturation_margin_mv = vecmin(groups)

* Print the figures
* A failed measure leaves every figure out, so the run cannot pass on stale values.
if failures > 0
  echo "ctle bench error: $&failures measures failed, no figures printed"
else
  echo "boost_db = $&boost_db"
  echo "peak_ghz = $&peak_ghz"
  echo "outer_eye_ratio = $&outer_eye_ratio"
  echo "settled_eye_ratio = $&settled_eye_ratio"
  echo "lower_step_mv = $&lower_step_mv"
  echo "middle_step_mv = $&middle_step_mv"
  echo "upper_step_mv = $&upper_step_mv"
  echo "out_cm_v = $&out_cm"
  echo "gate_cm_v = $&gate_cm"
  echo "supply_ma = $&supply_ma"
  echo "pair_margin_mv = $&pair_margin_mv"
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "bias_margin_mv = $&bias_margin_mv"
  echo "held_margin_mv = $&held_margin_mv"
  echo "saturation_margin_mv = $&saturation_margin_mv"
  echo "staircase_margin_mv = $&staircase_margin_mv"
  echo "rscale = $&rscale"
  echo "cscale = $&cscale"
end
.endc
.end
