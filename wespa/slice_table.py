"""Slice table: what the model hands to training"""

import dataclasses
import json
import pathlib

import numpy as np

from wespa import pam4

CTLE_CODES = 8
THRESHOLD_CODES = 256
SLICERS = 3


class SliceTableError(RuntimeError):
    """A slice table is missing, incomplete or not numeric."""


@dataclasses.dataclass
class SliceTable:
    """The slice at one corner, as the model sees it at one sampling phase.

    samples[c, n] is the noiseless differential value at the preamp inputs of symbol n of
    the periodic pattern at CTLE code c, sampled phase seconds after that symbol's launch,
    and slopes[c, n] its time derivative there. thresholds[s, k] is slicer s's threshold
    at DAC code k (slicer 0 upper, 1 middle, 2 lower). A slicer decides 1 when the sample,
    moved by jitter and noise, lies above its threshold.
    """

    corner: str
    source: str
    unit_interval: float
    phase: float
    symbols: np.ndarray
    samples: np.ndarray
    slopes: np.ndarray
    thresholds: np.ndarray
    latency: float
    noise_rms: float = 1e-3
    jitter_rms: float = 1e-12

    def __post_init__(self):
        self.symbols = np.asarray(self.symbols, dtype=np.int8)
        self.samples = np.asarray(self.samples, dtype=float)
        self.slopes = np.asarray(self.slopes, dtype=float)
        self.thresholds = np.asarray(self.thresholds, dtype=float)
        self.check()

    def check(self):
        """Raise SliceTableError unless every array has its shape and holds finite numbers."""
        period = pam4.PERIOD
        expected = {"symbols": (period,), "samples": (CTLE_CODES, period),
                    "slopes": (CTLE_CODES, period), "thresholds": (SLICERS, THRESHOLD_CODES)}
        for name, shape in expected.items():
            value = getattr(self, name)
            if value.shape != shape:
                raise SliceTableError(f"{name} has shape {value.shape}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise SliceTableError(f"{name} holds a value that is not finite")
        if not np.array_equal(self.symbols, pam4.compared_symbols()):
            raise SliceTableError("symbols are not the lane's PRBS7 pattern")
        for name in ("unit_interval", "phase", "latency", "noise_rms", "jitter_rms"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise SliceTableError(f"{name} is {value!r}, not a finite number of at least zero")
        if not 0 < self.unit_interval < 1e-9:
            raise SliceTableError(f"unit interval of {self.unit_interval} s is not a UI of this link")

    def eye_heights(self, code):
        """Return the three noiseless eyes (lower, middle, upper) at a CTLE code."""
        values = self.samples[code]
        return np.array([values[self.symbols == j + 1].min() - values[self.symbols == j].max()
                         for j in range(3)])

    def to_json(self):
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        for name, value in data.items():
            if isinstance(value, np.ndarray):
                data[name] = value.tolist()
        return json.dumps(data, indent=1)

    def write(self, path):
        pathlib.Path(path).write_text(self.to_json() + "\n")


def read(path):
    """Read a slice table, failing on a missing file, a missing field or a garbled value."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SliceTableError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SliceTableError(f"{path} is not JSON: {error}") from error
    names = {field.name for field in dataclasses.fields(SliceTable)}
    required = {field.name for field in dataclasses.fields(SliceTable)
                if field.default is dataclasses.MISSING}
    missing = required - set(data)
    if missing:
        raise SliceTableError(f"{path} lacks {', '.join(sorted(missing))}")
    unknown = set(data) - names
    if unknown:
        raise SliceTableError(f"{path} has unknown fields {', '.join(sorted(unknown))}")
    try:
        return SliceTable(**data)
    except (TypeError, ValueError) as error:
        raise SliceTableError(f"{path} holds a value that is not numeric: {error}") from error
