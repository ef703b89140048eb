#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  block samples, fit, macro write and model runs
# ------------------------------------------------------------------------------
"""Command of the model bench, run by signoff once a corner in $SIGNOFF_DIR.

Prints the fitted parameters, the nominal macro write and the model's
figures as 'name = number' lines, and exits non-zero when a simulation fails.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sram_measure.model import (Law, ModelError, array_signature, cell_nodes, error_pct, fit,  # noqa: E402
                                mismatch_header, phase, pulse_write, read_figures, share_error_pp,
                                starts_opposite)
from sram_measure.rawfile import RawFileError, read_raw  # noqa: E402
from sram_measure.waves import WaveError, crossings  # noqa: E402

BENCH = ROOT / "benches" / "model"
MODEL = ROOT / "model"
SAMPLES = 150
MODEL_SEEDS = 8
ROW, COLUMN = 5, 1
FORMS = ("first_rise", "first_fall", "later_rise", "later_fall")

# write phases of a sample run, one clock period apart, each 13.5 ns from
# late in the read phase to after the next CLK rise
SEQUENCE = ("first_rise", "later_fall", "later_rise", "first_fall")
DRAWN_CELLS = ("array", "columns", "column")
PHASE_LENGTH = 13.5e-9
FORM_PARAMETERS = ".param first_pulse=1 to_one=1"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(RuntimeError):
    pass


def show(name: str, value) -> None:
    if isinstance(value, float):
        print(f"{name} = {value:.6g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck: Path, raws: list[str]) -> None:
    log = deck.with_suffix(".log")
    for raw in raws:
        (deck.parent / raw).unlink(missing_ok=True)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    missing = [raw for raw in raws if not (deck.parent / raw).is_file()]
    if result.returncode != 0 or problems or missing:
        reason = problems[0] if problems else f"exit {result.returncode}, missing {', '.join(missing) or 'nothing'}"
        raise BenchError(f"{deck}: {reason}")


def compose(title_deck: Path, includes: list[Path], extra_before: str = "", extra_after: str = "") -> str:
    """A bench deck with the includes after its title line, and generated
    text before its body and in place of its .end."""
    lines = title_deck.read_text().splitlines()
    body = "\n".join(lines[1:])
    if body.rstrip().lower().endswith(".end"):
        body = body.rstrip()[:-4]
    head = "\n".join(f".include {path}" for path in includes)
    return f"{lines[0]}\n{head}\n{extra_before}\n{body}\n{extra_after}\n.end\n"


# ------------------------------------------------------------------------------
# Clock of the sample decks
# ------------------------------------------------------------------------------

def spice_value(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)s?", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES[match.group(2)]


def deck_parameters(lines: list[str]) -> dict[str, str]:
    parameters = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                parameters[name.lower()] = value
    return parameters


def deck_number(text: str, parameters: dict[str, str], deck: Path) -> float:
    """A plain number, or a bare {name} of one of the deck's .param lines."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if match:
        name = match.group(1).lower()
        if name not in parameters:
            raise BenchError(f"{deck.name}: {text} is no .param of the deck")
        text = parameters[name]
    return spice_value(text)


def clock_period(deck: Path) -> float:
    """Period of the deck's VCLK pulse, in seconds."""
    lines = deck.read_text().splitlines()
    sources = [line for line in lines if line.split() and line.split()[0].upper() == "VCLK"]
    if len(sources) != 1:
        raise BenchError(f"{deck.name} holds {len(sources)} VCLK lines, not one")
    match = re.search(r"PULSE\s*\(([^)]*)\)", sources[0], re.IGNORECASE)
    if not match or len(match.group(1).split()) != 7:
        raise BenchError(f"{deck.name}: VCLK is not a PULSE of seven values: {sources[0].strip()}")
    return deck_number(match.group(1).split()[6], deck_parameters(lines), deck)


def transient_stop(deck: Path) -> float:
    lines = deck.read_text().splitlines()
    analyses = [line.split() for line in lines if line.lower().startswith(".tran")]
    if len(analyses) != 1 or len(analyses[0]) < 3:
        raise BenchError(f"{deck.name} holds no single .tran with a stop time")
    return deck_number(analyses[0][2], deck_parameters(lines), deck)


def sample_period(sample: Path = BENCH / "write_sample.sp", form: Path = BENCH / "write_form.sp") -> float:
    """The sample deck's clock period, checked against the form deck's and
    against the sample run's length."""
    period = clock_period(sample)
    form_period = clock_period(form)
    if not math.isclose(period, form_period, rel_tol=1e-9):
        raise BenchError(f"{sample.name} clocks every {period * 1e9:g} ns and {form.name} "
                         f"every {form_period * 1e9:g} ns")
    if PHASE_LENGTH > period:
        raise BenchError(f"a write phase of {PHASE_LENGTH * 1e9:g} ns does not fit in "
                         f"{sample.name}'s period of {period * 1e9:g} ns")
    stop = transient_stop(sample)
    last_end = (len(SEQUENCE) - 1) * period + PHASE_LENGTH
    if stop < last_end * (1 - 1e-9):
        raise BenchError(f"{sample.name} stops at {stop * 1e9:g} ns, before its last write phase ends "
                         f"at {last_end * 1e9:g} ns")
    return period


# ------------------------------------------------------------------------------
# Block samples
# ------------------------------------------------------------------------------

def run_form(work: Path, header: Path, netlist: Path, form: str):
    """One phase alone, from its own operating point, for a sample whose
    sequence left that phase's start wrong."""
    first_pulse, to_one = int(form.startswith("first")), int(form.endswith("rise"))
    text = compose(BENCH / "write_form.sp", [header, netlist])
    if FORM_PARAMETERS not in text:
        raise BenchError(f"write_form.sp holds no line '{FORM_PARAMETERS}'")
    deck = work / f"{form}.sp"
    deck.write_text(text.replace(FORM_PARAMETERS, f".param first_pulse={first_pulse} to_one={to_one}"))
    raw_name = "write_form.raw"
    run_ngspice(deck, [raw_name])
    raw = read_raw(work / raw_name)
    (work / raw_name).unlink()
    return raw


def run_samples(folder: Path, header: str, netlist: Path, count: int, period: float) -> dict[str, list]:
    """Write time of each pulse form and direction, seeds 1 to count; NaN is a miss."""
    results = {form: [] for form in FORMS}
    widths = {form: [] for form in FORMS}
    reruns = 0
    table = ["seed,form,written,write_ns,width_ns,alone"]
    for seed in range(1, count + 1):
        work = folder / f"seed{seed}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "header.spice").write_text(mismatch_header(header, seed))
        deck = work / "run.sp"
        deck.write_text(compose(BENCH / "write_sample.sp", [work / "header.spice", netlist]))
        run_ngspice(deck, ["write_sample.raw"])
        raw = read_raw(work / "write_sample.raw")
        for index, form in enumerate(SEQUENCE):
            to_one = form.endswith("rise")
            rail_name = "v(vwwl_low)" if form.startswith("first") else "v(vdd)"
            rail = raw[rail_name][0]
            time, word_line, q, qb = phase(raw.time, [raw["v(wwl)"], raw["v(xcell.q)"], raw["v(xcell.qb)"]],
                                           index * period, PHASE_LENGTH)
            alone = not starts_opposite(q, qb, to_one)
            if alone:
                reruns += 1
                single = run_form(work, work / "header.spice", netlist, form)
                time, word_line, q, qb = single.time, single["v(wwl)"], single["v(xcell.q)"], single["v(xcell.qb)"]
            pulse = pulse_write(time, word_line, q, qb, rail, to_one)
            results[form].append(pulse.write_time)
            widths[form].append(pulse.width)
            table.append(f"{seed},{form},{int(pulse.written)},{pulse.write_time * 1e9:.6g},"
                         f"{pulse.width * 1e9:.6g},{int(alone)}")
        (work / "write_sample.raw").unlink()
    (folder / "samples.csv").write_text("\n".join(table) + "\n")
    return {"times": results, "widths": widths, "reruns": reruns}


# ------------------------------------------------------------------------------
# Macro write
# ------------------------------------------------------------------------------

def macro_top() -> str:
    """The macro top's subcircuit without its own .include lines, which would
    bring back the schematic array."""
    lines, inside = [], False
    for line in (ROOT / "cells" / "sram256.spice").read_text().splitlines():
        if line.lower().startswith(".subckt sram256"):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            return "\n".join(lines)
    raise BenchError("cells/sram256.spice holds no subcircuit sram256")


def run_macro(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    text = netlist.read_text(errors="replace")
    # drawn cells: the array and the strip in the macro, the tile in the samples
    signatures = {name: array_signature(text, name) for name in DRAWN_CELLS}
    for name, signature in signatures.items():
        print(f"{name} simulated: {signature.kind}, {signature.devices} devices, "
              f"{signature.capacitors} wiring capacitors, text hash {signature.digest}", flush=True)
    signature = signatures["array"]

    initial = []
    for row in range(16):
        for column in range(16):
            q, qb = cell_nodes(text, row, column)
            initial.append(f".ic v(xdut.xarray.{q})=0 v(xdut.xarray.{qb})={{vdd}}")
    q, qb = cell_nodes(text, ROW, COLUMN)
    probes = f"xdut.xarray.{q} xdut.xarray.{qb}"
    control = "\n".join([
        ".control",
        "set filetype=binary",
        f"save clk xdut.re xdut.wwl{ROW} vwwl_low {probes}",
        "run",
        "write macro_write.raw",
        "rusage time",
        ".endc",
    ])
    work = folder / "macro"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(compose(BENCH / "macro_write.sp", [header, netlist],
                            macro_top(), "\n".join(initial) + "\n" + control))
    run_ngspice(deck, ["macro_write.raw"])

    raw = read_raw(work / "macro_write.raw")
    time, vdd = raw.time, float(max(raw["v(clk)"]))
    rail = float(raw["v(vwwl_low)"][0])
    pulse = pulse_write(time, raw[f"v(xdut.wwl{ROW})"], raw[f"v(xdut.xarray.{q})"], raw[f"v(xdut.xarray.{qb})"],
                        rail, True)
    if not pulse.written:
        raise BenchError("the nominal cell of the macro was not written by its first pulse")
    clock_rise = crossings(time, raw["v(clk)"], vdd / 2, "rising")
    clock_fall = crossings(time, raw["v(clk)"], vdd / 2, "falling")
    enable = crossings(time, raw["v(xdut.re)"], vdd / 2, "rising")
    word_line = crossings(time, raw[f"v(xdut.wwl{ROW})"], rail / 2, "rising")
    if clock_rise.size == 0 or clock_fall.size == 0 or enable.size == 0 or word_line.size == 0:
        raise BenchError("the macro run has no clock edge, RE rise or word-line rise")
    return {
        "macro_write_ns": pulse.write_time * 1e9,
        "macro_t_short_ns": pulse.width * 1e9,
        "macro_re_delay_ns": (enable[enable > clock_rise[0]][0] - clock_rise[0]) * 1e9,
        "macro_wen_delay_ns": (word_line[word_line > clock_fall[0]][0] - clock_fall[0]) * 1e9,
        "array_layout": int(signature.kind == "layout"),
        "array_devices": signature.devices,
        "array_capacitors": signature.capacitors,
        "array_hash": int(signature.digest[:8], 16),
        "columns_layout": int(signatures["columns"].kind == "layout"),
        "column_layout": int(signatures["column"].kind == "layout"),
    }


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_plusargs(laws: dict[str, Law], timing: dict[str, float]) -> list[str]:
    arguments = [f"+{name}={value:.6g}" for name, value in timing.items()]
    for form, law in laws.items():
        # a form that no sample wrote keeps a placeholder median that no cell uses
        median_ns = law.median * 1e9 if law.writers else timing["t_short_ns"]
        arguments += [f"+{form}_samples={law.samples}", f"+{form}_misses={law.misses}",
                      f"+{form}_median_ns={median_ns:.6g}", f"+{form}_sigma={law.sigma:.6g}"]
    return arguments


def run_model(folder: Path, corner: str, vdd: str, arguments: list[str]) -> list[dict[str, float]]:
    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(binary),
                               str(MODEL / "sram256_model.sv"), str(BENCH / "model_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip() or compiled.stdout.strip()}")
    runs = []
    for seed in range(1, MODEL_SEEDS + 1):
        log = work / f"sweep_seed{seed}.log"
        result = subprocess.run(["vvp", "-n", str(binary), f"+corner={corner}", f"+seed={seed}",
                                 "+workload=sweep", f"+vdd={vdd}", *arguments],
                                capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        figures = read_figures(result.stdout)
        if result.returncode != 0 or "writes" not in figures:
            raise BenchError(f"the model run of seed {seed} failed, see {log}")
        runs.append(figures)
    return runs


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment() -> dict[str, str]:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("the model bench draws its own samples and takes no signoff sample seed")
    return {name: os.environ[name] for name in names}


def bench(samples: int) -> None:
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = Path(settings["SIGNOFF_HEADER"]), Path(settings["SIGNOFF_NETLIST"])
    corner = settings["SIGNOFF_CORNER"]

    # block samples and fit
    period = sample_period()
    start = child_cpu()
    sampled = run_samples(folder / "samples", header.read_text(), netlist, samples, period)
    sample_cpu = child_cpu() - start
    laws = {form: fit(sampled["times"][form]) for form in FORMS}
    show("sample_period_ns", period * 1e9)
    show("samples", samples)
    for form, law in laws.items():
        show(f"{form}_samples", law.samples)
        show(f"{form}_misses", law.misses)
        if law.writers:
            writers = [time for time in sampled["times"][form] if not math.isnan(time)]
            show(f"{form}_median_ns", law.median * 1e9)
            show(f"{form}_sigma", law.sigma)
            show(f"{form}_min_ns", min(writers) * 1e9)
            show(f"{form}_max_ns", max(writers) * 1e9)
    t_short = statistics.median(sampled["widths"]["first_rise"] + sampled["widths"]["first_fall"]) * 1e9
    full_pulse = statistics.median(sampled["widths"]["later_rise"] + sampled["widths"]["later_fall"]) * 1e9
    show("t_short_ns", t_short)
    show("full_pulse_ns", full_pulse)
    sample_written = laws["first_rise"].writers + laws["first_fall"].writers
    sample_cells = laws["first_rise"].samples + laws["first_fall"].samples
    show("sample_first_share", sample_written / sample_cells)

    # nominal macro write
    start = child_cpu()
    macro = run_macro(folder, header, netlist)
    macro_cpu = child_cpu() - start
    for name, value in macro.items():
        show(name, value)

    # model with the parameters just fitted
    timing = {"re_delay_ns": macro["macro_re_delay_ns"], "wen_delay_ns": macro["macro_wen_delay_ns"],
              "t_short_ns": t_short, "full_pulse_ns": full_pulse}
    runs = run_model(folder, corner, settings["SIGNOFF_VDD"], model_plusargs(laws, timing))
    model_cells = sum(int(run["first_pulse_cells"]) for run in runs)
    model_written = sum(int(run["first_pulse_written"]) for run in runs)
    if model_cells == 0:
        raise BenchError("the model runs wrote no cell")
    nominal = runs[0]["model_first_rise_median_ns"]
    show("model_cells", model_cells)
    show("model_writes", sum(int(run["writes"]) for run in runs))
    show("model_errors", sum(int(run["data_errors"] + run["read_errors"]) for run in runs))
    show("model_nominal_ns", nominal)
    show("model_first_share", model_written / model_cells)
    show("first_cycle_share_error_pp", share_error_pp(model_written, model_cells, sample_written, sample_cells))
    show("max_write_cycles", max(int(run["max_write_cycles"]) for run in runs))
    show("first_cycle_error_pct", error_pct(nominal, macro["macro_write_ns"]))

    show("form_reruns", sampled["reruns"])
    show("ngspice_runs", samples + sampled["reruns"] + 1)
    show("sample_cpu_s", sample_cpu)
    show("macro_cpu_s", macro_cpu)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Model bench of the sram256 macro, run by signoff.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch seeds 1 to N")
    arguments = parser.parse_args(argv)
    try:
        bench(arguments.samples)
    except (BenchError, ModelError, RawFileError, WaveError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
