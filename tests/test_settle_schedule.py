"""Settle bench schedule"""

import re

import pytest

from hoist import settle
from hoist.blocks import accumulator
from hoist.build import benches
from hoist.settle import Cycle

VALUES = settle.values()


def points(wave):
    """(time in ns, level) pairs of a PWL argument list"""
    words = wave.split()
    return [(float(time[:-1]), level) for time, level in zip(words[::2], words[1::2])]


def high_intervals(wave):
    """Time each high stretch of a phase reaches vdd and starts to fall"""
    found = []
    previous = None
    for time, level in points(wave):
        if level == "{vdd}" and previous in (None, "0"):
            found.append([time, None])
        elif level == "0" and previous == "{vdd}":
            found[-1][1] = last
        previous, last = level, time
    return [tuple(pair) for pair in found]


def test_phases_swing_from_ground_to_the_corner_supply():
    print("settle schedule: every phase and complement moves between 0 and {vdd} with 1 ns edges")
    for name, wave in VALUES["phases"].items():
        pairs = points(wave)
        assert {level for _, level in pairs} == {"0", "{vdd}"}, name
        for (time, level), (after, next_level) in zip(pairs, pairs[1:]):
            assert after > time, name
            if level != next_level:
                assert after - time == settle.EDGE, name


def test_complements_mirror_their_phases():
    print("settle schedule: each complement is low exactly while its phase is high")
    flip = {"0": "{vdd}", "{vdd}": "0"}
    for name in ("phi1", "phi2", "phi1d", "phi2d", "rst"):
        phase = points(VALUES["phases"][name])
        complement = points(VALUES["phases"][f"{name}_b"])
        assert [time for time, _ in phase] == [time for time, _ in complement]
        assert [flip[level] for _, level in phase] == [level for _, level in complement]


def test_normal_cycles_follow_the_phase_table():
    print("settle schedule: the reset and quiet cycles keep the phase table of a 1 us period")
    for name, (rise, fall) in accumulator.PHASES.items():
        first = high_intervals(VALUES["phases"][name])[:2]
        expected = [(rise + settle.EDGE if rise else 0, fall),
                    (accumulator.PERIOD + rise + settle.EDGE, accumulator.PERIOD + fall)]
        assert first == expected, name


def test_phases_never_overlap_and_delayed_phases_open_last():
    print("settle schedule: phi1 and phi2 never overlap, and each delayed phase opens after its own")
    one = high_intervals(VALUES["phases"]["phi1"])
    two = high_intervals(VALUES["phases"]["phi2"])
    one_delayed = high_intervals(VALUES["phases"]["phi1d"])
    two_delayed = high_intervals(VALUES["phases"]["phi2d"])
    for (_, fall), (rise, _) in zip(one, two):
        assert rise - fall >= 19
    for (_, fall), (rise, _) in zip(two, one[1:]):
        assert rise - fall >= 19
    for (rise, fall), (late_rise, late_fall) in zip(one + two, one_delayed + two_delayed):
        assert late_rise == rise and late_fall > fall


def test_held_phases_last_one_microsecond():
    print("settle schedule: each measured phi2 is high for 1 us, and its line is fitted to the last 0.4 us")
    normal = sum(not cycle.held for cycle in settle.SEQUENCE)
    held = high_intervals(VALUES["phases"]["phi2"])[normal:]
    assert len(held) == len(VALUES["steps"])
    for (rise, fall), step in zip(held, VALUES["steps"]):
        assert rise == step.start + settle.EDGE
        assert fall == step.stop == step.start + 1000
        assert step.stop - step.fit == 400


def test_sequence_reaches_both_ends_and_mid_scale():
    print("settle schedule: -1.2, +1.2, +1.2, -1.2, -1.2 V, then mid-scale steps at 0.9 V and 1.0 V")
    found = VALUES["steps"]
    assert [step.difference for step in found[:5]] == [-1.2, 1.2, 1.2, -1.2, -1.2]
    assert [step.end for step in found[:5]] == [0.3, 0.9, 1.5, 0.9, 0.3]
    assert all(0.3 <= step.end <= 1.5 for step in found)
    middle = [cycle for cycle in settle.SEQUENCE if cycle.held][5:]
    assert middle and all({cycle.vin, cycle.vdac} == {0.9, 1.0} for cycle in middle)


def test_levels_move_only_while_their_switch_is_open():
    print("settle schedule: vin moves only while phi1d is low, and vdac only while phi2d is low")
    for source, phase in (("vin", "phi1d"), ("vdac", "phi2d")):
        closed = high_intervals(VALUES["phases"][phase])
        pairs = points(VALUES[source])
        for (time, level), (after, next_level) in zip(pairs, pairs[1:]):
            if level != next_level:
                assert not any(rise - 5 <= after and time <= fall + 5 for rise, fall in closed), (source, time)


def test_reset_opens_between_phases():
    print("settle schedule: rst opens after phi2d falls and before phi1 rises")
    (rise, fall), = high_intervals(VALUES["phases"]["rst"])
    assert rise == 0
    assert accumulator.PHASES["phi2d"][1] < fall < accumulator.PERIOD


def test_simulated_time_is_near_twelve_microseconds():
    print(f"settle schedule: the bench simulates {VALUES['stop'] / 1000:.2f} us")
    assert 11000 <= VALUES["stop"] <= 14000


def test_injection_reads_see_no_change_of_vin():
    print("settle schedule: vin and vdac stay at 0.9 V from the first injection read to the second")
    first, second = VALUES["inject"]
    assert second - first == accumulator.PERIOD
    for source in ("vin", "vdac"):
        pairs = points(VALUES[source])
        assert all(level == "0.9" for time, level in pairs if time <= second)


def test_gain_pair_starts_both_steps_at_vcm():
    print("settle schedule: a1 comes from the first +1.2 V and -1.2 V steps that start at vcm")
    found = VALUES["steps"]
    plus, minus = VALUES["pair"]
    assert (found[plus].difference, found[minus].difference) == (1.2, -1.2)
    assert found[plus].begin == found[minus].begin == settle.COMMON


@pytest.mark.parametrize("first", [+1, -1])
def test_gain_pair_in_either_order(first):
    print(f"settle schedule: the gain pair is found when the {'+' if first > 0 else '-'}1.2 V step comes first")
    up, down = Cycle(1.5, 0.3, held=True), Cycle(0.3, 1.5, held=True)
    order = (up, down, down, up) if first > 0 else (down, up, up, down)
    found = settle.steps((Cycle(0.9, 0.9, reset=True), Cycle(0.9, 0.9), *order))
    plus, minus = settle.gain_pair(found)
    assert (plus, minus) == ((0, 2) if first > 0 else (2, 0))


def test_droop_groups_by_end_level():
    print("settle schedule: the droop levels take every held phase that ends at 0.3 V, 0.9 V or 1.5 V")
    found = VALUES["steps"]
    for name, members in VALUES["droop"].items():
        assert members and all(found[index].end == settle.DROOP_LEVELS[name] for index in members)


GARBLED = {
    "no reset": (Cycle(0.9, 0.9), Cycle(0.3, 1.5, held=True), Cycle(1.5, 0.3, held=True)),
    "no quiet cycle": (Cycle(0.9, 0.9, reset=True), Cycle(0.3, 1.5, held=True), Cycle(1.5, 0.3, held=True),
                       Cycle(1.5, 0.3, held=True)),
    "no second read on the same vin": (Cycle(0.9, 0.9, reset=True), Cycle(0.9, 0.9), Cycle(0.3, 1.5, held=True),
                                       Cycle(1.5, 0.3, held=True), Cycle(1.5, 0.3, held=True)),
    "no high level": (Cycle(0.9, 0.9, reset=True), Cycle(0.9, 0.9), Cycle(0.9, 0.9), Cycle(0.3, 1.5, held=True),
                      Cycle(1.5, 0.3, held=True)),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_sequence_is_refused(name):
    print(f"settle schedule: a sequence with {name} is refused")
    with pytest.raises((ValueError, StopIteration)):
        settle.values(GARBLED[name])


def test_deck_states_its_tolerances_and_takes_no_fixed_level(tmp_path):
    print("settle schedule: the deck states reltol 1e-4 or finer, gmin 1e-15 or less, and ties every phase to {vdd}")
    benches("benches", tmp_path)
    deck = (tmp_path / "settle.sp").read_text()
    option = re.search(r"^\.option reltol=(\S+) vntol=(\S+) abstol=(\S+) chgtol=(\S+) method=(\w+)$", deck, re.M)
    assert option and float(option.group(1)) <= 1e-4
    gmin = re.search(r"^\.option gmin=(\S+) klu$", deck, re.M)
    assert gmin and float(gmin.group(1)) <= 1e-15
    assert re.search(r"^vsupply vdd 0 \{vdd\}$", deck, re.M)
    assert not re.search(r"\b1\.[6-9]\d*\b", deck)
    assert re.search(r"^xdut vdd 0 bias vin vdac vcm out " + " ".join(VALUES["names"]) + r" accumulator$", deck,
                     re.M)
