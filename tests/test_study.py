import pathlib

import pytest

from cuyclock import study
from cuyclock.study import Row, Run, StudyError

CASES = pathlib.Path(__file__).parent / "cases" / "study"
RATIOS = Row("divider_ratios", "divider", "divider.div_errors", None, 0, "", "ratios missed")
FMAX = Row("prescaler_fmax", "divider", "divider.fmax_prescaler_ghz", 15.0, None, "GHz", "highest input frequency")
GAIN = Row("detector_gain", "outpath", "outpath.gain_mv_per_pct", 6, 8, "mV/%", "detector gain")
REACH = Row("dcc_reach_short", "outpath", "outpath.reach_down_ps", 47, None, "ps", "shortening reach")
ROWS = [RATIOS, FMAX, GAIN, REACH]


def test_margin_is_positive_inside_and_negative_outside():
    assert FMAX.margin(16.5) == pytest.approx(1.5)
    assert FMAX.margin(13.5) == pytest.approx(-1.5)
    assert RATIOS.margin(0) == 0
    assert RATIOS.margin(2) == -2


def test_two_sided_row_takes_the_nearer_bound_from_either_side():
    assert GAIN.margin(6.5) == pytest.approx(0.5)
    assert GAIN.margin(7.9) == pytest.approx(0.1)
    assert GAIN.margin(5.8) == pytest.approx(-0.2)
    assert GAIN.margin(8.3) == pytest.approx(-0.3)
    assert GAIN.limit() == "6 to 8"
    assert FMAX.limit() == "at least 15"
    assert RATIOS.limit() == "at most 0"


def test_gather_reads_every_row_of_the_bench():
    values = study.gather(CASES / "ss_cold-divider", "ss_cold", "divider", ROWS)
    assert values == {"divider_ratios": 0.0, "prescaler_fmax": 13.5}
    assert study.cpu_seconds(CASES / "ss_cold-divider", "ss_cold", "divider") == pytest.approx(254.75)


def test_gather_refuses_a_value_that_is_not_a_number():
    with pytest.raises(StudyError, match="'abc' is not a number"):
        study.gather(CASES / "ss_cold-outpath", "ss_cold", "outpath", ROWS)


def test_gather_refuses_a_missing_row_or_corner_or_table(tmp_path):
    with pytest.raises(StudyError, match="no figure at ff_hot_low for divider_ratios, prescaler_fmax"):
        study.gather(CASES / "ss_cold-divider", "ff_hot_low", "divider", ROWS)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ndivider_ratios,ss_cold,0,,schematic\n")
    with pytest.raises(StudyError, match="no figure at ss_cold for prescaler_fmax"):
        study.gather(tmp_path, "ss_cold", "divider", ROWS)
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ndivider_ratios,ss_cold,,,schematic\n")
    with pytest.raises(StudyError, match="is not a number"):
        study.gather(tmp_path, "ss_cold", "divider", ROWS)
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ndivider_ratios,ss_cold,nan,,schematic\n")
    with pytest.raises(StudyError, match="not a finite number"):
        study.gather(tmp_path, "ss_cold", "divider", ROWS)
    with pytest.raises(StudyError, match="missing"):
        study.gather(tmp_path / "nowhere", "ss_cold", "divider", ROWS)


def test_a_run_without_figures_is_tabulated_with_its_reason():
    run = study.load_run(CASES, "ss_cold", "outpath", ROWS, ["divider", "outpath"])
    assert run.values == {}
    assert "'abc' is not a number" in run.problem
    assert "timestep too small" in run.problem
    assert study.cell(GAIN, run) == "no figure"
    assert study.cell(GAIN, Run("ss_cold", "outpath", {}, problem="not run")) == "not run"
    assert study.load_run(CASES, "ss_cold", "spur", ROWS, ["divider"]).problem.startswith("not run: the configuration has no spur")
    assert study.load_run(CASES, "ff_hot_low", "divider", ROWS, ["divider"]).problem == "not run"


def test_known_runs_give_a_known_table():
    runs = {("ss_cold", "divider"): Run("ss_cold", "divider", {"divider_ratios": 0.0, "prescaler_fmax": 13.5}, 254.75),
            ("ff_hot_low", "divider"): Run("ff_hot_low", "divider", {"divider_ratios": 1.0, "prescaler_fmax": 20.0}, 198.0)}
    columns = [("ss_cold", "ss_cold"), ("ff_hot_low", "ff_hot_low")]
    rule = "+----------------+-------------+------+---------------------+----------------+"
    assert study.figure_tables(ROWS, runs, columns, ["divider"]) == "\n".join([
        "divider bench",
        "~~~~~~~~~~~~~",
        "",
        rule,
        "| Row            | Limit       | Unit | ss_cold             | ff_hot_low     |",
        rule.replace("-", "="),
        "| divider_ratios | at most 0   |      | 0 (+0)              | 1 (-1, missed) |",
        rule,
        "| prescaler_fmax | at least 15 | GHz  | 13.5 (-1.5, missed) | 20 (+5)        |",
        rule,
        ""])
    cpu = study.cpu_table(runs, columns, ["divider"]).splitlines()
    assert cpu[3] == "| divider | 255     | 198        |"


def test_a_bench_that_no_row_reads_is_refused():
    with pytest.raises(StudyError, match="no row reads the spur bench"):
        study.figure_tables(ROWS, {}, [], ["spur"])


def test_tables_go_between_the_markers_and_nowhere_else():
    text = "Title\n\n.. begin crossings figures\n\nold\n\n.. end crossings figures\n\nAfter.\n"
    assert study.replace_between(text, "crossings figures", "new") == (
        "Title\n\n.. begin crossings figures\n\nnew\n\n.. end crossings figures\n\nAfter.\n")
    with pytest.raises(StudyError, match="exactly one"):
        study.replace_between("Title\n", "crossings figures", "new")


def test_the_study_configurations_carry_the_locked_rows():
    rows, benches = study.configuration(study.ROOT / "study/crossings.toml")
    named = {row.name: row for row in rows}
    assert named["range_low"].high == 4.0 and named["range_low"].bench == "osc"
    assert named["kvco_low"].low == 1.8
    assert {"osc", "pump", "divider", "outpath", "model"} <= set(benches)
    wire_rows, _ = study.configuration(study.ROOT / "study/wire2.toml")
    assert {row.name for row in wire_rows} == set(named)


def test_a_named_section_leaves_the_study_tables_alone(tmp_path):
    document = tmp_path / "study.rst"
    marks = [".. begin crossings figures", "kept", ".. end crossings figures",
             ".. begin crossings cpu", "kept", ".. end crossings cpu",
             ".. begin corrector figures", "old", ".. end corrector figures",
             ".. begin corrector cpu", "old", ".. end corrector cpu"]
    document.write_text("\n".join(marks) + "\n")
    study.write(document, "corrector", "figures", "seconds")
    text = document.read_text()
    assert text.count("kept") == 2 and "old" not in text
    assert "figures" in text.split(".. begin corrector figures")[1].split(".. end corrector figures")[0]
    assert "seconds" in text.split(".. begin corrector cpu")[1]
