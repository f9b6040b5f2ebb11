#!/usr/bin/env python3
import importlib.util
import math
import os
import re
import string
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "crossings" / "substrate.sp"
TOP = ROOT / "cells" / "answatt.spice"
TRIM = ROOT / "trim" / "trim.py"

CELLS = ("aw_tlcore", "aw_vtoi")
DEVICE_UNDER_TEST = "xdut"
PMOS_MODEL = re.compile(r"sky130_fd_pr__pfet_\w+", re.I)
QUANTITIES = ("vds", "id", "isub")
THRESHOLD_V = 1.5
POWER_WINDOW_MW = (0.8696, 1.1765)


class SubstrateError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str

    @property
    def name(self):
        return self.path.replace(".", "_")

    def probe(self, quantity):
        # the kit wraps each transistor in a subcircuit whose BSIM4 instance is m plus the model's name
        return f"@m.{DEVICE_UNDER_TEST}.{self.path}.m{self.model}[{quantity}]"


@dataclass(frozen=True)
class Stress:
    device: Device
    vsd_v: float
    drain_a: float
    substrate_a: float

    @property
    def share_pct(self):
        return self.substrate_a / self.drain_a * 100.0


# NETLISTS

def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instances(text, cell):
    """The instance lines of one subcircuit, as (name, model) with the model the last word that is no parameter."""
    found, inside, result = 0, False, []
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            found += 1
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            if len(plain) < 3:
                raise SubstrateError(f"{cell}: cannot read the instance line {line!r}")
            result.append((plain[0].lower(), plain[-1].lower()))
    if found != 1:
        raise SubstrateError(f"the netlist defines {cell} {found} times instead of once")
    return result


def cell_instance(top_text, cell):
    names = [name for name, model in instances(top_text, "answatt") if model == cell.lower()]
    if len(names) != 1:
        raise SubstrateError(f"answatt places {cell} {len(names)} times instead of once")
    return names[0]


def pmos_devices(netlist_text, top_text, cells=CELLS):
    devices = []
    for cell in cells:
        prefix = cell_instance(top_text, cell)
        found = [Device(f"{prefix}.{name}", model) for name, model in instances(netlist_text, cell)
                 if PMOS_MODEL.fullmatch(model)]
        if not found:
            raise SubstrateError(f"{cell} holds no PMOS device")
        devices += found
    return devices


# DECK

def deck(template_text, header, netlist, devices):
    probes = []
    for device in devices:
        probes += [f"let {device.name}_{quantity} = {device.probe(quantity)}" for quantity in QUANTITIES]
        probes.append("print " + " ".join(f"{device.name}_{quantity}" for quantity in QUANTITIES))
    try:
        return string.Template(template_text).substitute(
            SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=str(ROOT), PROBES="\n".join(probes))
    except (KeyError, ValueError) as error:
        raise SubstrateError(f"the template has a placeholder that is not known: {error}") from None


# OUTPUT

def read_values(text, names):
    printed = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        printed.setdefault(name.lower(), []).append(word)
    values = {}
    for name in names:
        words = printed.get(name.lower(), [])
        if len(words) != 1:
            raise SubstrateError(f"expected one line '{name} = number', found {len(words)}")
        try:
            value = float(words[0])
        except ValueError:
            raise SubstrateError(f"{name} is not a number: {words[0]!r}") from None
        if not math.isfinite(value):
            raise SubstrateError(f"{name} is not finite: {words[0]!r}")
        values[name] = value
    return values


def checked_power(values, window=POWER_WINDOW_MW):
    power = values["p_op_mw"]
    if not window[0] <= power <= window[1]:
        raise SubstrateError(f"the operating point gives {power:.4g} mW, outside {window[0]} to {window[1]} mW, "
                             "so the circuit is not regulating")
    return power


def stressed(values, devices, threshold=THRESHOLD_V):
    # BSIM4 reports a PMOS's vds with the type's sign, as source minus drain
    result = []
    for device in devices:
        vsd = abs(values[f"{device.name}_vds"])
        drain = values[f"{device.name}_id"]
        if vsd <= threshold:
            continue
        if drain <= 0:
            raise SubstrateError(f"{device.path} carries no drain current ({drain:.3g} A) at {vsd:.3g} V")
        result.append(Stress(device, vsd, drain, values[f"{device.name}_isub"]))
    return result


def figures(power, devices, stresses):
    lines = [("p_op_mw", power), ("pmos_probed", len(devices)), ("pmos_above_1v5", len(stresses))]
    for stress in stresses:
        lines += [(f"{stress.device.name}_vsd_v", stress.vsd_v),
                  (f"{stress.device.name}_id_ua", stress.drain_a * 1e6),
                  (f"{stress.device.name}_isub_na", stress.substrate_a * 1e9),
                  (f"{stress.device.name}_isub_share_pct", stress.share_pct)]
    if stresses:
        lines += [("isub_max_na", max(stress.substrate_a for stress in stresses) * 1e9),
                  ("isub_share_max_pct", max(stress.share_pct for stress in stresses))]
    return lines


# COMMAND

def load_trim():
    specification = importlib.util.spec_from_file_location("trim", TRIM)
    trim = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(trim)
    return trim


def run(environment):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise SubstrateError("not set: " + " ".join(missing))
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
        netlist_text = Path(environment["SIGNOFF_NETLIST"]).read_text()
        top_text = TOP.read_text()
        template_text = TEMPLATE.read_text()
    except ValueError:
        raise SubstrateError("SIGNOFF_TEMP is not a number") from None
    except OSError as error:
        raise SubstrateError(f"cannot read {error.filename}: {error.strerror}") from None

    devices = pmos_devices(netlist_text, top_text)
    text = deck(template_text, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], devices)

    trim = load_trim()
    try:
        output = trim.run_ngspice(Path(environment["SIGNOFF_DIR"]), "substrate", text)
        trim.check_run(output, temperature)
    except trim.TrimError as error:
        raise SubstrateError(str(error)) from None

    names = ["p_op_mw"] + [f"{device.name}_{quantity}" for device in devices for quantity in QUANTITIES]
    values = read_values(output, names)
    power = checked_power(values)
    return figures(power, devices, stressed(values, devices))


def main(environment):
    try:
        lines = run(environment)
    except SubstrateError as error:
        print(f"substrate.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
