# Coupled latch

## Design

The sampler and the 4 GHz CML 1:2 stages use the coupled latch with an inserted buffer from "A 20 Gb/s 1:4 DEMUX Without Inductors and Low-Power Divide-by-2 Circuit in 0.13 um CMOS Technology" (Section II.C, Figs. 7 to 9). `cl_pair` holds two CML latches on opposite clock phases. They share one read source and one hold source, each steered by its own clock pair. While `ckp` is above `ckn`, I_read flows in latch A's read pair and I_hold in latch B's cross-coupled pair. On the other phase the two sources swap latches. Each latch drives its own buffer, whose output is the CML level that the next stage reads.

I_read is 120 uA at size 1. The parameter `holdfins` sets the hold source in fins at size 1. The sampler keeps the default of 8, so its I_hold is 80 uA and a holding latch keeps 0.21 V of its 0.315 V read swing. The 4 GHz stages take 12, so that I_hold equals I_read and a holding latch keeps the full swing. Their clock comes from `cq_replica`, whose low level at ss leaves the off read switch enough gate drive to leak about a tenth of a hold source of 8 fins into the holding latch at 105 C. The larger hold source outruns that leak.

Each latch is a stack of load resistor, read or hold pair, clock switch and shared tail. The read pair runs at 7.5 uA a fin, which keeps its common source inside the 0.15 to 0.27 V window at ss. The clock switches are `nmos_lvt` and the hold pairs have 12 fins, for the reasons given under failures met. The hold switches have one fin for each fin of the hold tail, so they drop about 0.1 V at either hold current.

`cl_pair_dummy` is latch A with its buffer and a dummy latch B without one. The dummy reads latch A's own input on the other phase. The shared sources and their common nodes therefore swing as in a full pair.

`cq_replica` is one latch held in read mode, with its read switch at `vdd` and an idle hold pair whose switch is held off, followed by its buffer. Its input is the 4 GHz chain and its output is the 4 GHz clock of the six CML 1:2 stages. The buffer is built at twice the latch's scale, because it drives the whole 4 GHz clock trunk while the latch drives only the buffer.

`demux12_cml` holds three stages and no devices, and passes `size` and `holdfins` to all three. X1 samples `d` in both latches. The even path runs X1.A, X2.B and X3.A, and the odd path runs X1.B and X2.A, so both outputs change one clock-to-Q after the rising `ckp` edge. X2.A is the odd slave.

| Device at size 1 | Flavour | Fins | Role |
|---|---|---|---|
| `Nreadtail` | `nmos_slvt` | 12 | I_read |
| `Nreadclocka`, `Nreadclockb` | `nmos_lvt` | 16 each | read switches in triode |
| `Nholdtail` | `nmos_slvt` | `holdfins` | I_hold |
| `Nholdclocka`, `Nholdclockb` | `nmos_lvt` | `holdfins` each | hold switches in triode |
| read pairs | `nmos_slvt` | 8 a side | latch inputs |
| hold pairs | `nmos_slvt` | 12 a side | cross-coupled pairs |
| buffer tails and pairs | `nmos_slvt` | 12 and 8 a side | inserted buffers |
| latch and buffer loads | resistor | 2.625 kohm | 0.45 VDD at 12 tail fins |

`size` multiplies every fin count and divides every resistor. The replica's buffer has 24 tail fins, 16 pair fins a side and 1.3125 kohm loads at size 1.

| Cell | FinFETs | Fins at size 1, `holdfins` 8 | Resistors | Wire loads |
|---|---|---|---|---|
| `cl_pair` | 20 | 204 | 8 | 16 |
| `cl_pair_dummy` | 17 | 176 | 6 | 13 |
| `cq_replica` | 10 | 132 | 4 | 8 |
| `demux12_cml` | 57 | 584 | 22 | 45 |

Each step of `holdfins` adds three fins to `cl_pair` and to `cl_pair_dummy` at size 1.

## Ports

| Cell | Ports in order | Parameters |
|---|---|---|
| `cl_pair` | `dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss` | `size`, default 1, and `holdfins`, default 8 |
| `cl_pair_dummy` | `dap dan qap qan ckp ckn ncml vdd vss` | `size`, default 1, and `holdfins`, default 8 |
| `cq_replica` | `inp inn outp outn ncml vdd vss` | `size`, default 1 |
| `demux12_cml` | `dp dn ckp ckn qep qen qop qon ncml vdd vss` | `size`, default 1, and `holdfins`, default 8 |

`qep` and `qop` are positive when the sampled bit was positive.

## Operation

You use `demux12_cml` at size 1 with the default `holdfins` as the sampler, at size 0.75 with `holdfins=12` for each 4 GHz stage, and `cq_replica` at size 5. `slicer` instantiates them so. After a rising `ckp` edge, `qe` carries the bit sampled at the falling edge before it and `qo` the bit sampled at that rising edge.

By their fins a sampler `cl_pair` takes 0.44 mA and its `cl_pair_dummy` 0.32 mA. A 4 GHz stage's `cl_pair` takes 0.36 mA and its `cl_pair_dummy` 0.27 mA, so the larger hold source adds 0.09 mA to each 4 GHz stage and about 0.5 mA to the six of them. The bench reads 0.08 mA more a stage at tt and 0.06 mA at ss. The size 1 buffers carry as much current as I_read, which keeps every fin count whole at size 0.75. The replica draws 1.84 mA at tt, because a smaller one is slower, as the failures show.

The clock pins of a sampler present 3.5 fF a side and those of a 4 GHz stage 3.0 fF, from the charge they draw on a 15 ps edge (scratch run `circuits-loads-tt`, schematic). The 4 GHz stage presented 2.6 fF before its hold switches grew. A `cml2cmos` input presents 0.14 fF and a `demux12_cmos` input about 1 fF (ac runs in the same folder).

The hold loop gain at balance, the transconductance of one hold device over the conductance at its latch node, is 1.60 at tt and 1.28 at ss in the sampler and 1.91 at tt and 1.52 at ss in a 4 GHz stage (operating points in `circuits-holdop-tt` and `circuits-holdop-ss`, schematic). The 4 GHz stage had the sampler's figures before the repair (`circuits-before-holdop-tt`, `circuits-before-holdop-ss`).

The 4 GHz stages took their data without error with the 4 GHz clock anywhere from 55 ps before to 69 ps after the falling 8 GHz crossing, in a phase sweep of the bench at tt with an ideal 4 GHz clock in place of the replica (scratch runs from the schematic, before the hold repair). The centring phase is therefore 7 ps after the falling crossing, close to the sampler's clock-to-Q. That sweep has not been repeated with the larger hold source.

## Bench

`benches/demux12_cml.sp` drives a sampler with 16 Gb/s PRBS7 through 300 ohm a side at VDD - 0.12 V, with an 8 GHz clock through 100 ohm a side. Its two outputs feed two 4 GHz stages built as in `slicer`, and each of their four outputs drives a `cml2cmos`. Each converter output carries 1 fF for the `demux12_cmos` input it drives in the slice. The 4 GHz source stands for the chain and switches on the falling 8 GHz crossings into `cq_replica`, which clocks both stages. Capacitors stand for the two other samplers (3.4 fF a side each), the four other 4 GHz stages (3.0 fF a side each) and the 6 fF trunks. `bias_gen` biases every tail from a 20 uA reference.

One 10.2 ns transient at a 1 ps step carries +/-100 mV differential for bits 0 to 79 and +/-15 mV after. The deck checks bits 4 to 155 at the centre of each 250 ps output bit. It counts as missed every crossing that it expects and does not find. The read-pair sources and the saturation margins come from an operating point with the data at its common mode.

The held level is read on the odd slave (X2.A) of both 4 GHz stages. For each 4 GHz period the deck takes the latch's differential level from the falling 4 GHz crossing, where the latch starts to hold, to 10 ps before the next rising crossing, where its read switch starts to conduct. It signs the level by the bit that the latch should hold and keeps the smallest value over both stages and all checked bits, so a latch that loses its bit reads below zero. A 4 GHz period without a falling crossing counts as a missed event, and a run in which no hold window is found stops with an error. `tests/test_held_level.py` runs this part of the deck on made-up waveforms with known answers.

Run it with `python3 -m wespa.deck benches/demux12_cml.sp --corner tt`. It reports each step as it goes and takes about 1.5 CPU minutes.

## Results

All figures come from the schematic. The runs `circuits-demux-tt` and `circuits-demux-ss` are this bench on the cells as they are. `circuits-before-demuxheld-tt` and `circuits-before-demuxheld-ss` are this bench on the cells before the hold repair, with the four other 4 GHz stages at 2.5 fF a side as they were then. The cells were sized at tt only.

| Figure | Meaning | tt before | tt | ss before | ss |
|---|---|---|---|---|---|
| `errors_large` | wrong bits at +/-100 mV | 0 | 0 | 8 | 0 |
| `errors_small` | wrong bits at +/-15 mV | 0 | 0 | 10 | 0 |
| `bits_checked` | bits checked at each amplitude | 76 | 76 | 76 | 76 |
| `events_missed` | expected crossings not found | 0 | 0 | 48 | 0 |
| `held_level_v` | smallest level an odd slave of a 4 GHz stage keeps while it holds, signed by its bit | 0.184 | 0.263 | -0.204 | 0.186 |
| `tcq_8g_ps` | rising 8 GHz crossing to the sampler outputs' crossing | 7.18 | 7.26 | 7.81 | 7.87 |
| `cq_replica_ps` | replica input to output crossing, real load | 9.89 | 10.39 | 11.59 | 12.20 |
| `tcq_4g_ps` | rising 4 GHz crossing to the 4 GHz outputs' crossing | 7.54 | 9.41 | 5.93 | 9.96 |
| `read_source_v` | read-pair source at balance, preamp common mode | 0.271 | 0.271 | 0.244 | 0.244 |
| `read_source_cml_v` | read-pair source at balance, CML common mode | 0.231 | 0.231 | 0.215 | 0.215 |
| `min_vds_margin_mv` | smallest Vds - Vdsat of the saturated devices in the sampler | 28.1 | 28.1 | -11.0 | -11.0 |
| `stage_hold_margin_mv` | smallest Vds - Vdsat of the hold tails and hold pairs of a 4 GHz stage, balance | 82.7 | 38.9 | 26.8 | -3.5 |
| `supply_sampler_ma` | sampler | 1.23 | 1.23 | 1.00 | 1.00 |
| `supply_stage_ma` | one 4 GHz stage | 0.92 | 1.01 | 0.75 | 0.81 |
| `supply_replica_ma` | `cq_replica` | 1.84 | 1.84 | 1.49 | 1.50 |

The ss values of `tcq_4g_ps` before the repair come from stages that lose bits and describe no correct operation. The 4 GHz clock-to-Q grows by about 1.9 ps at tt, because a reading latch now starts from the full held swing rather than from two thirds of it.

At ff the bench keeps every bit with a held level of 0.298 V, a `stage_hold_margin_mv` of 82.0 mV and 1.25 mA a 4 GHz stage (`circuits-demux-ff`).

The lane with every repair of this change carried all 127 symbols without error at ss (`circuits-lane-ss`), where the first lane made 34 symbol errors on the odd outputs of the 4 GHz stages, and at tt (`circuits-lane-tt`). It drew 18.31 mA at tt and 14.99 mA at ss, against 17.9 mA and 14.7 mA in the first lane (`lane-tt`, `lane-ss`). The larger hold sources account for about 0.5 mA of that at tt, less the 65 uA that the shorter clock chain saves.

The bench as it stood before this change, with 0.5 fF capacitors in place of the converters and no held-level figure, gave the same errors in the runs `circuits-before-demux-tt` and `circuits-before-demux-ss`, and a `tcq_4g_ps` of 8.16 ps at tt, since its stand-ins were heavier than the real converter inputs.

## Failures met

- The slave latch of the sampler followed its input while holding, and half the bits came out wrong. An off `nmos_slvt` read switch leaked about 10 uA into the holding latch's read pair, a full-swing input steered all of it, and the 6-fin hold pair had a loop gain near 1.2. The clock switches became `nmos_lvt` and the hold pairs 12 fins.
- With 12-fin hold pairs and `nmos_slvt` switches a holding latch still lost its bit at 105 C, where the leak grows. The `nmos_lvt` switches fixed it.
- `cq_replica` at size 4 with a buffer of the latch's own scale took 13 ps against a 7.4 ps clock-to-Q, in scratch runs at tt. It drives 21 fF a side, and its latch starts from a full swing while a sampler latch starts each read from the reduced hold swing. The buffer went to twice the latch's scale and the size to 5.
- With `bias_gen` in place of the diode reference the read tail kept only 15 mV above saturation, in an earlier run of this bench at tt. The unit is set at a 0.2 V drain, which raised every current by about 7% and the switch drop with it. The read switches went from 12 to 16 fins.
- At ss the 4 GHz stages lost 8 of 76 bits at +/-100 mV and 10 at +/-15 mV (`circuits-before-demux-ss`). The replica's clock swings only 0.27 V there, so the off `nmos_lvt` read switch keeps about 0.21 V of gate drive and leaks about a tenth of the hold source at 105 C. Each time the master read the opposite bit, the held level of the odd slave fell to about 0.06 V (waveforms of a scratch copy of the bench at ss), and in some holds it crossed zero (`held_level_v` of -0.204 V in `circuits-before-demuxheld-ss`). The hold source of the 4 GHz stages now carries as much as the read source, with the hold switches grown to match, which kept every bit at ss with a held level of 0.186 V (`circuits-demux-ss`).
- A scratch operating point that read the hold tail's current as `@n...[id]` stopped with "no such parameter". The BSIM-CMG instance parameter is `ids`.

## Limits

The larger hold source lowers the hold node of a 4 GHz stage at balance, so at ss its hold tails sit 3.5 mV inside triode at balance (`stage_hold_margin_mv`), where they kept 26.8 mV before. A latch that holds a bit lifts its hold node well above balance, so this costs nothing in the bench's transient. The headroom rule of the plan asks for 20 mV there, which the later headroom repair must restore together with the read tails below.

The read-source window leaves the switch and the tail together only 0.15 V at ss. The tails need 0.17 V of Vdsat there, so the read tails of the stages that read CML sit slightly in triode at ss.

`cq_replica` still delivers a 0.27 V clock with 21 ps edges at ss, because its read tail enters triode and its large buffer pair leaks at 105 C. The larger hold source makes the 4 GHz stages tolerate it, but the plan's 0.47 VDD clock swing is not met.

The replica is 3.1 ps slower than the sampler's clock-to-Q at tt (`circuits-demux-tt`), where it was 2.7 ps slower before the larger hold switches loaded the 4 GHz trunk. That is just outside the 3 ps that the timing budget allows it. At ss the difference is 4.3 ps.

No mismatch has been simulated in this bench, and the crossings of the plan have not been run.
