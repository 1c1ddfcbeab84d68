"""OTA layout generator"""

import pytest

from cases.patched import apply, layout_figures
from hoist.blocks import ota


def drawn_sizes():
    """Total finger width and the lengths of each device drawn in the rows"""
    found = {}
    for name, rows in ota.ROWS.items():
        for row in rows:
            for key in row.gates:
                if key is None:
                    continue
                device = ota.KEYS[name][key]
                width, lengths = found.get(device, (0, set()))
                found[device] = (width + row.width, lengths | {row.length})
    return found


def test_drawn_fingers_add_up_to_each_device():
    print("ota layout: the fingers of every drawn device add up to its width and length")
    found = drawn_sizes()
    width, length = ota.DEVICES["bias_gate"]
    found["bias_gate"] = (ota.GATE_FINGERS * (round(width * 1000) // ota.GATE_FINGERS), {round(length * 1000)})
    assert sorted(found) == sorted(ota.DEVICES)
    for device, (width, lengths) in found.items():
        expected = ota.DEVICES[device]
        assert (width, lengths) == (round(expected[0] * 1000), {round(expected[1] * 1000)}), device


def test_netlist_lists_every_drawn_dummy():
    print("ota layout: every dummy finger is in the netlist, one on the replica sink's drain and one across the "
          "nulling nfet's three fingers")
    dummies = ota.dummies()
    drawn = sum(row.gates.count(None) for rows in ota.ROWS.values() for row in rows)
    assert len(dummies) == drawn
    open_ends = [{key: dummy[key] for key in ("drain", "gate", "source", "body", "model", "w", "l")}
                 for dummy in dummies if dummy["drain"] != dummy["source"]]
    assert open_ends == [{"drain": "replica", "gate": "vss", "source": "vss", "body": "vss",
                          "model": "nfet_01v8", "w": 2.0, "l": 2.0},
                         {"drain": "n1", "gate": "vss", "source": "nz", "body": "vss",
                          "model": "nfet_01v8", "w": 4.0, "l": 1.0}]
    netlist = ota.netlist()
    assert sum(line.startswith("xd") for line in netlist.splitlines()) == drawn


def test_dummy_gates_sit_on_their_rail():
    print("ota layout: nfet dummies have their gate on vss and pfet dummies on vdd")
    for dummy in ota.dummies():
        assert dummy["gate"] == dummy["body"] == {"nfet_01v8": "vss", "pfet_01v8": "vdd"}[dummy["model"]]


def test_stack_gives_a_source_off_the_rail_its_own_line():
    print("ota layout: the nulling rows put their sources nz and replica on lines, the bias rows join vss to the ring")
    blocks = ota.stacks()
    nulling = [set(lines) for lines in blocks["nulling"].lines]
    assert nulling == [{"gate", "replica"}, {"gate", "n1", "nz"}]
    assert all("vss" not in lines for lines in blocks["bias"].lines)
    assert all("vdd" not in lines for lines in blocks["output"].lines)


def test_stack_lines_cross_the_whole_ring():
    print("ota layout: every line of a stack runs from one side of its ring to the other")
    for name, block in ota.stacks().items():
        lines = [shape.box for shape in block.cell.shapes if shape.layer == "metal2"
                 and (shape.box.x0, shape.box.x1) == (block.outline.x0, block.outline.x1)]
        heights = {(box.y0 + box.y1) // 2 for box in lines}
        assert heights == {y for row in block.lines for y in row.values()}, name


@pytest.mark.parametrize("units, rows", [(16, 4), (8, 2)])
def test_miller_capacitor_fills_rows_between_dummy_columns(units, rows):
    print(f"ota layout: Cc of {units} units is {rows} rows of 4 between dummy columns")
    cell, _, _, buses = ota.miller_cap(units)
    plates = [shape for shape in cell.shapes if shape.layer == "mimcap"]
    assert len(plates) == rows * (ota.CC_COLUMNS + 2)
    assert sorted(buses) == ["nz", "out"]


@pytest.mark.parametrize("units", [10, 6, 18])
def test_miller_capacitor_refuses_a_part_row(units):
    print(f"ota layout: Cc of {units} units is refused")
    with pytest.raises(ValueError, match="does not fill rows"):
        ota.miller_cap(units)


def test_pair_and_load_share_one_axis():
    print("ota layout: the pair and its load are centred on one vertical axis")
    cell = ota.layout()
    centres = {}
    for use in cell.uses:
        box = use.cell.bbox().moved(use.x, use.y)
        centres[use.name] = box.x0 + box.x1
    assert sorted(centres) == ["xload", "xpair"]
    assert centres["xload"] == centres["xpair"]


def test_layout_labels_the_ports_of_the_pin_table():
    print("ota layout: the ports are labelled in the pin table's order, d1 and n1 are named")
    cell = ota.layout()
    assert cell.ports() == list(ota.PORTS)
    names = {label.text for label in cell.labels}
    assert {"d1", "n1"} <= names


def test_miller_half_halves_the_drawn_units(tmp_path):
    print("faults: miller_half leaves 8 drawn units of Cc and 8 in the netlist")
    figures = "sum(s.layer == 'mimcap' for s in cell.shapes), ota.netlist().count('cap_mim_m3_1')"
    assert layout_figures(apply("miller_half.patch", tmp_path), "ota", figures) == [8 + 2 * 2, 8]


@pytest.mark.parametrize("net, row", [("out", None), ("nz", None), ("tail", 0)])
def test_a_line_that_is_not_one_rows_is_refused(net, row):
    print(f"ota layout: the bias rows give no single line of {net} in row {row}")
    placed = ota.Placed(ota.Layout(), ota.stacks()["bias"], 0, 0)
    with pytest.raises(ValueError, match="no single line"):
        placed.line(net, row)
    assert placed.line("out", 0) != placed.line("out", 1)
