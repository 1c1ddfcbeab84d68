"""Accumulator layout generator"""

import re

import pytest

from cases.patched import ROOT, apply, layout_figures
from hoist.blocks import accumulator
from hoist.cell import Box
from hoist.primitives import tgate
TERMINALS = ("a", "b", "en", "en_b")


@pytest.fixture(scope="module")
def cell():
    return accumulator.layout()


def netlist_switches():
    """Nets on a, b, en and en_b of every switch instance in the schematic"""
    text = re.search(r"^\.subckt accumulator [^\n]*\n(.*?)^\.ends", accumulator.netlist(), re.M | re.S).group(1)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[-1].startswith("tgate"):
            found[words[0]] = (words[-1], dict(zip(TERMINALS, words[1:5])))
    return found


def test_layout_wires_each_switch_as_the_schematic(cell):
    print("accumulator layout: each placed switch is the schematic's cell with the same nets on a, b, en and en_b")
    drawn = {name: (kind, nets) for name, kind, _, nets in accumulator.UPPER + accumulator.LOWER}
    assert drawn == netlist_switches()
    placed = {use.name: use.cell.name for use in cell.uses}
    assert placed == {"xota": "ota", "xcaps": "cap_array_l", **{name: kind for name, (kind, _) in drawn.items()}}


def test_layout_labels_the_ports_of_the_pin_table(cell):
    print("accumulator layout: the ports are labelled in the pin table's order, and sum, top and bottom are named")
    assert cell.ports() == list(accumulator.PORTS)
    assert {"sum", "top", "bottom"} <= {label.text for label in cell.labels}


def test_switch_frame_matches_the_drawn_ring():
    print("accumulator layout: the frame read from tgate_l's labels is its ring, 16.43 um by 6.955 um, n ring to 5 um")
    frame = accumulator.Frame.of(tgate.tgate("l"))
    assert frame.ring == Box(0, -1210, 16430, 5745)
    assert (frame.nring_x1, frame.pring_x0) == (5000, 5450)


def test_reset_switch_turns_its_virtual_ground_line_up(cell):
    print("accumulator layout: the mirrored reset switch has its a line (sum) at the top, level with the b line of xtop_sum")
    switches = {}
    for name, kind, flipped, nets in accumulator.UPPER:
        use = next(use for use in cell.uses if use.name == name)
        switches[name] = accumulator.Frame.of(use.cell), use
    frame, use = switches["xreset"]
    reset_a, reset_b = use.place(frame.lines["a"]), use.place(frame.lines["b"])
    frame, use = switches["xtop_sum"]
    sum_b = use.place(frame.lines["b"])
    assert (reset_a.y0, reset_a.y1) == (sum_b.y0, sum_b.y1)
    assert reset_b.y1 < reset_a.y0


def test_virtual_ground_link_is_short(cell):
    print("accumulator layout: the metal 3 link from the virtual-ground bus to the OTA's inn line is under 4 um long")
    label = next(label.box for label in cell.labels if label.text == "sum")
    link = next(shape.box for shape in cell.shapes if shape.layer == "metal3" and shape.box.x1 == label.x1
                and shape.box.y0 == label.y0)
    assert link.height == label.height and link.width < 4000


def test_out_bias_short_adds_one_metal_shape(tmp_path):
    print("faults: out_bias_short adds one metal 2 shape to the accumulator, from the output line to the ibias trunk")
    figures = "len(cell.shapes), sum(s.layer == 'metal2' for s in cell.shapes)"
    patched = layout_figures(apply("out_bias_short.patch", tmp_path), "accumulator", figures)
    plain = layout_figures(ROOT, "accumulator", figures)
    assert [patched[0] - plain[0], patched[1] - plain[1]] == [1, 1]


def test_switch_without_its_en_b_label_is_refused():
    print("accumulator layout: a tgate cell without its en_b label gives no frame")
    cell = tgate.tgate("l")
    cell.labels = [label for label in cell.labels if label.text != "en_b"]
    with pytest.raises(ValueError, match="0 labels en_b"):
        accumulator.Frame.of(cell)
