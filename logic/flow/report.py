"""Figures of one stock-flow run of kp_seq, read from the flow's own reports and metrics.

    python3 logic/flow/report.py --logs LOG_DIR --reports REPORT_DIR [--corners slow fast]

LOG_DIR and REPORT_DIR are the flow's logs/ and reports/ folders of the design. Read:
  LOG_DIR/5_2_route.json        detailed routing: DRC errors, nets that break the antenna rule
  LOG_DIR/6_report.json         final report: worst setup and hold slack over all corners, and
                                the max slew, max capacitance and max fanout violation counts
  REPORT_DIR/6_corner_slack.rpt worst setup and hold slack at each corner (corner_slack.tcl)
  REPORT_DIR/5_route_drc.rpt    detailed routing's DRC report: its entries must match the metric
  REPORT_DIR/drt_antennas.log   the antenna check's report: it must exist
Prints "name = value": setup_slack_ns and hold_slack_ns (the worst over the corners, which must
agree with the final report's own worst), each corner's slack, each violation count, and their
sum, violations. Anything missing, unreadable or inconsistent prints a reason on stderr and
exits 1 with no figure.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

# The corner report and the metrics round differently (4 decimals against 6 digits): they agree
# within this, in ns.
AGREE_NS = 1e-3
# A worst slack this large means that nothing was timed at that corner.
UNTIMED_NS = 1e6

# Violation parts, each from one metric: (figure name, file, key).
PARTS = [
    ("drc_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("antenna_violations", "5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("max_slew_violations", "6_report.json", "finish__timing__drv__max_slew"),
    ("max_cap_violations", "6_report.json", "finish__timing__drv__max_cap"),
    ("max_fanout_violations", "6_report.json", "finish__timing__drv__max_fanout"),
]
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"

CORNER_LINE = re.compile(r"^corner\s+(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class ReportError(Exception):
    """A report or metric that is missing, unreadable or inconsistent."""


def _read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err.strerror}") from None


def _read_json(path):
    text = _read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise ReportError(f"{path}: not JSON ({err.msg}, line {err.lineno})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a JSON object")
    return data


def _number(value, where):
    """A finite float from a metric or a report field."""
    if isinstance(value, bool):
        raise ReportError(f"{where}: {value!r} is not a number")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(x):
        raise ReportError(f"{where}: {value!r} is not finite")
    return x


def _count(value, where):
    """A violation count: a whole number, 0 or more."""
    x = _number(value, where)
    if x < 0 or x != int(x):
        raise ReportError(f"{where}: {value!r} is not a count")
    return int(x)


def _metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: metric {key} is missing")
    return metrics[key]


def read_corner_slack(path, corners):
    """{corner: (setup_ns, hold_ns)} for exactly the given corners, each listed once."""
    found = {}
    for n, line in enumerate(_read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = CORNER_LINE.match(line)
        if not m:
            raise ReportError(f"{path}:{n}: unreadable line {line!r}")
        name = m.group(1)
        if name in found:
            raise ReportError(f"{path}:{n}: corner {name} listed twice")
        setup = _number(m.group(2), f"{path}:{n} setup")
        hold = _number(m.group(3), f"{path}:{n} hold")
        for what, x in (("setup", setup), ("hold", hold)):
            if abs(x) >= UNTIMED_NS:
                raise ReportError(f"{path}:{n}: {what} slack {x:g} ns: nothing timed at {name}")
        found[name] = (setup, hold)
    missing = [c for c in corners if c not in found]
    extra = [c for c in found if c not in corners]
    if missing or extra:
        raise ReportError(f"{path}: corners {sorted(found)}, expected {list(corners)}")
    return found


def count_drc_report(path):
    """Entries of detailed routing's DRC report (empty when clean)."""
    text = _read_text(path)
    n = len(DRC_ENTRY.findall(text))
    if n == 0 and text.strip():
        raise ReportError(f"{path}: not empty, yet no 'violation type:' entry")
    return n


def read_run(logs, reports, corners=("slow", "fast")):
    """All figures of one run, as an ordered dict of name to value."""
    logs, reports = Path(logs), Path(reports)
    route_path, final_path = logs / "5_2_route.json", logs / "6_report.json"
    route, final = _read_json(route_path), _read_json(final_path)
    files = {"5_2_route.json": (route, route_path), "6_report.json": (final, final_path)}

    slack = read_corner_slack(reports / "6_corner_slack.rpt", corners)
    setup = min(s for s, _ in slack.values())
    hold = min(h for _, h in slack.values())
    for name, key, worst in (("setup", SETUP_KEY, setup), ("hold", HOLD_KEY, hold)):
        metric = _number(_metric(final, key, final_path), f"{final_path} {key}")
        if abs(metric - worst) > AGREE_NS:
            raise ReportError(
                f"worst {name} slack {worst:g} ns over the corners, but {key} = {metric:g} ns")

    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for c in corners:
        figures[f"setup_slack_{c}_ns"] = slack[c][0]
        figures[f"hold_slack_{c}_ns"] = slack[c][1]

    for name, file, key in PARTS:
        data, path = files[file]
        figures[name] = _count(_metric(data, key, path), f"{path} {key}")

    drc_entries = count_drc_report(reports / "5_route_drc.rpt")
    if drc_entries != figures["drc_violations"]:
        raise ReportError(
            f"5_route_drc.rpt lists {drc_entries} violations, "
            f"detailedroute__route__drc_errors = {figures['drc_violations']}")
    if not (reports / "drt_antennas.log").is_file():
        raise ReportError(f"{reports / 'drt_antennas.log'}: missing (antenna check not run)")

    figures["violations"] = sum(figures[name] for name, _, _ in PARTS)
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--logs", required=True, help="the flow's logs folder of the design")
    ap.add_argument("--reports", required=True, help="the flow's reports folder of the design")
    ap.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = ap.parse_args(argv)
    try:
        figures = read_run(args.logs, args.reports, tuple(args.corners))
    except ReportError as err:
        print(f"report.py: {err}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
