"""Leakage bench against stand-ins and hand figures"""

import pytest

from cases.bench_runs import run_bench
from hoist.build import BENCHES, LEAK_LEVELS, benches

FIGURES = {"leak_high_pa", "leak_low_pa", "leak_max_pa"}


def stand_in(body, cell="tgate_long"):
    return f".subckt {cell} a b en en_b vdd vss\n{body}\n.ends\n"


def run_leak_bench(folder, body, name="leak", cell="tgate_long"):
    found, output = run_bench(folder, name, 1.89, stand_in(body, cell))
    assert FIGURES <= set(found), output
    return found


def test_leak_bench_holds_the_switch_open_from_the_corner_supply(tmp_path):
    print("leak bench: en at 0, en_b at {vdd}, a at 0.9 V and b swept to 0.3 V and 1.5 V")
    benches("benches", tmp_path)
    deck = (tmp_path / "leak.sp").read_text()
    sources = {line.split()[1]: line.split()[3:] for line in deck.splitlines() if line[:1].lower() == "v"}
    assert sources["en"] == ["0"]
    assert sources["en_b"] == ["{vdd}"]
    assert sources["vdd"] == ["{vdd}"]
    assert sources["a"] == ["dc", "0.9"]
    assert "dc voutput 0.3 1.5 1.2" in deck
    assert "xdut a b en en_b vdd vss tgate_long" in deck
    assert "xdut a b en en_b vdd vss tgate_l\n" in (tmp_path / "leak_l.sp").read_text()
    assert LEAK_LEVELS == {"level": 0.9, "high": 1.5, "low": 0.3}
    assert BENCHES["leak"][1]["cell"] == "tgate_long"


# With a at 0.9 V, b at 1.5 V drives 0.6 V / R into a and b at 0.3 V draws as much out of it.
@pytest.mark.parametrize("resistance, ohms", [("6g", 6e9), ("1.5g", 1.5e9)])
def test_resistor_reads_v_over_r_in_both_senses(tmp_path, resistance, ohms):
    hand = 0.6 / ohms * 1e12
    print(f"leak bench: {resistance}Ohm across a and b reads +-{hand:.1f} pA by hand")
    found = run_leak_bench(tmp_path, f"rleak a b {resistance}")
    assert found["leak_high_pa"] == pytest.approx(hand, rel=1e-6)
    assert found["leak_low_pa"] == pytest.approx(-hand, rel=1e-6)
    assert found["leak_max_pa"] == pytest.approx(hand, rel=1e-6)


# A fixed 30 pA out of a, or into it, shifts both senses alike, so the two magnitudes
# become 70 pA and 130 pA with the larger one in either sense.
@pytest.mark.parametrize("current, high, low", [
    ("ifixed a 0 30p", 70.0, -130.0),
    ("ifixed 0 a 30p", 130.0, -70.0),
], ids=["low-larger", "high-larger"])
def test_larger_of_two_unequal_leaks_in_either_order(tmp_path, current, high, low):
    print(f"leak bench: 100 pA through 6 GOhm with '{current}' reads {high} and {low} pA, the larger 130 pA")
    found = run_leak_bench(tmp_path, f"rleak a b 6g\n{current}")
    assert found["leak_high_pa"] == pytest.approx(high, rel=1e-6)
    assert found["leak_low_pa"] == pytest.approx(low, rel=1e-6)
    assert found["leak_max_pa"] == pytest.approx(130.0, rel=1e-6)


# A diode from vss to a, reverse-biased by 0.9 V, draws its saturation current of 10 fA
# out of a. The default gmin of 1 pS would add 0.9 pA, ninety times as much.
def test_reverse_junction_reads_its_saturation_current(tmp_path):
    print("leak bench: a junction of 10 fA reverse-biased on a reads -0.01 pA, with no gmin current")
    found = run_leak_bench(tmp_path, "djunction vss a junction\n.model junction d is=1e-14")
    assert found["leak_high_pa"] == pytest.approx(-0.01, rel=1e-3)
    assert found["leak_low_pa"] == pytest.approx(-0.01, rel=1e-3)
    assert found["leak_max_pa"] == pytest.approx(0.01, rel=1e-3)


def test_leak_bench_on_the_large_switch_reads_its_own_cell(tmp_path):
    print("leak bench: leak_l reads a tgate_l stand-in of 3 GOhm as +-200 pA")
    found = run_leak_bench(tmp_path, "rleak a b 3g", name="leak_l", cell="tgate_l")
    assert found["leak_max_pa"] == pytest.approx(200.0, rel=1e-6)


def test_leak_bench_without_its_cell_prints_no_figure(tmp_path):
    print("leak bench: a deck whose switch is missing prints no figure")
    found, output = run_bench(tmp_path, "leak", 1.89, "", check=False)
    assert not FIGURES & set(found), output
