# ------------------------------------------------------------------------------
# test_make_window.py  model's input window from the macro window
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "make_window.py"
spec = importlib.util.spec_from_file_location("make_window", SCRIPT)
make_window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_window)

PAIRS = "".join(f"[corner.{corner}]\nsetup_ns = {setup}\nhold_ns  = 0.1\n\n"
                for corner, setup in [("tt", -0.8), ("ss_cold", -2.4), ("ff_hot", -0.8), ("sf_cold", -1.6),
                                      ("fs_hot", -0.8)])


def test_committed_window_is_generated_from_the_macro_window():
    text = make_window.window_text(make_window.window_bounds((ROOT / "flow" / "macro_window.toml").read_text()))
    assert (ROOT / "model" / "sram256_window.svh").read_text() == text, \
        "model/sram256_window.svh is stale: run python3 model/make_window.py"


def test_bounds_are_hold_and_minus_setup():
    bounds = make_window.window_bounds(PAIRS)
    assert bounds["ss_cold"] == (0.1, 2.4)
    assert bounds["sf_cold"] == (0.1, 1.6)
    assert list(bounds) == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert 'else if (name == "sf_cold") begin window_earliest_ns = 0.1; window_latest_ns = 1.6; end' \
        in make_window.window_text(bounds)


@pytest.mark.parametrize("change", [("[corner.fs_hot]", "[corner.fs_cold]"), ("setup_ns = -2.4", "setup_ns = 0.05"),
                                    ("setup_ns = -2.4", "setup_ns = nan"), ("setup_ns = -2.4", 'setup_ns = "a"')])
def test_window_that_cannot_hold_fails(change):
    with pytest.raises(make_window.WindowError):
        make_window.window_bounds(PAIRS.replace(*change))
