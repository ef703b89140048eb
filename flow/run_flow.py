#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py  sram_ctrl through the stock ihp-sg13g2 flow
# ------------------------------------------------------------------------------

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sram_measure.figures import read_figures  # noqa: E402

FLOW = ROOT / "flow"
WINDOW = FLOW / "macro_window.toml"
PLATFORM = "ihp-sg13g2"

# design nickname and settings of one macro and of the 1-kbit bank
DESIGNS = {
    1: ("sram_ctrl", FLOW / "config.mk"),
    4: ("sram_ctrl_bank", FLOW / "bank_config.mk"),
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Figures printed as 'name = number'; every name must appear once."""
    return read_figures(text, names, error=FlowError)


def count_drc_report(text):
    """Violations in a detailed-route DRC report, one 'violation type' each."""
    return sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    return metrics[key]


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def macro_outputs(banks):
    """ROW, WSEL, DIN and FIRST, shared by the macros, and RD and WR of each."""
    return 13 + 2 * banks


def kit_liberty(path=WINDOW):
    """Liberty file of each kit corner, from the macro window."""
    try:
        corners = tomllib.loads(Path(path).read_text())["flow"]
        return {name: corner["liberty"] for name, corner in corners.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{path} gives no Liberty file of each kit corner: {error}") from None


def run_orfs(flow_home, work, log, config, banks):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]
    environment = dict(os.environ, MACRO_BANKS=str(banks))
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with code {result.returncode}, see {log}")


def corner_timing(flow_home, results, work, corner, liberty, banks):
    environment = dict(os.environ,
                       FLOW_RESULTS=str(results),
                       FLOW_CORNER=corner,
                       FLOW_LIBERTY=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty),
                       FLOW_SDC=str(FLOW / "constraint.sdc"),
                       FLOW_REPORT=str(work / f"timing_{corner}.rpt"),
                       MACRO_WINDOW=str(WINDOW),
                       MACRO_BANKS=str(banks))
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "corner_timing.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped, see {work / f'timing_{corner}.log'}")
    figures = parse_figures(result.stdout, ["setup_slack_ns", "hold_slack_ns",
                                            "arrival_min_ns", "arrival_max_ns",
                                            "arrival_min_ns_paths", "arrival_max_ns_paths",
                                            "outputs"])
    for name in ("outputs", "arrival_min_ns_paths", "arrival_max_ns_paths"):
        if figures[name] != macro_outputs(banks):
            raise FlowError(f"{corner}: {name} is {figures[name]:.0f}, not {macro_outputs(banks)}")
    return figures


def route_violations(logs, reports):
    route = json.loads((logs / "5_2_route.json").read_text())
    counted = metric(route, "detailedroute__route__drc_errors")
    listed = count_drc_report((reports / "5_route_drc.rpt").read_text())
    if counted != listed:
        raise FlowError(f"the router counts {counted} violations and its report lists {listed}")
    return counted


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sram_ctrl through the stock ihp-sg13g2 flow")
    parser.add_argument("--banks", type=int, choices=sorted(DESIGNS), default=1,
                        help="macros that the controller drives: 1, or 4 for the 1-kbit bank")
    parser.add_argument("--work", help="run folder, build/flow or build/flow_bank by default")
    args = parser.parse_args()
    design, config = DESIGNS[args.banks]
    liberty = kit_liberty()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # Clean run folder
    work = Path(args.work or ROOT / "build" / ("flow" if args.banks == 1 else "flow_bank")).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"

    # Flow
    start = time.monotonic()
    run_orfs(flow_home, work, work / "flow.log", config, args.banks)
    flow_seconds = time.monotonic() - start

    # Timing, one Liberty corner at a time
    timing = {corner: corner_timing(flow_home, results, work, corner, file, args.banks)
              for corner, file in liberty.items()}

    # Routing and size
    violations = route_violations(logs, reports)
    final = json.loads((logs / "6_report.json").read_text())
    cells = metric(final, "finish__design__instance__count__stdcell")
    area = metric(final, "finish__design__instance__area__stdcell")
    core = metric(final, "finish__design__core__area")
    die = metric(final, "finish__design__die__area")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"note: {design}, slack and arrivals at the kit's Liberty corners {', '.join(liberty.values())},"
          " above the macro's supply of 0.86 to 0.95 V")
    print(f"violations = {violations}")
    for corner in liberty:
        figures = timing[corner]
        slack = min(figures["setup_slack_ns"], figures["hold_slack_ns"])
        print(f"slack_{corner}_ns = {slack:.4f}")
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        print(f"arrival_{corner}_min_ns = {figures['arrival_min_ns']:.4f}")
        print(f"arrival_{corner}_max_ns = {figures['arrival_max_ns']:.4f}")
    print(f"macro_outputs = {macro_outputs(args.banks)}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"core_area_um2 = {core:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"flow_wall_s = {flow_seconds:.0f}")
    print(f"flow_cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
