# Lane bench notes

These are the runs that brought the lane up, and the failures met on the way, each with its cause and fix.

## Bring-up runs

| Run | Views | Result |
|---|---|---|
| all behavioural | every leaf but `rx_term` behavioural | 0 symbol errors of 127, 0 preamble errors, eyes of 126, 133 and 131 mV and 0.56 UI at the CTLE output |
| cumulative swaps | `bias_gen`, then `ctle`, `offset_dac`, `preamp` and `cl_pair` swapped in one at a time, the rest behavioural | no result: the operating point failed in every mixed lane, with singular matrices at the bias replica, the behavioural CMOS latches' hold nodes and the registers' internal nodes |
| first transistor lane | every leaf transistors | 16 symbol errors, all in the upper and lower slicers, 2 preamble errors, eyes of 111, 120 and 113 mV and 0.66 UI |
| second transistor lane | every leaf transistors, preamp with 4 fF degeneration capacitors, phase from the preamp's error-free span | 0 symbol errors of 127, 0 preamble errors, eyes of 110, 120 and 113 mV and 0.66 UI, 17.9 mA |

The mixed lanes did not reach a transient, so the block that broke the first transistor lane was found instead by replaying the front-end run's CTLE waveform into the preamp alone (see the preamp's note).

## Training on the model

The lane now runs four steps at its corner: the block simulations, the model built on them, the logic's bring-up on the model in Icarus, and the transistor lane at the codes that the logic found. The runs below are schematic lanes with the model beside them.

| Run | Codes from the logic | Result |
|---|---|---|
| `lane-tt` | CTLE 2, thresholds 164, 127, 90 | 0 symbol errors of 127, smallest eye 103.4 mV against 102.9 mV from the model (0.45%), 18.31 mA |
| `lane-ss` | CTLE 2, thresholds 166, 127, 89 | 0 symbol errors of 127, smallest eye 110.2 mV against 107.4 mV from the model (2.49%), 14.99 mA |
| `lane-ff` | CTLE 3, thresholds 162, 127, 92 | 0 symbol errors of 127, smallest eye 99.1 mV against 99.2 mV from the model (0.07%), 22.61 mA, run from threshold codes stepped from 127 as below |

After the headroom repairs at the crossings and the chain's trim onto the clock bench's centre, every lane starts from codes 127 on a 2 ps step. These runs replaced the rows above, whose folders were reused.

| Run | Codes from the logic | Result |
|---|---|---|
| `lane-tt` | CTLE 2, thresholds 166, 127, 88 | 0 symbol errors of 127, smallest eye 83.0 mV against 83.1 mV from the model (0.03%), 19.84 mA, 0.434 pJ/bit |
| `wires2x/lane-ss-wires1x` | CTLE 2, thresholds 168, 128, 86 | 0 symbol errors of 127, smallest eye 88.7 mV against 86.5 mV from the model (2.51%), 16.89 mA |
| `wires2x/lane-ss-wires2x` | CTLE 2, thresholds 168, 128, 86 | 0 symbol errors of 127 with every wire load doubled, smallest eye 89.9 mV |
| `lane-ff` | CTLE 3, thresholds 165, 128, 89 | 0 symbol errors of 127, smallest eye 81.0 mV against 81.0 mV from the model (0.08%), 23.75 mA |

The eyes at the preamp inputs are about 20 mV smaller than before. The CTLE, whose output they are, moved to 210 ohm loads in the headroom repairs, and these runs do not separate that change from the others made at the same time. Every eye stays more than twice the specification's 40 mV.

The threshold DAC then moved to cells of eight devices in series at 5.6 uA a LSB, which adds 48 FinFETs and about 3.8 mA to the lane. These runs replaced the rows above, whose folders were reused.

| Run | Codes from the logic | Result |
|---|---|---|
| `lane-tt` | CTLE 2, thresholds 166, 128, 88 | 0 symbol errors of 127, smallest eye 83.0 mV against 83.1 mV from the model (0.04%), 23.60 mA, 0.516 pJ/bit, 511 CPU s |
| `lane-ss` | CTLE 2, thresholds 168, 128, 86 | 0 symbol errors of 127, smallest eye 88.7 mV against 86.5 mV from the model (2.47%), 20.15 mA, 520 CPU s |
| `lane-ff` | CTLE 3, thresholds 165, 128, 89 | 0 symbol errors of 127, smallest eye 80.9 mV against 81.0 mV from the model (0.09%), 28.19 mA, 542 CPU s |

The codes and eyes are those of the runs above within a code and 0.1 mV, because the DAC's span and step are unchanged.

## Lanes at the crossings

The lane ran at each of the four crossings, outside CI, with `make lane CORNER=...` on the schematic, with the DAC of eight-high cells and the fallbacks of the timing, latency and lane decks described below.

| Run | Codes from the logic | Result |
|---|---|---|
| `lane-ss_cold` | CTLE 2, thresholds 175, 128, 79 | 0 symbol errors of 127, smallest eye 90.9 mV and 0.688 UI against 87.8 mV from the model (3.35%), 19.66 mA, from codes 127 straight to gmin stepping as below |
| `lane-ff_hot_low` | CTLE 3, thresholds 163, 127, 91 | 0 symbol errors of 127, smallest eye 74.7 mV and 0.734 UI against 74.3 mV from the model (0.48%), 26.34 mA |
| `lane-ss_low_rc` | CTLE 4, thresholds 161, 128, 93 | 0 symbol errors of 127, smallest eye 74.4 mV and 0.703 UI against 73.2 mV from the model (1.59%), 24.64 mA |
| `lane-ff_high_rc` | CTLE 2, thresholds 179, 128, 76 | 0 symbol errors of 127, smallest eye 94.9 mV and 0.656 UI against 92.4 mV from the model (2.64%), 21.90 mA, on a 1 ps step bound as below |

At ss_low_rc the preamp's gain at ±250 mV is below its planned 6 dB, as the preamp's note records, and the lane still makes no error there.

## The timing deck found no operating point at ff_high_rc

The first lane at ff_high_rc stopped in its block simulations, because the deck that times the sampler's decision found no operating point, with "trouble with node iref". A 1 Gohm shunt on every node, going straight to gmin stepping, 100 gmin and source steps, a gmin of 1e-10, a 100 Mohm shunt, 2,000 iterations, KLU, a looser reltol and nodesets from `bias_gen`'s own operating point all failed (scratch runs in `build/runs/opfix`). The deck converged without its clock path, or without its samplers and preamp, and whole once the middle code was 127 instead of 128. The deck now holds the code at 127 through the operating point and steps it to 128 at 0.2 ns, 0.2 ns before its first data edge, as the lane does with its codes.

## The latency deck found no operating point at ss_cold

The first lane at ss_cold stopped at its last block simulation, the code latency, where plain Newton left the CMOS 1:2 stages at NaN and neither gmin nor source stepping recovered. Code 127, a gmin of 1e-10, a 100 Mohm shunt, KLU, 200 gmin and source steps and 3,000 iterations all failed as well. Going straight to gmin stepping with `.option noopiter`, as the threshold deck does, converged, and the latency deck now does so first at every corner.

With the DAC of eight-high cells the lane at ss_cold stopped there again, since gmin stepping alone failed at code 128 and at code 127, and a gmin of 1e-11 or 50 gmin and source steps with 1,000 iterations failed too (scratch runs in `build/scratch/lat`). The same deck without `.option noopiter` converged, through plain Newton's own fallback to dynamic gmin stepping, and gave a latency of 0.969 ns. When the first latency run finds no operating point, the block simulations now run the deck once more from plain Newton and say so.

The whole lane at ss_cold then found no operating point from codes 127, nor from the logic's codes. An operating point of the lane alone converged from codes 127 and from codes 128 when it went straight to gmin stepping, and failed from the logic's codes that way (scratch runs in `build/scratch/laneop`). The lane now tries codes 127 with plain Newton, then codes 127 straight to gmin stepping, and only then the logic's codes. At tt, ss and ff the first attempt converges.

## The time step collapsed at ff_high_rc

With those decks the lane at ff_high_rc reached its transient and stopped at 11.885 ns of 13.44 ns, where ngspice's time step fell to 2.5e-24 s with "trouble with node iref" (`ffhr/lane-ff_high_rc-first`). The same deck with 0.15 fF of wire on `iref` stopped at the same instant (`ffhr/capiref`), and Gear integration stopped at 0.63 ns (`ffhr/gear`). With the step bound at 1 ps instead of 2 ps the deck ran to its end in 942 CPU s (`ffhr/step1p`). The lane now runs once more on a 1 ps bound when the time step collapses after the operating point, and prints the bound it ran on as `maximum_step_ps`. No lane at tt, ss or ff has needed it.

## No operating point at ff

The first lane at ff on the logic's codes (CTLE 3, thresholds 162, 127, 92) stopped before its transient, because ngspice found no operating point: gmin stepping, source stepping and the transient operating point all failed, with "trouble with node iref". Nodesets on the bias, the old clock path and slicer netlists, KLU, a smaller shunt and removing the capture registers did not help. Bisection on parts of the slice at ff (scratch runs in `ffop-bisect`) showed that the bias and clock path converge alone and with slicers at codes 162 and 127, and fail once the lower slicer sits at code 92, which drives its preamp output hard positive at zero input. Where they converge, the CML divider sits at its balanced point, so every 4 GHz latch has its read and hold switches half on. With every threshold code at 127 the whole lane converged at ff, while at tt on the circuits of that time it failed. The lane therefore holds every threshold code at 127 through the operating point and steps them to the logic's codes at 0.2 ns, 0.8 ns before the first symbol. The DACs settle within tens of picoseconds, so nothing that the lane measures sees the step.

## The threshold deck found no operating point at ff

With the circuits of the headroom repairs, the block simulation that balances each preamp against its DAC stopped at ff in two lane runs (`integration/lane2-ff` and the sign-off run of the clean clone). The error that the log printed last came from the balance sweeps, but the operating point that failed was the DAC's at code 89, where gmin stepping, source stepping and the transient operating point all ran bias_gen to NaN. A run of that code alone (`thr-ff/c89_*`) failed in the same way from a freshly parsed circuit, and converged with plain Newton or with a 1 Gohm shunt on every node. The threshold deck now gives every node 1 Gohm to ground, as the lane does, and the whole deck at ff converged at every code in 87 CPU s (`thr-ff2`).

## The lane starts from threshold codes of 127

The lanes at tt, at ss and at ss with doubled wires of the same sign-off run also found no operating point at the logic's codes, and each failed attempt took about ten minutes before the lane ran from codes 127 as at ff. The lane now starts from codes 127 stepping to the logic's at every corner, and runs from the logic's codes only when ngspice finds no operating point from 127.

## Capture registers found no operating point

The kit's extracted DFFHQNx1 failed every operating-point method in ngspice, and with a 1 Gohm shunt on every node one register took 71 s for 2 ns. The extracted netlist holds RC meshes of a few milliohms and attofarads, on which the trapezoidal rule rings and the time step collapses. Gear integration brought one register to 5 s, but 24 registers still took over 5 minutes for 2 ns.

The lane now takes DFFHQNx1 and INVx1 from the kit's schematic netlist, with the devices renamed for OSDI and W dropped, and adds an estimated 0.1 fF of wiring a clock pin in place of the extracted meshes. The registers' own supply ramps from zero in 200 ps, as in the CMOS stage bench, where a direct operating point of the kit's rvt register returned NaN at -40 C. A 1 Gohm shunt on every node then keeps the unpowered registers from leaving nodes floating at the operating point. The registers are bench parts on a supply of their own, so none of this touches the slice or its current.

## The kit's cells came out with missing subcircuits

The extracted netlist instantiates parasitic subcircuits on continuation lines and ends device lines with `$X=` comments. The first copier read neither and lost the subcircuits. The schematic netlist has neither, which settled it.

## ngspice crashed between front-end transients

A front-end deck that ran all CTLE codes with `alter` between transients ended with a segmentation fault on its third transient in one run of two. The same deck had passed once before. Each code now runs in an ngspice of its own.

## The preamp delay read zero

The first front-end analysis took the preamp delay as the sampling delay that opened the middle preamp's eye widest. The preamp output saturates, so the opening is flat over tens of picoseconds and the search returned its first point. A lag from correlating the preamp output with the CTLE output then gave 6 ps, which sat 15 ps from the centre of the preamp's error-free span once the outer slicers were examined. The clock phase is now the centre of the widest span of offsets in which the middle preamp's output sign is right for every compared symbol.

## Behavioural latches stuck at mid-supply

The first behavioural CMOS latches tracked their input linearly, so the divider's loop of two latches settled at VDD/2 and clk_2g never toggled. The latches now slice what they track, which makes the loop regenerate. Their hold nodes first had 100 kohm leaks that emptied them in 0.5 ns, and those leaks were removed.

## The settling bench ran for minutes

The start-up bench first used the whole channel, whose ideal delay line holds the time step under its 84 ps delay for a 12 ms run. At millisecond scale the channel is its few ohms and the coupling capacitors, which the bench now uses.
