# wespa

wespa is a 32 Gb/s PAM4 receiver slice at 16 GBd for the host link of an accelerator SoC, designed at transistor level on the ASAP7 0.7 V FinFET predictive models. It takes the pad pair, equalizes with one CTLE stage, slices with three preamps and threshold DACs, samples and deserializes with coupled-latch CML 1:2 stages, converts to CMOS, and hands 24 bits at 2 Gb/s and clk_2g to the logic, which finishes the last 1:2 stage and the Gray decode into a 32-bit word at 1 GHz.

The sampler and the first CML 1:2 stage are built from coupled latches: two latches on opposite clock phases share one read and one hold current source, and each latch drives an inserted buffer. A clock-to-Q replica at the end of the 4 GHz chain centres that clock on the sampler's data.

This is a pre-layout design. Circuits are hand-written ngspice subcircuits in `circuits/`, with the reason for each device size beside it. Nothing analog is drawn on this kit.

## Block diagram

```
padp/padn -> rx_term -> ctle -+-> preamp + offset_dac (upper)  -> sampler 1:2 @8G -+-> demux 1:2 @4G -> 2 x cml2cmos -> 2 x demux12_cmos @2G -> d2g
                              +-> preamp + offset_dac (middle) -> ...               +-> demux 1:2 @4G -> ...
                              +-> preamp + offset_dac (lower)  -> ...
ckp/ckn -> ckbuf_cml (8 GHz) -+-> clock of the three samplers
                              +-> div2_cml -> I -> min buffer -> chain x2, x4, x8 -> cq_replica -> 4 GHz clock of the six 1:2 stages
                                          -> Q inverted -> min buffer -> cml2cmos -> div2_cmos -> clk_2g
iref -> bias_gen -> ncml (replica-held I x R) and nbias (iref mirror)
```

`circuits/README.md` gives the block conventions, ports and signal levels.

## Results

Every figure below comes from the schematic, that is pre-layout ngspice on the ASAP7 models, in the lane bench runs `lane-tt`, `lane-ss` and `lane-ff` (`make lane CORNER=...`). The same bench runs in `signoff run` at those corners. None comes from the model, which is not built yet, or from an extracted layout, since nothing analog is drawn on this kit.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Symbol errors after the demux, 127 symbols (254 bits) | 0 | 0 | 34 (unmet, pending) | 0 |
| Preamble errors, last 16 preamble symbols | | 0 | 3 | 0 |
| Smallest vertical eye at the preamp inputs (mVppd) | 40 at ss | 110.4 | 109.1 | 107.9 |
| Smallest eye width there (UI) | 0.3 at ss | 0.656 | 0.688 | 0.625 |
| Supply current over the compared window (mA) | | 17.9 | 14.7 | 22.1 |
| Energy from pads to the CMOS 1:2 outputs (pJ/bit) | 1.5 at tt | 0.392 | 0.306 | 0.507 |
| Differential offset at the pads before the preamble (mV) | | 0.000 | 0.000 | 0.000 |
| CMOS 1:2 input setup and hold to clk_2g (ps) | 60 planned | 180, 70 | 34, 94 | 172, 76 |
| CTLE code found by the front-end run | | 3 | 2 | 4 |
| Threshold codes, upper, middle, lower | | 166, 128, 89 | 166, 128, 89 | 164, 128, 91 |
| Thresholds on transistors at those codes (mV) | | 133.6, 1.8, -133.6 | 133.0, 1.7, -133.0 | 127.4, 1.8, -127.4 |

The lane holds 1,560 FinFETs in the slice, plus the 24 capture registers on their own supply. Each lane took about 27 CPU minutes on one thread, of which the 13.4 ns transient took 17 to 20 minutes and the preparation runs the rest (1,603 s at tt, 1,442 s at ss and 1,594 s at ff). At ss the lane makes 34 symbol errors, all on the odd outputs of the 4 GHz coupled-latch stages, and `signoff/pending` lists that row with the other open items. With every wire load doubled at ss the smallest eye is 109.6 mV, which meets the stretch row. `doc/datasheet.md` gives the block figures and `doc/eye_tt.png` the CTLE eye at tt, drawn by `plot_eye` in `wespa/lane.py` from the waveforms of `lane-tt`.

## Using it

You need the `signoff` command, which is the project's sign-off tool and is installed on the design machines, together with ngspice 45, the ASAP7 models under `$PDK_ROOT` and Python 3.11. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane CORNER=ss` | Runs the whole transistor lane at one corner (tt by default) and prints symbol errors after the demux, eye height and width, and supply current |
| `make test` | Runs the unit tests and then `signoff run signoff/wespa.toml`, which is what CI runs |

Both commands build a Python virtual environment in `build/venv` with numpy, scipy, scikit-rf, matplotlib and pytest on first use. A whole `.ci/run` in a fresh clone with an empty HOME took 27 to 30 minutes on 8 cores in two runs and ended SIGNOFF OPEN both times, with the four lanes running side by side.

## The lane bench

`wespa/lane.py` is the lane bench. The PAM4 transmitter in the bench launches 800 mVppd into a matched load, 50 ohm a side with 15 ps edges and a 150 fF pad, through the project's own channel model (`benches/channel.sp`, generated by `wespa/channel.py`, 6.0 dB at 8 GHz) and 100 nF coupling capacitors. It holds zero differential through the operating point, then sends 32 symbols of preamble and the 127 compared symbols, two PRBS7 periods taken two bits a symbol and Gray coded. The 8 GHz clock comes through 50 ohm a side with 15 ps edges at a phase the bench sets.

The logic and the model are not built yet, so the lane finds its own codes at the corner it runs. A front-end run of transmitter, channel, termination, CTLE and the middle preamp at each CTLE code gives the code with the largest smallest eye and the eye centres. A DC sweep of the DAC at every code and of the preamp at the chosen codes places each threshold at its eye centre. A short run of the clock path with the samplers as its load gives the 8 GHz phase. The specification wants the codes that the logic finds on the model, so this stands in `signoff/pending` as `lane_codes_from_logic`.

The logic's first registers are the kit's DFFHQNx1, each followed by an INVx1, on a supply of their own. The captured bits go through the d2g map (`wespa/d2g_table.py`, traced from the netlist by `wespa/d2gmap.py`), are aligned once by correlation, and all 127 symbols are compared with those sent.

The eye is measured on the CTLE output at the lane's own sampling instants, the 8 GHz crossings less the preamp delay. Each of the three eyes is the lowest sample of the upper level less the highest sample of the lower level, and the width is the span of phase in which that opening stays positive. The lane is 127 symbols of noiseless transient simulation, so it shows no low error rate.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | leaf subcircuits and the levels `demux12_cml`, `slicer`, `clockpath`, `wespa_rx`; `behavioural/` holds reference views with the same ports |
| `benches/` | plain ngspice block benches and the generated channel |
| `wespa/` | lane bench, code preparation, measurements, PAM4 pattern, d2g map, channel model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the preparation and the channel |
| `doc/` | design review, block notes and plots |
