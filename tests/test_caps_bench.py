"""Caps bench against stand-ins and a hand calculation"""

import os

import pytest

from cases.bench_runs import run_bench
from hoist.netlist import render
from hoist.primitives import cap_array


def caps_stand_in(group_a, group_b, extra=""):
    """Two ideal capacitors in place of the medium array"""
    return (".subckt cap_array_m ta ba tb bb vss\n"
            f"ca ta ba {group_a}\ncb tb bb {group_b}\n{extra}\n.ends\n")


@pytest.mark.parametrize("group_a, group_b, error", [
    ("500f", "1000f", 0.0), ("500f", "1005f", 0.5), ("500f", "995f", -0.5),
    ("500f", "1005.5f", 0.55), ("502.5f", "1000f", -0.497512438)],
    ids=["equal", "b-high", "b-low", "b-past", "a-high"])
def test_caps_bench_reads_the_ratio_error(tmp_path, group_a, group_b, error):
    print(f"caps bench: {group_a}F and {group_b}F read {error} % against 1:2")
    found, output = run_bench(tmp_path, "caps", 1.8, caps_stand_in(group_a, group_b))
    assert found["ratio_err_pct"] == pytest.approx(error, abs=1e-6), output
    assert found["ca_ff"] == pytest.approx(float(group_a[:-1]), rel=1e-9)
    assert found["cb_ff"] == pytest.approx(float(group_b[:-1]), rel=1e-9)


@pytest.mark.parametrize("extra, group_a", [
    ("cta ta vss 50f\ncba ba vss 80f", 500.0),
    ("ctb ta bb 7f\nctt ta tb 9f", 500.0),
    ("cpar ta ba 5f", 505.0)],
    ids=["to-ground", "to-other-group", "across-own-group"])
def test_caps_bench_counts_only_the_coupling_across_a_group(tmp_path, extra, group_a):
    print(f"caps bench: {extra.splitlines()[0]} leaves group a at {group_a} fF")
    found, output = run_bench(tmp_path, "caps", 1.8, caps_stand_in("500f", "1000f", extra))
    assert found["ca_ff"] == pytest.approx(group_a, rel=1e-9), output
    assert found["cb_ff"] == pytest.approx(1000.0, rel=1e-9)


def test_caps_bench_without_its_cell_prints_no_figure(tmp_path):
    print("caps bench: a deck whose array is missing prints no figure")
    found, output = run_bench(tmp_path, "caps", 1.8, "", check=False)
    assert not {"ratio_err_pct", "ca_ff", "cb_ff"} & set(found), output


def test_caps_bench_matches_the_unit_area_and_perimeter(tmp_path):
    print("caps bench: group a of the medium array at tt against area and perimeter")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                           "sky130.lib.spice")
    netlist = render("cap_array.spice.j2", name="cap_array_m", **cap_array.devices("m"))
    found, output = run_bench(tmp_path, "caps", 1.8, f".lib {library} tt\n{netlist}")

    # The kit's unit is 2 fF/um2 over the side widened by 0.15 um at tt, so area,
    # perimeter and corner terms of one 7.75 um unit add to 124.82 fF.
    side, area_ff, widening = 7.75, 2.0, 0.15
    unit = area_ff * side * side + area_ff * widening / 2 * 4 * side + area_ff * widening ** 2
    assert unit == pytest.approx(124.82)
    assert found["ca_ff"] == pytest.approx(4 * unit, rel=1e-3), output
    assert found["cb_ff"] == pytest.approx(8 * unit, rel=1e-3)
    assert found["ratio_err_pct"] == pytest.approx(0, abs=1e-6)
