"""The drawn ring core: its ports and the shields between its stage tracks."""

import importlib.util
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parents[1]


def load_script():
    spec = importlib.util.spec_from_file_location("cero_ring_layout", ROOT / "layout/cero_ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    script = load_script()
    top = script.draw_ring(tmp_path_factory.mktemp("layout") / "cero_ring.gds")
    return script, top


def test_labels_are_the_schematic_ports(drawn):
    _, top = drawn
    line = next(line for line in (ROOT / "circuits/cero_ring.spice").read_text().splitlines()
                if line.startswith(".subckt cero_ring"))
    assert {label.text for label in top.labels} == set(line.split()[2:])


def met4_boxes(script, top):
    layer, datatype = script.MET4
    boxes = []
    for polygon in top.get_polygons(layer=layer, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round((y0 + y1) / 2, 3), x0, x1))
    return boxes


def test_every_pair_of_facing_tracks_has_a_shield_between(drawn):
    script, top = drawn
    boxes = met4_boxes(script, top)
    for side in (1, -1):
        rows = {round(script.track_y(side, row), 3): row for row in range(4)}
        slots = {round(script.track_y(side, row) + side * script.ROW_PITCH / 2, 3): row for row in range(4)}
        tracks = [(rows[y], x0, x1) for y, x0, x1 in boxes if y in rows]
        shields = [(slots[y], x0, x1) for y, x0, x1 in boxes if y in slots]
        assert tracks and len(tracks) + len(shields) == len([y for y, _, _ in boxes if y in rows or y in slots])
        for row_a, a0, a1 in tracks:
            for row_b, b0, b1 in tracks:
                low, high = max(a0, b0), min(a1, b1)
                if row_a >= row_b or high <= low:
                    continue
                for slot in range(row_a, row_b):
                    cover = [(x0, x1) for row, x0, x1 in shields if row == slot and x0 <= low + 1e-6]
                    assert any(x1 >= high - 1e-6 for _, x1 in cover), (side, row_a, row_b, low, high)
