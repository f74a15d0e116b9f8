"""Plumbing shared by the command benches: the corner that signoff sets, and decks around its header and netlist."""

import os
import pathlib
import resource
import time

from cuyclock import spice


def corner(bench):
    """The corner of this run from signoff's environment. A bench run outside signoff stops here."""
    env = os.environ
    try:
        return {"name": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]), "fref": float(env["SIGNOFF_FREF"]),
                "tedge": float(env["SIGNOFF_TEDGE"]),
                "header": pathlib.Path(env["SIGNOFF_HEADER"]), "netlist": pathlib.Path(env["SIGNOFF_NETLIST"]),
                "folder": pathlib.Path(env["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run this bench through signoff") from None


def deck(setup, title, body, analysis, control=()):
    return "\n".join([f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}", *body,
                      analysis, ".control", "run", *control, "echo cuyclock_run_finished = 1", ".endc", ".end", ""])


def simulate(setup, name, title, body, analysis, raw=False, control=()):
    """Run one deck in the run's folder and return its printed values; raw=True also writes NAME.raw."""
    control = list(control) + (["set filetype=binary", f"write {name}.raw"] if raw else [])
    return spice.values(spice.run(deck(setup, title, body, analysis, control), setup["folder"], name))


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def cpu_seconds(started):
    """CPU time of this process since started (time.process_time()) and of every simulator it waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + children.ru_utime + children.ru_stime


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
