"""Reading what the logic bench's simulations wrote."""

import json
import pathlib
import re
import xml.etree.ElementTree as ElementTree


class LogicBenchError(RuntimeError):
    pass


def reset_unknowns(text):
    """The count of outputs that the Icarus reset test read as unknown. A run that did not finish raises."""
    if not re.search(r"(?m)^reset_test_finished = 1\s*$", text):
        raise LogicBenchError("the reset test did not reach its end")
    found = re.findall(r"(?m)^unknown_outputs = (\S+)\s*$", text)
    if len(found) != 1 or not found[0].isdigit():
        raise LogicBenchError(f"the reset test printed {found!r} for its unknown outputs")
    return int(found[0])


def read_cases(path):
    """Case records, one JSON object a line, each with its name, check count, failed checks and figures."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no case records at {path}")
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise LogicBenchError(f"{path} line {number} is not a case record: {error}") from None
        if not (isinstance(record, dict) and isinstance(record.get("case"), str)
                and isinstance(record.get("checks"), int) and isinstance(record.get("failed"), list)
                and isinstance(record.get("figures"), dict)):
            raise LogicBenchError(f"{path} line {number} lacks a case, checks, failed or figures")
        if record["checks"] < len(record["failed"]) or record["checks"] == 0:
            raise LogicBenchError(f"{path} line {number} has {record['checks']} checks for "
                                  f"{len(record['failed'])} failures")
        cases.append(record)
    if not cases:
        raise LogicBenchError(f"{path} holds no case")
    return cases


def read_tests(path):
    """(tests run, names of the tests that failed) from cocotb's xUnit results."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no test results at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{path} is not a results file: {error}") from None
    tests = root.findall(".//testcase")
    failed = [test.get("name", "unnamed") for test in tests
              if test.find("failure") is not None or test.find("error") is not None]
    return len(tests), failed


def count_tests(source):
    """The number of cocotb tests that a case module declares."""
    return len(re.findall(r"(?m)^@cocotb\.test\(\)\s*$", source))


def summary(cases, failed_tests, unknown_outputs):
    """The bench's figures. Each test that stopped counts as a failure besides the checks it missed."""
    worst = [case["figures"]["refloss_cycles"] for case in cases if "refloss_cycles" in case["figures"]]
    if not worst:
        raise LogicBenchError("no case measured the reference-loss delay")
    for cycles in worst:
        if isinstance(cycles, bool) or not isinstance(cycles, (int, float)) or cycles < 0:
            raise LogicBenchError(f"reference-loss delay {cycles!r} is not a cycle count")
    return {
        "failures": sum(len(case["failed"]) for case in cases) + len(failed_tests),
        "refloss_cycles": max(worst),
        "unknown_outputs": unknown_outputs,
    }


def case_lines(cases, failed_tests=()):
    lines = []
    for case in cases:
        lines.append(f"case {'miss' if case['failed'] else 'pass'}  {case['case']}  ({case['checks']} checks)")
        lines += [f"    missed: {text}" for text in case["failed"]]
    lines += [f"case miss  test {name} stopped" for name in failed_tests]
    return lines
