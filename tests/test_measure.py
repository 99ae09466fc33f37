"""Tests of the lane's measurement code."""

import numpy as np
import pytest

from wespa import d2gmap, deck, decode, lane, measure, netlist, pam4

UI = lane.UNIT_INTERVAL


def staircase(levels, volts, samples_per_ui=64, rise_fraction=0.25):
    """Return a waveform that holds each level's volts with linear edges at the UI boundaries."""
    time = np.arange(len(levels) * samples_per_ui) * UI / samples_per_ui
    values = np.asarray(volts)[np.asarray(levels)]
    signal = np.repeat(values, samples_per_ui).astype(float)
    ramp = int(rise_fraction * samples_per_ui)
    for i in range(1, len(levels)):
        start = i * samples_per_ui
        signal[start:start + ramp] = np.linspace(values[i - 1], values[i], ramp, endpoint=False)
    centres = (np.arange(len(levels)) + 0.625) * UI
    return time, signal, centres


def test_eye_heights_known_answer():
    levels = np.array([0, 1, 2, 3, 2, 1, 0, 3, 1, 2])
    samples = np.array([-0.30, -0.09, 0.11, 0.30, 0.09, -0.11, -0.32, 0.31, -0.10, 0.10])
    heights = measure.eye_heights(samples, levels)
    assert heights == pytest.approx([-0.11 - -0.30, 0.09 - -0.09, 0.30 - 0.11], abs=1e-12)


@pytest.mark.parametrize("smallest", [0, 1, 2])
def test_worst_eye_whichever_is_smallest(smallest):
    volts = np.array([-0.3, -0.1, 0.1, 0.3])
    levels = np.array([0, 1, 2, 3] * 4)
    samples = volts[levels].copy()
    # Close one eye from its upper side to 50 mV
    samples[levels == smallest + 1] -= 0.15
    heights = measure.eye_heights(samples, levels)
    assert int(np.argmin(heights)) == smallest
    assert heights.min() == pytest.approx(0.05)
    assert sorted(heights)[1] > 0.1


def test_swapped_levels_give_negative_eyes():
    levels = np.array([0, 1, 2, 3] * 3)
    samples = np.array([-0.3, -0.1, 0.1, 0.3])[levels]
    assert measure.eye_heights(-samples, levels).max() < 0


def test_eye_width_of_a_known_staircase():
    levels = np.array(pam4.compared_symbols()[:60])
    volts = np.array([-0.3, -0.1, 0.1, 0.3])
    # A full-swing linear edge over a quarter UI closes each eye for half the edge
    time, signal, centres = staircase(levels, volts, rise_fraction=0.25)
    widths = measure.eye_widths(time, signal, centres[1:-1], levels[1:-1], UI, steps=64)
    assert widths == pytest.approx([0.875, 0.875, 0.875], abs=2 / 64)
    time, signal, centres = staircase(levels, volts, rise_fraction=0.5)
    widths = measure.eye_widths(time, signal, centres[1:-1], levels[1:-1], UI, steps=64)
    assert widths.min() == pytest.approx(0.75, abs=2 / 64)


def test_crossings_find_the_right_edges():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.cos(2 * np.pi * 4e9 * time)
    rising = measure.crossings(time, signal, rising=True)
    falling = measure.crossings(time, signal, rising=False)
    assert rising[:2] == pytest.approx([187.5e-12, 437.5e-12], abs=1e-13)
    assert falling[:2] == pytest.approx([62.5e-12, 312.5e-12], abs=1e-13)


def test_prbs7_properties():
    bits = pam4.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_gray_mapping():
    assert list(pam4.bits_to_levels([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    assert list(pam4.levels_to_bits([3, 0, 2])) == [1, 0, 0, 0, 1, 1]
    assert list(pam4.thermometer_to_levels([0, 0, 1], [0, 1, 1], [1, 1, 1])) == [1, 2, 3]
    with pytest.raises(ValueError):
        pam4.bits_to_levels([1, 0, 1])


def test_lane_pattern_starts_with_the_pattern_end():
    sent = pam4.lane_pattern()
    data = pam4.compared_symbols()
    assert sent.size == 159
    assert np.array_equal(sent[:32], data[-32:])
    assert np.array_equal(sent[32:], data)


def test_d2g_map_is_traced_from_the_netlist():
    table = d2gmap.build_table()
    assert [(bit, slicer, stream) for bit, slicer, stream in table] == [
        (8 * s + k, s, k) for s in range(3) for k in range(8)]


def test_d2g_table_is_current():
    assert d2gmap.table_source(d2gmap.build_table()) == d2gmap.TABLE.read_text()


def test_words_decode_through_the_map():
    table = d2gmap.build_table()
    levels = np.array(pam4.compared_symbols()[:32])
    words = np.zeros((4, 24), dtype=np.int8)
    for n in range(4):
        for bit, slicer, stream in table:
            level = levels[8 * n + stream]
            words[n, bit] = level >= 3 - slicer
    assert np.array_equal(decode.words_to_levels(words, table), levels)
    # The map d2g[4*s+k] reaches 12 bits, mixes slicers and must not decode
    four_streams = [(4 * s + k, s, k) for s in range(3) for k in range(4)]
    assert not np.array_equal(decode.words_to_levels(words, four_streams), levels)


def test_alignment_finds_a_shift():
    data = pam4.compared_symbols()
    received = np.take(data, np.arange(37, 37 + 90), mode="wrap")
    assert measure.align(received, data) == (37, 90)
    received[5] = (received[5] + 1) % 4
    assert measure.align(received, data)[0] == 37


def test_compare_counts_errors_in_the_window():
    sent = pam4.lane_pattern()
    start = 1e-9
    latency = 1.5e-9
    first = 20
    received = sent[first:first + 136].copy()
    capture_times = start + latency + (first + np.arange(17) * 8) * UI
    errors, checked, preamble_errors, aligned = decode.compare(received, capture_times, sent, start, latency)
    assert (errors, checked, preamble_errors, aligned) == (0, 124, 0, 20)
    received[40] = (received[40] + 2) % 4
    received[5] = (received[5] + 1) % 4
    errors, _, preamble_errors, _ = decode.compare(received, capture_times, sent, start, latency)
    assert (errors, preamble_errors) == (1, 1)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "lane.txt", ["a"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])


def test_sampling_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, time, [2e-9])


def test_finfet_count_follows_the_hierarchy(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("""* test cells
.subckt leaf a b vss
N1 a b vss vss nmos_slvt l=20n nfin=2
N2 b a vss vss nmos_slvt l=20n nfin=2 $ reason
R1 a b 1k
.ends leaf
.subckt middle a b vss size=1
x1 a b vss leaf
x2 b a
+ vss leaf
.ends middle
.subckt wespa_rx a b vss
x1 a b vss middle size=2
x2 a b vss leaf
N3 a a vss vss nmos_slvt l=20n nfin=1
.ends wespa_rx
""")
    assert netlist.count_finfets([cells]) == 7
    cells.write_text(cells.read_text().replace("x2 a b vss leaf", "x2 a b vss missing"))
    with pytest.raises(netlist.NetlistError):
        netlist.count_finfets([cells])


def test_lane_logs_tell_a_collapsed_step_from_a_failed_operating_point(tmp_path):
    collapsed = tmp_path / "collapsed.log"
    collapsed.write_text('doAnalyses: TRAN:  Timestep too small; time = 1.18851e-08, timestep = 2.5e-24: '
                         'trouble with node "iref"\ntran simulation(s) aborted\n')
    initial = tmp_path / "initial.log"
    initial.write_text("Error: Transient op failed, timestep too small\n"
                       "Error: The operating point could not be simulated successfully.\n"
                       'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "iref"\n')
    clean = tmp_path / "clean.log"
    clean.write_text("No. of Data Rows : 6720\n")
    print(f"[lane test] collapsed {deck.step_collapsed(collapsed)}, initial {deck.step_collapsed(initial)}")
    assert deck.step_collapsed(collapsed) and not deck.operating_point_failed(collapsed)
    assert deck.operating_point_failed(initial) and not deck.step_collapsed(initial)
    assert not deck.step_collapsed(clean) and not deck.operating_point_failed(clean)
    assert not deck.step_collapsed(tmp_path / "missing.log")
