"""Capacitor array tests"""

import re

import pytest

from hoist import magic
from hoist import rules as r
from hoist.checks.centroid import measure
from hoist.netlist import render
from hoist.primitives import cap_array


def netlist(size):
    return render("cap_array.spice.j2", name=f"cap_array_{size}", **cap_array.devices(size))


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_cell_has_the_ports_of_its_subcircuit(size):
    print(f"cap array: cap_array_{size} has its subcircuit's ports in order")
    header = re.search(r"^\.subckt (\S+) (.*)$", netlist(size), re.M)
    assert header.group(1) == f"cap_array_{size}"
    assert header.group(2).split() == cap_array.cap_array(size).ports()


@pytest.mark.parametrize("size, inner, group_a, group_b", [
    ("s", 2, 2, 2), ("m", 4, 4, 8), ("l", 6, 8, 16)])
def test_units_of_each_group_inside_a_ring_of_dummies(size, inner, group_a, group_b):
    print(f"cap array: cap_array_{size} holds {group_a} and {group_b} units in a ring of dummies")
    groups = cap_array.grid(size)
    assert len(groups) == (inner + 2) ** 2
    ring = [group for (column, row), group in groups.items()
            if column in (0, inner + 1) or row in (0, inner + 1)]
    assert set(ring) == {"d"} and len(ring) == 4 * inner + 4
    values = list(groups.values())
    assert (values.count("a"), values.count("b")) == (group_a, group_b)
    assert (cap_array.count(size, "a"), cap_array.count(size, "b")) == (group_a, group_b)


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_netlist_writes_the_top_plate_first(size):
    print(f"cap array: every unit of cap_array_{size} names its top plate first")
    lines = [line.split() for line in netlist(size).splitlines() if line.startswith("x")]
    pairs = {(line[1], line[2]) for line in lines}
    assert pairs == {("ta", "ba"), ("tb", "bb"), ("vss", "vss")}
    assert all(line[3] == "sky130_fd_pr__cap_mim_m3_1" for line in lines)
    assert all(line[4:] == ["w=7.75", "l=7.75"] for line in lines)
    assert len(lines) == len(cap_array.grid(size))


def test_pitch_keeps_the_plate_rules():
    print("cap array: the unit pitch keeps capm.2a, capm.2b and capm.11")
    column_gap = cap_array.PITCH_X - cap_array.SIDE
    row_gap = cap_array.PITCH_Y - cap_array.SIDE
    assert column_gap - 2 * r.CAPM_3_M3_ENCLOSURE >= r.CAPM_2B_BOTTOM_PLATE_SPACING
    assert column_gap - r.CAPM_3_M3_ENCLOSURE >= r.CAPM_11_M3_SPACING
    assert row_gap - r.MIM_STRIP >= r.CAPM_11_M3_SPACING
    assert min(column_gap, row_gap) >= r.CAPM_2A_SPACING
    assert cap_array.SIDE >= r.CAPM_1_WIDTH


def test_unknown_size_fails():
    print("cap array: an unknown size is refused")
    with pytest.raises(KeyError):
        cap_array.cap_array("xl")


def test_centroid_of_cap_array_m_matches_a_hand_calculation(tmp_path):
    print("cap array: both group centroids of cap_array_m equal the hand figure")
    # Units repeat every 7750 + 1500 nm across and 7750 + 1800 nm up, and the
    # four units of group a fill the middle of the six by six grid.
    x = 2.5 * 9250 + 7750 / 2
    y = 2.5 * 9550 + 7750 / 2
    found = measure(magic.write(cap_array.cap_array("m"), tmp_path), "ta/ba", "tb/bb",
                    kind="mim")
    assert (x, y) == (27000, 27750)
    assert found.first.centroid == pytest.approx((x / 1000, y / 1000), abs=1e-9)
    assert found.second.centroid == pytest.approx((x / 1000, y / 1000), abs=1e-9)
    assert (found.first.count, found.second.count) == (4, 8)
    assert found.first.area == pytest.approx(4 * 7.75 ** 2)
    assert found.distance_nm == 0
