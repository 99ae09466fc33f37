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
DEFAULT_FOLDER = ROOT / "build" / "runs" / "logic"

CODE_TOLERANCE = 4
OFFSET_SIGMA = 19e-3
SPAN_SIGMAS = 3
SPAN_TOLERANCE = 2
SHORT_SETTLE = 0
BENCH_WRITES = [[training.CM_WAIT, 2]]


def eye_spans(table, sigmas=SPAN_SIGMAS):
    """Return the middle eye at each CTLE code with noise and jitter taken off both sides, in volts."""
    spans = []
    for code in range(slice_table.CTLE_CODES):
        values, slopes = table.samples[code], table.slopes[code]
        spread = sigmas * np.hypot(table.noise_rms, slopes * table.jitter_rms)
        spans.append((values - spread)[table.symbols == 2].min() - (values + spread)[table.symbols == 1].max())
    return np.array(spans)


def threshold_checks(table, result, offsets=(0.0, 0.0, 0.0)):
    """Check that training ended ready with every threshold near its eye centre."""
    checks = [("ready", result["ready"] == 1 and result["fail"] == 0,
               f"ready {result['ready']}, fail {result['fail']}, state {result['state']}")]
    if result["ready"] != 1:
        return checks
    expected, centres = training.eye_centre_codes(table, result["ctle_code"], offsets)
    for slicer, name in enumerate(("upper", "middle", "lower")):
        code = result["thr_codes"][slicer]
        checks.append((f"{name} threshold within {CODE_TOLERANCE} LSB of the eye centre",
                       abs(code - expected[slicer]) <= CODE_TOLERANCE,
                       f"code {code}, centre {expected[slicer]} ({centres[slicer] * 1e3:.1f} mV)"))
    flags = result["no_clean"] + result["railed"] + [result["timed_out"], result["lock_failed"]]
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


class Bench:
    """Run the cases in turn, print each check, and count the failed ones."""

    def __init__(self, table_path, folder):
        self.table_path = pathlib.Path(table_path).resolve()
        self.table = slice_table.read(self.table_path)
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

    def run_case(self, name, function):
        print(f"case {name}: running", flush=True)
        self.cases += 1
        start = time.process_time()
        simulated = self.simulated
        try:
            checks = function()
        except (training.TrainingError, slice_table.SliceTableError, KeyError, ValueError) as error:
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

    # Cases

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
        return checks

    def outer_reset_outside(self):
        result = self.bringup("outer_reset_outside", parameters={"RESET_UPPER": 255, "RESET_LOWER": 0})
        return threshold_checks(self.table, result) + word_checks(result)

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

    def closed_eye(self):
        table = slice_table.read(self.table_path)
        for code in range(slice_table.CTLE_CODES):
            table.samples[code, table.symbols == 3] -= table.eye_heights(code)[2] + 0.02
        path = self.folder / "closed_eye" / "closed_upper_eye.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        table.write(path)
        result = self.bringup("closed_eye", table_path=path)
        return [("ends in fail", result["fail"] == 1 and result["ready"] == 0,
                 f"ready {result['ready']}, fail {result['fail']}, state {result['state']}"),
                ("upper slicer flagged with no error-free code",
                 result["no_clean"] == [1, 0, 0] and result["railed"] == [0, 0, 0],
                 f"no error-free code {result['no_clean']}, railed {result['railed']}")]

    def railed_dac(self):
        table = slice_table.read(self.table_path)
        spans = eye_spans(table)
        code = int(np.argmax(spans))
        values = table.samples[code]
        top, bottom = values[table.symbols == 3].min(), values[table.symbols == 2].max()
        table.thresholds[0] *= (bottom + 0.75 * (top - bottom)) / table.thresholds[0][-1]
        path = self.folder / "railed_dac" / "short_upper_dac.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        table.write(path)
        result = self.bringup("railed_dac", table_path=path)
        return [("ends in fail, not ready", result["fail"] == 1 and result["ready"] == 0,
                 f"ready {result['ready']}, fail {result['fail']}, codes {result['thr_codes']}"),
                ("upper DAC flagged railed", result["railed"] == [1, 0, 0] and result["no_clean"] == [0, 0, 0],
                 f"railed {result['railed']}, no error-free code {result['no_clean']}")]

    def register_port(self):
        return self.simulate("register_port", "port_cases", "register_port_case", {})["checks"]

    def settling_wait(self):
        return self.simulate("settling_wait", "port_cases", "settling_wait_case", {})["checks"]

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
        short = self.bringup("latency_short_wait", random_transition=True,
                             writes=BENCH_WRITES + [[training.SETTLE, SHORT_SETTLE]])
        codes = lambda result: [result["ready"], result["ctle_code"], *result["thr_codes"]]
        latency = f"{self.table.latency * 1e9:.1f} ns"
        return [("trained at no latency", prompt["ready"] == 1, f"ready {prompt['ready']}"),
                ("codes do not move with the slice's latency", codes(late) == codes(prompt),
                 f"ready and codes {codes(prompt)} at no latency, {codes(late)} at {latency}"),
                ("nor with random decisions until a code takes effect", codes(settling) == codes(prompt),
                 f"{codes(settling)} at {latency}"),
                (f"a settling wait of {SHORT_SETTLE} words is seen to fall short", codes(short) != codes(prompt),
                 f"{codes(short)} at {latency} with random decisions, state {short['state']}")]

    def rotated_streams(self):
        result = self.bringup("rotated_streams", stream_rotation=4)
        checks = threshold_checks(self.table, result) + word_checks(result)
        checks.append(("aligner found the rotation", result.get("rotation") == 4,
                       f"rotation {result.get('rotation')}"))
        return checks

    def dead_slice(self):
        result = self.bringup("dead_slice", dead=True, writes=BENCH_WRITES + [[training.TIMEOUT, 5]])
        return [("ends in fail", result["fail"] == 1 and result["ready"] == 0,
                 f"ready {result['ready']}, fail {result['fail']}"),
                ("timed out waiting for words", result["timed_out"] == 1 and result["failed_state"] == "words",
                 f"timed out {result['timed_out']} in {result['failed_state']}")]

    def reset_test(self):
        result = self.simulate("reset", "reset_check", "reset_case", {})
        self.unknown_outputs = result["unknown_outputs"]
        return result["checks"]


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench closed around the model")
    parser.add_argument("--table", default=str(TABLE), help="slice table of the model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(DEFAULT_FOLDER))
    args = parser.parse_args()

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("logic bench cannot run: Icarus Verilog (iverilog, vvp) is not on the PATH")
        return 1
    try:
        bench = Bench(args.table, args.folder)
    except slice_table.SliceTableError as error:
        print(f"logic bench cannot run: {error}")
        return 1
    print(f"logic bench on {bench.table_path} in {bench.folder}", flush=True)

    start = time.process_time()
    bench.run_case("nominal", bench.nominal)
    bench.run_case("outer_reset_outside", bench.outer_reset_outside)
    bench.run_case("middle_reset_outside", bench.middle_reset_outside)
    bench.run_case("offsets_plus", lambda: bench.offsets(+1))
    bench.run_case("offsets_minus", lambda: bench.offsets(-1))
    bench.run_case("closed_eye", bench.closed_eye)
    bench.run_case("railed_dac", bench.railed_dac)
    bench.run_case("register_port", bench.register_port)
    bench.run_case("settling_wait", bench.settling_wait)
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
