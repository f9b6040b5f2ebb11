import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "curves.py"

specification = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(curves)


def flat_log(powers):
    return "".join(f"p_r{load}_mw = {value:.6e}\n" for load, value in powers.items())


def run(arguments, folder):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# FLATNESS

def test_flatness_worst_load_in_both_orders():
    base = {load: 1.0 for load in curves.WIDE_LOADS}
    low = {**base, 500: 1.02, 1500: 0.99}
    high = {**base, 500: 0.99, 1500: 1.02}
    for powers in (low, high):
        figures = curves.flatness(flat_log(powers))
        assert figures["err_pct"] == pytest.approx(2.0, rel=1e-4)
        assert figures["wide_err_pct"] == pytest.approx(2.0, rel=1e-4)


def test_flatness_is_relative_to_one_kilohm():
    powers = {load: 2.0 for load in curves.WIDE_LOADS}
    powers[1000] = 1.0
    figures = curves.flatness(flat_log(powers))
    assert figures["err_pct"] == pytest.approx(100.0, rel=1e-6)


def test_wide_range_alone_sees_the_outer_loads():
    powers = {load: 1.0 for load in curves.WIDE_LOADS}
    powers[2200] = 0.97
    figures = curves.flatness(flat_log(powers))
    assert figures["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wide_err_pct"] == pytest.approx(3.0, rel=1e-4)


def test_flatness_missing_twice_or_garbled_fails():
    powers = {load: 1.0 for load in curves.WIDE_LOADS}
    text = flat_log(powers)
    with pytest.raises(curves.CurveError):
        curves.flatness(text.replace("p_r707_mw", "p_r708_mw"))
    with pytest.raises(curves.CurveError):
        curves.flatness(text + "p_r500_mw = 1.0\n")
    with pytest.raises(curves.CurveError):
        curves.flatness(text.replace("p_r1500_mw = 1.000000e+00", "p_r1500_mw = nan"))
    with pytest.raises(curves.CurveError):
        curves.flatness(text.replace("p_r1000_mw = 1.000000e+00", "p_r1000_mw = -1.0"))


# SETPOINT

def test_setpoint_follows_square_law_in_both_orders():
    exact = {mv: (mv / 600) ** 2 for mv in curves.SETPOINTS_MV}
    for factor_low, factor_high in ((1.05, 0.98), (0.98, 1.05)):
        powers = dict(exact)
        powers[300] *= factor_low
        powers[849] *= factor_high
        text = "".join(f"p_v{mv}_mw = {value:.8e}\n" for mv, value in powers.items())
        assert curves.setpoint(text)["err_pct"] == pytest.approx(5.0, rel=1e-4)


def test_setpoint_linear_law_is_caught():
    text = "".join(f"p_v{mv}_mw = {mv / 600:.8e}\n" for mv in curves.SETPOINTS_MV)
    assert curves.setpoint(text)["err_pct"] == pytest.approx(100.0, rel=1e-3)


# HEADROOM

def sweep(drop_at, start=50e-6, top=3.6, bottom=2.0, end=250e-6, points=2001):
    time = np.linspace(0, end, points)
    supply = np.where(time < start, top, top - (top - bottom) * (time - start) / (end - start))
    power = np.where(supply > drop_at, 1.0, 1.0 - 0.2 * (drop_at - supply))
    return np.column_stack([time, supply, time, power])


def test_headroom_finds_the_knee():
    vmin = curves.headroom(sweep(2.5), 50e-6)
    assert vmin == pytest.approx(2.45, abs=0.01)


def test_headroom_fails_at_the_top():
    data = sweep(2.5)
    data[data[:, 0] >= 50e-6, 3] = 0.9
    assert curves.headroom(data, 50e-6) == pytest.approx(3.6, abs=0.002)


def test_headroom_without_a_knee_is_an_error():
    with pytest.raises(curves.CurveError):
        curves.headroom(sweep(1.0), 50e-6)


def test_headroom_rising_supply_is_an_error():
    data = sweep(2.5)
    data[:, 1] = data[::-1, 1]
    with pytest.raises(curves.CurveError):
        curves.headroom(data, 50e-6)


# COMMAND

def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("noise line\n" + flat_log({load: 1.0 for load in curves.WIDE_LOADS}))
    result = run(["flatness", "run.log"], tmp_path)
    assert result.returncode == 0
    assert "err_pct = 0" in result.stdout and "wide_err_pct = 0" in result.stdout


def test_command_missing_or_garbled_file_fails(tmp_path):
    assert run(["flatness", "run.log"], tmp_path).returncode == 1
    (tmp_path / "sweep.txt").write_text("1 2 3 x\n4 5 6 7\n")
    assert run(["headroom", "sweep.txt", "50e-6"], tmp_path).returncode == 1
    (tmp_path / "empty.txt").write_text("")
    assert run(["headroom", "empty.txt", "50e-6"], tmp_path).returncode == 1
    assert run(["headroom", "sweep.txt"], tmp_path).returncode == 2
