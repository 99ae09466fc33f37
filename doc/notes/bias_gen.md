# Bias generator

## Design

`bias_gen` turns the reference current `iref` into the two gate voltages that bias every current sink in the slice. `nbias` comes from a cascoded mirror of `iref`. `ncml` comes from a replica-bias loop that ties the unit current to the resistor spread and the supply.

The mirror device on `nbias` has two fins and carries all of `iref`, so each fin runs at the bias rule's unit. A four-fin cascode above it holds its drain at the 0.2 V of the tails that `nbias` feeds. The cascode gate is the `iref` pin, which a resistor lifts above `nbias` by just the drop that puts the mirror drain there. A plain diode would leave the mirror drain at its gate voltage, and the fins' output conductance would then push the unit past its 5% target.

The loop drives five replica fins from `ncml` into a 10 kohm resistor from `vdd`. A divider of 50 kohm over 20 kohm makes a reference at 2/7 VDD, and an amplifier drives `ncml` until the replica drain equals it. The replica resistor then drops 5/7 VDD, which for five fins means I_u x 1 kohm x rscale = VDD / 70, and the replica drain sits at the tails' 0.2 V at tt.

The amplifier is a single stage with a PMOS pair of 12 fins a side, because inputs at 0.2 V leave no room for an NMOS pair and its tail. The replica drives the pair's diode side, so a rising replica drain raises `ncml`. The NMOS mirror under the pair has five fins a side, which puts its diode at the `ncml` level and removes most of the systematic offset. The amplifier's tail comes from `nbias` through a PMOS mirror.

A 500 fF capacitor on `ncml` makes the amplifier's output the loop's dominant pole and holds `ncml` against the tails' kick. The replica drain and the amplifier's mirror node are the only other poles, both far above the crossover. `nbias` carries 200 fF for its own kick, since it has no loop.

| Device | Fins | Role |
|---|---|---|
| `Nmirror` | 2 | `iref` mirror, drain at 0.2 V |
| `Ncascode` | 4 | holds the mirror drain |
| `Nreplica` | 5 | replica tail on `ncml` |
| `Npplus`, `Npminus` | 12 each | amplifier pair |
| `Nmdiode`, `Nmout` | 5 each | amplifier mirror |
| `Npbias`, `Npdiode`, `Nptail` | 4, 4, 12 | amplifier tail from `nbias` |

The cell holds 10 FinFETs with 65 fins, 4 resistors and 10 capacitors, of which 8 are wire loads.

## Ports

| Port | Direction | Function |
|---|---|---|
| `iref` | in | 20 uA into the block from the SoC's bandgap |
| `nbias` | out | gate voltage at which one `nmos_slvt` fin with its drain at 0.2 V sinks 10 uA |
| `ncml` | out | gate voltage at which one `nmos_slvt` fin with its drain at 0.2 V sinks I_u, with I_u x 1 kohm x rscale = VDD / 70 |
| `vdd`, `vss` | supply | |

## Operation

You bias a resistor-loaded block by tying its tail gates to `ncml`, and any other block by tying them to `nbias`. A tail of N fins with its drain near 0.2 V then sinks N units. The `ncml` unit follows VDD / (70 x 1 kohm x rscale), so every I x R drop is a fixed fraction of VDD and the CML swing stays at 0.45 VDD over the resistor spread and the supply. The `nbias` unit follows `iref` alone.

A step on `vdd` moves the reference and the replica drain at once, and the loop moves `ncml` to the new unit with a single-pole response. A step on `iref` moves `nbias`, and through the amplifier's tail it nudges `ncml` slightly. Neither response overshoots by more than 0.1% of its step at any of the three corners.

The `iref` pin sits about 0.2 V below `vdd` at tt, and the bandgap's output stage must work across that drop.

Every block bench biases its block from `bias_gen` on a 20 uA reference. The CTLE, preamp, threshold DAC and CMOS stage benches used an ideal 20 uA into a two-fin diode before, which held the unit at the diode's gate voltage rather than at a 0.2 V drain and did not follow the resistor spread. Their notes give each figure before and after the change.

## Bench

`benches/bias_gen.sp` loads `ncml` with 1,500 tail fins and `nbias` with 100, all with their drains at a 0.2 V supply, so that their gate-drain capacitance is present. Each net also carries its routing estimate across the slice. One probe fin on each net, with its drain at a clean 0.2 V, gives the unit currents.

The deck runs an operating point and then a 22 ns transient at a fixed 1 ps step. The supply rises by 20 mV at 1 ns and `iref` by 10% at 9 ns, both with 15 ps edges. At 19 ns every tail drain dips by 50 mV for 60 ps, which stands for the pairs switching all at once. The `ncml` unit counts as settled once it stays within 2% of the step from its final value. Every measure starts below zero and is checked after the last one, so a measure that misses its event stops the run with an error.

The phase margin is judged from the transient step rather than from an `.ac` loop-gain run, because breaking the loop would need a changed copy of the cell. A loop at 45 degrees of margin overshoots a step by about 23%, so a monotonic step shows a margin well above that.

Run the bench with `python3 -m wespa.deck benches/bias_gen.sp --corner tt`. It reports the operating point, the transient and the measure check as it goes, and takes about 6 s.

## Results

All figures come from the schematic, in the bench runs `bias_gen-tt`, `bias_gen-ss` and `bias_gen-ff`. The block was sized at tt only.

| Figure | Meaning | Target at tt | tt | ss | ff |
|---|---|---|---|---|---|
| `ncml_unit_ua` | one fin on `ncml`, drain at 0.2 V | 10 uA within 3% | 9.98 | 8.31 | 12.21 |
| `nbias_unit_ua` | one fin on `nbias`, drain at 0.2 V | 10 uA within 5% | 10.02 | 9.64 | 10.34 |
| `iu_r_over_vdd` | I_u x 1 kohm x rscale / VDD | 1/70 | 0.01426 | 0.01437 | 0.01412 |
| `ncml_v` | `ncml` voltage | | 0.344 | 0.350 | 0.339 |
| `nbias_v` | `nbias` voltage | | 0.345 | 0.373 | 0.323 |
| `iref_v` | `iref` pin voltage | | 0.483 | 0.532 | 0.440 |
| `supply_ma` | block current with `iref` | 0.4 mA plan | 0.229 | 0.199 | 0.258 |
| `settle_ns` | `ncml` unit settling after the supply step | 5 ns | 1.55 | 3.81 | 0.67 |
| `overshoot_pct` | `ncml` unit overshoot after the supply step, percent of the step | one overshoot | 0 | 0.009 | 0 |
| `nbias_overshoot_pct` | `nbias` unit overshoot after the `iref` step, percent of the step | one overshoot | 0.010 | 0.081 | 0 |
| `ncml_kick_mv` | largest `ncml` dip during the tail dip | | 1.66 | 1.46 | 1.91 |
| `nbias_kick_mv` | largest `nbias` dip during the tail dip | | 0.30 | 0.26 | 0.35 |

At tt the supply step raises the `ncml` unit to 10.21 uA, and the `iref` step raises the `nbias` unit to 10.85 uA.

## Limits

The `nbias` unit follows only about 0.83 of a relative change in `iref`. The drop across the level-shift resistor grows with `iref` faster than the cascode's gate-source voltage, so the mirror drain rises and the unit grows less than `iref`.

The `ncml` replica drain sits at 2/7 VDD while the probe stays at 0.2 V. That is 0.19 V at ss and 0.21 V at ff, and it explains why `iu_r_over_vdd` reads 0.6% high at ss and 1.1% low at ff.

The mirror drain on `nbias` follows rscale through the level shift, so it sits above 0.2 V at ss and below it at ff. This accounts for much of the `nbias` unit's spread over the corners.

The amplifier's PMOS pair has less than 0.2 V from source to drain, where its gain is low, so the loop gain is modest and lowest at ss. The static error it leaves stays within the table's figures.

The tail dip moves all 1,500 fins at once, which no block of the slice does, so the kick figures are an upper bound for that dip.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With a 10 kohm level shift the `nbias` mirror drain sat at 0.245 V (operating point of that sizing, schematic). | The shift was sized for a two-fin cascode, and the four-fin cascode needs less gate-source voltage. | Lower the level shift to 6.9 kohm. |
| With two-fin amplifier mirrors and a 45 uA tail the replica drain sat 3 mV above the reference and the `ncml` unit read 9.91 uA (operating point of that sizing, schematic). | The mirror diode sat 15 mV below `ncml`, and the amplifier's low gain turned that into offset. | Size the mirror to five fins a side and the tail to about 105 uA, so the diode sits at the `ncml` level. |
| With 1 pF on `ncml` and a 45 uA amplifier tail the supply step took 5.9 ns to settle (bench run of that sizing, schematic). | The amplifier's transconductance was too small for the capacitance on `ncml`. | Lower the capacitor to 500 fF and raise the tail, at the cost of a larger kick. |
| The `nbias` overshoot read 0.23% after an `iref` step with a 6 ns window. | `nbias` was still rising at the end of the window, so its final value was taken too early. | Wait 10 ns after the `iref` step. |
| A `meas ... when` in the bench printed an extra `name = number` line that the deck runner took as a figure. | ngspice prints every `meas` result. | Find the last time outside the band with `vecmax` on the vector instead. |

## Attempts at the unit at ss_low_rc

At the crossing `ss_low_rc` this generator misses its unit by 7.0% (`integration/bias-old-ss_low_rc`, schematic), against the plan's 3%. Its amplifier's output is `ncml` itself, and at 0.386 V that leaves the PMOS pair and tail in triode (`saturation_margin_mv` reads -140 mV there and -124 mV at ss). The bench now prints `unit_error_pct`, `nbias_error_pct`, `saturation_margin_mv` and `unit_margin_mv`, and the generator stays in the slice as before. Four attempts were made, all on the schematic.

| Attempt | What was tried | Result |
|---|---|---|
| 1 | Two-stage loops with an NMOS pair on taps at 0.7 VDD, the second stage driving `ncml` and a hold loop driving the cascode gate of the `iref` mirror | Overshoot of 42% to 50% after a supply step at ff and ff_high_rc, 30 degrees of phase margin. A resistor across the first stage's mirror and more capacitance on `ncml` mended it. |
| 2 | The tap design, mended | Met 3% at every corner and crossing, but the `ncml` unit spread by 6.24% over 40 mismatch seeds at tt, against 4.64% for this generator. |
| 3 | PMOS pairs comparing the replica drain and the mirror drain with one tap at 0.293 VDD, at 0.5 uA a fin | Met its bench everywhere: unit error at most 1.75%, `nbias` error at most 1.38%, saturation margin at least 26 mV, at least 68 degrees of phase margin, 0.215 mA at tt. |
| 4 | Attempt 3 in the whole slice | The operating point of the code-latency deck at ss, which holds the clock path, one slicer and `bias_gen`, failed with every node at NaN after gmin stepping, source stepping and a transient operating point (`integration/opx`). The same deck converges with this generator and with ideal bias sources. Nodesets on every bias node, bleed resistors on its high-impedance nodes and a start-up path around the cascode did not make it converge. |

The design of attempt 3 needs an operating point that a whole-slice deck can find before it can replace this one. The row `bias_unit_ss_low_rc` stands in `signoff/pending` with its figure.
