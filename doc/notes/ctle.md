# CTLE

## Design

`ctle` is one source-degenerated CML stage. The input pair has 600 fins a side and runs at about 1.2 uA a fin, deep enough in weak inversion for a gm/Id near 26 and a gate-source drop of only 0.2 V. That low drop is what keeps the split tails at 0.22 V above `vss` at tt. Each tail has 75 fins at `ncml` and sinks 0.75 mA at the bias rule's 10 uA a fin, and the 255 ohm loads to `vdd` drop 0.19 V.

A 360 ohm resistor between the two sources sets the DC gain. A binary bank of 40, 80 and 160 fF between the sources bypasses it at high frequency. Each bit is one NMOS switch between two capacitors of twice the bit value, and 20 kohm pulls each switch end to `vss`. The switch therefore sits at 0 V with the full gate drive, and one switch per bit is enough. The switches have 45, 90 and 180 fins, which gives each bit about 4.4 ps with its capacitor. At code 7 the zero lies near 1.6 GHz and the degeneration pole near 6.7 GHz.

| Port | Direction | Level | Function |
|---|---|---|---|
| `inp`, `inn` | in | 0.6 VDD common mode from `rx_term`, at most 0.1 V each side | gates of the input pair |
| `outp`, `outn` | out | 0.51 V common mode at tt with `bias_gen` | to the three preamps, `outp` above `outn` when `inp` is above `inn` |
| `code0`, `code1`, `code2` | in | CMOS, static | peaking code, `code0` the LSB, high puts its capacitor in |
| `ncml` | in | `bias_gen` net | tail gates |
| `vdd`, `vss` | supply | | |

The threshold DAC output and the preamp input must sit at the output common mode in this table.

## Operation

You set the peaking with `code0` to `code2`. Code 0 leaves only the parasitic capacitance at the sources, so the response is flat with a slight roll-off from the output pole. Every higher code adds boost, the boost rises monotonically up to code 7, and the DC gain does not change with the code.

The DC gain is lower than the plan's figure on purpose. At the outer PAM4 levels each gate moves 0.1 V, which drives most of the tail current through the degeneration resistor and pulls the high-side pair toward triode. A larger resistor and smaller loads trade DC gain for linearity, while the gain at 8 GHz stays at the plan's figure.

## Bench

`benches/ctle.sp` drives the pads through `rx_term` from a 50 ohm a side transmitter held at the pad common mode. It takes the AC response from the gate differential to the output differential at every code, with DC read at 1 MHz. A PAM4 staircase at code 7 then holds each of the four pad levels for 500 ps, and the bench compares the three output steps. The outputs carry the 3 fF wire estimate and the three slicers' preamps, each with its `offset_dac` at the lane's code at tt (166, 128 and 89), so the preamps' input capacitance follows their thresholds as it does in the slice. The preamp outputs carry only their own wiring, since the sampler beyond them does not reach the CTLE.

`bias_gen` makes `ncml` from a 20 uA reference, so every tail follows the resistor spread and the supply as it does in the lane. The CTLE has a supply source of its own, so `supply_ma` holds its current alone.

Run the bench with `python3 -m wespa.deck benches/ctle.sp --corner tt`. It reports each analysis as it starts and takes about 25 CPU seconds, most of them in the three DACs and preamps.

## Results

All figures come from the schematic, in the bench runs `circuits-ctle-tt`, `circuits-ctle-ss` and `circuits-ctle-ff`. The columns marked before are the bench with its diode reference and 3 fF preamp estimates, in the runs `circuits-before-ctle-tt` and `circuits-before-ctle-ss`.

| Figure | Meaning | tt before | tt | ss before | ss | ff |
|---|---|---|---|---|---|---|
| `boost_db` | gain at 8 GHz over DC, code 7 | 8.39 | 8.51 | 7.81 | 7.87 | 8.28 |
| `dc_gain_db` | code 7 | 1.00 | 1.20 | 1.01 | 0.75 | 1.53 |
| `gain_8g_db` | code 7 | 9.38 | 9.70 | 8.82 | 8.62 | 9.81 |
| `peak_ghz` | peak of the gain, code 7 | 11.1 | 11.5 | 8.5 | 8.6 | 15.9 |
| `outer_eye_ratio` | smaller outer step over the middle step | 0.954 | 0.956 | 0.904 | 0.913 | 0.980 |
| `out_cm_v` | output common mode | 0.520 | 0.506 | 0.465 | 0.480 | 0.533 |
| `supply_ma` | current from the equalizer's supply | 1.41 | 1.52 | 1.37 | 1.27 | 1.87 |
| `tail_margin_v` | tail drain-source voltage over the model's saturation voltage, operating point | 0.072 | 0.063 | 0.031 | 0.042 | 0.086 |
| `pair_margin_v` | the same for the pair | 0.220 | 0.209 | 0.158 | 0.170 | 0.241 |
| `pam4_pair_vds_min_v` | least pair drain-source voltage over the staircase | 0.067 | 0.062 | 0.053 | 0.060 | 0.068 |
| `pam4_tail_vds_min_v` | least tail drain-source voltage over the staircase | 0.156 | 0.151 | 0.145 | 0.150 | 0.158 |

The signed-off row is `boost_db` at ss, at least 5 dB, which the CTLE meets with 7.87 dB. With `bias_gen` the tails carry about 8% more at tt and 7% less at ss than with the diode, because the unit now follows the resistor spread. The CTLE therefore draws more at tt and less at ss, and its output common mode moves 14 mV down at tt and 15 mV up at ss.

Code 7 is `boost_db` above.

| Code | Boost at tt (dB) | Boost at ss (dB) | Boost at ff (dB) |
|---|---|---|---|
| 0 | -0.12 | -0.15 | -0.05 |
| 1 | 1.92 | 2.40 | 1.32 |
| 2 | 3.94 | 4.37 | 3.02 |
| 3 | 5.46 | 5.65 | 4.52 |
| 4 | 6.58 | 6.52 | 5.78 |
| 5 | 7.40 | 7.11 | 6.79 |
| 6 | 8.03 | 7.55 | 7.62 |

## Limits

The tails have little margin at ss. At the outer PAM4 levels the low-side tail there falls below the model's saturation voltage, and the outer eye ratio only just clears 90%.

The least pair drain-source voltage over the staircase falls on the overshoot of the large steps, where the pair briefly enters triode. The settled levels keep more headroom.

The three preamps take the lane's tt codes at every corner. The first lane found codes within two LSB of them at ss and ff.

Only the tt, ss and ff corners were run. The plan also asks for the slow process at -40 C, which has no corner of its own, so this block has not been run there.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first sizing, with a 300-fin pair, gave 6.6 dB of boost at tt and a tail margin of -3 mV at ss (bench runs of that sizing, schematic). | At 2.3 uA a fin the pair had a gm/Id near 19 and dropped 0.23 V from gate to source, so gm times the load was low and the tails sat at 0.19 V. | Double the pair to 600 fins. |
| With 265 ohm of degeneration and 267 ohm loads the DC gain was 3.1 dB and the outer eye ratio 0.90 at tt and 0.83 at ss (bench runs of that sizing, schematic). | The outer levels steered about 75% of the tail current through the degeneration resistor and left the high-side pair at 0.09 V drain to source. | Raise the degeneration to 360 ohm and lower the loads to 255 ohm. |
| Figures computed after the operating point were gone after the AC runs, and ngspice stopped with "no such variable". | ngspice keeps a vector in the plot of the analysis that made it. | Declare every figure in the constant plot before the first analysis. |
| The first staircase drove the pads to half the intended levels. | The pad levels were written as the transmitter's open-circuit levels. | Write open-circuit levels of twice the pad levels. |
