"""Lane bench: PAM4 through pads and channel into the whole slice."""

import argparse
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

from wespa import corners, d2gmap, deck, measure, netlist, pam4, prepare

ROOT = corners.ROOT
UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
TX_SWING_PPD = 0.8
TX_COMMON_MODE = 0.35
CLOCK_PERIOD = 2 * UNIT_INTERVAL
START = 1.0e-9
LEVELS = ("demux12_cml", "slicer", "clockpath", "wespa_rx")
LEAVES = ("rx_term", "ctle", "preamp", "offset_dac", "cl_pair", "cl_pair_dummy", "ckbuf_cml",
          "div2_cml", "cml_buf", "cq_replica", "cml2cmos", "demux12_cmos", "div2_cmos", "bias_gen")
KIT_CELLS = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
SLICER_NAMES = ("upper", "middle", "lower")


def say(message):
    """Report progress."""
    print(f"[lane] {message}", flush=True)


# Netlist assembly

def kit_cells(folder):
    """Copy the capture cells from the kit's schematic netlist, with devices named N for OSDI.

    The kit's extracted netlist of DFFHQNx1 holds femtofarad RC meshes that took 24 registers
    over 5 CPU minutes for 2 ns, so the registers take the kit's schematic netlist, and
    capture_registers adds an estimated 0.1 fF of wiring a clock pin.
    """
    source = corners.PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
    lines = source.read_text().splitlines()
    out = []
    for name in KIT_CELLS:
        start = next((i for i, line in enumerate(lines) if line.upper().startswith(f".SUBCKT {name.upper()} ")), None)
        if start is None:
            raise deck.SimulationError(f"{name} is missing from {source}")
        end = next(i for i in range(start, len(lines)) if lines[i].upper().startswith(".ENDS"))
        for line in lines[start:end + 1]:
            # Drop W, which BSIM-CMG takes from nfin, and name devices N
            line = re.sub(r"\s[Ww]=\S+", "", line)
            out.append(re.sub(r"^M", "N", line))
    path = pathlib.Path(folder) / "kit_cells.sp"
    path.write_text("* capture cells copied from the kit at run time\n" + "\n".join(out) + "\n")
    return path


def netlist_includes(behavioural=()):
    """Return the files that define the slice: leaves, then levels."""
    return leaf_includes(LEAVES, behavioural) + [ROOT / "circuits" / f"{level}.sp" for level in LEVELS]


def code_sources(ctle_code, thresholds):
    """Return static CMOS code drivers through a register's output resistance."""
    lines = ["* Static codes from the logic's registers"]
    nets = [(f"ctle{bit}", value) for bit, value in enumerate(prepare.code_bits(ctle_code, 3))]
    for slicer, code in enumerate(thresholds):
        nets += [(f"thr{slicer}_{bit}", value) for bit, value in enumerate(prepare.code_bits(code, 8))]
    for net, value in nets:
        level = "{vdd}" if value else "0"
        lines.append(f"V{net} {net}_src 0 {level}")
        lines.append(f"R{net} {net}_src {net} 1k")
    return lines


def transmitter(levels, start):
    """Return a PWL differential transmitter: 1.6 Vppd open circuit behind 50 ohm a side."""
    volts = pam4.level_volts(levels, 2 * TX_SWING_PPD)
    points = [(0.0, 0.0)]
    previous = 0.0
    for i, value in enumerate(volts):
        edge_start = start + i * UNIT_INTERVAL
        points.append((edge_start, previous))
        points.append((edge_start + EDGE, value))
        previous = value
    end = start + len(volts) * UNIT_INTERVAL
    points.append((end, previous))
    points.append((end + EDGE, 0.0))
    half_p = " ".join(f"{t:.4e} {TX_COMMON_MODE + v / 2:.5f}" for t, v in points)
    half_n = " ".join(f"{t:.4e} {TX_COMMON_MODE - v / 2:.5f}" for t, v in points)
    return [
        "* PAM4 transmitter, zero differential through the operating point",
        f"Vtxp txsp 0 PWL({half_p})",
        f"Vtxn txsn 0 PWL({half_n})",
        "Rtxp txsp txp 50",
        "Rtxn txsn txn 50",
        "Ctxp txp 0 150f",
        "Ctxn txn 0 150f",
    ]


def clock_source(phase):
    """Return the 8 GHz clock: 0.6 Vpp a side open circuit behind 50 ohm, delayed by phase."""
    delay = phase % CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - EDGE
    high = "{vdd}"
    low = "{vdd-0.6}"
    return [
        "* 8 GHz half-rate clock through 50 ohm a side",
        f"Vckp cksp 0 PULSE({low} {high} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.4e})",
        f"Vckn cksn 0 PULSE({high} {low} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.4e})",
        "Rckp cksp ckp 50",
        "Rckn cksn ckn 50",
    ]


def capture_registers():
    """Return the logic's first registers on a supply of their own: DFFHQNx1 and INVx1."""
    lines = ["* Capture registers, kit cells, not counted in the slice's current",
             "* Ramp their supply from zero, as the CMOS stage bench does, where a direct",
             "* operating point of the kit's rvt register returned NaN at -40 C.",
             "Vddcapture vddcap 0 PWL(0 0 200p {vdd})"]
    for bit in range(24):
        lines.append(f"xflop{bit} clk2g d{bit} qn{bit} vddcap 0 DFFHQNx1_ASAP7_75t_R")
        lines.append(f"xinv{bit} qn{bit} vddcap 0 cap{bit} INVx1_ASAP7_75t_R")
        lines.append(f"Cpin{bit} clk2g 0 {{0.1f*cscale*wirescale}}")
    return lines


def slice_instance():
    """Return the wespa_rx instance line."""
    thresholds = " ".join(f"thr{s}_{b}" for s in range(3) for b in range(8))
    outputs = " ".join(f"d{bit}" for bit in range(24))
    return [f"xrx padp padn ckp ckn iref ctle0 ctle1 ctle2 {thresholds} {outputs} clk2g vdd 0 wespa_rx"]


def lane_deck(header, includes, kit, ctle_code, thresholds, phase, stop, levels):
    """Return the whole lane deck and the names of the vectors that it writes."""
    probes = ["v(padp)-v(padn)", "v(xrx.ctlep)-v(xrx.ctlen)", "v(xrx.ck8p)-v(xrx.ck8n)",
              "v(clk2g)", "i(vdd)", "v(xrx.xslicer1.c0)"] + [f"v(cap{bit})" for bit in range(24)]
    names = ["pad", "ctle", "ck8", "clk2g", "idd", "cmosd"] + [f"cap{bit}" for bit in range(24)]
    lines = ["wespa lane", f".include {header}"] + [f".include {path}" for path in includes]
    lines += [f".include {kit}", f".include {ROOT / 'benches' / 'channel.sp'}"]
    lines += ["* Supplies", "Vdd vdd 0 {vdd}", "Iref vdd iref 20u"]
    lines += transmitter(levels, START)
    lines += ["* Channel with far-end coupling", "xchannel txp txn padp padn channel"]
    lines += clock_source(phase)
    lines += code_sources(ctle_code, thresholds)
    lines += slice_instance()
    lines += capture_registers()
    lines += ["* Give every node 1 Gohm to ground, so that the capture registers, unpowered at the",
              "* operating point, leave no node floating. It draws under 1 nA a node.",
              ".option rshunt=1e9"]
    lines += [".control", f"tran 1p {stop:.4e} 0 1p",
              f"wrdata lane.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# Decoding

def captured_words(time, waves, supply):
    """Return the 24 captured bits at each rising clk_2g edge, read just before the next one."""
    edges = measure.crossings(time, waves["clk2g"] - supply / 2, rising=True)
    if edges.size < 4:
        raise measure.MeasurementError(f"clk_2g has {edges.size} rising edges")
    period = float(np.median(np.diff(edges)))
    if abs(period - 8 * UNIT_INTERVAL) > 0.05 * period:
        raise measure.MeasurementError(f"clk_2g period is {period * 1e12:.1f} ps, not 500 ps")
    read_at = edges[:-1] + 0.8 * period
    words = np.array([[measure.sample(time, waves[f"cap{bit}"], [t])[0] > supply / 2 for bit in range(24)]
                      for t in read_at], dtype=np.int8)
    return edges[:-1], words


def words_to_levels(words, table):
    """Turn captured words into a time-ordered level sequence through the d2g map."""
    streams = np.zeros((len(words), 3, 8), dtype=np.int8)
    for bit, slicer, stream in table:
        streams[:, slicer, stream] = words[:, bit]
    levels = pam4.thermometer_to_levels(streams[:, 0, :], streams[:, 1, :], streams[:, 2, :])
    return levels.reshape(-1)


def compare(received, capture_times, sent, start, latency=1.5e-9):
    """Align once by correlation and count errors over the compared symbols and the preamble.

    The sent sequence repeats with the pattern's period, so correlation gives the offset
    within a period and the expected latency picks the period.
    """
    offset, _ = measure.align(received, pam4.compared_symbols())
    expected = (capture_times[0] - start - latency) / UNIT_INTERVAL
    first = offset + pam4.PREAMBLE_SYMBOLS
    first += pam4.PERIOD * round((expected - first) / pam4.PERIOD)
    sent_index = first + np.arange(received.size)
    compared = (sent_index >= pam4.PREAMBLE_SYMBOLS) & (sent_index < sent.size)
    preamble = (sent_index >= pam4.PREAMBLE_SYMBOLS // 2) & (sent_index < pam4.PREAMBLE_SYMBOLS)
    checked = int(np.count_nonzero(compared))
    errors = int(np.count_nonzero(received[compared] != sent[sent_index[compared]]))
    preamble_errors = int(np.count_nonzero(received[preamble] != sent[sent_index[preamble]]))
    return errors, checked, preamble_errors, first


def leaf_includes(leaves, behavioural):
    """Return the leaf files for a partial deck, from the signoff netlist where it holds them all."""
    signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
    if signoff_netlist and not behavioural:
        return [pathlib.Path(signoff_netlist)]
    files = [ROOT / "circuits" / ("behavioural/" if leaf in behavioural else "") / f"{leaf}.sp" for leaf in leaves]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise deck.SimulationError(f"missing subcircuit files: {', '.join(missing)}")
    return files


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
