cmos_stage: CML to CMOS conversion and CMOS 1:2 on the real clock path

* Include the levels and the leaves inside them that the bench does not list as its cells
.include $ROOT/circuits/clockpath.sp
.include $ROOT/circuits/demux12_cml.sp
.include $ROOT/circuits/clock_load_bias.sp
.include $ROOT/circuits/ckbuf_cml.sp
.include $ROOT/circuits/div2_cml.sp
.include $ROOT/circuits/cml_buf.sp
.include $ROOT/circuits/cq_replica.sp
.include $ROOT/circuits/div2_cmos.sp
.include $ROOT/circuits/cl_pair.sp
.csparam rscale={rscale}
.csparam cscale={cscale}
.csparam wirescale={wirescale}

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

* Model the inverter behind each flop
.subckt capture_inverter a y vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}
N0 y a vss vss nmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size of INVx1_ASAP7_75t_R
N1 y a vdd vdd pmos_rvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ kit size of INVx1_ASAP7_75t_R
.ends capture_inverter

* Stand in for the clocks of idle CMOS 1:2 stages
* Each demux12_cmos presents its first local clock inverter to clk_2g, and each of its two local
* clocks drives ten clock gates of one fin. A multiplier does not reach the OSDI devices inside a
* subcircuit, so count scales the fins instead. An idle stage holds zero, which leaves on each
* local clock three NMOS and three PMOS gates over a channel at vss and two of each at vdd.
.subckt demux12_cmos_clock clk vdd vss count=10
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}
Nclockn ckn clk vss vss nmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ count copies of the first local inverter
Nclockp ckn clk vdd vdd pmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ as the NMOS
Nclockpn ckp ckn vss vss nmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ count copies of the second local inverter
Nclockpp ckp ckn vdd vdd pmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ as the NMOS
Nlownn vss ckn vss vss nmos_slvt l=20n nfin={3*count} asej={aj(3*count)} adej={aj(3*count)} psej={pj(3*count)} pdej={pj(3*count)} $ NMOS gates on ckn over vss
Nhighnn vdd ckn vdd vss nmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ NMOS gates on ckn over vdd
Nlowpn vss ckn vss vdd pmos_slvt l=20n nfin={3*count} asej={aj(3*count)} adej={aj(3*count)} psej={pj(3*count)} pdej={pj(3*count)} $ PMOS gates on ckn over vss
Nhighpn vdd ckn vdd vdd pmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ PMOS gates on ckn over vdd
Nlownp vss ckp vss vss nmos_slvt l=20n nfin={3*count} asej={aj(3*count)} adej={aj(3*count)} psej={pj(3*count)} pdej={pj(3*count)} $ NMOS gates on ckp over vss
Nhighnp vdd ckp vdd vss nmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ NMOS gates on ckp over vdd
Nlowpp vss ckp vss vdd pmos_slvt l=20n nfin={3*count} asej={aj(3*count)} adej={aj(3*count)} psej={pj(3*count)} pdej={pj(3*count)} $ PMOS gates on ckp over vss
Nhighpp vdd ckp vdd vdd pmos_slvt l=20n nfin={2*count} asej={aj(2*count)} adej={aj(2*count)} psej={pj(2*count)} pdej={pj(2*count)} $ PMOS gates on ckp over vdd
Cwckn ckn vss {0.15f*count*cscale*wirescale}
Cwckp ckp vss {0.15f*count*cscale*wirescale}
.ends demux12_cmos_clock

* Give every node 1 Gohm to ground, as the lane does
* Without it the operating point of the clock path failed at ss, -40 C. It draws under 1 nA a node.
.option rshunt=1e9

* Supply the slice
Vsupply vdd 0 {vdd}

* Ramp the supplies of the data demuxes and the registers
* A direct operating point of the kit's rvt register returns NaN at -40 C when its input is
* high, so the registers and the demuxes that drive them start unpowered and their supplies
* ramp from zero in 200 ps. The rest of the slice starts from its operating point.
Vcapture vddcapture 0 pwl(0 0 200p {vdd})
Vdemuxes vdddemuxes 0 pwl(0 0 200p {vdd})

* Supply each group through its own ammeter
Vclock vdd vddclock 0
Vsampler vdd vddsampler 0
Vstage vdd vddstage 0
Vconverters vdd vddconverters 0
Vloads vdd vddloads 0
Vprobe vdd vddprobe 0

* Bias from the reference current
Ireference vdd iref 20u
Xbias iref nbias ncml vdd 0 bias_gen

* Send the 8 GHz clock as the lane does
* 0.6 V a side open circuit behind 50 ohm with 15 ps edges. The source rises at time zero, and
* every other edge in the bench follows from it through the real blocks.
Vckp cksp 0 pulse({vdd-0.6} {vdd} 0 15p 15p 47.5p 125p)
Vckn cksn 0 pulse({vdd} {vdd-0.6} 0 15p 15p 47.5p 125p)
Rckp cksp ckp 50
Rckn cksn ckn 50

* Clock path of the slice
Xclock ckp ckn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vddclock 0 clockpath

* Load the trunks as the slice does
* The gate loads carry no cscale, because they stand for FinFET gates. The eight sampler stages
* that are not built take 8/9 of the 8.2 fF a side of three samplers, and the five 4 GHz stages
* that are not built take 3.0 fF a side each, both from the clock charge of demux12_cml at tt.
Cwck8p ck8p 0 {6f*cscale*wirescale}
Cwck8n ck8n 0 {6f*cscale*wirescale}
Csamplersp ck8p 0 7.3f
Csamplersn ck8n 0 7.3f
Cwck4p ck4p 0 {6f*cscale*wirescale}
Cwck4n ck4n 0 {6f*cscale*wirescale}
Cstagesp ck4p 0 15f
Cstagesn ck4n 0 15f

* Drive the sampler's last stage with PRBS7
* The control block writes the pattern. Each bit changes in the middle of the source's low phase,
* while latch A holds, so the stage's output moves only when latch A opens on the rising trunk
* edge and this source's phase sets no timing downstream. The 2.625 kohm is the output load of
* the sampler buffer that drives this stage in the slice.
Vdatap datasourcep 0 pwl(0 {vdd} 1n {vdd})
Vdatan datasourcen 0 pwl(0 {vdd} 1n {vdd})
Rdatap datasourcep datap {2.625k*rscale}
Rdatan datasourcen datan {2.625k*rscale}
Cwdatap datap 0 {0.15f*cscale*wirescale}
Cwdatan datan 0 {0.15f*cscale*wirescale}
Xsampler datap datan evenp evenn ck8p ck8n ncml vddsampler 0 cl_pair_dummy size=1

* Split the 8 Gb/s stream at 4 GHz
Xstage evenp evenn ck4p ck4n s0p s0n s2p s2n ncml vddstage 0 demux12_cml size=0.75 holdfins=12

* Convert both streams and demultiplex them
Xconvertera s0p s0n da nbias vddconverters 0 cml2cmos
Xconverterb s2p s2n db nbias vddconverters 0 cml2cmos
Xdemuxa da clk2 qevena qodda vdddemuxes 0 demux12_cmos
Xdemuxb db clk2 qevenb qoddb vdddemuxes 0 demux12_cmos

* Probe the converters' saturation at balance
* Two spare converters take both inputs at the common mode of the real 4 GHz stage's output and
* of the real minimum buffer that feeds the clock converter. Balancing the real data instead would
* leave every CMOS latch behind it at its trip point, where no operating point was found.
Bprobedata probedata 0 v={(v(s0p) + v(s0n))/2}
Bprobeclock probeclock 0 v={(v(xclock.m1p) + v(xclock.m1n))/2}
Xprobedata probedata probedata probedataout nbias vddprobe 0 cml2cmos
Xprobeclock probeclock probeclock probeclockout nbias vddprobe 0 cml2cmos

* Capture the four bits
Xcaptureevena 0 vddcapture clk2 qevena qnevena capture_flop
Xcaptureodda 0 vddcapture clk2 qodda qnodda capture_flop
Xcaptureevenb 0 vddcapture clk2 qevenb qnevenb capture_flop
Xcaptureoddb 0 vddcapture clk2 qoddb qnoddb capture_flop
Xinverterevena qnevena capevena vddcapture 0 capture_inverter
Xinverterodda qnodda capodda vddcapture 0 capture_inverter
Xinverterevenb qnevenb capevenb vddcapture 0 capture_inverter
Xinverteroddb qnoddb capoddb vddcapture 0 capture_inverter
Cwpins clk2 0 {0.4f*cscale*wirescale}

* Load clk_2g as the slice does
* Ten more demux12_cmos stand as one clock load of ten times their clock buffers, the other 20
* register clock pins at the 0.47 fF of the kit's typical Liberty data and 0.1 fF of wiring
* each, as in the lane, and the trunk.
Xloads clk2 vddloads 0 demux12_cmos_clock count=10
Cregisterpins clk2 0 9.4f
Cwregisterpins clk2 0 {2f*cscale*wirescale}
Cwclk2 clk2 0 {4f*cscale*wirescale}

.control
echo "rscale = $&rscale"
echo "cscale = $&cscale"
echo "wirescale = $&wirescale"

* Write PRBS7 into the sampler's input
* The pattern is x^7 + x^6 + 1 from all ones. Both sides sit high through the operating point,
* as the lane's transmitter holds zero differential, because an operating point with the
* sampler's input steered failed at ss, -40 C. Bit j takes over at 101.25 ps + j x 125 ps with
* a 15 ps edge, in the middle of the source clock's low phase, whose rising crossings fall at
* 7.5 ps + k x 125 ps.
echo "cmos_stage: writing the PRBS7 pattern"
let period = 125e-12
let halfedge = 7.5e-12
let firstchange = 101.25e-12
let stop = 9.5e-9
let nbits = 76
let prbs = vector(254)*0 + 1
let i = 7
while i < 254
  let prbs[i] = prbs[i-6] + prbs[i-7] - 2*prbs[i-6]*prbs[i-7]
  let i = i + 1
end
let sourcewave = @vdatap[pwl]
let high = sourcewave[1]
let low = 0.55*high
let wavep = vector(4*nbits + 4)
let waven = vector(4*nbits + 4)
let wavep[1] = high
let waven[1] = high
let beforep = high
let beforen = high
let j = 0
let p = 2
while j < nbits
  let afterp = low + (high - low)*prbs[j]
  let aftern = high + low - afterp
  let centre = firstchange + j*period
  let wavep[p] = centre - halfedge
  let wavep[p+1] = beforep
  let wavep[p+2] = centre + halfedge
  let wavep[p+3] = afterp
  let waven[p] = centre - halfedge
  let waven[p+1] = beforen
  let waven[p+2] = centre + halfedge
  let waven[p+3] = aftern
  let beforep = afterp
  let beforen = aftern
  let p = p + 4
  let j = j + 1
end
let wavep[p] = stop
let wavep[p+1] = beforep
let waven[p] = stop
let waven[p+1] = beforen
alter @vdatap[pwl] = wavep
alter @vdatan[pwl] = waven

* Keep only the nets that the measures read
save v(vdd) v(ck8p) v(ck8n) v(evenp) v(evenn) v(ck4p) v(ck4n) v(s0p) v(s0n) v(s2p) v(s2n)
save v(da) v(db) v(clk2) v(xclock.ck4cmos)
save v(xdemuxa.ckp) v(xdemuxa.even1q) v(xdemuxa.even2q) v(xdemuxa.odd1q) v(qevena) v(qodda)
save v(xdemuxb.ckp) v(xdemuxb.even1q) v(xdemuxb.even2q) v(xdemuxb.odd1q) v(qevenb) v(qoddb)
save v(qnevena) v(qnodda) v(qnevenb) v(qnoddb)
save i(vconverters) i(vdemuxes) i(vloads) i(vclock) v(probedata) v(probeclock)
save v(xprobedata.tail) v(xprobedata.mirror) v(xprobedata.amplified)
save @n.xprobedata.ntail[vdssat] @n.xprobedata.npairp[vdssat] @n.xprobedata.npairn[vdssat]
save @n.xprobedata.ndiode[vdssat] @n.xprobedata.nmirror[vdssat]
save v(xprobeclock.tail) v(xprobeclock.mirror) v(xprobeclock.amplified)
save @n.xprobeclock.ntail[vdssat] @n.xprobeclock.npairp[vdssat] @n.xprobeclock.npairn[vdssat]
save @n.xprobeclock.ndiode[vdssat] @n.xprobeclock.nmirror[vdssat]

echo "cmos_stage: running 9.5 ns at a 1 ps step"
tran 1p 9.5n 0 1p
linearize
if time[length(time)-1] lt 9.49n
  echo "cmos_stage: the transient stopped early"
  quit 1
end

* Name the measured waves
let t = time
let n = length(t)
let supply = v(vdd)[n-1]
let half = supply/2
let start = 3n
let dataa = v(da)
let clocka = v(xdemuxa.ckp)
let evenmastera = v(xdemuxa.even1q)
let evenslavea = v(xdemuxa.even2q)
let oddmastera = v(xdemuxa.odd1q)
let outevena = v(qevena)
let outodda = v(qodda)
let datab = v(db)
let clockb = v(xdemuxb.ckp)
let evenmasterb = v(xdemuxb.even1q)
let evenslaveb = v(xdemuxb.even2q)
let oddmasterb = v(xdemuxb.odd1q)
let outevenb = v(qevenb)
let outoddb = v(qoddb)
let clk2g = v(clk2)
let clock4 = v(xclock.ck4cmos)
let inputa = v(s0p) - v(s0n) + half
let inputb = v(s2p) - v(s2n) + half
let clockcml = v(ck4p) - v(ck4n) + half
let clock8 = v(ck8p) - v(ck8n) + half
let samplerout = v(evenp) - v(evenn) + half
let flopevena = v(qnevena)
let flopodda = v(qnodda)
let flopevenb = v(qnevenb)
let flopoddb = v(qnoddb)

* Find the crossings of each signal
* Step 20 ps at a time, then place each crossing inside its window. No signal here crosses
* twice within 20 ps. Signal s keeps its edges from slot 200 x s on.
echo "cmos_stage: finding edges"
let missing = 0
let maxedges = 200
let edgetime = vector(4000)*0
let edgedir = vector(4000)*0
let edgecount = vector(20)*0
let stride = 20
let s = 0
foreach signal dataa clocka evenmastera evenslavea oddmastera outevena outodda datab clockb evenmasterb evenslaveb oddmasterb outevenb outoddb clk2g clock4 inputa clockcml clock8 samplerout
  let y = $signal
  let j = 15
  let previous = y[(j-1)*stride] gt half
  let k = 0
  while j*stride < n
    let current = y[j*stride] gt half
    if current ne previous
      let first = (j-1)*stride
      let window = y[first,first+stride]
      let i = first + mean((window gt half) eq previous)*(stride+1)
      let slot = s*maxedges + k
      let edgetime[slot] = t[i-1] + (half - y[i-1])/(y[i] - y[i-1])*(t[i] - t[i-1])
      let edgedir[slot] = current
      let k = k + 1
      let previous = current
    end
    let j = j + 1
  end
  let edgecount[s] = k
  if k lt 2
    let missing = missing + 1
  end
  echo "cmos_stage: $signal has $&k edges"
  let s = s + 1
end
let clocksignal = 14

* Measure the handoff at both clk_2g edges
* Time each converter output against clk_2g at the CMOS 1:2 input, as the lane does.
echo "cmos_stage: measuring the handoff"
let handoffsetup = 1
let handoffhold = 1
compose handoffdata values 0 7
let h = 0
while h < 2
  let ds = handoffdata[h]
  let j = 0
  let c = 0
  while c < edgecount[clocksignal]
    let tc = edgetime[clocksignal*maxedges + c]
    while (j lt edgecount[ds]) and (edgetime[ds*maxedges + j] lt tc)
      let j = j + 1
    end
    if (tc gt start) and (j gt 0) and (j lt edgecount[ds])
      let margin = tc - edgetime[ds*maxedges + j - 1]
      if margin lt handoffsetup
        let handoffsetup = margin
      end
      let margin = edgetime[ds*maxedges + j] - tc
      if margin lt handoffhold
        let handoffhold = margin
      end
    end
    let c = c + 1
  end
  let h = h + 1
end
if (handoffsetup eq 1) or (handoffhold eq 1)
  let missing = missing + 1
end
let cmos_setup_ps = handoffsetup*1e12
let cmos_hold_ps = handoffhold*1e12

* Measure setup and hold at each latch
* A latch's margins run from its closing clock edge to the data edges around it at its own input.
* Rows 0 and 1 are the input latches even1 and odd1, rows 2 to 4 the master-slave races of
* even2, even3 and odd2, and rows 5 and 6 the capture registers, each worst over both paths.
echo "cmos_stage: measuring latch margins"
compose latchdata values 0 0 2 3 4 5 6 7 7 9 10 11 12 13
compose latchclock values 1 1 1 1 1 14 14 8 8 8 8 8 14 14
compose latchedge values 1 0 0 1 1 1 1 1 0 0 1 1 1 1
compose latchrow values 0 1 2 3 4 5 6 0 1 2 3 4 5 6
let setup = vector(7)*0 + 1
let hold = vector(7)*0 + 1
let latch = 0
while latch < 14
  let ds = latchdata[latch]
  let cs = latchclock[latch]
  let row = latchrow[latch]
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
  if worstsetup lt setup[row]
    let setup[row] = worstsetup
  end
  if worsthold lt hold[row]
    let hold[row] = worsthold
  end
  let latch = latch + 1
end
let setup = setup*1e12
let hold = hold*1e12

* Sample the four outputs at each capture edge
* A capture holds bits 4k to 4k + 3 of the 8 Gb/s stream in the order below, whichever state
* either divider starts in, because each state only shifts the stream by whole bits. The
* outputs are read at the rising clk_2g crossing and the registers 200 ps after it. A capture
* counts once a whole clk_2g period has passed since the start, so that every bit it holds was
* sampled in the measured window.
echo "cmos_stage: checking bits"
let step = t[1] - t[0]
let captured = vector(200)*0
let demuxed = vector(200)*0
let bits = 0
let c = 0
while c < edgecount[clocksignal]
  let tc = edgetime[clocksignal*maxedges + c]
  if (tc gt start + 500p) and (edgedir[clocksignal*maxedges + c] eq 1) and (tc lt t[n-1] - 300p)
    let i = floor((tc - t[0])/step + 0.5)
    let demuxed[bits] = outevena[i] gt half
    let demuxed[bits+1] = outevenb[i] gt half
    let demuxed[bits+2] = outodda[i] gt half
    let demuxed[bits+3] = outoddb[i] gt half
    let captured[bits] = flopevena[i+200] lt half
    let captured[bits+1] = flopevenb[i+200] lt half
    let captured[bits+2] = flopodda[i+200] lt half
    let captured[bits+3] = flopoddb[i+200] lt half
    let bits = bits + 4
  end
  let c = c + 1
end
if bits lt 40
  let missing = missing + 1
end

* Align once on the pattern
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

* Check the 4 GHz stage's bits
* Read both CML outputs half a 4 GHz period after each rising trunk crossing, in the middle of
* their bit, so that errors made before the converters count apart from the handoff's.
echo "cmos_stage: checking the 4 GHz stage's bits"
let staged = vector(200)*0
let stagebits = 0
let c = 0
while c < edgecount[17]
  let tc = edgetime[17*maxedges + c]
  if (tc gt start) and (edgedir[17*maxedges + c] eq 1) and (tc lt t[n-1] - 200p)
    let i = floor((tc + 125p - t[0])/step + 0.5)
    let staged[stagebits] = inputa[i] gt half
    let staged[stagebits+1] = inputb[i] gt half
    let stagebits = stagebits + 2
  end
  let c = c + 1
end
if stagebits lt 40
  let missing = missing + 1
end
let stageerrors = stagebits
let offset = 0
while offset < 127
  let mismatches = mean(abs(staged[0,stagebits-1] - prbs[offset,offset+stagebits-1]))*stagebits
  if mismatches lt stageerrors
    let stageerrors = mismatches
  end
  let offset = offset + 1
end

* Measure the sampler stage's clock-to-Q
* Time each change of its output from the last rising trunk crossing before it. A latch that
* holds gives its clock-to-Q, and one that lets its input through while it should hold gives
* the delay from that crossing to the middle of the low phase, near 100 ps.
echo "cmos_stage: timing the sampler stage"
let cqsum = 0
let cqworst = 0
let cqcount = 0
let lastrise = 0
let j = 0
let c = 0
while c < edgecount[19]
  let te = edgetime[19*maxedges + c]
  while (j lt edgecount[18]) and (edgetime[18*maxedges + j] lt te)
    if edgedir[18*maxedges + j] eq 1
      let lastrise = edgetime[18*maxedges + j]
    end
    let j = j + 1
  end
  if (te gt start) and (lastrise gt 0)
    let delay = te - lastrise
    let cqsum = cqsum + delay
    let cqcount = cqcount + 1
    if delay gt cqworst
      let cqworst = delay
    end
  end
  let c = c + 1
end
if cqcount lt 2
  let missing = missing + 1
  let cqcount = 1
end
let sampler_clock_to_q_ps = cqsum/cqcount*1e12
let sampler_clock_to_q_worst_ps = cqworst*1e12

* Measure the duty-cycle errors
echo "cmos_stage: measuring duty cycle, delay and supply"
compose dutysignal values 14 15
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
while c < edgecount[16]
  let ti = edgetime[16*maxedges + c]
  while (j lt edgecount[0]) and (edgetime[j] lt ti)
    let j = j + 1
  end
  if (ti gt start) and (j lt edgecount[0])
    let direction = edgedir[16*maxedges + c]
    let delaysum[direction] = delaysum[direction] + edgetime[j] - ti
    let delaycount[direction] = delaycount[direction] + 1
  end
  let c = c + 1
end
if (delaycount[0] lt 2) or (delaycount[1] lt 2)
  let missing = missing + 1
  let delaycount = delaycount + 1
end

* Average each supply over whole clk_2g periods
meas tran convertersupply avg i(vconverters) from=3.5n to=9.5n
meas tran demuxsupply avg i(vdemuxes) from=3.5n to=9.5n
meas tran loadsupply avg i(vloads) from=3.5n to=9.5n
meas tran clocksupply avg i(vclock) from=3.5n to=9.5n

* Check saturation at balance
* Average each probe's margins over the measured window, where its inputs follow the real
* common modes. Only the converters' pair, tail and mirror are meant to be saturated. Their
* inverters, the CMOS 1:2 stages, the divider and the registers are logic and are left out.
let first = floor((start - t[0])/(t[1] - t[0]))
let last = n - 1
let margin = vector(10)
let margin[0] = mean(v(xprobedata.tail)[first,last] - @n.xprobedata.ntail[vdssat][first,last])
let margin[1] = mean(v(xprobedata.mirror)[first,last] - v(xprobedata.tail)[first,last] - @n.xprobedata.npairp[vdssat][first,last])
let margin[2] = mean(v(xprobedata.amplified)[first,last] - v(xprobedata.tail)[first,last] - @n.xprobedata.npairn[vdssat][first,last])
let margin[3] = mean(v(vdd)[first,last] - v(xprobedata.mirror)[first,last] - abs(@n.xprobedata.ndiode[vdssat][first,last]))
let margin[4] = mean(v(vdd)[first,last] - v(xprobedata.amplified)[first,last] - abs(@n.xprobedata.nmirror[vdssat][first,last]))
let margin[5] = mean(v(xprobeclock.tail)[first,last] - @n.xprobeclock.ntail[vdssat][first,last])
let margin[6] = mean(v(xprobeclock.mirror)[first,last] - v(xprobeclock.tail)[first,last] - @n.xprobeclock.npairp[vdssat][first,last])
let margin[7] = mean(v(xprobeclock.amplified)[first,last] - v(xprobeclock.tail)[first,last] - @n.xprobeclock.npairn[vdssat][first,last])
let margin[8] = mean(v(vdd)[first,last] - v(xprobeclock.mirror)[first,last] - abs(@n.xprobeclock.ndiode[vdssat][first,last]))
let margin[9] = mean(v(vdd)[first,last] - v(xprobeclock.amplified)[first,last] - abs(@n.xprobeclock.nmirror[vdssat][first,last]))
let saturation_margin_mv = 1000*vecmin(margin)
let data_common_mode_v = mean(v(probedata)[first,last])
let clock_common_mode_v = mean(v(probeclock)[first,last])
let converter_tail_v = mean(v(xprobedata.tail)[first,last])
echo "cmos_stage: margins of the data probe, then the clock probe, tail, pair and mirror in V"
echo "cmos_stage: $&margin"

* Stop if any measure missed its event
if missing gt 0
  echo "cmos_stage: $&missing measures found no event"
  quit 1
end

* Print the figures
let even_sample_setup_ps = setup[0]
let even_sample_hold_ps = hold[0]
let odd_sample_setup_ps = setup[1]
let odd_sample_hold_ps = hold[1]
let even_hold_hold_ps = hold[2]
let even_release_hold_ps = hold[3]
let odd_release_hold_ps = hold[4]
let race_margin_ps = vecmin(hold[2,4])
let capture_setup_ps = vecmin(setup[5,6])
let capture_hold_ps = vecmin(hold[5,6])
let clk2_duty_error_ps = duty[0]
let cml2cmos_duty_error_ps = duty[1]
let cml2cmos_rise_ps = delaysum[1]/delaycount[1]*1e12
let cml2cmos_fall_ps = delaysum[0]/delaycount[0]*1e12
let cml2cmos_delay_ps = (cml2cmos_rise_ps + cml2cmos_fall_ps)/2
let cml2cmos_supply_ma = convertersupply*1e3/2
let demux12_cmos_supply_ma = -demuxsupply*1e3/2
let load_demux12_cmos_supply_ma = loadsupply*1e3/10
let clockpath_supply_ma = clocksupply*1e3
echo "errors = $&errors"
echo "bits_checked = $&bits"
echo "stage_errors = $&stageerrors"
echo "stage_bits_checked = $&stagebits"
echo "sampler_clock_to_q_ps = $&sampler_clock_to_q_ps"
echo "sampler_clock_to_q_worst_ps = $&sampler_clock_to_q_worst_ps"
echo "cmos_setup_ps = $&cmos_setup_ps"
echo "cmos_hold_ps = $&cmos_hold_ps"
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "even_sample_setup_ps = $&even_sample_setup_ps"
echo "even_sample_hold_ps = $&even_sample_hold_ps"
echo "odd_sample_setup_ps = $&odd_sample_setup_ps"
echo "odd_sample_hold_ps = $&odd_sample_hold_ps"
echo "even_hold_hold_ps = $&even_hold_hold_ps"
echo "even_release_hold_ps = $&even_release_hold_ps"
echo "odd_release_hold_ps = $&odd_release_hold_ps"
echo "race_margin_ps = $&race_margin_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "clk2_duty_error_ps = $&clk2_duty_error_ps"
echo "cml2cmos_duty_error_ps = $&cml2cmos_duty_error_ps"
echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
echo "cml2cmos_rise_delay_ps = $&cml2cmos_rise_ps"
echo "cml2cmos_fall_delay_ps = $&cml2cmos_fall_ps"
echo "cml2cmos_supply_ma = $&cml2cmos_supply_ma"
echo "demux12_cmos_supply_ma = $&demux12_cmos_supply_ma"
echo "load_demux12_cmos_supply_ma = $&load_demux12_cmos_supply_ma"
echo "clockpath_supply_ma = $&clockpath_supply_ma"
echo "data_common_mode_v = $&data_common_mode_v"
echo "clock_common_mode_v = $&clock_common_mode_v"
echo "converter_tail_v = $&converter_tail_v"
.endc
.end
