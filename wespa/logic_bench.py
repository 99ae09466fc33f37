"""Logic bench: cocotb cases closed around the model"""

import argparse
import os
import pathlib
import shutil
import sys
import time

import numpy as np

from wespa import slice_table, training

ROOT = training.ROOT
TABLE = ROOT / "tests" / "cases" / "slice_table_tt.json"
SS_TABLE = ROOT / "tests" / "cases" / "slice_table_ss.json"
DEFAULT_FOLDER = ROOT / "build" / "runs" / "logic"

CODE_TOLERANCE = 4
EDGE_TOLERANCE = 2
OFFSET_SIGMA = 19e-3
SPAN_SIGMAS = 3
SPAN_TOLERANCE = 2
SHORT_SETTLE = 0
BENCH_WRITES = [[training.CM_WAIT, 2]]

# The logic's own pipeline is a word shorter than the 4 words that it waits, so a settling
# wait of no words covers a slice latency of 1 ns
COVERED_LATENCY = 1.0e-9

# The shortest dwell whose 8 words of 16 symbols see every symbol of the 127-symbol pattern
SHORT_DWELL = 8
SHORT_WRITES = BENCH_WRITES + [[training.DWELL, SHORT_DWELL]]

# Reset values of the logic, as in its register table
RESET_CODES = (3, 166, 128, 89)
MIN_SPAN = 8
SLOT_MARGIN_WORDS = 48
WORDS_SLOTS = 16

# Non-monotonic DAC step of the trim bench's seed 4 at ff, next to the lower eye's lower edge
STEP_CODE = 64
STEP_FALL = 11.2e-3
STEP_GAP = 0.6e-3

# Eyes made narrower than the minimum span, and the depth of a closed eye
NARROW_CODES = 6
CLOSED_DEPTH = 0.02

SLICER_NAMES = ("upper", "middle", "lower")
SEARCH_STATES = ("ctle", "middle", "upper", "lower")


# Stimulus tables

def derived(table, note):
    """Return a copy of a table whose source says how it was derived."""
    return slice_table.SliceTable(
        corner=table.corner, source=f"{note}, derived by wespa.logic_bench from {table.source}",
        unit_interval=table.unit_interval, phase=table.phase, symbols=table.symbols.copy(),
        samples=table.samples.copy(), slopes=table.slopes.copy(), thresholds=table.thresholds.copy(),
        latency=table.latency, noise_rms=table.noise_rms, jitter_rms=table.jitter_rms)


def noiseless(table):
    """Return the table with no noise and no jitter, so that every code errs or not whatever the seed."""
    quiet = derived(table, "noise and jitter set to zero")
    quiet.noise_rms = 0.0
    quiet.jitter_rms = 0.0
    return quiet


def eye_bounds(table, ctle, slicer):
    """Return (highest sample of the level below, lowest of the level above) of a slicer's eye."""
    values = table.samples[ctle]
    level = 3 - slicer
    return values[table.symbols == level - 1].max(), values[table.symbols == level].min()


def close_eye(table, slicer, depth=CLOSED_DEPTH):
    """Lower the level above a slicer's eye until its lowest sample is depth below the level under it."""
    closed = derived(table, f"{SLICER_NAMES[slicer]} eye closed by {depth * 1e3:.1f} mV at every CTLE code")
    level = 3 - slicer
    for code in range(slice_table.CTLE_CODES):
        below, above = eye_bounds(closed, code, slicer)
        closed.samples[code, closed.symbols == level] -= above - below + depth
    return closed


def narrow_eye(table, slicer, height, codes=range(slice_table.CTLE_CODES)):
    """Move the two levels of a slicer's eye towards each other until the eye is height tall, about its centre.

    An eye smaller than height opens to it. Only the CTLE codes given change.
    """
    where = "every CTLE code" if len(codes) == slice_table.CTLE_CODES else f"CTLE codes {list(codes)}"
    narrowed = derived(table, f"{SLICER_NAMES[slicer]} eye set to {height * 1e3:.1f} mV at {where}")
    level = 3 - slicer
    for code in codes:
        below, above = eye_bounds(narrowed, code, slicer)
        move = (above - below - height) / 2
        narrowed.samples[code, narrowed.symbols == level] -= move
        narrowed.samples[code, narrowed.symbols == level - 1] += move
    return narrowed


def scale_dac(table, slicer, code, threshold):
    """Scale a slicer's DAC about zero so that the code given makes the threshold given."""
    scaled = derived(table, f"{SLICER_NAMES[slicer]} DAC scaled to {threshold * 1e3:.1f} mV at code {code}")
    scaled.thresholds[slicer] *= threshold / scaled.thresholds[slicer][code]
    return scaled


def shift_dac(table, slicer, volts):
    """Move every threshold of a slicer's DAC by volts, as an offset of the slicer would."""
    shifted = derived(table, f"{SLICER_NAMES[slicer]} DAC moved {volts * 1e3:+.1f} mV")
    shifted.thresholds[slicer] += volts
    return shifted


def step_dac(table, slicer, ctle, code=STEP_CODE, fall=STEP_FALL, gap=STEP_GAP):
    """Make a slicer's DAC fall by fall from code - 1 to code, next to the lower edge of its eye.

    The DAC is shifted so that code - 3 makes a threshold gap above the highest sample of
    the level below the eye at the CTLE code given, so that codes code - 3 to code - 1 sit
    just inside the eye and the codes from the step on fall back below its edge.
    """
    stepped = derived(table, f"{SLICER_NAMES[slicer]} DAC falling {fall * 1e3:.1f} mV from code {code - 1} "
                             f"to {code}, next to the eye's lower edge at CTLE code {ctle}")
    dac = stepped.thresholds[slicer]
    dac[code:] -= dac[code] - dac[code - 1] + fall
    below, _ = eye_bounds(stepped, ctle, slicer)
    dac += below + gap - dac[code - 3]
    return stepped


def opposite_offsets(outer, sigmas=3, sigma=OFFSET_SIGMA):
    """Return offsets of sigmas a side on an outer slicer and the middle one, of the sign that cuts its eye.

    An upper threshold raised and a middle one lowered would put the middle code inside
    the upper eye, and the lower slicer the other way round.
    """
    sign = 1 if outer == 0 else -1
    offsets = [0.0, -sign * sigmas * sigma, 0.0]
    offsets[outer] = sign * sigmas * sigma
    return offsets


def clean_window(table, ctle, slicer, offset=0.0):
    """Return (low, high) of the widest run of codes that never err on the noiseless table, first on a tie.

    A code never errs when its threshold plus the offset lies at or above every sample of
    the level below the eye and below every sample of the level above. Returns None when
    no code is clean.
    """
    below, above = eye_bounds(table, ctle, slicer)
    made = table.thresholds[slicer] + offset
    clean = list((made >= below) & (made < above)) + [False]
    best, start = None, None
    for code, good in enumerate(clean):
        if good and start is None:
            start = code
        elif not good and start is not None:
            if best is None or code - 1 - start > best[1] - best[0]:
                best = (start, code - 1)
            start = None
    return best


def widest_ctle(table):
    """Return the CTLE code whose middle slicer has the widest run of clean codes, the lower code on a tie."""
    spans = []
    for code in range(slice_table.CTLE_CODES):
        window = clean_window(table, code, 1)
        spans.append(-1 if window is None else window[1] - window[0])
    return int(np.argmax(spans))


def eye_spans(table, sigmas=SPAN_SIGMAS):
    """Return the middle eye at each CTLE code with noise and jitter taken off both sides, in volts."""
    spans = []
    for code in range(slice_table.CTLE_CODES):
        values, slopes = table.samples[code], table.slopes[code]
        spread = sigmas * np.hypot(table.noise_rms, slopes * table.jitter_rms)
        spans.append((values - spread)[table.symbols == 2].min() - (values + spread)[table.symbols == 1].max())
    return np.array(spans)


def lock_sweep_codes(reset=128):
    """Return the middle codes that lock tries in turn: the reset code, then 8 codes out, alternately up and down."""
    codes, above, below, upward = [reset], reset, reset, True
    while True:
        can_up, can_down = above + 8 <= 255, below - 8 >= 0
        if can_up and (upward or not can_down):
            above += 8
            codes.append(above)
            upward = False
        elif can_down:
            below -= 8
            codes.append(below)
            upward = True
        else:
            return codes


# Checks

def flags_of(result):
    return {"no error-free code": result["no_clean"], "railed": result["railed"], "narrow": result["narrow"]}


def threshold_checks(table, result, offsets=(0.0, 0.0, 0.0), tolerance=CODE_TOLERANCE, edge_tolerance=EDGE_TOLERANCE):
    """Check that training ended ready, each threshold near its eye centre and each window at its eye's edges.

    The edges are compared with the widest run of codes that never err on the noiseless
    table, which noise can narrow or widen by a code or two.
    """
    checks = [("ready", result["ready"] == 1 and result["fail"] == 0,
               f"ready {result['ready']}, fail {result['fail']}, state {result['state']}")]
    if result["ready"] != 1:
        return checks
    ctle = result["ctle_code"]
    expected, centres = training.eye_centre_codes(table, ctle, offsets)
    for slicer, name in enumerate(SLICER_NAMES):
        code = result["thr_codes"][slicer]
        checks.append((f"{name} threshold within {tolerance} LSB of the eye centre",
                       abs(code - expected[slicer]) <= tolerance,
                       f"code {code}, centre {expected[slicer]} ({centres[slicer] * 1e3:.1f} mV)"))
    for slicer, name in enumerate(SLICER_NAMES):
        window = clean_window(table, ctle, slicer, offsets[slicer])
        edges = result["edges"][slicer]
        near = window is not None and all(abs(edge - bound) <= edge_tolerance for edge, bound in zip(edges, window))
        checks.append((f"{name} edges within {edge_tolerance} codes of the eye's",
                       near and result["thr_codes"][slicer] == (edges[0] + edges[1]) // 2,
                       f"edges {edges}, eye's clean codes {list(window) if window else None}, "
                       f"code {result['thr_codes'][slicer]}"))
    flags = result["no_clean"] + result["railed"] + result["narrow"] + [result["timed_out"], result["lock_failed"]]
    checks.append(("no flag set", not any(flags), f"status {result['status']:#06x}"))
    return checks


def word_checks(result):
    """Check the words delivered once trained against the pattern."""
    if result["ready"] != 1:
        return [("words in time order", False, "not trained")]
    return [("words in time order", result["word_errors"] == 0 and result["word_symbols"] >= 256,
             f"{result['word_errors']} wrong of {result['word_symbols']} symbols"),
            ("slicer errors counted once trained", result["slicer_errors"] == [0, 0, 0],
             f"counts {result['slicer_errors']}")]


def flag_checks(result, slicer, flag):
    """Check that training failed after all three searches with exactly one flag of one slicer."""
    expected = {name: [0, 0, 0] for name in flags_of(result)}
    expected[flag][slicer] = 1
    return [("ends in fail after the last search",
             result["fail"] == 1 and result["ready"] == 0 and result["failed_state"] == "lower",
             f"ready {result['ready']}, fail {result['fail']}, failed in {result['failed_state']}"),
            (f"only the {SLICER_NAMES[slicer]} slicer flagged, {flag}",
             flags_of(result) == expected and not result["timed_out"] and not result["lock_failed"],
             f"status {result['status']:#06x}, flags {flags_of(result)}")]


def outcome(result):
    """Return what a disturbed run must share with the undisturbed one."""
    keys = ("ready", "fail", "ctle_code", "thr_codes", "edges", "no_clean", "railed", "narrow", "timed_out",
            "lock_failed", "span")
    return {key: result.get(key) for key in keys}


def scanned_ctle_codes(trace):
    """Return the CTLE codes at which the middle search reached code 0 in the CTLE state."""
    return sorted({row[2] for row in trace if row[1] == "ctle" and row[4] == 0})


def clean_step_cycles(trace):
    """Return the most common cycles between middle codes that step up by one in the middle state."""
    rows = [row for row in trace if row[1] == "middle"]
    steps = [later[0] - earlier[0] for before, earlier, later in zip(rows, rows[1:], rows[2:])
             if earlier[4] == before[4] + 1 and later[4] == earlier[4] + 1]
    if not steps:
        return None
    values, counts = np.unique(steps, return_counts=True)
    return int(values[np.argmax(counts)])


class Bench:
    """Run the cases in turn, print each check, and count the failed ones."""

    def __init__(self, table_path, folder, ss_table_path=SS_TABLE):
        self.table_path = pathlib.Path(table_path).resolve()
        self.table = slice_table.read(self.table_path)
        self.ss_table_path = pathlib.Path(ss_table_path).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.failures = 0
        self.cases = 0
        self.missed = []
        self.crashed = []
        self.simulated = 0.0
        self.results = {}
        self.unknown_outputs = None

    def simulate(self, name, module, testcase, config, parameters=None):
        """Run one cocotb test in a folder of its own and add up its CPU time."""
        result = training.run_cocotb(self.folder / name, module, testcase, config, parameters, name=name)
        self.simulated += result.get("cpu_seconds", 0.0)
        self.results[name] = result
        return result

    def bringup(self, name, table_path=None, parameters=None, **config):
        """Run one bring-up of the RTL closed around the model."""
        config.setdefault("writes", BENCH_WRITES)
        config = dict(config, table=str(table_path or self.table_path))
        return self.simulate(name, "wespa.training", "bringup_run", config, parameters)

    def write_table(self, table, name, file_name):
        path = self.folder / name / file_name
        path.parent.mkdir(parents=True, exist_ok=True)
        table.write(path)
        return path

    def run_case(self, name, function):
        print(f"case {name}: running", flush=True)
        self.cases += 1
        start = time.process_time()
        simulated = self.simulated
        try:
            checks = function()
        except (training.TrainingError, slice_table.SliceTableError, LookupError, ValueError, TypeError) as error:
            checks = [("case ran", False, f"{type(error).__name__}: {error}")]
            self.crashed.append(name)
        failed = 0
        for check, passed, detail in checks:
            print(f"  {'pass' if passed else 'FAIL'}  {check}: {detail}", flush=True)
            if not passed:
                failed += 1
                self.missed.append(f"{name}: {check}")
        self.failures += failed
        cpu = self.simulated - simulated + time.process_time() - start
        verdict = "passed" if not failed else f"failed ({failed} of {len(checks)} checks)"
        print(f"case {name}: {verdict} in {cpu:.1f} CPU s", flush=True)

    # Training on the model

    def nominal(self):
        result = self.bringup("nominal")
        spans = eye_spans(self.table)
        lsb = np.mean(np.diff(self.table.thresholds[1]))
        chosen = result["ctle_code"]
        checks = threshold_checks(self.table, result) + word_checks(result)
        checks.append(("CTLE code opens the middle eye within 2 LSB of the widest",
                       spans[chosen] >= spans.max() - SPAN_TOLERANCE * lsb,
                       f"code {chosen} at {spans[chosen] * 1e3:.1f} mV, widest {spans.max() * 1e3:.1f} mV "
                       f"at code {int(np.argmax(spans))}, both less {SPAN_SIGMAS} sigma a side"))
        middle = result["edges"][1]
        checks.append(("span register holds the chosen code and a span near its middle window",
                       result["span_code"] == chosen and abs(result["span"] - (middle[1] - middle[0])) <= 2,
                       f"span {result['span']} at code {result['span_code']}, middle edges {middle}"))
        return checks

    def outer_reset_outside(self):
        # The outer searches scan the whole range, so the run must match the nominal one cycle for cycle
        nominal = self.results.get("nominal") or self.bringup("nominal")
        result = self.bringup("outer_reset_outside", parameters={"RESET_UPPER": 255, "RESET_LOWER": 0})
        checks = threshold_checks(self.table, result) + word_checks(result)
        checks.append(("codes, edges and cycles as with the nominal reset codes",
                       outcome(result) == outcome(nominal) and result["cycles"] == nominal["cycles"],
                       f"codes {result['thr_codes']}, edges {result['edges']}, {result['cycles']} cycles, nominal "
                       f"{nominal['thr_codes']}, {nominal['edges']}, {nominal['cycles']}"))
        return checks

    def middle_reset_outside(self):
        middle = int(np.argmin(np.abs(self.table.thresholds[1] - 0.1)))
        result = self.bringup("middle_reset_outside", parameters={"RESET_MIDDLE": middle})
        checks = threshold_checks(self.table, result) + word_checks(result)
        sweeps = sum(1 for row in result["trace"] if row[1] == "lock")
        checks.append(("lock came by sweeping the middle code", sweeps > 1,
                       f"reset code {middle} ({self.table.thresholds[1][middle] * 1e3:.0f} mV), "
                       f"{sweeps} lock settings tried"))
        return checks

    def offsets(self, sign):
        offsets = [3 * OFFSET_SIGMA * sign, -3 * OFFSET_SIGMA * sign, 3 * OFFSET_SIGMA * sign]
        name = "offsets_plus" if sign > 0 else "offsets_minus"
        result = self.bringup(name, offsets=offsets)
        return threshold_checks(self.table, result, offsets) + word_checks(result)

    def opposite(self):
        checks = []
        for outer in (0, 2):
            name = f"opposite_offsets_{SLICER_NAMES[outer]}"
            offsets = opposite_offsets(outer)
            result = self.bringup(name, offsets=offsets, writes=SHORT_WRITES)
            if result["ready"] != 1:
                checks.append((f"{name}: ready", False, f"state {result['state']}, status {result['status']:#06x}"))
                continue
            ctle = result["ctle_code"]
            expected, centres = training.eye_centre_codes(self.table, ctle, offsets)
            window = clean_window(self.table, ctle, outer, offsets[outer])
            middle = self.table.thresholds[1][result["thr_codes"][1]] + offsets[1]
            cut = int(np.argmin(np.abs(self.table.thresholds[outer] + offsets[outer] - middle)))
            code, edges = result["thr_codes"][outer], result["edges"][outer]
            checks.append((f"{name}: {SLICER_NAMES[outer]} threshold within 1 LSB of its own eye centre",
                           abs(code - expected[outer]) <= 1,
                           f"code {code}, centre {expected[outer]} ({centres[outer] * 1e3:.1f} mV), offsets "
                           f"{[round(value * 1e3) for value in offsets]} mV"))
            checks.append((f"{name}: {SLICER_NAMES[outer]} window spans its own eye, not cut at the middle code",
                           window is not None and all(abs(a - b) <= EDGE_TOLERANCE for a, b in zip(edges, window)),
                           f"edges {edges}, eye's clean codes {list(window) if window else None}, middle threshold "
                           f"at {SLICER_NAMES[outer]} code {cut}"))
            checks += [(f"{name}: {check}", passed, detail)
                       for check, passed, detail in threshold_checks(self.table, result, offsets)[-1:]]
        return checks

    def dac_step(self):
        # Step the lower DAC at its eye at the CTLE code that the search takes on the noiseless table
        quiet = noiseless(self.table)
        widest = widest_ctle(quiet)
        table = step_dac(quiet, 2, widest)
        path = self.write_table(table, "dac_step", "lower_dac_step.json")
        result = self.bringup("dac_step", table_path=path, writes=SHORT_WRITES)
        lower = table.thresholds[2]
        below, above = eye_bounds(table, widest, 2)
        first = clean_window(table, widest, 2)
        checks = [("premise: clean codes on both sides of the step, the narrower run below it",
                   first is not None and first[0] > STEP_CODE and all(
                       below <= lower[code] < above for code in range(STEP_CODE - 3, STEP_CODE))
                   and lower[STEP_CODE] < below,
                   f"codes {STEP_CODE - 3} to {STEP_CODE - 1} at {lower[STEP_CODE - 3] * 1e3:.1f} to "
                   f"{lower[STEP_CODE - 1] * 1e3:.1f} mV, code {STEP_CODE} at {lower[STEP_CODE] * 1e3:.1f} mV, "
                   f"level below up to {below * 1e3:.1f} mV, widest clean run {first}")]
        checks += threshold_checks(table, result, tolerance=1, edge_tolerance=0)
        if result["ready"] == 1:
            code = result["thr_codes"][2]
            centre = (below + above) / 2
            checks.append(("lower threshold within 2 LSB of the eye centre, in volts",
                           abs(lower[code] - centre) <= 2 * np.mean(np.diff(lower[STEP_CODE:])),
                           f"code {code} at {lower[code] * 1e3:.1f} mV, centre {centre * 1e3:.1f} mV"))
        return checks

    def ss_table(self):
        table = slice_table.read(self.ss_table_path)
        closed = [code for code in range(slice_table.CTLE_CODES) if table.eye_heights(code)[1] <= 0]
        lsb = np.mean(np.diff(table.thresholds[1]))
        checks = [("premise: the ss table's lowest CTLE code closes the middle eye", 0 in closed,
                   f"middle eye closed at codes {closed}, heights "
                   f"{[round(float(table.eye_heights(code)[1]) * 1e3, 1) for code in range(8)]} mV")]

        # Narrow the first open code's middle eye below the minimum span as well
        first_open = max(closed) + 1 if closed else 0
        narrowed = narrow_eye(table, 1, NARROW_CODES * lsb, codes=[first_open])
        path = self.write_table(narrowed, "ss_table_narrowed", "ss_narrowed_middle.json")
        for name, table_path, used, writes in (("ss_table", self.ss_table_path, table, BENCH_WRITES),
                                               ("ss_table_narrowed", path, narrowed, SHORT_WRITES)):
            result = self.bringup(name, table_path=table_path, writes=writes)
            spans = eye_spans(used)
            checks += [(f"{name}: {check}", passed, detail) for check, passed, detail in threshold_checks(used, result)]
            if result["ready"] == 1:
                chosen = result["ctle_code"]
                checks.append((f"{name}: CTLE code opens the middle eye within 2 LSB of the widest",
                               spans[chosen] >= spans.max() - SPAN_TOLERANCE * lsb,
                               f"code {chosen} at {spans[chosen] * 1e3:.1f} mV, widest {spans.max() * 1e3:.1f} mV "
                               f"at code {int(np.argmax(spans))}"))
        return checks

    def middle_offset(self):
        # Lock comes at a sweep code that may lie in the eye at some CTLE codes, so the offset
        # also runs once arriving after lock, which leaves the lock code erring at every CTLE code
        offset = 3 * OFFSET_SIGMA
        moved = self.write_table(shift_dac(self.table, 1, offset), "middle_offset_after_lock", "moved_middle_dac.json")
        checks = []
        for name, config, table, offsets in (
                ("middle_offset", {"offsets": [0.0, offset, 0.0]}, self.table, [0.0, offset, 0.0]),
                ("middle_offset_after_lock", {"table_after_lock": str(moved)}, slice_table.read(moved), [0.0] * 3)):
            result = self.bringup(name, **config)
            scanned = scanned_ctle_codes(result["trace"])
            checks += [(f"{name}: {check}", passed, detail)
                       for check, passed, detail in threshold_checks(table, result, offsets)]
            checks.append((f"{name}: ended within the time-outs",
                           result["timed_out"] == 0 and result["state"] in ("done", "fail"),
                           f"state {result['state']}, timed out {result['timed_out']}, {result['cycles']} cycles, "
                           f"middle search scanned from code 0 at CTLE codes {scanned}"))
            if name == "middle_offset_after_lock":
                checks.append((f"{name}: the middle search scanned its range at every CTLE code",
                               scanned == list(range(slice_table.CTLE_CODES)), f"scanned at {scanned}"))
        return checks

    def lock_failed(self):
        result = self.bringup("lock_failed", inverted=[False, True, False], writes=SHORT_WRITES)
        tried = []
        for row in result["trace"]:
            if row[1] == "lock" and (not tried or tried[-1] != row[4]):
                tried.append(row[4])
        expected = lock_sweep_codes(RESET_CODES[2])
        flags = result["no_clean"] + result["railed"] + result["narrow"] + [result["timed_out"]]
        return [("ends in fail with lock failed",
                 result["fail"] == 1 and result["lock_failed"] == 1 and result["failed_state"] == "lock",
                 f"fail {result['fail']}, lock failed {result['lock_failed']}, failed in {result['failed_state']}"),
                ("no other flag", not any(flags) and result["locked"] == 0, f"status {result['status']:#06x}"),
                ("every sweep code tried in turn, out to both rails", tried == expected,
                 f"{len(tried)} codes {tried[:5]} ... {tried[-3:]}, expected {len(expected)} "
                 f"{expected[:5]} ... {expected[-3:]}")]

    # Flags

    def closed_eye(self):
        path = self.write_table(close_eye(self.table, 0), "closed_eye", "closed_upper_eye.json")
        result = self.bringup("closed_eye", table_path=path)
        return flag_checks(result, 0, "no error-free code")

    def railed_dac(self):
        code = int(np.argmax(eye_spans(self.table)))
        below, above = eye_bounds(self.table, code, 0)
        table = scale_dac(self.table, 0, 255, below + 0.75 * (above - below))
        result = self.bringup("railed_dac", table_path=self.write_table(table, "railed_dac", "short_upper_dac.json"))
        checks = flag_checks(result, 0, "railed")
        checks.append(("upper window ends at code 255", result["edges"][0][1] == 255, f"edges {result['edges'][0]}"))
        return checks

    def slicer_flags(self, slicer):
        name = SLICER_NAMES[slicer]
        lsb = np.mean(np.diff(self.table.thresholds[slicer]))
        code = int(np.argmax(eye_spans(self.table)))
        checks = []

        # No error-free code. The middle eye closes once the checker has locked, because lock takes
        # 128 clean middle decisions, which cover every symbol of the pattern.
        closed = self.write_table(close_eye(self.table, slicer), f"{name}_no_clean", f"closed_{name}_eye.json")
        if slicer == 1:
            result = self.bringup(f"{name}_no_clean", table_after_lock=str(closed), writes=SHORT_WRITES)
        else:
            result = self.bringup(f"{name}_no_clean", table_path=closed, writes=SHORT_WRITES)
        checks += [(f"no error-free code: {check}", passed, detail)
                   for check, passed, detail in flag_checks(result, slicer, "no error-free code")]
        checks.append((f"no error-free code: {name} code back at its start code",
                       result["thr_codes"][slicer] == RESET_CODES[1 + slicer] and (slicer != 1 or result["ctle_code"]
                                                                                   == RESET_CODES[0]),
                       f"code {result['thr_codes'][slicer]}, CTLE code {result['ctle_code']}"))

        # A DAC whose rail sits inside the eye
        below, above = eye_bounds(self.table, code, slicer)
        rail = 0 if slicer == 2 else 255
        inside = above - 0.75 * (above - below) if slicer == 2 else below + 0.75 * (above - below)
        table = scale_dac(self.table, slicer, rail, inside)
        result = self.bringup(f"{name}_railed", writes=SHORT_WRITES,
                              table_path=self.write_table(table, f"{name}_railed", f"short_{name}_dac.json"))
        checks += [(f"railed: {check}", passed, detail) for check, passed, detail in flag_checks(result, slicer, "railed")]
        checks.append((f"railed: {name} window touches code {rail}", rail in result["edges"][slicer],
                       f"edges {result['edges'][slicer]}"))

        # An eye narrower than the minimum span at every CTLE code
        table = narrow_eye(self.table, slicer, NARROW_CODES * lsb)
        result = self.bringup(f"{name}_narrow", writes=SHORT_WRITES,
                              table_path=self.write_table(table, f"{name}_narrow", f"narrow_{name}_eye.json"))
        checks += [(f"narrow: {check}", passed, detail) for check, passed, detail in flag_checks(result, slicer, "narrow")]
        edges = result["edges"][slicer]
        detail = f"edges {edges}, CTLE code {result['ctle_code']}, span register {result['span']}"
        if slicer == 1:
            checks.append(("narrow: no CTLE code scored, so the CTLE kept its reset code",
                           result["ctle_code"] == RESET_CODES[0] and result["span"] == 0 and 0 <= edges[1] - edges[0]
                           < MIN_SPAN, detail))
        else:
            checks.append(("narrow: lower window below the minimum span", 0 <= edges[1] - edges[0] < MIN_SPAN, detail))
        return checks

    def min_span_edge(self):
        # Set the minimum span to the middle window's own span on the noiseless table
        quiet = noiseless(self.table)
        ctle = widest_ctle(quiet)
        spans = [high - low for low, high in (clean_window(quiet, ctle, slicer) for slicer in range(3))]
        minimum = spans[1]
        path = self.write_table(quiet, "min_span_edge", "noiseless_tt.json")
        result = self.bringup("min_span_edge", table_path=path, writes=SHORT_WRITES + [[training.MIN_SPAN, minimum]])
        expected = [int(span < minimum) for span in spans]
        return [("spans at the minimum pass and those below are narrow",
                 result["narrow"] == expected and result["ctle_code"] == ctle and not any(result["no_clean"])
                 and not any(result["railed"]),
                 f"minimum span {minimum}, spans {spans}, narrow {result['narrow']} against {expected}, "
                 f"CTLE code {result['ctle_code']}"),
                ("fails only when a window is narrow", result["fail"] == int(any(expected)) and
                 result["ready"] == int(not any(expected)), f"ready {result['ready']}, fail {result['fail']}")]

    # Restarts and time-outs

    def disturbed_table(self):
        """Return the noiseless table of the disturbed runs, written once."""
        path = self.folder / "undisturbed" / "noiseless_tt.json"
        if not path.exists():
            self.write_table(noiseless(self.table), "undisturbed", "noiseless_tt.json")
        return path

    def undisturbed(self):
        if "undisturbed" not in self.results:
            self.bringup("undisturbed", table_path=self.disturbed_table(), writes=SHORT_WRITES)
        return self.results["undisturbed"]

    def trigger(self, state):
        """Return where a disturbance strikes: 5 codes up in the middle search, or in the middle of an outer eye."""
        if state in ("ctle", "middle"):
            return {"state": state, "slicer": 1, "code": RESET_CODES[2] + 5, "ctle": 3 if state == "ctle" else None}
        slicer = 0 if state == "upper" else 2
        table = slice_table.read(self.disturbed_table())
        low, high = clean_window(table, widest_ctle(table), slicer)
        return {"state": state, "slicer": slicer, "code": (low + high) // 2, "ctle": None}

    def disturbed(self, state, action):
        reference = self.undisturbed()
        trigger = self.trigger(state)
        name = f"{'restart' if action == 'restart' else 'time_out'}_{state}"
        config = {"table": str(self.disturbed_table()), "writes": SHORT_WRITES, "trigger": trigger,
                  "action": action, "stall_limit": 8 * (SHORT_DWELL + SLOT_MARGIN_WORDS)}
        result = self.simulate(name, "disturb_cases", "disturbed_run", config)
        where = f"{state} state, {SLICER_NAMES[trigger['slicer']]} code {trigger['code']}"
        checks = [("disturbance struck", result.get("triggered_at") is not None,
                   f"at cycle {result.get('triggered_at')}, {where}")]
        if action == "stall":
            after = result.get("after_time_out") or {}
            slot = 2 * (SHORT_DWELL + SLOT_MARGIN_WORDS + 2)
            checks.append(("timed out within one step's slot of the stall",
                           result.get("stall_cycles") is not None and result["stall_cycles"] <= slot,
                           f"fail {result.get('stall_cycles')} cycles after the stall, slot {slot} cycles"))
            checks.append(("fail with timed out in that state",
                           after.get("fail") == 1 and after.get("timed_out") == 1 and after.get("failed_state") == state,
                           f"fail {after.get('fail')}, timed out {after.get('timed_out')}, "
                           f"failed in {after.get('failed_state')}"))
            checks.append(("codes back at their reset values", after.get("codes") == list(RESET_CODES),
                           f"codes {after.get('codes')}"))
            checks.append(("both searches idle with their results cleared",
                           after.get("threshold_busy") == 0 and after.get("ctle_busy") == 0
                           and after.get("threshold_window") == [0, 0] and after.get("threshold_flags") == [0, 0, 0]
                           and after.get("span") == 0,
                           f"busy {after.get('threshold_busy')}, {after.get('ctle_busy')}, window "
                           f"{after.get('threshold_window')}, flags {after.get('threshold_flags')}, "
                           f"span register {after.get('span')}"))
        same = outcome(result) == outcome(reference)
        checks.append(("restarted run ends as the undisturbed one", same and result["ready"] == 1,
                       f"CTLE {result.get('ctle_code')}, codes {result.get('thr_codes')}, edges {result.get('edges')}, "
                       f"status {result.get('status', 0):#06x}; undisturbed CTLE {reference['ctle_code']}, codes "
                       f"{reference['thr_codes']}, edges {reference['edges']}"))
        return checks

    # Register port and timing

    def register_port(self):
        return self.simulate("register_port", "port_cases", "register_port_case", {})["checks"]

    def settling_wait(self):
        return self.simulate("settling_wait", "port_cases", "settling_wait_case", {})["checks"]

    def dwell_zero(self):
        table = self.write_table(noiseless(self.table), "dwell_zero", "noiseless_tt.json")
        zero = self.bringup("dwell_zero", table_path=table, writes=BENCH_WRITES + [[training.DWELL, 0]])
        two = self.bringup("dwell_two", table_path=table, writes=BENCH_WRITES + [[training.DWELL, 2]])
        steps = clean_step_cycles(zero["trace"]), clean_step_cycles(two["trace"])
        return [("a dwell of 0 trains without a time-out",
                 zero["state"] in ("done", "fail") and zero["timed_out"] == 0,
                 f"state {zero['state']}, status {zero['status']:#06x}, codes {zero['thr_codes']}"),
                ("a dwell of 0 counts one word, one fewer than a dwell of 2",
                 None not in steps and steps[1] - steps[0] == 2,
                 f"clean middle steps of {steps[0]} cycles at dwell 0, {steps[1]} at dwell 2")]

    def divider_states(self):
        checks = []
        for state in (0, 1):
            name = "nominal" if state == 0 else "divider_state_1"
            result = self.results.get(name) or self.bringup(name, start_state=state)
            for check, passed, detail in threshold_checks(self.table, result) + word_checks(result):
                checks.append((f"start state {state}, {check}", passed, detail))
        return checks

    def latency(self):
        late = self.results.get("nominal") or self.bringup("nominal")
        prompt = self.bringup("latency_zero", latency=0.0)
        settling = self.bringup("latency_random", random_transition=True)
        codes = lambda result: [result["ready"], result["ctle_code"], *result["thr_codes"]]
        latency = f"{self.table.latency * 1e9:.1f} ns"
        checks = [("trained at no latency", prompt["ready"] == 1, f"ready {prompt['ready']}"),
                  ("codes do not move with the slice's latency", codes(late) == codes(prompt),
                   f"ready and codes {codes(prompt)} at no latency, {codes(late)} at {latency}"),
                  ("nor with random decisions until a code takes effect", codes(settling) == codes(prompt),
                   f"{codes(settling)} at {latency}")]

        # Find the edge of what a settling wait of no words covers, with the steps timed alike
        writes = SHORT_WRITES + [[training.SETTLE, SHORT_SETTLE]]
        reference = self.bringup("latency_short_wait_zero", latency=0.0, writes=writes)
        for name, delay, covered in (("latency_short_wait_covered", COVERED_LATENCY, True),
                                     ("latency_short_wait_late", COVERED_LATENCY + 0.5e-9, False)):
            result = self.bringup(name, latency=delay, random_transition=True, writes=writes)
            verdict = "covers" if covered else "falls short of"
            checks.append((f"a settling wait of {SHORT_SETTLE} words {verdict} {delay * 1e9:.1f} ns",
                           (outcome(result) == outcome(reference)) == covered,
                           f"{codes(result)}, state {result['state']}, against {codes(reference)} at no latency"))
        return checks

    def rotated_streams(self):
        result = self.bringup("rotated_streams", stream_rotation=4)
        checks = threshold_checks(self.table, result) + word_checks(result)
        checks.append(("aligner found the rotation", result.get("rotation") == 4,
                       f"rotation {result.get('rotation')}"))
        return checks

    def dead_slice(self):
        result = self.bringup("dead_slice", dead=True)
        entered = next((row[0] for row in result["trace"] if row[1] == "words"), None)
        left = next((row[0] for row in result["trace"] if row[1] == "fail"), None)
        words = (left - entered) / 2 if entered is not None and left is not None else None
        slots = WORDS_SLOTS * (64 + SLOT_MARGIN_WORDS)
        return [("ends in fail", result["fail"] == 1 and result["ready"] == 0,
                 f"ready {result['ready']}, fail {result['fail']}"),
                ("timed out waiting for words", result["timed_out"] == 1 and result["failed_state"] == "words",
                 f"timed out {result['timed_out']} in {result['failed_state']}"),
                (f"after {WORDS_SLOTS} slots of dwell + {SLOT_MARGIN_WORDS} words",
                 words is not None and slots <= words <= slots + WORDS_SLOTS + 4,
                 f"{words:g} words in words, {slots} in {WORDS_SLOTS} slots")]

    def reset_test(self):
        result = self.simulate("reset", "reset_check", "reset_case", {})
        self.unknown_outputs = result["unknown_outputs"]
        return result["checks"]


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench closed around the model")
    parser.add_argument("--table", default=str(TABLE), help="slice table of the model at tt")
    parser.add_argument("--ss-table", default=str(SS_TABLE), help="slice table of the model at ss")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(DEFAULT_FOLDER))
    args = parser.parse_args()

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("logic bench cannot run: Icarus Verilog (iverilog, vvp) is not on the PATH")
        return 1
    try:
        bench = Bench(args.table, args.folder, args.ss_table)
        slice_table.read(bench.ss_table_path)
    except slice_table.SliceTableError as error:
        print(f"logic bench cannot run: {error}")
        return 1
    print(f"logic bench on {bench.table_path} and {bench.ss_table_path} in {bench.folder}", flush=True)

    start = time.process_time()
    bench.run_case("nominal", bench.nominal)
    bench.run_case("outer_reset_outside", bench.outer_reset_outside)
    bench.run_case("middle_reset_outside", bench.middle_reset_outside)
    bench.run_case("offsets_plus", lambda: bench.offsets(+1))
    bench.run_case("offsets_minus", lambda: bench.offsets(-1))
    bench.run_case("opposite_offsets", bench.opposite)
    bench.run_case("dac_step", bench.dac_step)
    bench.run_case("ss_table", bench.ss_table)
    bench.run_case("middle_offset", bench.middle_offset)
    bench.run_case("closed_eye", bench.closed_eye)
    bench.run_case("railed_dac", bench.railed_dac)
    bench.run_case("middle_flags", lambda: bench.slicer_flags(1))
    bench.run_case("lower_flags", lambda: bench.slicer_flags(2))
    bench.run_case("min_span_edge", bench.min_span_edge)
    bench.run_case("lock_failed", bench.lock_failed)
    for state in SEARCH_STATES:
        bench.run_case(f"restart_{state}", lambda state=state: bench.disturbed(state, "restart"))
    for state in SEARCH_STATES:
        bench.run_case(f"time_out_{state}", lambda state=state: bench.disturbed(state, "stall"))
    bench.run_case("register_port", bench.register_port)
    bench.run_case("settling_wait", bench.settling_wait)
    bench.run_case("dwell_zero", bench.dwell_zero)
    bench.run_case("divider_states", bench.divider_states)
    bench.run_case("latency", bench.latency)
    bench.run_case("rotated_streams", bench.rotated_streams)
    bench.run_case("dead_slice", bench.dead_slice)
    bench.run_case("reset", bench.reset_test)

    for miss in bench.missed:
        print(f"missed: {miss}")
    print(f"cpu_seconds = {bench.simulated + time.process_time() - start:.1f}")
    print(f"failures = {bench.failures}")
    print(f"cases = {bench.cases}")
    if bench.unknown_outputs is not None:
        print(f"unknown_outputs = {bench.unknown_outputs}")
    if bench.crashed or bench.unknown_outputs is None:
        print(f"logic bench could not run every case: {', '.join(bench.crashed) or 'reset'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
