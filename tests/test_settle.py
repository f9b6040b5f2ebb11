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

specification = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(specification)
specification.loader.exec_module(settle)

RISE = 20e-6
FALL = 40e-6
END = 60e-6


def write(path, time, value):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value)))


def steps(time, tau_rise, tau_fall, levels=(1.0, 1.2, 0.9), jumps=(0.84, -0.45), fall_tail=None):
    value = np.full_like(time, levels[0])
    after_rise = (time >= RISE) & (time < FALL)
    value[after_rise] = levels[1] + jumps[0] * np.exp(-(time[after_rise] - RISE) / tau_rise)
    after_fall = time >= FALL
    tail = fall_tail or (lambda t: jumps[1] * np.exp(-t / tau_fall))
    value[after_fall] = levels[2] + tail(time[after_fall] - FALL)
    return value


def expected(tau, jump, final):
    return tau * math.log(abs(jump) / (0.01 * final))


def figures(capsys, directory, name, *times):
    code = settle.main([name, *times], {"SIGNOFF_DIR": str(directory)})
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return code, values


# KNOWN ANSWERS

@pytest.mark.parametrize("tau_rise, tau_fall", [(0.2e-6, 0.35e-6), (0.35e-6, 0.2e-6)])
def test_exponential_steps_in_both_orders(tmp_path, capsys, tau_rise, tau_fall):
    time = np.linspace(0, END, 6001)
    write(tmp_path / "power.txt", time, steps(time, tau_rise, tau_fall))

    code, values = figures(capsys, tmp_path, "power.txt", "20u", "40u")

    rise = expected(tau_rise, 0.84, 1.2) * 1e6
    fall = expected(tau_fall, 0.45, 0.9) * 1e6
    assert code == 0
    assert values["settle_rise_us"] == pytest.approx(rise, rel=0.02)
    assert values["settle_fall_us"] == pytest.approx(fall, rel=0.02)
    assert values["settle_us"] == pytest.approx(max(rise, fall), rel=0.02)


def test_uneven_time_steps(tmp_path, capsys):
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, RISE, FALL, END], generator.uniform(0, END, 4000)]))
    write(tmp_path / "power.txt", time, steps(time, 0.3e-6, 0.5e-6))

    code, values = figures(capsys, tmp_path, "power.txt", "2e-05", "4e-05")

    assert code == 0
    assert values["settle_rise_us"] == pytest.approx(expected(0.3e-6, 0.84, 1.2) * 1e6, rel=0.03)
    assert values["settle_fall_us"] == pytest.approx(expected(0.5e-6, 0.45, 0.9) * 1e6, rel=0.03)


def test_band_follows_each_final_value(tmp_path, capsys):
    time = np.linspace(0, END, 6001)
    write(tmp_path / "power.txt", time, steps(time, 0.4e-6, 0.4e-6, levels=(1.0, 2.0, 0.5), jumps=(1.0, 1.0)))

    code, values = figures(capsys, tmp_path, "power.txt", "20u", "40u")

    assert code == 0
    assert values["settle_rise_us"] == pytest.approx(0.4 * math.log(50), rel=0.02)
    assert values["settle_fall_us"] == pytest.approx(0.4 * math.log(200), rel=0.02)


def test_ringing_settles_on_its_envelope(tmp_path, capsys):
    time = np.linspace(0, END, 12001)
    tail = lambda t: -0.3 * np.exp(-t / 0.5e-6) * np.cos(2 * np.pi * t / 0.4e-6)
    write(tmp_path / "power.txt", time, steps(time, 0.2e-6, None, fall_tail=tail))

    code, values = figures(capsys, tmp_path, "power.txt", "20u", "40u")

    # last peak of the cosine outside the band, then the envelope decides
    envelope = 0.5 * math.log(0.3 / 0.009)
    assert code == 0
    assert envelope - 0.2 < values["settle_fall_us"] <= envelope


def test_step_without_disturbance_settles_at_once(tmp_path, capsys):
    time = np.linspace(0, END, 601)
    write(tmp_path / "power.txt", time, np.ones_like(time))

    code, values = figures(capsys, tmp_path, "power.txt", "20u", "40u")

    assert code == 0
    assert values["settle_us"] == 0


# FAILURES

def failed(capsys, directory, name, *times):
    code, values = figures(capsys, directory, name, *times)
    return code != 0 and values == {}


@pytest.mark.parametrize("tail", [
    lambda t: 0.05 * np.sin(2 * np.pi * t / 1e-6),
    lambda t: -0.45 * np.exp(-t / 8e-6),
    lambda t: -0.45 * np.exp(-t / 20e-6),
])
def test_segment_that_never_settles_fails(tmp_path, capsys, tail):
    time = np.linspace(0, END, 6001)
    write(tmp_path / "power.txt", time, steps(time, 0.2e-6, None, fall_tail=tail))
    assert failed(capsys, tmp_path, "power.txt", "20u", "40u")


@pytest.mark.parametrize("name", ["settle_empty.txt", "settle_garbled.txt", "settle_three_columns.txt", "absent.txt"])
def test_bad_files_fail(capsys, name):
    assert failed(capsys, CASES, name, "20u", "40u")


def test_short_run_fails(tmp_path, capsys):
    time = np.linspace(0, 45e-6, 4501)
    write(tmp_path / "power.txt", time, steps(time, 0.2e-6, 0.2e-6))
    assert failed(capsys, tmp_path, "power.txt", "20u", "40u")


def test_run_ending_before_the_second_step_fails(tmp_path, capsys):
    time = np.linspace(0, 35e-6, 3501)
    write(tmp_path / "power.txt", time, steps(time, 0.2e-6, 0.2e-6))
    assert failed(capsys, tmp_path, "power.txt", "20u", "40u")


def test_coarse_run_fails(tmp_path, capsys):
    time = np.linspace(0, END, 61)
    write(tmp_path / "power.txt", time, steps(time, 0.2e-6, 0.2e-6))
    assert failed(capsys, tmp_path, "power.txt", "20u", "40u")


def test_two_runs_in_one_file_fail(tmp_path, capsys):
    time = np.linspace(0, END, 6001)
    value = steps(time, 0.2e-6, 0.2e-6)
    write(tmp_path / "power.txt", np.concatenate([time, time]), np.concatenate([value, value]))
    assert failed(capsys, tmp_path, "power.txt", "20u", "40u")


@pytest.mark.parametrize("times", [("40u", "20u"), ("20u",), ("20u", "40u", "50u"), ("20x", "40u"), ("20u", "70u")])
def test_bad_step_times_fail(tmp_path, capsys, times):
    time = np.linspace(0, END, 6001)
    write(tmp_path / "power.txt", time, steps(time, 0.2e-6, 0.2e-6))
    assert failed(capsys, tmp_path, "power.txt", *times)


def test_missing_directory_fails(capsys):
    code = settle.main(["power.txt", "20u", "40u"], {})
    assert code != 0
    assert capsys.readouterr().out == ""


def test_command_exit_code():
    run = subprocess.run([sys.executable, "benches/settle.py", "settle_garbled.txt", "20u", "40u"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(CASES)}, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("text, seconds", [("20u", 20e-6), ("2e-5", 20e-6), ("20us", 20e-6), ("1.5n", 1.5e-9), ("3m", 3e-3)])
def test_parse_time(text, seconds):
    assert settle.parse_time(text) == pytest.approx(seconds)


# NGSPICE FORMAT

def test_ngspice_wrdata(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is required for this check"
    deck = tmp_path / "rc.sp"
    deck.write_text("""RC steps
vin in 0 pwl 0 1 20u 1 20.02u 2 40u 2 40.02u 1
rin in out 500
cout out 0 1n
.ic v(out)=1
.control
set num_threads=1
tran 10n 60u 0 10n
wrdata rc.txt v(out)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)

    code, values = figures(capsys, tmp_path, "rc.txt", "20u", "40u")

    assert code == 0
    assert values["settle_rise_us"] == pytest.approx(0.5 * math.log(50) + 0.01, rel=0.02)
    assert values["settle_fall_us"] == pytest.approx(0.5 * math.log(100) + 0.01, rel=0.02)
