# Preamp

## Design

`preamp` compares the CTLE output with the threshold voltage from `offset_dac` and drives the sampler's first coupled stage. Its output is positive when the input differential is above the threshold differential. It has two stages, a subtracting stage and a gain stage, and only fixed tail currents at `ncml` flow in its loads.

The subtracting stage is two matched NMOS pairs of 30 fins a side. Each side has its own 6-fin tail, and a 4.7 kohm resistor between the two sources degenerates the pair. The signal pair takes `inp` and `inn`, and the threshold pair takes `thp` and `thn` with its drains crossed, so both pairs share one pair of 1 kohm loads with opposite sign. The stage therefore balances where the input equals the threshold, whatever the curvature of each pair. A 4 fF capacitor across each degeneration resistor puts a zero near 8.5 GHz.

The gain stage is an undegenerated pair of 40 fins a side on an 8-fin tail, with 2.67 kohm loads that put the output common mode at VDD - 0.12 V. At full steering the output swings 0.12 V each side.

Headroom limits both stages. With the input common mode at 0.5 V and a 250 mV threshold, the signal device whose gate sits at 0.625 V needs its drain high, while the tail under the device whose gate sits at 0.375 V needs its source high. The two margins add up to VDD less the load drop, the drop across the degeneration resistor and both saturation voltages. That fixes the load drop near 0.135 V and the subtracting gain near 0.5. The gain stage's output levels fix its gain at gm/Id x 0.12 V, which is about 2.8 in weak inversion. Together they fall well short of a gain of 2 at 8 GHz at a 250 mV threshold.

Each stage therefore carries a cross-coupled pair across its loads. A loop gain L raises the stage's gain by 1 / (1 - L), and both loops sit near 0.4 at tt. The pairs stay symmetric about zero differential, and each stage sits at zero differential at balance whatever the threshold, so they raise the gain alike at every threshold and move no balance point.

| Device | Fins | Current at tt | Role |
|---|---|---|---|
| `Nsignalp`, `Nsignaln` | 30 each | 60 uA each | signal pair, 2 uA a fin |
| `Nthresholdp`, `Nthresholdn` | 30 each | 60 uA each | threshold pair, matches the signal pair |
| `Ntailsignalp`, `Ntailsignaln`, `Ntailthresholdp`, `Ntailthresholdn` | 6 each | 60 uA each | split tails |
| `Nfeedbackfirstp`, `Nfeedbackfirstn` | 16 each | 15 uA each | cross-coupled pair on the difference nodes |
| `Ntailfeedbackfirst` | 3 | 30 uA | its tail |
| `Ngainp`, `Ngainn` | 40 each | 40 uA each | gain pair, 1 uA a fin |
| `Ntailgain` | 8 | 80 uA | its tail |
| `Nfeedbacksecondp`, `Nfeedbacksecondn` | 10 each | 5 uA each | cross-coupled pair on the outputs |
| `Ntailfeedbacksecond` | 1 | 10 uA | its tail |

The cell holds 17 FinFETs with 288 fins, 6 resistors and 13 capacitors, of which 11 are wire loads.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `inp`, `inn` | in | CTLE output common mode, about 0.5 V at tt | signal |
| `thp`, `thn` | in | the CTLE output common mode within 30 mV | threshold voltage from `offset_dac` |
| `outp`, `outn` | out | common mode VDD - 0.12 V, at most 0.12 V each side | to the sampler's read pairs |
| `ncml` | in | `bias_gen` net | tail gates |
| `vdd`, `vss` | supply | | |

## Operation

You set the threshold with the DAC code. The output crosses zero where `inp - inn` equals `thp - thn`, and it saturates at about 0.245 V differential once the input is far from the threshold. Each input pin loads the CTLE with well under 1 fF, because the degeneration bootstraps most of the gate capacitance.

The balance point holds exactly only while the DAC and the CTLE share a common mode. A difference between them shifts the tails' drain voltages unequally between the pairs, which moves the balance by a few millivolts at the outer thresholds. The trim search takes that shift out with the rest of the slicer's offset.

The tails follow `ncml`, so every drop follows the resistor spread and the supply once `bias_gen` drives the block.

If you change a feedback tail, a load or a gain pair, read the loop gains again. A loop gain of 1 makes its stage latch, and the balance point then depends on the direction from which the input arrives. The bench sweeps the balance in both directions to catch that.

## Bench

`benches/preamp.sp` drives `inp` and `inn` through 300 ohm a side, as the CTLE output does, and `thp` and `thn` through 1 kohm a side, as the DAC does, both around 0.5 V. The outputs drive the sampler's first stage, a `cl_pair` at size 1 whose two latches both read the preamp, with its clock held so that latch A reads. The stages behind its buffers do not reach the preamp. At every instant but a clock edge one read pair on each output reads and the other holds, as they do there, and the sampler then presents 0.68 fF a side (scratch ac run in `circuits-loads-tt`, schematic). `bias_gen` makes `ncml` from a 20 uA reference. The bias and the sampler have supplies of their own, so `supply_ma` holds the preamp alone.

The deck runs the following at each of the five thresholds, with the input biased at the threshold.

- An operating point gives Vds - Vdsat of every FinFET, from the model's saturation voltage.
- An `.ac` run reads the gain from the pins at 100 MHz and 8 GHz, and the subtracting stage's gain at 100 MHz.
- Two `.dc` sweeps of 0.1 mV steps over 40 mV each side of the threshold, one up and one down, give the balance point by linear interpolation.
- A `.dc` sweep prints the transfer from -300 to +300 mV in 50 mV steps.

It then reads the subtracting stage's gain with both pairs steered by 350 mV, and repeats the upward balance sweeps with the DAC common mode 30 mV above the input. Every sweep checks that the output starts and ends with the right sign, and `measure_failures` counts any that do not.

Run the bench with `python3 -m wespa.deck benches/preamp.sp --corner tt`. It writes each analysis into the run's log as it starts and takes about 15 CPU seconds.

## Results

All figures come from the schematic, in the bench runs `circuits-preamp-tt`, `circuits-preamp-ss` and `circuits-preamp-ff`. The columns marked before are the bench with its diode reference and a 1 fF sampler estimate, in the runs `circuits-before-preamp-tt` and `circuits-before-preamp-ss`. The block was sized at tt only. The gain at 8 GHz at +/-250 mV now reaches the planned 6 dB at tt and ff but not at ss, and `signoff/pending` lists the two rows that hold it.

| Figure | Meaning | Target at tt | tt before | tt | ss before | ss | ff |
|---|---|---|---|---|---|---|---|
| `gain_db_0` | gain at 8 GHz, threshold 0 | 6 dB | 6.49 | 7.66 | 4.58 | 4.07 | 11.46 |
| `gain_db_p150`, `gain_db_n150` | the same at +/-150 mV | 6 dB | 6.10 | 7.31 | 4.09 | 3.56 | 11.22 |
| `gain_db_p250`, `gain_db_n250` | the same at +/-250 mV | 6 dB | 4.96 | 6.35 | 2.83 | 2.22 | 10.50 |
| `dc_gain_db_0` | gain at 100 MHz, threshold 0 | | 7.29 | 8.52 | 4.65 | 3.48 | 14.20 |
| `dc_gain_db_p150`, `dc_gain_db_n150` | the same at +/-150 mV | | 6.99 | 8.27 | 4.32 | 3.12 | 14.02 |
| `dc_gain_db_p250`, `dc_gain_db_n250` | the same at +/-250 mV | | 6.10 | 7.54 | 3.40 | 2.13 | 13.43 |
| `difference_gain_0` | subtracting stage at 100 MHz, threshold 0 | 0.4 to 0.8 | 0.535 | 0.565 | 0.482 | 0.459 | 0.722 |
| `difference_gain_p150`, `difference_gain_n150` | the same at +/-150 mV | 0.4 to 0.8 | 0.517 | 0.549 | 0.464 | 0.440 | 0.707 |
| `difference_gain_p250`, `difference_gain_n250` | the same at +/-250 mV | 0.4 to 0.8 | 0.467 | 0.504 | 0.417 | 0.393 | 0.661 |
| `difference_gain_p350`, `difference_gain_n350` | the same with both pairs steered by 350 mV | 0.4 to 0.8 | 0.317 | 0.373 | 0.316 | 0.288 | 0.482 |
| `balance_error_mv` | worst distance of the balance point from the threshold, both sweep directions | 2 mV | 0.00001 | 0.00001 | 0.00001 | 0.00001 | 0.00001 |
| `balance_error_cm30_mv` | the same with the DAC common mode 30 mV high | | 1.55 | 2.24 | 5.49 | 4.17 | 1.91 |
| `out_cm_v` | output common mode | 0.58 V within 20 mV | 0.578 | 0.569 | 0.528 | 0.539 | 0.599 |
| `supply_ma` | current from `vdd` | 0.4 mA | 0.356 | 0.384 | 0.350 | 0.323 | 0.466 |
| `min_vds_margin_mv` | smallest Vds - Vdsat over the FinFETs and the five thresholds | above 0 at ss | 52.0 | 40.5 | 23.8 | 32.1 | 40.9 |
| `vds_margin_mv_0` | the same at threshold 0 | | 100.7 | 102.6 | 67.6 | 65.0 | 126.7 |
| `vds_margin_mv_p150`, `vds_margin_mv_n150` | the same at +/-150 mV | | 79.5 | 69.4 | 53.7 | 65.0 | 72.1 |
| `loop_gain_first` | feedback loop gain on the difference nodes, estimated from the operating point | | 0.384 | 0.403 | 0.336 | 0.319 | 0.499 |
| `loop_gain_second` | the same on the outputs | | 0.387 | 0.410 | 0.341 | 0.320 | 0.516 |
| `input_cap_ff` | capacitance of one input pin at 4 GHz, differential drive | 1 fF | 0.73 | 0.74 | 0.70 | 0.69 | 0.81 |
| `measure_failures` | sweeps without a crossing of the right sign | 0 | 0 | 0 | 0 | 0 | 0 |

With `bias_gen` every tail follows the resistor spread, so the currents rise about 8% at tt, fall about 8% at ss and rise about 30% at ff against the diode reference, and the feedback loops follow them. Most of the change in gain comes from the bias. With the 1 fF estimate and `bias_gen`, `gain_db_p250` read 6.13 dB at tt and 1.80 dB at ss (scratch runs `circuits-scratch-preamp1f-tt` and `circuits-scratch-preamp1f-ss`), so the real sampler, which presents 0.68 fF a side, adds 0.2 to 0.4 dB.

The worst margin at every corner falls at +/-250 mV, shared at ss between the signal device whose gate is high and the tail under the other side.

The transfer at tt, output differential in mV, is odd about zero, so only the negative thresholds are listed.

| Input (mV) | Threshold -250 mV | Threshold -150 mV | Threshold 0 |
|---|---|---|---|
| -300 | -78.9 | -174.5 | -228.4 |
| -200 | 84.8 | -88.3 | -206.4 |
| -100 | 179.6 | 90.0 | -147.5 |
| 0 | 220.2 | 183.8 | 0 |
| +100 | 235.9 | 221.9 | 147.4 |
| +200 | 242.1 | 236.3 | 206.4 |
| +300 | 244.5 | 241.8 | 228.5 |

## Limits

The subtracting stage keeps its gain above 0.4 only out to a 250 mV steer. With both pairs steered by 350 mV it falls to the figure in the table, because the degeneration drop that a wider linear range needs would take the headroom that the ss margins rely on.

The ss margins assume the 0.5 V input common mode of the plan. The CTLE's own bench puts its output at 0.480 V at ss. With the diode reference it read 0.465 V there, and a copy of this bench with the diode reference and both common modes at that level gave a smallest margin of -4 mV at +/-250 mV, in the tail under the low side (that copy run at ss, schematic). That copy has not been run with `bias_gen`.

With 4 fF degeneration capacitors the gain at 8 GHz sits below the gain at 100 MHz at every corner. The gain at 100 MHz falls at ss because gm/Id is lower at 105 C.

At ff the loop gains reach 0.5, where they were 0.42 with the diode reference, because `bias_gen` raises the ff currents with the low resistors. The loops stay well below the latching gain of 1, and the balance sweeps find no hysteresis there.

Mismatch was not run here. The trim bench covers it with the DAC and the sampler.

Only the tt, ss and ff corners were run. The slow process at -40 C has no corner of its own, and the feedback loops are strongest at the cold corners.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The design as planned, two degenerated pairs and a plain CML stage, reached at best 1.4 dB at 8 GHz at +/-250 mV over a search of sizings that kept the ss margins (scratch runs of those sizings, schematic). | Headroom holds the subtracting stage near 0.36 at a 250 mV steer, and the output levels hold the gain stage near gm/Id x 0.12 V. | Put a cross-coupled pair across the loads of each stage, with loop gains near 0.4, and add the degeneration capacitors. |
| The first sizing, with 12-fin pairs, 3-fin tails and 3.2 kohm loads, left -22 mV of margin at +/-250 mV at ss (scratch run of that sizing, schematic). | The loads dropped 0.19 V, which left the drain of the signal device whose gate is high too low. | Cut the load drop to 0.135 V and take the lost gain back with the feedback pairs. |
| A cross-coupled pair in the gain stage alone, with a loop gain near 1, gave 11 dB at 100 MHz but 5 dB at 8 GHz (scratch run of that sizing, schematic). | Positive feedback divides the stage's bandwidth by as much as it multiplies the gain. | Share the feedback between both stages and keep each loop gain near 0.4. |
| The second balance sweep stopped with "no such variable", and the balance error then read the upward sweep twice. | ngspice keeps a vector in the plot of the analysis that made it, and a failed sweep left the previous plot current. | Declare every figure in the constant plot before the first analysis. |
| Each `meas` result printed an extra `name = number` line, which the deck runner took as a figure. | ngspice prints every `meas` result. | Interpolate the crossing from the sweep vectors and read the `.ac` gains by index. |
| `ac lin 2 100meg 8g` returned a single frequency. | ngspice gives one point for a linear sweep of two. | Sweep three points, which land on 100 MHz, 4.05 GHz and 8 GHz. |
| With the sampler's clock held at its crossing, `gain_db_p250` read 5.58 dB at tt against 6.35 dB with the clock held high (scratch run `circuits-scratch-preampcross-tt`, schematic). | At the crossing every latch of the first stage sits half reading and half holding at balance, where its positive feedback gives the read pairs a capacitance of -1.3 fF a side at 100 MHz and a conductance of 35 uS a side at 8 GHz (scratch ac run in `circuits-loads-tt`). No latch sits there in operation. | Hold the clock with latch A reading, which is the state of the read pairs at every instant but an edge. |

## Outer slicers kept old decisions in the lane

The first transistor lane at tt made 16 symbol errors, all in the upper and lower slicers, while the CTLE eye was 110 mV high and 0.66 UI wide. Driving two preamps with the front-end run's CTLE waveform showed the cause. With the threshold at +134 mV, the upper preamp was error-free over only 8 ps of sampling phase and kept 8 wrong decisions everywhere else. An input at the far level steers the degenerated pairs past their linear range, and the 8 fF across each degeneration resistor then holds charge into the next symbols.

The capacitors are now 4 fF, which puts the zero near 8.5 GHz. The same test then gives an error-free span of 44 ps for the upper preamp and 46 ps for the middle one. Without the capacitors the spans were 33 and 40 ps, and with 2 fF 39 and 44 ps.
