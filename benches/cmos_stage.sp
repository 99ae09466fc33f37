cmos_stage: CML to CMOS conversion, CMOS 1:2 and the 2 GHz divider
* Set the CML levels and the clock phase
* The clock rises 72 ps after each bit boundary, the phase that the clock path gives when the
* converter's minimum buffer reads the divider latch that toggles on the rising 8 GHz edge.
.param vhigh={vdd} vlow={0.55*vdd}
.param clockphase=72p

* Model the capture flop
* The kit's netlist of DFFHQNx1_ASAP7_75t_R writes its devices as M cards, which ngspice refuses
* for the OSDI models, so this is the cell's schematic rewritten with N cards and the junction rule.
.subckt capture_flop vss vdd clk d qn
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}
N24 qn sh vss vss nmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size
N23 clkb clkn vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ kit size
N20 clkn clk vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ kit size
N17 sh clkn pd5 vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N16 pd5 ss vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N14 ss sh vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N12 ms clkb sh vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N9 mh clkb pd3 vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N8 pd3 ms vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N6 ms mh vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N5 pd1 d vss vss nmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size
N4 mh clkn pd1 vss nmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size
N25 qn sh vdd vdd pmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size
N22 clkb clkn vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ kit size
N21 clkn clk vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ kit size
N19 pd4 ss vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N18 sh clkb pd4 vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N15 ss sh vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N13 ms clkn sh vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N11 pd2 ms vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N10 mh clkn pd2 vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N7 ms mh vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ kit size
N1 mh clkb pu1 vdd pmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size
N3 pu1 d vdd vdd pmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size
.ends capture_flop

* Ramp each block's supply
* At ff the kit flop's rvt devices return NaN in a direct operating point, so every run
* starts from the all-zero one and powers up in 200 ps.
Vdddata vdddata 0 pwl(0 0 200p {vdd})
Vddclock vddclock 0 pwl(0 0 200p {vdd})
Vdddemux vdddemux 0 pwl(0 0 200p {vdd})
Vdddivider vdddivider 0 pwl(0 0 200p {vdd})
Vddload vddload 0 pwl(0 0 200p {vdd})

* Bias from the reference current
* Keep the reference on from the start, as the SoC's bandgap is. Ramped with the supplies,
* its 20 uA took about 1.4 ns to charge the nbias capacitor, and the clock converter started late.
Ireference vddload iref 20u
Xbias iref nbias ncml vddload 0 bias_gen

* Send PRBS7 at 4 Gb/s
* The pattern is x^7 + x^6 + 1 from all ones, 52 bits with 15 ps edges centred on multiples of 250 ps.
Vdatap datasourcep 0 pwl(
+ 0 {vhigh} 1742.5p {vhigh} 1757.5p {vlow} 3242.5p {vlow} 3257.5p {vhigh} 3492.5p {vhigh}
+ 3507.5p {vlow} 4742.5p {vlow} 4757.5p {vhigh} 5242.5p {vhigh} 5257.5p {vlow} 6242.5p {vlow}
+ 6257.5p {vhigh} 6492.5p {vhigh} 6507.5p {vlow} 6742.5p {vlow} 6757.5p {vhigh} 6992.5p {vhigh}
+ 7007.5p {vlow} 7742.5p {vlow} 7757.5p {vhigh} 8742.5p {vhigh} 8757.5p {vlow} 9242.5p {vlow}
+ 9257.5p {vhigh} 9492.5p {vhigh} 9507.5p {vlow} 10242.5p {vlow} 10257.5p {vhigh} 10492.5p {vhigh}
+ 10507.5p {vlow} 10742.5p {vlow} 10757.5p {vhigh} 11242.5p {vhigh} 11257.5p {vlow} 11742.5p {vlow}
+ 11757.5p {vhigh} 12492.5p {vhigh} 12507.5p {vlow} 12742.5p {vlow} 12757.5p {vhigh} )
Vdatan datasourcen 0 pwl(
+ 0 {vlow} 1742.5p {vlow} 1757.5p {vhigh} 3242.5p {vhigh} 3257.5p {vlow} 3492.5p {vlow}
+ 3507.5p {vhigh} 4742.5p {vhigh} 4757.5p {vlow} 5242.5p {vlow} 5257.5p {vhigh} 6242.5p {vhigh}
+ 6257.5p {vlow} 6492.5p {vlow} 6507.5p {vhigh} 6742.5p {vhigh} 6757.5p {vlow} 6992.5p {vlow}
+ 7007.5p {vhigh} 7742.5p {vhigh} 7757.5p {vlow} 8742.5p {vlow} 8757.5p {vhigh} 9242.5p {vhigh}
+ 9257.5p {vlow} 9492.5p {vlow} 9507.5p {vhigh} 10242.5p {vhigh} 10257.5p {vlow} 10492.5p {vlow}
+ 10507.5p {vhigh} 10742.5p {vhigh} 10757.5p {vlow} 11242.5p {vlow} 11257.5p {vhigh}
+ 11742.5p {vhigh} 11757.5p {vlow} 12492.5p {vlow} 12507.5p {vhigh} 12742.5p {vhigh} 12757.5p {vlow} )
Rdatap datasourcep datap {100*rscale}
Rdatan datasourcen datan {100*rscale}
Cwdatap datap 0 {0.15f*cscale*wirescale}
Cwdatan datan 0 {0.15f*cscale*wirescale}

* Send the 4 GHz clock
Vclockp clocksourcep 0 pulse({vlow} {vhigh} {clockphase-7.5p} 15p 15p 110p 250p)
Vclockn clocksourcen 0 pulse({vhigh} {vlow} {clockphase-7.5p} 15p 15p 110p 250p)
Rclockp clocksourcep clockp {100*rscale}
Rclockn clocksourcen clockn {100*rscale}
Cwclockp clockp 0 {0.15f*cscale*wirescale}
Cwclockn clockn 0 {0.15f*cscale*wirescale}

* Convert, divide and demultiplex
Xdataconverter datap datan d nbias vdddata 0 cml2cmos
Xclockconverter clockp clockn ckin nbias vddclock 0 cml2cmos
Xdivider ckin clk2 clk2b vdddivider 0 div2_cmos
Xdemux d clk2 qeven qodd vdddemux 0 demux12_cmos

* Capture both outputs
* Each QN drives an INVx1, estimated at 0.5 fF.
Xcaptureeven 0 vddload clk2 qeven qneven capture_flop
Xcaptureodd 0 vddload clk2 qodd qnodd capture_flop
Cinverteven qneven 0 {0.5f*cscale}
Cinverterodd qnodd 0 {0.5f*cscale}

* Load clk_2g as in the slice
* Eleven more demux12_cmos, the other 22 flop clock pins at an estimated 0.5 fF each and the trunk.
Xload1 0 clk2 loadeven1 loadodd1 vddload 0 demux12_cmos
Xload2 0 clk2 loadeven2 loadodd2 vddload 0 demux12_cmos
Xload3 0 clk2 loadeven3 loadodd3 vddload 0 demux12_cmos
Xload4 0 clk2 loadeven4 loadodd4 vddload 0 demux12_cmos
Xload5 0 clk2 loadeven5 loadodd5 vddload 0 demux12_cmos
Xload6 0 clk2 loadeven6 loadodd6 vddload 0 demux12_cmos
Xload7 0 clk2 loadeven7 loadodd7 vddload 0 demux12_cmos
Xload8 0 clk2 loadeven8 loadodd8 vddload 0 demux12_cmos
Xload9 0 clk2 loadeven9 loadodd9 vddload 0 demux12_cmos
Xload10 0 clk2 loadeven10 loadodd10 vddload 0 demux12_cmos
Xload11 0 clk2 loadeven11 loadodd11 vddload 0 demux12_cmos
Cflopclocks clk2 0 {11f*cscale}
Ctrunk clk2 0 {4f*cscale*wirescale}

.tran 1p 12.5n 0 1p
.control
echo "cmos_stage: running 12.5 ns at a 1 ps step"
run
linearize
let t = time
let n = length(t)
if t[n-1] lt 12.49n
  echo "cmos_stage: the transient stopped early"
  quit 1
end
let supply = v(vdddemux)[n-1]
let half = supply/2
let missing = 0

* Find the crossings of each signal
echo "cmos_stage: finding edges"
let datainput = v(datap) - v(datan) + half
let maxedges = 200
let edgetime = vector(2000)*0
let edgedir = vector(2000)*0
let edgecount = vector(10)*0
let stride = 20
let s = 0
foreach signal v(d) v(xdemux.ckp) v(xdemux.even1q) v(xdemux.even2q) v(xdemux.odd1q) v(qeven) v(qodd) v(clk2) v(ckin) datainput
  let y = $signal
  let j = 15
  let previous = y[(j-1)*stride] gt half
  let k = 0
  while j*stride < n
    let current = y[j*stride] gt half
    if current ne previous
      let low = (j-1)*stride
      let window = y[low,low+stride]
      let i = low + mean((window gt half) eq previous)*(stride+1)
      let slot = s*maxedges + k
      let edgetime[slot] = t[i-1] + (half - y[i-1])/(y[i] - y[i-1])*(t[i] - t[i-1])
      let edgedir[slot] = current
      let k = k + 1
      let previous = current
    end
    let j = j + 1
  end
  let edgecount[s] = k
  if k lt 8
    let missing = missing + 1
  end
  echo "cmos_stage: $signal has $&k edges"
  let s = s + 1
end

* Measure setup and hold at each latch
* Each latch's margins run from its closing clock edge to the data edges around it at its own input.
echo "cmos_stage: measuring latch margins"
let start = 2n
compose latchdata values 0 0 2 3 4 5 6
compose latchclock values 1 1 1 1 1 7 7
compose latchedge values 1 0 0 1 1 1 1
let setup = vector(7)*0
let hold = vector(7)*0
let latch = 0
while latch < 7
  let ds = latchdata[latch]
  let cs = latchclock[latch]
  let worstsetup = 1
  let worsthold = 1
  let j = 0
  let c = 0
  while c < edgecount[cs]
    let tc = edgetime[cs*maxedges + c]
    if (tc gt start) and (edgedir[cs*maxedges + c] eq latchedge[latch])
      while (j lt edgecount[ds]) and (edgetime[ds*maxedges + j] lt tc)
        let j = j + 1
      end
      if j gt 0
        let margin = tc - edgetime[ds*maxedges + j - 1]
        if margin lt worstsetup
          let worstsetup = margin
        end
      end
      if j lt edgecount[ds]
        let margin = edgetime[ds*maxedges + j] - tc
        if margin lt worsthold
          let worsthold = margin
        end
      end
    end
    let c = c + 1
  end
  if (worstsetup eq 1) or (worsthold eq 1)
    let missing = missing + 1
  end
  let setup[latch] = worstsetup*1e12
  let hold[latch] = worsthold*1e12
  let latch = latch + 1
end

* Sample both outputs at each capture edge
echo "cmos_stage: checking bits"
let step = t[1] - t[0]
let captured = vector(100)*0
let demuxed = vector(100)*0
let bits = 0
let c = 0
while c < edgecount[7]
  let tc = edgetime[7*maxedges + c]
  if (tc gt start) and (edgedir[7*maxedges + c] eq 1) and (tc lt t[n-1] - 300p)
    let i = floor(tc/step + 0.5)
    let demuxed[bits] = v(qeven)[i] gt half
    let demuxed[bits+1] = v(qodd)[i] gt half
    let captured[bits] = v(qneven)[i+200] lt half
    let captured[bits+1] = v(qnodd)[i+200] lt half
    let bits = bits + 2
  end
  let c = c + 1
end
if bits lt 40
  let missing = missing + 1
end

* Generate the reference PRBS7
let prbs = vector(254)*0 + 1
let i = 7
while i < 254
  let prbs[i] = prbs[i-6] + prbs[i-7] - 2*prbs[i-6]*prbs[i-7]
  let i = i + 1
end

* Align once, either divider phase
echo "cmos_stage: aligning $&bits bits on the pattern"
let bestoffset = 0
let bestcount = bits + 1
let offset = 0
while offset < 127
  let mismatches = mean(abs(captured[0,bits-1] - prbs[offset,offset+bits-1]))*bits
  if mismatches lt bestcount
    let bestcount = mismatches
    let bestoffset = offset
  end
  let offset = offset + 1
end
let expected = prbs[bestoffset,bestoffset+bits-1]
let wrong = (abs(captured[0,bits-1] - expected) + abs(demuxed[0,bits-1] - expected)) gt 0
let errors = mean(wrong)*bits
echo "cmos_stage: first captured bit is pattern bit $&bestoffset"

* Measure the duty-cycle errors
echo "cmos_stage: measuring duty cycle, delay and supply"
compose dutysignal values 7 8
compose dutyhalf values 250p 125p
let duty = vector(2)*0
let m = 0
while m < 2
  let s = dutysignal[m]
  let worst = 0
  let found = 0
  let c = 0
  while c < edgecount[s] - 1
    let tr = edgetime[s*maxedges + c]
    if (tr gt start) and (edgedir[s*maxedges + c] eq 1)
      let deviation = edgetime[s*maxedges + c + 1] - tr - dutyhalf[m]
      let found = found + 1
      if abs(deviation) gt abs(worst)
        let worst = deviation
      end
    end
    let c = c + 1
  end
  if found lt 4
    let missing = missing + 1
  end
  let duty[m] = worst*1e12
  let m = m + 1
end

* Measure the data converter delay
let delaysum = vector(2)*0
let delaycount = vector(2)*0
let j = 0
let c = 0
while c < edgecount[9]
  let ti = edgetime[9*maxedges + c]
  while (j lt edgecount[0]) and (edgetime[j] lt ti)
    let j = j + 1
  end
  if (ti gt 1n) and (j lt edgecount[0])
    let direction = edgedir[9*maxedges + c]
    let delaysum[direction] = delaysum[direction] + edgetime[j] - ti
    let delaycount[direction] = delaycount[direction] + 1
  end
  let c = c + 1
end
if (delaycount[0] lt 2) or (delaycount[1] lt 2)
  let missing = missing + 1
  let delaycount = delaycount + 1
end

* Average each supply over twenty clk2 periods
meas tran datasupply avg i(vdddata) from=2n to=12n
meas tran clocksupply avg i(vddclock) from=2n to=12n
meas tran demuxsupply avg i(vdddemux) from=2n to=12n
meas tran dividersupply avg i(vdddivider) from=2n to=12n

* Stop if any measure missed its event
if missing gt 0
  echo "cmos_stage: $&missing measures found no event"
  quit 1
end

* Print the figures
let setup_margin_ps = vecmin(setup)
let hold_margin_ps = vecmin(hold)
let even_sample_setup_ps = setup[0]
let even_sample_hold_ps = hold[0]
let odd_sample_setup_ps = setup[1]
let odd_sample_hold_ps = hold[1]
let even_hold_setup_ps = setup[2]
let even_hold_hold_ps = hold[2]
let even_release_setup_ps = setup[3]
let even_release_hold_ps = hold[3]
let odd_release_setup_ps = setup[4]
let odd_release_hold_ps = hold[4]
let capture_even_setup_ps = setup[5]
let capture_even_hold_ps = hold[5]
let capture_odd_setup_ps = setup[6]
let capture_odd_hold_ps = hold[6]
let clk2_duty_error_ps = duty[0]
let cml2cmos_duty_error_ps = duty[1]
let cml2cmos_rise_ps = delaysum[1]/delaycount[1]*1e12
let cml2cmos_fall_ps = delaysum[0]/delaycount[0]*1e12
let cml2cmos_delay_ps = (cml2cmos_rise_ps + cml2cmos_fall_ps)/2
let cml2cmos_data_supply_ma = -datasupply*1e3
let cml2cmos_clock_supply_ma = -clocksupply*1e3
let demux12_cmos_supply_ma = -demuxsupply*1e3
let div2_cmos_supply_ma = -dividersupply*1e3
echo "errors = $&errors"
echo "bits_checked = $&bits"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "even_sample_setup_ps = $&even_sample_setup_ps"
echo "even_sample_hold_ps = $&even_sample_hold_ps"
echo "odd_sample_setup_ps = $&odd_sample_setup_ps"
echo "odd_sample_hold_ps = $&odd_sample_hold_ps"
echo "even_hold_setup_ps = $&even_hold_setup_ps"
echo "even_hold_hold_ps = $&even_hold_hold_ps"
echo "even_release_setup_ps = $&even_release_setup_ps"
echo "even_release_hold_ps = $&even_release_hold_ps"
echo "odd_release_setup_ps = $&odd_release_setup_ps"
echo "odd_release_hold_ps = $&odd_release_hold_ps"
echo "capture_even_setup_ps = $&capture_even_setup_ps"
echo "capture_even_hold_ps = $&capture_even_hold_ps"
echo "capture_odd_setup_ps = $&capture_odd_setup_ps"
echo "capture_odd_hold_ps = $&capture_odd_hold_ps"
echo "clk2_duty_error_ps = $&clk2_duty_error_ps"
echo "cml2cmos_duty_error_ps = $&cml2cmos_duty_error_ps"
echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
echo "cml2cmos_rise_delay_ps = $&cml2cmos_rise_ps"
echo "cml2cmos_fall_delay_ps = $&cml2cmos_fall_ps"
echo "cml2cmos_data_supply_ma = $&cml2cmos_data_supply_ma"
echo "cml2cmos_clock_supply_ma = $&cml2cmos_clock_supply_ma"
echo "demux12_cmos_supply_ma = $&demux12_cmos_supply_ma"
echo "div2_cmos_supply_ma = $&div2_cmos_supply_ma"
.endc
.end
