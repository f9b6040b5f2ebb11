import os
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def fake_ngspice_path(tmp_path, script):
    """A PATH whose ngspice runs the case script instead of the simulator."""
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / script} \"$@\"\n")
    fake.chmod(0o755)
    return f"{tools}{os.pathsep}{os.environ['PATH']}"
