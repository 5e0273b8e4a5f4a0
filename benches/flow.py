#!/usr/bin/env python3
"""clockgen flow and timing."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "clockgen.sdc")
SOURCES = (os.path.join(ROOT, "rtl", "clockgen.sv"), CONFIG, SDC)
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "ihp-sg13g2", "clockgen", "base")
REPORTS = os.path.join(WORK, "reports", "ihp-sg13g2", "clockgen", "base")
LOGS = os.path.join(WORK, "logs", "ihp-sg13g2", "clockgen", "base")

NETLIST = os.path.join(RESULTS, "6_final.v")
PARASITICS = os.path.join(RESULTS, "6_final.spef")
ROUTING_REPORT = os.path.join(REPORTS, "5_route_drc.rpt")
ROUTING_LOG = os.path.join(LOGS, "5_2_route.log")
FINAL_LOG = os.path.join(LOGS, "6_report.log")

LIBERTY = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05


class FlowError(Exception):
    pass


def progress(text):
    print(text, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Reading reports

def worst_slacks(text):
    """Setup and hold slack from report_worst_slack -max and -min."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, flags=re.M):
        if kind in slacks:
            raise FlowError(f"two {kind} slacks in the timing log")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack not understood: {value!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"slack {value} means that no path is constrained")
        slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log has no {kind} slack")
    return slacks["max"], slacks["min"]


def timing_errors(text):
    return [line for line in text.splitlines() if re.match(r"\s*(Error|\[ERROR)", line)]


def worst(values):
    """Smallest value and its corner from a mapping of corner to value."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


def routing_violations(text):
    """Number of violations in the detailed router's report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() or line.startswith(("srcs:", "bbox", "congestion"))):
            raise FlowError(f"routing report line not understood: {line.strip()!r}")
        elif count == 0:
            raise FlowError("routing report lists details before any violation")
    return count


def logged_violations(text):
    """Violations that the detailed router gave at its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts or "Complete detail routing" not in text:
        raise FlowError("the routing log does not show detailed routing completed")
    return int(counts[-1])


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{os.path.relpath(path, ROOT)} is missing; run make clockgen")
    with open(path) as handle:
        return handle.read()


# Running the flow

def run_flow(cores):
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", NETLIST]

    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    progress(f"flow: stock flow of clockgen on {cores} cores in {os.path.relpath(WORK, ROOT)}")
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}; see build/flow/flow.log")


def check_fresh():
    built = os.path.getmtime(NETLIST)
    for source in SOURCES:
        if os.path.getmtime(source) > built:
            raise FlowError(f"{os.path.relpath(source, ROOT)} is newer than the routed netlist; run make clockgen")


# Timing

def timing_script(liberty):
    return f"""read_liberty {liberty}
read_verilog {NETLIST}
link_design clockgen
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {PARASITICS}
set_timing_derate -late {1 + DERATE}
set_timing_derate -early {1 - DERATE}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def time_corner(corner, folder):
    liberty = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY, CORNERS[corner])
    if not os.path.isfile(liberty):
        raise FlowError(f"Liberty file {liberty} is missing")
    script = os.path.join(folder, f"timing_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(timing_script(liberty))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"timing_{corner}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA stopped with exit code {result.returncode} at the {corner} corner")
    errors = timing_errors(text)
    if errors:
        raise FlowError(f"OpenSTA at the {corner} corner: {errors[0].strip()}")
    return worst_slacks(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run the flow before timing it")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    started = cpu_seconds()
    try:
        if args.run:
            run_flow(args.cores)
            progress(f"flow: routed in {cpu_seconds() - started:.0f} CPU-seconds")
        for path in (NETLIST, PARASITICS, ROUTING_REPORT, ROUTING_LOG, FINAL_LOG):
            read(path)
        check_fresh()

        folder = os.environ.get("SIGNOFF_DIR") or os.path.join(WORK, "timing")
        os.makedirs(folder, exist_ok=True)
        setup, hold = {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner] = time_corner(corner, folder)
            progress(f"flow: {corner} corner with {DERATE:.0%} derate, setup slack {setup[corner]:.3f} ns, "
                     f"hold slack {hold[corner]:.3f} ns")

        # An empty report means a clean route, so the router's own count must agree with it.
        violations = routing_violations(read(ROUTING_REPORT))
        logged = logged_violations(read(ROUTING_LOG))
        if logged != violations:
            raise FlowError(f"the routing report lists {violations} violations and the routing log {logged}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup_slack, setup_corner = worst(setup)
    hold_slack, hold_corner = worst(hold)
    progress(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"drc_violations = {violations}")
    progress(f"flow: CPU time {cpu_seconds() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
