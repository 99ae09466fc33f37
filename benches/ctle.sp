ctle bench

* Supplies
* Feed the equalizer from its own source, so that supply_ma holds its current alone.
Vsupply vdd 0 {vdd}
Vctle vddctle 0 {vdd}

* Bias from the reference current
Ireference vdd iref 20u
Xbias iref nbias ncml vdd 0 bias_gen

* Transmitter, 50 ohm a side
* Each side's open-circuit level is twice its pad level. The staircase holds zero
* for 200 ps, then -400, -133, +133 and +400 mV differential at the pads for
* 500 ps each, with 15 ps edges.
Vtxp txp 0 dc {0.6*vdd} ac 0.5 pwl(0 {0.6*vdd} 200p {0.6*vdd} 215p {0.6*vdd-0.4} 700p {0.6*vdd-0.4} 715p {0.6*vdd-0.1333} 1200p {0.6*vdd-0.1333} 1215p {0.6*vdd+0.1333} 1700p {0.6*vdd+0.1333} 1715p {0.6*vdd+0.4})
Vtxn txn 0 dc {0.6*vdd} ac 0.5 180 pwl(0 {0.6*vdd} 200p {0.6*vdd} 215p {0.6*vdd+0.4} 700p {0.6*vdd+0.4} 715p {0.6*vdd+0.1333} 1200p {0.6*vdd+0.1333} 1215p {0.6*vdd-0.1333} 1700p {0.6*vdd-0.1333} 1715p {0.6*vdd-0.4})
Rtxp txp padp 50
Rtxn txn padn 50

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
let tail_vds = 0
let pair_vds = 0
let tail_margin = 0
let pair_margin = 0
let outer_eye_ratio = 0
let lower_step_mv = 0
let middle_step_mv = 0
let upper_step_mv = 0
let pam4_pair_vds_min = 0
let pam4_tail_vds_min = 0

* Solve the operating point at code 7
echo "ctle bench: operating point at code 7"
op
let out_cm = (v(outp) + v(outn)) / 2
let gate_cm = (v(gatep) + v(gaten)) / 2
let supply_ma = -1000 * i(vctle)
let tail_vds = v(xctle.srcp)
let pair_vds = v(outn) - v(xctle.srcp)
let tail_margin = tail_vds - @n.xctle.ntailp[vdssat]
let pair_margin = pair_vds - @n.xctle.ninp[vdssat]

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
tran 1p 2200p 0 1p
let vout = v(outp) - v(outn)
let pair_vds_p = v(outn) - v(xctle.srcp)
let pair_vds_n = v(outp) - v(xctle.srcn)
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
  let outer_eye_ratio = lower_step_mv / middle_step_mv
  if upper_step_mv < lower_step_mv
    let outer_eye_ratio = upper_step_mv / middle_step_mv
  end
else
  let failures = failures + 1
  echo "ctle bench: staircase level measure failed"
end

* Find the least headroom
let pair_vds_p_min = 999
let pair_vds_n_min = 999
let tail_vds_p_min = 999
let tail_vds_n_min = 999
meas tran pair_vds_p_min min pair_vds_p from=200p to=2200p
meas tran pair_vds_n_min min pair_vds_n from=200p to=2200p
meas tran tail_vds_p_min min v(xctle.srcp) from=200p to=2200p
meas tran tail_vds_n_min min v(xctle.srcn) from=200p to=2200p
let pam4_pair_vds_min = pair_vds_p_min
if pair_vds_n_min < pair_vds_p_min
  let pam4_pair_vds_min = pair_vds_n_min
end
let pam4_tail_vds_min = tail_vds_p_min
if tail_vds_n_min < tail_vds_p_min
  let pam4_tail_vds_min = tail_vds_n_min
end
if pam4_pair_vds_min > 998
  let failures = failures + 1
  echo "ctle bench: headroom measure failed"
end

* Print the figures
echo "boost_db = $&boost_db"
echo "peak_ghz = $&peak_ghz"
echo "outer_eye_ratio = $&outer_eye_ratio"
echo "lower_step_mv = $&lower_step_mv"
echo "middle_step_mv = $&middle_step_mv"
echo "upper_step_mv = $&upper_step_mv"
echo "out_cm_v = $&out_cm"
echo "gate_cm_v = $&gate_cm"
echo "supply_ma = $&supply_ma"
echo "tail_vds_v = $&tail_vds"
echo "tail_margin_v = $&tail_margin"
echo "pair_vds_v = $&pair_vds"
echo "pair_margin_v = $&pair_margin"
echo "pam4_pair_vds_min_v = $&pam4_pair_vds_min"
echo "pam4_tail_vds_min_v = $&pam4_tail_vds_min"
echo "measure_failures = $&failures"
.endc
.end
