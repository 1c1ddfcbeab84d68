"""Primitive generator tests"""

import re

import jinja2
import pytest

from hoist import rules
from hoist.build import SWITCH_SWEEP, benches, netlists
from hoist.devices import finger_row, lowest_drain_bar
from hoist.netlist import render
from hoist.primitives import rings, tgate


def layer_boxes(cell, layer):
    return [s.box for s in cell.shapes if s.layer == layer]


@pytest.mark.parametrize("size", ["s", "m", "l", "long"])
def test_tgate_ports_match_its_netlist(size):
    print(f"primitives: tgate_{size} ports equal the subcircuit's")
    netlist = render("tgate.spice.j2", name=f"tgate_{size}", **tgate.devices(size))
    header = re.search(r"^\.subckt (\S+) (.*)$", netlist, re.M)
    assert header.group(1) == f"tgate_{size}"
    assert header.group(2).split() == tgate.tgate(size).ports()


def test_tgate_l_netlist_widths():
    print("primitives: tgate_l holds 6 nfet fingers of 4 um and 19 pfet fingers of 2 um")
    netlist = render("tgate.spice.j2", name="tgate_l", **tgate.devices("l"))
    nfets = re.findall(r"nfet_01v8 w=(\S+) l=0.15", netlist)
    pfets = re.findall(r"pfet_01v8 w=(\S+) l=0.15", netlist)
    assert [float(w) for w in nfets] == [4.0] * 6
    assert [float(w) for w in pfets] == [2.0] * 19


def test_tgate_long_netlist_widths_and_length():
    print("primitives: tgate_long holds 5 nfet fingers of 4 um and 37 pfet fingers of 2 um, all at L = 0.19 um")
    netlist = render("tgate.spice.j2", name="tgate_long", **tgate.devices("long"))
    nfets = re.findall(r"nfet_01v8 w=(\S+) l=(\S+)", netlist)
    pfets = re.findall(r"pfet_01v8 w=(\S+) l=(\S+)", netlist)
    assert [(float(w), float(l)) for w, l in nfets] == [(4.0, 0.19)] * 5
    assert [(float(w), float(l)) for w, l in pfets] == [(2.0, 0.19)] * 37


@pytest.mark.parametrize("size, length", [("s", 150), ("m", 150), ("l", 150), ("long", 190)])
def test_tgate_draws_its_gates_at_its_own_length(size, length):
    print(f"primitives: every gate finger of tgate_{size} is drawn {length} nm long, as its netlist says")
    cell = tgate.tgate(size)
    (n_fingers, _), (p_fingers, _), _ = tgate.SIZES[size]
    fingers = [box for box in layer_boxes(cell, "polysilicon") if box.width == length]
    assert len(fingers) == n_fingers + p_fingers
    assert tgate.devices(size)["length"] == length / 1000


def test_tgate_fingers_alternate_source_and_drain():
    print("primitives: neighbouring fingers share a terminal")
    netlist = render("tgate.spice.j2", name="tgate_m", **tgate.devices("m"))
    nfets = [line.split()[1:4] for line in netlist.splitlines() if line.startswith("xn")]
    for left, right in zip(nfets, nfets[1:]):
        assert left[2] == right[0]


@pytest.mark.parametrize("size", ["s", "m", "l", "long"])
def test_tgate_well_keeps_its_spacing_to_the_ptap_ring(size):
    print(f"primitives: tgate_{size} n-well clears the p-tap ring by at least difftap.11")
    cell = tgate.tgate(size)
    well = layer_boxes(cell, "nwell")[0]
    ptap_right = max(b.x1 for b in layer_boxes(cell, "psubstratepdiff"))
    assert well.x0 - ptap_right >= rules.DIFFTAP_11_PTAP_TO_NWELL


@pytest.mark.parametrize("make", [rings.ptap_ring, rings.nwell_ring])
def test_ring_sizes_grow(make):
    print(f"primitives: {make.__name__} outlines grow from s to l")
    areas = [make(size).bbox().width * make(size).bbox().height for size in "sml"]
    assert areas == sorted(areas) and len(set(areas)) == 3


def test_unknown_size_fails():
    print("primitives: an unknown size is refused")
    with pytest.raises(KeyError):
        tgate.tgate("xl")


def test_switch_bench_drives_gates_from_the_corner_supply(tmp_path):
    print("benches: the switch bench drives its gates from {vdd}, never a fixed level")
    benches("benches", tmp_path)
    deck = (tmp_path / "tgate.sp").read_text()
    sources = [line.split() for line in deck.splitlines() if line[:1].lower() == "v"]
    gates = {s[1]: s[3] for s in sources}
    assert gates["en"] == "{vdd}"
    assert gates["vdd"] == "{vdd}"
    assert gates["en_b"] == "0"
    assert "dc vlevel 0.3 1.5 0.01" in deck
    assert "xdut a b en en_b vdd vss tgate_l" in deck
    assert SWITCH_SWEEP["step"] == 0.01


def test_missing_bench_folder_fails(tmp_path):
    print("benches: a missing template folder is refused")
    with pytest.raises(jinja2.TemplateNotFound):
        benches(tmp_path / "none", tmp_path / "out")


@pytest.mark.parametrize("fingers", [1, 2, 19])
def test_finger_row_draws_one_gate_a_finger(fingers):
    print(f"devices: a row of {fingers} fingers has {fingers} gates and {fingers + 1} contact columns")
    row = finger_row("n", 2000, 150, fingers)
    gates = [b for b in layer_boxes(row.cell, "polysilicon") if b.width == 150]
    columns = layer_boxes(row.cell, "ndc")
    assert len(gates) == fingers
    assert len(columns) == fingers + 1


def test_finger_row_bars_clear_each_other():
    print("devices: source bar, gate pad and drain bar keep m1.2 apart")
    row = finger_row("p", 2000, 150, 4)
    assert row.gate.y0 - 2000 > 0
    assert row.drain.y0 - row.gate.y1 >= rules.M1_2_SPACING
    assert 0 - row.source.y1 >= rules.M1_2_SPACING


def test_drain_bar_one_grid_step_too_low_fails():
    print("devices: a drain bar one grid step below its least height is refused")
    lowest = lowest_drain_bar(2000)
    assert finger_row("n", 2000, 150, 2, lowest).drain.y0 == lowest
    with pytest.raises(ValueError, match="touch the gate pad"):
        finger_row("n", 2000, 150, 2, lowest - rules.GRID)


def test_netlists_print_the_named_cells_in_order(capsys):
    print("build: two named netlists print in the order asked")
    assert netlists(["cap_array_m", "tgate_l"]) == 0
    printed = capsys.readouterr().out
    names = re.findall(r"^\.subckt (\S+)", printed, re.M)
    assert names == ["cap_array_m", "tgate_l"]


def test_netlist_of_an_unknown_cell_fails(capsys):
    print("build: a cell name that the library lacks prints nothing and fails")
    assert netlists(["tgate_l", "nocell"]) == 1
    captured = capsys.readouterr()
    assert "no cell named nocell" in captured.err and ".subckt" not in captured.out


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_ring_cuts_are_spread_along_each_side(size):
    print(f"rings: ptap_ring_{size} has licon cuts at most 2 um apart and at least the licon spacing apart")
    cell = rings.ptap_ring(size)
    cuts = [shape.box for shape in cell.shapes if shape.layer == "psc"]
    bottom, top = min(box.y0 for box in cuts), max(box.y0 for box in cuts)

    # Group the cuts by side, the lower and upper sides by height and the others by x
    sides = {}
    for box in cuts:
        key = ("y", box.y0) if box.y0 in (bottom, top) else ("x", box.x0)
        sides.setdefault(key, []).append(box.x0 if key[0] == "y" else box.y0)
    assert len(sides) == 4
    for starts in sides.values():
        starts.sort()
        gaps = [b - a for a, b in zip(starts, starts[1:])]
        assert all(rules.LICON_1_SIZE + rules.LICON_2_SPACING <= gap <= rules.RING_CUT_PITCH for gap in gaps), gaps
