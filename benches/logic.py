#!/usr/bin/env python3
"""Logic bench of cuyclock."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_tb"
sys.dont_write_bytecode = True
sys.path[:0] = [str(ROOT), str(BENCH)]

from cocotb_tools.runner import get_runner  # noqa: E402

from cuyclock import logic_results  # noqa: E402

TOP = "cuyclock_ctrl"
CASES = "logic_cases"


def run(command, log, folder):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise logic_results.LogicBenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


def reset_test(sources, folder):
    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources, str(BENCH / "reset_tb.sv")],
        folder / "reset_build.log", folder)
    return logic_results.reset_unknowns(run(["vvp", "-n", str(image)], folder / "reset.log", folder))


def cocotb_cases(sources, folder):
    build = folder / "cocotb"
    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    # bytecode stays out of the tree, and cocotb's assertion rewriting would recompile every import
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    os.environ["COCOTB_REWRITE_ASSERTION_FILES"] = ""
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "cocotb_build.log")
        results = runner.test(hdl_toplevel=TOP, test_module=CASES, build_dir=build, test_dir=build,
                              results_xml=str(build / "results.xml"), extra_env={"LOGIC_RESULTS": str(records)},
                              log_file=folder / "cocotb.log")
    except (RuntimeError, OSError) as error:
        raise logic_results.LogicBenchError(f"the cocotb run failed ({error}); see {folder / 'cocotb.log'}") from None
    tests, failed = logic_results.read_tests(results)
    expected = logic_results.count_tests((BENCH / f"{CASES}.py").read_text())
    if tests != expected:
        raise logic_results.LogicBenchError(f"{tests} of {expected} cocotb tests ran")
    return logic_results.read_cases(records), failed


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("logic: SIGNOFF_DIR is not set; run this bench through signoff") from None
    started = time.process_time()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"logic: {tool} is not on PATH")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"icarus: {shutil.which('iverilog')}, {version[0] if version else 'no version'}")

    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    try:
        unknown = reset_test(sources, folder)
        cases, failed_tests = cocotb_cases(sources, folder)
        figures = logic_results.summary(cases, failed_tests, unknown)
    except logic_results.LogicBenchError as error:
        raise SystemExit(f"logic: {error}") from None

    for line in logic_results.case_lines(cases, failed_tests):
        print(line)
    for case in cases:
        for name, value in case["figures"].items():
            if name.startswith(("lock_time", "gate_time", "relock_time")):
                figures[name] = value
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
