"""Stock flow figures of the trim logic."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DESIGN = "nuklo_trim_sar"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")

# Electrical checks of the flow's final report, at both of its corners
ELECTRICAL_SECTIONS = {
    "max_slew_violation_count": "max slew violation count",
    "max_fanout_violation_count": "max fanout violation count",
    "max_cap_violation_count": "max cap violation count",
}
SECTION_RULE = re.compile(r"^=+$")
COUNT = r"(\d+)"
NUMBER = r"(-?\d+(?:\.\d+)?)"


class ReportError(Exception):
    pass


@dataclass
class FlowReports:
    route_log: Path
    drc_report: Path
    antenna_report: Path
    finish_report: Path
    timing_logs: dict

    @classmethod
    def in_work_folder(cls, work):
        work = Path(work)
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        reports = work / "reports" / PLATFORM / DESIGN / VARIANT
        return cls(route_log=logs / "5_2_route.log",
                   drc_report=reports / "5_route_drc.rpt",
                   antenna_report=reports / "drt_antennas.log",
                   finish_report=reports / "6_finish.rpt",
                   timing_logs={corner: work / f"timing_{corner}.log" for corner in CORNERS})


def read_report(path, may_be_empty=False):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.strip() and not may_be_empty:
        raise ReportError(f"{path}: file is empty")
    return text


def matching_lines(text, prefix, pattern, source):
    values = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith(prefix):
            continue
        match = re.fullmatch(pattern, stripped)
        if not match:
            raise ReportError(f"{source}: unparsed line: {stripped}")
        values.append(match.group(1))
    return values


def one_value(text, prefix, pattern, source):
    values = matching_lines(text, prefix, pattern, source)
    if len(values) != 1:
        raise ReportError(f"{source}: {len(values)} lines begin with '{prefix}', expected one")
    return values[0]


def route_drc_violations(route_log, drc_report, source="routing"):
    counts = matching_lines(route_log, "[INFO DRT-0199]",
                            r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", source)
    if not counts:
        raise ReportError(f"{source}: the routing log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise ReportError(f"{source}: detailed routing did not complete")
    final = int(counts[-1])

    # The report lists each violation that is left, and must agree with the log
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != final:
        raise ReportError(f"{source}: the log gives {final} violations, the report lists {listed}")
    return final


def antenna_violations(route_log, antenna_report, source="routing"):
    nets = matching_lines(route_log, "[INFO ANT-0002]",
                          rf"\[INFO ANT-0002\] Found {COUNT} net violations\.", source)
    pins = matching_lines(route_log, "[INFO ANT-0001]",
                          rf"\[INFO ANT-0001\] Found {COUNT} pin violations\.", source)
    if not nets or len(nets) != len(pins):
        raise ReportError(f"{source}: the routing log gives no antenna check")

    # The last check is the one after routing, and only its violations fill the report
    final = int(nets[-1])
    if (final == 0) != (not antenna_report.strip()):
        raise ReportError(f"{source}: the log gives {final} antenna nets, the report disagrees")
    return final


def report_sections(text):
    sections = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if SECTION_RULE.match(lines[index].strip()) and index + 2 < len(lines):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not SECTION_RULE.match(lines[index].strip()):
                if lines[index].strip():
                    body.append(lines[index].strip())
                index += 1
            sections[title] = body
        else:
            index += 1
    return sections


def electrical_violations(text, source="final report"):
    sections = report_sections(text)
    counts = {}
    for name, words in ELECTRICAL_SECTIONS.items():
        title = f"finish {name}"
        if title not in sections:
            raise ReportError(f"{source}: no section '{title}'")
        body = sections[title]
        if len(body) != 1:
            raise ReportError(f"{source}: section '{title}' holds {len(body)} lines, expected one")
        match = re.fullmatch(rf"{words} {COUNT}", body[0])
        if not match:
            raise ReportError(f"{source}: unparsed line: {body[0]}")
        counts[name] = int(match.group(1))
    return counts


def corner_slacks(text, corner, source=None):
    source = source or f"{corner} timing"
    if "[ERROR" in text:
        raise ReportError(f"{source}: OpenROAD reported an error")
    named = one_value(text, "corner ", r"corner (\w+)", source)
    if named != corner:
        raise ReportError(f"{source}: timed corner {named}, expected {corner}")

    # Every driver must carry parasitics from the routed layout
    annotation = matching_lines(text, "Found ", rf"Found {COUNT} (?:partially )?unannotated drivers\.",
                                source)
    if len(annotation) != 2:
        raise ReportError(f"{source}: no parasitic annotation report")
    if any(int(count) for count in annotation):
        raise ReportError(f"{source}: drivers without parasitics ({', '.join(annotation)})")

    setup = float(one_value(text, "worst slack max", rf"worst slack max {NUMBER}", source))
    hold = float(one_value(text, "worst slack min", rf"worst slack min {NUMBER}", source))
    for value in (setup, hold):
        if not math.isfinite(value):
            raise ReportError(f"{source}: slack {value} is not finite")
    return setup, hold


def flow_figures(reports):
    figures = {}
    drc = route_drc_violations(read_report(reports.route_log),
                               read_report(reports.drc_report, may_be_empty=True),
                               str(reports.route_log))
    antennas = antenna_violations(read_report(reports.route_log),
                                  read_report(reports.antenna_report, may_be_empty=True),
                                  str(reports.route_log))
    electrical = electrical_violations(read_report(reports.finish_report),
                                       str(reports.finish_report))
    print(f"routing DRC violations {drc}, antenna nets {antennas}, "
          + ", ".join(f"{name} {count}" for name, count in electrical.items()))
    figures["violations"] = drc + antennas + sum(electrical.values())

    for corner in CORNERS:
        path = reports.timing_logs[corner]
        setup, hold = corner_slacks(read_report(path), corner, str(path))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        sys.exit("usage: python3 -m nuklo.flow_reports WORK_FOLDER")
    try:
        figures = flow_figures(FlowReports.in_work_folder(arguments[0]))
    except ReportError as error:
        sys.exit(f"flow_reports: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
