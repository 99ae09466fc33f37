"""Block results: what the block simulations hand to the model"""

import dataclasses
import json
import pathlib

import numpy as np

from wespa.slice_table import CTLE_CODES, SLICERS, THRESHOLD_CODES


class BlockResultsError(RuntimeError):
    """Block results are missing, incomplete or not numeric."""


@dataclasses.dataclass
class BlockResults:
    """Transistor figures of one corner that the model is built from.

    transfer[c, f] is the differential CTLE output over the differential open-circuit
    voltage of the transmitter's Thevenin source, at CTLE code c and frequency[f], through
    the channel, pads, rx_term and CTLE with the three preamps as its load. frequency is
    a uniform grid that starts at 0 Hz.

    outer_eye_ratio is the outer PAM4 eyes over the middle one on a large-signal step of
    settled levels, and outer_level the settled outer level at the CTLE output in that
    step, both at ratio_code. thresholds[s, k] is slicer s's threshold at DAC code k,
    referred to the preamp input at the CTLE's common mode. clock_delay runs from the
    8 GHz source's crossing to the trunk's crossing, preamp_delay from the CTLE output
    to the sampler's decision instant, and latency from a code change on the slice to
    the first registers of the logic.
    """

    corner: str
    source: str
    frequency: np.ndarray
    transfer: np.ndarray
    outer_eye_ratio: float
    outer_level: float
    ratio_code: int
    ctle_common_mode: float
    thresholds: np.ndarray
    clock_delay: float
    preamp_delay: float
    latency: float

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.transfer = np.asarray(self.transfer, dtype=complex)
        self.thresholds = np.asarray(self.thresholds, dtype=float)
        self.check()

    def check(self):
        """Raise BlockResultsError unless every field has its shape and a plausible value."""
        frequency = self.frequency
        if frequency.ndim != 1 or frequency.size < 16 or frequency[0] != 0:
            raise BlockResultsError("frequency is not a grid of at least 16 points from 0 Hz")
        steps = np.diff(frequency)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise BlockResultsError("frequency is not uniform and rising")
        if self.transfer.shape != (CTLE_CODES, frequency.size):
            raise BlockResultsError(f"transfer has shape {self.transfer.shape}, not ({CTLE_CODES}, {frequency.size})")
        if self.thresholds.shape != (SLICERS, THRESHOLD_CODES):
            raise BlockResultsError(f"thresholds have shape {self.thresholds.shape}, not ({SLICERS}, {THRESHOLD_CODES})")
        for name in ("transfer", "thresholds"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise BlockResultsError(f"{name} holds a value that is not finite")
        bounds = {"outer_eye_ratio": (0.5, 1.5), "outer_level": (0.0, 1.0), "ctle_common_mode": (0.0, 1.0),
                  "clock_delay": (0.0, 1e-9), "preamp_delay": (-1e-10, 1e-10), "latency": (0.0, 1e-8)}
        for name, (low, high) in bounds.items():
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not low < value < high:
                raise BlockResultsError(f"{name} is {value!r}, outside ({low}, {high})")
        if self.ratio_code not in range(CTLE_CODES):
            raise BlockResultsError(f"ratio_code {self.ratio_code} is not a CTLE code")

    def to_json(self):
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        data["transfer"] = {"real": self.transfer.real.tolist(), "imag": self.transfer.imag.tolist()}
        for name in ("frequency", "thresholds"):
            data[name] = data[name].tolist()
        return json.dumps(data)

    def write(self, path):
        pathlib.Path(path).write_text(self.to_json() + "\n")


def read(path):
    """Read block results, failing on a missing file, a missing field or a garbled value."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockResultsError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockResultsError(f"{path} is not JSON: {error}") from error
    names = {field.name for field in dataclasses.fields(BlockResults)}
    if set(data) != names:
        raise BlockResultsError(f"{path} lacks {sorted(names - set(data))} or adds {sorted(set(data) - names)}")
    try:
        transfer = data["transfer"]
        data["transfer"] = np.asarray(transfer["real"], dtype=float) + 1j * np.asarray(transfer["imag"], dtype=float)
        return BlockResults(**data)
    except (KeyError, TypeError, ValueError) as error:
        raise BlockResultsError(f"{path} holds a value that is not numeric: {error}") from error
