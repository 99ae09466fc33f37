preamp bench: balance, gain and operating point at five thresholds

* Supplies
* The bias and the sampler have supplies of their own, so that supply_ma holds the preamp alone.
Vsupply vdd 0 {vdd}
Vbias biassupply 0 {vdd}
Vsampler samplersupply 0 {vdd}

* Bias from the reference current
Ireference biassupply iref 20u
Xbias iref nbias ncml biassupply 0 bias_gen

* CTLE output, 300 ohm a side
Vinputcommon inputcommon 0 0.5
Vinput inputdifference 0 0 ac 1
Einputp drivep inputcommon inputdifference 0 0.5
Einputn driven inputcommon inputdifference 0 -0.5
Rinputp drivep inp 300
Rinputn driven inn 300

* Threshold DAC, 1 kohm a side
Vthresholdcommon thresholdcommon 0 0.5
Vthreshold thresholddifference 0 0
Ethresholdp dacp thresholdcommon thresholddifference 0 0.5
Ethresholdn dacn thresholdcommon thresholddifference 0 -0.5
Rthresholdp dacp thp 1k
Rthresholdn dacn thn 1k

* Preamp
Xpreamp inp inn thp thn outp outn ncml vdd 0 preamp

* Sampler's first stage
* Both its latches read the preamp, and the stages behind its buffers do not reach it.
* Hold the clock with latch A reading. At every instant but an edge one read pair on
* each output reads and the other holds, as here.
Vclockp clockp 0 {vdd}
Vclockn clockn 0 {0.55*vdd}
Xsampler outp outn outp outn evenp evenn oddp oddn clockp clockn ncml samplersupply 0 cl_pair size=1

.control
* Keep the figures in the constant plot so that every analysis sees them
let failures = 0
let balance_error = 0
let balance_error_cm30 = 0
let min_margin = 1
let out_cm = 0
let supply_ma = 0
let loop_first = 0
let loop_second = 0
let input_cap = 0
let margins = vector(17)
let level = 0
let magnitude = 0
let margin = 0
let gain_high = 0
let gain_low = 0
let difference_low = 0
let low = 0
let high = 0
let crossing_up = 0
let crossing_down = 0
let crossing = 0
let count = 0
let below = 0
let above = 0
let index = 0
let error = 0
let step = 0
let input = 0
let point = 0
let value = 0

foreach threshold -0.25 -0.15 0 0.15 0.25
  let level = $threshold
  let magnitude = abs(level * 1000)
  if level < 0
    set tag = n$&magnitude
  else
    if level > 0
      set tag = p$&magnitude
    else
      set tag = 0
    end
  end
  echo "threshold {$tag}: operating point"
  alter vthreshold dc = $threshold
  alter vinput dc = $threshold

  * Take Vds - Vdsat of every device with the input at the threshold
  op
  let margins[0] = v(xpreamp.differencen) - v(xpreamp.signalp) - @n.xpreamp.nsignalp[vdssat]
  let margins[1] = v(xpreamp.differencep) - v(xpreamp.signaln) - @n.xpreamp.nsignaln[vdssat]
  let margins[2] = v(xpreamp.signalp) - @n.xpreamp.ntailsignalp[vdssat]
  let margins[3] = v(xpreamp.signaln) - @n.xpreamp.ntailsignaln[vdssat]
  let margins[4] = v(xpreamp.differencep) - v(xpreamp.thresholdp) - @n.xpreamp.nthresholdp[vdssat]
  let margins[5] = v(xpreamp.differencen) - v(xpreamp.thresholdn) - @n.xpreamp.nthresholdn[vdssat]
  let margins[6] = v(xpreamp.thresholdp) - @n.xpreamp.ntailthresholdp[vdssat]
  let margins[7] = v(xpreamp.thresholdn) - @n.xpreamp.ntailthresholdn[vdssat]
  let margins[8] = v(xpreamp.differencep) - v(xpreamp.feedbackfirst) - @n.xpreamp.nfeedbackfirstp[vdssat]
  let margins[9] = v(xpreamp.differencen) - v(xpreamp.feedbackfirst) - @n.xpreamp.nfeedbackfirstn[vdssat]
  let margins[10] = v(xpreamp.feedbackfirst) - @n.xpreamp.ntailfeedbackfirst[vdssat]
  let margins[11] = v(outn) - v(xpreamp.gaincommon) - @n.xpreamp.ngainp[vdssat]
  let margins[12] = v(outp) - v(xpreamp.gaincommon) - @n.xpreamp.ngainn[vdssat]
  let margins[13] = v(xpreamp.gaincommon) - @n.xpreamp.ntailgain[vdssat]
  let margins[14] = v(outp) - v(xpreamp.feedbacksecond) - @n.xpreamp.nfeedbacksecondp[vdssat]
  let margins[15] = v(outn) - v(xpreamp.feedbacksecond) - @n.xpreamp.nfeedbacksecondn[vdssat]
  let margins[16] = v(xpreamp.feedbacksecond) - @n.xpreamp.ntailfeedbacksecond[vdssat]
  let margin = 1000 * vecmin(margins)
  echo "vds_margin_mv_{$tag} = $&margin"
  if margin < min_margin * 1000
    let min_margin = margin / 1000
  end
  if level = 0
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
  if level = 0
    let input_current = (v(drivep) - v(inp)) / 300
    let input_cap = 1e15 * imag(input_current[1] / v(inp)[1]) / (2 * pi * frequency[1])
  end

  * Find the zero crossing sweeping up, then down
  echo "threshold {$tag}: balance"
  let low = level - 0.04
  let high = level + 0.04
  dc vinput $&low $&high 0.1m
  let vout = v(outp) - v(outn)
  let count = length(vout)
  let below = mean(vout lt 0) * count
  if (vout[0] < 0) & (vout[count - 1] > 0)
    let index = floor(below + 0.5) - 1
    let crossing_up = v(inputdifference)[index] - vout[index] * 1e-4 / (vout[index + 1] - vout[index])
  else
    let crossing_up = 1
    let failures = failures + 1
    echo "threshold {$tag}: no upward crossing"
  end
  dc vinput $&high $&low -0.1m
  let vout = v(outp) - v(outn)
  let above = mean(vout gt 0) * count
  if (vout[0] > 0) & (vout[count - 1] < 0)
    let index = floor(above + 0.5) - 1
    let crossing_down = v(inputdifference)[index] + vout[index] * 1e-4 / (vout[index + 1] - vout[index])
  else
    let crossing_down = 1
    let failures = failures + 1
    echo "threshold {$tag}: no downward crossing"
  end
  let error = 1000 * abs(crossing_up - level)
  if error > balance_error
    let balance_error = error
  end
  let error = 1000 * abs(crossing_down - level)
  if error > balance_error
    let balance_error = error
  end

  * Print the transfer in 50 mV steps
  dc vinput -0.3 0.3 50m
  let vout = 1000 * (v(outp) - v(outn))
  let step = 0
  while step < length(vout)
    let input = -300 + 50 * step
    let point = abs(input)
    if input < 0
      set at = n$&point
    else
      if input > 0
        set at = p$&point
      else
        set at = 0
      end
    end
    let value = vout[step]
    echo "transfer_{$tag}_at_{$at}_mv = $&value"
    let step = step + 1
  end
end

* Steer both pairs by 350 mV
foreach threshold -0.35 0.35
  let level = $threshold
  set tag = p350
  if level < 0
    set tag = n350
  end
  echo "threshold {$tag}: ac"
  alter vthreshold dc = $threshold
  alter vinput dc = $threshold
  ac lin 3 100meg 8g
  let difference = mag((v(xpreamp.differencep) - v(xpreamp.differencen)) / (v(inp) - v(inn)))
  let difference_low = difference[0]
  echo "difference_gain_{$tag} = $&difference_low"
end

* Repeat the upward balance sweeps with the DAC common mode 30 mV high
echo "balance with the DAC common mode 30 mV above the input"
alter vthresholdcommon dc = 0.53
foreach threshold -0.25 -0.15 0 0.15 0.25
  let level = $threshold
  alter vthreshold dc = $threshold
  let low = level - 0.04
  let high = level + 0.04
  dc vinput $&low $&high 0.1m
  let vout = v(outp) - v(outn)
  let count = length(vout)
  let below = mean(vout lt 0) * count
  if (vout[0] < 0) & (vout[count - 1] > 0)
    let index = floor(below + 0.5) - 1
    let crossing = v(inputdifference)[index] - vout[index] * 1e-4 / (vout[index + 1] - vout[index])
    let error = 1000 * abs(crossing - level)
    if error > balance_error_cm30
      let balance_error_cm30 = error
    end
  else
    let failures = failures + 1
    echo "threshold $threshold: no crossing with the offset common mode"
  end
end

* Print the figures
let min_margin_mv = 1000 * min_margin
echo "balance_error_mv = $&balance_error"
echo "balance_error_cm30_mv = $&balance_error_cm30"
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply_ma"
echo "min_vds_margin_mv = $&min_margin_mv"
echo "loop_gain_first = $&loop_first"
echo "loop_gain_second = $&loop_second"
echo "input_cap_ff = $&input_cap"
echo "measure_failures = $&failures"
.endc
.end
