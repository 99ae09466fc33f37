# wespa

wespa is a 32 Gb/s PAM4 receiver slice at 16 GBd for the host link of an accelerator SoC, designed at transistor level on the ASAP7 0.7 V FinFET predictive models. It takes the pad pair, equalizes with one CTLE stage, slices with three preamps and threshold DACs, samples and deserializes with coupled-latch CML 1:2 stages, converts to CMOS, and hands 24 bits at 2 Gb/s and clk_2g to the logic. The logic finishes the last 1:2 stage and the Gray decode into a 32-bit word at 1 GHz, and trains the slice itself: it searches the CTLE code and each slicer's threshold by counting PRBS7 errors.

The sampler and the first CML 1:2 stage are built from coupled latches: two latches on opposite clock phases share one read and one hold current source, and each latch drives an inserted buffer. A clock-to-Q replica at the end of the 4 GHz chain centres that clock on the sampler's data.

This is a pre-layout design. Circuits are hand-written ngspice subcircuits in `circuits/`, with the reason for each device size beside it. The logic is SystemVerilog in `rtl/`. Nothing analog is drawn on this kit.

## Block diagram

```
padp/padn -> rx_term -> ctle -+-> preamp + offset_dac (upper)  -> sampler 1:2 @8G -+-> demux 1:2 @4G -> 2 x cml2cmos -> 2 x demux12_cmos @2G -> d2g
                              +-> preamp + offset_dac (middle) -> ...               +-> demux 1:2 @4G -> ...
                              +-> preamp + offset_dac (lower)  -> ...
ckp/ckn -> ckbuf_cml (8 GHz) -+-> clock of the three samplers
                              +-> div2_cml -> I -> min buffer -> chain x2, x4, x6 -> cq_replica -> 4 GHz clock of the six 1:2 stages
                                          -> I inverted -> min buffer -> cml2cmos -> div2_cmos -> clk_2g
iref -> bias_gen -> ncml (replica-held I x R) and nbias (iref mirror)
d2g + clk_2g -> wespa_logic (last 1:2, Gray decode, PRBS7 checker, searches, bring-up, registers) -> word at 1 GHz
```

`circuits/README.md` gives the block conventions, ports and signal levels, and `doc/notes/logic.md` the logic's ports and registers.

## Results

Every figure comes from the schematic, that is pre-layout ngspice on the ASAP7 models, or from the model built on that corner's block simulations. None comes from an extracted layout, since nothing analog is drawn on this kit. Each lane ran its four steps at its corner: block simulations, the model built on them, the logic's bring-up on the model in Icarus, and the transistor lane at the codes that the logic found. The lane figures come from the sign-off run of the clean-clone CI of commit b8c94b7, in its folders `spec/lane/tt`, `spec/lane/ss` and `spec/lane/ff` (`make lane CORNER=...` runs the same bench). The eyes at 1e-12 and by peak distortion come from the model bench runs `model-tt`, `model-ss` and `model-ff` (`make model CORNER=...`), and the clock's centre from the clock bench runs `clock-tt`, `clock-ss` and `clock-ff` (`make clock CORNER=...`). The threshold error after trim comes from the trim bench runs `trim-tt`, `trim-ss` and `trim-ff` (`make trim CORNER=...`), whose thresholds are schematic operating points and ramps with mismatch and whose eyes are the model's. The same benches run in `signoff run` at every corner.

| Figure | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Symbol errors after the demux, 127 symbols (254 bits) | schematic | 0 | 0 | 0 | 0 |
| Preamble errors, last 16 preamble symbols | schematic | | 0 | 0 | 0 |
| Smallest vertical eye at the preamp inputs (mVppd) | schematic | 40 at ss | 83.0 | 88.7 | 80.9 |
| Smallest eye width there (UI) | schematic | 0.3 at ss | 0.750 | 0.703 | 0.734 |
| Same eye from the model, same 127 symbols, codes and phase (mVppd) | model | | 83.1 | 86.5 | 81.0 |
| Model against transistors on that eye (%) | model, schematic | 20 | 0.04 | 2.47 | 0.09 |
| Supply current over the compared window (mA) | schematic | | 23.60 | 20.15 | 28.19 |
| Energy from pads to the CMOS 1:2 outputs (pJ/bit) | schematic | 1.5 at tt | 0.516 | 0.419 | 0.647 |
| CMOS 1:2 input setup and hold to clk_2g (ps) | schematic | 60 planned | 100, 147 | 114, 135 | 91, 154 |
| CTLE code found by the logic on the model | model | | 2 | 2 | 3 |
| Threshold codes found by the logic, upper, middle, lower | model | | 166, 128, 88 | 168, 128, 86 | 165, 128, 89 |
| Thresholds on transistors at those codes (mV) | schematic | | 104.0, 1.3, -106.7 | 109.4, 1.3, -112.1 | 101.4, 1.3, -104.1 |
| Model's threshold less the transistors' at those codes, worst (mV) | model, schematic | | 0.00 | 0.00 | 0.00 |
| Sampling phase chosen by the model, after each symbol's launch (ps) | model | | 450.5 | 437.4 | 449.6 |
| Smallest eye at a 1e-12 symbol error estimate (mVppd) | model | 16 at ss | 53.4 | 56.1 | 50.4 |
| Smallest peak-distortion eye (mVppd) | model | | 54.9 | 60.7 | 51.8 |
| 4 GHz clock from the centre of the 1:2 data, signed, late positive (ps) | schematic | 15 | +0.15 | +0.97 | +1.06 |
| Error-free window of the 1:2 data on the clock bench (ps) | schematic | | 123.6 | 123.6 | 123.9 |
| Threshold error after trim, worst of three slicers over mismatch seeds 1 to 10 and 63 (mV) | schematic, model's eye | 8 | 3.66 | 4.38 | 2.68 |

The model's eyes at 1e-12 are estimates. They assume 1 mV rms of input-referred noise, 1 ps rms of random jitter on the sampling instant, independent and equally likely PAM4 symbols, and a slice that is linear apart from the CTLE's measured compression of the outer levels. The lane is 127 symbols of noiseless transient simulation, and ngspice's devices make no noise in a transient, so zero errors in 254 bits bounds the bit error rate only below about 1.2e-2 at 95% confidence. It shows no low error rate.

The slice holds 1,663 FinFETs, plus the 24 capture registers on their own supply. In the sign-off run of the clean-clone CI of commit b8c94b7, each lane took 569 to 601 CPU seconds on one thread with the machine fully loaded, of which its preparation (steps 1 to 3) took 127 to 140 s and the 13.44 ns transient the rest. The transient's time step is bounded at 2 ps, and at 1 ps in a second run when ngspice's time step collapses on 2 ps, which only the lane at ff_high_rc has needed. The lane starts from threshold codes of 127 that step to the logic's before the first symbol, because ngspice finds no operating point at some of the logic's codes, as `doc/notes/lane.md` explains. The logic's bring-up on the model took 48,768 to 55,488 clk_2g cycles in those lanes, with noise and jitter, and 48,192 cycles and about 7 CPU seconds in Icarus on the tt table alone (run `logic-training-tt`).

At tt the lane draws 23.60 mA, of which the three threshold DACs take 4.3 mA. Their cells buy matching with current, as the next paragraph explains. The clock path's loads that hold their swing on `nbias`, the coupled latches and replica sized for `ss_low_rc`, and the CTLE's tails at a fifth of the `ncml` density hold the headroom at the crossings.

The threshold error after trim meets its 8 mV at tt, ss and ff over mismatch seeds 1 to 10 and 63, in the trim bench runs and in the sign-off run alike, and no search raised a flag. Each threshold DAC is binary, with every cell a stack of eight devices in series at 5.6 uA a LSB, so that its mid-scale carry, which the middle slicer's window always holds, stays monotonic under the specified mismatch. The largest step error inside a searched window is 0.71, 0.63 and 0.79 LSB, so the plan's 0.5 LSB stands in `signoff/pending`. `doc/notes/offset_dac.md` gives the cells and their attempts. In the sign-off run the trim bench took 308 to 388 CPU seconds a corner for its eleven seeds.

`signoff/pending` lists every figure that is not met yet and every part of the specification that is not built yet, each with its reason.

The stretch row `eye_wires2x` runs the lane once more at ss with every wire load doubled, which is the one layout step on this kit. Read it together with that lane's symbol errors, because the eye at the preamp inputs barely moves with the wires while the 4 GHz stages can lose bits. `make wires2x` runs the lane, the coupled-latch bench and the clock bench at ss with the estimated and with doubled wires, all on the schematic in `build/runs/wires2x`, and writes the moves to `doc/wires2x.md`.

| Margin at ss | Wires x1 | Wires x2 |
|---|---|---|
| Lane symbol errors, of 127 | 0 | 0 |
| Lane smallest eye at the preamp inputs (mVppd) | 88.7 | 89.9 |
| Lane CMOS 1:2 setup and hold (ps) | 114, 135 | 129, 120 |
| Coupled-latch bench errors, large and small input | 0, 0 | 0, 0 |
| Worst held level of a holding latch (V) | 0.2535 | 0.2536 |
| 4 GHz clock from the centre of the 1:2 data, signed (ps) | +0.97 | +3.46 |
| Clock bench CMOS 1:2 setup and hold (ps) | 108, 140 | 121, 127 |

With doubled wires the lane still makes no error, and the 4 GHz clock moves 2.5 ps later against the centre.

The specification's ranges allow four crossings beyond the three corners: `ss_cold` (ss, 0.665 V, -40 degC, passives x1.15), `ff_hot_low` (ff, 0.665 V, 105 degC, x0.85), `ss_low_rc` (ss, 0.665 V, 105 degC, x0.85) and `ff_high_rc` (ff, 0.735 V, -40 degC, x1.15). `make crossings` runs each block's shortest bench and the clock bench once at each of them on the schematic, in `build/runs/crossings/BENCH-CROSSING`, and writes every figure to `doc/crossings.md`. The sign-off run holds the crossing rows of the project's own at ss_low_rc and ss_cold.

| Figure | Bench | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| Error of the ncml unit (%) | `bias_gen` | 3 | 0.93 | 0.48 | 7.04, missed | 0.73 |
| CTLE saturation margin over the PAM4 levels (mV) | `ctle` | 20 | 27.6 | 27.2 | 47.8 | 63.6 |
| Preamp and DAC saturation margin over the thresholds (mV) | `preamp` | 20 | 72.9 | 24.8 | 44.0 | not run, see below |
| DAC common mode from the CTLE's (mV) | `offset_dac` | 30 | 27.2 | 3.5 | 36.4, missed | 9.9 |
| Coupled-latch bench errors, large and small input | `demux12_cml` | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Sampler, 4 GHz stage and replica saturation margin (mV) | `demux12_cml` | 20 | 68.1 | 56.9 | 30.4 | 114.6 |
| Smallest clock swing into a coupled latch or the divider (VDD) | `clockchain` | 0.47 | 0.555 | 0.490 | 0.491 | 0.512 |
| Slowest 20% to 80% edge of those clocks (ps) | `clockchain` | 15 | 12.2 | 14.6 | 13.7 | 13.4 |
| 4 GHz clock from the centre of the 1:2 data, signed (ps) | `clock` | 15 | -0.44 | -2.19 | +2.06 | -1.93 |
| Preamp gain at 8 GHz with a ±250 mV threshold (dB) | `preamp` | 6 at tt, ss, ff | 15.6 | 7.00 | 4.21, under 6 | not run, see below |
| Lane symbol errors, of 127 | lane | 0 | 0 | 0 | 0 | 0 |
| Lane smallest eye at the preamp inputs (mVppd) | lane | | 90.9 | 74.7 | 74.4 | 94.9 |
| Model against transistors on that eye (%) | lane, model | 20 | 3.35 | 0.48 | 1.59 | 2.64 |
| CMOS 1:2 setup and hold on the real converter and divider (ps) | `cmos_stage` | | 115, 134 | 102, 143 | 123, 125 | 87, 156 |

The lanes at the crossings ran outside CI, with `make lane CORNER=...` in `build/runs/lane-CROSSING`, and the lane's note gives their codes. The lane at ff_high_rc ran its transient twice, because ngspice's time step collapsed on the 2 ps bound, and its figures come from the second run on 1 ps.

Two rows stay unmet at ss_low_rc and stand in `signoff/pending` with their attempts: `bias_gen` misses its unit, and the DAC's common mode sits 36.4 mV from the CTLE's. The preamp's gain there is below the 6 dB that its rows ask at tt, ss and ff, which `signoff/pending` also lists, while the lane at ss_low_rc makes no error. The preamp bench finds no operating point at ff_high_rc, so the preamp's figures there are missing, and that gap stands in `signoff/pending` too. The CTLE and DAC benches, which load their blocks with the same preamp, ran there.

## Using it

You need the `signoff` command, which is the project's sign-off tool and is installed on the design machines, together with ngspice 45, the ASAP7 models under `$PDK_ROOT`, Icarus Verilog 13, Python 3.11, and for the logic's layout OpenROAD, Yosys, the OpenROAD flow scripts in `$FLOW_HOME` and klayout's Python module in `$PYTHON_EXE`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane CORNER=ss` | Runs the whole lane at one corner (tt by default) and prints symbol errors after the demux, eye height and width, supply current, the model's eye and its error, and the codes |
| `make model CORNER=ss` | Runs the block simulations and the model, and prints the eyes at 1e-12 and by peak distortion |
| `make budget CORNER=ss` | Prints the peak-distortion voltage budget and the timing budget line by line, each figure marked model, schematic or specification |
| `make clock CORNER=ss` | Runs the clock bench, which measures the 4 GHz clock against the centre of the 1:2 data on the whole clock path |
| `make trim CORNER=ss` | Runs the trim bench over mismatch seeds 1 to 10 and 63 and prints the threshold error after the logic's search, the DAC's span, step and DNL, and the offsets |
| `make crossings` | Runs each block's shortest bench and the clock bench at the four crossings and writes `doc/crossings.md` |
| `make wires2x` | Runs the lane, the coupled-latch bench and the clock bench at ss with the estimated and with doubled wire loads and writes the moves to `doc/wires2x.md` |
| `make logic` | Runs the logic bench: cocotb cases around the model and the Icarus reset test |
| `make flow` | Runs the logic through the kit's OpenROAD flow to a routed layout in `build/runs/flow` and prints its slack at both corners, route violations, derate and clock period |
| `make datasheet RUN=build/signoff/wespa` | Writes `doc/datasheet.md` and its plots from one sign-off run folder, and stops naming every bench folder, figure or file that the run lacks |
| `make slice-table CORNER=ss` | Regenerates `tests/cases/slice_table_ss.json` (tt by default), a model's table that the logic bench trains on |
| `make test` | Runs the unit tests and then `signoff run signoff/wespa.toml`, which is what CI runs |

The commands build a Python virtual environment in `build/venv` with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb on first use. A whole `.ci/run` of commit b8c94b7 in a fresh clone with an empty HOME, with a copy of the locked limits beside it, took 1,426 s (24 minutes) on 8 cores and ended SIGNOFF OPEN. Installing packages, building the virtual environment and the 473 unit tests took 89 s, the spec rows 926 s, with the four lanes side by side at 569 to 601 CPU s each and the flow at 490 s of wall time, and the four faults 411 s. Runs of the earlier commits 60b0fc2 and 93b724e on the same machine took 1,180 and 1,856 s, with their lanes on the same decks at 481 to 535 CPU s in one and 855 to 906 CPU s in the other, so the machine's speed varies between runs for a cause that was not traced. Plan on about 35 minutes, since these lanes took about 12% more CPU than those of 60b0fc2.

## The lane bench

`wespa/lane.py` is the lane bench, and it runs four steps at its corner, each from that corner's own transistors.

1. Block simulations (`wespa/blocksim.py`): the `.ac` transfer from the transmitter's source through channel, pads, termination and CTLE with the three preamps as its load at every CTLE code, the CTLE's compression of the outer levels, each slicer's threshold against DAC code, the clock buffer's and preamp's delays and the latency from a code change to the first registers.
2. The model (`wespa/model.py`): the pulse response by inverse FFT, the eyes at every CTLE code and sampling phase, and the code and phase with the widest smallest eye at 1e-12. It hands training a slice table at that phase.
3. Training (`wespa/training.py`): the RTL runs its whole bring-up in Icarus under cocotb with the model in place of the slice, with seeded noise of 1 mV rms and jitter of 1 ps rms, and with each new code taking effect after the slice's latency. The bench writes a common-mode wait of 2 us through the register port.
4. The transistor lane at the logic's codes. Its 8 GHz clock is placed so that the trunk crosses at the model's sampling phase at the CTLE output plus the sampler's decision delay, `preamp_delay_ps`, which is how far a data edge at the preamp input must come before the trunk crossing and comes from the vernier of the timing deck. A clock placed later, by the delay that correlates the preamp's output with its input, fails bring-up at ss_cold, because the preamp's overshoot after the largest steps leaves the outer slicers' windows at the sampler too narrow for the threshold search.

The PAM4 transmitter in the bench launches 800 mVppd into a matched load, 50 ohm a side with 15 ps edges and a 150 fF pad, through the project's own channel model (`benches/channel.sp`, generated by `wespa/channel.py`, 6.0 dB at 8 GHz) and 100 nF coupling capacitors. It holds zero differential through the operating point, then sends 32 symbols of preamble and the 127 compared symbols, two PRBS7 periods taken two bits a symbol and Gray coded. The 8 GHz clock comes through 50 ohm a side with 15 ps edges.

The logic's first registers are the kit's DFFHQNx1, each followed by an INVx1, on a supply of their own. The captured bits go through the d2g map (`wespa/d2g_table.py`, traced from the netlist by `wespa/d2gmap.py`), are aligned once by correlation, and all 127 symbols are compared with those sent.

The eye is measured on the CTLE output at the lane's own sampling instants, the 8 GHz crossings less the sampler's decision delay. Each of the three eyes is the lowest sample of the upper level less the highest sample of the lower level, and the width is the span of phase in which that opening stays positive. The model's eye on the same 127 symbols at the same codes and phase gives `model_error_pct`, and a DC sweep at the logic's codes gives `threshold_mismatch_mv`. `doc/eye_tt.png` and `doc/eye_ss.png` show the CTLE output of `lane-tt` and `wires2x/lane-ss-wires1x` folded about the sampling instants. Each lane also writes `eye_traces.csv` into its folder, the CTLE output at 2.5 ps steps over one UI either side of each of its sampling instants, from which the datasheet draws its eyes.

## The model and the logic

The model reads like its equations and is described in `doc/notes/model.md`, and its block simulations and bench in `doc/notes/model_bench.md`. It also reads a channel from a Touchstone file (`python -m wespa.model RESULTS.json --touchstone FILE`), so that you can try a channel of your own in place of the project's.

The logic bench (`wespa/logic_bench.py`, `doc/notes/logic.md`) runs 31 cases in run `logic`, closed around the model's tables at tt and ss: nominal training, reset codes outside the eyes, three-sigma offsets on every slicer, on the middle alone and opposite on an outer and the middle slicer, a DAC that falls at an eye edge, the ss table whose lowest CTLE code closes the middle eye, each slicer's flags for no error-free code, a railed and a narrow window, the minimum span, the lock-failed path, a restart and a time-out in each search state against an undisturbed run, register writes and reads in both enable phases, the settling wait, a dwell of 0, both divider start states, the slice's latency, rotated streams, a dead slice and the reset test. It ended with no failure and no unknown output after reset in 243 CPU seconds. `tests/cases/slice_table_tt.json` and `tests/cases/slice_table_ss.json` are generated by `make slice-table` from the model bench (runs `blocksim-model-tt` and `model-table-ss`), and each table's `source` field names its command.

## The logic's layout

`flow/run.py` takes every file in `rtl/` through the kit's stock OpenROAD flow scripts for asap7, routed, with synthesis at the slow corner, repair and timing at the slow and fast corners, a 5% derate early and late and `clk_2g` at 500 ps. `doc/notes/flow.md` gives its settings, constraints, floorplan and pins. Run it with `make flow`, or under signoff as the bench `flow`. It prints progress, then these figures from the flow's own reports, and exits non-zero with no figure when a step fails or a report is missing or cannot be read.

| Figure | What it is |
|---|---|
| `setup_slack_slow_ps`, `hold_slack_slow_ps`, `setup_slack_fast_ps`, `hold_slack_fast_ps` | worst slack at each corner after routing, on the flow's extracted wires |
| `route_violations` | violations left by the detailed router |
| `derate_pct` | smaller of the early and late derate on cells and nets in the final SDC |
| `clock_period_ps` | period of `clk_2g` as constrained |
| `cell_count`, `core_area_um2` | logic cells and core area of the routed block |
| `flops` | registers of the routed netlist |
| `capture_cell_mismatches` | registers driven from `d2g` that are not the DFFHQNx1 that the lane measures, a row of the project's own (`capture_cell`) |
| `multicycle_registers` | registers of the 1 GHz part, whose paths among themselves have two cycles |
| `wall_s`, `cpu_s` | wall and CPU time of the run |

The 1 GHz part of the logic loads on an enable that is high every other `clk_2g` cycle, and the flow gives the paths among its 502 registers two cycles and every other path one. The data path has no reset, so the capture registers map to DFFHQNx1. Run alone with 4 threads (run `build/runs/flow`), the flow met every row with 3.68 ps of setup and 34.52 ps of hold slack at the slow corner, 202.17 ps of setup and 14.46 ps of hold slack at the fast corner, no route violation and no capture register off DFFHQNx1, with 753 registers and 4,982 cells in a core of 1,629 um2, in 528 s of wall time and 1,313 s of CPU. `doc/routed_logic.png` shows the routing of that run, M2 to M7. The layout fault `tests/faults/flow_dont_use_override.patch` adds to the list of cells kept out of use where the platform replaces that list, so the capture registers map to DFFHQx4, and the sign-off run reruns the flow on it, which must fail `capture_cell` (24 mismatches in run `build/runs/flow-fault-dont-use`).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | leaf subcircuits and the levels `demux12_cml`, `slicer`, `clockpath`, `wespa_rx`; `behavioural/` holds reference views with the same ports |
| `benches/` | plain ngspice block benches and the generated channel |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's OpenROAD flow script, its configuration, constraints, pin placement and report hooks |
| `wespa/` | lane bench, block simulations, model, training harness, logic bench, budget, measurements, decoding, PAM4 pattern, d2g map, channel model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, cocotb cases in `tests/logic/`, planted faults in `tests/faults/` and generated test inputs in `tests/cases/` |
| `doc/` | design review, block notes, datasheet and plots |
