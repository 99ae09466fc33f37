"""Block simulations for the model"""

import dataclasses
import pathlib
import resource

import numpy as np

from wespa import corners, deck, measure, pam4
from wespa.block_results import BlockResults
from wespa.lanedeck import (CLOCK_PERIOD, CODE_STEP, EDGE, START, START_CODE, TX_COMMON_MODE, TX_SWING_PPD,
                            UNIT_INTERVAL, clock_source, code_bits, leaf_includes)
from wespa.slice_table import CTLE_CODES, SLICERS, THRESHOLD_CODES

ROOT = corners.ROOT
CHANNEL = ROOT / "benches" / "channel.sp"
LEAVES = ("rx_term", "ctle", "preamp", "offset_dac", "cl_pair", "cl_pair_dummy", "ckbuf_cml", "div2_cml",
          "cml_buf", "clock_load_bias", "cq_replica", "cml2cmos", "demux12_cmos", "div2_cmos", "bias_gen")

# Frequency grid of the transfer
# The CTLE's bank capacitors and their 20 kohm pull-downs leave a tail of several
# nanoseconds at the low codes, which the pulse must shed well inside the 1 / step
# window, and the pulse spectrum is below 1e-4 of its peak by the top of the grid.
FREQUENCY_STEP = 10e6
FREQUENCY_STOP = 100e9

# Settled PAM4 levels at the CTLE output
# They are DC figures, which the bank capacitors do not touch, so any code serves.
RATIO_CODE = 0

# Threshold sweeps
BALANCE_CODES = tuple(range(0, THRESHOLD_CODES, 16)) + (THRESHOLD_CODES - 1,)
BALANCE_WINDOW = 0.04
BALANCE_STEP = 0.5e-3
MIDDLE_CODE = 128

# Decision timing: data edges moved against the sampler clock
VERNIER_START = 0.4e-9
VERNIER_OFFSETS = np.arange(-26e-12, 10e-12, 1e-12)
VERNIER_SWING = 0.2
DATA_EDGE = 20e-12
DECISION_READ = 0.7 * UNIT_INTERVAL

# Latency: one threshold bit stepped by a register clocked by clk_2g
LATENCY_STEP_BIT = 6
LATENCY_REQUEST = 1.2e-9
LATENCY_STOP = 3.5e-9


@dataclasses.dataclass
class Compression:
    """The settled PAM4 levels at the CTLE output."""

    levels: np.ndarray
    outer_eye_ratio: float
    outer_level: float


def say(message):
    """Report progress."""
    print(f"[blocksim] {message}", flush=True)


def deck_header(title, header, includes):
    """Return a deck's title and include lines."""
    return [title, f".include {header}"] + [f".include {path}" for path in includes]


def supplies(bias="bias_gen"):
    """Return the supply, the reference current and the bias generator, bias_gen or a copy of it."""
    return ["* Supply and bias", "Vdd vdd 0 {vdd}", "Iref vdd iref 20u", f"xbias iref nbias ncml vdd 0 {bias}"]


def static_codes(prefix, value, width, supply):
    """Return static code drivers, LSB first, through a register's 1 kohm output."""
    return stepped_codes(prefix, value, value, width, supply)


def stepped_codes(prefix, start, value, width, supply):
    """Return code drivers through a register's 1 kohm output that hold start through the
    operating point and step to value at CODE_STEP, LSB first."""
    lines = []
    for bit, (first, level) in enumerate(zip(code_bits(start, width), code_bits(value, width))):
        if first == level:
            lines.append(f"V{prefix}{bit} {prefix}{bit}_source 0 {supply if level else 0}")
        else:
            lines.append(f"V{prefix}{bit} {prefix}{bit}_source 0 PWL(0 {supply * first} {CODE_STEP:.3e} "
                         f"{supply * first} {CODE_STEP + EDGE:.3e} {supply * level})")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return lines


def differential_drive(name, node, common_mode, volts):
    """Return a PWL or DC pair about the common mode through the CTLE's output resistance."""
    if np.isscalar(volts):
        positive = f"dc {common_mode + volts / 2:.6f}"
        negative = f"dc {common_mode - volts / 2:.6f}"
    else:
        positive = "PWL(" + " ".join(f"{t:.5e} {common_mode + v / 2:.6f}" for t, v in volts) + ")"
        negative = "PWL(" + " ".join(f"{t:.5e} {common_mode - v / 2:.6f}" for t, v in volts) + ")"
    return [f"V{name}p {node}p_source 0 {positive}", f"V{name}n {node}n_source 0 {negative}",
            f"R{name}p {node}p_source {node}p {{210*rscale}}", f"R{name}n {node}n_source {node}n {{210*rscale}}",
            f"Cw{name}p {node}p 0 {{3f*cscale*wirescale}}", f"Cw{name}n {node}n 0 {{3f*cscale*wirescale}}"]


def frequency_grid():
    """Return the transfer's uniform grid from 0 Hz."""
    count = int(round(FREQUENCY_STOP / FREQUENCY_STEP))
    return FREQUENCY_STEP * np.arange(count + 1)


# Transfer

def transfer_deck(header, includes, supply, dac_codes):
    """Return the .ac deck from the transmitter's open-circuit source to the CTLE output at every code."""
    lines = deck_header("wespa front-end transfer", header, includes) + [f".include {CHANNEL}"] + supplies()
    lines += ["* Transmitter's Thevenin source, 1 V differential in .ac",
              f"Vtxp txsp 0 dc {TX_COMMON_MODE} ac 0.5", f"Vtxn txsn 0 dc {TX_COMMON_MODE} ac 0.5 180",
              "Rtxp txsp txp 50", "Rtxn txsn txn 50", "Ctxp txp 0 150f", "Ctxn txn 0 150f",
              "* Channel, pads, termination and CTLE",
              "xchannel txp txn padp padn channel",
              "xterm padp padn gatep gaten vdd 0 rx_term",
              "xctle gatep gaten ctlep ctlen ctle0 ctle1 ctle2 ncml vdd 0 ctle",
              "Cwctlep ctlep 0 {3f*cscale*wirescale}", "Cwctlen ctlen 0 {3f*cscale*wirescale}"]
    lines += [f"Vctle{bit} ctle{bit} 0 0" for bit in range(3)]
    lines += ["* Three preamps and their DACs",
              "* The preamp outputs sit behind the gain stage, so their estimated sampler load",
              "* does not reach the CTLE output."]
    for slicer, code in enumerate(dac_codes):
        lines += static_codes(f"thr{slicer}_", code, 8, supply)
        bits = " ".join(f"thr{slicer}_{bit}" for bit in range(8))
        lines += [f"xdac{slicer} {bits} th{slicer}p th{slicer}n ncml vdd 0 offset_dac",
                  f"xpreamp{slicer} ctlep ctlen th{slicer}p th{slicer}n pre{slicer}p pre{slicer}n ncml vdd 0 preamp",
                  f"Csampler{slicer}p pre{slicer}p 0 {{1f*cscale}}", f"Csampler{slicer}n pre{slicer}n 0 {{1f*cscale}}"]
    points = int(round(FREQUENCY_STOP / FREQUENCY_STEP))
    lines += [".save v(ctlep) v(ctlen)", ".control"]
    for code in range(CTLE_CODES):
        lines += [f"alter vctle{bit} dc = {supply if level else 0}" for bit, level in enumerate(code_bits(code, 3))]
        lines += [f"echo \"transfer: CTLE code {code}\"",
                  f"ac lin {points} {FREQUENCY_STEP:.6g} {FREQUENCY_STOP:.6g}",
                  f"wrdata transfer{code}.txt v(ctlep)-v(ctlen)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_transfer_table(path, frequency):
    """Return one code's complex transfer on the grid above 0 Hz from an .ac wrdata file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise measure.MeasurementError(f"{path}:{number} has {len(fields)} fields, not frequency, real, imaginary")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise measure.MeasurementError(f"{path}:{number} is not numeric") from error
    table = np.array(rows)
    expected = frequency[1:]
    if table.shape[0] != expected.size:
        raise measure.MeasurementError(f"{path} holds {table.shape[0]} frequencies, not {expected.size}")
    if not np.allclose(table[:, 0], expected, rtol=1e-6, atol=0):
        raise measure.MeasurementError(f"{path} is not on the transfer's frequency grid")
    values = table[:, 1] + 1j * table[:, 2]
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{path} holds a value that is not finite")
    return values


def read_transfer(folder, frequency=None):
    """Return the grid from 0 Hz and transfer[code, f], with the coupled transfer's 0 at 0 Hz."""
    frequency = frequency_grid() if frequency is None else frequency
    transfer = np.zeros((CTLE_CODES, frequency.size), dtype=complex)
    for code in range(CTLE_CODES):
        transfer[code, 1:] = read_transfer_table(pathlib.Path(folder) / f"transfer{code}.txt", frequency)
    return frequency, transfer


# Compression

def levels_deck(header, includes, supply):
    """Return the deck that holds the transmitter at each PAM4 level at DC and prints the CTLE output.

    The transmitter is a floating differential source behind 50 ohm a side, so that
    rx_term sets the pad common mode as it does behind the coupling capacitors. The
    levels are operating points, because a transient staircase did not settle in its
    holds: the bank capacitors' pull-down legs leave a tail of several nanoseconds.
    """
    volts = level_volts()
    lines = deck_header("wespa CTLE settled levels", header, includes) + supplies()
    lines += ["* Transmitter's Thevenin source, floating about the pad common mode",
              "Vtxp txsp middle 0", "Vtxn middle txsn 0", "Rmiddle middle 0 1G",
              "Rtxp txsp padp 50", "Rtxn txsn padn 50",
              "xterm padp padn gatep gaten vdd 0 rx_term",
              "xctle gatep gaten ctlep ctlen ctle0 ctle1 ctle2 ncml vdd 0 ctle",
              "* The levels are DC figures, which the preamp gates do not load, so the output",
              "* carries only its wire.",
              "Cwctlep ctlep 0 {3f*cscale*wirescale}", "Cwctlen ctlen 0 {3f*cscale*wirescale}"]
    lines += [f"Vctle{bit} ctle{bit} 0 {supply if level else 0}" for bit, level in enumerate(code_bits(RATIO_CODE, 3))]
    lines += [".control", "op", "let common = (v(ctlep) + v(ctlen)) / 2", "echo \"ctle_common_mode = $&common\"",
              "destroy all"]
    for index, value in enumerate(volts):
        lines += [f"alter vtxp dc = {value / 2:.6f}", f"alter vtxn dc = {value / 2:.6f}", "op",
                  "let output = v(ctlep) - v(ctlen)", f"echo \"ctle_level_{index} = $&output\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_volts():
    """Return the transmitter's four open-circuit differential levels, lowest first."""
    return pam4.level_volts(np.arange(4), 2 * TX_SWING_PPD)


def compression(levels):
    """Return the outer eyes over the middle one (the smaller outer eye) and the outer level.

    The outer level is half the span from the lowest to the highest settled level.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)):
        raise measure.MeasurementError("the CTLE has no four finite levels")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise measure.MeasurementError(f"the CTLE's levels {levels} do not rise with the transmitter's")
    return Compression(levels, float(min(steps[0], steps[2]) / steps[1]), float((levels[3] - levels[0]) / 2))


def read_levels(output):
    """Return the common mode and the Compression of the levels run."""
    common_mode = figure(output, "ctle_common_mode")
    return common_mode, compression([figure(output, f"ctle_level_{index}") for index in range(4)])


def figure(output, name):
    """Return one 'name = number' figure that a run printed, failing when it is missing."""
    found = deck.figures(output)
    if name not in found or not np.isfinite(found[name]):
        raise measure.MeasurementError(f"the run printed no {name}")
    return found[name]


# Thresholds

def threshold_deck(header, includes, supply, common_mode, codes, every_code=True, prefix="balance"):
    """Return a deck with the DAC at all 256 codes, then a balance sweep of the preamp at each given code.

    One source sets the code through its bits. Each code takes an operating point of
    its own from a reparsed circuit, because a .dc sweep of the code lost the bias loop
    on a carry. Each balance
    sweep spans BALANCE_WINDOW either side of the DAC's own output and is written to
    prefix and the code. Without every_code the deck runs the balance sweeps alone.
    """
    lines = deck_header("wespa thresholds", header, includes) + supplies()
    lines += ["* Preamp input about the CTLE's common mode", "Vin in 0 0",
              f"Binp inp_source 0 V = {common_mode:.6f} + v(in)/2",
              f"Binn inn_source 0 V = {common_mode:.6f} - v(in)/2",
              "Rinp inp_source inp {210*rscale}", "Rinn inn_source inn {210*rscale}",
              "* Code bits of the code source", "Vcode code 0 0"]
    for bit in range(8):
        lines.append(f"Bthr{bit} thr{bit} 0 V = {supply} * (floor((v(code) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    bits = " ".join(f"thr{bit}" for bit in range(8))
    lines += [f"xdac {bits} thp thn ncml vdd 0 offset_dac",
              "xpreamp inp inn thp thn outp outn ncml vdd 0 preamp",
              "Csamplerp outp 0 {1f*cscale}", "Csamplern outn 0 {1f*cscale}",
              "* Plain Newton never converges on the DAC's long stacks, so go straight to gmin stepping",
              ".option noopiter",
              "* Give every node 1 Gohm to ground, as the lane does. Without it gmin stepping at ff",
              "* ran bias_gen to NaN at code 89.",
              ".option rshunt=1e9", ".control"]
    if every_code:
        lines += ["echo \"thresholds: DAC at every code\"", "let code = 0",
                  f"while code < {THRESHOLD_CODES}", "  reset", "  alter vcode dc = code", "  op",
                  "  let output = v(thp) - v(thn)", "  echo \"dac_$&code = $&output\"", "  destroy all",
                  "  let code = code + 1", "end"]
    for code in codes:
        # Reparse before each code, so that no sweep starts its gmin stepping from the last sweep's end
        lines += [f"echo \"thresholds: balance at code {code}\"", "reset", f"alter vcode dc = {code}", "op",
                  f"let low = v(thp) - v(thn) - {BALANCE_WINDOW}", f"let high = v(thp) - v(thn) + {BALANCE_WINDOW}",
                  f"dc vin $&low $&high {BALANCE_STEP}", f"wrdata {prefix}{code}.txt v(outp)-v(outn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dac(output):
    """Return the DAC's differential output at each code from the run's printout."""
    found = deck.figures(output)
    names = [f"dac_{code}" for code in range(THRESHOLD_CODES)]
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError(f"the DAC run printed no {missing[0]} ({len(missing)} codes missing)")
    values = np.array([found[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("the DAC run printed a value that is not finite")
    return values


def balance_point(sweep, output):
    """Return the input at which the preamp output rises through zero, once, from below to above."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size < 3 or not np.all(np.isfinite(output)):
        raise measure.MeasurementError("the balance sweep holds no usable transfer")
    if not output[0] < 0 < output[-1]:
        raise measure.MeasurementError(f"the preamp output runs from {output[0]:.4f} V to {output[-1]:.4f} V, "
                                       "not from below zero to above it")
    rising = measure.crossings(sweep, output, rising=True)
    falling = measure.crossings(sweep, output, rising=False)
    if rising.size != 1 or falling.size:
        raise measure.MeasurementError(f"the preamp output crosses zero {rising.size} times up and "
                                       f"{falling.size} times down")
    return float(rising[0])


def read_balance(folder, code, prefix="balance"):
    """Return the balance point of one code's sweep, which must span its whole window."""
    sweep, waves = measure.read_wrdata(pathlib.Path(folder) / f"{prefix}{code}.txt", ["out"])
    if np.ptp(sweep) < 2 * BALANCE_WINDOW - 1.5 * BALANCE_STEP:
        raise deck.SimulationError(f"the balance sweep at code {code} stopped after {np.ptp(sweep) * 1e3:.1f} mV "
                                   f"of {2 * BALANCE_WINDOW * 1e3:.0f} mV")
    return balance_point(sweep, waves["out"])


def threshold_map(dac, codes, balance):
    """Return the threshold at every code from the DAC's output and the balance at a few codes.

    The map is threshold(k) = dac(k) + e(dac(k)), where e is the balance point less the
    DAC output at the swept codes, interpolated linearly in DAC output between them.
    The swept codes must include both ends of the DAC, so nothing is extrapolated.
    """
    dac = np.asarray(dac, dtype=float)
    codes = np.asarray(codes)
    balance = np.asarray(balance, dtype=float)
    if codes.size != balance.size or codes.size < 2:
        raise measure.MeasurementError("the threshold map needs a balance point at two codes or more")
    if codes.min() != 0 or codes.max() != dac.size - 1:
        raise measure.MeasurementError("the threshold map needs balance points at both ends of the DAC")
    outputs = dac[codes]
    order = np.argsort(outputs)
    if np.any(np.diff(outputs[order]) <= 0) or not np.array_equal(order, np.argsort(codes)):
        raise measure.MeasurementError("the DAC output does not rise with code at the swept codes")
    error = balance - outputs
    return dac + np.interp(dac, outputs[order], error[order])


def measure_thresholds(folder, header, supply, common_mode, codes):
    """Return the transistors' threshold at each given code, measured directly by its own balance sweep.

    The preamp's input sits at common_mode, which the lane takes from its CTLE.
    """
    folder = pathlib.Path(folder)
    codes = [int(code) for code in codes]
    text = threshold_deck(header, includes(), supply, common_mode, codes, every_code=False, prefix="measured")
    (folder / "measured_thresholds.sp").write_text(text)
    deck.run_ngspice("measured_thresholds.sp", folder)
    return np.array([read_balance(folder, code, "measured") for code in codes])


def nearest_codes(thresholds, targets):
    """Return the code whose threshold lies nearest each target."""
    return [int(np.argmin(np.abs(np.asarray(thresholds) - target))) for target in targets]


# Clock and decision timing

def vernier_schedule():
    """Return the source crossings that the vernier aims at and the data edge offsets from them.

    Edge k of the differential clock source, rising and falling alike, gets one data
    transition at offset k from its crossing, and the data sign alternates, so each
    sampler decision tells whether its transition came before the decision instant.
    """
    first = int(np.ceil((VERNIER_START - EDGE / 2) / UNIT_INTERVAL))
    crossings = EDGE / 2 + (first + np.arange(VERNIER_OFFSETS.size)) * UNIT_INTERVAL
    return crossings, VERNIER_OFFSETS.copy()


def vernier_points(crossings, offsets, swing):
    """Return the PWL points of the alternating data: -swing/2 until the first transition."""
    points = [(0.0, -swing / 2)]
    value = -swing / 2
    for crossing, offset in zip(crossings, offsets):
        middle = crossing + offset
        points.append((middle - DATA_EDGE / 2, value))
        value = -value
        points.append((middle + DATA_EDGE / 2, value))
    return points


def timing_deck(header, includes, supply, common_mode, code):
    """Return the deck of the clock path and three samplers, with the middle one's preamp fed the vernier.

    The other two samplers take static data and load the 8 GHz trunk as in the slice.
    The samplers' 4 GHz stages are left out, since nothing measured here passes them.
    """
    crossings, offsets = vernier_schedule()
    stop = crossings[-1] + 2 * UNIT_INTERVAL
    lines = deck_header("wespa clock and decision timing", header, includes) + supplies()
    lines += clock_source(0.0)
    lines += ["* Clock path and trunk wires",
              "xclock ckp ckn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd 0 clockpath",
              "Cwck8p ck8p 0 {6f*cscale*wirescale}", "Cwck8n ck8n 0 {6f*cscale*wirescale}",
              "Cwck4p ck4p 0 {6f*cscale*wirescale}", "Cwck4n ck4n 0 {6f*cscale*wirescale}",
              "Cwclk2 clk2 0 {4f*cscale*wirescale}",
              "* Alternating data at the CTLE output, each edge moved against the clock"]
    lines += differential_drive("data", "in", common_mode, vernier_points(crossings, offsets, VERNIER_SWING))
    # Hold the code at 127 through the operating point and step it well before the first data
    # edge. At ff_high_rc ngspice found no operating point with the middle code 128.
    lines += stepped_codes("thr", START_CODE, code, 8, supply)
    bits = " ".join(f"thr{bit}" for bit in range(8))
    lines += [f"xdac {bits} thp thn ncml vdd 0 offset_dac",
              "xpreamp inp inn thp thn prep pren ncml vdd 0 preamp",
              "xsampler1 prep pren ck8p ck8n e1p e1n o1p o1n ncml vdd 0 demux12_cml size=1",
              "* Upper and lower samplers on static data",
              "Vstaticp staticp 0 {vdd-0.1}", "Vstaticn staticn 0 {vdd-0.14}",
              "xsampler0 staticp staticn ck8p ck8n e0p e0n o0p o0n ncml vdd 0 demux12_cml size=1",
              "xsampler2 staticp staticn ck8p ck8n e2p e2n o2p o2n ncml vdd 0 demux12_cml size=1"]
    probes = ["v(cksp)-v(cksn)", "v(ck8p)-v(ck8n)", "v(inp)-v(inn)",
              "v(xsampler1.evenmasterp)-v(xsampler1.evenmastern)", "v(xsampler1.oddmasterp)-v(xsampler1.oddmastern)"]
    lines += [".control", f"tran 1p {stop:.4e} 0 1p", f"wrdata timing.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TIMING_PROBES = ["source", "trunk", "input", "even", "odd"]


def clock_delay(time, source, trunk, after):
    """Return the mean delay from the source's crossings after a time to the trunk's next crossings.

    Both edges count, each to the next trunk crossing in the same direction. Source
    crossings in the last half period of the run are left out.
    """
    delays = []
    for rising in (True, False):
        edges = measure.crossings(time, source, rising=rising)
        edges = edges[(edges > after) & (edges < time[-1] - CLOCK_PERIOD / 2)]
        later = measure.crossings(time, trunk, rising=rising)
        if edges.size == 0:
            raise measure.MeasurementError("the clock source has no edge in the measured window")
        for edge in edges:
            following = later[later > edge]
            if following.size == 0 or following[0] - edge > CLOCK_PERIOD:
                raise measure.MeasurementError("the 8 GHz trunk stops toggling")
            delays.append(following[0] - edge)
    return float(np.mean(delays))


def flip_instant(lead, new):
    """Return the data lead at which decisions turn from old to new: the middle of the gap between them.

    lead is how long before the clock crossing the data edge crossed, and new tells
    whether the decision took the data after the edge. Decisions must be old below one
    lead and new above it, with at least two of each.
    """
    lead = np.asarray(lead, dtype=float)
    new = np.asarray(new, dtype=bool)
    order = np.argsort(lead)
    lead, new = lead[order], new[order]
    flips = np.count_nonzero(new[1:] != new[:-1])
    if flips != 1 or new[0] or not new[-1]:
        raise measure.MeasurementError(f"the decisions flip {flips} times over the scanned edges, not once "
                                       "from old to new")
    boundary = int(np.argmax(new))
    if boundary < 2 or lead.size - boundary < 2:
        raise measure.MeasurementError("the decision flip lies at the end of the scanned edges")
    return float((lead[boundary - 1] + lead[boundary]) / 2)


def decision_delay(time, waves, crossings, offsets, clock):
    """Return the time from the CTLE output's data crossing to the sampler's decision, per latch.

    Each scheduled transition belongs to the first trunk crossing after its source
    crossing (the trunk lags the source by clock). The even latch decides on falling
    trunk crossings and the odd latch on rising ones, and each latch's decision is read
    DECISION_READ after its crossing, while it holds. Returns the even and odd delays.
    """
    trunk_edges = {rising: measure.crossings(time, waves["trunk"], rising=rising) for rising in (True, False)}
    input_edges = np.sort(np.concatenate([measure.crossings(time, waves["input"], rising=rising)
                                          for rising in (True, False)]))
    leads = {True: [], False: []}
    news = {True: [], False: []}
    sign = 1.0
    for index, (crossing, offset) in enumerate(zip(crossings, offsets)):
        sign = -sign if index else 1.0
        middle = crossing + offset
        nearest = input_edges[np.argmin(np.abs(input_edges - middle))] if input_edges.size else np.nan
        if not abs(nearest - middle) < DATA_EDGE:
            raise measure.MeasurementError(f"the data edge planned at {middle * 1e12:.1f} ps did not cross")
        # The source's ckp rises on every other crossing, starting with the first one
        rising = int(round((crossing - EDGE / 2) / UNIT_INTERVAL)) % 2 == 0
        candidates = trunk_edges[rising][trunk_edges[rising] > crossing]
        if candidates.size == 0 or candidates[0] - crossing - clock > UNIT_INTERVAL / 2:
            raise measure.MeasurementError(f"no trunk crossing follows the source crossing at {crossing * 1e12:.1f} ps")
        trunk = candidates[0]
        latch = "odd" if rising else "even"
        decided = measure.sample(time, waves[latch], [trunk + DECISION_READ])[0]
        leads[rising].append(trunk - nearest)
        news[rising].append(np.sign(decided) == sign)
    return flip_instant(leads[False], news[False]), flip_instant(leads[True], news[True])


def read_timing(folder):
    """Return the clock buffer's delay and the preamp's delay to the sampler's decision, averaged over the latches."""
    crossings, offsets = vernier_schedule()
    stop = crossings[-1] + 2 * UNIT_INTERVAL
    time, waves = measure.read_wrdata(pathlib.Path(folder) / "timing.txt", TIMING_PROBES)
    if time[-1] < stop * 0.999:
        raise deck.SimulationError(f"the timing run stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    clock = clock_delay(time, waves["source"], waves["trunk"], VERNIER_START)
    even, odd = decision_delay(time, waves, crossings, offsets, clock)
    return clock, even, odd


# Latency

def latency_codes():
    """Return the middle slicer's code before and after the register steps one bit."""
    return MIDDLE_CODE, MIDDLE_CODE ^ (1 << LATENCY_STEP_BIT)


def latency_deck(header, includes, supply, common_mode, level, straight_to_gmin=True):
    """Return the deck of the clock path and one whole slicer whose code changes on a clk_2g edge.

    The input holds at level. An ideal D flip-flop clocked by clk_2g stands for the
    logic's code register and steps one threshold bit, so the code changes just after a
    rising clk_2g edge as it does in training. straight_to_gmin skips plain Newton in the
    operating point.
    """
    before, after = latency_codes()
    lines = deck_header("wespa code latency", header, includes) + supplies()
    lines += ["* Give every node 1 Gohm to ground. Without it the operating point of the CMOS",
              "* stages failed once the code register's bridges were in the deck.",
              ".option rshunt=1e9"]
    if straight_to_gmin:
        lines += ["* Go straight to gmin stepping. At ss_cold plain Newton has left the CMOS 1:2 stages",
                  "* at NaN, and no stepping method recovered.",
                  ".option noopiter"]
    else:
        lines += ["* Start from plain Newton. Gmin stepping alone failed at ss_cold on the DAC of",
                  "* eight-high cells, where Newton's fallback to gmin stepping converges."]
    lines += clock_source(0.0)
    lines += ["* Clock path and trunk wires",
              "xclock ckp ckn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd 0 clockpath",
              "Cwck8p ck8p 0 {6f*cscale*wirescale}", "Cwck8n ck8n 0 {6f*cscale*wirescale}",
              "Cwck4p ck4p 0 {6f*cscale*wirescale}", "Cwck4n ck4n 0 {6f*cscale*wirescale}",
              "Cwclk2 clk2 0 {4f*cscale*wirescale}", "* Static input between the two thresholds"]
    lines += differential_drive("data", "in", common_mode, level)
    lines += ["* Static code bits"]
    for bit, value in enumerate(code_bits(before, 8)):
        if bit != LATENCY_STEP_BIT:
            lines += [f"Vthr{bit} thr{bit}_source 0 {supply if value else 0}", f"Rthr{bit} thr{bit}_source thr{bit} 1k"]
    step = LATENCY_STEP_BIT
    first, second = code_bits(before, 8)[step], code_bits(after, 8)[step]
    lines += ["* Code register, clocked by clk_2g",
              f"Vrequest request 0 PWL(0 {supply * first} {LATENCY_REQUEST:.4e} {supply * first} "
              f"{LATENCY_REQUEST + 10e-12:.4e} {supply * second})",
              "Abridge [clk2 request] [clock_digital request_digital] sense",
              f".model sense adc_bridge(in_low={supply / 2} in_high={supply / 2} rise_delay=1e-13 fall_delay=1e-13)",
              "Vlow low 0 0", "Alow [low] [low_digital] sense",
              "Aregister request_digital clock_digital low_digital low_digital code_digital code_inverse register",
              f".model register d_dff(clk_delay=2e-11 set_delay=2e-11 reset_delay=2e-11 ic={first} "
              "rise_delay=1e-12 fall_delay=1e-12)",
              "Adrive [code_digital] [code_register] drive",
              f".model drive dac_bridge(out_low=0 out_high={supply} t_rise=1e-11 t_fall=1e-11)",
              f"Rthr{step} code_register thr{step} 1k"]
    bits = " ".join(f"thr{bit}" for bit in range(8))
    outputs = " ".join(f"d{stream}" for stream in range(8))
    lines += [f"xslicer inp inn ck8p ck8n ck4p ck4n clk2 {bits} {outputs} ncml nbias vdd 0 slicer"]
    probes = ["v(clk2)", f"v(thr{step})"] + [f"v(d{stream})" for stream in range(8)]
    lines += [".control", f"tran 1p {LATENCY_STOP:.4e} 0 1p", f"wrdata latency.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LATENCY_PROBES = ["clock", "code"] + [f"d{stream}" for stream in range(8)]


def code_latency(time, waves, supply, old, new):
    """Return the time from the code bit's change to the first clk_2g capture of a whole word of new decisions.

    A word is what the first registers take on a rising clk_2g edge: the eight outputs
    at that edge. The word before the change must be all old, and every word after the
    first new one must stay new.
    """
    level = supply / 2
    changes = np.concatenate([measure.crossings(time, waves["code"], rising=rising, level=level)
                              for rising in (True, False)])
    if changes.size != 1:
        raise measure.MeasurementError(f"the code bit changes {changes.size} times, not once")
    change = float(changes[0])
    edges = measure.crossings(time, waves["clock"], rising=True, level=level)
    if edges.size < 3:
        raise measure.MeasurementError(f"clk_2g rises {edges.size} times")
    words = np.array([[measure.sample(time, waves[f"d{stream}"], [edge])[0] > level for stream in range(8)]
                      for edge in edges])
    earlier = np.nonzero(edges < change)[0]
    if earlier.size == 0 or not np.all(words[earlier[-1]] == old):
        raise measure.MeasurementError("the slicer's word before the code change is not all at the old decision")
    later = np.nonzero(edges > change)[0]
    whole = [index for index in later if np.all(words[index] == new)]
    if not whole:
        raise measure.MeasurementError("no whole word at the new decision reached the registers")
    first = whole[0]
    if first == edges.size - 1 or not np.all(words[first:] == new):
        raise measure.MeasurementError("the words after the first new one do not stay new to the end of the run")
    return float(edges[first] - change)


def read_latency(folder, supply, old, new):
    """Return the latency from the latency run."""
    time, waves = measure.read_wrdata(pathlib.Path(folder) / "latency.txt", LATENCY_PROBES)
    if time[-1] < LATENCY_STOP * 0.999:
        raise deck.SimulationError(f"the latency run stopped at {time[-1] * 1e9:.3f} ns of {LATENCY_STOP * 1e9:.3f} ns")
    return code_latency(time, waves, supply, old, new)


# Whole corner

def includes(levels=()):
    """Return the leaf files, or the signoff netlist, and the level files a deck needs."""
    return leaf_includes(LEAVES, ()) + [ROOT / "circuits" / f"{level}.sp" for level in levels]


def simulate(folder, name, text):
    """Write and run one deck, and return its output and the CPU seconds it took."""
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = deck.run_ngspice(f"{name}.sp", folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    say(f"  {name}: {used:.1f} CPU s")
    return output, used


def run_latency(folder, header, includes, supply, common_mode, level):
    """Run the latency deck, once more from plain Newton when its operating point fails, and
    return the CPU seconds of both runs."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        simulate(folder, "latency", latency_deck(header, includes, supply, common_mode, level))
    except deck.SimulationError as error:
        if not deck.operating_point_failed(folder / "latency.log"):
            raise
        say(f"  latency run found no operating point ({error}), running it again from plain Newton")
        simulate(folder, "latency", latency_deck(header, includes, supply, common_mode, level,
                                                 straight_to_gmin=False))
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


def run(folder, header, supply, corner):
    """Run every block simulation at one corner and return and write its BlockResults."""
    folder = pathlib.Path(folder)
    leaves = includes()
    cpu = {}

    say("settled PAM4 levels at the CTLE output")
    output, cpu["levels"] = simulate(folder, "levels", levels_deck(header, leaves, supply))
    common_mode, squeeze = read_levels(output)
    say(f"  common mode {common_mode:.4f} V, levels {', '.join(f'{v * 1e3:.1f}' for v in squeeze.levels)} mV, "
        f"outer eye ratio {squeeze.outer_eye_ratio:.4f}")

    say(f"threshold DAC at every code and preamp balance at {len(BALANCE_CODES)} codes")
    text = threshold_deck(header, leaves, supply, common_mode, BALANCE_CODES)
    output, cpu["thresholds"] = simulate(folder, "thresholds", text)
    dac = read_dac(output)
    balance = np.array([read_balance(folder, code) for code in BALANCE_CODES])
    mapped = threshold_map(dac, BALANCE_CODES, balance)
    worst = np.max(np.abs(balance - dac[list(BALANCE_CODES)]))
    say(f"  DAC {dac[0] * 1e3:.1f} to {dac[-1] * 1e3:.1f} mV, worst balance less DAC output {worst * 1e3:.2f} mV")

    targets = np.array([2, 0, -2]) * squeeze.outer_level / 3
    loads = nearest_codes(mapped, targets)
    say(f"front-end transfer at every CTLE code, DAC codes {', '.join(map(str, loads))} as the load")
    _, cpu["transfer"] = simulate(folder, "transfer", transfer_deck(header, leaves, supply, loads))
    frequency, transfer = read_transfer(folder)

    middle = nearest_codes(mapped, [0.0])[0]
    say(f"clock buffer delay and sampler decision instant, middle DAC code {middle}")
    text = timing_deck(header, includes(("demux12_cml", "clockpath")), supply, common_mode, middle)
    _, cpu["timing"] = simulate(folder, "timing", text)
    clock, even, odd = read_timing(folder)
    preamp_delay = (even + odd) / 2
    say(f"  clock buffer {clock * 1e12:.2f} ps, decision {even * 1e12:.2f} ps (even) and {odd * 1e12:.2f} ps (odd) "
        "after the CTLE output")

    before, after = latency_codes()
    level = (mapped[before] + mapped[after]) / 2
    say(f"code latency, middle code {before} to {after} with the input at {level * 1e3:.1f} mV")
    cpu["latency"] = run_latency(folder, header, includes(("demux12_cml", "slicer", "clockpath")), supply,
                                 common_mode, level)
    latency = read_latency(folder, supply, level > mapped[before], level > mapped[after])
    say(f"  latency {latency * 1e9:.3f} ns")

    results = BlockResults(corner=corner, source=f"schematic, block simulations in {folder.name}",
                           frequency=frequency, transfer=transfer, outer_eye_ratio=squeeze.outer_eye_ratio,
                           outer_level=squeeze.outer_level, ratio_code=RATIO_CODE, ctle_common_mode=common_mode,
                           thresholds=np.tile(mapped, (SLICERS, 1)), clock_delay=clock, preamp_delay=preamp_delay,
                           latency=latency)
    results.write(folder / "block_results.json")
    say(f"block simulations took {sum(cpu.values()):.0f} CPU s: "
        + ", ".join(f"{name} {seconds:.0f}" for name, seconds in cpu.items()))
    return results


def source_delay(results, phase):
    """Return the lane's 8 GHz source delay that samples each symbol phase seconds after its launch.

    The CTLE output must be sampled at START + n UI + phase, the sampler decides
    preamp_delay before its trunk crossing, and the trunk crosses clock_delay after the
    source's crossing, which comes EDGE / 2 after the source's delay.
    """
    return float((START + phase + results.preamp_delay - results.clock_delay - EDGE / 2) % UNIT_INTERVAL)
