#!/usr/bin/env python3
"""March C- engine flow bench"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = Path("ihp-sg13g2") / "march_c" / "base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def fail(message):
    sys.exit(f"flow bench: {message}")


def run_flow(work):
    """Every flow stage from a clean work area, its output kept in run.log."""
    log = work / "run.log"
    print(f"running the flow in {work}, output in {log}", flush=True)
    command = ["sh", str(FLOW / "run.sh"), str(work)]
    with log.open("w") as out, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                text=True, errors="replace") as flow:
        for line in flow.stdout:
            out.write(line)
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                print(f"stage {stage.group(1)}", flush=True)
    text = log.read_text(errors="replace")
    if flow.returncode:
        print("".join(text.splitlines(keepends=True)[-30:]))
        fail(f"the flow stopped with exit code {flow.returncode}")
    error = re.search(r"^\[ERROR.*", text, re.M)
    if error:
        fail(f"{log} reports '{error.group(0)}'")


def flow_variable(work, name):
    """A variable as the flow's makefiles resolve it for this design."""
    found = subprocess.run(
        ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"print-{name}"],
        cwd=work, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", found.stdout, re.M)
    if found.returncode or not match:
        fail(f"the flow did not print {name}")
    return match.group(1).split()


def route_violations(work):
    """Violations left by detailed routing, read from its report and checked against its log and metrics."""
    report = work / "reports" / STAGES / "5_route_drc.rpt"
    log = work / "logs" / STAGES / "5_2_route.log"
    metrics = work / "logs" / STAGES / "5_2_route.json"
    for path in (report, log, metrics):
        if not path.is_file():
            fail(f"missing {path}")
    print(f"reading {report}, {log} and {metrics}")

    # Count the report's entries and take the router's last total
    listed = len(re.findall(r"^violation type:", report.read_text(errors="replace"), re.M))
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text(errors="replace"))
    recorded = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not totals or recorded is None:
        fail("no violation total in the routing log or metrics")
    if not listed == int(totals[-1]) == recorded:
        fail(f"routing report lists {listed} violations, log says {totals[-1]}, metrics say {recorded}")
    return listed


def corner_slack(work, corner, liberty):
    """Worst setup and hold slack of the final layout with one corner loaded."""
    results = work / "results" / STAGES
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    log = work / f"sta_{corner}.log"
    print(f"timing the {corner} corner, report in {log}", flush=True)
    env = dict(os.environ, STA_LIBERTY=" ".join(liberty), STA_RESULTS=str(results),
               STA_SDC=str(FLOW / "constraint.sdc"))
    with log.open("w") as out:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "sta.tcl")],
                              stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if done.returncode:
        fail(f"OpenSTA stopped at the {corner} corner with exit code {done.returncode}")
    problems = (r"^\[(?:ERROR|WARNING).*", r"^Warning: There (?:is|are) .*", r"^wired drivers without parasitics: [1-9].*")
    for problem in problems:
        match = re.search(problem, text, re.M)
        if match:
            fail(f"{log} reports '{match.group(0)}'")
    if not re.search(r"^wired drivers without parasitics: 0$", text, re.M):
        fail(f"no parasitic coverage in {log}")
    found = {}
    for side in ("max", "min"):
        match = re.search(rf"^worst slack {side} (-?\d+(?:\.\d+)?)$", text, re.M)
        if not match:
            fail(f"no worst {side} slack in {log}")
        found[side] = float(match.group(1))
    print(f"{corner}: setup {found['max']:.4f} ns, hold {found['min']:.4f} ns")
    return found


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)
    violations = route_violations(work)
    slacks = [corner_slack(work, corner, flow_variable(work, name)) for corner, name in CORNERS.items()]

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(found['max'] for found in slacks):.4f}")
    print(f"hold_slack_ns = {min(found['min'] for found in slacks):.4f}")


if __name__ == "__main__":
    main()
