import importlib.util
import os
import subprocess
import sys

import pytest
from fake_tools import fake_ngspice_path

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "substrate_cells.spice").read_text()

specification = importlib.util.spec_from_file_location("substrate", ROOT / "crossings" / "substrate.py")
substrate = importlib.util.module_from_spec(specification)
specification.loader.exec_module(substrate)

TOP = """.subckt answatt VDD VSS HTR VCTRL
xvtoi VDD VSS VCTRL PB NB PC SUM IU aw_vtoi
xcore VDD VSS IX IY IU SUM PB NB aw_tlcore
.ends answatt
"""


# NETLISTS

def test_finds_the_pmos_devices_of_both_cells_only():
    devices = substrate.pmos_devices(CELLS, TOP)

    assert [device.path for device in devices] == ["xcore.xmhigh", "xcore.xmlow", "xvtoi.xmreverse"]
    assert {device.model for device in devices} == {"sky130_fd_pr__pfet_g5v0d10v5"}
    assert devices[0].probe("isub") == "@m.xdut.xcore.xmhigh.msky130_fd_pr__pfet_g5v0d10v5[isub]"
    assert devices[0].name == "xcore_xmhigh"


def test_finds_devices_in_the_real_cells():
    netlist = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in substrate.CELLS)
    devices = substrate.pmos_devices(netlist, substrate.TOP.read_text())

    assert devices
    assert all(device.path.split(".")[0] in ("xcore", "xvtoi") for device in devices)


@pytest.mark.parametrize("netlist, top", [
    (CELLS.replace(".subckt aw_vtoi", ".subckt aw_vtoi_old"), TOP),
    (CELLS + CELLS, TOP),
    (CELLS.replace("sky130_fd_pr__pfet_g5v0d10v5 w=10", "sky130_fd_pr__nfet_g5v0d10v5 w=10"), TOP),
    (CELLS, TOP.replace("xcore VDD", "* xcore VDD")),
    (CELLS, TOP + TOP),
])
def test_netlist_without_one_clear_cell_fails(netlist, top):
    with pytest.raises(substrate.SubstrateError):
        substrate.pmos_devices(netlist, top)


def test_deck_has_one_probe_for_each_quantity():
    devices = substrate.pmos_devices(CELLS, TOP)
    text = substrate.deck(substrate.TEMPLATE.read_text(), "/run/header.spice", "/run/cells.spice", devices)

    assert text.splitlines()[0].startswith("Answatt substrate current")
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert "let xvtoi_xmreverse_isub = @m.xdut.xvtoi.xmreverse.msky130_fd_pr__pfet_g5v0d10v5[isub]" in text
    assert "print xcore_xmlow_vds xcore_xmlow_id xcore_xmlow_isub" in text
    assert text.count("= @m.xdut.") == 9
    assert "$" not in text


# SELECTION

def device(name):
    return substrate.Device(f"xcore.{name}", "sky130_fd_pr__pfet_g5v0d10v5")


def values_of(table):
    return {f"xcore_{name}_{quantity}": value for name, row in table.items()
            for quantity, value in zip(substrate.QUANTITIES, row)}


def test_known_share_and_units():
    stresses = substrate.stressed(values_of({"a": (2.4, 5e-6, 2e-7)}), [device("a")])
    lines = dict(substrate.figures(1.0, [device("a")], stresses))

    assert lines["xcore_a_vsd_v"] == pytest.approx(2.4)
    assert lines["xcore_a_id_ua"] == pytest.approx(5.0)
    assert lines["xcore_a_isub_na"] == pytest.approx(200.0)
    assert lines["xcore_a_isub_share_pct"] == pytest.approx(4.0)
    assert lines["pmos_above_1v5"] == 1


def test_threshold_takes_the_voltage_across_either_way():
    table = {"over": (1.6, 1e-5, 1e-9), "under": (1.4, 1e-5, 1e-9), "reverse": (-1.6, 1e-5, 1e-9),
             "edge": (1.5, 1e-5, 1e-9)}
    devices = [device(name) for name in table]

    picked = [stress.device.path for stress in substrate.stressed(values_of(table), devices)]

    assert picked == ["xcore.over", "xcore.reverse"]


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_is_found_in_either_order(order):
    table = {"small": (2.0, 1e-5, 1e-9), "large": (2.0, 2e-6, 1e-7)}
    devices = [device(name) for name in order]
    lines = dict(substrate.figures(1.0, devices, substrate.stressed(values_of(table), devices)))

    assert lines["isub_max_na"] == pytest.approx(100.0)
    assert lines["isub_share_max_pct"] == pytest.approx(5.0)


def test_no_device_over_the_threshold_prints_no_worst():
    devices = [device("a")]
    lines = dict(substrate.figures(1.0, devices, substrate.stressed(values_of({"a": (1.0, 1e-5, 1e-12)}), devices)))

    assert lines["pmos_above_1v5"] == 0
    assert "isub_max_na" not in lines


def test_stressed_device_without_drain_current_fails():
    with pytest.raises(substrate.SubstrateError):
        substrate.stressed(values_of({"a": (2.0, 0.0, 1e-12)}), [device("a")])


# OUTPUT

GOOD = "p_op_mw = 1.0e+00\nxcore_a_vds = 2.4\nxcore_a_id = 5e-06\nxcore_a_isub = 2e-07\n"
NAMES = ["p_op_mw", "xcore_a_vds", "xcore_a_id", "xcore_a_isub"]


def test_reads_values():
    assert substrate.read_values(GOOD, NAMES)["xcore_a_isub"] == pytest.approx(2e-7)


@pytest.mark.parametrize("text", [
    GOOD.replace("xcore_a_isub = 2e-07\n", ""),
    GOOD + "xcore_a_isub = 2e-07\n",
    GOOD.replace("2e-07", "abc"),
    GOOD.replace("2e-07", "nan"),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(substrate.SubstrateError):
        substrate.read_values(text, NAMES)


@pytest.mark.parametrize("power", [0.012, 0.86, 1.18, 6.0])
def test_operating_point_outside_the_window_fails(power):
    with pytest.raises(substrate.SubstrateError):
        substrate.checked_power({"p_op_mw": power})


# COMMAND

def run_command(tmp_path, mode="good", **more):
    path = fake_ngspice_path(tmp_path, "fake_substrate_ngspice.py")
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    (work / "header.spice").write_text(".temp 70\n")
    (work / "cells.spice").write_text(CELLS)

    names = {"SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(work / "header.spice"),
             "SIGNOFF_NETLIST": str(work / "cells.spice"), "SIGNOFF_TEMP": "70",
             "PATH": path, "FAKE_NGSPICE": mode} | more
    run = subprocess.run([sys.executable, "crossings/substrate.py"], cwd=ROOT, env=names,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run.returncode, figures


def test_command(tmp_path):
    code, figures = run_command(tmp_path)

    assert code == 0
    assert figures["p_op_mw"] == pytest.approx(1.0031)
    assert figures["pmos_probed"] == 3
    assert figures["pmos_above_1v5"] == 2
    assert figures["xcore_xmhigh_isub_share_pct"] == pytest.approx(4.0)
    assert figures["xvtoi_xmreverse_vsd_v"] == pytest.approx(1.6)
    assert figures["xvtoi_xmreverse_isub_na"] == pytest.approx(1.0)
    assert "xcore_xmlow_isub_na" not in figures
    assert figures["isub_max_na"] == pytest.approx(200.0)


@pytest.mark.parametrize("mode", ["error", "exit", "missing", "nan", "dead"])
def test_command_fails_on_bad_runs(tmp_path, mode):
    code, figures = run_command(tmp_path, mode)

    assert code != 0
    assert figures == {}


def test_command_fails_at_another_temperature(tmp_path):
    code, figures = run_command(tmp_path, SIGNOFF_TEMP="27")

    assert code != 0
    assert figures == {}


def test_command_needs_environment():
    run = subprocess.run([sys.executable, "crossings/substrate.py"], cwd=ROOT, env={"PATH": os.environ["PATH"]},
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
