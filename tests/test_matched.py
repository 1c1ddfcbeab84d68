"""Matched pair and mirror tests"""

import re

import pytest

from hoist import magic
from hoist.checks.centroid import measure
from hoist.matched import column_nets, matched_row
from hoist.netlist import render
from hoist.primitives import diffpair, mirror

DRAINS = {"a": "da", "b": "db"}


def netlists():
    for size in diffpair.SIZES:
        yield diffpair.diffpair(size), render("diffpair.spice.j2", name=f"diffpair_{size}",
                                              **diffpair.devices(size))
    for size in "sml":
        for kind in ("n", "p"):
            yield mirror.mirror(kind, size), render("mirror.spice.j2", name=mirror.name(kind, size),
                                                    **mirror.devices(kind, size))


def test_every_cell_has_the_ports_of_its_subcircuit():
    print("matched: each pair and mirror cell has its subcircuit's ports in order")
    for cell, netlist in netlists():
        header = re.search(r"^\.subckt (\S+) (.*)$", netlist, re.M)
        assert header.group(1) == cell.name
        assert header.group(2).split() == cell.ports(), cell.name


def test_abba_with_one_finger_a_position_has_drains_at_the_ends():
    print("matched: ABBA of single fingers puts da at both ends and db in the middle")
    gates = [None, "a", "b", "b", "a", None]
    assert column_nets(gates, DRAINS, "s", "drain") == ["s", "da", "s", "db", "s", "da", "s"]


def test_abba_with_two_fingers_a_position_shares_every_source():
    print("matched: ABBA of two-finger units puts a source between units")
    gates = [None] + [key for key in "abba" for _ in range(2)] + [None]
    assert column_nets(gates, DRAINS, "s", "source") == [
        "s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s"]


def test_drain_between_two_devices_is_refused():
    print("matched: a drain column between fingers of two devices is refused")
    with pytest.raises(ValueError, match="drain column lies between fingers a and b"):
        column_nets([None, "a", "b", "b", None], DRAINS, "s", "source")


def test_second_gate_net_apart_is_refused():
    print("matched: a second gate net split into two groups is refused")
    gates = [None, "a", "b", "a", "b", None]
    with pytest.raises(ValueError, match="side by side"):
        matched_row("n", 2000, 1000, gates, ["s"] * 7, {"a": "ga", "b": "gb"})


def test_finger_too_short_for_a_poly_contact_is_refused():
    print("matched: a finger of 325 nm, one grid step short of a poly contact, is refused")
    gates = [None, "r", "r", None]
    columns = ["vss", "vss", "in", "vss", "vss"]
    assert matched_row("n", 2000, 330, gates, columns, {"r": "in"}).lines == {"in": 2485}
    with pytest.raises(ValueError, match="long enough to hold a poly contact"):
        matched_row("n", 2000, 325, gates, columns, {"r": "in"})


def test_gate_without_a_free_column_is_refused():
    print("matched: a gate bar with no free column for its contact is refused")
    gates = [None, "a", "a", None]
    with pytest.raises(ValueError, match="no free column"):
        matched_row("n", 2000, 1000, gates, ["s", "s", "da", "s", "s"], {"a": "ga"})


@pytest.mark.parametrize("size, fingers", [("s", 2), ("m", 4), ("l", 8), ("xl", 24)])
def test_pair_has_its_fingers_a_side_and_off_dummies(size, fingers):
    print(f"matched: diffpair_{size} has {fingers} fingers a side of 5/2 um and dummies off on vss")
    netlist = render("diffpair.spice.j2", name=f"diffpair_{size}", **diffpair.devices(size))
    devices = [line.split() for line in netlist.splitlines() if line.startswith("x")]
    sides = {gate: [d for d in devices if d[2] == gate] for gate in ("ga", "gb", "vss")}
    assert len(sides["ga"]) == len(sides["gb"]) == fingers
    assert all(d[1] == "da" and d[3] == "s" for d in sides["ga"])
    assert all(d[1] == "db" and d[3] == "s" for d in sides["gb"])
    assert len(sides["vss"]) == 2 * diffpair.SIZES[size][1]
    assert all(d[6:8] == ["w=5.0", "l=2.0"] for d in devices)


def test_diffpair_xl_rows_hold_24_fingers_a_side():
    print("matched: diffpair_xl draws ABBA, BAAB and ABBA of four-finger units, 24 fingers a side")
    found = [gates for gates, _ in diffpair.rows("xl")]
    assert len(found) == 3
    for gates, pattern in zip(found, ["abba", "baab", "abba"]):
        assert gates == [None] + [key for key in pattern for _ in range(4)] + [None]
    keys = [key for gates in found for key in gates]
    assert keys.count("a") == keys.count("b") == 24


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("size, ratio", [("s", 1), ("m", 4), ("l", 8)])
def test_mirror_output_holds_its_ratio_of_fingers(kind, size, ratio):
    print(f"matched: {mirror.name(kind, size)} has {ratio} output fingers for each reference finger")
    rail = mirror.KINDS[kind]["rail"]
    devices = [line.split() for line in render("mirror.spice.j2", name=mirror.name(kind, size),
                                               **mirror.devices(kind, size)).splitlines()
               if line.startswith("x")]
    reference = [d for d in devices if d[1:4] == ["in", "in", rail]]
    output = [d for d in devices if d[1:4] == ["out", "in", rail]]
    dummies = [d for d in devices if d[1:5] == [rail] * 4]
    assert len(output) == ratio * len(reference)
    assert len(reference) + len(output) + len(dummies) == len(devices)
    assert len(dummies) == 2


def test_centroid_of_diffpair_m_matches_a_hand_calculation(tmp_path):
    print("matched: the A centroid of diffpair_m equals the hand figure from its finger positions")
    # Fingers start 300 nm into the diffusion and repeat every 2000 + 310 nm.
    # A holds fingers 1, 2, 7 and 8, and the diffusion starts 1265 nm above
    # the bottom of the source bar, which is the cell's origin.
    x = 300 + (1 + 2 + 7 + 8) / 4 * 2310 + 2000 / 2
    y = 1265 + 5000 / 2
    found = measure(magic.write(diffpair.diffpair("m"), tmp_path), "ga/da", "gb/db")
    assert (x, y) == (11695, 3765)
    assert found.first.centroid == pytest.approx((x / 1000, y / 1000), abs=1e-9)
    assert found.first.area == pytest.approx(4 * 5 * 2)
    assert found.distance_nm == 0


def test_diode_on_the_lower_bar_is_refused():
    print("matched: a second gate net tied to a drain is refused")
    gates = [None, "a", "a", "b", "b", None]
    columns = ["s", "s", "da", "s", "gb", "s", "s"]
    with pytest.raises(ValueError, match="cannot be tied to a drain"):
        matched_row("n", 2000, 1000, gates, columns, {"a": "ga", "b": "gb"})
