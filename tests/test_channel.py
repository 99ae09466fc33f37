"""Channel model tests"""

import numpy as np
import pytest
import skrf

from wespa import channel, deck

TARGET_DB = 6.0
TOLERANCE_DB = 0.3
START = 20e-12


def report(message):
    print(f"[channel] {message}", flush=True)


@pytest.fixture(scope="module")
def ngspice_losses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    report(f"running the .ac deck in {folder}")
    return channel.simulate_losses([channel.NYQUIST], folder)


@pytest.fixture(scope="module")
def ngspice_pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    report(f"running the pulse deck in {folder}")
    return channel.simulate_pulse(folder, start=START)


def test_python_loss_at_nyquist():
    loss = channel.loss_db([channel.NYQUIST])[0]
    report(f"model loss at 8 GHz = {loss:.3f} dB")
    assert abs(loss - TARGET_DB) <= TOLERANCE_DB


def test_ngspice_loss_at_nyquist(ngspice_losses):
    model = channel.loss_db([channel.NYQUIST])[0]
    for side in ("p", "n"):
        loss = ngspice_losses[side][0]
        report(f"ngspice loss at 8 GHz, side {side} = {loss:.4f} dB")
        assert abs(loss - TARGET_DB) <= TOLERANCE_DB
        assert loss == pytest.approx(model, abs=0.01)


def test_branches_follow_skin_and_dielectric_laws():
    frequency = np.geomspace(0.5e9, 20e9, 50)
    for item in channel.LADDERS:
        resistance = channel.series_impedance(item.section, frequency).real - item.section.r_dc
        conductance = channel.shunt_admittance(item.section, frequency).real
        skin = resistance / np.sqrt(frequency / 1e9) * item.segment.sections / item.segment.r_skin
        dielectric = conductance / (frequency / 1e9) * item.segment.sections / item.segment.g_dielectric
        report(f"{item.segment.name}: R/sqrt(f) within {skin.min():.3f} to {skin.max():.3f}, "
               f"G/f within {dielectric.min():.3f} to {dielectric.max():.3f} of the target")
        assert np.all(np.abs(skin - 1) < 0.1)
        assert np.all(np.abs(dielectric - 1) < 0.1)


def test_pulse_response_of_a_pure_delay():
    delay = 100e-12
    frequency = channel.uniform_grid(stop=200e9, step=10e6)
    through = np.exp(-2j * np.pi * frequency * delay)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = through
    line = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    time, volts = channel.pulse_response(line, amplitude=0.4, time_step=0.25e-12)

    # Interpolate the half-height crossings of the delayed trapezoid
    above = np.nonzero(volts > 0.2)[0]
    first, last = above[0], above[-1]
    rise = np.interp(0.2, volts[first - 1:first + 1], time[first - 1:first + 1])
    fall = np.interp(0.2, volts[last + 1:last - 1:-1], time[last + 1:last - 1:-1])
    report(f"pure delay: peak {volts.max():.4f} V, half height from {rise * 1e12:.2f} to {fall * 1e12:.2f} ps")
    assert volts.max() == pytest.approx(0.4, rel=0.01)
    assert rise == pytest.approx(delay + channel.EDGE / 2, abs=0.2e-12)
    assert fall - rise == pytest.approx(channel.UI, abs=0.2e-12)


def test_ngspice_pulse_matches_fft(ngspice_pulse):
    time, outp, outn = ngspice_pulse
    spice = (outp - outn) / 2
    fft_time, fft = channel.pulse_response(channel.network(channel.uniform_grid()), time_step=0.25e-12)
    peak = fft.max()

    # Align the delay on a 0.05 ps grid around the source's start
    shifts = np.arange(-5e-12, 5e-12, 0.05e-12)
    errors = [np.max(np.abs(spice - np.interp(time - START - shift, fft_time, fft))) for shift in shifts]
    best = int(np.argmin(errors))
    report(f"ngspice peak {spice.max():.5f} V, FFT peak {peak:.5f} V, "
           f"worst difference {errors[best] / peak:.2e} of the peak at a shift of {shifts[best] * 1e12:.2f} ps")
    assert spice.max() == pytest.approx(peak, rel=0.02)
    assert errors[best] <= 0.03 * peak
    assert abs(shifts[best]) <= 1e-12


def test_committed_netlist_is_generated():
    report(f"comparing {channel.NETLIST.name} with the generator's output")
    assert channel.NETLIST.read_text() == channel.netlist()


def test_missing_or_garbled_losses_raise():
    report("checking that bad .ac output raises")
    good = "loss_p_0 = 6.001\nloss_n_0 = 6.001\n"
    assert channel.read_losses(good, 1)["n"][0] == pytest.approx(6.001)
    for text in ("", "loss_p_0 = 6.001\n", "loss_p_0 = 6.001\nloss_n_0 = 1e999\n",
                 "loss_p_0 = 6.001\nloss_n_0 = \n", "loss_p_0 = 6.001\nloss_n_0 = 6.0.1\n"):
        with pytest.raises(deck.SimulationError):
            channel.read_losses(text, 1)


def test_missing_or_garbled_waveform_raises(tmp_path):
    report("checking that a bad wrdata file raises")
    with pytest.raises(deck.SimulationError):
        channel.read_waveform(tmp_path / "absent.txt")
    rows = [f"{k * 1e-12:.6e} {k * 1e-3:.6e} {k * 1e-12:.6e} {-k * 1e-3:.6e}" for k in range(200)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows) + "\n")
    assert len(channel.read_waveform(good)[0]) == 200
    for name, text in (("short", "\n".join(rows[:10])), ("text", "\n".join(rows + ["ngspice stopped"])),
                       ("columns", "\n".join(rows + ["1e-9 0.1 1e-9"])),
                       ("backwards", "\n".join(rows + [rows[0]]))):
        path = tmp_path / f"{name}.txt"
        path.write_text(text + "\n")
        with pytest.raises(deck.SimulationError):
            channel.read_waveform(path)
