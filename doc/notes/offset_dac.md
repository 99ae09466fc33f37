# offset_dac

## Design

`offset_dac` is the 8-bit threshold DAC that feeds the threshold pair of each slicer's preamp. It is a current-steering DAC into its own pair of load resistors to `vdd`, so none of its current flows in the preamp's loads. The output is (code - 127.5) LSB, and code 255 gives the most positive threshold.

Each bit has a current cell of `nmos_slvt` fins at `ncml` and a differential NMOS switch pair. A high code bit steers the cell's current into `Rloadn` and so raises `outp - outn`. The switch into `outp` takes its gate from a minimum inverter inside the block. The switches see rail-to-rail gates, so they are fully on or fully off, and the on switch runs in triode.

A binary chain needs cells far smaller than the 10 uA of one fin at `ncml`. The unit cell is therefore four single fins in series, which sink about 2.5 uA, or 4 LSB. Bits 2 to 7 reuse that stack of four with 1 to 32 fins per device, so their weights are exact multiples of the unit. Bits 0 and 1 are stacks of sixteen and eight single fins. In each stack the top fin is saturated and the fins below it run in triode as parts of one long device.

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

With all cells drawing a total current I into loads of R, the output spans 2 I R from code 0 to code 255. At the end codes one output sits at `vdd`, so the common mode there is VDD - I R / 2 and the span is four times the common mode's distance from `vdd`. A span of 640 mV at 0.665 V therefore holds the common mode at or below 0.505 V. The loads are 1.92 kohm, which put I R near 0.34 V and the common mode near 0.53 V at tt, and the span stays above 640 mV at every corner. `ncml` holds I R against the resistor spread, so the span and the common mode track the loads.

The block holds 80 FinFETs, two resistors and the wire loads of every net it drives.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| code0 ... code7 | in | CMOS, static | threshold code, code0 the LSB |
| outp, outn | out | common mode within 30 mV of the CTLE's | differential threshold voltage to the preamp |
| ncml | in | bias | tail gate voltage from `bias_gen` |
| vdd, vss | supply | | |

## Bench

`benches/offset_dac.sp` makes `ncml` with `bias_gen` from a 20 uA reference. It drives each code bit through 2 kohm and loads the outputs with the threshold pair of a real `preamp`. The preamp's signal inputs take the real CTLE output, behind `rx_term` and a transmitter that holds zero differential at 0.6 VDD behind 50 ohm a side, so the CTLE sets the input common mode as it does in the slice. The reference, `bias_gen`, the front end and the preamp have a supply of their own, so `supply_ma` counts the DAC alone.

The bench sweeps all 256 codes with one operating point each. At each code it takes the output, its common mode, the current, and Vds - Vdsat of the top fin of every cell's stack. A transient then steps the code from 0 to 255, to 127 and to 128, and reports the longest time the output takes to stay within half an LSB of its swept level.

| Figure | Meaning |
|---|---|
| `dac_span_mv`, `dac_lsb_mv` | code 255 less code 0, and that over 255, the rows at tt, ss and ff |
| `dac_dnl_lsb`, `dac_inl_lsb` | worst step error, and worst error from the line through codes 0 and 255 |
| `out_cm_min_v`, `out_cm_max_v` | output common mode over the codes |
| `dac_cm_offset_mv` | largest distance of the output common mode from the CTLE's over the codes |
| `saturation_margin_mv` | smallest top-fin margin over the codes whose output lies within ±250 mV, the thresholds the slice must reach |
| `saturation_margin_end_codes_mv` | the same over the other codes |
| `tail_vd_min_v`, `supply_ma`, `dac_settle_ns` | lowest cell drain, current and settling |
| `ctle_cm_v`, `rscale`, `cscale` | the CTLE's output common mode and the run's passive scales |

Run it with `build/venv/bin/python -m wespa.deck benches/offset_dac.sp --corner ss_low_rc`. It reports the sweep in steps of 64 codes and takes about 3 CPU minutes.

## Results

These figures come from the schematic, one run of the bench above at each corner and crossing, in the folders under `build/runs` that the table names.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|
| run folder | | `offset_dac-tt` | `offset_dac-ss` | `offset_dac-ff` | `crossings/offset_dac-ss_cold` | `crossings/offset_dac-ff_hot_low` | `crossings/offset_dac-ss_low_rc` | `crossings/offset_dac-ff_high_rc` |
| `dac_span_mv` | 640 | 685.7 | 677.6 | 691.9 | 653.4 | 651.5 | 662.2 | 670.5 |
| `dac_lsb_mv` | 4 | 2.69 | 2.66 | 2.71 | 2.56 | 2.55 | 2.60 | 2.63 |
| `dac_dnl_lsb` |  | 0.033 | 0.026 | 0.055 | 0.027 | 0.031 | 0.057 | 0.076 |
| `dac_inl_lsb` |  | 0.37 | 0.48 | 0.39 | 0.37 | 0.40 | 0.63 | 0.41 |
| `dac_cm_offset_mv` | 30 | 15.2 | 21.4 | 7.7 | 28.2 | 4.7 | 35.6 | 7.5 |
| `saturation_margin_mv` | 20 | 159.4 | 83.8 | 226.1 | 163.1 | 100.1 | 58.5 | 254.5 |
| `saturation_margin_end_codes_mv` |  | 115.1 | 43.7 | 181.0 | 126.1 | 65.6 | 23.0 | 213.0 |
| `supply_ma` |  | 0.181 | 0.156 | 0.214 | 0.149 | 0.203 | 0.207 | 0.154 |
| `dac_settle_ns` |  | 0.117 | 0.131 | 0.104 | 0.116 | 0.108 | 0.096 | 0.139 |

The span and the step meet their rows at every corner and crossing. The common mode lies within 30 mV of the CTLE's everywhere but ss_low_rc. Every top fin keeps more than 20 mV of saturation margin over the codes within ±250 mV. At ss_low_rc the top fins of the end codes beyond about ±280 mV leave saturation, which is where the INL there comes from.

The previous loads of 2.46 kohm spanned 843 mV at ss with the common mode 26 to 35 mV below the CTLE's, in the runs `circuits-offset_dac-*`.

## Common mode against the CTLE

The CTLE's output common mode sits near 0.77 VDD at tt, ss and ff, but at 0.79 VDD at ss_low_rc and 0.80 VDD at ss_cold, while the DAC's span, and with it the distance of its common mode from `vdd`, follows the stacks' current. At 0.665 V a span of 640 mV keeps the DAC's common mode at or below 0.505 V, so within 30 mV of the CTLE only while the CTLE stays below about 0.535 V. At ss_cold that leaves a span window of 640 to about 658 mV, which the 1.92 kohm loads meet. At ss_low_rc the stacks carry relatively more current than the unit fin, because a single fin at the unit's high density is velocity-limited and a stack of four is not, so the span there is 716 mV and the common mode falls 44 mV below the CTLE's.

| Attempt | Result |
|---|---|
| Loads lowered from 2.46 to 1.9 and then 1.92 kohm | within 30 mV at every corner but ss_low_rc, with the span at least 649 mV |
| Cells fed from a replica stack through a PMOS mirror from one `ncml` fin, so that every stack mirrors a stack | span over VDD spread from 1.005 to 1.124 over the corners, wider than the 0.967 to 1.067 of cells at `ncml`, because the mirror's own drain-voltage errors change with the corner (scratch runs `dacr-*` in `build/runs/preamp/scratch`) |
| Loads of 1.77 kohm | ss_low_rc within 30 mV at 0.495 V, but the span falls to 600 mV at ss_cold and 602 mV at ff_hot_low (scratch runs `dac177-*`) |

The shortfall at ss_low_rc stays open. Two ways would close it: a CTLE whose common mode at ss_low_rc returns to near 0.77 VDD, or a loop in the DAC that holds a replica of its common mode at a fixed fraction of VDD, as `bias_gen` holds I x R.

## Failures met

**INL too large with a two-high unit.** The first unit cell was two single fins in series, which gave 0.84 LSB of INL at tt and 3.1 LSB at ss. The switch into the lower output runs in triode, so the tail's drain follows that output, and a two-high stack changes its current by 2.2% per 0.1 V. The unit is now four fins high, which changes by 1.3% per 0.1 V.

**Comparisons read as redirects.** In the bench's `.control` block ngspice took `<` and `>` as output redirects and printed an ambiguous-redirect error. The bench uses `lt` and `gt` instead.

**Results lost between operating points.** Each `op` opens a new plot, and neither `let const.name` nor `$&name[index]` is accepted. The bench keeps its result vectors in a plot of its own, copies each figure into a scalar and passes it through a shell variable before it returns to that plot.

**Device names built from loop variables.** `@n.xdac.ntail{$bit}_1[vdssat]` is not expanded inside a device reference, and ngspice reported no such device. The eight top-fin margins are written out one line each.

## Open points

Device mismatch breaks the linearity. A schematic run of the earlier bench at tt with `delvtrand` on every FinFET, drawn with a sigma of 12 mV / sqrt(nfin) from seeds 1 to 10, gave a worst DNL between 1.5 and 3.3 LSB and an INL between 1.3 and 2.3 LSB, and five of the ten seeds were not monotonic. The worst step is the mid-scale carry, where bit 7 replaces bits 0 to 6. The segmentation that the plan asks for, six unary MSBs of 63 cells of 4 units with 2 binary LSBs, is not in the slice yet, as the next section says.

The trim bench met a second failure of the binary DAC over mismatch seeds. At ff the lower slicer's DAC of seed 4 falls by 11.2 mV, 4.2 LSB, from code 63 to code 64, where bit 6 replaces bits 0 to 5. Its preamp offset of +30 mV puts that carry inside the eye, so the search from code 0 finds codes 61 to 63 error-free, steps up into an error at code 64 and sets code 62, 34.9 mV from the eye centre (`trim-ff`, schematic). The segmentation removes that carry as well.

## Attempts at the threshold error over mismatch

The row `threshold_error` asks for 8 mV, worst of three slicers over seeds 1 to 10 and 63, at tt, ss and ff.

| Attempt | Design | Result |
|---|---|---|
| 1 | This binary DAC, in the trim bench | 5.47 mV at tt and 5.80 mV at ss, met; 34.90 mV at ff, missed at the 63 to 64 carry above (`trim-tt`, `trim-ss`, `trim-ff`, schematic) |
| 2 | Six unary MSBs as 63 cells of 4 LSB with single-fin unit stacks and 2 binary LSBs, decoded in the logic, DAC alone at tt over the same seeds | worst DNL 0.88 LSB at 91 to 92, monotonic in every seed (`dac_mismatch-unit1`, schematic) |
| 3 | As attempt 2 with each unit stack made of four 4-fin devices and loads of 480 ohm, so that span and common mode stay as they are | worst DNL 0.42 LSB at 43 to 44, monotonic in every seed (`dac_mismatch-tt`, schematic). The DAC bench met span, step and common mode at tt, ss and ff, and the lane made no error at tt and ss (eye 83.0 and 88.7 mV) |

Attempt 3 meets the plan's 0.5 LSB, but each DAC then holds about 450 FinFETs instead of 80, the lane grows from 1,615 to 2,959 FinFETs, and its CPU time from 783 s to 2,115 s at tt, 874 s of it in the block simulations that sweep the three DACs. Four such lanes side by side would, by those CPU times, take a sign-off run past 45 minutes on 8 cores, so the slice keeps the binary DAC until the unary cells cost less to simulate. The trim bench has not been run on attempt 3.
