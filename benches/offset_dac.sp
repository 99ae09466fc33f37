* offset_dac bench: code sweep, headroom and settling behind the CTLE
.csparam rscale={rscale}
.csparam cscale={cscale}

* Supplies
* The reference, bias_gen, the front end and the preamp have a supply of their own, so that supply_ma counts the DAC alone.
Vsupply vdd 0 {vdd}
Vreference refsupply 0 {vdd}

* Bias from the reference current
Ireference refsupply iref 20u
Xbias iref nbias ncml refsupply 0 bias_gen

* Code drivers
* Each code bit is the sum of a static level, which the sweep alters, and a step
* pattern for the transient, which is zero during the sweep. The pattern runs code
* 0, then 255 at 0.1 ns, 127 at 2.6 ns and 128 at 5.1 ns, with 15 ps edges.
* The 2 kohm stands for the output of a small register driver.
Vcode0 static0 0 dc 0
Vcode1 static1 0 dc 0
Vcode2 static2 0 dc 0
Vcode3 static3 0 dc 0
Vcode4 static4 0 dc 0
Vcode5 static5 0 dc 0
Vcode6 static6 0 dc 0
Vcode7 static7 0 dc 0
Vstep0 drive0 static0 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep1 drive1 static1 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep2 drive2 static2 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep3 drive3 static3 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep4 drive4 static4 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep5 drive5 static5 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep6 drive6 static6 pwl(0 0 0.1n 0 0.115n {vdd} 5.1n {vdd} 5.115n 0)
Vstep7 drive7 static7 pwl(0 0 0.1n 0 0.115n {vdd} 2.6n {vdd} 2.615n 0 5.1n 0 5.115n {vdd})
Rdrive0 drive0 code0 2k
Rdrive1 drive1 code1 2k
Rdrive2 drive2 code2 2k
Rdrive3 drive3 code3 2k
Rdrive4 drive4 code4 2k
Rdrive5 drive5 code5 2k
Rdrive6 drive6 code6 2k
Rdrive7 drive7 code7 2k
Cwire_code0 code0 0 {0.15f*cscale*wirescale}
Cwire_code1 code1 0 {0.15f*cscale*wirescale}
Cwire_code2 code2 0 {0.15f*cscale*wirescale}
Cwire_code3 code3 0 {0.15f*cscale*wirescale}
Cwire_code4 code4 0 {0.15f*cscale*wirescale}
Cwire_code5 code5 0 {0.15f*cscale*wirescale}
Cwire_code6 code6 0 {0.15f*cscale*wirescale}
Cwire_code7 code7 0 {0.15f*cscale*wirescale}

* Device under test
Xdac code0 code1 code2 code3 code4 code5 code6 code7 outp outn ncml vdd 0 offset_dac

* Front end
* The transmitter holds zero differential at 0.6 VDD behind 50 ohm a side, so the
* CTLE sets the preamp's input common mode as it does in the slice.
Vtransmitter transmitter 0 {0.6*vdd}
Rtransmitterp transmitter padp 50
Rtransmittern transmitter padn 50
Xterm padp padn gatep gaten refsupply 0 rx_term
Xctle gatep gaten preampinp preampinn refsupply refsupply refsupply ncml refsupply 0 ctle
Cwirep preampinp 0 {3f*cscale*wirescale}
Cwiren preampinn 0 {3f*cscale*wirescale}

* Preamp
Xpreamp preampinp preampinn outp outn preampoutp preampoutn ncml refsupply 0 preamp

.control
* Read the supply level
op
let level = v(vdd)
set supply = $&level
let level = v(ncml)
set bias = $&level
echo "ncml at $bias V"
let level = (v(preampinp) + v(preampinn)) / 2
set ctlecm = $&level
echo "CTLE output common mode at $ctlecm V"

* Prepare the result vectors
setplot new
set results = $curplot
let output = vector(256)
let common = vector(256)
let current = vector(256)
let tailmin = vector(256)
let margin = vector(256)

* Sweep all codes
let code = 0
while code lt 256
  let bit = 0
  let weight = 1
  while bit lt 8
    let level = $supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
    let weight = 2 * weight
  end
  op
  let level = 1000 * (v(outp) - v(outn))
  set differential = $&level
  let level = (v(outp) + v(outn)) / 2
  set middle = $&level
  let level = -1000 * i(vsupply)
  set drawn = $&level
  let level = v(xdac.tail0)
  foreach bit 1 2 3 4 5 6 7
    if v(xdac.tail$bit) lt level
      let level = v(xdac.tail$bit)
    end
  end
  set lowest = $&level

  * Take Vds - Vdsat of the top fin of each cell's stack
  * The fins below it run in triode as parts of one long device, and the steering switches are meant for triode.
  let tops = vector(8)
  let tops[0] = v(xdac.tail0) - v(xdac.stack0_1) - @n.xdac.ntail0_1[vdssat]
  let tops[1] = v(xdac.tail1) - v(xdac.stack1_1) - @n.xdac.ntail1_1[vdssat]
  let tops[2] = v(xdac.tail2) - v(xdac.stack2_1) - @n.xdac.ntail2_1[vdssat]
  let tops[3] = v(xdac.tail3) - v(xdac.stack3_1) - @n.xdac.ntail3_1[vdssat]
  let tops[4] = v(xdac.tail4) - v(xdac.stack4_1) - @n.xdac.ntail4_1[vdssat]
  let tops[5] = v(xdac.tail5) - v(xdac.stack5_1) - @n.xdac.ntail5_1[vdssat]
  let tops[6] = v(xdac.tail6) - v(xdac.stack6_1) - @n.xdac.ntail6_1[vdssat]
  let tops[7] = v(xdac.tail7) - v(xdac.stack7_1) - @n.xdac.ntail7_1[vdssat]
  let level = vecmin(tops)
  set headroom = $&level
  destroy $curplot
  setplot $results
  let output[code] = $differential
  let common[code] = $middle
  let current[code] = $drawn
  let tailmin[code] = $lowest
  let margin[code] = $headroom
  let code = code + 1
  if code - 64 * floor(code / 64) = 0
    echo "swept codes up to $&code"
  end
end

* Compute linearity
let dac_span_mv = output[255] - output[0]
let dac_lsb_mv = dac_span_mv / 255
let dnl = (output[1,255] - output[0,254]) / dac_lsb_mv - 1
let dac_dnl_lsb = vecmax(abs(dnl))
let inl = (output - output[0] - dac_lsb_mv * vector(256)) / dac_lsb_mv
let dac_inl_lsb = vecmax(abs(inl))
let out_cm_min_v = vecmin(common)
let out_cm_max_v = vecmax(common)
let supply_ma = vecmax(current)
let tail_vd_min_v = vecmin(tailmin)

* Take the headroom over the codes within 250 mV of zero, the thresholds the slice must reach
* At the end codes one output falls to VDD less the whole span, and at ss_low_rc the
* top fins there leave saturation. The end codes are printed apart.
let inside = abs(output) le 250
let saturation_margin_mv = 1000 * vecmin(margin * inside + (1 - inside))
let saturation_margin_end_codes_mv = 1000 * vecmin(margin * (1 - inside) + inside)
let dac_cm_offset_mv = 1000 * vecmax(abs(common - $ctlecm))
let ctle_cm_v = $ctlecm
let smallest_step = vecmin(output[1,255] - output[0,254])
if smallest_step le 0
  echo "code step below zero, the DAC is not monotonic"
end
let level = output[255]
set full = $&level
let level = output[127]
set upper = $&level
let level = output[128]
set carry = $&level
set band = $&dac_lsb_mv
print dac_span_mv dac_lsb_mv dac_dnl_lsb dac_inl_lsb
print out_cm_min_v out_cm_max_v supply_ma tail_vd_min_v
print saturation_margin_mv saturation_margin_end_codes_mv dac_cm_offset_mv ctle_cm_v
echo "rscale = $&rscale"
echo "cscale = $&cscale"

* Step the code
foreach bit 0 1 2 3 4 5 6 7
  alter vcode$bit dc = 0
end
echo "stepping codes 0, 255, 127, 128"
tran 1p 7.1n 0 1p
if time[length(time) - 1] lt 7.09e-9
  echo "error: the transient stopped early"
end

* Find the settling times
* A step has settled once the output stays within half an LSB of its swept level.
let differential = 1000 * (v(outp) - v(outn))
let settle = vector(3)
let late = (time gt 0.1n) * (time lt 2.6n) * (abs(differential - $full) gt $band / 2) * time
let settle[0] = vecmax(late) - 0.1n
let late = (time gt 2.6n) * (time lt 5.1n) * (abs(differential - $upper) gt $band / 2) * time
let settle[1] = vecmax(late) - 2.6n
let late = (time gt 5.1n) * (abs(differential - $carry) gt $band / 2) * time
let settle[2] = vecmax(late) - 5.1n
if vecmin(settle) le 0
  echo "error: a code step did not move the output"
end
let dac_settle_ns = 1e9 * vecmax(settle)
print dac_settle_ns
.endc
.end
