#!/usr/bin/env python3
"""Datasheet tables and curves"""

import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "fs_hot", "sf_cold"]
ROOT = Path(__file__).resolve().parent.parent

# rows of the electrical table: row, parameter, condition, decimals
ROWS = [
    ("dc_gain", "DC open-loop gain", "vref 0.8 to 1.0 V, 2 pF", 1),
    ("ugb", "Unity-gain bandwidth", "vref 0.8 to 1.0 V, 2 pF", 1),
    ("phase_margin", "Phase margin", "vref 0.8 to 1.0 V, 2 pF", 1),
    ("settle_rise", "Settling to 0.1%, rising", "0.8 to 1.0 V step, 2 pF", 1),
    ("settle_fall", "Settling to 0.1%, falling", "1.0 to 0.8 V step, 2 pF", 1),
    ("function", "Copy error, untrimmed", "vref 0.8, 0.9 and 1.0 V, code 0", 2),
    ("trim_range", "Trim range, smaller sign", "codes -31 and +31, input referred", 1),
    ("code_trim_plus", "Output shift at code +16", "through trim[5:0]", 1),
    ("code_trim_minus", "Output shift at code -16", "through trim[5:0]", 1),
    ("macro_trim_plus", "Line moved by code +31", "vref 1.0 V, through trim[5:0]", 1),
    ("macro_trim_minus", "Line moved by code -31", "vref 1.0 V, through trim[5:0]", 1),
    ("offset_sigma", "Offset sigma before trim", "40 mismatch samples", 2),
    ("trimmed_offset", "Share within 1 mV after trim", "40 mismatch samples, 1.62 V, -20 C", 2),
    ("drift_after_trim", "Offset drift after trim", "trimmed at 27 C, read at -20 and 85 C, 40 samples", 2),
    ("power", "Quiescent power", "1.8 V, 27 C, bench current included", 3),
    ("pd_current", "Supply current in power-down", "bench current left out", 3),
    ("wake", "Wake time", "pd release to 0.1%, line from 0 V", 0),
    ("model_ugb", "Model against transistors, UGB", "magnitude of the error", 2),
    ("model_pm", "Model against transistors, margin", "magnitude of the error", 2),
    ("model_gain", "Model against transistors, DC gain", "magnitude of the error, vref 0.9 V", 3),
    ("model_offset", "Model against transistors, offset", "worst of codes 0, +31 and -31", 2),
    ("model_min_step", "Model, smallest trim step", "codes -31 to 31", 2),
    ("model_max_step", "Model, largest trim step", "codes -31 to 31", 2),
]

# Every transistor row runs on the extracted macro; these differ
SOURCES = {
    row: "model, extracted macro"
    for row in ["model_ugb", "model_pm", "model_gain", "model_offset", "model_min_step", "model_max_step"]
}

# extra figures from the curve runs: bench, figure, parameter, unit, worst, decimals
EXTRAS = [
    ("psrr", "psrr_1k_db", "Supply rejection at 1 kHz", "dB", min, 1),
    ("psrr", "psrr_100k_db", "Supply rejection at 100 kHz", "dB", min, 1),
    ("psrr", "psrr_1meg_db", "Supply rejection at 1 MHz", "dB", min, 1),
    ("noise", "noise_1k_nv", "Output noise density at 1 kHz", "nV/rtHz", max, 1),
    ("noise", "noise_100k_nv", "Output noise density at 100 kHz", "nV/rtHz", max, 1),
    ("noise", "noise_total_uv", "Output noise, 10 Hz to 1 GHz", "uV rms", max, 0),
]


def fail(message):
    print(f"make_datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"make_datasheet: {message}", file=sys.stderr)


# Read the limits of every row from the configuration and its locked part
def limits():
    rows = {}
    for name in ["signoff/mau_refbuffer.limits.toml", "signoff/mau_refbuffer.toml"]:
        with open(ROOT / name, "rb") as file:
            data = tomllib.load(file)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']} min")
    if "max" in spec:
        parts.append(f"{spec['max']} max")
    text = ", ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


# Read the sign-off run's values, one list a row
def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing; run make signoff first")
    table = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            corner = record["where"].split()[0].rstrip(",")
            table.setdefault(record["row"], []).append(
                (corner, record["where"], float(record["value"]), record["unit"], record["netlist"])
            )
    return table


# Read the figures that one run printed
def figures(log):
    found = {}
    if not log.is_file():
        fail(f"{log} is missing; run make datasheet-data first")
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run_folder(curves, kind, bench, corner, vref=None):
    name = f"{corner}_vref_{vref}" if vref else corner
    return curves / kind / "spec" / bench / name


def columns(path, count):
    if not path.is_file():
        fail(f"{path} is missing; run make datasheet-data first")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < count:
            fail(f"short line in {path}: {line}")
        rows.append([float(field) for field in fields])
    return rows


# Read the run that make stamped when it finished
def stamp(path):
    if not path.is_file():
        fail(f"{path} is missing; its run did not finish under make")
    match = re.match(r"^(make [\w-]+) at (\S.*)$", path.read_text().strip())
    if not match:
        fail(f"{path} does not name a run")
    return f"``{match.group(1)}`` at commit {match.group(2)}"


def number(value, decimals):
    return f"{value:.{decimals}f}"


# Write the electrical characteristics table
def electrical(run, curves, path, signoff_run, curve_run):
    table = values(run)
    specs = limits()
    lines = [
        ".. Generated by doc/make_datasheet.py (make datasheet). Do not edit.",
        "",
        f"Rows come from ``signoff run signoff/mau_refbuffer.toml`` in {signoff_run}. Min and max",
        "cover the seven sign-off corners and, where the row sets it, vref 0.8 and 1.0 V. Typ is the",
        "tt value, or the mean of the tt values where the row sweeps vref or samples. Extracted",
        "macro means that the whole macro (the five analog blocks, the wiring between them and the",
        "routed decoder) was simulated from its extraction (capacitance only), and only the",
        "benches' code drivers from their schematics. The model rows compare the model with those",
        "transistors.",
        "",
    ]
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Specification", "Source"]
    body = []
    for row, parameter, condition, decimals in ROWS:
        if row not in table:
            fail(f"row {row} is not in the sign-off run's values")
        entries = table[row]
        numbers = [entry[2] for entry in entries]
        typical = [entry[2] for entry in entries if entry[0] == "tt"]
        corners = sorted({entry[0] for entry in entries}, key=CORNERS.index)
        source = SOURCES.get(row, "extracted macro")
        if corners == ["tt"] or corners == ["ss_cold"]:
            condition = f"{condition}, {corners[0]}"
        body.append([
            parameter, condition,
            number(min(numbers), decimals),
            number(sum(typical) / len(typical), decimals) if typical else "",
            number(max(numbers), decimals),
            entries[0][3], limit_text(specs[row]), source,
        ])
    for bench, figure, parameter, unit, worst, decimals in EXTRAS:
        found = [figures(run_folder(curves, "ac", bench, corner, "0.9") / "run.log").get(figure)
                 for corner in CORNERS]
        if None in found:
            fail(f"{bench} did not print {figure} at every corner")
        typical = found[0]
        body.append([
            parameter, "vref 0.9 V, seven corners",
            number(min(found), decimals), number(typical, decimals), number(max(found), decimals),
            unit, "", "extracted macro, estimate" if bench == "noise" else "extracted macro",
        ])

    widths = [max(len(str(line[index])) for line in body + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines.append(rule)
    lines.append(" ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    lines.append(rule)
    for line in body:
        lines.append(" ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    lines.append(rule)
    lines.append("")
    lines.append(f"The supply rejection and noise rows come from {curve_run}, with the same")
    lines.append("extracted macro.")
    path.write_text("\n".join(lines) + "\n")
    note(f"wrote {path}")


# Name the run behind the curves
def curve_note(path, curve_run):
    path.write_text("\n".join([
        ".. Generated by doc/make_datasheet.py (make datasheet). Do not edit.",
        "",
        f"The open-loop, supply rejection, settling and trim curves come from {curve_run}, with",
        "the whole macro simulated from its extraction and the benches' code drivers from their",
        "schematics. The",
        "offset histogram comes from the model (the trim yield record).",
        "",
    ]))
    note(f"wrote {path}")


# Open-loop gain and phase at tt
def plot_openloop(curves, path):
    data = columns(run_folder(curves, "ac", "openloop", "tt", "0.9") / "openloop_curve.txt", 4)
    frequency = [row[0] for row in data]
    gain = [row[1] for row in data]
    phase = [row[3] for row in data]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.semilogx(frequency, gain, color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("Loop gain (dB)")
    top.set_ylim(-40, 80)
    bottom.semilogx(frequency, phase, color="tab:red")
    bottom.set_ylabel("Loop phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_ylim(-200, 10)
    bottom.set_xlim(1e1, 1e9)
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    top.set_title("Open loop, tt, vref 0.9 V, 2 pF, extracted macro")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    note(f"wrote {path}")


# Settling of both edges at tt and at the slowest corner
def plot_settle(curves, path):
    slowest = None
    for corner in CORNERS:
        found = figures(run_folder(curves, "tran", "settle", corner) / "run.log")
        worst = max(found["rise_ns"], found["fall_ns"])
        if slowest is None or worst > slowest[1]:
            slowest = (corner, worst)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for corner, color in (("tt", "tab:blue"), (slowest[0], "tab:red")):
        data = columns(run_folder(curves, "tran", "settle", corner) / "settle_curve.txt", 2)
        for axis, start, final in ((axes[0], 1e-6, 1.0), (axes[1], 3e-6, 0.8)):
            settled = [row[1] for row in data if abs(row[0] - (start + 1.95e-6)) < 2e-9]
            level = settled[0] if settled else final
            times = [(row[0] - start) * 1e9 for row in data if start <= row[0] <= start + 200e-9]
            errors = [(row[1] - level) * 1e3 for row in data if start <= row[0] <= start + 200e-9]
            axis.plot(times, errors, color=color, label=corner)
    for axis, title in zip(axes, ("Rising, 0.8 to 1.0 V", "Falling, 1.0 to 0.8 V")):
        axis.axhline(0.2, color="grey", linestyle="--", linewidth=0.6)
        axis.axhline(-0.2, color="grey", linestyle="--", linewidth=0.6)
        axis.set_ylim(-2, 2)
        axis.set_xlabel("Time after the step (ns)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("vout - final (mV)")
    axes[1].legend(loc="lower right", fontsize=8)
    figure.suptitle("Settling into 2 pF, extracted macro; dashed lines are 0.1%", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    note(f"wrote {path} (slowest corner {slowest[0]})")


# Offset against trim code at every corner
def plot_trim(curves, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        log = run_folder(curves, "tran", "trim_curve", corner) / "run.log"
        points = re.findall(r"^trim_point (\S+) (\S+)$", log.read_text(), re.MULTILINE)
        if len(points) != 63:
            fail(f"{log} has {len(points)} trim points, not 63")
        axis.plot([float(code) for code, _ in points], [float(value) for _, value in points],
                  marker=".", markersize=3, linewidth=0.8, label=corner)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("vout - vref (mV)")
    axis.set_title("Offset against code, vref 0.9 V, no mismatch", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    note(f"wrote {path}")


# Supply rejection at every corner
def plot_psrr(curves, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        data = columns(run_folder(curves, "ac", "psrr", corner, "0.9") / "psrr_curve.txt", 2)
        axis.semilogx([row[0] for row in data], [row[1] for row in data], linewidth=0.9,
                      label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.set_xlim(1e2, 1e8)
    axis.set_title("Supply rejection, vref 0.9 V, 2 pF, extracted macro", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    note(f"wrote {path}")


# Offset histogram before and after trim, from the yield record
def plot_histogram(table, path):
    before = []
    after = []
    with open(table, newline="") as file:
        for record in csv.DictReader(file):
            before.append(float(record["offset_mv"]))
            if record["residual_mv"] not in ("", "-"):
                after.append(float(record["residual_mv"]))
    if len(before) < 100:
        fail(f"{table} has only {len(before)} parts")
    edges = [-6 + 0.25 * index for index in range(49)]
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.hist(before, bins=edges, alpha=0.6, label=f"before trim ({len(before)})")
    axis.hist(after, bins=edges, alpha=0.6, label=f"after trim ({len(after)})")
    axis.axvline(1, color="grey", linestyle="--", linewidth=0.6)
    axis.axvline(-1, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("vout - vref (mV)")
    axis.set_ylabel("Parts")
    axis.set_title("Offset before and after the trim search, model at ss_cold", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    note(f"wrote {path}")


def main():
    if len(sys.argv) != 4:
        fail("usage: make_datasheet.py SIGNOFF_RUN CURVE_RUNS DOC_FOLDER")
    run, curves, doc = (Path(argument) for argument in sys.argv[1:])
    signoff_run = stamp(run.parent / "run.txt")
    curve_run = stamp(curves / "run.txt")
    electrical(run, curves, doc / "electrical.rst", signoff_run, curve_run)
    curve_note(doc / "curve_runs.rst", curve_run)
    plot_openloop(curves, doc / "datasheet_openloop.png")
    plot_settle(curves, doc / "datasheet_settle.png")
    plot_trim(curves, doc / "datasheet_trim.png")
    plot_psrr(curves, doc / "datasheet_psrr.png")
    plot_histogram(doc / "trim_yield.csv", doc / "datasheet_offset.png")


if __name__ == "__main__":
    main()
