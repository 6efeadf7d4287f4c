import argparse
import json
import math
import os
import sys
import tempfile
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "rx_offset_cal.sv"

PHASES = ("i", "q", "ib", "qb")
TAPS = ("lo", "mid", "hi")
COMPARATORS = tuple(f"{phase}_{tap}" for tap in TAPS for phase in PHASES)

TAP_FRACTIONS = (0.15, 0.5, 0.85)
NOISE_V = 5e-3
NODE_TAU_S = 25e-9
DECISION_S = 2e-9
DECISIONS_PER_WORD = 8
PIPELINE_WORDS = 2

SETTLE_CLOCKS = 16
TIMEOUT_CLOCKS = 4096
CORE_PERIOD_NS = 16.0
WORD_PERIOD_NS = 16.4

REQUEST_ENV = "PECREL_CALIBRATE_REQUEST"
RESULT_ENV = "PECREL_CALIBRATE_RESULT"


def offset_array(offsets_v):
    """Offsets keyed by comparator name as a 3 x 4 array (tap, phase) in volts."""
    missing = [name for name in COMPARATORS if name not in offsets_v]
    unknown = [name for name in offsets_v if name not in COMPARATORS]
    if missing or unknown:
        raise ValueError(f"offsets need exactly the keys {', '.join(COMPARATORS)}; "
                         f"missing {missing}, unknown {unknown}")
    values = np.array([float(offsets_v[name]) for name in COMPARATORS]).reshape(3, 4)
    if not np.all(np.isfinite(values)):
        raise ValueError("offsets must be finite numbers")
    return values


def step_array(trim_step_v):
    """Trim step as a 3 x 4 array (tap, phase) from one value, one a tap or one a comparator."""
    if isinstance(trim_step_v, dict):
        if set(trim_step_v) == set(TAPS):
            values = np.repeat([[float(trim_step_v[tap])] for tap in TAPS], 4, axis=1)
        elif set(trim_step_v) == set(COMPARATORS):
            values = np.array([float(trim_step_v[name]) for name in COMPARATORS]).reshape(3, 4)
        else:
            raise ValueError(f"trim steps need the keys {TAPS} or {COMPARATORS}, got {sorted(trim_step_v)}")
    else:
        values = np.full((3, 4), float(trim_step_v))
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ValueError(f"trim steps must be positive, got {trim_step_v}")
    return values


class CalibrationNode:
    """The data node behind the calibration switch and the twelve comparators that watch it.

    A decision reads 1 when input - threshold - offset - code x trim_step + noise > 0. The node
    moves to the selected tap with the switch's time constant and floats while no tap is selected.
    """

    def __init__(self, offsets_v, trim_step_v, seed, vdd=1.2, noise_v=NOISE_V, tau_s=NODE_TAU_S):
        self.offsets = offset_array(offsets_v)
        self.trim_step = step_array(trim_step_v)
        self.taps = vdd * np.array(TAP_FRACTIONS)
        self.noise = noise_v
        self.decay = math.exp(-DECISION_S / tau_s)
        self.rng = np.random.default_rng(seed)
        self.node = 0.0

    def samples(self, select, codes, count):
        """Decisions of count samples as three masks (lo, mid, hi), sample k taken at phase k % 4."""
        codes = np.asarray(codes, dtype=float).reshape(3, 4)
        chosen = [tap for tap in range(3) if select[tap]]
        if len(chosen) > 1:
            raise AssertionError(f"calibration switch select is not one-hot: {select}")
        masks = [0, 0, 0]
        for decision in range(count // 4):
            if chosen:
                target = self.taps[chosen[0]]
                self.node = target + (self.node - target) * self.decay
            noise = self.rng.normal(0.0, self.noise, size=(3, 4))
            above = (self.node - self.taps[:, None] - self.offsets - codes * self.trim_step + noise) > 0
            for tap in range(3):
                for phase in range(4):
                    if above[tap, phase]:
                        masks[tap] |= 1 << (4 * decision + phase)
        return masks

    def word(self, select, codes):
        return self.samples(select, codes, 4 * DECISIONS_PER_WORD)


def ideal_codes(offsets_v, trim_step_v):
    """Trim code that cancels each offset, unrounded and unclipped."""
    ratio = -offset_array(offsets_v) / step_array(trim_step_v)
    return dict(zip(COMPARATORS, ratio.ravel().tolist()))


def signed_code(raw):
    return raw - 64 if raw & 32 else raw


def read_codes(dut):
    codes = []
    for handle in (dut.trim_lo, dut.trim_mid, dut.trim_hi):
        packed = int(handle.value)
        codes.extend(signed_code((packed >> (6 * phase)) & 63) for phase in range(4))
    return codes


async def feed_words(dut, node):
    """Drives one word of decisions a word clock, each decided with the codes of its own time."""
    pipeline = deque([(0, 0, 0)] * PIPELINE_WORDS)
    while True:
        await FallingEdge(dut.word_clk)
        select = (int(dut.sel_lo.value), int(dut.sel_mid.value), int(dut.sel_hi.value))
        pipeline.append(node.word(select, read_codes(dut)))
        lo, mid, hi = pipeline.popleft()
        dut.word_lo.value = lo
        dut.word_mid.value = mid
        dut.word_hi.value = hi


async def pulse_start(dut):
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0


async def run_calibration(dut, node, settle_clocks=SETTLE_CLOCKS, timeout_clocks=TIMEOUT_CLOCKS,
                          feed=True, limit_clocks=None, restart_after=None):
    """Resets rx_offset_cal, starts one calibration and returns what it found.

    With restart_after, a second start follows that many core clocks after the first.
    """
    Clock(dut.clk, CORE_PERIOD_NS, unit="ns").start()
    if feed:
        Clock(dut.word_clk, WORD_PERIOD_NS, unit="ns").start()
    else:
        dut.word_clk.value = 0
    dut.rst_n.value = 0
    dut.word_rst_n.value = 0
    dut.start.value = 0
    dut.settle_clocks.value = settle_clocks
    dut.timeout_clocks.value = timeout_clocks
    dut.word_valid.value = 1
    dut.word_lo.value = 0
    dut.word_mid.value = 0
    dut.word_hi.value = 0
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    dut.word_rst_n.value = 1
    await ClockCycles(dut.clk, 2)

    if feed:
        cocotb.start_soon(feed_words(dut, node))
    await pulse_start(dut)
    if restart_after is not None:
        await ClockCycles(dut.clk, restart_after)
        await pulse_start(dut)

    limit = limit_clocks if limit_clocks is not None else 2 * timeout_clocks + 64
    clocks = 0
    while not int(dut.done.value):
        await RisingEdge(dut.clk)
        clocks += 1
        if clocks > limit:
            raise AssertionError(f"calibration still running after {limit} core clocks")
    await ClockCycles(dut.clk, 2)

    codes = read_codes(dut)
    done = int(dut.comparator_done.value)
    fail = int(dut.comparator_fail.value)
    return {
        "codes": dict(zip(COMPARATORS, codes)),
        "done": {name: bool(done >> n & 1) for n, name in enumerate(COMPARATORS)},
        "failed": {name: bool(fail >> n & 1) for n, name in enumerate(COMPARATORS)},
        "timed_out": bool(int(dut.timed_out.value)),
        "core_clocks": clocks,
        "idle_selects": [int(dut.sel_lo.value), int(dut.sel_mid.value), int(dut.sel_hi.value)],
    }


@cocotb.test()
async def calibration_run(dut):
    request = json.loads(Path(os.environ[REQUEST_ENV]).read_text())
    node = CalibrationNode(request["offsets_v"], request["trim_step_v"], request["seed"])
    result = await run_calibration(dut, node, request["settle_clocks"], request["timeout_clocks"])
    Path(os.environ[RESULT_ENV]).write_text(json.dumps(result))


def simulate(offsets_v, trim_step_v, seed, settle_clocks=SETTLE_CLOCKS, timeout_clocks=TIMEOUT_CLOCKS):
    """Runs rx_offset_cal in Icarus against the comparator model and returns its full result."""
    from cocotb_tools.runner import get_results, get_runner

    offset_array(offsets_v)
    steps = step_array(trim_step_v)
    request = {
        "offsets_v": {name: float(offsets_v[name]) for name in COMPARATORS},
        "trim_step_v": dict(zip(COMPARATORS, steps.ravel().tolist())),
        "seed": int(seed),
        "settle_clocks": int(settle_clocks),
        "timeout_clocks": int(timeout_clocks),
    }
    with tempfile.TemporaryDirectory(prefix="pecrel_calibrate_") as folder:
        folder = Path(folder)
        (folder / "request.json").write_text(json.dumps(request))
        result_path = folder / "result.json"
        runner = get_runner("icarus")
        python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        try:
            runner.build(sources=[SOURCE], hdl_toplevel="rx_offset_cal", build_dir=folder / "build",
                         timescale=("1ns", "1ps"), log_file=folder / "build.log")
            results = runner.test(
                test_module="pecrel.calibrate", hdl_toplevel="rx_offset_cal",
                build_dir=folder / "build", test_dir=folder, results_xml=str(folder / "results.xml"),
                extra_env={REQUEST_ENV: str(folder / "request.json"), RESULT_ENV: str(result_path),
                           "PYTHONPATH": python_path},
                log_file=folder / "test.log")
        except SystemExit as error:
            log = folder / "build.log" if not (folder / "test.log").exists() else folder / "test.log"
            text = log.read_text()[-3000:] if log.exists() else ""
            raise RuntimeError(f"rx_offset_cal could not be simulated ({error.code})\n{text}") from error
        tests, failures = get_results(results)
        if tests != 1 or failures or not result_path.exists():
            log = (folder / "test.log").read_text() if (folder / "test.log").exists() else ""
            raise RuntimeError(f"rx_offset_cal simulation failed ({failures} of {tests} runs)\n{log[-3000:]}")
        return json.loads(result_path.read_text())


def calibrate(offsets_v, trim_step_v, seed):
    """Trim code and fail flag of each comparator, keyed like "i_lo" or "qb_hi"."""
    result = simulate(offsets_v, trim_step_v, seed)
    return result["codes"], result["failed"]


def parse_step(text):
    """One trim step in volts, or one a tap written as lo=...,mid=...,hi=..."""
    if "=" not in text:
        return float(text)
    steps = {}
    for item in text.split(","):
        tap, _, value = item.partition("=")
        steps[tap.strip()] = float(value)
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pecrel.calibrate",
        description="Offset calibration of the twelve comparators by rx_offset_cal in Icarus.")
    parser.add_argument("offsets", type=Path, help="JSON file of comparator offsets in volts, keyed i_lo .. qb_hi")
    parser.add_argument("--trim-step", type=parse_step, required=True,
                        help="threshold step of one trim code in V, or lo=V,mid=V,hi=V")
    parser.add_argument("--seed", type=int, default=1, help="seed of the comparator noise")
    parser.add_argument("--output", type=Path, help="write codes and fail flags as JSON here")
    args = parser.parse_args(argv)

    offsets = json.loads(args.offsets.read_text())
    codes, failed = calibrate(offsets, args.trim_step, args.seed)
    print(f"{'comparator':<11} {'offset mV':>9} {'code':>5}  fail")
    for name in COMPARATORS:
        print(f"{name:<11} {1e3 * offsets[name]:9.2f} {codes[name]:5d}  {'yes' if failed[name] else 'no'}")
    if args.output:
        args.output.write_text(json.dumps({"codes": codes, "failed": failed}, indent=1) + "\n")
    return 1 if any(failed.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
