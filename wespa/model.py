"""Link model"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np
import skrf
from scipy import fft, interpolate, optimize, special, stats

from wespa import block_results, channel, lanedeck, measure, pam4
from wespa.slice_table import CTLE_CODES, SliceTable

UNIT_INTERVAL = lanedeck.UNIT_INTERVAL
EDGE = lanedeck.EDGE
PERIOD = pam4.PERIOD
SYMBOLS = pam4.compared_symbols()

# Open-circuit differential volts of the four levels, lowest first
LEVELS = pam4.level_volts(np.arange(4), 2 * lanedeck.TX_SWING_PPD)
PATTERN = LEVELS[SYMBOLS]

NOISE_RMS = 1e-3
JITTER_RMS = 1e-12
RATE = 1e-12
TIME_STEP = 1e-12
SCAN_STEP = 1e-12

# Numerical limits
BAND_TAIL = 0.01
SETTLED = 1e-5
LEFT_OUT_NOISE = 0.1
NEGLIGIBLE_MASS = 1e-15
VALUE_BINS = 512
SLOPE_BINS = 32


class ModelError(RuntimeError):
    """The model cannot be built or evaluated from what it was given."""


# Pulse response

def pulse_responses(frequency, transfer, time_step=TIME_STEP):
    """Return time and the pulse response, its slope and its curvature at each code.

    The pulse response of code c to a 1 V open-circuit pulse of one UI with linear
    edges is p_c(t) = integral of H_c(f) X(f) exp(j 2 pi f t) df, where X is the
    trapezoid's spectrum. The slope and curvature take j 2 pi f and (j 2 pi f)^2 under
    the integral. The inverse FFT spans one period 1 / df of the frequency step, and
    the transfer is taken as zero above the grid's last point.

    The 100 nF coupling capacitors put the transfer's 16 kHz corner far below the
    grid's first step, so H(0) is near zero while H(df) is already the passband. An
    inverse FFT with that H(0) spreads the pulse's whole area over the window as a
    negative offset, which in a periodic pattern removes the pattern's mean. The lane
    runs about 10 ns against the capacitors' 10 us, so the capacitors keep their
    charge there. H(0) is therefore replaced by the line through the first two
    points, and the coupling corner's droop within the window stays in the other
    points, where it amounts to a few microvolts. The line runs through the
    magnitude, because a line through the complex points would bend with the
    channel's delay, and the sign is the one that the phase's line reaches.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.atleast_2d(np.asarray(transfer, dtype=complex)).copy()
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or transfer.shape[-1] != frequency.size or frequency.size < 3:
        raise ModelError("the transfer needs a uniform grid of at least three points from 0 Hz")

    # Extend the passband to 0 Hz
    magnitude = np.abs(transfer[:, 1:3])
    phase = np.unwrap(np.angle(transfer[:, 1:3]), axis=-1)
    sign = np.cos(np.pi * np.round((2 * phase[:, 0] - phase[:, 1]) / np.pi))
    transfer[:, 0] = sign * (2 * magnitude[:, 0] - magnitude[:, 1])
    spectrum = transfer * channel.pulse_spectrum(frequency, UNIT_INTERVAL, EDGE)
    check_band(spectrum)

    # Invert the spectra
    points = fft.next_fast_len(max(int(np.ceil(1 / (step * time_step))), 2 * (frequency.size - 1)), real=True)
    scale = points * step
    omega = 2j * np.pi * frequency
    pulse, slope, curvature = (fft.irfft(spectrum * omega**k, points, axis=-1) * scale for k in range(3))
    time = np.arange(points) / scale
    return time, pulse, slope, curvature


def check_band(spectrum):
    """Raise unless the pulse spectrum has died out before the grid ends at every code."""
    for code, row in enumerate(np.abs(spectrum)):
        carried = np.nonzero(row)[0]
        if carried.size == 0:
            raise ModelError(f"the transfer at code {code} is zero")
        last = carried[-1]
        tail = row[int(0.9 * last):last + 1].max() / row.max()
        if tail > BAND_TAIL:
            raise ModelError(f"the pulse spectrum at code {code} still carries {tail:.1%} of its peak "
                             f"in the last tenth of its band, so the grid stops too low")


def pulse_span(time, pulse):
    """Return where the pulse first and last exceeds SETTLED of its peak, in seconds from the peak.

    The window is read as centred on the peak, so that the ringing which the band's
    edge puts ahead of the pulse, and which the inverse FFT wraps to the window's end,
    counts as coming before it. Past the span the window holds only the coupling
    corner's droop, a ramp of a few microvolts that depends on the window's length
    alone. The pulse must also settle well inside the window, because a pulse that
    wraps its tail, or a step too coarse to set H(0) from a transfer that has
    stopped moving, leaves an offset on every cursor, which the peak-distortion sum
    collects over the whole window. The span must therefore stay within 0.4 of the
    window on either side of the peak. On the project's channel with an analytic
    CTLE, steps of 50 MHz and coarser failed this, and 20 MHz passed.
    """
    window = time[1] * time.size
    peak = time[np.argmax(pulse)]
    centred = (time - peak + window / 2) % window - window / 2
    above = centred[np.abs(pulse) > SETTLED * np.abs(pulse).max()]
    span = (above.min(), above.max())
    if max(-span[0], span[1]) > 0.4 * window:
        raise ModelError(f"the pulse still exceeds {SETTLED:g} of its peak {max(-span[0], span[1]) * 1e9:.1f} ns "
                         f"from it in a window of {window * 1e9:.1f} ns, so the frequency step is too coarse")
    return span


# Compression of the outer levels

@dataclasses.dataclass(frozen=True)
class Compression:
    """The memoryless odd curve y = x - c x^3 at the CTLE output.

    With c above zero the curve turns over at x = 1 / sqrt(3 c), and beyond that it
    holds its value, as a limiting CML stage does.
    """

    coefficient: float = 0.0

    @property
    def fold(self):
        return np.inf if self.coefficient <= 0 else 1 / np.sqrt(3 * self.coefficient)

    def __call__(self, x):
        held = np.clip(np.asarray(x, dtype=float), -self.fold, self.fold)
        return held - self.coefficient * held**3

    def slope(self, x):
        x = np.asarray(x, dtype=float)
        return np.where(np.abs(x) < self.fold, 1 - 3 * self.coefficient * x**2, 0.0)


LINEAR = Compression()


def compression(ratio, outer_level):
    """Return the curve whose settled staircase has outer eyes ratio times the middle one.

    The staircase's linear levels are +/-a and +/-a/3. With u = c a^2 its outer level
    is a (1 - u) and its inner level (a / 3)(1 - u / 9), so the ratio of an outer eye
    to the middle eye fixes u = 9 (1 - ratio) / (13 - ratio). The measured outer level
    then gives a = outer_level / (1 - u) and c = u / a^2.
    """
    u = 9 * (1 - ratio) / (13 - ratio)
    if not u < 1 / 3:
        raise ModelError(f"an outer eye ratio of {ratio} lies beyond the fold of a cubic curve")
    if not outer_level > 0:
        raise ModelError(f"an outer level of {outer_level} V cannot set the curve")
    linear_level = outer_level / (1 - u)
    return Compression(u / linear_level**2)


# Eyes

@dataclasses.dataclass
class Eyes:
    """The three eyes (lower, middle, upper) of each kind at the preamp inputs, in volts."""

    same_pattern: np.ndarray
    peak_distortion: np.ndarray
    statistical: np.ndarray


def peak_distortion_eyes(main, others, curve=LINEAR):
    """Return the three peak-distortion eyes.

    The worst case of the other cursors is W = max|v| sum |h_j|, so eye k runs from
    f(v_k h0 + W) to f(v_(k+1) h0 - W). Without compression that is the main cursor's
    step between levels less 2 W.
    """
    worst = np.abs(LEVELS).max() * np.abs(others).sum()
    return np.array([curve(LEVELS[k + 1] * main - worst) - curve(LEVELS[k] * main + worst)
                     for k in range(3)])


@dataclasses.dataclass
class Distribution:
    """Occupied bins of the joint distribution of intersymbol interference and its slope."""

    mass: np.ndarray
    value: np.ndarray
    value_variance: np.ndarray
    slope: np.ndarray
    slope_square: np.ndarray


def isi_distribution(values, slopes, value_bins=VALUE_BINS, slope_bins=SLOPE_BINS):
    """Return the distribution of X = sum a_j h_j and S = sum a_j h'_j.

    The a_j are independent and each of the four levels is equally likely. The
    distribution is built one cursor at a time, each adding its four shifted copies
    with weight 1/4, on a grid of value_bins by slope_bins across the worst-case
    reach. Each bin carries its probability and the mean and variance of X and the
    mean and mean square of S over the patterns in it, so that the grid places no
    pattern off its own value.
    """
    values = np.asarray(values, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    reach = np.abs(LEVELS).max() * np.array([np.abs(values).sum(), np.abs(slopes).sum()])
    widths = np.where(reach > 0, 2 * reach / np.array([value_bins, slope_bins]), 1.0)
    shifts = np.rint(np.outer(values, LEVELS) / widths[0]).astype(int)
    slope_shifts = np.rint(np.outer(slopes, LEVELS) / widths[1]).astype(int)
    size = (2 * np.abs(shifts).max(axis=1, initial=0).sum() + 1,
            2 * np.abs(slope_shifts).max(axis=1, initial=0).sum() + 1)

    # Start with no interference
    moments = np.zeros((5, *size))
    low = np.array(size) // 2
    high = low.copy()
    moments[0, low[0], low[1]] = 1.0

    # Add cursors, smallest first
    # Only the occupied box is shifted, and it grows late this way.
    for j in np.argsort(np.abs(shifts).max(axis=1) + np.abs(slope_shifts).max(axis=1)):
        box = moments[:, low[0]:high[0] + 1, low[1]:high[1] + 1]
        mass, mean, square, slope, slope_square = box
        new = np.zeros_like(moments)
        for level, dx, ds in zip(LEVELS, shifts[j], slope_shifts[j]):
            x, s = level * values[j], level * slopes[j]
            new[:, low[0] + dx:high[0] + dx + 1, low[1] + ds:high[1] + ds + 1] += np.stack(
                [mass, mean + x * mass, square + 2 * x * mean + x * x * mass,
                 slope + s * mass, slope_square + 2 * s * slope + s * s * mass])
        moments = new / 4
        low = low + [shifts[j].min(), slope_shifts[j].min()]
        high = high + [shifts[j].max(), slope_shifts[j].max()]

    # Keep the occupied bins
    flat = moments.reshape(5, -1)
    flat = flat[:, flat[0] > 0]
    order = np.argsort(flat[0])
    flat = flat[:, order[np.cumsum(flat[0, order]) > NEGLIGIBLE_MASS]]
    mass = flat[0]
    value = flat[1] / mass
    return Distribution(mass, value, np.maximum(flat[2] / mass - value**2, 0.0),
                        flat[3] / mass, flat[4] / mass)


def statistical_eyes(main, main_slope, others, other_slopes, curve=LINEAR,
                     noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, rate=RATE):
    """Return the three eyes at a symbol error estimate of rate.

    A symbol at level v is sampled as y = f(m) + f'(m) (v h0' + S) d + n, where
    m = v h0 + X, X and S are the other cursors' interference and its slope
    (isi_distribution), d is the jitter of the sampling instant, N(0, jitter_rms^2),
    and n the input-referred noise, N(0, noise_rms^2). Given X and S the sample is
    Gaussian with mean f(m) and variance
    sigma^2 = noise_rms^2 + jitter_rms^2 f'(m)^2 (v h0' + S)^2.
    Eye k's upper edge is the threshold t at which a symbol of level k + 1 falls
    below t with probability rate, E[Phi((t - f(m)) / sigma)] = rate, and its lower
    edge the t at which a symbol of level k rises above t with probability rate. The
    eye is the upper edge less the lower one. A lone main cursor without slope gives
    its noiseless eye less 2 Qinv(rate) noise_rms, where Qinv(1e-12) = 7.03.

    The smallest cursors are left out while the Hoeffding bound on the variance of
    their sum, max|v|^2 sum h_j^2, stays within a hundredth of the noise's. That
    variance, with its jitter term, joins the noise. It is 1.8 times the sum's own
    variance, so it errs on the safe side.
    """
    isi, noise_rms = interference(others, other_slopes, noise_rms, jitter_rms)

    # Find both edges of each eye
    def edge(level, sign):
        return level_edge(level, sign, main, main_slope, isi, curve, noise_rms, jitter_rms, rate)

    return np.array([edge(LEVELS[k + 1], 1) - edge(LEVELS[k], -1) for k in range(3)])


def interference(others, other_slopes, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS):
    """Return the distribution of the other cursors and the noise that the smallest of them join.

    The smallest cursors are left out as statistical_eyes describes, and their
    Hoeffding bound joins the noise.
    """
    if not noise_rms > 0:
        raise ModelError("the statistical eye needs noise above zero")
    others = np.asarray(others, dtype=float)
    other_slopes = np.asarray(other_slopes, dtype=float)
    variance = np.abs(LEVELS).max()**2 * (others**2 + jitter_rms**2 * other_slopes**2)
    order = np.argsort(variance)
    left_out = np.cumsum(variance[order]) <= (LEFT_OUT_NOISE * noise_rms)**2
    isi = isi_distribution(others[order[~left_out]], other_slopes[order[~left_out]])
    return isi, float(np.sqrt(noise_rms**2 + variance[order[left_out]].sum()))


def level_spread(level, sign, main, main_slope, isi, curve, noise_rms, jitter_rms):
    """Return the centre, times sign, and the sigma of one level's samples in each bin of isi."""
    mean = level * main + isi.value
    centre = sign * curve(mean)
    gain = curve.slope(mean)
    slope_square = (level * main_slope)**2 + 2 * level * main_slope * isi.slope + isi.slope_square
    sigma = np.sqrt(noise_rms**2 + gain**2 * (isi.value_variance + jitter_rms**2 * slope_square))
    return centre, sigma


def level_error_rates(thresholds, level, sign, main, main_slope, isi, curve, noise_rms, jitter_rms):
    """Return the probability that one level errs at each threshold, sum w Phi((sign t - c) / sigma)."""
    centre, sigma = level_spread(level, sign, main, main_slope, isi, curve, noise_rms, jitter_rms)
    scaled = (sign * np.asarray(thresholds, dtype=float)[:, None] - centre[None, :]) / sigma[None, :]
    return np.exp(special.logsumexp(np.log(isi.mass)[None, :] + special.log_ndtr(scaled), axis=1))


def bathtubs(main, main_slope, others, other_slopes, curve=LINEAR, noise_rms=NOISE_RMS,
             jitter_rms=JITTER_RMS, points=201):
    """Return thresholds and symbol error rates across each of the three eyes.

    Eye k's rate at threshold t is the chance that level k + 1 falls below t plus the
    chance that level k rises above it, with the distributions of statistical_eyes.
    The thresholds of eye k run between the two levels' noiseless centres, f(v_k h0)
    and f(v_(k+1) h0). The span where the rate stays at or below 1e-12 is the 1e-12 eye.
    """
    isi, noise_rms = interference(others, other_slopes, noise_rms, jitter_rms)
    thresholds, rates = [], []
    for k in range(3):
        span = np.linspace(float(curve(LEVELS[k] * main)), float(curve(LEVELS[k + 1] * main)), points)
        rate = (level_error_rates(span, LEVELS[k + 1], 1, main, main_slope, isi, curve, noise_rms, jitter_rms)
                + level_error_rates(span, LEVELS[k], -1, main, main_slope, isi, curve, noise_rms, jitter_rms))
        thresholds.append(span)
        rates.append(rate)
    return np.array(thresholds), np.array(rates)


def level_edge(level, sign, main, main_slope, isi, curve, noise_rms, jitter_rms, rate):
    """Return the threshold that one level crosses with probability rate.

    sign is 1 for the level above an eye, which errs below the threshold, and -1 for
    the level below it, which errs above. With c and t multiplied by sign, both cases
    solve sum w Phi((t - c) / sigma) = rate. The sum stays below rate / 2 up to
    min(c) - Qinv(rate / 2) max(sigma), and any bin of mass w above 2 rate lifts it to
    2 rate by c - Qinv(2 rate / w) sigma.
    """
    centre, sigma = level_spread(level, sign, main, main_slope, isi, curve, noise_rms, jitter_rms)

    # Bracket the edge
    low = centre.min() - stats.norm.isf(rate / 2) * sigma.max()
    heavy = isi.mass > 2 * rate
    high = min((centre[heavy] + special.ndtri(2 * rate / isi.mass[heavy]) * sigma[heavy]).min(initial=np.inf),
               centre.max() + stats.norm.isf(rate) * sigma.max())

    # Solve on the nearby bins
    near = (centre - high) / sigma < 12
    log_mass, centre, sigma = np.log(isi.mass[near]), centre[near], sigma[near]

    def excess(threshold):
        return special.logsumexp(log_mass + special.log_ndtr((threshold - centre) / sigma)) - np.log(rate)

    return sign * optimize.brentq(excess, low, high, xtol=1e-9)


# Model

@dataclasses.dataclass
class Choice:
    """The chosen code and sampling phase, with the scan that chose them.

    phases[c, k] are the scanned phases at code c, and smallest[c, k] the smallest of
    the three eyes at 1e-12 there. peak_phase is the chosen code's pulse peak.
    """

    code: int
    phase: float
    eyes: Eyes
    peak_phase: float
    phases: np.ndarray
    smallest: np.ndarray


class Model:
    """The link at one corner, from the transmitter's source to the preamp inputs.

    A phase is counted in seconds from the start of a symbol's rising edge at the
    transmitter's source, and a sample is the differential CTLE output, which is the
    preamp input, at that instant. The preamp's own delay to the decision is not in it.
    """

    def __init__(self, results, time_step=TIME_STEP):
        if not isinstance(results, block_results.BlockResults):
            raise ModelError("the model is built from block results")
        results.check()
        self.results = results
        self.build(results.frequency, results.transfer, results.outer_eye_ratio, results.outer_level, time_step)

    @classmethod
    def front_end(cls, frequency, transfer, outer_eye_ratio, outer_level, time_step=TIME_STEP):
        """Return the link from the transfer and the compression alone.

        Its eyes, samples and choice are those of a model built from block results with
        the same transfer and compression. It holds no thresholds, delays or latency, so
        it writes no slice table.
        """
        link = cls.__new__(cls)
        link.results = None
        link.build(frequency, transfer, outer_eye_ratio, outer_level, time_step)
        return link

    def build(self, frequency, transfer, outer_eye_ratio, outer_level, time_step):
        """Set the compression curve, the pulse responses and their splines."""
        self.curve = compression(outer_eye_ratio, outer_level)
        self.time, self.pulses, pulse_slopes, curvatures = pulse_responses(frequency, transfer, time_step)
        self.window = self.time[1] * self.time.size

        self.spans = [pulse_span(self.time, pulse) for pulse in self.pulses]

        # Interpolate with known slopes over one closed period
        closed = np.append(self.time, self.window)
        values, slopes, curvatures = (np.concatenate([rows, rows[:, :1]], axis=1)
                                      for rows in (self.pulses, pulse_slopes, curvatures))
        self.value_splines = [interpolate.CubicHermiteSpline(closed, y, dy) for y, dy in zip(values, slopes)]
        self.slope_splines = [interpolate.CubicHermiteSpline(closed, y, dy) for y, dy in zip(slopes, curvatures)]

    def peak(self, code):
        """Return the time of the pulse's peak at a code."""
        return float(self.time[np.argmax(self.pulses[code])])

    def cursors(self, code, phase):
        """Return the offsets j, cursors h_j = p(phase + j T) and their slopes p'(phase + j T).

        Offset 0 is the main cursor, positive offsets are earlier symbols and negative
        ones later symbols. The cursors cover the pulse's span (pulse_span).
        """
        if code not in range(CTLE_CODES):
            raise ModelError(f"{code} is not a CTLE code")
        if not 0 <= phase < self.window:
            raise ModelError(f"a phase of {phase * 1e12:.1f} ps lies outside the pulse's window")
        start, end = self.peak(code) + np.array(self.spans[code]) - phase
        offsets = np.union1d(np.arange(np.ceil(start / UNIT_INTERVAL), np.floor(end / UNIT_INTERVAL) + 1),
                             [0]).astype(int)
        times = (phase + offsets * UNIT_INTERVAL) % self.window
        return offsets, self.value_splines[code](times), self.slope_splines[code](times)

    def samples(self, code, phase):
        """Return the value and slope of each of the 127 symbols, sampled phase after its launch.

        Symbol n of the periodic pattern is x_n = sum_j v_(n-j) h_j, with j over every
        cursor, so the pattern repeats as often as the pulse is long. The compression
        curve then gives y_n = f(x_n) and the slope f'(x_n) x'_n.
        """
        offsets, values, slopes = self.cursors(code, phase)
        volts = PATTERN[(np.arange(PERIOD)[:, None] - offsets[None, :]) % PERIOD]
        linear, linear_slope = volts @ values, volts @ slopes
        return self.curve(linear), self.curve.slope(linear) * linear_slope

    def statistical_eyes(self, code, phase, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, rate=RATE):
        """Return the three eyes at a symbol error estimate of rate (see statistical_eyes)."""
        offsets, values, slopes = self.cursors(code, phase)
        main = offsets == 0
        return statistical_eyes(values[main][0], slopes[main][0], values[~main], slopes[~main],
                                self.curve, noise_rms, jitter_rms, rate)

    def bathtubs(self, code, phase, points=201):
        """Return thresholds and symbol error rates across each eye at a code and phase (see bathtubs)."""
        offsets, values, slopes = self.cursors(code, phase)
        main = offsets == 0
        return bathtubs(values[main][0], slopes[main][0], values[~main], slopes[~main], self.curve,
                        points=points)

    def eyes(self, code, phase):
        """Return the same-pattern, peak-distortion and 1e-12 eyes at a code and phase."""
        offsets, values, _ = self.cursors(code, phase)
        main = offsets == 0
        return Eyes(same_pattern=measure.eye_heights(self.samples(code, phase)[0], SYMBOLS),
                    peak_distortion=peak_distortion_eyes(values[main][0], values[~main], self.curve),
                    statistical=self.statistical_eyes(code, phase))

    def choose(self, step=SCAN_STEP, report=None):
        """Scan one UI of phase about each code's pulse peak and keep the widest smallest 1e-12 eye."""
        count = int(UNIT_INTERVAL / 2 / step)
        phases = np.array([self.peak(code) + step * np.arange(-count, count + 1) for code in range(CTLE_CODES)])
        smallest = np.empty(phases.shape)
        for code in range(CTLE_CODES):
            for k, phase in enumerate(phases[code]):
                smallest[code, k] = self.statistical_eyes(code, phase).min()
            if report:
                best = int(np.argmax(smallest[code]))
                report(f"code {code}: smallest 1e-12 eye {smallest[code, best] * 1e3:.2f} mV at "
                       f"{phases[code, best] * 1e12:.1f} ps, peak at {self.peak(code) * 1e12:.1f} ps")
        code, k = np.unravel_index(np.argmax(smallest), smallest.shape)
        phase = float(phases[code, k])
        return Choice(int(code), phase, self.eyes(int(code), phase), self.peak(int(code)), phases, smallest)

    def slice_table(self, phase, corner=None, source=None):
        """Return the slice table at a phase for all eight codes, with the block results' thresholds."""
        if self.results is None:
            raise ModelError("a model of the front end alone has no thresholds for a slice table")
        rows = [self.samples(code, phase) for code in range(CTLE_CODES)]
        return SliceTable(corner=corner or self.results.corner,
                          source=source or f"model of {self.results.source}",
                          unit_interval=UNIT_INTERVAL, phase=float(phase), symbols=SYMBOLS,
                          samples=np.array([row[0] for row in rows]),
                          slopes=np.array([row[1] for row in rows]),
                          thresholds=self.results.thresholds, latency=self.results.latency,
                          noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS)


# Channels of your own

def read_touchstone(path):
    """Return the frequencies and differential S21 of a channel in a Touchstone file.

    A 2-port file is one side of an uncoupled pair between 50 ohm ports, as the
    project's channel is, so its S21 is also the pair's differential S21 between
    100 ohm. A 4-port file is the pair, with ports 1 and 2 the positive and negative
    inputs and ports 3 and 4 the positive and negative outputs, and its differential
    S21 is (S31 - S32 - S41 + S42) / 2. Renumber a file with another port order
    before you use it.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        # A garbled file can raise almost any kind of error inside scikit-rf.
        raise ModelError(f"{path} is not a Touchstone file that scikit-rf can read: {error}") from error
    if not np.allclose(network.z0, 50):
        network.renormalize(50)
    s = network.s
    if network.nports == 2:
        s21 = s[:, 1, 0]
    elif network.nports == 4:
        s21 = (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2
    else:
        raise ModelError(f"{path} has {network.nports} ports, not 2 or 4")
    frequency = network.f
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path} needs at least two rising frequencies above 0 Hz")
    if not np.all(np.isfinite(s21)):
        raise ModelError(f"{path} holds an S21 that is not finite")
    return frequency, s21


def resample(file_frequency, s21, frequency):
    """Interpolate S21 onto other frequencies, in magnitude and unwrapped phase.

    Below the first point the magnitude is held and the phase runs straight to 0 or
    pi at 0 Hz, whichever the first two points head for. Above the last point S21 is
    zero, and the model's band check fails if that cuts the pulse.
    """
    magnitude = np.abs(s21)
    phase = np.unwrap(np.angle(s21))
    start = phase[0] - file_frequency[0] * (phase[1] - phase[0]) / (file_frequency[1] - file_frequency[0])
    turns = np.round(start / (2 * np.pi))
    phase = phase - 2 * np.pi * turns
    dc_phase = np.pi * np.round(start / np.pi - 2 * turns)
    grid = np.concatenate([[0.0], file_frequency])
    result = (np.interp(frequency, grid, np.concatenate([[magnitude[0]], magnitude]))
              * np.exp(1j * np.interp(frequency, grid, np.concatenate([[dc_phase], phase]))))
    result[frequency > file_frequency[-1]] = 0
    return result


def with_channel(results, path):
    """Return block results whose transfer runs through the channel of a Touchstone file.

    The block results' transfer H runs through the project's channel, whose S21 is
    channel.s21. The front end's own transfer is H / S21_project, so the transfer
    through your channel is H S21_yours / S21_project. This is exact where both
    channels are matched to 100 ohm differential. The front end's input is 100 ohm
    with 150 fF of pad, so a channel of yours that reflects sees a load the project's
    channel never showed it, and those reflections are not in the result.
    """
    file_frequency, s21 = read_touchstone(path)
    frequency = results.frequency
    transfer = np.zeros_like(results.transfer)
    transfer[:, 1:] = (results.transfer[:, 1:] * resample(file_frequency, s21, frequency[1:])
                       / channel.s21(frequency[1:]))
    return dataclasses.replace(results, transfer=transfer,
                               source=f"{results.source} through {pathlib.Path(path).name}")


def load(path, touchstone=None):
    """Build the model from a block results file, through a Touchstone channel if one is given."""
    results = block_results.read(path)
    if touchstone is not None:
        results = with_channel(results, touchstone)
    return Model(results)


def main():
    parser = argparse.ArgumentParser(description="link model: code and phase choice and eyes")
    parser.add_argument("results", help="block results file")
    parser.add_argument("--touchstone", metavar="PATH", help="2-port or 4-port channel in place of the project's")
    parser.add_argument("--slice-table", metavar="PATH", help="write the slice table at the chosen phase")
    args = parser.parse_args()

    def report(message):
        print(f"[model] {message}", flush=True)

    link = load(args.results, args.touchstone)
    report(f"built from {link.results.source} at {link.results.corner}, "
           f"compression c = {link.curve.coefficient:.4g} /V^2")
    choice = link.choose(report=report)
    for kind in ("same_pattern", "peak_distortion", "statistical"):
        eyes = getattr(choice.eyes, kind)
        report(f"{kind} eyes (lower, middle, upper): {', '.join(f'{eye * 1e3:.2f}' for eye in eyes)} mV")
    print(f"code = {choice.code}")
    print(f"phase_ps = {choice.phase * 1e12:.1f}")
    print(f"peak_phase_ps = {choice.peak_phase * 1e12:.1f}")
    print(f"eye_same_pattern_mv = {choice.eyes.same_pattern.min() * 1e3:.2f}")
    print(f"eye_pda_mv = {choice.eyes.peak_distortion.min() * 1e3:.2f}")
    print(f"eye_1e12_mv = {choice.eyes.statistical.min() * 1e3:.2f}")
    if args.slice_table:
        link.slice_table(choice.phase).write(args.slice_table)
        report(f"wrote {args.slice_table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
