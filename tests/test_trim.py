"""Trim bench: search, ramp offset, mismatch writer and error figure against known answers"""

import json

import numpy as np
import pytest

from wespa import blocksim, corners, deck, measure, netlist, pam4, slice_table, training, trim

MV = 1e-3
ROOT = corners.ROOT
CIRCUITS = [ROOT / "circuits" / f"{cell}.sp" for cell in ("bias_gen", "preamp", "offset_dac", "cl_pair")]


def report(message):
    print(f"[trim test] {message}", flush=True)


def write_wrdata(path, time, waves):
    """Write waveforms with a time column before each, as wrdata does for several vectors."""
    columns = []
    for wave in waves:
        columns += [time, wave]
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)) + "\n")


# Search on synthetic threshold curves

def carry_curve(step=0.0, offset=7.5 * MV, lsb=2.5 * MV, carry=128):
    """Return a linear threshold curve with an offset and an extra step of step from code carry."""
    codes = np.arange(trim.THRESHOLD_CODES)
    return lsb * (codes - 127.5) + offset + np.where(codes >= carry, step, 0.0)


def clean_on(curve, upper, lower, offsets=(0.0,)):
    return lambda code: trim.error_free(curve[code] + np.asarray(offsets), upper, lower)


def codes(first, last):
    """Return codes first to last, stepping down when last lies below first."""
    return list(range(first, last + 1)) if last >= first else list(range(first, last - 1, -1))


def test_middle_search_steps_up_then_down_from_its_start():
    # T(k) = 2.5 mV (k - 127.5) + 7.5 mV, plus 5 mV from code 128, so T(127) = 6.25 mV and
    # T(128) = 13.75 mV. The eye is -40 to +40 mV: T(108) = -41.25, T(109) = -38.75,
    # T(138) = 38.75 and T(139) = 41.25 mV, so the edges are 109 and 138, the midpoint
    # 247 // 2 = 123 and T(123) = -3.75 mV against the centre at 0. Each edge's error is
    # dwelt on twice.
    curve = carry_curve(step=5 * MV)
    found = trim.search(clean_on(curve, 40 * MV, -40 * MV), 128, False)
    report(f"carry step: edges {found.low} and {found.high}, code {found.code}, "
           f"threshold {curve[found.code] / MV:.2f} mV, {len(found.visited)} dwells")
    assert (found.low, found.high, found.code, found.span) == (109, 138, 123, 29)
    assert found.visited == codes(128, 139) + [139] + codes(127, 108) + [108]
    assert not (found.no_clean or found.railed or found.narrow)
    assert trim.threshold_errors(curve[found.code], 40 * MV, -40 * MV) == pytest.approx(-3.75 * MV, abs=1e-12)

    # Without the step the upper edge is 140, the midpoint 124 and the error -1.25 mV
    linear = carry_curve()
    found = trim.search(clean_on(linear, 40 * MV, -40 * MV), 128, False)
    assert (found.low, found.high, found.code) == (109, 140, 124)
    assert trim.threshold_errors(linear[found.code], 40 * MV, -40 * MV) == pytest.approx(-1.25 * MV, abs=1e-12)


def test_latch_offsets_enter_the_window_and_the_error():
    # Latch offsets of +1.75 and -0.5 mV: T(138) + 1.75 = 40.5 mV errs, so the upper edge is
    # 137 and the midpoint 123 again; the worse latch there reads -3.75 + 1.75 = -2.0 mV
    # and the other -4.25 mV.
    curve = carry_curve(step=5 * MV)
    offsets = np.array([1.75, -0.5]) * MV
    found = trim.search(clean_on(curve, 40 * MV, -40 * MV, offsets), 128, False)
    assert (found.low, found.high, found.code) == (109, 137, 123)
    errors = trim.threshold_errors(curve[found.code] + offsets, 40 * MV, -40 * MV)
    assert errors == pytest.approx(np.array([-2.0, -4.25]) * MV, abs=1e-12)


def test_outer_search_keeps_the_widest_window_past_a_falling_carry():
    # A lower DAC that falls 13 mV from code 63 to 64, next to the eye's lower edge, with
    # 17.5 mV of offset: T(60) = -151.25, T(61) = -148.75, T(63) = -143.75, T(64) = -154.25,
    # T(65) = -151.75, T(66) = -149.25, T(105) = -51.75 and T(106) = -49.25 mV against the
    # eye from -150 to -50 mV. The clean runs are 61 to 63 and 66 to 105, and the scan keeps
    # the second, sets (66 + 105) // 2 = 85 and reads T(85) = -101.75 mV, 1.75 mV below the
    # centre. The first run would have set 62, 46.25 mV below it.
    curve = carry_curve(step=-13 * MV, offset=17.5 * MV, carry=64)
    found = trim.search(clean_on(curve, -50 * MV, -150 * MV), 89, True)
    report(f"falling carry: window {found.low} to {found.high}, code {found.code}, "
           f"threshold {curve[found.code] / MV:.2f} mV")
    assert (found.low, found.high, found.span, found.code) == (66, 105, 39, 85)
    assert found.visited == codes(0, 64) + [64] + codes(65, 106) + [106] + codes(107, 255)
    assert not (found.no_clean or found.railed or found.narrow)
    assert trim.threshold_errors(curve[found.code], -50 * MV, -150 * MV) == pytest.approx(-1.75 * MV, abs=1e-12)


def bumped(first, last):
    """Return the linear curve 2.5 mV (k - 127.5) with codes first to last raised by 200 mV."""
    curve = carry_curve(offset=0.0)
    curve[first:last + 1] += 200 * MV
    return curve


def test_outer_search_keeps_the_lower_of_equal_windows():
    # On 2.5 mV (k - 127.5) the upper eye from 50 to 150 mV holds codes 148 to 187. Raising
    # codes 158 to 177 out of it leaves two runs of span 9, 148 to 157 and 178 to 187, and
    # the first stays. Raising 158 to 176 makes the second run one code wider, and it wins.
    found = trim.search(clean_on(bumped(158, 177), 150 * MV, 50 * MV), 166, True)
    assert (found.low, found.high, found.code, found.span) == (148, 157, 152, 9)
    assert found.visited == codes(0, 158) + [158] + codes(159, 188) + [188] + codes(189, 255)
    assert not found.narrow
    found = trim.search(clean_on(bumped(158, 176), 150 * MV, 50 * MV), 166, True)
    assert (found.low, found.high, found.code, found.span) == (177, 187, 182, 10)


def test_middle_search_scans_the_whole_range_when_its_start_errs():
    # With 70 mV less, T(k) = 2.5 mV (k - 127.5) - 70 mV lies in the eye from code 140
    # (-38.75 mV) to code 171 (38.75 mV). Code 128 errs twice, then the scan runs from code
    # 0 and dwells twice only on code 172, the error that closes the run.
    curve = carry_curve(offset=-70 * MV)
    found = trim.search(clean_on(curve, 40 * MV, -40 * MV), 128, False)
    report(f"start outside the window: first dwells {found.visited[:5]}, window {found.low} to {found.high}")
    assert found.visited == [128, 128] + codes(0, 172) + [172] + codes(173, 255)
    assert (found.low, found.high, found.code) == (140, 171, 155)
    assert not (found.no_clean or found.railed or found.narrow)


def test_an_error_that_the_second_dwell_denies_keeps_the_run():
    # A code whose first dwell errs and second is clean stays in its run, as the logic
    # takes the second dwell
    linear = carry_curve(offset=0.0)
    first_dwell = {160: True}

    def clean(code):
        if first_dwell.pop(code, False):
            return False
        return trim.error_free(linear[code], 150 * MV, 50 * MV)

    found = trim.search(clean, 166, True)
    assert (found.low, found.high) == (148, 187) and found.visited.count(160) == 2
    first_dwell = {128: True}
    middle = trim.search(lambda code: False if first_dwell.pop(code, False) else
                         trim.error_free(linear[code], 40 * MV, -40 * MV), 128, False)
    assert middle.visited[:3] == [128, 128, 129] and (middle.low, middle.high) == (112, 143)


def test_search_flags_a_window_on_a_rail():
    # T(k) = 2.5 mV (k - 124.5)
    curve = carry_curve()
    # An upper eye reaching past code 255: T(148) = 58.75 and T(149) = 61.25 mV
    found = trim.search(clean_on(curve, 400 * MV, 60 * MV), 166, True)
    assert found.railed and (found.low, found.high, found.code) == (149, 255, 202)
    assert found.visited == codes(0, 255)
    # A lower eye below code 0: T(100) = -61.25 and T(101) = -58.75 mV
    found = trim.search(clean_on(curve, -60 * MV, -400 * MV), 89, True)
    assert found.railed and (found.low, found.high, found.code) == (0, 100, 50)
    assert found.visited == codes(0, 101) + [101] + codes(102, 255)
    # A middle window from T(109) = -38.75 mV to the top rail, from code 128 and from code 255
    found = trim.search(clean_on(curve, 400 * MV, -40 * MV), 128, False)
    assert found.railed and (found.low, found.high, found.code) == (109, 255, 182)
    assert found.visited == codes(128, 255) + codes(127, 108) + [108]
    found = trim.search(clean_on(curve, 400 * MV, -40 * MV), 255, False)
    assert found.visited == codes(255, 108) + [108] and (found.low, found.high) == (109, 255)
    # A middle window from code 0 to T(140) = 38.75 mV, started at code 0, steps up only
    found = trim.search(clean_on(curve, 40 * MV, -400 * MV), 0, False)
    assert found.railed and (found.low, found.high, found.code) == (0, 140, 70)
    assert found.visited == codes(0, 141) + [141]


def test_search_flags_a_narrow_window():
    # On 2.5 mV (k - 127.5) an eye from -10 to 10 mV holds codes 124 to 131, a span of 7,
    # and one from -11.5 to 10 mV holds 123 to 131, a span of 8
    linear = carry_curve(offset=0.0)
    found = trim.search(clean_on(linear, 10 * MV, -10 * MV), 128, False)
    assert (found.low, found.high, found.code, found.span) == (124, 131, 127, 7) and found.narrow
    assert not (found.railed or found.no_clean)
    found = trim.search(clean_on(linear, 10 * MV, -11.5 * MV), 128, False)
    assert (found.low, found.high, found.span) == (123, 131, 8) and not found.narrow
    assert trim.search(clean_on(linear, 10 * MV, -11.5 * MV), 128, False, min_span=9).narrow
    outer = trim.search(clean_on(linear, 10 * MV, -10 * MV), 166, True)
    assert (outer.low, outer.high, outer.narrow) == (124, 131, True)


def test_search_with_no_clean_code_returns_to_its_start():
    # T(k) = 2.5 mV (k - 124.5) never lies between 0.5 and 1 mV
    curve = carry_curve()
    found = trim.search(clean_on(curve, 1.0 * MV, 0.5 * MV), 128, False)
    assert found.no_clean and found.code == 128 and (found.low, found.high, found.span) == (0, 0, 0)
    assert not (found.railed or found.narrow)
    assert found.visited == [128, 128] + codes(0, 255)
    found = trim.search(clean_on(curve, 1.0 * MV, 0.5 * MV), 166, True)
    assert found.no_clean and found.code == 166 and found.visited == codes(0, 255) and not found.railed


def test_bring_up_scans_each_outer_slicer_whatever_the_middle_code():
    curve = carry_curve()
    eyes = [(140 * MV, 60 * MV), (40 * MV, -40 * MV), (-60 * MV, -140 * MV)]
    searches = trim.bring_up(lambda slicer, code: trim.error_free(curve[code], *eyes[slicer]), trim.reset_codes())
    assert [found.code for found in searches] == [164, 124, 84]
    assert [(found.low, found.high) for found in searches] == [(149, 180), (109, 140), (69, 100)]
    assert not trim.ends_in_fail(searches)
    # With 150 mV less the middle's start errs and its scan finds 169 to 200, above the whole
    # upper window, which the upper scan still finds
    def clean(slicer, code):
        return trim.error_free(curve[code] - (150 * MV if slicer == 1 else 0.0), *eyes[slicer])
    upper, middle, lower = trim.bring_up(clean, trim.reset_codes())
    assert middle.visited[:3] == [128, 128, 0] and (middle.low, middle.high, middle.code) == (169, 200, 184)
    assert (upper.low, upper.high, upper.code) == (149, 180, 164) and upper.visited[0] == 0
    assert lower.code == 84
    # A narrow lower window fails the bring-up
    narrow = [eyes[0], eyes[1], (-120 * MV, -140 * MV)]
    searches = trim.bring_up(lambda slicer, code: trim.error_free(curve[code], *narrow[slicer]), trim.reset_codes())
    assert searches[2].narrow and trim.ends_in_fail(searches)


def test_reset_codes_and_min_span_come_from_the_rtl(tmp_path):
    assert trim.reset_codes() == (166, 128, 89)
    assert trim.reset_min_span() == trim.MIN_SPAN == 8
    garbled = tmp_path / "bringup.sv"
    garbled.write_text("parameter logic [7:0] RESET_UPPER = 8'd166,\nparameter logic [7:0] RESET_LOWER = 8'd89\n")
    with pytest.raises(trim.TrimError):
        trim.reset_codes(garbled)
    with pytest.raises(trim.TrimError):
        trim.reset_min_span(garbled)


def changes(sequence):
    """Return a sequence without its repeats in a row."""
    return [value for index, value in enumerate(sequence) if index == 0 or value != sequence[index - 1]]


def rtl_table(thresholds):
    """Return a noiseless slice table whose samples sit on four levels at every CTLE code."""
    symbols = pam4.compared_symbols()
    levels = np.array([-150, -50, 50, 150]) * MV
    samples = np.tile(levels[symbols], (slice_table.CTLE_CODES, 1))
    return slice_table.SliceTable(corner="tt", source="test", unit_interval=62.5e-12, phase=0.0, symbols=symbols,
                                  samples=samples, slopes=np.zeros_like(samples), thresholds=thresholds,
                                  latency=1e-9, noise_rms=0.0, jitter_rms=0.0)


def rtl_cases():
    """Return (name, thresholds, offsets, expected) of the tables that the RTL's bring-up runs on.

    Slicers are upper, middle, lower, and the eyes run from -150 to -50, -50 to 50 and
    50 to 150 mV.
    """
    lsb = 2.5 * MV
    ramp = lsb * (np.arange(trim.THRESHOLD_CODES) - 127.5)

    def steps(carry, step):
        return np.where(np.arange(trim.THRESHOLD_CODES) >= carry, step, 0.0)

    def expected(codes, edges, no_clean=(0, 0, 0), railed=(0, 0, 0), narrow=(0, 0, 0)):
        return {"thr_codes": codes, "edges": edges, "no_clean": list(no_clean), "railed": list(railed),
                "narrow": list(narrow), "fail": int(any(no_clean + railed + narrow))}

    # Each slicer with a carry step of its own and an offset: the upper window runs from
    # T(144) = 50.25 to T(185) = 148.75 mV, the middle from T(112) = -49.75 to
    # T(149) = 48.75 mV and the lower from T(66) = -149.75 to T(104) = -51.75 mV
    carries = (np.array([ramp + steps(160, -4 * MV), ramp + steps(128, 6 * MV), ramp + steps(96, 3 * MV)]),
               np.array([9.0, -11.0, 4.0]) * MV,
               expected([164, 130, 85], [[144, 185], [112, 149], [66, 104]]))
    # The lower DAC falls 13 mV at 63 to 64 beside its eye's lower edge, leaving the runs
    # 61 to 63 and 66 to 105, and the upper has two runs of span 9, 148 to 157 and 178 to 187
    falling = (np.array([ramp + steps(158, 200 * MV) - steps(178, 200 * MV), ramp, ramp + steps(64, -13 * MV)]),
               np.array([0.0, 3.0, 17.5]) * MV,
               expected([152, 126, 85], [[148, 157], [107, 146], [66, 105]]))
    # The upper window reaches code 255, the middle one spans codes 125 to 130 at 15 mV a
    # code, and the lower slicer errs at every code
    flagged = (np.array([ramp, 15 * MV * (np.arange(trim.THRESHOLD_CODES) - 127.5), ramp]),
               np.array([-180.0, 2.0, 300.0]) * MV,
               expected([237, 127, 89], [[220, 255], [125, 130], [0, 0]], no_clean=(0, 0, 1), railed=(1, 0, 0),
                        narrow=(0, 1, 0)))
    return [("carry steps", *carries), ("falling carry and equal runs", *falling),
            ("railed, narrow and no clean code", *flagged)]


@pytest.mark.parametrize("name, thresholds, offsets, expected", rtl_cases(), ids=[case[0] for case in rtl_cases()])
def test_search_matches_the_rtl_bring_up(tmp_path, name, thresholds, offsets, expected):
    # The RTL runs its whole bring-up on each table in Icarus without noise or jitter, and
    # the twin must give its codes, edges and flags
    table = rtl_table(thresholds)
    table.write(tmp_path / "table.json")
    upper, lower = trim.eye_edges(table.samples[0], table.symbols)
    report(f"{name}: running the bring-up in Icarus on eyes {np.round(lower / MV)} to {np.round(upper / MV)} mV")
    trained = training.train(tmp_path / "table.json", tmp_path / "run", offsets=offsets.tolist(),
                             writes=[[training.DWELL, 4]])
    assert trained["ready"] != trained["fail"] and not trained["timed_out"] and not trained["lock_failed"]

    def clean(slicer, code):
        return trim.error_free(thresholds[slicer, code] + offsets[slicer], upper[slicer], lower[slicer])

    searches = trim.bring_up(clean, trim.reset_codes())
    twin = {"thr_codes": [found.code for found in searches],
            "edges": [[found.low, found.high] for found in searches],
            "no_clean": [int(found.no_clean) for found in searches],
            "railed": [int(found.railed) for found in searches],
            "narrow": [int(found.narrow) for found in searches],
            "fail": int(trim.ends_in_fail(searches))}
    rtl = {key: trained[key] for key in twin}
    report(f"{name}: RTL {rtl}")
    report(f"{name}: twin {twin}")
    assert twin == expected
    assert rtl == twin

    # Check the order of the dwells against the codes that the RTL drives in each slicer's state
    for slicer, found in enumerate(searches):
        driven = changes([row[3 + slicer] for row in trained["trace"] if row[1] == trim.SLICER_NAMES[slicer]])
        report(f"{name}: {trim.SLICER_NAMES[slicer]} slicer drove {len(driven)} codes, the twin dwelt "
               f"{len(found.visited)} times")
        assert driven == changes([trim.reset_codes()[slicer]] + found.visited + [found.code])


# Ramp offset

def synthetic_ramp(thresholds, start=0.25e-9, stop=2.4e-9, slope=5e-3 / 1e-9, phase=0.3):
    """Return the time, an 8 GHz sine clock, the ramp and ideal even and odd latch outputs.

    The even latch takes the input at each falling clock crossing and the odd latch at
    each rising one, and each holds +0.3 V or -0.3 V until its next crossing.
    """
    time = np.arange(0, stop, 0.25e-12)
    clock = np.sin(2 * np.pi * 8e9 * time + phase)
    ramp = np.where(time < start, -5e-3, -5e-3 + slope * (time - start))
    outputs = {}
    for latch, rising, threshold in (("even", False, thresholds[0]), ("odd", True, thresholds[1])):
        edges = measure.crossings(time, clock, rising=rising)
        wave = np.full(time.size, -0.3)
        for edge in edges:
            taken = np.interp(edge, time, ramp)
            wave[time >= edge] = 0.3 if taken > threshold else -0.3
        outputs[latch] = wave
    return time, clock, ramp, outputs


def midway(time, clock, ramp, rising, index):
    """Return the ramp midway between its values at crossing index and the next one."""
    edges = measure.crossings(time, clock, rising=rising)
    edges = edges[edges > 0.25e-9]
    return float(np.mean(np.interp(edges[index:index + 2], time, ramp)))


def test_latch_flips_of_a_synthetic_ramp():
    time, clock, ramp, _ = synthetic_ramp((0.0, 0.0))
    # Put each latch's threshold exactly midway between two of its own inputs, so that the
    # flip reads it exactly; the even latch sits 2 mV above the odd one
    even = midway(time, clock, ramp, False, 9)
    odd = midway(time, clock, ramp, True, 5)
    time, clock, ramp, outputs = synthetic_ramp((even, odd))
    flips = trim.latch_flips(time, clock, outputs, ramp, 0.25e-9, np.inf)
    report(f"synthetic ramp: even {even / MV:+.4f} mV, odd {odd / MV:+.4f} mV, found {np.round(flips / MV, 4)}")
    # The ramp moves 0.22 mV between a crossing and its decision instant, so an input read
    # at the decision instant, or a step's end point in place of its middle, misses by far more
    assert flips == pytest.approx([even, odd], abs=1e-9)
    assert abs(even - odd) > 1 * MV

    # Swapped latches read each other's thresholds
    swapped = trim.latch_flips(time, clock, {"even": outputs["odd"], "odd": outputs["even"]}, ramp, 0.25e-9, np.inf)
    assert not np.allclose(swapped, [even, odd], atol=0.5 * MV)


def test_ramp_holds_then_rises_and_falls_about_the_threshold():
    points = trim.ramp_points(0.1)
    expected = [[0.0, 0.095], [0.25e-9, 0.095], [2.25e-9, 0.105], [4.25e-9, 0.095]]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)
    assert trim.ramp_stop() == pytest.approx(4.35e-9)
    # 16 decisions a latch each way: a step of 10 mV / 16 = 0.625 mV between decisions
    assert 2 * trim.RAMP_SPAN / (trim.RAMP_TIME / (2 * blocksim.UNIT_INTERVAL)) == pytest.approx(0.625e-3)


def test_ramp_deck_drives_each_slicer_through_its_own_cells():
    cells = trim.Cells("bias_gen_seed3", ("dac_u", "dac_m", "dac_l"), ("pre_u", "pre_m", "pre_l"),
                       ("stage_u", "stage_m", "stage_l"))
    text = trim.ramp_deck("header.spice", [], 0.7, 0.5, cells, (166, 128, 89), (0.1, 0.001, -0.1))
    assert "xbias iref nbias ncml vdd 0 bias_gen_seed3" in text
    assert "Vin0p in0p_source 0 PWL(0.00000e+00 0.547500 2.50000e-10 0.547500 2.25000e-09 0.552500" in text
    assert "Vin2n in2n_source 0 PWL(0.00000e+00 0.552500" in text
    assert ("xfirst1 pre1p pre1n pre1p pre1n even1p even1n odd1p odd1n ck8p ck8n ncml vdd 0 stage_m "
            "size=1 holdfins=8") in text
    assert "xdac2 thr2_0 thr2_1 thr2_2 thr2_3 thr2_4 thr2_5 thr2_6 thr2_7 th2p th2n ncml vdd 0 dac_l" in text
    assert "Vthr0_7 thr0_7_source 0 0.7" in text and "Vthr2_0 thr2_0_source 0 0.7" in text
    assert "tran 1p 4.3500e-09 0 5e-12" in text


def test_balance_deck_moves_each_input_to_its_own_dac():
    text = trim.balance_deck("header.spice", [], 0.7, 0.5, trim.NOMINAL, [(0, 0, 0), (255, 255, 255), (166, 128, 89)])
    assert "Bin1p in1p_source 0 V = 0.500000 + (v(in) + v(centre1))/2" in text
    assert "Bin1n in1n_source 0 V = 0.500000 - (v(in) + v(centre1))/2" in text
    assert text.count("dc vin -0.06 0.06 0.002") == 3 and "wrdata balance2.txt" in text
    assert "alter vthr2_0 dc = 0.7" in text and "alter vcentre0 dc = $&centre" in text


def test_latch_flips_fail_when_a_latch_never_flips():
    time, clock, ramp, outputs = synthetic_ramp((20 * MV, 0.0))
    with pytest.raises(measure.MeasurementError):
        trim.latch_flips(time, clock, outputs, ramp, 0.25e-9, np.inf)


def test_read_ramp_fails_on_a_run_that_stopped_early(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write_wrdata(tmp_path / "ramp.txt", time, [np.sin(time * 5e10)] * len(trim.RAMP_PROBES))
    with pytest.raises(deck.SimulationError):
        trim.read_ramp(tmp_path)
    (tmp_path / "ramp.txt").write_text("0 1 2\n")
    with pytest.raises(measure.MeasurementError):
        trim.read_ramp(tmp_path)


# Mismatch writer

PAIR = """* pair
.subckt pair inp inn outp outn tail vdd vss size=2
Rp vdd outp 10k
Rn vdd outn 10k
N1 outn inp tail vss nmos_slvt l=20n nfin=1
N2 outp inn tail vss nmos_slvt l=20n nfin={8*size} $ scaled
N3 x x vss vss nmos_slvt l=20n nfin=4
.ends pair
"""


def test_draws_scale_with_fins_and_reproduce(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(PAIR)
    lines = trim.subcircuit([path], "pair")
    copy, draws = trim.mismatched(lines, "pair_seed3", 3, 5)
    normals = np.random.default_rng([3, 5]).standard_normal(3)
    assert [draw.device for draw in draws] == ["N1", "N2", "N3"]
    assert [draw.fins for draw in draws] == [1, 16, 4]
    assert [draw.normal for draw in draws] == pytest.approx(normals, abs=0)
    # 12 mV on one fin, 3 mV on 16, 6 mV on 4
    assert [draw.sigma for draw in draws] == pytest.approx([12 * MV, 3 * MV, 6 * MV])
    assert [draw.delvtrand for draw in draws] == pytest.approx(normals * np.array([12, 3, 6]) * MV)
    assert copy[0].split()[:2] == [".subckt", "pair_seed3"]
    assert copy[3].endswith(f"delvtrand={draws[0].delvtrand:.6e}")
    assert copy[-1] == ".ends pair" and copy[1] == "Rp vdd outp 10k"

    # The instance's parameters set the fins, and a seed reproduces its draws
    _, sized = trim.mismatched(lines, "pair_seed3", 3, 5, {"size": 3})
    assert sized[1].fins == 24 and sized[1].normal == draws[1].normal
    again, _ = trim.mismatched(lines, "pair_seed3", 3, 5)
    other, _ = trim.mismatched(lines, "pair_seed3", 4, 5)
    assert again == copy and other != copy


def test_writer_refuses_a_device_it_cannot_read(tmp_path):
    for body in ("N1 a b c d nmos_slvt l=20n", "N1 a b c d nmos_slvt l=20n nfin={2*width}",
                 "N1 a b c d nmos_slvt l=20n nfin=2 delvtrand=0.01"):
        path = tmp_path / "bad.sp"
        path.write_text(f".subckt bad a b c d\n{body}\n.ends bad\n")
        with pytest.raises(netlist.NetlistError):
            trim.mismatched(trim.subcircuit([path], "bad"), "bad_seed1", 1, 0)
    with pytest.raises(netlist.NetlistError):
        trim.subcircuit([path], "missing")


def test_seed_cells_of_the_slice():
    text, cells, draws = trim.seed_cells(CIRCUITS, 7)
    counts = {}
    for draw in draws:
        counts[draw.copy] = counts.get(draw.copy, 0) + 1
    report(f"seed 7: {len(draws)} draws, {counts['preamp_seed7_upper']} a preamp, "
           f"{counts['offset_dac_seed7_upper']} a DAC, {counts['cl_pair_seed7_upper']} a sampler stage")
    sizes = (("preamp", 24), ("offset_dac", 96), ("cl_pair", 20))
    expected = {f"{cell}_seed7_{name}": count for name in trim.SLICER_NAMES for cell, count in sizes}
    assert counts == {"bias_gen_seed7": 10, **expected}
    assert cells.dac == ("offset_dac_seed7_upper", "offset_dac_seed7_middle", "offset_dac_seed7_lower")
    assert cells.bias == "bias_gen_seed7" and cells.sampler[2] == "cl_pair_seed7_lower"
    # The sampler stage takes size 1 and 8 hold fins: its hold switches have 16 fins
    hold = [draw for draw in draws if draw.copy == "cl_pair_seed7_middle" and draw.device == "Nholdclockb"]
    assert hold[0].fins == 16 and hold[0].sigma == pytest.approx(3 * MV)
    # Each block draws from a stream of its own: the lower preamp is stream 1 + 3 x 2 + 0
    lower = [draw for draw in draws if draw.copy == "preamp_seed7_lower"]
    assert {draw.stream for draw in lower} == {7}
    assert [draw.normal for draw in lower] == pytest.approx(np.random.default_rng([7, 7]).standard_normal(24), abs=0)
    assert text.count("delvtrand=") == len(draws) == 430


def test_delvtrand_moves_a_pair_by_its_draw(tmp_path):
    # A positive delvtrand lowers a FinFET's threshold in the kit's BSIM-CMG, so a pair
    # whose devices draw d1 and d2 balances where v(inp) - v(inn) = d2 - d1
    path = tmp_path / "pair.sp"
    path.write_text(PAIR.replace("nfin={8*size}", "nfin=1"))
    copy, draws = trim.mismatched(trim.subcircuit([path], "pair"), "pair_seed2", 2, 0)
    header = corners.prepare_run_folder(tmp_path, "tt")
    (tmp_path / "copy.sp").write_text("\n".join(copy) + "\n")
    (tmp_path / "deck.sp").write_text("\n".join([
        "pair offset", f".include {header}", ".include copy.sp", "Vdd vdd 0 0.7", "Itail tail 0 10u",
        "Vcm cm 0 0.45", "Vin in 0 0", "Einp inp cm in 0 0.5", "Einn inn cm in 0 -0.5",
        "x1 inp inn outp outn tail vdd 0 pair_seed2", ".control", "dc vin -0.05 0.05 0.1m",
        "wrdata pair.txt v(outp)-v(outn)", ".endc", ".end"]) + "\n")
    deck.run_ngspice("deck.sp", tmp_path)
    sweep, waves = measure.read_wrdata(tmp_path / "pair.txt", ["out"])
    balance = blocksim.balance_point(sweep, waves["out"])
    expected = draws[1].delvtrand - draws[0].delvtrand
    report(f"draws {draws[0].delvtrand / MV:+.3f} and {draws[1].delvtrand / MV:+.3f} mV, "
           f"balance {balance / MV:+.3f} mV")
    assert abs(expected) > 5 * MV
    assert balance == pytest.approx(expected, abs=0.05 * abs(expected))


# Code drivers and DAC runs

def test_code_alters_follow_the_static_drivers():
    drivers = trim.code_drivers(1, 128, 0.7)
    assert trim.driven_nets(drivers) == [f"thr1_{bit}" for bit in range(8)]
    alters = trim.code_alters(1, 128, 0.7)
    assert alters[7] == "alter vthr1_7 dc = 0.7"
    assert alters[:7] == [f"alter vthr1_{bit} dc = 0" for bit in range(7)]
    assert trim.code_alters(0, 1, 0.665)[0] == "alter vthr0_0 dc = 0.665"


def test_schedule_rows_hold_the_last_code_of_a_shorter_list():
    rows = trim.schedule_rows([[170, 168, 169], [127], []])
    assert rows == [(168, 127, 0), (169, 127, 0), (170, 127, 0)]
    assert trim.schedule_rows([[], [], []]) == []


def test_dac_deck_runs_every_row():
    text = trim.dac_deck("header.spice", [], 0.7, trim.NOMINAL, [(200, 128, 56), (201, 128, 55)])
    assert text.count("\nop\n") == 2 and "echo \"dac_2_55 = $&output\"" in text
    assert "alter vthr0_0 dc = 0.7" in text and "xdac1 thr1_0" in text


def test_read_dac_fails_on_a_missing_or_garbled_point():
    schedule = [(200, 128, 56)]
    good = "dac_0_200 = 0.19\ndac_1_128 = 0.001\ndac_2_56 = -0.19\n"
    assert trim.read_dac(good, schedule) == {(0, 200): 0.19, (1, 128): 0.001, (2, 56): -0.19}
    with pytest.raises(measure.MeasurementError):
        trim.read_dac(good.replace("dac_1_128 = 0.001\n", ""), schedule)
    with pytest.raises(measure.MeasurementError):
        trim.read_dac(good.replace("0.001", "nan"), schedule)


def test_read_balance_of_known_sweeps_and_a_short_one(tmp_path):
    sweep = np.arange(-trim.BALANCE_WINDOW, trim.BALANCE_WINDOW + 1e-9, trim.BALANCE_STEP)
    balance = np.array([3.2, -7.9, 0.4]) * MV
    write_wrdata(tmp_path / "balance0.txt", sweep, [np.tanh((sweep - shift) / 0.02) for shift in balance])
    output = "centre_0_0 = 0.1\ncentre_0_1 = 0.002\ncentre_0_2 = -0.1\n"
    dac, found = trim.read_balance(tmp_path, output, [(166, 128, 89)])
    assert dac == {(0, 166): 0.1, (1, 128): 0.002, (2, 89): -0.1}
    assert [found[0, 166], found[1, 128], found[2, 89]] == pytest.approx(np.array([0.1, 0.002, -0.1]) + balance,
                                                                         abs=1e-5)
    with pytest.raises(measure.MeasurementError):
        trim.read_balance(tmp_path, output.replace("centre_0_2 = -0.1\n", ""), [(166, 128, 89)])
    write_wrdata(tmp_path / "balance0.txt", sweep[:40], [np.tanh(sweep[:40] / 0.02)] * 3)
    with pytest.raises(deck.SimulationError):
        trim.read_balance(tmp_path, output, [(166, 128, 89)])


def test_threshold_curve_adds_the_interpolated_balance_error():
    codes = np.arange(trim.THRESHOLD_CODES)
    outputs = 2.6 * MV * (codes - 127.5)
    dac = {(1, code): outputs[code] for code in (0, 100, 128, 140, 255)}
    balance = {(1, 0): outputs[0] + 2 * MV, (1, 128): outputs[128] - 4 * MV, (1, 255): outputs[255] + 1 * MV}
    curve = trim.threshold_curve(dac, balance, 1)
    # At code 100 the error lies 28 of 128 codes from code 128 toward code 0: -4 + 6 x 28 / 128 mV
    assert curve[100] - outputs[100] == pytest.approx((-4 + 6 * 28 / 128) * MV, abs=1e-12)
    assert curve[140] - outputs[140] == pytest.approx((-4 + 5 * 12 / 127) * MV, abs=1e-12)
    assert np.isnan(curve[101]) and np.isfinite(curve[255])
    falling = dict(balance)
    falling[1, 128] = outputs[0] - 1 * MV
    with pytest.raises(trim.TrimError):
        trim.threshold_curve(dac, falling, 1)


def test_blocks_cover_the_codes_between_a_window_and_a_rail():
    assert trim.blocks(161)[:3] == [(160, 161), (160, 163), (160, 167)]
    assert trim.blocks(161)[-1] == (0, 255)
    assert trim.aligned_cover(177, 255) == [(177, 177), (178, 179), (180, 183), (184, 191), (192, 255)]
    assert trim.aligned_cover(0, 77) == [(0, 63), (64, 71), (72, 75), (76, 77)]
    assert trim.bound_codes([150, 176]) == [127, 143, 147, 149, 177, 178, 180, 184, 192]
    assert trim.bound_codes([78, 109]) == [63, 71, 75, 77, 110, 112, 128]
    assert trim.bound_codes([0, 40]) == [41, 42, 44, 48, 64, 128]
    assert trim.bound_codes([200, 255]) == [127, 191, 199]


def test_decider_errs_on_bounded_blocks_only():
    curve = np.full(trim.THRESHOLD_CODES, np.nan)
    curve[150:181] = carry_curve()[150:181]
    curve[192] = 150 * MV
    curves = np.array([curve] * 3)
    offsets = np.zeros((3, 2))
    clean = trim.decider(curves, offsets, np.full(3, 140 * MV), np.full(3, 60 * MV))
    # Code 200 lies in the block 192 to 255, whose first code is above the eye
    assert clean(0, 200) is False and clean(0, 192) is False and clean(0, 160) is True
    with pytest.raises(trim.Unmeasured):
        clean(0, 185)
    # A block whose first code lies inside the eye proves nothing
    curve[192] = 139 * MV
    with pytest.raises(trim.Unmeasured):
        trim.decider(np.array([curve] * 3), offsets, np.full(3, 140 * MV), np.full(3, 60 * MV))(0, 200)


def test_bring_up_decides_every_code_from_the_windows_and_block_bounds():
    # The upper slicer is linear with the eye from 60 to 140 mV, the middle one has the
    # eye from -40 to 40 mV and the lower one falls 13 mV at its 63 to 64 carry. Each
    # slicer's DAC is run over its window estimated on a line, 6 LSB either side, and an
    # outer slicer's also at its block bounds, which the lower one's scan needs at codes
    # 31, 47, 51, 53, 54, 107, 108, 112 and 128 only.
    full = np.array([carry_curve(), carry_curve(), carry_curve(step=-13 * MV, offset=17.5 * MV, carry=64)])
    estimates = [carry_curve(), carry_curve(), carry_curve(offset=17.5 * MV)]
    upper, lower = np.array([140, 40, -50]) * MV, np.array([60, -40, -150]) * MV
    offsets = np.array([[[0.5, -0.25], [0.75, 0.0]]] * 3) * MV
    sparse = np.full(full.shape, np.nan)
    for slicer in range(trim.SLICERS):
        window = trim.window_codes(estimates[slicer], upper[slicer], lower[slicer], 2.5 * MV)
        run = window + (trim.bound_codes(window) if slicer != 1 else [])
        sparse[slicer, run] = full[slicer, run]
        report(f"{trim.SLICER_NAMES[slicer]} slicer: {len(run)} codes run, window {window[0]} to {window[-1]}")
    assert sorted(set(np.nonzero(np.isfinite(sparse[2]))[0]) - set(range(55, 107))) == [31, 47, 51, 53, 54, 107,
                                                                                         108, 112, 128]
    found = trim.bring_up(trim.decider(sparse, offsets, upper, lower), trim.reset_codes())
    known = trim.bring_up(trim.decider(full, offsets, upper, lower), trim.reset_codes())
    assert found == known
    assert [(search.low, search.high) for search in found] == [(149, 180), (109, 140), (66, 105)]
    # The middle scan that follows an erring start code needs more than its window
    shifted = np.array([full[0], full[1] - 150 * MV, full[2]])
    sparse[1] = np.where(np.isfinite(sparse[1]), shifted[1], np.nan)
    with pytest.raises(trim.Unmeasured):
        trim.bring_up(trim.decider(sparse, offsets, upper, lower), trim.reset_codes())


def test_check_blocks_catches_a_code_below_its_block():
    good = {(0, 192): 0.17, (0, 200): 0.19, (0, 255): 0.33}
    trim.check_blocks(good)
    with pytest.raises(trim.TrimError):
        trim.check_blocks({**good, (0, 193): 0.169})
    with pytest.raises(trim.TrimError):
        trim.check_blocks({**good, (0, 254): 0.34})


def test_window_codes_and_dnl():
    estimate = carry_curve()
    assert trim.window_codes(estimate, 40 * MV, -40 * MV, 2.5 * MV, margin=2) == list(range(107, 143))
    with pytest.raises(trim.TrimError):
        trim.window_codes(estimate, 1.0, 0.9, 2.5 * MV)
    dac = carry_curve(step=5 * MV, offset=0.0)
    # One step of 3 LSB at the carry: DNL 2 within 120 to 135, none within 120 to 127
    assert trim.dnl(dac, 120, 135, 2.5 * MV) == pytest.approx(2.0)
    assert trim.dnl(dac, 120, 127, 2.5 * MV) == pytest.approx(0.0, abs=1e-12)
    dac[125] = np.nan
    with pytest.raises(trim.TrimError):
        trim.dnl(dac, 120, 135, 2.5 * MV)


# Eyes and the error figure

def test_eye_edges_take_the_lowest_above_and_the_highest_below():
    symbols = pam4.compared_symbols()
    levels = np.array([-150, -50, 50, 150]) * MV
    spread = np.linspace(-1, 1, symbols.size) * 10 * MV
    samples = levels[symbols] + spread
    upper, lower = trim.eye_edges(samples, symbols)
    expected_upper = [samples[symbols == level].min() for level in (3, 2, 1)]
    expected_lower = [samples[symbols == level - 1].max() for level in (3, 2, 1)]
    assert upper == pytest.approx(expected_upper) and lower == pytest.approx(expected_lower)
    assert upper[0] > 130 * MV and lower[2] < -130 * MV
    with pytest.raises(measure.MeasurementError):
        trim.eye_edges(levels[symbols] * 0.01 + spread, symbols)
    with pytest.raises(measure.MeasurementError):
        trim.eye_edges(samples[:-1], symbols)


def test_error_figure_sign_scale_and_levels():
    # The eye runs from -20 to +40 mV, so its centre is +10 mV
    assert trim.threshold_errors(5 * MV, 40 * MV, -20 * MV) == pytest.approx(-5 * MV)
    assert trim.threshold_errors(16 * MV, 40 * MV, -20 * MV) == pytest.approx(6 * MV)
    assert trim.threshold_errors([5 * MV, 16 * MV], 40 * MV, -20 * MV) == pytest.approx([-5 * MV, 6 * MV])
    with pytest.raises(trim.TrimError):
        trim.threshold_errors(5 * MV, -20 * MV, 40 * MV)
    assert trim.error_free([39 * MV, -19 * MV], 40 * MV, -20 * MV)
    assert not trim.error_free([41 * MV, 0.0], 40 * MV, -20 * MV)
    assert not trim.error_free([0.0, -21 * MV], 40 * MV, -20 * MV)


def test_figures_take_the_worst_slicer_and_seed():
    base = {"dac_span_mv": 680.0, "dac_lsb_mv": 2.67, "dac_dnl_lsb": 0.2, "preamp_cm_v": 0.58, "read_vds_v": 0.13,
            "preamp_offset_mv": 1.0, "sampler_offset_even_mv": 0.1, "sampler_offset_odd_mv": -0.1,
            "sampler_hysteresis_even_mv": 0.4, "sampler_hysteresis_odd_mv": 1.1, "no_clean": 0, "railed": 0,
            "narrow": 0, "bring_up_fail": 0}
    rows = [dict(base, seed=1, slicer="upper", error_mv=2.0), dict(base, seed=1, slicer="middle", error_mv=-6.5),
            dict(base, seed=2, slicer="lower", error_mv=3.0, dac_span_mv=650.0, preamp_offset_mv=-3.0, narrow=1,
                 bring_up_fail=1),
            dict(base, seed=2, slicer="middle", error_mv=6.0, dac_dnl_lsb=2.4, read_vds_v=0.12, bring_up_fail=1)]
    choice = type("Choice", (), {"code": 2, "phase": 450e-12})
    found = dict(trim.figures(rows, choice, np.array([0.14, 0.04, -0.06]), np.array([0.06, -0.04, -0.14])))
    assert found["threshold_error_mv"] == 6.5 and (found["worst_slicer"], found["worst_seed"]) == (1, 1)
    assert found["threshold_error_middle_mv"] == 6.5 and found["threshold_error_upper_mv"] == 2.0
    assert found["dac_span_mv"] == 650.0 and found["dac_dnl_lsb"] == 2.4 and found["read_vds_v"] == 0.12
    assert found["eye_middle_mv"] == pytest.approx(80.0) and found["sampler_hysteresis_mv"] == 1.1
    assert (found["narrow_searches"], found["failed_bring_ups"], found["railed_searches"]) == (1, 1, 0)
    reordered = dict(trim.figures(rows[::-1], choice, np.array([0.14, 0.04, -0.06]), np.array([0.06, -0.04, -0.14])))
    assert reordered["threshold_error_mv"] == 6.5 and reordered["worst_seed"] == 1


def test_mismatch_record_is_json(tmp_path):
    _, _, draws = trim.seed_cells(CIRCUITS, 1)
    record = json.loads(json.dumps([draw.record() for draw in draws]))
    assert record[0]["device"] == "Ncascode" and record[0]["stream"] == 0
    assert record[0]["delvtrand"] == pytest.approx(record[0]["normal"] * 0.012 / np.sqrt(record[0]["fins"]))
