"""Link model tests"""

import dataclasses
import importlib.util
import itertools
import json

import numpy as np
import pytest
import skrf
from scipy import optimize, special, stats

from wespa import channel, model, pam4, slice_table
from wespa.block_results import BlockResults, BlockResultsError

UI = model.UNIT_INTERVAL
EDGE = model.EDGE
LEVELS = model.LEVELS
STEP = LEVELS[1] - LEVELS[0]
QINV = stats.norm.isf(1e-12)
CASES = channel.ROOT / "tests" / "cases"

# Known pulses: gain, delay, and a Gaussian roll-off that keeps the band's edge out of the eyes
GAIN = 0.25
DELAY = 100e-12
ROLL_OFF = 60e9
FLAT_TOP = DELAY + (UI + EDGE) / 2


def report(message):
    print(f"[model] {message}", flush=True)


def grid(step=20e6, stop=200e9):
    return step * np.arange(int(round(stop / step)) + 1)


def results(transfer, frequency, ratio=1.0, outer_level=0.3, **changes):
    """Return block results with one transfer at every code, or one row a code."""
    rows = np.array(transfer if np.ndim(transfer) == 2 else [transfer] * 8)
    fields = dict(corner="tt", source="analytic transfers", frequency=frequency, transfer=rows,
                  outer_eye_ratio=ratio, outer_level=outer_level, ratio_code=7, ctle_common_mode=0.5,
                  thresholds=np.tile(np.linspace(-0.3, 0.3, 256), (3, 1)), clock_delay=50e-12,
                  preamp_delay=5e-12, latency=2e-9)
    fields.update(changes)
    return BlockResults(**fields)


def delayed(frequency, *taps):
    """Return a sum of delayed copies, each (weight, delay), through the Gaussian roll-off."""
    s = 2j * np.pi * frequency
    return sum(weight * np.exp(-s * delay) for weight, delay in taps) * np.exp(-(frequency / ROLL_OFF) ** 2)


def ramp_through_poles(t, tau, poles):
    """Return the response of one or two equal poles to a unit ramp starting at 0."""
    t = np.clip(t, 0, None)
    if poles == 1:
        return t - tau * (1 - np.exp(-t / tau))
    return t - 2 * tau + (t + 2 * tau) * np.exp(-t / tau)


def ramp_slope_through_poles(t, tau, poles):
    t = np.clip(t, 0, None)
    if poles == 1:
        return 1 - np.exp(-t / tau)
    return 1 - np.exp(-t / tau) - t / tau * np.exp(-t / tau)


def trapezoid_through_poles(t, tau, poles=1, shape=ramp_through_poles):
    """Return the transmitter's trapezoid, starting at 0, through the poles."""
    return (shape(t, tau, poles) - shape(t - EDGE, tau, poles) - shape(t - UI, tau, poles)
            + shape(t - UI - EDGE, tau, poles)) / EDGE


# Pulse response

def test_pulse_matches_rc_transient():
    frequency = grid()
    s = 2j * np.pi * frequency
    tau, gain = 12e-12, 0.4
    built = model.Model(results(gain * np.exp(-s * DELAY) / (1 + s * tau), frequency))
    pulse = built.pulses[3]
    error = np.abs(pulse - gain * trapezoid_through_poles(built.time - DELAY, tau)).max() / gain
    wrong_tau = np.abs(pulse - gain * trapezoid_through_poles(built.time - DELAY, 2 * tau)).max() / gain
    wrong_sign = np.abs(pulse + gain * trapezoid_through_poles(built.time - DELAY, tau)).max() / gain
    report(f"RC pulse: worst error {error:.1e} of the gain, {wrong_tau:.2f} with 2 tau, "
           f"{wrong_sign:.2f} with the sign swapped, on a {built.time[1] * 1e12:.3f} ps grid")
    assert built.time[1] <= 1e-12
    assert error < 1e-3
    assert wrong_tau > 0.1 and wrong_sign > 1


def test_coupling_capacitor_keeps_the_pattern_mean():
    frequency = grid()
    s = 2j * np.pi * frequency

    # Couple through 2 x 100 nF in series between 2 x 100 ohm
    coupling = s * 50e-9 * 200 / (1 + s * 50e-9 * 200)
    plain = model.Model(results(delayed(frequency, (GAIN, DELAY)), frequency))
    coupled = model.Model(results(coupling * delayed(frequency, (GAIN, DELAY)), frequency))
    difference = np.abs(plain.pulses[0] - coupled.pulses[0]).max()
    values, _ = coupled.samples(0, FLAT_TOP)
    offset = np.abs(values - GAIN * model.PATTERN).max()
    eyes = coupled.eyes(0, FLAT_TOP).peak_distortion
    report(f"coupled pulse within {difference * 1e6:.2f} uV of the uncoupled one, samples within "
           f"{offset * 1e6:.2f} uV of the levels, pattern mean {model.PATTERN.mean() * 1e3:.2f} mV, "
           f"peak-distortion eyes {np.round(eyes * 1e3, 4)} mV")
    assert difference < 10e-6
    assert offset < 10e-6 < 0.1 * GAIN * model.PATTERN.mean()
    assert eyes == pytest.approx(np.full(3, STEP * GAIN), abs=20e-6)


# Eyes

def test_lone_cursor_loses_two_qinv_sigma():
    frequency = grid()
    built = model.Model(results(delayed(frequency, (GAIN, DELAY)), frequency))
    eyes = built.eyes(4, FLAT_TOP)
    expected = STEP * GAIN - 2 * QINV * model.NOISE_RMS
    report(f"lone cursor: 1e-12 eyes {np.round(eyes.statistical * 1e3, 4)} mV, expected {expected * 1e3:.4f} mV")
    assert QINV == pytest.approx(7.03, abs=0.01)
    assert eyes.statistical == pytest.approx(np.full(3, expected), abs=20e-6)
    assert eyes.peak_distortion == pytest.approx(np.full(3, STEP * GAIN), abs=20e-6)
    assert eyes.same_pattern == pytest.approx(np.full(3, STEP * GAIN), abs=20e-6)


def test_one_post_cursor_gives_a_sum_of_gaussian_tails():
    frequency = grid()
    ratio = 0.2
    built = model.Model(results(delayed(frequency, (GAIN, DELAY), (ratio * GAIN, DELAY + UI)), frequency))
    eyes = built.eyes(0, FLAT_TOP)

    # Solve (1/4) sum over a of Phi(.) = 1e-12 for each edge
    sigma = model.NOISE_RMS
    interference = LEVELS * ratio * GAIN

    def below(level):
        return optimize.brentq(lambda t: special.ndtr((t - level * GAIN - interference) / sigma).mean() - 1e-12,
                               -1, 1, xtol=1e-12)

    def above(level):
        return optimize.brentq(lambda t: special.ndtr((level * GAIN + interference - t) / sigma).mean() - 1e-12,
                               -1, 1, xtol=1e-12)

    expected = np.array([below(LEVELS[k + 1]) - above(LEVELS[k]) for k in range(3)])
    worst = STEP * GAIN - 2 * LEVELS.max() * ratio * GAIN
    report(f"one post-cursor: 1e-12 eyes {np.round(eyes.statistical * 1e3, 4)} mV, expected "
           f"{np.round(expected * 1e3, 4)} mV, peak distortion {eyes.peak_distortion[1] * 1e3:.4f} mV")
    assert eyes.statistical == pytest.approx(expected, abs=20e-6)
    assert eyes.peak_distortion == pytest.approx(np.full(3, worst), abs=20e-6)

    # The tail sum differs from a lone Gaussian at the worst level by more than the tolerance
    assert abs(expected[1] - (worst - 2 * (QINV - np.log(4) / QINV) * sigma)) < 0.5e-3
    assert abs(expected[1] - (worst - 2 * QINV * sigma)) > 0.1e-3


def test_jitter_acts_through_the_slope():
    main, slope = 0.3, 10e9
    eyes = model.statistical_eyes(main, slope, [], [])
    sigma = np.sqrt(model.NOISE_RMS**2 + (model.JITTER_RMS * LEVELS * slope) ** 2)
    expected = np.array([LEVELS[k + 1] * main - QINV * sigma[k + 1] - LEVELS[k] * main - QINV * sigma[k]
                         for k in range(3)])
    doubled = model.statistical_eyes(main, slope, [], [], jitter_rms=2 * model.JITTER_RMS)
    report(f"jitter through the slope: {np.round(eyes * 1e3, 4)} mV, expected {np.round(expected * 1e3, 4)} mV, "
           f"with 2 ps {np.round(doubled * 1e3, 3)} mV")
    assert eyes == pytest.approx(expected, abs=20e-6)
    assert eyes[0] < eyes[1] and eyes[2] < eyes[1]
    assert np.all(doubled < eyes - 5e-3)


def test_statistical_eye_matches_monte_carlo():
    main, others = 0.3, np.array([0.04, -0.02, 0.01, 0.008])
    slope, other_slopes = 3e9, np.array([-2e9, 1e9, 0.5e9, 0])
    curve = model.compression(0.9, 0.2)
    rate = 1e-3
    eyes = model.statistical_eyes(main, slope, others, other_slopes, curve, rate=rate)

    # Draw independent symbols, jitter and noise from a fixed seed
    generator = np.random.default_rng(7)
    count = 1_000_000
    edges = []
    for level in range(4):
        symbols = LEVELS[generator.integers(0, 4, (count, others.size))]
        linear = LEVELS[level] * main + symbols @ others
        linear_slope = LEVELS[level] * slope + symbols @ other_slopes
        sample = (curve(linear) + curve.slope(linear) * linear_slope * generator.normal(0, model.JITTER_RMS, count)
                  + generator.normal(0, model.NOISE_RMS, count))
        edges.append((np.quantile(sample, rate), np.quantile(sample, 1 - rate)))
    drawn = np.array([edges[k + 1][0] - edges[k][1] for k in range(3)])
    report(f"at 1e-3: model {np.round(eyes * 1e3, 3)} mV, {count} draws {np.round(drawn * 1e3, 3)} mV")
    assert eyes == pytest.approx(drawn, abs=0.25e-3)


def test_same_pattern_eye_of_a_staircase():
    frequency = grid()
    symbols = pam4.compared_symbols()
    for ratio in (0.25, -0.25):
        built = model.Model(results(delayed(frequency, (GAIN, DELAY), (ratio * GAIN, DELAY + UI)), frequency))
        values, slopes = built.samples(2, FLAT_TOP)
        expected = GAIN * (model.PATTERN + ratio * np.roll(model.PATTERN, 1))
        heights = [expected[symbols == k + 1].min() - expected[symbols == k].max() for k in range(3)]
        eyes = built.eyes(2, FLAT_TOP).same_pattern
        report(f"staircase with a post-cursor of {ratio:+.2f}: eyes {np.round(eyes * 1e3, 3)} mV, "
               f"expected {np.round(np.array(heights) * 1e3, 3)} mV")
        assert values == pytest.approx(expected, abs=10e-6)
        assert np.abs(slopes).max() < 1e6
        assert eyes == pytest.approx(heights, abs=20e-6)


def test_compression_curve():
    linear = np.linspace(-0.4, 0.4, 9)
    assert model.compression(1.0, 0.3)(linear) == pytest.approx(linear, abs=1e-15)
    for ratio in (0.9, 1.05):
        curve = model.compression(ratio, 0.2)
        outer = 0.2 / (1 - 9 * (1 - ratio) / (13 - ratio))
        levels = curve(np.array([-1, -1 / 3, 1 / 3, 1]) * outer)
        steps = np.diff(levels)
        report(f"ratio {ratio}: c = {curve.coefficient:.4f} /V^2, outer level {levels[-1] * 1e3:.2f} mV, "
               f"outer eyes over the middle {steps[0] / steps[1]:.4f} and {steps[2] / steps[1]:.4f}")
        assert levels[-1] == pytest.approx(0.2, abs=1e-12)
        assert steps[0] / steps[1] == pytest.approx(ratio, abs=1e-9)
        assert steps[2] / steps[1] == pytest.approx(ratio, abs=1e-9)
        assert curve(-0.1) == pytest.approx(-curve(0.1))
    with pytest.raises(model.ModelError):
        model.compression(0.52, 0.2)


def test_model_applies_the_compression():
    frequency = grid()
    outer_level, ratio = 0.2, 0.9
    outer = outer_level / (1 - 9 * (1 - ratio) / (13 - ratio))
    gain = outer / LEVELS.max()
    built = model.Model(results(delayed(frequency, (gain, DELAY)), frequency, ratio=ratio, outer_level=outer_level))
    eyes = built.eyes(6, FLAT_TOP)
    values, _ = built.samples(6, FLAT_TOP)
    linear = model.Model(results(delayed(frequency, (gain, DELAY)), frequency))
    report(f"compressed staircase: eyes {np.round(eyes.same_pattern * 1e3, 3)} mV, top {values.max() * 1e3:.3f} mV")
    assert values.max() == pytest.approx(outer_level, abs=10e-6)
    assert eyes.same_pattern[0] / eyes.same_pattern[1] == pytest.approx(ratio, abs=1e-4)
    assert eyes.same_pattern[2] / eyes.same_pattern[1] == pytest.approx(ratio, abs=1e-4)
    assert eyes.peak_distortion[0] / eyes.peak_distortion[1] == pytest.approx(ratio, abs=1e-4)
    assert linear.samples(6, FLAT_TOP)[0] == pytest.approx(gain * model.PATTERN, abs=10e-6)


# Phase scan

TAU = 10e-12
TAP_DELAY = 40e-12
TAP = 0.3
FFE_GAIN = 0.3


def ffe_pulse(t, shape=ramp_through_poles):
    """Return the known pulse: a trapezoid less a delayed tap, through two 10 ps poles."""
    return FFE_GAIN * (trapezoid_through_poles(t - DELAY, TAU, 2, shape)
                       - TAP * trapezoid_through_poles(t - DELAY - TAP_DELAY, TAU, 2, shape))


def ffe_transfer(frequency, gain=1.0):
    s = 2j * np.pi * frequency
    return gain * FFE_GAIN * np.exp(-s * DELAY) * (1 - TAP * np.exp(-s * TAP_DELAY)) / (1 + s * TAU) ** 2


def reference_eye(phase):
    """Return the smallest 1e-12 eye of the known pulse by enumerating every pattern of its cursors."""
    offsets = np.arange(-1, 4)
    values = ffe_pulse(phase + offsets * UI)
    slopes = ffe_pulse(phase + offsets * UI, ramp_slope_through_poles)
    main = offsets == 0
    patterns = np.array(list(itertools.product(LEVELS, repeat=int((~main).sum()))))
    interference, interference_slope = patterns @ values[~main], patterns @ slopes[~main]
    edges = []
    for level in LEVELS:
        mean = level * values[main][0] + interference
        sigma = np.hypot(model.NOISE_RMS, model.JITTER_RMS * (level * slopes[main][0] + interference_slope))
        edges.append([optimize.brentq(lambda t, sign=sign: special.ndtr(sign * (t - mean) / sigma).mean() - 1e-12,
                                      -1, 1, xtol=1e-12) for sign in (1, -1)])
    return min(edges[k + 1][0] - edges[k][1] for k in range(3))


def test_cursors_and_slopes_of_a_known_pulse():
    frequency = grid()
    built = model.Model(results(ffe_transfer(frequency), frequency))
    worst = [0.0, 0.0]
    for phase in DELAY + np.array([5.3, 31.7, 57.2, 88.9]) * 1e-12:
        offsets, values, slopes = built.cursors(1, phase)
        times = phase + offsets * UI
        worst[0] = max(worst[0], np.abs(values - ffe_pulse(times)).max() / FFE_GAIN)
        worst[1] = max(worst[1], np.abs(slopes - ffe_pulse(times, ramp_slope_through_poles)).max()
                       / (FFE_GAIN / EDGE))
        assert 0 in offsets and np.all(np.diff(offsets) == 1)
    report(f"known pulse: cursors within {worst[0]:.1e} of the gain, slopes within {worst[1]:.1e} of gain / edge")
    assert worst[0] < 1e-4 and worst[1] < 1e-3


@pytest.fixture(scope="module")
def known_best():
    """Return the known pulse's peak and best phase, found on a finer grid than the model's."""
    fine = np.arange(50e-12, 300e-12, 0.05e-12)
    peak = fine[np.argmax(ffe_pulse(fine))]
    phases = peak + np.arange(-20e-12, 25e-12, 0.25e-12)
    report(f"enumerating the known pulse's patterns at {phases.size} phases")
    eyes = np.array([reference_eye(phase) for phase in phases])
    return peak, phases[np.argmax(eyes)], eyes.max(), reference_eye(peak)


@pytest.mark.parametrize("best_code", [2, 5])
def test_scan_picks_the_best_phase_and_code(best_code, known_best):
    frequency = grid()
    rows = [ffe_transfer(frequency, 1.0 if code == best_code else 0.9) for code in range(8)]
    built = model.Model(results(rows, frequency))
    peak, best, widest, at_peak = known_best

    choice = built.choose()
    report(f"best code {best_code}: chose code {choice.code} at {choice.phase * 1e12:.2f} ps with "
           f"{choice.eyes.statistical.min() * 1e3:.3f} mV; known best {best * 1e12:.2f} ps with {widest * 1e3:.3f} mV, "
           f"peak {peak * 1e12:.2f} ps with {at_peak * 1e3:.3f} mV")
    assert choice.code == best_code
    assert abs(choice.phase - best) <= 1e-12
    assert choice.eyes.statistical.min() == pytest.approx(widest, abs=0.05e-3)
    assert abs(choice.peak_phase - peak) <= 1e-12
    assert abs(best - peak) > 10e-12 and at_peak < 0.85 * widest


# Slice table

def test_slice_table_holds_every_code(tmp_path):
    frequency = grid()
    rows = [delayed(frequency, (GAIN * (1 + 0.1 * code), DELAY), (0.1 * GAIN, DELAY + UI)) for code in range(8)]
    source = results(rows, frequency)
    built = model.Model(source)
    table = built.slice_table(FLAT_TOP)
    path = tmp_path / "slice.json"
    table.write(path)
    again = slice_table.read(path)
    report(f"slice table: {again.samples.shape} samples, latency {again.latency * 1e9:.1f} ns, "
           f"code 7 eyes {np.round(again.eye_heights(7) * 1e3, 2)} mV")
    for code in range(8):
        values, slopes = built.samples(code, FLAT_TOP)
        assert np.array_equal(again.samples[code], values)
        assert np.array_equal(again.slopes[code], slopes)
        assert again.eye_heights(code) == pytest.approx(built.eyes(code, FLAT_TOP).same_pattern)
    assert again.eye_heights(7)[1] > again.eye_heights(0)[1] + 0.5 * 0.7 * GAIN * STEP
    assert np.array_equal(again.thresholds, source.thresholds)
    assert again.latency == source.latency and again.phase == FLAT_TOP
    assert (again.noise_rms, again.jitter_rms) == (1e-3, 1e-12)
    assert again.corner == "tt"


def test_front_end_model_matches_the_model_of_block_results():
    frequency = grid()
    rows = [delayed(frequency, (GAIN * (1 + 0.1 * code), DELAY), (0.1 * GAIN, DELAY + UI)) for code in range(8)]
    source = results(rows, frequency, ratio=0.95, outer_level=0.2)
    built = model.Model(source)
    alone = model.Model.front_end(frequency, source.transfer, 0.95, 0.2)
    for code in (0, 7):
        assert np.array_equal(alone.samples(code, FLAT_TOP)[0], built.samples(code, FLAT_TOP)[0])
        assert np.array_equal(alone.eyes(code, FLAT_TOP).same_pattern, built.eyes(code, FLAT_TOP).same_pattern)
    # A model of the front end alone has no thresholds to hand to training
    with pytest.raises(model.ModelError):
        alone.slice_table(FLAT_TOP)
    with pytest.raises(model.ModelError):
        model.Model.front_end(frequency, source.transfer, 0.95, -0.2)


# Touchstone

def generator():
    spec = importlib.util.spec_from_file_location("write_channel_touchstone", CASES / "write_channel_touchstone.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_touchstone_is_generated():
    report("comparing tests/cases/channel.s2p with its generator's output")
    assert (CASES / "channel.s2p").read_text() == generator().text()


def four_port(path, swapped=False):
    """Write the pair as a 4-port, inputs on ports 1 and 2, outputs on 3 and 4, from a 2-port file."""
    side = skrf.Network(str(CASES / "channel.s2p"))
    s = np.zeros((side.f.size, 4, 4), dtype=complex)
    outputs = (3, 2) if swapped else (2, 3)
    for single, (inner, outer) in enumerate(zip((0, 1), outputs)):
        s[:, inner, inner] = side.s[:, 0, 0]
        s[:, outer, outer] = side.s[:, 1, 1]
        s[:, outer, inner] = side.s[:, 1, 0]
        s[:, inner, outer] = side.s[:, 0, 1]
    skrf.Network(frequency=side.frequency, s=s, z0=50).write_touchstone(str(path))
    return path.with_suffix(".s4p")


def test_touchstone_reproduces_the_built_in_channel(tmp_path):
    frequency = grid(stop=50e9)
    s = 2j * np.pi * frequency
    front_end = 0.5 / (1 + s * TAU) ** 2
    through = np.zeros(frequency.size, dtype=complex)
    through[1:] = channel.s21(frequency[1:])
    source = results(front_end * through, frequency)
    built = model.Model(source)
    peak = built.pulses[0].max()

    # Compare with the channel model's own inverse FFT
    bare = model.Model(results(through, frequency))
    _, reference = channel.pulse_response(channel.network(frequency[1:]), time_step=bare.time[1])
    bare_error = np.abs(bare.pulses[0] - reference).max() / reference.max()

    errors = {}
    for name, path in (("2-port", CASES / "channel.s2p"), ("4-port", four_port(tmp_path / "pair"))):
        other = model.Model(model.with_channel(source, path))
        errors[name] = np.abs(other.pulses[0] - built.pulses[0]).max() / peak
    swapped = model.Model(model.with_channel(source, four_port(tmp_path / "swapped", swapped=True)))
    swapped_error = np.abs(swapped.pulses[0] + built.pulses[0]).max() / peak
    report(f"bare channel against its own FFT {bare_error:.1e}; through the files "
           + ", ".join(f"{name} {error:.1e}" for name, error in errors.items())
           + f" of the peak; swapped outputs give the negated pulse within {swapped_error:.1e}")
    assert bare_error < 1e-4
    assert max(errors.values()) < 1e-4
    assert swapped_error < 1e-4


# Bad inputs

def test_missing_or_garbled_block_results_fail(tmp_path):
    frequency = grid()
    good = results(delayed(frequency, (GAIN, DELAY)), frequency)
    path = tmp_path / "results.json"
    good.write(path)
    assert model.load(path).results.corner == "tt"
    report("checking that missing, garbled and implausible block results fail")
    with pytest.raises(BlockResultsError):
        model.load(tmp_path / "absent.json")
    data = json.loads(path.read_text())
    garbled = {"text": path.read_text()[:-40], "field": {k: v for k, v in data.items() if k != "latency"},
               "value": {**data, "outer_level": "high"}, "nan": {**data, "frequency": [float("nan")] * frequency.size}}
    for name, content in garbled.items():
        bad = tmp_path / f"{name}.json"
        bad.write_text(content if isinstance(content, str) else json.dumps(content))
        with pytest.raises(BlockResultsError):
            model.load(bad)
    with pytest.raises(model.ModelError):
        model.Model(dataclasses.asdict(good))

    # Reject a grid that stops short or steps too coarsely
    with pytest.raises(model.ModelError, match="stops too low"):
        model.Model(results(np.exp(-2j * np.pi * grid(stop=20e9) * DELAY), grid(stop=20e9)))
    coarse = grid(step=2e9, stop=200e9)
    s = 2j * np.pi * coarse
    with pytest.raises(model.ModelError, match="too coarse"):
        model.Model(results(delayed(coarse, (GAIN, 400e-12)) / (1 + s * 100e-12), coarse))
    with pytest.raises(model.ModelError):
        model.Model(good).cursors(0, -1e-12)


def test_missing_or_garbled_touchstone_fails(tmp_path):
    frequency = grid(stop=50e9)
    source = results(delayed(frequency, (GAIN, DELAY)), frequency)
    report("checking that missing, garbled and odd Touchstone files fail")
    with pytest.raises(model.ModelError):
        model.with_channel(source, tmp_path / "absent.s2p")
    lines = (CASES / "channel.s2p").read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if line[0].isdigit())

    def with_field(text):
        fields = lines[first].split()
        return "\n".join(lines[:first] + [" ".join(fields[:3] + [text] + fields[4:])] + lines[first + 1:]) + "\n"

    cases = {"garbled.s2p": with_field("0.9x7"), "nan.s2p": with_field("nan"),
             "short.s2p": "\n".join(lines[:first + 3])[:-30] + "\n", "empty.s2p": ""}
    for name, content in cases.items():
        (tmp_path / name).write_text(content)
        with pytest.raises(model.ModelError):
            model.with_channel(source, tmp_path / name)
    side = skrf.Network(str(CASES / "channel.s2p"))
    s = np.zeros((side.f.size, 3, 3), dtype=complex)
    s[:, 1, 0] = side.s[:, 1, 0]
    skrf.Network(frequency=side.frequency, s=s, z0=50).write_touchstone(str(tmp_path / "three"))
    with pytest.raises(model.ModelError, match="3 ports"):
        model.with_channel(source, tmp_path / "three.s3p")
