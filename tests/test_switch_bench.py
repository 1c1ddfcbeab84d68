"""Switch bench against known resistors"""

import pytest

from cases.switch_bench import run_switch_bench


def stand_in(body):
    return f".subckt tgate_l a b en en_b vdd vss\n{body}\n.ends\n"


@pytest.mark.parametrize("resistance, ohms", [("10k", 10000), ("2.2k", 2200)])
def test_bench_reads_a_fixed_resistor(tmp_path, resistance, ohms):
    print(f"switch bench: a {resistance} stand-in reads {ohms} ohm")
    figures = run_switch_bench(tmp_path, 1.8, stand_in(f"rswitch a b {resistance}"))
    assert figures["ron_max_ohm"] == pytest.approx(ohms, abs=1)


# The level of a is the swept input plus 5 mV, so the largest value and its
# input level follow from the expression by hand.
SLOPES = {
    "rising": ("1k + 10k * v(a)", 1000 + 10000 * 1.505, 1.5),
    "falling": ("1k + 10k * (1.8 - v(a))", 1000 + 10000 * (1.8 - 0.305), 0.3),
}


@pytest.mark.parametrize("slope", SLOPES)
def test_bench_finds_the_largest_resistance_at_either_end(tmp_path, slope):
    print(f"switch bench: a {slope} resistance is largest where the hand figure says")
    expression, ohms, level = SLOPES[slope]
    body = f"bswitch a b i = v(a, b) / ({expression})"
    figures = run_switch_bench(tmp_path, 1.8, stand_in(body))
    assert figures["ron_max_ohm"] == pytest.approx(ohms, rel=1e-3)
    assert figures["vin_worst_v"] == pytest.approx(level, abs=1e-6)


# Resistances at inputs of 0.3 V and 1.5 V, with a 5 mV above each, by hand
ENDS = {"rising": (1000 + 10000 * 0.305, 1000 + 10000 * 1.505),
        "falling": (1000 + 10000 * (1.8 - 0.305), 1000 + 10000 * (1.8 - 1.505))}


@pytest.mark.parametrize("slope", SLOPES)
def test_bench_reads_the_resistance_at_both_ends(tmp_path, slope):
    print(f"switch bench: a {slope} resistance reads its hand figures at 0.3 V and 1.5 V as ron_low_ohm and "
          "ron_high_ohm")
    body = f"bswitch a b i = v(a, b) / ({SLOPES[slope][0]})"
    figures = run_switch_bench(tmp_path, 1.8, stand_in(body))
    low, high = ENDS[slope]
    assert figures["ron_low_ohm"] == pytest.approx(low, rel=1e-3)
    assert figures["ron_high_ohm"] == pytest.approx(high, rel=1e-3)
