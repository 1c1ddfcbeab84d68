"""Corner cards of the behavioural accumulator"""

import argparse
import math
import pathlib
import sys

from hoist import build, settle
from hoist.blocks import accumulator, ota
from hoist.loop import measured

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SETTLE_FIGURES = ("idd_ua", "droop_low_uv_us", "droop_mid_uv_us", "droop_high_uv_us", "held_low_v", "held_high_v",
                  "a1_err_pct", "inject_uv", "reset_shift_uv")
AC_FIGURES = ("gain_db",)
LOOP_FIGURES = ("pm_deg", "ugf_mhz")
SWING_FIGURES = ("gain_min_db", "gain_min_level_v")
BENCHES = {"settle": SETTLE_FIGURES, "ac": AC_FIGURES, "loop": LOOP_FIGURES, "swing": SWING_FIGURES}

# Supply in V and temperature in C of each corner, as the studies and the sign-off run them
SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89, "ff_hot": 1.89}
TEMPERATURE = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}

# Drawn capacitors and the model's own constants
FEEDBACK = 2e-12
COUPLING_MARGIN = 0.3
SLOPE_FACTOR = 1.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
WIDEST_SPAN = 100.0
OUTPUT_MARGIN = 0.1
INPUT_CAPACITANCE = 0.5e-12
MODEL = "accumulator_model"

# Times in s of the release of rst and of the reads of the reset shift and the injection
RESET_READ = settle.values()["reset"]
INJECT_READ = settle.values()["inject"]


def quantity(text):
    """A SPICE number with an optional scale letter, such as 5u"""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def tail_current():
    """The OTA's tail current, the bias current mirrored by the drawn widths of the tail and the diode"""
    tail_width, tail_length = ota.DEVICES["tail"]
    diode_width, diode_length = ota.DEVICES["diode"]
    if tail_length != diode_length:
        raise ValueError("the tail and the diode are drawn at two lengths")
    return quantity(build.OTA["bias"]) * tail_width / diode_width


def read_run(folder, corners=CORNERS):
    """The figures of every bench at every corner of a sign-off run folder, refusing a missing one"""
    spec = pathlib.Path(folder) / "spec"
    found = {}
    for corner in corners:
        figures = {}
        for bench, names in BENCHES.items():
            figures.update(measured.read_figures(spec / bench / corner / "run.log", names))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{corner}: {name} is not a finite number")
        found[corner] = figures
    return found


def held_terms(sequence=settle.SEQUENCE):
    """Terms of the mean held level of the low and high groups

    Each level is the reset level plus the reset shift, one injection a cycle after the reset, the
    ratio a1 times every step, and the bottom plate's coupling times its every move onto vin in phi1,
    which phi2 does not take back. Returns, for each group, the counts of a1, of the coupling ratio
    and of injections, and the mean time in s from the reset read to the end of the group's phases.
    """
    begins, _ = settle.starts(sequence)
    steps = settle.steps(sequence)
    groups = settle.droop_steps(steps)
    ends = {}
    ratio = coupling = cycles = 0.0
    held = 0
    for index, cycle in enumerate(sequence[1:], start=1):
        ratio += cycle.vin - cycle.vdac
        coupling -= cycle.vin - sequence[index - 1].vdac
        cycles += 1
        if cycle.held:
            ends[held] = (ratio, coupling, cycles, steps[held].stop)
            held += 1
    terms = {}
    for name in ("low", "high"):
        members = [ends[index] for index in groups[name]]
        terms[name] = tuple(sum(member[part] for member in members) / len(members) for part in range(3)) + (
            (sum(member[3] for member in members) / len(members) - RESET_READ[1]) * 1e-9,)
    return terms


def parameters(figures, corner, tail=None):
    """Model parameters of one corner from its bench figures"""
    tail = tail_current() if tail is None else tail
    supply = SUPPLY[corner]
    nominal = accumulator.gain()
    measured_ratio = nominal * (1 + figures["a1_err_pct"] / 100)
    droop = figures["droop_mid_uv_us"]

    # Injection and reset shift without the droop that their reads hold
    injection = figures["inject_uv"] * 1e-6 - droop * (INJECT_READ[1] - INJECT_READ[0]) * 1e-9
    reset_shift = figures["reset_shift_uv"] * 1e-6 - droop * (RESET_READ[1] - RESET_READ[0]) * 1e-9

    # Coupling ratio of the bottom plate and the reset level from the low and high held levels
    terms = held_terms()
    known = {name: measured_ratio * ratio + injection * cycles + droop * time
             for name, (ratio, coupling, cycles, time) in terms.items()}
    spread = terms["high"][1] - terms["low"][1]
    if spread == 0:
        raise ValueError("the held levels do not tell the bottom plate's coupling")
    coupling = ((figures["held_high_v"] - known["high"]) - (figures["held_low_v"] - known["low"])) / spread
    reset_level = figures["held_low_v"] - known["low"] - coupling * terms["low"][1] - reset_shift

    # Span of the gain's fall from the least gain of the swing
    gain = 10 ** (figures["gain_db"] / 20)
    drop = 10 ** ((figures["gain_min_db"] - figures["gain_db"]) / 20)
    reach = abs(figures["gain_min_level_v"] - settle.COMMON)
    span = WIDEST_SPAN if drop >= 1 or reach == 0 else min(reach / math.sqrt(1 / drop - 1), WIDEST_SPAN)

    # Second pole from the margin, and the bandwidth that crosses at the measured frequency
    crossover = figures["ugf_mhz"] * 1e6
    if not 0 < figures["pm_deg"] < 90:
        raise ValueError(f"{corner}: pm_deg {figures['pm_deg']} leaves no second pole")
    pole = crossover * math.tan(math.radians(figures["pm_deg"]))
    bandwidth = crossover * math.sqrt(1 + (crossover / pole) ** 2)

    # Feedback factor of the integration network with the input pair's capacitance
    feedback_factor = FEEDBACK / (FEEDBACK * (1 + measured_ratio) + INPUT_CAPACITANCE)

    # Ratio of Cs to Cf less the coupling and the finite gain's loss over the two full-scale steps
    swing = abs(settle.DROOP_LEVELS["high"] - settle.COMMON)
    drive = 2 * swing * (1 + (swing / span) ** 2)
    loss = drive / (gain * feedback_factor * 2 * settle.FULL_SCALE)
    sampling_ratio = measured_ratio + loss - coupling

    # The offset moves the top plate's charge each cycle by Cs times the offset, which the injection holds
    offset = reset_level - settle.COMMON
    top_injection = injection - sampling_ratio * offset

    thermal = BOLTZMANN * (TEMPERATURE[corner] + 273.15) / CHARGE
    return {
        "sampling_capacitance": sampling_ratio * FEEDBACK,
        "feedback_capacitance": FEEDBACK,
        "bottom_coupling": coupling * FEEDBACK,
        "input_capacitance": INPUT_CAPACITANCE,
        "transconductance": tail / (2 * SLOPE_FACTOR * thermal),
        "current_limit": tail,
        "dc_gain": gain,
        "bandwidth": bandwidth,
        "second_pole": pole,
        "output_centre": settle.COMMON,
        "gain_span": span,
        "output_low": OUTPUT_MARGIN,
        "output_high": supply - OUTPUT_MARGIN,
        "input_offset": offset,
        "top_coupling": top_injection * FEEDBACK / (supply - COUPLING_MARGIN),
        "reset_coupling": reset_shift * FEEDBACK / (supply - COUPLING_MARGIN),
        "coupling_margin": COUPLING_MARGIN,
        "leakage_low": -figures["droop_low_uv_us"] * FEEDBACK,
        "leakage_middle": -figures["droop_mid_uv_us"] * FEEDBACK,
        "leakage_high": -figures["droop_high_uv_us"] * FEEDBACK,
        "supply_current": (figures["idd_ua"] * 1e-6 - quantity(build.OTA["bias"])),
    }


def card(values, corner, folder, commit=None):
    """The .model lines of one corner"""
    source = f"commit {commit}" if commit else "commit not recorded in the run folder"
    lines = [f"* Generated by python -m hoist.model_cards from the sign-off run folder {folder}, {source}",
             f"* Corner {corner}", f".model {MODEL} accumulator"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def generate(folder, out, commit=None):
    figures = read_run(folder)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in CORNERS:
        path = out / f"accumulator_{corner}.spice"
        path.write_text(card(parameters(figures[corner], corner), corner, folder, commit))
        written.append(path)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder")
    parser.add_argument("out", help="the folder of the cards")
    parser.add_argument("--commit", help="the commit the run was made on, when known")
    options = parser.parse_args(arguments)
    try:
        written = generate(options.run, options.out, options.commit)
    except ValueError as err:
        print(f"model_cards: {err}")
        return 1
    for path in written:
        print(f"model_cards: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
