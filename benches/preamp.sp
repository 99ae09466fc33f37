preamp bench: thresholds, gain and headroom behind the CTLE
.csparam rscale={rscale}
.csparam cscale={cscale}

* Supplies
* The front end, the other slicers and the sampler have supplies of their own, so that supply_ma holds the preamp alone.
Vsupply vdd 0 {vdd}
Vfront frontsupply 0 {vdd}
Vsampler samplersupply 0 {vdd}

* Bias from the reference current
Ireference frontsupply iref 20u
Xbias iref nbias ncml frontsupply 0 bias_gen

* Transmitter, 50 ohm a side
* The open-circuit differential is swept about 0.6 VDD on each side. Reaching a
* 250 mV threshold takes up to 1.2 V, past the 0.8 V of the link, because the
* CTLE compresses its outer levels.
.param transmitter_level=0
Vtransmitter transmitter 0 dc {transmitter_level} ac 1
Vtransmittercommon transmittercommon 0 {0.6*vdd}
Etransmitterp txp transmittercommon transmitter 0 0.5
Etransmittern txn transmittercommon transmitter 0 -0.5
Rtransmitterp txp padp 50
Rtransmittern txn padn 50

* Termination and CTLE at code 7
Xterm padp padn gatep gaten frontsupply 0 rx_term
Xctle gatep gaten inp inn frontsupply frontsupply frontsupply ncml frontsupply 0 ctle
Cwirep inp 0 {3f*cscale*wirescale}
Cwiren inn 0 {3f*cscale*wirescale}

* Other two slicers
* Their preamps load the CTLE output with their DACs at the lane's middle and lower codes at tt (128 and 89).
Xdacmiddle 0 0 0 0 0 0 0 frontsupply middlethp middlethn ncml frontsupply 0 offset_dac
Xpreampmiddle inp inn middlethp middlethn middlep middlen ncml frontsupply 0 preamp
Xdaclower frontsupply 0 0 frontsupply frontsupply 0 frontsupply 0 lowerthp lowerthn ncml frontsupply 0 offset_dac
Xpreamplower inp inn lowerthp lowerthn lowerp lowern ncml frontsupply 0 preamp

* Threshold code
* One source sets the code through its bits, each behind the 1 kohm of a register output.
.param code_value=128
Vcode code 0 {code_value}
Bcode0 codesource0 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bcode1 codesource1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bcode2 codesource2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bcode3 codesource3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bcode4 codesource4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bcode5 codesource5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bcode6 codesource6 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Bcode7 codesource7 0 V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
Rcode0 codesource0 code0 1k
Rcode1 codesource1 code1 1k
Rcode2 codesource2 code2 1k
Rcode3 codesource3 code3 1k
Rcode4 codesource4 code4 1k
Rcode5 codesource5 code5 1k
Rcode6 codesource6 code6 1k
Rcode7 codesource7 code7 1k

* Threshold DAC and preamp
Xdac code0 code1 code2 code3 code4 code5 code6 code7 thp thn ncml frontsupply 0 offset_dac
Xpreamp inp inn thp thn outp outn ncml vdd 0 preamp

* Sampler's first stage
* Both its latches read the preamp, and the stages behind its buffers do not reach it.
* Hold the clock with latch A reading. At every instant but an edge one read pair on
* each output reads and the other holds, as here.
Vclockp clockp 0 {vdd}
Vclockn clockn 0 {0.55*vdd}
Xsampler outp outn outp outn evenp evenn oddp oddn clockp clockn ncml samplersupply 0 cl_pair size=1

* Give every node 1 Gohm to ground
* Nodes such as the source of the holding latch's read pair, under its off clock switch,
* are held only by leakage. Without a shunt the first operating point at tt failed, with
* 10 Gohm a fresh one at ff_high_rc. The shunt draws under 1 nA and moves the DAC
* output by less than 0.1 mV.
.option rshunt=1e9

.control
* Declare the figures in the constant plot, where every analysis can reach them
let failures = 0
let ctle_cm = 0
let cm_offset = 0
let dac_low = 0
let dac_high = 0
let lsb = 0
let target = 0
let code_value = 128
let step_count = 0
let dac_output = 0
let miss = 0
let window_low = 0
let window_high = 0
let sweep_step = 0
let transmitter_up = 0
let balance_up = 0
let balance_down = 0
let balance_error = 0
let hysteresis = 0
let margins = vector(24)
let margin = 0
let min_margin = 1
let supply_ma = 0
let out_cm = 0
let loop_first = 0
let loop_second = 0
let gain_high = 0
let gain_low = 0
let difference_low = 0
let value = 0
let count = 0
let index = 0
let magnitude = 0
let levels = vector(7)
let codes = vector(7)
let outputs = vector(7)
let windows_low = vector(7)
let windows_high = vector(7)
let level_index = 0

* Read the CTLE's output common mode at zero input
echo "preamp bench: operating point at zero input"
op
let ctle_cm = (v(inp) + v(inn)) / 2

* Start every analysis from a fresh parse
* An operating point solved from the last one lost bias_gen's loops to NaN after a
* code carry or a DC sweep at some corners, and every later analysis inherited the NaN.
* So each code and input level is set with alterparam and the deck is reset.

* Read the DAC's ends
echo "preamp bench: DAC at codes 0 and 255"
alterparam code_value = 0
reset
op
let dac_low = v(thp) - v(thn)
alterparam code_value = 255
reset
op
let dac_high = v(thp) - v(thn)
let lsb = (dac_high - dac_low) / 255

* Set the levels
foreach level -0.25 -0.19 -0.1 0 0.1 0.19 0.25
  let levels[level_index] = $level
  let level_index = level_index + 1
end

* Find a code whose DAC output lies within 0.6 LSB of each level
* Codes 127 and 128 sit just over half an LSB from zero, so a tolerance of half an LSB would never settle.
let level_index = 0
while level_index lt 7
  let target = levels[level_index]
  let code_value = floor((target - dac_low) / lsb + 0.5)
  let step_count = 0
  let miss = 1
  while (miss gt 0.5) & (step_count lt 6)
    alterparam code_value = $&code_value
    reset
    op
    let dac_output = v(thp) - v(thn)
    let miss = 0
    if dac_output - target gt 0.6 * lsb
      let code_value = code_value - 1
      let miss = 1
    end
    if target - dac_output gt 0.6 * lsb
      let code_value = code_value + 1
      let miss = 1
    end
    let step_count = step_count + 1
  end
  if miss gt 0.5
    let failures = failures + 1
    echo "level $&level_index: no code within 0.6 LSB"
  end
  let codes[level_index] = code_value
  let outputs[level_index] = dac_output
  echo "level $&level_index: code $&code_value"
  let level_index = level_index + 1
end

* Bound a window 20 mV either side of each DAC output on the CTLE transfer
* At ss_low_rc the CTLE reaches only about 260 mV, so a window edge beyond the
* transfer is held at its end.
echo "preamp bench: CTLE transfer"
reset
dc vtransmitter -2 2 20m
let ctle_out = v(inp) - v(inn)
let count = length(ctle_out)
let level_index = 0
while level_index lt 7
  let windows_low[level_index] = v(transmitter)[0]
  let windows_high[level_index] = v(transmitter)[count - 1]
  let value = outputs[level_index] - 0.02
  if value gt ctle_out[0]
    let index = floor(mean(ctle_out lt value) * count + 0.5) - 1
    let windows_low[level_index] = v(transmitter)[index] + (value - ctle_out[index]) * 0.02 / (ctle_out[index + 1] - ctle_out[index])
  end
  let value = outputs[level_index] + 0.02
  if value lt ctle_out[count - 1]
    let index = floor(mean(ctle_out lt value) * count + 0.5) - 1
    let windows_high[level_index] = v(transmitter)[index] + (value - ctle_out[index]) * 0.02 / (ctle_out[index + 1] - ctle_out[index])
  end
  if (outputs[level_index] le ctle_out[0]) | (outputs[level_index] ge ctle_out[count - 1])
    let failures = failures + 1
    echo "level $&level_index: the CTLE does not reach the DAC output"
  end
  let level_index = level_index + 1
end

let level_index = 0
foreach level -0.25 -0.19 -0.1 0 0.1 0.19 0.25
  let target = levels[level_index]
  let magnitude = abs(target * 1000)
  if target lt 0
    set tag = n$&magnitude
  else
    if target gt 0
      set tag = p$&magnitude
    else
      set tag = 0
    end
  end
  let code_value = codes[level_index]
  let dac_output = outputs[level_index]
  let window_low = windows_low[level_index]
  let window_high = windows_high[level_index]
  let level_index = level_index + 1
  alterparam code_value = $&code_value
  echo "dac_code_{$tag} = $&code_value"
  let value = 1000 * dac_output
  echo "dac_output_mv_{$tag} = $&value"
  let sweep_step = (window_high - window_low) / 100

  * Find the balance sweeping up, then down
  echo "threshold {$tag}: balance"
  reset
  dc vtransmitter $&window_low $&window_high $&sweep_step
  let vout = v(outp) - v(outn)
  let ctle_out = v(inp) - v(inn)
  let count = length(vout)
  if (vout[0] lt 0) & (vout[count - 1] gt 0)
    let index = floor(mean(vout lt 0) * count + 0.5) - 1
    let value = -vout[index] / (vout[index + 1] - vout[index])
    let transmitter_up = v(transmitter)[index] + value * (v(transmitter)[index + 1] - v(transmitter)[index])
    let balance_up = ctle_out[index] + value * (ctle_out[index + 1] - ctle_out[index])
  else
    let transmitter_up = (window_low + window_high) / 2
    let balance_up = 1
    let failures = failures + 1
    echo "threshold {$tag}: no upward crossing"
  end
  reset
  dc vtransmitter $&window_high $&window_low -$&sweep_step
  let vout = v(outp) - v(outn)
  let ctle_out = v(inp) - v(inn)
  let count = length(vout)
  if (vout[0] gt 0) & (vout[count - 1] lt 0)
    let index = floor(mean(vout gt 0) * count + 0.5) - 1
    let value = vout[index] / (vout[index] - vout[index + 1])
    let balance_down = ctle_out[index] + value * (ctle_out[index + 1] - ctle_out[index])
  else
    let balance_down = -1
    let failures = failures + 1
    echo "threshold {$tag}: no downward crossing"
  end
  let value = 1000 * balance_up
  echo "threshold_mv_{$tag} = $&value"
  let value = 1000 * abs(balance_up - dac_output)
  if value gt balance_error
    let balance_error = value
  end
  let value = 1000 * abs(balance_up - balance_down)
  if value gt hysteresis
    let hysteresis = value
  end

  * Take Vds - Vdsat of every FinFET with the input at the balance
  * Every device of the preamp is meant to be saturated, the diodes included.
  echo "threshold {$tag}: operating point"
  alterparam transmitter_level = $&transmitter_up
  reset
  op
  let margins[0] = v(xpreamp.unitdrain) - @n.xpreamp.nunit[vdssat]
  let margins[1] = v(vdd) - v(xpreamp.unitdrain) - @n.xpreamp.npdiode[vdssat]
  let margins[2] = v(vdd) - v(xpreamp.local) - @n.xpreamp.npmirror[vdssat]
  let margins[3] = v(xpreamp.local) - @n.xpreamp.nlocal[vdssat]
  let margins[4] = v(xpreamp.differencen) - v(xpreamp.signalp) - @n.xpreamp.nsignalp[vdssat]
  let margins[5] = v(xpreamp.differencep) - v(xpreamp.signaln) - @n.xpreamp.nsignaln[vdssat]
  let margins[6] = v(xpreamp.signalp) - @n.xpreamp.ntailsignalp[vdssat]
  let margins[7] = v(xpreamp.signaln) - @n.xpreamp.ntailsignaln[vdssat]
  let margins[8] = v(xpreamp.differencep) - v(xpreamp.thresholdp) - @n.xpreamp.nthresholdp[vdssat]
  let margins[9] = v(xpreamp.differencen) - v(xpreamp.thresholdn) - @n.xpreamp.nthresholdn[vdssat]
  let margins[10] = v(xpreamp.thresholdp) - @n.xpreamp.ntailthresholdp[vdssat]
  let margins[11] = v(xpreamp.thresholdn) - @n.xpreamp.ntailthresholdn[vdssat]
  let margins[12] = v(xpreamp.differencep) - v(xpreamp.feedbackfirst) - @n.xpreamp.nfeedbackfirstp[vdssat]
  let margins[13] = v(xpreamp.differencen) - v(xpreamp.feedbackfirst) - @n.xpreamp.nfeedbackfirstn[vdssat]
  let margins[14] = v(xpreamp.feedbackfirst) - @n.xpreamp.ntailfeedbackfirst[vdssat]
  let margins[15] = v(xpreamp.middlen) - v(xpreamp.middlecommon) - @n.xpreamp.nmiddlep[vdssat]
  let margins[16] = v(xpreamp.middlep) - v(xpreamp.middlecommon) - @n.xpreamp.nmiddlen[vdssat]
  let margins[17] = v(xpreamp.middlecommon) - @n.xpreamp.ntailmiddle[vdssat]
  let margins[18] = v(outn) - v(xpreamp.gaincommon) - @n.xpreamp.ngainp[vdssat]
  let margins[19] = v(outp) - v(xpreamp.gaincommon) - @n.xpreamp.ngainn[vdssat]
  let margins[20] = v(xpreamp.gaincommon) - @n.xpreamp.ntailgain[vdssat]
  let margins[21] = v(outp) - v(xpreamp.feedbacksecond) - @n.xpreamp.nfeedbacksecondp[vdssat]
  let margins[22] = v(outn) - v(xpreamp.feedbacksecond) - @n.xpreamp.nfeedbacksecondn[vdssat]
  let margins[23] = v(xpreamp.feedbacksecond) - @n.xpreamp.ntailfeedbacksecond[vdssat]
  let margin = 1000 * vecmin(margins)
  echo "saturation_margin_mv_{$tag} = $&margin"
  if margin lt min_margin * 1000
    let min_margin = margin / 1000
  end
  let value = 1000 * abs((v(thp) + v(thn)) / 2 - ctle_cm)
  echo "dac_cm_offset_mv_{$tag} = $&value"
  if value gt cm_offset
    let cm_offset = value
  end
  if target = 0
    let out_cm = (v(outp) + v(outn)) / 2
    let supply_ma = -1000 * i(vsupply)
    let loop_first = @n.xpreamp.nfeedbackfirstp[gm] / (1 / @r.xpreamp.rdifferencep[resistance] + @n.xpreamp.nfeedbackfirstp[gds] + @n.xpreamp.nsignaln[gds] + @n.xpreamp.nthresholdp[gds])
    let loop_second = @n.xpreamp.nfeedbacksecondp[gm] / (1 / @r.xpreamp.routp[resistance] + @n.xpreamp.nfeedbacksecondp[gds] + @n.xpreamp.ngainn[gds])
  end

  * Take the gain from the pins at 100 MHz and 8 GHz
  echo "threshold {$tag}: ac"
  ac lin 3 100meg 8g
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let difference = mag((v(xpreamp.differencep) - v(xpreamp.differencen)) / (v(inp) - v(inn)))
  let gain_low = gain[0]
  let gain_high = gain[2]
  let difference_low = difference[0]
  echo "gain_db_{$tag} = $&gain_high"
  echo "dc_gain_db_{$tag} = $&gain_low"
  echo "difference_gain_{$tag} = $&difference_low"
end

* Print the figures
let saturation_margin_mv = 1000 * min_margin
let dac_cm_offset_mv = cm_offset
let ctle_cm_v = ctle_cm
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "dac_cm_offset_mv = $&dac_cm_offset_mv"
echo "ctle_cm_v = $&ctle_cm_v"
echo "balance_error_mv = $&balance_error"
echo "hysteresis_mv = $&hysteresis"
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply_ma"
echo "loop_gain_first = $&loop_first"
echo "loop_gain_second = $&loop_second"
echo "rscale = $&rscale"
echo "cscale = $&cscale"
echo "measure_failures = $&failures"
.endc
.end
