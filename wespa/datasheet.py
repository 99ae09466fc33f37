"""Datasheet from a sign-off run"""

import argparse
import csv
import dataclasses
import json
import pathlib
import re
import shutil
import sys
import tempfile
import tomllib

import numpy as np

from wespa import block_results, channel, corners, deck, measure, model, training, trim

ROOT = corners.ROOT
CONFIG = ROOT / "signoff" / "wespa.toml"
PENDING = ROOT / "signoff" / "pending"
CHANNEL_NETLIST = ROOT / "benches" / "channel.sp"
PAGE = "datasheet.md"
PLOT_BYTES = 100_000
CONFIDENCE = 0.95

# Folders of the sign-off run's conditions beside the three corners
CORNERS = ("tt", "ss", "ff")
LOW_RC = "ss_cscale_0.85_rscale_0.85"
COLD = "ss_temp_-40"
HOT_LOW = "ff_temp_105_vdd_0.665"
WIRES = "ss_wirescale_2.0"
CONDITION_ORDER = ("tt", "ss", "ff", LOW_RC, COLD, HOT_LOW, WIRES)

# Where a figure comes from
SCHEMATIC = "schematic"
MODEL = "model"
BOTH = "model, schematic"
RTL = "RTL on the model"
FLOW = "flow"
SOURCES = {
    SCHEMATIC: "pre-layout ngspice on the ASAP7 models",
    MODEL: "the link model built on that corner's block simulations",
    BOTH: "the model against the transistors at the same codes and phase",
    RTL: "the logic's RTL in Icarus under cocotb, with the model in place of the slice",
    FLOW: "the logic's OpenROAD flow, timed at its own slow and fast corners",
}

# Plots that the page shows, in doc/
CHANNEL_PLOT = "datasheet_channel.png"
EYE_PLOT = "datasheet_eye_{}.png"
BATHTUB_PLOT = "datasheet_bathtub_ss.png"
TRAINING_PLOT = "datasheet_training.png"
ROUTED_PLOT = "datasheet_routed_logic.png"
EYE_CORNERS = CORNERS
BATHTUB_CORNER = "ss"
TRAINING_CASE = "nominal"
ROUTED = "routed.png"

# Agreement of the plots' data with the figures that the run printed
EYE_TOLERANCE = 0.02e-3
MODEL_EYE_TOLERANCE = 0.02e-3


class DatasheetError(RuntimeError):
    """The run lacks a bench folder, file or figure that the page needs, or its parts disagree."""


@dataclasses.dataclass(frozen=True)
class Figure:
    """One line of a figure table: the names a bench prints, shown in one cell with commas between them.

    digits is None for a count, which must be a whole number.
    """

    names: tuple
    label: str
    unit: str = ""
    digits: int | None = 2
    source: str = SCHEMATIC


def figure(names, label, unit="", digits=2, source=SCHEMATIC):
    return Figure((names,) if isinstance(names, str) else tuple(names), label, unit, digits, source)


@dataclasses.dataclass(frozen=True)
class Section:
    """Figures of one bench at the folders that the page needs."""

    bench: str
    folders: tuple
    figures: tuple
    files: dict = dataclasses.field(default_factory=dict)


SLICERS = ("upper", "middle", "lower")

LANE = Section("lane", CORNERS + (WIRES,), (
    figure("symbol_errors", "Symbol errors after the demux", digits=None),
    figure("symbols_checked", "Symbols compared with those sent", digits=None),
    figure("preamble_errors", "Errors on the last 16 preamble symbols", digits=None),
    figure("eye_height_mv", "Smallest vertical eye at the preamp inputs", "mV"),
    figure("eye_width_ui", "Smallest eye width there", "UI", 3),
    figure("model_eye_height_mv", "Same eye from the model, same symbols, codes and phase", "mV", source=MODEL),
    figure("model_error_pct", "Model against transistors on that eye", "%", source=BOTH),
    figure("supply_ma", "Supply current over the compared symbols", "mA", 2),
    figure("energy_pj_per_bit", "Energy from the pads to the CMOS 1:2 outputs", "pJ/bit", 3),
    figure(("cmos_setup_ps", "cmos_hold_ps"), "CMOS 1:2 input setup and hold to clk_2g", "ps", 1),
    figure("ctle_code", "CTLE code found by the logic", digits=None, source=RTL),
    figure(tuple(f"threshold_code_{name}" for name in SLICERS), "Threshold codes found by the logic, upper, "
           "middle, lower", digits=None, source=RTL),
    figure(tuple(f"threshold_{name}_mv" for name in SLICERS), "Thresholds on transistors at those codes", "mV", 1),
    figure("threshold_mismatch_mv", "Model's threshold less the transistors', worst", "mV", source=BOTH),
    figure("model_ctle_code", "CTLE code chosen by the model", digits=None, source=MODEL),
    figure("model_phase_ps", "Sampling phase chosen by the model, after each symbol's launch", "ps", 1, MODEL),
    figure("training_cycles", "clk_2g cycles of the logic's bring-up", digits=None, source=RTL),
    figure("maximum_step_ps", "Time step bound of the transient", "ps", 1),
    figure("lane_finfets", "FinFETs in the lane", digits=None),
), {corner: ("eye_traces.csv",) for corner in EYE_CORNERS})

MODEL_SECTION = Section("model", (BATHTUB_CORNER,), (
    figure("eye_1e12_mv", "Smallest eye at a 1e-12 symbol error estimate", "mV", source=MODEL),
    figure(("eye_1e12_lower_mv", "eye_1e12_middle_mv", "eye_1e12_upper_mv"), "Eyes at 1e-12, lower, middle, upper",
           "mV", 1, MODEL),
    figure("eye_pda_mv", "Smallest peak-distortion eye", "mV", source=MODEL),
    figure("eye_same_pattern_mv", "Smallest eye on the lane's 127 symbols", "mV", source=MODEL),
    figure("ctle_code", "CTLE code chosen", digits=None, source=MODEL),
    figure("phase_ps", "Sampling phase chosen, after each symbol's launch", "ps", 1, MODEL),
    figure("latency_ns", "Latency from a code change to the first registers", "ns", 3),
    figure("preamp_delay_ps", "Sampler's decision delay, how far a data edge at the preamp input must come before "
           "the 8 GHz trunk crossing", "ps", 2),
    figure("clock_delay_ps", "Clock delay from the `ckp`, `ckn` crossings to the 8 GHz trunk's", "ps", 2),
    figure("outer_eye_ratio", "Outer eyes over the middle eye in the CTLE's large-signal step", "", 3),
), {BATHTUB_CORNER: ("block_results.json",)})

LOGIC = Section("logic", ("tt",), (
    figure("cases", "Cases run", digits=None, source=RTL),
    figure("failures", "Failed checks", digits=None, source=RTL),
    figure("unknown_outputs", "Outputs unknown after reset", digits=None, source=RTL),
), {"tt": (f"{TRAINING_CASE}/{TRAINING_CASE}.result.json",)})

FLOW_SECTION = Section("flow", ("tt",), (
    figure(("setup_slack_slow_ps", "hold_slack_slow_ps"), "Setup and hold slack at the slow corner", "ps", 1, FLOW),
    figure(("setup_slack_fast_ps", "hold_slack_fast_ps"), "Setup and hold slack at the fast corner", "ps", 1, FLOW),
    figure("route_violations", "Violations left by the detailed router", digits=None, source=FLOW),
    figure("derate_pct", "Timing derate, early and late", "%", 1, FLOW),
    figure("clock_period_ps", "Period of clk_2g as constrained", "ps", 0, FLOW),
), {"tt": (ROUTED,)})

def seed_words(seeds):
    """Name a list of seeds by its runs of consecutive numbers, as '1 to 10 and 63'."""
    runs = []
    for seed in sorted(seeds):
        if runs and seed == runs[-1][1] + 1:
            runs[-1][1] = seed
        else:
            runs.append([seed, seed])
    words = [f"{first}" if first == last else f"{first} to {last}" for first, last in runs]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


TRIM = Section("trim", CORNERS, (
    figure("threshold_error_mv", "Threshold error after trim, worst of three slicers over mismatch seeds "
           f"{seed_words(trim.SEEDS)}", "mV"),
    figure("dac_dnl_lsb", "Threshold DAC DNL inside the searched windows, worst over those seeds", "LSB"),
))

# Block benches, as their folders stand in the sign-off run
BLOCKS = (
    ("CTLE", Section("ctle", ("ss", LOW_RC, COLD), (
        figure("boost_db", "Boost at 8 GHz over DC, code 7", "dB"),
        figure("saturation_margin_mv", "Saturation margin over the PAM4 levels", "mV", 1),
    ))),
    ("Preamp", Section("preamp", CORNERS + (LOW_RC, COLD), (
        figure(("gain_db_p250", "gain_db_n250"), "Gain at 8 GHz, threshold +250 mV and -250 mV", "dB"),
        figure("saturation_margin_mv", "Saturation margin of the preamp and DAC over the thresholds", "mV", 1),
        figure("dac_cm_offset_mv", "DAC common mode from the CTLE's", "mV", 1),
    ))),
    ("Threshold DAC", Section("offset_dac", CORNERS, (
        figure("dac_span_mv", "Span, code 255 less code 0", "mV", 1),
        figure("dac_lsb_mv", "LSB", "mV"),
        figure(("dac_dnl_lsb", "dac_inl_lsb"), "DNL and INL without mismatch", "LSB"),
    ))),
    ("Coupled latches", Section("demux12_cml", (LOW_RC, COLD), (
        figure(("errors_large", "errors_small"), "Bit errors at a large and a small input", digits=None),
        figure("bits_checked", "Bits checked at each input", digits=None),
        figure("held_level_v", "Worst level a holding latch keeps", "V", 3),
        figure("saturation_margin_mv", "Saturation margin of the sampler, 4 GHz stages and replica", "mV", 1),
    ))),
    ("Clock chain", Section("clockchain", CORNERS + (LOW_RC, HOT_LOW), (
        figure("chain_delay_ps", "Chain delay after the 8 GHz edge", "ps"),
        figure("clock_swing_ratio", "Smallest swing of a clock into a coupled latch or the divider", "VDD", 3),
        figure("clock_edge_ps", "Slowest 20% to 80% edge of those clocks", "ps", 1),
    ))),
    ("Clock path", Section("clock", CORNERS, (
        figure("centre_error_signed_ps", "4 GHz clock from the centre of the 1:2 data, late positive", "ps"),
        figure("window_ps", "Error-free window of the 1:2 data", "ps", 1),
        figure(("cmos_setup_ps", "cmos_hold_ps"), "CMOS 1:2 setup and hold to clk_2g", "ps", 1),
    ))),
    ("Bias generator", Section("bias_gen", CORNERS + (LOW_RC,), (
        figure("unit_error_pct", "Error of the ncml unit", "%"),
        figure("nbias_error_pct", "Error of the nbias unit", "%"),
    ))),
    ("Termination", Section("cm_settling", CORNERS, (
        figure("settle_ms", "Pads within 20 mV of 0.6 VDD from empty coupling capacitors", "ms"),
    ))),
)

SECTIONS = (LANE, MODEL_SECTION, LOGIC, FLOW_SECTION, TRIM) + tuple(section for _, section in BLOCKS)

PORTS = (
    ("`padp`, `padn`", "in", "AC-coupled, 0.6 VDD common mode", "line pair, 100 ohm differential termination, "
     "150 fF a pad"),
    ("`ckp`, `ckn`", "in", "CML, 100 ohm terminated", "8 GHz half-rate clock. Place it so that the 8 GHz trunk "
     "crosses at the model's sampling phase at the CTLE output plus the sampler's decision delay (`preamp_delay_ps` "
     "in the model table below, how far a data edge at the preamp input must come before the trunk crossing), "
     "which puts the pins' crossings `clock_delay_ps` earlier. A clock placed later, by the delay that correlates "
     "the preamp's output with its input, fails bring-up at ss_cold"),
    ("`iref`", "in", "20 uA into the block", "reference current"),
    ("`ctle0` to `ctle2`", "in", "CMOS, static", "CTLE peaking code"),
    ("`thr0_0` to `thr2_7`", "in", "CMOS, static", "8-bit threshold codes of the upper, middle and lower slicers"),
    ("`d0` to `d23`", "out", "CMOS, 2 Gb/s", "`d[8*s+k]` is slicer `s`, stream `k`"),
    ("`clk2g`", "out", "CMOS", "2 GHz clock for the logic"),
    ("`vdd`, `vss`", "supply", "0.7 V +/-5%", ""),
)


# Reading the run

def printed_figures(text):
    """Return every 'name = number' line of a log as name -> list of values, in order."""
    found = {}
    for line in text.splitlines():
        match = deck.FIGURE.match(line)
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise DatasheetError(f"'{line.strip()}' is not a number") from None
    return found


def parse_folder(folder):
    """Return the corner and the settings of a run folder's name, such as ss_temp_-40."""
    corner, *rest = folder.split("_")
    if len(rest) % 2:
        raise DatasheetError(f"{folder} is not a corner folder of the form CORNER_NAME_VALUE")
    settings = {}
    for key, value in zip(rest[0::2], rest[1::2]):
        try:
            settings[key] = float(value)
        except ValueError:
            raise DatasheetError(f"{folder} sets {key} to {value}, which is not a number") from None
    return corner, settings


def folder_of(where):
    """Return the run folder of a values.csv place, such as 'ss temp=-40'."""
    return where.strip().replace(" ", "_").replace("=", "_")


def condition(folder):
    """Return the process, supply, temperature and parameters of a run folder."""
    corner, settings = parse_folder(folder)
    table = corners.corners()
    if corner not in table:
        raise DatasheetError(f"{folder} names no corner of the locked limits")
    base = table[corner]
    params = dict(base["params"])
    params.update({key: value for key, value in settings.items() if key not in ("vdd", "temp")})
    return {"process": base["process"], "vdd": settings.get("vdd", base["vdd"]),
            "temp": settings.get("temp", base["temp"]), "params": params}


def condition_label(folder):
    """Return a short name of a run folder: the corner, a crossing's name, or the corner with its wires."""
    corner, settings = parse_folder(folder)
    if not settings:
        return corner
    if set(settings) == {"wirescale"}:
        return f"{corner} wires x{settings['wirescale']:g}"
    found = condition(folder)
    table = corners.corners()
    for name in corners.CROSSINGS:
        crossing = table[name]
        if (crossing["process"] == found["process"] and np.isclose(crossing["vdd"], found["vdd"])
                and np.isclose(crossing["temp"], found["temp"])
                and all(np.isclose(crossing["params"].get(key, 1.0), found["params"].get(key, 1.0))
                        for key in ("rscale", "cscale", "wirescale"))):
            return name
    return folder


class Run:
    """One sign-off run folder: report.json, spec/values.csv and a folder a bench and corner."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.logs = {}

    def path(self, bench, folder, name=""):
        return self.folder / "spec" / bench / folder / name

    def log(self, bench, folder):
        """Return a bench run's log: command.log for a command bench, run.log for a deck, or None."""
        for name in ("command.log", "run.log"):
            if self.path(bench, folder, name).is_file():
                return self.path(bench, folder, name)
        return None

    def figures(self, bench, folder):
        if (bench, folder) not in self.logs:
            path = self.log(bench, folder)
            if path is None:
                raise DatasheetError(f"spec/{bench}/{folder} holds no command.log or run.log")
            self.logs[bench, folder] = printed_figures(path.read_text(errors="replace"))
        return self.logs[bench, folder]

    def value(self, bench, folder, name):
        """Return the one value that a bench printed under a name."""
        values = self.figures(bench, folder).get(name)
        if not values:
            raise DatasheetError(f"spec/{bench}/{folder}: {name} was not printed")
        if len(set(values)) > 1:
            raise DatasheetError(f"spec/{bench}/{folder}: {name} was printed {len(values)} times with different "
                                 f"values, so the page cannot tell which one to show")
        return values[0]

    def command(self, bench, folder):
        """Return what ran a bench, from its log's .cmd file, shortened to the command itself."""
        log = self.log(bench, folder)
        cmd = log.with_name(log.name + ".cmd") if log else None
        if cmd is None or not cmd.is_file():
            raise DatasheetError(f"spec/{bench}/{folder} holds no command.log.cmd or run.log.cmd")
        text = cmd.read_text().strip()
        inner = re.search(r"bash -e -o pipefail -c '(.*)'$", text)
        if inner:
            return inner.group(1)
        if re.search(r"\bngspice -b\b", text):
            return f"ngspice -b {pathlib.Path(text.split()[-1]).name}"
        return text

    def report(self):
        path = self.folder / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path} is not JSON: {error}") from None
        for key in ("verdict", "figures", "checks"):
            if key not in report:
                raise DatasheetError(f"{path} has no {key}")
        if "spec" not in report["checks"]:
            raise DatasheetError(f"{path} has no spec check")
        return report

    def values(self):
        """Return the rows of spec/values.csv as (row, where, value, unit, netlist)."""
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} lacks its header row,where,value,unit,netlist")
            found = []
            for number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number} has no numeric value") from None
                found.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
        return found


# Needs of the page

@dataclasses.dataclass(frozen=True)
class Need:
    """What the page reads from one bench folder: printed figures and files."""

    bench: str
    folder: str
    names: tuple = ()
    files: tuple = ()


def needs():
    """Return everything the page reads from the bench folders of a run, section by section."""
    found = []
    for section in SECTIONS:
        names = tuple(dict.fromkeys(name for line in section.figures for name in line.names))
        for folder in section.folders:
            found.append(Need(section.bench, folder, names, tuple(section.files.get(folder, ()))))
    return found


def value_needs(run, rows):
    """Return the bench folder and figure behind every value of spec/values.csv."""
    benches = {row.name: row for row in rows}
    found = {}
    for name, where, _, _, _ in run.values():
        if name in benches:
            key = (benches[name].bench, folder_of(where))
            found.setdefault(key, set()).add(benches[name].quantity)
    return [Need(bench, folder, tuple(sorted(names))) for (bench, folder), names in found.items()]


def missing(run, wanted):
    """Return one line for each folder, log, figure or file of wanted that the run lacks."""
    lines = []
    for need in wanted:
        place = f"spec/{need.bench}/{need.folder}"
        if not run.path(need.bench, need.folder).is_dir():
            lines.append(f"{place}: the folder is missing, so the {need.bench} bench did not run at {need.folder}")
            continue
        if need.names:
            if run.log(need.bench, need.folder) is None:
                lines.append(f"{place}: neither command.log nor run.log is there")
            else:
                log = run.log(need.bench, need.folder)
                if not log.with_name(log.name + ".cmd").is_file():
                    lines.append(f"{place}: {log.name}.cmd, the command that made the folder, is missing")
                printed = run.figures(need.bench, need.folder)
                lines += [f"{place}: {name} was not printed" for name in need.names if name not in printed]
        lines += [f"{place}/{name}: the file is missing" for name in need.files
                  if not run.path(need.bench, need.folder, name).is_file()]
    return lines


# Specification rows

@dataclasses.dataclass(frozen=True)
class Row:
    """One [[spec]] row of the configuration."""

    name: str
    bench: str
    quantity: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool


def config_rows(config=CONFIG):
    """Return the [[spec]] rows of the included limits and then of the configuration itself."""
    config = pathlib.Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config} is missing")
    own = tomllib.loads(config.read_text())
    tables = []
    if "include" in own:
        included = pathlib.Path(own["include"])
        included = included if included.is_absolute() else ROOT / included
        if not included.is_file():
            raise DatasheetError(f"{config} includes {own['include']}, which is missing")
        tables.append(tomllib.loads(included.read_text()))
    tables.append(own)
    rows = []
    for table in tables:
        for entry in table.get("spec", []):
            bench, _, quantity = entry["figure"].partition(".")
            rows.append(Row(entry["name"], bench, quantity, entry.get("about", ""), entry.get("unit", ""),
                            entry.get("min"), entry.get("max"), bool(entry.get("stretch", False))))
    return rows


def limit_text(row):
    """Return the row's limit in words, as 'at least 40 mV'."""
    unit = f" {row.unit}" if row.unit else ""
    words = [f"at least {row.minimum:g}{unit}" if row.minimum is not None else "",
             f"at most {row.maximum:g}{unit}" if row.maximum is not None else ""]
    return ", ".join(word for word in words if word) or "no limit"


def source_of(bench, name):
    """Return where a bench's figure comes from."""
    if bench == "model":
        return MODEL
    if bench == "logic":
        return RTL
    if bench == "flow":
        return FLOW
    if bench == "lane":
        for line in LANE.figures:
            if name in line.names:
                return line.source
    return SCHEMATIC


def spec_table(run, report, rows):
    """Return the specification's rows as table lines: limit, values by place, source and verdict."""
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\S+), ([^:]+): (.*)$", note)
        if match:
            notes[match.group(1)] = (match.group(2), match.group(3))
    values = {}
    for name, where, value, unit, netlist in run.values():
        if netlist not in ("schematic", "configured"):
            raise DatasheetError(f"values.csv gives {name} at {where} from a {netlist} netlist, and this page "
                                 f"states that no figure comes from an extracted layout")
        values.setdefault(name, []).append((where, value))
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")

    lines = ["| Row | Requirement | Bench | Limit | Values | Source | Verdict |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.stretch:
            if row.name not in notes:
                raise DatasheetError(f"report.json has no note on the stretch row {row.name}")
            status, text = notes[row.name]
            verdict = f"stretch, {status}"
        else:
            if row.name not in items:
                raise DatasheetError(f"report.json has no item for the row {row.name}")
            item = items[row.name]
            status, text = item["status"], item.get("text", "")
            verdict = status + (", on the pending list" if item.get("pending") else "")
        found = values.get(row.name, [])
        cell = ", ".join(f"{condition_label(folder_of(where))} {value:.4g}" for where, value in found)
        if not found:
            cell = "none"
            verdict += f": {text}" if text else ""
        about = (row.about or row.name).replace("|", "\\|")
        lines.append(f"| `{row.name}` | {about} | `{row.bench}` | {limit_text(row)} | {cell} | "
                     f"{source_of(row.bench, row.quantity)} | {verdict} |")
    return lines


# Figure tables

def cell(run, bench, folder, line):
    """Return one cell: the line's figures at one folder, formatted and joined."""
    parts = []
    for name in line.names:
        value = run.value(bench, folder, name)
        if line.digits is None:
            if not float(value).is_integer():
                raise DatasheetError(f"spec/{bench}/{folder}: {name} = {value:g} is not a whole number")
            parts.append(f"{int(value)}")
        else:
            parts.append(f"{value:.{line.digits}f}")
    return ", ".join(parts)


def figure_table(run, section, headings=None):
    """Return the lines of one bench's table, a column a folder, headed by its folder's name."""
    headings = headings or [f"`{section.bench}/{folder}`" for folder in section.folders]
    lines = ["| Figure | Unit | Source | " + " | ".join(headings) + " |", "|---|---|---|" + "---|" * len(headings)]
    for line in section.figures:
        cells = [cell(run, section.bench, folder, line) for folder in section.folders]
        lines.append(f"| {line.label} | {line.unit} | {line.source} | " + " | ".join(cells) + " |")
    return lines


def block_table(run, blocks=BLOCKS):
    """Return the block benches' figures, a column a condition, and each row names its bench's folders."""
    shown = [folder for folder in CONDITION_ORDER
             if any(folder in section.folders for _, section in blocks)]
    lines = ["| Block | Figure | Unit | " + " | ".join(condition_label(folder) for folder in shown) + " | Run |",
             "|---|---|---|" + "---|" * len(shown) + "---|"]
    for block, section in blocks:
        for line in section.figures:
            cells = [cell(run, section.bench, folder, line) if folder in section.folders else "not run"
                     for folder in shown]
            lines.append(f"| {block} | {line.label} | {line.unit} | " + " | ".join(cells)
                         + f" | `spec/{section.bench}/` |")
    return lines


# Plot data

def read_eye_traces(path):
    """Return the levels, sampling instants (s), offsets (s) and traces (V) of a lane's eye_traces.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 2 or not rows[0].startswith("level,instant_ps,"):
        raise DatasheetError(f"{path} has no header of level, instant_ps and offsets, or no trace")
    try:
        offsets = np.array([float(field) for field in rows[0].split(",")[2:]]) * 1e-12
        table = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path} holds a field that is not a number") from None
    if table.ndim != 2 or table.shape[1] != offsets.size + 2:
        raise DatasheetError(f"{path} has rows of unequal length")
    levels = table[:, 0].astype(int)
    if not np.all(np.isin(levels, range(4))) or not np.any(np.abs(offsets) < 1e-16):
        raise DatasheetError(f"{path} has a level outside 0 to 3 or no column at the sampling instant")
    return levels, table[:, 1] * 1e-12, offsets, table[:, 2:] * 1e-3


def eyes_at_instant(levels, offsets, traces):
    """Return the three eyes at offset zero: lowest of each upper level less highest of the one below."""
    column = int(np.argmin(np.abs(offsets)))
    return measure.eye_heights(traces[:, column], levels)


def bathtub_edges(thresholds, rates, rate=model.RATE):
    """Return the thresholds at which one bathtub crosses rate, interpolated in log rate, or None if it
    stays above rate everywhere."""
    below = np.nonzero(rates <= rate)[0]
    if below.size == 0:
        return None
    first, last = below[0], below[-1]
    if first == 0 or last == rates.size - 1:
        raise DatasheetError("the bathtub stays below the rate at the edge of its span")
    logs = np.log10(np.maximum(rates, 1e-300))
    target = np.log10(rate)

    def between(a, b):
        return thresholds[a] + (target - logs[a]) * (thresholds[b] - thresholds[a]) / (logs[b] - logs[a])

    return between(first - 1, first), between(last, last + 1)


def training_steps(trace, cycle=training.CYCLE):
    """Return the time in seconds, the state names and the codes (CTLE, upper, middle, lower) of a trace."""
    if not trace:
        raise DatasheetError("the bring-up trace is empty")
    try:
        cycles = np.array([row[0] for row in trace], dtype=float)
        states = [str(row[1]) for row in trace]
        codes = np.array([row[2:6] for row in trace], dtype=int)
    except (TypeError, ValueError, IndexError):
        raise DatasheetError("the bring-up trace has a row that is not [cycle, state, ctle, upper, middle, lower]") \
            from None
    if codes.shape[1] != 4 or np.any(np.diff(cycles) < 0):
        raise DatasheetError("the bring-up trace has rows out of order or of the wrong length")
    unknown = sorted(set(states) - set(training.STATE_NAMES))
    if unknown:
        raise DatasheetError(f"the bring-up trace names states the logic lacks: {', '.join(unknown)}")
    return cycles * cycle, states, codes


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(picture, path, note):
    """Save a plot with a footnote naming its run, and fail if it comes out large."""
    plt = pyplot()
    picture.text(0.01, 0.01, note, fontsize=6, color="gray")
    picture.savefig(path, dpi=80)
    plt.close(picture)
    check_size(path)


def check_size(path):
    size = pathlib.Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, above the {PLOT_BYTES} bytes of a datasheet plot")


def plot_eye(path, levels, offsets, traces, heights, title, note):
    plt = pyplot()
    picture, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    for level in range(4):
        rows = traces[levels == level]
        axes.plot(offsets * 1e12, rows.T * 1e3, color=colours[level], linewidth=0.5, antialiased=False)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("CTLE output (mV differential)")
    axes.set_title(f"{title}: eyes {', '.join(f'{height * 1e3:.1f}' for height in heights)} mV", fontsize=9)
    axes.grid(True, alpha=0.3)
    picture.tight_layout(rect=(0, 0.03, 1, 1))
    save(picture, path, note)


def plot_bathtub(path, thresholds, rates, phases, smallest, chosen, title, note):
    plt = pyplot()
    picture, (left, right) = plt.subplots(1, 2, figsize=(7, 3.3), dpi=80)
    for eye, name in enumerate(("lower", "middle", "upper")):
        left.semilogy(thresholds[eye] * 1e3, np.maximum(rates[eye], 1e-30), linewidth=1, label=name)
        edges = bathtub_edges(thresholds[eye], rates[eye])
        if edges is not None:
            left.plot(np.array(edges) * 1e3, [model.RATE] * 2, "k|", markersize=8)
    left.axhline(model.RATE, color="gray", linestyle="--", linewidth=0.8)
    left.set_ylim(1e-18, 1)
    left.set_xlabel("threshold at the preamp inputs (mV)")
    left.set_ylabel("symbol error rate")
    left.legend(fontsize=7, loc="lower left")
    left.grid(True, alpha=0.3)
    right.plot((phases - chosen) * 1e12, smallest * 1e3, color="tab:blue")
    right.axvline(0, color="black", linewidth=0.8)
    right.axhline(0, color="gray", linewidth=0.8)
    right.set_ylim(-smallest.max() * 1e3, 1.2 * smallest.max() * 1e3)
    right.set_xlabel("phase from the chosen one (ps)")
    right.set_ylabel("smallest 1e-12 eye (mV)")
    right.grid(True, alpha=0.3)
    picture.suptitle(title, fontsize=9)
    picture.tight_layout(rect=(0, 0.04, 1, 0.97))
    save(picture, path, note)


def plot_training(path, time, states, codes, title, note):
    plt = pyplot()
    picture, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=80, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    order = {name: index for index, name in enumerate(training.STATE_NAMES)}
    top.step(time * 1e6, [order[state] for state in states], where="post", color="black", linewidth=1)
    visited = sorted({order[state] for state in states})
    top.set_yticks(visited, [training.STATE_NAMES[index] for index in visited], fontsize=6)
    top.grid(True, alpha=0.3)
    for column, name in zip((1, 2, 3), ("upper", "middle", "lower")):
        bottom.step(time * 1e6, codes[:, column], where="post", linewidth=1, label=f"{name} threshold")
    bottom.set_ylabel("threshold code")
    bottom.set_xlabel("time after reset (us)")
    ctle = bottom.twinx()
    ctle.step(time * 1e6, codes[:, 0], where="post", color="black", linestyle=":", linewidth=1, label="CTLE code")
    ctle.set_ylabel("CTLE code")
    ctle.set_ylim(-0.5, 7.5)
    handles = bottom.get_legend_handles_labels()[0] + ctle.get_legend_handles_labels()[0]
    bottom.legend(handles=handles, fontsize=6, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    bottom.grid(True, alpha=0.3)
    top.set_title(title, fontsize=9)
    picture.tight_layout(rect=(0, 0.03, 1, 1))
    save(picture, path, note)


def copy_routed(source, path):
    """Copy the flow's picture of the routed logic, scaled down until it is small enough."""
    shutil.copyfile(source, path)
    if pathlib.Path(path).stat().st_size <= PLOT_BYTES:
        return "copied"
    from PIL import Image
    with Image.open(source) as image:
        image = image.convert("RGB")
        scale = 1.0
        while pathlib.Path(path).stat().st_size > PLOT_BYTES and scale > 0.1:
            scale *= 0.8
            size = (max(1, int(image.width * scale)), max(1, int(image.height * scale)))
            image.resize(size).save(path, optimize=True)
    check_size(path)
    return f"scaled to {scale:.0%} to stay under {PLOT_BYTES} bytes"


# Page

class Page:
    """Collect the plots and lines of the page while reading the run."""

    def __init__(self, run, doc, name):
        self.run = run
        self.doc = pathlib.Path(doc)
        self.name = name
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def note(self, bench, folder, source):
        return f"run {self.name}, spec/{bench}/{folder}, {source}, made by wespa/datasheet.py"


def say(message):
    print(f"[datasheet] {message}", flush=True)


def build(run_folder, doc, config=CONFIG, pending=PENDING, command=None):
    """Check the run, then write the page and its plots into doc, and return the page's path."""
    run = Run(run_folder)
    name = display_path(run.folder)
    command = command or f"make datasheet RUN={name}"

    # Check that every folder, log, figure and file is there
    say(f"checking {run.folder}")
    if not run.folder.is_dir():
        raise DatasheetError(f"the run folder {run.folder} is missing")
    lacking = [f"{file}: the file is missing" for file in ("report.json", "spec/values.csv")
               if not (run.folder / file).is_file()]
    lacking += missing(run, needs())
    rows = config_rows(config)
    if not lacking:
        lacking += missing(run, value_needs(run, rows))
    if lacking:
        raise DatasheetError(f"the run lacks {len(lacking)} item(s) that the page needs:\n  " + "\n  ".join(lacking))
    report = run.report()
    doc = pathlib.Path(doc)
    doc.mkdir(parents=True, exist_ok=True)

    # Write into a scratch folder first, so that a failure leaves doc as it was
    with tempfile.TemporaryDirectory(dir=doc, prefix=".datasheet-") as scratch:
        page = Page(run, scratch, name)
        say("specification rows")
        specification = spec_table(run, report, rows)
        say("plots")
        plots = make_plots(page)
        say("page")
        write_page(page, report, specification, plots, command, pending, config)
        (page.doc / PAGE).write_text("\n".join(page.lines) + "\n")
        for made in sorted(page.doc.iterdir()):
            made.replace(doc / made.name)
    path = doc / PAGE
    say(f"wrote {path} and {len(plots)} plots")
    return path


def display_path(folder):
    folder = pathlib.Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def make_plots(page):
    """Write every plot and return, by kind, the file name and what the caption needs."""
    run, doc = page.run, page.doc
    plots = {}

    # Check that the channel model is the netlist that the benches ran
    if not CHANNEL_NETLIST.is_file() or CHANNEL_NETLIST.read_text() != channel.netlist():
        raise DatasheetError(f"{CHANNEL_NETLIST} is not the netlist of wespa/channel.py's model, so the channel "
                             f"plot would not show the channel that the benches ran")
    channel.plot(doc / CHANNEL_PLOT, note="model of wespa/channel.py, as in benches/channel.sp, "
                                          "made by wespa/datasheet.py")
    check_size(doc / CHANNEL_PLOT)
    plots["channel"] = CHANNEL_PLOT

    # Fold each lane's eye traces
    for corner in EYE_CORNERS:
        levels, _, offsets, traces = read_eye_traces(run.path("lane", corner, "eye_traces.csv"))
        heights = eyes_at_instant(levels, offsets, traces)
        printed = np.array([run.value("lane", corner, f"eye_{eye}_mv") for eye in ("lower", "middle", "upper")])
        if np.max(np.abs(heights * 1e3 - printed)) > EYE_TOLERANCE * 1e3:
            raise DatasheetError(f"spec/lane/{corner}/eye_traces.csv gives eyes of {np.round(heights * 1e3, 2)} mV "
                                 f"at the sampling instants, where the lane printed {printed} mV")
        path = EYE_PLOT.format(corner)
        plot_eye(doc / path, levels, offsets, traces, heights, f"Lane at {corner}, schematic",
                 page.note("lane", corner, SCHEMATIC))
        plots[f"eye_{corner}"] = path

    # Rebuild the model at the code and phase that the model bench chose
    folder = BATHTUB_CORNER
    results = block_results.read(run.path("model", folder, "block_results.json"))
    link = model.Model(results)
    code = int(run.value("model", folder, "ctle_code"))
    phase = run.value("model", folder, "phase_ps") * 1e-12
    eyes = link.statistical_eyes(code, phase)
    printed = run.value("model", folder, "eye_1e12_mv") * 1e-3
    if abs(eyes.min() - printed) > MODEL_EYE_TOLERANCE:
        raise DatasheetError(f"the model rebuilt from spec/model/{folder}/block_results.json gives a smallest "
                             f"1e-12 eye of {eyes.min() * 1e3:.3f} mV at code {code} and {phase * 1e12:.3f} ps, "
                             f"where the run printed {printed * 1e3:.3f} mV")
    thresholds, rates = link.bathtubs(code, phase)
    half = int(round(model.UNIT_INTERVAL / 2 / model.SCAN_STEP))
    phases = phase + model.SCAN_STEP * np.arange(-half, half + 1)
    phases = phases[(phases >= 0) & (phases < link.window)]
    smallest = np.array([link.statistical_eyes(code, point).min() for point in phases])
    plot_bathtub(doc / BATHTUB_PLOT, thresholds, rates, phases, smallest, phase,
                 f"Model at {folder}, CTLE code {code}, {phase * 1e12:.1f} ps: bathtubs and phase scan at 1e-12",
                 page.note("model", folder, MODEL))
    plots["bathtub"] = (BATHTUB_PLOT, code, phase, eyes)

    # Draw the logic bench's nominal bring-up
    path = run.path("logic", "tt", f"{TRAINING_CASE}/{TRAINING_CASE}.result.json")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    for key in ("trace", "ready", "cycles", "ctle_code", "thr_codes"):
        if key not in result:
            raise DatasheetError(f"{path} has no {key}")
    time, states, codes = training_steps(result["trace"])
    if list(codes[-1]) != [result["ctle_code"], *result["thr_codes"]]:
        raise DatasheetError(f"{path}: the trace ends at codes {list(codes[-1])}, but the logic reported "
                             f"{[result['ctle_code'], *result['thr_codes']]}")
    plot_training(doc / TRAINING_PLOT, time, states, codes,
                  f"Logic bench, case {TRAINING_CASE}: state and codes of the bring-up",
                  page.note("logic", "tt", RTL))
    plots["training"] = (TRAINING_PLOT, result, time[-1])

    # Copy the flow's picture of the routed logic
    how = copy_routed(run.path("flow", "tt", ROUTED), doc / ROUTED_PLOT)
    plots["routed"] = (ROUTED_PLOT, how)
    return plots


def config_decks(config=CONFIG):
    """Return the deck of each deck bench of the configuration, by bench name."""
    table = tomllib.loads(pathlib.Path(config).read_text())
    return {entry["name"]: entry["deck"] for entry in table.get("bench", []) if "deck" in entry}


def runs_table(run, decks):
    """Return one line a bench: its folders and the command that ran it."""
    lines = ["| Bench | Folders under `spec/` | Command |", "|---|---|---|"]
    for section in SECTIONS:
        commands = sorted({run.command(section.bench, folder) for folder in section.folders})
        if section.bench in decks:
            commands = [f"{text}, the deck {decks[section.bench]}" if text.startswith("ngspice") else text
                        for text in commands]
        folders = ", ".join(f"`{section.bench}/{folder}`" for folder in section.folders)
        lines.append(f"| `{section.bench}` | {folders} | " + "<br>".join(f"`{text}`" for text in commands) + " |")
    return lines


def conditions_table():
    """Return the conditions of every folder name that the page shows."""
    lines = ["| Label | Folder | Process | VDD (V) | Temperature (degC) | Resistors | Capacitors | Wires |",
             "|---|---|---|---|---|---|---|---|"]
    for folder in CONDITION_ORDER:
        found = condition(folder)
        params = found["params"]
        lines.append(f"| {condition_label(folder)} | `{folder}` | {found['process']} | {found['vdd']:g} | "
                     f"{found['temp']:g} | x{params['rscale']:g} | x{params['cscale']:g} | "
                     f"x{params['wirescale']:g} |")
    return lines


def pending_table(report, pending=PENDING):
    """Return the pending rows with their state in the run, then the run's open items that no row names."""
    pending = pathlib.Path(pending)
    if not pending.is_file():
        raise DatasheetError(f"{pending} is missing")
    rows = []
    for number, line in enumerate(pending.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{pending}:{number} gives {key} no reason")
        rows.append((key, reason.strip()))
    items = {}
    for check, data in report["checks"].items():
        for item in data.get("items", []):
            items[f"{report.get('name', '')}:{check}:{item['name']}"] = item
    lines = ["| Item | In this run | Reason |", "|---|---|---|"]
    for key, reason in rows:
        if ":" in key:
            item = items.get(key)
            state = f"{item['status']}: {item.get('text', '')}" if item else "not in the run's report"
        else:
            state = "not a row or check of the run"
        lines.append(f"| `{key}` | {state.replace('|', '/')} | {reason.replace('|', '/')} |")
    named = {key for key, _ in rows}
    for key, item in items.items():
        if item["status"] != "pass" and key not in named:
            lines.append(f"| `{key}` | {item['status']}: {item.get('text', '').replace('|', '/')} | "
                         f"open in the run, with no pending row |")
    for key in report.get("not_run", []):
        lines.append(f"| `{key}` | not run | listed as not run in the report |")
    return lines


def write_page(page, report, specification, plots, command, pending, config):
    run = page.run
    verdict = str(report["verdict"])
    meaning = {"PASS": "The run is signed off.",
               "OPEN": "The run is not signed off, and every item that failed stands on the pending list below.",
               }.get(verdict, "The run is not signed off, and some item that failed is not on the pending list.")
    bits = int(run.value("lane", "tt", "symbols_checked")) * 2
    bound = 1 - (1 - CONFIDENCE) ** (1 / bits)
    bathtub, code, phase, eyes = plots["bathtub"]
    training_plot, result, trained = plots["training"]
    routed, how = plots["routed"]

    page.add(
        "# wespa datasheet", "",
        f"This page and its plots are generated by `{command}` (`wespa/datasheet.py`) from the sign-off run "
        f"in `{page.name}`. Hand edits are lost when the page is generated again, so change the generator, "
        f"the design or the block notes instead.", "",
        "wespa receives 32 Gb/s PAM4 at 16 GBd from a pad pair and delivers 24 deserialized slicer bits at "
        "2 Gb/s with clk_2g to its logic, on the ASAP7 0.7 V FinFET models. One CTLE stage equalizes, three "
        "preamps with threshold DACs slice, and coupled-latch CML 1:2 stages sample and deserialize. The logic "
        "finishes the last 1:2 stage and the Gray decode into a 32-bit word at 1 GHz, and trains the slice "
        "itself by searching the CTLE code and each slicer's threshold while it counts PRBS7 errors.", "",
        f"The run's verdict is {verdict}. {meaning} Only a run whose verdict is PASS is signed off.", "",
        "## Sources", "",
        "Each figure below names the bench and the folder of the run that made it, under `spec/` of the run, "
        "and says where it comes from.", "",
        "| Source | Meaning |", "|---|---|",
        *[f"| {key} | {text} |" for key, text in SOURCES.items()], "",
        "No analog figure comes from an extracted layout, because nothing analog is drawn on this kit. The run's "
        "values table marks every value schematic or configured, and the generator stops if one comes from a "
        "layout. The flow's figures are the flow's own timing of the routed logic.", "",
        "## Ports", "",
        "| Port | Direction | Level | Function |", "|---|---|---|---|",
        *[f"| {port} | {direction} | {level} | {function} |" for port, direction, level, function in PORTS], "",
        "## Conditions", "",
        "A run folder is named after its corner and the settings it changes. The crossings are the "
        "specification's ranges beyond the three corners.", "",
        *conditions_table(), "",
        "## Specification", "",
        "The rows below are the specification's and the project's own, with each limit as the configuration "
        f"gives it and the verdict of the run. A value at a place comes from `spec/BENCH/FOLDER`, with the "
        f"folder of that place in the table of conditions.", "",
        *specification, "",
        "## Lane", "",
        "The lane bench runs the block simulations, the model built on them, the logic's bring-up on the model "
        "and the transistor lane at the codes that the logic found, all at its own corner. The last column is "
        "the lane at ss with every wire load doubled, which is the one layout step on this kit.", "",
        *figure_table(run, LANE), "",
        f"The lane compares {bits // 2} symbols of noiseless transient simulation, since ngspice's devices make "
        f"no noise in a transient. No error in {bits} bits bounds the bit error rate only below "
        f"{bound:.1e} at {CONFIDENCE:.0%} confidence, so the lane shows no low error rate.", "",
        *[line for corner in EYE_CORNERS for line in (
            f"![Lane eye at {corner}]({plots[f'eye_{corner}']})", "",
            f"The CTLE output of `spec/lane/{corner}` (schematic) about each of the lane's own sampling "
            f"instants, one trace a compared symbol, coloured by the level sent, from the lane's "
            f"`eye_traces.csv`. The eyes at the instant agree with the lane's printed eyes.", "")],
        "## Model", "",
        f"The model bench runs the block simulations and the model at {BATHTUB_CORNER} in the sign-off run. "
        f"The model's eyes at 1e-12 are estimates. They assume {model.NOISE_RMS * 1e3:g} mV rms of input-referred "
        f"noise, {model.JITTER_RMS * 1e12:g} ps rms of random jitter on the sampling instant, independent and "
        f"equally likely PAM4 symbols, and a slice that is linear apart from the CTLE's measured compression of "
        f"the outer levels.", "",
        *figure_table(run, MODEL_SECTION), "",
        f"![Model bathtubs at {BATHTUB_CORNER}]({bathtub})", "",
        f"The model rebuilt from `spec/model/{BATHTUB_CORNER}/block_results.json` at CTLE code {code} and "
        f"{phase * 1e12:.1f} ps, the code and phase that the bench chose. On the left is the symbol error rate "
        f"against the threshold across each eye, where the span under 1e-12 is that eye at 1e-12 "
        f"({', '.join(f'{eye * 1e3:.1f}' for eye in eyes)} mV). On the right is the smallest 1e-12 eye against "
        f"the sampling phase at that code.", "",
        "## Blocks", "",
        "Every block bench biases from `bias_gen` on a 20 uA reference and loads its block with its real next "
        "stage, and the coupled-latch bench takes its clocks from the real clock path. A bench runs only where "
        "a row of the specification needs it, so a condition that no row asks for shows as not run. A value "
        "comes from `spec/BENCH/FOLDER`, with the bench in the last column and the folder of its condition in "
        "the table of conditions.", "",
        *block_table(run), "",
        "## Logic", "",
        "The logic bench runs its cases closed around the model's tables at tt and ss, with the reset test in Icarus.", "",
        *figure_table(run, LOGIC), "",
        f"![Bring-up trace]({training_plot})", "",
        f"The bring-up of case `{TRAINING_CASE}` in `spec/logic/tt` ({RTL}). It ended "
        f"{'ready' if result['ready'] else 'without ready'} after {result['cycles']} clk_2g cycles at CTLE code "
        f"{result['ctle_code']} and threshold codes {', '.join(map(str, result['thr_codes']))}, and its last "
        f"code changed at {trained * 1e6:.1f} us.", "",
        "## Flow", "",
        *figure_table(run, FLOW_SECTION), "",
        f"![Routed logic]({routed})", "",
        f"The routed logic, from `spec/flow/tt/{ROUTED}` ({how}).", "",
        "## Trim", "",
        "The trim bench draws mismatch over fixed seeds and runs the logic's threshold search on the preamp and "
        "sampler.", "",
        *figure_table(run, TRIM), "",
        "## Channel", "",
        f"![Channel loss]({plots['channel']})", "",
        "The |S21| of one side of the project's channel model (`wespa/channel.py`), whose netlist "
        "`benches/channel.sp` every bench with a channel runs. It is the model's, not a run's.", "",
        "## Runs", "",
        "The command that made each bench folder, as the run recorded it.", "",
        *runs_table(run, config_decks(config)), "",
        "## Pending", "",
        "The pending list of the project, with each item's state in this run, and the run's open items that no "
        "pending row names.", "",
        *pending_table(report, pending),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md and its plots from a sign-off run")
    parser.add_argument("run", nargs="?", help="sign-off run folder, such as build/signoff/wespa")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the page and its plots")
    parser.add_argument("--list", action="store_true", help="list the folders, figures and files the page needs")
    args = parser.parse_args(argv)
    if args.list:
        print("report.json")
        print("spec/values.csv, and every bench folder that it names")
        print("in each folder below, command.log (a command bench) or run.log (a deck), each with its .cmd file")
        for need in needs():
            parts = [f"{name}" for name in need.names] + [f"file {name}" for name in need.files]
            print(f"spec/{need.bench}/{need.folder}: {', '.join(parts)}")
        return 0
    if not args.run:
        parser.error("give the run folder")
    try:
        build(args.run, args.doc)
    except (DatasheetError, block_results.BlockResultsError, model.ModelError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
