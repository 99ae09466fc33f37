"""Restart and time-out cases of the logic bench, in each search state"""

import json
import os
import pathlib
import time

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from wespa import training

CODE_PORTS = ("ctle_code", "thr_code0", "thr_code1", "thr_code2")


async def reach(dut, driver, trigger, limit):
    """Wait until the sequencer is in the trigger's state, at its CTLE code, with its slicer at its code.

    Returns the driver's cycle at that edge, or None when the limit passes first.
    """
    state = training.STATE_NAMES.index(trigger["state"])
    while driver.cycle < limit:
        await RisingEdge(dut.clk_2g)
        values = driver.values
        if (values[0] == state and values[2 + trigger["slicer"]] == trigger["code"]
                and (trigger.get("ctle") is None or values[1] == trigger["ctle"])):
            return driver.cycle
        if int(dut.fail.value) or int(dut.ready.value):
            return None
    return None


async def stall_checker(dut, driver, limit):
    """Hold the checker's flag_valid low until bring-up fails or limit cycles pass, then release it.

    Returns the cycles from the force to the fail, or None when it did not fail.
    """
    flag_valid = dut.u_prbs7_check.flag_valid
    flag_valid.value = Force(0)
    start = driver.cycle
    ended = None
    for _ in range(limit):
        await RisingEdge(dut.clk_2g)
        if int(dut.fail.value):
            ended = driver.cycle - start
            break
    flag_valid.value = Release()
    await ClockCycles(dut.clk_2g, 4)
    return ended


async def snapshot(dut):
    """Read the status, state and span through the port, the codes on the ports and the searches' state."""
    await ReadOnly()
    codes = [getattr(dut, name).value.to_unsigned() for name in CODE_PORTS]
    searches = {
        "threshold_busy": int(dut.u_threshold_search.busy.value),
        "ctle_busy": int(dut.u_ctle_search.busy.value),
        "threshold_window": [dut.u_threshold_search.low.value.to_unsigned(),
                             dut.u_threshold_search.high.value.to_unsigned()],
        "threshold_flags": [int(dut.u_threshold_search.no_clean.value), int(dut.u_threshold_search.railed.value),
                            int(dut.u_threshold_search.narrow.value)],
    }
    await Timer(1, unit="ps")
    status = await training.read_register(dut, training.STATUS)
    state = await training.read_register(dut, training.STATE)
    span = await training.read_register(dut, training.SPAN)
    return dict(searches, codes=codes, ready=int(dut.ready.value), fail=int(dut.fail.value),
                timed_out=status >> 3 & 1, state=training.STATE_NAMES[state & 15],
                failed_state=training.STATE_NAMES[state >> 4 & 15], span=span)


@cocotb.test()
async def disturbed_run(dut):
    """Restart bring-up through the control register, or stall the checker into a time-out, at a trigger.

    After a time-out the case restarts bring-up, so both kinds end in a whole bring-up.
    """
    config = json.loads(pathlib.Path(os.environ["WESPA_CASE"]).read_text())
    limit = config.get("max_cycles", 2_000_000)
    driver = await training.start_bringup(dut, config)
    trigger = config["trigger"]

    # Wait for the trigger
    cycle = await reach(dut, driver, trigger, limit)
    result = {"triggered_at": cycle}
    if cycle is not None:
        dut._log.info("trigger reached at cycle %d in state %s", cycle, trigger["state"])
        if config["action"] == "stall":
            result["stall_cycles"] = await stall_checker(dut, driver, config["stall_limit"])
            result["after_time_out"] = await snapshot(dut)
            dut._log.info("after the stall: %s", result["after_time_out"])
        await training.write_register(dut, training.CONTROL, 1)
        result["restarted_at"] = driver.cycle

    # Run the restarted bring-up to its end
    await training.run_to_end(dut, driver, limit)
    result.update(await training.read_result(dut, driver, config))
    result["cpu_seconds"] = round(time.process_time(), 2)
    pathlib.Path(config["result"]).write_text(json.dumps(result) + "\n")
