# ----------------------------------------------------------------------------
# flow.py: rx_config through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice
from .waveform import HaadexError

CONFIG   = Path("flow/config.mk")
SLACK    = Path("flow/slack.tcl")
PLATFORM = "ihp-sg13g2"
DESIGN   = "rx_config"
CORNERS  = ("slow", "fast")
MINUTES  = 20

MARKER = re.compile(r"^\s*violation type\s*:", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def violations(report, metrics):
    """Detailed-route markers in the DRC report, which must agree with the route metrics."""
    markers = sum(1 for line in report.splitlines() if MARKER.match(line))
    try:
        counted = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise HaadexError(f"route metrics without a DRC count ({error})") from error
    if counted != markers:
        raise HaadexError(f"{markers} markers in the DRC report against {counted} in the metrics")
    return markers


def slacks(text):
    """Worst setup and hold slack over the corners, in ns, from the slack script's log."""
    values = spice.figures(text)
    result = {}
    for check in ("setup", "hold"):
        names = [f"{check}_slack_{corner}" for corner in CORNERS]
        missing = [name for name in names if name not in values]
        if missing:
            raise HaadexError(f"the slack run printed no {', '.join(missing)}")
        result[f"{check}_slack_ns"] = min(values[name] for name in names)
        for corner, name in zip(CORNERS, names):
            result[f"{check}_slack_{corner}_ns"] = values[name]
    return result


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                timeout=MINUTES * 60)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise HaadexError(f"{command[0]} exit status {result.returncode} ({log}):\n" + "\n".join(tail))


def need(path):
    if not path.is_file():
        raise HaadexError(f"{path} is missing")
    return path


def flow(work, root):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise HaadexError("FLOW_HOME does not name the stock OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise HaadexError(f"{tool} is not installed")

    # Synthesis to detailed route
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={work}",
         f"PROJECT_ROOT={root}", "route"], work / "flow.log")

    place = Path(PLATFORM, DESIGN, "base")
    results = work / "results" / place
    for name in ("5_route.odb", "5_route.sdc"):
        need(results / name)
    count = violations(need(work / "reports" / place / "5_route_drc.rpt").read_text(),
                       need(work / "logs" / place / "5_2_route.json").read_text())

    # Slack on the routed wires at both corners
    env = dict(os.environ, RESULTS=str(results),
               PLATFORM_DIR=str(Path(flow_home, "platforms", PLATFORM)))
    run(["openroad", "-no_init", "-exit", str(root / SLACK)], work / "slack.log", env)
    result = slacks((work / "slack.log").read_text())
    result["violations"] = count
    return result


def main():
    root = Path.cwd()
    work = root / os.environ.get("SIGNOFF_DIR", "build/flow")
    work.mkdir(parents=True, exist_ok=True)
    try:
        result = flow(work, root)
    except (HaadexError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
