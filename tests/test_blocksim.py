"""Block simulation readers and measurements against known answers"""

import dataclasses
import types

import numpy as np
import pytest

from wespa import blocksim, budget, corners, deck, measure, model, model_bench
from wespa.block_results import BlockResults

UI = blocksim.UNIT_INTERVAL


def report(message):
    print(f"[blocksim test] {message}", flush=True)


def write_columns(path, *columns):
    """Write rows of numbers as ngspice's wrdata does."""
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n")


def write_wrdata(path, time, waves):
    """Write waveforms with a time column before each, as wrdata does for several vectors."""
    columns = []
    for wave in waves:
        columns += [time, wave]
    write_columns(path, *columns)


# Transfer

@pytest.fixture(scope="module")
def rc_table(tmp_path_factory):
    """Run an RC low-pass in ngspice with the transfer deck's .ac and wrdata lines."""
    folder = tmp_path_factory.mktemp("rc")
    corners.prepare_run_folder(folder)
    frequency = 1e9 * np.arange(41)
    text = "\n".join(["known RC", "Vin in 0 dc 0 ac 1", "R1 in out 100", "C1 out 0 1p", ".control",
                      f"ac lin 40 {frequency[1]:.6g} {frequency[-1]:.6g}", "wrdata transfer.txt v(out)",
                      ".endc", ".end"]) + "\n"
    (folder / "rc.sp").write_text(text)
    report(f"running an RC of 100 ohm and 1 pF in {folder}")
    deck.run_ngspice("rc.sp", folder)
    return folder / "transfer.txt", frequency


def test_transfer_table_of_a_known_rc(rc_table):
    path, frequency = rc_table
    values = blocksim.read_transfer_table(path, frequency)
    expected = 1 / (1 + 2j * np.pi * frequency[1:] * 100 * 1e-12)
    report(f"transfer at 1.6 GHz {values[0]:.4f}, expected {expected[0]:.4f}")
    assert values == pytest.approx(expected, rel=1e-6)
    # A doubled time constant and a conjugated phase both miss
    assert not np.allclose(values, 1 / (1 + 2j * np.pi * frequency[1:] * 200e-12), rtol=1e-3)
    assert not np.allclose(values, np.conj(expected), rtol=1e-3)


def test_transfer_table_fails_when_missing_garbled_or_off_grid(rc_table, tmp_path):
    path, frequency = rc_table
    with pytest.raises(measure.MeasurementError):
        blocksim.read_transfer_table(tmp_path / "none.txt", frequency)
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasurementError):
        blocksim.read_transfer_table(tmp_path / "short.txt", frequency)
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(measure.MeasurementError):
        blocksim.read_transfer_table(tmp_path / "garbled.txt", frequency)
    with pytest.raises(measure.MeasurementError):
        blocksim.read_transfer_table(path, 2 * frequency)
    (tmp_path / "nan.txt").write_text("\n".join([lines[0].split()[0] + " nan 0"] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasurementError):
        blocksim.read_transfer_table(tmp_path / "nan.txt", frequency)


def test_read_transfer_puts_zero_at_zero_hertz(tmp_path):
    frequency = 1e9 * np.arange(6)
    for code in range(8):
        values = (code + 1) * np.exp(-1j * frequency[1:] * 1e-10)
        write_columns(tmp_path / f"transfer{code}.txt", frequency[1:], values.real, values.imag)
    grid, transfer = blocksim.read_transfer(tmp_path, frequency)
    assert transfer.shape == (8, 6)
    assert np.all(transfer[:, 0] == 0)
    assert transfer[5, 3] == pytest.approx(6 * np.exp(-3e-1j))
    (tmp_path / "transfer7.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        blocksim.read_transfer(tmp_path, frequency)


def test_frequency_grid_is_uniform_from_zero():
    grid = blocksim.frequency_grid()
    assert grid[0] == 0
    assert np.diff(grid) == pytest.approx(np.full(grid.size - 1, blocksim.FREQUENCY_STEP))
    assert grid[-1] == pytest.approx(blocksim.FREQUENCY_STOP)
    # The grid holds a 1 ps pulse after zero padding and a window of many channel delays
    assert 1 / blocksim.FREQUENCY_STEP >= 20e-9


# Compression

def levels_output(levels, common_mode=0.5062):
    lines = [f"ctle_common_mode = {common_mode:.6g}"] + [f"ctle_level_{k} = {v:.6g}" for k, v in enumerate(levels)]
    return "\n".join(["Circuit: wespa CTLE settled levels"] + lines) + "\n"


def test_levels_and_ratio_of_known_settled_levels():
    levels = [-0.20, -0.07, 0.075, 0.21]
    common_mode, squeeze = blocksim.read_levels(levels_output(levels))
    assert common_mode == pytest.approx(0.5062)
    assert squeeze.levels == pytest.approx(levels)
    # Lower step 0.13, middle 0.145, upper 0.135: the lower one is the smaller
    assert squeeze.outer_eye_ratio == pytest.approx(0.13 / 0.145, rel=1e-9)
    assert squeeze.outer_level == pytest.approx(0.205, rel=1e-9)
    flipped = blocksim.compression(-np.array(levels)[::-1])
    assert flipped.outer_eye_ratio == pytest.approx(0.13 / 0.145, rel=1e-9)
    upper = blocksim.compression([-0.21, -0.075, 0.07, 0.20])
    assert upper.outer_eye_ratio == pytest.approx(0.13 / 0.145, rel=1e-9)


def test_compression_fails_on_levels_that_do_not_rise():
    with pytest.raises(measure.MeasurementError):
        blocksim.compression([-0.2, -0.07, -0.08, 0.2])
    with pytest.raises(measure.MeasurementError):
        blocksim.compression([0.2, 0.07, -0.07, -0.2])
    with pytest.raises(measure.MeasurementError):
        blocksim.compression([-0.2, np.nan, 0.07, 0.2])
    with pytest.raises(measure.MeasurementError):
        blocksim.compression([-0.2, 0.07, 0.2])


def test_read_levels_fails_on_a_missing_or_garbled_level():
    output = levels_output([-0.2, -0.07, 0.07, 0.2])
    with pytest.raises(measure.MeasurementError):
        blocksim.read_levels(output.replace("ctle_level_2 = ", "ctle_level_2 = x"))
    with pytest.raises(measure.MeasurementError):
        blocksim.read_levels("\n".join(line for line in output.splitlines() if "level_3" not in line))
    with pytest.raises(measure.MeasurementError):
        blocksim.read_levels(output.replace("ctle_common_mode", "common"))


def test_level_volts_are_the_transmitters():
    assert blocksim.level_volts() == pytest.approx([-0.8, -0.8 / 3, 0.8 / 3, 0.8])


def test_figure_must_be_printed():
    assert blocksim.figure("note\nctle_common_mode = 5.0620e-01\n", "ctle_common_mode") == pytest.approx(0.5062)
    with pytest.raises(measure.MeasurementError):
        blocksim.figure("ctle_common_mode = \n", "ctle_common_mode")
    with pytest.raises(measure.MeasurementError):
        blocksim.figure("", "ctle_common_mode")


# Thresholds

def test_dac_output_needs_every_code():
    good = "\n".join(f"dac_{code} = {(code - 127.5) * 3.4e-3:.6e}" for code in range(256))
    dac = blocksim.read_dac(good)
    assert dac[255] - dac[0] == pytest.approx(0.867)
    assert dac[0] < 0 < dac[255]
    with pytest.raises(measure.MeasurementError):
        blocksim.read_dac("\n".join(good.splitlines()[:255]))
    with pytest.raises(measure.MeasurementError):
        blocksim.read_dac(good.replace("dac_77 = ", "dac_77 = x"))


def test_balance_point_of_a_known_sweep():
    sweep = np.arange(0.05, 0.15, 0.5e-3)
    output = 0.24 * np.tanh((sweep - 0.1234) / 0.02)
    assert blocksim.balance_point(sweep, output) == pytest.approx(0.1234, abs=2e-5)
    with pytest.raises(measure.MeasurementError):
        blocksim.balance_point(sweep, -output)
    with pytest.raises(measure.MeasurementError):
        blocksim.balance_point(sweep, output * np.cos(80 * (sweep - 0.1234)))
    with pytest.raises(measure.MeasurementError):
        blocksim.balance_point(sweep, output + 0.3)


def test_read_balance_fails_on_a_missing_sweep(tmp_path):
    sweep = np.arange(-0.04, 0.04, 0.5e-3)
    write_wrdata(tmp_path / "balance16.txt", sweep, [np.tanh((sweep - 0.01) / 0.02)])
    assert blocksim.read_balance(tmp_path, 16) == pytest.approx(0.01, abs=2e-5)
    with pytest.raises(measure.MeasurementError):
        blocksim.read_balance(tmp_path, 32)


def test_threshold_map_of_a_known_line():
    codes = np.arange(256)
    dac = (codes - 127.5) * 3.4e-3
    swept = list(blocksim.BALANCE_CODES)
    # The preamp balances on the line 1.02 x + 0.5 mV of the DAC output
    balance = 1.02 * dac[swept] + 0.5e-3
    thresholds = blocksim.threshold_map(dac, swept, balance)
    assert thresholds == pytest.approx(1.02 * dac + 0.5e-3, abs=1e-12)
    report(f"threshold at code 200 {thresholds[200] * 1e3:.3f} mV")
    assert thresholds[200] == pytest.approx(1.02 * 72.5 * 3.4e-3 + 0.5e-3)


def test_threshold_map_fails_without_ends_or_on_a_falling_dac():
    codes = np.arange(256)
    dac = (codes - 127.5) * 3.4e-3
    with pytest.raises(measure.MeasurementError):
        blocksim.threshold_map(dac, [16, 128, 255], dac[[16, 128, 255]])
    with pytest.raises(measure.MeasurementError):
        blocksim.threshold_map(-dac, [0, 128, 255], -dac[[0, 128, 255]])
    with pytest.raises(measure.MeasurementError):
        blocksim.threshold_map(dac, [0, 255], dac[[0]])


def test_nearest_codes():
    thresholds = (np.arange(256) - 127.5) * 3.4e-3
    assert blocksim.nearest_codes(thresholds, [0.1, 0.0, -0.1]) == [157, 127, 98]


# Clock and decision timing

def clock_wave(time, delay_rising, delay_falling, first=7.5e-12):
    """Return a source square wave crossing at first + k UI and a trunk delayed per edge."""
    phase = np.floor((time - first) / UI).astype(int)
    source = np.where(phase % 2 == 0, 1.0, -1.0)
    source[time < first] = -1.0
    trunk = np.full_like(time, -1.0)
    for k in range(int((time[-1] - first) / UI) + 1):
        edge = first + k * UI + (delay_rising if k % 2 == 0 else delay_falling)
        trunk = np.where(time >= edge, 1.0 if k % 2 == 0 else -1.0, trunk)
    return source, trunk


def test_clock_delay_of_known_shifted_edges():
    time = np.arange(0, 2e-9, 0.25e-12)
    source, trunk = clock_wave(time, 6e-12, 12e-12)
    assert blocksim.clock_delay(time, source, trunk, 0.4e-9) == pytest.approx(9e-12, abs=0.3e-12)
    source, trunk = clock_wave(time, 12e-12, 6e-12)
    assert blocksim.clock_delay(time, source, trunk, 0.4e-9) == pytest.approx(9e-12, abs=0.3e-12)
    with pytest.raises(measure.MeasurementError):
        blocksim.clock_delay(time, source, np.full_like(time, 0.3), 0.4e-9)
    with pytest.raises(measure.MeasurementError):
        blocksim.clock_delay(time, source, trunk, 2e-9)


def test_flip_instant_of_known_decisions():
    lead = np.array([30, 26, 22, 18, 14, 10, 6, 2]) * 1e-12
    new = lead > 11e-12
    assert blocksim.flip_instant(lead, new) == pytest.approx(12e-12)
    with pytest.raises(measure.MeasurementError):
        blocksim.flip_instant(lead, ~new)
    with pytest.raises(measure.MeasurementError):
        blocksim.flip_instant(lead, (lead > 11e-12) ^ (lead == 26e-12))
    with pytest.raises(measure.MeasurementError):
        blocksim.flip_instant(lead, lead > 27e-12)
    with pytest.raises(measure.MeasurementError):
        blocksim.flip_instant(lead, np.ones(lead.size, dtype=bool))


def sampler_waves(clock, decision_even, decision_odd, step=0.25e-12):
    """Return the timing probes of an ideal sampler on the vernier data.

    The trunk lags the source by clock, the input follows the vernier's PWL, and each
    latch takes the sign of the input decision seconds before its trunk crossing and
    holds it until its next crossing.
    """
    crossings, offsets = blocksim.vernier_schedule()
    time = np.arange(0, crossings[-1] + 3 * UI, step)
    points = np.array(blocksim.vernier_points(crossings, offsets, blocksim.VERNIER_SWING))
    data = np.interp(time, points[:, 0], points[:, 1])
    source, trunk = clock_wave(time, clock, clock)
    waves = {"source": source, "trunk": trunk, "input": data}
    for name, rising, decision in (("odd", True, decision_odd), ("even", False, decision_even)):
        edges = measure.crossings(time, trunk, rising=rising)
        held = np.zeros_like(time)
        for edge in edges:
            value = np.sign(np.interp(edge - decision, time, data))
            held = np.where(time >= edge, value, held)
        waves[name] = held
    return time, waves, crossings, offsets


def test_decision_delay_of_an_ideal_sampler():
    time, waves, crossings, offsets = sampler_waves(4e-12, 8.3e-12, 12.6e-12)
    even, odd = blocksim.decision_delay(time, waves, crossings, offsets, 4e-12)
    report(f"decision delays {even * 1e12:.2f} ps (even) and {odd * 1e12:.2f} ps (odd), set at 8.3 and 12.6 ps")
    assert even == pytest.approx(8.3e-12, abs=1.1e-12)
    assert odd == pytest.approx(12.6e-12, abs=1.1e-12)


def test_decision_delay_fails_on_a_sampler_that_never_flips():
    time, waves, crossings, offsets = sampler_waves(4e-12, 8.3e-12, 12.6e-12)
    waves["even"] = np.ones_like(time)
    with pytest.raises(measure.MeasurementError):
        blocksim.decision_delay(time, waves, crossings, offsets, 4e-12)


def test_read_timing_fails_on_a_run_that_stopped_early(tmp_path):
    time, waves, crossings, offsets = sampler_waves(4e-12, 8.3e-12, 12.6e-12)
    probes = [waves[name] for name in blocksim.TIMING_PROBES]
    write_wrdata(tmp_path / "timing.txt", time, probes)
    clock, even, odd = blocksim.read_timing(tmp_path)
    assert clock == pytest.approx(4e-12, abs=0.3e-12)
    keep = time < time[-1] - 3 * UI
    write_wrdata(tmp_path / "timing.txt", time[keep], [probe[keep] for probe in probes])
    with pytest.raises(deck.SimulationError):
        blocksim.read_timing(tmp_path)
    (tmp_path / "timing.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        blocksim.read_timing(tmp_path)


# Latency

def latency_waves(change, switches, supply=0.7, stop=3.5e-9, step=1e-12, first_edge=95e-12):
    """Return a 2 GHz clock, a code bit that rises at change and outputs that fall at their switch times."""
    time = np.arange(0, stop, step)
    clock = np.where(((time - first_edge) % 500e-12) < 250e-12, supply, 0.0)
    clock[time < first_edge] = 0.0
    waves = {"clock": clock, "code": np.where(time >= change, supply, 0.0)}
    for stream, switch in enumerate(switches):
        waves[f"d{stream}"] = np.where(time >= switch, 0.0, supply)
    return time, waves


def test_code_latency_of_known_switches():
    # Rising edges at 95 + 500 k ps, the last output switches at 1870 ps, so the edge at 2095 ps is first
    switches = [1500e-12] * 7 + [1870e-12]
    time, waves = latency_waves(622e-12, switches)
    assert blocksim.code_latency(time, waves, 0.7, True, False) == pytest.approx(2095e-12 - 622e-12, abs=2e-12)
    switches = [1870e-12] + [1500e-12] * 7
    time, waves = latency_waves(622e-12, switches)
    assert blocksim.code_latency(time, waves, 0.7, True, False) == pytest.approx(1473e-12, abs=2e-12)
    time, waves = latency_waves(622e-12, [1300e-12] * 8)
    assert blocksim.code_latency(time, waves, 0.7, True, False) == pytest.approx(973e-12, abs=2e-12)


def test_code_latency_fails_on_a_bad_run():
    time, waves = latency_waves(622e-12, [1300e-12] * 8)
    with pytest.raises(measure.MeasurementError):
        blocksim.code_latency(time, waves, 0.7, False, True)
    late = waves.copy()
    late["d3"] = np.where(time >= 3.3e-9, 0.0, 0.7)
    with pytest.raises(measure.MeasurementError):
        blocksim.code_latency(time, late, 0.7, True, False)
    twice = waves.copy()
    twice["code"] = np.where((time >= 622e-12) & (time < 2e-9), 0.7, 0.0)
    with pytest.raises(measure.MeasurementError):
        blocksim.code_latency(time, twice, 0.7, True, False)
    back = waves.copy()
    back["d5"] = np.where((time >= 1300e-12) & (time < 2.7e-9), 0.0, 0.7)
    with pytest.raises(measure.MeasurementError):
        blocksim.code_latency(time, back, 0.7, True, False)


def test_read_latency_fails_on_a_run_that_stopped_early(tmp_path):
    time, waves = latency_waves(622e-12, [1300e-12] * 8)
    probes = [waves[name] for name in blocksim.LATENCY_PROBES]
    write_wrdata(tmp_path / "latency.txt", time, probes)
    assert blocksim.read_latency(tmp_path, 0.7, True, False) == pytest.approx(973e-12, abs=2e-12)
    keep = time < 3.0e-9
    write_wrdata(tmp_path / "latency.txt", time[keep], [probe[keep] for probe in probes])
    with pytest.raises(deck.SimulationError):
        blocksim.read_latency(tmp_path, 0.7, True, False)


# Lane phase

def block_results(**changes):
    frequency = blocksim.FREQUENCY_STEP * np.arange(17)
    fields = dict(corner="tt", source="analytic", frequency=frequency,
                  transfer=np.ones((8, frequency.size), dtype=complex), outer_eye_ratio=0.95, outer_level=0.22,
                  ratio_code=0, ctle_common_mode=0.5, thresholds=np.zeros((3, 256)), clock_delay=5e-12,
                  preamp_delay=9e-12, latency=1e-9)
    fields.update(changes)
    return BlockResults(**fields)


def test_source_delay_places_the_decision_on_the_model_phase():
    results = block_results()
    phase = 449.4e-12
    delay = blocksim.source_delay(results, phase)
    # The source crosses EDGE / 2 after its delay, the trunk clock_delay later, the decision preamp_delay earlier
    decided = delay + blocksim.EDGE / 2 + results.clock_delay - results.preamp_delay
    assert (decided - blocksim.START - phase) / UI == pytest.approx(round((decided - blocksim.START - phase) / UI),
                                                                   abs=1e-9)
    assert 0 <= delay < UI
    assert delay == pytest.approx((1e-9 + 449.4e-12 + 9e-12 - 5e-12 - 7.5e-12) % UI, abs=1e-15)
    swapped = dataclasses.replace(results, clock_delay=9e-12, preamp_delay=5e-12)
    assert blocksim.source_delay(swapped, phase) == pytest.approx(delay - 8e-12, abs=1e-15)


def test_read_balance_fails_on_a_sweep_that_stopped_early(tmp_path):
    sweep = np.arange(-0.04, 0.02, 0.5e-3)
    write_wrdata(tmp_path / "balance16.txt", sweep, [np.tanh((sweep - 0.01) / 0.02)])
    with pytest.raises(deck.SimulationError):
        blocksim.read_balance(tmp_path, 16)


def test_measured_thresholds_on_transistors(tmp_path):
    header = corners.prepare_run_folder(tmp_path, "tt")
    codes = [200, 128, 56]
    report(f"measuring the thresholds at codes {codes} at tt in {tmp_path}")
    found = blocksim.measure_thresholds(tmp_path, header, 0.7, 0.542, codes)
    report(f"thresholds {np.round(found * 1e3, 2)} mV")
    # The DAC steps about 2.7 mV a code, and the preamp balances within a few mV of it
    assert found == pytest.approx((np.array(codes) - 127.5) * 2.69e-3, abs=8e-3)
    assert found[0] > 0.15 and found[2] < -0.15


# Budget and model bench

def test_eye_width_of_a_known_opening():
    phases = np.arange(0, 63e-12, 1e-12)
    openings = np.minimum(phases - 12.3e-12, 55.6e-12 - phases)
    assert budget.eye_width(phases, openings, 30e-12) == pytest.approx(43.3e-12, abs=1e-15)
    assert budget.eye_width(phases, openings[::-1].copy(), 30e-12) == pytest.approx(43.3e-12, abs=1e-15)
    with pytest.raises(measure.MeasurementError):
        budget.eye_width(phases, openings, 5e-12)
    with pytest.raises(measure.MeasurementError):
        budget.eye_width(phases, openings + 20e-12, 30e-12)
    with pytest.raises(measure.MeasurementError):
        budget.eye_width(phases[::-1], openings, 30e-12)


def test_cursor_sums_split_pre_and_post_cursors():
    offsets = np.array([-2, -1, 0, 1, 2, 3])
    values = np.array([0.01, -0.02, 0.5, 0.1, -0.05, 0.02])
    before, after = budget.cursor_sums(offsets, values)
    assert before == pytest.approx(0.03)
    assert after == pytest.approx(0.17)


@pytest.fixture(scope="module")
def analytic_link():
    """Return a model of a delayed first-order low-pass at every code, and its choice at code 0."""
    frequency = 50e6 * np.arange(2001)
    transfer = 0.3 / (1 + 2j * np.pi * frequency * 25e-12) * np.exp(-2j * np.pi * frequency * 200e-12)
    results = block_results(frequency=frequency, transfer=np.tile(transfer, (8, 1)), latency=1.2e-9,
                            thresholds=np.tile((np.arange(256) - 127.5) * 3.4e-3, (3, 1)))
    link = model.Model(results)
    peak = link.peak(0)
    phases = peak + 1e-12 * np.arange(-31, 32)
    smallest = np.array([link.statistical_eyes(0, phase).min() for phase in phases])
    phase = float(phases[np.argmax(smallest)])
    choice = types.SimpleNamespace(code=0, phase=phase, eyes=link.eyes(0, phase), peak_phase=peak,
                                   phases=np.tile(phases, (8, 1)), smallest=np.tile(smallest, (8, 1)))
    return link, choice


def test_voltage_budget_lines_add_up(analytic_link):
    link, choice = analytic_link
    eye, rows = budget.voltage_rows(link, choice)
    value = {term.split(",")[0]: number for term, number, _ in rows}
    report(f"budget of eye {eye}: " + ", ".join(f"{term} {number:.2f}" for term, number, _ in rows[:7]))
    assert value["transmitter eye into a matched load"] == pytest.approx(800 / 3)
    linear = [number for term, number, _ in rows if term == "peak-distortion eye, linear"][0]
    compressed = [number for term, number, _ in rows if term == "peak-distortion eye"][0]
    squeeze = [number for term, number, _ in rows if term.startswith("outer-level compression")][0]
    assert (value["main cursor step at the preamp inputs"] + value["pre-cursors"] + value["post-cursors"]
            == pytest.approx(linear, abs=1e-9))
    assert linear + squeeze == pytest.approx(compressed, abs=1e-9)
    assert squeeze < 0
    statistical = choice.eyes.statistical[eye] * 1e3
    assert compressed + value["interference at 1e-12 rather than worst case"] + value["jitter of 1 ps rms at 1e-12"] \
        == pytest.approx(statistical, abs=1e-9)
    assert value["DAC step at this corner"] == pytest.approx(3.4, abs=1e-9)
    assert eye == int(np.argmin(choice.eyes.statistical))


def test_timing_budget_of_the_analytic_link(analytic_link):
    link, choice = analytic_link
    rows = {term: (value, unit, kind) for term, value, unit, kind in budget.timing_rows(link, choice)}
    assert rows["8 GHz source delay for the lane"][0] == pytest.approx(
        blocksim.source_delay(link.results, choice.phase) * 1e12)
    assert rows["the same in clk_2g cycles, rounded up"][0] == 3
    assert rows["clock buffer, source to 8 GHz trunk"] == (pytest.approx(5.0), "ps", "schematic")
    assert 0 < rows["eye width at 1e-12, smallest eye"][0] < rows[
        "eye width, same pattern (the specification's row: 0.3 UI at ss)"][0] < 1


def test_model_bench_folder_and_figures(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.run_folder("ss", tmp_path) == tmp_path.resolve()
    assert model_bench.run_folder("ss").name == "model-ss"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert model_bench.run_folder("ss", tmp_path) == (tmp_path / "signoff").resolve()
    eyes = model.Eyes(same_pattern=np.array([0.101, 0.099, 0.103]), peak_distortion=np.array([0.07, 0.068, 0.072]),
                      statistical=np.array([0.066, 0.065, 0.069]))
    choice = types.SimpleNamespace(code=2, phase=449.4e-12, peak_phase=447.4e-12, eyes=eyes)
    found = dict(model_bench.figures(block_results(), choice, 8.9e-12))
    assert found["eye_1e12_mv"] == pytest.approx(65.0)
    assert found["eye_pda_mv"] == pytest.approx(68.0)
    assert found["eye_same_pattern_mv"] == pytest.approx(99.0)
    assert found["eye_1e12_upper_mv"] == pytest.approx(69.0)
    assert found["ctle_code"] == 2
    assert found["phase_ps"] == pytest.approx(449.4)
    assert found["latency_ns"] == pytest.approx(1.0)


def test_stepped_codes_hold_the_start_code_and_step_once():
    lines = blocksim.stepped_codes("thr", 127, 128, 8, 0.7)
    report(f"127 to 128: {lines[0]} | {lines[14]}")
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    # Bits 0 to 6 fall from 1 to 0 and bit 7 rises, all at 0.2 ns with a 15 ps edge
    for bit in range(7):
        assert sources[f"Vthr{bit}"] == f"Vthr{bit} thr{bit}_source 0 PWL(0 0.7 2.000e-10 0.7 2.150e-10 0.0)"
    assert sources["Vthr7"] == "Vthr7 thr7_source 0 PWL(0 0.0 2.000e-10 0.0 2.150e-10 0.7)"
    assert sum(line.startswith("R") and line.endswith(" 1k") for line in lines) == 8
    # A code that does not change holds its bits still
    still = {line.split()[0]: line for line in blocksim.static_codes("thr", 127, 8, 0.7) if line.startswith("V")}
    assert still["Vthr0"] == "Vthr0 thr0_source 0 0.7" and still["Vthr7"] == "Vthr7 thr7_source 0 0"
    assert not any("PWL" in line for line in still.values())


def test_timing_deck_steps_the_middle_code_before_its_first_data_edge():
    text = blocksim.timing_deck("header.spice", [], 0.7, 0.5, blocksim.MIDDLE_CODE)
    assert "Vthr7 thr7_source 0 PWL(0 0.0 2.000e-10 0.0 2.150e-10 0.7)" in text
    crossings, offsets = blocksim.vernier_schedule()
    first_edge = crossings[0] + offsets[0] - blocksim.DATA_EDGE / 2
    report(f"code steps at {blocksim.CODE_STEP * 1e9:.3f} ns, first data edge at {first_edge * 1e9:.3f} ns")
    assert blocksim.CODE_STEP + blocksim.EDGE < first_edge - 100e-12


def test_latency_deck_skips_plain_newton_only_when_asked():
    first = blocksim.latency_deck("header.spice", [], 0.7, 0.5, 0.08)
    second = blocksim.latency_deck("header.spice", [], 0.7, 0.5, 0.08, straight_to_gmin=False)
    report("latency deck: noopiter in the first run, plain Newton in the second")
    assert ".option noopiter" in first.splitlines()
    assert not any(line.startswith(".option noopiter") for line in second.splitlines())
    assert ".option rshunt=1e9" in first.splitlines() and ".option rshunt=1e9" in second.splitlines()
    assert "Vthr7 thr7_source 0 0.7" in first and "ic=0" in first


def test_latency_runs_again_only_when_its_operating_point_fails(tmp_path, monkeypatch):
    runs = []

    def fake_simulate(log_text):
        def simulate(folder, name, text):
            runs.append(".option noopiter" in text.splitlines())
            if len(runs) == 1:
                (folder / f"{name}.log").write_text(log_text)
                raise deck.SimulationError("first run failed")
            return "", 0.0
        return simulate

    monkeypatch.setattr(blocksim, "simulate", fake_simulate("Error: Transient op failed, timestep too small\n"))
    blocksim.run_latency(tmp_path, "header.spice", [], 0.7, 0.5, 0.08)
    report(f"latency runs after a failed operating point, noopiter in each: {runs}")
    assert runs == [True, False]
    runs.clear()
    collapsed = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-24\n"
    monkeypatch.setattr(blocksim, "simulate", fake_simulate(collapsed))
    with pytest.raises(deck.SimulationError):
        blocksim.run_latency(tmp_path, "header.spice", [], 0.7, 0.5, 0.08)
    assert runs == [True]
