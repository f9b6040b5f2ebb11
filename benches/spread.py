#!/usr/bin/env python3
import csv
import math
import os
import re
import sys
from pathlib import Path

ROW = "untrimmed"
REACH = (-13.0, 17.6)
TARGET = (-9.0, 13.6)
MIN_SAMPLES = 3


class SpreadError(Exception):
    pass


# INPUT

def read_samples(path, row=ROW):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from None

    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise SpreadError(f"{path} has no row, where and value columns")

    samples = {}
    for number, record in enumerate(reader, 2):
        if record["row"] != row:
            continue
        match = re.fullmatch(r"\S+ sample (\d+)", record["where"] or "")
        if not match:
            raise SpreadError(f"{path} line {number}: {record['where']!r} names no sample")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise SpreadError(f"{path} line {number}: {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path} line {number}: the value is not finite")
        sample = int(match[1])
        if sample in samples:
            raise SpreadError(f"{path}: sample {sample} appears twice")
        samples[sample] = value

    if len(samples) < MIN_SAMPLES:
        raise SpreadError(f"{path} holds {len(samples)} samples of {row}, fewer than {MIN_SAMPLES}")
    return samples


# FIGURES

def margin(value, window):
    low, high = window
    return min(value - low, high - value)


def summary(samples):
    values = list(samples.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = min(samples, key=lambda sample: (margin(samples[sample], REACH), sample))
    return {
        "samples": len(values),
        "mean_pct": mean,
        "sigma_pct": sigma,
        "least_pct": min(values),
        "greatest_pct": max(values),
        "worst_sample": worst,
        "worst_pct": samples[worst],
        "outside_reach": sum(margin(value, REACH) < 0 for value in values),
        "outside_target": sum(margin(value, TARGET) < 0 for value in values),
    }


# COMMAND

def main(arguments, environment):
    if len(arguments) != 1:
        print("usage: spread.py VALUES_CSV", file=sys.stderr)
        return 2
    try:
        figures = summary(read_samples(arguments[0]))
    except SpreadError as error:
        print(f"spread.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
