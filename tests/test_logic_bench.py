import pathlib

import pytest

from tb.logic import BenchError, defined_cases, read_results

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_results_give_each_case_and_the_failure():
    cases = read_results(CASES / "logic_results.xml")
    assert [name for name, _, _ in cases] == [
        "cold_start_n32", "search_n31_phases", "pump_table_registers"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert sum(not passed for _, passed, _ in cases) == 1
    assert cases[1][2] == pytest.approx(40120.5)


def test_truncated_results_fail():
    with pytest.raises(BenchError):
        read_results(CASES / "logic_results_truncated.xml")


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")


def test_a_case_without_simulated_time_fails(tmp_path):
    text = (CASES / "logic_results.xml").read_text().replace(' sim_time_ns="20.0"', "")
    (tmp_path / "results.xml").write_text(text)
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")


def test_skipped_case_counts_as_a_failure(tmp_path):
    text = (CASES / "logic_results.xml").read_text().replace(
        'ratio_time="100.0" />', 'ratio_time="100.0"><skipped /></testcase>')
    (tmp_path / "results.xml").write_text(text)
    assert [passed for _, passed, _ in read_results(tmp_path / "results.xml")] == [
        True, False, False]


def test_cases_are_read_from_the_decorators(tmp_path):
    source = tmp_path / "cases.py"
    source.write_text("import cocotb\n\n@case\nasync def one(dut):\n    pass\n\n"
                      "@cocotb.test()\nasync def two(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n")
    assert defined_cases(source) == ["one", "two"]
    assert "pump_table_registers" in defined_cases()
