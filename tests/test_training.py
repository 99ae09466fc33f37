"""Tests of the slice emulator, the training harness and the logic bench's measurements."""

import json
import subprocess
import sys

import numpy as np
import pytest

from wespa import decode, logic_bench, pam4, slice_table, training

LEVELS = np.array([-0.15, -0.05, 0.05, 0.15])
LSB = 2.5e-3
# The lower DAC is shifted by 80 codes, so that a swapped slicer order shows
ZERO_CODES = (128, 128, 48)
CENTRE_CODES = (168, 128, 8)


def known_table(noise_rms=0.0, jitter_rms=0.0, latency=2e-9, slope=0.0):
    """Return a table whose samples sit exactly on four levels, with thresholds of 2.5 mV a code."""
    symbols = pam4.compared_symbols()
    samples = np.tile(LEVELS[symbols], (slice_table.CTLE_CODES, 1))
    slopes = np.full_like(samples, slope)
    codes = np.arange(slice_table.THRESHOLD_CODES)
    thresholds = np.array([(codes - zero) * LSB for zero in ZERO_CODES])
    return slice_table.SliceTable(corner="tt", source="test", unit_interval=62.5e-12, phase=0.0,
                                  symbols=symbols, samples=samples, slopes=slopes, thresholds=thresholds,
                                  latency=latency, noise_rms=noise_rms, jitter_rms=jitter_rms)


def expected_decisions(cycle, first=0):
    symbols = pam4.compared_symbols()[(first + 8 * cycle + np.arange(8)) % pam4.PERIOD]
    return decode.levels_to_decisions(symbols)


def test_decisions_of_a_known_eye():
    emulator = training.SliceEmulator(known_table())
    for cycle in range(40):
        decisions = emulator.decisions((0, *CENTRE_CODES))
        assert np.array_equal(decisions, expected_decisions(cycle))


def test_d2g_bits_of_a_known_eye():
    emulator = training.SliceEmulator(known_table())
    symbols = pam4.compared_symbols()
    for cycle in range(40):
        word = emulator.word((0, *CENTRE_CODES))
        # Bit 8 s + k is slicer s (0 upper) at stream k, which holds symbol 8 n + k
        for k in range(8):
            level = symbols[(8 * cycle + k) % pam4.PERIOD]
            assert (word >> k) & 1 == (level == 3)
            assert (word >> (8 + k)) & 1 == (level >= 2)
            assert (word >> (16 + k)) & 1 == (level >= 1)


def test_swapped_slicer_order_is_caught():
    emulator = training.SliceEmulator(known_table())
    words = [emulator.word((0, *CENTRE_CODES)) for _ in range(16)]
    right = [decode.decisions_to_word(expected_decisions(cycle)) for cycle in range(16)]
    swapped = [decode.decisions_to_word(expected_decisions(cycle)[::-1]) for cycle in range(16)]
    assert words == right
    assert words != swapped


def test_block_words_match_cycle_by_cycle_words():
    table = known_table(noise_rms=1e-3, jitter_rms=1e-12, slope=2e9)
    blocked = training.SliceEmulator(table, seed=3, stream_rotation=3)
    direct = training.SliceEmulator(table, seed=3, stream_rotation=3)
    codes = (0, *CENTRE_CODES)
    for cycle in range(3000):
        if cycle % 97 == 0:
            codes = (cycle % 8, 168 + cycle % 5, 128 - cycle % 3, 88 + cycle % 7)
        assert blocked.word(codes) == direct.word_direct(codes)


@pytest.mark.parametrize("latency, cycles", [(2e-9, 4), (1.9e-9, 4), (2.1e-9, 5), (0.0, 0)])
def test_a_code_takes_effect_after_the_latency(latency, cycles):
    emulator = training.SliceEmulator(known_table(latency=latency))
    assert emulator.latency_cycles == cycles
    for _ in range(10):
        emulator.decisions((0, *CENTRE_CODES))
    # Move the middle threshold above the upper level, so the middle slicer decides 0.
    # Cycles 10 to 17 each hold a symbol of level 2 or 3, so the old code shows.
    high = (0, 168, 255, 8)
    seen = [emulator.decisions(high)[1].any() for _ in range(8)]
    assert seen == [True] * cycles + [False] * (8 - cycles)


def test_a_wrong_latency_is_caught():
    emulator = training.SliceEmulator(known_table(latency=2e-9))
    for _ in range(10):
        emulator.decisions((0, *CENTRE_CODES))
    seen = [emulator.decisions((0, 168, 255, 8))[1].any() for _ in range(8)]
    assert seen != [True] * 3 + [False] * 5
    assert seen != [True] * 5 + [False] * 3


def test_random_transition_flips_only_while_a_code_is_on_its_way():
    emulator = training.SliceEmulator(known_table(latency=2e-9), random_transition=True)
    for cycle in range(10):
        assert np.array_equal(emulator.decisions((0, *CENTRE_CODES)), expected_decisions(cycle))
    flips = [emulator.decisions((0, *CENTRE_CODES[:2], 10)) for _ in range(4)]
    assert any(not np.array_equal(flip, expected_decisions(10 + i)) for i, flip in enumerate(flips))
    for cycle in range(14, 30):
        assert np.array_equal(emulator.decisions((0, *CENTRE_CODES[:2], 10)), expected_decisions(cycle))


def test_divider_start_state_shifts_four_symbols():
    first = training.SliceEmulator(known_table(), start_state=0)
    second = training.SliceEmulator(known_table(), start_state=1)
    one = np.concatenate([first.decisions((0, *CENTRE_CODES)) for _ in range(6)], axis=1)
    other = np.concatenate([second.decisions((0, *CENTRE_CODES)) for _ in range(5)], axis=1)
    assert np.array_equal(other, one[:, 4:44])
    assert not np.array_equal(other, one[:, :40])


def test_noise_is_drawn_whatever_the_codes():
    table = known_table(noise_rms=1e-3, jitter_rms=1e-12, slope=1e9)
    steady = training.SliceEmulator(table, seed=7, latency=0.0)
    moved = training.SliceEmulator(table, seed=7, latency=0.0)
    codes = (0, *CENTRE_CODES)
    for cycle in range(2000):
        word = steady.word(codes)
        other = moved.word((3, 200, 10, 40) if 500 <= cycle < 1500 else codes)
        if cycle >= 1500:
            assert word == other


@pytest.mark.parametrize("noise_rms, jitter_rms, slope", [(1e-3, 0.0, 0.0), (0.0, 1e-12, 1e9), (0.0, 1e-12, -1e9)])
def test_noise_and_jitter_move_decisions_by_their_sigma(noise_rms, jitter_rms, slope):
    # A threshold one sigma below a level is crossed by about 16% of that level's symbols
    table = known_table(noise_rms=noise_rms, jitter_rms=jitter_rms, slope=slope)
    table.thresholds[1] = table.thresholds[1] + LEVELS[2] - 1e-3 - table.thresholds[1][128]
    emulator = training.SliceEmulator(table, seed=11, latency=0.0)
    symbols = pam4.compared_symbols()
    below = total = 0
    for cycle in range(4000):
        decisions = emulator.decisions((0, *CENTRE_CODES))
        level_two = symbols[(8 * cycle + np.arange(8)) % pam4.PERIOD] == 2
        below += int(np.count_nonzero(decisions[1][level_two] == 0))
        total += int(np.count_nonzero(level_two))
    assert below / total == pytest.approx(0.1587, abs=0.025)


def test_noise_is_drawn_for_each_slicer_and_jitter_shared():
    # Put all three thresholds on one level: shared jitter keeps them together, noise does not
    for noise_rms, jitter_rms, together in ((0.0, 1e-12, True), (1e-3, 0.0, False)):
        table = known_table(noise_rms=noise_rms, jitter_rms=jitter_rms, slope=1e9)
        emulator = training.SliceEmulator(table, seed=5, latency=0.0)
        codes = [zero + round(LEVELS[2] / LSB) for zero in ZERO_CODES]
        decisions = np.concatenate([emulator.decisions((0, *codes)) for _ in range(200)], axis=1)
        same = np.array_equal(decisions[0], decisions[1]) and np.array_equal(decisions[1], decisions[2])
        assert same == together


def test_offsets_move_each_slicer():
    table = known_table()
    emulator = training.SliceEmulator(table, offsets=(0.06, 0.0, 0.0))
    decisions = np.concatenate([emulator.decisions((0, *CENTRE_CODES)) for _ in range(20)], axis=1)
    # An upper threshold 60 mV higher sits above the top level and never decides 1
    assert not decisions[0].any()
    assert decisions[1].any() and decisions[2].any()


def test_eye_centre_codes_of_a_known_eye():
    codes, centres = training.eye_centre_codes(known_table(), 0)
    assert codes == list(CENTRE_CODES)
    assert centres == pytest.approx([0.10, 0.0, -0.10])
    # An offset of +10 mV on the upper slicer puts its centre 4 codes lower
    codes, _ = training.eye_centre_codes(known_table(), 0, offsets=(0.01, 0.0, -0.01))
    assert codes == [164, 128, 12]


@pytest.mark.parametrize("order", [0, 1])
def test_eye_centre_takes_the_lowest_above_and_the_highest_below(order):
    table = known_table()
    upper = np.flatnonzero(table.symbols == 3)[:2]
    lower = np.flatnonzero(table.symbols == 2)[:2]
    table.samples[0, upper[order]] = 0.13
    table.samples[0, upper[1 - order]] = 0.17
    table.samples[0, lower[order]] = 0.06
    table.samples[0, lower[1 - order]] = 0.04
    codes, centres = training.eye_centre_codes(table, 0)
    assert centres[0] == pytest.approx(0.095)
    assert codes[0] == 166


def test_eye_spans_take_noise_off_both_sides():
    table = known_table(noise_rms=1e-3)
    assert logic_bench.eye_spans(table) == pytest.approx(np.full(8, 0.10 - 6e-3))
    table = known_table(noise_rms=0.0, jitter_rms=1e-12, slope=2e9)
    assert logic_bench.eye_spans(table) == pytest.approx(np.full(8, 0.10 - 12e-3))
    table.samples[5, table.symbols == 2] += 0.01
    assert int(np.argmax(logic_bench.eye_spans(table))) == 5


def test_words_decode_in_time_order():
    symbols = pam4.compared_symbols()[:16]
    word = 0
    for i, level in enumerate(symbols):
        first, second = pam4.LEVEL_TO_GRAY[int(level)]
        word |= first << (2 * i + 1) | second << (2 * i)
    assert np.array_equal(training.word_symbols(word), symbols)
    assert training.pattern_errors(np.tile(pam4.compared_symbols(), 2)[5:69]) == (5, 0)
    reversed_word = training.word_symbols(word)[::-1]
    assert training.pattern_errors(np.concatenate([reversed_word, reversed_word]))[1] > 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(slice_table.SliceTableError):
        training.train(tmp_path / "none.json", tmp_path / "run")


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "table.json"
    path.write_text("{ not json")
    with pytest.raises(slice_table.SliceTableError):
        training.train(path, tmp_path / "run")
    data = json.loads(known_table().to_json())
    data["samples"] = data["samples"][:3]
    path.write_text(json.dumps(data))
    with pytest.raises(slice_table.SliceTableError):
        training.train(path, tmp_path / "run")


@pytest.mark.parametrize("content", [None, "{ not json", '{"corner": "tt"}'])
def test_bench_exits_non_zero_without_a_good_table(tmp_path, content):
    path = tmp_path / "table.json"
    if content is not None:
        path.write_text(content)
    run = subprocess.run([sys.executable, "-m", "wespa.logic_bench", "--table", str(path),
                          "--folder", str(tmp_path / "run")], capture_output=True, text=True,
                         cwd=training.ROOT)
    assert run.returncode != 0
    assert "cannot run" in run.stdout
    assert "failures =" not in run.stdout


def test_bench_exits_non_zero_without_the_ss_table(tmp_path):
    run = subprocess.run([sys.executable, "-m", "wespa.logic_bench", "--ss-table", str(tmp_path / "none.json"),
                          "--folder", str(tmp_path / "run")], capture_output=True, text=True, cwd=training.ROOT)
    assert run.returncode != 0
    assert "cannot run" in run.stdout
    assert "failures =" not in run.stdout


def test_emulator_rejects_bad_settings():
    with pytest.raises(ValueError):
        training.SliceEmulator(known_table(), start_state=2)
    with pytest.raises(ValueError):
        training.SliceEmulator(known_table(), offsets=(0.0, 0.0))
    with pytest.raises(ValueError):
        training.SliceEmulator(known_table(), latency=-1e-9)
    with pytest.raises(ValueError):
        training.SliceEmulator(known_table(), inverted=(True, False))


# Stimulus tables of the logic bench

def test_eye_bounds_of_a_known_table():
    table = known_table()
    assert logic_bench.eye_bounds(table, 0, 0) == pytest.approx((0.05, 0.15))
    assert logic_bench.eye_bounds(table, 0, 1) == pytest.approx((-0.05, 0.05))
    assert logic_bench.eye_bounds(table, 0, 2) == pytest.approx((-0.15, -0.05))


def test_clean_windows_of_a_known_table():
    table = known_table()
    # Thresholds of 2.5 mV a code from zero codes 128, 128 and 48 against levels of +-50 and +-150 mV
    assert logic_bench.clean_window(table, 0, 0) == (148, 187)
    assert logic_bench.clean_window(table, 0, 1) == (108, 147)
    assert logic_bench.clean_window(table, 0, 2) == (0, 27)
    # An offset of +10 mV moves the window 4 codes down
    assert logic_bench.clean_window(table, 0, 1, offset=0.01) == (104, 143)
    table.samples[0, table.symbols == 2] = -0.06
    assert logic_bench.clean_window(table, 0, 1) is None


def test_closed_eyes_of_a_known_table():
    middle = logic_bench.close_eye(known_table(), 1, depth=0.02)
    upper = logic_bench.close_eye(known_table(), 0, depth=0.02)
    for code in (0, 7):
        assert middle.eye_heights(code) == pytest.approx([0.10, -0.02, 0.22])
        assert upper.eye_heights(code) == pytest.approx([0.10, 0.10, -0.02])
    assert "middle eye closed by 20.0 mV" in middle.source and "test" in middle.source


def test_narrowed_eyes_of_a_known_table():
    lower = logic_bench.narrow_eye(known_table(), 2, 0.02)
    assert lower.eye_heights(4) == pytest.approx([0.02, 0.14, 0.10])
    assert logic_bench.eye_bounds(lower, 4, 2) == pytest.approx((-0.11, -0.09))
    # Only the CTLE codes given change, and a smaller eye opens to the height
    one = logic_bench.narrow_eye(known_table(), 1, 0.02, codes=[3])
    assert one.eye_heights(3) == pytest.approx([0.14, 0.02, 0.14])
    assert one.eye_heights(2) == pytest.approx([0.10, 0.10, 0.10])
    wide = logic_bench.narrow_eye(known_table(), 1, 0.12)
    assert wide.eye_heights(0) == pytest.approx([0.09, 0.12, 0.09])


def test_scaled_and_shifted_dacs_of_a_known_table():
    scaled = logic_bench.scale_dac(known_table(), 1, 255, 0.04)
    assert scaled.thresholds[1][[0, 128, 255]] == pytest.approx([-0.04 * 128 / 127, 0.0, 0.04])
    assert np.array_equal(scaled.thresholds[0], known_table().thresholds[0])
    lower = logic_bench.scale_dac(known_table(), 2, 0, -0.12)
    assert lower.thresholds[2][[0, 48]] == pytest.approx([-0.12, 0.0])
    shifted = logic_bench.shift_dac(known_table(), 1, 0.057)
    assert shifted.thresholds[1][[0, 128]] == pytest.approx([-0.32 + 0.057, 0.057])
    assert np.array_equal(shifted.thresholds[2], known_table().thresholds[2])


def test_stepped_dac_of_a_known_table():
    table = logic_bench.step_dac(known_table(), 2, 0, code=64, fall=11.2e-3, gap=0.6e-3)
    lower = table.thresholds[2]
    # Code 61 sits 0.6 mV above the level at -150 mV, and code 64 falls 11.2 mV below code 63
    assert lower[[61, 62, 63, 64, 65, 66, 67]] == pytest.approx(
        [-0.1494, -0.1469, -0.1444, -0.1556, -0.1531, -0.1506, -0.1481])
    steps = np.diff(lower)
    assert steps[63] == pytest.approx(-11.2e-3)
    assert np.delete(steps, 63) == pytest.approx(np.full(254, 2.5e-3))
    # The codes below the step make the narrower clean run, 61 to 63
    assert logic_bench.clean_window(table, 0, 2) == (67, 106)
    assert np.array_equal(table.thresholds[:2], known_table().thresholds[:2])


def test_noiseless_table_keeps_the_samples():
    quiet = logic_bench.noiseless(known_table(noise_rms=1e-3, jitter_rms=1e-12, slope=1e9))
    assert quiet.noise_rms == 0.0 and quiet.jitter_rms == 0.0
    assert np.array_equal(quiet.samples, known_table().samples)


def test_widest_ctle_code_takes_the_lower_code_on_a_tie():
    table = known_table()
    assert logic_bench.widest_ctle(table) == 0
    table.samples[5, table.symbols == 2] += 0.01
    table.samples[6, table.symbols == 2] += 0.01
    assert logic_bench.widest_ctle(table) == 5


def test_opposite_offsets_cut_the_outer_eye():
    assert logic_bench.opposite_offsets(0) == pytest.approx([0.057, -0.057, 0.0])
    assert logic_bench.opposite_offsets(2) == pytest.approx([0.0, 0.057, -0.057])


def test_lock_sweep_codes_go_out_by_eight_alternately():
    codes = logic_bench.lock_sweep_codes(128)
    assert codes[:5] == [128, 136, 120, 144, 112]
    assert codes[-3:] == [248, 8, 0]
    assert len(codes) == 32 and sorted(codes) == list(range(0, 256, 8))
    assert logic_bench.lock_sweep_codes(250) == [250, 242, 234] + list(range(226, -1, -8))


def test_trace_measures():
    trace = [[0, "ctle", 0, 166, 128, 89], [10, "ctle", 0, 166, 0, 89], [20, "ctle", 1, 166, 128, 89],
             [30, "middle", 2, 166, 128, 89], [52, "middle", 2, 166, 129, 89], [74, "middle", 2, 166, 130, 89],
             [96, "middle", 2, 166, 131, 89], [130, "middle", 2, 166, 127, 89]]
    assert logic_bench.scanned_ctle_codes(trace) == [0]
    assert logic_bench.clean_step_cycles(trace) == 22


def test_inverted_slicer_gives_the_complement():
    emulator = training.SliceEmulator(known_table(), inverted=(False, True, False))
    for cycle in range(20):
        decisions = emulator.decisions((0, *CENTRE_CODES))
        expected = expected_decisions(cycle)
        assert np.array_equal(decisions[1], 1 - expected[1])
        assert np.array_equal(decisions[[0, 2]], expected[[0, 2]])
    blocked = training.SliceEmulator(known_table(), inverted=(True, False, False))
    direct = training.SliceEmulator(known_table(), inverted=(True, False, False))
    assert [blocked.word((0, *CENTRE_CODES)) for _ in range(70)] == \
        [direct.word_direct((0, *CENTRE_CODES)) for _ in range(70)]


def test_a_replaced_table_takes_over():
    emulator = training.SliceEmulator(known_table())
    for cycle in range(5):
        assert np.array_equal(emulator.decisions((0, *CENTRE_CODES)), expected_decisions(cycle))
    emulator.replace_table(logic_bench.close_eye(known_table(), 1))
    decisions = np.concatenate([emulator.decisions((0, *CENTRE_CODES)) for _ in range(16)], axis=1)
    levels = pam4.compared_symbols()[(40 + np.arange(128)) % pam4.PERIOD]
    # Level 2 now sits at -70 mV, below the middle threshold at 0 mV and above the lower one at -100 mV
    assert np.array_equal(decisions[1], (levels == 3).astype(np.int8))
    assert np.array_equal(decisions[2], (levels != 0).astype(np.int8))
