import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("margin", ROOT / "benches" / "margin.py")
margin = importlib.util.module_from_spec(specification)
specification.loader.exec_module(margin)


def frequencies(points_per_decade=20, low=1.0, high=1e9):
    decades = math.log10(high / low)
    return low * 10 ** (np.arange(int(decades * points_per_decade) + 1) / points_per_decade)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    # |T| = 1 solves x^2 / (a b) + x (1/a + 1/b) + 1 - gain^2 = 0 with x = f^2
    a, b = first ** 2, second ** 2
    quadratic = [1 / (a * b), 1 / a + 1 / b, 1 - gain ** 2]
    x = max(np.roots(quadratic).real)
    unity = math.sqrt(x)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def write(path, frequency, loop):
    path.write_text("".join(f" {f:.8e}  {t.real:.8e}  {t.imag:.8e} \n" for f, t in zip(frequency, loop)))


def figures(capsys, directory, *arguments):
    code = margin.main(list(arguments), {"SIGNOFF_DIR": str(directory)})
    values = {}
    for line in capsys.readouterr().out.splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return code, values


# KNOWN ANSWERS

@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 2e6), (1000, 1e3, 0.5e6), (300, 10e3, 1.2e6)])
def test_two_poles(tmp_path, capsys, gain, first, second):
    frequency = frequencies()
    write(tmp_path / "loop.txt", frequency, two_pole(frequency, gain, first, second))

    code, values = figures(capsys, tmp_path, "loop.txt")

    unity, phase_margin = two_pole_answer(gain, first, second)
    assert code == 0
    assert values["ugf_loop_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert values["pm_loop_deg"] == pytest.approx(phase_margin, abs=0.5)
    assert values["pm_deg"] == values["pm_min_deg"] == values["pm_loop_deg"]


def test_three_poles_below_zero_margin(tmp_path, capsys):
    frequency = frequencies(50)
    loop = two_pole(frequency, 1e4, 1e3, 0.3e6) / (1 + 1j * frequency / 0.5e6)
    write(tmp_path / "loop.txt", frequency, loop)

    code, values = figures(capsys, tmp_path, "loop.txt")

    dense = frequencies(5000)
    exact = two_pole(dense, 1e4, 1e3, 0.3e6) / (1 + 1j * dense / 0.5e6)
    crossing = np.argmin(np.abs(np.abs(exact) - 1))
    assert code == 0
    assert values["pm_deg"] < 0
    assert values["pm_deg"] == pytest.approx(180 + math.degrees(np.unwrap(np.angle(exact))[crossing]), abs=0.5)


def bumped(frequency, dip_at):
    # |T| crosses unity near 1.0, 2.0 and 3.7 MHz, and the phase dips by 70
    # degrees at one of them
    position = np.log10(frequency)
    bump = 1 + 4 * np.exp(-((position - np.log10(3e6)) / 0.15) ** 2)
    level = 1e3 / np.sqrt(1 + (frequency / 1e3) ** 2) * bump
    dip = 70 * np.exp(-((position - np.log10(dip_at)) / 0.05) ** 2)
    phase = -np.degrees(np.arctan(frequency / 1e3)) - 10 - dip
    return level * np.exp(1j * np.radians(phase))


def exact_crossings(loop_function):
    dense = frequencies(20000, 1e2, 1e9)
    loop = loop_function(dense)
    level = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    return dense[crossings], 180 + phase[crossings]


@pytest.mark.parametrize("worst", [0, 2])
def test_several_crossings_take_the_worst(tmp_path, capsys, worst):
    unities, margins = exact_crossings(lambda f: bumped(f, 1e6))
    function = lambda f: bumped(f, unities[worst])
    unities, margins = exact_crossings(function)
    frequency = frequencies(200, 1e2, 1e9)
    write(tmp_path / "loop.txt", frequency, function(frequency))

    code, values = figures(capsys, tmp_path, "loop.txt")

    assert len(unities) == 3
    assert np.argmin(margins) == worst
    assert code == 0
    assert values["pm_deg"] == pytest.approx(min(margins), abs=1.0)
    assert values["ugf_loop_mhz"] == pytest.approx(unities[worst] / 1e6, rel=0.01)


@pytest.mark.parametrize("order", [("ccii", "sense"), ("sense", "ccii")])
def test_smallest_of_several_files_in_both_orders(tmp_path, capsys, order):
    frequency = frequencies()
    poles = {"ccii": (1000, 1e3, 2e6), "sense": (1000, 1e3, 0.5e6)}
    for name, (gain, first, second) in poles.items():
        write(tmp_path / f"{name}.txt", frequency, two_pole(frequency, gain, first, second))

    code, values = figures(capsys, tmp_path, *(f"{name}={name}.txt" for name in order))

    answers = {name: two_pole_answer(*parameters) for name, parameters in poles.items()}
    assert code == 0
    assert values["pm_ccii_deg"] == pytest.approx(answers["ccii"][1], abs=0.5)
    assert values["pm_sense_deg"] == pytest.approx(answers["sense"][1], abs=0.5)
    assert values["ugf_sense_mhz"] == pytest.approx(answers["sense"][0] / 1e6, rel=0.005)
    assert values["pm_min_deg"] == pytest.approx(answers["sense"][1], abs=0.5)
    assert "pm_deg" not in values


# FAILURES

def failed(capsys, directory, *arguments):
    code, values = figures(capsys, directory, *arguments)
    return code != 0 and values == {}


def test_negative_loop_gain_fails(tmp_path, capsys):
    frequency = frequencies()
    write(tmp_path / "loop.txt", frequency, -two_pole(frequency, 1000, 1e3, 2e6))
    assert failed(capsys, tmp_path, "loop.txt")


def test_sweep_starting_above_the_dominant_pole(tmp_path, capsys):
    frequency = frequencies(20, 1e4, 1e9)
    loop = two_pole(frequency, 1e5, 10, 2e6)
    write(tmp_path / "loop.txt", frequency, loop)
    write(tmp_path / "inverted.txt", frequency, -loop)

    code, values = figures(capsys, tmp_path, "loop.txt")

    unity, phase_margin = two_pole_answer(1e5, 10, 2e6)
    assert code == 0
    assert values["pm_deg"] == pytest.approx(phase_margin, abs=0.5)
    assert failed(capsys, tmp_path, "inverted.txt")


@pytest.mark.parametrize("gain", [0.5, 1e9])
def test_no_crossing_fails(tmp_path, capsys, gain):
    frequency = frequencies(20, 1, 1e6)
    write(tmp_path / "loop.txt", frequency, two_pole(frequency, gain, 1e12, 1e13))
    assert failed(capsys, tmp_path, "loop.txt")


@pytest.mark.parametrize("name", ["loop_empty.txt", "loop_garbled.txt", "loop_two_vectors.txt", "absent.txt"])
def test_bad_files_fail(capsys, name):
    assert failed(capsys, CASES, name)


def test_bad_file_among_good_fails(tmp_path, capsys):
    frequency = frequencies()
    write(tmp_path / "loop.txt", frequency, two_pole(frequency, 1000, 1e3, 2e6))
    shutil.copy(CASES / "loop_garbled.txt", tmp_path)
    assert failed(capsys, tmp_path, "loop.txt", "loop_garbled.txt")


def test_too_few_points_fail(tmp_path, capsys):
    frequency = np.array([1e3, 1e7])
    write(tmp_path / "loop.txt", frequency, two_pole(frequency, 1000, 1e3, 2e6))
    assert failed(capsys, tmp_path, "loop.txt")


def test_unordered_frequency_fails(tmp_path, capsys):
    frequency = frequencies()
    loop = two_pole(frequency, 1000, 1e3, 2e6)
    write(tmp_path / "loop.txt", np.concatenate([frequency, frequency]), np.concatenate([loop, loop]))
    assert failed(capsys, tmp_path, "loop.txt")


@pytest.mark.parametrize("arguments", [(), ("a=loop.txt", "a=loop.txt"), ("2nd=loop.txt",), ("loop-1.txt",)])
def test_bad_arguments_fail(tmp_path, capsys, arguments):
    frequency = frequencies()
    write(tmp_path / "loop.txt", frequency, two_pole(frequency, 1000, 1e3, 2e6))
    shutil.copy(tmp_path / "loop.txt", tmp_path / "loop-1.txt")
    assert failed(capsys, tmp_path, *arguments)


def test_missing_directory_fails(capsys):
    code = margin.main(["loop.txt"], {})
    assert code != 0
    assert capsys.readouterr().out == ""


def test_command_exit_code():
    run = subprocess.run([sys.executable, "benches/margin.py", "loop_garbled.txt"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(CASES)}, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# NGSPICE FORMAT

def test_ngspice_wrdata(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is required for this check"
    deck = tmp_path / "loop.sp"
    deck.write_text("""Two-pole loop
vinject inject 0 dc 0 ac 1
egain first 0 inject 0 -1000
r1 first a 1k
c1 a 0 159.155n
ebuffer b 0 a 0 1
r2 b return 1k
c2 return 0 79.5775p
.control
set num_threads=1
ac dec 20 1 1g
let loop = -v(return) / v(inject)
wrdata loop.txt loop
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)

    code, values = figures(capsys, tmp_path, "loop.txt")

    unity, phase_margin = two_pole_answer(1000, 1e3, 2e6)
    assert code == 0
    assert values["ugf_loop_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert values["pm_deg"] == pytest.approx(phase_margin, abs=0.5)


# OPERATING-POINT WINDOW

def window_case(directory, log):
    frequency = frequencies()
    write(directory / "loop.txt", frequency, two_pole(frequency, 1000, 1e3, 2e6))
    (directory / "run.log").write_text(log)


def test_window_passes_a_regulating_point(tmp_path, capsys):
    window_case(tmp_path, "p_op_mw = 1.00123e+00\nbias_mv = 126.4\n")

    code, values = figures(capsys, tmp_path, "--window", "0.8696:1.1765", "loop.txt")

    assert code == 0
    assert values["pm_deg"] == pytest.approx(two_pole_answer(1000, 1e3, 2e6)[1], abs=0.5)


@pytest.mark.parametrize("log", [
    "p_op_mw = 2.0024e+00\n",
    "p_op_mw = 5.0e-01\n",
    "p_op_mw = 1.0\np2_op_mw = 9.9\n",
    "p_op_mw = 9.9\np2_op_mw = 1.0\n",
])
def test_window_rejects_a_wrong_state(tmp_path, capsys, log):
    window_case(tmp_path, log)

    code, values = figures(capsys, tmp_path, "--window", "0.8696:1.1765", "loop.txt")

    assert code == 1
    assert values == {}


@pytest.mark.parametrize("log", ["bias_mv = 126.4\n", "p_op_mw = nan\n", "p_op_mw = 1.0\np_op_mw = 1.0\n"])
def test_window_rejects_a_missing_or_garbled_power(tmp_path, capsys, log):
    window_case(tmp_path, log)

    code, values = figures(capsys, tmp_path, "--window", "0.8696:1.1765", "loop.txt")

    assert code == 1
    assert values == {}


def test_window_needs_the_log(tmp_path, capsys):
    frequency = frequencies()
    write(tmp_path / "loop.txt", frequency, two_pole(frequency, 1000, 1e3, 2e6))

    code, values = figures(capsys, tmp_path, "--window", "0.8696:1.1765", "loop.txt")

    assert code == 1
    assert values == {}


@pytest.mark.parametrize("window", ["1.1765:0.8696", "0.8696", "low:high", "0:1"])
def test_window_must_be_an_interval(tmp_path, capsys, window):
    window_case(tmp_path, "p_op_mw = 1.0\n")

    code, values = figures(capsys, tmp_path, "--window", window, "loop.txt")

    assert code == 1
    assert values == {}
