* demux12_cml bench: 8 GHz sampler into two 4 GHz stages

* Set the timing and the levels
.param unit=62.5p edge=15p
.param datacm={vdd-0.12}
.param cmlhigh={vdd} cmllow={0.55*vdd}

* Supply each block through its own ammeter
Vsupply supply 0 {vdd}
Vsampler supply vddsampler 0
Vstageeven supply vddeven 0
Vstageodd supply vddodd 0
Vreplica supply vddreplica 0
Vconverters supply vddconverters 0

* Bias the tails from the reference current
Ireference supply iref 20u
Xbias iref nbias ncml supply 0 bias_gen

* Drive the data as the preamp does
* The control block writes the PRBS7 pattern into both sources. Until then they sit at the common mode for the balance check.
Vdatap datasourcep 0 pwl(0 {datacm} 1n {datacm})
Vdatan datasourcen 0 pwl(0 {datacm} 1n {datacm})
Rdatap datasourcep dp 300
Rdatan datasourcen dn 300
Cdatap dp 0 {0.15f*cscale*wirescale}
Cdatan dn 0 {0.15f*cscale*wirescale}

* Drive the 8 GHz clock as ckbuf_cml does, rising at the centre of each even bit
Vclock8p clock8sourcep 0 pulse({cmllow} {cmlhigh} {unit/2-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vclock8n clock8sourcen 0 pulse({cmlhigh} {cmllow} {unit/2-edge/2} {edge} {edge} {unit-edge} {2*unit})
Rclock8p clock8sourcep clock8p 100
Rclock8n clock8sourcen clock8n 100

* Load the 8 GHz clock with two more samplers and the trunk
* Each sampler takes 3.4 fF a side, from the charge its clock pins draw on an edge.
Csamplers8p clock8p 0 {6.8f*cscale}
Csamplers8n clock8n 0 {6.8f*cscale}
Ctrunk8p clock8p 0 {6f*cscale*wirescale}
Ctrunk8n clock8n 0 {6f*cscale*wirescale}

* Drive the replica as the 4 GHz chain does, on the falling 8 GHz crossings
Vclock4p clock4sourcep 0 pulse({cmllow} {cmlhigh} {3*unit/2-edge/2} {edge} {edge} {2*unit-edge} {4*unit})
Vclock4n clock4sourcen 0 pulse({cmlhigh} {cmllow} {3*unit/2-edge/2} {edge} {edge} {2*unit-edge} {4*unit})
Rclock4p clock4sourcep replicap 100
Rclock4n clock4sourcen replican 100

* Delay the 4 GHz clock by one sampler clock-to-Q
Xreplica replicap replican clock4p clock4n ncml vddreplica 0 cq_replica size=5

* Load the 4 GHz clock with four more 4 GHz stages and the trunk
* Each 4 GHz stage takes 3.0 fF a side, from the charge its clock pins draw on an edge.
Cstages4p clock4p 0 {12f*cscale}
Cstages4n clock4n 0 {12f*cscale}
Ctrunk4p clock4p 0 {6f*cscale*wirescale}
Ctrunk4n clock4n 0 {6f*cscale*wirescale}

* Split 16 Gb/s into two 8 Gb/s streams
Xsampler dp dn clock8p clock8n evenp evenn oddp oddn ncml vddsampler 0 demux12_cml size=1

* Split each stream into two 4 Gb/s streams
Xstageeven evenp evenn clock4p clock4n evenevenp evenevenn evenoddp evenoddn ncml vddeven 0 demux12_cml size=0.75 holdfins=12
Xstageodd oddp oddn clock4p clock4n oddevenp oddevenn oddoddp oddoddn ncml vddodd 0 demux12_cml size=0.75 holdfins=12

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

.control
echo "demux12_cml bench: operating point with the data at its common mode"
op

* Read the read-pair sources at balance
* The clock starts low, so latch B of every stage reads. X1 reads the preamp level and X2 reads CML.
let read_source_v = v(xsampler.x1.readb)
let read_source_cml_v = v(xsampler.x2.readb)

* Check saturation margins at balance
let margins = vector(22)
let margins[0] = v(xsampler.x1.readtail) - @n.xsampler.x1.nreadtail[vdssat]
let margins[1] = v(xsampler.x1.latchbp) - v(xsampler.x1.readb) - @n.xsampler.x1.nreadbn[vdssat]
let margins[2] = v(xsampler.x1.holdtail) - @n.xsampler.x1.nholdtail[vdssat]
let margins[3] = v(xsampler.x1.latchap) - v(xsampler.x1.holda) - @n.xsampler.x1.nholdan[vdssat]
let margins[4] = v(xsampler.x1.buffera) - @n.xsampler.x1.nbuffertaila[vdssat]
let margins[5] = v(xsampler.x1.bufferb) - @n.xsampler.x1.nbuffertailb[vdssat]
let margins[6] = v(xsampler.evenmastern) - v(xsampler.x1.buffera) - @n.xsampler.x1.nbufferap[vdssat]
let margins[7] = v(xsampler.oddmastern) - v(xsampler.x1.bufferb) - @n.xsampler.x1.nbufferbp[vdssat]
let margins[8] = v(xsampler.x2.readtail) - @n.xsampler.x2.nreadtail[vdssat]
let margins[9] = v(xsampler.x2.latchbp) - v(xsampler.x2.readb) - @n.xsampler.x2.nreadbn[vdssat]
let margins[10] = v(xsampler.x2.holdtail) - @n.xsampler.x2.nholdtail[vdssat]
let margins[11] = v(xsampler.x2.latchap) - v(xsampler.x2.holda) - @n.xsampler.x2.nholdan[vdssat]
let margins[12] = v(xsampler.x2.buffera) - @n.xsampler.x2.nbuffertaila[vdssat]
let margins[13] = v(xsampler.x2.bufferb) - @n.xsampler.x2.nbuffertailb[vdssat]
let margins[14] = v(oddn) - v(xsampler.x2.buffera) - @n.xsampler.x2.nbufferap[vdssat]
let margins[15] = v(xsampler.evenslaven) - v(xsampler.x2.bufferb) - @n.xsampler.x2.nbufferbp[vdssat]
let margins[16] = v(xsampler.x3.readtail) - @n.xsampler.x3.nreadtail[vdssat]
let margins[17] = v(xsampler.x3.latchbp) - v(xsampler.x3.readb) - @n.xsampler.x3.nreadbn[vdssat]
let margins[18] = v(xsampler.x3.holdtail) - @n.xsampler.x3.nholdtail[vdssat]
let margins[19] = v(xsampler.x3.latchap) - v(xsampler.x3.holda) - @n.xsampler.x3.nholdan[vdssat]
let margins[20] = v(xsampler.x3.buffera) - @n.xsampler.x3.nbuffertaila[vdssat]
let margins[21] = v(evenn) - v(xsampler.x3.buffera) - @n.xsampler.x3.nbufferap[vdssat]
let min_vds_margin_mv = 1000*vecmin(margins)

* Check the hold sources of a 4 GHz stage at balance
* Latch A of every stage holds while the clock is low.
let holdmargins = vector(6)
let holdmargins[0] = v(xstageodd.x1.holdtail) - @n.xstageodd.x1.nholdtail[vdssat]
let holdmargins[1] = v(xstageodd.x1.latchap) - v(xstageodd.x1.holda) - @n.xstageodd.x1.nholdan[vdssat]
let holdmargins[2] = v(xstageodd.x2.holdtail) - @n.xstageodd.x2.nholdtail[vdssat]
let holdmargins[3] = v(xstageodd.x2.latchap) - v(xstageodd.x2.holda) - @n.xstageodd.x2.nholdan[vdssat]
let holdmargins[4] = v(xstageodd.x3.holdtail) - @n.xstageodd.x3.nholdtail[vdssat]
let holdmargins[5] = v(xstageodd.x3.latchap) - v(xstageodd.x3.holda) - @n.xstageodd.x3.nholdan[vdssat]
let stage_hold_margin_mv = 1000*vecmin(holdmargins)
echo "read_source_v = $&read_source_v"
echo "read_source_cml_v = $&read_source_cml_v"
echo "min_vds_margin_mv = $&min_vds_margin_mv"
echo "stage_hold_margin_mv = $&stage_hold_margin_mv"

* Make 168 bits of PRBS7, +/-100 mV for bits 0 to 79 and +/-15 mV after
* Bits 4 to 79 and 80 to 155 are checked, so that the start and the end of the run are left out.
echo "demux12_cml bench: writing the PRBS7 pattern"
setplot const
let initialwave = @vdatap[pwl]
let datacm = initialwave[1]
let unit = 62.5e-12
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
    let amplitude[j] = 0.0075
  end
  let j = j + 1
end

* Ramp each bit boundary over one 15 ps edge
let wavep = vector(4*nbits)
let waven = vector(4*nbits)
let wavep[1] = datacm + (2*bits[0] - 1)*amplitude[0]
let waven[1] = datacm - (2*bits[0] - 1)*amplitude[0]
let j = 1
let p = 2
while j < nbits
  let before = (2*bits[j-1] - 1)*amplitude[j-1]
  let after = (2*bits[j] - 1)*amplitude[j]
  let wavep[p] = j*unit - halfedge
  let wavep[p+1] = datacm + before
  let wavep[p+2] = j*unit + halfedge
  let wavep[p+3] = datacm + after
  let waven[p] = j*unit - halfedge
  let waven[p+1] = datacm - before
  let waven[p+2] = j*unit + halfedge
  let waven[p+3] = datacm - after
  let p = p + 4
  let j = j + 1
end
let wavep = wavep[0,p-1]
let waven = waven[0,p-1]
alter @vdatap[pwl] = wavep
alter @vdatan[pwl] = waven

echo "demux12_cml bench: transient of 10.2 ns at a 1 ps step"
tran 1p 10.2n 0 1p

* Average the supply currents over whole 4 GHz periods
meas tran samplercurrent avg i(vsampler) from=1n to=10n > /dev/null
meas tran stagecurrent avg i(vstageeven) from=1n to=10n > /dev/null
meas tran replicacurrent avg i(vreplica) from=1n to=10n > /dev/null
let supply_sampler_ma = 1000*samplercurrent
let supply_stage_ma = 1000*stagecurrent
let supply_replica_ma = 1000*replicacurrent
echo "supply_sampler_ma = $&supply_sampler_ma"
echo "supply_stage_ma = $&supply_stage_ma"
echo "supply_replica_ma = $&supply_replica_ma"

* Resample the differential nets on a 1 ps grid
let clock8 = v(clock8p) - v(clock8n)
let clock4 = v(clock4p) - v(clock4n)
let replicain = v(replicap) - v(replican)
let samplereven = v(evenp) - v(evenn)
let samplerodd = v(oddp) - v(oddn)
let oddodd = v(oddoddp) - v(oddoddn)
let oddeven = v(oddevenp) - v(oddevenn)
let evenodd = v(evenoddp) - v(evenoddn)
let eveneven = v(evenevenp) - v(evenevenn)
let heldodd = v(xstageodd.x2.latchap) - v(xstageodd.x2.latchan)
let heldeven = v(xstageeven.x2.latchap) - v(xstageeven.x2.latchan)
linearize clock8 clock4 replicain samplereven samplerodd oddodd oddeven evenodd eveneven heldodd heldeven
let missed = 0

* Time the sampler from each rising 8 GHz crossing in the large half
echo "demux12_cml bench: timing the sampler"
let delaysum = 0
let delaycount = 0
let k = 2
while 2*k < splitbit
  let start = floor(((2*k + 0.5)*unit - 20e-12)/step)
  let i = start
  let found = 0
  while found = 0
    if clock8[i] < 0
      if clock8[i+1] >= 0
        let found = 1
      end
    end
    if found = 0
      let i = i + 1
      if i > start + 40
        let found = -1
      end
    end
  end
  if found = 1
    let edge = (i + clock8[i]/(clock8[i] - clock8[i+1]))*step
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
echo "tcq_8g_ps = $&tcq_8g_ps"

* Time the replica on both edges and keep the rising 4 GHz crossings
echo "demux12_cml bench: timing the replica"
let lastedge = 39
let rise4 = vector(lastedge + 1)
let delaysum = 0
let delaycount = 0
let m = 1
while m <= lastedge
  let s = 0
  while s < 2
    let start = floor(((4*m + 1.5 + 2*s)*unit - 20e-12)/step)
    let i = start
    let found = 0
    while found = 0
      if replicain[i]*replicain[i+1] <= 0
        let found = 1
      else
        let i = i + 1
        if i > start + 40
          let found = -1
        end
      end
    end
    if found = 1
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
        if s = 0
          let rise4[m] = crossing
        end
      else
        let missed = missed + 1
      end
    else
      let missed = missed + 1
    end
    let s = s + 1
  end
  let m = m + 1
end
let cq_replica_ps = 0
if delaycount > 0
  let cq_replica_ps = 1e12*delaysum/delaycount
end
echo "cq_replica_ps = $&cq_replica_ps"

* Time the 4 GHz stages from each rising 4 GHz crossing
* Stream offsets give the sent bit 4m + offset that each output holds after rising edge m.
echo "demux12_cml bench: timing the 4 GHz stages"
let offsets = vector(4)
let offsets[0] = 0
let offsets[1] = -2
let offsets[2] = -1
let offsets[3] = -3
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

* Find the worst level that the odd slaves keep while they hold
* Latch A of X2 holds the odd output's bit while the 4 GHz clock is low. Its level,
* signed by that bit, is read from the falling crossing to 10 ps before the next
* rising one, where its read switch starts to conduct. A lost bit reads below zero.
echo "demux12_cml bench: reading the held levels of the odd slaves"
let held_level_v = 1
let heldcount = 0
let m = 1
while m < lastedge
  let start = floor((rise4[m] + 2*unit - 20e-12)/step)
  let i = start
  let found = 0
  while found = 0
    if clock4[i] >= 0
      if clock4[i+1] < 0
        let found = 1
      end
    end
    if found = 0
      let i = i + 1
      if i > start + 40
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
echo "demux12_cml bench: done"
.endc
.end
