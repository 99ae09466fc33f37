# CML clock blocks

## Design

The 8 GHz clock enters `ckbuf_cml`, which terminates it in 100 ohm and drives the 8 GHz trunk. The trunk clocks the three samplers and `div2_cml`. The divider's I output feeds a minimum `cml_buf` and a tapered chain of `cml_buf` at sizes 2, 4 and 6, which ends in `cq_replica`. I also feeds, inverted, a second minimum `cml_buf` and then `cml2cmos`, so that the converted 4 GHz clock rises when I falls and clk_2g samples near the centres of the CMOS 1:2 input bits. Every stage has resistor loads and its tail at `ncml`, and each resistor is sized so that the tail current times the load gives the 0.45 VDD swing. This first cut does not use the plan's PMOS loads on a fixed current for the chain.

`ckbuf_cml` has two 50 ohm legs to a centre tap, which a 1 pF capacitor holds to `vss`. The source therefore sets the input common mode. One CML stage follows, with a 150-fin tail and a 150-fin pair a side under 210 ohm loads. Its 1.5 mA is more than the swing needs, and it buys sharp trunk edges for the samplers.

`div2_cml` is two CML latches in a loop. Latch A reads the inverted Q while `ckp` is high and drives I, and latch B reads I while `ckp` is low and drives Q. Each latch has a 10-fin tail, a clock pair of 30 fins a side, a read pair of 20 fins a side, a hold pair of 30 fins a side and 3.15 kohm loads. The clock switches work in triode when on. The divider is deliberately slow. Its latches self-oscillate near 12 GHz, which keeps the divider dividing with a small clock and adds to the delay that the chain needs.

`cml_buf` scales with its parameter `size`. One unit is a 3-fin tail, a 16-fin pair a side and 10.5 kohm loads, and `size` multiplies the fins and divides the loads. The pair is large for its 30 uA, because its capacitance sets the stage delay that brings the chain to half an 8 GHz period.

The chain ends at size 6 rather than 8 because I carries both minimum buffers. The second one slows I by 1.4 ps, and the lighter last stage speeds up the size-4 stage before it by more than it slows its own edge into `cq_replica`.

| Cell | FinFETs | Fins | Resistors | Capacitors |
|---|---|---|---|---|
| `ckbuf_cml` | 3 | 450 | 4 | 1, and 4 wire loads |
| `div2_cml` | 14 | 340 | 4 | 10 wire loads |
| `cml_buf` | 3 | 35 x `size` | 2 | 3 wire loads |

The five buffers of the clock path hold 15 FinFETs with 490 fins, so the three cells hold 32 FinFETs in the clock path.

## Ports

| Cell | Ports | Parameter |
|---|---|---|
| `ckbuf_cml` | `inp inn outp outn ncml vdd vss` | |
| `div2_cml` | `ckp ckn ip in qp qn ncml vdd vss` | |
| `cml_buf` | `inp inn outp outn ncml vdd vss` | `size`, default 1 |

Every input and output is CML, high at VDD and low at 0.45 VDD below it. `outp` of `ckbuf_cml` and `cml_buf` is high when `inp` is above `inn`. `ncml` comes from `bias_gen`.

## Operation

I toggles after each rising edge of the 8 GHz clock, and Q toggles after each falling edge, so Q leads I by about a quarter of the 4 GHz period. The delay from the rising crossing of the trunk, through latch A, the minimum buffer and the chain, to the crossing at the chain's output is half an 8 GHz period at tt. About 16 ps of it is in latch A, 13 ps in each of the minimum buffer and the size-2 stage, 11.6 ps in the size-4 stage and 7.3 ps in the size-6 stage, which drives only `cq_replica`. `cq_replica` then adds 11.3 ps, against the sampler's clock-to-Q of 7.3 ps. On the other branch the second minimum buffer takes 7.5 ps and `cml2cmos` 15.8 ps. These are crossings in a copy of the bench at tt that writes every stage's output (`circuits-clockchain-stages-tt`, schematic).

You must instantiate the chain as a minimum buffer and then sizes 2, 4 and 6, with the second minimum buffer on I inverted. A different count or taper moves the delay by about 13 ps a stage, and moving the last stage by one size moves it by about 0.5 to 0.9 ps.

The divider's operating point is balanced, with I and Q both at the crossing. It needs no kick. The loop leaves that point on the first clock edges and gives its first full toggle within the first two rising edges at every corner.

## Bench

`benches/clockchain.sp` drives `ckbuf_cml` from two 50 ohm sources with 15 ps edges, which put 0.3 V peak to peak on each input around VDD - 0.15 V. The trunk carries its 6 fF wire estimate each side and the samplers' clock switches, which stand as 8.2 fF each side. That figure is the charge that three `demux12_cml` drew from each trunk side on an edge at tt, from the `cl_pair` netlist of the first lane. The chain drives a real `cq_replica` at size 5, whose 4 GHz trunk carries its 6 fF wire estimate and 18 fF each side for the clock pins of the six 4 GHz stages (3.0 fF each by the same measure). The second minimum buffer reads I inverted and drives a real `cml2cmos`, whose output carries 0.2 fF for the clock input of `div2_cmos`. The stand-ins model gates, so they do not follow `cscale`. `ncml` and `nbias` come from `bias_gen` fed with 20 uA.

Each block has its own zero-volt supply source. The deck runs 3 ns at a fixed 1 ps step and measures from 2 ns on, once the divider has settled. It then solves the operating point with the clock held at its crossing and reports the smallest margin of drain-source voltage over the model's saturation voltage. The clock pairs of the divider are left out of that check, because they are meant to work in triode. Last, it sweeps the source swing down until the divider stops. The divider passes when I toggles once in each of eight clock periods with at least 0.2 V of swing.

Run the bench with `python3 -m wespa.deck benches/clockchain.sp --corner tt`. It takes about 22 CPU seconds. The log in the run folder shows each step of the sweep.

| Figure | Meaning |
|---|---|
| `chain_delay_ps` | rising trunk crossing to the next chain crossing, mean of two edges |
| `clock4_delay_ps` | the same edges to the next crossing of the 4 GHz trunk after `cq_replica` |
| `duty_error_ps` | high time of the chain output minus 125 ps |
| `q_to_i_ps` | Q crossing to the next I crossing |
| `divider_start_ps` | time at which I first reaches 0.15 V differential |
| `i_swing_v`, `chain_swing_v`, `clock_swing_v` | single-ended peak to peak at I, the chain output and the trunk |
| `clock_edge_ps` | trunk differential edge from 20% to 80% |
| `ckbuf_supply_ma`, `divider_supply_ma`, `buffer_i_supply_ma`, `buffer_q_supply_ma`, `chain_supply_ma`, `replica_supply_ma`, `converter_supply_ma` | mean supply current of each block, the chain's three stages together |
| `saturation_margin_v` | smallest drain-source voltage over saturation voltage, clock at its crossing |
| `divider_min_source_swing_v` | smallest source swing at each input that still divides |
| `divider_min_clock_swing_v` | single-ended trunk swing at that source swing |

`buffer_q_supply_ma` keeps its name from when the second minimum buffer read Q. It is the current of the buffer that now reads I inverted.

## Results

All figures come from the schematic, in the bench runs `circuits-clockchain-tt`, `circuits-clockchain-ss` and `circuits-clockchain-ff`. The blocks were sized at tt only.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| `chain_delay_ps` | 62.5 +/- 3 at tt | 61.60 | 68.25 | 55.11 |
| `clock4_delay_ps` | | 72.94 | 81.65 | 64.66 |
| `duty_error_ps` | | 0.09 | 0.03 | -0.04 |
| `q_to_i_ps` | 62.5 | 64.86 | 65.07 | 64.88 |
| `divider_start_ps` | | 152 | 260 | 108 |
| `i_swing_v` | 0.45 VDD | 0.315 | 0.285 | 0.342 |
| `chain_swing_v` | 0.45 VDD | 0.364 | 0.333 | 0.393 |
| `clock_swing_v` | 0.45 VDD | 0.330 | 0.309 | 0.347 |
| `clock_edge_ps` | | 7.9 | 8.8 | 7.1 |
| `ckbuf_supply_ma` | 1.5 plan | 1.587 | 1.312 | 1.955 |
| `divider_supply_ma` | 0.2 plan | 0.215 | 0.178 | 0.264 |
| `buffer_i_supply_ma` | | 0.033 | 0.027 | 0.040 |
| `buffer_q_supply_ma` | | 0.033 | 0.027 | 0.040 |
| `chain_supply_ma` | | 0.392 | 0.327 | 0.481 |
| `replica_supply_ma` | 1.8 plan | 1.837 | 1.489 | 2.288 |
| `converter_supply_ma` | 0.08 plan | 0.081 | 0.066 | 0.095 |
| `saturation_margin_v` | above 0 at ss | 0.115 | 0.070 | 0.143 |
| `divider_min_source_swing_v` | | 0.03 | 0.05 | 0.02 |
| `divider_min_clock_swing_v` | | 0.062 | 0.090 | 0.045 |

The five buffers draw 0.46 mA at tt against the plan's 0.5 mA, and the divider 0.22 mA against 0.2 mA. The clock blocks in this bench, replica and converter included, draw 4.18 mA at tt.

## Moving clk_2g to I inverted

In the first lane the second minimum buffer read Q inverted, which left the CMOS 1:2 input 48 ps of hold at ss. It now reads I inverted, as the plan asks, and the chain is trimmed for the load that this adds to I. Each step below is a run of this bench at tt with the real replica and converter loads, schematic.

| Run | Second buffer | Chain sizes | `chain_delay_ps` | `clock4_delay_ps` | `chain_supply_ma` |
|---|---|---|---|---|---|
| `circuits-clockchain-qload-tt` | Q | 2, 4, 8 | 61.87 | 73.10 | 0.457 |
| `circuits-clockchain-iload-tt` | I inverted | 2, 4, 8 | 63.23 | 74.46 | 0.457 |
| `circuits-scratch-taper247-tt` | I inverted | 2, 4, 7 | 62.38 | 73.64 | 0.424 |
| `circuits-clockchain-tt` | I inverted | 2, 4, 6 | 61.60 | 72.94 | 0.392 |
| `circuits-scratch-taper245-tt` | I inverted | 2, 4, 5 | 60.96 | 72.40 | 0.359 |

The second load on I adds 1.36 ps to the 4 GHz edge. Sizes 2, 4 and 6 take back 1.52 ps of it, which leaves the edge 0.16 ps earlier than before. The other tapers tried (2, 4, 9; 2, 3, 8; 2, 5, 8; 3, 4, 8, in the runs `circuits-scratch-taper249-tt` and so on) all made the chain slower. The trim holds at the other corners, where the 4 GHz edge moved from 81.64 to 81.65 ps at ss and from 64.66 to 64.66 ps at ff (`circuits-clockchain-qload-ss` and `circuits-clockchain-qload-ff` against the runs of the results table). It also saves 65 uA at tt.

The bench as it stood before this change, with 2 fF and 0.5 fF capacitors in place of the replica and the converter, gave a `chain_delay_ps` of 61.97 ps at tt (`circuits-before-clockchain-tt`).

## Limits

The chain delay follows the resistor spread. It moves by 6.6 ps to ss and by 6.5 ps to ff, inside the plan's 10 ps for this term but not by much. The PMOS loads on a fixed current that the plan asks for are not built.

With both minimum buffers on I, I swings 7 mV less than before and only 0.285 V at ss, and Q is loaded by the divider alone. The Q to I delay therefore reads 64.9 ps rather than 62.4 ps at tt.

The switched pairs of every stage run in triode at the ends of the swing, because their gate sits the full swing above their drain and that exceeds the threshold. The saturation check holds at the clock crossing. At ss the tails keep at least 0.24 V through the transient against a saturation voltage of 0.17 V (the first lane's `clockchain-ss` netlist, schematic).

The tails sit near 0.3 V, above the 0.2 V at which `bias_gen` sets the unit, so they carry 6 to 9% more than the unit and the swings read a few percent high. The chain's swing also counts about 15 mV of overshoot on each side from the pair's gate-drain coupling.

No mismatch is simulated, so the duty error and the quadrature are ideal here. Offsets of the divider and the minimum buffers will move both.

The sampler load is still the first lane's 8.2 fF a side. A size-1 `demux12_cml` draws 3.5 fF a side by the same measure today (`circuits-loads-tt`), so three would draw about 10.4 fF. The divider's first toggle grows from the simulator's own imbalance around a symmetric operating point, so `divider_start_ps` moves by tens of picoseconds whenever the netlist changes.

Only the tt, ss and ff corners were run. The slow process at -40 C has not been run.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| At the plan's currents, with 90 uA buffer units and a 0.5 mA divider, the chain delay was 20 ps (bench run of that sizing, schematic). | Each stage driving a stage of twice its size took about 4 ps on ASAP7, and the divider latch about 7 ps. | Cut the buffer unit to 30 uA with a large pair, so each stage takes about 13 ps. |
| The 0.5 mA divider stopped dividing below a 0.28 V clock and ran free near 20 GHz at 0.19 V (sweep of that sizing, schematic). | Its latches were fast enough to oscillate as a ring whenever a small clock left both of them partly reading. | Give each latch 100 uA and a hold pair 1.5 times its read pair, which lowers the self-oscillation to about 12 GHz. |
| A working divider read as failing in the first sweep. | The sweep counted zero crossings of I up to the last time point of the run, where a toggle was counted twice. | Count crossings through +/-0.1 V only, in a window that ends 55 ps before the run. |
| Every intermediate `meas` printed a `name = number` line, which the deck runner takes as a figure. | ngspice prints each `meas` result. | Redirect the intermediate measures to `/dev/null`. A measure that misses its event still prints an error and stops the run. |
| Moving the second minimum buffer to I inverted made the 4 GHz edge 1.36 ps late (`circuits-clockchain-iload-tt`). | The buffer's 16-fin pair loads I as much as the chain's first buffer does. | End the chain at size 6, as in the table above. |
