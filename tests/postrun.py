"""Shared pieces of the post-processor tests: synthetic wrdata files and script runs."""

import subprocess
import sys


def high(moment, windows, level=1.2):
    """A logic level that is high inside any of the (start, stop) windows."""
    return level if any(start <= moment < stop for start, stop in windows) else 0.0


def write_wrdata(path, names, rows, digits=12):
    """Write rows the way ngspice's wrdata does under wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.{digits}e}" for value in row) + "\n")


def parse_figures(text):
    """{name: value} from lines "name = number", the last value under each name."""
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            raise AssertionError(f"unparsed line: {line!r}")
        found[name] = float(value)
    return found


def run_post(script, folder):
    """Run a post-processor on a folder; return its exit code and {name: [values]}."""
    result = subprocess.run([sys.executable, script, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            raise AssertionError(f"unparsed line from {script}: {line!r}")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def last_values(figures):
    """{name: value} with the last value printed under each name."""
    return {name: values[-1] for name, values in figures.items()}
