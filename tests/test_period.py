# ------------------------------------------------------------------------------
# test_period.py  clock period of the bank deck and the model bench
# ------------------------------------------------------------------------------
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BANK = ROOT / "benches" / "bank.sp"
MODEL_DECKS = ROOT / "benches" / "model"

SCRIPT = MODEL_DECKS / "model_bench.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


# ------------------------------------------------------------------------------
# Power window of the bank deck
# ------------------------------------------------------------------------------

def bank_window(deck_text, folder):
    """power_from and power_to as ngspice evaluates the deck's parameters."""
    parameters = [line for line in deck_text.splitlines() if line.lower().startswith((".param", ".csparam"))]
    deck = folder / "window.sp"
    deck.write_text("bank power window\n" + "\n".join(parameters) + "\n"
                    "VA a 0 1\nRA a 0 1k\n.tran 1n 10n\n"
                    ".control\nrun\nprint power_from power_to\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    window = dict(re.findall(r"^(power_from|power_to) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(window) == {"power_from", "power_to"}, result.stdout
    return float(window["power_from"]), float(window["power_to"])


def with_period(text, period):
    changed, count = re.subn(r"^\.param period=\S+$", f".param period={period}", text, flags=re.MULTILINE)
    assert count == 1
    return changed


def test_every_power_measure_takes_the_derived_window():
    measures = [line for line in BANK.read_text().splitlines() if line.startswith("meas ")]
    assert len(measures) == 8
    for line in measures:
        assert line.endswith("from=$&power_from to=$&power_to"), line


def test_the_window_at_20_ns_is_the_one_measured_before(tmp_path):
    start, end = bank_window(BANK.read_text(), tmp_path)
    assert start == pytest.approx(270e-9)
    assert end == pytest.approx(390e-9)


@pytest.mark.parametrize("period, window", [("25n", (337.5e-9, 487.5e-9)), ("40n", (540e-9, 780e-9))])
def test_the_window_follows_the_period(tmp_path, period, window):
    assert bank_window(with_period(BANK.read_text(), period), tmp_path) == pytest.approx(window)


# ------------------------------------------------------------------------------
# Period of the model bench
# ------------------------------------------------------------------------------

def copy_deck(source, folder, period=None, stop=None):
    text = source.read_text()
    if period is not None:
        text, count = re.subn(r"^(VCLK\s.*PULSE\(.*\s)20n\)", rf"\g<1>{period})", text, flags=re.MULTILINE)
        assert count == 1
    if stop is not None:
        text, count = re.subn(r"^(\.tran\s+\S+\s+)\S+", rf"\g<1>{stop}", text, flags=re.MULTILINE)
        assert count == 1
    deck = folder / source.name
    deck.write_text(text)
    return deck


def test_the_sample_decks_clock_at_20_ns():
    assert model_bench.sample_period() == pytest.approx(20e-9)


def test_the_period_follows_the_sample_decks(tmp_path):
    sample = copy_deck(MODEL_DECKS / "write_sample.sp", tmp_path, "25n", "88.5n")
    form = copy_deck(MODEL_DECKS / "write_form.sp", tmp_path, "25n")
    assert model_bench.sample_period(sample, form) == pytest.approx(25e-9)


def test_a_period_given_by_a_parameter(tmp_path):
    sample = copy_deck(MODEL_DECKS / "write_sample.sp", tmp_path, "{period}", "{stop}")
    sample.write_text(sample.read_text().replace("\nVDD ", "\n.param period=25n stop=90n\nVDD ", 1))
    form = copy_deck(MODEL_DECKS / "write_form.sp", tmp_path, "25e-9")
    assert model_bench.sample_period(sample, form) == pytest.approx(25e-9)


@pytest.mark.parametrize("changed", ["write_sample.sp", "write_form.sp"])
def test_decks_that_disagree_fail(tmp_path, changed):
    decks = {name: copy_deck(MODEL_DECKS / name, tmp_path, "25n" if name == changed else None)
             for name in ("write_sample.sp", "write_form.sp")}
    with pytest.raises(model_bench.BenchError, match="clocks every"):
        model_bench.sample_period(decks["write_sample.sp"], decks["write_form.sp"])


def test_a_run_too_short_for_its_last_phase_fails(tmp_path):
    sample = copy_deck(MODEL_DECKS / "write_sample.sp", tmp_path, "25n")
    form = copy_deck(MODEL_DECKS / "write_form.sp", tmp_path, "25n")
    with pytest.raises(model_bench.BenchError, match="last write phase"):
        model_bench.sample_period(sample, form)


def test_a_period_shorter_than_a_phase_fails(tmp_path):
    sample = copy_deck(MODEL_DECKS / "write_sample.sp", tmp_path, "10n")
    form = copy_deck(MODEL_DECKS / "write_form.sp", tmp_path, "10n")
    with pytest.raises(model_bench.BenchError, match="does not fit"):
        model_bench.sample_period(sample, form)


@pytest.mark.parametrize("clock", [
    "",
    "VCLK   clk_source 0 {vdd}",
    "VCLK   clk_source 0 PULSE({vdd} 0 1n 0.1n 0.1n 9.9n)",
    "VCLK   clk_source 0 PULSE({vdd} 0 1n 0.1n 0.1n 9.9n {cycle})",
    "VCLK   clk_source 0 PULSE({vdd} 0 1n 0.1n 0.1n 9.9n 20x)",
    "VCLK   clk_source 0 PULSE({vdd} 0 1n 0.1n 0.1n 9.9n 20n)\nVCLK   clk2 0 0",
])
def test_a_clock_that_cannot_be_read_fails(tmp_path, clock):
    source = MODEL_DECKS / "write_sample.sp"
    text = re.sub(r"^VCLK\s.*$", clock, source.read_text(), flags=re.MULTILINE)
    sample = tmp_path / source.name
    sample.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.sample_period(sample, MODEL_DECKS / "write_form.sp")


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("20ns", 20e-9), ("2e-8", 20e-9), (".5u", 0.5e-6),
                                         ("1meg", 1e6), ("25N", 25e-9)])
def test_spice_numbers(text, value):
    assert model_bench.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n", "20q", "nan", "{period}"])
def test_a_spice_number_that_is_not_one_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_value(text)
