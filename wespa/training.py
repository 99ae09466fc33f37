"""Training of the logic on the model"""

import collections
import json
import math
import os
import pathlib
import shutil
import sys
import time

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb_tools.runner import get_runner

from wespa import decode, pam4, slice_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "wespa_logic"
CYCLE = 500e-12
WORD_SYMBOLS = decode.WORD_SYMBOLS
DRAW_BLOCK = 1024
BLOCK_CYCLES = 64

# Register addresses, as in the logic's register table
CONTROL, STATUS, STATE, CTLE, UPPER, MIDDLE, LOWER = range(7)
ERRORS = (7, 8, 9)
DWELL, SETTLE, CM_WAIT, MIN_SPAN, SPAN = range(10, 15)
EDGES = (15, 16, 17)
READ_LATENCY = 2

STATE_NAMES = ("reset", "cm_wait", "words", "lock", "ctle", "middle", "upper", "lower", "done", "fail")


class TrainingError(RuntimeError):
    """Training could not run or left no result."""


class SliceEmulator:
    """The model of the slice in place of the transistors, one clk_2g cycle at a time.

    Slicer s decides 1 when samples[c, n] + slopes[c, n] * jitter + noise lies above
    thresholds[s, code_s] + offset_s. Jitter is shared by the three slicers of a symbol,
    noise is drawn for each slicer, and both are drawn for every symbol whatever the
    codes, so that two runs with one seed see the same noise. An inverted slicer gives
    the complement of its decisions, as a slicer with its outputs swapped would.
    """

    def __init__(self, table, seed=1, offsets=(0.0, 0.0, 0.0), latency=None, start_state=0,
                 stream_rotation=0, pattern_start=0, random_transition=False, inverted=(False, False, False)):
        self.table = table
        self.offsets = np.asarray(offsets, dtype=float)
        if self.offsets.shape != (3,):
            raise ValueError(f"offsets have shape {self.offsets.shape}, not (3,)")
        self.inverted = np.asarray(inverted, dtype=np.int8)
        if self.inverted.shape != (3,):
            raise ValueError(f"inverted has shape {self.inverted.shape}, not (3,)")
        latency = table.latency if latency is None else latency
        if latency < 0:
            raise ValueError(f"latency of {latency} s is negative")
        self.latency_cycles = math.ceil(latency / CYCLE - 1e-9)
        if start_state not in (0, 1):
            raise ValueError(f"divider start state {start_state} is neither 0 nor 1")
        self.stream_rotation = int(stream_rotation) % WORD_SYMBOLS
        self.first_symbol = pattern_start + 4 * start_state
        self.random = np.random.default_rng(seed)
        self.random_transition = random_transition
        self.coin = np.random.default_rng([seed, 1])
        self.pending = None
        self.cycle = 0
        self.drawn = 0
        self.jitter = np.zeros((0, WORD_SYMBOLS))
        self.noise = np.zeros((0, 3, WORD_SYMBOLS))
        self.cached = None

        # Weigh each decision by its d2g bit, so that a sum of decisions is the word
        weights = np.zeros((3, WORD_SYMBOLS), dtype=np.int64)
        for slicer in range(3):
            for stream in range(WORD_SYMBOLS):
                unit = np.zeros((3, WORD_SYMBOLS), dtype=np.int8)
                unit[slicer, stream] = 1
                weights[slicer, stream] = decode.decisions_to_word(unit)
        self.weights = np.roll(weights, -self.stream_rotation, axis=1)

    def draw_until(self, cycle):
        """Draw jitter and noise, a block of cycles at a time, until the cycle given is covered."""
        while self.drawn <= cycle:
            jitter = self.random.standard_normal((DRAW_BLOCK, WORD_SYMBOLS)) * self.table.jitter_rms
            noise = self.random.standard_normal((DRAW_BLOCK, 3, WORD_SYMBOLS)) * self.table.noise_rms
            self.jitter = np.concatenate([self.jitter[-DRAW_BLOCK:], jitter])
            self.noise = np.concatenate([self.noise[-DRAW_BLOCK:], noise])
            self.drawn += DRAW_BLOCK

    def symbol_indices(self, cycles):
        """Return the pattern index of each symbol [cycle, time position] of the cycles given."""
        cycles = np.atleast_1d(cycles)
        return (self.first_symbol + WORD_SYMBOLS * cycles[:, None] + np.arange(WORD_SYMBOLS)) % pam4.PERIOD

    def block_decisions(self, codes, first, count):
        """Return the decisions [cycle, slicer, time position] of count cycles from first at fixed codes."""
        self.draw_until(first + count - 1)
        rows = np.arange(first, first + count) - (self.drawn - len(self.jitter))
        ctle, *thresholds = codes
        symbols = self.symbol_indices(np.arange(first, first + count))
        values = self.table.samples[ctle][symbols] + self.table.slopes[ctle][symbols] * self.jitter[rows]
        levels = self.table.thresholds[[0, 1, 2], thresholds] + self.offsets
        decisions = (values[:, None, :] + self.noise[rows] > levels[None, :, None]).astype(np.int8)
        return decisions ^ self.inverted[None, :, None]

    def replace_table(self, table):
        """Put another table in place of the slice from the next cycle on, as a slice that changes would."""
        self.table = table
        self.cached = None

    def advance(self, codes):
        """Take the codes of this cycle and return those that the slice decides with.

        Returns None while a change is on its way and random_transition is set, in which
        case the slice's decisions are coin flips, as a DAC that is still settling may give.
        """
        codes = tuple(int(code) for code in codes)
        if self.pending is None:
            self.pending = collections.deque([codes] * (self.latency_cycles + 1),
                                             maxlen=self.latency_cycles + 1)
        self.pending.append(codes)
        if self.random_transition and any(pending != codes for pending in self.pending):
            return None
        return self.pending[0]

    def flips(self):
        return self.coin.integers(0, 2, (3, WORD_SYMBOLS), dtype=np.int8)

    def decisions(self, codes):
        """Return the next cycle's decisions [slicer, time position] at the codes given."""
        effective = self.advance(codes)
        if effective is None:
            decisions = self.flips()
        else:
            decisions = self.block_decisions(effective, self.cycle, 1)[0]
        self.cycle += 1
        return decisions

    def word(self, codes):
        """Return the next cycle's 24 bits of d2g at the codes given (ctle, upper, middle, lower).

        Words are computed a block ahead at the codes in effect and computed again when
        they change, which gives the same words as one cycle at a time.
        """
        effective = self.advance(codes)
        if effective is None:
            self.cycle += 1
            return int(np.sum(self.flips() * self.weights))
        cached = self.cached
        if cached is None or cached[0] != effective or not cached[1] <= self.cycle < cached[1] + len(cached[2]):
            decisions = self.block_decisions(effective, self.cycle, BLOCK_CYCLES)
            words = np.tensordot(decisions.astype(np.int64), self.weights, axes=([1, 2], [0, 1]))
            self.cached = cached = (effective, self.cycle, words.tolist())
        word = cached[2][self.cycle - cached[1]]
        self.cycle += 1
        return word

    def word_direct(self, codes):
        """Return the next cycle's word one cycle at a time, through decode.decisions_to_word."""
        decisions = self.decisions(codes)
        return decode.decisions_to_word(np.roll(decisions, self.stream_rotation, axis=1))


def word_symbols(word):
    """Return the 16 levels of a 32-bit word, earliest first."""
    return np.array([pam4.GRAY_TO_LEVEL[((word >> (2 * i + 1)) & 1, (word >> (2 * i)) & 1)]
                     for i in range(16)], dtype=np.int8)


def pattern_errors(levels):
    """Align levels with the periodic pattern and return (offset, symbol errors).

    The offset is the one with the fewest errors, so a few wrong symbols still align.
    """
    levels = np.asarray(levels)
    if levels.size < 16:
        raise TrainingError(f"{levels.size} symbols are too few to align")
    pattern = pam4.compared_symbols()
    errors = [int(np.count_nonzero(levels != pattern[(offset + np.arange(levels.size)) % pam4.PERIOD]))
              for offset in range(pam4.PERIOD)]
    offset = int(np.argmin(errors))
    return offset, errors[offset]


def eye_centre_codes(table, ctle, offsets=(0.0, 0.0, 0.0)):
    """Return the code of each slicer (upper, middle, lower) nearest its eye centre at a CTLE code.

    The centre is midway between the lowest sample of the level above and the highest of
    the level below. A slicer's offset moves the threshold it makes at each code.
    """
    values = table.samples[ctle]
    centres = []
    for level in (3, 2, 1):
        centres.append((values[table.symbols == level].min() + values[table.symbols == level - 1].max()) / 2)
    codes = []
    for slicer, centre in enumerate(centres):
        made = table.thresholds[slicer] + offsets[slicer]
        codes.append(int(np.argmin(np.abs(made - centre))))
    return codes, centres


# Closed loop in the simulator

def quiet_inputs(dut):
    """Hold reset and drive every other input of the logic low."""
    dut.rst_n.value = 0
    dut.d2g.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    dut.reg_read.value = 0


async def reset_logic(dut, cycles=4):
    """Start clk_2g, hold reset low for some cycles and release it."""
    quiet_inputs(dut)
    cocotb.start_soon(Clock(dut.clk_2g, 500, unit="ps").start())
    await ClockCycles(dut.clk_2g, cycles)
    dut.rst_n.value = 1

    # Let the synchronised reset release before the first register request
    await ClockCycles(dut.clk_2g, cycles)


async def write_register(dut, address, value):
    """Write a register with a request of one clk_2g cycle."""
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await RisingEdge(dut.clk_2g)
    dut.reg_write.value = 0


async def read_register(dut, address):
    """Read a register with a request of one clk_2g cycle, READ_LATENCY edges before the data."""
    dut.reg_addr.value = address
    dut.reg_read.value = 1
    await RisingEdge(dut.clk_2g)
    dut.reg_read.value = 0
    for _ in range(READ_LATENCY - 1):
        await RisingEdge(dut.clk_2g)
    await ReadOnly()
    value = dut.reg_rdata.value.to_unsigned()
    await Timer(1, unit="ps")
    return value


class SliceDriver:
    """Feed the logic from the emulator on every clk_2g cycle and keep a trace of its codes.

    The codes and the state are watched for changes rather than read on every cycle,
    which spares five reads a cycle. They change on clock edges, after the driver has
    taken the edge, so the driver sees each code from the cycle after it was registered,
    as it would by reading it at the edge.
    """

    def __init__(self, dut, emulator, dead=False):
        self.dut = dut
        self.emulator = emulator
        self.dead = dead
        self.cycle = 0
        self.trace = []
        self.handles = (dut.u_bringup.state, dut.ctle_code, dut.thr_code0, dut.thr_code1, dut.thr_code2)
        self.values = [handle.value.to_unsigned() for handle in self.handles]
        self.note()

    def note(self):
        state, *codes = self.values
        name = STATE_NAMES[state] if state < len(STATE_NAMES) else str(state)
        row = [self.cycle, name, *codes]
        if not self.trace or self.trace[-1][1:] != row[1:]:
            self.trace.append(row)

    async def watch(self, index):
        handle = self.handles[index]
        while True:
            await ValueChange(handle)
            self.values[index] = handle.value.to_unsigned()
            self.note()

    async def run(self):
        for index in range(len(self.handles)):
            cocotb.start_soon(self.watch(index))
        edge = RisingEdge(self.dut.clk_2g)
        d2g = self.dut.d2g
        while True:
            await edge
            word = self.emulator.word(self.values[1:])
            d2g.value = 0 if self.dead else word
            self.cycle += 1


async def start_bringup(dut, config):
    """Reset the logic, start the model in place of the slice and write the registers that config gives.

    Returns the driver, whose trace and cycle count the caller reads.
    """
    table = slice_table.read(config["table"])
    emulator = SliceEmulator(table, seed=config.get("seed", 1), offsets=config.get("offsets", (0, 0, 0)),
                             latency=config.get("latency"), start_state=config.get("start_state", 0),
                             stream_rotation=config.get("stream_rotation", 0),
                             pattern_start=config.get("pattern_start", 0),
                             random_transition=config.get("random_transition", False),
                             inverted=config.get("inverted", (False, False, False)))
    await reset_logic(dut)
    driver = SliceDriver(dut, emulator, dead=config.get("dead", False))
    cocotb.start_soon(driver.run())
    if config.get("table_after_lock"):
        cocotb.start_soon(replace_after_lock(dut, emulator, slice_table.read(config["table_after_lock"])))

    # Write the waits in microseconds and the search settings
    for address, value in config.get("writes", []):
        await write_register(dut, address, value)
    return driver


async def replace_after_lock(dut, emulator, table):
    """Swap the slice's table on the first edge at which the sequencer has left lock for the CTLE search."""
    state = dut.u_bringup.state
    ctle = STATE_NAMES.index("ctle")
    while True:
        await RisingEdge(dut.clk_2g)
        if state.value.to_unsigned() == ctle:
            emulator.replace_table(table)
            return


async def run_to_end(dut, driver, limit):
    """Run until ready or fail, or until the driver has run limit cycles."""
    while driver.cycle < limit:
        await ClockCycles(dut.clk_2g, 64)
        if int(dut.ready.value) or int(dut.fail.value):
            break


async def read_result(dut, driver, config):
    """Read the status, codes, span and edges through the port, and the words once trained."""
    result = {"ready": int(dut.ready.value), "fail": int(dut.fail.value), "cycles": driver.cycle}
    status = await read_register(dut, STATUS)
    state = await read_register(dut, STATE)
    span = await read_register(dut, SPAN)
    result.update({
        "status": status,
        "locked": status >> 2 & 1,
        "timed_out": status >> 3 & 1,
        "lock_failed": status >> 4 & 1,
        "no_clean": [status >> 5 & 1, status >> 6 & 1, status >> 7 & 1],
        "railed": [status >> 8 & 1, status >> 9 & 1, status >> 10 & 1],
        "narrow": [status >> 11 & 1, status >> 12 & 1, status >> 13 & 1],
        "state": STATE_NAMES[state & 15],
        "failed_state": STATE_NAMES[state >> 4 & 15],
        "rotation": state >> 8 & 7,
        "span": span & 255,
        "span_code": span >> 8 & 7,
        "ctle_code": (await read_register(dut, CTLE)) >> 8 & 7,
        "thr_codes": [(await read_register(dut, address)) >> 8 for address in (UPPER, MIDDLE, LOWER)],
    })
    edges = [await read_register(dut, address) for address in EDGES]
    result["edges"] = [[edge & 255, edge >> 8] for edge in edges]

    # Collect words once trained and compare them with the pattern
    if result["ready"]:
        await write_register(dut, CONTROL, 2)
        levels = []
        while len(levels) < 16 * config.get("words", 32):
            await RisingEdge(dut.clk_2g)
            if int(dut.word_valid.value):
                levels.extend(word_symbols(dut.word.value.to_unsigned()))
        offset, errors = pattern_errors(levels)
        result["word_symbols"] = len(levels)
        result["word_errors"] = errors
        result["slicer_errors"] = [await read_register(dut, address) for address in ERRORS]
    result["trace"] = driver.trace
    return result


async def bringup_case(dut, config):
    """Run one bring-up closed around the model and return its result as a dictionary."""
    driver = await start_bringup(dut, config)
    await run_to_end(dut, driver, config.get("max_cycles", 2_000_000))
    return await read_result(dut, driver, config)


def run_cocotb(folder, module, testcase, config, parameters=None, name="run"):
    """Build the logic in Icarus and run one cocotb test with its configuration.

    Returns the result that the test wrote, which holds the CPU seconds of the simulator.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise TrainingError("Icarus Verilog (iverilog, vvp) is not on the PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Put the project and the cocotb cases on the path, which the runner hands to the simulator
    for path in (str(ROOT), str(ROOT / "tests" / "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    result_path = folder / f"{name}.result.json"
    config_path = folder / f"{name}.config.json"
    result_path.unlink(missing_ok=True)
    config = dict(config, result=str(result_path))
    config_path.write_text(json.dumps(config, indent=1) + "\n")

    parameters = dict(parameters or {})
    tag = "default" if not parameters else "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
    build = folder / f"sim_{tag}"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel=TOP, build_dir=build, parameters=parameters,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / f"{name}.build.log")
    except RuntimeError as error:
        raise TrainingError(f"Icarus could not build the RTL: {error}; see {folder / f'{name}.build.log'}")
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=build,
                    test_dir=folder / f"{name}.sim", results_xml=str(folder / f"{name}.results.xml"),
                    extra_env={"WESPA_CASE": str(config_path)}, log_file=folder / f"{name}.log")
    except SystemExit as error:
        raise TrainingError(f"the simulation of {name} exited with {error.code}; see {folder / f'{name}.log'}")
    if not result_path.exists():
        raise TrainingError(f"the simulation of {name} wrote no result; see {folder / f'{name}.log'}")
    return json.loads(result_path.read_text())


def train(table_path, folder, seed=1, settle_us=2, parameters=None, **case):
    """Run the whole bring-up of the RTL on the model of one slice table.

    The common-mode wait is written as settle_us microseconds through the register port,
    because the default of 10 ms is 2 x 10^7 clk_2g cycles. Returns ready, fail, the CTLE
    code, the three threshold codes and edges (upper, middle, lower), the status flags and
    the trace, and writes them to folder/training.json.
    """
    slice_table.read(table_path)
    folder = pathlib.Path(folder)
    writes = [[CM_WAIT, int(settle_us)]] + [list(write) for write in case.pop("writes", [])]
    config = dict(case, table=str(pathlib.Path(table_path).resolve()), seed=seed, writes=writes)
    result = run_cocotb(folder, "wespa.training", "bringup_run", config, parameters, name="training")
    (folder / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


@cocotb.test()
async def bringup_run(dut):
    """Run the bring-up case that WESPA_CASE names and write its result."""
    config = json.loads(pathlib.Path(os.environ["WESPA_CASE"]).read_text())
    result = await bringup_case(dut, config)
    result["cpu_seconds"] = round(time.process_time(), 2)
    pathlib.Path(config["result"]).write_text(json.dumps(result) + "\n")


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Train the logic on the model of one slice table")
    parser.add_argument("table", help="slice table written by the model")
    parser.add_argument("--folder", default="build/runs/training")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--settle-us", type=int, default=2)
    args = parser.parse_args()
    start = time.process_time()
    try:
        result = train(args.table, args.folder, seed=args.seed, settle_us=args.settle_us)
    except (TrainingError, slice_table.SliceTableError) as error:
        print(f"training could not run: {error}")
        return 1
    print(f"ready = {result['ready']}")
    print(f"fail = {result['fail']}")
    print(f"ctle_code = {result['ctle_code']}")
    print("thr_codes = " + " ".join(str(code) for code in result["thr_codes"]))
    print("edges = " + " ".join(f"{low} {high}" for low, high in result["edges"]))
    print(f"status = {result['status']:#06x}")
    print(f"cycles = {result['cycles']}")
    print(f"cpu_seconds = {result['cpu_seconds'] + time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
