import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIXED_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def resistor_lines():
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for line in path.read_text().splitlines():
            if re.match(r"\s*x\S*\s.*\bsky130_fd_pr__res_", line, re.I):
                yield path.name, line


def test_cells_have_resistors_to_check():
    assert len(list(resistor_lines())) > 50


def test_every_resistor_is_a_fixed_width_device():
    # Magic draws res_high_po only at the kit's fixed widths, so a generic device could not be laid out.
    for name, line in resistor_lines():
        match = re.search(r"sky130_fd_pr__res_high_po_(\w+)", line)
        assert match and match[1] in FIXED_WIDTHS, f"{name}: {line}"
        width = re.search(r"\bw=(\S+)", line)
        if width:
            assert float(width[1]) == FIXED_WIDTHS[match[1]], f"{name}: {line}"
