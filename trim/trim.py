#!/usr/bin/env python3
import math
import numbers
import os
import re
import string
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "trim_point.sp"

TARGET_MW = 1.0
BITS = 6
MIDDLE_CODE = 32
LAST_CODE = (1 << BITS) - 1
TRIM_TEMP = 27.0
RUN_TIMEOUT_S = 1800


class TrimError(Exception):
    pass


# SEARCH

def checked_power(value, code):
    if value is None:
        raise TrimError(f"no power measured at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"power at code {code} is not a number: {value!r}")
    power = float(value)
    if not math.isfinite(power) or power <= 0:
        raise TrimError(f"power at code {code} is not a positive number: {power!r}")
    return power


class Measurements:
    def __init__(self, measure):
        self.measure = measure
        self.powers = {}

    def __call__(self, code):
        if code not in self.powers:
            self.powers[code] = checked_power(self.measure(code), code)
        return self.powers[code]


@dataclass
class TrimResult:
    code: int
    power_mw: float
    untrimmed_mw: float
    search_code: int
    powers: dict = field(default_factory=dict)


def deviation_pct(power, target=TARGET_MW):
    return (power / target - 1.0) * 100.0


def trim(measure, target=TARGET_MW):
    if isinstance(target, bool) or not isinstance(target, numbers.Real) \
            or not math.isfinite(target) or target <= 0:
        raise TrimError(f"target is not a positive number: {target!r}")

    powers = Measurements(measure)
    untrimmed = powers(MIDDLE_CODE)

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if powers(trial) <= target:
            code = trial

    # The search stops below the target and can leave a whole step, so the
    # closer of the two neighbours may win. Ties keep the search's code.
    candidates = [code] + [c for c in (code - 1, code + 1) if 0 <= c <= LAST_CODE]
    best = min(candidates, key=lambda c: abs(powers(c) - target))

    return TrimResult(best, powers(best), untrimmed, code, dict(powers.powers))


# NGSPICE MEASUREMENT

def format_temperature(temperature):
    return f"{temperature:g}"


def parse_power(text, temperature):
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise TrimError(f"ngspice reported an error: {errors[0].strip()}")

    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not temperatures:
        raise TrimError("ngspice printed no analysis temperature")
    for value in temperatures:
        if abs(float(value) - temperature) > 1e-6:
            raise TrimError(f"analysis ran at {value} C instead of {format_temperature(temperature)} C")

    matches = re.findall(r"^\s*p_mw\s*=\s*(\S+)\s*$", text, re.M)
    if len(matches) != 1:
        raise TrimError(f"expected one line 'p_mw = number', found {len(matches)}")
    try:
        return float(matches[0])
    except ValueError:
        raise TrimError(f"p_mw is not a number: {matches[0]!r}") from None


class NgspiceMeasure:
    def __init__(self, environment, temperature):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not environment.get(name)]
        if missing:
            raise TrimError("not set: " + " ".join(missing))
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.temperature = float(temperature)
        try:
            self.template = string.Template(TEMPLATE.read_text())
        except OSError as error:
            raise TrimError(f"cannot read the template: {error}") from None

    def deck(self, code):
        if not 0 <= code <= LAST_CODE:
            raise TrimError(f"code {code} is outside 0 to {LAST_CODE}")
        pins = {f"T{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(BITS)}
        try:
            return self.template.substitute(
                SIGNOFF_HEADER=self.header,
                SIGNOFF_NETLIST=self.netlist,
                ROOT=str(ROOT),
                TEMP=format_temperature(self.temperature),
                **pins,
            )
        except (KeyError, ValueError) as error:
            raise TrimError(f"the template has a placeholder that is not known: {error}") from None

    def __call__(self, code):
        name = f"trim_point_{format_temperature(self.temperature)}c_code{code:02d}"
        deck = self.directory / f"{name}.sp"
        log = self.directory / f"{name}.log"
        deck.write_text(self.deck(code))

        try:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True, timeout=RUN_TIMEOUT_S)
        except FileNotFoundError:
            raise TrimError("ngspice not found") from None
        except subprocess.TimeoutExpired:
            raise TrimError(f"{deck.name} ran out of time after {RUN_TIMEOUT_S} s") from None
        log.write_text(run.stdout)
        if run.returncode != 0:
            raise TrimError(f"ngspice failed on {deck.name} with exit code {run.returncode}, see {log.name}")

        power = parse_power(run.stdout, self.temperature)
        print(f"code {code} at {format_temperature(self.temperature)} C: {power:.6g} mW", file=sys.stderr)
        return power


# COMMANDS

def run_trim(environment):
    result = trim(NgspiceMeasure(environment, TRIM_TEMP))
    print(f"untrimmed_pct = {deviation_pct(result.untrimmed_mw):.6g}")
    print(f"code = {result.code}")
    print(f"err_pct = {abs(deviation_pct(result.power_mw)):.6g}")


def run_drift(environment):
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise TrimError("SIGNOFF_TEMP is not set to a number") from None

    result = trim(NgspiceMeasure(environment, TRIM_TEMP))
    if temperature == TRIM_TEMP:
        power = result.power_mw
    else:
        power = checked_power(NgspiceMeasure(environment, temperature)(result.code), result.code)

    print(f"code = {result.code}")
    print(f"p27_mw = {result.power_mw:.6g}")
    print(f"p_mw = {power:.6g}")
    print(f"drift_pct = {abs(power / result.power_mw - 1.0) * 100.0:.6g}")


COMMANDS = {"trim": run_trim, "drift": run_drift}


def main(arguments, environment):
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        print("usage: trim.py trim|drift", file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](environment)
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
