"""Clock bench: the 4 GHz clock against the centre of the 1:2 data"""

import argparse
import collections
import dataclasses
import os
import pathlib
import re
import resource
import sys

import numpy as np
from scipy import optimize

from wespa import corners, deck, measure, netlist, pam4
from wespa.lane import handoff_margins
from wespa.lanedeck import CLOCK_PERIOD, EDGE, UNIT_INTERVAL, clock_source

ROOT = corners.ROOT
BIT = 2 * UNIT_INTERVAL
PERIOD = 2 * BIT
LEVELS = ("demux12_cml",)

# Slicer a is measured, and b and c feed the copies of its 4 GHz stages
MEASURED = "a"
COPIED = ("b", "c")
SLICERS = (MEASURED,) + COPIED
PATTERN_OFFSETS = {"a": 0, "b": 42, "c": 85}

# Data as the preamp drives it, through its load resistor
DATA_SOURCE = "2.67k"
DATA_DROP = 0.12
DATA_SWING = 0.1
DATA_EDGE = 20e-12
DATA_PLACE = 40e-12

# Bench clocks, with their source's levels as fractions of VDD
# Each is a copy of the chain's last stage and the replica at a third of their size,
# driving a third of the trunk's load.
BENCH_HIGH = 1.0
BENCH_LOW = 0.55
BENCH_SCALE = 3
BENCH_SOURCE = "7.875k"

# Vernier of the bench clocks
# The calibration sweeps 8 ps a period over 38 ps of lead to find the flip coarsely, and
# the measurement then steps 1 ps a period over 10 ps about it. The second bench clock lags
# the first by a quarter of the calibration's step and by half the measurement's, so that
# the leads of both clocks and both edges interleave. The calibration's start puts the flip
# found at tt near the middle of its sweep.
VERNIER_STEP = 1e-12
VERNIER_HOLD = 1
VERNIER_PERIODS = 10
CALIBRATION_START = 117e-12
CALIBRATION_STEP = 8e-12
CALIBRATION_HOLD = 1
CALIBRATION_PERIODS = 4
CALIBRATION_AFTER = 0.3e-9
EARLIEST_START = 100e-12

# Bound both transients' time step at 2 ps
# Against 1 ps on the same vernier at tt, the centre error moved by 0.03 ps and no edge or
# flip by more than 0.06 ps, and the transient took a third less CPU time.
MAXIMUM_STEP = 2e-12

# Settling and reading
# The trunk settles by its third edge, at 0.47 ns. The shortest measurement, 3.02 ns long,
# holds four rising clk_2g edges after WORDS_AFTER, and the first word before 1 ns can
# still be wrong.
DECISIONS_AFTER = 0.34e-9
EDGES_AFTER = 0.5e-9
WORDS_AFTER = 1.0e-9
LEAST_WORDS = 4
READ_FRACTION = 0.6
STOP_FRACTION = 0.65
LEADS_EACH_SIDE = 3
FLIP_RESOLUTION = 2e-12
BENCH_SWING_TOLERANCE = 0.05
BENCH_EDGE_TOLERANCE = 2e-12

Instance = collections.namedtuple("Instance", "name nets cell params")


class BenchError(RuntimeError):
    """The bench cannot build its deck or measure a figure."""


@dataclasses.dataclass
class Vernier:
    """Bench clocks that hold their phase for a few periods and then step it each period.

    start is the first rising crossing of the first clock's source, step the phase added
    each period after hold periods, periods the number of stepped periods, and stagger the
    second clock's lag behind the first.
    """

    start: float = EARLIEST_START
    step: float = VERNIER_STEP
    hold: int = VERNIER_HOLD
    periods: int = VERNIER_PERIODS
    stagger: float = VERNIER_STEP / 2

    def rising(self):
        """Return the first source's rising crossings."""
        k = np.arange(self.hold + self.periods + 1)
        return self.start + k * PERIOD + self.step * np.maximum(0, k - self.hold)

    def stop(self):
        """Return the end of the run, once the stage outputs after the last rising crossing are read."""
        return float(self.rising()[-1]) + STOP_FRACTION * PERIOD

    def middle(self):
        """Return the edge offset that the stepped crossings of both clocks centre on, less the first one's."""
        return (self.step * self.periods + self.stagger) / 2


@dataclasses.dataclass
class Flip:
    """Where a stage's decision turns from the old bit to the new one, as data lead."""

    old: float
    new: float
    count_old: int
    count_new: int

    def clean(self):
        return self.old < self.new

    def middle(self):
        return (self.old + self.new) / 2

    def takes_new(self):
        """Return the least lead at which every decision took the new bit."""
        return self.middle() if self.clean() else self.old

    def keeps_old(self):
        """Return the greatest lead at which every decision kept the old bit."""
        return self.middle() if self.clean() else self.new


@dataclasses.dataclass
class Window:
    """An error-free span of clock phase after the rising 8 GHz edge that starts a bit."""

    low: float
    high: float

    def width(self):
        return self.high - self.low

    def centre(self):
        return (self.low + self.high) / 2


def say(message):
    """Report progress."""
    print(f"[clock bench] {message}", flush=True)


# Netlist

def subcircuit(path, name):
    """Return the ports of one subcircuit, its instances and its other element lines."""
    ports, instances, others, inside = None, [], [], False
    for line in netlist.logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            if inside:
                return ports, instances, others
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            instances.append(Instance(words[0], plain[:-1], plain[-1], [w for w in words[1:] if "=" in w]))
        elif inside and not keyword.startswith("."):
            others.append(words)
    raise BenchError(f"{path} holds no complete subcircuit {name}")


def instance_line(name, nets, cell, params=()):
    return " ".join([name] + list(nets) + [cell] + list(params))


def renamed(nets, mapping, prefix):
    """Return nets through a mapping, prefixing every net that it does not hold."""
    return [mapping.get(net, f"{prefix}_{net}") for net in nets]


def port_nets(cell_ports, instance):
    """Return the nets of an instance by port name."""
    if len(instance.nets) != len(cell_ports):
        raise BenchError(f"{instance.name} has {len(instance.nets)} nets, {instance.cell} has {len(cell_ports)} ports")
    return dict(zip(cell_ports, instance.nets))


def includes():
    """Return the leaf cells, from the signoff netlist when there is one, then the levels the deck instantiates.

    Standalone, every leaf file in circuits/ is included, so a leaf added to the clock
    path needs no change here.
    """
    levels = [ROOT / "circuits" / f"{level}.sp" for level in LEVELS]
    signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
    if signoff_netlist:
        return [pathlib.Path(signoff_netlist)] + levels
    skipped = set(levels) | {ROOT / "circuits" / f"{level}.sp" for level in ("clockpath", "slicer", "wespa_rx")}
    return [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path not in skipped] + levels


@dataclasses.dataclass
class Netlist:
    """The parts of the slice's netlist that the bench copies."""

    bias: Instance
    wires: list
    slicer: list
    top_slicer: dict
    path: list
    path_others: list
    path_map: dict
    cells: dict

    def cell_ports(self, cell):
        if cell not in self.cells:
            raise BenchError(f"subcircuit {cell} is not defined")
        return self.cells[cell].ports

    def path_net(self, net):
        """Return a clockpath net as the deck names it."""
        return self.path_map.get(net, f"clock_{net}")

    def path_lines(self):
        """Return clockpath's instance and element lines on the deck's nets."""
        lines = [instance_line(f"xclock_{item.name[1:]}", [self.path_net(net) for net in item.nets], item.cell,
                               item.params) for item in self.path]
        for words in self.path_others:
            if words[0][0].upper() not in "RC" or len(words) != 4:
                raise BenchError(f"clockpath holds {words[0]}, which the bench cannot copy")
            lines.append(" ".join([f"{words[0]}_clock", self.path_net(words[1]), self.path_net(words[2]), words[3]]))
        return lines

    def driving(self, nets):
        """Return the clockpath instance whose outp and outn are the given nets."""
        for item in self.path:
            ports = port_nets(self.cell_ports(item.cell), item)
            if (ports.get("outp"), ports.get("outn")) == tuple(nets):
                return item
        raise BenchError(f"nothing in clockpath drives {nets[0]} and {nets[1]}")

    def trunk_driver(self):
        """Return the trunk's replica and the chain stage that drives it."""
        replicas = [item for item in self.path if item.cell == "cq_replica"]
        if len(replicas) != 1:
            raise BenchError(f"clockpath holds {len(replicas)} cq_replica instances, not one")
        ports = port_nets(self.cell_ports("cq_replica"), replicas[0])
        return self.driving((ports["inp"], ports["inn"])), replicas[0]

    def bench_wire(self):
        """Return a third of the trunk's wire load."""
        trunk = [words[3] for words in self.wires if words[1] == "ck4p"]
        if len(trunk) != 1:
            raise BenchError("wespa_rx carries no single wire load on ck4p")
        return f"{{{trunk[0].strip('{}')}/{BENCH_SCALE}}}"

    def scaled(self, item, name, ends):
        """Return an instance line at a third of its size, its signal ports on ends and the rest as in clockpath."""
        sizes = [param.split("=", 1)[1].strip("{}") for param in item.params if param.startswith("size=")]
        params = [param for param in item.params if not param.startswith("size=")]
        params.append(f"size={{{sizes[0] if sizes else 1}/{BENCH_SCALE}}}")
        nets = [ends.get(port, self.path_net(net)) for port, net in port_nets(self.cell_ports(item.cell), item).items()]
        return instance_line(name, nets, item.cell, params)

    def bench_driver(self, tag):
        """Return the lines of a bench clock's chain stage and replica, on the chain's own bias."""
        stage, replica = self.trunk_driver()
        middle = {"p": f"bench_{tag}_inp", "n": f"bench_{tag}_inn"}
        return [self.scaled(stage, f"xbench{tag}_stage", {"inp": f"bench_{tag}_drivep", "inn": f"bench_{tag}_driven",
                                                            "outp": middle["p"], "outn": middle["n"]}),
                self.scaled(replica, f"xbench{tag}_replica", {"inp": middle["p"], "inn": middle["n"],
                                                               "outp": f"bench_{tag}p", "outn": f"bench_{tag}n"})]

    def kept(self):
        """Return the slicer's instances less its threshold DAC and preamp."""
        return [item for item in self.slicer if item.cell not in ("offset_dac", "preamp")]

    def sampler(self):
        """Return the slicer's sampler: the demux12_cml on its ck8 ports."""
        samplers = [item for item in self.slicer if item.cell == "demux12_cml" and "ck8p" in item.nets]
        if len(samplers) != 1:
            raise BenchError(f"the slicer holds {len(samplers)} samplers on ck8p, not one")
        return samplers[0]

    def data_nets(self):
        """Return the nets that the slicer's sampler reads, which its preamp drives."""
        nets = port_nets(self.cell_ports("demux12_cml"), self.sampler())
        return nets["dp"], nets["dn"]

    def stages(self):
        """Return the slicer's 4 GHz stages: the demux12_cml instances on its ck4 ports."""
        found = [item for item in self.slicer if item.cell == "demux12_cml" and "ck4p" in item.nets]
        if len(found) != 2:
            raise BenchError(f"the slicer holds {len(found)} 4 GHz stages, not two")
        return found

    def stage_nets(self, stage):
        return port_nets(self.cell_ports("demux12_cml"), stage)

    def converters(self, stages):
        """Return the cml2cmos instances that read the given stages."""
        outputs = set()
        for stage in stages:
            nets = self.stage_nets(stage)
            outputs |= {nets[port] for port in ("qep", "qen", "qop", "qon")}
        found = [item for item in self.slicer if item.cell == "cml2cmos" and item.nets[0] in outputs]
        if len(found) != 4:
            raise BenchError(f"{len(found)} converters read the 4 GHz stages, not four")
        return found

    def port_map(self, tag):
        """Return the slicer's clock, bias and supply ports as deck nets, and its outputs under tag."""
        mapping = {}
        for port, net in self.top_slicer.items():
            if port.startswith("d") and port[1:].isdigit():
                mapping[port] = f"{tag}_{port}"
            elif port not in ("inp", "inn") and not port.startswith("code"):
                mapping[port] = "0" if net == "vss" else net
        return mapping


def read_netlist(paths):
    """Read the slice's top and slicer, and the ports of every cell."""
    _, top, top_others = subcircuit(ROOT / "circuits" / "wespa_rx.sp", "wespa_rx")
    slicer_ports, slicer, _ = subcircuit(ROOT / "circuits" / "slicer.sp", "slicer")
    cells = netlist.read_subcircuits(list(paths) + [ROOT / "circuits" / "slicer.sp"])
    slicers = [item for item in top if item.cell == "slicer"]
    if not slicers:
        raise BenchError("wespa_rx holds no slicer")
    top_slicer = dict(zip(slicer_ports, slicers[0].nets))
    path_ports, path_instances, path_others = subcircuit(ROOT / "circuits" / "clockpath.sp", "clockpath")
    kept_top = [item for item in top if item.cell in ("bias_gen", "clockpath")]
    if sorted(item.cell for item in kept_top) != ["bias_gen", "clockpath"]:
        raise BenchError("wespa_rx holds no single bias_gen and clockpath")
    bias = next(item for item in kept_top if item.cell == "bias_gen")
    path = next(item for item in kept_top if item.cell == "clockpath")
    path_map = {port: "0" if net == "vss" else net for port, net in zip(path_ports, path.nets)}
    clock_nets = set(path.nets) - {"vdd", "vss", "ncml", "nbias"}
    wires = [words for words in top_others if words[0].upper().startswith("C") and words[1] in clock_nets]
    if len(wires) < 4:
        raise BenchError("wespa_rx carries no wire loads on its clock trunks")
    return Netlist(bias, wires, slicer, top_slicer, path_instances, path_others, path_map, cells)


# Stimulus

# A linear ramp spends 0.6 of its time from 20% to 80%, a tanh step 2 atanh(0.6) widths
RAMP_TO_TANH = 0.6 / (2 * np.arctanh(0.6))


def data_points(bits, supply, start, swing=DATA_SWING, edge=DATA_EDGE):
    """Return the piecewise-linear points of the two sides of NRZ data, one bit a UI from start.

    Bit i changes from bit i-1 in an edge centred on start + i UI, and the sides sit
    swing above and below the preamp's output common mode, positive for a one.
    """
    common = supply - DATA_DROP
    sign = 2 * np.asarray(bits, dtype=float) - 1
    points = [(0.0, sign[0])]
    for i in range(1, sign.size):
        if sign[i] != sign[i - 1]:
            middle = start + i * UNIT_INTERVAL
            points += [(middle - edge / 2, sign[i - 1]), (middle + edge / 2, sign[i])]
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    return times, common + swing * values, common - swing * values


def smooth_source(name, node, times, values):
    """Return a behavioural source that follows piecewise-linear points through smooth steps.

    Each ramp between two points becomes a hyperbolic tangent step with the same middle
    and the same 20% to 80% time. A PWL source would stop the time step at every corner.
    """
    terms = [f"{values[0]:.5f}"]
    for (t0, v0), (t1, v1) in zip(zip(times[:-1], values[:-1]), zip(times[1:], values[1:])):
        if v1 != v0:
            width = (t1 - t0) * RAMP_TO_TANH
            terms.append(f"{(v1 - v0) / 2:+.5f}*(1+tanh((time-{(t0 + t1) / 2:.5e})/{width:.4e}))")
    return f"{name} {node} 0 V = " + " ".join(terms)


def pattern(tag, count):
    """Return the bits that a slicer is sent: PRBS7 from its own offset."""
    bits = pam4.prbs7(pam4.PERIOD)
    return bits[(PATTERN_OFFSETS[tag] + np.arange(count)) % pam4.PERIOD]


def bench_points(vernier, supply, delay=0.0, edge=EDGE):
    """Return the piecewise-linear points of the two sides of a bench clock on a vernier, delayed by delay.

    ckp rises through the middle of its edge at each vernier crossing, falls halfway to
    the next one, and stays high after the last.
    """
    rising = vernier.rising() + delay
    high, low = BENCH_HIGH * supply, BENCH_LOW * supply
    times, levels = [0.0], [0.0]
    for first, second in zip(rising[:-1], rising[1:]):
        falling = (first + second) / 2
        times += [first - edge / 2, first + edge / 2, falling - edge / 2, falling + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    times += [rising[-1] - edge / 2, rising[-1] + edge / 2]
    levels = np.array(levels + [0.0, 1.0])
    return np.array(times), low + (high - low) * levels, high - (high - low) * levels


# Deck

def probe_table(parts):
    """Return the vectors the run writes, by name."""
    table = {"ck8": "v(ck8p)-v(ck8n)", "ck4": "v(ck4p)-v(ck4n)", "ck4p": "v(ck4p)", "clk2g": "v(clk2g)"}
    for tag in COPIED:
        table[f"bench_{tag}"] = f"v(bench_{tag}p)-v(bench_{tag}n)"
        table[f"bench_{tag}p"] = f"v(bench_{tag}p)"
    for tag in SLICERS:
        for index, stage in enumerate(parts.stages()):
            nets = parts.stage_nets(stage)
            table[f"{tag}_stream{index}"] = f"v({tag}_{nets['dp']})-v({tag}_{nets['dn']})"
    for tag in COPIED:
        for index, stage in enumerate(parts.stages()):
            nets = parts.stage_nets(stage)
            for output in ("qe", "qo"):
                table[f"{tag}copy{index}_{output}"] = (f"v({tag}copy_{nets[output + 'p']})"
                                                      f"-v({tag}copy_{nets[output + 'n']})")
    for index, converter in enumerate(parts.converters(parts.stages())):
        output = port_nets(parts.cell_ports("cml2cmos"), converter)["out"]
        table[f"{MEASURED}_cmos{index}"] = f"v({MEASURED}_{output})"
    for bit in range(8):
        table[f"{MEASURED}_d{bit}"] = f"v({MEASURED}_d{bit})"
    return table


def calibration_probes(parts):
    """Return the vectors that the calibration run writes, by name: the 8 GHz trunk, the
    bench clocks, the copies' inputs and their outputs."""
    table = {"ck8": "v(ck8p)-v(ck8n)"}
    for tag in COPIED:
        table[f"bench_{tag}"] = f"v(bench_{tag}p)-v(bench_{tag}n)"
    table.update({name: value for name, value in probe_table(parts).items()
                  if name.startswith(tuple(f"{tag}_stream" for tag in COPIED) + tuple(f"{tag}copy" for tag in COPIED))})
    return table


def saved_nodes(probes):
    """Return the nodes that the probes read, in order and once each."""
    nodes = []
    for expression in probes:
        for node in re.findall(r"v\(([^)]+)\)", expression):
            if node not in nodes:
                nodes.append(node)
    return nodes


def kept_instances(parts, tag, calibration):
    """Return the slicer instances that a deck holds for one slicer.

    The calibration deck keeps slicer a's sampler alone, as a load on the 8 GHz trunk, and
    slicer b's and c's samplers with their 4 GHz stages, which load the copies' inputs.
    """
    if not calibration:
        return parts.kept()
    if tag == MEASURED:
        return [parts.sampler()]
    return [parts.sampler()] + parts.stages()


def clock_deck(header, paths, parts, supply, vernier, calibration=False):
    """Return the bench deck and the names of the vectors that it writes.

    The calibration deck leaves out slicer a's 4 GHz stages and every converter and CMOS
    1:2 stage of the three slicers, none of which bears on the bench clocks or the copies.
    """
    stop = vernier.stop()
    title = "wespa clock bench calibration" if calibration else "wespa clock bench"
    lines = [title, "* Generated by wespa/clock_bench.py", f".include {header}"] + [f".include {path}" for path in paths]
    lines += ["* Supply and reference", "Vdd vdd 0 {vdd}", "Iref vdd iref 20u"]
    lines += clock_source(0.0)

    # Flatten the clock path, so that the bench clocks can share its bias nets
    lines += ["* Bias, clock path and trunk wires, as in wespa_rx and clockpath"]
    top_map = {"vss": "0"}
    lines.append(instance_line(parts.bias.name, [top_map.get(net, net) for net in parts.bias.nets], parts.bias.cell,
                               parts.bias.params))
    lines += parts.path_lines()
    for words in parts.wires:
        lines.append(" ".join(top_map.get(word, word) for word in words))

    count = int(np.ceil(stop / UNIT_INTERVAL)) + 2
    positive, negative = parts.data_nets()
    for tag in SLICERS:
        times, high, low = data_points(pattern(tag, count), supply, DATA_PLACE)
        lines += [f"* Slicer {tag}: data as its preamp drives it, then its sampler and stages",
                  smooth_source(f"Bdata{tag}p", f"{tag}_sourcep", times, high),
                  smooth_source(f"Bdata{tag}n", f"{tag}_sourcen", times, low),
                  f"Rdata{tag}p {tag}_sourcep {tag}_{positive} {{{DATA_SOURCE}*rscale}}",
                  f"Rdata{tag}n {tag}_sourcen {tag}_{negative} {{{DATA_SOURCE}*rscale}}",
                  f"Cwdata{tag}p {tag}_{positive} 0 {{0.15f*cscale*wirescale}}",
                  f"Cwdata{tag}n {tag}_{negative} 0 {{0.15f*cscale*wirescale}}"]
        mapping = parts.port_map(tag)
        for item in kept_instances(parts, tag, calibration):
            lines.append(instance_line(f"x{tag}_{item.name[1:]}", renamed(item.nets, mapping, tag), item.cell,
                                       item.params))

    stages = parts.stages()
    converters = parts.converters(stages)
    wire = parts.bench_wire()
    for index, tag in enumerate(COPIED):
        times, high, low = bench_points(vernier, supply, index * vernier.stagger)
        lines += [f"* Copy of slicer {tag}'s 4 GHz stages on a bench clock",
                  "* The chain stage, the replica and the wire are a third of the trunk's, and the two stages a",
                  "* third of its load, so the bench clock swings and edges like the trunk at every corner.",
                  smooth_source(f"Bbench{tag}p", f"bench_{tag}_sourcep", times, high),
                  smooth_source(f"Bbench{tag}n", f"bench_{tag}_sourcen", times, low),
                  f"Rbench{tag}p bench_{tag}_sourcep bench_{tag}_drivep {{{BENCH_SOURCE}*rscale}}",
                  f"Rbench{tag}n bench_{tag}_sourcen bench_{tag}_driven {{{BENCH_SOURCE}*rscale}}"]
        lines += parts.bench_driver(tag)
        lines += [f"Cwbench{tag}p bench_{tag}p 0 {wire}", f"Cwbench{tag}n bench_{tag}n 0 {wire}"]
        mapping = parts.port_map(tag)
        mapping.update({"ck4p": f"bench_{tag}p", "ck4n": f"bench_{tag}n"})
        for stage in stages:
            nets = parts.stage_nets(stage)
            mapping.update({nets["dp"]: f"{tag}_{nets['dp']}", nets["dn"]: f"{tag}_{nets['dn']}"})
        for item in stages + converters:
            lines.append(instance_line(f"x{tag}copy_{item.name[1:]}", renamed(item.nets, mapping, f"{tag}copy"),
                                       item.cell, item.params))

    # Give every node 1 Gohm to ground, as the lane does. Without it ngspice found no
    # operating point for the measurement at ss once the sources were smooth. It draws under
    # 1 nA a node.
    lines.append(".option rshunt=1e9")

    # Save only the probed nodes, which took an eighth off the CPU time
    probes = calibration_probes(parts) if calibration else probe_table(parts)
    output = "calibration.txt" if calibration else "clock.txt"
    step = f"{MAXIMUM_STEP * 1e12:g}p"
    lines += [".control", f"echo \"{title}: {stop * 1e9:.3f} ns at a {MAXIMUM_STEP * 1e12:g} ps step\"",
              f"save {' '.join(saved_nodes(probes.values()))}",
              f"tran {step} {stop:.4e} 0 {step}", f"wrdata {output} {' '.join(probes.values())}", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(probes)


# Measurements

def grid(time, ck8):
    """Return the rising crossings of the 8 GHz trunk, which start the bits of every sampler stream."""
    edges = measure.crossings(time, ck8, rising=True)
    if edges.size < 4:
        raise measure.MeasurementError(f"the 8 GHz trunk rises {edges.size} times")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - CLOCK_PERIOD) > 0.1 * CLOCK_PERIOD):
        raise measure.MeasurementError("the 8 GHz trunk misses an edge")
    return edges


def transitions(time, stream, after=0.0, least=2):
    """Return every zero crossing of a differential stream after a time, failing on a glitch."""
    found = np.sort(np.concatenate([measure.crossings(time, stream, rising=True),
                                    measure.crossings(time, stream, rising=False)]))
    found = found[found > after]
    if found.size < least:
        raise measure.MeasurementError(f"a stream crosses zero {found.size} times")
    if found.size > 1 and np.min(np.diff(found)) < BIT / 4:
        raise measure.MeasurementError("a stream crosses zero twice within a quarter bit")
    return found


def phases(edges, times, back=0):
    """Return each time less the grid edge back edges before the last one before it."""
    index = np.searchsorted(edges, times) - 1 - back
    if np.any(index < 0):
        raise measure.MeasurementError("a time precedes the 8 GHz trunk's edges")
    return np.asarray(times) - edges[index]


def decisions(time, clock, early, late, after, before):
    """Return the decisions of a 4 GHz stage at its clock's rising and falling crossings.

    Both outputs change after a rising crossing: late (qo) takes the bit that the stage
    decided at that rising crossing, early (qe) the one it decided at the falling crossing
    before it. Each output is read READ_FRACTION of a period after the rising crossing, so
    the last rising crossing needs no next one.
    Returns {True: (rising edges, bits), False: (falling edges, bits)}.
    """
    rising = measure.crossings(time, clock, rising=True)
    falling = measure.crossings(time, clock, rising=False)
    spacing = np.diff(rising[rising > after])
    if spacing.size and np.any(np.abs(spacing - PERIOD) > 0.2 * PERIOD):
        raise measure.MeasurementError(f"the clock's period ranges from {spacing.min() * 1e12:.1f} ps to "
                                       f"{spacing.max() * 1e12:.1f} ps")
    found = {True: ([], []), False: ([], [])}
    for first in rising:
        read = first + READ_FRACTION * PERIOD
        if first < after or read > before:
            continue
        previous = falling[(falling < first) & (falling > first - PERIOD)]
        if previous.size != 1:
            raise measure.MeasurementError(f"no single falling crossing precedes the rising one at {first * 1e9:.3f} ns")
        found[True][0].append(first)
        found[True][1].append(measure.sample(time, late, [read])[0] > 0)
        found[False][0].append(previous[0])
        found[False][1].append(measure.sample(time, early, [read])[0] > 0)
    return {rising_edge: (np.array(edges), np.array(bits, dtype=bool)) for rising_edge, (edges, bits) in found.items()}


def leads(edges, bits, time, stream, crossings):
    """Return the offset of each decided edge from its nearest data crossing, whether it took the new bit,
    and the count of wrong decisions that no crossing within half a bit explains.

    The offset is the edge less the crossing, so a late edge has a positive one.
    """
    found, new, wrong = [], [], 0
    for edge, bit in zip(edges, bits):
        nearest = crossings[np.argmin(np.abs(crossings - edge))]
        if abs(edge - nearest) > BIT / 2:
            wrong += int(bit != (measure.sample(time, stream, [edge])[0] > 0))
            continue
        before, after = measure.sample(time, stream, [nearest - BIT / 2, nearest + BIT / 2]) > 0
        if before == after:
            raise measure.MeasurementError(f"the stream holds its bit across its crossing at {nearest * 1e9:.4f} ns")
        found.append(edge - nearest)
        new.append(bit == after)
    return np.array(found), np.array(new, dtype=bool), wrong


def flip(lead, new):
    """Return the flip from old to new bits over data lead, with enough decisions on each side."""
    lead = np.asarray(lead, dtype=float)
    new = np.asarray(new, dtype=bool)
    old_leads, new_leads = lead[~new], lead[new]
    if old_leads.size < LEADS_EACH_SIDE or new_leads.size < LEADS_EACH_SIDE:
        raise measure.MeasurementError(f"the vernier put {old_leads.size} decisions before the flip and "
                                       f"{new_leads.size} after it, fewer than {LEADS_EACH_SIDE}")
    return Flip(float(old_leads.max()), float(new_leads.min()), int(old_leads.size), int(new_leads.size))


def window(starts, ends, turn):
    """Return the error-free window of clock phase from the data crossings and the flip.

    starts are the crossings that begin a bit, as phase after the 8 GHz edge that started
    it, and ends the crossings that end a bit, as phase after that same edge. A clock at
    phase p takes each bit's new value once p leads every start by the flip's takes_new,
    and keeps it while p trails every end by keeps_old.
    """
    low = float(np.max(starts)) + turn.takes_new()
    high = float(np.min(ends)) + turn.keeps_old()
    if high <= low:
        raise measure.MeasurementError(f"the window closes: {low * 1e12:.1f} ps to {high * 1e12:.1f} ps")
    return Window(low, high)


def wrapped(phase, centre):
    """Return the signed distance of clock phases from a centre, within half a bit."""
    return (np.asarray(phase) - centre + BIT / 2) % BIT - BIT / 2


def worst(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasurementError("no value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def swing_and_edge(time, single, differential, after):
    """Return a trunk's single-ended swing and its mean 20% to 80% rising edge."""
    keep = time > after
    swing = float(np.ptp(single[keep]))
    low = measure.crossings(time[keep], differential[keep], rising=True, level=-0.6 * swing)
    high = measure.crossings(time[keep], differential[keep], rising=True, level=0.6 * swing)
    spans = []
    for start in low:
        later = high[(high > start) & (high < start + BIT)]
        if later.size:
            spans.append(later[0] - start)
    if not spans:
        raise measure.MeasurementError("a trunk never rises from 20% to 80%")
    return swing, float(np.mean(spans))


def stream_errors(words, sent):
    """Return the errors, the bits checked and the streams lost of eight CMOS streams against
    the pattern sent.

    words[n, k] is stream k at capture n. The streams must hold eight adjacent bits of the
    periodic pattern, each every eighth bit, in any order. Every start in the pattern is
    tried, the streams are matched to its eight bits at the fewest mismatches, and the
    start with the fewest is taken. A stream that misses more than a quarter of its bits
    there has lost its place, and its mismatches count as errors.
    """
    words = np.asarray(words, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    period = sent.size
    count, streams = words.shape
    if count < LEAST_WORDS:
        raise measure.MeasurementError(f"only {count} words were captured, fewer than {LEAST_WORDS}")
    # Count each stream's mismatches against every offset
    captures = 8 * np.arange(count)
    mismatches = np.array([[np.count_nonzero(words[:, k] != sent[(offset + captures) % period])
                            for offset in range(period)] for k in range(streams)])
    best = None
    for first in range(period):
        cost = mismatches[:, (first + np.arange(streams)) % period]
        rows, columns = optimize.linear_sum_assignment(cost)
        if best is None or cost[rows, columns].sum() < best.sum():
            best = cost[rows, columns]
    lost = int(np.count_nonzero(best > count / 4))
    return int(best.sum()), count * streams, lost


def explained_loss(lost, room, spread):
    """Fail on lost streams unless the real edge sits at the end of the error-free window.

    room is the real edges' least distance inside the window and spread the data crossings'
    spread. Within the flip's resolution and that spread of the window's end, the real path
    samples on its own data crossings and its streams may lose their place. Deeper inside,
    a lost stream means that the path or the bench is broken.
    """
    if lost and room > FLIP_RESOLUTION + spread:
        raise measure.MeasurementError(f"{lost} of slicer {MEASURED}'s streams lost their place with the real "
                                       f"4 GHz edges {room * 1e12:.1f} ps inside the error-free window")
    return lost


def calibration_vernier():
    """Return the calibration run's bench clocks: a coarse sweep whose leads interleave at a
    quarter of its step."""
    return Vernier(start=CALIBRATION_START, step=CALIBRATION_STEP, hold=CALIBRATION_HOLD,
                   periods=CALIBRATION_PERIODS, stagger=CALIBRATION_STEP / 4)


def coarse_flip(found):
    """Return the middle of the flip over the decisions of both clock directions together.

    found holds the leads and new-bit flags by direction, as copy_leads returns them.
    """
    lead = np.concatenate([found[rising][0] for rising in (True, False)])
    new = np.concatenate([found[rising][1] for rising in (True, False)])
    if np.all(new) or not np.any(new):
        raise measure.MeasurementError(f"the calibration put all {lead.size} decisions "
                                       f"{'after' if np.all(new) else 'before'} the flip, between "
                                       f"{lead.min() * 1e12:.1f} ps and {lead.max() * 1e12:.1f} ps of lead")
    return (float(lead[~new].max()) + float(lead[new].min())) / 2


def centred_start(time, waves, calibration, vernier):
    """Return the bench clocks' delay, the coarse flip and a vernier start that centres the vernier on it.

    The offset of a bench source crossing at s is s plus the bench clock's delay less the
    copies' data crossing, taken modulo a bit. The start puts the middle of the stepped
    leads of both bench clocks on the flip, no earlier than EARLIEST_START.
    """
    edges8 = grid(time, waves["ck8"])
    data, delays = [], []
    for tag in COPIED:
        for index in range(2):
            data.append(phases(edges8, transitions(time, waves[f"{tag}_stream{index}"], CALIBRATION_AFTER, least=0)))
        crossings = measure.crossings(time, waves[f"bench_{tag}"], rising=True)
        for source in calibration.rising() + COPIED.index(tag) * calibration.stagger:
            later = crossings[(crossings > source) & (crossings < source + BIT)]
            if source > CALIBRATION_AFTER and later.size:
                delays.append(later[0] - source)
    data = np.concatenate(data)
    if len(delays) < 2 or data.size < 2:
        raise measure.MeasurementError(f"the calibration run holds {len(delays)} bench clock edges and "
                                       f"{data.size} data crossings, fewer than two")
    found, wrong = copy_leads(time, waves, CALIBRATION_AFTER, calibration.stop())
    if wrong:
        raise measure.MeasurementError(f"in the calibration the copies decided {wrong} bits wrong with no data "
                                       "crossing within half a bit of the clock")
    turn = coarse_flip(found)
    delay = float(np.median(delays))
    crossing = edges8[0] + float(np.median(data))
    start = (crossing + turn - delay - vernier.middle() - EARLIEST_START) % BIT + EARLIEST_START
    return delay, turn, start


# Bench

def header_params(header):
    """Return the .param values of a corner header by name."""
    found = {}
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0].lower() == ".param" and words[2] == "=":
            try:
                found[words[1]] = float(words[3])
            except ValueError as error:
                raise BenchError(f"{header} gives {words[1]} as {words[3]}") from error
    missing = [name for name in ("rscale", "cscale", "wirescale") if name not in found]
    if missing:
        raise BenchError(f"{header} sets no {', '.join(missing)}")
    return found


def copy_leads(time, waves, after, stop):
    """Return the copies' leads and new-bit flags by clock direction, and their unexplained errors."""
    found = {True: ([], []), False: ([], [])}
    wrong = 0
    for tag in COPIED:
        for index in range(2):
            stream = waves[f"{tag}_stream{index}"]
            crossings = transitions(time, stream)
            decided = decisions(time, waves[f"bench_{tag}"], waves[f"{tag}copy{index}_qe"],
                                waves[f"{tag}copy{index}_qo"], after, stop)
            for rising, (edges, bits) in decided.items():
                lead, new, unexplained = leads(edges, bits, time, stream, crossings)
                found[rising][0].append(lead)
                found[rising][1].append(new)
                wrong += unexplained
    return {rising: (np.concatenate(lead), np.concatenate(new)) for rising, (lead, new) in found.items()}, wrong


def bench_clock_figures(time, waves):
    """Return the trunk's and the bench clocks' swings and edges, failing on a bench clock unlike the trunk."""
    swing, edge = swing_and_edge(time, waves["ck4p"], waves["ck4"], EDGES_AFTER)
    figures = {"trunk_swing_v": swing, "trunk_edge_ps": edge * 1e12}
    for tag in COPIED:
        bench_swing, bench_edge = swing_and_edge(time, waves[f"bench_{tag}p"], waves[f"bench_{tag}"], EDGES_AFTER)
        if abs(bench_swing - swing) > BENCH_SWING_TOLERANCE * swing or abs(bench_edge - edge) > BENCH_EDGE_TOLERANCE:
            raise measure.MeasurementError(f"bench clock {tag} swings {bench_swing:.3f} V with {bench_edge * 1e12:.1f} ps "
                                           f"edges against the trunk's {swing:.3f} V and {edge * 1e12:.1f} ps")
        figures[f"bench_{tag}_swing_v"], figures[f"bench_{tag}_edge_ps"] = bench_swing, bench_edge * 1e12
    return figures


def centre_figures(time, waves, edges8, stop):
    """Return the windows, their centres and the real edges' distance from them."""
    starts, ends = [], []
    for index in range(2):
        crossings = transitions(time, waves[f"{MEASURED}_stream{index}"], DECISIONS_AFTER)
        starts.append(phases(edges8, crossings))
        ends.append(phases(edges8, crossings, back=1))
    starts, ends = np.concatenate(starts), np.concatenate(ends)

    found, wrong = copy_leads(time, waves, DECISIONS_AFTER, stop)
    if wrong:
        raise measure.MeasurementError(f"the copies decided {wrong} bits wrong with no data crossing "
                                       "within half a bit of the clock")
    figures, errors, windows = {}, {}, {}
    for rising, name in ((True, "rising"), (False, "falling")):
        turn = flip(*found[rising])
        if turn.clean() and turn.new - turn.old > FLIP_RESOLUTION:
            raise measure.MeasurementError(f"the {name} flip lies between {turn.old * 1e12:.2f} ps and "
                                           f"{turn.new * 1e12:.2f} ps of lead, wider than "
                                           f"{FLIP_RESOLUTION * 1e12:.0f} ps")
        windows[name] = window(starts, ends, turn)

        # Place the real path's edges in the window
        real = measure.crossings(time, waves["ck4"], rising=rising)
        real = real[(real > EDGES_AFTER) & (real < stop - BIT)]
        if real.size < 4:
            raise measure.MeasurementError(f"the 4 GHz trunk has {real.size} {name} edges")
        phase = phases(edges8, real)
        errors[name] = worst(wrapped(phase, windows[name].centre()))
        figures[f"centre_error_{name}_ps"] = errors[name] * 1e12
        figures[f"window_{name}_ps"] = windows[name].width() * 1e12
        figures[f"centre_{name}_ps"] = windows[name].centre() * 1e12
        figures[f"clock_{name}_ps"] = float(np.mean(phase)) * 1e12
        figures[f"flip_old_{name}_ps"] = turn.old * 1e12
        figures[f"flip_new_{name}_ps"] = turn.new * 1e12
        figures[f"decisions_{name}"] = turn.count_old + turn.count_new

    # Judge the distance and print its sign beside it, because the row bounds a distance
    signed = worst(list(errors.values()))
    room = min(windows[name].width() / 2 - abs(errors[name]) for name in windows)
    return {"centre_error_ps": abs(signed) * 1e12, "centre_error_signed_ps": signed * 1e12,
            "window_ps": min(item.width() for item in windows.values()) * 1e12,
            "window_room_ps": room * 1e12,
            "data_spread_ps": float(np.ptp(starts)) * 1e12, **figures}


def bit_figures(time, waves, supply, stop, room, spread):
    """Return the measured slicer's bit errors after its CMOS 1:2, and its handoff margins.

    room and spread are the real edges' least distance inside the window and the data
    crossings' spread, in seconds, which explained_loss weighs against lost streams.
    """
    captures = measure.crossings(time, waves["clk2g"] - supply / 2, rising=True)
    captures = captures[(captures > WORDS_AFTER) & (captures < stop)]
    words = np.array([[measure.sample(time, waves[f"{MEASURED}_d{bit}"], [t])[0] > supply / 2 for bit in range(8)]
                      for t in captures], dtype=np.int8)
    errors, checked, lost = stream_errors(words, pattern(MEASURED, pam4.PERIOD))
    figures = {"symbol_errors": errors, "bits_checked": checked, "streams_lost": explained_loss(lost, room, spread)}

    # Measure the handoff on every CMOS 1:2 input that toggles between clk_2g edges
    margins = []
    for index in range(4):
        try:
            margins.append(handoff_margins(time, {"clk2g": waves["clk2g"], "cmosd": waves[f"{MEASURED}_cmos{index}"]},
                                           supply, WORDS_AFTER))
        except measure.MeasurementError:
            # A quiet input is a fault of the bench unless lost streams explain it
            if not lost:
                raise
    figures["handoff_inputs"] = len(margins)
    if margins:
        figures["cmos_setup_ps"] = min(setup for setup, _ in margins) * 1e12
        figures["cmos_hold_ps"] = min(hold for _, hold in margins) * 1e12
    else:
        say("no CMOS 1:2 input toggles between clk_2g edges with the streams lost, so the handoff is not measured")
    return figures


def analyse(time, waves, supply, vernier, report=None):
    """Return the bench's figures from its waveforms, in ps, V and counts, handing each group
    to report as soon as it is measured."""
    stop = vernier.stop()
    if time[-1] < stop * 0.999:
        raise deck.SimulationError(f"ngspice stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    edges8 = grid(time, waves["ck8"])
    figures = {}

    def hand(found):
        if report:
            report(found)
        figures.update(found)

    hand(bench_clock_figures(time, waves))
    hand(centre_figures(time, waves, edges8, stop))
    hand(bit_figures(time, waves, supply, stop, figures["window_room_ps"] * 1e-12, figures["data_spread_ps"] * 1e-12))
    return figures


def children_cpu():
    """Return the CPU seconds that the finished child processes have used."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the 4 GHz clock against the centre of the 1:2 data")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder when $SIGNOFF_DIR is not set")
    parser.add_argument("--wirescale", type=float, help="wire load scale of a standalone run")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER") and args.wirescale is not None:
        parser.error("--wirescale applies only without $SIGNOFF_HEADER, whose corner sets it")

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder
                          or ROOT / "build" / "runs" / f"clock-{args.corner}").resolve()
    corners.prepare_run_folder(folder)
    header = os.environ.get("SIGNOFF_HEADER") or corners.prepare_run_folder(folder, args.corner, args.wirescale)
    supply = float(os.environ.get("SIGNOFF_VDD") or corners.corners()[args.corner]["vdd"])
    params = header_params(header)
    say(f"corner {args.corner}, folder {folder}, header {header}")
    for name in ("rscale", "cscale", "wirescale"):
        print(f"{name} = {params[name]:g}", flush=True)

    paths = includes()
    parts = read_netlist(paths)
    calibration = calibration_vernier()
    text, names = clock_deck(header, paths, parts, supply, calibration, calibration=True)
    (folder / "calibration.sp").write_text(text)
    say(f"transient 1 of 2: {calibration.stop() * 1e9:.3f} ns at a {MAXIMUM_STEP * 1e12:g} ps step of the clock "
        f"path, the samplers, slicer b's and c's 4 GHz stages and the copies, the bench clocks sweeping "
        f"{calibration.step * 1e12:g} ps a period to find the flip")
    cpu = [children_cpu()]
    deck.run_ngspice("calibration.sp", folder)
    cpu.append(children_cpu())
    time, waves = measure.read_wrdata(folder / "calibration.txt", names)
    if time[-1] < calibration.stop() * 0.999:
        raise deck.SimulationError(f"ngspice stopped at {time[-1] * 1e9:.3f} ns of {calibration.stop() * 1e9:.3f} ns")
    delay, turn, start = centred_start(time, waves, calibration, Vernier())
    vernier = Vernier(start=start)
    print_figures({"bench_delay_ps": delay * 1e12, "calibration_flip_ps": turn * 1e12,
                   "vernier_start_ps": start * 1e12, "calibration_cpu_seconds": cpu[1] - cpu[0]})

    text, names = clock_deck(header, paths, parts, supply, vernier)
    (folder / "clock.sp").write_text(text)
    say(f"transient 2 of 2: {vernier.stop() * 1e9:.3f} ns at a {MAXIMUM_STEP * 1e12:g} ps step of the clock path "
        f"with its loads, three slicers, two copies of the 4 GHz stages and their bench clocks stepping "
        f"{vernier.step * 1e12:g} ps a period")
    deck.run_ngspice("clock.sp", folder)
    cpu.append(children_cpu())
    time, waves = measure.read_wrdata(folder / "clock.txt", names)

    say("measuring the bench clocks, the windows, the real edges, the bits and the handoff")
    analyse(time, waves, supply, vernier, report=print_figures)
    print("transient_runs = 2")
    print(f"calibration_ns = {calibration.stop() * 1e9:.3f}")
    print(f"transient_ns = {vernier.stop() * 1e9:.3f}")
    print_figures({"transient_cpu_seconds": cpu[2] - cpu[1], "cpu_seconds": cpu[2] - cpu[0]})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, deck.SimulationError, measure.MeasurementError, netlist.NetlistError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
