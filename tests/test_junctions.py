"""Junction areas and perimeters of the schematic netlists against the drawn diffusion"""

import re

import pytest

from hoist.blocks import ota
from hoist.devices import finger_row, junctions
from hoist.netlist import render
from hoist.primitives import tgate


def boxes(cell, layer):
    return [shape.box for shape in cell.shapes if shape.layer == layer]


def gates_across(cell, diffusion):
    """Poly fingers that cross a diffusion box from bottom to top, left to right"""
    return sorted((box for box in boxes(cell, "polysilicon")
                   if box.y0 < diffusion.y0 and box.y1 > diffusion.y1
                   and box.x0 > diffusion.x0 and box.x1 < diffusion.x1), key=lambda box: box.x0)


def values(line):
    """Instance parameters of a netlist line"""
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def test_tgate_l_finger_carries_its_drawn_diffusion():
    print("junctions: xn0 of tgate_l carries the area and perimeter of the drawn diffusion regions on its drain and "
          "source, the end region whole and the region shared with xn1 half")
    cell = tgate.tgate("l")
    diffusion, = boxes(cell, "ndiffusion")
    first, second = gates_across(cell, diffusion)[:2]
    width = diffusion.height

    # The metal 2 line of each port, and the net of a region from the metal 1 strap over its contact
    lines = {label.text: label.box for label in cell.labels if label.text in ("a", "b")}

    def net(x0, x1):
        straps = [box for box in boxes(cell, "metal1") if x0 <= box.x0 and box.x1 <= x1
                  and box.y0 <= diffusion.y0 + width // 2 <= box.y1]
        return {name for strap in straps for name, line in lines.items()
                if strap.y0 < line.y1 and line.y0 < strap.y1}.pop()

    # The leftmost finger has the end region on its left and the region shared with the next finger on its right
    end = (diffusion.x0, first.x0)
    shared = (first.x1, second.x0)
    hand = {}
    for (x0, x1), share in ((end, 1), (shared, 2)):
        hand[net(x0, x1)] = {"area": width * (x1 - x0) / share * 1e-6,
                             "perimeter": 2 * (width + x1 - x0) / share * 1e-3}
    assert len(hand) == 2

    netlist = render("tgate.spice.j2", name="tgate_l", **tgate.devices("l"))
    line = next(line for line in netlist.splitlines() if line.startswith("xn0 "))
    drain, source = line.split()[1], line.split()[3]
    found = values(line)
    print(f"junctions: xn0 drain {drain}: ad = {found['ad']} um2, pd = {found['pd']} um against {hand[drain]}; "
          f"source {source}: as = {found['as']} um2, ps = {found['ps']} um against {hand[source]}")
    assert found["ad"] == pytest.approx(hand[drain]["area"], rel=1e-9)
    assert found["pd"] == pytest.approx(hand[drain]["perimeter"], rel=1e-9)
    assert found["as"] == pytest.approx(hand[source]["area"], rel=1e-9)
    assert found["ps"] == pytest.approx(hand[source]["perimeter"], rel=1e-9)


@pytest.mark.parametrize("fingers", [2, 3])
def test_shared_region_gives_each_finger_half_and_an_end_region_its_finger_whole(fingers):
    print(f"junctions: in a drawn row of {fingers} fingers each end region goes whole to its finger and each region "
          f"between two gates half to each")
    width, length = 4000, 150
    cell = finger_row("n", width, length, fingers).cell
    diffusion, = boxes(cell, "ndiffusion")
    drawn = gates_across(cell, diffusion)
    edges = [diffusion.x0, *[x for gate in drawn for x in (gate.x0, gate.x1)], diffusion.x1]
    regions = list(zip(edges[0::2], edges[1::2]))
    assert len(regions) == fingers + 1

    # Drain on the left of the first finger and on the right of the others, so both orders are read
    sides = [True] + [False] * (fingers - 1)
    listed = junctions(width, length, sides)
    for index, (x0, x1) in enumerate(regions):
        area, perimeter = width * (x1 - x0) * 1e-6, 2 * (width + x1 - x0) * 1e-3
        carried = []
        for finger in (index - 1, index):
            if 0 <= finger < fingers:
                on_left = finger == index - 1
                terminal = "d" if sides[finger] != on_left else "s"
                carried.append((listed[finger][f"a{terminal}"], listed[finger][f"p{terminal}"]))
        share = 1 if index in (0, fingers) else 2
        assert len(carried) == share
        for found_area, found_perimeter in carried:
            assert found_area == pytest.approx(area / share, rel=1e-9)
            assert found_perimeter == pytest.approx(perimeter / share, rel=1e-9)


@pytest.mark.parametrize("layer, model", [("ndiffusion", "nfet_01v8"), ("pdiffusion", "pfet_01v8")])
def test_ota_devices_carry_the_diffusion_of_their_drawn_rows(layer, model):
    print(f"junctions: m times the junction areas of the OTA's own {model} devices and dummies add up to the "
          f"{layer} of its rows outside the gates")
    cell = ota.layout()
    drawn = 0
    for diffusion in boxes(cell, layer):
        drawn += diffusion.width * diffusion.height
        for gate in gates_across(cell, diffusion):
            drawn -= gate.width * diffusion.height
    body = re.search(r"^\.subckt ota [^\n]*\n(.*?)^\.ends", ota.netlist(), re.M | re.S).group(1)
    found = 0
    for line in body.splitlines():
        if f"sky130_fd_pr__{model} " in line:
            given = values(line)
            found += given.get("m", 1) * (given["ad"] + given["as"])
    print(f"junctions: {found:.4f} um2 in the netlist against {drawn * 1e-6:.4f} um2 drawn")
    assert found == pytest.approx(drawn * 1e-6, rel=1e-5)
