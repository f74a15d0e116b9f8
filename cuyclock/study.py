"""Tables of the crossing and wire-load studies, from the runs of `signoff sim` that the Makefile leaves."""

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
WIRE_SUFFIX = "_wire2"


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"

    def margin(self, value):
        """Distance to the nearer bound, negative when the figure misses it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclasses.dataclass
class Run:
    corner: str
    bench: str
    values: dict
    cpu_s: float | None = None
    problem: str = ""


def configuration(path):
    """Rows and bench names of a configuration and everything that it includes, paths taken from the root."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from None
    included = data.get("include", [])
    rows, benches = [], []
    for other in [included] if isinstance(included, str) else included:
        more_rows, more_benches = configuration(ROOT / other)
        rows += more_rows
        benches += more_benches
    for entry in data.get("spec", []):
        bench, _, _ = entry["figure"].partition(".")
        rows.append(Row(entry["name"], bench, entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", entry["name"])))
    benches += [entry["name"] for entry in data.get("bench", [])]
    return rows, benches


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: '{text}' is not a finite number")
    return value


def gather(folder, corner, bench, rows):
    """Every row figure of one run, from signoff's values.csv. A row without a value, or one that is not a
    number, raises."""
    table = pathlib.Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"{table} is missing")
    found = {}
    with open(table, newline="") as stream:
        for line in csv.DictReader(stream):
            if line.get("where") == corner and line.get("row"):
                found[line["row"]] = number(line.get("value"), f"{table}, row {line['row']}")
    wanted = [row.name for row in rows if row.bench == bench]
    if missing := [name for name in wanted if name not in found]:
        raise StudyError(f"{table} has no figure at {corner} for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def cpu_seconds(folder, corner, bench):
    """The cpu_s that the bench printed last, or None where it printed none."""
    run = pathlib.Path(folder) / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (run / name).is_file():
            printed = re.findall(r"(?m)^\s*cpu_s\s*=\s*(\S+)\s*$", (run / name).read_text(errors="replace"))
            return number(printed[-1], run / name) if printed else None
    return None


def failure(log, bench):
    """The line of signoff's own output that says why a run gave no figures: its summary of the bench's run
    (the fault, where the run failed), else its last line."""
    log = pathlib.Path(log)
    if not log.is_file():
        return "signoff left no output"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    found = next((line for line in lines if line.startswith(f"{bench} ")), lines[-1] if lines else "signoff printed nothing")
    return found.replace(f"{ROOT}/", "")


def load_run(study, corner, bench, rows, benches):
    folder = pathlib.Path(study) / f"{corner}-{bench}"
    if bench not in benches:
        return Run(corner, bench, {}, problem=f"not run: the configuration has no {bench} bench yet")
    if not folder.is_dir():
        return Run(corner, bench, {}, problem="not run")
    try:
        values = gather(folder, corner, bench, rows)
    except StudyError as error:
        return Run(corner, bench, {}, cpu_seconds(folder, corner, bench), f"{error} ({failure(folder.with_suffix('.log'), bench)})")
    return Run(corner, bench, values, cpu_seconds(folder, corner, bench))


def cell(row, run):
    if run.problem:
        return "not run" if run.problem.startswith("not run") else "no figure"
    value = run.values[row.name]
    margin = row.margin(value)
    return f"{value:.4g} ({margin:+.3g}{', missed' if margin < 0 else ''})"


def rst_table(header, lines):
    """A grid table, so that cells may hold commas and parentheses."""
    widths = [max(len(str(entry[column])) for entry in [header, *lines]) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def text(entry):
        return "| " + " | ".join(str(item).ljust(width) for item, width in zip(entry, widths)) + " |"

    return "\n".join([rule, text(header), rule.replace("-", "="), *[text(entry) + "\n" + rule for entry in lines]])


def figure_tables(rows, runs, columns, benches):
    """One table a bench: a line a row, a column a run, each figure with its margin to the limit."""
    parts = []
    for bench in benches:
        bench_rows = [row for row in rows if row.bench == bench]
        if not bench_rows:
            raise StudyError(f"no row reads the {bench} bench")
        header = ["Row", "Limit", "Unit", *[label for label, _ in columns]]
        lines = [[row.name, row.limit(), row.unit, *[cell(row, runs[corner, bench]) for _, corner in columns]]
                 for row in bench_rows]
        parts.append(f"{bench} bench\n{'~' * (len(bench) + 6)}\n\n{rst_table(header, lines)}\n")
        problems = [f"{label}: {runs[corner, bench].problem}" for label, corner in columns if runs[corner, bench].problem]
        if problems:
            parts.append("Runs without figures:\n\n" + "\n".join(f"- {problem}" for problem in problems) + "\n")
    return "\n".join(parts)


def cpu_table(runs, columns, benches):
    header = ["Bench", *[label for label, _ in columns]]
    lines = []
    for bench in benches:
        seconds = [runs[corner, bench].cpu_s for _, corner in columns]
        lines.append([bench, *["" if value is None else f"{value:.0f}" for value in seconds]])
    return rst_table(header, lines)


def replace_between(text, name, body):
    """Put body between the document's markers '.. begin NAME' and '.. end NAME'."""
    begin, end = f".. begin {name}\n", f".. end {name}\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise StudyError(f"the document needs exactly one '.. begin {name}' line before one '.. end {name}' line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body.strip()}\n\n{end}{tail}"


def crossings(study, corners, benches, config):
    rows, known = configuration(config)
    runs = {(corner, bench): load_run(study, corner, bench, rows, known) for corner in corners for bench in benches}
    columns = [(corner, corner) for corner in corners]
    return runs, figure_tables(rows, runs, columns, benches), cpu_table(runs, columns, benches)


def wire_loads(study, corners, benches, config):
    rows, known = configuration(config)
    runs = {}
    columns = []
    for corner in corners:
        for label, name in ((f"{corner} 1x", corner), (f"{corner} 2x", corner + WIRE_SUFFIX)):
            columns.append((label, name))
            for bench in benches:
                runs[name, bench] = load_run(study, name, bench, rows, known)
    return runs, figure_tables(rows, runs, columns, benches), cpu_table(runs, columns, benches)


def write(document, name, figures, cpu):
    document = pathlib.Path(document)
    text = replace_between(document.read_text(), f"{name} figures", figures)
    document.write_text(replace_between(text, f"{name} cpu", cpu))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuyclock.study")
    parser.add_argument("study", choices=["crossings", "wire2"])
    parser.add_argument("folder", type=pathlib.Path, help="the study's runs, build/crossings or build/wire2")
    parser.add_argument("--corners", required=True, help="corners, with spaces between them (wire2: the 1x corners)")
    parser.add_argument("--benches", required=True, help="benches, with spaces between them")
    parser.add_argument("--document", type=pathlib.Path, help="the document to update")
    parser.add_argument("--section", help="the document's markers to write between (default: the study's name)")
    args = parser.parse_args(argv)
    corners, benches = args.corners.split(), args.benches.split()
    try:
        if args.study == "crossings":
            runs, figures, cpu = crossings(args.folder, corners, benches, ROOT / "study/crossings.toml")
            document = args.document or DOC / "crossings.rst"
        else:
            runs, figures, cpu = wire_loads(args.folder, corners, benches, ROOT / "study/wire2.toml")
            document = args.document or DOC / "wire_loads.rst"
        write(document, args.section or args.study, figures, cpu)
    except (StudyError, OSError) as error:
        raise SystemExit(f"study: {error}") from None
    lacking = [f"{bench} at {corner}: {run.problem}" for (corner, bench), run in runs.items() if run.problem]
    if lacking:
        print(f"study: {document} is written, and {len(lacking)} runs gave no figures:", file=sys.stderr)
        print("\n".join(lacking), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
