# CTLE

## Design

`ctle` is one source-degenerated CML stage behind the tapped termination `rx_term`. The termination holds the pads at 0.6 VDD from a 35 kohm divider, and each 50 ohm leg is tapped at its middle, so the CTLE gates see half the pad swing at the pad common mode.

The input pair has 600 fins a side and runs at about 1.2 uA a fin, deep enough in weak inversion for a gm/Id near 26 and a gate-source drop of only 0.2 V. The 210 ohm loads to `vdd` drop 0.16 V at tt.

Each split tail has 400 fins at about a fifth of the `ncml` density. A tail at the `ncml` density saturates at 0.19 V at `ss_low_rc`, while the low-side source falls to 0.15 V on the outer PAM4 levels, so the tails take a gate of their own. A small mirror inside the block copies eight `ncml` units through a PMOS pair into a 48-fin NMOS diode, and the tails mirror that diode. The mirror's drain voltages add 13% to its fin ratio, so the tails carry 0.75 mA a side at tt, and they follow `bias_gen` and the resistor spread as the other CML tails do.

A 360 ohm resistor between the two sources sets the DC gain. A binary bank of 40, 80 and 160 fF between the sources bypasses it at high frequency. Each bit is one NMOS switch between two capacitors of twice the bit value, and 20 kohm pulls each switch end to `vss`. The switch therefore sits at 0 V with the full gate drive, and one switch per bit is enough. The switches have 45, 90 and 180 fins, which gives each bit about 4.4 ps with its capacitor.

| Port | Direction | Level | Function |
|---|---|---|---|
| `inp`, `inn` | in | 0.6 VDD common mode from `rx_term`, at most 0.1 V each side | gates of the input pair |
| `outp`, `outn` | out | common mode in the results table | to the three preamps, `outp` above `outn` when `inp` is above `inn` |
| `code0`, `code1`, `code2` | in | CMOS, static | peaking code, `code0` the LSB, high puts its capacitor in |
| `ncml` | in | `bias_gen` net | reference of the tail mirror |
| `vdd`, `vss` | supply | | |

The threshold DAC output and the preamp input must sit at the output common mode in the results table.

## Operation

You set the peaking with `code0` to `code2`. Code 0 leaves only the parasitic capacitance at the sources, so the response is flat with a slight roll-off from the output pole. Every higher code adds boost, the boost rises monotonically up to code 7, and the DC gain does not change with the code.

The DC gain is below 0 dB at most corners on purpose. On the outer PAM4 levels each gate moves 0.1 V, which steers much of the tail current through the degeneration resistor. A large DC swing would pull the high-side drain down while its source rises, so the stage trades DC gain for headroom and linearity, and the bank restores the gain at 8 GHz.

## Headroom

The headroom rule of the architecture (section "Signal levels and headroom") asks for 20 mV of Vds - Vdsat on every saturated device at `ss_low_rc` and `ss_cold`. Two devices limit the stack on the outer levels. The high-side pair has the least margin at hot corners, where its gate-source drop is smallest and its source sits highest. The low-side tail has the least margin at `ss_cold`, where the pair's gate-source drop is 45 mV larger and pulls the sources down. The gate common mode moves both margins in opposite directions, so it stays at 0.6 VDD. The low-density tail gives the tail its margin at every corner, and the lower loads raise the output common mode, which gives the pair its margin at ss.

## Bench

`benches/ctle.sp` drives the pads through `rx_term` from a 50 ohm a side transmitter whose two sources float on 1 Gohm, so `rx_term` sets the pad common mode as it does behind the coupling capacitors. The outputs carry the 3 fF wire estimate and the three slicers' preamps, each with its `offset_dac` at the lane's codes at tt (166, 128 and 89), so the preamps' input capacitance follows their thresholds as it does in the slice. `bias_gen` makes `ncml` from a 20 uA reference. The CTLE has a supply source of its own, so `supply_ma` holds its current alone.

The bench runs three analyses at code 7 and reports each as it starts.

1. An operating point at each of the four PAM4 levels and at zero, with the pads held at -400, -133, +133 and +400 mV differential. Each level gives the margin of every device except the bank switches, which work in triode.
2. The AC response from the gate differential to the output differential at every code, with DC read at 1 MHz.
3. A staircase that holds each pad level for 500 ps with 15 ps edges. The three output steps give `outer_eye_ratio`, and the last 100 ps of each hold give the margins once more.

| Figure | Meaning |
|---|---|
| `boost_db` | gain at 8 GHz over DC, code 7 |
| `peak_ghz` | peak of the gain, code 7 |
| `outer_eye_ratio` | smaller outer step over the middle step, staircase |
| `settled_eye_ratio` | the same on the operating points, as the model takes it |
| `out_cm_v`, `gate_cm_v` | output and gate common mode at zero |
| `supply_ma` | current from the equalizer's supply |
| `pair_margin_mv`, `tail_margin_mv`, `bias_margin_mv` | least Vds - Vdsat of the pair, the tails and the tail mirror over the five operating points |
| `held_margin_mv` | least Vds - Vdsat of every device at the end of the staircase's holds |
| `saturation_margin_mv` | the least of the four above, the figure that the headroom rule judges |
| `staircase_margin_mv` | least Vds - Vdsat over the whole staircase, edges included |
| `rscale`, `cscale` | passive scales of the run |

If any measure fails, the bench prints an error line and no figures, so a run cannot pass on stale values.

`benches/cm_settling.sp` powers up `rx_term` behind the far-end 100 nF coupling capacitors with the pads at 0 V and prints `settle_ms`, the time until the pads come within 20 mV of 0.6 VDD.

Run the benches with `python3 -m wespa.deck benches/ctle.sp --corner tt` and the same for `cm_settling.sp`. The CTLE bench takes about 40 CPU seconds and the settling bench under one.

## Results

All figures come from the schematic. The run folders are `build/runs/ctle/final-ctle-CORNER` and `build/runs/ctle/final-cm_settling-CORNER`, each with the checksums of the netlists it read.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| `saturation_margin_mv` | 63.6 | 29.2 | 83.3 | 27.9 | 27.2 | 37.9 | 64.8 |
| `pair_margin_mv` | 69.7 | 29.4 | 107.3 | 98.9 | 27.3 | 74.3 | 64.8 |
| `tail_margin_mv` | 63.6 | 47.8 | 83.3 | 27.9 | 70.9 | 42.9 | 83.8 |
| `bias_margin_mv` | 134.6 | 100.3 | 159.4 | 138.3 | 88.8 | 37.9 | 153.6 |
| `staircase_margin_mv` | -1.1 | -25.0 | 24.3 | 22.0 | -21.9 | 25.9 | -21.9 |
| `boost_db` | 8.99 | 8.46 | 8.67 | 9.76 | 7.55 | 6.90 | 10.95 |
| `dc_gain_db` | -0.65 | -1.20 | -0.17 | -0.48 | -1.06 | -1.53 | 0.06 |
| `gain_8g_db` | 8.35 | 7.27 | 8.50 | 9.29 | 6.49 | 5.37 | 11.01 |
| `peak_ghz` | 12.8 | 9.5 | 17.7 | 10.6 | 15.2 | 14.1 | 11.9 |
| `outer_eye_ratio` | 0.966 | 0.947 | 0.979 | 0.950 | 0.961 | 0.962 | 0.971 |
| `out_cm_v` | 0.542 | 0.515 | 0.568 | 0.529 | 0.504 | 0.525 | 0.561 |
| `supply_ma` | 1.678 | 1.390 | 2.091 | 1.267 | 2.001 | 1.757 | 1.606 |
| `settle_ms` | 5.14 | 5.81 | 4.44 | 5.81 | 4.30 | 4.30 | 6.01 |

The rule holds at every corner and crossing, and so do the specification's boost row (at least 5 dB at ss), the outer eyes (at least 0.9 of the middle one) and the settling row (at most 10 ms).

The previous design, run through the same bench less its mirror lines in `build/runs/ctle/before/before-ctle-CORNER`, is below for comparison. Its bench read only the tail at the operating point, which hid the outer levels.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| `saturation_margin_mv` | -0.5 | -20.4 | 21.2 | -35.4 | -10.7 | -52.5 | 18.8 |
| `boost_db` | 8.52 | 7.89 | 8.30 | 9.17 | 7.05 | 6.14 | 10.57 |
| `out_cm_v` | 0.507 | 0.480 | 0.533 | 0.489 | 0.477 | 0.483 | 0.532 |
| `supply_ma` | 1.513 | 1.261 | 1.864 | 1.204 | 1.733 | 1.675 | 1.385 |

The repair costs 0.165 mA at tt, of which the tail mirror takes about 0.17 mA and the tails a little less than before.

Code 7 is `boost_db` above.

| Code | Boost at tt (dB) | Boost at ss (dB) | Boost at ff (dB) |
|---|---|---|---|
| 0 | 0.22 | 0.28 | 0.20 |
| 1 | 2.50 | 3.10 | 1.75 |
| 2 | 4.54 | 5.07 | 3.48 |
| 3 | 6.03 | 6.33 | 4.98 |
| 4 | 7.12 | 7.16 | 6.22 |
| 5 | 7.92 | 7.74 | 7.21 |
| 6 | 8.53 | 8.15 | 8.01 |

## Limits

The output common mode at ss is higher than the 0.47 V that the architecture gives in the same section. The hot pair needs it, because any lower common mode must come from the gate common mode, which takes the same margin from the cold tail. The threshold DAC and the preamp inputs must follow it.

On the staircase's edges the boosted overshoot drives the high-side pair below its saturation voltage for a few picoseconds, by up to 25 mV at ss. The rule judges the levels, and the compression on the edges is what `outer_eye_ratio` measures.

The tail current follows the `ncml` unit less closely than a tail at `ncml` would, because the mirror's drains move with the corner. It runs from 67.9 units at `ss_cold` to 80.5 units at `ff_hot_low`, against 75.6 at tt (`build/runs/ctle/scratch-final/tracking.txt`).

The mirror adds mismatch to the tail current. One sigma of threshold on each mirror device (12 mV over the root of its fins) moves the tail current by 3.0%, 2.6%, 3.0% and 3.5%, or 6.1% together, which moves the output common mode by about 10 mV at tt (`build/runs/ctle/scratch-final/tt/mismatch.txt`). The mirror's error is common to both tails, so it does not reach the differential offset.

The gain at 8 GHz is about 1.4 dB lower than with the previous 255 ohm loads. The lane has not been run with this design, so its eye at the preamp inputs is not known yet.

The three preamps take the lane's tt codes at every corner. The first lane found codes within two LSB of them at ss and ff.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first sizing, with a 300-fin pair, gave 6.6 dB of boost at tt and a tail margin of -3 mV at ss (bench runs of that sizing, schematic). | At 2.3 uA a fin the pair had a gm/Id near 19 and dropped 0.23 V from gate to source, so gm times the load was low and the tails sat at 0.19 V. | Double the pair to 600 fins. |
| With 265 ohm of degeneration and 267 ohm loads the DC gain was 3.1 dB and the outer eye ratio 0.90 at tt and 0.83 at ss (bench runs of that sizing, schematic). | The outer levels steered about 75% of the tail current through the degeneration resistor and left the high-side pair at 0.09 V drain to source. | Raise the degeneration to 360 ohm and lower the loads to 255 ohm. |
| Loads of 200 to 215 ohm with the tap raised 25 to 40 mV still left the tail 6 to 19 mV in triode at `ss_low_rc` and the pair 2 to 3 mV in triode at ss on the settled levels (sweep in `build/runs/ctle/scratch-explore`). | A tail at the `ncml` density saturates above the low-side source there, and a higher tap takes from the pair what it gives the tail. | Give the tails a gate of their own at about a fifth of the density and leave the tap at 0.6 VDD. |
| The first tail mirror drew 23% more than its fin ratio and put the output common mode at 0.444 V at ss (same sweep). | The reference's drain sat at 0.39 V against the unit's 0.2 V, and the PMOS output's drain sat lower than its diode's. | Size the tails for the measured ratio. |
| Resistors that held the reference drain at 0.2 V left the reference 11 mV in triode at `ss_low_rc` (same sweep). | The `ncml` unit itself saturates near that drain voltage there. | Leave the reference drain at the PMOS diode's level, 0.25 V or more. |
| A minimum written as `vecmin([a, b])` returned 3e8. | ngspice reads the brackets as something other than a vector. | Write min(a, b) as (a + b - abs(a - b)) / 2 and take `vecmin` of a declared vector. |
| The operating point at zero failed at `ff_high_rc` in one run that read an earlier `bias_gen` netlist. | Not found. It converges with the committed `bias_gen` (`build/runs/ctle/scratch-opfail`) and with the one in `build/runs/ctle/final-ctle-ff_high_rc`. | None in the CTLE. |
| Figures computed after the operating point were gone after the AC runs, and ngspice stopped with "no such variable". | ngspice keeps a vector in the plot of the analysis that made it. | Declare every figure in the constant plot before the first analysis. |
| The first staircase drove the pads to half the intended levels. | The pad levels were written as the transmitter's open-circuit levels. | Write open-circuit levels of twice the pad levels. |
