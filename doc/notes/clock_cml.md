# CML clock blocks

## Design

The 8 GHz clock enters `ckbuf_cml`, which terminates it in 100 ohm and drives the 8 GHz trunk to the three samplers and `div2_cml`. The divider's I output feeds a minimum `cml_buf` and a chain of three `cml_buf` stages that ends in `cq_replica`. I also feeds, inverted, a second minimum `cml_buf` and then `cml2cmos`, so that the converted 4 GHz clock rises when I falls and clk_2g samples the CMOS 1:2 inputs near the middle of each bit.

Every stage of these blocks has its tail on `nbias`, which is mirrored from `iref` and does not follow the resistors. Each load is a resistor beside a PMOS whose gate, `pload`, comes from `clock_load_bias`. The resistor carries about three quarters of the current at tt. The PMOS carries the rest and takes up the resistor spread, so the swing holds at every rscale and the stage delay follows C x Vswing / I rather than the resistors.

The unit of every load is the `cml_buf` unit, a 3-fin tail, a 15.6 kohm resistor and a 2-fin PMOS a side. The divider's latches are three units each, `ckbuf_cml` is fifty units and `size` scales `cml_buf`.

`clock_load_bias` replicates one `cml_buf` unit with its input fully on. A PMOS-input amplifier compares a mix of the replica's low level and a copy of the `nbias` threshold with 0.296 VDD from a resistor divider. A second stage drives `pload` against a 2 pF capacitor that sets the loop's dominant pole. The loop holds the swing at 0.224 VDD plus 0.64 times the threshold voltage. The threshold part widens the swing at the slow corners and narrows it at the fast ones, where the device capacitance is highest, and so cancels most of the delay spread that a swing in proportion to VDD left. Every ratio in the leaf is a ratio of resistors, so rscale moves none of them.

| Cell | FinFETs | Fins | Resistors | Capacitors |
|---|---|---|---|---|
| `ckbuf_cml` | 5 | 710 | 4 | 1, and 4 wire loads |
| `div2_cml` | 18 | 362 | 4 | 10 wire loads |
| `cml_buf` | 5 | (2 `pairfins` + 7) x `size` | 2 | 3 wire loads |
| `clock_load_bias` | 14 | 160 | 7 | 1, and 10 wire loads |

The five buffers of the clock path hold 25 FinFETs with 528 fins.

## Ports

| Cell | Ports | Parameters |
|---|---|---|
| `ckbuf_cml` | `inp inn outp outn nbias pload vdd vss` | |
| `div2_cml` | `ckp ckn ip in qp qn nbias pload vdd vss` | |
| `cml_buf` | `inp inn outp outn nbias pload vdd vss` | `size`, default 1, and `pairfins`, the input pair's fins a unit, default 16 |
| `clock_load_bias` | `nbias pload vdd vss` | |

`clockpath` keeps its ports `ckinp ckinn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd vss` and makes `pload` inside. Only `cq_replica` still takes `ncml`. Every CML output is high at VDD. `outp` of `ckbuf_cml` and `cml_buf` is high when `inp` is above `inn`.

## Operation

I toggles after each rising edge of the 8 GHz clock and Q after each falling edge. The delay from the rising trunk crossing to the chain's output crossing is half an 8 GHz period at tt. The table gives each stage's share, from a copy of the bench that writes every stage's output (`clockchain-stages-tt`).

| Stage | Size | Input pair fins a side | Delay (ps) |
|---|---|---|---|
| divider latch A | 3 units | 20 read, 30 hold | 20.6 |
| minimum buffer | 1 | 16 | 15.0 |
| chain | 2 | 30 | 14.0 |
| chain | 6 | 48 | 8.6 |
| chain | 14 | 70 | 4.1 |

The table comes from the chain with a first stage of 15 fins a unit and a last stage of 14 units of 5 fins. The first stage now has 27 fins a unit and the last stage is 17 units of 4 fins, and the chain delay at tt is 71.00 ps (`clockchain-tt`).

The first three stages make the delay with large pairs on little current. The last two step up on small pairs, so that the chain drives `cq_replica` with edges under 15 ps. The second minimum buffer loads I as much as the first, and the pair fins were trimmed with it in place. You trim the delay by about 0.7 ps for each fin a unit of `pairfins` in the first chain stage (`dev/R-tt`, `dev/R2-tt`).

The divider needs no kick. Its operating point is balanced and it toggles within two clock periods at every corner.

## Bench

`benches/clockchain.sp` drives `clockpath` from two 50 ohm sources with 15 ps edges, which put 0.3 V peak to peak on each input around VDD - 0.15 V. `bias_gen` on a 20 uA reference feeds `ncml` and `nbias`. The trunks carry their wire estimates and stand-ins for the clock pins beyond the clock path. Three size-1 `demux12_cml` drew 3.2 fF a side each at this path's trunk swing (`sampler-load-tt`) and 3.46 fF at the first lane's swing (`circuits-loads-tt`), so the 8 GHz trunk carries the larger 10.4 fF a side. With three real samplers in place of the stand-in, the chain delay reads 0.28 ps less and the trunk edge 0.11 ps less at tt (`samplers-real/tt`). That run took 80 CPU seconds, so the bench keeps the stand-in. The 4 GHz trunk carries 18 fF a side for the six 4 GHz stages.

The deck runs 3 ns at a fixed 1 ps step and measures from 2 ns on. It then solves the operating point at the clock crossing and with the clock held at each level, and reports the smallest Vds - Vdsat. Tails and the devices of `clock_load_bias` count at all three points and the signal pairs at the crossing, where they are meant to be saturated. The PMOS loads, the divider's clock pairs and the replica's input device are left out. Last, it sweeps the source swing down until the divider stops. Every node carries 1 Gohm to ground, as in the lane. Every run folder this note names lies in `build/runs/clockpath/`, except `circuits-loads-tt` in `build/runs/`.

Run the bench with `build/venv/bin/python -m wespa.deck benches/clockchain.sp --corner tt`. It takes 33 to 46 CPU seconds a corner. `tests/test_clockchain.py` checks the delay, swing and edge figures on known waveforms, and checks each saturation expression and its coverage against the netlists.

| Figure | Meaning |
|---|---|
| `rscale`, `cscale` | passive scales of the run |
| `chain_delay_ps` | rising trunk crossing to the next chain output crossing, mean of two edges |
| `clock4_delay_ps` | the same edges to the next crossing of the 4 GHz trunk |
| `trunk_swing_ratio`, `chain_swing_ratio`, `clock4_swing_ratio` | smallest single-ended swing over VDD of the 8 GHz trunk, the chain output and the 4 GHz trunk |
| `trunk_edge_ps`, `chain_edge_ps`, `clock4_edge_ps` | slowest single-ended 20% to 80% edge of each |
| `clock_swing_ratio`, `clock_edge_ps` | the worst of the three clocks |
| `saturation_margin_mv` | smallest Vds - Vdsat over the devices above |
| `replica_saturation_margin_mv` | the same over the tails and pairs of `cq_replica` |
| `clockpath_supply_ma` | mean supply current of `clockpath` |
| `divider_min_source_swing_v`, `divider_min_clock_swing_v` | smallest source swing that still divides, and the trunk swing there |
| `i_swing_ratio`, `duty_error_ps`, `q_to_i_ps`, `divider_start_ps` | divider and chain details |

## Results

All figures come from the schematic, one run of `benches/clockchain.sp` a corner with the netlists as committed, the chain trimmed to the clock bench's centre.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss, wires 2x |
|---|---|---|---|---|---|---|---|---|---|
| run folder | | `clockchain-tt` | `clockchain-ss` | `clockchain-ff` | `clockchain-ss_cold` | `clockchain-ff_hot_low` | `clockchain-ss_low_rc` | `clockchain-ff_high_rc` | `clockchain-ss-wires2` |
| `chain_delay_ps` | tt +/- 5 | 71.00 | 72.36 | 70.57 | 70.50 | 67.41 | 69.89 | 72.19 | 74.64 |
| `trunk_swing_ratio` | 0.47 | 0.524 | 0.536 | 0.509 | 0.570 | 0.490 | 0.507 | 0.512 | 0.534 |
| `trunk_edge_ps` | 15 | 11.6 | 12.2 | 10.3 | 12.2 | 10.4 | 10.1 | 13.4 | 14.3 |
| `chain_swing_ratio` | 0.47 | 0.544 | 0.564 | 0.523 | 0.578 | 0.521 | 0.566 | 0.520 | 0.564 |
| `chain_edge_ps` | 15 | 12.2 | 14.7 | 10.4 | 10.5 | 14.6 | 13.7 | 13.0 | 15.1 |
| `clock4_swing_ratio` | 0.47 | 0.552 | 0.529 | 0.565 | 0.555 | 0.528 | 0.491 | 0.577 | 0.528 |
| `clock4_edge_ps` | 15 | 10.4 | 13.2 | 8.4 | 10.7 | 10.9 | 11.8 | 10.9 | 14.0 |
| `clock_swing_ratio` | 0.47 | 0.524 | 0.529 | 0.509 | 0.555 | 0.490 | 0.491 | 0.512 | 0.528 |
| `clock_edge_ps` | 15 | 12.2 | 14.7 | 10.4 | 12.2 | 14.6 | 13.7 | 13.4 | 15.1 |
| `saturation_margin_mv` | 20 at ss_low_rc and ss_cold | 96.0 | 31.0 | 131.1 | 67.2 | 27.6 | 25.5 | 130.6 | 31.0 |
| `replica_saturation_margin_mv` | 20 at ss_low_rc and ss_cold | 91.1 | 53.5 | 128.2 | 64.2 | 74.9 | 29.6 | 96.7 | 53.5 |
| `clock4_delay_ps` |  | 85.34 | 88.74 | 83.37 | 86.12 | 80.79 | 83.68 | 87.55 | 91.86 |
| `clockpath_supply_ma` |  | 6.397 | 5.629 | 7.348 | 5.615 | 6.920 | 6.464 | 6.153 | 5.647 |
| `duty_error_ps` |  | 0.01 | -0.05 | -0.02 | -0.02 | -0.05 | -0.03 | 0.01 | 0.01 |
| `q_to_i_ps` |  | 65.61 | 65.75 | 65.56 | 65.27 | 65.87 | 65.44 | 65.79 | 65.63 |

The chain delay spreads from 3.59 ps below its tt value at ff_hot_low to 1.35 ps above it at ss, inside the timing budget's +/-5 ps, and doubled wires at ss add 2.28 ps to the ss value. Every clock that drives a coupled latch or the divider swings at least 0.490 VDD with edges of 14.7 ps or less at every corner and crossing, the slowest being the chain output at ss. With doubled wires at ss that edge reaches 15.1 ps. Every saturated device of these blocks and of `cq_replica` keeps at least 25.5 mV. The clock path with `cq_replica`, `cml2cmos` and `div2_cmos` draws 6.397 mA at tt.

## Limits

`cq_replica` sets the 4 GHz trunk swing with its own resistors on `ncml`, and its read tail falls 86 mV into triode at ss_low_rc at the clock crossing. With the clock path as committed, the same check gave -77 mV at ss_low_rc, -21 mV at ss and 24 mV at tt (`before-ss_low_rc`, `before-ss`, `before-tt`). At the clock crossing the chain's output now sits 19 mV lower than before at ss_low_rc and 6 to 13 mV higher at ss and tt (`chaincommon-ss_low_rc`, `chaincommon-ss`, `chaincommon-tt`).

The lane's clock source swings from VDD - 0.6 V to VDD open circuit, which puts the `ckbuf_cml` inputs around VDD - 0.3 V, 0.15 V below this bench's. There the `ckbuf_cml` tail is 72 mV into triode at ss and at ss_low_rc, while the trunk still swings 0.51 VDD (`lanelevels/ss`, `lanelevels/ss_low_rc`).

The operating point of decks that hold this clock path is fragile under ngspice. The bench needs `.option rshunt=1e9`. The code latency deck of the block simulations failed to converge at tt with this clock path and at ff and ss_cold with either clock path, and the timing deck failed at ss_cold with either (`otherdecks`). The latency deck now goes straight to gmin stepping and the timing deck starts from code 127, as the model bench's note records.

No mismatch is simulated, so the duty error and the quadrature are ideal here.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With PMOS loads alone, the chain output fell in 37 ps and rose in 12 ps, and the trunk swung 0.45 VDD (`dev/a1-tt`). | At this supply a PMOS carrying the tail current across a 0.5 VDD drop saturates near the low level, so the falling edge settles slowly. | Put a resistor beside each PMOS. A diode-connected PMOS beside it was tried first and left 24 ps falls (`dev/a3-tt`). |
| The first swing amplifier, a PMOS pair at half of VDD driving `pload` directly, had its tail 29 mV in triode at tt (`dev/a2-tt`). | A PMOS pair at half of VDD leaves its tail too little of the supply. | Compare scaled-down levels near 0.2 V and add a second stage that drives `pload`. |
| The next amplifier regulated the swing to 0.455 VDD at ss against 0.5 VDD (scratch runs of the leaf, not kept). | Its first stage's output device sat in triode at ss, and its second stage, loaded by a PMOS diode, added no gain. | Match the densities of the first stage's mirror and the second stage, and load the second stage with a current source. |
| The operating point failed at ff, and with `pload` bled at tt with VDD at 0.735 V (`dev/s1-ff`, `dev/v-tt-0.735`). | Newton iterations ended in NaN. The cause was not isolated, and small changes to the impedance of `pload` or to the divider decided whether they did. | Give `pload` 300 kohm to vss and every node of the bench 1 Gohm, as the lane does. |
| With the swing in proportion to VDD, the chain delay ran from 65.2 ps at ss_cold to 80.5 ps at ff_high_rc (`dev/s1-*`). | At ff the gate capacitance is 9% above tt and VDD is highest, so C x Vswing / I rose on both counts (`dev/op-ff-`). | Mix the `nbias` threshold into the swing, which cut the range to 9.4 ps (`dev/b1-*`), and add the resistors of the first row, which cut it to 4.4 ps (`dev/r1-*`). |
| The chain output fell in 16.3 ps at ff_hot_low with a last stage of size 10 (`dev/H-ff_hot_low`), and in 15.9 ps with size 16 (`dev/bench4-ff_hot_low`). | Its input, the size-4 stage on 12-fin pairs, was slow, and a larger last stage loaded it more. | Make the third stage size 6 on 8-fin pairs (`dev/R2-*`). |
| `ckbuf_cml` and the last chain stage kept only 20.3 mV at ss_low_rc (`dev/bench2-ss_low_rc`). | The 150-fin input pair needed 0.47 V of gate drive at ss, and the last stage's 4-fin pairs ran dense. | Widen the `ckbuf_cml` pair to 180 fins and the last stage to 5 fins a unit, which gives 30.6 mV. |
| The chain output rose in 15.3 ps at ss, 15.9 ps at ff_high_rc and 15.7 ps at ff_hot_low (`cc-ss`, `crossings/clockchain-ff_high_rc`, `crossings/clockchain-ff_hot_low`). | The rebuilt `cq_replica` loads the chain with 24-fin read pairs a unit, three times the first lane's load, and the last stage's own 5-fin pairs added to it. | Make the last stage 17 units of 4 fins, which gives 13.9 ps at ss and 12.9 ps at ff_high_rc and keeps 25.1 mV of saturation margin at ss_low_rc (`clockchain-ss_low_rc`). 17 units of 5 fins gave 15.1 ps at ss, and 16 units behind a third stage of 7 gave 14.9 ps (`ccvar/a-*`, `ccvar/b-*`, `ccvar/c-*`). |
| The clock bench found the 4 GHz edge 4.9 to 10.2 ps before the centre of the 1:2 data at every corner and crossing (`clockfast/final-*`). | The rebuilt coupled latches need their data about 6.6 ps before the clock edge, where the first ones needed about 1 ps, and nothing had moved the chain with them. | Trim the first chain stage from 15 to 27 fins a unit, which adds 8.15 ps at tt (`clockchain-tt`) and leaves the edge within 3.5 ps of the centre everywhere (`clock-*`). A faster third stage of 7 units took only 0.14 ps off the chain's edge at ss and was not kept (`ccvar/h-*`). |
