import os
import re
import sys
from pathlib import Path

# Plant for the substrate tests: one value of vds, id and isub for each PMOS of substrate_cells.spice
DEVICES = {
    "xcore.xmhigh": {"vds": 2.4, "id": 5e-6, "isub": 2e-7},
    "xcore.xmlow": {"vds": 1.4, "id": 2e-5, "isub": 3e-6},
    "xvtoi.xmreverse": {"vds": -1.6, "id": 1e-5, "isub": 1e-9},
}

deck = Path(sys.argv[-1]).read_text()
header = re.search(r"^\.include (\S*header\S*)$", deck, re.M)[1]
temperature = float(re.search(r"^\.temp (\S+)$", Path(header).read_text(), re.M)[1])

mode = os.environ.get("FAKE_NGSPICE", "good")
print(f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000")
if mode == "error":
    print("Error: no such vector @m.xdut.xcore.xmhigh.msky130_fd_pr__pfet_g5v0d10v5[isub]")
print(f"p_op_mw = {0.012 if mode == 'dead' else 1.0031:e}")
for name, path, quantity in re.findall(r"^let (\w+) = @m\.xdut\.(\S+)\.m\w+\[(\w+)\]$", deck, re.M):
    value = DEVICES[path][quantity]
    if mode == "missing" and path == "xvtoi.xmreverse" and quantity == "isub":
        continue
    if mode == "nan" and path == "xcore.xmhigh" and quantity == "id":
        value = "nan"
    print(f"{name} = {value}")
if mode == "exit":
    sys.exit(1)
