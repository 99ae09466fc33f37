# Model bench

## Design

The model of the slice takes every parameter from transistor runs at the corner it models. `wespa/blocksim.py` makes those runs, five plain ngspice decks with one thread each in one run folder, and hands the model a `BlockResults` (`block_results.json`). `wespa/model_bench.py` runs them and then the model, and prints the model's eyes. Every deck biases from `bias_gen` on a 20 uA reference and takes the leaf cells from `$SIGNOFF_NETLIST` when sign-off runs it.

| Run | Circuit | What the model takes from it |
|---|---|---|
| `levels` | transmitter held at each PAM4 level at DC, `rx_term`, CTLE at code 0 | `outer_eye_ratio` (smaller outer step over the middle step), `outer_level` (half the span of the four levels), `ctle_common_mode` |
| `thresholds` | `offset_dac` and `preamp`, the preamp input about the CTLE's common mode through 255 ohm | `thresholds[s, k]`, each slicer's threshold at every DAC code |
| `transfer` | transmitter's Thevenin source, channel, pads, `rx_term`, CTLE with the 3 fF wires, three preamps and their DACs | `transfer[c, f]` at every CTLE code, on a grid of 10 MHz from 0 Hz to 100 GHz |
| `timing` | 8 GHz source, `clockpath`, three samplers, the middle one behind a preamp and DAC | `clock_delay` and `preamp_delay` |
| `latency` | 8 GHz source, `clockpath`, one whole `slicer` down to its CMOS 1:2 outputs | `latency` |

### Transfer

The transmitter's source is 1 V differential in `.ac`, behind 50 ohm and 150 fF a side, so the transfer is the CTLE output over the open-circuit voltage, as the model's pulse needs. ngspice cannot start `.ac` at 0 Hz, so the grid starts at 10 MHz and `read_transfer` puts the coupled transfer's 0 at 0 Hz. The step is fine because the CTLE's bank capacitors and their 20 kohm pull-downs leave a tail of several nanoseconds at the low codes, which the model's pulse must shed inside the 100 ns window. The pulse spectrum has fallen below 1e-4 of its peak by 100 GHz, and the model pads to 1 ps beyond that. The three DACs sit at the codes whose thresholds lie nearest 2/3, 0 and -2/3 of the settled outer level.

### Settled levels

The four levels are operating points of a floating differential source of -0.8, -0.267, +0.267 and +0.8 V behind 50 ohm a side, so `rx_term` sets the pad common mode as it does behind the coupling capacitors. They are DC figures, which the bank capacitors do not touch, so the code does not matter and `ratio_code` is 0.

### Threshold map

The DAC's output is an operating point at each of the 256 codes. The preamp's balance point, the input at which its output rises through zero, comes from a DC sweep of 0.5 mV steps over 40 mV either side of the DAC's output, at codes 0, 16, ..., 240 and 255. The map is

threshold(k) = dac(k) + e(dac(k)),

where e is the balance point less the DAC output at the swept codes, interpolated linearly in DAC output between them. The three slicers are the same circuit without mismatch, so they share one map. `measure_thresholds` sweeps the balance at the lane's own codes directly, so that the lane can print the model's threshold against the transistors' as `threshold_mismatch_mv`.

### Decision instant and clock delay

The clock runs from `lanedeck.clock_source` through the real `clockpath`, and the 8 GHz trunk carries all three samplers and its 6 fF wires. The middle preamp is fed alternating data, ±100 mV about the CTLE's common mode through 255 ohm with 20 ps edges, and each data edge is placed 1 ps later against the clock than the one before, from 26 ps before the source's crossing to 9 ps after it. Each latch of the sampler's first coupled stage is read while it holds, 44 ps after its trunk crossing (even latch on falling crossings, odd latch on rising ones). A decision takes the new data when the data's crossing at the preamp input came at least the decision delay before the trunk crossing, so the delay is the middle of the gap between the last old and the first new decision, and `preamp_delay` is the mean over both latches. `clock_delay` runs from the source's open-circuit crossing to the trunk's next crossing in the same direction, averaged over both edges.

The lane's 8 GHz source delay for a model phase (seconds after a symbol's launch) is

delay = (START + phase + preamp_delay - clock_delay - EDGE / 2) mod UI,

which `source_delay` returns.

### Latency

The middle slicer's input holds midway between its thresholds at codes 128 and 192. An ideal D flip-flop clocked by clk_2g stands for the logic's code register and steps bit 6 just after a rising clk_2g edge, as training does. `latency` runs from the code pin's crossing to the first rising clk_2g edge at which all eight CMOS 1:2 outputs of the slicer hold the new decision, which is what the first registers capture at that edge. The word before the change must be all old, and every word after the first new one must stay new.

## Running it

| Command | What it does |
|---|---|
| `build/venv/bin/python -m wespa.model_bench --corner ss` | runs the block simulations and the model in `build/runs/model-ss` (or `$SIGNOFF_DIR`, `--folder`), writes `block_results.json` and `slice_table.json`, prints the figures |
| `build/venv/bin/python -m wespa.model_bench --corner tt --table tests/cases/slice_table_tt.json` | also writes the slice table there, which is how the logic bench's table is made |
| `build/venv/bin/python -m wespa.budget --corner ss` | runs the block simulations in `build/runs/budget-ss` and prints the voltage and timing budgets, each figure marked model, schematic or specification; `--results FOLDER` reads a model bench folder instead |
| `build/venv/bin/python -m pytest -q tests/test_blocksim.py` | the readers and measurements against known answers, about 8 s |

The model bench takes the header from `$SIGNOFF_HEADER` and the supply from `$SIGNOFF_VDD` when they are set, and exits non-zero when a run fails, a reader finds a missing, garbled or short result, or the model refuses its results.

| Figure | Meaning |
|---|---|
| `eye_1e12_mv` | smallest of the three eyes at the 1e-12 estimate, 1 mV rms noise and 1 ps rms jitter, at the chosen code and phase |
| `eye_pda_mv` | smallest peak-distortion eye there |
| `eye_same_pattern_mv` | smallest eye on the lane's 127 symbols there |
| `eye_1e12_lower_mv` and the like | each eye of each kind |
| `ctle_code`, `phase_ps`, `peak_phase_ps` | the chosen code and sampling phase after launch, and the pulse peak |
| `source_delay_ps` | the lane's 8 GHz source delay for that phase |
| `clock_delay_ps`, `preamp_delay_ps`, `latency_ns`, `outer_eye_ratio`, `outer_level_mv`, `ctle_common_mode_v` | the block results |
| `cpu_seconds` | CPU time of the whole bench |

## Results

The datasheet's model table gives the bench's figures at ss from the sign-off run that the datasheet is generated from, `preamp_delay_ps`, `clock_delay_ps` and `latency_ns` among them. Take the sampler's decision delay for placing the 8 GHz clock from there. Each lane runs the same block simulations and model at its own corner and places its clock by its own figures.

`tests/cases/slice_table_tt.json` is a slice table that the command in its `source` field wrote from an earlier circuit of the slice. The logic bench keeps it as a fixed case and does not track the present circuit.

## Planted fault

`tests/faults/ctle_degeneration_unit.patch` writes the CTLE's degeneration as 3.6k where 360 ohm is meant. Sign-off applies it to a copy of the tree, runs the model bench at ss there and expects the `model_eye_1e12` row to fail. In run `blocksim-fault-ss`, made on an earlier circuit of the slice, the bench printed `eye_1e12_mv = 1.86` (model) at code 0, far below the 16 mV limit. The transfer at 10 MHz fell from 0.284 to 0.079 at every code (schematic), while the one at 8 GHz moved by under 2% at codes 3 to 7, so those codes overequalize, and the settled levels fell to ±72.0 mV.

## Limits

The three slicers share one threshold map, since no mismatch is simulated here. The trim bench covers mismatch.

The timing deck leaves out the 4 GHz stages, which nothing measured there passes, and the latency deck carries one slicer, so its 8 GHz and 4 GHz trunks carry a third of their loads. The latency is quantized to clk_2g edges, so a few picoseconds of trunk timing do not move it.

The decision instant is measured on alternating ±100 mV data at the middle slicer's threshold. The outer slicers and other swings were not run.

This note gives no figure of its own. Sign-off runs the bench at ss, and each lane runs its block simulations and model at its own corner.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| One `.dc` sweep of the DAC code stopped at code 58 with "trouble with node iref", and a sweep in tenths of a code stopped at 110.8. | Plain Newton never converges on the DAC's stacks of single fins, and the sweep fell back to gmin stepping on a bias loop that then failed. | An operating point of its own at each code, with `.option noopiter` so that each goes straight to gmin stepping (about 0.2 s a code against 0.25 s). |
| The model refused the first transfer: the pulse still exceeded 1e-5 of its peak 2.5 ns from it in a 5 ns window (200 MHz steps to 500 GHz). | The bank capacitors' 20 kohm pull-downs leave a tail of several nanoseconds. With 20 MHz steps code 0 still reached 15 ns from its peak at tt against the 20 ns allowed, and ss stretches the time constants by 32%. | 10 MHz steps to 100 GHz, where the pulse spectrum has died out. |
| A transient staircase of 375 ps holds, as in the CTLE bench, gave an outer eye ratio of 0.9508 at tt and 0.9052 at ss (first runs of `blocksim-dev-tt` and `blocksim-model-ss`, since overwritten, schematic), against 0.9555 and 0.9124 settled. | The same pull-down tail drifted each level through its hold. | Hold each level at DC. |
| The latency deck's operating point came out NaN. | Source stepping failed once the code register's XSPICE bridges were in the deck. | `.option rshunt=1e9`, which lets source stepping finish. |
| The lane at ss_cold stopped on the latency deck's operating point, with the CMOS 1:2 stages at NaN (`lane-ss_cold`, first run). | Plain Newton diverged there, and neither gmin nor source stepping recovered from it. | `.option noopiter`, as the threshold deck has, which goes straight to gmin stepping. The lane's note lists what else was tried. |
| The lane at ff_high_rc stopped on the timing deck's operating point, with "trouble with node iref" (`lane-ff_high_rc`, first run). | The deck converged at the middle code 127 and not at 128, as the whole lane did at ff on the logic's codes. | Hold the code at 127 through the operating point and step it to 128 at 0.2 ns, before the first data edge at 0.41 ns. |
| The clock delay reader stopped with "the 8 GHz trunk stops toggling". | The run ends before the trunk answers the source's last edge. | Leave out the source crossings of the last half period. |
| The first fault, 360k for 360 ohm, made the model refuse the results, not print a small eye. | The differential path then passes only through the bank capacitors and their pull-downs, whose tail never settles in the window. | The planted slip is 3.6k, which leaves the model a pulse to build and fails the row on its figure. |
