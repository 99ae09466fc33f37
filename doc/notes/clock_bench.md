# Clock bench

## Design

The clock bench measures how far the real clock path puts the 4 GHz clock from the centre of the 1:2 data, which the specification bounds at 15 ps at every corner (`clock_centre`). `wespa/clock_bench.py` writes one deck, runs a short calibration and one long transient, and measures them. The deck copies its instance lines from `wespa_rx`, `clockpath` and `slicer`, so it follows the netlist without edits of its own.

| Part | What the deck holds |
|---|---|
| 8 GHz source | the lane's source, 0.6 V peak to peak a side behind 50 ohm with 15 ps edges |
| clock path | the lines of `clockpath`, flattened, and `bias_gen` on 20 uA, with the trunk wires of `wespa_rx` (8 GHz and 4 GHz trunks 6 fF a side, clk_2g 4 fF, each scaled by cscale and wirescale) |
| slicers a, b and c | each slicer's sampler, two 4 GHz stages, four `cml2cmos` and four `demux12_cmos` on clk_2g, from the slicer's own lines less its DAC and preamp |
| data | PRBS7 at 16 Gb/s into each sampler, from offsets 0, 42 and 85 of the pattern |
| copies | slicer b's and slicer c's two 4 GHz stages and their converters once more, each pair on a bench clock of its own |
| bench clocks | a source with CML levels (VDD and 0.55 VDD) and 15 ps edges, through 7.875 kohm x rscale into copies of the chain's last stage and of `cq_replica` at a third of their size, loaded by the two copied stages and a third of the trunk wire |

Slicer a is the measured one. Its stages sit on the real 4 GHz trunk with slicer b's and c's, so the replica drives its six stages, and clk_2g carries its twelve CMOS 1:2 stages.

Each sampler's data comes from a Thevenin source at the preamp's output common mode, VDD - 0.12 V, swinging 0.1 V a side with 20 ps edges through the preamp's 2.67 kohm x rscale load. The sampler retimes the data to the 8 GHz trunk, so the preamp's edges do not reach the 4 GHz stages, and leaving out the three DACs and preamps saves 291 FinFETs of a run that is bounded by CPU time. The data crosses 32.5 ps after each crossing of the 8 GHz source, about halfway between crossings of the trunk.

The copies read slicer b's and c's samplers rather than slicer a's. Every stage that a sampler output drives delays its data by about 0.8 ps, so a copy on slicer a's sampler would move the very centre it measures. The copies' own data is late by the same amount, which does not matter, because each decision is timed against the data crossing at its own input.

The bench clock's chain stage, replica, wire and stages are each a third of the real ones, and the chain stage shares the real chain's bias nets, which is why the deck flattens `clockpath`. The bench clock therefore has the trunk's swing and edges at every corner. The bench fails when a bench clock's swing differs from the trunk's by more than 5% or its 20% to 80% edge by more than 2 ps.

The capture registers are left out. Their 24 DFFHQNx1 and INVx1 would add 624 FinFETs, about 40% to a run that already takes 9 CPU minutes.

## Calibration

Where the copies' decisions flip, counted in bench source time, moves with the bench clocks' delay, which differs between corners by more than the vernier spans. The bench therefore first runs 1 ns of a reduced deck that holds the clock path, the three samplers with their data, the bench clocks at a fixed phase and the copies. It takes the bench clocks' delay from their source crossings to their trunk crossings, and the copies' data crossings after the rising 8 GHz edge. The vernier then starts where the middle of its stepped periods leads the copies' data by 1 ps, the flip found at tt, no earlier than 100 ps.

## Measurement

### Vernier

Each bench clock holds its phase for two periods and then steps it by 1 ps a period for 20 periods, and slicer c's bench clock lags slicer b's by 0.5 ps. The copies' leads therefore run from about 10 ps before the flip to 10 ps after it. Every decision is taken at its own phase, and one transient replaces a scan of separate runs. A bisection of each window edge to 1 ps would take about eight runs of this size.

### Window and centre

All phases are measured from the rising crossings of the 8 GHz trunk, which release each sampler's outputs.

1. Each crossing of slicer a's two sampler outputs is a start of the bit that follows it, as phase after the rising 8 GHz crossing before it, and an end of the bit before it, as phase after the rising crossing one period earlier.
2. Each copy's outputs are read 0.6 of a period after each rising crossing of its bench clock. qo then holds the bit decided at that rising crossing and qe the bit decided at the falling crossing before it.
3. A decision's lead is its clock crossing less the nearest crossing of the copy's input data within half a bit. The decision is new when it equals the bit after that crossing. A decision with no data crossing within half a bit must equal the bit at its edge, and any that does not fails the bench.
4. For each clock direction, the flip lies between the greatest lead of an old decision and the least lead of a new one. When they overlap, the overlap is taken from both ends of the window.
5. The window runs from the latest start plus the flip to the earliest end plus the flip. Within it, a stage that decides as the copies do takes every bit of slicer a's data right. Its centre is the centre of the 1:2 data.
6. Every crossing of the 4 GHz trunk in the same direction after 1 ns is placed against that centre, within half a bit either side.

`centre_error_ps` is the largest distance over both directions and all edges. Its sign is printed beside it as `centre_error_signed_ps`, positive when the real clock is late. The judged figure is the distance because sign-off fails a figure that meets a lone maximum only by being negative.

### Real path

Slicer a's eight CMOS 1:2 outputs are read at every rising clk_2g crossing after 1 ns. Each output is aligned by itself as every eighth bit of the pattern, and the eight alignments must be eight adjacent bits. The handoff margins are `lane.handoff_margins` on each of the four `cml2cmos` outputs against both clk_2g edges, worst of the four.

## Running it

| Command | What it does |
|---|---|
| `build/venv/bin/python -m wespa.clock_bench --corner ss` | runs the bench in `build/runs/clock-ss` (or `--folder`, or `$SIGNOFF_DIR`), with `--wirescale 2` for doubled wires |
| `make clock CORNER=ss` | the same |
| `signoff sim signoff/wespa.toml clock --corner ss` | the same through sign-off, once the bench is in the configuration |
| `build/venv/bin/python -m pytest -q tests/test_clock_bench.py` | the stimulus, the calibration, the measurements and a behavioural slice against known answers, about 3 s |

Standalone, the bench includes every leaf file in `circuits/`. Under sign-off it takes the header from `$SIGNOFF_HEADER`, the cells from `$SIGNOFF_NETLIST` and the supply from `$SIGNOFF_VDD`. It exits non-zero when ngspice fails or stops early, when a waveform is missing or garbled, when an edge, a crossing or an alignment is missing, when the flip is not bracketed by three decisions on each side or is wider than 2 ps, and when a bench clock is unlike the trunk.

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
| `cmos_setup_ps`, `cmos_hold_ps` | worst handoff margins into the CMOS 1:2 |
| `trunk_swing_v`, `trunk_edge_ps`, `bench_b_swing_v` and the like | single-ended swing and 20% to 80% edge of the trunk and of each bench clock |
| `rscale`, `cscale`, `wirescale` | the corner's scales, read from the header |
| `bench_delay_ps`, `vernier_start_ps` | the bench clocks' delay in the calibration, and the vernier's first source crossing |
| `transient_runs`, `calibration_ns`, `transient_ns`, `cpu_seconds` | two transients at a 1 ps step, their lengths, and the CPU time of the whole bench |

## Results

Every figure comes from the schematic. The run folders are under `build/runs/clockbench/`. `head-tt-final` and `signoff-ss` ran on the committed circuits, the second through `signoff sim` with the bench added to a private copy of the configuration. `present2-tt` ran on the working tree with the clock path on PMOS loads, not yet committed, and `fault2-tt` on a copy of that tree with `tests/faults/clock_path_phase.patch` applied.

| Figure | `head-tt-final` | `signoff-ss` | `present2-tt` | `fault2-tt` |
|---|---|---|---|---|
| `centre_error_ps` (the specification's 15 ps) | 2.40, met | 14.11, met | 1.77, met | 62.50, not met |
| `centre_error_signed_ps` | +2.40 | +14.11 | +1.77 | -62.50 |
| `centre_rising_ps`, `centre_falling_ps` | 70.40, 69.88 | 66.22, 66.52 | 70.57, 70.79 | 70.51, 70.85 |
| `clock_rising_ps`, `clock_falling_ps` | 72.29, 72.26 | 80.32, 80.30 | 72.29, 72.23 | 7.89, 7.89 |
| `window_ps` | 124.7 | 124.6 | 124.7 | 124.6 |
| `flip_old_rising_ps`, `flip_new_rising_ps` | 0.65, 1.18 | -3.75, -2.25 | 0.53, 1.07 | 0.52, 1.06 |
| `flip_old_falling_ps`, `flip_new_falling_ps` | -0.23, 1.02 | -3.05, -2.35 | 0.87, 1.16 | 0.98, 1.27 |
| `data_spread_ps` | 0.25 | 0.39 | 0.27 | 0.38 |
| `symbol_errors` of `bits_checked` | 0 of 80 | 0 of 72 | 0 of 72 | 0 of 72 |
| `cmos_setup_ps`, `cmos_hold_ps` | 112.4, 137.3 | 122.6, 123.8 | 116.7, 131.2 | 51.4, 193.6 |
| `trunk_swing_v`, `bench_b_swing_v` | 0.318, 0.317 | 0.274, 0.273 | 0.317, 0.316 | 0.316, 0.316 |
| `trunk_edge_ps`, `bench_b_edge_ps` | 12.83, 13.40 | 16.91, 17.62 | 11.70, 11.85 | 11.75, 11.85 |
| `bench_delay_ps`, `vernier_start_ps` | 26.94, 108.0 | 29.83, 105.5 | 21.04, 115.0 | 21.03, 115.0 |
| `cpu_seconds` | 530 | 441 | 597 | 598 |

The window is nearly the whole 125 ps bit, because the sampler releases its outputs on the 8 GHz trunk and slicer a's data crossings spread by under 0.4 ps. The centre therefore sits half a bit after the sampler's clock-to-Q plus the flip, about 70 ps after the rising 8 GHz edge at tt and 66 ps at ss, where the 4 GHz stages take the data about 4 ps later against their clock crossing.

The fault feeds the chain from the divider's Q pair, which moves every 4 GHz edge by 64.4 ps onto the data crossings of the 4 GHz stages, so the distance reads half a bit and its sign means nothing. The faulted slice still decided all 72 bits right at tt, because its edges sit within a fraction of a picosecond of the window's edge, so the lane's bit count alone would not show this slip. The handoff into the CMOS 1:2 loses its setup to 51.4 ps.

A reduced copy of the deck measured the data and the flip against the sampler's load (run `loadcheck-tt`). It left no stages on slicer a's sampler, one on slicer b's and two on slicer c's, and ran both bench clocks on one vernier of 0.5 ps a period. It was made with the first bench clocks, a replica fed by its source through 5.25 kohm.

| Stages on the sampler output | Data after the rising 8 GHz edge (ps) | 20% to 80% data edge (ps) | Flip between (ps of lead) |
|---|---|---|---|
| 0 | 5.95 to 6.20 | 6.57 | |
| 1 | 6.74 to 7.14 | 7.55 | 0.86 and 1.17 |
| 2 | 7.55 to 7.97 | 8.72 | 0.58 and 1.31 |

## Limits

The bench runs without mismatch, so the timing budget's 2 ps for the divider's and chain's mismatch is not in these figures.

The 72 to 80 bits checked prove no error rate. The window is found from 78 decisions that had a data crossing near them and from slicer a's data crossings in the same run, so a pattern that is not in those 5.8 ns is not in the window.

The flip is known only to the gap between its last old and first new decision, which was 0.3 to 1.2 ps in these runs. The bench fails when that gap exceeds 2 ps.

clk_2g carries no capture registers, so its edges are faster than in the lane, and `cmos_setup_ps` and `cmos_hold_ps` differ from the lane's by the registers' clock load.

Only tt and ss were run on the committed circuits, and tt on the working tree. ff, the crossings and doubled wires have not been run. On the working tree the bench took 597 CPU seconds at tt, near the 10 CPU minutes that it is meant to take.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first deck stopped at `unknown subckt clock_load_bias`. | It included the lane's list of leaves, which does not hold a leaf that the clock path had gained. | Standalone runs include every leaf file in `circuits/`, and sign-off runs the cells that the bench lists. |
| A first sweep of 5 ps a period over a whole bit (run `explore-tt`) left the rising flip between -0.45 and 1.95 ps of lead, wider than 2 ps. | The step was too coarse for the flip's 1 ps. | Step 1 ps a period over 20 ps about the flip, with the second copy 0.5 ps behind the first. |
| At ss the bench clocks' edges were 14.6 ps against the trunk's 16.9 ps, and the bench stopped (log `signoff-ss-first.log`). | The bench replica was fed by its source through 5.25 kohm, while the real replica is fed by the chain's last stage, whose edge slows at ss. | Feed each bench replica from a copy of the chain's last stage at a third of its size, on the chain's own bias. |
| With that stage the vernier at ss put all 38 rising decisions after the flip (log `signoff-ss-second.log`). | The stage adds 12.8 ps to the bench clocks at tt (`head-tt` against `head-tt-final`), and the vernier's place was fixed in source time. | Centre the vernier from a 1 ns calibration run at each corner. |
| A signed centre error would have failed sign-off whenever the clock was early, however close. | Sign-off fails a figure that meets a lone maximum only by being negative. | `centre_error_ps` is the distance, and `centre_error_signed_ps` carries the sign. |
| The tests passed with the window's ends swapped for a fuzzy flip. | `pytest.approx` allows 1e-12 absolute by default, which is a whole picosecond here. | Every comparison in seconds gives its own tolerance. |

The runs `head-tt`, `present-tt` and `fault-tt` were made with the first bench clocks and a fixed vernier, before these fixes. They gave 2.25, 11.10 and 53.48 ps.
