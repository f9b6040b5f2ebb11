import os
import re
import sys
from pathlib import Path

# Plant for the command tests: 0.5% a code, 1 mW at code 29.6 and 27 C, -0.1%/K
deck = Path(sys.argv[-1]).read_text()
code = sum(1 << bit for bit in range(6) if re.search(rf"^rt{bit} t{bit} (vdd|supply) 10k$", deck, re.M))
temperature = float(re.search(r"^\.temp (\S+)$", deck, re.M)[1])
power = (1 + 0.005 * (code - 29.6)) * (1 - 0.001 * (temperature - 27))

mode = os.environ.get("FAKE_NGSPICE", "good")
if mode == "wrong_temperature":
    temperature += 1
print(f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000")
if mode == "error":
    print("Error: measure  p_avg  (AVG) : out of interval")
if mode == "twice":
    print(f"p_mw = {power:e}")
# The load sweep gets 2% more power at 0.5 kOhm and 3% less at 2.2 kOhm.
loads = {400: 1.0, 500: 1.02, 707: 1.0, 1000: 1.0, 1299: 1.0, 1500: 1.0, 2200: 0.97}
if re.search(r"^vload ", deck, re.M):
    for load, factor in loads.items():
        if not (mode == "missing_load" and load == 707):
            print(f"p_r{load}_mw = {power * factor:e}")
elif mode != "missing":
    print(f"p_mw = {'nan' if mode == 'nan' else f'{power:e}'}")
if mode == "exit":
    sys.exit(1)
