# CML clock blocks

## Design

The 8 GHz clock enters `ckbuf_cml`, which terminates it in 100 ohm and drives the 8 GHz trunk. The trunk clocks the three samplers and `div2_cml`. The divider's I output feeds a minimum `cml_buf` and a tapered chain of `cml_buf` at sizes 2, 4 and 8, which ends in `cq_replica`. The inverted Q output feeds a second minimum `cml_buf` and then `cml2cmos`, which puts the edges of clk_2g near the centres of the CMOS 1:2 input bits. Every stage has resistor loads and its tail at `ncml`, and each resistor is sized so that the tail current times the load gives the 0.45 VDD swing. This first cut does not use the plan's PMOS loads on a fixed current for the chain.

`ckbuf_cml` has two 50 ohm legs to a centre tap, which a 1 pF capacitor holds to `vss`. The source therefore sets the input common mode. One CML stage follows, with a 150-fin tail and a 150-fin pair a side under 210 ohm loads. Its 1.5 mA is more than the swing needs, and it buys sharp trunk edges for the samplers.

`div2_cml` is two CML latches in a loop. Latch A reads the inverted Q while `ckp` is high and drives I, and latch B reads I while `ckp` is low and drives Q. Each latch has a 10-fin tail, a clock pair of 30 fins a side, a read pair of 20 fins a side, a hold pair of 30 fins a side and 3.15 kohm loads. The clock switches work in triode when on. The divider is deliberately slow. Its latches self-oscillate near 12 GHz, which keeps the divider dividing with a small clock and adds to the delay that the chain needs.

`cml_buf` scales with its parameter `size`. One unit is a 3-fin tail, a 16-fin pair a side and 10.5 kohm loads, and `size` multiplies the fins and divides the loads. The pair is large for its 30 uA, because its capacitance sets the stage delay that brings the chain to half an 8 GHz period.

| Cell | FinFETs | Fins | Resistors | Capacitors |
|---|---|---|---|---|
| `ckbuf_cml` | 3 | 450 | 4 | 1, and 4 wire loads |
| `div2_cml` | 14 | 340 | 4 | 10 wire loads |
| `cml_buf` | 3 | 35 x `size` | 2 | 3 wire loads |

The five buffers of the clock path hold 15 FinFETs with 560 fins, so the three cells hold 32 FinFETs in the clock path.

## Ports

| Cell | Ports | Parameter |
|---|---|---|
| `ckbuf_cml` | `inp inn outp outn ncml vdd vss` | |
| `div2_cml` | `ckp ckn ip in qp qn ncml vdd vss` | |
| `cml_buf` | `inp inn outp outn ncml vdd vss` | `size`, default 1 |

Every input and output is CML, high at VDD and low at 0.45 VDD below it. `outp` of `ckbuf_cml` and `cml_buf` is high when `inp` is above `inn`. `ncml` comes from `bias_gen`.

## Operation

I toggles after each rising edge of the 8 GHz clock, and Q toggles after each falling edge, so Q leads I by a quarter of the 4 GHz period. The delay from the rising crossing of the trunk, through latch A, the minimum buffer and the chain, to the crossing at the chain's output is half an 8 GHz period at tt. About 15 ps of it is in latch A, about 13 ps in each buffer up to size 4, and 7 ps in the size-8 stage, which drives only `cq_replica` (crossings on the `clockchain-tt` netlist, schematic). `cq_replica` then adds the sampler's clock-to-Q.

You must instantiate the chain as a minimum buffer and then sizes 2, 4 and 8. A different count or taper moves the delay by about 13 ps a stage.

The divider's operating point is balanced, with I and Q both at the crossing. It needs no kick. The loop leaves that point on the first clock edges and gives its first full toggle within the first two rising edges at every corner.

## Bench

`benches/clockchain.sp` drives `ckbuf_cml` from two 50 ohm sources with 15 ps edges, which put 0.3 V peak to peak on each input around VDD - 0.15 V. The trunk carries its 6 fF wire estimate each side and the samplers' clock switches, which stand as 8.2 fF each side. That figure is the charge that three `demux12_cml` draw from each trunk side on an edge at tt, from the `cl_pair` netlist as it stood. The chain ends in 2 fF each side for `cq_replica`, and the Q buffer in 0.5 fF each side for `cml2cmos`. These stand-ins model gates, so they do not follow `cscale`. `ncml` comes from `bias_gen` fed with an ideal 20 uA.

Each block has its own zero-volt supply source. The deck runs 3 ns at a fixed 1 ps step and measures from 2 ns on, once the divider has settled. It then solves the operating point with the clock held at its crossing and reports the smallest margin of drain-source voltage over the model's saturation voltage. The clock pairs of the divider are left out of that check, because they are meant to work in triode. Last, it sweeps the source swing down until the divider stops. The divider passes when I toggles once in each of eight clock periods with at least 0.2 V of swing.

Run the bench with `python3 -m wespa.deck benches/clockchain.sp --corner tt`. It takes about 13 s. The log in `build/runs/clockchain-tt/` shows each step of the sweep.

| Figure | Meaning |
|---|---|
| `chain_delay_ps` | rising trunk crossing to the next chain crossing, mean of two edges |
| `duty_error_ps` | high time of the chain output minus 125 ps |
| `q_to_i_ps` | Q crossing to the next I crossing |
| `divider_start_ps` | time at which I first reaches 0.15 V differential |
| `i_swing_v`, `chain_swing_v`, `clock_swing_v` | single-ended peak to peak at I, the chain output and the trunk |
| `clock_edge_ps` | trunk differential edge from 20% to 80% |
| `ckbuf_supply_ma`, `divider_supply_ma`, `buffer_i_supply_ma`, `buffer_q_supply_ma`, `chain_supply_ma` | mean supply current of each block, the chain's three stages together |
| `saturation_margin_v` | smallest drain-source voltage over saturation voltage, clock at its crossing |
| `divider_min_source_swing_v` | smallest source swing at each input that still divides |
| `divider_min_clock_swing_v` | single-ended trunk swing at that source swing |

## Results

All figures come from the schematic, in the bench runs `clockchain-tt`, `clockchain-ss` and `clockchain-ff`. The blocks were sized at tt only.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| `chain_delay_ps` | 62.5 +/- 3 at tt | 61.97 | 68.58 | 55.19 |
| `duty_error_ps` | | 0.00 | 0.00 | 0.00 |
| `q_to_i_ps` | 62.5 | 62.36 | 62.37 | 62.37 |
| `divider_start_ps` | | 171 | 230 | 88 |
| `i_swing_v` | 0.45 VDD | 0.322 | 0.292 | 0.344 |
| `chain_swing_v` | 0.45 VDD | 0.363 | 0.332 | 0.391 |
| `clock_swing_v` | 0.45 VDD | 0.330 | 0.309 | 0.347 |
| `clock_edge_ps` | | 7.9 | 8.8 | 7.1 |
| `ckbuf_supply_ma` | 1.5 plan | 1.587 | 1.312 | 1.955 |
| `divider_supply_ma` | 0.5 plan | 0.215 | 0.178 | 0.264 |
| `buffer_i_supply_ma` | | 0.033 | 0.027 | 0.040 |
| `buffer_q_supply_ma` | | 0.033 | 0.027 | 0.040 |
| `chain_supply_ma` | | 0.457 | 0.382 | 0.561 |
| `saturation_margin_v` | above 0 at ss | 0.115 | 0.070 | 0.143 |
| `divider_min_source_swing_v` | | 0.03 | 0.05 | 0.02 |
| `divider_min_clock_swing_v` | | 0.062 | 0.090 | 0.045 |

The five buffers draw 0.52 mA at tt against the plan's 1.5 mA, and the divider less than half its plan. The clock blocks in this bench draw 2.32 mA at tt.

## Limits

The chain delay follows the resistor spread. It moves by 6.6 ps to ss and by 6.8 ps to ff, inside the plan's 10 ps for this term but not by much. The PMOS loads on a fixed current that the plan asks for are not built.

The switched pairs of every stage run in triode at the ends of the swing, because their gate sits the full swing above their drain and that exceeds the threshold. The saturation check holds at the clock crossing. At ss the tails keep at least 0.24 V through the transient against a saturation voltage of 0.17 V (the `clockchain-ss` netlist, schematic).

The tails sit near 0.3 V, above the 0.2 V at which `bias_gen` sets the unit, so they carry 6 to 9% more than the unit and the swings read a few percent high. The chain's swing also counts about 15 mV of overshoot on each side from the pair's gate-drain coupling.

No mismatch is simulated, so the duty error and the quadrature are ideal here. Offsets of the divider and the minimum buffers will move both.

The loads for `cq_replica` and `cml2cmos` are estimates, and the sampler load is taken from a `cl_pair` that is still changing. The divider's first toggle grows from the simulator's own imbalance around a symmetric operating point, so `divider_start_ps` moves by tens of picoseconds whenever the netlist changes.

Only the tt, ss and ff corners were run. The slow process at -40 C has not been run.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| At the plan's currents, with 90 uA buffer units and a 0.5 mA divider, the chain delay was 20 ps (bench run of that sizing, schematic). | Each stage driving a stage of twice its size took about 4 ps on ASAP7, and the divider latch about 7 ps. | Cut the buffer unit to 30 uA with a large pair, so each stage takes about 13 ps. |
| The 0.5 mA divider stopped dividing below a 0.28 V clock and ran free near 20 GHz at 0.19 V (sweep of that sizing, schematic). | Its latches were fast enough to oscillate as a ring whenever a small clock left both of them partly reading. | Give each latch 100 uA and a hold pair 1.5 times its read pair, which lowers the self-oscillation to about 12 GHz. |
| A working divider read as failing in the first sweep. | The sweep counted zero crossings of I up to the last time point of the run, where a toggle was counted twice. | Count crossings through +/-0.1 V only, in a window that ends 55 ps before the run. |
| Every intermediate `meas` printed a `name = number` line, which the deck runner takes as a figure. | ngspice prints each `meas` result. | Redirect the intermediate measures to `/dev/null`. A measure that misses its event still prints an error and stops the run. |
