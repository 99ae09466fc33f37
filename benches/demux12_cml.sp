* demux12_cml bench: sampler and 4 GHz stages on the real clock path

* Include the levels and the leaves inside them that the bench does not list as its cells
.include $ROOT/circuits/clockpath.sp
.include $ROOT/circuits/demux12_cml.sp
.include $ROOT/circuits/clock_load_bias.sp
.include $ROOT/circuits/ckbuf_cml.sp
.include $ROOT/circuits/div2_cml.sp
.include $ROOT/circuits/cml_buf.sp
.include $ROOT/circuits/div2_cmos.sp
.include $ROOT/circuits/cl_pair.sp
.include $ROOT/circuits/cl_pair_dummy.sp

* Set the timing and the levels
* The data holds +100 mV for the first 12 bits, while the clock path starts.
* clockdelay puts the rising 8 GHz trunk crossing at the centre of each even bit at the
* sampler input at tt.
.param unit=62.5p edge=15p start=0.75n
.param datacm=0.5 clockdelay=35p

* Supply each group of blocks through its own ammeter
Vsupply supply 0 {vdd}
Vsampler supply vddsampler 0
Vstageeven supply vddeven 0
Vstageodd supply vddodd 0
Vpreamps supply vddpreamps 0
Vconverters supply vddconverters 0

* Bias every tail from the reference current
Ireference supply iref 20u
Xbias iref nbias ncml supply 0 bias_gen

* Supply the clock path on its own
* Start the divider with I high. Left at balance, the divider of this clock path does not
* start by itself, and an operating point with it and every latch at balance does not
* converge. The saturation check sets this supply to zero for the same reason.
Vclock vddclock 0 {vdd}
.ic v(xclock.ip)={vdd} v(xclock.in)={0.5*vdd}

* Drive the 8 GHz clock as the lane does, 0.6 Vpp a side behind 50 ohm
Vclockp clocksourcep 0 pulse({vdd-0.6} {vdd} {clockdelay} {edge} {edge} {unit-edge} {2*unit})
Vclockn clocksourcen 0 pulse({vdd} {vdd-0.6} {clockdelay} {edge} {edge} {unit-edge} {2*unit})
Rclockp clocksourcep ckinp 50
Rclockn clocksourcen ckinn 50

* Clock path and its trunks
Xclock ckinp ckinn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vddclock 0 clockpath
Cwck8p ck8p 0 {6f*cscale*wirescale}
Cwck8n ck8n 0 {6f*cscale*wirescale}
Cwck4p ck4p 0 {6f*cscale*wirescale}
Cwck4n ck4n 0 {6f*cscale*wirescale}
Cwclk2 clk2 0 {4f*cscale*wirescale}

* Drive the preamp as the CTLE does, 300 ohm a side
* The control block writes the PRBS7 pattern into both sources. Start them off balance,
* because an operating point with every latch at balance does not converge at ss_cold.
Vdatap datasourcep 0 pwl(0 {datacm+0.05} 1n {datacm+0.05})
Vdatan datasourcen 0 pwl(0 {datacm-0.05} 1n {datacm-0.05})
Rdatap datasourcep inp 300
Rdatan datasourcen inn 300

* Hold the threshold at zero, 1 kohm a side as the DAC drives it
Vthreshold thresholdsource 0 {datacm}
Rthresholdp thresholdsource thp 1k
Rthresholdn thresholdsource thn 1k

* Reach the clock pins of the live blocks through sense sources and links
* The links are 1 mohm in the transient. For the saturation check the bench opens them
* and closes the static sources instead, which it sets to the trunk levels it measured.
.param link=1m open=1T
Vsensesamplerp ck8p sensesamplerp 0
Vsensesamplern ck8n sensesamplern 0
Rlinksamplerp sensesamplerp samplerclockp {link}
Rlinksamplern sensesamplern samplerclockn {link}
Vsensestagep ck4p sensestagep 0
Vsensestagen ck4n sensestagen 0
Rlinkstagep sensestagep stageclockp {link}
Rlinkstagen sensestagen stageclockn {link}
Vstatic8p static8p 0 {vdd}
Vstatic8n static8n 0 {vdd}
Vstatic4p static4p 0 {vdd}
Vstatic4n static4n 0 {vdd}
Rstatic8p static8p samplerclockp {open}
Rstatic8n static8n samplerclockn {open}
Rstatic4p static4p stageclockp {open}
Rstatic4n static4n stageclockn {open}

* Amplify and subtract the threshold
Xpreamp inp inn thp thn prep pren ncml vddpreamps 0 preamp

* Split 16 Gb/s into two 8 Gb/s streams
Xsampler prep pren samplerclockp samplerclockn evenp evenn oddp oddn ncml vddsampler 0 demux12_cml size=1

* Split each stream into two 4 Gb/s streams
Xstageeven evenp evenn stageclockp stageclockn evenevenp evenevenn evenoddp evenoddn ncml vddeven 0 demux12_cml size=0.75 holdfins=12
Xstageodd oddp oddn stageclockp stageclockn oddevenp oddevenn oddoddp oddoddn ncml vddodd 0 demux12_cml size=0.75 holdfins=12

* Convert the outputs to CMOS
* Each converter drives a demux12_cmos input, which presents about 1 fF through its open pass gate.
Xconverteveneven evenevenp evenevenn cmoseveneven nbias vddconverters 0 cml2cmos
Xconverterevenodd evenoddp evenoddn cmosevenodd nbias vddconverters 0 cml2cmos
Xconverteroddeven oddevenp oddevenn cmosoddeven nbias vddconverters 0 cml2cmos
Xconverteroddodd oddoddp oddoddn cmosoddodd nbias vddconverters 0 cml2cmos
Cdemuxeveneven cmoseveneven 0 {1f*cscale}
Cdemuxevenodd cmosevenodd 0 {1f*cscale}
Cdemuxoddeven cmosoddeven 0 {1f*cscale}
Cdemuxoddodd cmosoddodd 0 {1f*cscale}

* Stand in for the upper and lower slicers on the trunks
* Real instances of their samplers and 4 GHz stages took the run to 5 CPU minutes, so
* each trunk side carries the clock charge that the live blocks draw on an edge at tt,
* 3.9 fF for each of two samplers and 3.76 fF for each of four 4 GHz stages. They model
* FinFET gates and carry no cscale. The bench prints the live blocks' charge at every
* corner, so that you can see how far the stand-ins are off.
Csamplers8p ck8p 0 7.8f
Csamplers8n ck8n 0 7.8f
Cstages4p ck4p 0 15f
Cstages4n ck4n 0 15f

* Copy of the replica for the saturation check
* The real replica sits in the clock path, which is unpowered in the operating points.
Vreplicacopy supply vddreplicacopy 0
Vopchain opchain 0 {0.75*vdd}
Xopreplica opchain opchain opreplicap opreplican ncml vddreplicacopy 0 cq_replica size=5

* Echo the passive scales
.csparam rscale={rscale}
.csparam cscale={cscale}
.csparam supplyvoltage={vdd}
.csparam unit={unit}
.csparam start={start}
.csparam datacm={datacm}

.control
echo "rscale = $&rscale"
echo "cscale = $&cscale"

* Make 168 bits of PRBS7 after the common-mode start
* Bits 0 to 79 swing +/-100 mV and the rest +/-20 mV differential at the preamp input,
* the smallest eye of the specification. Bits 4 to 79 and 80 to 155 are checked.
echo "demux12_cml bench: writing the PRBS7 pattern"
setplot const
let halfedge = 7.5e-12
let splitbit = 80
let firstbit = 4
let lastbit = 155
let step = 1e-12
let nbits = 168
let bits = vector(nbits)
let amplitude = vector(nbits)
let register = vector(7)*0 + 1
let j = 0
while j < nbits
  let bits[j] = register[6]
  let feedback = register[6] + register[5] - 2*register[6]*register[5]
  let k = 6
  while k > 0
    let register[k] = register[k-1]
    let k = k - 1
  end
  let register[0] = feedback
  let amplitude[j] = 0.05
  if j >= splitbit
    let amplitude[j] = 0.01
  end
  let j = j + 1
end

* Ramp each bit boundary over one 15 ps edge
let wavep = vector(4*nbits + 2)
let waven = vector(4*nbits + 2)
let wavep[1] = datacm + 0.05
let waven[1] = datacm - 0.05
let before = 0.05
let j = 0
let p = 2
while j < nbits
  let after = (2*bits[j] - 1)*amplitude[j]
  let wavep[p] = start + j*unit - halfedge
  let wavep[p+1] = datacm + before
  let wavep[p+2] = start + j*unit + halfedge
  let wavep[p+3] = datacm + after
  let waven[p] = start + j*unit - halfedge
  let waven[p+1] = datacm - before
  let waven[p+2] = start + j*unit + halfedge
  let waven[p+3] = datacm - after
  let before = after
  let p = p + 4
  let j = j + 1
end
alter @vdatap[pwl] = wavep
alter @vdatan[pwl] = waven
let balancewave = vector(4)
let balancewave[1] = datacm
let balancewave[2] = 1e-9
let balancewave[3] = datacm

* Keep the replica's tail currents
save all @n.xclock.xreplica.nreadtail[ids] @n.xclock.xreplica.nbuffertail[ids]
echo "demux12_cml bench: transient of 10.95 ns at a 1 ps step"
tran 1p 10.95n 0 1p

* Average the supply currents over whole 4 GHz periods
meas tran samplercurrent avg i(vsampler) from=1.75n to=9.75n > /dev/null
meas tran stagecurrent avg i(vstageeven) from=1.75n to=9.75n > /dev/null
meas tran oddstagecurrent avg i(vstageodd) from=1.75n to=9.75n > /dev/null
meas tran clockcurrent avg i(vclock) from=1.75n to=9.75n > /dev/null
let replicatails = @n.xclock.xreplica.nreadtail[ids] + @n.xclock.xreplica.nbuffertail[ids]
meas tran replicacurrent avg replicatails from=1.75n to=9.75n > /dev/null
let supply_sampler_ma = 1000*samplercurrent
let supply_stage_ma = 1000*stagecurrent
let supply_clockpath_ma = -1000*clockcurrent
let supply_replica_ma = 1000*replicacurrent
let supply_latches_ma = 1000*(3*(samplercurrent + stagecurrent + oddstagecurrent) + replicacurrent)
echo "supply_sampler_ma = $&supply_sampler_ma"
echo "supply_stage_ma = $&supply_stage_ma"
echo "supply_clockpath_ma = $&supply_clockpath_ma"
echo "supply_replica_ma = $&supply_replica_ma"
echo "supply_latches_ma = $&supply_latches_ma"

* Resample the nets on a 1 ps grid
let clock8 = v(ck8p) - v(ck8n)
let clock4 = v(ck4p) - v(ck4n)
let clock8p = v(ck8p)
let clock8n = v(ck8n)
let clock4p = v(ck4p)
let clock4n = v(ck4n)
let replicain = v(xclock.t3p) - v(xclock.t3n)
let chaincm = (v(xclock.t3p) + v(xclock.t3n))/2
let preamp = v(prep) - v(pren)
let samplereven = v(evenp) - v(evenn)
let samplerodd = v(oddp) - v(oddn)
let oddodd = v(oddoddp) - v(oddoddn)
let oddeven = v(oddevenp) - v(oddevenn)
let evenodd = v(evenoddp) - v(evenoddn)
let eveneven = v(evenevenp) - v(evenevenn)
let heldodd = v(xstageodd.x2.latchap) - v(xstageodd.x2.latchan)
let heldeven = v(xstageeven.x2.latchap) - v(xstageeven.x2.latchan)
let samplerclockcharge = integ(i(vsensesamplerp))
let stageclockcharge = integ(i(vsensestagep))
linearize clock8 clock4 clock8p clock8n clock4p clock4n replicain chaincm preamp samplereven samplerodd oddodd oddeven evenodd eveneven heldodd heldeven samplerclockcharge stageclockcharge
let missed = 0
let last = length(clock4) - 2

* Time the preamp from each bit boundary in the large half
echo "demux12_cml bench: timing the preamp"
let delaysum = 0
let delaycount = 0
let j = firstbit
while j < splitbit
  if bits[j] <> bits[j-1]
    let first = floor((start + j*unit)/step)
    let i = first
    let found = 0
    while found = 0
      if preamp[i]*preamp[i+1] <= 0
        let found = 1
      else
        let i = i + 1
        if i > first + 45
          let found = -1
        end
      end
    end
    if found = 1
      let delaysum = delaysum + (i + preamp[i]/(preamp[i] - preamp[i+1]))*step - start - j*unit
      let delaycount = delaycount + 1
    else
      let missed = missed + 1
    end
  end
  let j = j + 1
end
if delaycount = 0
  echo "error: the preamp output never crossed"
  quit 1
end
let preampdelay = delaysum/delaycount
let preamp_delay_ps = 1e12*preampdelay
echo "preamp_delay_ps = $&preamp_delay_ps"

* Time the sampler from each rising 8 GHz crossing in the large half
* The clock should rise at the centre of each even bit at the sampler input.
echo "demux12_cml bench: timing the sampler"
let delaysum = 0
let delaycount = 0
let offsetsum = 0
let k = 2
while 2*k < splitbit
  let centre = start + (2*k + 0.5)*unit + preampdelay
  let first = floor((centre - unit/2)/step)
  let i = first
  let found = 0
  while found = 0
    if clock8[i] < 0
      if clock8[i+1] >= 0
        let found = 1
      end
    end
    if found = 0
      let i = i + 1
      if i > first + 62
        let found = -1
      end
    end
  end
  if found = 1
    let edge = (i + clock8[i]/(clock8[i] - clock8[i+1]))*step
    let offsetsum = offsetsum + edge - centre
    let first = i
    let s = 0
    while s < 2
      if s = 0
        let trace = samplerodd
        let change = bits[2*k] - bits[2*k-2]
      else
        let trace = samplereven
        let change = bits[2*k-1] - bits[2*k-3]
      end
      if change <> 0
        let i = first
        let found = 0
        while found = 0
          if trace[i]*trace[i+1] <= 0
            let found = 1
          else
            let i = i + 1
            if i > first + 50
              let found = -1
            end
          end
        end
        if found = 1
          let delaysum = delaysum + (i + trace[i]/(trace[i] - trace[i+1]))*step - edge
          let delaycount = delaycount + 1
        else
          let missed = missed + 1
        end
      end
      let s = s + 1
    end
  else
    let missed = missed + 1
  end
  let k = k + 1
end
let tcq_8g_ps = 0
if delaycount > 0
  let tcq_8g_ps = 1e12*delaysum/delaycount
end
let sampling_offset_ps = 1e12*offsetsum/(k - 2)
echo "tcq_8g_ps = $&tcq_8g_ps"
echo "sampling_offset_ps = $&sampling_offset_ps"

* Time the replica on every edge and number the rising 4 GHz crossings
* The divider may start in either state, so the 4 GHz clock rises after the falling 8 GHz
* crossing at 4m + 1.5 or at 4m + 3.5 bit times. The first rising crossing sets which,
* and every later one must agree.
echo "demux12_cml bench: timing the replica"
let lastedge = 39
let rise4 = vector(lastedge + 1)
let shift = -1
let delaysum = 0
let delaycount = 0
let i = floor((start + 2*unit)/step)
while i < last - 60
  if replicain[i]*replicain[i+1] <= 0
    let edge = (i + replicain[i]/(replicain[i] - replicain[i+1]))*step
    let first = i
    let found = 0
    while found = 0
      if clock4[i]*clock4[i+1] <= 0
        let found = 1
      else
        let i = i + 1
        if i > first + 60
          let found = -1
        end
      end
    end
    if found = 1
      let crossing = (i + clock4[i]/(clock4[i] - clock4[i+1]))*step
      let delaysum = delaysum + crossing - edge
      let delaycount = delaycount + 1
      if clock4[i] < 0
        let position = (crossing - start - preampdelay)/unit - 2
        if shift < 0
          let shift = 0
          if abs(position - 4*floor(position/4 + 0.5)) > 1
            let shift = 2
          end
        end
        let m = floor((position - shift)/4 + 0.5)
        if abs(position - shift - 4*m) > 1
          echo "error: the 4 GHz clock lost its phase"
          quit 1
        end
        if m >= 1
          if m <= lastedge
            let rise4[m] = crossing
          end
        end
      end
    else
      let missed = missed + 1
    end
    let i = first + 10
  end
  let i = i + 1
end
let m = 1
while m <= lastedge
  if rise4[m] = 0
    echo "error: no rising 4 GHz crossing in period $&m"
    quit 1
  end
  let m = m + 1
end
let cq_replica_ps = 1e12*delaysum/delaycount
let replica_tracking_ps = cq_replica_ps - tcq_8g_ps
echo "cq_replica_ps = $&cq_replica_ps"
echo "replica_tracking_ps = $&replica_tracking_ps"
echo "divider_state = $&shift"

* Time the 4 GHz stages from each rising 4 GHz crossing
* Stream offsets give the sent bit 4m + offset that each output holds after rising edge m.
echo "demux12_cml bench: timing the 4 GHz stages"
let offsets = vector(4)
let offsets[0] = 0 + shift
let offsets[1] = -2 + shift
let offsets[2] = -1 + shift
let offsets[3] = -3 + shift
let delaysum = 0
let delaycount = 0
let m = 2
while m <= lastedge
  let first = floor(rise4[m]/step)
  let s = 0
  while s < 4
    if s = 0
      let trace = oddodd
    end
    if s = 1
      let trace = oddeven
    end
    if s = 2
      let trace = evenodd
    end
    if s = 3
      let trace = eveneven
    end
    let j = 4*m + offsets[s]
    if bits[j] <> bits[j-4]
      let i = first
      let found = 0
      while found = 0
        if trace[i]*trace[i+1] <= 0
          let found = 1
        else
          let i = i + 1
          if i > first + 60
            let found = -1
          end
        end
      end
      if found = 1
        let delaysum = delaysum + (i + trace[i]/(trace[i] - trace[i+1]))*step - rise4[m]
        let delaycount = delaycount + 1
      else
        let missed = missed + 1
      end
    end
    let s = s + 1
  end
  let m = m + 1
end
let tcq_4g_ps = 0
if delaycount > 0
  let tcq_4g_ps = 1e12*delaysum/delaycount
end
echo "tcq_4g_ps = $&tcq_4g_ps"

* Measure the swing and the 20% to 80% edges of both clock trunks
* The swing is the smaller single-ended peak to peak of the two sides. Each edge runs
* between 0.6 of the swing either side of zero, the worst edge of the data part counts.
echo "demux12_cml bench: measuring the clock trunks"
let first = floor((start + 2*unit)/step)
let c = 0
while c < 2
  if c = 0
    let trace = clock4
    let swing = vecmax(clock4p[first,last]) - vecmin(clock4p[first,last])
    let other = vecmax(clock4n[first,last]) - vecmin(clock4n[first,last])
  else
    let trace = clock8
    let swing = vecmax(clock8p[first,last]) - vecmin(clock8p[first,last])
    let other = vecmax(clock8n[first,last]) - vecmin(clock8n[first,last])
  end
  if other < swing
    let swing = other
  end
  let level = 0.6*swing
  let worst = 0
  let edges = 0
  let i = first + 30
  while i < last - 30
    if trace[i]*trace[i+1] <= 0
      let sign = 1
      if trace[i] > trace[i+1]
        let sign = -1
      end
      let low = i
      while sign*trace[low] > -level
        let low = low - 1
        if low < i - 30
          echo "error: a clock edge did not start within 30 ps"
          quit 1
        end
      end
      let high = i + 1
      while sign*trace[high] < level
        let high = high + 1
        if high > i + 30
          echo "error: a clock edge did not finish within 30 ps"
          quit 1
        end
      end
      let lowtime = low + (-level - sign*trace[low])/(sign*trace[low+1] - sign*trace[low])
      let hightime = high - 1 + (level - sign*trace[high-1])/(sign*trace[high] - sign*trace[high-1])
      if hightime - lowtime > worst
        let worst = hightime - lowtime
      end
      let edges = edges + 1
      let i = high
    end
    let i = i + 1
  end
  if c = 0
    let clock4high = (vecmax(clock4p[first,last]) + vecmax(clock4n[first,last]))/2
    let clock4low = (vecmin(clock4p[first,last]) + vecmin(clock4n[first,last]))/2
    let clock4_swing_v = swing
    let clock4_edge_ps = worst*step*1e12
    let clock4_edges = edges
  else
    let clock8high = (vecmax(clock8p[first,last]) + vecmax(clock8n[first,last]))/2
    let clock8low = (vecmin(clock8p[first,last]) + vecmin(clock8n[first,last]))/2
    let clock8_swing_v = swing
    let clock8_edge_ps = worst*step*1e12
  end
  let c = c + 1
end
let chainlevel = mean(chaincm[first,last])

* Measure the clock charge that the live blocks draw on an edge
* Each edge counts from the middle of the half period before it to the middle of the one
* after. The two live stages share their sense sources.
let c = 0
while c < 2
  if c = 0
    let trace = clock8
    let charge = samplerclockcharge
    let reach = 31
    let swingnow = clock8_swing_v
  else
    let trace = clock4
    let charge = stageclockcharge
    let reach = 62
    let swingnow = clock4_swing_v
  end
  let total = 0
  let edges = 0
  let i = first + reach
  while i < last - reach
    if trace[i]*trace[i+1] <= 0
      let sign = 1
      if trace[i] > trace[i+1]
        let sign = -1
      end
      let total = total + sign*(charge[i + reach] - charge[i - reach])
      let edges = edges + 1
      let i = i + 10
    end
    let i = i + 1
  end
  if c = 0
    let sampler_clock_ff = 1e15*total/edges/swingnow
  else
    let stage_clock_ff = 0.5e15*total/edges/swingnow
  end
  let c = c + 1
end
echo "sampler_clock_ff = $&sampler_clock_ff"
echo "stage_clock_ff = $&stage_clock_ff"
let clock4_swing_vdd = clock4_swing_v/supplyvoltage
let clock8_swing_vdd = clock8_swing_v/supplyvoltage
echo "clock4_swing_v = $&clock4_swing_v"
echo "clock4_swing_vdd = $&clock4_swing_vdd"
echo "clock4_edge_ps = $&clock4_edge_ps"
echo "clock8_swing_v = $&clock8_swing_v"
echo "clock8_swing_vdd = $&clock8_swing_vdd"
echo "clock8_edge_ps = $&clock8_edge_ps"

* Find the worst level that the odd slaves keep while they hold
* Latch A of X2 holds the odd output's bit while the 4 GHz clock is low. Its level,
* signed by that bit, is read from the falling crossing to 10 ps before the next
* rising one, where its read switch starts to conduct. A lost bit reads below zero.
echo "demux12_cml bench: reading the held levels of the odd slaves"
let held_level_v = 1
let heldcount = 0
let m = 1
while m < lastedge
  let searchfrom = floor((rise4[m] + 2*unit - 20e-12)/step)
  let i = searchfrom
  let found = 0
  while found = 0
    if clock4[i] >= 0
      if clock4[i+1] < 0
        let found = 1
      end
    end
    if found = 0
      let i = i + 1
      if i > searchfrom + 40
        let found = -1
      end
    end
  end
  if found = 1
    let first = i + 1
    let last = floor((rise4[m+1] - 10e-12)/step)
    let s = 0
    while s < 2
      if s = 0
        let trace = heldodd
        let j = 4*m + offsets[0]
      else
        let trace = heldeven
        let j = 4*m + offsets[2]
      end
      if j >= firstbit
        if j <= lastbit
          let level = vecmin(trace[first,last])
          if bits[j] = 0
            let level = -vecmax(trace[first,last])
          end
          if level < held_level_v
            let held_level_v = level
          end
          let heldcount = heldcount + 1
        end
      end
      let s = s + 1
    end
  else
    let missed = missed + 1
  end
  let m = m + 1
end
if heldcount = 0
  echo "error: the odd slaves held no checked bit"
  quit 1
end
echo "held_level_v = $&held_level_v"

* Compare each output bit with the sent one at the centre of its 250 ps
echo "demux12_cml bench: checking the 4 Gb/s outputs"
let errors_large = 0
let errors_small = 0
let checked_large = 0
let checked_small = 0
let m = 1
while m <= lastedge
  let sample = floor((rise4[m] + 1e-12*tcq_4g_ps + 2*unit)/step + 0.5)
  let s = 0
  while s < 4
    if s = 0
      let level = oddodd[sample]
    end
    if s = 1
      let level = oddeven[sample]
    end
    if s = 2
      let level = evenodd[sample]
    end
    if s = 3
      let level = eveneven[sample]
    end
    let j = 4*m + offsets[s]
    if j >= firstbit
      let wrong = 0
      if level > 0
        if bits[j] = 0
          let wrong = 1
        end
      else
        if bits[j] = 1
          let wrong = 1
        end
      end
      if j < splitbit
        let errors_large = errors_large + wrong
        let checked_large = checked_large + 1
      else
        if j <= lastbit
          let errors_small = errors_small + wrong
          let checked_small = checked_small + 1
        end
      end
    end
    let s = s + 1
  end
  let m = m + 1
end
let bits_checked = checked_large
if checked_small < checked_large
  let bits_checked = checked_small
end

echo "errors_large = $&errors_large"
echo "errors_small = $&errors_small"
echo "bits_checked = $&bits_checked"
echo "events_missed = $&missed"


* Check the saturation margins at balance
* The bench opens the links, clocks the live blocks from the static sources at the trunk
* levels measured above, and solves one operating point for each clock phase with the data
* at its common mode. The replica's copy takes the chain's common mode at both inputs. A
* reading latch's read pair and a holding latch's hold pair count in their own phase only.
* The clock switches and the replica's read switch work in triode, and the replica's idle
* hold pair carries no current, so they are left out.
echo "demux12_cml bench: checking the saturation margins at balance"
set clock8high = "$&clock8high"
set clock8low = "$&clock8low"
set clock4high = "$&clock4high"
set clock4low = "$&clock4low"
set chainlevel = "$&chainlevel"
alter rlinksamplerp = 1e12
alter rlinksamplern = 1e12
alter rlinkstagep = 1e12
alter rlinkstagen = 1e12
alter rstatic8p = 1e-3
alter rstatic8n = 1e-3
alter rstatic4p = 1e-3
alter rstatic4n = 1e-3
alter vopchain = $chainlevel
alter vclock = 0
alter @vdatap[pwl] = balancewave
alter @vdatan[pwl] = balancewave

* Solve with both clocks low
alter vstatic8p = $clock8low
alter vstatic8n = $clock8high
alter vstatic4p = $clock4low
alter vstatic4n = $clock4high
op
if v(samplerclockp) >= v(samplerclockn)
  echo "error: the operating point did not hold the clocks low"
  quit 1
end
let balance = abs(v(oddp) - v(oddn)) + abs(v(oddoddp) - v(oddoddn)) + abs(v(opreplicap) - v(opreplican))
if balance > 1e-3
  echo "error: a latch is not at balance in the operating point"
  quit 1
end
let samplerlow = vector(22)
let samplerlow[0] = v(xsampler.x1.readtail) - @n.xsampler.x1.nreadtail[vdssat]
let samplerlow[1] = v(xsampler.x1.holdtail) - @n.xsampler.x1.nholdtail[vdssat]
let samplerlow[2] = v(xsampler.x1.latchbp) - v(xsampler.x1.readb) - @n.xsampler.x1.nreadbn[vdssat]
let samplerlow[3] = v(xsampler.x1.latchap) - v(xsampler.x1.holda) - @n.xsampler.x1.nholdan[vdssat]
let samplerlow[4] = v(xsampler.x1.buffera) - @n.xsampler.x1.nbuffertaila[vdssat]
let samplerlow[5] = v(xsampler.evenmastern) - v(xsampler.x1.buffera) - @n.xsampler.x1.nbufferap[vdssat]
let samplerlow[6] = v(xsampler.x1.bufferb) - @n.xsampler.x1.nbuffertailb[vdssat]
let samplerlow[7] = v(xsampler.oddmastern) - v(xsampler.x1.bufferb) - @n.xsampler.x1.nbufferbp[vdssat]
let samplerlow[8] = v(xsampler.x2.readtail) - @n.xsampler.x2.nreadtail[vdssat]
let samplerlow[9] = v(xsampler.x2.holdtail) - @n.xsampler.x2.nholdtail[vdssat]
let samplerlow[10] = v(xsampler.x2.latchbp) - v(xsampler.x2.readb) - @n.xsampler.x2.nreadbn[vdssat]
let samplerlow[11] = v(xsampler.x2.latchap) - v(xsampler.x2.holda) - @n.xsampler.x2.nholdan[vdssat]
let samplerlow[12] = v(xsampler.x2.buffera) - @n.xsampler.x2.nbuffertaila[vdssat]
let samplerlow[13] = v(oddn) - v(xsampler.x2.buffera) - @n.xsampler.x2.nbufferap[vdssat]
let samplerlow[14] = v(xsampler.x2.bufferb) - @n.xsampler.x2.nbuffertailb[vdssat]
let samplerlow[15] = v(xsampler.evenslaven) - v(xsampler.x2.bufferb) - @n.xsampler.x2.nbufferbp[vdssat]
let samplerlow[16] = v(xsampler.x3.readtail) - @n.xsampler.x3.nreadtail[vdssat]
let samplerlow[17] = v(xsampler.x3.holdtail) - @n.xsampler.x3.nholdtail[vdssat]
let samplerlow[18] = v(xsampler.x3.latchbp) - v(xsampler.x3.readb) - @n.xsampler.x3.nreadbn[vdssat]
let samplerlow[19] = v(xsampler.x3.latchap) - v(xsampler.x3.holda) - @n.xsampler.x3.nholdan[vdssat]
let samplerlow[20] = v(xsampler.x3.buffera) - @n.xsampler.x3.nbuffertaila[vdssat]
let samplerlow[21] = v(evenn) - v(xsampler.x3.buffera) - @n.xsampler.x3.nbufferap[vdssat]
let stagelow = vector(22)
let stagelow[0] = v(xstageodd.x1.readtail) - @n.xstageodd.x1.nreadtail[vdssat]
let stagelow[1] = v(xstageodd.x1.holdtail) - @n.xstageodd.x1.nholdtail[vdssat]
let stagelow[2] = v(xstageodd.x1.latchbp) - v(xstageodd.x1.readb) - @n.xstageodd.x1.nreadbn[vdssat]
let stagelow[3] = v(xstageodd.x1.latchap) - v(xstageodd.x1.holda) - @n.xstageodd.x1.nholdan[vdssat]
let stagelow[4] = v(xstageodd.x1.buffera) - @n.xstageodd.x1.nbuffertaila[vdssat]
let stagelow[5] = v(xstageodd.evenmastern) - v(xstageodd.x1.buffera) - @n.xstageodd.x1.nbufferap[vdssat]
let stagelow[6] = v(xstageodd.x1.bufferb) - @n.xstageodd.x1.nbuffertailb[vdssat]
let stagelow[7] = v(xstageodd.oddmastern) - v(xstageodd.x1.bufferb) - @n.xstageodd.x1.nbufferbp[vdssat]
let stagelow[8] = v(xstageodd.x2.readtail) - @n.xstageodd.x2.nreadtail[vdssat]
let stagelow[9] = v(xstageodd.x2.holdtail) - @n.xstageodd.x2.nholdtail[vdssat]
let stagelow[10] = v(xstageodd.x2.latchbp) - v(xstageodd.x2.readb) - @n.xstageodd.x2.nreadbn[vdssat]
let stagelow[11] = v(xstageodd.x2.latchap) - v(xstageodd.x2.holda) - @n.xstageodd.x2.nholdan[vdssat]
let stagelow[12] = v(xstageodd.x2.buffera) - @n.xstageodd.x2.nbuffertaila[vdssat]
let stagelow[13] = v(oddoddn) - v(xstageodd.x2.buffera) - @n.xstageodd.x2.nbufferap[vdssat]
let stagelow[14] = v(xstageodd.x2.bufferb) - @n.xstageodd.x2.nbuffertailb[vdssat]
let stagelow[15] = v(xstageodd.evenslaven) - v(xstageodd.x2.bufferb) - @n.xstageodd.x2.nbufferbp[vdssat]
let stagelow[16] = v(xstageodd.x3.readtail) - @n.xstageodd.x3.nreadtail[vdssat]
let stagelow[17] = v(xstageodd.x3.holdtail) - @n.xstageodd.x3.nholdtail[vdssat]
let stagelow[18] = v(xstageodd.x3.latchbp) - v(xstageodd.x3.readb) - @n.xstageodd.x3.nreadbn[vdssat]
let stagelow[19] = v(xstageodd.x3.latchap) - v(xstageodd.x3.holda) - @n.xstageodd.x3.nholdan[vdssat]
let stagelow[20] = v(xstageodd.x3.buffera) - @n.xstageodd.x3.nbuffertaila[vdssat]
let stagelow[21] = v(oddevenn) - v(xstageodd.x3.buffera) - @n.xstageodd.x3.nbufferap[vdssat]
let holdlow = vector(6)
let holdlow[0] = v(xstageodd.x1.holdtail) - @n.xstageodd.x1.nholdtail[vdssat]
let holdlow[1] = v(xstageodd.x1.latchap) - v(xstageodd.x1.holda) - @n.xstageodd.x1.nholdan[vdssat]
let holdlow[2] = v(xstageodd.x2.holdtail) - @n.xstageodd.x2.nholdtail[vdssat]
let holdlow[3] = v(xstageodd.x2.latchap) - v(xstageodd.x2.holda) - @n.xstageodd.x2.nholdan[vdssat]
let holdlow[4] = v(xstageodd.x3.holdtail) - @n.xstageodd.x3.nholdtail[vdssat]
let holdlow[5] = v(xstageodd.x3.latchap) - v(xstageodd.x3.holda) - @n.xstageodd.x3.nholdan[vdssat]
let replicamargins = vector(4)
let replicamargins[0] = v(xopreplica.readtail) - @n.xopreplica.nreadtail[vdssat]
let replicamargins[1] = v(xopreplica.latchn) - v(xopreplica.read) - @n.xopreplica.nreadp[vdssat]
let replicamargins[2] = v(xopreplica.buffer) - @n.xopreplica.nbuffertail[vdssat]
let replicamargins[3] = v(opreplican) - v(xopreplica.buffer) - @n.xopreplica.nbufferp[vdssat]
let read_source_v = v(xsampler.x1.readb)
let read_source_cml_v = v(xsampler.x2.readb)
echo "read_source_v = $&read_source_v"
echo "read_source_cml_v = $&read_source_cml_v"
let samplerworst = 1000*vecmin(samplerlow)
let stageworst = 1000*vecmin(stagelow)
let holdworst = 1000*vecmin(holdlow)
let replicaworst = 1000*vecmin(replicamargins)
set samplerworst = "$&samplerworst"
set stageworst = "$&stageworst"
set holdworst = "$&holdworst"
set replicaworst = "$&replicaworst"

* Solve with both clocks high
alter vstatic8p = $clock8high
alter vstatic8n = $clock8low
alter vstatic4p = $clock4high
alter vstatic4n = $clock4low
op
if v(samplerclockp) <= v(samplerclockn)
  echo "error: the operating point did not hold the clocks high"
  quit 1
end
let balance = abs(v(oddp) - v(oddn)) + abs(v(oddoddp) - v(oddoddn)) + abs(v(opreplicap) - v(opreplican))
if balance > 1e-3
  echo "error: a latch is not at balance in the operating point"
  quit 1
end
let samplerhigh = vector(22)
let samplerhigh[0] = v(xsampler.x1.readtail) - @n.xsampler.x1.nreadtail[vdssat]
let samplerhigh[1] = v(xsampler.x1.holdtail) - @n.xsampler.x1.nholdtail[vdssat]
let samplerhigh[2] = v(xsampler.x1.latchan) - v(xsampler.x1.reada) - @n.xsampler.x1.nreadap[vdssat]
let samplerhigh[3] = v(xsampler.x1.latchbn) - v(xsampler.x1.holdb) - @n.xsampler.x1.nholdbp[vdssat]
let samplerhigh[4] = v(xsampler.x1.buffera) - @n.xsampler.x1.nbuffertaila[vdssat]
let samplerhigh[5] = v(xsampler.evenmastern) - v(xsampler.x1.buffera) - @n.xsampler.x1.nbufferap[vdssat]
let samplerhigh[6] = v(xsampler.x1.bufferb) - @n.xsampler.x1.nbuffertailb[vdssat]
let samplerhigh[7] = v(xsampler.oddmastern) - v(xsampler.x1.bufferb) - @n.xsampler.x1.nbufferbp[vdssat]
let samplerhigh[8] = v(xsampler.x2.readtail) - @n.xsampler.x2.nreadtail[vdssat]
let samplerhigh[9] = v(xsampler.x2.holdtail) - @n.xsampler.x2.nholdtail[vdssat]
let samplerhigh[10] = v(xsampler.x2.latchan) - v(xsampler.x2.reada) - @n.xsampler.x2.nreadap[vdssat]
let samplerhigh[11] = v(xsampler.x2.latchbn) - v(xsampler.x2.holdb) - @n.xsampler.x2.nholdbp[vdssat]
let samplerhigh[12] = v(xsampler.x2.buffera) - @n.xsampler.x2.nbuffertaila[vdssat]
let samplerhigh[13] = v(oddn) - v(xsampler.x2.buffera) - @n.xsampler.x2.nbufferap[vdssat]
let samplerhigh[14] = v(xsampler.x2.bufferb) - @n.xsampler.x2.nbuffertailb[vdssat]
let samplerhigh[15] = v(xsampler.evenslaven) - v(xsampler.x2.bufferb) - @n.xsampler.x2.nbufferbp[vdssat]
let samplerhigh[16] = v(xsampler.x3.readtail) - @n.xsampler.x3.nreadtail[vdssat]
let samplerhigh[17] = v(xsampler.x3.holdtail) - @n.xsampler.x3.nholdtail[vdssat]
let samplerhigh[18] = v(xsampler.x3.latchan) - v(xsampler.x3.reada) - @n.xsampler.x3.nreadap[vdssat]
let samplerhigh[19] = v(xsampler.x3.latchbn) - v(xsampler.x3.holdb) - @n.xsampler.x3.nholdbp[vdssat]
let samplerhigh[20] = v(xsampler.x3.buffera) - @n.xsampler.x3.nbuffertaila[vdssat]
let samplerhigh[21] = v(evenn) - v(xsampler.x3.buffera) - @n.xsampler.x3.nbufferap[vdssat]
let stagehigh = vector(22)
let stagehigh[0] = v(xstageodd.x1.readtail) - @n.xstageodd.x1.nreadtail[vdssat]
let stagehigh[1] = v(xstageodd.x1.holdtail) - @n.xstageodd.x1.nholdtail[vdssat]
let stagehigh[2] = v(xstageodd.x1.latchan) - v(xstageodd.x1.reada) - @n.xstageodd.x1.nreadap[vdssat]
let stagehigh[3] = v(xstageodd.x1.latchbn) - v(xstageodd.x1.holdb) - @n.xstageodd.x1.nholdbp[vdssat]
let stagehigh[4] = v(xstageodd.x1.buffera) - @n.xstageodd.x1.nbuffertaila[vdssat]
let stagehigh[5] = v(xstageodd.evenmastern) - v(xstageodd.x1.buffera) - @n.xstageodd.x1.nbufferap[vdssat]
let stagehigh[6] = v(xstageodd.x1.bufferb) - @n.xstageodd.x1.nbuffertailb[vdssat]
let stagehigh[7] = v(xstageodd.oddmastern) - v(xstageodd.x1.bufferb) - @n.xstageodd.x1.nbufferbp[vdssat]
let stagehigh[8] = v(xstageodd.x2.readtail) - @n.xstageodd.x2.nreadtail[vdssat]
let stagehigh[9] = v(xstageodd.x2.holdtail) - @n.xstageodd.x2.nholdtail[vdssat]
let stagehigh[10] = v(xstageodd.x2.latchan) - v(xstageodd.x2.reada) - @n.xstageodd.x2.nreadap[vdssat]
let stagehigh[11] = v(xstageodd.x2.latchbn) - v(xstageodd.x2.holdb) - @n.xstageodd.x2.nholdbp[vdssat]
let stagehigh[12] = v(xstageodd.x2.buffera) - @n.xstageodd.x2.nbuffertaila[vdssat]
let stagehigh[13] = v(oddoddn) - v(xstageodd.x2.buffera) - @n.xstageodd.x2.nbufferap[vdssat]
let stagehigh[14] = v(xstageodd.x2.bufferb) - @n.xstageodd.x2.nbuffertailb[vdssat]
let stagehigh[15] = v(xstageodd.evenslaven) - v(xstageodd.x2.bufferb) - @n.xstageodd.x2.nbufferbp[vdssat]
let stagehigh[16] = v(xstageodd.x3.readtail) - @n.xstageodd.x3.nreadtail[vdssat]
let stagehigh[17] = v(xstageodd.x3.holdtail) - @n.xstageodd.x3.nholdtail[vdssat]
let stagehigh[18] = v(xstageodd.x3.latchan) - v(xstageodd.x3.reada) - @n.xstageodd.x3.nreadap[vdssat]
let stagehigh[19] = v(xstageodd.x3.latchbn) - v(xstageodd.x3.holdb) - @n.xstageodd.x3.nholdbp[vdssat]
let stagehigh[20] = v(xstageodd.x3.buffera) - @n.xstageodd.x3.nbuffertaila[vdssat]
let stagehigh[21] = v(oddevenn) - v(xstageodd.x3.buffera) - @n.xstageodd.x3.nbufferap[vdssat]
let holdhigh = vector(6)
let holdhigh[0] = v(xstageodd.x1.holdtail) - @n.xstageodd.x1.nholdtail[vdssat]
let holdhigh[1] = v(xstageodd.x1.latchbn) - v(xstageodd.x1.holdb) - @n.xstageodd.x1.nholdbp[vdssat]
let holdhigh[2] = v(xstageodd.x2.holdtail) - @n.xstageodd.x2.nholdtail[vdssat]
let holdhigh[3] = v(xstageodd.x2.latchbn) - v(xstageodd.x2.holdb) - @n.xstageodd.x2.nholdbp[vdssat]
let holdhigh[4] = v(xstageodd.x3.holdtail) - @n.xstageodd.x3.nholdtail[vdssat]
let holdhigh[5] = v(xstageodd.x3.latchbn) - v(xstageodd.x3.holdb) - @n.xstageodd.x3.nholdbp[vdssat]

* Keep the worst of both phases
let worst = vector(2)
let worst[0] = $samplerworst
let worst[1] = 1000*vecmin(samplerhigh)
let min_vds_margin_mv = vecmin(worst)
let worst[0] = $stageworst
let worst[1] = 1000*vecmin(stagehigh)
let stage_margin_mv = vecmin(worst)
let worst[0] = $holdworst
let worst[1] = 1000*vecmin(holdhigh)
let stage_hold_margin_mv = vecmin(worst)
let replica_margin_mv = $replicaworst
let every = vector(3)
let every[0] = min_vds_margin_mv
let every[1] = stage_margin_mv
let every[2] = replica_margin_mv
let saturation_margin_mv = vecmin(every)
echo "min_vds_margin_mv = $&min_vds_margin_mv"
echo "stage_margin_mv = $&stage_margin_mv"
echo "stage_hold_margin_mv = $&stage_hold_margin_mv"
echo "replica_margin_mv = $&replica_margin_mv"
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "demux12_cml bench: done"
.endc
.end
