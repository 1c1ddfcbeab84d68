"""Two-stage OTA"""

from hoist import rules as r
from hoist.netlist import render
from hoist.primitives import diffpair, mirror

NAME = "ota"
PORTS = ("vdd", "vss", "ibias", "inp", "inn", "out")

# Library cells of the input pair and its load
PAIR = "xl"
LOAD = ("p", "s")

# Width and length in um of each plain device
BIAS_LENGTH = 2
DEVICES = {
    "diode": (4, BIAS_LENGTH),
    "tail": (12, BIAS_LENGTH),
    "sink": (48, BIAS_LENGTH),
    "bias_gate": (15, 15),
    "output": (64, 0.5),
    "replica_output": (8, 0.5),
    "replica_sink": (10, BIAS_LENGTH),
    "replica_diode": (4, 1),
    "level_sink": (4, BIAS_LENGTH),
    "level_diode": (8, 1),
    "level_source": (8, 1),
    "nulling": (16, 1),
}

# Miller capacitor of whole MiM units
CC_UNITS = 16


def cells():
    """Library cells that the OTA instantiates"""
    return [f"diffpair_{PAIR}", mirror.name(*LOAD)]


def netlist():
    """The OTA subcircuit after the library subcircuits it uses"""
    parts = [
        render("diffpair.spice.j2", name=f"diffpair_{PAIR}", **diffpair.devices(PAIR)),
        render("mirror.spice.j2", name=mirror.name(*LOAD), **mirror.devices(*LOAD)),
    ]
    side = r.MIM_UNIT / 1000
    sizes = {key: {"w": width, "l": length} for key, (width, length) in DEVICES.items()}
    parts.append(render("ota.spice.j2", name=NAME, ports=" ".join(PORTS), pair=f"diffpair_{PAIR}",
                        load=mirror.name(*LOAD), size=sizes, cc_units=CC_UNITS, unit_side=side))
    return "".join(parts)
