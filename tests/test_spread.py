import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("spread", ROOT / "benches" / "spread.py")
spread = importlib.util.module_from_spec(specification)
specification.loader.exec_module(spread)

HEADER = "row,where,value,unit,netlist\n"


def values_file(path, values, row="untrimmed", extra=""):
    lines = [f"{row},tt sample {i},{value},%,schematic\n" for i, value in enumerate(values, 1)]
    path.write_text(HEADER + "trimmed,tt sample 1,0.2,%,schematic\n" + "".join(lines) + extra)
    return path


def run(capsys, path):
    code = spread.main([str(path)], {})
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return code, figures


# KNOWN ANSWERS

def test_mean_and_sigma(tmp_path, capsys):
    values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]

    code, figures = run(capsys, values_file(tmp_path / "values.csv", values))

    assert code == 0
    assert figures["samples"] == 8
    assert figures["mean_pct"] == pytest.approx(5.0)
    assert figures["sigma_pct"] == pytest.approx(math.sqrt(32 / 7))
    assert figures["least_pct"] == 2.0
    assert figures["greatest_pct"] == 9.0


@pytest.mark.parametrize("values, worst, value", [
    ([1.0, -12.5, 16.0], 2, -12.5),
    ([1.0, 16.0, -12.5], 3, -12.5),
    ([1.0, -11.0, 17.2], 3, 17.2),
    ([1.0, 17.2, -11.0], 2, 17.2),
])
def test_worst_sample_is_nearest_an_edge_of_the_reach(tmp_path, capsys, values, worst, value):
    code, figures = run(capsys, values_file(tmp_path / "values.csv", values))

    assert code == 0
    assert figures["worst_sample"] == worst
    assert figures["worst_pct"] == value


def test_counts_outside_the_reach_and_the_target(tmp_path, capsys):
    values = [-14.0, -10.0, 0.0, 13.0, 14.0, 18.0]

    code, figures = run(capsys, values_file(tmp_path / "values.csv", values))

    assert code == 0
    assert figures["outside_reach"] == 2
    assert figures["outside_target"] == 4


def test_other_rows_are_left_out(tmp_path, capsys):
    path = values_file(tmp_path / "values.csv", [1.0, 2.0, 3.0], extra="untrimmedx,tt sample 9,99,%,schematic\n")

    code, figures = run(capsys, path)

    assert code == 0
    assert figures["samples"] == 3
    assert figures["greatest_pct"] == 3.0


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    code, figures = run(capsys, tmp_path / "absent.csv")

    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("text", [
    "",
    "row,where\nuntrimmed,tt sample 1\n",
    HEADER + "untrimmed,tt sample 1,1.0,%,schematic\nuntrimmed,tt sample 2,abc,%,schematic\nuntrimmed,tt sample 3,2,%,schematic\n",
    HEADER + "untrimmed,tt sample 1,1.0,%,schematic\nuntrimmed,tt sample 2,nan,%,schematic\nuntrimmed,tt sample 3,2,%,schematic\n",
    HEADER + "untrimmed,tt,1.0,%,schematic\nuntrimmed,tt sample 2,1.5,%,schematic\nuntrimmed,tt sample 3,2,%,schematic\n",
    HEADER + "untrimmed,tt sample 1,1.0,%,schematic\nuntrimmed,tt sample 1,1.5,%,schematic\nuntrimmed,tt sample 3,2,%,schematic\n",
    HEADER + "untrimmed,tt sample 1,1.0,%,schematic\nuntrimmed,tt sample 2,1.5,%,schematic\n",
])
def test_garbled_input_fails(tmp_path, capsys, text):
    path = tmp_path / "values.csv"
    path.write_text(text)

    code, figures = run(capsys, path)

    assert code == 1
    assert figures == {}
