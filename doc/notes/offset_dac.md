# offset_dac

## Design

`offset_dac` is the 8-bit threshold DAC that feeds the threshold pair of each slicer's preamp. It is a current-steering DAC into its own pair of load resistors to `vdd`, so none of its current flows in the preamp's loads. The output is (code - 127.5) LSB, and code 255 gives the most positive threshold.

Each bit has a current cell of `nmos_slvt` fins at `ncml` and a differential NMOS switch pair. A high code bit steers the cell's current into `Rloadn` and so raises `outp - outn`. The switch into `outp` takes its gate from a minimum inverter inside the block. The switches see rail-to-rail gates, so they are fully on or fully off.

A binary chain needs cells far smaller than the 10 uA of one fin at `ncml`. The unit cell is therefore four single fins in series, which sink about 2.5 uA, or 4 LSB. Bits 2 to 7 reuse that stack of four with 1 to 32 fins per device, so their weights are exact multiples of the unit. Bits 0 and 1 are stacks of sixteen and eight single fins. Stacks of four, eight and sixteen scale with their height to within 1%. A single fin does not, because it sinks 1.95 times a two-high stack rather than 2, so the chain uses no single-fin cell.

Each switch carries one fin per unit, so every tail sees the same drain voltage whichever way it steers. The switches of bits 0 and 1 are one fin each, and their smaller drop shifts those bits by far less than 0.1 LSB.

| Bit | Cell | Switch fins | Weight (LSB) |
|---|---|---|---|
| 0 | 16 fins in series | 1 | 1 |
| 1 | 8 fins in series | 1 | 2 |
| 2 | 4 in series, 1 fin each | 1 | 4 |
| 3 | 4 in series, 2 fins each | 2 | 8 |
| 4 | 4 in series, 4 fins each | 4 | 16 |
| 5 | 4 in series, 8 fins each | 8 | 32 |
| 6 | 4 in series, 16 fins each | 16 | 64 |
| 7 | 4 in series, 32 fins each | 32 | 128 |

With all cells drawing a total current I into loads of R, the output spans 2 I R from code 0 to code 255 and its common mode is VDD - I R / 2. The loads are 2.46 kohm, which puts I R at 0.4 V and the common mode at 0.5 V at tt. `ncml` holds I R against the resistor spread, so the span and the common mode track the loads.

The block holds 80 FinFETs, two resistors and the wire loads of every net it drives.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| code0 ... code7 | in | CMOS, static | threshold code, code0 the LSB |
| outp, outn | out | common mode about 0.5 V | differential threshold voltage to the preamp |
| ncml | in | bias | tail gate voltage from `bias_gen` |
| vdd, vss | supply | | |

## Bench

`benches/offset_dac.sp` makes `ncml` from an ideal 20 uA source into a two-fin diode until `bias_gen` exists. It drives each code bit through 2 kohm, loads each output with 0.5 fF for the preamp's gates and wiring, and sweeps all 256 codes with one operating point each. DNL is the worst step over all 256 codes, and INL is measured from the line through codes 0 and 255. A transient then steps the code from 0 to 255, to 127 and to 128, and reports the longest time the output takes to stay within half an LSB of its swept level. Run it with

```
python3 -m wespa.deck benches/offset_dac.sp --corner tt
```

It takes about 35 s of one thread.

## Results

These figures come from the schematic, in the runs `offset_dac-tt`, `offset_dac-ss` and `offset_dac-ff` of the bench above.

| Figure | tt | ss | ff | Target at tt |
|---|---|---|---|---|
| dac_span_mv | 797.5 | 898.1 | 658.8 | about 800 |
| dac_lsb_mv | 3.13 | 3.52 | 2.58 | at most 4 |
| dac_dnl_lsb | 0.04 | 0.16 | 0.07 | within 0.5 |
| dac_inl_lsb | 0.51 | 3.27 | 0.39 | within 1 |
| out_cm_min_v | 0.497 | 0.423 | 0.568 | 0.47 |
| out_cm_max_v | 0.501 | 0.440 | 0.570 | 0.53 |
| supply_ma | 0.165 | 0.171 | 0.159 | 0.2 |
| tail_vd_min_v | 0.283 | 0.194 | 0.389 | |
| dac_settle_ns | 0.24 | 0.26 | 0.17 | at most 2 |

The bench's fixed 20 uA reference does not track the resistor spread, so its I R rises 15% at ss and falls 15% at ff. That moves the common mode at those corners and, at ss, pulls the lower output down to about 0.2 V, where the tails leave saturation and INL grows. A schematic run of the same bench with `ncml` set as `bias_gen` defines it (one fin at a 0.2 V drain sinks VDD / 70 / (1 kohm x rscale)) gives the following.

| Figure | tt | ss | ff |
|---|---|---|---|
| dac_span_mv | 867 | 838 | 886 |
| dac_inl_lsb | 0.75 | 1.57 | 0.55 |
| out_cm_min_v | 0.478 | 0.447 | 0.508 |
| out_cm_max_v | 0.483 | 0.455 | 0.513 |

Expect the common mode to fall by about 20 mV at tt when `bias_gen` replaces the stand-in, because one fin at a 0.2 V drain then sinks 10 uA rather than the stand-in's 9.3 uA. The CTLE's loads see the same shift.

## Failures met

**INL too large with a two-high unit.** The first unit cell was two single fins in series, which gave 0.84 LSB of INL at tt and 3.1 LSB at ss. The switch into the lower output runs in triode, so the tail's drain follows that output from 0.27 V to 0.40 V, and a two-high stack changes its current by 2.2% per 0.1 V. The unit is now four fins high, which changes by 1.3% per 0.1 V, and INL at tt fell to 0.51 LSB.

**Comparisons read as redirects.** In the bench's `.control` block ngspice took `<` and `>` as output redirects and printed an ambiguous-redirect error. The bench uses `lt` and `gt` instead.

**Results lost between operating points.** Each `op` opens a new plot, and neither `let const.name` nor `$&name[index]` is accepted. The bench keeps its result vectors in a plot of its own, copies each figure into a scalar and passes it through a shell variable before it returns to that plot.

## Open points

Device mismatch breaks the linearity. A schematic run of the bench at tt with `delvtrand` on every FinFET, drawn with a sigma of 12 mV / sqrt(nfin) from seeds 1 to 10, gave a worst DNL between 1.5 and 3.3 LSB and an INL between 1.3 and 2.3 LSB, and five of the ten seeds were not monotonic. The worst step is the mid-scale carry, where bit 7 replaces bits 0 to 6. A current-steering cell at `ncml` changes its current by about 1% for each 1 mV of offset, so bit 7 alone would need thousands of fins to hold that carry within 0.5 LSB. Meeting the DNL over mismatch therefore needs a different weighting, such as a resistor ladder, whose ideal resistors carry no mismatch, or a calibrated carry.
