#!/usr/bin/env python3

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = Path("flow/config.mk")
TIMING = Path("flow/timing.tcl")
SDC = Path("flow/sar_ctrl.sdc")
WORK = Path("build/flow")
CORES = 2
# Wiring is extracted with the flow's nominal rules and scaled to the kit's max
# rc at the slow corner and its min rc at the fast one, each about 11 % away.
CORNERS = {"slow": 1.11, "fast": 0.89}

# cts's dummy loads end in no net
DUMMY_LOAD = re.compile(r"clkload\d+/Y")


class FlowError(Exception):
    pass


def run(command, log, cwd=None, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log}:\n" + "\n".join(tail))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_variable(make, name):
    result = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True)
    found = re.findall(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow's {name} can't be read")
    return found[0].split()


# parsing

def route_drc_count(report_path, metrics_path):
    """Violations in the router's report, which must agree with its metric."""
    count = 0
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\t(srcs:|bbox = )", line) and line.strip():
            raise FlowError(f"{report_path}:{number}: unexpected line {line!r}")
    try:
        metric = json.loads(read(metrics_path))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics_path} has no routing drc count ({error})")
    if not isinstance(metric, int) or metric != count:
        raise FlowError(f"{report_path} lists {count} violations, {metrics_path} says {metric}")
    return count


def one_figure(text, name, source):
    found = re.findall(rf"^banos {name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} lines of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{source}: {name} is {found[0]!r}")
    # an unconstrained design has an infinite slack
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {name} is {found[0]}, so nothing was timed")
    return value


def corner_figures(text, source):
    """Worst setup and hold slack and antenna violations of one corner's log."""
    unannotated = re.findall(r"^Found (\d+) unannotated drivers\.$\n((?: \S+\n)*)", text, re.MULTILINE)
    if len(unannotated) != 1:
        raise FlowError(f"{source}: no parasitic annotation report")
    drivers = unannotated[0][1].split()
    if int(unannotated[0][0]) != len(drivers):
        raise FlowError(f"{source}: the unannotated drivers are not listed")
    loose = [driver for driver in drivers if not DUMMY_LOAD.fullmatch(driver)]
    if loose:
        raise FlowError(f"{source}: no parasitics on {' '.join(loose)}")

    checker = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    antennas = one_figure(text, "antenna_nets", source)
    if len(checker) != 1 or int(checker[0]) != antennas:
        raise FlowError(f"{source}: the antenna checker's count is missing or differs")

    return {
        "setup": one_figure(text, "setup_slack_ns", source),
        "hold": one_figure(text, "hold_slack_ns", source),
        "antennas": int(antennas),
    }


def summary(figures, drc):
    """Worst slack over corners and checks, and routing plus antenna violations."""
    if not figures:
        raise FlowError("no corner was timed")
    slack = min(min(figure["setup"], figure["hold"]) for figure in figures.values())
    antennas = max(figure["antennas"] for figure in figures.values())
    return slack, drc + antennas


def main():
    if not (CONFIG.is_file() and Path("rtl/sar_ctrl.sv").is_file()):
        raise FlowError("run from the project's root")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    root = Path.cwd()
    work = root / WORK

    # the stock flow
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={root / CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run(make + ["finish"], work / "flow.log", cwd=work)

    results = work / "results/ihp-sg13g2/sar_ctrl/base"
    reports = work / "reports/ihp-sg13g2/sar_ctrl/base"
    logs = work / "logs/ihp-sg13g2/sar_ctrl/base"
    drc = route_drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    # one session a corner
    if flow_variable(make, "CORNERS") != list(CORNERS):
        raise FlowError("the flow's CORNERS are not slow and fast")
    rules = flow_variable(make, "RCX_RULES")
    figures = {}
    for corner, factor in CORNERS.items():
        libraries = flow_variable(make, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1 or len(rules) != 1:
            raise FlowError(f"{corner} has {len(libraries)} liberty and {len(rules)} rule files, "
                            "the timing reads one of each")
        env = dict(os.environ, BANOS_ODB=str(results / "6_final.odb"), BANOS_SDC=str(root / SDC),
                   BANOS_LIBERTY=libraries[0], BANOS_RCX_RULES=rules[0],
                   BANOS_RC_FACTOR=str(factor), BANOS_SPEF=str(work / f"{corner}.spef"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)], log, env=env)
        figures[corner] = corner_figures(read(log), log)

    for corner, figure in figures.items():
        print(f"flow: {corner} setup {figure['setup']:.4f} ns, hold {figure['hold']:.4f} ns, "
              f"antenna nets {figure['antennas']}", file=sys.stderr)
    print(f"flow: routing drc {drc}", file=sys.stderr)
    slack, violations = summary(figures, drc)
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
