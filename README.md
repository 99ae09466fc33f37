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

The lane figures come from the schematic, that is pre-layout ngspice on the ASAP7 models, in the lane runs `lane-tt`, `lane-ss` and `lane-ff` (`make lane CORNER=...`, folders under `build/runs`). Each lane ran its four steps at its corner: block simulations, the model built on them, the logic's bring-up on the model in Icarus, and the transistor lane at the codes that the logic found. The model figures come from the model built on that corner's block simulations, in the same runs. The ff eyes at 1e-12 and by peak distortion come from the model bench run `model-ff` (`make model CORNER=ff`). None comes from an extracted layout, since nothing analog is drawn on this kit. The same benches run in `signoff run` at every corner.

| Figure | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Symbol errors after the demux, 127 symbols (254 bits) | schematic | 0 | 0 | 0 | 0 |
| Preamble errors, last 16 preamble symbols | schematic | | 0 | 0 | 0 |
| Smallest vertical eye at the preamp inputs (mVppd) | schematic | 40 at ss | 103.4 | 110.2 | 99.1 |
| Smallest eye width there (UI) | schematic | 0.3 at ss | 0.719 | 0.688 | 0.734 |
| Same eye from the model, same 127 symbols, codes and phase (mVppd) | model | | 102.9 | 107.4 | 99.2 |
| Model against transistors on that eye (%) | model, schematic | 20 | 0.45 | 2.49 | 0.07 |
| Supply current over the compared window (mA) | schematic | | 18.31 | 14.99 | 22.61 |
| Energy from pads to the CMOS 1:2 outputs (pJ/bit) | schematic | 1.5 at tt | 0.401 | 0.311 | 0.519 |
| CMOS 1:2 input setup and hold to clk_2g (ps) | schematic | 60 planned | 116, 133 | 128, 118 | 109, 139 |
| CTLE code found by the logic on the model | model | | 2 | 2 | 3 |
| Threshold codes found by the logic, upper, middle, lower | model | | 164, 127, 90 | 166, 127, 89 | 162, 127, 92 |
| Thresholds on transistors at those codes (mV) | schematic | | 126.7, -1.8, -130.2 | 133.0, -1.7, -133.0 | 120.3, -1.8, -123.8 |
| Model's threshold less the transistors' at those codes, worst (mV) | model, schematic | | 0.00 | 0.02 | 0.00 |
| Sampling phase chosen by the model, after each symbol's launch (ps) | model | | 449.4 | 443.4 | 450.5 |
| Smallest eye at a 1e-12 symbol error estimate (mVppd) | model | 16 at ss | 68.3 | 72.7 | 64.9 |
| Smallest peak-distortion eye (mVppd) | model | | 68.3 | 75.2 | 64.8 |

The model's eyes at 1e-12 are estimates. They assume 1 mV rms of input-referred noise, 1 ps rms of random jitter on the sampling instant, independent and equally likely PAM4 symbols, and a slice that is linear apart from the CTLE's measured compression of the outer levels. The lane is 127 symbols of noiseless transient simulation, and ngspice's devices make no noise in a transient, so zero errors in 254 bits bounds the bit error rate only below about 1.2e-2 at 95% confidence. It shows no low error rate.

The slice holds 1,560 FinFETs, plus the 24 capture registers on their own supply. Each lane took 1,486 to 1,911 CPU seconds on one thread, of which its preparation (steps 1 to 3) took 244 to 331 s and the 13.4 ns transient the rest. The lane starts from threshold codes of 127 that step to the logic's before the first symbol, because ngspice finds no operating point at some of the logic's codes, as `doc/notes/lane.md` explains. The logic's bring-up on the model takes 42,176 to 49,984 clk_2g cycles and about 15 CPU seconds in Icarus.

The repairs of the first lane cost 0.4 mA at tt: the 4 GHz coupled latches hold with as much current as they read, which keeps every bit at ss, and clk_2g comes from the inverted I phase of the divider, which centres the CMOS handoff. The first lane drew 17.9 mA (0.392 pJ/bit) at tt and made 34 symbol errors at ss.

`signoff/pending` lists every figure that is not met yet and every part of the specification that is not built yet, each with its reason. The stretch row `eye_wires2x` runs the lane once more at ss with every wire load doubled. Read it together with that lane's symbol errors, because the eye at the preamp inputs barely moves with the wires while the 4 GHz stages can lose bits. In the sign-off run of this version (schematic, `build/signoff/wespa/spec/lane/ss_wirescale_2.0`) that lane made no symbol error, its smallest eye was 110.1 mV, and the CMOS handoff kept 142.6 ps of setup and 103.5 ps of hold. The coupled-latch and clock benches with doubled wires are not built yet.

## Using it

You need the `signoff` command, which is the project's sign-off tool and is installed on the design machines, together with ngspice 45, the ASAP7 models under `$PDK_ROOT`, Icarus Verilog 13 and Python 3.11. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane CORNER=ss` | Runs the whole lane at one corner (tt by default) and prints symbol errors after the demux, eye height and width, supply current, the model's eye and its error, and the codes |
| `make model CORNER=ss` | Runs the block simulations and the model, and prints the eyes at 1e-12 and by peak distortion |
| `make budget CORNER=ss` | Prints the peak-distortion voltage budget and the timing budget line by line, each figure marked model, schematic or specification |
| `make clock CORNER=ss` | Runs the clock bench, which measures the 4 GHz clock against the centre of the 1:2 data on the whole clock path |
| `make crossings` | Runs each block's shortest bench and the clock bench at the four crossings and writes `doc/crossings.md` |
| `make wires2x` | Runs the lane, the coupled-latch bench and the clock bench at ss with the estimated and with doubled wire loads and writes the moves to `doc/wires2x.md` |
| `make logic` | Runs the logic bench: cocotb cases around the model and the Icarus reset test |
| `make slice-table` | Regenerates `tests/cases/slice_table_tt.json`, the model's table at tt that the logic bench trains on |
| `make test` | Runs the unit tests and then `signoff run signoff/wespa.toml`, which is what CI runs |

The commands build a Python virtual environment in `build/venv` with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb on first use. A whole `.ci/run` in a fresh clone with an empty HOME took 2,183 s (36 minutes) on 8 cores, with the four lanes running side by side, and ended SIGNOFF OPEN.

## The lane bench

`wespa/lane.py` is the lane bench, and it runs four steps at its corner, each from that corner's own transistors.

1. Block simulations (`wespa/blocksim.py`): the `.ac` transfer from the transmitter's source through channel, pads, termination and CTLE with the three preamps as its load at every CTLE code, the CTLE's compression of the outer levels, each slicer's threshold against DAC code, the clock buffer's and preamp's delays and the latency from a code change to the first registers.
2. The model (`wespa/model.py`): the pulse response by inverse FFT, the eyes at every CTLE code and sampling phase, and the code and phase with the widest smallest eye at 1e-12. It hands training a slice table at that phase.
3. Training (`wespa/training.py`): the RTL runs its whole bring-up in Icarus under cocotb with the model in place of the slice, with seeded noise of 1 mV rms and jitter of 1 ps rms, and with each new code taking effect after the slice's latency. The bench writes a common-mode wait of 2 us through the register port.
4. The transistor lane at the logic's codes, with its 8 GHz phase set from the model's sampling phase and the measured delays.

The PAM4 transmitter in the bench launches 800 mVppd into a matched load, 50 ohm a side with 15 ps edges and a 150 fF pad, through the project's own channel model (`benches/channel.sp`, generated by `wespa/channel.py`, 6.0 dB at 8 GHz) and 100 nF coupling capacitors. It holds zero differential through the operating point, then sends 32 symbols of preamble and the 127 compared symbols, two PRBS7 periods taken two bits a symbol and Gray coded. The 8 GHz clock comes through 50 ohm a side with 15 ps edges.

The logic's first registers are the kit's DFFHQNx1, each followed by an INVx1, on a supply of their own. The captured bits go through the d2g map (`wespa/d2g_table.py`, traced from the netlist by `wespa/d2gmap.py`), are aligned once by correlation, and all 127 symbols are compared with those sent.

The eye is measured on the CTLE output at the lane's own sampling instants, the 8 GHz crossings less the preamp delay. Each of the three eyes is the lowest sample of the upper level less the highest sample of the lower level, and the width is the span of phase in which that opening stays positive. The model's eye on the same 127 symbols at the same codes and phase gives `model_error_pct`, and a DC sweep at the logic's codes gives `threshold_mismatch_mv`. `doc/eye_tt.png` and `doc/eye_ss.png` show the CTLE output of `lane-tt` and `lane-ss` folded about the sampling instants.

## The model and the logic

The model reads like its equations and is described in `doc/notes/model.md`, and its block simulations and bench in `doc/notes/model_bench.md`. It also reads a channel from a Touchstone file (`python -m wespa.model RESULTS.json --touchstone FILE`), so that you can try a channel of your own in place of the project's.

The logic bench (`wespa/logic_bench.py`, `doc/notes/logic.md`) runs 14 cases in run `logic`, closed around the model's table at tt: nominal training, reset codes outside the eyes, three-sigma slicer offsets, a closed eye that ends in fail with its flag, a railed DAC that ends in fail with its flag, register writes and reads in both enable phases, the settling wait, both divider start states, the slice's latency, rotated streams, a dead slice and the reset test. It ended with no failure and no unknown output after reset. `tests/cases/slice_table_tt.json` is generated by `make slice-table` from the model bench at tt (run `blocksim-model-tt`), and its `source` field names that command.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | leaf subcircuits and the levels `demux12_cml`, `slicer`, `clockpath`, `wespa_rx`; `behavioural/` holds reference views with the same ports |
| `benches/` | plain ngspice block benches and the generated channel |
| `rtl/` | the logic, one module a file |
| `wespa/` | lane bench, block simulations, model, training harness, logic bench, budget, measurements, decoding, PAM4 pattern, d2g map, channel model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, cocotb cases in `tests/logic/`, planted faults in `tests/faults/` and generated test inputs in `tests/cases/` |
| `doc/` | design review, block notes, datasheet and plots |
