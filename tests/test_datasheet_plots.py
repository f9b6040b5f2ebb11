import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "datasheet_plots.py"

specification = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

SWEEPS = CASES / "datasheet_sweeps.csv"


def write_columns(path, *columns):
    path.write_text("".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in zip(*columns)))
    return path


# IMPORT

def test_computing_parts_import_without_matplotlib():
    program = (
        "import importlib.util, sys\n"
        "sys.modules['matplotlib'] = None\n"
        f"specification = importlib.util.spec_from_file_location('datasheet_plots', {str(SCRIPT)!r})\n"
        "plots = importlib.util.module_from_spec(specification)\n"
        "specification.loader.exec_module(plots)\n"
        "print(plots.rejection_db(plots.np.array([0.01]))[0])\n"
    )
    run = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == pytest.approx(40.0)


# RUNS AND LIMITS

def test_commit_is_read(tmp_path):
    (tmp_path / "commit").write_text("31aa427-dirty\n")
    assert plots.read_commit(tmp_path) == "31aa427-dirty"


@pytest.mark.parametrize("text", [None, "", "\n", "31aa427 1b8e475\n"])
def test_bad_commit_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "commit").write_text(text)
    with pytest.raises(plots.ERRORS):
        plots.read_commit(tmp_path)


def test_limits_are_the_specification_rows():
    limits = plots.read_limits()
    assert plots.limit(limits, "flatness", "max") == 3
    assert plots.limit(limits, "startup", "min") == 0.8696
    assert plots.limit(limits, "startup", "max") == 1.1765
    assert plots.limit(limits, "load_step", "max") == 2
    assert plots.limit(limits, "phase_margin", "min") == 45
    assert plots.limit(limits, "psrr", "min") == 30
    assert plots.limit(limits, "untrimmed", "min") == -13.0
    assert plots.limit(limits, "untrimmed", "max") == 17.6
    assert plots.limit(limits, "trimmed", "max") == 1
    assert plots.limit(limits, "drift", "max") == 6
    assert plots.limit(limits, "headroom", "max") == 2.7


def test_missing_limit_fails():
    limits = plots.read_limits()
    with pytest.raises(plots.PlotError):
        plots.limit(limits, "psrr", "max")
    with pytest.raises(plots.PlotError):
        plots.limit(limits, "flatness", "min")
    with pytest.raises(plots.PlotError):
        plots.limit(limits, "no_such_row", "max")


@pytest.mark.parametrize("text", [
    "[[spec]]\nname = \"flatness\"\nmax = \n",
    "[[spec]]\nfigure = \"flatness.err_pct\"\nmax = 3\n",
    "[[spec]]\nname = \"flatness\"\nmax = \"3\"\n",
])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(plots.ERRORS):
        plots.limit(plots.read_limits(path), "flatness", "max")


def test_absent_limits_fail(tmp_path):
    with pytest.raises(plots.ERRORS):
        plots.read_limits(tmp_path / "absent.toml")


def test_run_folders_by_corner_and_point(tmp_path):
    for name in ("tt", "tt_vdd_2.7", "slow_rheater_500"):
        (tmp_path / "spec" / "bench" / name).mkdir(parents=True)
    assert plots.run_folder(tmp_path, "bench", "tt") == tmp_path / "spec" / "bench" / "tt"
    assert plots.run_folder(tmp_path, "bench", "tt", ("vdd", 2.7)).name == "tt_vdd_2.7"
    assert plots.run_folder(tmp_path, "bench", "slow", ("rheater", 500)).name == "slow_rheater_500"
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "bench", "tt", ("vdd", 3.6))
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "bench", "fast")


# NETLISTS

def cells_folder(path, text):
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(text)
    return path


def test_netlist_with_the_extracted_core(tmp_path):
    folder = cells_folder(tmp_path, (CASES / "datasheet_cells.spice").read_text())
    assert plots.netlist_of(folder) == "extracted aw_tlcore, schematics of the other blocks"


def test_netlist_of_schematics_alone_and_of_layouts_alone(tmp_path):
    text = (CASES / "datasheet_cells.spice").read_text()
    schematic = cells_folder(tmp_path / "schematic", text.replace(", extracted by Magic", ""))
    extracted = cells_folder(tmp_path / "extracted", text.replace("* aw_bias", "* aw_bias, extracted by Magic")
                             .replace("* aw_ea", "* aw_ea, extracted by Magic"))
    assert plots.netlist_of(schematic) == "schematic"
    assert plots.netlist_of(extracted) == "extracted layout"


def test_runs_that_differ_in_netlist_fail(tmp_path):
    text = (CASES / "datasheet_cells.spice").read_text()
    first = cells_folder(tmp_path / "first", text)
    second = cells_folder(tmp_path / "second", text.replace(", extracted by Magic", ""))
    assert plots.netlist_of_runs([first, first]) == plots.netlist_of(first)
    with pytest.raises(plots.PlotError):
        plots.netlist_of_runs([first, second])


@pytest.mark.parametrize("text", [None, "", "* aw_tlcore\n* aw_bias\n", ".subckt aw_bias VDD VSS\n.ends\n"])
def test_netlist_without_cells_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(plots.ERRORS):
        plots.netlist_of(tmp_path)


# LOAD CURVE

def test_load_powers_in_order_of_load():
    loads, powers = plots.load_powers((CASES / "datasheet_loadcurve.log").read_text())
    assert loads.tolist() == [400, 500, 707, 1000, 1299, 1500, 2200]
    assert powers.tolist() == [1.04, 1.02, 1.01, 1.0, 0.995, 0.99, 0.95]


def test_window_about_the_one_kilohm_value():
    loads = np.array([500.0, 1000.0, 1500.0])
    low, high = plots.power_window(loads, np.array([1.5, 2.0, 2.5]), 3)
    assert low == pytest.approx(1.94)
    assert high == pytest.approx(2.06)


def test_window_without_one_kilohm_fails():
    with pytest.raises(plots.PlotError):
        plots.power_window(np.array([500.0, 1500.0]), np.array([1.0, 1.0]), 3)


@pytest.mark.parametrize("at_500, at_1500", [(1.02, 0.99), (0.99, 1.02)])
def test_load_error_takes_the_worst_load_in_both_orders(at_500, at_1500):
    loads = np.array([400.0, 500.0, 707.0, 1000.0, 1299.0, 1500.0, 2200.0])
    powers = np.array([0.9, at_500, 1.0, 1.0, 1.005, at_1500, 1.1])
    assert plots.load_error_pct(loads, powers) == pytest.approx(2.0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("p_r707_mw", "p_r708_mw"),
    lambda text: text + "p_r500_mw = 1.0\n",
    lambda text: text.replace("1.0100000000e+00", "abc"),
    lambda text: "",
])
def test_garbled_load_log_fails(change):
    with pytest.raises(plots.ERRORS):
        plots.load_powers(change((CASES / "datasheet_loadcurve.log").read_text()))


# MODEL SWEEPS

def test_sweeps_are_read_by_corner_and_sweep():
    sweeps = plots.read_sweeps(SWEEPS)
    supply, powers = sweeps["tt", "supply"]
    assert supply.tolist() == [2.7, 3.0, 3.3, 3.6]
    assert powers.tolist() == [0.999, 1.0, 1.0005, 1.001]
    temperature, powers = sweeps["fast", "temperature"]
    assert temperature.tolist() == [0, 25, 30, 70]
    assert powers.tolist() == [0.97, 0.998, 1.002, 1.035]
    assert sweeps["slow", "load"][0].tolist() == [500, 1000, 1500]


def test_sweep_rows_in_any_order(tmp_path):
    lines = SWEEPS.read_text().splitlines()
    path = tmp_path / "sweeps.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    supply, powers = plots.read_sweeps(path)["tt", "supply"]
    assert supply.tolist() == [2.7, 3.0, 3.3, 3.6]
    assert powers.tolist() == [0.999, 1.0, 1.0005, 1.001]


def test_change_from_the_supply_reference():
    supply, powers = plots.read_sweeps(SWEEPS)["tt", "supply"]
    change = plots.change_pct(supply, powers, 3.6)
    assert change[0] == pytest.approx((0.999 / 1.001 - 1) * 100)
    assert change[-1] == 0


def test_change_from_27_c_between_two_points():
    # 27 C lies between the points at 25 and 30 C, so P(27) = 0.999 + 0.4 (1.004 - 0.999) = 1.001.
    temperature, powers = plots.read_sweeps(SWEEPS)["tt", "temperature"]
    change = plots.change_pct(temperature, powers, 27)
    assert change[0] == pytest.approx((0.98 / 1.001 - 1) * 100)
    assert change[-1] == pytest.approx((1.03 / 1.001 - 1) * 100)


def test_reference_outside_the_sweep_fails():
    supply, powers = plots.read_sweeps(SWEEPS)["tt", "supply"]
    with pytest.raises(plots.PlotError):
        plots.change_pct(supply, powers, 3.7)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("corner,sweep,", "corner,sweep_name,"),
    lambda text: text.replace(",p_mw", ",p_mw,extra"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3,27,abc"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3,27,nan"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3,27,-1.0"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3,27"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3,27,1.0,2.0"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supplies,1000,3,27,1.000000"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3.3,27,1.000000"),
    lambda text: text.replace("tt,supply,1000,3,27,1.000000", "tt,supply,1000,3,25,1.000000"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slow,temperature")),
])
def test_garbled_sweeps_fail(tmp_path, change):
    path = tmp_path / "sweeps.csv"
    path.write_text(change(SWEEPS.read_text()))
    with pytest.raises(plots.ERRORS):
        plots.read_sweeps(path)


def test_absent_sweeps_fail(tmp_path):
    with pytest.raises(plots.ERRORS):
        plots.read_sweeps(tmp_path / "sweeps.csv")


# LOAD STEP

def step_response(rise_tau, fall_tau, final=1e-3):
    # The power jumps 50% above its final value at the first step and 40% below it at the second,
    # each settling as an exponential. Within 1% after tau ln(50) and tau ln(40).
    time = np.arange(0, 100e-6 + 1e-12, 5e-9)
    power = np.full_like(time, final)
    rise = time >= 60e-6
    fall = time >= 80e-6
    power[rise & ~fall] = final * (1 + 0.5 * np.exp(-(time[rise & ~fall] - 60e-6) / rise_tau))
    power[fall] = final * (1 - 0.4 * np.exp(-(time[fall] - 80e-6) / fall_tau))
    return time, power


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.2e-6, 0.3e-6), (0.3e-6, 0.2e-6)])
def test_settling_takes_the_worse_edge_in_both_orders(tmp_path, rise_tau, fall_tau):
    path = write_columns(tmp_path / "step_power.txt", *step_response(rise_tau, fall_tau))
    time, power = plots.read_step(path)
    rise, fall, worst = plots.settling_us(time, power)
    expected = rise_tau * math.log(50) * 1e6, fall_tau * math.log(40) * 1e6
    assert rise == pytest.approx(expected[0], abs=0.01)
    assert fall == pytest.approx(expected[1], abs=0.01)
    assert worst == pytest.approx(max(expected), abs=0.01)


@pytest.mark.parametrize("name", ["settle_empty.txt", "settle_garbled.txt", "settle_three_columns.txt", "absent.txt"])
def test_bad_step_files_fail(name):
    with pytest.raises(plots.ERRORS):
        plots.read_step(CASES / name)


def test_step_time_going_back_fails(tmp_path):
    time, power = step_response(0.2e-6, 0.3e-6)
    path = write_columns(tmp_path / "step_power.txt", time[::-1], power)
    with pytest.raises(plots.PlotError):
        plots.read_step(path)


# START-UP

def test_startup_columns():
    time, vdd, power = plots.read_startup(CASES / "datasheet_startup.txt")
    assert time.tolist() == [0, 10e-6, 30e-6, 60e-6]
    assert vdd.tolist() == [0, 2.7, 2.7, 2.7]
    assert power.tolist() == [0, 1e-6, 0.9e-3, 1e-3]


def test_startup_with_two_time_columns_apart_fails(tmp_path):
    time, vdd, power = plots.read_startup(CASES / "datasheet_startup.txt")
    path = write_columns(tmp_path / "startup_power.txt", time, vdd, time * 2, power)
    with pytest.raises(plots.PlotError):
        plots.read_startup(path)


@pytest.mark.parametrize("name", ["settle_empty.txt", "settle_garbled.txt", "settle_three_columns.txt",
                                  "datasheet_psrr_complex.txt", "absent.txt"])
def test_bad_startup_files_fail(name):
    with pytest.raises(plots.ERRORS):
        plots.read_startup(CASES / name)


# LOOP GAIN

def test_gain_in_db_from_complex_ratios():
    assert plots.gain_db(np.array([10, 0.1j, -100, 1 - 1j])) == pytest.approx([20, -20, 40, 10 * math.log10(2)])


def test_phase_is_unwrapped_past_minus_180():
    frequency = 10 ** np.linspace(1, 7, 121)
    poles = (1e3, 1e4, 1e5)
    gain = 1000 / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    exact = -np.degrees(sum(np.arctan(frequency / pole) for pole in poles))
    phase = plots.phase_deg(gain)
    assert phase == pytest.approx(exact, abs=1e-6)
    assert phase[-1] < -260


def test_loop_file_of_the_bench_format():
    frequency, gain = plots.margin.read_loop(CASES / "datasheet_loop.txt")
    assert frequency.tolist() == [1e3, 1e4, 1e5, 1e6]
    assert plots.gain_db(gain) == pytest.approx([40, 20, 0, -20], abs=1e-6)
    assert plots.phase_deg(gain) == pytest.approx([-45, -90, -135, -180], abs=1e-6)


@pytest.mark.parametrize("margins, heater", [
    ({500: 70.0, 1000: 60.0, 1500: 65.0}, 1000),
    ({500: 60.0, 1000: 70.0, 1500: 65.0}, 500),
    ({1500: 55.0, 1000: 70.0, 500: 65.0}, 1500),
])
def test_lowest_margin_in_any_order(margins, heater):
    assert plots.lowest_margin(margins) == (heater, margins[heater])


# SUPPLY REJECTION

def test_rejection_columns_and_level():
    frequency, htr_gain, gate_gain = plots.read_rejection(CASES / "datasheet_psrr.txt")
    assert frequency.tolist() == [1e4, 5e4, 2e5, 1e6]
    assert gate_gain.tolist() == [1.006, 1.007, 1.008, 1.014]
    assert plots.rejection_db(htr_gain)[:3] == pytest.approx([60, 40, 20])


def test_rejection_at_100_khz_between_two_points():
    # 100 kHz lies halfway between 50 and 200 kHz on a logarithmic axis.
    frequency, htr_gain, _ = plots.read_rejection(CASES / "datasheet_psrr.txt")
    assert plots.rejection_at(frequency, plots.rejection_db(htr_gain)) == pytest.approx(30.0)


def test_rejection_outside_the_sweep_fails():
    frequency, htr_gain, _ = plots.read_rejection(CASES / "datasheet_psrr.txt")
    with pytest.raises(plots.PlotError):
        plots.rejection_at(frequency[2:], plots.rejection_db(htr_gain[2:]))


@pytest.mark.parametrize("name", ["datasheet_psrr_complex.txt", "settle_empty.txt", "settle_garbled.txt",
                                  "absent.txt"])
def test_bad_rejection_files_fail(name):
    with pytest.raises(plots.ERRORS):
        plots.read_rejection(CASES / name)


@pytest.mark.parametrize("change", [
    lambda data: data[:, [0, 1, 0, 3]] * [1, 1, 2, 1],
    lambda data: data[::-1],
    lambda data: data * [1, 0, 1, 1],
    lambda data: data * [1, 1, 1, -1],
])
def test_garbled_rejection_fails(tmp_path, change):
    data = np.loadtxt(CASES / "datasheet_psrr.txt")
    path = write_columns(tmp_path / "psrr_response.txt", *change(data).T)
    with pytest.raises(plots.PlotError):
        plots.read_rejection(path)


# SPREAD OVER SEEDS

def test_trim_errors_paired_by_seed():
    seeds, untrimmed, trimmed = plots.read_trim(CASES / "datasheet_values.csv")
    assert seeds.tolist() == [1, 2, 3]
    assert untrimmed.tolist() == [1.0, -12.5, 16.0]
    assert trimmed.tolist() == [0.4, 0.7, 0.1]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trimmed,tt sample 3,0.1", "trimmed,tt sample 4,0.1"),
    lambda text: text.replace("\ntrimmed,", "\ntrimmedx,"),
    lambda text: text.replace("trimmed,tt sample 1,0.4", "trimmed,tt sample 1,abc"),
    lambda text: "",
])
def test_garbled_trim_values_fail(tmp_path, change):
    path = tmp_path / "values.csv"
    path.write_text(change((CASES / "datasheet_values.csv").read_text()))
    with pytest.raises(plots.ERRORS):
        plots.read_trim(path)


@pytest.mark.parametrize("values, seed, value", [
    ([1.0, -12.5, 16.0], 2, -12.5),
    ([1.0, 16.0, -12.5], 3, -12.5),
    ([1.0, -11.0, 17.2], 3, 17.2),
    ([1.0, 17.2, -11.0], 2, 17.2),
])
def test_worst_untrimmed_seed_is_nearest_an_edge(values, seed, value):
    assert plots.worst_untrimmed(np.array([1, 2, 3]), np.array(values), (-13.0, 17.6)) == (seed, value)


@pytest.mark.parametrize("values, seed", [([0.4, 0.7, 0.1], 2), ([0.7, 0.4, 0.1], 1), ([0.1, 0.4, 0.7], 3)])
def test_worst_trimmed_seed_in_any_order(values, seed):
    assert plots.worst_trimmed(np.array([1, 2, 3]), np.array(values)) == (seed, max(values))


# AXES

def test_view_holds_every_point():
    assert plots.view(0, 1.6, np.array([0.1, 1.2]), np.array([0.5])) == (0, 1.6)
    assert plots.view(0, 1.6, np.array([0.1, 2.2])) == pytest.approx((0, 2.31))
    assert plots.view(-2, 2, np.array([-6.0, 1.0])) == pytest.approx((-6.4, 2))


# COMMAND

def test_runs_without_data_draw_nothing_and_fail(tmp_path, capsys):
    runs, sweeps, out = tmp_path / "runs", tmp_path / "sweeps", tmp_path / "png"
    runs.mkdir()
    out.mkdir()
    (out / "power_load.png").write_text("left from an earlier run")

    code = plots.main([str(runs), str(sweeps), str(out)])

    table = (runs / "plots.md").read_text()
    assert code == 1
    assert list(out.iterdir()) == []
    assert "wrote" not in capsys.readouterr().out
    for name in plots.PLOTS:
        assert f"| {name} | " in table.split("## Not drawn")[1]


def test_bad_command_lines_fail(tmp_path):
    assert plots.main([]) == 2
    assert plots.main([str(tmp_path / "absent"), str(tmp_path), str(tmp_path / "png")]) == 1
    assert not (tmp_path / "png").exists()
