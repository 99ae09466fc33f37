"""Lane bench: PAM4 through pads and channel into the whole slice."""

import argparse
import os
import pathlib
import resource
import sys
import time

import numpy as np

from wespa import block_results, blocksim, corners, d2gmap, deck, measure, model, netlist, pam4, slice_table, training
from wespa.decode import captured_words, compare, words_to_levels
from wespa.lanedeck import (CODE_STEP, FALLBACK_STEP, LEAVES, MAXIMUM_STEP, START, START_CODE, UNIT_INTERVAL, kit_cells,
                            lane_deck, netlist_includes)

ROOT = corners.ROOT
SLICER_NAMES = ("upper", "middle", "lower")
EYE_TRACES = "eye_traces.csv"
EYE_TRACE_STEP = 2.5e-12


def say(message):
    """Report progress."""
    print(f"[lane] {message}", flush=True)


def sampling_instants(sim_time, waves, preamp_delay):
    """Return the instants at which the slice samples the CTLE output: each 8 GHz crossing less the preamp delay."""
    edges = np.sort(np.concatenate([measure.crossings(sim_time, waves["ck8"], rising=True),
                                    measure.crossings(sim_time, waves["ck8"], rising=False)]))
    return edges - preamp_delay


def compared_instants(sim_time, waves, sent, phase, preamp_delay):
    """Return the sampling instants that fall on compared symbols and the index of each symbol."""
    instants = sampling_instants(sim_time, waves, preamp_delay)
    index = np.rint((instants - START - phase) / UNIT_INTERVAL).astype(int)
    keep = (index >= pam4.PREAMBLE_SYMBOLS) & (index < sent.size)
    instants, index = instants[keep], index[keep]
    if index.size < pam4.COMPARED_SYMBOLS - 2:
        raise measure.MeasurementError(f"only {index.size} sampling instants fall on compared symbols")
    return instants, index


def eye_figures(sim_time, waves, sent, phase, preamp_delay):
    """Return the eye heights and widths at the CTLE output at the lane's own sampling instants,
    and the mean offset of those instants from the model's sampling phase."""
    instants, index = compared_instants(sim_time, waves, sent, phase, preamp_delay)
    levels = sent[index]
    heights = measure.eye_heights(measure.sample(sim_time, waves["ctle"], instants), levels)
    widths = measure.eye_widths(sim_time, waves["ctle"], instants, levels, UNIT_INTERVAL)
    offset = float(np.mean(instants - START - phase - index * UNIT_INTERVAL))
    return heights, widths, offset


def eye_traces(sim_time, signal, instants, step=EYE_TRACE_STEP, span=UNIT_INTERVAL):
    """Return the offsets from -span to +span and the signal at each instant plus each offset.

    Row i of the traces is instant i, and the column at offset zero holds the samples that
    the eye figures take.
    """
    count = int(round(span / step))
    offsets = np.arange(-count, count + 1) * step
    traces = np.array([measure.sample(sim_time, signal, np.asarray(instants) + offset) for offset in offsets]).T
    return offsets, traces


def write_eye_traces(path, levels, instants, offsets, traces):
    """Write the eye traces as CSV: level sent, sampling instant in ps, then mV at each offset."""
    lines = ["# CTLE output about the lane's sampling instants, mV differential, one row a compared symbol",
             "# Written by wespa/lane.py. The columns are the level sent (0 lowest), the sampling instant (ps) "
             "and the output at each offset (ps) of the header.",
             "level,instant_ps," + ",".join(f"{offset * 1e12:.2f}" for offset in offsets)]
    for level, instant, row in zip(levels, instants, traces):
        lines.append(f"{int(level)},{instant * 1e12:.3f}," + ",".join(f"{value * 1e3:.3f}" for value in row))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def handoff_margins(sim_time, waves, supply, after):
    """Return the worst setup and hold of the CMOS 1:2 input against both clk_2g edges."""
    clock = np.sort(np.concatenate([measure.crossings(sim_time, waves["clk2g"] - supply / 2, rising=True),
                                    measure.crossings(sim_time, waves["clk2g"] - supply / 2, rising=False)]))
    data = np.sort(np.concatenate([measure.crossings(sim_time, waves["cmosd"] - supply / 2, rising=True),
                                   measure.crossings(sim_time, waves["cmosd"] - supply / 2, rising=False)]))
    setups, holds = [], []
    for edge in clock[clock > after]:
        before, later = data[data < edge], data[data > edge]
        if before.size and later.size:
            setups.append(edge - before[-1])
            holds.append(later[0] - edge)
    if not setups:
        raise measure.MeasurementError("the CMOS 1:2 input never toggles between clk_2g edges")
    return min(setups), min(holds)


def plot_eye(path, sim_time, waves, sent, phase, corner, heights, view, run):
    """Draw the CTLE output folded over two UI about the sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    first = START + pam4.PREAMBLE_SYMBOLS * UNIT_INTERVAL + phase
    keep = (sim_time >= first - UNIT_INTERVAL) & (sim_time <= START + sent.size * UNIT_INTERVAL + phase)
    phase = ((sim_time[keep] - first + UNIT_INTERVAL) % (2 * UNIT_INTERVAL)) - UNIT_INTERVAL
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    axes.plot(phase * 1e12, waves["ctle"][keep] * 1e3, ",", color="tab:blue", alpha=0.5)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("CTLE output (mV differential)")
    axes.set_title(f"Lane at {corner}, {view}: smallest eye {heights.min() * 1e3:.0f} mV", fontsize=9)
    figure.text(0.01, 0.01, f"wespa/lane.py --plot, run {run}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def train_on_model(folder, header, supply, corner):
    """Run steps 1 to 3: block simulations, the model, and the logic's bring-up on the model."""
    say("step 1 of 4: block simulations")
    results = blocksim.run(folder, header, supply, corner)

    say("step 2 of 4: the model")
    link = model.Model(results)
    choice = link.choose(report=lambda message: say(f"  {message}"))
    say(f"  model chose CTLE code {choice.code} at {choice.phase * 1e12:.1f} ps, smallest 1e-12 eye "
        f"{choice.eyes.statistical.min() * 1e3:.2f} mV")
    table = link.slice_table(choice.phase, corner, source=f"model of the block simulations in {folder.name}")
    table.write(folder / "slice_table.json")

    say("step 3 of 4: the logic's bring-up on the model in Icarus")
    trained = training.train(folder / "slice_table.json", folder / "training")
    if not trained["ready"] or trained["fail"]:
        raise training.TrainingError(f"bring-up ended without ready (fail = {trained['fail']}); "
                                     f"see {folder / 'training' / 'training.json'}")
    say(f"  logic found CTLE code {trained['ctle_code']} and threshold codes "
        f"{', '.join(map(str, trained['thr_codes']))} in {trained['cycles']} clk_2g cycles")
    return results, link, choice, trained


def run_transient(folder, header, behavioural, code, thresholds, phase, stop, sent):
    """Run the lane's transient at the logic's codes and return the names of its vectors and
    the time step bound that it ran on.

    Newton finds no operating point at some of the logic's codes: at ff with a lower
    threshold code of 92 the CML divider solves to its balanced point and no stepping
    method converges, and at tt and ss each failed attempt cost about ten minutes. The
    lane therefore first holds every threshold code at START_CODE through the operating
    point and steps to the logic's codes at CODE_STEP, 0.8 ns before the first symbol,
    as the logic writes its codes into a running slice. When ngspice finds no operating
    point there, it tries the same codes going straight to gmin stepping, and then the
    logic's codes themselves. A run whose time step collapses on MAXIMUM_STEP runs again
    on FALLBACK_STEP.
    """
    kit = kit_cells(folder)
    attempts = [([START_CODE] * 3, MAXIMUM_STEP, False), ([START_CODE] * 3, MAXIMUM_STEP, True),
                (None, MAXIMUM_STEP, False)]
    while attempts:
        start, step, straight_to_gmin = attempts.pop(0)
        text, names = lane_deck(header, netlist_includes(behavioural), kit, code, thresholds, phase, stop, sent,
                                start_thresholds=start, step=step, straight_to_gmin=straight_to_gmin)
        (folder / "lane.sp").write_text(text)
        first = "the logic's codes" if start is None else f"codes {START_CODE} stepping to the logic's"
        method = ", straight to gmin stepping" if straight_to_gmin else ""
        say(f"running {stop * 1e9:.2f} ns of the lane in ngspice from {first}{method}, 8 GHz source delay "
            f"{phase * 1e12:.1f} ps, on a {step * 1e12:g} ps step bound")
        wall = time.time()
        try:
            deck.run_ngspice("lane.sp", folder)
        except deck.SimulationError:
            log = folder / "lane.log"
            if step == MAXIMUM_STEP and deck.step_collapsed(log):
                say(f"ngspice's time step collapsed on the {MAXIMUM_STEP * 1e12:g} ps bound")
                attempts = [(start, FALLBACK_STEP, straight_to_gmin)]
                continue
            if start is None or not deck.operating_point_failed(log):
                raise
            say(f"ngspice found no operating point from codes {START_CODE}{method}")
            continue
        say(f"ngspice took {time.time() - wall:.0f} s")
        return names, step
    raise deck.SimulationError(f"the lane found no operating point on the {FALLBACK_STEP * 1e12:g} ps bound, "
                               f"see {folder / 'lane.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the wespa lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaves to take as behavioural views in the transient only")
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="write a PNG of the CTLE output eye here")
    parser.add_argument("--wirescale", type=float, help="scale every wire load, standalone runs only")
    args = parser.parse_args(argv)
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    if behavioural == ("all",):
        behavioural = tuple(leaf for leaf in LEAVES if leaf != "rx_term")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder
                          or ROOT / "build" / "runs" / f"lane-{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners.prepare_run_folder(folder)
    header = os.environ.get("SIGNOFF_HEADER") or corners.prepare_run_folder(folder, args.corner, args.wirescale)
    supply = float(os.environ.get("SIGNOFF_VDD") or corners.corners()[args.corner]["vdd"])
    say(f"corner {args.corner}, folder {folder}, behavioural views: {', '.join(behavioural) or 'none'}")

    sent = pam4.lane_pattern()
    results, link, choice, trained = train_on_model(folder, header, supply, args.corner)
    code, thresholds = trained["ctle_code"], trained["thr_codes"]
    phase = blocksim.source_delay(results, choice.phase)
    prepared = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    say("step 4 of 4: the transistor lane at the logic's codes")
    stop = START + (sent.size + 40) * UNIT_INTERVAL
    names, step = run_transient(folder, header, behavioural, code, thresholds, phase, stop, sent)

    sim_time, waves = measure.read_wrdata(folder / "lane.txt", names)
    if sim_time[-1] < stop * 0.999:
        raise deck.SimulationError(f"ngspice stopped at {sim_time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    capture_times, words = captured_words(sim_time, waves, supply)
    received = words_to_levels(words, d2gmap.build_table())
    errors, checked, preamble_errors, first = compare(received, capture_times, sent, START)
    say(f"aligned with received symbol 0 as sent symbol {first}")
    heights, widths, offset = eye_figures(sim_time, waves, sent, choice.phase, results.preamp_delay)
    instants, index = compared_instants(sim_time, waves, sent, choice.phase, results.preamp_delay)
    write_eye_traces(folder / EYE_TRACES, sent[index], instants, *eye_traces(sim_time, waves["ctle"], instants))
    window = (sim_time >= START + pam4.PREAMBLE_SYMBOLS * UNIT_INTERVAL) & (sim_time <= START + sent.size * UNIT_INTERVAL)
    supply_ma = -float(np.trapezoid(waves["idd"][window], sim_time[window]) / np.ptp(sim_time[window])) * 1e3
    before = sim_time < START
    pad_offset = float(np.max(np.abs(waves["pad"][before])))

    say("model against transistors at the same codes and phase")
    model_heights = link.eyes(code, choice.phase).same_pattern
    # Divide by the eye's size, so that a closed transistor eye reads as a large error, not a negative one
    if heights.min() == 0:
        raise measure.MeasurementError("the transistors' smallest eye is exactly zero, so the model's error has no scale")
    model_error = abs(model_heights.min() - heights.min()) / abs(heights.min()) * 100
    measured = blocksim.measure_thresholds(folder, header, supply, results.ctle_common_mode, thresholds)
    modelled = np.array([results.thresholds[s, thresholds[s]] for s in range(3)])
    mismatch = float(np.max(np.abs(modelled - measured)))

    print(f"symbol_errors = {errors}")
    print(f"symbols_checked = {checked}")
    print(f"bits_checked = {2 * checked}")
    print(f"preamble_errors = {preamble_errors}")
    print(f"eye_height_mv = {heights.min() * 1e3:.2f}")
    print(f"eye_width_ui = {widths.min():.3f}")
    for name, height, width, modelled_height in zip(("lower", "middle", "upper"), heights, widths, model_heights):
        print(f"eye_{name}_mv = {height * 1e3:.2f}")
        print(f"eye_{name}_ui = {width:.3f}")
        print(f"model_eye_{name}_mv = {modelled_height * 1e3:.2f}")
    print(f"model_eye_height_mv = {model_heights.min() * 1e3:.2f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"sampling_offset_ps = {offset * 1e12:.2f}")
    print(f"supply_ma = {supply_ma:.3f}")
    print(f"energy_pj_per_bit = {supply_ma * 1e-3 * supply / 32e9 * 1e12:.4f}")
    print(f"pad_offset_mv = {pad_offset * 1e3:.3f}")
    setup, hold = handoff_margins(sim_time, waves, supply, START + pam4.PREAMBLE_SYMBOLS * UNIT_INTERVAL)
    print(f"cmos_setup_ps = {setup * 1e12:.1f}")
    print(f"cmos_hold_ps = {hold * 1e12:.1f}")
    print(f"ctle_code = {code}")
    print(f"model_ctle_code = {choice.code}")
    print(f"model_phase_ps = {choice.phase * 1e12:.2f}")
    for name, threshold_code, point, predicted in zip(SLICER_NAMES, thresholds, measured, modelled):
        print(f"threshold_code_{name} = {threshold_code}")
        print(f"threshold_{name}_mv = {point * 1e3:.2f}")
        print(f"model_threshold_{name}_mv = {predicted * 1e3:.2f}")
    print(f"threshold_mismatch_mv = {mismatch * 1e3:.2f}")
    print(f"training_cycles = {trained['cycles']}")
    print(f"clock_phase_ps = {phase * 1e12:.2f}")
    print(f"maximum_step_ps = {step * 1e12:g}")
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_seconds_preparation = {prepared:.0f}")
    print(f"cpu_seconds = {used:.0f}")
    print(f"lane_finfets = {netlist.count_finfets(netlist_includes(behavioural))}")
    if args.plot:
        plot_eye(args.plot, sim_time, waves, sent, choice.phase, args.corner, heights,
                 "behavioural views" if behavioural else "schematic", folder.name)
        say(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, measure.MeasurementError, netlist.NetlistError, training.TrainingError,
            slice_table.SliceTableError, model.ModelError, block_results.BlockResultsError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
