# Clock bench

## Design

The clock bench measures how far the real clock path puts the 4 GHz clock from the centre of the 1:2 data, which the specification bounds at 15 ps at every corner (`clock_centre`). `wespa/clock_bench.py` writes two decks and runs one transient on each. The calibration finds roughly where the 4 GHz stages flip from the old bit to the new one, and the measurement steps a bench clock finely about that flip while the real path runs beside it. The decks copy their instance lines from `wespa_rx`, `clockpath` and `slicer`, so they follow the netlist without edits of their own.

| Part | What the measurement deck holds |
|---|---|
| 8 GHz source | the lane's source, 0.6 V peak to peak a side behind 50 ohm with 15 ps edges |
| clock path | the lines of `clockpath`, flattened, and `bias_gen` on 20 uA, with the trunk wires of `wespa_rx` (8 GHz and 4 GHz trunks 6 fF a side, clk_2g 4 fF, each scaled by cscale and wirescale) |
| slicers a, b and c | each slicer's sampler, two 4 GHz stages, four `cml2cmos` and four `demux12_cmos` on clk_2g, from the slicer's own lines less its DAC and preamp |
| data | PRBS7 at 16 Gb/s into each sampler, from offsets 0, 42 and 85 of the pattern |
| copies | slicer b's and slicer c's two 4 GHz stages and their converters once more, each pair on a bench clock of its own |
| bench clocks | a source with CML levels (VDD and 0.55 VDD) and 15 ps edges, through 7.875 kohm x rscale into copies of the chain's last stage and of `cq_replica` at a third of their size, loaded by the two copied stages and a third of the trunk wire |

The measurement deck holds 1,622 FinFETs. Slicer a is the measured one. Its stages sit on the real 4 GHz trunk with slicer b's and c's, so the replica drives its six stages, and clk_2g carries its twelve CMOS 1:2 stages.

Each sampler's data comes from a Thevenin source at the preamp's output common mode, VDD - 0.12 V, swinging 0.1 V a side through the preamp's 2.67 kohm x rscale load. The sampler retimes the data to the 8 GHz trunk, so the preamp's edges do not reach the 4 GHz stages, and leaving out the three DACs and preamps saves 291 FinFETs. The data crosses 32.5 ps after each crossing of the 8 GHz source, about halfway between crossings of the trunk.

The data and bench clock sources are behavioural sources that replace each linear edge of 20 ps (data) or 15 ps (bench clocks) by a hyperbolic tangent step with the same middle and the same 20% to 80% time. A PWL source stops the time step at every corner, and the two bench clocks, half a picosecond apart, cut it twice at each edge.

The copies read slicer b's and c's samplers rather than slicer a's. Every stage that a sampler output drives delays its data by about 0.8 ps, so a copy on slicer a's sampler would move the very centre it measures. The copies' own data is late by the same amount, which does not matter, because each decision is timed against the data crossing at its own input.

The bench clock's chain stage, replica, wire and stages are each a third of the real ones, and the chain stage shares the real chain's bias nets, which is why the deck flattens `clockpath`. The bench clock therefore has the trunk's swing and edges at every corner. The bench fails when a bench clock's swing differs from the trunk's by more than 5% or its 20% to 80% edge by more than 2 ps.

The capture registers are left out. Their 24 DFFHQNx1 and INVx1 would add 624 FinFETs, about 40% to the measurement.

Both decks give every node 1 Gohm to ground, as the lane does, and save only the nodes that they write.

## Calibration

The calibration deck holds the clock path, the three samplers, slicer b's and c's 4 GHz stages on the trunk, the copies and the bench clocks, 848 FinFETs in all. It leaves out slicer a's stages and the slicers' converters and CMOS 1:2 stages, none of which bears on the bench clocks or on the copies' data. Slicer b's and c's trunk stages stay, because they load the copies' inputs. Without them the copies' data crossed 4 ps earlier than in the measurement.

The bench clocks hold their phase for one period and then step 8 ps a period for four periods, and bench clock c lags b by 2 ps. Each falling decision leads the rising one before it by half a step, so the decisions of both clocks and both edges fall on a 2 ps grid over 38 ps of lead. The start of the sweep puts the flip found at tt near its middle.

Decisions count from 0.3 ns. The coarse flip is the middle between the greatest lead of an old decision and the least lead of a new one, over both clock directions together. The calibration fails when every decision lies on one side of the flip.

The bench then takes the bench clocks' delay from their source crossings to their own crossings, and the copies' data crossings after the rising 8 GHz edge. From these it places the measurement's vernier so that the middle of its stepped leads sits on the coarse flip, no earlier than 100 ps.

## Measurement

### Vernier

Each bench clock holds its phase for one period and then steps it by 1 ps a period for ten periods, and bench clock c lags b by 0.5 ps. The copies' leads therefore run over 10.5 ps about the coarse flip in steps of 0.5 ps. Decisions count from 0.34 ns. Each stage output is read 0.6 of a period after its rising crossing, so the run ends 0.65 of a period after the last one, 3.02 to 3.15 ns after the start.

### Window and centre

All phases are measured from the rising crossings of the 8 GHz trunk, which release each sampler's outputs.

1. Each crossing of slicer a's two sampler outputs is a start of the bit that follows it, as phase after the rising 8 GHz crossing before it, and an end of the bit before it, as phase after the rising crossing one period earlier.
2. Each copy's outputs are read 0.6 of a period after each rising crossing of its bench clock. qo then holds the bit decided at that rising crossing and qe the bit decided at the falling crossing before it.
3. A decision's lead is its clock crossing less the nearest crossing of the copy's input data within half a bit. The decision is new when it equals the bit after that crossing. A decision with no data crossing within half a bit must equal the bit at its edge, and any that does not fails the bench.
4. For each clock direction, the flip lies between the greatest lead of an old decision and the least lead of a new one. When they overlap, the overlap is taken from both ends of the window.
5. The window runs from the latest start plus the flip to the earliest end plus the flip. Within it, a stage that decides as the copies do takes every bit of slicer a's data right. Its centre is the centre of the 1:2 data.
6. Every crossing of the 4 GHz trunk in the same direction after 0.5 ns is placed against that centre, within half a bit either side. The trunk settles by its third edge, at 0.47 ns at tt.

`centre_error_ps` is the largest distance over both directions and all edges. Its sign is printed beside it as `centre_error_signed_ps`, positive when the real clock is late. The judged figure is the distance because sign-off fails a figure that meets a lone maximum only by being negative.

### Real path

Slicer a's eight CMOS 1:2 outputs are read at every rising clk_2g crossing after 1 ns, and at least four words must be read. Every start in the pattern is tried, the eight streams are matched to its eight adjacent bits at the fewest mismatches, in any order, and the start with the fewest is taken. Four words suffice because all 32 bits must match one start of PRBS7. The shortest measurement holds four rising clk_2g crossings after 1 ns, and an earlier word can still be wrong. The handoff margins are `lane.handoff_margins` on each of the four `cml2cmos` outputs against both clk_2g edges, worst of the four.

A stream that misses more than a quarter of its bits has lost its place, and its mismatches count in `symbol_errors`. Lost streams fail the bench while the real edges lie deeper in the window than the flip's 2 ps resolution plus the data crossings' spread, because there a stage that decides as the copies do takes every bit right. Closer to the window's end, or beyond it, the real path samples on its own data crossings. The bench then prints `streams_lost` and the centre error, which is what `clock_centre` judges, and measures the handoff on the CMOS 1:2 inputs that still toggle between clk_2g edges. A quiet input fails the bench when no stream is lost.

## Run cost

A corner costs 150 to 190 CPU seconds, about 30 to 50 in the calibration and 120 to 150 in the measurement. Both transients bound the time step at 2 ps. The operating points take about a fifth of the total. The runs below are under `build/runs/clockfast/`.

| Change | Effect | Runs |
|---|---|---|
| Save only the probed nodes | the calibration deck of the former bench took 34.0 CPU s instead of 39.1 | `speed/cal-save`, `speed/cal-base` |
| Bound the step at 2 ps instead of 1 ps | 9,821 Newton iterations in the measurement instead of 13,832, with the centre error 0.03 ps and every edge and flip within 0.06 ps of the 1 ps run | `steps/main-2p`, `steps/main-1p` |
| Smooth sources | 8,140 iterations instead of 9,821 and 146 CPU s instead of 194, with the centre error 0.12 ps and every flip within 0.35 ps | `steps/main-smooth-2p`, `steps/main-2p` |
| A coarse sweep in the calibration and ten fine periods | a measurement of 3.02 to 3.15 ns instead of 5.76 ns | `final-tt` |

A 3 ps bound took 8,615 iterations and moved the real edges by 0.1 ps (`steps/main-3p`), so the bench keeps 2 ps, as the lane does. The operating point was left to ngspice's own sequence. Source stepping alone and a transient operating point over 5 to 20 ns ran to NaN after 630 to 725 CPU s (`speed/op-src`, `speed/op-optran-c`, `speed/op-optran-d`). A transient operating point over 0.3 to 1 ns left nbias at 0.04 to 0.11 V against 0.345 V (`speed/op-optran-a`, `speed/op-optran-b`). Nodesets from the calibration's operating point saved a fifth of the iterations but not CPU time (`speed/op-main-nodeset`).

## Running it

| Command | What it does |
|---|---|
| `build/venv/bin/python -m wespa.clock_bench --corner ss` | runs the bench in `build/runs/clock-ss` (or `--folder`, or `$SIGNOFF_DIR`), with `--wirescale 2` for doubled wires |
| `make clock CORNER=ss` | the same |
| `signoff sim signoff/wespa.toml clock --corner ss` | the same through sign-off |
| `build/venv/bin/python -m pytest -q tests/test_clock_bench.py` | the stimulus, the calibration, the measurements and a behavioural slice against known answers, about 3 s |

Standalone, the bench includes every leaf file in `circuits/`. Under sign-off it takes the header from `$SIGNOFF_HEADER`, the cells from `$SIGNOFF_NETLIST` and the supply from `$SIGNOFF_VDD`. It exits non-zero when ngspice fails or stops early, when a waveform is missing or garbled, when an edge, a crossing or an alignment is missing, when the calibration's sweep misses the flip, when the flip is not bracketed by three decisions on each side or is wider than 2 ps, when a bench clock is unlike the trunk, and when a stream is lost or a CMOS 1:2 input is quiet with the real edges inside the window.

| Figure | Meaning |
|---|---|
| `centre_error_ps` | largest distance of a real 4 GHz edge from the centre, both directions |
| `centre_error_signed_ps` | the same with its sign, positive when the clock is late |
| `centre_error_rising_ps`, `centre_error_falling_ps` | the signed figure of each direction |
| `window_ps` | the narrower of the two windows |
| `window_rising_ps`, `window_falling_ps` | each window |
| `centre_rising_ps`, `centre_falling_ps` | each centre, as phase after the rising 8 GHz edge |
| `clock_rising_ps`, `clock_falling_ps` | mean phase of the real edges |
| `flip_old_*_ps`, `flip_new_*_ps` | greatest lead of an old decision and least lead of a new one |
| `decisions_rising`, `decisions_falling` | decisions that had a data crossing within half a bit |
| `data_spread_ps` | spread of slicer a's data crossings after the 8 GHz edge |
| `symbol_errors`, `bits_checked` | slicer a's wrong bits at its CMOS 1:2 outputs and the bits compared |
| `streams_lost` | slicer a's CMOS streams that match no place in the pattern |
| `window_room_ps` | the real edges' least distance inside the window, negative outside it |
| `handoff_inputs` | the CMOS 1:2 inputs whose handoff was measured, four unless streams are lost |
| `cmos_setup_ps`, `cmos_hold_ps` | worst handoff margins into the CMOS 1:2, left out when no input toggles |
| `trunk_swing_v`, `trunk_edge_ps`, `bench_b_swing_v` and the like | single-ended swing and 20% to 80% edge of the trunk and of each bench clock |
| `rscale`, `cscale`, `wirescale` | the corner's scales, read from the header |
| `bench_delay_ps`, `calibration_flip_ps`, `vernier_start_ps` | the bench clocks' delay and the coarse flip from the calibration, and the vernier's first source crossing |
| `transient_runs`, `calibration_ns`, `transient_ns` | the two transients and their lengths |
| `calibration_cpu_seconds`, `transient_cpu_seconds`, `cpu_seconds` | CPU time of ngspice in each transient and in both, from `getrusage` of the child processes |

## Results

Every figure comes from the schematic at commit e59ee2c, run on a copy of its tree. The run folders are under `build/runs/clockfast/`. `reference-tt` ran the former bench, a calibration at one phase and 20 periods of 1 ps at a 1 ps step, with its vernier widened to 40 periods so that it reached the flip. `fault-tt` ran on a copy of the tree with the chain's first minimum buffer on the divider's Q pair, the change that `tests/faults/clock_path_phase.patch` makes. Three benches ran side by side on a shared machine, so the CPU seconds include some contention.

| Figure | `reference-tt` | `final-tt` |
|---|---|---|
| `centre_error_ps` (the specification's 15 ps) | 8.06, met | 8.21, met |
| `centre_rising_ps`, `centre_falling_ps` | 85.49, 85.33 | 85.51, 85.64 |
| `clock_rising_ps`, `clock_falling_ps` | 77.47, 77.42 | 77.52, 77.48 |
| `flip_old_rising_ps`, `flip_new_rising_ps` | 6.25, 7.01 | 6.17, 7.09 |
| `flip_old_falling_ps`, `flip_new_falling_ps` | 5.96, 6.97 | 6.43, 7.08 |
| `decisions_rising`, `decisions_falling` | 76, 85 | 19, 21 |
| `window_ps`, `data_spread_ps` | 123.7, 1.30 | 123.7, 1.29 |
| `symbol_errors` of `bits_checked` | 0 of 160 | 0 of 32 |
| `cmos_setup_ps`, `cmos_hold_ps` | 104.1, 142.5 | 104.3, 142.5 |
| `trunk_edge_ps`, `bench_b_edge_ps` | 11.08, 11.17 | 11.18, 11.27 |
| `calibration_ns`, `transient_ns` | 0.996, 10.773 | 1.562, 3.055 |
| `cpu_seconds` | 1125 | 164 |

| Figure | `final-ss` | `final-ff` | `final-ss_low_rc` | `final-ss_cold` | `final-ff_hot_low` | `final-ff_high_rc` | `final-ss-wires2x` | `fault-tt` |
|---|---|---|---|---|---|---|---|---|
| `centre_error_ps` (15 ps) | 7.41, met | 7.56, met | 5.83, met | 8.36, met | 9.73, met | 10.21, met | 4.93, met | 52.83, not met |
| `centre_error_signed_ps` | -7.41 | -7.56 | -5.83 | -8.36 | -9.73 | -10.21 | -4.93 | +52.83 |
| `centre_rising_ps`, `centre_falling_ps` | 88.04, 88.45 | 82.69, 83.00 | 82.01, 81.99 | 86.55, 86.25 | 83.08, 83.39 | 89.58, 89.77 | 89.24, 89.44 | 85.58, 85.50 |
| `clock_rising_ps`, `clock_falling_ps` | 81.10, 81.06 | 75.56, 75.52 | 76.25, 76.20 | 78.25, 78.20 | 73.78, 73.71 | 79.75, 79.73 | 84.56, 84.54 | 13.25, 13.30 |
| `flip_old_rising_ps`, `flip_new_rising_ps` | 6.57, 7.00 | 5.29, 6.71 | 3.97, 4.95 | 6.70, 7.24 | 4.52, 5.86 | 8.38, 9.69 | 7.00, 7.18 | 6.59, 7.21 |
| `flip_old_falling_ps`, `flip_new_falling_ps` | 6.84, 7.55 | 5.70, 6.90 | 4.01, 4.89 | 6.12, 7.23 | 4.94, 6.07 | 8.86, 9.58 | 7.25, 7.32 | 6.39, 7.26 |
| `calibration_flip_ps` | 6.78 | 7.49 | 4.70 | 7.90 | 6.78 | 10.12 | 6.08 | 7.02 |
| `window_ps`, `data_spread_ps` | 123.6, 1.36 | 124.0, 1.04 | 124.2, 0.81 | 123.7, 1.33 | 123.9, 1.12 | 123.1, 1.91 | 123.6, 1.42 | 123.2, 1.78 |
| `symbol_errors` of `bits_checked` | 0 of 32 | 0 of 32 | 0 of 32 | 0 of 32 | 0 of 32 | 0 of 32 | 0 of 32 | 0 of 32 |
| `cmos_setup_ps`, `cmos_hold_ps` | 116.1, 131.9 | 96.6, 148.6 | 120.3, 127.8 | 114.0, 135.3 | 103.0, 142.9 | 90.4, 154.7 | 129.0, 119.4 | 41.7, 205.2 |
| `trunk_swing_v`, `bench_b_swing_v` | 0.352, 0.353 | 0.415, 0.415 | 0.327, 0.327 | 0.369, 0.368 | 0.351, 0.352 | 0.424, 0.424 | 0.352, 0.352 | 0.387, 0.386 |
| `trunk_edge_ps`, `bench_b_edge_ps` | 13.89, 14.24 | 8.97, 9.04 | 12.00, 12.31 | 11.29, 11.33 | 11.70, 11.83 | 11.67, 11.83 | 14.90, 15.33 | 11.23, 11.27 |
| `bench_delay_ps`, `vernier_start_ps` | 30.53, 132.4 | 25.70, 132.5 | 25.42, 130.1 | 29.38, 132.3 | 26.18, 132.4 | 30.82, 135.5 | 31.72, 132.3 | 27.84, 132.4 |
| `calibration_cpu_seconds`, `transient_cpu_seconds` | 28, 122 | 33, 134 | 43, 138 | 48, 141 | 49, 133 | 41, 147 | 38, 129 | 38, 131 |
| `cpu_seconds` | 150 | 166 | 182 | 189 | 181 | 188 | 166 | 169 |

At tt the centre error, the centres and the real edges lie within 0.31 ps of the former bench's, and the flips' brackets overlap. On these netlists the real clock sits 5 to 10 ps before the centre at every corner and crossing, which the trim below takes out. The window is nearly the whole 125 ps bit, because the sampler releases its outputs on the 8 GHz trunk and slicer a's data crossings spread by under 2 ps. The flip itself moves from 4 ps of lead at ss_low_rc to 10 ps at ff_high_rc, and the calibration's coarse flip fell within 1.5 ps of the middle of the measured one in every run.

The fault moves every 4 GHz edge by 64 ps, so the distance reads 52.8 ps. The faulted slice still decided all 32 bits right, because its edges sit about 9 ps inside the window's edge, so the lane's bit count alone would not show this slip. The handoff into the CMOS 1:2 loses its setup to 41.7 ps.

### With the chain trimmed

The chain's first stage then took 27 fins a unit in place of 15, which adds 8.15 ps to the chain at tt (see the CML clock blocks' note). The bench ran once more at every corner and crossing and at ss with doubled wires on the trimmed netlists, up to eight benches side by side.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss, wires 2x |
|---|---|---|---|---|---|---|---|---|---|
| run folder | | `clock-tt` | `clock-ss` | `clock-ff` | `clock-ss_cold` | `clock-ff_hot_low` | `clock-ss_low_rc` | `clock-ff_high_rc` | `clock-ss-wires2` |
| `centre_error_ps` | 15 | 0.15 | 0.97 | 1.06 | 0.44 | 2.19 | 2.06 | 1.93 | 3.46 |
| `centre_error_signed_ps` |  | +0.15 | +0.97 | +1.06 | -0.44 | -2.19 | +2.06 | -1.93 | +3.46 |
| `window_ps` |  | 123.6 | 123.6 | 123.9 | 123.6 | 123.8 | 124.1 | 123.0 | 123.5 |
| `symbol_errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `bits_checked` |  | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| `cmos_setup_ps` |  | 96.0 | 108.0 | 88.2 | 105.9 | 95.3 | 112.3 | 82.0 | 121.2 |
| `cmos_hold_ps` |  | 151.0 | 140.2 | 156.8 | 143.6 | 150.7 | 135.8 | 163.2 | 127.4 |
| `trunk_edge_ps` |  | 11.14 | 13.86 | 8.93 | 11.26 | 11.68 | 12.05 | 11.64 | 14.88 |
| `cpu_seconds` |  | 194 | 183 | 212 | 205 | 186 | 183 | 221 | 182 |

The 4 GHz edge now lies within 3.5 ps of the centre at every point, and within 2.2 ps at every corner and crossing. The fault, run on a copy of the tree with the regenerated patch applied (`clock-fault-tt`), reads 61.04 ps, and the CMOS 1:2 keeps only 29.1 ps of setup there.

Under sign-off the fault runs at tt, ss and ff. In the clean-clone CI of commit 2f32fff it stopped the bench at ss and ff, so `clock_centre` had no value there and sign-off counted the fault as caught nowhere. The table gives the figures that the present analysis draws from that fault run's own waveforms (`build/signoff/wespa/faults/clock_path_phase/run/spec/clock/<corner>` in that clone), without a new simulation. The fault runs in the clean-clone CIs of commits 2a2e39b and 4bac72a printed the same three centre errors.

| Figure | tt | ss | ff |
|---|---|---|---|
| `centre_error_ps` | 61.04 | 61.42 | 62.01 |
| `window_room_ps` | 0.65 | 0.27 | -0.25 |
| `streams_lost` | 0 | 1 | 1 |
| `symbol_errors` of `bits_checked` | 0 of 32 | 3 of 32 | 5 of 32 |
| `handoff_inputs` | 4 | 3 | 2 |
| `cmos_setup_ps` | 29.1 | 16.8 | 25.7 |

## Limits

The bench runs without mismatch, so the timing budget's 2 ps for the divider's and chain's mismatch is not in these figures.

The 32 bits checked prove no error rate. The window is found from 40 decisions that had a data crossing near them and from slicer a's data crossings in the same run, so a pattern that is not in those 3 ns is not in the window.

The flip is known only to the gap between its last old and first new decision, which was 0.07 to 1.4 ps in these runs. The bench fails when that gap exceeds 2 ps. The fine vernier spans 10.5 ps, so a coarse flip more than about 3 ps from the measured one leaves fewer than three decisions on one side, and the bench then fails rather than report.

clk_2g carries no capture registers, so its edges are faster than in the lane, and `cmos_setup_ps` and `cmos_hold_ps` differ from the lane's by the registers' clock load.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first deck stopped at `unknown subckt clock_load_bias`. | It included the lane's list of leaves, which does not hold a leaf that the clock path had gained. | Standalone runs include every leaf file in `circuits/`, and sign-off runs the cells that the bench lists. |
| A first sweep of 5 ps a period over a whole bit (run `clockbench/explore-tt`) left the rising flip between -0.45 and 1.95 ps of lead, wider than 2 ps. | The step was too coarse for the flip's 1 ps. | Step 1 ps a period about the flip, with the second copy 0.5 ps behind the first. |
| At ss the bench clocks' edges were 14.6 ps against the trunk's 16.9 ps, and the bench stopped (log `clockbench/signoff-ss-first.log`). | The bench replica was fed by its source through 5.25 kohm, while the real replica is fed by the chain's last stage, whose edge slows at ss. | Feed each bench replica from a copy of the chain's last stage at a third of its size, on the chain's own bias. |
| With that stage the vernier at ss put all 38 rising decisions after the flip (log `clockbench/signoff-ss-second.log`). | The stage adds 12.8 ps to the bench clocks at tt, and the vernier's place was fixed in source time. | Centre the vernier from a calibration run at each corner. |
| A signed centre error would have failed sign-off whenever the clock was early, however close. | Sign-off fails a figure that meets a lone maximum only by being negative. | `centre_error_ps` is the distance, and `centre_error_signed_ps` carries the sign. |
| The tests passed with the window's ends swapped for a fuzzy flip. | `pytest.approx` allows 1e-12 absolute by default, which is a whole picosecond here. | Every comparison in seconds gives its own tolerance. |
| On the clock path with PMOS loads (commit 38e5e0e) the former bench put all 38 rising decisions before the flip at tt, their leads running from -13.4 to 5.7 ps (run `clockfast/before-tt`). | The flip had moved from 1 ps to beyond 5.7 ps of lead, and the calibration, which assumed 1 ps, read the copies' data 4 ps earlier than the measurement did, because its deck left out slicer b's and c's trunk stages. | The calibration keeps those stages and finds the flip itself with a coarse sweep. |
| The measurement at ss found no operating point: gmin stepping, source stepping and the transient operating point failed with trouble at node iref (run `clockfast/attempts/final-ss`). | It began once the sources were smooth. The same deck with PWL sources converged, and so did the smooth one with 1 Gohm on every node (`speed/op-ss-pwl`, `speed/op-ss-rshunt`). | Give every node 1 Gohm to ground, as the lane does. At tt the centre error moved by 0.03 ps (`attempts/final-tt` against `final-tt`). |
| The word read at 0.61 ns had one stream wrong (run `clockfast/new2-tt`). | The CMOS 1:2 had not yet received settled data. | Read words after 1 ns, which the shortest measurement still fills with four. |
| Under sign-off the clock-path fault stopped the bench at ss and ff with `stream 4 matches none of eight adjacent bits`, so the fault caught nothing (clean-clone CI of 2f32fff). | The faulted edge sits at the window's end, where slicer a samples on its own data crossings. The bench failed on any lost stream, and then on a CMOS 1:2 input that never toggled. | Lost streams count as errors and fail the bench only with the real edges inside the window, and the handoff is measured on the inputs that toggle. |
| `tests/faults/clock_path_phase.patch` no longer applies to `clockpath.sp`. | Its context lines give the chain's last stage as size 14 with 5 fins a unit, which e59ee2c changed. | The fault run made the patch's one-line change by hand on its copy of the tree, and the patch was then regenerated against the trimmed netlist. |

The runs `clockbench/head-tt`, `present-tt` and `fault-tt` were made with the first bench clocks and a fixed vernier, and `clockbench/head-tt-final`, `signoff-ss`, `present2-tt` and `fault2-tt` with the former bench on earlier circuits. They gave 2.25, 11.10, 53.48, 2.40, 14.11, 1.77 and 62.50 ps.
