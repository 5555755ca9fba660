#!/usr/bin/env python3
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("ihp-sg13g2") / "rp_logic" / "base"


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        return float(json.loads(path.read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no figure {key} ({error!r})")


def run(work):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / STAGE, ignore_errors=True)

    # NUM_CORES keeps every tool on one thread
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status:
        raise FlowError(f"make stopped with status {status}, see {work / 'flow.log'}")

    # the final slack must come from the extracted SPEF, every net of it found
    logs = work / "logs" / STAGE
    spef = work / "results" / STAGE / "6_final.spef"
    try:
        report = (logs / "6_report.log").read_text()
    except OSError as error:
        raise FlowError(f"no final report ({error})")
    if not spef.is_file() or f"{spef} line" in report:
        raise FlowError(f"{spef} is missing or not fully read, see {logs / '6_report.log'}")

    return {
        "setup_slack_ns": metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold_slack_ns": metric(logs / "6_report.json", "finish__timing__hold__ws"),
        "route_violations": metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        figures = run(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU s, "
          f"{time.monotonic() - start:.0f} s wall", file=sys.stderr)

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {figures['route_violations']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
