import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import coexist_lna


def cell_with_pins(labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    top.shapes(layout.layer(69, 16)).insert(db.DBox(0, 0, 1, 0.5))
    top.shapes(layout.layer(71, 16)).insert(db.DBox(5, 5, 7, 6))
    for text, x, y in labels:
        layer = 69 if y < 1 else 71
        top.shapes(layout.layer(layer, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return layout, top


def test_pins_are_read_with_their_labels():
    layout, top = cell_with_pins([("REP", 0.5, 0.25), ("VB2", 6.0, 5.5)])
    pins = coexist_lna.read_pins(layout, top)
    assert pins == {"REP": [("met2", db.DBox(0, 0, 1, 0.5))], "VB2": [("met4", db.DBox(5, 5, 7, 6))]}


@pytest.mark.parametrize("labels", [
    [("REP", 0.5, 0.25), ("DET", 0.6, 0.25), ("VB2", 6.0, 5.5)],
    [("VB2", 6.0, 5.5)],
    [("REP", 0.5, 0.25), ("VB2", 9.0, 5.5)],
])
def test_a_pin_without_exactly_one_label_fails(labels):
    layout, top = cell_with_pins(labels)
    with pytest.raises(RuntimeError):
        coexist_lna.read_pins(layout, top)
