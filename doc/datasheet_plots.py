#!/usr/bin/env python3
# This script generated the PNG files in doc/datasheet/, from the runs of make datasheet and
# make sweeps, and writes plots.md beside those runs to name them.
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import curves  # noqa: E402
import margin  # noqa: E402
import settle  # noqa: E402
import spread  # noqa: E402
from datafile import DataError, read_columns, read_text  # noqa: E402

LIMITS = ROOT / "signoff" / "answatt.limits.toml"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}

STARTUP_SUPPLIES = (2.7, 3.6)
LOOP_HEATERS = (500, 1000, 1500)
STEP_EDGES_S = (60e-6, 80e-6)
STEP_VIEW_S = (-1e-6, 5e-6)
PSRR_FREQUENCY_HZ = 100e3
HEADROOM_REFERENCE_V = 3.6
DRIFT_REFERENCE_C = 27.0

SWEEP_COLUMNS = ["corner", "sweep", "rheater_ohm", "vdd_v", "temp_c", "p_mw"]
SWEEP_AXES = {"load": "rheater_ohm", "supply": "vdd_v", "temperature": "temp_c"}
PLOT_SWEEPS = ("supply", "temperature")

SIZE_IN = (5, 3.2)
DPI = 100
GENERATOR = "doc/datasheet_plots.py"


class PlotError(Exception):
    pass


ERRORS = (PlotError, DataError, curves.CurveError, margin.MarginError, settle.SettleError, spread.SpreadError)


# RUNS AND LIMITS

def read_commit(folder):
    path = Path(folder) / "commit"
    words = read_text(path).split()
    if len(words) != 1:
        raise PlotError(f"{path} does not hold one commit name")
    return words[0]


def read_limits(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path.name}: {error}") from None
    limits = {}
    for row in table.get("spec", []):
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise PlotError(f"{path.name} holds a row without a name")
        limits[row["name"]] = (row.get("min"), row.get("max"))
    return limits


def limit(limits, name, side):
    if name not in limits:
        raise PlotError(f"the specification has no row {name}")
    value = limits[name][0 if side == "min" else 1]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"row {name} has no {side} limit")
    return float(value)


def run_folder(runs, bench, corner, point=None):
    # signoff names a swept point's folder CORNER_PARAMETER_VALUE
    name = corner if point is None else f"{corner}_{point[0]}_{point[1]:g}"
    folder = Path(runs) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def netlist_of(folder):
    # Each cell in cells.spice follows a comment with its name, and ", extracted by Magic" for a layout.
    path = Path(folder) / "cells.spice"
    lines = read_text(path).splitlines()
    cells = {}
    for comment, line in zip(lines, lines[1:]):
        match = re.fullmatch(r"\*\s+(\w+)(, extracted by \w+)?", comment.strip())
        if match and line.lower().startswith(".subckt"):
            cells[match[1]] = bool(match[2])
    if not cells:
        raise PlotError(f"{path} names no cell")
    extracted = sorted(name for name, drawn in cells.items() if drawn)
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted layout"
    return f"extracted {', '.join(extracted)}, schematics of the other blocks"


def netlist_of_runs(folders):
    kinds = sorted({netlist_of(folder) for folder in folders})
    if len(kinds) != 1:
        raise PlotError(f"the runs of one plot differ in their netlists: {'; '.join(kinds)}")
    return kinds[0]


# LOAD CURVE

def load_powers(text):
    names = {load: f"p_r{load}_mw" for load in curves.WIDE_LOADS}
    figures = curves.read_figures(text, names.values())
    loads = sorted(names)
    return np.array(loads, float), np.array([figures[names[load]] for load in loads])


def power_window(loads, powers, percent):
    reference = powers[np.flatnonzero(loads == 1000)]
    if reference.size != 1:
        raise PlotError("the load curve has no single point at 1 kOhm")
    return float(reference[0] * (1 - percent / 100)), float(reference[0] * (1 + percent / 100))


def load_error_pct(loads, powers):
    return curves.load_error_pct(dict(zip(loads.astype(int).tolist(), powers)), curves.FLAT_LOADS)


# MODEL SWEEPS

def number(text, path, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path.name} line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path.name} line {line}: the value is not finite")
    return value


def read_sweeps(path):
    path = Path(path)
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames != SWEEP_COLUMNS:
        raise PlotError(f"{path.name} has columns {reader.fieldnames} instead of {SWEEP_COLUMNS}")

    groups = {}
    for line, record in enumerate(reader, 2):
        if None in record or None in record.values():
            raise PlotError(f"{path.name} line {line}: not {len(SWEEP_COLUMNS)} fields")
        if record["sweep"] not in SWEEP_AXES:
            raise PlotError(f"{path.name} line {line}: unknown sweep {record['sweep']!r}")
        values = {name: number(record[name], path, line) for name in SWEEP_COLUMNS[2:]}
        if values["p_mw"] <= 0:
            raise PlotError(f"{path.name} line {line}: the power is not positive")
        groups.setdefault((record["corner"], record["sweep"]), []).append(values)

    sweeps = {}
    for (corner, sweep), rows in groups.items():
        axis = SWEEP_AXES[sweep]
        rows.sort(key=lambda row: row[axis])
        swept = np.array([row[axis] for row in rows])
        if len(swept) < 2 or np.any(np.diff(swept) <= 0):
            raise PlotError(f"{path.name}: the {sweep} sweep at {corner} repeats a point or has fewer than two")
        for fixed in SWEEP_AXES.values():
            if fixed != axis and len({row[fixed] for row in rows}) != 1:
                raise PlotError(f"{path.name}: {fixed} changes within the {sweep} sweep at {corner}")
        sweeps[corner, sweep] = (swept, np.array([row["p_mw"] for row in rows]))

    missing = [f"{sweep} at {corner}" for corner in CORNERS for sweep in PLOT_SWEEPS if (corner, sweep) not in sweeps]
    if missing:
        raise PlotError(f"{path.name} lacks the sweeps {', '.join(missing)}")
    return sweeps


def change_pct(swept, powers, reference):
    if not swept[0] <= reference <= swept[-1]:
        raise PlotError(f"the reference {reference:g} lies outside the sweep from {swept[0]:g} to {swept[-1]:g}")
    return (powers / np.interp(reference, swept, powers) - 1) * 100


# TRANSIENTS

def read_step(path):
    data = read_columns(Path(path), 2)
    time, power = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{Path(path).name}: time does not increase")
    return time, power


def settling_us(time, power):
    rise, fall = settle.settle(time, power, *STEP_EDGES_S)
    return rise * 1e6, fall * 1e6, max(rise, fall) * 1e6


def read_startup(path):
    # wrdata writes time beside each vector: time, v(vdd), time, power
    data = read_columns(Path(path), 4)
    time = data[:, 0]
    if not np.array_equal(time, data[:, 2]) or np.any(np.diff(time) < 0):
        raise PlotError(f"{Path(path).name}: time does not increase, or its two columns differ")
    return time, data[:, 1], data[:, 3]


# FREQUENCY RESPONSES

def gain_db(gain):
    return 20 * np.log10(np.abs(gain))


def phase_deg(gain):
    return np.degrees(np.unwrap(np.angle(gain)))


def lowest_margin(margins):
    heater = min(margins, key=lambda load: (margins[load], load))
    return heater, margins[heater]


def read_rejection(path):
    # mag() makes both vectors real, so wrdata writes frequency, htr_gain, frequency, gate_gain
    name = Path(path).name
    data = read_columns(Path(path), 4)
    frequency = data[:, 0]
    if not np.array_equal(frequency, data[:, 2]):
        raise PlotError(f"{name}: the two frequency columns differ")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{name}: frequency is not positive and increasing")
    if np.any(data[:, 1] <= 0) or np.any(data[:, 3] <= 0):
        raise PlotError(f"{name}: a gain is not positive")
    return frequency, data[:, 1], data[:, 3]


def rejection_db(htr_gain):
    return -20 * np.log10(htr_gain)


def rejection_at(frequency, rejection, target=PSRR_FREQUENCY_HZ):
    if not frequency[0] <= target <= frequency[-1]:
        raise PlotError(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(target), np.log(frequency), rejection))


# SPREAD OVER SEEDS

def read_trim(path):
    untrimmed = spread.read_samples(path, "untrimmed")
    trimmed = spread.read_samples(path, "trimmed")
    if sorted(untrimmed) != sorted(trimmed):
        raise PlotError(f"{Path(path).name}: the untrimmed and trimmed rows hold different seeds")
    seeds = sorted(untrimmed)
    return (np.array(seeds), np.array([untrimmed[seed] for seed in seeds]),
            np.array([trimmed[seed] for seed in seeds]))


def worst_untrimmed(seeds, errors, window):
    index = min(range(len(seeds)), key=lambda i: (spread.margin(errors[i], window), seeds[i]))
    return int(seeds[index]), float(errors[index])


def worst_trimmed(seeds, errors):
    index = max(range(len(seeds)), key=lambda i: (errors[i], -seeds[i]))
    return int(seeds[index]), float(errors[index])


# DRAWING
# matplotlib is imported here alone, so that CI tests the rest without it.

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6.5, "lines.linewidth": 1.1,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, target):
    figure.tight_layout(pad=0.4)
    figure.savefig(target, dpi=DPI, metadata={"Comment": f"Generated by {GENERATOR}"})
    plt.close(figure)


def view(low, high, *values):
    # The axis shows the chosen span, widened to hold every point, so that no point is drawn off the plot.
    data = np.concatenate([np.ravel(value) for value in values])
    least, greatest = min(low, float(data.min())), max(high, float(data.max()))
    pad = 0.05 * (greatest - least)
    return least - pad * (least < low), greatest + pad * (greatest > high)


def corner_handles(plt, labels):
    return [plt.Line2D([], [], color=COLOURS[corner], label=label) for corner, label in labels.items()]


def draw_load(data, limits, target):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    percent = limit(limits, "flatness", "max")
    axes.axvspan(0.5, 1.5, color="0.9", zorder=0, label="0.5 to 1.5 kOhm")
    for corner, (loads, powers) in data.items():
        colour = COLOURS[corner]
        axes.plot(loads / 1e3, powers, "o-", color=colour, markersize=3,
                  label=f"{corner}, within {load_error_pct(loads, powers):.2f}% of 1 kOhm value")
        low, high = power_window(loads, powers, percent)
        axes.hlines([low, high], 0.5, 1.5, colors=colour, linestyles="--", linewidth=0.8)
    axes.plot([], [], "k--", linewidth=0.8, label=f"flatness limit, ±{percent:g}% of 1 kOhm value")
    axes.set_xlabel("Heater resistance (kOhm)")
    axes.set_ylabel("Heater power (mW)")
    axes.set_title("Power against heater resistance, trim code 32")
    axes.legend(loc="upper right", ncol=2)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.35 * (high - low))
    save(plt, figure, target)


def draw_sweeps(data, limits, target):
    plt = pyplot()
    figure, (supply_axes, temperature_axes) = plt.subplots(1, 2, figsize=SIZE_IN)
    band = curves.HEADROOM_BAND * 100
    lowest_supply = limit(limits, "headroom", "max")
    drift = limit(limits, "drift", "max")

    supply_changes, temperature_changes = [], []
    for corner in CORNERS:
        supply, powers = data[corner, "supply"]
        supply_changes.append(change_pct(supply, powers, HEADROOM_REFERENCE_V))
        supply_axes.plot(supply, supply_changes[-1], color=COLOURS[corner], label=corner)
        temperature, powers = data[corner, "temperature"]
        temperature_changes.append(change_pct(temperature, powers, DRIFT_REFERENCE_C))
        temperature_axes.plot(temperature, temperature_changes[-1], color=COLOURS[corner], label=corner)

    supply_axes.axhline(band, color="k", linestyle="--", linewidth=0.8)
    supply_axes.axhline(-band, color="k", linestyle="--", linewidth=0.8, label=f"headroom band, ±{band:g}%")
    supply_axes.axvline(lowest_supply, color="0.4", linestyle=":", linewidth=0.8,
                        label=f"headroom limit, {lowest_supply:g} V")
    supply_axes.set_ylim(*view(-2 * band, 2 * band, *supply_changes))
    supply_axes.set_xlabel("Supply (V)")
    supply_axes.set_ylabel(f"Power change from {HEADROOM_REFERENCE_V:g} V (%)")
    supply_axes.set_title("Against supply")
    supply_axes.legend(loc="lower right")

    temperature_axes.axhline(drift, color="k", linestyle="--", linewidth=0.8)
    temperature_axes.axhline(-drift, color="k", linestyle="--", linewidth=0.8, label=f"drift limit, ±{drift:g}%")
    temperature_axes.set_ylim(*view(-1.5 * drift, 1.5 * drift, *temperature_changes))
    temperature_axes.set_xlabel("Temperature (C)")
    temperature_axes.set_ylabel(f"Power change from {DRIFT_REFERENCE_C:g} C (%)")
    temperature_axes.set_title("Against temperature")
    temperature_axes.legend(loc="lower right")

    figure.suptitle("Verilog-A model, 1 kOhm, trimmed at 27 C", fontsize=8)
    save(plt, figure, target)


def draw_step(data, limits, target):
    plt = pyplot()
    figure, edge_axes = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    settling = limit(limits, "load_step", "max")
    names = ("0.707 to 1.299 kOhm", "1.299 to 0.707 kOhm")
    labels = {}
    for corner, (time, power) in data.items():
        rise, fall, worst = settling_us(time, power)
        labels[corner] = f"{corner}, settles in {worst:.2f} us"
        for axes, edge in zip(edge_axes, STEP_EDGES_S):
            view = (time >= edge + STEP_VIEW_S[0]) & (time <= edge + STEP_VIEW_S[1])
            axes.plot((time[view] - edge) * 1e6, power[view] * 1e3, color=COLOURS[corner])
    for axes, name in zip(edge_axes, names):
        axes.axvspan(0, settling, color="0.9", zorder=0)
        axes.set_xlim(STEP_VIEW_S[0] * 1e6, STEP_VIEW_S[1] * 1e6)
        axes.set_xlabel("Time from the step (us)")
        axes.set_title(f"Heater {name}")
    edge_axes[0].set_ylabel("Heater power (mW)")
    handles = corner_handles(plt, labels)
    handles.append(plt.Rectangle((0, 0), 1, 1, color="0.9", label=f"settling limit, {settling:g} us to 1%"))
    edge_axes[1].legend(handles=handles, loc="upper right")
    save(plt, figure, target)


def draw_startup(data, limits, target):
    plt = pyplot()
    figure, (supply_axes, power_axes) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True,
                                                     gridspec_kw={"height_ratios": [1, 2]})
    low, high = limit(limits, "startup", "min"), limit(limits, "startup", "max")
    styles = dict(zip(STARTUP_SUPPLIES, ("-", "--")))
    for (corner, supply), (time, vdd, power) in data.items():
        supply_axes.plot(time * 1e6, vdd, color="0.4", linestyle=styles[supply])
        power_axes.plot(time * 1e6, power * 1e3, color=COLOURS[corner], linestyle=styles[supply])
    power_axes.axhline(low, color="k", linestyle=":", linewidth=0.8)
    power_axes.axhline(high, color="k", linestyle=":", linewidth=0.8)
    supply_axes.set_ylabel("VDD (V)")
    supply_axes.set_title("Start-up from a 10 us supply ramp, 1 kOhm")
    power_axes.set_ylabel("Heater power (mW)")
    power_axes.set_xlabel("Time (us)")
    handles = corner_handles(plt, {corner: corner for corner in CORNERS})
    handles += [plt.Line2D([], [], color="k", linestyle=style, label=f"to {supply:g} V")
                for supply, style in styles.items()]
    handles.append(plt.Line2D([], [], color="k", linestyle=":", linewidth=0.8,
                              label=f"startup limits, {low:g} to {high:g} mW"))
    power_axes.legend(handles=handles, loc="upper left", ncol=2)
    power_axes.set_ylim(*view(0, 1.6, *(power * 1e3 for _, _, power in data.values())))
    save(plt, figure, target)


def draw_loop(data, limits, target):
    plt = pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    least = limit(limits, "phase_margin", "min")
    styles = dict(zip(LOOP_HEATERS, (":", "-", "--")))
    margins = {corner: {} for corner in CORNERS}
    for (corner, heater), (frequency, gain) in data.items():
        margins[corner][heater] = margin.phase_margin(frequency, gain)[1]
        gain_axes.semilogx(frequency, gain_db(gain), color=COLOURS[corner], linestyle=styles[heater])
        phase_axes.semilogx(frequency, phase_deg(gain), color=COLOURS[corner], linestyle=styles[heater])
    gain_axes.axhline(0, color="k", linewidth=0.8)
    # Gain below -60 dB and phase below -300 degrees lie far past the crossover, and are cut off.
    gain_axes.set_ylim(-60, view(-60, 80, *(gain_db(gain) for _, gain in data.values()))[1])
    phase_axes.set_ylim(-300, view(-300, 30, *(phase_deg(gain) for _, gain in data.values()))[1])
    phase_axes.set_yticks(range(-270, 1, 90))
    phase_axes.axhline(least - 180, color="k", linestyle="--", linewidth=0.8)
    gain_axes.set_ylabel("Loop gain (dB)")
    gain_axes.set_title("Power loop gain, broken at GATE")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    labels = {corner: f"{corner}, least margin {lowest_margin(margins[corner])[1]:.1f} deg" for corner in CORNERS}
    handles = corner_handles(plt, labels)
    handles += [plt.Line2D([], [], color="k", linestyle=style, label=f"{heater / 1e3:g} kOhm")
                for heater, style in styles.items()]
    gain_axes.legend(handles=handles, loc="upper right", ncol=2)
    phase_axes.legend(handles=[plt.Line2D([], [], color="k", linestyle="--", linewidth=0.8,
                                          label=f"phase margin limit, {least:g} deg")], loc="lower left")
    save(plt, figure, target)


def draw_rejection(data, limits, target):
    plt = pyplot()
    figure, (rejection_axes, gate_axes) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True,
                                                       gridspec_kw={"height_ratios": [2, 1]})
    least = limit(limits, "psrr", "min")
    for corner, (frequency, htr_gain, gate_gain) in data.items():
        rejection = rejection_db(htr_gain)
        at = rejection_at(frequency, rejection)
        rejection_axes.semilogx(frequency, rejection, color=COLOURS[corner],
                                label=f"{corner}, {at:.1f} dB at {PSRR_FREQUENCY_HZ / 1e3:g} kHz")
        gate_axes.semilogx(frequency, gate_gain, color=COLOURS[corner])
    rejection_axes.plot([PSRR_FREQUENCY_HZ], [least], "kv", markersize=5,
                        label=f"psrr limit, {least:g} dB at {PSRR_FREQUENCY_HZ / 1e3:g} kHz")
    rejection_axes.set_ylim(*view(0, 70, *(rejection_db(htr_gain) for _, htr_gain, _ in data.values())))
    rejection_axes.set_ylabel("Rejection to HTR (dB)")
    rejection_axes.set_title("Supply rejection, 1 kOhm")
    rejection_axes.legend(loc="lower left")
    gate_axes.set_ylabel("GATE / VDD")
    gate_axes.set_xlabel("Frequency (Hz)")
    save(plt, figure, target)


def draw_trim(data, limits, target):
    plt = pyplot()
    seeds, untrimmed, trimmed = data
    window = limit(limits, "untrimmed", "min"), limit(limits, "untrimmed", "max")
    most = limit(limits, "trimmed", "max")
    figure, (untrimmed_axes, trimmed_axes) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)

    seed, value = worst_untrimmed(seeds, untrimmed, window)
    untrimmed_axes.plot(seeds, untrimmed, "o", color=COLOURS["tt"], markersize=3.5,
                        label=f"code 32, worst seed {seed} at {value:+.2f}%")
    for edge in window:
        untrimmed_axes.axhline(edge, color="k", linestyle="--", linewidth=0.8)
    untrimmed_axes.plot([], [], "k--", linewidth=0.8, label=f"untrimmed limits, {window[0]:g} to +{window[1]:g}%")
    untrimmed_axes.set_ylim(*view(1.3 * window[0], 2.1 * window[1], untrimmed))
    untrimmed_axes.set_ylabel("Error before trim (%)")
    untrimmed_axes.set_title(f"Power at 1 kOhm against 1 mW, {len(seeds)} mismatch seeds, tt")
    untrimmed_axes.legend(loc="upper left", ncol=2)

    seed, value = worst_trimmed(seeds, trimmed)
    trimmed_axes.plot(seeds, trimmed, "s", color=COLOURS["fast"], markersize=3.5,
                      label=f"trimmed code, worst seed {seed} at {value:.2f}%")
    trimmed_axes.axhline(most, color="k", linestyle="--", linewidth=0.8, label=f"trimmed limit, {most:g}%")
    trimmed_axes.set_ylim(*view(0, 1.9 * most, trimmed))
    trimmed_axes.set_ylabel("|Error| after trim (%)")
    trimmed_axes.set_xlabel("Mismatch seed")
    trimmed_axes.set_xticks(seeds[::max(1, len(seeds) // 10)])
    trimmed_axes.legend(loc="upper left", ncol=2)
    save(plt, figure, target)


# PLOTS
# Each plot reads its runs, draws its PNG and returns its row of plots.md.

def plot_load(runs, sweeps, limits, target):
    folders = {corner: run_folder(runs / "benches", "loadcurve", corner) for corner in CORNERS}
    data = {corner: load_powers(read_text(folder / "run.log")) for corner, folder in folders.items()}
    draw_load(data, limits, target)
    return read_commit(runs), "loadcurve", CORNERS, netlist_of_runs(folders.values())


def plot_sweeps(runs, sweeps, limits, target):
    data = read_sweeps(sweeps / "sweeps.csv")
    draw_sweeps(data, limits, target)
    return read_commit(sweeps), "model sweeps (make sweeps)", CORNERS, "Verilog-A model"


def plot_step(runs, sweeps, limits, target):
    folders = {corner: run_folder(runs / "benches", "step", corner) for corner in CORNERS}
    data = {corner: read_step(folder / "step_power.txt") for corner, folder in folders.items()}
    draw_step(data, limits, target)
    return read_commit(runs), "step", CORNERS, netlist_of_runs(folders.values())


def plot_startup(runs, sweeps, limits, target):
    folders = {(corner, supply): run_folder(runs / "benches", "function", corner, ("vdd", supply))
               for corner in CORNERS for supply in STARTUP_SUPPLIES}
    data = {key: read_startup(folder / "startup_power.txt") for key, folder in folders.items()}
    draw_startup(data, limits, target)
    supplies = " and ".join(f"{supply:g}" for supply in STARTUP_SUPPLIES)
    return read_commit(runs), f"function at {supplies} V", CORNERS, netlist_of_runs(folders.values())


def plot_loop(runs, sweeps, limits, target):
    folders = {(corner, heater): run_folder(runs / "benches", "loop", corner, ("rheater", heater))
               for corner in CORNERS for heater in LOOP_HEATERS}
    data = {key: margin.read_loop(folder / "loop_gain.txt") for key, folder in folders.items()}
    draw_loop(data, limits, target)
    heaters = ", ".join(f"{heater:g}" for heater in LOOP_HEATERS)
    return read_commit(runs), f"loop at {heaters} Ohm", CORNERS, netlist_of_runs(folders.values())


def plot_rejection(runs, sweeps, limits, target):
    folders = {corner: run_folder(runs / "benches", "psrr", corner) for corner in CORNERS}
    data = {corner: read_rejection(folder / "psrr_response.txt") for corner, folder in folders.items()}
    draw_rejection(data, limits, target)
    return read_commit(runs), "psrr", CORNERS, netlist_of_runs(folders.values())


def plot_trim(runs, sweeps, limits, target):
    data = read_trim(runs / "trim" / "spec" / "values.csv")
    folders = [run_folder(runs / "trim", "trim", "tt", ("sample", seed)) for seed in data[0]]
    draw_trim(data, limits, target)
    return read_commit(runs), f"trim, {len(data[0])} seeds", ("tt",), netlist_of_runs(folders)


PLOTS = {
    "power_load.png": plot_load,
    "power_supply_temperature.png": plot_sweeps,
    "load_step.png": plot_step,
    "startup.png": plot_startup,
    "loop_gain.png": plot_loop,
    "supply_rejection.png": plot_rejection,
    "trim_spread.png": plot_trim,
}


# TABLE

def plots_table(drawn, failed, out):
    lines = ["# Datasheet plots", "",
             f"{GENERATOR} drew these plots into {out}/ from the runs named below.", "",
             "| Plot | Commit | Bench | Corners | Netlist |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {commit} | {bench} | {corners} | {netlist} |"
              for name, commit, bench, corners, netlist in drawn]
    if failed:
        lines += ["", "## Not drawn", "", "| Plot | Reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in failed]
    return "\n".join(lines) + "\n"


# COMMAND

def main(arguments):
    if len(arguments) != 3:
        print("usage: datasheet_plots.py RUN_FOLDER SWEEPS_FOLDER PNG_FOLDER", file=sys.stderr)
        return 2
    runs, sweeps, out = (Path(argument) for argument in arguments)
    if not runs.is_dir():
        print(f"datasheet_plots.py: no run folder {runs}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    drawn, failed = [], []
    try:
        limits = read_limits()
    except ERRORS as error:
        limits, failed = None, [(name, str(error)) for name in PLOTS]

    # A plot left from an earlier run would pass for this one's, so each is removed first.
    for name, plot in PLOTS.items():
        target = out / name
        target.unlink(missing_ok=True)
        if limits is None:
            continue
        try:
            commit, bench, corners, netlist = plot(runs, sweeps, limits, target)
        except ERRORS as error:
            failed.append((name, str(error)))
            continue
        drawn.append((name, commit, bench, ", ".join(corners), netlist))
        print(f"wrote {target}")

    (runs / "plots.md").write_text(plots_table(drawn, failed, out))
    for name, reason in failed:
        print(f"datasheet_plots.py: {name} not drawn: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
