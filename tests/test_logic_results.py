import json
import pathlib

import pytest

from cuyclock.logic_results import (LogicBenchError, case_lines, count_tests, read_cases, read_tests, reset_unknowns,
                                    summary)

CASES = pathlib.Path(__file__).parent / "cases"


def test_reset_log_gives_its_unknown_count():
    assert reset_unknowns((CASES / "logic_reset_finished.log").read_text()) == 1


def test_reset_log_that_did_not_finish_or_is_garbled_fails():
    with pytest.raises(LogicBenchError):
        reset_unknowns((CASES / "logic_reset_aborted.log").read_text())
    with pytest.raises(LogicBenchError):
        reset_unknowns("unknown_outputs = none\nreset_test_finished = 1\n")
    with pytest.raises(LogicBenchError):
        reset_unknowns("unknown_outputs = 0\nunknown_outputs = 2\nreset_test_finished = 1\n")


def test_case_records_give_failures_and_the_worst_delay():
    cases = read_cases(CASES / "logic_cases.jsonl")
    assert [len(case["failed"]) for case in cases] == [0, 2, 0]
    assert summary(cases, [], 1) == {"failures": 2, "refloss_cycles": 17, "unknown_outputs": 1}
    # a stopped test adds to the checks that it missed
    assert summary(cases, ["refloss_model_states"], 0)["failures"] == 3


def test_worst_delay_in_either_order():
    first = {"case": "a", "checks": 1, "failed": [], "figures": {"refloss_cycles": 6}}
    second = {"case": "b", "checks": 1, "failed": [], "figures": {"refloss_cycles": 11}}
    assert summary([first, second], [], 0)["refloss_cycles"] == 11
    assert summary([second, first], [], 0)["refloss_cycles"] == 11


def test_missing_or_garbled_case_records_fail(tmp_path):
    with pytest.raises(LogicBenchError):
        read_cases(tmp_path / "none.jsonl")
    (tmp_path / "empty.jsonl").write_text("\n")
    with pytest.raises(LogicBenchError):
        read_cases(tmp_path / "empty.jsonl")
    (tmp_path / "cut.jsonl").write_text('{"case": "a", "checks": 3, "failed": [')
    with pytest.raises(LogicBenchError):
        read_cases(tmp_path / "cut.jsonl")
    (tmp_path / "short.jsonl").write_text(json.dumps({"case": "a", "failed": [], "figures": {}}))
    with pytest.raises(LogicBenchError):
        read_cases(tmp_path / "short.jsonl")
    (tmp_path / "none_checked.jsonl").write_text(json.dumps({"case": "a", "checks": 0, "failed": [], "figures": {}}))
    with pytest.raises(LogicBenchError):
        read_cases(tmp_path / "none_checked.jsonl")


def test_summary_without_a_delay_fails():
    cases = [{"case": "a", "checks": 2, "failed": [], "figures": {}}]
    with pytest.raises(LogicBenchError):
        summary(cases, [], 0)
    cases[0]["figures"]["refloss_cycles"] = "six"
    with pytest.raises(LogicBenchError):
        summary(cases, [], 0)


def test_results_file_counts_tests_and_failures(tmp_path):
    assert read_tests(CASES / "logic_results.xml") == (3, ["refloss_model_states"])
    with pytest.raises(LogicBenchError):
        read_tests(tmp_path / "none.xml")
    (tmp_path / "cut.xml").write_text("<testsuites><testsuite><testcase name='a'>")
    with pytest.raises(LogicBenchError):
        read_tests(tmp_path / "cut.xml")


def test_declared_tests_are_counted():
    source = "@cocotb.test()\nasync def a(dut):\n    pass\n\n\n@cocotb.test()\nasync def b(dut):\n    pass\n"
    assert count_tests(source) == 2
    assert count_tests("async def settle(dut):\n    pass\n") == 0


def test_case_lines_say_pass_or_miss():
    cases = read_cases(CASES / "logic_cases.jsonl")
    lines = case_lines(cases, ["refloss_model_states"])
    assert lines[0].startswith("case pass  cold start")
    assert lines[-1] == "case miss  test refloss_model_states stopped"
    assert lines[1].startswith("case miss  reference stopped")
    assert lines[2] == "    missed: ref_lost 17 divided cycles after the last reference edge"
    assert not any(" = " in line for line in lines)
