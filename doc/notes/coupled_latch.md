# Coupled latch

## Design

The sampler and the 4 GHz CML 1:2 stages use the coupled latch with an inserted buffer from "A 20 Gb/s 1:4 DEMUX Without Inductors and Low-Power Divide-by-2 Circuit in 0.13 um CMOS Technology" (Section II.C, Figs. 7 to 9). `cl_pair` holds two CML latches on opposite clock phases. They share one read source and one hold source, each steered by its own clock pair. While `ckp` is above `ckn`, I_read flows in latch A's read pair and I_hold in latch B's cross-coupled pair. On the other phase the two sources swap latches. Each latch drives its own buffer, whose output is the CML level that the next stage reads.

I_read is 120 uA at size 1. The parameter `holdfins` sets the hold source in fins at size 1. The sampler keeps the default of 8, so its I_hold is 80 uA and a holding latch keeps 0.21 V of its 0.315 V read swing. The 4 GHz stages take 12, so that I_hold equals I_read. Under the 4 GHz clock at 105 C their off read switch leaks about a tenth of a hold source of 8 fins into the holding latch, and the larger hold source outruns that leak.

Each latch is a stack of load resistor, read or hold pair, clock switch and shared tail, with every tail at `ncml`. `ncml` holds I x R at a fixed fraction of VDD, so at `ss_low_rc` each tail carries 1.35 times its current at ss and needs about 0.19 V of Vdsat. The stacks are sized for that density rather than moved to PMOS loads, which keeps the ports, the bias and the resistor tracking that `cq_replica` relies on. The read switches have 24 fins at 5 uA a fin, the read pairs and hold pairs 32 fins a side, and the hold switches two fins for each fin of the hold tail. Together they lift the common sources until every tail keeps 20 mV above saturation at `ss_low_rc`. The clock switches are `nmos_lvt` and the hold pairs are large, for the reasons given under failures met.

The inserted buffers carry two thirds of I_read on loads 1.5 times the latch's, so they keep the 0.45 VDD swing. That current still drives the next stage's 32-fin read pair well inside a bit, and it pays for the larger replica.

| Device at size 1 | Flavour | Fins | Role |
|---|---|---|---|
| `Nreadtail` | `nmos_slvt` | 12 | I_read |
| `Nreadclocka`, `Nreadclockb` | `nmos_lvt` | 24 each | read switches in triode |
| `Nholdtail` | `nmos_slvt` | `holdfins` | I_hold |
| `Nholdclocka`, `Nholdclockb` | `nmos_lvt` | 2 x `holdfins` each | hold switches in triode |
| read pairs | `nmos_slvt` | 32 a side | latch inputs |
| hold pairs | `nmos_slvt` | 32 a side | cross-coupled pairs |
| buffer tails and pairs | `nmos_slvt` | 8, and 8 a side | inserted buffers |
| latch loads | resistor | 2.625 kohm | 0.45 VDD at 12 tail fins |
| buffer loads | resistor | 3.9375 kohm | 0.45 VDD at 8 tail fins |

`size` multiplies every fin count and divides every resistor.

`cl_pair_dummy` is latch A with its buffer and a dummy latch B without one. The dummy reads latch A's own input on the other phase. The shared sources and their common nodes therefore swing as in a full pair.

`cq_replica` is a latch held in read mode followed by the driver of the 4 GHz trunk. Its read switch sits at `vdd` and has 192 fins a unit, which costs no clock load. Its latch has the latch's tail, a read pair of 24 fins a side, 0.5 VDD of swing and an idle hold pair of 24 fins a side behind a switch held off. The read pair keeps the tail in saturation with the clock chain's common mode at 0.71 VDD, where it sits at `ss_low_rc`, and presents three times the first lane's load to the chain's last stage. The driver runs at 56/12 of I_read with a pair of 64 fins a side and loads for 0.53 VDD. The trunk carries the clock pins of six 4 GHz stages, and its edge settles as the driver's load resistor times that charge, so the driver's current is set by the 15 ps edge at ss. The idle hold pair then sets the delay to the sampler's clock-to-Q.

`demux12_cml` holds three stages and no devices, and passes `size` and `holdfins` to all three. X1 samples `d` in both latches. The even path runs X1.A, X2.B and X3.A, and the odd path runs X1.B and X2.A, so both outputs change one clock-to-Q after the rising `ckp` edge. X2.A is the odd slave.

| Cell | FinFETs | Fins at size 1, `holdfins` 8 | Resistors | Wire loads |
|---|---|---|---|---|
| `cl_pair` | 20 | 404 | 8 | 16 |
| `cl_pair_dummy` | 17 | 380 | 6 | 13 |
| `cq_replica` | 10 | 500 | 4 | 8 |
| `demux12_cml` | 57 | 1188 | 22 | 45 |

Each step of `holdfins` adds five fins to `cl_pair` and to `cl_pair_dummy` at size 1.

## Ports

| Cell | Ports in order | Parameters |
|---|---|---|
| `cl_pair` | `dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss` | `size`, default 1, and `holdfins`, default 8 |
| `cl_pair_dummy` | `dap dan qap qan ckp ckn ncml vdd vss` | `size`, default 1, and `holdfins`, default 8 |
| `cq_replica` | `inp inn outp outn ncml vdd vss` | `size`, default 1 |
| `demux12_cml` | `dp dn ckp ckn qep qen qop qon ncml vdd vss` | `size`, default 1, and `holdfins`, default 8 |

`qep` and `qop` are positive when the sampled bit was positive. The behavioural views of `cl_pair` and `cl_pair_dummy` take `holdfins` as well and scale their hold strength with it.

## Operation

You use `demux12_cml` at size 1 with the default `holdfins` as the sampler, at size 0.75 with `holdfins=12` for each 4 GHz stage, and `cq_replica` at size 5. `slicer` and `clockpath` instantiate them so. After a rising `ckp` edge, `qe` carries the bit sampled at the falling edge before it and `qo` the bit sampled at that rising edge.

By their fins a sampler takes 1.0 mA, a 4 GHz stage 0.84 mA and the replica 3.4 mA at tt, 11.4 mA for the three slicers' latches and the replica. The bench reads about 5% more, because every tail now sits in saturation and carries its full current.

The larger switches raise the clock charge of a sampler from 3.4 fF a side and that of a 4 GHz stage from 3.0 fF (`latch/draft4h-tt`) to the values in the results.

The larger pairs load the latch nodes, so the sampler's clock-to-Q at tt has grown from 7.2 ps (`latch/draft4h-tt`) to the value in the results. The replica follows it. The clock chain is trimmed around the replica's delay, which the results give before and after.

## Bench

`benches/demux12_cml.sp` clocks one slicer's sampler and both its 4 GHz stages from a real `clockpath`. The 8 GHz clock comes from the lane's source, 0.6 Vpp a side open circuit behind 50 ohm with 15 ps edges, into `ckbuf_cml`. The data is 16 Gb/s PRBS7 into a real `preamp`, driven as the CTLE drives it through 300 ohm a side at 0.5 V, with its threshold at zero through 1 kohm a side. The preamp drives the sampler, whose outputs feed the two 4 GHz stages, and each stage output drives a `cml2cmos` with 1 fF for the `demux12_cmos` input behind it. The trunks carry their 6 fF wire estimates and clk_2g its 4 fF. `bias_gen` biases every tail from a 20 uA reference.

The upper and lower slicers stand as capacitors on the trunks, 7.8 fF a side on the 8 GHz trunk for two samplers and 15 fF a side on the 4 GHz trunk for four 4 GHz stages. These are the charges that the live blocks draw on an edge at tt, and the bench prints the live blocks' charge at every corner so that you can compare.

The divider starts with I high from an initial condition, and the bench finds which state follows from the 4 GHz clock itself. The data holds +100 mV for the first 12 bits, so that no latch starts at balance, then carries +/-100 mV differential at the preamp input for bits 0 to 79 and +/-20 mV, the specification's smallest eye, after. One 10.95 ns transient at a 1 ps step checks bits 4 to 155 at the centre of each 250 ps output bit. It counts as missed every crossing that it expects and does not find.

The saturation check comes last. The live sampler and stages reach their trunks through 0 V sense sources and 1 mohm links. The bench opens the links, clocks the blocks from static sources at the trunk levels that the transient measured, sets the clock path's supply to zero and solves one operating point for each clock phase with the data at its common mode. A copy of `cq_replica` with both inputs at the chain's measured common mode gives the replica's figure. A reading latch's read pair and a holding latch's hold pair count in their own phase only. The clock switches and the replica's held-on read switch work in triode and are left out, as is the replica's idle hold pair, which carries no current.

The held level is read on the odd slave (X2.A) of both 4 GHz stages, from the falling 4 GHz crossing, where the latch starts to hold, to 10 ps before the next rising crossing. It is signed by the bit that the latch should hold, so a latch that loses its bit reads below zero.

| Figure | Meaning |
|---|---|
| `errors_large`, `errors_small` | wrong bits at +/-100 mV and at +/-20 mV |
| `bits_checked` | bits checked at each amplitude |
| `events_missed` | expected crossings not found |
| `held_level_v` | smallest level an odd slave of a 4 GHz stage keeps while it holds, signed by its bit |
| `tcq_8g_ps` | rising 8 GHz crossing to the sampler outputs' crossing |
| `cq_replica_ps` | chain output crossing to the 4 GHz trunk crossing, both edges |
| `replica_tracking_ps` | `cq_replica_ps` less `tcq_8g_ps` |
| `tcq_4g_ps` | rising 4 GHz crossing to the 4 GHz outputs' crossing |
| `clock4_swing_v`, `clock4_swing_vdd` | smaller single-ended peak to peak of the two 4 GHz trunk sides, in volts and in VDD |
| `clock4_edge_ps` | worst 20% to 80% edge of the differential 4 GHz trunk |
| `clock8_swing_vdd`, `clock8_edge_ps` | the same for the 8 GHz trunk |
| `sampler_clock_ff`, `stage_clock_ff` | clock charge a side of one sampler and one 4 GHz stage, over the single-ended swing |
| `preamp_delay_ps`, `sampling_offset_ps` | preamp delay, and the rising 8 GHz crossing less the centre of the even bit at the sampler |
| `min_vds_margin_mv`, `stage_margin_mv`, `replica_margin_mv` | smallest Vds - Vdsat of the saturated devices in the sampler, a 4 GHz stage and the replica |
| `stage_hold_margin_mv` | the same over the hold tails and hold pairs of a 4 GHz stage |
| `saturation_margin_mv` | the smallest of the three |
| `supply_sampler_ma`, `supply_stage_ma`, `supply_replica_ma` | sampler, one 4 GHz stage, replica |
| `supply_latches_ma` | three times the live slicer's sampler and 4 GHz stages, and the replica |
| `supply_clockpath_ma` | the whole clock path, the replica included |
| `divider_state` | 0, or 2 when the divider started so that the 4 GHz clock rises two bit times later |
| `read_source_v`, `read_source_cml_v` | read-pair source at balance, at the preamp's and at the CML common mode |
| `rscale`, `cscale` | passive scales of the run |

Run it with `build/venv/bin/python -m wespa.deck benches/demux12_cml.sp --corner tt`, or with `--corner ss_low_rc` and the other crossings. It reports each step as it goes and takes 3.5 to 5.5 CPU minutes. `tests/test_held_level.py` and `tests/test_demux_bench.py` run the held-level, replica timing, trunk and saturation steps of the deck on made-up waveforms and pinned operating points with known answers.

## Results

All figures come from the schematic. The runs `latch/final-tt`, `latch/final-ss`, `latch/final-ff`, `latch/final-ss_cold`, `latch/final-ff_hot_low`, `latch/final-ss_low_rc`, `latch/final-ff_high_rc` and `latch/final-ss-wires2x` are this bench at each corner and crossing and at ss with every wire load doubled. All eight read the same circuit files, whose checksums each run folder keeps in `circuits.md5`. The limits are those of the plan's headroom rule and timing budget, and the current's limit is the 11.57 mA before this change plus the 0.9 mA that the three slicers' latches and the replica may add.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss, wires doubled |
|---|---|---|---|---|---|---|---|---|---|
| `errors_large` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `errors_small` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `bits_checked` |  | 76 | 76 | 76 | 76 | 76 | 76 | 76 | 76 |
| `events_missed` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `held_level_v` | above 0 | 0.278 | 0.254 | 0.296 | 0.269 | 0.245 | 0.243 | 0.295 | 0.254 |
| `tcq_8g_ps` |  | 16.4 | 18.7 | 14.1 | 17.2 | 15.3 | 14.9 | 18.0 | 19.6 |
| `cq_replica_ps` |  | 15.0 | 17.0 | 13.5 | 16.3 | 14.0 | 14.3 | 16.1 | 17.8 |
| `replica_tracking_ps` | +/-3 at tt, ss, ff | -1.4 | -1.7 | -0.6 | -0.9 | -1.2 | -0.5 | -2.0 | -1.8 |
| `tcq_4g_ps` |  | 18.7 | 21.7 | 16.0 | 19.8 | 17.4 | 16.9 | 20.8 | 23.2 |
| `clock4_swing_vdd` | at least 0.47 | 0.551 | 0.529 | 0.564 | 0.554 | 0.528 | 0.491 | 0.575 | 0.529 |
| `clock4_edge_ps` | at most 15 | 10.9 | 13.7 | 8.7 | 11.3 | 11.2 | 11.8 | 11.4 | 14.7 |
| `clock8_swing_vdd` |  | 0.518 | 0.523 | 0.502 | 0.533 | 0.498 | 0.510 | 0.501 | 0.520 |
| `clock8_edge_ps` |  | 10.2 | 11.4 | 9.6 | 10.8 | 10.0 | 11.2 | 9.8 | 13.4 |
| `sampler_clock_ff` |  | 3.9 | 3.7 | 4.3 | 3.4 | 4.5 | 3.9 | 3.9 | 3.7 |
| `stage_clock_ff` |  | 3.8 | 3.5 | 4.1 | 3.2 | 4.3 | 3.7 | 3.8 | 3.5 |
| `sampling_offset_ps` |  | -0.1 | -1.6 | 1.4 | -0.5 | 0.5 | 1.6 | -1.7 | -1.6 |
| `min_vds_margin_mv` |  | 100.2 | 62.0 | 121.8 | 74.2 | 56.9 | 31.8 | 114.6 | 62.0 |
| `stage_margin_mv` |  | 103.2 | 64.0 | 141.3 | 76.3 | 88.7 | 30.5 | 153.0 | 64.0 |
| `stage_hold_margin_mv` |  | 109.9 | 68.1 | 148.7 | 81.7 | 89.2 | 33.6 | 153.7 | 68.1 |
| `replica_margin_mv` |  | 93.4 | 56.4 | 129.5 | 68.2 | 81.8 | 30.8 | 146.3 | 56.4 |
| `saturation_margin_mv` | at least 20 at ss_low_rc, ss_cold | 93.4 | 56.4 | 121.8 | 68.2 | 56.9 | 30.5 | 114.6 | 56.4 |
| `supply_latches_ma` | at most 12.47 at tt | 12.04 | 9.92 | 14.86 | 9.85 | 13.49 | 12.46 | 11.09 | 9.92 |

Before this change the same bench read 11.57 mA for the three slicers' latches and the replica at tt, on the cells as they were and the committed clock path (`latch/draft4h-tt`). They now take 0.46 mA more, all of it in the replica, so the slice would rise from 18.31 mA to about 18.77 mA if nothing else changed. No lane has been run since.

On its real load the replica took 11.36 ps at tt before (`latch/draft4h-tt`) and takes 15.01 ps now. The first lane's bench, with an ideal 4 GHz source, read 10.39 ps (`latch/baseline-tt`).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The slave latch of the sampler followed its input while holding, and half the bits came out wrong. | An off `nmos_slvt` read switch leaked about 10 uA into the holding latch's read pair, a full-swing input steered all of it, and the 6-fin hold pair had a loop gain near 1.2. | The clock switches became `nmos_lvt` and the hold pairs larger. |
| At ss the 4 GHz stages lost 8 of 76 bits at +/-100 mV (`circuits-before-demux-ss`). | The replica's clock swung only 0.27 V, so the off read switch leaked about a tenth of an 8-fin hold source at 105 C and the odd slave's held level crossed zero. | The hold source of the 4 GHz stages carries as much as the read source (`holdfins=12`). |
| At `ss_low_rc` the read tails sat 32 to 47 mV and the 4 GHz hold tails 37 mV inside triode at balance, and the read tails kept 7.7 mV at `ss_cold` (scratch operating points of the cells at a static clock, `latch/explore/op-base-ss_low_rc` and `-ss_cold`). | `ncml` gives every tail 1.35 times its ss current at `ss_low_rc`, which needs about 0.19 V of Vdsat, while 16-fin read switches, 1-fin-a-fin hold switches and 8-fin read pairs left the tails about 0.15 V. | 24-fin read switches, two hold-switch fins for each tail fin and 32-fin read and hold pairs. The same scan showed that larger pairs alone level off near 16 mV. |
| The sampler's clock-to-Q doubled to 15.1 ps at tt (`latch/cand1-tt`, a draft of this bench on the committed clock path) and the replica's trunk edge reached 19.9 ps at ss (`latch/cand1-ss`). | The larger pairs load every latch node, and the replica's latch drove a large buffer pair on top. | The replica no longer copies the latch's node load. Its driver is sized for the trunk and its idle hold pair for the delay. |
| The replica's trunk swung 0.286 V at ss (`latch/cand1-ss`). | A dense buffer pair is not fully steered by the latch's 0.45 VDD, and a swing chosen at 0.5 VDD leaves no room. | A 64-fin pair at 4.4 uA a fin, 0.5 VDD of latch swing and loads for 0.53 VDD. |
| The replica's buffer tail kept 9.5 mV at `ss_low_rc` (`latch/cand3-ss_low_rc`, as above). | A 0.55 VDD latch swing pulled the latch's common mode, and with it the buffer's common source, too low. | Latch swing back to 0.5 VDD with the larger buffer pair. |
| With 12-fin inserted buffers the latches and replica drew 0.93 mA more than before at tt (`latch/cand1-tt` against `latch/draft4h-tt`). | The tails now sit in saturation and carry their full current, and the trunk needs a strong driver. | Inserted buffers at 8 fins on 1.5 times the load, which saves about 1.5 mA across the three slicers. |
| The bench's operating point did not converge, every node ending at NaN after gmin and source stepping. | The divider, the chain and every latch sat at balance together. | The divider starts from an initial condition with I high, the data starts at +100 mV, and the saturation check solves with the clock path's supply at zero. |
| Latches read at balance in a transient window before the data left it by 314 mV. | Any numerical imbalance regenerates in each hold and is not cleared by the next read. | The saturation check uses operating points, not a transient window. |
| The divider of the new clock path never started after a supply ramp, and a `.nodeset` on its outputs did not latch it. | A symmetric ramp gives the divider no imbalance to grow from, and the operating point returns to balance after a nodeset. | An `.ic` on I, which holds through the first operating point and then releases. |
| `echo "rscale = $&rscale"` printed an error, which the deck runner counts as a failure. | A `.param` is not a vector in the control block. | `.csparam` copies each parameter that the control block reads. |
| The replica's copy kept 4.2 mV at `ss_low_rc` (`latch/first-final-ss_low_rc`). | The new clock chain sits at 0.713 VDD there, below the 0.75 VDD for which the 16-fin read pair was sized. | A 24-fin read pair and a 192-fin read switch, which hold 35 mV at 0.713 VDD. |
| Real instances of the upper and lower slicers' samplers and 4 GHz stages took the bench to 5 CPU minutes at tt (`latch/draft2-tt`). | About 370 FinFETs more, switching their clocks at every step. | Capacitors with the live blocks' measured clock charge. |

## Limits

The replica's trunk edge sits within about 1.5 ps of its limit at ss, and closer with wires doubled. The edge settles as the driver's load resistor times the six stages' clock charge, and more driver current gave little, because the larger pair slows the replica's own latch.

The upper and lower slicers are capacitors on the trunks, sized from the live blocks' charge at tt, and their samplers and 4 GHz stages were not simulated as instances at any corner. The saturation check clocks the live blocks from static sources at the trunk levels of the same run, with the clock path unpowered, because an operating point with the real clock path at balance does not converge.

The clock phase is set once by `clockdelay`, so that the 8 GHz clock rises at the centre of the even bits at the sampler at tt. No phase sweep of the 4 GHz clock has been run on these cells, and no mismatch has been simulated in this bench.

The results come from the clock path, preamp, converters and `bias_gen` as they stood at the time of the runs, and those blocks were still changing.
