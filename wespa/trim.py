"""Trim bench over mismatch seeds"""

import argparse
import ast
import csv
import dataclasses
import json
import operator
import os
import pathlib
import re
import resource
import sys

import numpy as np

from wespa import blocksim, corners, deck, measure, model, netlist
from wespa.lanedeck import clock_source, leaf_includes
from wespa.slice_table import SLICERS, THRESHOLD_CODES

ROOT = corners.ROOT
BRINGUP = ROOT / "rtl" / "bringup.sv"
REGISTERS = ROOT / "rtl" / "regs.sv"
LEAVES = ("rx_term", "ctle", "preamp", "offset_dac", "cl_pair", "ckbuf_cml", "clock_load_bias", "bias_gen")
SLICER_NAMES = ("upper", "middle", "lower")
CODE_WIDTH = 8
TOP_CODE = THRESHOLD_CODES - 1

# Mismatch seeds and cells
# Seed 63 is kept because its middle DAC falls 12 mV at the binary mid-scale carry at tt
SEEDS = tuple(range(1, 11)) + (63,)
ONE_FIN_SIGMA = 12e-3
SLICER_CELLS = ("preamp", "offset_dac", "cl_pair")
SAMPLER_PARAMETERS = {"size": 1, "holdfins": 8}

# Reset value of the logic's minimum span register
MIN_SPAN = 8

# DAC operating points
# A search that reaches a code with no decision yet has the block bounds about its
# slicer's window run, or when those are run already that code's group, for at most
# ROUNDS runs a seed.
WINDOW_MARGIN = 6
GROUP = 16
ROUNDS = 8

# Balance sweeps
BALANCE_WINDOW = 0.06
BALANCE_STEP = 2e-3

# Input ramp
RAMP_SPAN = 5e-3
RAMP_START = 0.25e-9
RAMP_TIME = 2.0e-9
RAMP_STEP = 5e-12


class TrimError(RuntimeError):
    """The search or its inputs cannot give a threshold."""


def say(message):
    """Report progress."""
    print(f"[trim] {message}", flush=True)


# Mismatch

@dataclasses.dataclass
class Draw:
    """One FinFET's threshold shift, normal x ONE_FIN_SIGMA / sqrt(fins).

    normal is draw number index, counted from 0, of numpy's default generator seeded
    with [seed, stream].
    """

    seed: int
    stream: int
    index: int
    cell: str
    copy: str
    device: str
    fins: float
    normal: float

    @property
    def sigma(self):
        return ONE_FIN_SIGMA / np.sqrt(self.fins)

    @property
    def delvtrand(self):
        return self.normal * self.sigma

    def record(self):
        return {**dataclasses.asdict(self), "sigma": self.sigma, "delvtrand": self.delvtrand}


@dataclasses.dataclass
class Cells:
    """The subcircuit names that a deck instantiates: bias generator, and per slicer DAC, preamp and sampler stage."""

    bias: str
    dac: tuple
    preamp: tuple
    sampler: tuple


NOMINAL = Cells("bias_gen", ("offset_dac",) * SLICERS, ("preamp",) * SLICERS, ("cl_pair",) * SLICERS)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, parameters):
    """Return the value of a number or a brace expression of + - * / over numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return float(parameters[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise netlist.NetlistError(f"cannot evaluate {text!r} with parameters {sorted(parameters)}")

    try:
        return value(ast.parse(text, mode="eval").body)
    except SyntaxError as error:
        raise netlist.NetlistError(f"cannot evaluate {text!r}") from error


def subcircuit(paths, name):
    """Return the logical lines of one subcircuit, from its .subckt line to its .ends."""
    for path in paths:
        lines = netlist.logical_lines(path)
        for start, line in enumerate(lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                end = next((i for i in range(start, len(lines)) if lines[i].split()[0].lower() == ".ends"), None)
                if end is None:
                    raise netlist.NetlistError(f"subcircuit {name} in {path} has no .ends")
                return lines[start:end + 1]
    raise netlist.NetlistError(f"subcircuit {name} is not defined in {', '.join(map(str, paths))}")


def fin_count(words, parameters):
    """Return a FinFET line's nfin, evaluated with the subcircuit's parameters."""
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
    if len(values) != 1:
        raise netlist.NetlistError(f"device {words[0]} gives nfin {len(values)} times")
    fins = evaluate(values[0], parameters)
    if not fins >= 1:
        raise netlist.NetlistError(f"device {words[0]} has {fins} fins")
    return fins


def mismatched(lines, copy, seed, stream, parameters=None):
    """Return a copy of a subcircuit named copy, with a delvtrand on every FinFET, and its draws.

    The draws come in device order from numpy's default generator seeded with
    [seed, stream]. nfin is evaluated with the subcircuit's default parameters,
    updated by parameters, which must be those of the instance.
    """
    words = lines[0].split()
    defaults = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[2:] if "=" in word}
    values = {key: evaluate(value, {}) for key, value in defaults.items()}
    values.update({key.lower(): value for key, value in (parameters or {}).items()})
    generator = np.random.default_rng([seed, stream])
    out = [" ".join([words[0], copy] + words[2:])]
    draws = []
    for line in lines[1:]:
        device = line.split()
        if device[0][0].lower() == "n":
            if any(word.lower().startswith("delvtrand=") for word in device):
                raise netlist.NetlistError(f"device {device[0]} of {words[1]} already has a delvtrand")
            draw = Draw(seed, stream, len(draws), words[1], copy, device[0], fin_count(device, values),
                        float(generator.standard_normal()))
            draws.append(draw)
            line = f"{line} delvtrand={draw.delvtrand:.6e}"
        out.append(line)
    if not draws:
        raise netlist.NetlistError(f"subcircuit {words[1]} has no FinFET to mismatch")
    return out, draws


def seed_cells(paths, seed):
    """Return the text of one seed's mismatched copies, their Cells and every draw.

    Stream 0 is bias_gen, and stream 1 + 3 s + c is cell c of SLICER_CELLS in slicer s
    (0 upper, 1 middle, 2 lower).
    """
    text = [f"* Mismatch seed {seed}, written by wespa/trim.py"]
    draws = []
    bias = f"bias_gen_seed{seed}"
    lines, found = mismatched(subcircuit(paths, "bias_gen"), bias, seed, 0)
    text += lines
    draws += found
    names = {cell: [] for cell in SLICER_CELLS}
    for slicer, slicer_name in enumerate(SLICER_NAMES):
        for index, cell in enumerate(SLICER_CELLS):
            copy = f"{cell}_seed{seed}_{slicer_name}"
            parameters = SAMPLER_PARAMETERS if cell == "cl_pair" else None
            lines, found = mismatched(subcircuit(paths, cell), copy, seed, 1 + 3 * slicer + index, parameters)
            text += lines
            draws += found
            names[cell].append(copy)
    cells = Cells(bias, tuple(names["offset_dac"]), tuple(names["preamp"]), tuple(names["cl_pair"]))
    return "\n".join(text) + "\n", cells, draws


# Code drivers

def code_drivers(slicer, code, supply):
    """Return one slicer's DAC code drivers, the project's static ones."""
    return blocksim.static_codes(f"thr{slicer}_", code, CODE_WIDTH, supply)


def driven_nets(drivers):
    """Return the nets that code drivers drive, in port order: the far end of each register resistor."""
    return [line.split()[2] for line in drivers if line[0] in "Rr"]


def code_alters(slicer, code, supply):
    """Return the alter commands that move one slicer's static drivers to a code."""
    commands = []
    for line in code_drivers(slicer, code, supply):
        words = line.split()
        if line[0] in "Vv":
            if len(words) != 4:
                raise TrimError(f"the code driver {words[0]} is not a static source")
            commands.append(f"alter {words[0].lower()} dc = {words[3]}")
    return commands


def dac_lines(slicer, code, supply, cells):
    """Return one slicer's code drivers and DAC."""
    drivers = code_drivers(slicer, code, supply)
    return drivers + [f"xdac{slicer} {' '.join(driven_nets(drivers))} th{slicer}p th{slicer}n ncml vdd 0 "
                      f"{cells.dac[slicer]}"]


SOLVER = ["* Go straight to gmin stepping and give every node 1 Gohm, as the threshold deck does",
          ".option noopiter", ".option rshunt=1e9"]


# DAC operating points

def dac_deck(header, includes, supply, cells, schedule):
    """Return the deck of bias_gen and the three DACs with one operating point a row of schedule.

    Row j of schedule holds the upper, middle and lower codes of operating point j.
    Each prints dac_S_CODE for slicer S.
    """
    lines = blocksim.deck_header("wespa trim DAC operating points", header, includes) + blocksim.supplies(cells.bias)
    for slicer in range(SLICERS):
        lines += [f"* {SLICER_NAMES[slicer].capitalize()} DAC"] + dac_lines(slicer, schedule[0][slicer], supply, cells)
    lines += SOLVER + [".control"]
    for codes in schedule:
        lines.append("reset")
        for slicer, code in enumerate(codes):
            lines += code_alters(slicer, code, supply)
        lines.append("op")
        for slicer, code in enumerate(codes):
            lines += [f"let output = v(th{slicer}p) - v(th{slicer}n)", f"echo \"dac_{slicer}_{code} = $&output\""]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dac(output, schedule):
    """Return {(slicer, code): DAC output} from a DAC run's printout, failing on any missing point."""
    found = deck.figures(output)
    values = {}
    for codes in schedule:
        for slicer, code in enumerate(codes):
            name = f"dac_{slicer}_{code}"
            if name not in found or not np.isfinite(found[name]):
                raise measure.MeasurementError(f"the DAC run printed no {name}")
            values[slicer, code] = found[name]
    return values


def schedule_rows(requests):
    """Return operating point rows that run every requested code of each slicer once.

    A slicer with fewer codes holds its last one in the remaining rows.
    """
    lists = [sorted(set(codes)) for codes in requests]
    if not any(lists):
        return []
    count = max(len(codes) for codes in lists)
    rows = []
    for row in range(count):
        rows.append(tuple(codes[min(row, len(codes) - 1)] if codes else 0 for codes in lists))
    return rows


# Balance sweeps

def balance_deck(header, includes, supply, common_mode, cells, rounds):
    """Return the deck of bias_gen and three DACs and preamps that sweeps each preamp's balance.

    In round r the slicers sit at the codes rounds[r]. Each preamp input sits at the
    CTLE's common mode behind the CTLE's 210 ohm, moved by its own DAC's output plus
    the swept vin. The round prints centre_R_S, the DAC output, and writes balanceR.txt.
    """
    lines = blocksim.deck_header("wespa trim balance", header, includes) + blocksim.supplies(cells.bias)
    lines += ["* Swept input, added to each slicer's own DAC output", "Vin in 0 0"]
    for slicer in range(SLICERS):
        lines += [f"* {SLICER_NAMES[slicer].capitalize()} slicer",
                  f"Vcentre{slicer} centre{slicer} 0 0",
                  f"Bin{slicer}p in{slicer}p_source 0 V = {common_mode:.6f} + (v(in) + v(centre{slicer}))/2",
                  f"Bin{slicer}n in{slicer}n_source 0 V = {common_mode:.6f} - (v(in) + v(centre{slicer}))/2",
                  f"Rin{slicer}p in{slicer}p_source in{slicer}p {{210*rscale}}",
                  f"Rin{slicer}n in{slicer}n_source in{slicer}n {{210*rscale}}"]
        lines += dac_lines(slicer, rounds[0][slicer], supply, cells)
        lines += [f"xpreamp{slicer} in{slicer}p in{slicer}n th{slicer}p th{slicer}n pre{slicer}p pre{slicer}n "
                  f"ncml vdd 0 {cells.preamp[slicer]}",
                  f"Csampler{slicer}p pre{slicer}p 0 {{1f*cscale}}", f"Csampler{slicer}n pre{slicer}n 0 {{1f*cscale}}"]
    lines += SOLVER + [".control"]
    outputs = " ".join(f"v(pre{slicer}p)-v(pre{slicer}n)" for slicer in range(SLICERS))
    for index, codes in enumerate(rounds):
        lines.append("reset")
        for slicer, code in enumerate(codes):
            lines += code_alters(slicer, code, supply)
        lines.append("op")
        for slicer in range(SLICERS):
            lines += [f"let centre = v(th{slicer}p) - v(th{slicer}n)", f"echo \"centre_{index}_{slicer} = $&centre\"",
                      f"alter vcentre{slicer} dc = $&centre"]
        lines += [f"dc vin {-BALANCE_WINDOW} {BALANCE_WINDOW} {BALANCE_STEP}", f"wrdata balance{index}.txt {outputs}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_balance(folder, output, rounds):
    """Return the DAC outputs {(slicer, code): volts} and balance points {(slicer, code): volts} of a balance run."""
    found = deck.figures(output)
    dac, balance = {}, {}
    for index, codes in enumerate(rounds):
        sweep, waves = measure.read_wrdata(pathlib.Path(folder) / f"balance{index}.txt", SLICER_NAMES)
        if np.ptp(sweep) < 2 * BALANCE_WINDOW - 1.5 * BALANCE_STEP:
            raise deck.SimulationError(f"balance sweep {index} stopped after {np.ptp(sweep) * 1e3:.1f} mV "
                                       f"of {2 * BALANCE_WINDOW * 1e3:.0f} mV")
        for slicer, code in enumerate(codes):
            name = f"centre_{index}_{slicer}"
            if name not in found or not np.isfinite(found[name]):
                raise measure.MeasurementError(f"the balance run printed no {name}")
            dac[slicer, code] = found[name]
            try:
                balance[slicer, code] = found[name] + blocksim.balance_point(sweep, waves[SLICER_NAMES[slicer]])
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"{SLICER_NAMES[slicer]} slicer at code {code}: {error}") from error
    return dac, balance


def threshold_curve(dac, balance, slicer):
    """Return one slicer's DC threshold at every code, NaN where its DAC was not run.

    It is blocksim's threshold map: the DAC output plus the balance point less the DAC
    output, interpolated in DAC output between the balanced codes. The map must rise
    with the DAC output, so that a code's threshold lies between those of any two
    codes whose DAC outputs bracket its own.
    """
    outputs = np.full(THRESHOLD_CODES, np.nan)
    for (owner, code), value in dac.items():
        if owner == slicer:
            outputs[code] = value
    codes = sorted(code for owner, code in balance if owner == slicer)
    points = np.array([balance[slicer, code] for code in codes])
    mapped = blocksim.threshold_map(outputs, np.array(codes), points)
    error = points - outputs[codes]
    if np.any(np.diff(error) <= -np.diff(outputs[codes])):
        raise TrimError(f"the {SLICER_NAMES[slicer]} slicer's threshold falls as its DAC output rises")
    return mapped


# Input ramp

def ramp_points(threshold):
    """Return the ramp's PWL points: threshold - RAMP_SPAN until RAMP_START, up to threshold + RAMP_SPAN
    over RAMP_TIME and down again over RAMP_TIME."""
    return [(0.0, threshold - RAMP_SPAN), (RAMP_START, threshold - RAMP_SPAN),
            (RAMP_START + RAMP_TIME, threshold + RAMP_SPAN), (RAMP_START + 2 * RAMP_TIME, threshold - RAMP_SPAN)]


def ramp_stop():
    return RAMP_START + 2 * RAMP_TIME + 0.1e-9


RAMP_PROBES = ["clock"] + [f"{kind}{slicer}" for slicer in range(SLICERS)
                           for kind in ("input", "even", "odd", "outp", "outn", "latchap", "latchan", "reada",
                                        "latchbp", "latchbn", "readb")]


def ramp_deck(header, includes, supply, common_mode, cells, codes, thresholds):
    """Return the deck that ramps each slicer's input through its threshold, sampled by its first coupled stage.

    The 8 GHz clock reaches the samplers through the clock receiver from the lane's
    source. Each preamp input is driven as the CTLE drives it, behind 210 ohm.
    """
    lines = blocksim.deck_header("wespa trim input ramp", header, includes) + blocksim.supplies(cells.bias)
    lines += ["* 8 GHz clock through the clock receiver and its trunk wires",
              "xloadbias nbias pload vdd 0 clock_load_bias"] + clock_source(0.0)
    lines += ["xckbuf ckp ckn ck8p ck8n nbias pload vdd 0 ckbuf_cml",
              "Cwck8p ck8p 0 {6f*cscale*wirescale}", "Cwck8n ck8n 0 {6f*cscale*wirescale}"]
    size = " ".join(f"{key}={value}" for key, value in SAMPLER_PARAMETERS.items())
    for slicer in range(SLICERS):
        lines += [f"* {SLICER_NAMES[slicer].capitalize()} slicer: ramp, DAC, preamp and the sampler's first stage"]
        lines += blocksim.differential_drive(f"in{slicer}", f"in{slicer}", common_mode, ramp_points(thresholds[slicer]))
        lines += dac_lines(slicer, codes[slicer], supply, cells)
        lines += [f"xpreamp{slicer} in{slicer}p in{slicer}n th{slicer}p th{slicer}n pre{slicer}p pre{slicer}n "
                  f"ncml vdd 0 {cells.preamp[slicer]}",
                  f"xfirst{slicer} pre{slicer}p pre{slicer}n pre{slicer}p pre{slicer}n even{slicer}p even{slicer}n "
                  f"odd{slicer}p odd{slicer}n ck8p ck8n ncml vdd 0 {cells.sampler[slicer]} {size}"]
    probes = ["v(ck8p)-v(ck8n)"]
    for slicer in range(SLICERS):
        inner = [f"v(xfirst{slicer}.{node})" for node in ("latchap", "latchan", "reada", "latchbp", "latchbn", "readb")]
        probes += [f"v(in{slicer}p)-v(in{slicer}n)", f"v(even{slicer}p)-v(even{slicer}n)",
                   f"v(odd{slicer}p)-v(odd{slicer}n)", f"v(pre{slicer}p)", f"v(pre{slicer}n)"] + inner
    lines += SOLVER
    lines += [".control", f"tran 1p {ramp_stop():.4e} 0 {RAMP_STEP:.0e}", f"wrdata ramp.txt {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_flips(time, clock, decided, signal, start, stop):
    """Return the input at which each latch of a coupled stage decides 0 below and 1 above: even, then odd.

    Only clock crossings from start to stop count. The even latch (A) holds after
    each falling crossing of the clock and the odd latch (B) after each rising one. A
    decision is the sign of its output DECISION_READ after the crossing, and its input
    is the ramp at the crossing.
    """
    flips = []
    for latch, rising in (("even", False), ("odd", True)):
        edges = measure.crossings(time, clock, rising=rising)
        edges = edges[(edges > start) & (edges < stop) & (edges + blocksim.DECISION_READ < time[-1])]
        if edges.size < 4:
            raise measure.MeasurementError(f"the clock crosses {edges.size} times in the ramp")
        new = measure.sample(time, decided[latch], edges + blocksim.DECISION_READ) > 0
        inputs = measure.sample(time, signal, edges)
        try:
            flips.append(blocksim.flip_instant(inputs, new))
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{latch} latch: {error}") from error
    return np.array(flips)


def read_ramp(folder):
    """Return each slicer's flip inputs [slicer, up or down, even or odd], preamp output common mode and read pair Vds.

    The common mode and Vds are those of the operating point, at the run's first
    point, where the clock stands still: Vds is the smaller of the reading latch's
    two read devices.
    """
    time, waves = measure.read_wrdata(pathlib.Path(folder) / "ramp.txt", RAMP_PROBES)
    if time[-1] < ramp_stop() * 0.999:
        raise deck.SimulationError(f"the ramp run stopped at {time[-1] * 1e9:.3f} ns of {ramp_stop() * 1e9:.3f} ns")
    flips, common_modes, read_vds = [], [], []
    reading = "a" if waves["clock"][0] > 0 else "b"
    for slicer in range(SLICERS):
        decided = {"even": waves[f"even{slicer}"], "odd": waves[f"odd{slicer}"]}
        turn = RAMP_START + RAMP_TIME
        flips.append([latch_flips(time, waves["clock"], decided, waves[f"input{slicer}"], RAMP_START, turn),
                      latch_flips(time, waves["clock"], decided, waves[f"input{slicer}"], turn, np.inf)])
        common_modes.append((waves[f"outp{slicer}"][0] + waves[f"outn{slicer}"][0]) / 2)
        drains = min(waves[f"latch{reading}p{slicer}"][0], waves[f"latch{reading}n{slicer}"][0])
        read_vds.append(drains - waves[f"read{reading}{slicer}"][0])
    return np.array(flips), np.array(common_modes), np.array(read_vds)


# Eyes and the logic's search

def eye_edges(samples, symbols):
    """Return each slicer's eye, upper slicer first, as the lowest sample of the level above and the
    highest of the level below."""
    samples = np.asarray(samples, dtype=float)
    symbols = np.asarray(symbols)
    if samples.shape != symbols.shape:
        raise measure.MeasurementError("samples and symbols differ in length")
    upper, lower = [], []
    for level in (3, 2, 1):
        above, below = samples[symbols == level], samples[symbols == level - 1]
        if above.size == 0 or below.size == 0:
            raise measure.MeasurementError(f"level {level} or {level - 1} was never sent")
        upper.append(above.min())
        lower.append(below.max())
    upper, lower = np.array(upper), np.array(lower)
    if np.any(upper <= lower):
        raise measure.MeasurementError(f"an eye is closed: upper edges {upper}, lower edges {lower}")
    return upper, lower


def threshold_errors(thresholds, upper, lower):
    """Return each threshold's signed distance from the centre of the eye between upper and lower."""
    if not upper > lower:
        raise TrimError(f"the eye's upper level {upper} does not lie above its lower level {lower}")
    return np.asarray(thresholds, dtype=float) - (upper + lower) / 2


def error_free(thresholds, upper, lower):
    """Return whether both levels of an eye lie on their own sides of every latch's threshold."""
    thresholds = np.asarray(thresholds, dtype=float)
    return bool(np.all((thresholds > lower) & (thresholds < upper)))


@dataclasses.dataclass
class Search:
    """What threshold_search.sv leaves: the code, the window's edges and span, the flags and the dwells.

    A search with no clean code leaves both edges at 0, as the logic's edge register
    reads. visited holds every dwell's code in the logic's order, so a confirmed error
    appears twice.
    """

    code: int
    low: int
    high: int
    span: int
    no_clean: bool
    railed: bool
    narrow: bool
    visited: list


def search(clean, start, full_range, min_span=MIN_SPAN):
    """Run the logic's threshold search on a slicer whose error-free codes clean(code) tells.

    A middle search (full_range false) dwells at start. When it is clean the search
    steps up until an error or code 255, then down from start - 1 until an error or
    code 0, and the window is that run. When start errs the search scans codes 0 to
    255 as an outer search does, keeping the widest run of clean codes and the lowest
    of equal runs. An error that would end an open run, or at start, is taken from a
    second dwell at the same code. The code is the window's midpoint rounded down, or
    start when no code is clean.
    """
    visited = []

    # Dwell at a code, and once more on an error when confirm is set
    def dwell(code, confirm):
        visited.append(code)
        if clean(code):
            return True
        if not confirm:
            return False
        visited.append(code)
        return clean(code)

    window = None
    if not full_range and dwell(start, confirm=True):
        # Step up from the start code, then down from below it
        high = start
        while high < TOP_CODE and dwell(high + 1, confirm=True):
            high += 1
        low = start
        while low > 0 and dwell(low - 1, confirm=True):
            low -= 1
        window = (low, high)
    else:
        # Scan the whole range and keep the widest run
        opened = None
        for code in range(THRESHOLD_CODES):
            if dwell(code, confirm=opened is not None):
                opened = code if opened is None else opened
                closed = code if code == TOP_CODE else None
            else:
                closed = None if opened is None else code - 1
            if closed is not None:
                if window is None or closed - opened > window[1] - window[0]:
                    window = (opened, closed)
                opened = None

    if window is None:
        return Search(code=start, low=0, high=0, span=0, no_clean=True, railed=False, narrow=False, visited=visited)
    low, high = window
    return Search(code=(low + high) // 2, low=low, high=high, span=high - low, no_clean=False,
                  railed=low == 0 or high == TOP_CODE, narrow=high - low < min_span, visited=visited)


def reset_codes(path=BRINGUP):
    """Return the bring-up's reset threshold codes (upper, middle, lower) from its RTL parameters."""
    text = pathlib.Path(path).read_text()
    codes = []
    for name in ("RESET_UPPER", "RESET_MIDDLE", "RESET_LOWER"):
        match = re.search(rf"\b{name}\s*=\s*8'd(\d+)", text)
        if match is None:
            raise TrimError(f"{path} sets no {name}")
        codes.append(int(match.group(1)))
    return tuple(codes)


def reset_min_span(path=REGISTERS):
    """Return the minimum span register's reset value from the RTL."""
    match = re.search(r"\bmin_span\s*<=\s*8'd(\d+)\s*;", pathlib.Path(path).read_text())
    if match is None:
        raise TrimError(f"{path} resets no min_span")
    return int(match.group(1))


def bring_up(clean, resets, min_span=MIN_SPAN):
    """Run the searches in the bring-up's order and return them upper, middle, lower.

    The middle slicer searches from its reset code, taken as the code at which lock
    came, and each outer slicer over its whole range. An outer search's start code is
    the one it returns to when no code is clean.
    """
    middle = search(lambda code: clean(1, code), resets[1], False, min_span)
    upper = search(lambda code: clean(0, code), resets[0], True, min_span)
    lower = search(lambda code: clean(2, code), resets[2], True, min_span)
    return upper, middle, lower


def ends_in_fail(searches):
    """Return whether the bring-up ends in fail after these searches: any slicer with a flag."""
    return any(found.no_clean or found.railed or found.narrow for found in searches)


class Unmeasured(Exception):
    """The search reached a code whose decision no operating point gives yet."""

    def __init__(self, slicer, code):
        super().__init__(f"{SLICER_NAMES[slicer]} slicer at code {code}")
        self.slicer = slicer
        self.code = code


def blocks(code):
    """Return the aligned blocks of 2, 4, ... 256 codes that hold a code, as (first, last) codes.

    The codes of a block share every bit above its low ones, so its first code has the
    lowest DAC output and its last code the highest: setting a bit only adds its cell's
    current.
    """
    return [(code - code % 2**bits, code - code % 2**bits + 2**bits - 1) for bits in range(1, CODE_WIDTH + 1)]


def aligned_cover(start, stop):
    """Return the fewest aligned blocks that cover codes start to stop, as (first, last) codes."""
    cover = []
    while start <= stop:
        size = 1
        while start % (2 * size) == 0 and start + 2 * size - 1 <= stop:
            size *= 2
        cover.append((start, start + size - 1))
        start += size
    return cover


def decider(curves, offsets, upper, lower):
    """Return clean(slicer, code) on the effective thresholds: the curve plus each of a slicer's offsets.

    offsets[slicer] holds each latch's offset on the way up and on the way down, and a
    code is clean when the eye holds every one of them.

    A code whose DAC was not run errs when a block that holds it (see blocks) has its
    first code run and above the eye's upper level, or its last code run and below the
    lower level. Any other code without a run raises Unmeasured.
    """
    def clean(slicer, code):
        curve = curves[slicer]
        if np.isfinite(curve[code]):
            return error_free(curve[code] + np.ravel(offsets[slicer]), upper[slicer], lower[slicer])
        for first, last in blocks(code):
            if np.isfinite(curve[first]) and curve[first] + offsets[slicer].max() > upper[slicer]:
                return False
            if np.isfinite(curve[last]) and curve[last] + offsets[slicer].min() < lower[slicer]:
                return False
        raise Unmeasured(slicer, code)
    return clean


BLOCK_TOLERANCE = 20e-6


def check_blocks(dac):
    """Raise unless every run code lies between the first and last codes of its blocks, where those were run."""
    for (slicer, code), value in dac.items():
        for first, last in blocks(code):
            if (slicer, first) in dac and value < dac[slicer, first] - BLOCK_TOLERANCE:
                raise TrimError(f"{SLICER_NAMES[slicer]} DAC: code {code} lies below code {first}, "
                                "so the block bound fails")
            if (slicer, last) in dac and value > dac[slicer, last] + BLOCK_TOLERANCE:
                raise TrimError(f"{SLICER_NAMES[slicer]} DAC: code {code} lies above code {last}, "
                                "so the block bound fails")


def window_codes(estimate, upper, lower, lsb, margin=WINDOW_MARGIN):
    """Return the codes whose estimated threshold lies within margin LSB of the eye."""
    inside = np.nonzero((estimate > lower - margin * lsb) & (estimate < upper + margin * lsb))[0]
    if inside.size == 0:
        raise TrimError("no code's estimated threshold lies in the eye")
    return list(range(int(inside.min()), int(inside.max()) + 1))


def bound_codes(window):
    """Return the codes that bound the blocks between a window and each rail.

    They are the last code of each block from code 0 to the window and the first code
    of each block from the window to code 255.
    """
    below = [last for _, last in aligned_cover(0, window[0] - 1)]
    above = [first for first, _ in aligned_cover(window[-1] + 1, TOP_CODE)]
    return below + above


def dnl(dac, low, high, lsb):
    """Return the largest step error in LSB between codes low and high of a DAC's outputs."""
    steps = np.diff(np.asarray(dac, dtype=float)[low:high + 1])
    if steps.size == 0:
        return 0.0
    if not np.all(np.isfinite(steps)):
        raise TrimError(f"the DAC was not run at every code from {low} to {high}")
    return float(np.max(np.abs(steps / lsb - 1)))


# Runs

def simulate(folder, name, text, cost):
    """Run one deck through blocksim and add its CPU seconds to cost under name."""
    output, used = blocksim.simulate(folder, name, text)
    cost[name] = cost.get(name, 0.0) + used
    return output


def front_end(folder, header, leaves, supply, cost):
    """Return the CTLE's common mode, the DAC's nominal line and the model's eye at its chosen code and phase."""
    say("front end: settled levels, nominal DAC ends, transfer and the model's eye")
    output = simulate(folder, "levels", blocksim.levels_deck(header, leaves, supply), cost)
    common_mode, squeeze = blocksim.read_levels(output)
    schedule = [(0,) * SLICERS, (TOP_CODE,) * SLICERS]
    ends = read_dac(simulate(folder, "nominal", dac_deck(header, leaves, supply, NOMINAL, schedule), cost), schedule)
    line = np.linspace(ends[1, 0], ends[1, TOP_CODE], THRESHOLD_CODES)
    loads = blocksim.nearest_codes(line, np.array([2, 0, -2]) * squeeze.outer_level / 3)
    simulate(folder, "transfer", blocksim.transfer_deck(header, leaves, supply, loads), cost)
    frequency, transfer = blocksim.read_transfer(folder)
    link = model.Model.front_end(frequency, transfer, squeeze.outer_eye_ratio, squeeze.outer_level)
    choice = link.choose()
    upper, lower = eye_edges(link.samples(choice.code, choice.phase)[0], model.SYMBOLS)
    say(f"  common mode {common_mode:.4f} V, CTLE code {choice.code} at {choice.phase * 1e12:.1f} ps, eyes "
        + ", ".join(f"{low * 1e3:.1f} to {high * 1e3:.1f} mV" for high, low in zip(upper, lower)))
    return common_mode, line, choice, upper, lower


@dataclasses.dataclass
class SeedResult:
    seed: int
    searches: tuple
    curves: np.ndarray
    dac: np.ndarray
    preamp_offsets: np.ndarray
    ramp_codes: list
    sampler_offsets: np.ndarray
    common_modes: np.ndarray
    read_vds: np.ndarray
    operating_points: int


def run_dac(folder, name, header, includes, supply, cells, requests, dac, cost):
    """Run the requested codes that have no operating point yet, add them to dac and return the count run."""
    missing = [[code for code in codes if (slicer, code) not in dac] for slicer, codes in enumerate(requests)]
    schedule = schedule_rows(missing)
    if not schedule:
        return 0
    dac.update(read_dac(simulate(folder, name, dac_deck(header, includes, supply, cells, schedule), cost), schedule))
    check_blocks(dac)
    return len(schedule)


def run_seed(folder, header, leaves, supply, common_mode, line, upper, lower, seed, resets, min_span, cost):
    """Run one mismatch seed: balance, DAC operating points, ramp and the logic's search."""
    folder = pathlib.Path(folder) / f"seed{seed}"
    corners.prepare_run_folder(folder)
    paths = [pathlib.Path(path) for path in leaves]
    text, cells, draws = seed_cells(paths, seed)
    (folder / "mismatch.sp").write_text(text)
    (folder / "mismatch.json").write_text(json.dumps([draw.record() for draw in draws], indent=1) + "\n")
    includes = list(leaves) + [folder / "mismatch.sp"]
    centres = (upper + lower) / 2

    # Sweep the balance at both ends and near each eye centre
    nominal = blocksim.nearest_codes(line, centres)
    rounds = [(0,) * SLICERS, (TOP_CODE,) * SLICERS, tuple(nominal)]
    output = simulate(folder, "balance", balance_deck(header, includes, supply, common_mode, cells, rounds), cost)
    dac, balance = read_balance(folder, output, rounds)
    preamp_offsets = np.array([balance[slicer, nominal[slicer]] - dac[slicer, nominal[slicer]]
                               for slicer in range(SLICERS)])

    # Run the DAC about each predicted window, and at the block bounds of the outer slicers,
    # whose searches scan the whole range
    windows = []
    for slicer in range(SLICERS):
        ends = np.linspace(dac[slicer, 0], dac[slicer, TOP_CODE], THRESHOLD_CODES)
        lsb = (dac[slicer, TOP_CODE] - dac[slicer, 0]) / TOP_CODE
        windows.append(window_codes(ends + preamp_offsets[slicer], upper[slicer], lower[slicer], lsb))
    bounded = {0, 2}
    requests = [window + (bound_codes(window) if slicer in bounded else []) for slicer, window in enumerate(windows)]
    operating_points = run_dac(folder, "dac", header, includes, supply, cells, requests, dac, cost)
    curves = np.array([threshold_curve(dac, balance, slicer) for slicer in range(SLICERS)])

    # Ramp each slicer at the code nearest its eye centre
    ramp_codes = [int(np.nanargmin(np.abs(curves[slicer] - centres[slicer]))) for slicer in range(SLICERS)]
    dc = np.array([curves[slicer, code] for slicer, code in enumerate(ramp_codes)])
    simulate(folder, "ramp", ramp_deck(header, includes, supply, common_mode, cells, ramp_codes, dc), cost)
    flips, common_modes, read_vds = read_ramp(folder)
    sampler_offsets = flips - dc[:, None, None]

    # Search, running any code reached without a decision
    for round_number in range(ROUNDS):
        try:
            searches = bring_up(decider(curves, sampler_offsets, upper, lower), resets, min_span)
            break
        except Unmeasured as missing:
            name = SLICER_NAMES[missing.slicer]
            requests = [[] for _ in range(SLICERS)]
            if missing.slicer in bounded:
                say(f"  seed {seed}: the {name} search reached code {missing.code}, whose group is run now")
                first = missing.code - missing.code % GROUP
                requests[missing.slicer] = list(range(first, first + GROUP))
            else:
                say(f"  seed {seed}: the {name} search reached code {missing.code}, so its block bounds are run now")
                requests[missing.slicer] = bound_codes(windows[missing.slicer])
                bounded.add(missing.slicer)
            operating_points += run_dac(folder, f"dac{round_number + 1}", header, includes, supply, cells, requests,
                                        dac, cost)
            curves = np.array([threshold_curve(dac, balance, slicer) for slicer in range(SLICERS)])
    else:
        raise TrimError(f"seed {seed}: the search still reached unrun codes after {ROUNDS} rounds")

    # Run the codes left and those beside each edge
    requests = [[found.code] + ([] if found.no_clean else [max(found.low - 1, 0), min(found.high + 1, TOP_CODE)])
                for found in searches]
    operating_points += run_dac(folder, "dac_left", header, includes, supply, cells, requests, dac, cost)
    curves = np.array([threshold_curve(dac, balance, slicer) for slicer in range(SLICERS)])

    outputs = np.full((SLICERS, THRESHOLD_CODES), np.nan)
    for (slicer, code), value in dac.items():
        outputs[slicer, code] = value
    return SeedResult(seed, searches, curves, outputs, preamp_offsets, ramp_codes, sampler_offsets, common_modes,
                      read_vds, operating_points)


def seed_rows(result, upper, lower):
    """Return the table rows of one seed, a row a slicer."""
    rows = []
    for slicer, found in enumerate(result.searches):
        dac = result.dac[slicer]
        lsb = (dac[TOP_CODE] - dac[0]) / TOP_CODE
        sampler = result.sampler_offsets[slicer].mean(axis=0)
        hysteresis = result.sampler_offsets[slicer, 0] - result.sampler_offsets[slicer, 1]
        thresholds = result.curves[slicer, found.code] + sampler
        errors = threshold_errors(thresholds, upper[slicer], lower[slicer])
        worst = errors[np.argmax(np.abs(errors))]
        rows.append({
            "seed": result.seed, "slicer": SLICER_NAMES[slicer], "code": found.code,
            "low_code": found.low, "high_code": found.high, "span": found.span, "no_clean": int(found.no_clean),
            "railed": int(found.railed), "narrow": int(found.narrow), "dwells": len(found.visited),
            "bring_up_fail": int(ends_in_fail(result.searches)),
            "eye_lower_mv": lower[slicer] * 1e3, "eye_upper_mv": upper[slicer] * 1e3,
            "centre_mv": (upper[slicer] + lower[slicer]) / 2 * 1e3,
            "threshold_even_mv": thresholds[0] * 1e3, "threshold_odd_mv": thresholds[1] * 1e3,
            "error_mv": worst * 1e3,
            "preamp_offset_mv": result.preamp_offsets[slicer] * 1e3,
            "sampler_offset_even_mv": sampler[0] * 1e3, "sampler_offset_odd_mv": sampler[1] * 1e3,
            "sampler_hysteresis_even_mv": hysteresis[0] * 1e3, "sampler_hysteresis_odd_mv": hysteresis[1] * 1e3,
            "ramp_code": result.ramp_codes[slicer],
            "dac_span_mv": (dac[TOP_CODE] - dac[0]) * 1e3, "dac_lsb_mv": lsb * 1e3,
            "dac_dnl_lsb": float("nan") if found.no_clean else dnl(dac, max(found.low - 1, 0),
                                                                   min(found.high + 1, TOP_CODE), lsb),
            "preamp_cm_v": result.common_modes[slicer], "read_vds_v": result.read_vds[slicer],
            "operating_points": result.operating_points,
        })
    return rows


def write_table(path, rows):
    """Write the per-seed table as CSV."""
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})


def figures(rows, choice, upper, lower):
    """Return the bench's figures as (name, value) pairs."""
    errors = np.array([abs(row["error_mv"]) for row in rows])
    worst = rows[int(np.argmax(errors))]
    offsets = np.array([row["preamp_offset_mv"] for row in rows])
    sampler = np.array([[row["sampler_offset_even_mv"], row["sampler_offset_odd_mv"]] for row in rows]).ravel()
    dnls = np.array([row["dac_dnl_lsb"] for row in rows])
    out = [("threshold_error_mv", errors.max())]
    for name in SLICER_NAMES:
        out.append((f"threshold_error_{name}_mv", max(abs(row["error_mv"]) for row in rows if row["slicer"] == name)))
    out += [("worst_slicer", SLICER_NAMES.index(worst["slicer"])), ("worst_seed", worst["seed"]),
            ("dac_span_mv", min(row["dac_span_mv"] for row in rows)),
            ("dac_lsb_mv", max(row["dac_lsb_mv"] for row in rows)),
            ("dac_dnl_lsb", np.nanmax(dnls) if np.any(np.isfinite(dnls)) else float("nan")),
            ("preamp_cm_v", min(row["preamp_cm_v"] for row in rows)),
            ("read_vds_v", min(row["read_vds_v"] for row in rows)),
            ("preamp_offset_sigma_mv", offsets.std(ddof=1)), ("preamp_offset_mean_mv", offsets.mean()),
            ("sampler_offset_sigma_mv", sampler.std(ddof=1)),
            ("sampler_hysteresis_mv", max(max(row["sampler_hysteresis_even_mv"], row["sampler_hysteresis_odd_mv"])
                                          for row in rows)),
            ("no_clean_searches", sum(row["no_clean"] for row in rows)),
            ("railed_searches", sum(row["railed"] for row in rows)),
            ("narrow_searches", sum(row["narrow"] for row in rows)),
            ("failed_bring_ups", len({row["seed"] for row in rows if row["bring_up_fail"]})),
            ("ctle_code", choice.code), ("phase_ps", choice.phase * 1e12)]
    for name, high, low in zip(SLICER_NAMES, upper, lower):
        out.append((f"eye_{name}_mv", (high - low) * 1e3))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the trim bench over mismatch seeds at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder when $SIGNOFF_DIR is not set")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="mismatch seeds, 1 to 10 and 63 by default")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder
                          or ROOT / "build" / "runs" / f"trim-{args.corner}").resolve()
    corners.prepare_run_folder(folder)
    header = os.environ.get("SIGNOFF_HEADER") or corners.prepare_run_folder(folder, args.corner)
    supply = float(os.environ.get("SIGNOFF_VDD") or corners.corners()[args.corner]["vdd"])
    leaves = leaf_includes(LEAVES, ())
    resets = reset_codes()
    min_span = reset_min_span()
    say(f"corner {args.corner}, folder {folder}, seeds {', '.join(map(str, args.seeds))}")
    cost = {}

    common_mode, line, choice, upper, lower = front_end(folder, header, leaves, supply, cost)
    rows = []
    for seed in args.seeds:
        say(f"seed {seed}")
        result = run_seed(folder, header, leaves, supply, common_mode, line, upper, lower, seed, resets, min_span,
                          cost)
        rows += seed_rows(result, upper, lower)
        for row in rows[-SLICERS:]:
            flags = [name for name in ("no_clean", "railed", "narrow") if row[name]]
            say(f"  {row['slicer']}: code {row['code']}, window {row['low_code']} to {row['high_code']} "
                f"(span {row['span']}{', ' + ', '.join(flags) if flags else ''}), error "
                f"{row['error_mv']:+.2f} mV, preamp offset {row['preamp_offset_mv']:+.1f} mV, sampler "
                f"{row['sampler_offset_even_mv']:+.2f} and {row['sampler_offset_odd_mv']:+.2f} mV")
    write_table(folder / "trim.csv", rows)
    say(f"wrote {folder / 'trim.csv'}; CPU s by deck: "
        + ", ".join(f"{name} {seconds:.0f}" for name, seconds in sorted(cost.items())))

    for name, value in figures(rows, choice, upper, lower):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"operating_points = {sum(row['operating_points'] for row in rows) // SLICERS}")
    print(f"seeds = {len(args.seeds)}")
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_seconds = {used:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, measure.MeasurementError, model.ModelError, netlist.NetlistError,
            TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
