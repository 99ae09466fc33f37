"""Lane stimulus builders against known answers"""

import numpy as np
import pytest

from wespa import corners, deck, lanedeck, measure, pam4

UI = 62.5e-12
EDGE = 15e-12


def report(message):
    print(f"[lanedeck] {message}", flush=True)


def simulate(folder, title, lines, stop, probes):
    """Run a small deck at tt and return its time and the named waveforms."""
    corners.prepare_run_folder(folder)
    header = corners.prepare_run_folder(folder, "tt")
    names = list(probes)
    text = "\n".join([title, f".include {header}"] + lines +
                     [".control", f"tran 0.25p {stop:.4e} 0 0.25p",
                      f"wrdata out.txt {' '.join(probes.values())}", ".endc", ".end"]) + "\n"
    (folder / "bench.sp").write_text(text)
    deck.run_ngspice("bench.sp", folder)
    return measure.read_wrdata(folder / "out.txt", names)


@pytest.fixture(scope="module")
def transmitter_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transmitter")
    levels = np.array([3, 0, 2, 1, 3, 3, 0, 1])
    start = 0.2e-9
    lines = lanedeck.transmitter(levels, start) + ["* Matched load", "Rload txp txn 100"]
    report(f"running the transmitter into 100 ohm in {folder}")
    time, waves = simulate(folder, "transmitter into a matched load", lines, start + 10 * UI,
                           {"load": "v(txp)-v(txn)", "common": "v(txp)+v(txn)"})
    return levels, start, time, waves


def test_transmitter_launches_800_mvppd_into_a_matched_load(transmitter_run):
    levels, start, time, waves = transmitter_run
    # Read each symbol near its end, after the 15 ps edge and the pad's 3.75 ps
    instants = start + (np.arange(levels.size) + 0.9) * UI
    volts = measure.sample(time, waves["load"], instants)
    expected = (levels - 1.5) / 1.5 * 0.4
    report(f"levels at the load {np.round(volts * 1e3, 1)} mV, expected {np.round(expected * 1e3, 1)} mV")
    assert volts == pytest.approx(expected, abs=2e-3)
    assert np.ptp(volts) == pytest.approx(0.8, abs=4e-3)


def test_transmitter_holds_zero_through_the_operating_point(transmitter_run):
    _, start, time, waves = transmitter_run
    before = time < start
    assert np.max(np.abs(waves["load"][before])) < 1e-6
    assert waves["common"][before] == pytest.approx(2 * lanedeck.TX_COMMON_MODE, abs=1e-6)


def ramp_through_rc(fraction, edge, tau):
    """Return when a unit ramp of the given edge, filtered by one pole, reaches fraction of its step."""
    time = np.linspace(0, 4 * edge, 40001)
    ramp = np.clip(time / edge, 0, 1)
    response = np.empty_like(time)
    response[0] = 0.0
    step = time[1] - time[0]
    for i in range(1, time.size):
        response[i] = response[i - 1] + (ramp[i] - response[i - 1]) * step / tau
    return float(np.interp(fraction, response, time))


def test_transmitter_edges_start_on_the_symbol_boundary(transmitter_run):
    levels, start, time, waves = transmitter_run
    # Each side's 150 fF pad sees 50 ohm from the source and 50 ohm of load, 3.75 ps in all
    lag = ramp_through_rc(0.5, EDGE, 25 * 150e-15)
    rising = measure.crossings(time, waves["load"] - 0.2, rising=True)
    report(f"first half-swing crossing at {(rising[0] - start) * 1e12:.2f} ps after the launch, "
           f"{lag * 1e12:.2f} ps expected")
    assert rising[0] - start == pytest.approx(lag, abs=0.3e-12)
    # Level 3 to level 0 at the second symbol crosses zero at the same point of its edge
    falling = measure.crossings(time, waves["load"], rising=False)
    assert falling[0] - (start + UI) == pytest.approx(lag, abs=0.3e-12)


def test_transmitter_levels_follow_the_gray_map():
    volts = pam4.level_volts(pam4.bits_to_levels([0, 0, 0, 1, 1, 1, 1, 0]), 1.6)
    assert volts == pytest.approx([-0.8, -0.8 / 3, 0.8 / 3, 0.8])


@pytest.fixture(scope="module")
def clock_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    phase = 20e-12
    lines = lanedeck.clock_source(phase) + ["* Matched load", "Rload ckp ckn 100"]
    report(f"running the 8 GHz clock source into 100 ohm in {folder}")
    time, waves = simulate(folder, "clock into a matched load", lines, 0.6e-9,
                           {"load": "v(ckp)-v(ckn)", "p": "v(ckp)"})
    return phase, time, waves


def test_clock_rises_at_its_phase_with_the_period_of_8_ghz(clock_run):
    phase, time, waves = clock_run
    rising = measure.crossings(time, waves["load"], rising=True)
    falling = measure.crossings(time, waves["load"], rising=False)
    report(f"rising crossings at {np.round(rising * 1e12, 2)} ps")
    assert rising[0] == pytest.approx(phase + EDGE / 2, abs=0.5e-12)
    assert np.diff(rising) == pytest.approx(125e-12, abs=0.5e-12)
    assert falling[falling > rising[0]][0] - rising[0] == pytest.approx(62.5e-12, abs=0.5e-12)


def test_clock_swings_0p3_v_a_side_into_a_matched_load(clock_run):
    _, time, waves = clock_run
    settled = time > 0.2e-9
    assert waves["load"][settled].max() == pytest.approx(0.3, abs=3e-3)
    assert waves["load"][settled].min() == pytest.approx(-0.3, abs=3e-3)
    assert waves["p"][settled].max() == pytest.approx(0.7, abs=3e-3)
    assert waves["p"][settled].min() == pytest.approx(0.7 - 0.3, abs=3e-3)


def test_clock_phase_wraps_at_the_period():
    text = "\n".join(lanedeck.clock_source(lanedeck.CLOCK_PERIOD + 10e-12))
    assert "1.0000e-11" in text


def test_codes_outside_their_width_fail():
    with pytest.raises(ValueError):
        lanedeck.code_bits(256, 8)
    assert lanedeck.code_bits(6, 3) == [0, 1, 1]


def test_codes_step_from_their_start_values():
    lines = lanedeck.code_sources(2, [164, 127, 90], [127, 127, 127])
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    # Code 2 at the CTLE: bit 1 high, no step
    assert sources["Vctle1"].endswith("{vdd}") and sources["Vctle0"].endswith(" 0")
    # Upper slicer from 127 (0111 1111) to 164 (1010 0100)
    upper = [sources[f"Vthr0_{bit}"] for bit in range(8)]
    for bit, line in enumerate(upper):
        start, final = (127 >> bit) & 1, (164 >> bit) & 1
        if start == final:
            assert "PWL" not in line
        else:
            assert "PWL" in line
            values = line[line.index("(") + 1:line.index(")")].split()
            assert values[1] == ("{vdd}" if start else "0") and values[-1] == ("{vdd}" if final else "0")
            assert float(values[2]) == pytest.approx(lanedeck.CODE_STEP)
    # Middle slicer already at 127 has no step at all
    assert not any("PWL" in sources[f"Vthr1_{bit}"] for bit in range(8))
    assert all("PWL" not in line for line in lanedeck.code_sources(2, [164, 127, 90]))


def test_lane_deck_takes_its_step_bound(tmp_path):
    arguments = ("header.spice", [], "kit.sp", 2, [164, 127, 90], 0.0, 13.4375e-9, np.zeros(10, dtype=int))
    text, _ = lanedeck.lane_deck(*arguments)
    assert "tran 2e-12 1.3438e-08 0 2e-12" in text
    text, _ = lanedeck.lane_deck(*arguments, step=lanedeck.FALLBACK_STEP)
    assert "tran 1e-12 1.3438e-08 0 1e-12" in text
    text, _ = lanedeck.lane_deck(*arguments)
    assert ".option noopiter" not in text.splitlines()
    text, _ = lanedeck.lane_deck(*arguments, straight_to_gmin=True)
    assert ".option noopiter" in text.splitlines()


def test_lane_tries_gmin_stepping_before_the_logic_codes(tmp_path, monkeypatch):
    from wespa import lane
    tried = []

    def fake_run(name, folder):
        text = (folder / name).read_text()
        tried.append((".option noopiter" in text.splitlines(), "Vthr1_0 thr1_0_src 0 PWL" in text))
        if len(tried) < 3:
            (folder / "lane.log").write_text("Error: Transient op failed, timestep too small\n")
            raise deck.SimulationError("op failed")
        (folder / "lane.log").write_text("done\n")

    monkeypatch.setattr(lane, "kit_cells", lambda folder: "kit.sp")
    monkeypatch.setattr(deck, "run_ngspice", fake_run)
    names, step = lane.run_transient(tmp_path, "header.spice", (), 2, [164, 120, 90], 0.0, 13.4375e-9,
                                     np.zeros(10, dtype=int))
    report(f"lane attempts (noopiter, stepped codes): {tried}")
    assert tried == [(False, True), (True, True), (False, False)]
    assert step == lanedeck.MAXIMUM_STEP and names[0] == "pad"
