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

`benches/offset_dac.sp` makes `ncml` with `bias_gen` from a 20 uA reference. It drives each code bit through 2 kohm and loads the outputs with the threshold pair of a real `preamp`, whose signal inputs sit at 0.5 V behind 300 ohm a side as the CTLE output does. The reference, `bias_gen` and the preamp have a supply of their own, so `supply_ma` counts the DAC alone. The bench sweeps all 256 codes with one operating point each. DNL is the worst step over all 256 codes, and INL is measured from the line through codes 0 and 255. A transient then steps the code from 0 to 255, to 127 and to 128, and reports the longest time the output takes to stay within half an LSB of its swept level. Run it with

```
python3 -m wespa.deck benches/offset_dac.sp --corner tt
```

It takes about 85 s of one thread.

## Results

These figures come from the schematic, in the runs `circuits-offset_dac-tt`, `circuits-offset_dac-ss` and `circuits-offset_dac-ff` of the bench above. The columns marked before are the bench with its diode reference and 0.5 fF preamp estimates, in the runs `circuits-before-offset_dac-tt` and `circuits-before-offset_dac-ss`.

| Figure | Target | tt before | tt | ss before | ss | ff |
|---|---|---|---|---|---|---|
| dac_span_mv | at least 640 | 797.5 | 865.2 | 898.1 | 843.1 | 876.0 |
| dac_lsb_mv | at most 4 | 3.13 | 3.39 | 3.52 | 3.31 | 3.44 |
| dac_dnl_lsb | within 0.5 | 0.04 | 0.04 | 0.16 | 0.09 | 0.06 |
| dac_inl_lsb | within 1 | 0.51 | 0.74 | 3.27 | 1.66 | 0.53 |
| out_cm_min_v | 0.47 at tt | 0.497 | 0.478 | 0.423 | 0.445 | 0.511 |
| out_cm_max_v | 0.53 at tt | 0.501 | 0.484 | 0.440 | 0.454 | 0.516 |
| supply_ma | 0.2 | 0.165 | 0.180 | 0.171 | 0.156 | 0.214 |
| tail_vd_min_v | | 0.283 | 0.249 | 0.194 | 0.222 | 0.281 |
| dac_settle_ns | at most 2 | 0.24 | 0.16 | 0.26 | 0.17 | 0.15 |

The signed-off rows are `dac_span_mv` and `dac_lsb_mv`, which hold at every corner. `bias_gen` holds I R against the resistor spread, so the span and the common mode now track the loads. The diode reference let I R rise 15% at ss, which pulled the lower output to about 0.2 V, where the tails left saturation and INL reached 3.3 LSB. With `bias_gen` the common mode falls about 20 mV at tt, because one fin at a 0.2 V drain sinks 10 uA rather than the diode's 9.3 uA. The spans agree within 10 mV with the earlier schematic run in which `ncml` was set as `bias_gen` defines it.

The INL at ss, 1.66 LSB, still misses its target of 1 LSB. The tails' drains follow the lower output down to 0.22 V there. The common mode there sits 26 to 35 mV below the CTLE's 0.480 V (`circuits-ctle-ss`), where the plan allows 30 mV, and the later headroom repair must raise it.

## Failures met

**INL too large with a two-high unit.** The first unit cell was two single fins in series, which gave 0.84 LSB of INL at tt and 3.1 LSB at ss. The switch into the lower output runs in triode, so the tail's drain follows that output from 0.27 V to 0.40 V, and a two-high stack changes its current by 2.2% per 0.1 V. The unit is now four fins high, which changes by 1.3% per 0.1 V, and INL at tt fell to 0.51 LSB.

**Comparisons read as redirects.** In the bench's `.control` block ngspice took `<` and `>` as output redirects and printed an ambiguous-redirect error. The bench uses `lt` and `gt` instead.

**Results lost between operating points.** Each `op` opens a new plot, and neither `let const.name` nor `$&name[index]` is accepted. The bench keeps its result vectors in a plot of its own, copies each figure into a scalar and passes it through a shell variable before it returns to that plot.

## Open points

Device mismatch breaks the linearity. A schematic run of the bench at tt with `delvtrand` on every FinFET, drawn with a sigma of 12 mV / sqrt(nfin) from seeds 1 to 10, gave a worst DNL between 1.5 and 3.3 LSB and an INL between 1.3 and 2.3 LSB, and five of the ten seeds were not monotonic. The worst step is the mid-scale carry, where bit 7 replaces bits 0 to 6. A current-steering cell at `ncml` changes its current by about 1% for each 1 mV of offset, so bit 7 alone would need thousands of fins to hold that carry within 0.5 LSB. Meeting the DNL over mismatch therefore needs a different weighting, such as a resistor ladder, whose ideal resistors carry no mismatch, or a calibrated carry.
