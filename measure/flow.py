"""Figures of the trim register's place-and-route run"""

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("ihp-sg13g2") / "kirtrim_reg" / "base"
CLOCK = "SCK"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def sections(text):
    """Split an ORFS report into its titled sections"""
    result = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) \
                and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            if title in result:
                raise FlowError(f"section '{title}' appears twice")
            result[title] = body
        else:
            index += 1
    return result


def section(parts, title):
    if title not in parts:
        raise FlowError(f"report has no section '{title}'")
    return parts[title]


def path_slacks(body, title):
    """Corner and slack of every path in a report_checks section"""
    paths = []
    corner = None
    for line in body:
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed slack line in '{title}': {line.strip()}")
            if corner is None:
                raise FlowError(f"path in '{title}' names no corner")
            paths.append((corner, float(match.group(1))))
            corner = None
    if not paths:
        raise FlowError(f"section '{title}' holds no path")
    return paths


def worst(paths, title):
    unknown = sorted({corner for corner, _ in paths} - set(CORNERS))
    if unknown:
        raise FlowError(f"section '{title}' times corner {', '.join(unknown)}")
    return min(paths, key=lambda path: path[1])


def count_line(parts, title, label):
    lines = [line.strip() for line in section(parts, title) if line.strip()]
    if len(lines) != 1:
        raise FlowError(f"section '{title}' has {len(lines)} lines, expected one")
    match = re.fullmatch(rf"{re.escape(label)} (\d+)", lines[0])
    if not match:
        raise FlowError(f"unparsed line in '{title}': {lines[0]}")
    return int(match.group(1))


def timing(report):
    """Worst setup and hold slack and the electrical violations of the final report"""
    for corner in CORNERS:
        if f"Corner: {corner}" not in report:
            raise FlowError(f"final report never names corner {corner}")
    parts = sections(report)
    setup_title = "finish report_checks -path_delay max"
    hold_title = "finish report_checks -path_delay min"
    setup = worst(path_slacks(section(parts, setup_title), setup_title), setup_title)
    hold = worst(path_slacks(section(parts, hold_title), hold_title), hold_title)
    electrical = {
        "max slew": count_line(parts, "finish max_slew_violation_count",
                               "max slew violation count"),
        "max fanout": count_line(parts, "finish max_fanout_violation_count",
                                 "max fanout violation count"),
        "max capacitance": count_line(parts, "finish max_cap_violation_count",
                                      "max cap violation count"),
    }
    return setup, hold, electrical


def route_violations(drc_report, route_log):
    """Detailed router's violations, which its report and its last iteration must agree on"""
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("route log gives no violation count of the detailed router")
    if int(counts[-1]) != listed:
        raise FlowError(f"route report lists {listed} violations, its log {counts[-1]}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule in the last check after detailed routing"""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not counts:
        raise FlowError("route log gives no antenna check")
    return int(counts[-1])


def layout_violations(lyrdb):
    """Items of a KLayout report database"""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not readable: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("DRC report holds no item list")
    return len(items.findall("item"))


def port_timing(report):
    """Setup, hold, recovery, removal and clock to output of every port at every corner"""
    figures = []
    for line in report.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(rf"(\w+) (\w+) (\w+) ({NUMBER})", line.strip())
        if not match or match.group(2) not in CORNERS:
            raise FlowError(f"unparsed port timing: {line.strip()}")
        figures.append((match.group(1), match.group(2), match.group(3), float(match.group(4))))
    for corner in CORNERS:
        if not any(figure[1] == corner for figure in figures):
            raise FlowError(f"port timing has no figure at {corner}")
    return figures


def constraints(sdc):
    """Clock period and the smallest global derate of the final SDC"""
    periods = []
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "create_clock":
            match = re.search(rf"-name {CLOCK} -period ({NUMBER}) ", line)
            if not match:
                raise FlowError(f"unparsed clock: {line}")
            periods.append(float(match.group(1)))
        elif words[0] == "set_timing_derate":
            kinds, edges, values, scoped = [], [], [], False
            for word in words[1:]:
                if word in ("-cell_delay", "-net_delay", "-cell_check"):
                    kinds.append(word)
                elif word in ("-early", "-late"):
                    edges.append(word)
                elif word in ("-rise", "-fall", "-clock", "-data") or word.startswith("["):
                    scoped = True
                elif re.fullmatch(NUMBER, word):
                    values.append(float(word))
                elif not scoped:
                    raise FlowError(f"unparsed derate: {line}")
            if len(edges) != 1 or len(values) != 1:
                raise FlowError(f"unparsed derate: {line}")
            if scoped:
                continue
            for kind in kinds or ["-cell_delay", "-net_delay"]:
                factors[(edges[0], kind)] = values[0]
    if len(periods) != 1:
        raise FlowError(f"SDC has {len(periods)} clocks named {CLOCK}, expected one")
    percents = []
    for edge in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (edge, kind) not in factors:
                raise FlowError(f"SDC has no global derate {edge} {kind}")
            factor = factors[(edge, kind)]
            percents.append((factor - 1.0 if edge == "-late" else 1.0 - factor) * 100.0)
    return periods[0], min(percents)


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    setup, hold, electrical = timing(read(reports / "6_finish.rpt"))
    route_log = read(logs / "5_2_route.log")
    counts = {
        "routing DRC": route_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna": antenna_violations(route_log),
        "layout DRC": layout_violations(read(reports / "6_drc.lyrdb")),
        **electrical,
    }
    period, derate = constraints(read(results / "6_final.sdc"))
    ports = port_timing(read(reports / "6_ports.rpt"))
    return {
        "ports": ports,
        "counts": counts,
        "setup": setup,
        "hold": hold,
        "period_ns": period,
        "derate_pct": derate,
    }


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "flow"
    print(f"flow: reading the reports in {work}")
    try:
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, count in result["counts"].items():
        print(f"flow: {count} {name} violations")
    for port, corner, name, value in result["ports"]:
        print(f"flow: {port} {name.replace('_', ' ')} at {corner} {value:.3f} ns")
    print(f"flow: worst setup at {result['setup'][0]}, worst hold at {result['hold'][0]}")
    print(f"violations = {sum(result['counts'].values())}")
    print(f"setup_slack_ns = {result['setup'][1]:.4g}")
    print(f"hold_slack_ns = {result['hold'][1]:.4g}")
    print(f"period_ns = {result['period_ns']:.4g}")
    print(f"derate_pct = {result['derate_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
