import argparse
import ast
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests/logic"
RTL = ROOT / "rtl"
MISSES = TESTS / "misses.txt"
TOP = "phy_lane"
RESET_CYCLES = 64
# reset test clocks in ns: word and core clocks at 62.5 MHz, the others at 250 MHz
WORD_CLOCK_PERIOD = 16
FAST_CLOCK_PERIOD = 4
# Yosys runs at once, one module each
SYNTHESIS_WORKERS = 4


class BenchError(Exception):
    pass


@dataclass
class TestFile:
    path: Path
    cases: list
    toplevel: str = ""
    sources: list = field(default_factory=list)
    parameters: dict = field(default_factory=dict)
    problem: str = ""


@dataclass
class Outcome:
    name: str
    cases: int
    failed: list
    crashed: bool = False
    note: str = ""


def read_misses(path=MISSES):
    """Listed misses, module.case to reason; a line without a reason is an error."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if "." not in name or not reason.strip():
            raise BenchError(f"{path}:{number}: expected 'module.case reason', got {line!r}")
        misses[name] = reason.strip()
    return misses


def sort_failures(module, cases, failed, misses):
    """Failed cases that count, listed misses that failed, and listed cases that now pass."""
    counted, listed, passing = [], [], []
    for case in cases:
        key = f"{module}.{case}"
        if case in failed:
            (listed if key in misses else counted).append(case)
        elif key in misses:
            passing.append(case)
    return counted, listed, passing


def read_test_file(path):
    """Cases and build settings of a cocotb module, read without importing it."""
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        return TestFile(path, [], problem=f"can't read: {error}")

    cases = []
    for node in tree.body:
        if isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) in ("cocotb.test", "test"):
                    cases.append(node.name)

    settings = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name in ("TOPLEVEL", "SOURCES", "PARAMETERS"):
                try:
                    settings[name] = ast.literal_eval(node.value)
                except ValueError:
                    return TestFile(path, cases, problem=f"{name} is not a literal")
    test = TestFile(path, cases, settings.get("TOPLEVEL", ""), settings.get("SOURCES", []),
                    settings.get("PARAMETERS", {}))
    if not cases:
        test.problem = "no cocotb cases"
    elif not isinstance(test.toplevel, str) or not test.toplevel:
        test.problem = "no TOPLEVEL"
    elif not isinstance(test.sources, list) or not test.sources:
        test.problem = "no SOURCES"
    return test


def read_results(path, cases):
    """Names of the cases that failed, from a cocotb results file; a case missing from it failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {path}: {error}") from error
    passed = set()
    reported = set()
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case without a name in {path}")
        reported.add(name)
        if case.find("failure") is None and case.find("error") is None and case.find("skipped") is None:
            passed.add(name)
    if not reported:
        raise BenchError(f"no test cases in {path}")
    return [case for case in cases if case not in passed]


def run_test_file(test, build_root):
    name = test.path.stem
    if test.problem:
        return Outcome(name, max(len(test.cases), 1), test.cases or [name], note=test.problem)

    from cocotb_tools.runner import get_runner

    build = build_root / name
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    sys.path[:0] = [str(test.path.parent), str(ROOT)]
    runner = get_runner("icarus")
    crashed = False
    note = ""
    try:
        runner.build(
            sources=[ROOT / source for source in test.sources],
            hdl_toplevel=test.toplevel,
            build_dir=build,
            parameters=test.parameters,
            timescale=("1ns", "1ps"),
            build_args=["-g2012"],
            always=True,
            log_file=build / "build.log",
        )
        runner.test(
            test_module=name,
            hdl_toplevel=test.toplevel,
            build_dir=build,
            test_dir=build,
            results_xml=str(results),
            log_file=build / "test.log",
            extra_env={"COCOTB_RANDOM_SEED": "1"},
        )
    except SystemExit as error:
        crashed = True
        note = f"simulator exited with {error.code}"
    except Exception as error:
        crashed = True
        note = f"{type(error).__name__}: {error}"
    finally:
        del sys.path[:2]

    try:
        failed = read_results(results, test.cases)
    except BenchError as error:
        return Outcome(name, len(test.cases), list(test.cases), True, f"{note} {error}".strip())
    return Outcome(name, len(test.cases), failed, crashed, note)


def module_files():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog in {RTL}")
    return files


def read_ports(module, files, folder):
    """Ports of a module as (name, direction, width), from Yosys's JSON of it."""
    output = folder / f"{module}_ports.json"
    log = folder / f"{module}_ports.log"
    script = f"read_slang {' '.join(str(path) for path in files)} --top {module}; hierarchy -top {module}; write_json {output}"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=folder,
                            env=dict(os.environ, TMPDIR="/tmp"), capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"yosys could not read the ports of {module} (see {log})")
    return parse_ports(output.read_text(), module)


def parse_ports(text, module):
    try:
        design = json.loads(text)
        ports = design["modules"][module]["ports"]
    except (ValueError, KeyError) as error:
        raise BenchError(f"no ports of {module} in the Yosys JSON: {error}") from error
    found = []
    for name, port in ports.items():
        if port.get("direction") not in ("input", "output", "inout") or not port.get("bits"):
            raise BenchError(f"port {name} of {module} has no direction or width")
        found.append((name, port["direction"], len(port["bits"])))
    return found


def is_clock(name):
    return name == "clk" or name.endswith("_clk") or name.startswith("clk")


def clock_period(name):
    return WORD_CLOCK_PERIOD if "word" in name or "core" in name else FAST_CLOCK_PERIOD


def is_reset(name):
    return name in ("rst", "rst_n", "reset", "reset_n") or name.endswith("_rst_n") or name.endswith("_rst")


def reset_testbench(module, ports):
    """An Icarus testbench that holds every reset, releases it, and reports each unknown output."""
    lines = ["`timescale 1ns/1ps", "module reset_test;"]
    for name, direction, width in ports:
        kind = "reg" if direction == "input" else "wire"
        lines.append(f"  {kind} [{width - 1}:0] {name};")
    connections = ", ".join(f".{name}({name})" for name, _, _ in ports)
    lines.append(f"  {module} dut ({connections});")
    lines.append("  integer unknown;")
    lines.append("  initial begin")
    for name, direction, width in ports:
        if direction != "input" or is_clock(name):
            continue
        if is_reset(name):
            lines.append(f"    {name} = {width}'d{1 if not name.endswith('_n') else 0};")
        else:
            lines.append(f"    {name} = {width}'d0;")
    lines.append("  end")
    # every clock rises at time 0 and at each of its periods, so the coherent clocks rise together
    for name, direction, _ in ports:
        if direction == "input" and is_clock(name):
            half = clock_period(name) / 2
            lines.append(f"  initial begin {name} = 1'b1; forever begin #{half} {name} = 1'b0; #{half} {name} = 1'b1; end end")
    lines.append("  initial begin")
    lines.append(f"    #({RESET_CYCLES * WORD_CLOCK_PERIOD / 2});")
    for name, direction, width in ports:
        if direction == "input" and is_reset(name):
            lines.append(f"    {name} = {width}'d{0 if not name.endswith('_n') else 1};")
    lines.append(f"    #({RESET_CYCLES * WORD_CLOCK_PERIOD});")
    lines.append("    unknown = 0;")
    for name, direction, _ in ports:
        if direction != "input":
            lines.append(f"    if ($isunknown({name})) begin unknown = unknown + 1; $display(\"unknown output %s = %b\", \"{name}\", {name}); end")
    lines.append("    $display(\"unknown_outputs = %0d\", unknown);")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse_unknown(text):
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no count of unknown outputs")
    return int(found[0])


def reset_test(build_root):
    folder = build_root / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    files = module_files()
    if not (RTL / f"{TOP}.sv").is_file():
        raise BenchError(f"no top {TOP} in {RTL}")
    ports = read_ports(TOP, files, folder)
    bench = folder / "reset_test.sv"
    bench.write_text(reset_testbench(TOP, ports))
    compiled = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", "reset_test", str(bench),
                            *map(str, files)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test crashed with {run.returncode}")
    return parse_unknown(run.stdout)


@dataclass
class Synthesis:
    module: str
    cells: int
    latches: int
    warnings: list


def parse_synthesis(text, module):
    if "End of script." not in text:
        raise BenchError(f"Yosys did not finish {module}")
    counts = re.findall(r"^\s*(\d+)\s+cells\s*$|^\s*Number of cells:\s+(\d+)", text, re.MULTILINE)
    if not counts:
        raise BenchError(f"no cell count for {module} in the Yosys log")
    cells = int(next(value for value in counts[-1] if value))
    latches = len(re.findall(r"Latch inferred", text))
    latches += sum(int(value) for value in re.findall(r"^\s*(\d+)\s+\$_DLATCH\w*", text, re.MULTILINE))
    latches += sum(int(value) for value in re.findall(r"^\s*\$_DLATCH\w*\s+(\d+)", text, re.MULTILINE))
    warnings = sorted(set(re.findall(r"^Warning: (.*)$", text, re.MULTILINE)))
    return Synthesis(module, cells, latches, warnings)


def synthesise(module, files, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{module}.log"
    script = f"read_slang {' '.join(str(path) for path in files)} --top {module}; synth -top {module}; stat"
    result = subprocess.run(["yosys", "-l", str(log), "-p", script], cwd=folder,
                            env=dict(os.environ, TMPDIR="/tmp"), capture_output=True, text=True)
    if result.returncode != 0 or not log.is_file():
        raise BenchError(f"Yosys failed on {module} (see {log})")
    return parse_synthesis(log.read_text(), module)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb cases, reset test and synthesis of the lane logic")
    parser.add_argument("--only", help="run only the cocotb modules whose name contains this")
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    options = parser.parse_args(argv)
    build_root = Path(options.build).resolve()
    build_root.mkdir(parents=True, exist_ok=True)

    cases = 0
    failures = 0
    listed_misses = 0
    crashed = False
    try:
        misses = read_misses()
    except (BenchError, OSError) as error:
        print(f"listed misses could not be read: {error}")
        misses = {}
        crashed = True

    # cocotb cases
    tests = [read_test_file(path) for path in sorted(TESTS.glob("test_*.py"))]
    if options.only:
        tests = [test for test in tests if options.only in test.path.stem]
    if not tests:
        print(f"no cocotb modules in {TESTS}")
        crashed = True
    for test in tests:
        outcome = run_test_file(test, build_root / "cocotb")
        cases += outcome.cases
        counted, listed, passing = sort_failures(outcome.name, test.cases or outcome.failed, outcome.failed, misses)
        counted += [case for case in outcome.failed if case not in counted + listed]
        # a listed miss that passes must leave the list, so it counts as a failure until it does
        failures += len(counted) + len(passing)
        listed_misses += len(listed)
        crashed |= outcome.crashed
        state = "crashed" if outcome.crashed else "ran"
        print(f"{outcome.name}: {state}, {outcome.cases - len(outcome.failed)} of {outcome.cases} passed"
              + (f", failed {' '.join(counted)}" if counted else "")
              + (f" ({outcome.note})" if outcome.note else ""))
        for case in listed:
            print(f"  listed miss {case}: {misses[outcome.name + '.' + case]}")
        for case in passing:
            print(f"  listed miss {case} passes and must leave {MISSES.name}")
    if options.only:
        print(f"failures = {failures}\ncases = {cases}")
        return 1 if crashed else 0

    # reset test
    cases += 1
    unknown = None
    try:
        unknown = reset_test(build_root)
        print(f"reset test of {TOP}: {unknown} unknown outputs")
        if unknown:
            failures += 1
    except BenchError as error:
        print(f"reset test of {TOP} could not run: {error}")
        failures += 1

    # synthesis of every module
    try:
        files = module_files()
    except BenchError as error:
        print(error)
        files = []
        failures += 1
        cases += 1

    def synthesised(path):
        try:
            return synthesise(path.stem, files, build_root / "synth")
        except BenchError as error:
            return error

    with ThreadPoolExecutor(SYNTHESIS_WORKERS) as pool:
        results = list(pool.map(synthesised, files))
    for path, result in zip(files, results):
        cases += 1
        if isinstance(result, BenchError):
            print(f"synthesis of {path.stem} failed: {result}")
            failures += 1
            continue
        print(f"synthesis of {result.module}: {result.cells} cells, {result.latches} latches, "
              f"{len(result.warnings)} warnings")
        for warning in result.warnings:
            print(f"  warning: {warning}")
        if result.latches:
            failures += 1

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"listed_misses = {listed_misses}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
