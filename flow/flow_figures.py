"""Figures of the ctrl_flow bench from the flow's reports and the final OpenSTA runs.

violations: the detailed router's DRC report (5_route_drc.rpt: one "violation type:" entry a
violation, empty when clean), which must agree with the router's last count in its log
(5_2_route.log, "Number of violations = N"), plus the nets that the antenna check after detailed
routing found (the last "Found N net violations" of that log; its report file, drt_antennas.log,
lists them and is empty when clean), plus the items of the kit's minimal KLayout deck on the final
GDS (the flow's `make drc`, 6_drc.lyrdb) outside its density and coverage rules, which a block meets
only with the fill of the chip around it. setup_slack_ns, hold_slack_ns: the worst of "worst slack
max/min" over the OpenSTA logs given, one a corner. Any report missing, unreadable or without the
lines expected stops it with an error.

    python3 flow/flow_figures.py DRC_REPORT ROUTE_LOG KLAYOUT_LYRDB STA_LOG...
"""

import re
import sys
import xml.etree.ElementTree as ET


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def drc_violations(text, path="DRC report"):
    """Entries of the detailed router's DRC report: each starts with "violation type:", and its
    further lines (srcs, bbox, ...) are indented; anything else is a garbled report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise ReportError(f"{path}: unexpected line {line.strip()[:60]!r}")
    return count


ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.?\s*$", re.MULTILINE)


def route_log(text, path="route log"):
    """(router's last violation count, antenna nets, antenna pins) from the detailed routing log."""
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise ReportError(f"{path}: no violation count of the detailed router")
    found = {}
    for _, number, kind in ANTENNA.findall(text):
        found[kind] = int(number)          # the last of each: the check after the final routing
    if set(found) != {"net", "pin"}:
        raise ReportError(f"{path}: no antenna net and pin violation counts")
    return int(counts[-1]), found["net"], found["pin"]


def density_rule(description):
    """A chip-level rule: global density or the coverage of a window of the chip."""
    text = description.lower()
    return "density" in text or "coverage ratio" in text


def klayout_items(text, path="KLayout report"):
    """(items outside the density rules, density items) of a KLayout report database."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: no categories or items")
    rules = {}
    for category in categories.iter("category"):
        rules[(category.findtext("name") or "").strip()] = category.findtext("description") or ""
    if not rules:
        raise ReportError(f"{path}: no rules")
    real = density = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise ReportError(f"{path}: an item of unknown rule {name!r}")
        if density_rule(rules[name]):
            density += 1
        else:
            real += 1
    return real, density


SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)


def worst_slacks(text, path="STA log"):
    """(setup, hold) worst slack in ns from one OpenSTA log."""
    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise ReportError(f"{path}: more than one worst {kind} slack")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise ReportError(f"{path}: worst {kind} slack {value!r} is not a number")
        if slacks[kind] != slacks[kind] or abs(slacks[kind]) > 1e6:
            raise ReportError(f"{path}: worst {kind} slack {value!r}: nothing timed")
    if set(slacks) != {"max", "min"}:
        raise ReportError(f"{path}: no worst max and min slack")
    return slacks["max"], slacks["min"]


def figures(drc_path, log_path, lyrdb_path, sta_paths):
    if not sta_paths:
        raise ReportError("no STA log given")
    drc = drc_violations(read(drc_path), drc_path)
    router, antenna_nets, antenna_pins = route_log(read(log_path), log_path)
    if router != drc:
        raise ReportError(f"{drc_path} lists {drc} violations, the router's log {router}")
    klayout, density = klayout_items(read(lyrdb_path), lyrdb_path)
    setup, hold = zip(*(worst_slacks(read(p), p) for p in sta_paths))
    return {
        "drc_violations": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        "klayout_items": klayout,
        "density_items": density,
        "violations": drc + antenna_nets + klayout,
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
    }


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2], argv[3], argv[4:])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"routing DRC violations {values['drc_violations']} (5_route_drc.rpt), antenna violations "
          f"{values['antenna_nets']} nets, {values['antenna_pins']} pins (check after detailed routing), "
          f"KLayout minimal deck {values['klayout_items']} (6_drc.lyrdb; {values['density_items']} more "
          f"under the chip-level density rules, left out)")
    print(f"violations = {values['violations']}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {values[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
