#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

from curves import CurveError, read_figures
from datafile import DataError, locate, read_columns, read_text

MIN_POINTS = 3
OPERATING_POWER = re.compile(r"^\s*(\w+_op_mw)\s*=", re.M)


class MarginError(Exception):
    pass


# INPUT

def read_loop(path):
    # wrdata writes one complex vector as frequency, real and imaginary part
    data = read_columns(path, 3)
    if len(data) < MIN_POINTS:
        raise MarginError(f"{path.name} holds {len(data)} points, fewer than {MIN_POINTS}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MarginError(f"{path.name}: frequency is not positive and increasing")
    gain = data[:, 1] + 1j * data[:, 2]
    if np.any(gain == 0):
        raise MarginError(f"{path.name}: the loop gain is zero at some frequency")
    return frequency, gain


def parse_argument(argument):
    name, separator, file_name = argument.partition("=")
    if not separator:
        file_name = argument
        name = Path(argument).stem
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise MarginError(f"{name!r} is not a usable name, give NAME=FILE")
    return name, file_name


def parse_window(argument):
    low, separator, high = argument.partition(":")
    try:
        window = float(low), float(high)
    except ValueError:
        window = None
    if not separator or window is None or not 0 < window[0] < window[1]:
        raise MarginError(f"{argument!r} is not a power window LOW:HIGH in mW")
    return window


# OPERATING POINT

def check_operating_power(text, window):
    # An AC run about a wrong state (the driver latched on or off) still gives a margin,
    # so every operating-point power that the deck prints must lie in the window.
    names = sorted(set(OPERATING_POWER.findall(text)))
    if not names:
        raise MarginError("the log prints no operating-point power NAME_op_mw")
    low, high = window
    for name, value in read_figures(text, names).items():
        if not low <= value <= high:
            raise MarginError(f"{name} = {value:g} mW lies outside {low:g} to {high:g} mW, "
                              "so the loop was linearised about a wrong state")


# MARGIN

def phase_margin(frequency, gain):
    # A deck with the wrong sign shows the loop gain's phase turned by 180
    # degrees at the lowest frequency. Between -135 and +45 degrees it can
    # still sit beyond a dominant pole that lies below the sweep.
    start = np.degrees(np.angle(gain[0]))
    if not -135 < start <= 45:
        raise MarginError(f"the loop gain starts at {start:.0f} degrees, not near 0")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(np.abs(gain))
    position = np.log(frequency)

    crossings = []
    for i in range(len(level) - 1):
        if level[i] == 0:
            crossings.append((position[i], phase[i]))
        elif level[i] * level[i + 1] < 0:
            share = level[i] / (level[i] - level[i + 1])
            crossings.append((position[i] + share * (position[i + 1] - position[i]),
                              phase[i] + share * (phase[i + 1] - phase[i])))
    if level[-1] == 0:
        crossings.append((position[-1], phase[-1]))
    if not crossings:
        raise MarginError("the loop gain does not cross unity")

    # worst crossing gives both figures
    worst_position, worst_phase = min(crossings, key=lambda crossing: crossing[1])
    return float(np.exp(worst_position)), float(180.0 + worst_phase)


# COMMAND

def main(arguments, environment):
    arguments = list(arguments)
    window = None
    if len(arguments) >= 2 and arguments[0] == "--window":
        window = arguments[1]
        arguments = arguments[2:]
    if not arguments:
        print("usage: margin.py [--window LOW:HIGH] [NAME=]FILE ...", file=sys.stderr)
        return 2

    results = {}
    try:
        if window is not None:
            check_operating_power(read_text(locate("run.log", environment)), parse_window(window))
        for argument in arguments:
            name, file_name = parse_argument(argument)
            if name in results:
                raise MarginError(f"name {name} is given twice")
            path = locate(file_name, environment)
            frequency, gain = read_loop(path)
            try:
                results[name] = phase_margin(frequency, gain)
            except MarginError as error:
                raise MarginError(f"{path.name}: {error}") from None
    except (MarginError, CurveError, DataError) as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1

    for name, (unity, margin) in results.items():
        print(f"ugf_{name}_mhz = {unity / 1e6:.6g}")
        print(f"pm_{name}_deg = {margin:.6g}")
    worst = min(margin for unity, margin in results.values())
    print(f"pm_min_deg = {worst:.6g}")
    if len(results) == 1:
        print(f"pm_deg = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
