"""Clock bench stimulus and measurements against known answers"""

import numpy as np
import pytest

from wespa import clock_bench, corners, measure, pam4

UI = clock_bench.UNIT_INTERVAL
BIT = clock_bench.BIT
PERIOD = clock_bench.PERIOD
STEP = 0.25e-12


def report(message):
    print(f"[clock bench test] {message}", flush=True)


def ramps(time, times, values, edge=10e-12):
    """Return a waveform that steps between values through linear edges centred on times."""
    points_t, points_v = [time[0]], [values[0]]
    for when, before, after in zip(times, values[:-1], values[1:]):
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(values[-1])
    return np.interp(time, points_t, points_v)


def square(time, rising, falling, amplitude, edge=10e-12):
    """Return a differential clock of the given amplitude through its rising and falling crossings."""
    events = sorted([(t, 1.0) for t in rising] + [(t, -1.0) for t in falling])
    first = -events[0][1]
    return ramps(time, [t for t, _ in events], [first] + [v for _, v in events], edge) * amplitude


# Stimulus

@pytest.mark.parametrize("supply", [0.665, 0.7])
def test_data_sits_about_the_preamp_common_mode(supply):
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1])
    start = 40e-12
    times, positive, negative = clock_bench.data_points(bits, supply, start)
    time = np.arange(0, 9 * UI, STEP)
    p, n = np.interp(time, times, positive), np.interp(time, times, negative)
    middle = start + (np.arange(bits.size) + 0.5) * UI
    report(f"at {supply} V the sides read {np.round(np.interp(middle, time, p), 3)} V")
    assert np.interp(middle, time, p) == pytest.approx(supply - 0.12 + 0.1 * (2 * bits - 1), abs=1e-9)
    assert (p + n) / 2 == pytest.approx(supply - 0.12, abs=1e-9)


def test_data_crosses_at_each_bit_boundary():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0])
    start = 40e-12
    times, positive, negative = clock_bench.data_points(bits, 0.7, start)
    time = np.arange(0, 12 * UI, STEP)
    differential = np.interp(time, times, positive) - np.interp(time, times, negative)
    rising = measure.crossings(time, differential, rising=True)
    falling = measure.crossings(time, differential, rising=False)
    changes = np.nonzero(np.diff(bits))[0] + 1
    expected_rising = start + changes[bits[changes] == 1] * UI
    expected_falling = start + changes[bits[changes] == 0] * UI
    assert rising == pytest.approx(expected_rising, abs=1e-14)
    assert falling == pytest.approx(expected_falling, abs=1e-14)
    # The edge takes DATA_EDGE from one level to the other
    edge = clock_bench.DATA_EDGE
    index = np.searchsorted(times, expected_rising[0])
    assert times[index] - times[index - 1] == pytest.approx(edge, abs=1e-15)


def test_patterns_are_prbs7_from_each_offset():
    bits = pam4.prbs7(pam4.PERIOD)
    for tag, offset in clock_bench.PATTERN_OFFSETS.items():
        sent = clock_bench.pattern(tag, 200)
        assert np.array_equal(sent[:pam4.PERIOD - offset], bits[offset:])
        assert np.array_equal(sent[pam4.PERIOD:200], sent[:200 - pam4.PERIOD])


def test_vernier_holds_then_steps():
    vernier = clock_bench.Vernier(start=121e-12, step=1e-12, hold=2, periods=4)
    expected = 121e-12 + np.array([0, 250, 500, 751, 1002, 1253, 1504]) * 1e-12
    assert vernier.rising() == pytest.approx(expected, abs=1e-16)
    assert vernier.stop() == pytest.approx(expected[-1] + 162.5e-12, abs=1e-15)


def test_vernier_middle_counts_both_clocks():
    # Leads of 0 to 11 ps and 0.5 to 11.5 ps centre on 5.75 ps
    vernier = clock_bench.Vernier(start=121e-12, step=1e-12, hold=1, periods=11, stagger=0.5e-12)
    assert vernier.middle() == pytest.approx(5.75e-12, abs=1e-16)
    # Four steps of 8 ps and a lag of 2 ps centre on 17 ps
    assert clock_bench.calibration_vernier().middle() == pytest.approx(17e-12, abs=1e-16)


@pytest.mark.parametrize("delay", [0.0, 0.5e-12])
def test_bench_clock_crosses_on_the_vernier(delay):
    supply = 0.7
    vernier = clock_bench.Vernier(start=121e-12, step=1e-12, hold=1, periods=3)
    times, positive, negative = clock_bench.bench_points(vernier, supply, delay)
    time = np.arange(0, vernier.stop(), STEP)
    p, n = np.interp(time, times, positive), np.interp(time, times, negative)
    rising = measure.crossings(time, p - n, rising=True)
    falling = measure.crossings(time, p - n, rising=False)
    planned = vernier.rising() + delay
    assert rising == pytest.approx(planned, abs=1e-14)
    assert falling == pytest.approx((planned[:-1] + planned[1:]) / 2, abs=1e-14)
    assert p.max() == pytest.approx(supply) and p.min() == pytest.approx(0.55 * supply)
    # ckp is low before the first rising crossing
    assert p[0] == pytest.approx(0.55 * supply) and n[0] == pytest.approx(supply)


# Measurements

def test_grid_and_phases_of_known_edges():
    time = np.arange(0, 1e-9, STEP)
    ck8 = np.sin(2 * np.pi * (time - 12e-12) / clock_bench.CLOCK_PERIOD)
    edges = clock_bench.grid(time, ck8)
    assert edges == pytest.approx(12e-12 + np.arange(edges.size) * 125e-12, abs=0.01e-12)
    times = np.array([19e-12, 265e-12, 400e-12])
    assert clock_bench.phases(edges, times) == pytest.approx([7e-12, 3e-12, 13e-12], abs=0.01e-12)
    assert clock_bench.phases(edges, times[1:], back=1) == pytest.approx([128e-12, 138e-12], abs=0.01e-12)
    with pytest.raises(measure.MeasurementError):
        clock_bench.phases(edges, [5e-12])
    with pytest.raises(measure.MeasurementError):
        clock_bench.phases(edges, [130e-12], back=1)


def test_grid_fails_on_a_missing_edge():
    time = np.arange(0, 1e-9, STEP)
    ck8 = np.sin(2 * np.pi * (time - 12e-12) / clock_bench.CLOCK_PERIOD)
    ck8[(time > 380e-12) & (time < 520e-12)] = -1
    with pytest.raises(measure.MeasurementError):
        clock_bench.grid(time, ck8)


def test_transitions_fail_on_a_glitch():
    time = np.arange(0, 1e-9, STEP)
    stream = ramps(time, [200e-12, 450e-12], [-0.3, 0.3, -0.3])
    assert clock_bench.transitions(time, stream) == pytest.approx([200e-12, 450e-12], abs=0.01e-12)
    glitched = ramps(time, [200e-12, 210e-12, 220e-12], [-0.3, 0.3, -0.3, 0.3], edge=4e-12)
    with pytest.raises(measure.MeasurementError):
        clock_bench.transitions(time, glitched)


def stage_outputs(time, clock_rising, clock_falling, stream, decide):
    """Return qe and qo of a behavioural 4 GHz stage that decides the stream at edge less decide."""
    qe_times, qe_values, qo_values = [], [-0.3], [-0.3]
    for first in clock_rising:
        previous = clock_falling[clock_falling < first]
        if not previous.size:
            continue
        qe_times.append(first + 40e-12)
        qo_values.append(0.3 if np.interp(first - decide, time, stream) > 0 else -0.3)
        qe_values.append(0.3 if np.interp(previous[-1] - decide, time, stream) > 0 else -0.3)
    return ramps(time, qe_times, qe_values), ramps(time, qe_times, qo_values)


def test_decisions_take_qo_at_rising_and_qe_at_falling_edges():
    time = np.arange(0, 2e-9, STEP)
    rising = 100e-12 + np.arange(7) * PERIOD
    falling = rising + BIT
    clock = square(time, rising, falling, 0.3)
    # qo follows a stream that is high only before rising edges, qe one high only before falling ones
    marks = np.concatenate([[t - 30e-12, t + 30e-12] for t in rising])
    stream = ramps(time, marks, [-0.3, 0.3] * rising.size + [-0.3], edge=4e-12)
    early, late = stage_outputs(time, rising, falling, stream, 0.0)
    found = clock_bench.decisions(time, clock, early, late, 0.2e-9, 2e-9)
    edges, bits = found[True]
    # The last rising crossing counts, because its outputs are read before the end
    assert edges == pytest.approx(rising[1:], abs=0.01e-12)
    assert bits.all()
    edges, bits = found[False]
    assert edges == pytest.approx(falling[:-1], abs=0.01e-12)
    assert not bits.any()


def test_leads_of_known_edges():
    time = np.arange(0, 2e-9, STEP)
    crossings = np.array([300e-12, 550e-12, 800e-12, 1300e-12])
    stream = ramps(time, crossings, [-0.3, 0.3, -0.3, 0.3, -0.3])
    # Edges lead by +4 ps (new), -3 ps (old), +20 ps (new), then one far from any crossing
    edges = np.array([304e-12, 547e-12, 820e-12, 1050e-12])
    bits = np.array([True, True, True, False])
    lead, new, wrong = clock_bench.leads(edges, bits, time, stream, crossings)
    assert lead == pytest.approx([4e-12, -3e-12, 20e-12], abs=0.01e-12)
    assert list(new) == [True, False, True]
    assert wrong == 1
    # The same decisions on the inverted stream are the other way round
    lead, new, wrong = clock_bench.leads(edges, ~bits, time, -stream, crossings)
    assert list(new) == [True, False, True]


def test_flip_of_clean_and_fuzzy_decisions():
    lead = np.array([-9, -5, -2, -0.5, 1.5, 3, 6, 8]) * 1e-12
    new = lead > 0
    turn = clock_bench.flip(lead, new)
    assert (turn.old, turn.new) == pytest.approx((-0.5e-12, 1.5e-12), abs=1e-15)
    assert turn.clean() and turn.middle() == pytest.approx(0.5e-12, abs=1e-15)
    assert turn.takes_new() == turn.keeps_old() == pytest.approx(0.5e-12, abs=1e-15)
    # An old decision at 2 ps past a new one at 1.5 ps makes a fuzzy flip that costs the window both
    fuzzy = clock_bench.flip(np.append(lead, 2e-12), np.append(new, False))
    assert not fuzzy.clean()
    assert fuzzy.takes_new() == pytest.approx(2e-12, abs=1e-15)
    assert fuzzy.keeps_old() == pytest.approx(1.5e-12, abs=1e-15)
    with pytest.raises(measure.MeasurementError):
        clock_bench.flip(lead[:5], new[:5])


def test_coarse_flip_pools_both_directions():
    rising = (np.array([-6.0, -2.0, 2.0, 6.0]) * 1e-12, np.array([False, False, True, True]))
    falling = (np.array([-4.0, 0.0, 4.0]) * 1e-12, np.array([False, False, True]))
    assert clock_bench.coarse_flip({True: rising, False: falling}) == pytest.approx(1e-12, abs=1e-16)
    # A falling flip later than the rising one leaves the middle of the overlap
    falling = (np.array([-4.0, 3.0, 4.0]) * 1e-12, np.array([False, False, True]))
    assert clock_bench.coarse_flip({True: rising, False: falling}) == pytest.approx(2.5e-12, abs=1e-16)
    for flags in (True, False):
        every = (rising[0], np.full(4, flags))
        with pytest.raises(measure.MeasurementError, match="after" if flags else "before"):
            clock_bench.coarse_flip({True: every, False: (falling[0], np.full(3, flags))})


def test_window_centre_and_signed_error():
    starts = np.array([7.0, 7.2, 6.9]) * 1e-12
    ends = starts + 125e-12
    turn = clock_bench.Flip(old=0.5e-12, new=1.5e-12, count_old=5, count_new=5)
    found = clock_bench.window(starts, ends, turn)
    assert found.low == pytest.approx(8.2e-12, abs=1e-15)
    assert found.high == pytest.approx(132.9e-12, abs=1e-15)
    assert found.width() == pytest.approx(124.7e-12, abs=1e-15)
    assert found.centre() == pytest.approx(70.55e-12, abs=1e-15)
    # A late clock reads positive and an early one negative, within half a bit
    phases = np.array([75.55, 65.55, 70.55 + 125 - 10]) * 1e-12
    assert clock_bench.wrapped(phases, found.centre()) == pytest.approx([5e-12, -5e-12, -10e-12], abs=1e-15)
    # A fuzzy flip costs the window its fuzz at both ends and leaves the centre at its middle
    fuzzy = clock_bench.window(starts, ends, clock_bench.Flip(old=2e-12, new=1.5e-12, count_old=5, count_new=5))
    assert (fuzzy.low, fuzzy.high) == pytest.approx((9.2e-12, 133.4e-12), abs=1e-15)
    assert fuzzy.centre() == pytest.approx(71.3e-12, abs=1e-15)
    with pytest.raises(measure.MeasurementError):
        clock_bench.window(starts, starts, turn)


@pytest.mark.parametrize("values, expected", [([3.0, -7.0, 5.0], -7.0), ([-3.0, 7.0, -5.0], 7.0),
                                              ([7.0, -3.0], 7.0), ([-3.0, 7.0], 7.0)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert clock_bench.worst(values) == expected
    assert clock_bench.worst(values[::-1]) == expected


def test_swing_and_edge_of_a_known_trunk():
    time = np.arange(0, 2e-9, STEP)
    rising = 100e-12 + np.arange(7) * PERIOD
    # A linear 20 ps edge spends 12 ps from 20% to 80%
    differential = square(time, rising, rising + BIT, 0.3, edge=20e-12)
    single = 0.55 + differential / 2
    swing, edge = clock_bench.swing_and_edge(time, single, differential, 0.0)
    assert swing == pytest.approx(0.3)
    assert edge == pytest.approx(12e-12, abs=0.05e-12)


def test_stream_errors_count_wrong_bits_and_need_adjacent_streams():
    sent = clock_bench.pattern("a", pam4.PERIOD)

    def words_from(first, count, skip=()):
        return np.array([[sent[(first + k + (k in skip) + 8 * n) % pam4.PERIOD] for k in range(8)]
                         for n in range(count)])

    words = words_from(20, 10)
    assert clock_bench.stream_errors(words, sent) == (0, 80, 0)
    flipped = words.copy()
    flipped[3, 2] ^= 1
    flipped[7, 6] ^= 1
    assert clock_bench.stream_errors(flipped, sent) == (2, 80, 0)
    # Streams in any order count no errors, and four words are enough
    assert clock_bench.stream_errors(words[:, [1, 0, 3, 2, 5, 4, 7, 6]], sent) == (0, 80, 0)
    assert clock_bench.stream_errors(words[:, ::-1], sent) == (0, 80, 0)
    for first in (0, 60, 126):
        report(f"four words from bit {first}: {clock_bench.stream_errors(words_from(first, 4), sent)}")
        assert clock_bench.stream_errors(words_from(first, 4), sent) == (0, 32, 0)
    # A stream one bit away from the others loses its place, and its mismatches count
    # Streams 0 to 6 hold bits 20 to 26 and stream 7 bit 28, so the eight adjacent bits are
    # 20 to 27 with stream 7 on 27, 19 to 26 with stream 7 on 19, or 21 to 28 with stream 0 on 27
    def differ(held, meant):
        return sum(sent[(held + 8 * n) % pam4.PERIOD] != sent[(meant + 8 * n) % pam4.PERIOD] for n in range(10))

    fewest = min(differ(28, 27), differ(28, 19), differ(20, 27))
    report(f"stream 7 one bit late: {clock_bench.stream_errors(words_from(20, 10, skip=(7,)), sent)}, "
           f"{differ(28, 27)}, {differ(28, 19)} and {differ(20, 27)} bits wrong on the three alignments")
    assert fewest > 10 / 4
    assert clock_bench.stream_errors(words_from(20, 10, skip=(7,)), sent) == (fewest, 80, 1)
    with pytest.raises(measure.MeasurementError, match="only 3 words"):
        clock_bench.stream_errors(words[:3], sent)


def test_header_params_read_and_fail(tmp_path):
    header = corners.prepare_run_folder(tmp_path, "ss")
    found = clock_bench.header_params(header)
    assert (found["rscale"], found["cscale"], found["wirescale"]) == (1.15, 1.15, 1.0)
    broken = tmp_path / "broken.spice"
    broken.write_text(".param vdd=0.7\n.param rscale=1.0\n")
    with pytest.raises(clock_bench.BenchError):
        clock_bench.header_params(broken)


@pytest.mark.parametrize("room, spread, lost", [(0.3e-12, 1.6e-12, 2), (-0.3e-12, 1.6e-12, 2),
                                                (3.5e-12, 1.6e-12, 1), (10e-12, 1.6e-12, 0)])
def test_lost_streams_pass_only_at_the_end_of_the_window(room, spread, lost):
    assert clock_bench.explained_loss(lost, room, spread) == lost


@pytest.mark.parametrize("room, spread", [(3.7e-12, 1.6e-12), (2.1e-12, 0.0), (30e-12, 1.6e-12)])
def test_lost_streams_fail_deep_inside_the_window(room, spread):
    with pytest.raises(measure.MeasurementError, match="lost their place"):
        clock_bench.explained_loss(1, room, spread)


# The whole measurement on a behavioural slice

FIRST_EDGE = 12e-12
CLOCK_TO_Q = {"a": 7e-12, "b": 7.8e-12, "c": 7.8e-12}
BENCH_DELAY = 14e-12


def centred_vernier(decide, bench_delay=BENCH_DELAY):
    """Return the vernier whose stepped leads centre on a flip at decide, as a perfect calibration would place it."""
    crossing = FIRST_EDGE + CLOCK_TO_Q["b"]
    middle = clock_bench.Vernier().middle()
    start = (crossing + decide - bench_delay - middle - clock_bench.EARLIEST_START) % BIT + clock_bench.EARLIEST_START
    return clock_bench.Vernier(start=start)


CLK2G_RISING = 0.6e-9 + np.arange(12) * 500e-12


def cmos_stream(time, bit, supply):
    """Return a CMOS stream that holds pattern bit bit + 8 n from the clk_2g edge n, changing
    between edges."""
    sent = clock_bench.pattern("a", pam4.PERIOD)
    values = [sent[(bit + 8 * n) % pam4.PERIOD] * supply for n in range(-2, CLK2G_RISING.size)]
    return ramps(time, CLK2G_RISING[0] - 500e-12 + np.arange(len(values) - 1) * 500e-12 + 250e-12, values)


def behavioural_run(decide, clock_phase, duty=0.0, vernier=None, bench_delay=BENCH_DELAY):
    """Return waveforms of a behavioural slice whose stages decide their input decide after
    the data crossing would be needed, with the real 4 GHz clock at clock_phase after the
    rising 8 GHz edge and its falling edges duty later than half a period.

    The bench clocks follow vernier, by default one centred on the flip, bench_delay after
    their sources."""
    supply = 0.7
    vernier = vernier or centred_vernier(decide, bench_delay)
    stop = vernier.stop()
    time = np.arange(0, stop + 1e-12, STEP)
    grid = FIRST_EDGE + np.arange(int(stop / clock_bench.CLOCK_PERIOD) + 2) * clock_bench.CLOCK_PERIOD
    waves = {"ck8": np.sin(2 * np.pi * (time - FIRST_EDGE) / clock_bench.CLOCK_PERIOD)}
    for tag in clock_bench.SLICERS:
        bits = clock_bench.pattern(tag, 2 * grid.size + 2)
        for index in range(2):
            values = 0.3 * (2.0 * bits[index::2][:grid.size + 1] - 1)
            waves[f"{tag}_stream{index}"] = ramps(time, grid + CLOCK_TO_Q[tag], values)
    real_rising = grid[::2] + clock_phase
    waves["ck4"] = square(time, real_rising, real_rising + BIT + duty, 0.32)
    waves["ck4p"] = 0.54 + waves["ck4"] / 2
    for number, tag in enumerate(clock_bench.COPIED):
        rising = vernier.rising() + bench_delay + number * vernier.stagger
        falling = (rising[:-1] + rising[1:]) / 2
        waves[f"bench_{tag}"] = square(time, rising, falling, 0.32)
        waves[f"bench_{tag}p"] = 0.54 + waves[f"bench_{tag}"] / 2
        for index in range(2):
            # The stage takes the bit present decide before its edge
            early, late = stage_outputs(time, rising, falling, waves[f"{tag}_stream{index}"], decide)
            waves[f"{tag}copy{index}_qe"], waves[f"{tag}copy{index}_qo"] = early, late
    clk2g_rising = CLK2G_RISING
    waves["clk2g"] = supply / 2 + square(time, clk2g_rising, clk2g_rising + 250e-12, supply / 2)
    for k in range(8):
        waves[f"a_d{k}"] = cmos_stream(time, 30 + k, supply)
    # CMOS 1:2 inputs change 100 ps after each clk_2g edge: 150 ps of setup, 100 ps of hold
    changes = np.sort(np.concatenate([clk2g_rising, clk2g_rising + 250e-12])) + 100e-12
    for index in range(4):
        waves[f"a_cmos{index}"] = ramps(time, changes, [supply * ((i + index) % 2) for i in range(changes.size + 1)])
    return time, waves, supply, vernier


@pytest.mark.parametrize("decide, bench_delay", [(6e-12, 14e-12), (-3e-12, 30e-12), (1e-12, 22e-12)])
def test_calibration_finds_the_flip_and_centres_the_vernier_on_it(decide, bench_delay):
    calibration = clock_bench.calibration_vernier()
    # Place the sweep so that its leads run from 15 ps before the flip
    lead = FIRST_EDGE + CLOCK_TO_Q["b"] + decide - 15e-12 - bench_delay
    calibration.start = (lead - clock_bench.EARLIEST_START) % BIT + clock_bench.EARLIEST_START
    time, waves, _, _ = behavioural_run(decide, 75e-12, vernier=calibration, bench_delay=bench_delay)
    vernier = clock_bench.Vernier()
    delay, turn, start = clock_bench.centred_start(time, waves, calibration, vernier)
    report(f"flip {decide * 1e12:.0f} ps, bench delay {bench_delay * 1e12:.0f} ps: calibration finds "
           f"{delay * 1e12:.2f} ps and a flip at {turn * 1e12:.2f} ps, vernier starts at {start * 1e12:.2f} ps")
    assert delay == pytest.approx(bench_delay, abs=0.01e-12)
    assert turn == pytest.approx(decide, abs=2e-12)
    assert clock_bench.EARLIEST_START <= start < clock_bench.EARLIEST_START + BIT
    # The middle of both bench clocks' stepped leads sits on the flip found
    middle = start + vernier.middle() + delay
    assert clock_bench.wrapped(middle - FIRST_EDGE - CLOCK_TO_Q["b"], 0.0) == pytest.approx(turn, abs=0.01e-12)
    # and the whole measurement on that vernier brackets the flip
    time, waves, supply, vernier = behavioural_run(decide, 75e-12, vernier=clock_bench.Vernier(start=start),
                                                   bench_delay=bench_delay)
    figures = clock_bench.analyse(time, waves, supply, vernier)
    assert figures["centre_rising_ps"] == pytest.approx((7e-12 + decide + BIT / 2) * 1e12, abs=0.5)


def test_calibration_fails_when_its_sweep_misses_the_flip():
    calibration = clock_bench.calibration_vernier()
    decide = 1e-12
    # Leads run from 2 ps after the flip to 36 ps after it
    lead = FIRST_EDGE + CLOCK_TO_Q["b"] + decide + 2e-12 - BENCH_DELAY
    calibration.start = (lead - clock_bench.EARLIEST_START) % BIT + clock_bench.EARLIEST_START
    time, waves, _, _ = behavioural_run(decide, 75e-12, vernier=calibration)
    with pytest.raises(measure.MeasurementError, match="after the flip"):
        clock_bench.centred_start(time, waves, calibration, clock_bench.Vernier())


@pytest.mark.parametrize("decide, clock_phase, duty", [(1e-12, 75e-12, 0.0), (-2e-12, 63e-12, 0.0),
                                                       (1e-12, 75e-12, 6e-12), (7e-12, 70e-12, 0.0)])
def test_analysis_of_a_behavioural_slice(decide, clock_phase, duty):
    time, waves, supply, vernier = behavioural_run(decide, clock_phase, duty)
    figures = clock_bench.analyse(time, waves, supply, vernier)
    # A stage that needs the bit decide before its edge flips at an offset of decide
    centre = 7e-12 + decide + BIT / 2
    report(f"decide {decide * 1e12:.0f} ps, clock at {clock_phase * 1e12:.0f} ps: centre "
           f"{figures['centre_rising_ps']:.2f} ps, error {figures['centre_error_ps']:.2f} ps")
    assert figures["centre_rising_ps"] == pytest.approx(centre * 1e12, abs=0.5)
    assert figures["centre_falling_ps"] == pytest.approx(centre * 1e12, abs=0.5)
    assert figures["window_ps"] == pytest.approx(125, abs=1.0)
    assert figures["centre_error_rising_ps"] == pytest.approx((clock_phase - centre) * 1e12, abs=0.5)
    assert figures["centre_error_falling_ps"] == pytest.approx((clock_phase + duty - centre) * 1e12, abs=0.5)
    assert figures["centre_error_signed_ps"] == pytest.approx((clock_phase + duty - centre) * 1e12, abs=0.5)
    assert figures["centre_error_ps"] == pytest.approx(abs(clock_phase + duty - centre) * 1e12, abs=0.5)
    # Every clk_2g rising edge after WORDS_AFTER and before the end captures one word of eight bits
    captures = 0.6e-9 + np.arange(12) * 500e-12
    words = np.count_nonzero((captures > clock_bench.WORDS_AFTER) & (captures < vernier.stop()))
    assert words >= clock_bench.LEAST_WORDS
    assert (figures["symbol_errors"], figures["bits_checked"], figures["streams_lost"]) == (0, 8 * words, 0)
    assert figures["handoff_inputs"] == 4
    assert figures["window_room_ps"] == pytest.approx(figures["window_ps"] / 2 - figures["centre_error_ps"], abs=0.5)
    assert figures["cmos_setup_ps"] == pytest.approx(150, abs=0.5)
    assert figures["cmos_hold_ps"] == pytest.approx(100, abs=0.5)


def late_stream(time, waves, supply):
    """Put slicer a's stream 7 on bit 41 of the pattern, four bits from the others' 30 to 36."""
    waves["a_d7"] = cmos_stream(time, 41, supply)


def test_analysis_reports_lost_streams_with_the_clock_at_the_window_end():
    # The window of a stage deciding 1 ps late is centred at 70.5 ps, so 8.5 ps leaves 0.5 ps of it
    time, waves, supply, vernier = behavioural_run(1e-12, 8.5e-12)
    late_stream(time, waves, supply)
    figures = clock_bench.analyse(time, waves, supply, vernier)
    report(f"clock at 8.5 ps: error {figures['centre_error_ps']:.2f} ps, room {figures['window_room_ps']:.2f} ps, "
           f"{figures['streams_lost']} stream lost, {figures['symbol_errors']} of {figures['bits_checked']} bits wrong")
    assert figures["centre_error_ps"] == pytest.approx(62.0, abs=0.5)
    assert figures["window_room_ps"] == pytest.approx(0.5, abs=0.6)
    assert figures["streams_lost"] == 1
    assert figures["symbol_errors"] > figures["bits_checked"] / 8 / 4


def test_analysis_leaves_out_the_handoff_of_quiet_inputs_only_with_lost_streams():
    time, waves, supply, vernier = behavioural_run(1e-12, 8.5e-12)
    late_stream(time, waves, supply)
    for index in (0, 2):
        waves[f"a_cmos{index}"] = np.zeros_like(time)
    figures = clock_bench.analyse(time, waves, supply, vernier)
    assert figures["handoff_inputs"] == 2
    assert figures["cmos_setup_ps"] == pytest.approx(150, abs=0.5)
    for index in (1, 3):
        waves[f"a_cmos{index}"] = np.zeros_like(time)
    figures = clock_bench.analyse(time, waves, supply, vernier)
    report(f"all four CMOS 1:2 inputs quiet with a stream lost: the handoff measured on {figures['handoff_inputs']} inputs")
    assert figures["handoff_inputs"] == 0
    assert "cmos_setup_ps" not in figures and "cmos_hold_ps" not in figures
    # With every stream in place, a quiet input fails the bench
    time, waves, supply, vernier = behavioural_run(1e-12, 8.5e-12)
    waves["a_cmos1"] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError, match="never toggles"):
        clock_bench.analyse(time, waves, supply, vernier)


def test_analysis_fails_on_lost_streams_with_the_clock_centred():
    time, waves, supply, vernier = behavioural_run(1e-12, 70.5e-12)
    late_stream(time, waves, supply)
    with pytest.raises(measure.MeasurementError, match="lost their place"):
        clock_bench.analyse(time, waves, supply, vernier)


@pytest.mark.parametrize("amplitude, edge", [(0.30, 10e-12), (0.32, 14e-12)])
def test_analysis_fails_on_a_bench_clock_unlike_the_trunk(amplitude, edge):
    time, waves, supply, vernier = behavioural_run(1e-12, 75e-12)
    rising = measure.crossings(time, waves["bench_b"], rising=True)
    falling = measure.crossings(time, waves["bench_b"], rising=False)
    waves["bench_b"] = square(time, rising, falling, amplitude, edge=edge)
    waves["bench_bp"] = 0.54 + waves["bench_b"] / 2
    with pytest.raises(measure.MeasurementError, match="bench clock b"):
        clock_bench.analyse(time, waves, supply, vernier)


def test_analysis_fails_on_a_short_run():
    time, waves, supply, vernier = behavioural_run(1e-12, 75e-12)
    keep = time < vernier.stop() - 1e-9
    with pytest.raises(Exception, match="stopped"):
        clock_bench.analyse(time[keep], {name: wave[keep] for name, wave in waves.items()}, supply, vernier)


def test_analysis_fails_when_a_copy_decides_wrong_far_from_any_crossing():
    time, waves, supply, vernier = behavioural_run(1e-12, 75e-12)
    # Force one stretch of one copy's qo wrong while its input holds still
    stream = waves["b_stream0"]
    clock = waves["bench_b"]
    rising = measure.crossings(time, clock, rising=True)
    crossings = clock_bench.transitions(time, stream)
    for edge in rising[rising > 1e-9]:
        if np.min(np.abs(crossings - edge)) > BIT / 2:
            span = (time > edge + 20e-12) & (time < edge + 200e-12)
            waves["bcopy0_qo"][span] = -0.3 if np.interp(edge, time, stream) > 0 else 0.3
            break
    with pytest.raises(measure.MeasurementError, match="no data crossing"):
        clock_bench.analyse(time, waves, supply, vernier)


# The deck

def source_wave(line, time):
    """Return the waveform of one behavioural source line of a deck at the given times."""
    expression = line.split(" V = ", 1)[1]
    return eval(expression, {"__builtins__": {}}, {"tanh": np.tanh, "time": np.asarray(time)})


def read_source(text, name, time):
    """Return one source of a deck, found by name, at the given times."""
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return source_wave(line, time)


def test_smooth_source_keeps_each_ramps_middle_and_edge():
    # One rise of 0.3 V over 20 ps centred on 100 ps, then a fall of 0.1 V over 10 ps centred on 300 ps
    times = np.array([0.0, 90e-12, 110e-12, 295e-12, 305e-12])
    values = np.array([0.4, 0.4, 0.7, 0.7, 0.6])
    line = clock_bench.smooth_source("Btest", "node", times, values)
    assert line.startswith("Btest node 0 V = ")
    time = np.arange(0, 500e-12, 0.01e-12)
    wave = source_wave(line, time)
    assert wave[0] == pytest.approx(0.4, abs=1e-6) and wave[-1] == pytest.approx(0.6, abs=1e-6)
    assert np.interp(100e-12, time, wave) == pytest.approx(0.55, abs=1e-6)
    # 20% to 80% of the rise takes 0.6 of the linear ramp's 20 ps, as for the ramp itself
    low = measure.crossings(time, wave, rising=True, level=0.4 + 0.2 * 0.3)
    high = measure.crossings(time, wave, rising=True, level=0.4 + 0.8 * 0.3)
    assert high[0] - low[0] == pytest.approx(12e-12, abs=0.02e-12)
    assert low[0] == pytest.approx(94e-12, abs=0.02e-12)
    fall = measure.crossings(time, wave, rising=False, level=0.65)
    assert fall == pytest.approx([300e-12], abs=0.02e-12)


@pytest.mark.parametrize("calibration", [False, True])
def test_deck_sends_each_slicer_its_pattern_and_staggers_the_bench_clocks(tmp_path, calibration):
    paths = clock_bench.includes()
    parts = clock_bench.read_netlist(paths)
    vernier = clock_bench.calibration_vernier() if calibration else clock_bench.Vernier()
    text, _ = clock_bench.clock_deck(tmp_path / "header.spice", paths, parts, 0.7, vernier, calibration=calibration)
    count = int((vernier.stop() - clock_bench.DATA_PLACE) / UI)
    middles = clock_bench.DATA_PLACE + (np.arange(count) + 0.5) * UI
    for tag in clock_bench.SLICERS:
        positive = read_source(text, f"Bdata{tag}p", middles)
        negative = read_source(text, f"Bdata{tag}n", middles)
        assert np.array_equal(positive > negative, clock_bench.pattern(tag, count).astype(bool))
        assert (positive + negative) / 2 == pytest.approx(0.7 - 0.12, abs=1e-5)
    crossings = {}
    grid = np.arange(0, vernier.stop(), STEP)
    for tag in clock_bench.COPIED:
        differential = read_source(text, f"Bbench{tag}p", grid) - read_source(text, f"Bbench{tag}n", grid)
        crossings[tag] = measure.crossings(grid, differential)
    report(f"bench clocks b and c first rise at {crossings['b'][0] * 1e12:.2f} and {crossings['c'][0] * 1e12:.2f} ps")
    assert crossings["b"] == pytest.approx(vernier.rising(), abs=0.01e-12)
    # c lags b by half the measurement's step and by a quarter of the calibration's
    lag = vernier.step / 4 if calibration else vernier.step / 2
    assert crossings["c"] - crossings["b"] == pytest.approx(lag, abs=0.01e-12)


def test_steps_of_the_two_verniers():
    assert clock_bench.Vernier().step == pytest.approx(1e-12, abs=1e-18)
    assert clock_bench.calibration_vernier().step == pytest.approx(8e-12, abs=1e-18)
    # Each run ends once the outputs after its last rising crossing are read
    for vernier in (clock_bench.Vernier(start=150e-12), clock_bench.calibration_vernier()):
        assert vernier.stop() - vernier.rising()[-1] == pytest.approx(0.65 * PERIOD, abs=1e-18)


def test_saved_nodes_are_those_the_probes_read():
    probes = ["v(ck8p)-v(ck8n)", "v(ck4p)", "v(bench_bp)-v(bench_bn)", "v(ck8p)"]
    assert clock_bench.saved_nodes(probes) == ["ck8p", "ck8n", "ck4p", "bench_bp", "bench_bn"]


def test_calibration_deck_leaves_out_what_bears_not_on_the_copies(tmp_path):
    paths = clock_bench.includes()
    parts = clock_bench.read_netlist(paths)
    text, names = clock_bench.clock_deck(tmp_path / "header.spice", paths, parts, 0.7,
                                         clock_bench.calibration_vernier(), calibration=True)
    lines = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    stages = [words for words in lines if "demux12_cml" in words and "size=0.75" in words]
    # b's and c's stages on the trunk and the copies' on the bench clocks, and no CMOS 1:2
    assert sorted(words[0] for words in stages if "ck4p" in words) == ["xb_demuxeven", "xb_demuxodd",
                                                                        "xc_demuxeven", "xc_demuxodd"]
    assert len([words for words in stages if any(word.startswith("bench_") for word in words)]) == 4
    assert sum("demux12_cml" in words and "size=1" in words for words in lines) == 3
    assert not any("demux12_cmos" in words for words in lines)
    converters = [words[0] for words in lines if "cml2cmos" in words]
    assert sorted(converters) == sorted(["xclock_convert"] + [f"x{tag}copy_conv{k}" for tag in "bc" for k in range(4)])
    # The run shunts every node, saves the nodes it writes and bounds its step at 2 ps
    assert ".option rshunt=1e9" in text.splitlines()
    control = text[text.index(".control"):]
    assert f"save {' '.join(clock_bench.saved_nodes(clock_bench.calibration_probes(parts).values()))}" in control
    assert "tran 2p " in control and control.split("tran 2p ")[1].split()[2] == "2p"
    assert "bcopy0_qo" in names and "b_stream1" in names and "a_stream0" not in names


def test_deck_keeps_the_measured_sampler_on_its_own_stages(tmp_path):
    paths = clock_bench.includes()
    parts = clock_bench.read_netlist(paths)
    text, names = clock_bench.clock_deck(tmp_path / "header.spice", paths, parts, 0.7, clock_bench.Vernier())
    lines = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    cml_stages = [words for words in lines if "demux12_cml" in words and "size=0.75" in words]
    report(f"the deck holds {len(cml_stages)} 4 GHz stages")
    assert len(cml_stages) == 10
    on_trunk = [words for words in cml_stages if "ck4p" in words]
    on_bench = [words for words in cml_stages if any(word.startswith("bench_") for word in words)]
    assert len(on_trunk) == 6 and len(on_bench) == 4
    # Each of the measured sampler's outputs reaches exactly one stage
    for net in ("a_evenp", "a_oddp"):
        assert sum(net in words for words in cml_stages) == 1
    # The copies read the other slicers' samplers
    assert {words[1] for words in on_bench} == {"b_evenp", "b_oddp", "c_evenp", "c_oddp"}
    assert sum("demux12_cml" in words and "size=1" in words for words in lines) == 3
    # One replica drives the trunk, and each bench clock has a third of it behind a third of the chain's last stage
    replicas = [words for words in lines if "cq_replica" in words]
    assert sum("ck4p" in words for words in replicas) == 1
    assert len(replicas) == 3
    stage, replica = parts.trunk_driver()
    for tag in clock_bench.COPIED:
        driver = next(words for words in lines if words[0] == f"xbench{tag}_stage")
        assert driver[-len(stage.params) - 1] == stage.cell
        size = next(param for param in stage.params if param.startswith("size=")).split("=")[1]
        assert f"size={{{size}/3}}" in driver
        assert driver[3:5] == [f"bench_{tag}_inp", f"bench_{tag}_inn"]
        bench = next(words for words in lines if words[0] == f"xbench{tag}_replica")
        assert bench[1:5] == [f"bench_{tag}_inp", f"bench_{tag}_inn", f"bench_{tag}p", f"bench_{tag}n"]
    assert "a_stream0" in names and "bcopy1_qo" in names
