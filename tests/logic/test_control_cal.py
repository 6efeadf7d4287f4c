import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

from pecrel.calibrate import (COMPARATORS, SETTLE_CLOCKS, TIMEOUT_CLOCKS, CalibrationNode,
                              run_calibration)
from pecrel.link import BUILTIN_OFFSET, BUILTIN_TRIM_STEP
from pecrel.rx_flash import calibrate

TOPLEVEL = "rx_offset_cal"
SOURCES = ["rtl/rx_offset_cal.sv"]

TRIM_STEP_V = BUILTIN_TRIM_STEP


def model_offsets():
    return {name: BUILTIN_OFFSET[name.split("_")[1]] for name in COMPARATORS}


async def watch(dut, log):
    await RisingEdge(dut.rst_n)
    while True:
        await RisingEdge(dut.clk)
        log.append((int(dut.sel_lo.value), int(dut.sel_mid.value), int(dut.sel_hi.value),
                    int(dut.request.value)))


def settle_waits(log):
    """Core clocks from each tap's select to the first decision request that follows it."""
    waits = []
    for index in range(1, len(log)):
        if log[index][:3] != log[index - 1][:3] and any(log[index][:3]):
            for later in range(index + 1, len(log)):
                if log[later][3] != log[later - 1][3]:
                    waits.append(later - index)
                    break
    return waits


def tap_order(log):
    order = []
    for entry in log:
        select = entry[:3]
        assert sum(select) <= 1, f"select not one-hot: {select}"
        if any(select) and (not order or order[-1] != select.index(1)):
            order.append(select.index(1))
    return order


@cocotb.test()
async def calibration_on_model_offsets(dut):
    offsets = model_offsets()
    node = CalibrationNode(offsets, TRIM_STEP_V, seed=1)
    log = []
    cocotb.start_soon(watch(dut, log))
    result = await run_calibration(dut, node)

    assert not result["timed_out"]
    assert not any(result["failed"].values()), result["failed"]
    assert all(result["done"].values())
    assert int(dut.failed.value) == 0 and int(dut.done.value) == 1
    assert result["idle_selects"] == [0, 0, 0]
    assert tap_order(log) == [0, 1, 2]
    waits = settle_waits(log)
    assert len(waits) == 3 and min(waits) >= SETTLE_CLOCKS, waits

    misses = []
    for name in COMPARATORS:
        ideal = int(np.clip(round(-offsets[name] / TRIM_STEP_V), -32, 31))
        code = result["codes"][name]
        dut._log.info(f"{name}: offset {1e3 * offsets[name]:+.2f} mV, ideal {ideal:+d}, code {code:+d}")
        if abs(code - ideal) > 1:
            misses.append(f"{name} code {code} against ideal {ideal}")
    assert not misses, ", ".join(misses)


@cocotb.test()
async def calibration_beyond_range(dut):
    offsets = model_offsets()
    offsets["q_mid"] = 40 * TRIM_STEP_V
    offsets["ib_hi"] = -36 * TRIM_STEP_V
    node = CalibrationNode(offsets, TRIM_STEP_V, seed=2)
    result = await run_calibration(dut, node)

    assert not result["timed_out"]
    assert result["core_clocks"] < TIMEOUT_CLOCKS
    assert result["failed"]["q_mid"] and result["codes"]["q_mid"] == -32
    assert result["failed"]["ib_hi"] and result["codes"]["ib_hi"] == 31
    others = [name for name in COMPARATORS if name not in ("q_mid", "ib_hi")]
    assert not any(result["failed"][name] for name in others)
    assert int(dut.failed.value) == 1 and int(dut.done.value) == 1
    assert result["idle_selects"] == [0, 0, 0]


@cocotb.test()
async def calibration_times_out_without_decisions(dut):
    # forwarded clock stopped, so no decision word ever arrives
    node = CalibrationNode(model_offsets(), TRIM_STEP_V, seed=3)
    timeout = 300
    result = await run_calibration(dut, node, timeout_clocks=timeout, feed=False,
                                   limit_clocks=timeout + 8)

    assert result["timed_out"]
    assert timeout <= result["core_clocks"] <= timeout + 4
    assert all(result["failed"].values())
    assert int(dut.failed.value) == 1
    assert result["idle_selects"] == [0, 0, 0]
    assert int(dut.sel_lo.value) == 0



@cocotb.test()
async def calibration_restarts_mid_run(dut):
    # a second start in the mid tap's search begins again from code 0 at the lo tap
    offsets = {name: (-20 if name.endswith("_mid") else 5) * TRIM_STEP_V for name in COMPARATORS}
    node = CalibrationNode(offsets, TRIM_STEP_V, seed=4)
    log = []
    cocotb.start_soon(watch(dut, log))
    result = await run_calibration(dut, node, restart_after=150)

    assert tap_order(log) == [0, 1, 0, 1, 2]
    assert not result["timed_out"] and not any(result["failed"].values())
    for name in COMPARATORS:
        ideal = -5 if not name.endswith("_mid") else 20
        assert abs(result["codes"][name] - ideal) <= 2, (name, result["codes"][name])


@cocotb.test()
async def calibration_matches_the_search_without_noise(dut):
    # unequal offsets of both signs, none near a half step, so that the node's settling decides nothing
    rng = np.random.default_rng(7)
    steps = rng.integers(-20, 21, size=len(COMPARATORS)) + rng.choice([-0.3, 0.3], size=len(COMPARATORS))
    offsets = {name: float(step * TRIM_STEP_V) for name, step in zip(COMPARATORS, steps)}
    node = CalibrationNode(offsets, TRIM_STEP_V, seed=1, noise_v=0.0)
    result = await run_calibration(dut, node)

    expected, failed = calibrate(np.array([offsets[name] for name in COMPARATORS]), TRIM_STEP_V, 0.0,
                                 np.random.default_rng(1))
    assert not any(result["failed"].values()) and not failed.any()
    codes = [result["codes"][name] for name in COMPARATORS]
    assert codes == expected.tolist(), f"logic {codes}, search {expected.tolist()}"
    residual = [abs(offsets[name] + code * TRIM_STEP_V) for name, code in zip(COMPARATORS, codes)]
    assert max(residual) <= TRIM_STEP_V
