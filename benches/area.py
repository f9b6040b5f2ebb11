#!/usr/bin/env python3
import os
import sys

import numpy as np

from datafile import DataError, locate, read_columns

COLUMNS = ("vctrl_v", "load_ohm", "p_heater", "i_heater", "i_clamp", "i_guard", "i_ctrl",
           "sink_v", "sink_cascode_v", "copy_v", "copy_cascode_v")
MARGINS = ("sink_v", "sink_cascode_v", "copy_v", "copy_cascode_v")

# Regulated states of benches/area.sp: setting, load and the last 5 us before the next step.
SETTINGS_MV = (850, 300)
LOADS = (1000, 500, 1500)
WINDOWS_US = {
    (850, 1000): (40, 45), (850, 500): (55, 60), (850, 1500): (70, 75),
    (300, 1000): (140, 145), (300, 500): (155, 160), (300, 1500): (170, 175),
}
RAMP_US = (85, 110)
SHORT_US = (110.5, 120)
SHORT_OHM = 10
ONSET_FRACTION = 1e-3
TOLERANCE = 0.01


class AreaError(Exception):
    pass


# INPUT

def read_area(path):
    data = read_columns(path, 2 * len(COLUMNS))
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise AreaError(f"{path.name}: time does not increase")
    for index in range(1, len(COLUMNS)):
        if not np.array_equal(time, data[:, 2 * index]):
            raise AreaError(f"{path.name}: the time column of {COLUMNS[index]} differs")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    columns["time"] = time
    return columns


def window(columns, start_us, end_us, setting_mv, load):
    time = columns["time"]
    inside = (time >= start_us * 1e-6) & (time < end_us * 1e-6)
    if np.count_nonzero(inside) < 2:
        raise AreaError(f"fewer than two points from {start_us} to {end_us} us")
    # The deck's timing and this table must agree, so the sources are read back.
    if np.any(np.abs(columns["vctrl_v"][inside] * 1e3 / setting_mv - 1) > TOLERANCE):
        raise AreaError(f"VCTRL is not {setting_mv} mV from {start_us} to {end_us} us")
    if np.any(np.abs(columns["load_ohm"][inside] / load - 1) > TOLERANCE):
        raise AreaError(f"the heater is not {load} Ohm from {start_us} to {end_us} us")
    return inside


# FIGURES

def state_figures(columns):
    states = {}
    for (setting, load), (start, end) in WINDOWS_US.items():
        inside = window(columns, start, end, setting, load)
        control = float(np.mean(np.abs(columns["i_ctrl"][inside])))
        power = float(np.mean(columns["p_heater"][inside]))
        if control <= 0 or power <= 0:
            raise AreaError(f"no power or no Ictrl at {setting} mV and {load} Ohm")
        states[setting, load] = {
            "p_mw": power * 1e3,
            "clamp_pct": float(np.max(np.abs(columns["i_clamp"][inside]))) / control * 100,
            "guard_pct": float(np.max(np.abs(columns["i_guard"][inside]))) / control * 100,
            "margin_mv": min(float(np.min(columns[name][inside])) for name in MARGINS) * 1e3,
        }
    return states


def onset_ma(columns):
    # Heater current at which the clamp's current into SUM first reaches its fraction of Ictrl
    # on the ramp toward a short. A clamp that is already on at the ramp's start gives its start.
    time = columns["time"]
    ramp = (time >= RAMP_US[0] * 1e-6) & (time < RAMP_US[1] * 1e-6)
    if np.count_nonzero(ramp) < 2:
        raise AreaError("fewer than two points on the ramp")
    ratio = np.abs(columns["i_clamp"][ramp]) / np.abs(columns["i_ctrl"][ramp])
    current = columns["i_heater"][ramp]
    acting = np.flatnonzero(ratio >= ONSET_FRACTION)
    if acting.size == 0:
        raise AreaError(f"the clamp stays below {ONSET_FRACTION:g} of Ictrl down to the ramp's end")
    first = acting[0]
    if first == 0:
        return float(current[0]) * 1e3
    return float(current[first - 1]) * 1e3


def short_ma(columns):
    time = columns["time"]
    inside = (time >= SHORT_US[0] * 1e-6) & (time < SHORT_US[1] * 1e-6)
    if np.count_nonzero(inside) < 2:
        raise AreaError("fewer than two points in the short")
    if np.any(np.abs(columns["load_ohm"][inside] / SHORT_OHM - 1) > TOLERANCE):
        raise AreaError(f"the heater is not {SHORT_OHM} Ohm from {SHORT_US[0]} to {SHORT_US[1]} us")
    return float(np.max(columns["i_heater"][inside])) * 1e3


def area(columns):
    states = state_figures(columns)
    figures = {}
    for setting in SETTINGS_MV:
        reference = states[setting, 1000]["p_mw"]
        for load in LOADS:
            figures[f"p_v{setting}_r{load}_mw"] = states[setting, load]["p_mw"]
        figures[f"err_v{setting}_pct"] = max(
            abs(states[setting, load]["p_mw"] / reference - 1) for load in LOADS) * 100
    for name in ("clamp_pct", "guard_pct"):
        figures[name] = max(state[name] for state in states.values())
    figures["sense_margin_mv"] = min(state["margin_mv"] for state in states.values())
    figures["onset_ma"] = onset_ma(columns)
    figures["short_ma"] = short_ma(columns)
    return figures


# COMMAND

def main(arguments, environment):
    if len(arguments) != 1:
        print("usage: area.py FILE", file=sys.stderr)
        return 2
    try:
        figures = area(read_area(locate(arguments[0], environment)))
    except (AreaError, DataError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
