#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

from datafile import DataError, locate, read_columns, read_text

FLAT_LOADS = (500, 707, 1000, 1299, 1500)
WIDE_LOADS = (400, 500, 707, 1000, 1299, 1500, 2200)
SETPOINTS_MV = (300, 424, 600, 849)
HEADROOM_BAND = 0.01
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class CurveError(Exception):
    pass


# INPUT

def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CurveError(f"{name} is printed {len(found)} times instead of once")
        if not re.fullmatch(NUMBER, found[0]):
            raise CurveError(f"{name} is not a number: {found[0]!r}")
        value = float(found[0])
        if not np.isfinite(value) or value <= 0:
            raise CurveError(f"{name} is not a positive number: {value!r}")
        figures[name] = value
    return figures


# FIGURES

def load_error_pct(powers, loads):
    reference = powers[1000]
    return max(abs(powers[load] / reference - 1) for load in loads) * 100


def flatness(text):
    names = {load: f"p_r{load}_mw" for load in WIDE_LOADS}
    figures = read_figures(text, names.values())
    powers = {load: figures[name] for load, name in names.items()}
    return {"err_pct": load_error_pct(powers, FLAT_LOADS), "wide_err_pct": load_error_pct(powers, WIDE_LOADS)}


def setpoint(text):
    names = {mv: f"p_v{mv}_mw" for mv in SETPOINTS_MV}
    figures = read_figures(text, names.values())
    reference = figures[names[600]]
    errors = [abs(figures[names[mv]] / (reference * (mv / 600) ** 2) - 1) for mv in SETPOINTS_MV]
    return {"err_pct": max(errors) * 100}


def headroom(data, start):
    # Columns: time, supply, time, power, as wrdata writes two vectors.
    time, supply, power = data[:, 0], data[:, 1], data[:, 3]
    if len(time) < 2 or np.any(np.diff(time) <= 0) or not np.array_equal(time, data[:, 2]):
        raise CurveError("time does not increase, or the two time columns differ")
    if not time[0] < start < time[-1]:
        raise CurveError(f"the sweep start {start:g} s lies outside the data")

    hold = time < start
    hold &= time >= time[hold][-1] - 2e-6
    if np.count_nonzero(hold) < 2:
        raise CurveError("fewer than two points before the sweep")
    reference = float(np.mean(power[hold]))
    if reference <= 0:
        raise CurveError("the power before the sweep is not positive")

    sweep = time >= start
    sweep_supply, sweep_power = supply[sweep], power[sweep]
    if np.any(np.diff(sweep_supply) > 0):
        raise CurveError("the supply rises during the sweep")
    outside = np.flatnonzero(np.abs(sweep_power / reference - 1) > HEADROOM_BAND)
    if outside.size == 0:
        raise CurveError(f"power stays within the band down to {sweep_supply[-1]:.3f} V, so the sweep ends too high")
    first = outside[0]
    if first == 0:
        return float(sweep_supply[0])
    return float(sweep_supply[first - 1])


# COMMAND

def main(arguments, environment):
    usage = "usage: curves.py flatness LOG | setpoint LOG | headroom FILE SWEEP_START_S"
    try:
        if len(arguments) == 2 and arguments[0] in ("flatness", "setpoint"):
            text = read_text(locate(arguments[1], environment))
            figures = flatness(text) if arguments[0] == "flatness" else setpoint(text)
        elif len(arguments) == 3 and arguments[0] == "headroom":
            path = locate(arguments[1], environment)
            try:
                start = float(arguments[2])
            except ValueError:
                raise CurveError(f"not a time: {arguments[2]!r}") from None
            figures = {"vmin_v": headroom(read_columns(path, 4), start)}
        else:
            print(usage, file=sys.stderr)
            return 2
    except (CurveError, DataError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
