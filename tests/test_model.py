import csv
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from fake_tools import fake_ngspice_path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "model.py"
REAL_NGSPICE = shutil.which("ngspice")

specification = importlib.util.spec_from_file_location("model", SCRIPT)
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)

IDEAL = {
    "vref": 3.3, "tref": 27.0, "rref_base": 72700.0, **{f"rref_seg{bit}": 433.0 * (1 << bit) for bit in range(6)},
    "sense_n0": 100.0, "sense_v1": 0.0, "sense_v2": 0.0, "sense_v3": 0.0, "sense_v4": 0.0, "sense_i1": 0.0,
    "conv_g0": 1.0, "conv_v1": 0.0, "conv_v2": 0.0, "conv_v3": 0.0,
    "vtoi_u0": 1.0, "vtoi_u1": 0.0, "vtoi_u2": 0.0, "vtoi_c0": 1.0, "vtoi_c1": 0.0, "vtoi_c2": 0.0,
    "core_iu_ref": 0.6 / 55.2e3, "core_f0": 1.0, "core_u1": 0.0, "core_u2": 0.0, "core_u3": 0.0, "core_u4": 0.0,
    "core_s1": 0.0, "core_su": 0.0, "core_s2": 0.0, "core_i1": 0.0, "core_i2": 0.0, "core_i3": 0.0, "ea_i0": 0.0,
}

# the parameters that the fake plant's functions imply (tests/cases/fake_model_ngspice.py)
FAKE = dict(IDEAL, sense_v1=0.02, sense_i1=-0.001, conv_g0=1.0005, conv_v1=0.001, vtoi_u0=0.996, vtoi_u1=0.01,
            vtoi_c0=1.001, core_iu_ref=0.996 * 0.6 / 55.2e3, core_f0=1.01, core_u1=0.05, core_s1=-0.1,
            core_i1=-0.05, ea_i0=2e-9)


# REFERENCE OF THE MODEL'S EQUATIONS

def factor(p, name, offset):
    return 1 + p.get(f"{name}1", 0.0) * offset + p.get(f"{name}2", 0.0) * offset ** 2


def reference_power(p, load, code=32, vdd=3.3, temperature=27.0, vctrl=0.6):
    dv, dt = vdd - p["vref"], temperature - p["tref"]
    rref = p["rref_base"] + sum(p[f"rref_seg{bit}"] for bit in range(6) if code >> bit & 1)
    rref *= factor(p, "rref_l", dv) * factor(p, "rref_t", dt)
    x = vctrl - 0.6
    iu = p["vtoi_u0"] * (1 + p["vtoi_u1"] * x + p["vtoi_u2"] * x * x) * vctrl / 55.2e3
    iu *= factor(p, "vtoi_ul", dv) * factor(p, "vtoi_ut", dt)
    ictrl = p["vtoi_c0"] * (1 + p["vtoi_c1"] * x + p["vtoi_c2"] * x * x) * 3 * iu / 8
    ictrl *= factor(p, "vtoi_cl", dv) * factor(p, "vtoi_ct", dt)
    iea = p["ea_i0"] + (factor(p, "ea_l", dv) - 1) + (factor(p, "ea_t", dt) - 1)

    def power(voltage):
        h = voltage - 1
        g = p["conv_g0"] * (1 + p["conv_v1"] * h + p["conv_v2"] * h * h + p["conv_v3"] * h ** 3)
        g *= factor(p, "conv_l", dv) * factor(p, "conv_t", dt)
        ratio = p["sense_n0"] * (1 + sum(p[f"sense_v{k}"] * h ** k for k in range(1, 5)))
        ratio *= factor(p, "sense_l", dv) * factor(p, "sense_t", dt)
        result = ratio * rref * 8 / 3 * iu * (ictrl - iea) / g
        for _ in range(40):
            n = ratio * (1 + p["sense_i1"] * math.log(result / 1e-3))
            ix, iy = result / voltage / n, voltage * g / rref
            u, s, li = math.log(ix / iy), math.sqrt(ix * iy) / iu - 1, math.log(iu / p["core_iu_ref"])
            lnf = sum(p[f"core_u{k}"] * u ** k for k in range(1, 5)) + p["core_s1"] * s + p["core_su"] * s * u \
                + p["core_s2"] * s * s + sum(p[f"core_i{k}"] * li ** k for k in range(1, 4))
            f = p["core_f0"] * math.exp(lnf) * factor(p, "core_l", dv) * factor(p, "core_t", dt)
            result = n * rref * 8 / 3 * iu * (ictrl - iea) / (f * g)
        return result

    voltage = 1.0
    for _ in range(60):
        voltage = math.sqrt(power(voltage) * load)
    return voltage * voltage / load


# MODEL ALONE

@pytest.fixture(scope="module")
def osdi():
    return model.compile_model()


def model_powers(tmp_path, osdi, parameters, loads=(500, 1000, 1500), code=32, vdd=3.3, temperature=27.0,
                 vctrl=0.6):
    card = model.model_card(parameters)
    analyses = [f"alter vcontrol dc = {vctrl}"]
    for index, load in enumerate(loads):
        analyses += [f"alter rheater = {load}", "op", f"let p{index} = v(htr) * v(htr) / {load} * 1e3",
                     f"print p{index}"]
    deck = model.model_point_deck(card, osdi, vdd, temperature, code, analyses)
    output = model.run_ngspice(tmp_path, "model_alone", deck, temperature, kit=False)
    printed = model.read_printed(output, [f"p{index}" for index in range(len(loads))])
    return [printed[f"p{index}"] for index in range(len(loads))]


def ideal_power(code=32, vctrl=0.6):
    return 100 * (72700 + 433 * code) * vctrl ** 2 / 55.2e3 ** 2 * 1e3


def test_model_alone_gives_the_ideal_power(tmp_path, osdi):
    for power in model_powers(tmp_path, osdi, IDEAL):
        assert power == pytest.approx(ideal_power(), rel=1e-5)


@pytest.mark.parametrize("code", [0, 1, 32, 63])
def test_model_reads_the_trim_pins(tmp_path, osdi, code):
    assert model_powers(tmp_path, osdi, IDEAL, loads=(1000,), code=code)[0] == pytest.approx(ideal_power(code), rel=1e-5)


def test_model_follows_vctrl_squared(tmp_path, osdi):
    assert model_powers(tmp_path, osdi, IDEAL, loads=(1000,), vctrl=0.3)[0] == pytest.approx(ideal_power(vctrl=0.3),
                                                                                            rel=1e-5)


@pytest.mark.parametrize("name, value, ratio", [
    ("sense_n0", 101.0, 1.01),
    ("conv_g0", 1.01, 1 / 1.01),
    ("core_f0", 1.02, 1 / 1.02),
    ("vtoi_u0", 1.01, 1.0201),
    ("vtoi_c0", 1.01, 1.01),
    ("rref_base", 72700.0 + 865.6, 1.01),
    ("ea_i0", 41.1e-9, 1 - 41.1e-9 / (3 * 0.6 / 55.2e3 / 8)),
])
def test_each_block_figure_moves_power_its_own_way(tmp_path, osdi, name, value, ratio):
    power = model_powers(tmp_path, osdi, dict(IDEAL, **{name: value}), loads=(1000,))[0]
    assert power == pytest.approx(ideal_power() * ratio, rel=1e-5)


@pytest.mark.parametrize("name, value, vdd, temperature, ratio", [
    ("rref_t1", 1e-3, 3.3, 70.0, 1.043),
    ("rref_t1", 1e-3, 3.3, 0.0, 0.973),
    ("rref_t2", 1e-5, 3.3, 70.0, 1 + 1e-5 * 43 ** 2),
    ("sense_l1", 0.01, 3.6, 27.0, 1.003),
    ("sense_l1", 0.01, 2.7, 27.0, 0.994),
    ("core_t1", 1e-3, 3.3, 70.0, 1 / 1.043),
    ("vtoi_ul2", 0.1, 2.7, 27.0, 1.036 ** 2),
])
def test_supply_and_temperature_factors(tmp_path, osdi, name, value, vdd, temperature, ratio):
    power = model_powers(tmp_path, osdi, dict(IDEAL, **{name: value}), loads=(1000,), vdd=vdd,
                         temperature=temperature)[0]
    assert power == pytest.approx(ideal_power() * ratio, rel=1e-5)


def test_model_solves_the_loop_against_load(tmp_path, osdi):
    # The core's and the sense's errors shape power against load, and the module's fixed point must
    # agree with the reference solution of the same equations.
    parameters = dict(FAKE, sense_v2=-0.01, conv_v2=0.002, core_u2=0.01, core_su=0.2, core_s2=-0.1)
    loads = (500, 707, 1000, 1299, 1500)
    powers = model_powers(tmp_path, osdi, parameters, loads=loads, code=30)
    expected = [reference_power(parameters, load, code=30) * 1e3 for load in loads]
    assert powers == pytest.approx(expected, rel=2e-5)
    assert powers[0] / powers[-1] == pytest.approx(expected[0] / expected[-1], rel=2e-5)
    assert abs(powers[0] / powers[-1] - 1) > 0.02


def test_model_uses_continuous_time_constructs_only():
    # OpenVAF compiles these event and delay functions, and gets them wrong
    text = re.sub(r"//.*", "", model.SOURCE.read_text())
    for name in ("cross", "above", "timer", "transition", "idtmod", "absdelay", "last_crossing", "@"):
        assert not re.search(rf"(?<![\w$]){re.escape(name)}(?!\w)", text), name


def test_model_card_needs_every_block_parameter():
    parameters = dict(IDEAL)
    del parameters["core_u3"]
    with pytest.raises(model.ModelError):
        model.model_card(parameters)


# DERIVATIONS

def test_rref_segments_from_single_bits():
    resistances = {0: 72700.0, 32: 72700.0 + 13856.0, **{1 << bit: 72700.0 + 433.0 * (1 << bit) for bit in range(5)}}
    parameters = model.rref_parameters(resistances)
    assert parameters["rref_base"] == 72700.0
    assert [parameters[f"rref_seg{bit}"] for bit in range(6)] == pytest.approx([433.0 * (1 << bit) for bit in range(6)])
    assert parameters["rref32_ohm"] == 72700.0 + 13856.0


def test_rref_rejects_a_missing_code_or_a_step_down():
    resistances = {code: 72700.0 + 433.0 * code for code in (0, 1, 2, 4, 8, 16, 32)}
    with pytest.raises(model.ModelError):
        model.rref_parameters({code: value for code, value in resistances.items() if code != 8})
    with pytest.raises(model.ModelError):
        model.rref_parameters({**resistances, 4: 72000.0})


def sense_table(ratio, vdd=3.3):
    htr, gate, heater, sense = [], [], [], []
    for voltage in np.arange(0.6, 1.6001, 0.125):
        for offset in np.arange(-2.0, -0.999, 0.125):
            current = 1e-3 * ((-offset - 0.9) / 0.53) ** 2
            htr.append(voltage)
            gate.append(vdd + offset)
            heater.append(current)
            sense.append(current / ratio(voltage, current))
    return htr, gate, heater, sense


def test_sense_ratio_against_voltage_and_current():
    def ratio(voltage, current):
        x = voltage - 1
        return 100 * (1 + 0.02 * x - 0.01 * x * x) * (current * voltage / 1e-3) ** -0.001

    parameters = model.sense_parameters(*sense_table(ratio))
    assert parameters["sense_n0"] == pytest.approx(100, rel=1e-9)
    assert parameters["sense_v1"] == pytest.approx(0.02, rel=1e-6)
    assert parameters["sense_v2"] == pytest.approx(-0.01, rel=1e-6)
    assert parameters["sense_v3"] == pytest.approx(0, abs=1e-8)
    assert parameters["sense_i1"] == pytest.approx(-0.001, rel=1e-4)
    assert parameters["gate_v"] == pytest.approx(3.3 - 1.43, abs=1e-3)
    assert parameters["fit_sense_pct"] < 1e-6


def test_sense_ratio_needs_the_heater_current_in_range():
    htr, gate, heater, sense = sense_table(lambda voltage, current: 100.0)
    low = [current * 1e-3 for current in heater]
    with pytest.raises(model.ModelError):
        model.sense_parameters(htr, gate, low, [value * 1e-3 for value in sense])


def test_conveyor_copy_against_voltage():
    htr = np.arange(0.45, 1.7501, 0.05)
    copy = 1.0005 * (1 - 0.002 * (htr - 1)) * htr / 86600.0
    parameters = model.conveyor_parameters(htr, copy, 86600.0)
    assert parameters["conv_g0"] == pytest.approx(1.0005, rel=1e-9)
    assert parameters["conv_v1"] == pytest.approx(-0.002, rel=1e-6)
    assert parameters["conv_v2"] == pytest.approx(0, abs=1e-9)


def test_vtoi_unit_and_control_currents():
    control = np.arange(0.25, 0.9501, 0.025)
    unit = 0.996 * (1 + 0.01 * (control - 0.6)) * control / 55.2e3
    parameters = model.vtoi_parameters(control, unit, 1.001 * 3 * unit / 8)
    assert parameters["vtoi_u0"] == pytest.approx(0.996, rel=1e-9)
    assert parameters["vtoi_u1"] == pytest.approx(0.01, rel=1e-6)
    assert parameters["vtoi_c0"] == pytest.approx(1.001, rel=1e-9)
    assert parameters["vtoi_c1"] == pytest.approx(0, abs=1e-9)
    assert parameters["iu_ref"] == pytest.approx(0.996 * 0.6 / 55.2e3, rel=1e-9)


@pytest.mark.parametrize("slope", [-1e8, 1e8])
def test_ea_residual_on_a_falling_or_rising_gate(slope):
    current = np.arange(-20, 20.001, 0.25) * 1e-9
    gate = 1.87 + slope * (current - 2.1e-9)
    parameters = model.ea_parameters(current, gate, 0.88 + 1e6 * current, 1.87)
    assert parameters["ea_i0"] == pytest.approx(2.1e-9, rel=1e-9)
    assert parameters["sum_v"] == pytest.approx(0.88 + 2.1e-3, rel=1e-9)


def test_ea_residual_must_cross_once():
    current = np.arange(-20, 20.001, 0.25) * 1e-9
    with pytest.raises(model.ModelError):
        model.ea_parameters(current, np.full_like(current, 3.3), 0.88 + 0 * current, 1.87)
    with pytest.raises(model.ModelError):
        model.ea_parameters(current, 1.87 + 1e15 * current ** 2 - 1e-3, 0.88 + 0 * current, 1.87)


def core_grid(lnf, iu=11e-6, scales=(0.95, 1.0, 1.05), level=False):
    def point(u, scale, unit):
        x, y = unit * scale * math.exp(u / 2), unit * scale * math.exp(-u / 2)
        s, li = math.sqrt(x * y) / unit - 1, math.log(unit / iu)
        return x, y, unit, math.exp(lnf(u, s, li)) * 3 * x * y / (8 * unit)

    if level:
        return tuple(np.array(column) for column in zip(*[point(-0.14, 1.0, iu * k)
                                                          for k in np.arange(0.45, 1.501, 0.05)]))
    return [tuple(np.array(column) for column in zip(*[point(u, scale, iu) for u in np.arange(-1.2, 1.201, 0.1)]))
            for scale in scales]


def test_core_ratio_terms():
    def lnf(u, s, li):
        return math.log(1.01) - 0.003 * u + 0.0005 * u ** 2 - 0.11 * s - 0.006 * s * u - 0.13 * s * s \
            - 0.07 * li + 0.002 * li ** 2

    parameters = model.core_parameters(core_grid(lnf), core_grid(lnf, level=True))
    expected = {"core_f0": 1.01, "core_u1": -0.003, "core_u2": 0.0005, "core_s1": -0.11, "core_su": -0.006,
                "core_s2": -0.13, "core_i1": -0.07, "core_i2": 0.002}
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-5), name
    assert parameters["core_u3"] == pytest.approx(0, abs=1e-9)
    assert parameters["core_iu_ref"] == pytest.approx(11e-6, rel=1e-12)
    assert model.core_at(parameters, 0.0) == pytest.approx(1.01, rel=1e-9)


def test_core_needs_a_spread_of_scales():
    def lnf(u, s, li):
        return 0.0

    with pytest.raises(model.ModelError):
        model.core_parameters(core_grid(lnf, scales=(1.0, 1.0, 1.0)), core_grid(lnf, level=True))


def test_quadratic_at_a_known_parabola():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value, slope = model.quadratic_at(x, 2 + 3 * x - 0.5 * x ** 2, 2.5)
    assert value == pytest.approx(2 + 7.5 - 3.125)
    assert slope == pytest.approx(3 - 2.5)
    with pytest.raises(model.ModelError):
        model.quadratic_at(x, x, 5.0)


# SUPPLY AND TEMPERATURE

def condition(rref=86600.0, sense=100.0, core=1.01, ea=1e-9):
    return {"rref32_ohm": rref, "sense_n0": sense, "conv_g0": 1.0, "vtoi_u0": 0.996, "vtoi_c0": 1.0,
            "iu_ref": 11e-6, "core_iu_ref": 11e-6, "core_f0": core, "core_u1": 0.0, "core_u2": 0.0, "core_u3": 0.0,
            "core_u4": 0.0, "core_s1": 0.0, "core_su": 0.0, "core_s2": 0.0, "core_i1": 0.0, "core_i2": 0.0,
            "core_i3": 0.0, "ea_i0": ea}


def test_factors_through_the_reference():
    main = dict(IDEAL, **condition(), vref=3.3, tref=27.0)
    conditions = []
    for vdd in (2.7, 3.0, 3.6):
        dv = vdd - 3.3
        conditions.append((vdd, 27.0, condition(sense=100 * (1 + 0.01 * dv - 0.002 * dv * dv), ea=1e-9 + 2e-10 * dv)))
    for temperature in (0.0, 70.0):
        dt = temperature - 27
        conditions.append((3.3, temperature, condition(rref=86600 * (1 + 1e-3 * dt + 2e-6 * dt * dt),
                                                       core=1.01 * (1 - 5e-4 * dt))))
    out = model.combine(main, conditions)
    assert out["sense_l1"] == pytest.approx(0.01, rel=1e-6)
    assert out["sense_l2"] == pytest.approx(-0.002, rel=1e-6)
    assert out["ea_l1"] == pytest.approx(2e-10, rel=1e-6)
    assert out["rref_t1"] == pytest.approx(1e-3, rel=1e-6)
    assert out["rref_t2"] == pytest.approx(2e-6, rel=1e-6)
    assert out["core_t1"] == pytest.approx(-5e-4, rel=1e-6)
    assert out["rref_l1"] == pytest.approx(0, abs=1e-12)
    assert out["sense_t1"] == pytest.approx(0, abs=1e-12)


def test_factor_needs_two_points_off_the_reference():
    with pytest.raises(model.ModelError):
        model.quadratic_factor([0.3], [0.01])
    with pytest.raises(model.ModelError):
        model.quadratic_factor([0.0, 0.3], [0.0, 0.01])


# FIGURES

LOADS = (400, 500, 707, 1000, 1299, 1500, 2200)


@pytest.mark.parametrize("worst", [500, 1500])
@pytest.mark.parametrize("sign", [1, -1])
def test_gap_takes_the_worst_load_in_both_orders(worst, sign):
    circuit = {load: 1.0 for load in LOADS}
    model_curve = {load: 1.0 + sign * (0.004 if load == worst else 0.001) for load in LOADS}
    model_curve[2200] = 1.5
    assert model.gap_pct(model_curve, circuit, (500, 707, 1000, 1299, 1500)) == pytest.approx(0.4, rel=1e-9)


def test_gap_is_in_percent_of_the_transistors_power():
    circuit = {500: 2.0, 1000: 2.0}
    assert model.gap_pct({500: 2.02, 1000: 2.0}, circuit, (500, 1000)) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("curve", [{500: 1.0}, {500: 1.0, 1000: 0.0}, {500: 1.0, 1000: math.nan}])
def test_gap_rejects_missing_or_bad_powers(curve):
    with pytest.raises(model.ModelError):
        model.gap_pct(curve, {500: 1.0, 1000: 1.0}, (500, 1000))
    with pytest.raises(model.ModelError):
        model.gap_pct({500: 1.0, 1000: 1.0}, curve, (500, 1000))


def test_speed_ratio():
    assert model.speed_ratio(30.0, 0.2) == pytest.approx(150.0)
    assert model.speed_ratio(0.2, 30.0) == pytest.approx(1 / 150)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(model.ModelError):
            model.speed_ratio(bad, 1.0)
        with pytest.raises(model.ModelError):
            model.speed_ratio(1.0, bad)


# NGSPICE OUTPUT

GOOD_TABLE = " v-sweep htr copy\n 0.5 0.5 5.7e-06\n 0.55 0.55 6.3e-06\n"


def test_read_table(tmp_path):
    (tmp_path / "t.txt").write_text(GOOD_TABLE)
    table = model.read_table(tmp_path / "t.txt", ("htr", "copy"), 2)
    assert list(table["sweep"]) == [0.5, 0.55]
    assert list(table["copy"]) == [5.7e-06, 6.3e-06]


@pytest.mark.parametrize("text, rows", [
    (GOOD_TABLE, 3),
    (GOOD_TABLE.replace("copy", "cpy"), 2),
    (GOOD_TABLE.replace("5.7e-06", "5.7x-06"), 2),
    (GOOD_TABLE.replace("5.7e-06", "nan"), 2),
    (GOOD_TABLE.replace(" 6.3e-06", ""), 2),
    (" v-sweep htr copy\n", 0),
    ("", 0),
])
def test_read_table_rejects(tmp_path, text, rows):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "t.txt", ("htr", "copy"), rows)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "absent.txt", ("htr",))


GOOD_LOG = """Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rref_code0 = 7.2700000000e+04
"""


def test_read_printed_and_check_run():
    model.check_run(GOOD_LOG, 27.0)
    assert model.read_printed(GOOD_LOG, ["rref_code0"]) == {"rref_code0": 72700.0}


@pytest.mark.parametrize("text", [
    GOOD_LOG + "rref_code0 = 1\n",
    GOOD_LOG.replace("7.2700000000e+04", "abc"),
    GOOD_LOG.replace("7.2700000000e+04", "nan"),
    GOOD_LOG.replace("rref_code0", "rref_code1"),
])
def test_read_printed_rejects(text):
    with pytest.raises(model.ModelError):
        model.read_printed(text, ["rref_code0"])


@pytest.mark.parametrize("text", [
    GOOD_LOG + "Error: no such vector\n",
    GOOD_LOG.replace("TEMP = 27.000000", "TEMP = 70.000000"),
    GOOD_LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", ""),
    GOOD_LOG.replace("Note: Compatibility modes selected: hs a\n", ""),
])
def test_check_run_rejects(text):
    with pytest.raises(model.ModelError):
        model.check_run(text, 27.0)


def test_check_run_of_the_model_alone_needs_no_mode():
    model.check_run(GOOD_LOG.replace("Note: Compatibility modes selected: hs a\n", ""), None, kit=False)


# DECKS

def test_model_load_deck_keeps_the_flatness_sweep():
    text = model.LOAD_DECK.read_text()
    deck = model.model_load_deck(text, 37, "* CARD", "/x/answatt.osdi", 3.6, 70.0)
    pins = {bit: re.search(rf"^rt{bit} t{bit} (\S+) 10k$", deck, re.M)[1] for bit in range(6)}
    assert pins == {0: "supply", 1: "0", 2: "supply", 3: "0", 4: "0", 5: "supply"}
    assert ".include cells/answatt.spice" not in deck
    assert re.search(r"^\* CARD\n\.param vdd=3\.6\n\.temp 70$", deck, re.M)
    assert ".control\npre_osdi /x/answatt.osdi\n" in deck
    for line in text.splitlines():
        if re.match(r"(vload|\+|bheater|cheater|tran|meas|vsupply|xdut) ", line):
            assert line in deck.splitlines()


def test_model_load_deck_rejects_a_missing_pin_or_code():
    text = model.LOAD_DECK.read_text()
    with pytest.raises(model.ModelError):
        model.model_load_deck(text.replace("rt2 t2 0 10k\n", ""), 32, "", "x", 3.3, 27.0)
    with pytest.raises(model.ModelError):
        model.model_load_deck(text, 64, "", "x", 3.3, 27.0)


def test_block_decks_sweep_whole_steps():
    head = model.deck_head("t", "h", "n", 27.0, 3.3)
    assert model.sense_deck(head, 3.3, 1e-5, 1e-5, 0.88)[1] == 9 * 9
    assert model.ea_deck(head)[1] == 161
    assert model.core_deck(head, 1.1e-5, -0.14, 0.88)[1:] == (25, 22)


# COMMANDS

def environment(directory, **more):
    names = {
        "SIGNOFF_DIR": str(directory),
        "SIGNOFF_HEADER": str(directory / "header.spice"),
        "SIGNOFF_NETLIST": str(directory / "cells.spice"),
        "SIGNOFF_VDD": "3.3",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_CORNER": "tt",
    }
    return names | more


def run_command(tmp_path, arguments, mode="good"):
    path = fake_ngspice_path(tmp_path, "fake_model_ngspice.py")
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    # the model's own sweep runs the real ngspice in this folder, without the kit
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    names = environment(work, PATH=path, FAKE_NGSPICE=mode, REAL_NGSPICE=REAL_NGSPICE, HOME=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=names,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run, figures, work


def test_command_bench(tmp_path):
    run, figures, work = run_command(tmp_path, ["bench"])

    assert run.returncode == 0, run.stderr
    assert figures["code"] == 30
    for load in LOADS:
        expected = reference_power(FAKE, load, code=30) * 1e3
        assert figures[f"model_r{load}_mw"] == pytest.approx(expected, rel=2e-3), load
        assert figures[f"circuit_r{load}_mw"] == (0.99 if load == 707 else 1.0)
    gaps = [abs(figures[f"model_r{load}_mw"] / figures[f"circuit_r{load}_mw"] - 1) * 100
            for load in (500, 707, 1000, 1299, 1500)]
    assert figures["err_pct"] == pytest.approx(max(gaps), rel=1e-4)
    assert figures["speed_ratio"] == pytest.approx(figures["circuit_sweep_s"] / figures["model_sweep_s"], rel=1e-3)
    assert figures["speed_ratio"] > 1.2
    assert figures["ea_residual_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["sense_n0"] == pytest.approx(100.0, rel=1e-6)
    assert json.loads((work / model.PARAMETER_FILE).read_text())["main"]["core_u1"] == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize("mode", ["exit", "error", "no_hsa", "garbled_table", "missing_table", "no_crossing",
                                  "missing_load"])
def test_command_bench_fails_on_bad_runs(tmp_path, mode):
    run, figures, work = run_command(tmp_path, ["bench"], mode)

    assert run.returncode != 0
    assert "err_pct" not in figures
    assert "speed_ratio" not in figures


def test_command_needs_environment():
    run = subprocess.run([sys.executable, str(SCRIPT), "bench"], cwd=ROOT, env={"PATH": os.environ["PATH"]},
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("blocks")
    run, figures, work = run_command(tmp_path, ["blocks"])
    assert run.returncode == 0, run.stderr
    return json.loads((work / model.PARAMETER_FILE).read_text())


def test_command_blocks_sets_supply_and_temperature_factors(blocks):
    out = blocks["model"]
    expected = {"rref_t1": 1e-3, "rref_l1": 0.002, "sense_t1": 2e-5, "core_l1": -0.001, "ea_t1": 1e-11,
                "sense_n0": 100.0, "core_u1": 0.05}
    for name, value in expected.items():
        assert out[name] == pytest.approx(value, rel=1e-3), name
    for name in ("rref_t2", "rref_l2", "conv_l1", "conv_t1", "vtoi_ul1", "vtoi_ct1", "core_t1", "ea_l1"):
        assert abs(out[name]) < 1e-6 * (1e-9 if name.startswith("ea") else 1), name
    assert len(blocks["conditions"]) == 5


def test_command_sweeps(tmp_path, blocks):
    folder = tmp_path / "blocks"
    for corner in ("tt", "slow", "fast"):
        path = folder / "spec" / "model_blocks" / corner / model.PARAMETER_FILE
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(blocks))
    out = tmp_path / "sweeps"
    out.mkdir()
    (out / "commit").write_text("abc1234\n")

    run = subprocess.run([sys.executable, str(SCRIPT), "sweeps", str(folder), str(out)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode == 0, run.stderr
    assert "abc1234" in run.stdout.splitlines()[0]

    with open(out / "sweeps.csv") as file:
        rows = list(csv.DictReader(file))
    assert list(rows[0]) == ["corner", "sweep", "rheater_ohm", "vdd_v", "temp_c", "p_mw"]
    counts = {}
    for row in rows:
        counts[row["corner"], row["sweep"]] = counts.get((row["corner"], row["sweep"]), 0) + 1
    for corner in ("tt", "slow", "fast"):
        assert counts[corner, "load"] == 37
        assert counts[corner, "supply"] == 19
        assert counts[corner, "temperature"] == 15

    parameters = blocks["model"]
    code = model.trim.trim(lambda code: reference_power(parameters, 1000, code) * 1e3).code
    checks = [("load", 400, 3.3, 27), ("load", 2200, 3.3, 27), ("supply", 1000, 2.7, 27), ("supply", 1000, 3.6, 27),
              ("temperature", 1000, 3.3, 0), ("temperature", 1000, 3.3, 70)]
    for sweep, load, vdd, temperature in checks:
        row = next(row for row in rows if row["corner"] == "tt" and row["sweep"] == sweep
                   and float(row["rheater_ohm"]) == load and float(row["vdd_v"]) == vdd
                   and float(row["temp_c"]) == temperature)
        expected = reference_power(parameters, load, code, vdd, temperature) * 1e3
        assert float(row["p_mw"]) == pytest.approx(expected, rel=1e-5), (sweep, load, vdd, temperature)
    hot = next(row for row in rows if row["sweep"] == "temperature" and row["temp_c"] == "70")
    cold = next(row for row in rows if row["sweep"] == "temperature" and row["temp_c"] == "0")
    assert float(hot["p_mw"]) / float(cold["p_mw"]) > 1.05


def test_command_sweeps_fails_without_parameters_or_commit(tmp_path):
    out = tmp_path / "sweeps"
    out.mkdir()
    run = subprocess.run([sys.executable, str(SCRIPT), "sweeps", str(tmp_path / "none"), str(out)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    (out / "commit").write_text("abc1234\n")
    run = subprocess.run([sys.executable, str(SCRIPT), "sweeps", str(tmp_path / "none"), str(out)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert not (out / "sweeps.csv").exists()
