"""Figures of the sequencer's flow from report.tcl's report and the router's DRC report."""

import re
import sys

CHECK = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+")
SLACK = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((?:MET|VIOLATED)\)\s*$")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations\.")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?$")


class ReportError(Exception):
    pass


def sections(text):
    """{title: [lines]} for every '== title' heading."""
    found = {}
    lines = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"section {title} appears twice")
            lines = found[title] = []
        elif lines is not None:
            lines.append(line)
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section {title}")
    return found[title]


def constraints(lines):
    """check_setup must have nothing to say."""
    remarks = [line.strip() for line in lines if line.strip()]
    if remarks:
        raise ReportError("check_setup: " + "; ".join(remarks))


def worst_slack(lines, corner):
    """Least slack over the setup and hold groups of one corner, in ns."""
    slacks = {}
    pending = None
    for line in lines:
        heading = CHECK.match(line)
        if heading:
            if pending:
                raise ReportError(f"{corner}: no slack under {pending}")
            pending = heading.group(0)
            continue
        value = SLACK.search(line)
        if pending and value:
            kind = pending.split()[0]
            slacks.setdefault(kind, []).append(float(value.group(1)))
            pending = None
    if pending:
        raise ReportError(f"{corner}: no slack under {pending}")
    for kind in ("max_delay/setup", "min_delay/hold"):
        if kind not in slacks:
            raise ReportError(f"{corner}: no {kind} check")
    return min(min(values) for values in slacks.values())


def leakage(lines):
    """Total leakage of report_power, in nW."""
    columns = None
    for line in lines:
        words = line.split()
        if words[:1] == ["Group"] and "Leakage" in words:
            columns = words[1:]
        elif words[:1] == ["Total"] and columns:
            values = words[1:]
            position = columns.index("Leakage")
            if len(values) <= position or not NUMBER.match(values[position]):
                raise ReportError(f"unreadable power total: {line.strip()}")
            return float(values[position]) * 1e9
    raise ReportError("no leakage total in the power report")


def antennas(lines):
    """Pins that break the antenna rule."""
    counts = {}
    for line in lines:
        match = ANTENNA.search(line)
        if match:
            counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"net", "pin"}:
        raise ReportError("no antenna summary")
    return counts["pin"]


def drc_violations(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(report_text, drc_text):
    found = sections(report_text)
    constraints(section(found, "constraints"))
    return {
        "violations": drc_violations(drc_text) + antennas(section(found, "antennas")),
        "slack_slow_ns": worst_slack(section(found, "slow"), "slow"),
        "slack_fast_ns": worst_slack(section(found, "fast"), "fast"),
        "leakage_nw": leakage(section(found, "typical")),
    }


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: figures.py REPORT DRC_REPORT")
    try:
        with open(arguments[0]) as handle:
            report_text = handle.read()
        with open(arguments[1]) as handle:
            drc_text = handle.read()
        values = figures(report_text, drc_text)
    except (OSError, ReportError) as error:
        sys.exit(f"figures: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
