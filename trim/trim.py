#!/usr/bin/env python3
import importlib.util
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
LOAD_DECK = ROOT / "benches" / "flatness.sp"
AREA_DECK = ROOT / "benches" / "area.sp"
CURVES = ROOT / "benches" / "curves.py"
AREA = ROOT / "benches" / "area.py"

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


def check_run(text, temperature):
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise TrimError(f"ngspice reported an error: {errors[0].strip()}")

    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not temperatures:
        raise TrimError("ngspice printed no analysis temperature")
    for value in temperatures:
        if abs(float(value) - temperature) > 1e-6:
            raise TrimError(f"analysis ran at {value} C instead of {format_temperature(temperature)} C")


def parse_power(text, temperature):
    check_run(text, temperature)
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
        output = run_ngspice(self.directory, name, self.deck(code))
        power = parse_power(output, self.temperature)
        print(f"code {code} at {format_temperature(self.temperature)} C: {power:.6g} mW", file=sys.stderr)
        return power


def run_ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)

    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise TrimError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"{deck.name} ran out of time after {RUN_TIMEOUT_S} s") from None
    log.write_text(run.stdout)
    if run.returncode != 0:
        raise TrimError(f"ngspice failed on {deck.name} with exit code {run.returncode}, see {log.name}")
    return run.stdout


# LOAD SWEEP AT THE TRIMMED CODE

def coded_load_lines(text, code):
    # The flatness deck's trim pins, each tied to the supply or to ground for the code.
    if not 0 <= code <= LAST_CODE:
        raise TrimError(f"code {code} is outside 0 to {LAST_CODE}")
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        match = re.fullmatch(r"rt(\d) t\1 (?:0|supply) 10k", line.strip())
        if match:
            bit = int(match[1])
            found.append(bit)
            lines[index] = f"rt{bit} t{bit} {'supply' if code >> bit & 1 else '0'} 10k"
    if sorted(found) != list(range(BITS)):
        raise TrimError(f"the load deck sets trim pins {sorted(found)} instead of 0 to {BITS - 1} once each")
    return lines


def trimmed_load_deck(text, code, header, netlist, temperature):
    # The load sweep reuses the plain flatness deck. Its trim pins are set to the code, and the
    # sign-off header, netlist and temperature go where it includes the top level.
    lines = coded_load_lines(text, code)

    top = ".include cells/answatt.spice"
    if lines.count(top) != 1:
        raise TrimError(f"the load deck includes the top level {lines.count(top)} times instead of once")
    lines[lines.index(top)] = "\n".join([f".include {header}", f".include {netlist}",
                                         f".include {ROOT / 'cells' / 'answatt.spice'}",
                                         f".temp {format_temperature(temperature)}"])
    return "\n".join(lines) + "\n"


def load_script(name, path):
    # the bench scripts import their neighbour datafile.py, as they do when run as scripts
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def run_trimmed_deck(environment, path, name):
    # Trims at 27 C, then runs the plain deck at the corner's temperature with the trimmed code.
    temperature = corner_temperature(environment)
    measure = NgspiceMeasure(environment, TRIM_TEMP)
    result = trim(measure)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path.name}: {error}") from None
    deck = trimmed_load_deck(text, result.code, measure.header, measure.netlist, temperature)
    output = run_ngspice(measure.directory, f"{name}_code{result.code:02d}", deck)
    check_run(output, temperature)
    return result, output, measure.directory


# COMMANDS

def run_trim(environment):
    result = trim(NgspiceMeasure(environment, TRIM_TEMP))
    print(f"untrimmed_pct = {deviation_pct(result.untrimmed_mw):.6g}")
    print(f"code = {result.code}")
    print(f"err_pct = {abs(deviation_pct(result.power_mw)):.6g}")


def corner_temperature(environment):
    try:
        return float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise TrimError("SIGNOFF_TEMP is not set to a number") from None


def run_drift(environment):
    temperature = corner_temperature(environment)

    result = trim(NgspiceMeasure(environment, TRIM_TEMP))
    if temperature == TRIM_TEMP:
        power = result.power_mw
    else:
        power = checked_power(NgspiceMeasure(environment, temperature)(result.code), result.code)

    print(f"code = {result.code}")
    print(f"p32_mw = {result.untrimmed_mw:.6g}")
    print(f"p27_mw = {result.power_mw:.6g}")
    print(f"p_mw = {power:.6g}")
    print(f"drift_pct = {abs(power / result.power_mw - 1.0) * 100.0:.6g}")


def run_flatness(environment):
    result, output, _ = run_trimmed_deck(environment, LOAD_DECK, "load_sweep")

    curves = load_script("curves", CURVES)
    try:
        figures = curves.flatness(output)
    except curves.CurveError as error:
        raise TrimError(f"load sweep: {error}") from None

    print(f"code = {result.code}")
    for load in curves.WIDE_LOADS:
        print(f"p_r{load}_mw = {curves.read_figures(output, [f'p_r{load}_mw'])[f'p_r{load}_mw']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_area(environment):
    result, _, directory = run_trimmed_deck(environment, AREA_DECK, "area")

    area = load_script("area", AREA)
    try:
        figures = area.area(area.read_area(directory / "area.txt"))
    except (area.AreaError, area.DataError) as error:
        raise TrimError(f"operating area: {error}") from None

    print(f"code = {result.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


COMMANDS = {"trim": run_trim, "drift": run_drift, "flatness": run_flatness, "area": run_area}


def main(arguments, environment):
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        print("usage: trim.py trim|drift|flatness|area", file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](environment)
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
