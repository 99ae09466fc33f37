# Coupled latch

## Design

The sampler and the 4 GHz CML 1:2 stages use the coupled latch with an inserted buffer from "A 20 Gb/s 1:4 DEMUX Without Inductors and Low-Power Divide-by-2 Circuit in 0.13 um CMOS Technology" (Section II.C, Figs. 7 to 9). `cl_pair` holds two CML latches on opposite clock phases. They share one read source and one hold source, each steered by its own clock pair. While `ckp` is above `ckn`, I_read flows in latch A's read pair and I_hold in latch B's cross-coupled pair. On the other phase the two sources swap latches. I_read is 120 uA and I_hold 80 uA, so a reading latch switches its full 0.315 V while a holding latch keeps 0.21 V. Each latch drives its own buffer, whose output is the CML level that the next stage reads.

Each latch is a stack of load resistor, read or hold pair, clock switch and shared tail. The read pair runs at 7.5 uA a fin, which keeps its common source inside the 0.15 to 0.27 V window at ss. The clock switches are `nmos_lvt` and the hold pairs have 12 fins, for the reason given under failures met, and the hold loop gain is 1.8 at tt.

`cl_pair_dummy` is latch A with its buffer and a dummy latch B without one. The dummy reads latch A's own input on the other phase. The shared sources and their common nodes therefore swing as in a full pair.

`cq_replica` is one latch held in read mode, with its read switch at `vdd` and an idle hold pair whose switch is held off, followed by its buffer. Its input is the 4 GHz chain and its output is the 4 GHz clock of the six CML 1:2 stages. The buffer is built at twice the latch's scale, because it drives the whole 4 GHz clock trunk while the latch drives only the buffer.

`demux12_cml` holds three stages and no devices. X1 samples `d` in both latches. The even path runs X1.A, X2.B and X3.A, and the odd path runs X1.B and X2.A, so both outputs change one clock-to-Q after the rising `ckp` edge.

| Device at size 1 | Flavour | Fins | Role |
|---|---|---|---|
| `Nreadtail` | `nmos_slvt` | 12 | I_read |
| `Nreadclocka`, `Nreadclockb` | `nmos_lvt` | 16 each | read switches in triode |
| `Nholdtail` | `nmos_slvt` | 8 | I_hold |
| `Nholdclocka`, `Nholdclockb` | `nmos_lvt` | 8 each | hold switches in triode |
| read pairs | `nmos_slvt` | 8 a side | latch inputs |
| hold pairs | `nmos_slvt` | 12 a side | cross-coupled pairs |
| buffer tails and pairs | `nmos_slvt` | 12 and 8 a side | inserted buffers |
| latch and buffer loads | resistor | 2.625 kohm | 0.45 VDD at 12 tail fins |

`size` multiplies every fin count and divides every resistor. The replica's buffer has 24 tail fins, 16 pair fins a side and 1.3125 kohm loads at size 1.

| Cell | FinFETs | Fins at size 1 | Resistors | Wire loads |
|---|---|---|---|---|
| `cl_pair` | 20 | 204 | 8 | 16 |
| `cl_pair_dummy` | 17 | 176 | 6 | 13 |
| `cq_replica` | 10 | 132 | 4 | 8 |
| `demux12_cml` | 57 | 584 | 22 | 45 |

## Ports

| Cell | Ports in order | Parameter |
|---|---|---|
| `cl_pair` | `dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss` | `size`, default 1 |
| `cl_pair_dummy` | `dap dan qap qan ckp ckn ncml vdd vss` | `size`, default 1 |
| `cq_replica` | `inp inn outp outn ncml vdd vss` | `size`, default 1 |
| `demux12_cml` | `dp dn ckp ckn qep qen qop qon ncml vdd vss` | `size`, default 1 |

`qep` and `qop` are positive when the sampled bit was positive.

## Operation

You use `demux12_cml` at size 1 as the sampler and at size 0.75 for each 4 GHz stage, and `cq_replica` at size 5. After a rising `ckp` edge, `qe` carries the bit sampled at the falling edge before it and `qo` the bit sampled at that rising edge. By their fins a `cl_pair` takes 0.44 mA at size 1 and a `cl_pair_dummy` 0.32 mA. The size 1 buffers carry as much current as I_read, which puts a pair 10% above the plan's 0.4 mA but keeps every fin count whole at size 0.75. The replica draws more than the plan's 0.8 mA, because a smaller one is slower, as the failures show.

The clock pins of a sampler present 3.4 fF a side and those of a 4 GHz stage 2.5 fF, from the charge they draw on a 15 ps edge in a scratch run at tt. The 4 GHz stages take their data without error with the 4 GHz clock anywhere from 55 ps before to 69 ps after the falling 8 GHz crossing. That window comes from a phase sweep of this bench at tt with an ideal 4 GHz clock in place of the replica, in scratch runs from the schematic. The centring phase is therefore 7 ps after the falling crossing, close to the sampler's clock-to-Q.

## Bench

`benches/demux12_cml.sp` drives a sampler with 16 Gb/s PRBS7 through 300 ohm a side at VDD - 0.12 V, with an 8 GHz clock through 100 ohm a side. Its two outputs feed two 4 GHz stages, and each of their outputs carries 0.5 fF a side for a `cml2cmos` input. The 4 GHz source stands for the chain and switches on the falling 8 GHz crossings into `cq_replica`, which clocks both stages. Capacitors stand for the two other samplers, the four other 4 GHz stages and the 6 fF trunks. `bias_gen` biases every tail from a 20 uA reference.

One 10.2 ns transient at a 1 ps step carries +/-100 mV differential for bits 0 to 79 and +/-15 mV after. The deck checks bits 4 to 155 at the centre of each 250 ps output bit. It counts as missed every crossing that it expects and does not find. The read-pair sources and the saturation margins come from an operating point with the data at its common mode.

Run it with `python3 -m wespa.deck benches/demux12_cml.sp --corner tt`. It reports each step as it goes and takes about one minute.

## Results

All figures come from the schematic, in the bench runs `demux12_cml-tt`, `demux12_cml-ss` and `demux12_cml-ff`. The cells were sized at tt only.

| Figure | Meaning | tt | ss | ff |
|---|---|---|---|---|
| `errors_large` | wrong bits at +/-100 mV | 0 | 8 | 0 |
| `errors_small` | wrong bits at +/-15 mV | 0 | 10 | 0 |
| `bits_checked` | bits checked at each amplitude | 76 | 76 | 76 |
| `events_missed` | expected crossings not found | 0 | 48 | 0 |
| `tcq_8g_ps` | rising 8 GHz crossing to the sampler outputs' crossing | 7.18 | 7.81 | 6.16 |
| `cq_replica_ps` | replica input to output crossing, real load | 9.89 | 11.59 | 8.38 |
| `tcq_4g_ps` | rising 4 GHz crossing to the 4 GHz outputs' crossing | 8.16 | 6.88 | 6.87 |
| `read_source_v` | read-pair source at balance, preamp common mode | 0.271 | 0.244 | 0.303 |
| `read_source_cml_v` | read-pair source at balance, CML common mode | 0.231 | 0.215 | 0.254 |
| `min_vds_margin_mv` | smallest Vds - Vdsat of the saturated devices in the sampler | 28.1 | -11.0 | 69.2 |
| `supply_sampler_ma` | sampler | 1.23 | 1.00 | 1.53 |
| `supply_stage_ma` | one 4 GHz stage | 0.92 | 0.75 | 1.15 |
| `supply_replica_ma` | `cq_replica` | 1.84 | 1.49 | 2.29 |

The ss value of `tcq_4g_ps` comes from stages that lose bits and describes no correct operation.

## Failures met

- The slave latch of the sampler followed its input while holding, and half the bits came out wrong. An off `nmos_slvt` read switch leaked about 10 uA into the holding latch's read pair, a full-swing input steered all of it, and the 6-fin hold pair had a loop gain near 1.2. The clock switches became `nmos_lvt` and the hold pairs 12 fins.
- With 12-fin hold pairs and `nmos_slvt` switches a holding latch still lost its bit at 105 C, where the leak grows. The `nmos_lvt` switches fixed it.
- `cq_replica` at size 4 with a buffer of the latch's own scale took 13 ps against a 7.4 ps clock-to-Q, in scratch runs at tt. It drives 21 fF a side, and its latch starts from a full swing while a sampler latch starts each read from the reduced hold swing. The buffer went to twice the latch's scale and the size to 5.
- With `bias_gen` in place of the diode reference the read tail kept only 15 mV above saturation, in an earlier run of this bench at tt. The unit is set at a 0.2 V drain, which raised every current by about 7% and the switch drop with it. The read switches went from 12 to 16 fins.

## Limits

The 4 GHz stages lose bits at ss. There `cq_replica` delivers a 0.27 V clock with 21 ps edges, because its read tail enters triode and its large buffer pair leaks at 105 C. The higher clock low level raises the switch leak, and the slow edge lets the master's new bit reach the closing slave, so X2's latch B falls toward balance. With an ideal 0.3 V clock of 15 ps edges at the centring phase the stages make no errors at ss, in a scratch run from the schematic. The replica's swing at ss needs restoring, or the hold strengthening, before the lane can pass at ss.

The read-source window leaves the switch and the tail together only 0.15 V at ss. The tails need 0.17 V of Vdsat there, so the read tails of the stages that read CML sit slightly in triode at ss.

The replica is 2.7 ps slower than the sampler's clock-to-Q at tt, within the 3 ps that the timing budget allows it. Its offset moves by at most 1.1 ps over the three corners.

The `clockpath` level instantiates `cq_replica` at size 4, and the figures above need size 5.
