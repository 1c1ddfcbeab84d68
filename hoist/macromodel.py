"""Small-signal loop of the behavioural accumulator"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

NETWORKS = ("reset", "hold", "integrate")

# Load and the hold and integration networks' own path for their level, as the loop bench has them
LOAD = 1e-12
LEVEL_PATH = 1e-10

# Sweep of the loop gain in Hz and points a decade
START = 1e3
STOP = 1e9
POINTS = 20

# Nodes of the networks, ground apart; amplifier is the OTA's own output, out the network's side of the probe
NODES = ("sum", "stage", "amplifier", "out", "top", "bottom", "line")

# Fitted elements and the shares of their starting values that bound them
FITTED = ("transconductance", "output_transconductance", "stage_capacitance", "input_capacitance")
BOUNDS = {"transconductance": (0.5, 2.0), "output_transconductance": (0.25, 4.0), "stage_capacitance": (0.25, 4.0),
          "input_capacitance": (0.25, 4.0)}


@dataclass(frozen=True)
class Macromodel:
    """The model's elements around an output of 0.9 V, in S, F, ohm and s"""

    transconductance: float
    output_transconductance: float
    stage_capacitance: float
    input_capacitance: float
    compensation_capacitance: float
    feedback_capacitance: float
    sampling_capacitance: float
    dc_gain: float
    output_gain: float
    top_resistance: float
    bottom_resistance: float
    reset_resistance: float
    bottom_coupling: float = 0.0
    line_time: float = 40e-9
    line_capacitance: float = 3e-12
    line_coupling: float = 0.0
    sink_ratio: float = 12.0

    @property
    def first_conductance(self):
        return self.transconductance * self.output_gain / self.dc_gain

    @property
    def output_conductance(self):
        return self.output_transconductance / self.output_gain

    @property
    def line_conductance(self):
        return self.line_capacitance / self.line_time


def on_conductance(level, low_level, worst_level, high_level, low, worst, high):
    """On-conductance of a switch at a level, linear in conductance between its three measured resistances"""
    if level < worst_level:
        share = min(max((level - low_level) / (worst_level - low_level), 0.0), 1.0)
        return (1 - share) / low + share / worst
    share = min(max((level - worst_level) / (high_level - worst_level), 0.0), 1.0)
    return (1 - share) / worst + share / high


def matrices(model, network):
    """Conductance and capacitance matrices of a network, with the probe's current as the last unknown"""
    index = {name: position for position, name in enumerate(NODES)}
    size = len(NODES) + 1
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def branch(matrix, first, second, value):
        """A two-terminal element; None is ground"""
        nodes = [index[node] if node is not None else None for node in (first, second)]
        for this, other in (nodes, nodes[::-1]):
            if this is None:
                continue
            matrix[this, this] += value
            if other is not None:
                matrix[this, other] -= value

    def controlled(node, control, value):
        """A current of value times the control's voltage, leaving node"""
        conductance[index[node], index[control]] += value

    # Amplifier
    controlled("stage", "sum", -model.transconductance)
    branch(conductance, "stage", None, model.first_conductance)
    branch(capacitance, "stage", None, model.stage_capacitance)
    branch(capacitance, "stage", "amplifier", model.compensation_capacitance)
    controlled("amplifier", "stage", model.output_transconductance)
    branch(conductance, "amplifier", None, model.output_conductance)

    # Bias line of the sinks
    branch(conductance, "line", None, model.line_conductance)
    branch(capacitance, "line", None, model.line_capacitance)
    branch(capacitance, "line", "amplifier", model.line_coupling)
    controlled("amplifier", "line", model.sink_ratio * model.line_conductance)

    # Capacitors and the load
    branch(capacitance, "sum", None, model.input_capacitance)
    branch(capacitance, "sum", "out", model.feedback_capacitance)
    branch(capacitance, "top", "bottom", model.sampling_capacitance)
    branch(capacitance, "bottom", "sum", model.bottom_coupling)
    branch(capacitance, "out", None, LOAD)

    # Switches of the network
    if network == "reset":
        branch(conductance, "sum", "out", 1 / model.reset_resistance)
        branch(conductance, "top", None, 1 / model.top_resistance)
        branch(conductance, "bottom", None, 1 / model.bottom_resistance)
    elif network == "hold":
        branch(conductance, "sum", "out", LEVEL_PATH)
        branch(conductance, "top", None, 1 / model.top_resistance)
        branch(conductance, "bottom", None, 1 / model.bottom_resistance)
    elif network == "integrate":
        branch(conductance, "sum", "out", LEVEL_PATH)
        branch(conductance, "top", "sum", 1 / model.top_resistance)
        branch(conductance, "bottom", None, 1 / model.bottom_resistance)
    else:
        raise ValueError(f"no network {network}")

    # Probe from the amplifier to out, its current flowing from the amplifier into it
    probe = size - 1
    conductance[index["amplifier"], probe] += 1
    conductance[index["out"], probe] -= 1
    conductance[probe, index["amplifier"]] += 1
    conductance[probe, index["out"]] -= 1
    return conductance, capacitance, index


def loop_gain(model, network, frequencies):
    """Loop gain at the OTA's output by voltage and then current injection (Tian), as the loop bench reads it"""
    conductance, capacitance, index = matrices(model, network)
    probe = len(NODES)
    by_voltage_source = np.zeros(probe + 1, complex)
    by_voltage_source[probe] = 1
    by_current_source = np.zeros(probe + 1, complex)
    by_current_source[index["out"]] = 1
    gains = []
    for frequency in np.atleast_1d(frequencies):
        matrix = conductance + 2j * math.pi * frequency * capacitance
        by_voltage = np.linalg.solve(matrix, by_voltage_source)
        by_current = np.linalg.solve(matrix, by_current_source)
        voltage_ratio = -by_voltage[index["amplifier"]] / by_voltage[index["out"]]
        current_ratio = -by_current[probe] / (1 + by_current[probe])
        gains.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return np.array(gains)


def margin(model, network):
    """Crossover in Hz and phase margin in deg at the first fall of the loop gain through 0 dB"""
    decades = round(math.log10(STOP / START))
    frequencies = np.logspace(math.log10(START), math.log10(STOP), POINTS * decades + 1)
    magnitude = np.abs(loop_gain(model, network, frequencies))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not falls.size:
        raise ValueError(f"the {network} network's loop gain never falls through 0 dB")
    low, high = frequencies[falls[0]], frequencies[falls[0] + 1]
    crossover = optimize.brentq(lambda frequency: abs(loop_gain(model, network, frequency)[0]) - 1, low, high,
                                xtol=1e-7 * low)

    # Unwrap the phase along the sweep up to the crossover, as the bench's continuous phase does
    path = np.append(frequencies[frequencies < crossover], crossover)
    phase = np.unwrap(np.angle(loop_gain(model, network, path)))
    return crossover, 180 + math.degrees(phase[-1])


def figures(model):
    """The loop bench's margins in deg and crossovers in MHz, for the model"""
    found = {}
    for network in NETWORKS:
        crossover, degrees = margin(model, network)
        found[f"pm_{network}_deg"] = degrees
        found[f"crossover_{network}_mhz"] = crossover / 1e6
    return found


def residual(name, found, target):
    """A margin's miss in degrees, a crossover's in percent"""
    return found - target if name.startswith("pm_") else 100 * (found / target - 1)


def fit(model, targets, fitted=FITTED):
    """The model with its fitted elements set so that its figures meet the targets, and the misses that remain

    targets maps loop figure names to the bench's values. Each element stays within its bounds about its value
    in model, which is where the fit starts.
    """
    names = list(targets)
    start = np.log([getattr(model, name) for name in fitted])
    lower = start + np.log([BOUNDS[name][0] for name in fitted])
    upper = start + np.log([BOUNDS[name][1] for name in fitted])

    def misses(logs):
        trial = replace(model, **dict(zip(fitted, np.exp(logs))))
        try:
            found = figures(trial)
        except ValueError:
            return np.full(len(names), 1e3)
        return np.array([residual(name, found[name], targets[name]) for name in names])

    result = optimize.least_squares(misses, start, bounds=(lower, upper), diff_step=1e-4, max_nfev=200)
    if not result.success:
        raise ValueError(f"the loop fit did not converge: {result.message}")
    return replace(model, **dict(zip(fitted, np.exp(result.x)))), dict(zip(names, misses(result.x)))


def output_impedance(model, network, frequency):
    """Impedance in ohm at out for a current into out, probe shorted, at a complex frequency in rad/s"""
    conductance, capacitance, index = matrices(model, network)
    current = np.zeros(len(NODES) + 1, complex)
    current[index["out"]] = 1
    return np.linalg.solve(conductance + frequency * capacitance, current)[index["out"]]
