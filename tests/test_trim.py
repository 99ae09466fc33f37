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

def carry_curve(step=0.0, offset=7.5 * MV, lsb=2.5 * MV):
    """Return a linear threshold curve with an offset and an extra step of step at the 127 to 128 carry."""
    codes = np.arange(trim.THRESHOLD_CODES)
    return lsb * (codes - 127.5) + offset + np.where(codes >= 128, step, 0.0)


def clean_on(curve, upper, lower, offsets=(0.0,)):
    return lambda code: trim.error_free(curve[code] + np.asarray(offsets), upper, lower)


def test_middle_search_of_a_curve_with_a_carry_step():
    # T(k) = 2.5 mV (k - 127.5) + 7.5 mV, plus 5 mV from code 128, so T(127) = 6.25 mV and
    # T(128) = 13.75 mV. The eye is -40 to +40 mV: T(108) = -41.25, T(109) = -38.75,
    # T(138) = 38.75 and T(139) = 41.25 mV, so the edges are 109 and 138, the midpoint
    # 247 // 2 = 123 and T(123) = -3.75 mV against the centre at 0.
    curve = carry_curve(step=5 * MV)
    found = trim.search(clean_on(curve, 40 * MV, -40 * MV), trim.FROM_CODE, 128, 128)
    report(f"carry step: edges {found.low} and {found.high}, code {found.code}, "
           f"threshold {curve[found.code] / MV:.2f} mV")
    assert (found.low, found.high, found.code, found.span) == (109, 138, 123, 29)
    assert not found.no_clean and not found.railed
    assert trim.threshold_errors(curve[found.code], 40 * MV, -40 * MV) == pytest.approx(-3.75 * MV, abs=1e-12)

    # Without the step the upper edge is 140, the midpoint 124 and the error -1.25 mV
    linear = carry_curve()
    found = trim.search(clean_on(linear, 40 * MV, -40 * MV), trim.FROM_CODE, 128, 128)
    assert (found.low, found.high, found.code) == (109, 140, 124)
    assert trim.threshold_errors(linear[found.code], 40 * MV, -40 * MV) == pytest.approx(-1.25 * MV, abs=1e-12)


def test_latch_offsets_enter_the_window_and_the_error():
    # Latch offsets of +1.75 and -0.5 mV: T(138) + 1.75 = 40.5 mV errs, so the upper edge is
    # 137 and the midpoint 123 again; the worse latch there reads -3.75 + 1.75 = -2.0 mV
    # and the other -4.25 mV.
    curve = carry_curve(step=5 * MV)
    offsets = np.array([1.75, -0.5]) * MV
    found = trim.search(clean_on(curve, 40 * MV, -40 * MV, offsets), trim.FROM_CODE, 128, 128)
    assert (found.low, found.high, found.code) == (109, 137, 123)
    errors = trim.threshold_errors(curve[found.code] + offsets, 40 * MV, -40 * MV)
    assert errors == pytest.approx(np.array([-2.0, -4.25]) * MV, abs=1e-12)


def test_middle_search_tries_codes_alternately_about_its_start():
    curve = carry_curve(offset=-30 * MV)
    # With 30 mV less, T(k) = 2.5 mV (k - 127.5) - 30 mV crosses -40 mV above code 123 and
    # 40 mV below code 156, so 128 is clean at once; with 70 mV less the window starts at 139
    found = trim.search(clean_on(curve, 40 * MV, -40 * MV), trim.FROM_CODE, 128, 128)
    assert found.visited[0] == 128 and (found.low, found.high) == (124, 155)
    shifted = carry_curve(offset=-70 * MV)
    found = trim.search(clean_on(shifted, 40 * MV, -40 * MV), trim.FROM_CODE, 128, 128)
    report(f"start outside the window: first codes tried {found.visited[:7]}, edges {found.low} and {found.high}")
    assert found.visited[:7] == [128, 129, 127, 130, 126, 131, 125]
    assert (found.low, found.high, found.code) == (140, 171, 155)
    assert found.visited[22] == 117 and found.visited[23] == 140


def test_outer_searches_scan_in_from_their_rails():
    curve = carry_curve()
    # Upper eye 60 to 140 mV: T(k) > 60 mV from code 149 and < 140 mV up to code 180
    upper = trim.search(clean_on(curve, 140 * MV, 60 * MV), trim.FROM_TOP, 166, 128)
    assert upper.visited[:3] == [255, 254, 253] and upper.visited[255 - 180] == 180
    assert (upper.low, upper.high, upper.code) == (149, 180, 164)
    # Lower eye -140 to -60 mV: from code 69 to code 100
    lower = trim.search(clean_on(curve, -60 * MV, -140 * MV), trim.FROM_BOTTOM, 89, 128)
    assert lower.visited[:3] == [0, 1, 2] and lower.visited[69] == 69
    assert (lower.low, lower.high, lower.code) == (69, 100, 84)


def test_outer_search_stops_at_the_middle_code():
    # No code of the upper slicer is clean above code 140, the middle's code: the scan tests
    # 255 down to 141, flags no_clean and leaves the start code
    curve = carry_curve()
    found = trim.search(clean_on(curve, 30 * MV, 20 * MV), trim.FROM_TOP, 166, 140)
    assert found.no_clean and found.code == 166 and found.visited[-1] == 141
    assert len(found.visited) == 255 - 141 + 1
    found = trim.search(clean_on(curve, -20 * MV, -30 * MV), trim.FROM_BOTTOM, 89, 100)
    assert found.no_clean and found.code == 89 and found.visited[-1] == 99


def test_search_flags_a_railed_dac():
    curve = carry_curve()
    # An upper eye reaching past code 255 ends the upward step on the rail
    found = trim.search(clean_on(curve, 400 * MV, 60 * MV), trim.FROM_TOP, 166, 128)
    assert found.railed and (found.low, found.high, found.code) == (149, 255, 202)
    found = trim.search(clean_on(curve, -60 * MV, -400 * MV), trim.FROM_BOTTOM, 89, 128)
    assert found.railed and (found.low, found.high, found.code) == (0, 100, 50)
    # A closed eye with no clean code flags no_clean
    found = trim.search(clean_on(curve, 1.0 * MV, 0.5 * MV), trim.FROM_CODE, 128, 128)
    assert found.no_clean and found.code == 128 and not found.railed


def test_bring_up_takes_the_middle_code_as_the_outer_limit():
    curve = carry_curve()
    eyes = [(140 * MV, 60 * MV), (40 * MV, -40 * MV), (-60 * MV, -140 * MV)]
    upper, middle, lower = trim.bring_up(lambda slicer, code: trim.error_free(curve[code], *eyes[slicer]),
                                         trim.reset_codes())
    assert (upper.code, middle.code, lower.code) == (164, 124, 84)
    # With 150 mV less the middle window runs from 169 to 200, so the middle code 184 lies
    # above the upper window and leaves the upper scan no clean code
    def clean(slicer, code):
        return trim.error_free(curve[code] - (150 * MV if slicer == 1 else 0.0), *eyes[slicer])
    upper, middle, lower = trim.bring_up(clean, trim.reset_codes())
    assert middle.code == 184 and upper.no_clean and upper.code == 166 and upper.visited[-1] == 185
    assert lower.code == 84


def test_reset_codes_come_from_the_rtl(tmp_path):
    assert trim.reset_codes() == (166, 128, 89)
    garbled = tmp_path / "bringup.sv"
    garbled.write_text("parameter logic [7:0] RESET_UPPER = 8'd166,\nparameter logic [7:0] RESET_LOWER = 8'd89\n")
    with pytest.raises(trim.TrimError):
        trim.reset_codes(garbled)


def rtl_table(thresholds):
    """Return a noiseless slice table whose samples sit on four levels at every CTLE code."""
    symbols = pam4.compared_symbols()
    levels = np.array([-150, -50, 50, 150]) * MV
    samples = np.tile(levels[symbols], (slice_table.CTLE_CODES, 1))
    return slice_table.SliceTable(corner="tt", source="test", unit_interval=62.5e-12, phase=0.0, symbols=symbols,
                                  samples=samples, slopes=np.zeros_like(samples), thresholds=thresholds,
                                  latency=1e-9, noise_rms=0.0, jitter_rms=0.0)


def test_search_matches_the_rtl_bring_up(tmp_path):
    # Each slicer steps 2.5 mV a code with a carry step of its own and an offset, and the
    # RTL runs its whole bring-up on those decisions in Icarus without noise or jitter
    codes = np.arange(trim.THRESHOLD_CODES)
    thresholds = np.array([2.5 * MV * (codes - 127.5) + np.where(codes >= carry, step, 0.0)
                           for carry, step in ((160, -4 * MV), (128, 6 * MV), (96, 3 * MV))])
    offsets = np.array([9.0, -11.0, 4.0]) * MV
    table = rtl_table(thresholds)
    table.write(tmp_path / "table.json")
    upper, lower = trim.eye_edges(table.samples[0], table.symbols)
    report(f"running the bring-up in Icarus on eyes {np.round(lower / MV)} to {np.round(upper / MV)} mV")
    trained = training.train(tmp_path / "table.json", tmp_path / "run", offsets=offsets.tolist(),
                             writes=[[training.DWELL, 4]])
    assert trained["ready"] and not trained["fail"]

    def clean(slicer, code):
        return trim.error_free(thresholds[slicer, code] + offsets[slicer], upper[slicer], lower[slicer])

    twin = [found.code for found in trim.bring_up(clean, trim.reset_codes())]
    report(f"RTL codes {trained['thr_codes']}, twin codes {twin}")
    assert trained["thr_codes"] == twin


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
    assert "tran 1p 4.3500e-09 0 1e-11" in text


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
    sizes = (("preamp", 24), ("offset_dac", 80), ("cl_pair", 20))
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
    assert text.count("delvtrand=") == len(draws) == 382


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
    assert trim.bound_codes(0, [150, 176]) == [177, 178, 180, 184, 192]
    assert trim.bound_codes(2, [78, 109]) == [63, 71, 75, 77]
    assert trim.bound_codes(1, [116, 147]) == []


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
            "sampler_hysteresis_even_mv": 0.4, "sampler_hysteresis_odd_mv": 1.1, "no_clean": 0, "railed": 0}
    rows = [dict(base, seed=1, slicer="upper", error_mv=2.0), dict(base, seed=1, slicer="middle", error_mv=-6.5),
            dict(base, seed=2, slicer="lower", error_mv=3.0, dac_span_mv=650.0, preamp_offset_mv=-3.0),
            dict(base, seed=2, slicer="middle", error_mv=6.0, dac_dnl_lsb=2.4, read_vds_v=0.12)]
    choice = type("Choice", (), {"code": 2, "phase": 450e-12})
    found = dict(trim.figures(rows, choice, np.array([0.14, 0.04, -0.06]), np.array([0.06, -0.04, -0.14])))
    assert found["threshold_error_mv"] == 6.5 and (found["worst_slicer"], found["worst_seed"]) == (1, 1)
    assert found["threshold_error_middle_mv"] == 6.5 and found["threshold_error_upper_mv"] == 2.0
    assert found["dac_span_mv"] == 650.0 and found["dac_dnl_lsb"] == 2.4 and found["read_vds_v"] == 0.12
    assert found["eye_middle_mv"] == pytest.approx(80.0) and found["sampler_hysteresis_mv"] == 1.1
    reordered = dict(trim.figures(rows[::-1], choice, np.array([0.14, 0.04, -0.06]), np.array([0.06, -0.04, -0.14])))
    assert reordered["threshold_error_mv"] == 6.5 and reordered["worst_seed"] == 1


def test_mismatch_record_is_json(tmp_path):
    _, _, draws = trim.seed_cells(CIRCUITS, 1)
    record = json.loads(json.dumps([draw.record() for draw in draws]))
    assert record[0]["device"] == "Ncascode" and record[0]["stream"] == 0
    assert record[0]["delvtrand"] == pytest.approx(record[0]["normal"] * 0.012 / np.sqrt(record[0]["fins"]))
