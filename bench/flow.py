# ----------------------------------------------------------------------------
# flow.py  routing and timing figures of the decoder's flow
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import logic  # noqa: E402

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "lbg_trim_decoder" / "base"
ROUTE_METRIC = "detailedroute__route__drc_errors"

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
SETUP_FINDING = re.compile(r"^Warning: There (?:is|are) \d+ .*$")


class FlowReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def route_violations(metrics_path):
    """The detailed router's DRC count from its stage metrics."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except OSError as error:
        raise FlowReportError(f"no routing metrics: {error}") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path} is not JSON: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"{metrics_path} holds no count {ROUTE_METRIC}")
    return value


def corner_slacks(log_text, corner):
    """Setup and hold slack in ns from one corner's OpenSTA log."""
    slacks, annotated, time_unit = {}, set(), False
    for line in log_text.splitlines():
        stripped = line.strip()
        if stripped.startswith("time "):
            if stripped != "time 1ns":
                raise FlowReportError(f"{corner}: time unit is {stripped[5:]}, not 1ns")
            time_unit = True
        elif SETUP_FINDING.match(stripped):
            raise FlowReportError(f"{corner}: {stripped}")
        elif stripped.startswith("Found "):
            match = ANNOTATION.match(stripped)
            if not match:
                raise FlowReportError(f"{corner}: unparsed line {stripped!r}")
            if int(match.group(1)):
                raise FlowReportError(f"{corner}: {stripped}")
            annotated.add(match.group(2))
        elif stripped.startswith("worst slack"):
            match = SLACK.match(stripped)
            if not match:
                raise FlowReportError(f"{corner}: unparsed line {stripped!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowReportError(f"{corner}: unparsed line {stripped!r}") from None
            # An unconstrained design reports INF or 1e30.
            if not math.isfinite(value) or abs(value) > 1e3:
                raise FlowReportError(f"{corner}: {stripped}, no constrained path")
            if match.group(1) in slacks:
                raise FlowReportError(f"{corner}: worst slack {match.group(1)} printed twice")
            slacks[match.group(1)] = value

    if not time_unit:
        raise FlowReportError(f"{corner}: no time unit in the log")
    if annotated != {"unannotated", "partially unannotated"}:
        raise FlowReportError(f"{corner}: no parasitic annotation report")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowReportError(f"{corner}: no worst slack {kind}")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def worst_slacks(per_corner):
    """Worst setup and hold slack over every corner, each corner present."""
    missing = [corner for corner in CORNERS if corner not in per_corner]
    if missing:
        raise FlowReportError(f"no timing at the {', '.join(missing)} corner")
    return {kind: min(per_corner[corner][kind] for corner in CORNERS) for kind in ("setup", "hold")}


def figures(folder):
    """Every figure of a flow run in FOLDER."""
    violations = route_violations(folder / "logs" / DESIGN / "5_2_route.json")
    per_corner = {}
    for corner in CORNERS:
        log = folder / f"sta_{corner}.log"
        if not log.is_file():
            raise FlowReportError(f"no timing at the {corner} corner: {log} is missing")
        per_corner[corner] = corner_slacks(log.read_text(), corner)
    worst = worst_slacks(per_corner)

    results = {"route_violations": violations,
               "setup_slack_ns": worst["setup"],
               "hold_slack_ns": worst["hold"]}
    for corner in CORNERS:
        results[f"setup_slack_{corner}_ns"] = per_corner[corner]["setup"]
        results[f"hold_slack_{corner}_ns"] = per_corner[corner]["hold"]
    return results


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("flow: SIGNOFF_DIR not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"

    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(folder)])
    if result.returncode != 0:
        sys.exit(f"flow: flow/run.py failed (exit {result.returncode})")

    try:
        results = figures(folder)
        netlist = logic.netlist(folder / "logic", folder / "results" / DESIGN / "6_final.v")
    except (OSError, FlowReportError, logic.LogicError) as error:
        sys.exit(f"flow: {error}")
    results.update({f"netlist_{name}": value for name, value in netlist.items()})

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
