#!/usr/bin/env python3
import csv
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "answatt.va"
OSDI = Path("build") / "model" / "answatt.osdi"
LOAD_DECK = ROOT / "benches" / "flatness.sp"
PARAMETER_FILE = "model_parameters.json"

RC_OHM = 55.2e3
P_REF_W = 1e-3
V_REF = 1.0
VCTRL_REF = 0.6
R_REF_OHM = 1000.0
BITS = 6
MIDDLE_CODE = 32

# Block grids
SENSE_HTR = (0.6, 1.6, 0.125)
SENSE_GATE_TO_VDD = (-2.0, -1.0, 0.125)
CONVEYOR_HTR = (0.45, 1.75, 0.05)
VTOI_CONTROL = (0.25, 0.95, 0.025)
EA_SUM_NA = (-20.0, 20.0, 0.25)
CORE_RATIO = (-1.2, 1.2, 0.1)
CORE_SCALES = (0.95, 1.0, 1.05)
CORE_LEVELS = (0.45, 1.5, 0.05)

# Conditions of the sweeps' extraction
SWEEP_SUPPLIES = (2.7, 3.0, 3.3, 3.6)
SWEEP_TEMPERATURES = (0.0, 27.0, 70.0)
SWEEP_LOADS = (400, 2200, 50)
SWEEP_SUPPLY_RANGE = (2.7, 3.6, 0.05)
SWEEP_TEMPERATURE_RANGE = (0, 70, 5)
SWEEP_CORNERS = ("tt", "slow", "fast")

OPENVAF = "openvaf"
RUN_TIMEOUT_S = 1800
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class ModelError(Exception):
    pass


def load_module(name, path):
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


trim = load_module("trim", ROOT / "trim" / "trim.py")
curves = load_module("curves", ROOT / "benches" / "curves.py")


# READING NGSPICE OUTPUT

def check_run(text, temperature, kit=True):
    # A sweep of temperature passes None, and its runs are then checked for errors alone. Decks
    # without the kit's models (the model alone) need no compatibility mode.
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise ModelError(f"ngspice reported an error: {errors[0].strip()}")
    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not temperatures:
        raise ModelError("ngspice printed no analysis temperature")
    if kit and "Compatibility modes selected: hs" not in text:
        raise ModelError("ngspice ran without ngbehavior=hsa, under which the kit's models give wrong results")
    if temperature is not None:
        for value in temperatures:
            if abs(float(value) - temperature) > 1e-6:
                raise ModelError(f"analysis ran at {value} C instead of {temperature:g} C")


def read_printed(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{name} is printed {len(found)} times instead of once")
        if not re.fullmatch(NUMBER, found[0]):
            raise ModelError(f"{name} is not a number: {found[0]!r}")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} is not finite")
    return values


def read_table(path, names, rows=None):
    # wrdata with wr_singlescale and wr_vecnames: a line of names, the sweep first, then one row a point
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {Path(path).name}: {error.strerror}") from None
    if not lines:
        raise ModelError(f"{Path(path).name} is empty")
    header, body = lines[0], lines[1:]
    if len(header) != len(names) + 1 or header[1:] != list(names):
        raise ModelError(f"{Path(path).name} holds {header[1:]} instead of {list(names)}")
    if not body:
        raise ModelError(f"{Path(path).name} holds no data")
    if any(len(line) != len(header) for line in body):
        raise ModelError(f"{Path(path).name} has a row of another length than its names")
    try:
        data = np.array([[float(value) for value in line] for line in body])
    except ValueError:
        raise ModelError(f"{Path(path).name} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{Path(path).name} holds a value that is not finite")
    if rows is not None and len(data) != rows:
        raise ModelError(f"{Path(path).name} holds {len(data)} rows instead of {rows}")
    return {"sweep": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(names)}}


def points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def run_ngspice(directory, name, text, temperature, kit=True):
    try:
        output = trim.run_ngspice(Path(directory), name, text)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    check_run(output, temperature, kit)
    return output


def run_block(folder, name, text, temperature, outputs=()):
    # A table left by an earlier run would pass for this one's, so each is removed first.
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    return run_ngspice(folder, name, text, temperature)


# FITS

def polynomial(x, y, degree):
    # coefficients from the constant term up, and the largest relative residual
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) <= degree:
        raise ModelError(f"{len(x)} points cannot set a polynomial of degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    fitted = np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.max(np.abs(fitted / y - 1)))


def relative_polynomial(x, y, degree):
    # y = c0 (1 + c1 x + c2 x^2 ...), as the model writes its factors
    coefficients, residual = polynomial(x, y, degree)
    if coefficients[0] <= 0:
        raise ModelError("a fitted block figure is not positive at its reference point")
    return float(coefficients[0]), [float(c / coefficients[0]) for c in coefficients[1:]], residual


def interpolate_at(x, y, target):
    # linear between the two samples that bracket the target, which must lie inside the data
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError("the samples repeat a point")
    if not x[0] <= target <= x[-1]:
        raise ModelError(f"{target:g} lies outside the simulated range {x[0]:g} to {x[-1]:g}")
    return float(np.interp(target, x, y))


def crossing(x, y, level):
    # the one place where y passes the level, linear between the samples on either side
    x, y = np.asarray(x, float), np.asarray(y, float)
    side = np.sign(y - level)
    changes = np.flatnonzero(side[:-1] * side[1:] < 0)
    exact = np.flatnonzero(side == 0)
    if len(changes) + len(exact) != 1:
        raise ModelError(f"the curve passes {level:g} {len(changes) + len(exact)} times instead of once")
    if len(exact):
        return float(x[exact[0]]), int(exact[0])
    index = int(changes[0])
    share = (level - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + share * (x[index + 1] - x[index])), index


# DERIVATIONS

def rref_parameters(resistances):
    # The trim segments sit in series, so each bit adds its own step to the base.
    codes = sorted({0, MIDDLE_CODE, *(1 << bit for bit in range(BITS))})
    missing = [code for code in codes if code not in resistances]
    if missing:
        raise ModelError(f"no resistance at codes {missing}")
    base = resistances[0]
    if base <= 0:
        raise ModelError("the base resistance is not positive")
    segments = [resistances[1 << bit] - base for bit in range(BITS)]
    if any(step <= 0 for step in segments):
        raise ModelError("a trim segment does not add resistance")
    return {"rref_base": base, **{f"rref_seg{bit}": step for bit, step in enumerate(segments)},
            "rref32_ohm": resistances[MIDDLE_CODE]}


def quadratic_at(x, y, target):
    # value and slope at the target of the parabola through the three samples nearest to it
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise ModelError("fewer than three distinct samples")
    if not x[0] <= target <= x[-1]:
        raise ModelError(f"{target:g} lies outside the simulated range {x[0]:g} to {x[-1]:g}")
    nearest = np.argsort(np.abs(x - target))[:3]
    c2, c1, c0 = np.polyfit(x[nearest], y[nearest], 2)
    return float(c0 + c1 * target + c2 * target ** 2), float(c1 + 2 * c2 * target)


def sense_parameters(htr, gate, heater, sense):
    # At each V(HTR) the ratio is read where the heater current is P_REF / V(HTR), on a parabola in
    # ln I through the gate sweep's three nearest points.
    htr, gate, heater, sense = (np.asarray(a, float) for a in (htr, gate, heater, sense))
    if np.any(heater <= 0) or np.any(sense <= 0):
        raise ModelError("a heater or sense current is not positive")
    voltages, ratios, slopes, gates = [], [], [], []
    for voltage in np.unique(np.round(htr, 9)):
        row = np.abs(htr - voltage) < 1e-6
        target = math.log(P_REF_W / voltage)
        current = np.log(heater[row])
        try:
            ratio, slope = quadratic_at(current, np.log(heater[row] / sense[row]), target)
            gate_voltage, _ = quadratic_at(current, gate[row], target)
        except ModelError as error:
            raise ModelError(f"sense ratio at {voltage:g} V: {error}") from None
        voltages.append(voltage)
        ratios.append(math.exp(ratio))
        slopes.append(slope)
        gates.append(gate_voltage)
    voltages = np.array(voltages)
    n0, (v1, v2, v3, v4), residual = relative_polynomial(voltages - V_REF, ratios, 4)
    return {"sense_n0": n0, "sense_v1": v1, "sense_v2": v2, "sense_v3": v3, "sense_v4": v4,
            "sense_i1": interpolate_at(voltages, slopes, V_REF),
            "gate_v": interpolate_at(voltages, gates, V_REF), "fit_sense_pct": residual * 100}


def conveyor_parameters(htr, copy, rref32):
    htr, copy = np.asarray(htr, float), np.asarray(copy, float)
    if np.any(htr <= 0) or np.any(copy <= 0):
        raise ModelError("a conveyor voltage or current is not positive")
    g0, (v1, v2, v3), residual = relative_polynomial(htr - V_REF, copy * rref32 / htr, 3)
    return {"conv_g0": g0, "conv_v1": v1, "conv_v2": v2, "conv_v3": v3, "fit_conv_pct": residual * 100}


def vtoi_parameters(control, unit, ictrl):
    control, unit, ictrl = (np.asarray(a, float) for a in (control, unit, ictrl))
    if np.any(control <= 0) or np.any(unit <= 0) or np.any(ictrl <= 0):
        raise ModelError("a V-to-I voltage or current is not positive")
    u0, (u1, u2), unit_residual = relative_polynomial(control - VCTRL_REF, unit * RC_OHM / control, 2)
    c0, (c1, c2), control_residual = relative_polynomial(control - VCTRL_REF, ictrl / (3 * unit / 8), 2)
    return {"vtoi_u0": u0, "vtoi_u1": u1, "vtoi_u2": u2, "vtoi_c0": c0, "vtoi_c1": c1, "vtoi_c2": c2,
            "iu_ref": interpolate_at(control, unit, VCTRL_REF),
            "fit_vtoi_pct": max(unit_residual, control_residual) * 100}


def ea_parameters(current, gate, sum_voltage, target_gate):
    # Iea = Ictrl - IOUT is the net current into SUM that holds GATE where the driver needs it.
    residual, index = crossing(current, gate, target_gate)
    voltage = interpolate_at(current[index:index + 2], sum_voltage[index:index + 2], residual) \
        if index + 1 < len(current) else float(sum_voltage[index])
    return {"ea_i0": residual, "sum_v": voltage}


def core_ratio(x, y, unit, out):
    x, y, unit, out = (np.asarray(a, float) for a in (x, y, unit, out))
    if np.any(x <= 0) or np.any(y <= 0) or np.any(unit <= 0) or np.any(out <= 0):
        raise ModelError("a core current is not positive")
    return out / (3 * x * y / (8 * unit)), np.log(x / y), np.sqrt(x * y) / unit - 1


def core_terms(u, s):
    u, s = np.asarray(u, float), np.asarray(s, float)
    return np.column_stack([np.ones_like(u), u, u ** 2, u ** 3, u ** 4, s, s * u, s ** 2])


def core_parameters(grids, level):
    # ln f = ln f0 + u1 u + ... + u4 u^4 + s1 s + su s u + s2 s^2 over the three scale sweeps, with
    # u = ln(IX/IY) and s = sqrt(IX IY)/IU - 1. The level sweep then sets the terms in ln(IU/iu_ref),
    # iu_ref being the IU that the scale sweeps delivered.
    u_all, s_all, f_all, units = [], [], [], []
    for x, y, unit, out in grids:
        f, u, s = core_ratio(x, y, unit, out)
        u_all.append(u)
        s_all.append(s)
        f_all.append(f)
        units.append(np.asarray(unit, float))
    u_all, s_all, f_all, units = (np.concatenate(a) for a in (u_all, s_all, f_all, units))
    if np.ptp(s_all) < 0.05:
        raise ModelError("the core sweeps do not span the level")
    if np.ptp(units) > 1e-3 * np.mean(units):
        raise ModelError("IU moves during the core's ratio sweeps")
    iu_ref = float(np.mean(units))
    terms = core_terms(u_all, s_all)
    coefficients = np.linalg.lstsq(terms, np.log(f_all), rcond=None)[0]
    residual = float(np.max(np.abs(np.exp(terms @ coefficients) / f_all - 1)))

    f, u, s = core_ratio(*level)
    li = np.log(np.asarray(level[2], float) / iu_ref)
    if np.min(li) > -0.1 or np.max(li) < 0.1:
        raise ModelError("the core's level sweep does not span IU")
    rest = np.log(f) - core_terms(u, s) @ coefficients
    i1, i2, i3 = np.linalg.lstsq(np.column_stack([li, li ** 2, li ** 3]), rest, rcond=None)[0]
    level_residual = float(np.max(np.abs(rest - i1 * li - i2 * li ** 2 - i3 * li ** 3)))

    names = ["core_f0", "core_u1", "core_u2", "core_u3", "core_u4", "core_s1", "core_su", "core_s2"]
    parameters = dict(zip(names, (float(c) for c in coefficients)))
    parameters["core_f0"] = math.exp(parameters["core_f0"])
    parameters.update({"core_i1": float(i1), "core_i2": float(i2), "core_i3": float(i3), "core_iu_ref": iu_ref,
                       "fit_core_pct": max(residual, level_residual) * 100})
    return parameters


def core_at(parameters, u, s=0.0, li=0.0):
    terms = core_terms(np.array([u]), np.array([s]))[0]
    names = ["core_u1", "core_u2", "core_u3", "core_u4", "core_s1", "core_su", "core_s2"]
    exponent = sum(parameters[name] * term for name, term in zip(names, terms[1:]))
    exponent += parameters["core_i1"] * li + parameters["core_i2"] * li ** 2 + parameters["core_i3"] * li ** 3
    return parameters["core_f0"] * math.exp(exponent)


# SUPPLY AND TEMPERATURE

def operating_figures(parameters, iu, u):
    # Each block's figure at the 1 kOhm operating point, whose factors the model scales. The core's is
    # taken at the reference condition's IU and ln(IX/IY), since the model feeds it the currents that
    # the other blocks set at each condition.
    return {"rref": parameters["rref32_ohm"], "sense": parameters["sense_n0"], "conv": parameters["conv_g0"],
            "vtoi_u": parameters["vtoi_u0"], "vtoi_c": parameters["vtoi_c0"],
            "core": core_at(parameters, u, li=math.log(iu / parameters["core_iu_ref"])),
            "ea": parameters["ea_i0"]}


FACTOR_NAMES = {"rref": ("rref_l", "rref_t"), "sense": ("sense_l", "sense_t"), "conv": ("conv_l", "conv_t"),
                "vtoi_u": ("vtoi_ul", "vtoi_ut"), "vtoi_c": ("vtoi_cl", "vtoi_ct"), "core": ("core_l", "core_t"),
                "ea": ("ea_l", "ea_t")}


def quadratic_factor(offsets, changes):
    # change = a1 d + a2 d^2, through zero at the reference, least squares over the other points
    offsets, changes = np.asarray(offsets, float), np.asarray(changes, float)
    if len(offsets) < 2 or len(set(np.round(offsets, 9))) < 2 or np.any(np.abs(offsets) < 1e-9):
        raise ModelError("a supply or temperature factor needs two points away from the reference")
    a1, a2 = np.linalg.lstsq(np.column_stack([offsets, offsets ** 2]), changes, rcond=None)[0]
    return float(a1), float(a2)


def factors(reference, others, key):
    # others: (offset, figures) pairs at one supply or one temperature each
    out = {}
    for name, (line, heat) in FACTOR_NAMES.items():
        prefix = line if key == "vdd" else heat
        if name == "ea":
            changes = [figures[name] - reference[name] for _, figures in others]
        else:
            changes = [figures[name] / reference[name] - 1 for _, figures in others]
        a1, a2 = quadratic_factor([offset for offset, _ in others], changes)
        out[f"{prefix}1"], out[f"{prefix}2"] = a1, a2
    return out


def combine(main, conditions):
    # main: the parameters at the reference condition; conditions: (vdd, temp, parameters) of the others
    model = {name: value for name, value in main.items() if name in MODEL_PARAMETERS}
    iu = main["iu_ref"]
    u = math.log(main["rref32_ohm"] / (main["sense_n0"] * R_REF_OHM))
    reference = operating_figures(main, iu, u)
    supplies = [(vdd - main["vref"], operating_figures(p, iu, u)) for vdd, temp, p in conditions
                if abs(temp - main["tref"]) < 1e-9]
    temperatures = [(temp - main["tref"], operating_figures(p, iu, u)) for vdd, temp, p in conditions
                    if abs(vdd - main["vref"]) < 1e-9]
    if supplies:
        model.update(factors(reference, supplies, "vdd"))
    if temperatures:
        model.update(factors(reference, temperatures, "temp"))
    return model


MODEL_PARAMETERS = (
    "vref", "tref", "rref_base", *[f"rref_seg{bit}" for bit in range(BITS)],
    "sense_n0", "sense_v1", "sense_v2", "sense_v3", "sense_v4", "sense_i1",
    "conv_g0", "conv_v1", "conv_v2", "conv_v3",
    "vtoi_u0", "vtoi_u1", "vtoi_u2", "vtoi_c0", "vtoi_c1", "vtoi_c2",
    "core_iu_ref", "core_f0", "core_u1", "core_u2", "core_u3", "core_u4", "core_s1", "core_su", "core_s2",
    "core_i1", "core_i2", "core_i3", "ea_i0",
)


# BLOCK DECKS

def deck_head(title, header, netlist, temperature, vdd):
    return "\n".join([
        f"Answatt model block: {title}",
        f".include {header}",
        f".include {netlist}",
        f".temp {temperature:g}",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 {vdd:g}",
        "xbias vdd 0 pb nb pc nc aw_bias",
        "",
    ])


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines,
                      ".endc", ".end", ""])


def code_pins(code, vdd):
    return {bit: (f"{vdd:g}" if code >> bit & 1 else "0") for bit in range(BITS)}


def rref_deck(head, vdd):
    codes = sorted({0, MIDDLE_CODE, *(1 << bit for bit in range(BITS))})
    body = [
        "* REFERENCE RESISTOR",
        "* RREF is held at 1 V, V(HTR) at 1 kOhm, and the pins at the rails. Rc idles.",
        "vrref rref 0 1",
        "xrref rref rc 0 vdd t0 t1 t2 t3 t4 t5 aw_rref",
        *[f"vt{bit} t{bit} 0 0" for bit in range(BITS)],
        "",
    ]
    steps = []
    for code in codes:
        steps += [f"alter vt{bit} dc = {level}" for bit, level in code_pins(code, vdd).items()]
        steps += ["op", f"let rref_code{code} = -1 / i(vrref)", f"print rref_code{code}"]
    return head + "\n".join(body) + "\n" + control(steps), codes


def sense_deck(head, vdd, iy, iu, sum_v):
    low, high, step = SENSE_GATE_TO_VDD
    start, stop, htr_step = SENSE_HTR
    body = [
        "* DRIVER AND SENSE",
        "* HTR is held, and the gate swept from VDD at each V(HTR) for the heater current of 1 mW.",
        "* The clamp unit drains into VSS, so that the current of vhtr is the heater's alone.",
        "vhtr htr 0 1",
        "vgate gate vdd -1.4",
        "xdriver vdd gate htr sns 0 aw_driver",
        "xsense vdd 0 htr sns ixs pb nb pc nc aw_sense",
        "vix ixs ix 0",
        "",
        "* CORE AS THE LOAD OF IX",
        f"iiy vdd iy dc {iy:.6g}",
        f"iiu vdd iu dc {iu:.6g}",
        "xcore vdd 0 ix iy iu iout pb aw_tlcore",
        f"vsum iout 0 {sum_v:.6g}",
        "",
    ]
    steps = [f"dc vgate {low:g} {high:g} {step:g} vhtr {start:g} {stop:g} {htr_step:g}",
             "let htr = v(htr)", "let gate = v(gate)", "let heater = i(vhtr)", "let sense = i(vix)",
             "wrdata sense.txt htr gate heater sense"]
    rows = points(low, high, step) * points(start, stop, htr_step)
    return head + "\n".join(body) + "\n" + control(steps), rows


def ea_deck(head):
    start, stop, step = EA_SUM_NA
    body = [
        "* ERROR AMPLIFIER",
        "* SUM takes the net current of Ictrl and IOUT in nA, GATE drives the driver, and HTR and SNS",
        "* sit at 1 V. GATE also drives the guard, and the clamp unit drains into VSS.",
        "vhtr htr 0 1",
        "vsns sns 0 1",
        "vnet net 0 0",
        "bsum 0 sum i = v(net) * 1e-9",
        "xuvlo vdd 0 pb off offb aw_uvlo",
        "xea vdd 0 sum htr gate pb nb off offb gate aw_ea",
        "xdriver vdd gate htr sns 0 aw_driver",
        "",
    ]
    steps = [f"dc vnet {start:g} {stop:g} {step:g}", "let gate = v(gate)", "let sum = v(sum)",
             "wrdata ea.txt gate sum"]
    return head + "\n".join(body) + "\n" + control(steps), points(start, stop, step)


def vtoi_deck(head, ix, iy, sum_v):
    start, stop, step = VTOI_CONTROL
    pins = " ".join("vdd" if MIDDLE_CODE >> bit & 1 else "0" for bit in range(BITS))
    body = [
        "* V-TO-I CONVERTER",
        "* VCTRL through the 10 kOhm of the benches, Ictrl into SUM at the error amplifier's voltage",
        "vcontrol control 0 0.6",
        "rcontrol control vctrl 10k",
        "* the soft start's GATE sense held on, as once the driver conducts",
        "vgate gate 0 0",
        "xuvlo vdd 0 pb off offb aw_uvlo",
        "xvtoi vdd 0 vctrl rc pb nb pc ictrls ius off offb gate aw_vtoi",
        "* Rc in the reference resistor cell, whose Rref idles at code 32",
        f"xrref rref rc 0 vdd {pins} aw_rref",
        "victrl ictrls sum 0",
        "viu ius iu 0",
        f"vsum sum 0 {sum_v:.6g}",
        "",
        "* CORE AS THE LOAD OF IU",
        f"iix vdd ix dc {ix:.6g}",
        f"iiy vdd iy dc {iy:.6g}",
        "xcore vdd 0 ix iy iu sum pb aw_tlcore",
        "",
    ]
    steps = [f"dc vcontrol {start:g} {stop:g} {step:g}", "let control = v(vctrl)", "let unit = i(viu)",
             "let ictrl = i(victrl)", "wrdata vtoi.txt control unit ictrl"]
    return head + "\n".join(body) + "\n" + control(steps), points(start, stop, step)


def conveyor_deck(head, vdd, ix, iu, sum_v):
    start, stop, step = CONVEYOR_HTR
    pins = " ".join("vdd" if MIDDLE_CODE >> bit & 1 else "0" for bit in range(BITS))
    body = [
        "* VOLTAGE CONVEYOR",
        "vhtr htr 0 1",
        "xccii vdd 0 htr rref iys pb nb pc nc aw_ccii",
        f"xrref rref rc 0 vdd {pins} aw_rref",
        "viy iys iy 0",
        "",
        "* CORE AS THE LOAD OF IY",
        f"iix vdd ix dc {ix:.6g}",
        f"iiu vdd iu dc {iu:.6g}",
        "xcore vdd 0 ix iy iu iout pb aw_tlcore",
        f"vsum iout 0 {sum_v:.6g}",
        "",
    ]
    steps = [f"dc vhtr {start:g} {stop:g} {step:g}", "let htr = v(htr)", "let copy = i(viy)",
             "wrdata conveyor.txt htr copy"]
    return head + "\n".join(body) + "\n" + control(steps), points(start, stop, step)


def core_deck(head, iu, u_ref, sum_v):
    start, stop, step = CORE_RATIO
    low, high, level_step = CORE_LEVELS
    body = [
        "* INPUTS",
        "* IX and IY follow the swept ln(IX/IY) at the scale s of sqrt(IX IY)/IU, and all three the level",
        "* of IU. Each source has the 20 MOhm output resistance of a cascoded copy, and ammeters take the",
        "* currents delivered.",
        "vratio ratio 0 0",
        "vscale scale 0 1",
        "vlevel level 0 1",
        f"bix vdd ixs i = v(level) * {iu:.6g} * v(scale) * exp(v(ratio) / 2)",
        "rix vdd ixs 20meg",
        "vix ixs ix 0",
        f"biy vdd iys i = v(level) * {iu:.6g} * v(scale) * exp(-v(ratio) / 2)",
        "riy vdd iys 20meg",
        "viy iys iy 0",
        f"biu vdd ius i = v(level) * {iu:.6g}",
        "riu vdd ius 20meg",
        "viu ius iu 0",
        "",
        "* CORE",
        "* IOUT sinks from SUM at the error amplifier's voltage",
        "xcore vdd 0 ix iy iu iout pb aw_tlcore",
        f"vsum sum 0 {sum_v:.6g}",
        "viout sum iout 0",
        "",
    ]
    steps = []
    for index, scale in enumerate(CORE_SCALES):
        steps += [f"alter vscale dc = {scale:g}", f"dc vratio {start:g} {stop:g} {step:g}",
                  "let x = i(vix)", "let y = i(viy)", "let unit = i(viu)", "let out = i(viout)",
                  f"wrdata core_scale{index}.txt x y unit out"]
    steps += ["alter vscale dc = 1", f"alter vratio dc = {u_ref:.6g}",
              f"dc vlevel {low:g} {high:g} {level_step:g}",
              "let x = i(vix)", "let y = i(viy)", "let unit = i(viu)", "let out = i(viout)",
              "wrdata core_level.txt x y unit out"]
    rows = points(low, high, level_step)
    return head + "\n".join(body) + "\n" + control(steps), points(start, stop, step), rows


# EXTRACTION

def extract(directory, header, netlist, vdd, temperature, level_iu=None):
    # One set of block simulations at one supply and temperature, in the order that passes each
    # block's operating point to the next: Rref, then the sense ratio and the driver's gate, the
    # error amplifier's residual and SUM, the V-to-I converter, the conveyor and the core.
    directory = Path(directory)
    tag = f"{vdd:g}v_{temperature:g}c"

    def head(title):
        return deck_head(f"{title} at {vdd:g} V and {temperature:g} C", header, netlist, temperature, vdd)

    parameters = {"vref": vdd, "tref": temperature}

    # Rref
    folder = directory / f"model_{tag}"
    folder.mkdir(exist_ok=True)
    deck, codes = rref_deck(head("reference resistor"), vdd)
    output = run_block(folder, "rref", deck, temperature)
    printed = read_printed(output, [f"rref_code{code}" for code in codes])
    parameters.update(rref_parameters({code: printed[f"rref_code{code}"] for code in codes}))
    rref32 = parameters["rref32_ohm"]
    iy = V_REF / rref32
    iu = VCTRL_REF / RC_OHM
    ix = P_REF_W / V_REF / 100

    # sense
    # The core that loads IX runs at nominal IY, IU and SUM, which its input diode does not feel.
    deck, rows = sense_deck(head("sense ratio"), vdd, iy, iu, 0.88)
    run_block(folder, "sense", deck, temperature, ["sense.txt"])
    table = read_table(folder / "sense.txt", ("htr", "gate", "heater", "sense"), rows)
    parameters.update(sense_parameters(table["htr"], table["gate"], table["heater"], table["sense"]))

    # error amplifier
    deck, rows = ea_deck(head("error amplifier"))
    run_block(folder, "ea", deck, temperature, ["ea.txt"])
    table = read_table(folder / "ea.txt", ("gate", "sum"), rows)
    parameters.update(ea_parameters(table["sweep"] * 1e-9, table["gate"], table["sum"], parameters["gate_v"]))

    # V-to-I converter
    deck, rows = vtoi_deck(head("V-to-I converter"), ix, iy, parameters["sum_v"])
    run_block(folder, "vtoi", deck, temperature, ["vtoi.txt"])
    table = read_table(folder / "vtoi.txt", ("control", "unit", "ictrl"), rows)
    parameters.update(vtoi_parameters(table["control"], table["unit"], table["ictrl"]))

    # conveyor
    deck, rows = conveyor_deck(head("voltage conveyor"), vdd, ix, parameters["iu_ref"], parameters["sum_v"])
    run_block(folder, "conveyor", deck, temperature, ["conveyor.txt"])
    table = read_table(folder / "conveyor.txt", ("htr", "copy"), rows)
    parameters.update(conveyor_parameters(table["htr"], table["copy"], rref32))

    # core
    # Every condition sweeps the core at the reference condition's IU, so that its supply and
    # temperature factors leave out the change of IU, which the level terms carry.
    u_ref = math.log(rref32 / (parameters["sense_n0"] * R_REF_OHM))
    deck, rows, level_rows = core_deck(head("core"), level_iu or parameters["iu_ref"], u_ref, parameters["sum_v"])
    names = ("x", "y", "unit", "out")
    tables = [f"core_scale{index}.txt" for index in range(len(CORE_SCALES))] + ["core_level.txt"]
    run_block(folder, "core", deck, temperature, tables)
    grids = []
    for index in range(len(CORE_SCALES)):
        table = read_table(folder / f"core_scale{index}.txt", names, rows)
        grids.append(tuple(table[name] for name in names))
    table = read_table(folder / "core_level.txt", names, level_rows)
    parameters.update(core_parameters(grids, tuple(table[name] for name in names)))
    return parameters


# MODEL

def compile_model():
    # Compile beside the target and rename, so that corners run side by side never load half a file.
    target = ROOT / OSDI
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.stem}.{os.getpid()}.osdi")
    try:
        run = subprocess.run([OPENVAF, str(SOURCE.relative_to(ROOT)), "-o", str(partial.relative_to(ROOT))],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{OPENVAF} not found") from None
    if run.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise ModelError(f"{OPENVAF} failed on {SOURCE.name}: {run.stdout.strip()[-500:]}")
    os.replace(partial, target)
    return target


FACTOR_PARAMETERS = tuple(f"{prefix}{order}" for pair in FACTOR_NAMES.values() for prefix in pair for order in (1, 2))


def model_card(parameters):
    # Every block parameter must be given. The supply and temperature factors default to none, which
    # holds at the reference condition alone.
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"the model lacks parameters {missing}")
    names = MODEL_PARAMETERS + tuple(name for name in FACTOR_PARAMETERS if name in parameters)
    values = " ".join(f"{name}={float(parameters[name]):.12g}" for name in names)
    return "\n".join([
        "* VERILOG-A MODEL",
        f".model answatt_model answatt_va {values}",
        ".subckt answatt VDD VSS HTR VCTRL T0 T1 T2 T3 T4 T5",
        "nmodel VDD VSS HTR VCTRL T0 T1 T2 T3 T4 T5 answatt_model",
        ".ends answatt",
    ])


def model_load_deck(text, code, card, osdi, vdd, temperature):
    # The model runs the flatness deck's own sweep, with its pins at the code and the model in place
    # of the circuit.
    try:
        lines = trim.coded_load_lines(text, code)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    top = ".include cells/answatt.spice"
    if lines.count(top) != 1 or lines.count(".control") != 1:
        raise ModelError("the load deck does not include the top level once and hold one control section")
    lines[lines.index(top)] = f"{card}\n.param vdd={vdd:g}\n.temp {temperature:g}"
    lines[lines.index(".control")] = f".control\npre_osdi {osdi}"
    return "\n".join(lines) + "\n"


# FIGURES

def gap_pct(model, circuit, loads):
    missing = [load for load in loads if load not in model or load not in circuit]
    if missing:
        raise ModelError(f"no power at loads {missing}")
    for load in loads:
        for name, power in (("model", model[load]), ("circuit", circuit[load])):
            if not math.isfinite(power) or power <= 0:
                raise ModelError(f"the {name}'s power at {load} Ohm is not a positive number")
    return max(abs(model[load] / circuit[load] - 1) for load in loads) * 100


def speed_ratio(circuit_s, model_s):
    for name, value in (("circuit", circuit_s), ("model", model_s)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"the {name}'s sweep time is not a positive number: {value!r}")
    return circuit_s / model_s


def load_powers(text):
    names = {load: f"p_r{load}_mw" for load in curves.WIDE_LOADS}
    try:
        figures = curves.read_figures(text, names.values())
    except curves.CurveError as error:
        raise ModelError(f"load sweep: {error}") from None
    return {load: figures[name] for load, name in names.items()}


def timed_run(directory, name, text, temperature, kit=True):
    start = time.perf_counter()
    output = run_ngspice(directory, name, text, temperature, kit)
    return output, time.perf_counter() - start


# COMMANDS

def environment_of(environment):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise ModelError("not set: " + " ".join(missing))
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return (Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            vdd, temperature)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(environment):
    directory, header, netlist, vdd, temperature = environment_of(environment)

    # block parameters at the corner
    parameters = extract(directory, header, netlist, vdd, temperature)
    (directory / PARAMETER_FILE).write_text(json.dumps({"main": parameters}, indent=1) + "\n")
    osdi = compile_model()

    # trim code at 27 C, from the transistors
    try:
        result = trim.trim(trim.NgspiceMeasure(environment, trim.TRIM_TEMP))
    except trim.TrimError as error:
        raise ModelError(f"trim: {error}") from None
    code = result.code

    # The two load sweeps are timed alike: each is one ngspice run of the flatness deck's stepped
    # heater (150 us of transient at 10 ns steps, eight loads), from start to exit, parsing included.
    try:
        text = LOAD_DECK.read_text()
        circuit_deck = trim.trimmed_load_deck(text, code, header, netlist, temperature)
    except (OSError, trim.TrimError) as error:
        raise ModelError(f"load deck: {error}") from None
    circuit_output, circuit_s = timed_run(directory, f"model_circuit_code{code:02d}", circuit_deck, temperature)
    model_deck = model_load_deck(text, code, model_card(parameters), ROOT / OSDI, vdd,
                                 temperature)
    model_output, model_s = timed_run(directory, f"model_sweep_code{code:02d}", model_deck, temperature, kit=False)

    circuit, model = load_powers(circuit_output), load_powers(model_output)
    figures = {"code": code}
    for load in curves.WIDE_LOADS:
        figures[f"circuit_r{load}_mw"] = circuit[load]
        figures[f"model_r{load}_mw"] = model[load]
    figures["err_pct"] = gap_pct(model, circuit, curves.FLAT_LOADS)
    figures["wide_err_pct"] = gap_pct(model, circuit, curves.WIDE_LOADS)
    figures["circuit_sweep_s"] = circuit_s
    figures["model_sweep_s"] = model_s
    figures["speed_ratio"] = speed_ratio(circuit_s, model_s)
    for name in ("rref32_ohm", "sense_n0", "conv_g0", "vtoi_u0", "vtoi_c0", "core_f0", "sum_v",
                 "fit_sense_pct", "fit_conv_pct", "fit_vtoi_pct", "fit_core_pct"):
        figures[name] = parameters[name]
    figures["ea_residual_na"] = parameters["ea_i0"] * 1e9
    print_figures(figures)


def sweep_conditions(vdd, temperature):
    others = [(supply, temperature) for supply in SWEEP_SUPPLIES if abs(supply - vdd) > 1e-9]
    others += [(vdd, heat) for heat in SWEEP_TEMPERATURES if abs(heat - temperature) > 1e-9]
    return others


def run_blocks(environment):
    directory, header, netlist, vdd, temperature = environment_of(environment)
    main = extract(directory, header, netlist, vdd, temperature)
    conditions = []
    for supply, heat in sweep_conditions(vdd, temperature):
        conditions.append((supply, heat, extract(directory, header, netlist, supply, heat, main["iu_ref"])))
    model = combine(main, conditions)
    record = {"corner": environment.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temperature,
              "main": main, "conditions": [{"vdd": v, "temp": t, "parameters": p} for v, t, p in conditions],
              "model": model}
    (directory / PARAMETER_FILE).write_text(json.dumps(record, indent=1) + "\n")
    print_figures({"conditions": 1 + len(conditions), "rref32_ohm": main["rref32_ohm"],
                   "sense_n0": main["sense_n0"], "core_f0": main["core_f0"]})


# SWEEPS OF THE MODEL ALONE

def model_point_deck(card, osdi, vdd, temperature, code, analyses):
    pins = code_pins(code, vdd)
    lines = [
        "Answatt model alone",
        card,
        f".temp {temperature:g}",
        "* The model's curves are smooth, and a tight tolerance keeps their points within 1e-5.",
        ".options reltol=1e-6",
        "",
        "* SUPPLY, CONTROL AND HEATER",
        f"vsupply vdd 0 {vdd:g}",
        f"vcontrol vctrl 0 {VCTRL_REF:g}",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in pins.items()],
        "xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt",
        f"rheater htr 0 {R_REF_OHM:g}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analyses,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class ModelMeasure:
    # heater power of the model alone at 1 kOhm and one code, for the trim search
    def __init__(self, directory, card, osdi, vdd, temperature):
        self.directory, self.card, self.osdi = Path(directory), card, osdi
        self.vdd, self.temperature = vdd, temperature

    def __call__(self, code):
        deck = model_point_deck(self.card, self.osdi, self.vdd, self.temperature, code,
                                ["op", "let p_mw = v(htr) * v(htr) / 1k * 1e3", "print p_mw"])
        output = run_ngspice(self.directory, f"model_trim_code{code:02d}", deck, self.temperature, kit=False)
        return read_printed(output, ["p_mw"])["p_mw"]


def sweep_rows(corner, directory, parameters, osdi, vdd, temperature):
    card = model_card(parameters)
    try:
        code = trim.trim(ModelMeasure(directory, card, osdi, vdd, trim.TRIM_TEMP)).code
    except trim.TrimError as error:
        raise ModelError(f"trim of the model at {corner}: {error}") from None

    loads, supplies, temperatures = SWEEP_LOADS, SWEEP_SUPPLY_RANGE, SWEEP_TEMPERATURE_RANGE
    analyses = [
        f"dc rheater {loads[0]:g} {loads[1]:g} {loads[2]:g}", "let htr = v(htr)", "wrdata load.txt htr",
        f"dc vsupply {supplies[0]:g} {supplies[1]:g} {supplies[2]:g}", "let htr = v(htr)",
        "wrdata supply.txt htr",
        f"dc temp {temperatures[0]:g} {temperatures[1]:g} {temperatures[2]:g}", "let htr = v(htr)",
        "wrdata temperature.txt htr",
    ]
    deck = model_point_deck(card, osdi, vdd, temperature, code, analyses)
    for name in ("load.txt", "supply.txt", "temperature.txt"):
        (directory / name).unlink(missing_ok=True)
    run_ngspice(directory, f"model_sweeps_code{code:02d}", deck, None, kit=False)

    rows = []
    for sweep, name, grid in (("load", "load.txt", loads), ("supply", "supply.txt", supplies),
                              ("temperature", "temperature.txt", temperatures)):
        table = read_table(directory / name, ("htr",), points(*grid))
        for value, htr in zip(table["sweep"], table["htr"]):
            load = value if sweep == "load" else R_REF_OHM
            supply = value if sweep == "supply" else vdd
            heat = value if sweep == "temperature" else temperature
            rows.append({"corner": corner, "sweep": sweep, "rheater_ohm": load, "vdd_v": supply, "temp_c": heat,
                         "p_mw": htr * htr / load * 1e3})
    return code, rows


def run_sweeps(arguments):
    if len(arguments) != 2:
        raise ModelError("usage: model.py sweeps BLOCK_RUN_FOLDER OUT_FOLDER")
    blocks, out = Path(arguments[0]), Path(arguments[1])
    commit_file = out / "commit"
    try:
        commit = commit_file.read_text().strip()
    except OSError:
        raise ModelError(f"cannot read {commit_file}") from None
    if not commit:
        raise ModelError(f"{commit_file} is empty")
    osdi = compile_model()
    work = out / "model"
    work.mkdir(parents=True, exist_ok=True)

    rows, summary = [], []
    for corner in SWEEP_CORNERS:
        path = blocks / "spec" / "model_blocks" / corner / PARAMETER_FILE
        try:
            record = json.loads(path.read_text())
            parameters, vdd, temperature = record["model"], float(record["vdd"]), float(record["temp"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"cannot read the parameters of {corner} from {path}: {error}") from None
        folder = work / corner
        folder.mkdir(exist_ok=True)
        code, corner_rows = sweep_rows(corner, folder, parameters, osdi, vdd, temperature)
        rows += corner_rows
        summary.append((corner, code, corner_rows))

    with open(out / "sweeps.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=["corner", "sweep", "rheater_ohm", "vdd_v", "temp_c", "p_mw"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "rheater_ohm": f"{row['rheater_ohm']:g}", "vdd_v": f"{row['vdd_v']:g}",
                             "temp_c": f"{row['temp_c']:g}", "p_mw": f"{row['p_mw']:.6f}"})

    print(f"Model sweeps of commit {commit}, parameters from block simulations of that commit")
    for corner, code, corner_rows in summary:
        for sweep in ("load", "supply", "temperature"):
            powers = [row["p_mw"] for row in corner_rows if row["sweep"] == sweep]
            print(f"{corner} {sweep}: code {code}, {min(powers):.4f} to {max(powers):.4f} mW")
    print(f"{len(rows)} rows in {out / 'sweeps.csv'}")


COMMANDS = {"bench": run_bench, "blocks": run_blocks}


def main(arguments, environment):
    try:
        if len(arguments) == 1 and arguments[0] in COMMANDS:
            COMMANDS[arguments[0]](environment)
        elif arguments and arguments[0] == "sweeps":
            run_sweeps(arguments[1:])
        else:
            print("usage: model.py bench | blocks | sweeps BLOCK_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
            return 2
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
