# ----------------------------------------------------------------------------
# sortail/flow.py
# Stock OpenROAD flow of the test register and its figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
from pathlib import Path

from .bench import report, run_logged

ROOT      = Path(__file__).resolve().parent.parent
FLOW      = ROOT / "flow"
CONFIG    = FLOW / "config.mk"
SDC       = FLOW / "sortail_ctrl.sdc"
SLACK_TCL = FLOW / "slack.tcl"

DESIGN    = "sortail_ctrl"
PLATFORM  = "sky130hd"
VARIANT   = "base"
STAGE     = "finish"
CORNERS   = ("slow", "fast")
GROUPS    = ("SCK", "CSB", "asynchronous")
TOOLS     = ("make", "yosys", "openroad")
FOLDERS   = ("logs", "objects", "reports", "results")
LOG_LINES = 20

# A slack this large is the timer's infinity, the mark of an unconstrained end.
UNBOUNDED_NS = 1e6

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE  = "[INFO DRT-0198] Complete detail routing."
SLACK_LINE  = re.compile(r"^slack (max|min) (\S+) (\S+)\s*$")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- reports

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def parse_route_violations(text):
    """Violations left by the last iteration of the detailed router."""
    done = text.rfind(ROUTE_DONE)
    if done < 0:
        raise FlowError("the detailed router did not report its end")
    counts = ROUTE_COUNT.findall(text[:done])
    if not counts:
        raise FlowError("the detailed router gave no violation count")
    try:
        return int(counts[-1])
    except ValueError:
        raise FlowError(f"violation count '{counts[-1]}' is not a whole number") from None


def parse_slacks(text, groups=GROUPS):
    """Slack in ns of each (side, group), for every group at both sides."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"garbled slack line '{line}'")
        side, group, value = match.groups()
        if (side, group) in found:
            raise FlowError(f"{group} {side}: slack given twice")
        if value == "none":
            raise FlowError(f"{group} {side}: the path group has no paths")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{group} {side}: slack '{value}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNBOUNDED_NS:
            raise FlowError(f"{group} {side}: slack {value} is unconstrained")
        found[side, group] = slack
    for side in ("max", "min"):
        for group in groups:
            if (side, group) not in found:
                raise FlowError(f"{group} {side}: no slack reported")
    return found


def worst(slacks, side):
    return min(slack for (found_side, _), slack in slacks.items() if found_side == side)


# ---------------------------------------------------------------- runs

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def flow_environment(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    environment = dict(os.environ, WORK_HOME=str(work), TMPDIR="/tmp")

    # Yosys, OpenROAD and KLayout keep settings under HOME, which CI leaves
    # unset or empty.
    if not environment.get("HOME"):
        home = work / "home"
        home.mkdir(parents=True, exist_ok=True)
        environment["HOME"] = str(home)
    return environment


def run(command, log, environment, cwd):
    # The flow's time is bounded by the bench's own minutes, not here.
    return run_logged(command, cwd, log, FlowError, environment,
                      timeout=None, tail=LOG_LINES)


def make_command(*targets):
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", *targets]


def corner_libraries(work, environment):
    """Liberty file of each corner, as the flow's settings give them."""
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    text = run(make_command("-s", *names), work / "corners.log", environment, work)
    libraries = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", text, re.M)
        if not match or not Path(match.group(1)).is_file():
            raise FlowError(f"no Liberty file found for the {corner} corner")
        libraries[corner] = match.group(1)
    return libraries


def run_flow(work, environment):
    for folder in FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    run(make_command(STAGE), work / "flow.log", environment, work)


def corner_slacks(work, environment, corner, library):
    """Slacks with one corner's Liberty loaded, on the routed design and its SPEF."""
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    target = work / f"slack_{corner}.rpt"
    target.unlink(missing_ok=True)
    environment = dict(environment, SORTAIL_LIB=library, SORTAIL_RESULTS=str(results),
                       SORTAIL_SDC=str(SDC), SORTAIL_REPORT=str(target),
                       SORTAIL_CORNER=corner, SORTAIL_GROUPS=" ".join(GROUPS))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_TCL)]
    run(command, work / f"slack_{corner}.log", environment, work)
    return parse_slacks(read_report(target))


def figures():
    work = work_folder().resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = flow_environment(work)
    libraries = corner_libraries(work, environment)
    run_flow(work, environment)

    route_log = work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log"
    found = {"route_violations": parse_route_violations(read_report(route_log))}
    for corner in CORNERS:
        slacks = corner_slacks(work, environment, corner, libraries[corner])
        found[f"setup_slack_{corner}_ns"] = worst(slacks, "max")
        found[f"hold_slack_{corner}_ns"] = worst(slacks, "min")
    return found


def main():
    return report("flow", figures, (FlowError,))


if __name__ == "__main__":
    sys.exit(main())
