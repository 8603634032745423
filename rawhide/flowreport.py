"""Figures of the routed logic"""

import re

CORNERS = ("slow", "fast")
DERATE_KEYS = ("early_cell_delay", "late_cell_delay", "early_net_delay", "late_net_delay")

SECTION = re.compile(r"^\[([a-z]+(?: [a-z]+)?)\]$")
ENTRY = re.compile(r"^([a-z_]+) = (\S+)$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)")


class FlowReportError(ValueError):
    pass


def read_sections(text):
    """Sections of a report as {name: {key: value}}"""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        header = SECTION.match(line)
        if header:
            current = header.group(1)
            if current in sections:
                raise FlowReportError(f"line {number}: section [{current}] appears twice")
            sections[current] = {}
            continue
        entry = ENTRY.match(line)
        if not entry or current is None:
            raise FlowReportError(f"line {number}: cannot read '{line}'")
        try:
            value = float(entry.group(2))
        except ValueError:
            raise FlowReportError(f"line {number}: '{entry.group(2)}' is not a number") from None
        sections[current][entry.group(1)] = value
    return sections


def section(sections, name):
    if name not in sections:
        raise FlowReportError(f"section [{name}] is missing")
    return sections[name]


def entry(sections, name, key):
    values = section(sections, name)
    if key not in values:
        raise FlowReportError(f"section [{name}] has no {key}")
    return values[key]


def derate_pct(values):
    """The smallest derate of cells and nets, early and late, in percent"""
    spreads = []
    for key in DERATE_KEYS:
        if key not in values:
            raise FlowReportError(f"no {key} derate was applied")
        spreads.append(1.0 - values[key] if key.startswith("early") else values[key] - 1.0)
    return 100.0 * min(spreads)


def route_violations(log_text):
    """The detailed router's last count of violations"""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the routing log has no count of violations")
    return int(counts[-1])


def figures(reports, route_log):
    """Flow figures from one report per corner and the detailed router's log"""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowReportError(f"no report for the {', '.join(missing)} corner")
    sections = {corner: read_sections(text) for corner, text in reports.items()}

    setup = min(entry(sections[corner], f"timing {corner}", "setup_ns") for corner in CORNERS)
    hold = min(entry(sections[corner], f"timing {corner}", "hold_ns") for corner in CORNERS)
    derate = min(derate_pct(section(sections[corner], f"derate {corner}")) for corner in CORNERS)

    # Antennas and wiring are corner-free, so both reports must agree
    counts = {}
    for name, key in (("antennas", "violations"), ("opens", "unrouted_nets")):
        found = {entry(sections[corner], name, key) for corner in CORNERS}
        if len(found) != 1:
            raise FlowReportError(f"the corners disagree on [{name}] {key}")
        counts[name] = int(found.pop())

    routing = route_violations(route_log)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": routing + counts["antennas"] + counts["opens"],
        "route_drc": routing,
        "antenna_violations": counts["antennas"],
        "open_nets": counts["opens"],
        "derate_pct": derate,
    }
