# ------------------------------------------------------------------------------
# test_flow.py  figures and violation counts of the flow script
# ------------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

TIMING = """OpenROAD 26Q2
setup_slack_ns = 1.5783
hold_slack_ns = -0.0452
arrival_min_ns = 0.7192
arrival_max_ns = 8.217e-01
"""
NAMES = ["setup_slack_ns", "hold_slack_ns", "arrival_min_ns", "arrival_max_ns"]

DRC_REPORT = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 31.5 ) - ( 20.3, 31.7 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 net8
	bbox = ( 2.0, 3.0 ) - ( 2.2, 3.1 ) on Layer Metal3
"""


def test_figures_with_signs_and_exponents():
    figures = run_flow.parse_figures(TIMING, NAMES)
    assert figures == {"setup_slack_ns": 1.5783, "hold_slack_ns": -0.0452,
                       "arrival_min_ns": 0.7192, "arrival_max_ns": 0.8217}


def test_missing_figure_raises():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_figures(TIMING.replace("hold_slack_ns = -0.0452\n", ""), NAMES)


def test_garbled_figure_raises():
    for garbled in ("hold_slack_ns = nan", "hold_slack_ns = ", "hold_slack_ns = -0.04ns"):
        with pytest.raises(run_flow.FlowError):
            run_flow.parse_figures(TIMING.replace("hold_slack_ns = -0.0452", garbled), NAMES)


def test_figure_printed_twice_raises():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_figures(TIMING + "arrival_max_ns = 0.5\n", NAMES)


def test_empty_output_raises():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_figures("", NAMES)


def test_drc_report_count():
    assert run_flow.count_drc_report(DRC_REPORT) == 2
    assert run_flow.count_drc_report("") == 0


def write_route(folder, metrics, report):
    (folder / "5_2_route.json").write_text(json.dumps(metrics))
    (folder / "5_route_drc.rpt").write_text(report)


def test_violations_agree(tmp_path):
    write_route(tmp_path, {"detailedroute__route__drc_errors": 2}, DRC_REPORT)
    assert run_flow.route_violations(tmp_path, tmp_path) == 2
    write_route(tmp_path, {"detailedroute__route__drc_errors": 0}, "")
    assert run_flow.route_violations(tmp_path, tmp_path) == 0


def test_violations_disagree_or_missing(tmp_path):
    write_route(tmp_path, {"detailedroute__route__drc_errors": 0}, DRC_REPORT)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(tmp_path, tmp_path)
    write_route(tmp_path, {"detailedroute__route__wirelength": 812}, "")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(tmp_path, tmp_path)
    write_route(tmp_path, {"detailedroute__route__drc_errors": 0}, "")
    (tmp_path / "5_route_drc.rpt").unlink()
    with pytest.raises(OSError):
        run_flow.route_violations(tmp_path, tmp_path)
