"""Network output levels"""

import math
import os
import re
import subprocess

import pytest

from cases.bench_runs import run_bench
from cases.study_runs import RUNNER
from hoist.blocks import accumulator, ota
from hoist.build import SWING, benches, cells

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
MODELS = f".lib {COMBINED}/sky130.lib.spice tt\n"
NETWORKS = {"noise": ("follow", "integrate"), "loop": ("reset", "reset_phi2", "hold", "integrate")}
MISSED = "listed in signoff/pending as hoist:miss:{}"


def library(names=tuple(accumulator.cells())):
    """Schematic netlists of the OTA and the cells around it"""
    found = {cell.name: netlist for cell, netlist in cells()}
    found[ota.NAME] = ota.netlist()
    return "".join(found[name] for name in names)


def corner_models(corner):
    """The models of a corner and its supply, as the study runner writes them"""
    if corner == "tt":
        return MODELS, 1.8

    # Take the runner's own function, so the passive corner is swapped in the same way
    function = re.search(r"^models\(\) \{\n.*?^\}\n", RUNNER.read_text(), re.M | re.S).group(0)
    result = subprocess.run(["bash", "-c", f'combined="$1"\n{function}models "$2"', "models", COMBINED, corner],
                            capture_output=True, text=True, check=True)
    supply = re.search(r"^\.param vdd=(\S+)$", result.stdout, re.M)
    if not supply:
        raise ValueError(f"no supply in the models of {corner}\n{result.stdout}{result.stderr}")
    return result.stdout, float(supply.group(1))


def level_control(networks):
    """A control section that prints each network's output and virtual ground at the operating point"""
    lines = [".control", "set num_threads=1", "op"]
    for network in networks:
        lines += [f"let {network}_out_v = v(out_{network})", f"print {network}_out_v"]

        # Virtual ground of an integration network
        if network != "follow":
            lines += [f"let {network}_sum_v = v(sum_{network})", f"print {network}_sum_v"]
    return "\n".join(lines + [".endc", ""])


def run_levels(folder, bench, extra, vdd):
    """Render a bench, swap its control section for the operating point and return what ngspice printed"""
    benches("benches", folder)
    deck = (folder / f"{bench}.sp").read_text()
    control = re.search(r"^\.control\n.*?^\.endc\n", deck, re.M | re.S).group(0)
    _, output = run_bench(folder, bench, vdd, extra, replace={control: level_control(NETWORKS[bench])}, check=False)
    return output


def read_levels(output, networks, kind="out"):
    """The level of each network, refusing a run that printed none or printed a garbled one"""
    levels = {}
    for network in networks:
        found = re.findall(rf"^{network}_{kind}_v += +(\S+)$", output, re.M)
        if len(found) != 1:
            raise ValueError(f"{len(found)} levels of {network} printed\n{output}")
        level = float(found[0])
        if not math.isfinite(level):
            raise ValueError(f"{network} printed {found[0]}\n{output}")
        levels[network] = level
    return levels


def worst_level(levels):
    """The network nearest to or furthest past an end of the output range, with its margin in V"""
    margins = {network: min(level - SWING["low"], SWING["high"] - level) for network, level in levels.items()}
    network = min(margins, key=margins.get)
    return network, margins[network]


# Judging helper

@pytest.mark.parametrize("level, inside", [(SWING["low"] - 1e-4, False), (SWING["low"] + 1e-4, True),
                                           (SWING["high"] - 1e-4, True), (SWING["high"] + 1e-4, False)])
def test_a_level_just_past_an_end_fails(level, inside):
    print(f"network level: {level:.4f} V is {'inside' if inside else 'outside'} "
          f"{SWING['low']} V to {SWING['high']} V")
    _, margin = worst_level({"integrate": level, "reset": (SWING["low"] + SWING["high"]) / 2})
    assert (margin >= 0) == inside


@pytest.mark.parametrize("order", [("hold", "integrate"), ("integrate", "hold")])
def test_the_worst_network_is_found_in_either_order(order):
    levels = dict(zip(order, (SWING["high"] - 0.05, SWING["low"] + 0.02)))
    print(f"network level: {order[1]} at {levels[order[1]]:.2f} V is nearer an end than {order[0]} at "
          f"{levels[order[0]]:.2f} V")
    network, margin = worst_level(levels)
    assert network == order[1]
    assert margin == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("text", ["", "hold_out_v = 9.000000e-01\n", "hold_out_v = 9.0e-01\nintegrate_out_v = nan\n",
                                  "hold_out_v = 9.0e-01\nintegrate_out_v = 0.9.0\n"],
                         ids=["nothing", "one_network", "not_a_number", "garbled"])
def test_a_missing_or_garbled_level_fails(text):
    print(f"network level: a run that printed {text.strip()!r} gives no levels")
    with pytest.raises(ValueError):
        read_levels(text, ("hold", "integrate"))


@pytest.mark.parametrize("bench", NETWORKS)
def test_a_bench_without_an_ota_prints_no_level(tmp_path, bench):
    print(f"network level: the {bench} bench with its cells but no OTA prints no level")
    others = [name for name in accumulator.cells() if name != ota.NAME]
    output = run_levels(tmp_path, bench, MODELS + library(others), 1.8)
    assert "unknown subckt" in output
    with pytest.raises(ValueError):
        read_levels(output, NETWORKS[bench])


# Levels on the schematic

CORNERS = ("tt", "ff_hot", "ss_hot")


# Expect only the range assertion to fail, so that a run which prints no level still fails
def listed(bench, corner):
    """A case listed as a miss"""
    miss = pytest.mark.xfail(raises=AssertionError, strict=True, reason=MISSED.format(f"{bench}_network_level"))
    return pytest.param(bench, corner, marks=miss)


CASES = [listed(bench, corner) for bench in NETWORKS for corner in CORNERS]


@pytest.mark.parametrize("bench, corner", CASES)
def test_each_network_output_lies_in_the_output_range(tmp_path, bench, corner):
    # Operating point at the corner
    models, vdd = corner_models(corner)
    output = run_levels(tmp_path, bench, models + library(), vdd)

    # Levels read and shown
    levels = read_levels(output, NETWORKS[bench])
    grounds = read_levels(output, [network for network in NETWORKS[bench] if network != "follow"], "sum")
    shown = ", ".join(f"out_{network} {level:.4f} V" for network, level in levels.items())
    shown += "".join(f", sum_{network} {level:.4f} V" for network, level in grounds.items())
    print(f"network level: {bench} bench at {corner} on the schematic, each output within "
          f"{SWING['low']} V to {SWING['high']} V: {shown}")

    # Worst network against the range
    network, margin = worst_level(levels)
    assert margin >= 0, f"out_{network} lies {-margin:.4f} V past an end\n{output}"
