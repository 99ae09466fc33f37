"""Reset test of the logic: no output may be unknown after reset"""

import json
import os
import pathlib
import time

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, Timer

from wespa import training

OUTPUTS = ("ctle_code", "thr_code0", "thr_code1", "thr_code2", "word", "word_valid", "ready", "fail", "reg_rdata")


def unknown_outputs(dut):
    """Return the outputs with any bit that is x or z."""
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset_case(dut):
    """Check every output with the clock stopped in reset, clocked in reset and after release."""
    config = json.loads(pathlib.Path(os.environ["WESPA_CASE"]).read_text())
    unknown = set()
    checks = []

    # Assert reset before any clock edge
    training.quiet_inputs(dut)
    await Timer(1, unit="ns")
    await ReadOnly()
    found = unknown_outputs(dut)
    checks.append(["outputs known in reset with the clock stopped", not found, " ".join(found)])
    unknown.update(found)
    await Timer(1, unit="ns")

    # Clock in reset, then release it
    cocotb.start_soon(Clock(dut.clk_2g, 500, unit="ps").start())
    await ClockCycles(dut.clk_2g, 8)
    await ReadOnly()
    found = unknown_outputs(dut)
    checks.append(["outputs known in reset with the clock running", not found, " ".join(found)])
    unknown.update(found)
    await Timer(1, unit="ps")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_2g, 64)
    await ReadOnly()
    found = unknown_outputs(dut)
    checks.append(["outputs known 64 cycles after release", not found, " ".join(found)])
    unknown.update(found)

    for name, passed, detail in checks:
        dut._log.info("%s %s %s", "pass" if passed else "FAIL", name, detail)
    pathlib.Path(config["result"]).write_text(
        json.dumps({"unknown_outputs": len(unknown), "names": sorted(unknown), "checks": checks,
                    "cpu_seconds": round(time.process_time(), 2)}) + "\n")
