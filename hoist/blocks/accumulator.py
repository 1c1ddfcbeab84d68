"""First accumulator"""

from hoist.blocks import ota
from hoist.netlist import render
from hoist.primitives import cap_array

NAME = "accumulator"
PORTS = ("vdd", "vss", "ibias", "vin", "vdac", "vcm", "out", "phi1", "phi1_b", "phi2", "phi2_b",
         "phi1d", "phi1d_b", "phi2d", "phi2d_b", "rst", "rst_b")

# Library cells of the switches and the capacitor array. The reset switch is the long-channel tgate,
# whose junctions on a balance when hot and whose channel leaks little with the output across it.
SWITCH = "tgate_l"
RESET = "tgate_long"
CAPACITORS = "l"

# Phases in ns within a 1 us period, each high from its first to its second time
PERIOD = 1000
PHASES = {"phi1": (0, 480), "phi1d": (0, 485), "phi2": (500, 980), "phi2d": (500, 985)}


def cells():
    """Library cells that the accumulator instantiates"""
    return [ota.NAME, SWITCH, RESET, f"cap_array_{CAPACITORS}"]


def gain():
    """a1 = Cs / Cf from the drawn units of the array"""
    return cap_array.count(CAPACITORS, "a") / cap_array.count(CAPACITORS, "b")


def netlist():
    """The accumulator subcircuit alone, since its cells are netlisted or extracted apart"""
    return render("accumulator.spice.j2", name=NAME, ports=" ".join(PORTS), ota=ota.NAME, switch=SWITCH,
                  reset=RESET, capacitors=f"cap_array_{CAPACITORS}")
