import pathlib

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_harness_drives_a_stand_in(tmp_path):
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "tests" / "cases" / "harness_dut.sv"], hdl_toplevel="harness_dut",
                 build_dir=tmp_path, always=True)
    results = runner.test(test_module="cocotb_harness", hdl_toplevel="harness_dut", build_dir=tmp_path,
                          test_dir=tmp_path, extra_env={"PYTHONPATH": f"{ROOT}:{ROOT / 'tests'}"})
    text = pathlib.Path(results).read_text()
    assert 'tests="1"' in text or "<testcase" in text
    assert "<failure" not in text and "<error" not in text
