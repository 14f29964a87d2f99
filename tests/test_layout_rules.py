"""Tests of the latch-up and wide-metal spacing rules."""

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
RULES = os.path.join(HERE, "..", "layout", "rules.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(folder, name, boxes):
    """A GDS file holding one cell of rectangles, given in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in boxes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def run(*paths):
    result = subprocess.run([PYTHON, RULES, *paths], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)), (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def pair(layer, width, run_length, space, other_width=0.2):
    """A wide line and a narrow one beside it over the given run."""
    return [(layer, (0, 0, run_length, width)), (layer, (0, width + space, run_length, width + space + other_width))]


# Latch-up

def test_n_active_near_a_tie_passes(tmp_path):
    path = write(tmp_path, "near", [(ACTIV, (0, 0, 2, 2))] + tie(19.5, 0.5))
    assert run(path).returncode == 0


def test_n_active_far_from_a_tie_fails(tmp_path):
    path = write(tmp_path, "far", [(ACTIV, (0, 0, 2, 2))] + tie(23, 0.5))
    result = run(path)
    assert result.returncode == 1
    assert "LU.b at (0.000, 0.000; 2.000, 2.000)" in result.stdout


def test_far_end_of_a_long_n_active_fails(tmp_path):
    path = write(tmp_path, "long", [(ACTIV, (0, 0, 40, 1))] + tie(-2, 0))
    result = run(path)
    assert result.returncode == 1
    assert "LU.b at (19.000, 0.000; 40.000, 1.000)" in result.stdout


def test_uncontacted_or_well_ties_do_not_count(tmp_path):
    bare = [(ACTIV, (10, 0, 11, 1)), (PSD, (9.9, -0.1, 11.1, 1.1))]
    in_well = tie(10, 5) + [(NWELL, (9, 4, 12, 7))]
    path = write(tmp_path, "untied", [(ACTIV, (0, 0, 2, 2))] + bare + in_well + tie(30, 0))
    assert run(path).returncode == 1


def test_n_active_in_a_well_is_exempt(tmp_path):
    path = write(tmp_path, "tap", [(ACTIV, (0, 0, 2, 2)), (NWELL, (-1, -1, 3, 3))])
    assert run(path).returncode == 0


# Space beside a wide line

@pytest.mark.parametrize("layer, width, space, expected", [
    (METAL1, 0.5, 0.23, 0),
    (METAL1, 0.5, 0.20, 1),
    (METAL1, 0.3, 0.20, 0),
    (METAL2, 0.6, 0.25, 0),
    (METAL2, 0.6, 0.22, 1),
    (METAL2, 0.39, 0.22, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, space, expected):
    path = write(tmp_path, "lines", pair(layer, width, 5.0, space))
    assert run(path).returncode == expected


def test_two_wide_lines_too_close_fail(tmp_path):
    path = write(tmp_path, "both", pair(METAL2, 0.6, 5.0, 0.22, other_width=0.6))
    result = run(path)
    assert result.returncode == 1
    assert result.stdout.count("violation M2.e") == 1


def test_short_run_beside_a_wide_line_passes(tmp_path):
    path = write(tmp_path, "short", [(METAL2, (0, 0, 5, 0.6)), (METAL2, (1, 0.82, 1.9, 1.02))])
    assert run(path).returncode == 0


@pytest.mark.parametrize("run_length, space, expected", [
    (12.0, 0.65, 0),
    (12.0, 0.5, 1),
    (9.0, 0.5, 0),
])
def test_space_beside_a_very_wide_line(tmp_path, run_length, space, expected):
    path = write(tmp_path, "plate", [(METAL2, (0, 0, 20, 12)), (METAL2, (0, 12 + space, run_length, 12.5 + space))])
    result = run(path)
    assert result.returncode == expected
    if expected:
        assert "violation M2.f" in result.stdout and "violation M2.e" not in result.stdout


@pytest.mark.parametrize("run_length, space, expected", [
    (60.0, 5.5, 0),
    (60.0, 4.0, 1),
    (40.0, 4.0, 0),
])
def test_space_beside_a_wide_top_metal(tmp_path, run_length, space, expected):
    path = write(tmp_path, "top", [(TOPMETAL2, (0, 0, 80, 6)), (TOPMETAL2, (0, 6 + space, run_length, 8 + space))])
    result = run(path)
    assert result.returncode == expected
    if expected:
        assert "TM2.bR at (0.000, 6.000;" in result.stdout and "TopMetal2 4.000 um" in result.stdout


# Inputs

def test_missing_input_fails(tmp_path):
    result = run(os.path.join(tmp_path, "absent.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_input_fails(tmp_path):
    path = os.path.join(tmp_path, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert run(path).returncode == 2
