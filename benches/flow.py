"""Decoder through the stock OpenROAD flow."""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from benches import flow_report

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "trim_decode"
PLATFORM = "sky130hd"
NUM_CORES = 2
TIMEOUT_S = 900


class FlowError(RuntimeError):
    """A flow run that did not give its reports."""


def configured_corners(path=CONFIG):
    match = re.search(r"^export CORNERS = (.+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise FlowError(f"{path} sets no CORNERS")
    return match.group(1).split()


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}") from None


def run_flow(flow_home, work):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    log = work / "make.log"
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: log in {log}", flush=True)
    started = time.monotonic()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIMEOUT_S} s") from None
    if done.returncode != 0:
        tail = "".join(read_text(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow exited with {done.returncode}:\n{tail}")
    print(f"flow: finished in {time.monotonic() - started:.0f} s", flush=True)


def main():
    # find the flow and its tools
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    corners = configured_corners()

    # run every step in a fresh work folder outside the sources
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run_flow(flow_home, work)

    # read the route log and the slack report
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    violations = flow_report.route_violations(read_text(logs / "5_2_route.log"))
    slacks = flow_report.corner_slacks(read_text(reports / "6_corner_slack.rpt"), corners)
    for corner in corners:
        print(f"flow: {corner} setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns", flush=True)
    setup, setup_corner = flow_report.worst(slacks, "setup")
    hold, hold_corner = flow_report.worst(slacks, "hold")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_report.ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
