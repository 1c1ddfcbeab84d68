"""xschem symbols and the accumulator testbench"""

import re

import pytest

from cases.xschem_runs import (FIGURES, RESET_LIMIT, ROOT, STEP_LIMIT, check_order, definition, instance, judge,
                               lay_out, netlist, parse, resave, simulate)
from hoist import build, symbols
from hoist.blocks import accumulator, ota

CELLS = {accumulator.NAME: accumulator, ota.NAME: ota}

# The testbench names every net after the accumulator port it is on, but for vss on ground
NETS = {"vss": "GND"}

# The pins that the faulty symbol swaps
SWAPPED = ("vin", "vdac")

PASSING = {"vcm_level": 0.9, "vin_level": 1.0, "vdac_level": 0.8, "out_reset": 0.9, "out_moved": 0.1}


def pins(text):
    """Pin names of a symbol in the order of its records"""
    return re.findall(r"^B 5 [^{]*\{name=(\S+)", text, re.M)


def subcircuit_ports(text, cell):
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()


def swapped_ports():
    ports = list(accumulator.PORTS)
    first, second = (ports.index(name) for name in SWAPPED)
    ports[first], ports[second] = ports[second], ports[first]
    return tuple(ports)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    print("xschem: the whole build into a folder of its own")
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory, built):
    print("xschem: the accumulator testbench netlisted by xschem and run in ngspice at tt")
    path = netlist(lay_out(tmp_path_factory.mktemp("bench"), built))
    return path, simulate(path)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory, built):
    print(f"xschem: the testbench with an accumulator symbol whose {' and '.join(SWAPPED)} pins are swapped")
    symbol = symbols.symbol(accumulator.NAME, swapped_ports())
    path = netlist(lay_out(tmp_path_factory.mktemp("swapped"), built, symbols={accumulator.NAME: symbol}))
    return path, simulate(path)


# Symbols

@pytest.mark.parametrize("name", sorted(symbols.SYMBOLS))
def test_committed_symbol_is_the_built_one(built, name):
    print(f"xschem: the committed {name}.sym is the one that the build writes")
    assert (ROOT / "xschem" / f"{name}.sym").read_text() == (built / "xschem" / f"{name}.sym").read_text()


@pytest.mark.parametrize("name", sorted(symbols.SYMBOLS))
def test_symbol_pins_follow_the_subcircuit(name):
    print(f"xschem: the pins of {name}.sym are the ports of its subcircuit, in their order")
    ports = subcircuit_ports(CELLS[name].netlist(), name)
    assert ports == list(CELLS[name].PORTS)
    assert pins((ROOT / "xschem" / f"{name}.sym").read_text()) == ports


@pytest.mark.parametrize("name", sorted(symbols.SYMBOLS))
def test_symbol_names_its_generator(name):
    print(f"xschem: {name}.sym opens with the xschem header and a line naming its generator")
    first, second = (ROOT / "xschem" / f"{name}.sym").read_text().splitlines()[:2]
    assert first == f"v {{{symbols.VERSION}"
    assert second.startswith("* Written by python -m hoist.symbols ")


@pytest.mark.parametrize("name", [*sorted(symbols.SYMBOLS), "accumulator_tb"])
def test_xschem_saves_the_view_unchanged(tmp_path, name):
    print(f"xschem: xschem writes {name} back unchanged after it loads it")
    path = next((ROOT / "xschem").glob(f"{name}.s[yc][mh]"))
    assert resave(path, tmp_path / path.name) == path.read_text()


@pytest.mark.parametrize("name", sorted(symbols.SYMBOLS))
def test_built_netlist_holds_every_cell_inside(built, name):
    print(f"xschem: the netlist that {name}.sym includes defines every subcircuit that it instantiates")
    text = (built / "xschem" / f"{name}.spice").read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    used = {[word for word in line.split() if "=" not in word][-1] for line in text.splitlines()
            if line.startswith("x")}
    assert name in defined
    assert {cell for cell in used if not cell.startswith("sky130_fd_pr__")} <= defined


def test_symbol_library_refuses_a_missing_cell():
    print("xschem: the netlist of the accumulator symbol is refused without the netlist of a cell inside it")
    netlists = {cell: f".subckt {cell}\n.ends\n" for cell in (*accumulator.cells(), accumulator.NAME)}
    del netlists[accumulator.RESET]
    with pytest.raises(ValueError, match=f"no netlist of {accumulator.RESET}"):
        symbols.library(accumulator.NAME, netlists)


def test_ota_symbol_netlists_in_port_order(tmp_path, built):
    print("xschem: the OTA symbol placed alone netlists its instance in port order with its netlist included")
    schematic = lay_out(tmp_path, built, schematic=(ROOT / "tests" / "cases" / "ota_placed.sch").read_text(),
                        name="ota_placed")
    path = netlist(schematic)
    ports = definition(path, ota.NAME)
    assert ports == list(ota.PORTS)
    check_order(instance(path.read_text(), ota.NAME), ports, NETS)


# Testbench

def test_testbench_places_the_accumulator_in_port_order(bench):
    print("xschem: the testbench's accumulator instance has the net of each port in the order of the included "
          "subcircuit")
    path, _ = bench
    ports = definition(path, accumulator.NAME)
    assert ports == list(accumulator.PORTS)
    check_order(instance(path.read_text(), accumulator.NAME), ports, NETS)


def test_testbench_holds_the_accumulator(bench):
    print(f"xschem: after the reset the output sits within {RESET_LIMIT * 1e3:g} mV of vcm, and the first "
          f"integration moves it by a1 (vin - vdac) within {STEP_LIMIT * 100:g} %")
    _, figures = bench
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6f}")
    assert judge(figures, accumulator.gain()) == []


# Faults

def test_swapped_pins_are_refused_by_the_order(swapped):
    print(f"xschem: the instance of a symbol with {' and '.join(SWAPPED)} swapped is refused by the port order")
    path, _ = swapped
    nodes = instance(path.read_text(), accumulator.NAME)
    with pytest.raises(ValueError, match=f"port {SWAPPED[0]} of the subcircuit is on {SWAPPED[1]}"):
        check_order(nodes, definition(path, accumulator.NAME), NETS)


def test_swapped_pins_move_the_output_the_other_way(swapped):
    print(f"xschem: with {' and '.join(SWAPPED)} swapped the first integration moves the output the other way")
    _, figures = swapped
    print(f"out_moved = {figures['out_moved']:.6f}")
    misses = judge(figures, accumulator.gain())
    assert figures["out_moved"] < 0
    assert len(misses) == 1 and misses[0].startswith("the output moves")


@pytest.mark.parametrize("text", ["", "not a schematic\n{{\n"], ids=["empty", "broken"])
def test_testbench_that_netlists_nothing_fails(tmp_path, built, text):
    print("xschem: a testbench that netlists no accumulator is refused")
    path = netlist(lay_out(tmp_path, built, schematic=text))
    with pytest.raises(ValueError, match="holds 0 instances of accumulator"):
        instance(path.read_text(), accumulator.NAME)


def test_missing_testbench_fails(tmp_path):
    print("xschem: a testbench file that is not there is refused")
    (tmp_path / "xschem").mkdir()
    with pytest.raises(ValueError, match="xschem exited"):
        netlist(tmp_path / "xschem" / "accumulator_tb.sch")


def test_missing_symbol_fails(tmp_path, built):
    print("xschem: a testbench whose accumulator symbol is not there is refused")
    schematic = lay_out(tmp_path, built)
    (schematic.parent / f"{accumulator.NAME}.sym").unlink()
    with pytest.raises(ValueError, match=f"xschem found no symbol {accumulator.NAME}"):
        netlist(schematic)


def test_symbol_without_its_netlist_fails(tmp_path, built):
    print("xschem: an accumulator symbol that carries no netlist is refused, since xschem writes an empty subcircuit")
    bare = re.sub(r"^spice_sym_def=.*\n", "", symbols.symbol(accumulator.NAME, accumulator.PORTS), flags=re.M)
    path = netlist(lay_out(tmp_path, built, symbols={accumulator.NAME: bare}))
    with pytest.raises(ValueError, match="defines accumulator itself"):
        definition(path, accumulator.NAME)


def test_testbench_without_its_build_fails(tmp_path):
    print("xschem: the testbench netlisted where no build lies beside it is refused")
    path = netlist(lay_out(tmp_path, tmp_path / "nothing"))
    with pytest.raises(ValueError, match="which is not there"):
        definition(path, accumulator.NAME)


# The figure check

def test_judge_passes_figures_inside_the_limits():
    print("xschem: figures inside both limits give no miss")
    assert judge(PASSING, accumulator.gain()) == []


@pytest.mark.parametrize("sign", [+1, -1])
def test_judge_refuses_a_reset_level_just_past_its_limit(sign):
    print(f"xschem: an output {'above' if sign > 0 else 'below'} vcm by just past {RESET_LIMIT * 1e3:g} mV is a miss")
    inside = {**PASSING, "out_reset": PASSING["vcm_level"] + sign * RESET_LIMIT * 0.99}
    outside = {**PASSING, "out_reset": PASSING["vcm_level"] + sign * RESET_LIMIT * 1.01}
    assert judge(inside, accumulator.gain()) == []
    misses = judge(outside, accumulator.gain())
    assert len(misses) == 1 and misses[0].startswith(f"the output sits {sign * RESET_LIMIT * 1.01e3:+.3f} mV")


@pytest.mark.parametrize("sign", [+1, -1])
def test_judge_refuses_a_move_just_past_its_limit(sign):
    print(f"xschem: a move {'above' if sign > 0 else 'below'} a1 (vin - vdac) by just past {STEP_LIMIT * 100:g} % "
          "is a miss")
    wanted = accumulator.gain() * (PASSING["vin_level"] - PASSING["vdac_level"])
    inside = {**PASSING, "out_moved": wanted * (1 + sign * STEP_LIMIT * 0.99)}
    outside = {**PASSING, "out_moved": wanted * (1 + sign * STEP_LIMIT * 1.01)}
    assert judge(inside, accumulator.gain()) == []
    misses = judge(outside, accumulator.gain())
    assert len(misses) == 1 and f"{sign * STEP_LIMIT * 101:+.3f} %" in misses[0]


def test_judge_reports_both_misses():
    print("xschem: a reset level and a move both past their limits give two misses")
    figures = {**PASSING, "out_reset": 0.91, "out_moved": 0.09}
    assert len(judge(figures, accumulator.gain())) == 2


@pytest.mark.parametrize("name", FIGURES)
def test_judge_refuses_a_missing_figure(name):
    print(f"xschem: figures without {name} are refused")
    figures = {key: value for key, value in PASSING.items() if key != name}
    with pytest.raises(ValueError, match=f"no figure {name}"):
        judge(figures, accumulator.gain())


def test_judge_refuses_a_step_of_nothing():
    print("xschem: vin equal to vdac is refused, since the move then says nothing of a1")
    with pytest.raises(ValueError, match="vin equals vdac"):
        judge({**PASSING, "vdac_level": PASSING["vin_level"]}, accumulator.gain())


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    print(f"xschem: a figure printed as {value} is refused")
    with pytest.raises(ValueError, match="out_moved reads"):
        parse(f"out_reset = 9.0e-01\nout_moved = {value}\n")


def test_parse_reads_every_figure():
    print("xschem: every figure printed as name = value is read")
    assert parse("vcm_level = 9.000000e-01\nnoise line\nout_moved = 1.003759e-01\n") == {
        "vcm_level": 0.9, "out_moved": 0.1003759}
