"""Register port and settling wait cases of the logic bench"""

import json
import os
import pathlib
import time

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from wespa import training

WORDS_STATE = training.STATE_NAMES.index("words")
CM_WAIT_STATE = training.STATE_NAMES.index("cm_wait")
RESET_STATE = training.STATE_NAMES.index("reset")
CYCLES_PER_US = 2000
OVERRIDES = (training.UPPER, training.MIDDLE, training.LOWER)


class Checks:
    """Collect named checks and write them where the bench reads them."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []

    def check(self, name, passed, detail=""):
        self.rows.append([name, bool(passed), str(detail)])
        self.dut._log.info("%s %s %s", "pass" if passed else "FAIL", name, detail)

    def write(self, **extra):
        config = json.loads(pathlib.Path(os.environ["WESPA_CASE"]).read_text())
        result = dict(extra, checks=self.rows, cpu_seconds=round(time.process_time(), 2))
        pathlib.Path(config["result"]).write_text(json.dumps(result) + "\n")


async def align(dut, phase):
    """Return after a rising edge such that a request set now is sampled with the enable at phase."""
    while True:
        await RisingEdge(dut.clk_2g)
        if int(dut.enable.value) != phase:
            return


async def write_in_phase(dut, phase, address, value):
    await align(dut, phase)
    await training.write_register(dut, address, value)


async def read_in_phase(dut, phase, address):
    """Read with the request sampled in an enable phase and return (data after one edge, after two)."""
    await align(dut, phase)
    dut.reg_addr.value = address
    dut.reg_read.value = 1
    await RisingEdge(dut.clk_2g)
    dut.reg_read.value = 0
    await ReadOnly()
    early = dut.reg_rdata.value.to_unsigned()
    await RisingEdge(dut.clk_2g)
    await ReadOnly()
    data = dut.reg_rdata.value.to_unsigned()
    await Timer(1, unit="ps")
    return early, data


async def write_burst(dut, writes):
    """Write registers on consecutive clk_2g edges, one request a cycle."""
    for address, value in writes:
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await RisingEdge(dut.clk_2g)
    dut.reg_write.value = 0


@cocotb.test()
async def register_port_case(dut):
    """Write and read in both enable phases, one clk_2g cycle a request."""
    checks = Checks(dut)
    await training.reset_logic(dut)

    # Read every writable register's reset value
    defaults = {training.CONTROL: 0, training.CTLE: 3, training.UPPER: 166, training.MIDDLE: 128,
                training.LOWER: 89, training.DWELL: 64, training.SETTLE: 4, training.CM_WAIT: 10000,
                training.MIN_SPAN: 8}
    read = {address: (await training.read_register(dut, address)) & (0x7 if address == training.CTLE else
                                                                      0xff if address in OVERRIDES else 0xffff)
            for address in defaults}
    checks.check("reset values", read == defaults, f"read {read}")

    # Write a register in each phase and read each back in each phase
    values = {0: (training.DWELL, 0x1234), 1: (training.CM_WAIT, 0x0bcd)}
    for phase, (address, value) in values.items():
        await write_in_phase(dut, phase, address, value)
    for write_phase, (address, value) in values.items():
        for read_phase in (0, 1):
            await read_in_phase(dut, 1 - read_phase, training.STATUS)
            early, data = await read_in_phase(dut, read_phase, address)
            checks.check(f"write in phase {write_phase}, read in phase {read_phase}",
                         data == value and early != value, f"read {data:#06x} two edges on, {early:#06x} one edge on")

    # Write three registers on consecutive edges, starting in each phase
    for phase, (settle, cm_wait, min_span) in ((0, (7, 4321, 13)), (1, (9, 1234, 21))):
        await align(dut, phase)
        await write_burst(dut, [(training.SETTLE, settle), (training.CM_WAIT, cm_wait), (training.MIN_SPAN, min_span)])
        found = [await training.read_register(dut, address)
                 for address in (training.SETTLE, training.CM_WAIT, training.MIN_SPAN)]
        checks.check(f"three writes on consecutive edges from phase {phase}", found == [settle, cm_wait, min_span],
                     f"read {found} against {[settle, cm_wait, min_span]}")

    # Read on the edge after a write, in each phase
    for phase, value in ((0, 0x0155), (1, 0x02aa)):
        await align(dut, phase)
        await write_burst(dut, [(training.DWELL, value)])
        data = await training.read_register(dut, training.DWELL)
        checks.check(f"read on the edge after a write in phase {phase}", data == value,
                     f"read {data:#06x} against {value:#06x}")

    # Restart in each phase and see the sequencer pass through reset exactly once
    for phase in (0, 1):
        await write_in_phase(dut, phase, training.CONTROL, 1)
        resets = 0
        for _ in range(12):
            await RisingEdge(dut.clk_2g)
            await ReadOnly()
            if dut.u_bringup.state.value.to_unsigned() == RESET_STATE:
                resets += 1
            await RisingEdge(dut.clk_2g)
        control = await training.read_register(dut, training.CONTROL)
        checks.check(f"restart written in phase {phase}", resets == 1 and control == 0,
                     f"{resets} cycles in reset, control reads {control}")

    # Override a code in each phase and see it on the port
    for phase, (address, port, value) in enumerate([(training.UPPER, "thr_code0", 201),
                                                    (training.LOWER, "thr_code2", 37)]):
        await write_in_phase(dut, phase, address, value)
        await write_in_phase(dut, phase, training.CONTROL, 0b101000 if phase else 0b001000)
        await ClockCycles(dut.clk_2g, 4)
        seen = getattr(dut, port).value.to_unsigned()
        checks.check(f"override written in phase {phase}", seen == value, f"{port} = {seen}")
    control = await training.read_register(dut, training.CONTROL)
    checks.check("control reads back the overrides", control == 0b101000, f"reads {control:#06b}")
    await training.write_register(dut, training.CONTROL, 0)
    await ClockCycles(dut.clk_2g, 4)
    released = [dut.thr_code0.value.to_unsigned(), dut.thr_code2.value.to_unsigned()]
    checks.check("override released", released == [166, 89], f"codes {released}")
    checks.write()


@cocotb.test()
async def settling_wait_case(dut):
    """Hold the sequencer in the common-mode wait for the time written, and 10 ms by default."""
    checks = Checks(dut)
    await training.reset_logic(dut)
    state = dut.u_bringup.state

    # Read the default and see it still waiting after 20 us
    default = await training.read_register(dut, training.CM_WAIT)
    checks.check("default wait is 10000 us", default == 10000, f"reads {default}")
    await ClockCycles(dut.clk_2g, 20 * CYCLES_PER_US)
    waiting = state.value.to_unsigned()
    checks.check("still waiting after 20 us by default", waiting == CM_WAIT_STATE,
                 f"state {training.STATE_NAMES[waiting]}")

    # Shorten the wait below the time spent and see it end within a microsecond
    await training.write_register(dut, training.CM_WAIT, 5)
    cycles = 0
    while state.value.to_unsigned() == CM_WAIT_STATE and cycles < 4 * CYCLES_PER_US:
        await RisingEdge(dut.clk_2g)
        cycles += 1
    checks.check("a shorter wait written during the wait ends it", cycles <= CYCLES_PER_US,
                 f"left after {cycles} cycles")

    # Restart with a wait of 3 us and time it from the reset state
    await training.write_register(dut, training.CM_WAIT, 3)
    await training.write_register(dut, training.CONTROL, 1)
    while state.value.to_unsigned() != CM_WAIT_STATE:
        await RisingEdge(dut.clk_2g)
    cycles = 0
    while state.value.to_unsigned() == CM_WAIT_STATE and cycles < 10 * CYCLES_PER_US:
        await RisingEdge(dut.clk_2g)
        cycles += 1
    checks.check("a wait of 3 us lasts 3 us", 3 * CYCLES_PER_US <= cycles <= 3 * CYCLES_PER_US + 20,
                 f"{cycles} cycles against {3 * CYCLES_PER_US}")
    checks.write(wait_cycles=cycles)
