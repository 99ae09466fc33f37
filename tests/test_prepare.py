"""Tests of the code and phase preparation for the lane."""

import numpy as np
import pytest

from wespa import measure, pam4, prepare

UI = 62.5e-12


def test_open_span_centre_of_a_delayed_staircase():
    levels = pam4.lane_pattern()
    volts = np.array([-0.3, -0.1, 0.1, 0.3])
    start, delay, lag = 1e-9, 0.4e-9, 12e-12
    time = np.arange(0, start + delay + (levels.size + 3) * UI, 0.25e-12)
    # Each symbol holds from its launch plus delay plus lag for one UI
    index = np.clip(np.floor((time - start - delay - lag) / UI).astype(int), 0, levels.size - 1)
    signal = volts[levels[index]]
    centre = prepare.open_span_centre(time, signal, levels, start, UI, delay)
    assert centre == pytest.approx(lag + UI / 2, abs=1e-12)
    with pytest.raises(measure.MeasurementError):
        prepare.open_span_centre(time, -np.abs(signal) - 0.01, levels, start, UI, delay)


def test_eye_centres_and_best_delay_on_a_staircase():
    levels = pam4.lane_pattern()
    volts = np.array([-0.30, -0.12, 0.10, 0.28])
    start, delay = 1e-9, 0.4e-9
    time = np.arange(0, start + delay + (levels.size + 2) * UI, 0.5e-12)
    index = np.clip(np.floor((time - start - delay) / UI).astype(int), 0, levels.size - 1)
    signal = volts[levels[index]]
    centres = prepare.eye_centres(time, signal, levels, start, UI, delay + UI / 2)
    assert centres == pytest.approx([-0.21, -0.01, 0.19], abs=1e-9)
    found, heights = prepare.best_delay(time, signal, levels, start, UI,
                                        np.arange(0.3e-9, 0.55e-9, 1e-12))
    assert delay < found < delay + UI
    assert heights == pytest.approx([0.18, 0.22, 0.18], abs=1e-9)


def test_dac_transfer_needs_every_code():
    good = "\n".join(f"v(thp)-v(thn) = {(code - 127.5) * 3e-3:.6e}" for code in range(256))
    transfer = prepare.dac_transfer(good)
    assert transfer[255] - transfer[0] == pytest.approx(0.765)
    with pytest.raises(measure.MeasurementError):
        prepare.dac_transfer("\n".join(good.splitlines()[:200]))
    with pytest.raises(measure.MeasurementError):
        prepare.dac_transfer(good.replace("= 3.", "= x3.", 1))


def test_balance_point_from_a_sweep(tmp_path):
    sweep = np.linspace(-0.45, 0.45, 901)
    out = np.tanh((sweep - 0.1234) / 0.05)
    (tmp_path / "sweep200.txt").write_text("\n".join(f"{x:.6e} {y:.6e}" for x, y in zip(sweep, out)))
    assert prepare.balance_point(tmp_path, 200) == pytest.approx(0.1234, abs=1e-5)
    (tmp_path / "sweep201.txt").write_text("\n".join(f"{x:.6e} {-y:.6e}" for x, y in zip(sweep, out)))
    with pytest.raises(measure.MeasurementError):
        prepare.balance_point(tmp_path, 201)
    with pytest.raises(measure.MeasurementError):
        prepare.balance_point(tmp_path, 202)


def test_clock_delay_needs_a_toggling_trunk(tmp_path):
    time = np.arange(0, 2e-9, 0.5e-12)
    source = np.sign(np.sin(2 * np.pi * 8e9 * time - 0.5))
    trunk = np.interp(time - 9e-12, time, source)
    (tmp_path / "clock.txt").write_text("\n".join(f"{t:.6e} {s:.4f} {t:.6e} {k:.4f}"
                                                  for t, s, k in zip(time, source, trunk)))
    assert prepare.clock_delay(tmp_path, 125e-12) == pytest.approx(9e-12, abs=0.6e-12)
    (tmp_path / "clock.txt").write_text("\n".join(f"{t:.6e} {s:.4f} {t:.6e} 0.3"
                                                  for t, s in zip(time, source)))
    with pytest.raises(measure.MeasurementError):
        prepare.clock_delay(tmp_path, 125e-12)
