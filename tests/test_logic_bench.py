import textwrap

import pytest

from pecrel.logic_bench import (BenchError, parse_ports, parse_synthesis, parse_unknown, read_results,
                                read_test_file, reset_testbench)

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="test_first" classname="test_data_x" time="0.1"/>
    <testcase name="test_second" classname="test_data_x" time="0.1">
      <failure message="AssertionError"/>
    </testcase>
    <testcase name="test_third" classname="test_data_x" time="0.1"/>
  </testsuite>
</testsuites>
"""


def test_results_name_the_failed_and_the_missing_cases(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases = ["test_first", "test_second", "test_third", "test_fourth"]
    assert read_results(path, cases) == ["test_second", "test_fourth"]
    assert read_results(path, ["test_third", "test_first"]) == []


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:180])
    with pytest.raises(BenchError):
        read_results(path, ["test_first"])
    path.write_text("<testsuites></testsuites>")
    with pytest.raises(BenchError):
        read_results(path, ["test_first"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml", ["test_first"])


def test_cases_and_settings_read_without_import(tmp_path):
    path = tmp_path / "test_data_x.py"
    path.write_text(textwrap.dedent("""
        import cocotb
        import not_installed_anywhere
        TOPLEVEL = "rx_phase"
        SOURCES = ["rtl/rx_phase.sv"]

        @cocotb.test()
        async def test_one(dut):
            pass

        @cocotb.test
        async def test_two(dut):
            pass

        async def helper(dut):
            pass
    """))
    test = read_test_file(path)
    assert test.cases == ["test_one", "test_two"]
    assert test.toplevel == "rx_phase" and test.sources == ["rtl/rx_phase.sv"]
    assert not test.problem


def test_a_module_without_top_cannot_run(tmp_path):
    path = tmp_path / "test_data_y.py"
    path.write_text("import cocotb\n\n@cocotb.test()\nasync def test_one(dut):\n    pass\n")
    assert read_test_file(path).problem == "no TOPLEVEL"
    path.write_text("def broken(:\n")
    assert read_test_file(path).problem.startswith("can't read")


SYNTHESIS = """
2.50. Printing statistics.

=== rx_deskew ===

        412 cells
         80   $_AND_
          3   $_DLATCH_P_
Warning: Replacing memory \\store with list of registers.
Warning: Replacing memory \\store with list of registers.

End of script. Logfile hash: 0
"""


def test_synthesis_counts_cells_latches_and_warnings():
    result = parse_synthesis(SYNTHESIS, "rx_deskew")
    assert result.cells == 412
    assert result.latches == 3
    assert result.warnings == ["Replacing memory \\store with list of registers."]


def test_synthesis_log_that_stopped_fails():
    with pytest.raises(BenchError):
        parse_synthesis(SYNTHESIS.replace("End of script.", ""), "rx_deskew")
    with pytest.raises(BenchError):
        parse_synthesis("End of script.\n", "rx_deskew")


def test_unknown_outputs_read_once():
    assert parse_unknown("unknown output rx_word = xxxx\nunknown_outputs = 1\n") == 1
    assert parse_unknown("unknown_outputs = 0\n") == 0
    with pytest.raises(BenchError):
        parse_unknown("unknown_outputs = \n")
    with pytest.raises(BenchError):
        parse_unknown("")


def test_ports_and_reset_testbench():
    json_text = """{"modules": {"top": {"ports": {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "data": {"direction": "input", "bits": [4, 5]},
        "ready": {"direction": "output", "bits": [6]}}}}}"""
    ports = parse_ports(json_text, "top")
    assert ports == [("clk", "input", 1), ("rst_n", "input", 1), ("data", "input", 2), ("ready", "output", 1)]
    bench = reset_testbench("top", ports)
    assert "rst_n = 1'd0;" in bench and "rst_n = 1'd1;" in bench
    assert "$isunknown(ready)" in bench and "$isunknown(data)" not in bench
    with pytest.raises(BenchError):
        parse_ports(json_text, "other")
    with pytest.raises(BenchError):
        parse_ports("{not json", "top")


def test_listed_misses_need_a_reason(tmp_path):
    from pecrel.logic_bench import read_misses
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\ntest_a.case_one fails for a stated reason\n")
    assert read_misses(path) == {"test_a.case_one": "fails for a stated reason"}
    path.write_text("test_a.case_one\n")
    with pytest.raises(BenchError):
        read_misses(path)
    path.write_text("case_one without a module\n")
    with pytest.raises(BenchError):
        read_misses(path)
    with pytest.raises(OSError):
        read_misses(tmp_path / "absent.txt")


def test_listed_misses_leave_the_count_and_passing_ones_return():
    from pecrel.logic_bench import sort_failures
    misses = {"test_a.two": "reason", "test_a.three": "reason"}
    counted, listed, passing = sort_failures("test_a", ["one", "two", "three"], ["one", "two"], misses)
    assert (counted, listed, passing) == (["one"], ["two"], ["three"])
    counted, listed, passing = sort_failures("test_b", ["two"], ["two"], misses)
    assert (counted, listed, passing) == (["two"], [], [])
