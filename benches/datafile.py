from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def locate(name, environment):
    path = Path(name)
    if path.is_absolute():
        return path
    if not environment.get("SIGNOFF_DIR"):
        raise DataError("SIGNOFF_DIR is not set")
    return Path(environment["SIGNOFF_DIR"]) / path


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def read_columns(path, columns):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise DataError(f"{path.name} line {number}: {len(fields)} columns instead of {columns}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise DataError(f"{path.name} line {number}: not a number") from None

    if not rows:
        raise DataError(f"{path.name} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path.name} holds a value that is not finite")
    return data
