# Preamp

## Design

`preamp` compares the CTLE output with the threshold voltage from `offset_dac` and drives the sampler's first coupled stage. Its output is positive when the input differential is above the threshold differential. It has three stages: a subtracting stage, a middle gain stage and an output stage. Only fixed tail currents flow in its loads.

The subtracting stage is two matched NMOS pairs of 16 fins a side. Each side has its own 30-fin tail, and a 4.7 kohm resistor between the two sources degenerates the pair. The signal pair takes `inp` and `inn`, and the threshold pair takes `thp` and `thn` with its drains crossed, so both pairs share one pair of 1 kohm loads with opposite sign. The stage therefore balances where the input equals the threshold, whatever the curvature of each pair. A 4 fF capacitor across each degeneration resistor puts a zero near 8.5 GHz.

The split tails do not sit at `ncml`. A fin at `ncml` runs at the unit's density, which at ss_low_rc needs 0.19 V of drain to saturate, and the source under the low side of a pair steered by 250 mV sits near that level. A local mirror therefore copies two `ncml` units through a PMOS pair into a 12-fin diode, and the tails run at its density of about 2 uA a fin. They saturate 84 mV lower at ss_low_rc, and their current still follows `ncml` and so the resistor spread.

The middle stage is an undegenerated pair of 30 fins a side on a 6-fin tail with 4.5 kohm loads. The output stage is a pair of 28 fins a side on an 8-fin tail with 2.67 kohm loads, which put the output common mode at VDD - 0.12 V. The subtracting stage and the output stage each carry a cross-coupled pair across their loads with a loop gain near 0.4 at tt.

Headroom limits the subtracting stage. At a threshold T the high-side device needs its drain above its source, which sits near the input common mode plus T/2 less its Vgs. The tail under the low side needs its drain, the low source, above its saturation voltage. The two margins add up to the drain voltage less the degeneration drop and both saturation voltages, whatever the input common mode, and the common mode only moves margin from one to the other. The 16-fin pairs run at 4 uA a fin, whose larger Vgs moves margin from the tails, which the local bias relieved, to the high-side devices. The load drop, 0.15 V at tt, is what the margin sum leaves once the CTLE's common mode may sit up to 0.53 V at ss.

| Device | Fins | Current at tt | Role |
|---|---|---|---|
| `Nunit` | 2 | 22 uA | `ncml` reference of the local bias |
| `Npdiode`, `Npmirror` | 8 each | 22 and 25 uA | PMOS mirror |
| `Nlocal` | 12 | 25 uA | diode at the tails' density |
| `Nsignalp`, `Nsignaln`, `Nthresholdp`, `Nthresholdn` | 16 each | 65 uA each | signal and threshold pairs |
| `Ntailsignalp`, `Ntailsignaln`, `Ntailthresholdp`, `Ntailthresholdn` | 30 each | 65 uA each | split tails on the local bias |
| `Nfeedbackfirstp`, `Nfeedbackfirstn` | 16 each | 16 uA each | cross-coupled pair on the difference nodes |
| `Ntailfeedbackfirst` | 3 | 32 uA | its tail |
| `Nmiddlep`, `Nmiddlen` | 30 each | 32 uA each | middle pair |
| `Ntailmiddle` | 6 | 65 uA | its tail |
| `Ngainp`, `Ngainn` | 28 each | 44 uA each | output pair |
| `Ntailgain` | 8 | 88 uA | its tail |
| `Nfeedbacksecondp`, `Nfeedbacksecondn` | 10 each | 5 uA each | cross-coupled pair on the outputs |
| `Ntailfeedbacksecond` | 1 | 10 uA | its tail |

The cell holds 24 FinFETs with 400 fins, 8 resistors and 19 capacitors, of which 16 are wire loads.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `inp`, `inn` | in | CTLE output common mode | signal |
| `thp`, `thn` | in | the CTLE output common mode within 30 mV | threshold voltage from `offset_dac` |
| `outp`, `outn` | out | common mode VDD - 0.12 V | to the sampler's read pairs |
| `ncml` | in | `bias_gen` net | tail gates and the local bias |
| `vdd`, `vss` | supply | | |

## Operation

You set the threshold with the DAC code. The output crosses zero where `inp - inn` equals `thp - thn`. The balance holds exactly only while the DAC and the CTLE share a common mode, and a difference between them moves the balance at the outer thresholds by a few millivolts. The model's threshold map and the trim search take that with the rest of the slicer's offset.

Every tail follows `ncml`, directly or through the local mirror, so every drop follows the resistor spread and the supply once `bias_gen` drives the block.

If you change a feedback tail, a load or a pair, read the loop gains again. A loop gain of 1 makes its stage latch, and the balance point then depends on the direction from which the input arrives. The bench sweeps the balance in both directions to catch that.

## Bench

`benches/preamp.sp` puts the preamp behind its real front end and ahead of its real load, all biased from `bias_gen` on a 20 uA reference.

| Part | In the bench |
|---|---|
| input | a transmitter of 50 ohm a side at 0.6 VDD, `rx_term`, the CTLE at code 7 and its 3 fF output wires |
| CTLE load | the other two slicers' preamps with their DACs at codes 128 and 89 |
| threshold | `offset_dac`, its code set by one source through the bits, each behind 1 kohm |
| output load | the sampler's first `cl_pair` at size 1 with its clock held so that latch A reads |

Both latches of the first `cl_pair` read the preamp. At every instant but a clock edge one read pair on each output reads and the other holds, as in the bench, and the stages behind its buffers do not reach the preamp. The preamp has a supply of its own, so `supply_ma` holds it alone.

The deck works at seven levels, ±250, ±190 and ±100 mV and zero. For each it finds a DAC code within 0.6 LSB of the level, bounds a window 20 mV either side of the DAC output on the CTLE's DC transfer, held at the end of the transfer where the CTLE reaches no further, and sweeps the transmitter up and then down through the window to find the balance at the CTLE output. With the input at that balance it takes Vds - Vdsat of all 24 FinFETs from the model's saturation voltage and runs `.ac` for the gain from the preamp's pins at 100 MHz and 8 GHz. Reaching 250 mV takes up to 1.2 V of open-circuit swing, past the link's 0.8 V, because the CTLE compresses its outer levels.

| Figure | Meaning |
|---|---|
| `gain_db_p250`, `gain_db_n250` | gain at 8 GHz at the ±250 mV levels, the rows at tt, ss and ff |
| `gain_db_0`, `gain_db_p190` and the other levels | the same at the other levels |
| `dc_gain_db_*`, `difference_gain_*` | gain at 100 MHz, and the subtracting stage's gain |
| `threshold_mv_*` | balance point at the CTLE output |
| `saturation_margin_mv` | smallest Vds - Vdsat over the 24 FinFETs and the seven levels |
| `dac_cm_offset_mv` | largest distance of the DAC's output common mode from the CTLE's at zero input, over the seven codes |
| `balance_error_mv` | largest distance of the balance from the DAC output |
| `hysteresis_mv` | largest distance between the upward and downward balance |
| `out_cm_v`, `supply_ma`, `loop_gain_first`, `loop_gain_second` | at the zero level |
| `ctle_cm_v`, `rscale`, `cscale` | the CTLE's output common mode and the run's passive scales |
| `measure_failures` | sweeps without a crossing, codes not found, windows the CTLE does not reach |

Each operating point and sweep starts from a fresh parse of the deck, with the code and the input level set by `alterparam`, and every node has 1 Gohm to ground, because an analysis that started from the last one could lose `bias_gen`'s loops. Run the bench with `build/venv/bin/python -m wespa.deck benches/preamp.sp --corner ss_low_rc`. It reports each step as it starts and takes about 2 CPU minutes.

## Results

All figures come from the schematic, one run of the bench at each corner and crossing with the threshold DAC of eight-high cells, in `build/runs/preamp-<corner>` for the five places that the sign-off run holds and in `build/runs/crossings/preamp-<crossing>` for the other two.

| Figure | Limit | tt | ss | ff | ss_cold | ss_low_rc | ff_hot_low | ff_high_rc |
|---|---|---|---|---|---|---|---|---|
| `saturation_margin_mv` | 20 at ss_low_rc and ss_cold | 59.5 | 37.9 | 76.2 | 72.9 | 43.9 | 24.8 | no operating point |
| `gain_db_p250` | 6 at tt, ss, ff | 12.80 | 7.07 | 18.60 | 15.63 | 4.21 | 7.00 | no operating point |
| `gain_db_n250` | 6 at tt, ss, ff | 12.80 | 7.07 | 18.60 | 15.63 | 4.21 | 7.00 | no operating point |
| `dac_cm_offset_mv` | 30 | 14.0 | 21.2 | 5.4 | 27.3 | 36.4 | 3.6 | no operating point |
| `ctle_cm_v` |  | 0.542 | 0.514 | 0.568 | 0.528 | 0.532 | 0.504 | no operating point |
| `supply_ma` |  | 0.503 | 0.421 | 0.626 | 0.391 | 0.527 | 0.591 | no operating point |
| `measure_failures` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | no operating point |

The headroom rule holds at ss_low_rc and ss_cold out to ±250 mV, and so does every margin at tt, ss, ff and ff_hot_low. The gain rows of 6 dB at ±250 mV hold at tt, ss and ff. The DAC's common mode misses 30 mV at ss_low_rc only, for the reason given in the DAC's note.

At ff_high_rc the bench stops after its DAC code search, where an operating point fails in gmin stepping, source stepping and the transient operating point, so the preamp has no figures there. It stopped at ff_hot_low too until each of the DAC's inverters was sized to the switch gate it drives, as the DAC's note records.

At tt one preamp draws 0.503 mA and one DAC 1.436 mA (`offset_dac-tt`), so the three preamps and DACs draw 5.82 mA.

## Gain at the outer thresholds

Three ways to raise the gain at ±250 mV at ss were tried, each in scratch runs under `build/runs/preamp/scratch` on the schematic.

| Attempt | Result |
|---|---|
| Two stages with a larger load on the subtracting stage, 1.3 and 1.5 kohm | at most 1.1 dB more at ss, and the high-side device left saturation at ±250 mV once the input common mode reached 0.53 V |
| A larger output stage (12-fin tail, 60-fin pair, 1.78 kohm) or fewer output fins (24, 16) | 0.3 to 0.45 dB more for 45 uA, or 0.3 to 1.1 dB less |
| A middle gain stage between the subtracting and output stages | 7.0 dB at ss with the previous `cl_pair`, for 65 uA at tt |

The middle stage was kept. Once the latches were resized for ss_low_rc, their read pairs loaded the outputs four times as heavily and the gain at ss fell to 5.4 dB. Raising the middle loads from 3.33 to 4.5 kohm took it back above 6 dB at no current.

## Limits

The subtracting stage keeps its margin to ±250 mV only while the CTLE's common mode stays within the window it was sized for, up to about 0.53 V at ss. The threshold pair sees the DAC's common mode, and a DAC 30 mV below the CTLE was run in scratch without loss of margin.

The gain at 8 GHz at ss_low_rc stays below the 6 dB that the rows ask at tt, ss and ff, because the hot crossing with passives 15% low lowers gm/Id and the loads in every stage. `signoff/pending` lists it. The lane at ss_low_rc (`lane-ss_low_rc`) still makes no symbol error, as the lane's note records.

At the cold corners the loop gains reach the values in the table, well below the latching gain of 1, and the balance sweeps find no hysteresis.

Over mismatch seeds 1 to 10 at tt, with `delvtrand` of 12 mV / sqrt(nfin) on every preamp FinFET and ideal inputs at the CTLE's common mode, the input offset had a sigma of 12.4 mV and a mean of -7.1 mV, against 13.8 and 3.3 mV for the previous cell (scratch runs in `build/runs/preamp/scratch/mismatch`, schematic). The trim bench covers mismatch with the DAC and sampler.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| At ss_low_rc the tail under the low side kept 11 mV of margin at ±250 mV, and 17 mV at ss_cold with the CTLE's own common mode. | A fin at `ncml` saturates at 0.19 V at ss_low_rc. | Feed the split tails from a local mirror at a fifth of the unit's density. |
| Two stages gave at most 4.5 dB at ±250 mV at ss within the headroom. | Both pairs' tail currents flow in the shared loads, so the subtracting stage stays near 0.45 at a 250 mV steer, and the output levels hold the output stage near gm/Id x 0.12 V. | Add the middle stage. |
| The resized sampler latches took the gain at ss from 7.0 to 5.4 dB. | Their read pairs grew from 8 to 32 fins, and both latches load each output. | Raise the middle loads to 4.5 kohm. |
| The code search never settled at the zero level. | Codes 127 and 128 both sit just over half an LSB from zero. | Accept a code within 0.6 LSB. |
| The ±250 mV windows were flagged as out of reach. | The window's sentinel was 1 V, which a real window at ±250 mV exceeds. | Hold a missing window edge at the end of the CTLE transfer. |
| At ss_low_rc the -250 mV window had no lower edge, and the downward sweep failed on a step of the wrong sign. | The CTLE with its lowered loads reaches only about 260 mV there, short of the DAC output less 20 mV. | Hold a missing window edge at the end of the CTLE transfer, and fail only when the CTLE does not reach the DAC output itself. |
| Vectors made for the levels were lost. | They were declared after the first analysis, in its plot. | Declare every vector before the first analysis. |
| At tt, ss and ff_high_rc an operating point or the first point of a DC sweep failed after a code carry or an earlier sweep, with `bias_gen`'s nodes at NaN, and every later analysis inherited it. With the latest `bias_gen` even the first operating point at tt failed. | An analysis solved from the last one lost `bias_gen`'s loops, and the solve from scratch needed a path to ground at every node. | Set the code and the input level as parameters with `alterparam`, `reset` before every operating point and sweep, and give every node 1 Gohm to ground, which draws under 1 nA. Shunts of 1 Tohm and 10 Gohm still let a fresh operating point fail at ss and at ff_high_rc. |
| `ac lin 2 100meg 8g` returned a single frequency. | ngspice gives one point for a linear sweep of two. | Sweep three points, which land on 100 MHz, 4.05 GHz and 8 GHz. |
| With the sampler's clock held at its crossing, the previous cell's gain at ±250 mV read 0.8 dB lower at tt. | Every latch then sits half reading and half holding at balance, where its feedback gives the read pairs a negative capacitance. No latch sits there in operation. | Hold the clock with latch A reading. |

## Outer slicers kept old decisions in the lane

The first transistor lane at tt made 16 symbol errors, all in the upper and lower slicers, while the CTLE eye was 110 mV high and 0.66 UI wide. Driving two preamps with the front-end run's CTLE waveform showed the cause. With the threshold at +134 mV, the upper preamp was error-free over only 8 ps of sampling phase and kept 8 wrong decisions everywhere else. An input at the far level steers the degenerated pairs past their linear range, and the 8 fF across each degeneration resistor then holds charge into the next symbols.

The capacitors are now 4 fF, which puts the zero near 8.5 GHz. The same test then gave an error-free span of 44 ps for the upper preamp and 46 ps for the middle one. Without the capacitors the spans were 33 and 40 ps, and with 2 fF 39 and 44 ps. That test has not been repeated on the three-stage cell.
