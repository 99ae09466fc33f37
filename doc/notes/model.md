# Link model

The link model in `wespa/model.py` turns the transistor figures of one corner into the sampled values of every symbol at the preamp inputs, the three kinds of eye, the choice of CTLE code and sampling phase, and the slice table that training reads. It is built from a `BlockResults` of the same corner and holds no transistor of its own.

## Design

The model is linear from the transmitter's Thevenin source to the CTLE output, apart from one memoryless compression curve at the CTLE output. The CTLE output is also the preamp input, so every sample and eye is a differential voltage there.

The pulse response at code c is the inverse Fourier transform of the transfer times the transmitter's pulse spectrum, p_c(t) = ∫ H_c(f) X(f) e^(j2πft) df. X is the spectrum of a 1 V open-circuit trapezoid one UI (62.5 ps) wide at half height with 15 ps linear edges, which starts to rise at t = 0. The slope p_c'(t) and the curvature come from the same integral with j2πf and (j2πf)² under it. The inverse FFT spans one period 1 / df of the frequency step on a time step of 1 ps or finer, and a cubic Hermite interpolation between its points uses the known slope and curvature. On the known pulse of the tests, cursors taken between grid points stay within 1e-5 of the pulse's gain.

The transfer holds the 100 nF coupling capacitors, whose corner with the 200 ohm loop lies at 16 kHz. H(0) is therefore near zero while H(df) is already the passband. Left as it is, that H(0) spreads the pulse's whole area over the window as a negative offset, which removes the pattern's mean (6.3 mV of open-circuit level for the 127 compared symbols) from every sample. The lane runs about 10 ns against the capacitors' 10 us, so in the lane the capacitors keep the charge they took at the operating point. The model matches the lane: it sets |H(0)| to the line through the magnitude at the first two points, with the sign that the phase's line reaches at 0 Hz. A line through the complex values would bend with the channel's delay (by θ² with θ = 2π df × delay). The coupling corner's droop then remains in the other points as a ramp of a few microvolts across the window. The cursors stop where the pulse last exceeds 1e-5 of its peak, so that ramp does not enter the eyes.

The CTLE compresses the outer PAM4 levels at large signal, which the `.ac` transfer cannot show. The model applies y = x − c x³ to every sample and takes c from the CTLE's large-signal step. With the step's linear levels at ±a and ±a/3 and u = c a², the outer eyes over the middle eye equal `outer_eye_ratio` when u = 9 (1 − ratio) / (13 − ratio), and the measured `outer_level` gives a = outer_level / (1 − u) and c = u / a². Beyond its turning point at 1 / √(3c) the curve holds its value, as a limiting stage does. A ratio above 1 gives a negative c, which expands the outer levels.

Symbol n of the periodic pattern, sampled φ seconds after its launch, is x_n = Σ_j v_(n−j) p(φ + jT), with j over every cursor of the pulse's span and the pattern taken modulo 127 symbols. The levels v are the open-circuit volts ±0.8 V and ±0.267 V. The sample is y_n = f(x_n) and its slope f'(x_n) x_n'.

## Eyes

Each kind gives three eyes, lower, middle and upper, where eye k lies between levels k and k + 1.

| Eye | Definition |
|---|---|
| same pattern | lowest sample of level k + 1 less the highest sample of level k over the lane's 127 compared symbols |
| peak distortion | f(v_(k+1) h0 − W) − f(v_k h0 + W), where W = 0.8 V × Σ_(j≠0) \|h_j\| is the worst case of the other cursors. Without compression this is the main cursor's step between levels less 2W. |
| 1e-12 | the span of threshold over which each of the two levels errs with a probability of at most 1e-12 |

The 1e-12 eye treats the symbols as independent and equally likely. A symbol at level v is sampled as y = f(m) + f'(m)(v h0' + S) d + n, where m = v h0 + X, X and S are the interference of the other cursors and its slope, d is the sampling instant's jitter (Gaussian, 1 ps rms) and n the input-referred noise (Gaussian, 1 mV rms). Given X and S, the sample is Gaussian with mean f(m) and variance σ² = σ_n² + σ_t² f'(m)² (v h0' + S)², so jitter acts through the slope of the waveform at the sampling instant. The joint distribution of X and S is built one cursor at a time on a grid of 512 by 32 bins, and each bin carries its mass and the mean and spread of X and S over the patterns in it. The upper edge of eye k is the threshold t at which E[Φ((t − f(m)) / σ)] = 1e-12 for level k + 1, the lower edge the mirror for level k, and the eye is their difference. A lone main cursor without slope therefore loses 2 × 7.03 × σ_n (Q(7.03) ≈ 1e-12) from its noiseless eye. The smallest cursors are left out while the Hoeffding bound on their sum's variance, 0.64 V² × Σ h_j², stays below a hundredth of the noise variance, and that bound, which is 1.8 times their real variance, joins the noise.

`bathtubs` gives the symbol error rate across each eye from the same distributions. At a threshold t, eye k's rate is the chance that level k + 1 falls below t plus the chance that level k rises above it, over thresholds from one level's noiseless centre to the other's. The span where the rate stays at or below 1e-12 is the 1e-12 eye, and the datasheet draws these curves.

## Choosing the code and phase

`Model.choose` scans one UI of phase at 1 ps steps around each code's pulse peak, at all eight codes, and keeps the code and phase with the widest smallest 1e-12 eye. It returns the code, the phase, the three kinds of eye there and the whole scan. The pulse peak is a poor sampling point at the higher codes, because the eye rises steeply just before its best phase and the jitter costs most on that slope. In the test pulse of `test_scan_picks_the_best_phase_and_code` (model, pytest run) the peak sits about 13 ps before the best phase, and its smallest 1e-12 eye is 34.6 mV against 45.4 mV there.

A phase counts from the start of a symbol's rising edge at the transmitter's source to the sampling instant at the preamp input. In the lane, symbol i of the deck starts its edge at `START + i × UI`, so its sample lies at `START + i × UI + phase` on the CTLE output. The preamp's delay to the sampler's decision and the clock path's delay are not in the model, and the bench that sets the lane's 8 GHz phase adds them from `preamp_delay` and `clock_delay`.

## Inputs

| Field of `BlockResults` | Block simulation | Use in the model |
|---|---|---|
| `frequency`, `transfer` | `.ac` from the transmitter's open-circuit source through channel, pads, `rx_term` and CTLE, with the three preamps as load, at every code | pulse response at every code |
| `outer_eye_ratio`, `outer_level` | the CTLE's large-signal PAM4 step at `ratio_code` | compression curve, applied at every code |
| `thresholds` | DC sweep of each slicer's DAC and preamp at the CTLE's common mode | copied into the slice table |
| `latency` | code change on the slice to the first registers of the logic | copied into the slice table |
| `clock_delay`, `preamp_delay` | clock buffer and preamp with sampler | not used by the model itself |

The frequency grid must start at 0 Hz, be uniform, and reach high enough that the pulse spectrum has fallen below 1% of its peak over the last tenth of its band. Its step must be fine enough that each pulse stays within 1e-5 of its peak beyond 0.4 of the window 1 / df on either side of the peak, with the window read as centred on the peak. A coarser step wraps the pulse's tail and sets H(0) from a transfer that is still moving, which leaves an offset on every cursor that the peak-distortion sum collects. In development runs on the project's channel with an analytic CTLE, steps of 200, 100 and 50 MHz failed this check, and a 20 MHz step passed with every eye at every code within 0.1 mV of a 10 MHz step. Use 20 MHz or finer. The model raises `ModelError` when either check fails, and block results that are missing, incomplete or not numeric raise `BlockResultsError` when they are read.

## Channels of your own

You can run the model on a channel of your own in place of the project's. `with_channel(results, path)` reads a Touchstone file with scikit-rf and returns block results whose transfer is H × S21_yours / S21_project, where S21_project is `channel.s21` of the project's channel that the block simulations used. The front end's own transfer is H / S21_project, so this replaces the channel and keeps the transistor front end.

| File | Ports | Differential S21 |
|---|---|---|
| `.s2p` | one side of an uncoupled pair, 50 ohm ports, as the project's channel is | S21 |
| `.s4p` | 1 positive input, 2 negative input, 3 positive output, 4 negative output | (S31 − S32 − S41 + S42) / 2 |

Renumber a 4-port file with another port order (scikit-rf's `Network.renumber`) before you use it. A file with swapped outputs gives the pulse with its sign reversed. A file whose ports are not 50 ohm is renormalized to 50 ohm. S21 is interpolated onto the block results' grid in magnitude and unwrapped phase. Below the file's first point the magnitude is held and the phase runs straight to 0 or π at 0 Hz. Above its last point S21 is zero, and the band check above refuses a cut that leaves too much of the pulse.

The replacement is exact only when both channels are matched to 100 ohm differential. The front end is 100 ohm with 150 fF of pad and ESD on each input, so a channel of yours that reflects sees a load that the project's channel never showed the block simulation, and those reflections are not in the result. Start your file at 10 MHz or below. In a development run of the model on the project's channel and an analytic CTLE, a file that started at 100 MHz, with the magnitude held below it, moved the pulse's long tail enough to shift the 1e-12 eye by 1.4 mV.

`tests/cases/channel.s2p` holds the project's own channel, written by `tests/cases/write_channel_touchstone.py` from `channel.network()` from 10 MHz to 50 GHz. Through it the model reproduces the built-in channel's pulse within 1.3e-5 of the peak (model, pytest run, on a 50 GHz grid).

## Use

```
build/venv/bin/python -m wespa.model RESULTS.json [--touchstone CHANNEL.s2p] [--slice-table SLICE.json]
```

The command reports each code's best 1e-12 eye as it scans, then prints `code`, `phase_ps`, `peak_phase_ps`, `eye_same_pattern_mv`, `eye_pda_mv` and `eye_1e12_mv` as `name = number` lines, and writes the slice table at the chosen phase if you ask for it.

| Function | Returns |
|---|---|
| `Model(results, time_step=1e-12)` | the model of one corner, with `time`, `pulses[c, t]`, `curve` and `results` |
| `Model.cursors(code, phase)` | offsets j, cursors p(φ + jT) and their slopes over the pulse's span |
| `Model.samples(code, phase)` | value and slope of each of the 127 symbols, compressed |
| `Model.eyes(code, phase)` | `Eyes` with `same_pattern`, `peak_distortion` and `statistical`, three each |
| `Model.choose(step=1e-12, report=None)` | `Choice` with `code`, `phase`, `eyes`, `peak_phase`, `phases` and `smallest` |
| `Model.slice_table(phase, corner=None, source=None)` | `SliceTable` for all eight codes, with the block results' thresholds and latency |
| `load(path, touchstone=None)` | the model from a block results file, through your channel if given |
| `with_channel(results, path)` | block results through the channel of a Touchstone file |
| `read_touchstone(path)` | frequencies and differential S21 of a Touchstone file |
| `compression(ratio, outer_level)` | the compression curve |
| `peak_distortion_eyes(main, others, curve)`, `statistical_eyes(main, main_slope, others, other_slopes, curve, noise_rms, jitter_rms, rate)` | the eyes from a set of cursors |

## Assumptions

The noise is Gaussian, 1 mV rms, referred to the preamp input and added after the compression. The jitter is Gaussian, 1 ps rms, on the sampling instant, and acts on each sample through its slope, which is a first-order expansion of the waveform about the sampling instant. The symbols of the 1e-12 eye are independent and equally likely, while the same-pattern eye and the slice table use the lane's exact 127 symbols. The slice table carries the same noise and jitter for training to draw. Everything from the source to the CTLE output is linear and time-invariant apart from the compression, which is memoryless, odd, measured at one code and applied at all eight. The 1e-12 figure is an estimate from these assumptions and is not a measured error rate.

## Left out

The model leaves out the preamp's and sampler's own bandwidth, gain, offset and decision aperture, the sampler's metastability, the threshold error after trim, and any difference between the even and odd samplers of the half-rate clock. It has no crosstalk, no supply noise, no baseline wander from the coupling capacitors, and no reflections between a Touchstone channel and the pads. The model has not yet been run on block results from transistor simulations, so this note holds no corner figures.

## Tests

`build/venv/bin/python -m pytest -s tests/test_model.py` runs 17 cases in about 25 s. Every transfer in them is analytic, and no test simulates a transistor. The figures below come from the model in that run.

| Case | Check |
|---|---|
| RC transient | the pulse through a 12 ps first-order low-pass equals the analytic response of the trapezoid within 1e-3 of the gain (4.6e-4 found), while 2τ or a reversed sign misses by 0.24 and 1.98 |
| coupling capacitor | a transfer with the 100 nF coupling gives the same pulse within 10 uV, the samples keep the pattern's mean, and the peak-distortion eye holds |
| lone cursor | all three 1e-12 eyes equal the noiseless eye less 2 × 7.03 × 1 mV (119.2644 mV) within 20 uV |
| one post-cursor | the 1e-12 eyes equal the root of a sum of four Gaussian tails (39.6562 mV) and the peak-distortion eye its worst case, within 20 uV |
| jitter | a lone cursor with a slope loses 7.03 √(σ_n² + (σ_t v h0')²) on each side, and 2 ps closes every eye further |
| Monte Carlo | at 1e-3, four cursors with slopes and compression agree with 10^6 seeded draws within 0.25 mV |
| staircase | the 127 samples of a pulse with a post-cursor of ±0.25 equal the pattern's sums, and the same-pattern eyes follow |
| compression | a ratio of 1 leaves values unchanged, 0.9 and 1.05 give those ratios at the outer level, 0.52 raises |
| compressed model | a settled staircase through the model has its outer level at `outer_level` and outer eyes 0.9 of the middle one |
| known cursors | cursors and slopes of a pulse through two 10 ps poles equal the analytic ones |
| phase scan | with the best code at 2 and then at 5, the scan picks that code and the phase of the known best eye within 1 ps, 13 ps from the peak |
| slice table | every code's row equals the model's samples, and thresholds, latency, noise and jitter pass through a write and read |
| Touchstone | the committed file equals its generator's output, and the 2-port and 4-port forms reproduce the built-in channel's pulse within 1e-4 of the peak |
| bad inputs | a missing, truncated, incomplete, non-numeric or NaN block results file, a grid that stops low or steps coarsely (2 GHz), and a missing, garbled, truncated, empty, NaN or 3-port Touchstone file each raise |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The peak-distortion eye of the one-post-cursor case read 0.1 mV low in an earlier run. | A line through the complex transfer at the first two points put H(0) high by θ², with θ = 2π df × delay, which spread an offset over the window. | The line runs through the magnitude, and the sign comes from the phase. |
| On a development pulse through the project's channel and an analytic CTLE, the cursors past 6 ns added about 2 mV to the peak-distortion sum. | The coupling corner's droop is a ramp across the whole window, a few microvolts a cursor. | The cursors stop where the pulse last exceeds 1e-5 of its peak. |
| In development runs with a 200 MHz step, the peak-distortion eye differed from a 10 MHz step by 2.1 mV, and by 8.0 mV at 100 MHz. | The 5 ns window wrapped the pulse's tail, and H(0) came from points at 200 and 400 MHz where the transfer still moves, so every cursor carried an offset. | The model refuses a pulse that exceeds 1e-5 of its peak beyond 0.4 of the window from it. |
| The edge search stopped with both ends of its bracket on one side for a lone cursor. | The bracket's lower end was exactly the root for a single bin. | The ends are taken where the sum is at most half and at least twice the rate. |
| With a test pulse through one pole, the model's 1e-12 eye at the known best phase read 3.9 mV below the enumerated one. | The trapezoid's corners leave a kink in the slope that the band-limited pulse cannot follow. | The scan test uses two poles, whose response has a continuous slope. |
