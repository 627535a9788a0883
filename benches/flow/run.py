#!/usr/bin/env python3
"""Modulator through the stock OpenROAD flow"""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
THREADS = 4
VIOLATION_COUNTS = ("antenna_violations", "max_slew_violations", "max_cap_violations",
                    "max_fanout_violations")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def work_folder():
    # Under signoff every run gets a folder of its own
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    return os.path.join(ROOT, "build", "flow")


def run_flow(work):
    """Runs the flow script, echoing each stage as it starts."""
    log_path = os.path.join(work, "flow.log")
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ, FLOW_WORK=work, FLOW_CORES=str(THREADS), FLOW_HOME=FLOW_HOME)
    start = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            [os.path.join(ROOT, "flow", "orfs", "run.sh")],
            cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: {time.time() - start:7.0f} s  {stage.group(2)}", flush=True)
        process.wait()
    minutes = (time.time() - start) / 60
    if process.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        print("".join(tail), end="")
        fail(f"flow script exited with {process.returncode}, log in {log_path}")
    return minutes


def route_violations(logs, reports):
    """Violation count of the detailed router's last pass, checked against its report."""
    path = os.path.join(logs, "5_2_route.log")
    if not os.path.isfile(path):
        fail(f"no detailed routing log {path}")
    with open(path) as log:
        counts = re.findall(r"Number of violations = (\d+)", log.read())
    if not counts:
        fail(f"no violation count in {path}")
    count = int(counts[-1])

    report = os.path.join(reports, "5_route_drc.rpt")
    if count > 0 or os.path.isfile(report):
        if not os.path.isfile(report):
            fail(f"{count} violations but no report {report}")
        with open(report) as drc:
            listed = len(re.findall(r"^\s*violation type:", drc.read(), re.MULTILINE))
        if listed != count:
            fail(f"the log gives {count} violations and {report} lists {listed}")
    return count


def check_constraints(text, log_path, corner):
    """Fails on any warning of check_setup, unconstrained endpoints first."""
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not section:
        fail(f"no check_setup section in {log_path}")
    report = section.group(1)
    unconstrained = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?", report)
    if unconstrained:
        fail(f"check_setup finds {unconstrained.group(1)} unconstrained endpoints at {corner}, log in {log_path}")
    warnings = [line for line in report.splitlines()
                if re.match(r"\[?(warning|error)", line, re.IGNORECASE)]
    if warnings:
        fail(f"check_setup at {corner}: {warnings[0]} ({len(warnings)} warnings), log in {log_path}")
    print(f"flow: check_setup at {corner} finds no unconstrained endpoint and no warning", flush=True)


def corner_timing(work, results, corner):
    """Worst setup and hold slack with one Liberty corner loaded."""
    liberty = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib", LIBERTY[corner])
    for path in (liberty, os.path.join(results, "6_final.odb"), os.path.join(results, "6_final.spef")):
        if not os.path.isfile(path):
            fail(f"missing {path}")
    env = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_RESULTS=results,
               FLOW_SDC=os.path.join(ROOT, "flow", "orfs", "constraint.sdc"))
    log_path = os.path.join(work, f"timing_{corner}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["openroad", "-no_splash", "-no_init", "-exit", "-threads", str(THREADS),
             os.path.join(ROOT, "benches", "flow", "timing.tcl")],
            cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    if status != 0:
        fail(f"timing at {corner} exited with {status}, log in {log_path}")

    check_constraints(text, log_path, corner)

    figures = {}
    for name in ("setup_slack", "hold_slack", "cell_count", "core_area_um2") + VIOLATION_COUNTS:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"no single {name} in {log_path}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            fail(f"{name} = {found[0]} in {log_path} is not a number")
    paths = dict(re.findall(r"^(worst_\w+_path) = (.+)$", text, re.MULTILINE))
    if "worst_setup_path" not in paths:
        fail(f"no worst setup path in {log_path}")
    figures.update(paths)

    # Every driver must carry the flow's extraction. The tree's dummy loads
    # (clkload*) drive nothing, so they have no parasitics to annotate.
    listing = re.search(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)"
                        r"Found (\d+) partially unannotated drivers\.", text, re.MULTILINE)
    if not listing:
        fail(f"no parasitic annotation report in {log_path}")
    drivers = listing.group(2).split()
    if len(drivers) != int(listing.group(1)):
        fail(f"the annotation report in {log_path} lists {len(drivers)} of {listing.group(1)} drivers")
    missing = [pin for pin in drivers if not pin.startswith("clkload")]
    if missing or int(listing.group(3)) > 0:
        fail(f"{len(missing)} unannotated and {listing.group(3)} partially annotated drivers at {corner}, "
             f"for example {(missing or ['-'])[0]}")
    return figures


def main():
    work = work_folder()
    results = os.path.join(work, "results", "ihp-sg13g2", "efb_modulator", "base")
    logs = os.path.join(work, "logs", "ihp-sg13g2", "efb_modulator", "base")
    reports = os.path.join(work, "reports", "ihp-sg13g2", "efb_modulator", "base")

    print(f"flow: running flow/orfs/run.sh into {work}", flush=True)
    minutes = run_flow(work)
    print(f"flow: done in {minutes:.1f} min", flush=True)

    violations = route_violations(logs, reports)
    print(f"flow: detailed routing ends with {violations} violations", flush=True)

    timing = {}
    for corner in ("slow", "fast"):
        print(f"flow: timing the routed design at {corner} alone", flush=True)
        timing[corner] = corner_timing(work, results, corner)
        print(f"flow: {corner} worst setup path {timing[corner]['worst_setup_path']}", flush=True)
        print("flow: " + ", ".join(f"{name} {timing[corner][name]:.0f}" for name in VIOLATION_COUNTS)
              + f" at {corner}", flush=True)

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack']:.3f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack']:.3f}")
    for name in VIOLATION_COUNTS:
        counts = [timing[corner][name] for corner in ("slow", "fast")]
        print(f"{name} = {max(counts):.0f}")
    print(f"flow_minutes = {minutes:.1f}")
    print(f"cell_count = {timing['slow']['cell_count']:.0f}")
    print(f"core_area_um2 = {timing['slow']['core_area_um2']:.0f}")


if __name__ == "__main__":
    main()
