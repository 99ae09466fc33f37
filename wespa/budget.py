"""Voltage and timing budget at one corner"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from wespa import block_results, blocksim, corners, deck, measure, model

ROOT = corners.ROOT
EYE_NAMES = ("lower", "middle", "upper")
CYCLE = 8 * blocksim.UNIT_INTERVAL
Q_1E12 = 7.034


def say(message):
    """Report progress."""
    print(f"[budget] {message}", flush=True)


def eye_width(phases, openings, centre):
    """Return the span of phase about centre over which the opening stays above zero.

    The span's ends are interpolated between the last open and the first closed phase
    on either side, and a span that runs off the scanned phases fails.
    """
    phases = np.asarray(phases, dtype=float)
    openings = np.asarray(openings, dtype=float)
    if phases.size < 3 or phases.shape != openings.shape or np.any(np.diff(phases) <= 0):
        raise measure.MeasurementError("the phase scan is not a rising list of phases with openings")
    index = int(np.argmin(np.abs(phases - centre)))
    if not openings[index] > 0:
        raise measure.MeasurementError(f"the eye is closed at {centre * 1e12:.1f} ps")
    ends = []
    for direction in (-1, 1):
        k = index
        while 0 <= k + direction < phases.size and openings[k + direction] > 0:
            k += direction
        closed = k + direction
        if not 0 <= closed < phases.size:
            raise measure.MeasurementError("the open eye runs off the scanned phases")
        fraction = openings[k] / (openings[k] - openings[closed])
        ends.append(phases[k] + fraction * (phases[closed] - phases[k]))
    return float(ends[1] - ends[0])


def cursor_sums(offsets, values):
    """Return the sums of |h_j| over the pre-cursors (later symbols) and the post-cursors (earlier ones)."""
    offsets = np.asarray(offsets)
    values = np.asarray(values, dtype=float)
    return float(np.abs(values[offsets < 0]).sum()), float(np.abs(values[offsets > 0]).sum())


def voltage_rows(link, choice):
    """Return the smallest 1e-12 eye's index and its voltage budget as (term, value in mV, kind) rows.

    The kind says where a figure comes from: the model (built on the schematic's block
    simulations), the schematic's block simulations themselves, or the specification.
    """
    code, phase = choice.code, choice.phase
    eye = int(np.argmin(choice.eyes.statistical))
    offsets, values, slopes = link.cursors(code, phase)
    main = offsets == 0
    h0, slope0 = values[main][0], slopes[main][0]
    step = model.LEVELS[eye + 1] - model.LEVELS[eye]
    reach = np.abs(model.LEVELS).max()
    before, after = cursor_sums(offsets, values)
    linear = model.peak_distortion_eyes(h0, values[~main])[eye]
    compressed = choice.eyes.peak_distortion[eye]
    quiet = model.statistical_eyes(h0, slope0, values[~main], slopes[~main], link.curve, jitter_rms=0.0)[eye]
    statistical = choice.eyes.statistical[eye]
    dac = link.results.thresholds[1]
    lsb = (dac[-1] - dac[0]) / (dac.size - 1)
    rows = [("transmitter eye into a matched load", step / 2, "model"),
            ("main cursor step at the preamp inputs", step * h0, "model"),
            ("pre-cursors, worst case", -2 * reach * before, "model"),
            ("post-cursors, worst case", -2 * reach * after, "model"),
            ("peak-distortion eye, linear", linear, "model"),
            (f"outer-level compression, ratio {link.results.outer_eye_ratio:.4f}", compressed - linear, "model"),
            ("peak-distortion eye", compressed, "model"),
            ("interference at 1e-12 rather than worst case, with 1 mV rms noise", quiet - compressed, "model"),
            ("jitter of 1 ps rms at 1e-12", statistical - quiet, "model"),
            ("eye at 1e-12 (the specification's row: 16 mV at ss)", statistical, "model"),
            ("threshold error after trim (the specification's allowance)", -8e-3, "specification"),
            ("margin after threshold error", statistical - 8e-3, "model"),
            ("DAC step at this corner", lsb, "schematic"),
            ("threshold quantization, half a DAC step", lsb / 2, "schematic"),
            ("noise alone at 1e-12, 2 x 7.03 x 1 mV rms", 2 * Q_1E12 * model.NOISE_RMS, "model"),
            ("same-pattern eye, 127 symbols", choice.eyes.same_pattern[eye], "model")]
    return eye, [(term, value * 1e3, kind) for term, value, kind in rows]


def same_pattern_openings(link, code, phases):
    """Return the smallest same-pattern eye at each phase."""
    return np.array([measure.eye_heights(link.samples(code, phase)[0], model.SYMBOLS).min() for phase in phases])


def timing_rows(link, choice):
    """Return the timing budget as (term, value, unit, kind) rows."""
    results = link.results
    code, phase = choice.code, choice.phase
    width_1e12 = eye_width(choice.phases[code], choice.smallest[code], phase)
    scan = phase + model.SCAN_STEP * np.arange(-31, 32)
    width_pattern = eye_width(scan, same_pattern_openings(link, code, scan), phase)
    ui = blocksim.UNIT_INTERVAL
    return [("unit interval", ui * 1e12, "ps", "specification"),
            ("sampling phase after launch", phase * 1e12, "ps", "model"),
            ("sampling phase less the pulse peak", (phase - choice.peak_phase) * 1e12, "ps", "model"),
            ("jitter of 1 ps rms at 1e-12, both sides", 2 * Q_1E12 * model.JITTER_RMS * 1e12, "ps", "model"),
            ("eye width at 1e-12, smallest eye", width_1e12 / ui, "UI", "model"),
            ("eye width, same pattern (the specification's row: 0.3 UI at ss)", width_pattern / ui, "UI", "model"),
            ("clock buffer, source to 8 GHz trunk", results.clock_delay * 1e12, "ps", "schematic"),
            ("CTLE output to the sampler's decision", results.preamp_delay * 1e12, "ps", "schematic"),
            ("8 GHz source delay for the lane", blocksim.source_delay(results, phase) * 1e12, "ps", "model"),
            ("code change to the first registers", results.latency * 1e9, "ns", "schematic"),
            ("the same in clk_2g cycles, rounded up", math.ceil(results.latency / CYCLE - 1e-9), "cycles", "schematic")]


def print_table(title, rows):
    """Print one budget, a line a term."""
    print(title)
    width = max(len(row[0]) for row in rows)
    for row in rows:
        term, value, *rest = row
        print(f"  {term:<{width}}  {value:9.2f}  {'  '.join(rest)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="voltage and timing budget at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--results", metavar="FOLDER",
                        help="read block_results.json from a model bench folder instead of running the blocks")
    parser.add_argument("--folder", help="run folder for the block simulations")
    args = parser.parse_args(argv)

    if args.results:
        path = pathlib.Path(args.results) / "block_results.json"
        say(f"reading {path}")
        results = block_results.read(path)
        if results.corner != args.corner:
            raise block_results.BlockResultsError(f"{path} holds corner {results.corner}, not {args.corner}")
    else:
        folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / f"budget-{args.corner}").resolve()
        corners.prepare_run_folder(folder)
        header = os.environ.get("SIGNOFF_HEADER") or corners.prepare_run_folder(folder, args.corner)
        supply = float(corners.corners()[args.corner]["vdd"])
        say(f"block simulations at {args.corner} in {folder}")
        results = blocksim.run(folder, header, supply, args.corner)

    say("model: scanning code and sampling phase")
    link = model.Model(results)
    choice = link.choose()
    eye, voltage = voltage_rows(link, choice)
    print(f"Budgets at {args.corner} from {results.source}, CTLE code {choice.code}, "
          f"phase {choice.phase * 1e12:.1f} ps")
    print_table(f"Voltage budget of the {EYE_NAMES[eye]} eye, the smallest at 1e-12 (mV)",
                [(term, value, kind) for term, value, kind in voltage])
    timing = timing_rows(link, choice)
    print_table("Timing budget", [(term, value, unit, kind) for term, value, unit, kind in timing])
    print("The centring of the 4 GHz clock on the 1:2 data is the clock bench's, and is not measured here.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, measure.MeasurementError, block_results.BlockResultsError,
            model.ModelError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
