import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "area.py"

specification = importlib.util.spec_from_file_location("area", SCRIPT)
area = importlib.util.module_from_spec(specification)
specification.loader.exec_module(area)

STEP_US = 0.1
ICTRL = 5e-6


# SYNTHETIC RUN
# The sources follow the deck's timing, power is 2 or 0.25 mW, and each test changes one state.

def source_values(time_us):
    setting = np.where(time_us < 120, 0.85, 0.30)
    load = np.full_like(time_us, 1000.0)
    load[(time_us >= 45) & (time_us < 60)] = 500
    load[(time_us >= 60) & (time_us < 75)] = 1500
    load[(time_us >= 75) & (time_us < 85)] = 500
    ramp = (time_us >= 85) & (time_us < 110)
    load[ramp] = 500 - (time_us[ramp] - 85) / 25 * 350
    load[(time_us >= 110) & (time_us < 120)] = 10
    load[(time_us >= 145) & (time_us < 160)] = 500
    load[time_us >= 160] = 1500
    return setting, load


def synthetic(powers=None, clamp=None, guard=None, margins=None, onset_ohm=250.0, short_peak=2.5e-3):
    time_us = np.arange(0, 175 + STEP_US / 2, STEP_US)
    setting, load = source_values(time_us)
    power = np.where(setting > 0.5, 2e-3, 0.25e-3)
    columns = {name: np.zeros_like(time_us) for name in area.COLUMNS}
    columns.update(vctrl_v=setting, load_ohm=load, i_ctrl=np.full_like(time_us, ICTRL))
    for name in area.MARGINS:
        columns[name] = np.full_like(time_us, 0.2)

    for (mv, ohm), (start, end) in area.WINDOWS_US.items():
        inside = (time_us >= start - 5) & (time_us <= end)
        if powers and (mv, ohm) in powers:
            power = np.where(inside, powers[mv, ohm], power)
        if clamp and (mv, ohm) in clamp:
            columns["i_clamp"][inside] = clamp[mv, ohm] * ICTRL
        if guard and (mv, ohm) in guard:
            columns["i_guard"][inside] = guard[mv, ohm] * ICTRL
        if margins and (mv, ohm) in margins:
            name, value = margins[mv, ohm]
            columns[name][inside] = value

    ramp = (time_us >= 85) & (time_us < 110)
    columns["i_clamp"][ramp & (load <= onset_ohm)] = 0.01 * ICTRL
    columns["p_heater"] = power
    columns["i_heater"] = np.sqrt(power / load)
    short = (time_us >= 110) & (time_us < 120)
    columns["i_heater"][short] = 2.5e-3
    columns["i_heater"][short & (time_us >= 112) & (time_us < 112.5)] = short_peak
    columns["time"] = time_us * 1e-6
    return columns


def write(columns, path):
    pairs = [np.column_stack([columns["time"], columns[name]]) for name in area.COLUMNS]
    np.savetxt(path, np.hstack(pairs))
    return path


# FIGURES

def test_flat_run_reads_zero_error_and_the_onset():
    figures = area.area(synthetic())
    assert figures["err_v850_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["err_v300_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["p_v850_r1000_mw"] == pytest.approx(2.0)
    assert figures["p_v300_r1500_mw"] == pytest.approx(0.25)
    assert figures["sense_margin_mv"] == pytest.approx(200)
    assert figures["onset_ma"] == pytest.approx(np.sqrt(2e-3 / 250) * 1e3, rel=0.01)


def test_load_error_is_relative_to_one_kilohm_in_both_orders():
    for low, high in ((0.96, 1.02), (1.02, 0.96)):
        columns = synthetic(powers={(850, 500): 2e-3 * low, (850, 1500): 2e-3 * high})
        figures = area.area(columns)
        assert figures["err_v850_pct"] == pytest.approx(4.0, rel=1e-6)
        assert figures["err_v300_pct"] == pytest.approx(0, abs=1e-9)


def test_low_setting_is_judged_on_its_own_reference():
    columns = synthetic(powers={(300, 1000): 0.5e-3})
    figures = area.area(columns)
    assert figures["err_v300_pct"] == pytest.approx(50.0, rel=1e-6)
    assert figures["err_v850_pct"] == pytest.approx(0, abs=1e-9)


def test_clamp_and_guard_take_their_worst_state_in_both_orders():
    first = area.area(synthetic(clamp={(850, 500): 2e-3, (300, 500): 5e-4},
                                guard={(850, 1500): 5e-4, (300, 1500): 3e-3}))
    second = area.area(synthetic(clamp={(850, 500): 5e-4, (300, 500): 2e-3},
                                 guard={(850, 1500): 3e-3, (300, 1500): 5e-4}))
    for figures in (first, second):
        assert figures["clamp_pct"] == pytest.approx(0.2, rel=1e-6)
        assert figures["guard_pct"] == pytest.approx(0.3, rel=1e-6)


def test_margin_takes_the_lowest_device_and_keeps_its_sign():
    columns = synthetic(margins={(300, 500): ("sink_cascode_v", -0.05), (850, 1500): ("copy_v", 0.1)})
    assert area.area(columns)["sense_margin_mv"] == pytest.approx(-50)


def test_onset_follows_the_ramp():
    low = area.area(synthetic(onset_ohm=400))["onset_ma"]
    high = area.area(synthetic(onset_ohm=200))["onset_ma"]
    assert low == pytest.approx(np.sqrt(2e-3 / 400) * 1e3, rel=0.01)
    assert high == pytest.approx(np.sqrt(2e-3 / 200) * 1e3, rel=0.01)


def test_short_current_is_the_peak_in_the_short():
    assert area.area(synthetic())["short_ma"] == pytest.approx(2.5)
    assert area.area(synthetic(short_peak=5e-3))["short_ma"] == pytest.approx(5.0)


def test_clamp_on_from_the_ramp_start_gives_the_start_current():
    figures = area.area(synthetic(onset_ohm=600))
    assert figures["onset_ma"] == pytest.approx(2.0, rel=0.01)


def test_clamp_that_never_acts_fails():
    with pytest.raises(area.AreaError):
        area.area(synthetic(onset_ohm=100))


def test_deck_timing_that_disagrees_fails():
    columns = synthetic()
    columns["load_ohm"] = np.roll(columns["load_ohm"], int(20 / STEP_US))
    with pytest.raises(area.AreaError):
        area.area(columns)


# FILES

def test_file_round_trip_and_garbled_input(tmp_path):
    columns = synthetic()
    path = write(columns, tmp_path / "area.txt")
    assert area.area(area.read_area(path))["onset_ma"] == pytest.approx(area.area(columns)["onset_ma"])

    short = tmp_path / "short.txt"
    short.write_text("\n".join(line.rsplit(" ", 2)[0] for line in path.read_text().splitlines()))
    with pytest.raises(area.DataError):
        area.read_area(short)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(area.DataError):
        area.read_area(garbled)


def test_command_fails_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "area.txt"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert "cannot read" in run.stderr
