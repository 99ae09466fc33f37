* offset_dac bench: code sweep and settling

* Supplies
* The reference, bias_gen and the preamp have a supply of their own, so that supply_ma counts the DAC alone.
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

* Preamp
* Its signal inputs sit at 0.5 V behind 300 ohm a side, as the CTLE output does.
Vpreampinput preampinput 0 0.5
Rpreampinputp preampinput preampinp 300
Rpreampinputn preampinput preampinn 300
Xpreamp preampinp preampinn outp outn preampoutp preampoutn ncml refsupply 0 preamp

.control
* Read the supply level
op
let level = v(vdd)
set supply = $&level
let level = v(ncml)
set bias = $&level
echo "ncml at $bias V"

* Prepare the result vectors
setplot new
set results = $curplot
let output = vector(256)
let common = vector(256)
let current = vector(256)
let tailmin = vector(256)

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
  destroy $curplot
  setplot $results
  let output[code] = $differential
  let common[code] = $middle
  let current[code] = $drawn
  let tailmin[code] = $lowest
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
