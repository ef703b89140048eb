# ------------------------------------------------------------------------------
# test_flow.py  figures and violation counts of the flow script
# ------------------------------------------------------------------------------
import importlib.util
import json
import tomllib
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


# ------------------------------------------------------------------------------
# Macro window
# ------------------------------------------------------------------------------

ROOT = SCRIPT.parent.parent
WINDOW = tomllib.loads((ROOT / "flow" / "macro_window.toml").read_text())


def flow_rows(config):
    """Rows on the arrivals of a configuration's flow benches, by the figure's bare name."""
    settings = tomllib.loads((ROOT / config).read_text())
    benches = {bench["name"] for bench in settings.get("bench", []) if "flow/run_flow.py" in bench.get("command", "")}
    rows = {}
    for spec in settings.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench in benches and figure.startswith("arrival_"):
            rows[spec["name"]] = spec | {"figure": figure}
    return rows


def test_macro_outputs_of_one_macro_and_of_the_bank():
    assert run_flow.macro_outputs(1) == 15
    assert run_flow.macro_outputs(4) == 21


def test_kit_liberty_from_the_window(tmp_path):
    assert run_flow.kit_liberty() == {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
                                      "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    with pytest.raises(run_flow.FlowError):
        run_flow.kit_liberty(tmp_path / "missing.toml")
    (tmp_path / "window.toml").write_text('[flow.slow]\nwindow = "ss_cold"\n')
    with pytest.raises(run_flow.FlowError):
        run_flow.kit_liberty(tmp_path / "window.toml")


@pytest.mark.parametrize("config", ["signoff/sram256.toml", "signoff/sram1k.toml"])
def test_flow_window_rows_hold_the_window_file_pair(config):
    pairs = {kit: WINDOW["corner"][corner["window"]] for kit, corner in WINDOW["flow"].items()}
    rows = flow_rows(config)
    assert rows, f"{config} has no flow window row"
    assert len(rows) == 3, f"{config} has {len(rows)} flow window rows, not 3"
    for row in rows.values():
        kit = row["figure"].split("_")[1]
        if "min" in row:
            assert row["min"] == pairs[kit]["hold_ns"], row["name"]
        if "max" in row:
            assert row["max"] == -pairs[kit]["setup_ns"], row["name"]


def test_output_hold_is_the_fastest_re_less_its_margin():
    output = WINDOW["output"]
    assert 0 < output["hold_ns"] <= output["fastest_re_ns"] - output["margin_ns"]
