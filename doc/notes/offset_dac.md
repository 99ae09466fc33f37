# offset_dac

## Design

`offset_dac` is the 8-bit threshold DAC that feeds the threshold pair of each slicer's preamp. It is a current-steering DAC into its own pair of load resistors to `vdd`, so none of its current flows in the preamp's loads. The output is (code - 127.5) LSB, and code 255 gives the most positive threshold.

Each bit has a current cell of `nmos_slvt` devices at `ncml` and a differential NMOS switch pair. A high code bit steers the cell's current into `Rloadn` and so raises `outp - outn`. The switch into `outp` takes its gate from an inverter inside the block. The switches see rail-to-rail gates, so they are fully on or fully off, and the on switch runs in triode.

Every cell is a stack of eight devices in series, and bit b has 4 x 2^b fins on each device, so every fin carries the same current and the weights are exact multiples of bit 0. In each stack the top device is saturated and the seven below run in triode as parts of one long device. Bit 0 sinks one LSB of 5.6 uA at tt.

The stack's height and fins are set by matching. A cell's current error under mismatch is gm/I times the stack's threshold error, whose sigma falls as the square root of its fins, so for a given weight it falls with the stack's height and with the current of one LSB. At the mid-scale carry bit 7 replaces bits 0 to 6, and the step's error is the sum of the errors of all eight cells. With eight devices in series at 5.6 uA a LSB that carry's DNL has a sigma of about 0.34 LSB under the specified mismatch, so the DAC stays monotonic over the draws, as the section on mismatch below gives.

Each switch carries two fins per LSB, so every tail sees the same drain voltage whichever way it steers. Each inverter has one fin per eight fins of the switch gate that it drives, and at least one.

| Bit | Fins on each of the eight cell devices | Switch fins | Inverter fins | Weight (LSB) |
|---|---|---|---|---|
| 0 | 4 | 2 | 1 | 1 |
| 1 | 8 | 4 | 1 | 2 |
| 2 | 16 | 8 | 1 | 4 |
| 3 | 32 | 16 | 2 | 8 |
| 4 | 64 | 32 | 4 | 16 |
| 5 | 128 | 64 | 8 | 32 |
| 6 | 256 | 128 | 16 | 64 |
| 7 | 512 | 256 | 32 | 128 |

With all cells drawing a total current I into loads of R, the output spans 2 I R from code 0 to code 255. At the end codes one output sits at `vdd`, so the common mode there is VDD - I R / 2 and the span is four times the common mode's distance from `vdd`. A span of 640 mV at 0.665 V therefore holds the common mode at or below 0.505 V. The loads are 240 ohm, which put I R near 0.34 V and the common mode near 0.53 V at tt, and the span stays above 640 mV at every corner. `ncml` holds I R against the resistor spread, so the span and the common mode track the loads.

The block holds 96 FinFETs, two resistors and the wire loads of every net it drives. It draws 1.44 mA at tt, eight times the 0.18 mA of the previous cells, whose LSB was 0.7 uA on stacks of four. The three DACs therefore add 3.8 mA to the slice, which took the lane's energy at tt from 0.434 pJ/bit (sign-off run of commit 93b724e) to 0.516 pJ/bit (run `lane-tt`). The cells put 8,160 fins of gate, about 0.44 pF, on `ncml` for each slicer.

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
| run folder | | `offset_dac-tt` | `offset_dac-ss` | `offset_dac-ff` | `offset_dac-ss_cold` | `offset_dac-ff_hot_low` | `offset_dac-ss_low_rc` | `offset_dac-ff_high_rc` |
| `dac_span_mv` | 640 | 684.2 | 680.5 | 686.2 | 652.1 | 650.7 | 668.9 | 661.1 |
| `dac_lsb_mv` | 4 | 2.68 | 2.67 | 2.69 | 2.56 | 2.55 | 2.62 | 2.59 |
| `dac_dnl_lsb` |  | 0.008 | 0.016 | 0.007 | 0.008 | 0.011 | 0.026 | 0.006 |
| `dac_inl_lsb` |  | 0.21 | 0.34 | 0.21 | 0.21 | 0.25 | 0.51 | 0.21 |
| `dac_cm_offset_mv` | 30 | 14.0 | 21.2 | 5.4 | 27.2 | 3.5 | 36.4 | 9.9 |
| `saturation_margin_mv` | 20 | 155.7 | 82.4 | 222.8 | 152.6 | 102.9 | 48.3 | 256.1 |
| `saturation_margin_end_codes_mv` |  | 116.2 | 44.5 | 182.7 | 122.2 | 70.9 | 15.9 | 220.1 |
| `supply_ma` |  | 1.44 | 1.25 | 1.69 | 1.19 | 1.61 | 1.66 | 1.21 |
| `dac_settle_ns` |  | 0.107 | 0.122 | 0.104 | 0.130 | 0.133 | 0.105 | 0.114 |

The span and the step meet their rows at every corner and crossing. The common mode lies within 30 mV of the CTLE's everywhere but ss_low_rc. Every top device keeps more than 20 mV of saturation margin over the codes within ±250 mV. At ss_low_rc the top devices of the end codes beyond about ±280 mV come within 16 mV of triode, which is where the INL there comes from.

## Common mode against the CTLE

The CTLE's output common mode sits near 0.77 VDD at tt, ss and ff, but at 0.79 VDD at ss_low_rc and 0.80 VDD at ss_cold, while the DAC's span, and with it the distance of its common mode from `vdd`, follows the stacks' current. At 0.665 V a span of 640 mV keeps the DAC's common mode at or below 0.505 V, so within 30 mV of the CTLE only while the CTLE stays below about 0.535 V. At ss_cold that leaves a span window of 640 to about 658 mV, which the 240 ohm loads meet. At ss_low_rc the stacks carry relatively more current than the unit fin of `bias_gen`, because a single fin at the unit's high density is velocity-limited and a long stack is not, so the span there is 669 mV and the common mode falls 36.4 mV below the CTLE's. The stacks of four that came before left it 35.6 mV below.

| Attempt | Result |
|---|---|
| Loads lowered from 2.46 to 1.9 and then 1.92 kohm | within 30 mV at every corner but ss_low_rc, with the span at least 649 mV |
| Cells fed from a replica stack through a PMOS mirror from one `ncml` fin, so that every stack mirrors a stack | span over VDD spread from 1.005 to 1.124 over the corners, wider than the 0.967 to 1.067 of cells at `ncml`, because the mirror's own drain-voltage errors change with the corner (scratch runs `dacr-*` in `build/runs/preamp/scratch`) |
| Loads of 1.77 kohm | ss_low_rc within 30 mV at 0.495 V, but the span falls to 600 mV at ss_cold and 602 mV at ff_hot_low (scratch runs `dac177-*`) |

The shortfall at ss_low_rc stays open. Two ways would close it: a CTLE whose common mode at ss_low_rc returns to near 0.77 VDD, or a loop in the DAC that holds a replica of its common mode at a fixed fraction of VDD, as `bias_gen` holds I x R.

## Mismatch

The DAC's own step errors over mismatch come from scratch runs of the trim bench's DAC deck, `bias_gen` and three DACs, on the trim bench's draws of 12 mV / sqrt(nfin) per device, at codes 0, 255 and both sides of every carry of bits 4 to 7. They were made with a short script that is not a command of the project, in the folders under `build/runs` that the table names. The trim bench then gives the DNL inside every searched window and the threshold error, as `doc/notes/trim.md` describes.

| DAC | Corner | DACs (seeds) | Sigma of the 127 to 128 DNL (LSB) | Worst 127 to 128 DNL (LSB) | Worst DNL at a carry of bits 4 to 7 (LSB) | Run |
|---|---|---|---|---|---|---|
| this DAC | tt | 123 (1 to 40, 63) | 0.34 | -0.75 | -0.83 | `dac_carries-tt` |
| this DAC | ss | 78 (1 to 25, 63) | 0.31 | -0.57 | -0.72 | `dac_carries-ss` |
| this DAC | ff | 78 (1 to 25, 63) | 0.40 | -0.76 | -0.94 | `dac_carries-ff` |
| previous binary DAC, stacks of four at 0.7 uA a LSB | tt | 720 (11 to 250) | 2.06 | -5.89 (seed 63) | -5.89 | `dac_carries-binary-tt` |

No carry of this DAC fell in any of those draws. The trim bench's largest step error inside a searched window is 0.71, 0.63 and 0.79 LSB at tt, ss and ff, so the plan's 0.5 LSB is not met over the seeds and stands in `signoff/pending` as `dac_mismatch_dnl`.

## Attempts at the threshold error over mismatch

The row `threshold_error` asks for 8 mV, worst of three slicers over the trim bench's seeds, at tt, ss and ff. The binary DAC that came before this one met it over seeds 1 to 10, but seed 63 missed it at every corner, and the DAC's mid-scale carry was not monotonic over the draws.

| Attempt | Design | Result |
|---|---|---|
| 1 | Binary DAC of four-high cells at 0.7 uA a LSB, 80 FinFETs, with the search that took the first clean run | 5.47 mV at tt and 5.80 mV at ss, met; 34.90 mV at ff, missed at a 63 to 64 carry next to the eye's edge (earlier runs of `make trim` on that design) |
| 2 | Six unary MSBs as 63 cells of 4 LSB with single-fin unit stacks and 2 binary LSBs, decoded in the logic, DAC alone at tt over seeds 1 to 10 | worst DNL 0.88 LSB at 91 to 92, monotonic in every seed (`dac_mismatch-unit1`) |
| 3 | As attempt 2 with each unit stack made of four 4-fin devices and loads of 480 ohm | worst DNL 0.42 LSB, monotonic in every seed (`dac_mismatch-tt`), but about 450 FinFETs a DAC took the lane from 783 to 2,115 CPU s at tt, so it was not kept |
| 4 | Attempt 1 with the widest-window search | met over seeds 1 to 10 (5.47, 5.80 and 4.95 mV), missed on seed 63 (8.94, 9.79 and 8.25 mV, runs `trim-tt-63`, `trim-ss-63`, `trim-ff-63`) |
| 5 | Binary, four-high cells at 2.8 uA a LSB, 64 FinFETs | carry sigma 0.97 LSB at tt over seeds 11 to 40, worst -2.03 LSB (`dac_carries-m4s4-tt`) |
| 6 | Binary, four-high cells at 11.2 uA a LSB, 64 FinFETs | sigma 0.48 LSB, worst -1.02 LSB, one carry falling (`dac_carries-m16s4-tt`) |
| 7 | Binary, eight-high cells at 2.8 uA a LSB, 96 FinFETs | sigma 0.47 LSB, worst -1.05 LSB, one carry falling (`dac_carries-m4s8-tt`) |
| 8 | Binary, eight-high cells at 5.6 uA a LSB, one-fin inverters, 96 FinFETs | sigma 0.33 LSB, worst -0.75 LSB (`dac_carries-m8s8-tt`); threshold error 3.66 mV at tt over seeds 1 to 10 and 63, but the preamp bench found no operating point at code 90 at ff |
| 9 | Attempt 8 with each inverter at a fanout of eight, this DAC | threshold error 3.66, 4.38 and 2.68 mV at tt, ss and ff over seeds 1 to 10 and 63, met (`trim-tt`, `trim-ss`, `trim-ff`); lanes without error at tt, ss and ff (`lane-tt`, `lane-ss`, `lane-ff`) |

Attempt 9 keeps the binary structure, so each DAC has 96 instances, within the budget of about 100 a slicer, and buys its matching with fins and current. Attempts 6 and 7 cost less current or fewer instances but leave a falling carry in about one draw in a hundred.

## Failures met

**INL too large with a two-high unit.** The first unit cell was two single fins in series, which gave 0.84 LSB of INL at tt and 3.1 LSB at ss. The switch into the lower output runs in triode, so the tail's drain follows that output, and a two-high stack changes its current by 2.2% per 0.1 V. The unit is now four fins high, which changes by 1.3% per 0.1 V, and the cells are now eight high.

**Comparisons read as redirects.** In the bench's `.control` block ngspice took `<` and `>` as output redirects and printed an ambiguous-redirect error. The bench uses `lt` and `gt` instead.

**Results lost between operating points.** Each `op` opens a new plot, and neither `let const.name` nor `$&name[index]` is accepted. The bench keeps its result vectors in a plot of its own, copies each figure into a scalar and passes it through a shell variable before it returns to that plot.

**Device names built from loop variables.** `@n.xdac.ntail{$bit}_1[vdssat]` is not expanded inside a device reference, and ngspice reported no such device. The eight top-fin margins are written out one line each.

**Operating points lost with large switches.** With one-fin inverters driving switch gates of up to 256 fins, the preamp bench found no operating point at code 90 at ff, in every stepping method, with "trouble with node iref". A scan of all 256 codes in the preamp bench's circuit at ff, each from a fresh parse, failed at codes 63, 90, 98 and 100, and at 47, 56, 130 and 132 on the previous DAC. The kit's gate-current model takes part: with it switched off in a copy of the model card, every code converged on both DACs. Each inverter now has one fin per eight fins of the switch gate it drives, and the same scan converged at every code at tt, ss, ff, ss_low_rc and ff_hot_low, and at all but 3 codes at ss_cold and 2 at ff_high_rc (scratch runs `cf-*` and `c8-*` in `build/scratch`). The codes that the benches use all converged. The settling time fell from about 0.22 to 0.11 ns at tt as well.

**Operating points lost at ss_cold in the lane.** With these cells at ss_cold the latency deck found no operating point at code 128 or 127 when it went straight to gmin stepping, and the whole lane found none from codes 127 or from the logic's codes with plain Newton, though both decks had converged there on the previous DAC. Each converged by another stepping method, plain Newton for the latency deck and gmin stepping alone for the lane, which the lane's note records. Both decks now fall back to that method when their first fails.
