#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

from datafile import DataError, locate, read_columns

BAND = 0.01
FINAL_SHARE = 0.1
MIN_FINAL_POINTS = 5
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SettleError(Exception):
    pass


# INPUT

def parse_time(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)s?", text.strip(), re.I)
    if not match:
        raise SettleError(f"not a time: {text!r}")
    return float(match[1]) * SCALES[match[2].lower()]


# SETTLING

def mean_over(time, value):
    span = time[-1] - time[0]
    if span <= 0:
        raise SettleError("the final window has no duration")
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / span)


def settling_time(time, value, start, end):
    # The sample at the next step already belongs to the next segment.
    inside = (time >= start) & ((time < end) | (end == time[-1]))
    segment_time = time[inside]
    segment_value = value[inside]

    window_start = end - FINAL_SHARE * (end - start)
    window = segment_time >= window_start
    if np.count_nonzero(window) < MIN_FINAL_POINTS:
        raise SettleError(f"the segment from {start:g} s has fewer than {MIN_FINAL_POINTS} points in its last 10%")
    final = mean_over(segment_time[window], segment_value[window])
    if final == 0:
        raise SettleError(f"the segment from {start:g} s ends at zero")

    # A slow tail biases the final value itself, so the two halves of the
    # last 10% must agree within a quarter of the band.
    middle = (window_start + end) / 2
    first = segment_time[window] <= middle
    if np.count_nonzero(first) < 2 or np.count_nonzero(~first) < 2:
        raise SettleError(f"the segment from {start:g} s has too few points in its last 10%")
    halves = [mean_over(segment_time[window][part], segment_value[window][part]) for part in (first, ~first)]
    if abs(halves[1] - halves[0]) > BAND * abs(final) / 4:
        raise SettleError(f"the segment from {start:g} s still drifts in its last 10%")

    excess = np.abs(segment_value - final) - BAND * abs(final)
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last + 1 >= segment_time.size:
        raise SettleError(f"the segment from {start:g} s never settles")
    before, after = excess[last], excess[last + 1]
    settled = segment_time[last] + (segment_time[last + 1] - segment_time[last]) * before / (before - after)
    if settled >= window_start:
        raise SettleError(f"the segment from {start:g} s settles only in its last 10%")
    return float(settled - start)


def settle(time, value, rise, fall):
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise SettleError("time does not increase")
    if not time[0] <= rise < fall < time[-1]:
        raise SettleError(f"steps at {rise:g} and {fall:g} s do not lie in order inside {time[0]:g} to {time[-1]:g} s")

    # A run that stopped early can look settled, so the last segment must be
    # at least as long as the one after the first step.
    if time[-1] - fall < (fall - rise) * (1 - 1e-6):
        raise SettleError(f"the data end at {time[-1]:g} s, before the last segment is as long as the first")

    return settling_time(time, value, rise, fall), settling_time(time, value, fall, time[-1])


# COMMAND

def main(arguments, environment):
    if len(arguments) != 3:
        print("usage: settle.py FILE RISE_TIME FALL_TIME", file=sys.stderr)
        return 2
    try:
        data = read_columns(locate(arguments[0], environment), 2)
        rise, fall = settle(data[:, 0], data[:, 1], parse_time(arguments[1]), parse_time(arguments[2]))
    except (SettleError, DataError) as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1

    print(f"settle_rise_us = {rise * 1e6:.6g}")
    print(f"settle_fall_us = {fall * 1e6:.6g}")
    print(f"settle_us = {max(rise, fall) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
