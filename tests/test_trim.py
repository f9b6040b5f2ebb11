import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from fake_tools import fake_ngspice_path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("trim", ROOT / "trim" / "trim.py")
trim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim)


class Plant:
    def __init__(self, power):
        self.power = power
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.power(code)


def linear(zero_code, step=0.005):
    return Plant(lambda code: 1.0 + step * (code - zero_code))


def best_code(power):
    return min(range(64), key=lambda code: abs(power(code) - 1.0))


# SEARCH

@pytest.mark.parametrize("zero_code, expected", [
    (32.2, 32),
    (31.8, 32),
    (0.3, 0),
    (-0.2, 0),
    (-20.0, 0),
    (62.8, 63),
    (63.4, 63),
    (90.0, 63),
])
def test_targets_near_the_ends_and_the_middle(zero_code, expected):
    assert trim.trim(linear(zero_code)).code == expected


def test_closer_neighbour_wins_in_both_directions():
    below = trim.trim(linear(20.3))
    above = trim.trim(linear(20.7))

    assert (below.search_code, below.code) == (20, 20)
    assert (above.search_code, above.code) == (20, 21)
    assert below.power_mw == pytest.approx(0.9985)
    assert above.power_mw == pytest.approx(1.0015)


@pytest.mark.parametrize("zero_code", [x / 10 for x in range(-5, 640, 7)])
def test_monotone_plant_gives_the_closest_code(zero_code):
    plant = linear(zero_code)
    assert trim.trim(plant).code == best_code(plant.power)


def test_step_down_at_the_carry():
    plant = Plant(lambda code: 1.0 + 0.005 * (code - 31.6) - (0.006 if code >= 32 else 0.0))

    result = trim.trim(plant)

    assert plant.power(31) > plant.power(32)
    assert result.search_code == 32
    assert result.code == 33
    assert result.code == best_code(plant.power)


def test_step_up_at_the_carry():
    plant = Plant(lambda code: 1.0 + 0.005 * (code - 31.6) + (0.006 if code >= 32 else 0.0))

    result = trim.trim(plant)

    assert result.search_code == 31
    assert result.code == 31
    assert result.code == best_code(plant.power)


def test_runs_are_few_and_never_repeated():
    for zero_code in (0.3, 20.7, 32.2, 47.5, 62.8):
        plant = linear(zero_code)
        trim.trim(plant)
        assert plant.calls[0] == 32
        assert len(plant.calls) == len(set(plant.calls)) <= 8


def test_untrimmed_error_keeps_its_sign():
    high = trim.trim(Plant(lambda code: 1.05 + 0.005 * (code - 32)))
    low = trim.trim(Plant(lambda code: 0.90 + 0.005 * (code - 32)))

    assert trim.deviation_pct(high.untrimmed_mw) == pytest.approx(5.0)
    assert trim.deviation_pct(low.untrimmed_mw) == pytest.approx(-10.0)


def test_other_target():
    plant = Plant(lambda code: 0.5 * (1.0 + 0.005 * (code - 10.2)))
    assert trim.trim(plant, target=0.5).code == 10


# BAD MEASUREMENTS

@pytest.mark.parametrize("value", [None, "1.0", "garbage", math.nan, math.inf, 0.0, -1.0, True, [1.0]])
def test_bad_measurement_at_the_middle_raises(value):
    with pytest.raises(trim.TrimError):
        trim.trim(Plant(lambda code: value))


@pytest.mark.parametrize("value", [None, math.nan, 0.0, -0.5, "x"])
def test_bad_measurement_late_in_the_search_raises(value):
    plant = Plant(lambda code: value if code == 48 else 1.0 + 0.005 * (code - 50.2))
    with pytest.raises(trim.TrimError):
        trim.trim(plant)


def test_failing_measurement_propagates():
    def measure(code):
        raise RuntimeError("tester timeout")

    with pytest.raises(RuntimeError):
        trim.trim(measure)


@pytest.mark.parametrize("target", [0, -1.0, math.nan, None])
def test_bad_target_raises(target):
    with pytest.raises(trim.TrimError):
        trim.trim(linear(32), target=target)


# NGSPICE OUTPUT

GOOD_LOG = """Circuit: answatt power at one trim code
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
p_mw = 1.0123400000e+00
"""


def test_parse_power():
    assert trim.parse_power(GOOD_LOG, 27.0) == pytest.approx(1.01234)


@pytest.mark.parametrize("text", [
    GOOD_LOG.replace("p_mw = 1.0123400000e+00\n", ""),
    GOOD_LOG + "p_mw = 1.0123400000e+00\n",
    GOOD_LOG.replace("1.0123400000e+00", "abc"),
    GOOD_LOG.replace("1.0123400000e+00", ""),
    GOOD_LOG.replace("TEMP = 27.000000", "TEMP = 70.000000"),
    GOOD_LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", ""),
    GOOD_LOG + "Error: no such vector p_avg\n",
    "",
])
def test_parse_power_rejects(text):
    with pytest.raises(trim.TrimError):
        trim.parse_power(text, 27.0)


def test_parse_power_passes_nan_to_the_check():
    power = trim.parse_power(GOOD_LOG.replace("1.0123400000e+00", "nan"), 27.0)
    with pytest.raises(trim.TrimError):
        trim.checked_power(power, 32)


# DECK

def environment(directory, **more):
    names = {
        "SIGNOFF_DIR": str(directory),
        "SIGNOFF_HEADER": str(directory / "header.spice"),
        "SIGNOFF_NETLIST": str(directory / "cells.spice"),
    }
    return names | more


def test_deck_sets_pins_temperature_and_includes(tmp_path):
    deck = trim.NgspiceMeasure(environment(tmp_path), 27.0).deck(37).splitlines()

    assert deck[0] == "Answatt power at one trim code"
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert f".include {ROOT / 'cells' / 'answatt.spice'}" in deck
    assert deck.index(".temp 27") > deck.index(f".include {tmp_path / 'header.spice'}")
    pins = [line for line in deck if line.startswith("rt")]
    assert pins == ["rt0 t0 vdd 10k", "rt1 t1 0 10k", "rt2 t2 vdd 10k",
                    "rt3 t3 0 10k", "rt4 t4 0 10k", "rt5 t5 vdd 10k"]
    assert "xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt" in deck
    assert not any("$" in line for line in deck)


@pytest.mark.parametrize("code", [-1, 64])
def test_deck_rejects_codes_outside_the_range(tmp_path, code):
    with pytest.raises(trim.TrimError):
        trim.NgspiceMeasure(environment(tmp_path), 27.0).deck(code)


def test_missing_environment_raises(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.NgspiceMeasure({"SIGNOFF_DIR": str(tmp_path)}, 27.0)


# COMMAND

def run_command(tmp_path, command, mode="good", **more):
    path = fake_ngspice_path(tmp_path, "fake_ngspice.py")
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)

    names = environment(work, PATH=path, FAKE_NGSPICE=mode, **more)
    run = subprocess.run([sys.executable, "trim/trim.py", command], cwd=ROOT, env=names,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run.returncode, figures, work


def test_command_trim(tmp_path):
    code, figures, work = run_command(tmp_path, "trim")

    assert code == 0
    assert figures["untrimmed_pct"] == pytest.approx(1.2, rel=1e-4)
    assert figures["code"] == 30
    assert figures["err_pct"] == pytest.approx(0.2, rel=1e-4)
    decks = sorted(path.name for path in work.glob("*.sp"))
    assert "trim_point_27c_code32.sp" in decks
    assert len(decks) <= 8


def test_command_drift(tmp_path):
    code, figures, work = run_command(tmp_path, "drift", SIGNOFF_TEMP="70")

    assert code == 0
    assert figures["code"] == 30
    assert figures["p27_mw"] == pytest.approx(1.002, rel=1e-4)
    assert figures["p_mw"] == pytest.approx(1.002 * 0.957, rel=1e-4)
    assert figures["drift_pct"] == pytest.approx(4.3, rel=1e-4)
    assert [path.name for path in work.glob("trim_point_70c_*.sp")] == ["trim_point_70c_code30.sp"]


def test_command_drift_cold(tmp_path):
    code, figures, work = run_command(tmp_path, "drift", SIGNOFF_TEMP="0")

    assert code == 0
    assert figures["p_mw"] == pytest.approx(1.002 * 1.027, rel=1e-4)
    assert figures["drift_pct"] == pytest.approx(2.7, rel=1e-4)


@pytest.mark.parametrize("mode", ["exit", "missing", "twice", "nan", "error", "wrong_temperature"])
def test_command_fails_on_bad_runs(tmp_path, mode):
    code, figures, work = run_command(tmp_path, "trim", mode)

    assert code != 0
    assert figures == {}


def test_command_drift_needs_temperature(tmp_path):
    code, figures, work = run_command(tmp_path, "drift")

    assert code != 0
    assert figures == {}


def test_command_needs_environment():
    run = subprocess.run([sys.executable, "trim/trim.py", "trim"], cwd=ROOT, env={"PATH": os.environ["PATH"]},
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# LOAD SWEEP AT THE TRIMMED CODE

def test_load_deck_sets_pins_header_and_temperature():
    deck = trim.trimmed_load_deck(trim.LOAD_DECK.read_text(), 37, "/run/header.spice", "/run/cells.spice", 70.0)

    pins = {bit: re.search(rf"^rt{bit} t{bit} (\S+) 10k$", deck, re.M)[1] for bit in range(6)}
    assert pins == {0: "supply", 1: "0", 2: "supply", 3: "0", 4: "0", 5: "supply"}
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert f".include {trim.ROOT / 'cells' / 'answatt.spice'}" in deck
    assert re.search(r"^\.temp 70$", deck, re.M)
    assert ".include cells/answatt.spice" not in deck


@pytest.mark.parametrize("code, level", [(0, "0"), (63, "supply")])
def test_load_deck_at_the_ends(code, level):
    deck = trim.trimmed_load_deck(trim.LOAD_DECK.read_text(), code, "h", "n", 27.0)
    assert re.findall(r"^rt\d t\d (\S+) 10k$", deck, re.M) == [level] * 6


def test_load_deck_rejects_a_missing_pin_or_top_level():
    text = trim.LOAD_DECK.read_text()
    with pytest.raises(trim.TrimError):
        trim.trimmed_load_deck(text.replace("rt3 t3 0 10k\n", ""), 32, "h", "n", 27.0)
    with pytest.raises(trim.TrimError):
        trim.trimmed_load_deck(text + ".include cells/answatt.spice\n", 32, "h", "n", 27.0)
    with pytest.raises(trim.TrimError):
        trim.trimmed_load_deck(text, 64, "h", "n", 27.0)


def test_command_flatness(tmp_path):
    code, figures, work = run_command(tmp_path, "flatness", SIGNOFF_TEMP="70")

    assert code == 0
    assert figures["code"] == 30
    assert figures["err_pct"] == pytest.approx(2.0, rel=1e-4)
    assert figures["wide_err_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["p_r1000_mw"] == pytest.approx(1.002 * 0.957, rel=1e-4)
    assert [path.name for path in work.glob("load_sweep_*.sp")] == ["load_sweep_code30.sp"]


def test_command_flatness_fails_on_a_missing_load(tmp_path):
    code, figures, work = run_command(tmp_path, "flatness", "missing_load", SIGNOFF_TEMP="27")

    assert figures.get("code") is None

    assert code != 0
    assert "err_pct" not in figures


def test_command_rejects_unknown_mode():
    run = subprocess.run([sys.executable, "trim/trim.py", "search"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
