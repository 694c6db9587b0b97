# ----------------------------------------------------------------------------
# flow_figures.py              route violations and slack of the flow
# ----------------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "sunretainsram_ctrl" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def finite(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"no number in {path}: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"no timed path in {path}: {text!r}")
    return value


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
# The metric and the DRC report of the last iteration must agree, so that a
# report that the router never wrote is not read as clean.
def read_route(work):
    metrics_path = work / "logs" / STAGE / "5_2_route.json"
    drc_path = work / "reports" / STAGE / "5_route_drc.rpt"
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled {metrics_path}: {error}") from None

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{metrics_path} has no count {key}")
        counts[key] = value

    markers = read_text(drc_path).count("violation type:")
    violations = counts["detailedroute__route__drc_errors"]
    if markers != violations:
        raise ReportError(f"{drc_path} lists {markers} violations, the route metric {violations}")
    return violations, counts["detailedroute__antenna__violating__nets"]


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def read_slack(path):
    text = read_text(path)
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path} holds {len(found)} lines of worst slack {kind}")
        slack[kind] = finite(found[0], path)
    return slack["max"], slack["min"]


def read_cpu_seconds(path):
    fields = read_text(path).split()
    if len(fields) != 3:
        raise ReportError(f"garbled time record {path}")
    user, system, _ = (finite(field, path) for field in fields)
    return user + system


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    violations, antenna_nets = read_route(work)
    result = {"route_violations": violations, "antenna_nets": antenna_nets}
    for corner in CORNERS:
        setup, hold = read_slack(work / f"slack_{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["cpu_s"] = read_cpu_seconds(work / "flow.time")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
