"""Lane bench: PAM4 through pads and channel into the whole slice."""

import argparse
import os
import pathlib
import resource
import sys
import time

import numpy as np

from wespa import corners, d2gmap, deck, measure, netlist, pam4, prepare
from wespa.decode import captured_words, compare, words_to_levels
from wespa.lanedeck import (CLOCK_PERIOD, EDGE, LEAVES, START, UNIT_INTERVAL, clock_source, kit_cells,
                            lane_deck, leaf_includes, netlist_includes, transmitter)

ROOT = corners.ROOT
SLICER_NAMES = ("upper", "middle", "lower")


def say(message):
    """Report progress."""
    print(f"[lane] {message}", flush=True)


def prepare_codes(folder, header, supply, behavioural, sent):
    """Find the CTLE code, threshold codes and clock phase from short runs at this corner."""
    channel = ROOT / "benches" / "channel.sp"
    stop = START + (sent.size + 24) * UNIT_INTERVAL
    say(f"front end at CTLE codes {', '.join(map(str, prepare.CTLE_CODES))}")
    includes = leaf_includes(prepare.FRONT_END_LEAVES, behavioural)
    # Run each code in an ngspice of its own, since alter between transients crashed ngspice 45
    for code in prepare.CTLE_CODES:
        text = prepare.front_end_deck(header, includes, channel, transmitter(sent, START), stop, supply, code)
        (folder / f"front{code}.sp").write_text(text)
        deck.run_ngspice(f"front{code}.sp", folder)
    results = prepare.analyse_front_end(folder, sent, START, UNIT_INTERVAL)
    for result in results:
        say(f"  code {result.code}: eyes {', '.join(f'{h * 1e3:.1f}' for h in result.heights)} mV "
            f"at {result.delay * 1e12:.1f} ps")
    best = results[0]
    _, waves = measure.read_wrdata(folder / f"front{best.code}.txt", ["ctle", "preamp", "cm"])
    common_mode = float(np.median(waves["cm"])) / 2

    say("threshold DAC transfer")
    includes = leaf_includes(("offset_dac", "preamp", "bias_gen"), behavioural)
    (folder / "dac.sp").write_text(prepare.threshold_deck(header, includes, common_mode, [], supply))
    transfer = prepare.dac_transfer(deck.run_ngspice("dac.sp", folder))
    lsb = (transfer[-1] - transfer[0]) / 255
    # Slicer 0 is the upper one, so it takes the upper eye's centre
    targets = best.centres[::-1]
    codes = [int(np.argmin(np.abs(transfer - target))) for target in targets]
    for attempt in range(2):
        (folder / "thresholds.sp").write_text(prepare.threshold_deck(header, includes, common_mode, codes, supply))
        deck.run_ngspice("thresholds.sp", folder)
        balance = [prepare.balance_point(folder, code) for code in codes]
        moved = [int(np.clip(code + round((target - point) / lsb), 0, 255))
                 for code, target, point in zip(codes, targets, balance)]
        if moved == codes or attempt == 1:
            break
        codes = moved
    for name, code, target, point in zip(SLICER_NAMES, codes, targets, balance):
        say(f"  {name} slicer: eye centre {target * 1e3:.1f} mV, code {code}, threshold {point * 1e3:.1f} mV")

    say("clock buffer delay with its real load")
    includes = leaf_includes(prepare.CLOCK_LEAVES, behavioural) + [ROOT / "circuits" / f"{level}.sp"
                                                                     for level in ("demux12_cml", "clockpath")]
    (folder / "clock.sp").write_text(prepare.clock_deck(header, includes, clock_source(0.0), 2e-9))
    deck.run_ngspice("clock.sp", folder)
    delay = prepare.clock_delay(folder, CLOCK_PERIOD)
    target = START + best.delay + best.preamp_delay
    phase = (target - delay - EDGE / 2) % UNIT_INTERVAL
    say(f"  clock buffer {delay * 1e12:.1f} ps, preamp output centre {best.preamp_delay * 1e12:.1f} ps, "
        f"source phase {phase * 1e12:.1f} ps")
    return best, codes, balance, phase


def eye_figures(sim_time, waves, sent, best):
    """Return the eye heights and widths at the CTLE output at the lane's own sampling instants."""
    edges = np.sort(np.concatenate([measure.crossings(sim_time, waves["ck8"], rising=True),
                                    measure.crossings(sim_time, waves["ck8"], rising=False)]))
    instants = edges - best.preamp_delay
    index = np.rint((instants - START - best.delay) / UNIT_INTERVAL).astype(int)
    keep = (index >= pam4.PREAMBLE_SYMBOLS) & (index < sent.size)
    instants, index = instants[keep], index[keep]
    if index.size < pam4.COMPARED_SYMBOLS - 2:
        raise measure.MeasurementError(f"only {index.size} sampling instants fall on compared symbols")
    levels = sent[index]
    heights = measure.eye_heights(measure.sample(sim_time, waves["ctle"], instants), levels)
    widths = measure.eye_widths(sim_time, waves["ctle"], instants, levels, UNIT_INTERVAL)
    return heights, widths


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


def plot_eye(path, sim_time, waves, sent, best, corner, heights, view):
    """Draw the CTLE output folded over two UI about the sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    first = START + pam4.PREAMBLE_SYMBOLS * UNIT_INTERVAL + best.delay
    keep = (sim_time >= first - UNIT_INTERVAL) & (sim_time <= START + sent.size * UNIT_INTERVAL + best.delay)
    phase = ((sim_time[keep] - first + UNIT_INTERVAL) % (2 * UNIT_INTERVAL)) - UNIT_INTERVAL
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    axes.plot(phase * 1e12, waves["ctle"][keep] * 1e3, ",", color="tab:blue", alpha=0.5)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("CTLE output (mV differential)")
    axes.set_title(f"Lane at {corner}, {view}: smallest eye {heights.min() * 1e3:.0f} mV", fontsize=9)
    figure.text(0.01, 0.01, "wespa/lane.py --plot", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the wespa lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="", help="comma-separated leaves to take as behavioural views")
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="write a PNG of the CTLE output eye here")
    args = parser.parse_args(argv)
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    if behavioural == ("all",):
        behavioural = tuple(leaf for leaf in LEAVES if leaf != "rx_term")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder
                          or ROOT / "build" / "runs" / f"lane-{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners.prepare_run_folder(folder)
    header = os.environ.get("SIGNOFF_HEADER") or corners.prepare_run_folder(folder, args.corner)
    supply = float(os.environ.get("SIGNOFF_VDD") or corners.corners()[args.corner]["vdd"])
    say(f"corner {args.corner}, folder {folder}, behavioural views: {', '.join(behavioural) or 'none'}")

    sent = pam4.lane_pattern()
    best, thresholds, balance, phase = prepare_codes(folder, header, supply, behavioural, sent)

    stop = START + (sent.size + 40) * UNIT_INTERVAL
    text, names = lane_deck(header, netlist_includes(behavioural), kit_cells(folder), best.code,
                            thresholds, phase, stop, sent)
    (folder / "lane.sp").write_text(text)
    say(f"running {stop * 1e9:.2f} ns of the lane in ngspice")
    wall = time.time()
    deck.run_ngspice("lane.sp", folder)
    say(f"ngspice took {time.time() - wall:.0f} s")

    sim_time, waves = measure.read_wrdata(folder / "lane.txt", names)
    if sim_time[-1] < stop * 0.999:
        raise deck.SimulationError(f"ngspice stopped at {sim_time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    capture_times, words = captured_words(sim_time, waves, supply)
    received = words_to_levels(words, d2gmap.build_table())
    errors, checked, preamble_errors, first = compare(received, capture_times, sent, START)
    say(f"aligned with received symbol 0 as sent symbol {first}")
    heights, widths = eye_figures(sim_time, waves, sent, best)
    window = (sim_time >= START + pam4.PREAMBLE_SYMBOLS * UNIT_INTERVAL) & (sim_time <= START + sent.size * UNIT_INTERVAL)
    supply_ma = -float(np.trapezoid(waves["idd"][window], sim_time[window]) / np.ptp(sim_time[window])) * 1e3
    before = sim_time < START
    pad_offset = float(np.max(np.abs(waves["pad"][before])))

    print(f"symbol_errors = {errors}")
    print(f"symbols_checked = {checked}")
    print(f"bits_checked = {2 * checked}")
    print(f"preamble_errors = {preamble_errors}")
    print(f"eye_height_mv = {heights.min() * 1e3:.2f}")
    print(f"eye_width_ui = {widths.min():.3f}")
    for name, height, width in zip(("lower", "middle", "upper"), heights, widths):
        print(f"eye_{name}_mv = {height * 1e3:.2f}")
        print(f"eye_{name}_ui = {width:.3f}")
    print(f"supply_ma = {supply_ma:.3f}")
    print(f"energy_pj_per_bit = {supply_ma * 1e-3 * supply / 32e9 * 1e12:.4f}")
    print(f"pad_offset_mv = {pad_offset * 1e3:.3f}")
    setup, hold = handoff_margins(sim_time, waves, supply, START + pam4.PREAMBLE_SYMBOLS * UNIT_INTERVAL)
    print(f"cmos_setup_ps = {setup * 1e12:.1f}")
    print(f"cmos_hold_ps = {hold * 1e12:.1f}")
    print(f"ctle_code = {best.code}")
    for name, code, point in zip(SLICER_NAMES, thresholds, balance):
        print(f"threshold_code_{name} = {code}")
        print(f"threshold_{name}_mv = {point * 1e3:.2f}")
    print(f"clock_phase_ps = {phase * 1e12:.2f}")
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_seconds = {used:.0f}")
    print(f"lane_finfets = {netlist.count_finfets(netlist_includes(behavioural))}")
    if args.plot:
        plot_eye(args.plot, sim_time, waves, sent, best, args.corner, heights,
                 "behavioural views" if behavioural else "schematic")
        say(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, measure.MeasurementError, netlist.NetlistError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
