"""Tests of the routing resistance that layout/extract.py adds to the tank nets."""

import os
import sys

import klayout.db as kdb
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import extract  # noqa: E402

ACTIV, METAL1, METAL2, VIA1, CONT, GATPOLY = (1, 0), (8, 0), (10, 0), (19, 0), (6, 0), (5, 0)
LABEL = 25
METAL2_SHEET = 0.088
VIA1_CUT = 9.0


def write(folder, name, boxes, labels):
    """A GDS file holding one cell of rectangles and labels, given in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in boxes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(layer[0], LABEL)).insert(kdb.DText(text, x, y))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def tap(x, y, under=GATPOLY):
    """A contact on poly, or on active, under a Metal1 pad, landed on Metal2 by a 4 x 4 array of Via1 centred on it."""
    boxes = [(under, (x - 1.2, y - 1.2, x + 1.2, y + 1.2)), (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
             (METAL1, (x - 1.0, y - 1.0, x + 1.0, y + 1.0))]
    for column in range(4):
        for row in range(4):
            left, bottom = x - 0.815 + 0.48 * column, y - 0.815 + 0.48 * row
            boxes.append((VIA1, (left, bottom, left + 0.19, bottom + 0.19)))
    return boxes


def routing(path, name, net="outp"):
    layout = kdb.Layout()
    layout.read(path)
    cell = layout.cell(name)
    found = extract.Routing(layout, cell, extract.Tracer(layout, cell), net, [])
    resistors = found.reduce()
    return found, resistors


def test_strip_to_one_tap(tmp_path):
    """A Metal2 strip 2 um wide from the pin at x = 4 to a tap at x = 107: 51.5 squares and 16 cuts."""
    boxes = [(METAL2, (0, 0, 108, 2))] + tap(107, 1)
    path = write(tmp_path, "strip", boxes, [("outp", METAL2, 4, 1)])
    found, resistors = routing(path, "strip")
    expected = {"low": 51.5 * 0.073 + 5.0 / 16, "typical": 51.5 * METAL2_SHEET + VIA1_CUT / 16, "high": 51.5 * 0.103 + 20.0 / 16}
    for corner, value in expected.items():
        measured = float(found.impedance[corner][0, 0])
        print(f"test_extract: strip at the {corner} figures, {measured:.4f} ohm against {value:.4f}")
        assert measured == pytest.approx(value, rel=0.01)
    assert len(resistors) == 1
    first, second, low, typical, high, coefficient = resistors[0]
    assert first is None and second == ("network", ("gate",))
    assert typical == pytest.approx(expected["typical"], rel=0.01)
    assert 3300e-6 < coefficient < 3600e-6


@pytest.mark.parametrize("count", [3, 6])
def test_ladder_of_equal_taps(tmp_path, count):
    """Taps every 20 um along a strip, sharing one terminal: the distributed feed gives (N + 1)(2N + 1) / 6N segments."""
    step, width = 20.0, 2.0
    boxes = [(METAL2, (8, 0, 9 + step * count + 1.0, width))]
    for number in range(1, count + 1):
        boxes += tap(9 + step * number, width / 2)
    path = write(tmp_path, "ladder", boxes, [("outp", METAL2, 9, 1)])
    found, _ = routing(path, "ladder")
    segment = step / width * METAL2_SHEET
    expected = segment * (count + 1) * (2 * count + 1) / (6 * count) + VIA1_CUT / 16 / count
    measured = float(found.impedance["typical"][0, 0])
    print(f"test_extract: ladder of {count} taps, {measured:.4f} ohm against {expected:.4f}")
    assert measured == pytest.approx(expected, rel=0.01)


def test_two_terminals_either_side_of_the_pin(tmp_path):
    """A strip with the pin in its middle and a terminal at each end: two resistors to the pin and none between."""
    nmos = (kdb.DBox(96, -1, 100, 3), "nmos_l0p13_ng1_w1")
    boxes = [(METAL2, (0, 0, 100, 2))] + tap(1, 1) + tap(99, 1, ACTIV)
    path = write(tmp_path, "both", boxes, [("outp", METAL2, 50, 1)])

    # Put the right-hand contact inside a MOS cell, so that it reads as a source or drain
    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell("both")
    child = layout.create_cell(nmos[1])
    child.shapes(layout.layer(*ACTIV)).insert(nmos[0])
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans()))
    layout.write(path)

    found, resistors = routing(path, "both")
    assert sorted(found.keys) == [("gate",), ("sd", "nmos")]
    to_pin = {second[1]: typical for first, second, _, typical, *_ in resistors if first is None}
    between = [typical for first, _, _, typical, *_ in resistors if first is not None]
    expected = 49.0 / 2 * METAL2_SHEET + VIA1_CUT / 16
    print(f"test_extract: two terminals, {to_pin} ohm to the pin against {expected:.4f}, {between} between")
    for value in to_pin.values():
        assert value == pytest.approx(expected, rel=0.01)
    assert all(value > 1e4 * expected for value in between)


def test_label_off_metal_fails(tmp_path):
    boxes = [(METAL2, (0, 0, 108, 2))] + tap(107, 1)
    path = write(tmp_path, "off", boxes, [("outp", METAL2, 4, 5)])
    with pytest.raises(SystemExit):
        routing(path, "off")


def test_contact_outside_any_device_fails(tmp_path):
    boxes = [(METAL2, (0, 0, 108, 2)), (CONT, (106.92, 0.92, 107.08, 1.08)), (METAL1, (106, 0, 108, 2))] + tap(107, 1)[3:]
    path = write(tmp_path, "stray", boxes, [("outp", METAL2, 4, 1)])
    with pytest.raises(SystemExit):
        routing(path, "stray")
