import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "opal_cal"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
MAX_CORES = 2
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
METRIC_TOLERANCE_NS = 1e-3


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} found")
    return int(counts[-1])


# ROUTED DESIGN
def route_violations(log):
    """DRC markers left by the last detailed routing pass, and antenna violations after it."""
    drc = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed routing violation count")
    nets = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net violation count")
    pins = last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin violation count")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna check gives {nets} nets but {pins} pins")
    return {"drc": drc, "antenna_pins": pins}


def drc_markers(report):
    """Violations listed in the router's DRC report, which is empty when it is clean."""
    return len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))


def electrical_violations(report):
    """Slew, fanout and capacitance violations in the final report."""
    return {check: last_count(report, rf"^max {check} violation count (\d+)\s*$", f"max {check} violation count")
            for check in ("slew", "fanout", "cap")}


# TIMING
def corner_slacks(report):
    """Worst setup and hold slack over the corners, from the table that the final stage writes."""
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"slack (\w+) (setup|hold) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack value: {line!r}") from None
        # OpenSTA gives a huge slack where no path is constrained.
        if not math.isfinite(number) or abs(number) >= 1e6:
            raise FlowError(f"{corner} {check} has no constrained path")
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} slack given twice")
        slacks[corner, check] = number
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")
    extra = {corner for corner, _ in slacks} - set(CORNERS)
    if extra:
        raise FlowError(f"unexpected corners {sorted(extra)}")
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in ("setup", "hold")}


def check_derates(sdc):
    """The constraints as timed must carry the 5 % derate, early and late, on cells and nets."""
    found = {}
    for line in sdc.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        *options, value = words[1:]
        if set(options) - {"-early", "-late", "-cell_delay", "-net_delay"}:
            raise FlowError(f"derate not understood: {line!r}")
        sides = [word[1:] for word in options if word in ("-early", "-late")] or ["early", "late"]
        kinds = [word[1:] for word in options if word in ("-cell_delay", "-net_delay")] or ["cell_delay", "net_delay"]
        try:
            factor = float(value)
        except ValueError:
            raise FlowError(f"derate not understood: {line!r}") from None
        for side in sides:
            for kind in kinds:
                found[side, kind] = factor
    for side, factor in DERATES.items():
        for kind in ("cell_delay", "net_delay"):
            have = found.get((side, kind))
            if have is None or abs(have - factor) > 1e-6:
                raise FlowError(f"{side} {kind} derate is {have}, {factor} needed")


def check_metrics(metrics, setup, hold):
    """The flow's own final metrics must agree with the worst of the corners."""
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if key not in metrics:
            raise FlowError(f"{key} missing from the final metrics")
        if abs(float(metrics[key]) - value) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{key} is {metrics[key]} against {value} from the corners")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    routed = route_violations(read(logs / "5_2_route.log"))
    markers = drc_markers(read(reports / "5_route_drc.rpt"))
    if markers != routed["drc"]:
        raise FlowError(f"router log gives {routed['drc']} violations, its report {markers}")
    electrical = electrical_violations(read(reports / "6_finish.rpt"))

    check_derates(read(reports / "6_corner_slack.sdc"))
    slack = corner_slacks(read(reports / "6_corner_slack.rpt"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"6_report.json: {error}") from None
    check_metrics(metrics, slack["setup"], slack["hold"])

    return {
        "violations": routed["drc"] + routed["antenna_pins"] + sum(electrical.values()),
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
    }


# FLOW RUN
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not pdk_root or not (Path(pdk_root) / "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    if Path(flow_home).resolve() in (work.resolve(), *work.resolve().parents):
        raise FlowError("the flow must run outside FLOW_HOME")

    # Old reports must not stand in for a failed run.
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    cores = min(MAX_CORES, os.cpu_count() or 1)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        raise FlowError(f"the flow stopped with exit status {result.returncode}, see {log}")


def main():
    if len(sys.argv) > 2:
        raise SystemExit("usage: flow.py [WORK_DIR]")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run took {time.monotonic() - start:.0f} s, {children.ru_utime + children.ru_stime:.0f} s of CPU",
          file=sys.stderr)

    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
