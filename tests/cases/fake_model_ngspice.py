import math
import os
import re
import sys
import time
from pathlib import Path

# Plant for the model bench's command tests. Each block deck gets tables from known functions:
#   Rref = (72700 + 433 code)(1 + 1e-3 dT)(1 + 0.002 dV)
#   N = 100 (1 + 0.02 (V - 1))(1 + 2e-5 dT)(I V / 1 mW)^-0.001, heater = 1 mA ((VDD - gate - 0.9) / 0.53)^2
#   Iea = 2 nA + 0.01 nA/K dT, at GATE = VDD - 1.43 V, SUM = 0.88 V + 1 V/uA Iea
#   IU = 0.996 (1 + 0.01 (VCTRL - 0.6)) VCTRL / 55.2 kOhm, Ictrl = 1.001 (3/8) IU
#   IY = 1.0005 (1 + 0.001 (V - 1)) V / Rref(32)
#   f = 1.01 exp(0.05 u - 0.1 s - 0.05 li)(1 - 0.001 dV), u = ln(IX/IY), s = sqrt(IX IY)/IU - 1,
#   li = ln(IU / IU of the deck)
# with dT = T - 27 and dV = VDD - 3.3. The trim decks and the circuit's load sweep get powers as in
# fake_ngspice.py, and the model's own sweep runs the real ngspice named by REAL_NGSPICE.

arguments = sys.argv[1:]
deck_path = Path(arguments[-1])
deck = deck_path.read_text()
title = deck.splitlines()[0]
mode = os.environ.get("FAKE_NGSPICE", "good")

if "pre_osdi" in deck:
    os.execv(os.environ["REAL_NGSPICE"], [os.environ["REAL_NGSPICE"], *arguments])

temperature = float(re.findall(r"^\.temp (\S+)$", deck, re.M)[-1])
supply = re.search(r"^vsupply vdd 0 (\S+)$", deck, re.M)
vdd = float(supply[1]) if supply else 3.3
dt, dv = temperature - 27, vdd - 3.3


def rref(code):
    return (72700 + 433 * code) * (1 + 1e-3 * dt) * (1 + 0.002 * dv)


def frange(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


def write(name, columns, rows):
    if mode == "missing_table" and name == "core_level.txt":
        return
    lines = [" ".join(["v-sweep", *columns])]
    for row in rows:
        lines.append(" ".join(f"{value:.12e}" for value in row))
    if mode == "garbled_table" and name == "sense.txt":
        lines[3] = lines[3].replace("e", "x", 1)
    (deck_path.parent / name).write_text("\n".join(lines) + "\n")


print("Note: Compatibility modes selected: hs a" if mode != "no_hsa" else "Note: no compatibility mode")
print(f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000")
if mode == "error" and "error amplifier" in title:
    print("Error: no such vector gate")
if mode == "exit" and "sense ratio" in title:
    sys.exit(1)

control = deck[deck.index(".control"):].splitlines()

if "reference resistor" in title:
    levels = {}
    for line in control:
        match = re.fullmatch(r"alter vt(\d) dc = (\S+)", line)
        if match:
            levels[int(match[1])] = float(match[2])
        match = re.fullmatch(r"print rref_code(\d+)", line)
        if match:
            code = sum(1 << bit for bit, level in levels.items() if level > vdd / 2)
            print(f"rref_code{match[1]} = {rref(code):.10e}")

elif "sense ratio" in title:
    low, high, step, start, stop, htr_step = map(float, re.search(
        r"^dc vgate (\S+) (\S+) (\S+) vhtr (\S+) (\S+) (\S+)$", deck, re.M).groups())
    rows = []
    for htr in frange(start, stop, htr_step):
        for offset in frange(low, high, step):
            gate = vdd + offset
            heater = 1e-3 * ((vdd - gate - 0.9) / 0.53) ** 2
            ratio = 100 * (1 + 0.02 * (htr - 1)) * (1 + 2e-5 * dt) * (heater * htr / 1e-3) ** -0.001
            rows.append((offset, htr, gate, heater, heater / ratio))
    write("sense.txt", ["htr", "gate", "heater", "sense"], rows)

elif "error amplifier" in title:
    start, stop, step = map(float, re.search(r"^dc vnet (\S+) (\S+) (\S+)$", deck, re.M).groups())
    residual = 2e-9 + 0.01e-9 * dt
    rows = []
    for net in frange(start, stop, step):
        current = net * 1e-9
        gate = vdd - 1.43 - (current - residual) * 1e8
        if mode == "no_crossing":
            gate = vdd
        rows.append((net, gate, 0.88 + 1e6 * current))
    write("ea.txt", ["gate", "sum"], rows)

elif "V-to-I converter" in title:
    start, stop, step = map(float, re.search(r"^dc vcontrol (\S+) (\S+) (\S+)$", deck, re.M).groups())
    rows = []
    for control_v in frange(start, stop, step):
        unit = 0.996 * (1 + 0.01 * (control_v - 0.6)) * control_v / 55.2e3
        rows.append((control_v, control_v, unit, 1.001 * 3 * unit / 8))
    write("vtoi.txt", ["control", "unit", "ictrl"], rows)

elif "voltage conveyor" in title:
    start, stop, step = map(float, re.search(r"^dc vhtr (\S+) (\S+) (\S+)$", deck, re.M).groups())
    rows = [(htr, htr, 1.0005 * (1 + 0.001 * (htr - 1)) * htr / rref(32)) for htr in frange(start, stop, step)]
    write("conveyor.txt", ["htr", "copy"], rows)

elif "core" in title:
    iu = float(re.search(r"^biu vdd ius i = v\(level\) \* (\S+)$", deck, re.M)[1])
    state = {"vscale": 1.0, "vratio": 0.0, "vlevel": 1.0}
    rows = []
    for line in control:
        match = re.fullmatch(r"alter (\w+) dc = (\S+)", line)
        if match:
            state[match[1]] = float(match[2])
        match = re.fullmatch(r"dc (\w+) (\S+) (\S+) (\S+)", line)
        if match:
            rows = []
            for value in frange(*map(float, match.groups()[1:])):
                point = dict(state, **{match[1]: value})
                unit = point["vlevel"] * iu
                x = unit * point["vscale"] * math.exp(point["vratio"] / 2)
                y = unit * point["vscale"] * math.exp(-point["vratio"] / 2)
                u, s, li = math.log(x / y), math.sqrt(x * y) / unit - 1, math.log(point["vlevel"])
                f = 1.01 * math.exp(0.05 * u - 0.1 * s - 0.05 * li) * (1 - 0.001 * dv)
                rows.append((value, x, y, unit, f * 3 * x * y / (8 * unit)))
        match = re.fullmatch(r"wrdata (\S+) x y unit out", line)
        if match:
            write(match[1], ["x", "y", "unit", "out"], rows)

elif title == "Answatt power at one trim code":
    code = sum(1 << bit for bit in range(6) if re.search(rf"^rt{bit} t{bit} (vdd|supply) 10k$", deck, re.M))
    print(f"p_mw = {1 + 0.005 * (code - 29.6):e}")

elif title == "Answatt power against heater resistance":
    # the circuit's load sweep, 1 mW but 0.99 mW at 707 Ohm, slow enough to time
    time.sleep(0.5)
    for load in (400, 500, 707, 1000, 1299, 1500, 2200):
        if not (mode == "missing_load" and load == 707):
            print(f"p_r{load}_mw = {0.99 if load == 707 else 1.0:e}")

else:
    sys.exit(f"fake ngspice: unknown deck {title!r}")
