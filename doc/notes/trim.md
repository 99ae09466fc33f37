# Trim bench

## Design

The trim bench measures how far from its eye centre each slicer's threshold lands once the logic's threshold search has trimmed it, with device mismatch in every block that sets the threshold. `wespa/trim.py` runs it at one corner over mismatch seeds 1 to 10 and 63 and prints the worst of the three slicers over the eleven seeds as `threshold_error_mv`, the figure of the specification's threshold error row (8 mV at most).

Each seed gives every FinFET of `bias_gen` and of each slicer's `preamp`, `offset_dac` and sampler's first coupled stage a `delvtrand`. The bench then finds each slicer's DC threshold against DAC code from operating points, measures the sampler's offset with one input ramp, and runs the logic's search on the decisions that these thresholds give about the model's eye at the corner. No transient runs at a search code, which the design review found too costly over ten seeds, so a seed costs about 30 CPU seconds at tt.

| Run | Circuit | What it gives |
|---|---|---|
| `levels` | transmitter at the four PAM4 levels at DC, `rx_term`, CTLE | the CTLE's output common mode, at which every preamp input sits, and its compression |
| `nominal` | `bias_gen` and three DACs without mismatch | the DAC's ends, which pick the DAC codes that load the transfer |
| `transfer` | the model bench's transfer deck | the transfer at every CTLE code, from which the model chooses code and phase and gives the eye |
| `seedN/balance` | `bias_gen` and three DACs and preamps, each preamp input about the common mode behind 210 ohm | each preamp's balance point at codes 0 and 255 and near its eye centre |
| `seedN/dac` | `bias_gen` and three DACs | each DAC's output at the codes the search needs, one operating point a code |
| `seedN/ramp` | 8 GHz source, `clock_load_bias`, `ckbuf_cml` and its trunk wires, three DACs, preamps and sampler first stages | each latch's flip on an input ramp up and down |

All runs take the cells from `$SIGNOFF_NETLIST` and the corner from `$SIGNOFF_HEADER` when sign-off runs the bench, and each bias from `bias_gen` on a 20 uA reference. The three slicers share one `bias_gen`, as in the slice.

### Mismatch

The bench copies each mismatched cell from the netlist into `seedN/mismatch.sp` under a name of its own, and appends `delvtrand` to every FinFET line. The draw of a device is normal x 12 mV / sqrt(nfin). The normals come from numpy's default generator seeded with [seed, stream], in the order of the devices in the cell, and `seedN/mismatch.json` records each device's stream, index, fins, normal and `delvtrand`.

| Stream | Cell | FinFETs |
|---|---|---|
| 0 | `bias_gen` | 10 |
| 1 + 3 s | `preamp` of slicer s (0 upper, 1 middle, 2 lower) | 24 |
| 2 + 3 s | `offset_dac` of slicer s | 96 |
| 3 + 3 s | `cl_pair` at size 1 and 8 hold fins, the sampler's first stage of slicer s | 20 |

A positive `delvtrand` lowers a FinFET's threshold in the kit's BSIM-CMG. A one-fin `nmos_slvt` at a fixed bias carried 8.60 uA with +10 mV against 7.71 uA with none at tt, and a `pmos_slvt` 6.56 against 5.86 uA (`trim-dev/delvtrand`). `tests/test_trim.py` checks that a pair balances at the difference of its two draws with that sign.

### Threshold against code

A slicer's DC threshold at a code is the preamp input at which its output crosses zero. It is found as the model bench finds it, from the DAC's output at the code and the balance error (balance point less DAC output), interpolated in DAC output between the balanced codes. The balance deck sweeps each preamp input over 60 mV either side of its own DAC's output in 2 mV steps at codes 0, 255 and the code nearest the eye centre on the DAC's nominal line.

The DAC deck runs one operating point a code, each from a reparsed circuit straight into gmin stepping, with the codes set through the project's static code drivers (`blocksim.static_codes`) and the DAC's ports taken from the nets those drivers drive. It runs every code within 6 LSB of each eye on a line through the DAC's own ends and the preamp's offset. An outer slicer's search dwells on every code from 0 to 255, and those outside the window are not run one by one. The codes of an aligned block of 2, 4, ... 256 codes share every bit above the low ones, and setting a bit only adds its cell's current, so the block's first code has its lowest output and its last code its highest. For each outer slicer the bench runs the last code of each block between code 0 and the window and the first code of each block between the window and code 255, at most 16 codes. A block whose last code lies below the eye's lower level errs at every code, and one whose first code already lies above the upper level errs as well. The bench checks the premise against every code it runs.

A search that reaches a code that neither a run nor a block decides has the block bounds of that slicer run, or that code's group of 16 codes when its bounds are run already, in `seedN/dac1` and on, and the search starts again. The middle slicer needs its bounds when its start code errs and it scans the whole range.

### Sampler offset

The ramp deck holds each slicer at the run code whose DC threshold lies nearest its eye centre and drives its preamp input as the CTLE does, through 210 ohm and 3 fF. The input holds 5 mV below the DC threshold for 0.25 ns, rises to 5 mV above it over 2 ns and falls back over 2 ns. The clock comes from the lane's 8 GHz source through `ckbuf_cml`. The even latch (A) takes each falling crossing of the 8 GHz trunk and the odd latch (B) each rising one, and a decision is the sign of the stage's output 0.7 UI after its crossing. Each latch's flip on each way is the input midway between its last 0 and its first 1, read at the crossings. The sampler's offset of a latch is its flip less the DC threshold.

A latch's decision depends on the other latch's previous one, whose regeneration kicks the shared preamp output. On the way up the latch that flips second decides after a 1 and on the way down after a 0, so the two flips of a latch differ, and their difference is printed as the sampler's hysteresis. A code is error-free only when the eye holds all four flips of the slicer (both latches, both ways), and a latch's threshold is its DC threshold plus the mean of its two offsets.

### Eye and search

The eye is the model's, at the corner. The model takes the transfer and the settled levels from the runs above (`Model.front_end`), chooses the CTLE code and sampling phase as the model bench does, and samples the lane's 127 symbols there. Each slicer's eye runs from the highest sample of the level below to the lowest sample of the level above, and its centre lies midway. This is the eye that the logic's error counting sees without noise, and it costs the transfer run and about 13 CPU seconds of model.

The search is a Python copy of `rtl/threshold_search.sv`, run in the bring-up's order on the decisions that the thresholds give about the eye. The middle slicer searches first, then the upper and the lower.

| Search | Start | Codes it dwells on | Window |
|---|---|---|---|
| middle | the code at which lock came, taken here as the reset code of `rtl/bringup.sv`, 128 | the start code, then up one code at a time until an error or code 255, then down from one below the start code until an error or code 0 | the clean run about the start code |
| middle whose start code errs | as above | codes 0 to 255 once | the widest run of clean codes, the lowest of equal runs |
| upper and lower | | codes 0 to 255 | the widest run of clean codes, the lowest of equal runs |

An error that would end an open run, or an error at the middle's start code, is confirmed by a second dwell at the same code. The bench's decisions are noiseless, so the second dwell always agrees, but the copy dwells twice all the same and lists every dwell in the logic's order. The code is the window's midpoint, (low + high) / 2 rounded down.

| Flag | Set when | Code left |
|---|---|---|
| `no_clean` | no code is clean | the start code, with both edges 0 |
| `railed` | the window touches code 0 or 255 | the midpoint |
| `narrow` | high - low is less than the minimum span register, 8 at reset in `rtl/regs.sv` | the midpoint |

The bring-up ends in fail when any slicer has a flag. An outer slicer scans its whole range because every code outside its own eye errs for it, whatever the middle slicer's code. Keeping the widest window matters where a DAC falls at a carry next to an eye edge. The clean codes then split into a short run before the carry and the true window after it, and a search that took the first run it met set its threshold beside the edge.

`tests/test_trim.py` checks the copy against known answers on synthetic curves, among them a falling carry next to an edge, equal runs, a start code that errs, both rails, the narrow boundary and a closed eye. It also runs the RTL's whole bring-up in Icarus on three noiseless tables, one with carry steps and offsets, one with a falling carry at the lower eye's edge and equal runs on the upper slicer, and one with a railed, a narrow and a closed slicer. The copy's codes, edges, flags and fail equal the RTL's, and its dwells follow the codes that the RTL drives in each slicer's state.

## Figures

| Figure | Meaning |
|---|---|
| `threshold_error_mv` | largest distance of a latch's threshold at the searched code from its eye centre, over both latches, three slicers and every seed |
| `threshold_error_upper_mv` and the like | the same for one slicer |
| `worst_slicer`, `worst_seed` | where it occurs, slicer 0 upper, 1 middle, 2 lower |
| `dac_span_mv`, `dac_lsb_mv` | smallest DAC output span (code 255 less code 0) and largest step (span / 255) over slicers and seeds |
| `dac_dnl_lsb` | largest distance of a DAC step from one LSB, in LSB, over the steps from the code below the search's lower edge to the code above its upper edge, which are the steps the search took, with the LSB of that DAC's own span / 255, worst over slicers and seeds |
| `preamp_cm_v` | lowest preamp output common mode, at the ramp deck's operating point with the input 5 mV below the threshold |
| `read_vds_v` | smallest Vds of the reading latch's two read devices in the sampler's first stage at that operating point |
| `preamp_offset_sigma_mv`, `preamp_offset_mean_mv` | sigma and mean over the 30 slicers of the preamp's balance point less its DAC output near the eye centre |
| `sampler_offset_sigma_mv`, `sampler_hysteresis_mv` | sigma of the 60 latch offsets, and the largest flip up less flip down |
| `no_clean_searches`, `railed_searches`, `narrow_searches` | searches that ended with each flag |
| `failed_bring_ups` | seeds whose bring-up ends in fail, because some slicer has a flag |
| `ctle_code`, `phase_ps`, `eye_upper_mv` and the like | the model's choice and eyes |
| `operating_points`, `seeds`, `cpu_seconds` | DAC operating points over all seeds, seeds run, CPU time of the bench and its ngspice runs |

`trim.csv` in the run folder holds a row for each seed and slicer with the window's edges (`low_code`, `high_code`) and `span`, the flags, the number of dwells, the searched code, both latches' thresholds and offsets, the error, the DNL and the DAC's span.

## Running it

| Command | What it does |
|---|---|
| `make trim CORNER=ss` | runs seeds 1 to 10 and 63 at one corner in `build/runs/trim-ss` |
| `build/venv/bin/python -m wespa.trim --corner tt --seeds 4` | runs the seeds given |
| `signoff sim signoff/wespa.toml trim --corner tt` | runs the bench as sign-off does, in `build/signoff/wespa.sim.trim/spec/trim/tt` |
| `build/venv/bin/python -m pytest -q tests/test_trim.py` | the search, ramp, writer and error figure against known answers, and the RTL's bring-up on three tables, about 17 s |

The bench exits non-zero when a run fails or a reader finds a missing, short or garbled result.

## Results

These figures come from one run at each corner of the command that `make trim` runs, with the run folder at the head of each column. The thresholds are schematic operating points and ramps with mismatch, and the eyes are the model's. Every seed ran on the DAC of eight-high cells that `doc/notes/offset_dac.md` describes.

| Figure | Limit | tt, `build/runs/trim-tt` | ss, `build/runs/trim-ss` | ff, `build/runs/trim-ff` |
|---|---|---|---|---|
| `threshold_error_mv` | 8 | 3.66 | 4.38 | 2.68 |
| `threshold_error_upper_mv` | | 3.66 | 3.77 | 2.62 |
| `threshold_error_middle_mv` | | 2.82 | 4.38 | 2.65 |
| `threshold_error_lower_mv` | | 2.55 | 4.16 | 2.68 |
| worst slicer and seed | | upper, 6 | middle, 6 | lower, 5 |
| narrowest window, upper, middle, lower (codes) | | 26, 31, 28 | 29, 32, 28 | 26, 30, 28 |
| `dac_span_mv` | | 618.7 | 614.0 | 621.3 |
| `dac_lsb_mv` | | 2.86 | 2.81 | 2.89 |
| `dac_dnl_lsb` | | 0.71 | 0.63 | 0.79 |
| `preamp_cm_v` | | 0.559 | 0.533 | 0.585 |
| `read_vds_v` | | 0.119 | 0.143 | 0.067 |
| `preamp_offset_sigma_mv` | | 13.9 | 13.2 | 15.6 |
| `preamp_offset_mean_mv` | | -3.19 | -2.97 | -3.59 |
| `sampler_offset_sigma_mv` | | 0.67 | 1.67 | 0.34 |
| `sampler_hysteresis_mv` | | 1.99 | 3.24 | 1.37 |
| flagged searches, failed bring-ups | | 0, 0 | 0, 0 | 0, 0 |
| model's CTLE code and phase (ps) | | 2, 450.5 | 2, 437.4 | 3, 449.6 |
| model's eyes, upper, middle, lower (mV) | | 83.1, 91.4, 84.1 | 92.0, 96.1, 86.5 | 81.3, 88.5, 81.0 |
| DAC operating points | | 560 | 590 | 550 |
| `cpu_seconds` | | 266 | 291 | 322 |

`trim.csv` in each run folder gives every seed's three windows. The row is met at all three corners over the eleven seeds, and no search raised a flag. Every step that a search took rose, and the largest step error in a searched window, 0.79 LSB at ff, is the mid-scale carry in seed 3's middle window.

Seed 63 is in the list because its middle DAC fell 12.0 mV from code 127 to 128 on the previous binary DAC, whose cells were stacks of four at 0.7 uA a LSB. With those cells the middle search set code 131, 8.94 mV below the middle eye's centre at tt, 9.79 mV at ss and 8.25 mV at ff (runs `trim-tt-63`, `trim-ss-63` and `trim-ff-63`, seed 63 alone). On the present DAC the same seed's middle window holds the carry with 0.12 LSB of DNL at tt and lands 1.90 mV from the centre, and its worst slicer lands 2.55, 3.25 and 1.46 mV from the centre at tt, ss and ff.

At ff the middle preamp of seed 7 is 45.6 mV off, so code 128 lies outside the middle eye. The bench's middle search therefore scanned the whole range, with its block bounds run in `trim-ff/seed7/dac1`, and found 129 to 159. The logic locks on the middle stream, and when lock does not come at code 128 its sweep moves the middle code to 136, inside the same window, from which the search finds the same window.

The smallest DAC span over the seeds, 614 to 621 mV, comes from seed 63, whose three DACs all span about 619 mV at tt. A single `bias_gen` sets all three, so its own mismatch moves every DAC's span together. The DAC's span row (640 mV) holds on the nominal DAC in its own bench.

The read devices keep 67 mV of Vds at ff, against 119 mV at tt and 143 mV at ss, with the preamp's output common mode at 0.585 V. The sampler's offsets are 0.3 to 1.7 mV sigma at the preamp input, against 13 to 16 mV for the preamp.

### Cost

The CPU seconds of each run at tt, `trim-tt`, summed over the eleven seeds, on one thread with other benches beside it:

| Run | CPU s |
|---|---|
| `levels`, `nominal` | 0 |
| `transfer` | 18 |
| `balance` | 32 |
| `dac` (560 operating points) | 110 |
| `ramp` (4.35 ns each on a 5 ps step bound) | 93 |
| whole bench, model and Python included | 266 |

The ss and ff runs took 291 and 322 CPU s, so every corner stays within 600 CPU s.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| At ss a ramp up alone put the even latch of all three slicers of seed 1 at +1.93 mV and the odd latches at -0.26 to -1.51 mV (first runs, `trim-dev/ss`). | The latch deciding second decides after the other latch's 1, whose regeneration has kicked the shared preamp output, so a ramp in one direction reads each latch's threshold after one history only. | Ramp up and down, require every flip inside the eye, and take each latch's threshold from the mean of its two flips. |
| The ramp deck with the sampler's second stage as the first stage's load took 3,900 to 4,300 iterations for its operating point, after gmin stepping and true gmin stepping failed. | Not found. | The deck carries the first stage alone, which holds every read and hold pair that decides. |
| A `.dc` sweep of the code ran gmin stepping at every point and stopped at code 145 with "trouble with node iref". | Plain Newton does not converge from one code's solution to the next on the DAC's stacks of single fins, as the model bench found. | One operating point a code. |
| The first DNL figure at ff read 0.19 LSB for the slicer whose search stopped at the 63 to 64 carry. | It took the steps between the edges only, and the step that ended the search lay beyond them. | Take the steps from the code below the lower edge to the code above the upper edge. |
| The lower slicer of seed 4 missed the row at ff by 26.9 mV with the previous search. | The previous DAC fell 4.2 LSB at its 63 to 64 carry, so the search from the rail stopped in the three-code run before the carry. | The logic's search keeps the widest clean window over the whole range, and so does the copy. On the binary DAC the slicer then set code 80, 0.48 mV from the centre. |
| Seed 63 missed the row at tt, ss and ff by 0.94, 1.79 and 0.25 mV on the previous DAC (runs `trim-tt-63`, `trim-ss-63`, `trim-ff-63`). | Its middle DAC fell 12.0 mV, a DNL of -5.9 LSB, at the 127 to 128 carry, which the middle window always holds, and the searched midpoint landed about half that fall from the eye centre. The cells were stacks of four at 0.7 uA a LSB, whose carry DNL had a sigma of 2.06 LSB. | Cells of eight in series at 5.6 uA a LSB bring that sigma to about 0.34 LSB, and the seed's middle slicer lands 1.90 mV from the centre at tt (`trim-tt`). |
| At ff the ramp of seed 7 stopped at 1.405 ns, its time step collapsed at `iref` on the 10 ps bound, once the DAC had eight-high cells. | Not found in full. The kit's gate-current model takes part: with it switched off in a copy of the model card, the same deck ran to its end. | A step bound of 5 ps, on which that deck and every seed at tt, ss and ff ran (`trim-ff`). |
| The Icarus test of the bring-up passed with the previous copy of the search against the new RTL. | On that test's table every slicer has a single run of clean codes and the middle's start code lies inside it, so both searches find the same windows, and the test compared codes alone. | The test also runs a table with a falling carry at an eye edge and equal runs, and one with every flag, and compares edges, flags, fail and the order of the codes driven. |

A step bound of 10 ps on the ramp gave the same decisions as 5 ps on seed 1 at tt with 24% fewer transient iterations (`trim-dev/tt2/seed1`), but the bench keeps 5 ps for the reason above. Balance steps of 2 mV moved seed 1's balance points at tt by at most 0.02 mV against steps of 1 mV (`trim-dev/tt1`, `trim-dev/tt2`), and the interpolated threshold at each searched code lay within 0.06 mV of a direct balance sweep there (`trim-dev/tt1/check1`).

## Limits

The bench takes lock at the reset middle code, as the logic does when the middle threshold there lies inside the eye. The decisions are noiseless, so the search noise of the eye budget (2 mV) is not in the figure, and the model's 1 mV rms noise and 1 ps rms jitter do not close the eye here. The eye is the model's same-pattern eye, not the transistor lane's.

The sampler's offset is measured once a seed, at one code, and taken as constant over the window. Its flips are quantized to 0.63 mV, a decision's step of the ramp, so each lies within 0.31 mV of the ramp's true crossing. The input is read at the clock crossing, which leaves out the sampler's decision delay of about 23 ps at ss (`preamp_delay_ps` in the datasheet's model table), about 0.12 mV on this ramp. The first coupled stage drives no second stage, and the clock trunk carries only the three first stages, so its edges are faster than in the slice. Each preamp has an input source of its own behind the CTLE's 210 ohm, where the slice's three preamps share one CTLE output.

The runs are at tt, ss and ff. The crossings and doubled wires were not run.
