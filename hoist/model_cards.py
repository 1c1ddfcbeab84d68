"""Corner cards of the behavioural accumulator"""

import argparse
import math
import pathlib
import sys
from dataclasses import replace

from hoist import build, macromodel, settle
from hoist.blocks import accumulator, ota
from hoist.loop import measured
from hoist.primitives import cap_array

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SETTLE_FIGURES = ("idd_ua", "droop_low_uv_us", "droop_mid_uv_us", "droop_high_uv_us", "held_low_v", "held_high_v",
                  "a1_err_pct", "inject_uv", "reset_shift_uv", "bias_v", "line_early_uv", "line_late_uv",
                  "line_area_uv_us", "tail_late_uv")
LOOP_FIGURES = ("pm_reset_deg", "pm_hold_deg", "ugf_mhz", "crossover_hold_mhz")
SWITCH_FIGURES = ("ron_low_ohm", "ron_max_ohm", "vin_worst_v", "ron_high_ohm")
BENCHES = {
    "settle": SETTLE_FIGURES,
    "ac": ("gain_db",),
    "loop": LOOP_FIGURES,
    "swing": ("gain_min_db", "gain_min_level_v"),
    "noise": ("cs_pf",),
    "tgate": SWITCH_FIGURES,
    "tgate_long": SWITCH_FIGURES,
}

# Each MiM unit of the array and of Cc is drawn for about 125 fF
UNIT = 0.125e-12

# Second stage's own gain, 37.8 dB at tt in the OTA's operating point, since no bench splits the gain by stage
OUTPUT_GAIN = 77.6

# Starting values of the loop fit: the OTA's operating point at tt gives C1 and gm6, and its input capacitance
# with the switches' junctions on the virtual ground comes near 0.8 pF
START_OUTPUT_TRANSCONDUCTANCE = 0.8e-3
START_STAGE_CAPACITANCE = 0.35e-12
START_INPUT_CAPACITANCE = 0.8e-12

# Loop figures that the fit meets, the reset network's crossover being ugf_mhz. The integration network is left
# out, since its bench holds its output only through a 10 GOhm path, which leaves it at 0.26 V at tt and 1.55 V at
# the hot corners, past the ends of the range.
FIT_TARGETS = {"pm_reset_deg": "pm_reset_deg", "pm_hold_deg": "pm_hold_deg", "crossover_reset_mhz": "ugf_mhz",
               "crossover_hold_mhz": "crossover_hold_mhz"}

# Model constants
COUPLING_MARGIN = 0.3
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
WIDEST_SPAN = 100.0
OUTPUT_MARGIN = 0.1
MODEL = "accumulator_model"

# Share of a value by which a committed card may differ from one built from a run of the same design
CHECK_TOLERANCE = 1e-4

# Times in s of the release of rst and of the reads of the reset shift and the injection
RESET_READ = settle.values()["reset"]
INJECT_READ = settle.values()["inject"]

# Supply in V of each corner, as the sign-off runs it
SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89, "ff_hot": 1.89}


def quantity(text):
    """A SPICE number with an optional scale letter, such as 5u"""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def mirrored(device):
    """Current in A that a drawn device mirrors from the bias diode at the same length"""
    width, length = ota.DEVICES[device]
    diode_width, diode_length = ota.DEVICES["diode"]
    if length != diode_length:
        raise ValueError(f"the {device} and the diode are drawn at two lengths")
    return quantity(build.OTA["bias"]) * width / diode_width


def tail_current():
    return mirrored("tail")


def sink_current():
    return mirrored("sink")


def sink_ratio():
    return sink_current() / quantity(build.OTA["bias"])


def drawn():
    """Drawn Cs, Cf and Cc in F"""
    return (cap_array.count(accumulator.CAPACITORS, "a") * UNIT, cap_array.count(accumulator.CAPACITORS, "b") * UNIT,
            ota.CC_UNITS * UNIT)


def read_run(folder, corners=CORNERS):
    """The figures of every bench at every corner of a sign-off run folder, refusing a missing one"""
    spec = pathlib.Path(folder) / "spec"
    found = {}
    for corner in corners:
        figures = {}
        for bench, names in BENCHES.items():
            for name, value in measured.read_figures(spec / bench / corner / "run.log", names).items():
                figures[f"{bench}.{name}" if bench.startswith("tgate") else name] = value
        found[corner] = figures
    return found


def switch(figures, bench):
    """A switch's resistances at the ends and at its worst level, and that level"""
    low, worst, level, high = (figures[f"{bench}.{name}"] for name in SWITCH_FIGURES)
    if min(low, worst, high) <= 0:
        raise ValueError(f"{bench}: an on-resistance is not positive")
    if not low <= worst >= high:
        raise ValueError(f"{bench}: ron_max_ohm is below the resistance at an end")

    # Keep the worst level 10 mV in from the ends of the sweep, where the model's interpolation would divide by zero
    level = min(max(level, settle.DROOP_LEVELS["low"] + 0.01), settle.DROOP_LEVELS["high"] - 0.01)
    return {"low": low, "worst": worst, "worst_level": level, "high": high}


def resistance(levels, level):
    """Resistance of a switch at a level, as the model draws it"""
    return 1 / macromodel.on_conductance(level, settle.DROOP_LEVELS["low"], levels["worst_level"],
                                         settle.DROOP_LEVELS["high"], levels["low"], levels["worst"], levels["high"])


def held_terms(sequence=settle.SEQUENCE):
    """Terms of the mean held level of the low and high groups

    Each level is the reset level plus the reset shift, one injection a cycle after the reset, the
    ratio a1 times every step, and the bottom plate's coupling times its every move onto vin in phi1,
    which phi2 does not take back. Returns, for each group, the counts of a1, of the coupling ratio
    and of injections, and the mean time in s from the reset read to the end of the group's phases.
    """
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


def loop_fit(figures, capacitors, switches, gain):
    """The model's amplifier fitted to the loop bench, and the misses of the fit"""
    sampling, feedback, compensation = capacitors
    common = settle.COMMON
    start = macromodel.Macromodel(
        transconductance=2 * math.pi * figures["ugf_mhz"] * 1e6 * compensation,
        output_transconductance=START_OUTPUT_TRANSCONDUCTANCE,
        stage_capacitance=START_STAGE_CAPACITANCE,
        input_capacitance=START_INPUT_CAPACITANCE,
        compensation_capacitance=compensation,
        feedback_capacitance=feedback,
        sampling_capacitance=sampling,
        dc_gain=gain,
        output_gain=OUTPUT_GAIN,
        top_resistance=resistance(switches["tgate"], common),
        bottom_resistance=resistance(switches["tgate"], common),
        reset_resistance=resistance(switches["tgate_long"], common))
    targets = {name: figures[source] for name, source in FIT_TARGETS.items()}
    return macromodel.fit(start, targets)


def line_reads(figures):
    """Time constant in s of the bias line and its coupling's share of its capacitance, from the settle bench

    The line recovers as exp(-t / tau) between its two reads. The area under its deviation is the coupling's
    share of the line's capacitance times tau times the output's move, whatever the path of the move.
    """
    window = settle.line_window(settle.steps(settle.SEQUENCE))
    step = settle.steps(settle.SEQUENCE)[window["index"]]
    early, late = figures["line_early_uv"], figures["line_late_uv"]
    if early * late <= 0 or abs(early) <= abs(late):
        raise ValueError(f"the bias line does not recover between its reads ({early} uV, then {late} uV)")
    time = (settle.LINE_READS[1] - settle.LINE_READS[0]) * 1e-9 / math.log(early / late)
    share = figures["line_area_uv_us"] * 1e-12 / (time * (step.end - step.begin))
    if not 0 < share < 1:
        raise ValueError(f"the bias line's area gives its coupling a share of {share:.4g}")
    return time, share


def line(figures, model, switches):
    """Time constant, capacitance and coupling of the bias line

    The output's tail against the line's deviation at the late read gives the sinks' transconductance through
    the model's own impedance at out at the complex frequency -1 / tau, with the switches at the levels of the
    step after which the line is read.
    """
    time, share = line_reads(figures)
    window = settle.line_window(settle.steps(settle.SEQUENCE))
    level = [cycle for cycle in settle.SEQUENCE if cycle.held][window["index"]].vdac
    plain = replace(model, line_coupling=0.0, bottom_resistance=resistance(switches["tgate"], level))
    impedance = macromodel.output_impedance(plain, "integrate", -1 / time).real
    transconductance = -(figures["tail_late_uv"] / figures["line_late_uv"]) / impedance
    total = transconductance * time / sink_ratio()
    if total <= 0:
        raise ValueError(f"the output's tail gives the sinks a transconductance of {transconductance:.4g} S")
    return {"line_time": time, "line_capacitance": (1 - share) * total, "line_coupling": share * total}


def parameters(figures, corner):
    """Model parameters of one corner from its bench figures, and the misses of its loop fit"""
    supply = SUPPLY[corner]
    nominal = accumulator.gain()
    measured_ratio = nominal * (1 + figures["a1_err_pct"] / 100)
    droop = figures["droop_mid_uv_us"]
    gain = 10 ** (figures["gain_db"] / 20)

    # Capacitors at the corner's MiM factor, from Cs as the noise bench measures it
    drawn_sampling, drawn_feedback, drawn_compensation = drawn()
    factor = figures["cs_pf"] * 1e-12 / drawn_sampling
    feedback = drawn_feedback * factor
    compensation = drawn_compensation * factor

    # Switches and the amplifier fitted to the loop bench, once the bias line's reads hold
    line_reads(figures)
    switches = {bench: switch(figures, bench) for bench in ("tgate", "tgate_long")}
    model, misses = loop_fit(figures, (measured_ratio * feedback, feedback, compensation), switches, gain)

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
    drop = 10 ** ((figures["gain_min_db"] - figures["gain_db"]) / 20)
    reach = abs(figures["gain_min_level_v"] - settle.COMMON)
    span = WIDEST_SPAN if drop >= 1 or reach == 0 else min(reach / math.sqrt(1 / drop - 1), WIDEST_SPAN)

    # Ratio of Cs to Cf less the coupling and the finite gain's loss over the two full-scale steps
    feedback_factor = feedback / (feedback * (1 + measured_ratio) + model.input_capacitance)
    swing = abs(settle.DROOP_LEVELS["high"] - settle.COMMON)
    drive = 2 * swing * (1 + (swing / span) ** 2)
    loss = drive / (gain * feedback_factor * 2 * settle.FULL_SCALE)
    sampling_ratio = measured_ratio + loss - coupling

    # The offset moves the top plate's charge each cycle by Cs times the offset, which the injection holds
    offset = reset_level - settle.COMMON
    top_injection = injection - sampling_ratio * offset

    # Bias line from the settle bench, on the model with its final capacitors
    model = replace(model, sampling_capacitance=sampling_ratio * feedback, bottom_coupling=coupling * feedback)
    try:
        bias_line = line(figures, model, switches)
    except ValueError as err:
        raise ValueError(f"{corner}: {err}") from None

    tgate, tgate_long = switches["tgate"], switches["tgate_long"]
    values = {
        "sampling_capacitance": sampling_ratio * feedback,
        "feedback_capacitance": feedback,
        "bottom_coupling": coupling * feedback,
        "input_capacitance": model.input_capacitance,
        "transconductance": model.transconductance,
        "current_limit": tail_current(),
        "dc_gain": gain,
        "gain_span": span,
        "stage_capacitance": model.stage_capacitance,
        "compensation_capacitance": compensation,
        "input_offset": offset,
        "output_transconductance": model.output_transconductance,
        "output_gain": OUTPUT_GAIN,
        "output_current": sink_current(),
        "output_centre": settle.COMMON,
        "output_low": OUTPUT_MARGIN,
        "output_high": supply - OUTPUT_MARGIN,
        "bias_current": quantity(build.OTA["bias"]),
        "bias_level": figures["bias_v"],
        **bias_line,
        "sink_ratio": sink_ratio(),
        "switch_low": tgate["low"],
        "switch_worst": tgate["worst"],
        "switch_worst_level": tgate["worst_level"],
        "switch_high": tgate["high"],
        "reset_low": tgate_long["low"],
        "reset_worst": tgate_long["worst"],
        "reset_worst_level": tgate_long["worst_level"],
        "reset_high": tgate_long["high"],
        "top_coupling": top_injection * feedback / (supply - COUPLING_MARGIN),
        "reset_coupling": reset_shift * feedback / (supply - COUPLING_MARGIN),
        "coupling_margin": COUPLING_MARGIN,
        "leakage_low": -figures["droop_low_uv_us"] * feedback,
        "leakage_middle": -figures["droop_mid_uv_us"] * feedback,
        "leakage_high": -figures["droop_high_uv_us"] * feedback,
        "supply_current": figures["idd_ua"] * 1e-6 - quantity(build.OTA["bias"]),
    }
    return values, misses


def card(values, corner, folder, commit=None):
    """The .model lines of one corner"""
    source = f"commit {commit}" if commit else "commit not recorded in the run folder"
    lines = [f"* Generated by python -m hoist.model_cards from the sign-off run folder {folder}, {source}",
             f"* Corner {corner}", f".model {MODEL} accumulator"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def generate(folder, out, commit=None, report=print):
    figures = read_run(folder)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in CORNERS:
        values, misses = parameters(figures[corner], corner)
        report(f"model_cards: {corner}: loop fit misses "
               + ", ".join(f"{name} {miss:+.2f} {'deg' if name.startswith('pm_') else '%'}"
                           for name, miss in misses.items()))
        path = out / f"accumulator_{corner}.spice"
        path.write_text(card(values, corner, folder, commit))
        written.append(path)
    return written


def read_card(path):
    """The parameters of a card, refusing a card without its model line or with a garbled parameter"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no card at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0] != f".model {MODEL} accumulator":
        raise ValueError(f"{path}: no .model {MODEL} accumulator line")
    values = {}
    for line in lines[1:]:
        name, _, text = line.lstrip("+ ").partition("=")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: garbled parameter line '{line}'") from None
        if not name or name in values or not math.isfinite(value):
            raise ValueError(f"{path}: garbled parameter line '{line}'")
        values[name] = value
    return values


def check(committed, built, tolerance=CHECK_TOLERANCE):
    """Differences of the committed cards from those built from a run, each past the relative tolerance"""
    differences = []
    for corner in CORNERS:
        name = f"accumulator_{corner}.spice"
        old, new = read_card(pathlib.Path(committed) / name), read_card(pathlib.Path(built) / name)
        for parameter in sorted(set(old) | set(new)):
            if parameter not in old or parameter not in new:
                differences.append(f"{corner}: {parameter} is in one card only")
            elif abs(old[parameter] - new[parameter]) > tolerance * max(abs(old[parameter]), abs(new[parameter])):
                differences.append(f"{corner}: {parameter} is {old[parameter]:.9g} committed and "
                                   f"{new[parameter]:.9g} built")
    return differences


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder, or with --check the folder of the committed cards")
    parser.add_argument("out", help="the folder of the cards")
    parser.add_argument("--commit", help="the commit the run was made on, when known")
    parser.add_argument("--check", action="store_true", help="compare the cards in two folders and write nothing")
    options = parser.parse_args(arguments)
    if options.check:
        print(f"model_cards: the cards in {options.run} against those in {options.out}, "
              f"within {CHECK_TOLERANCE:g} of each value")
        try:
            differences = check(options.run, options.out)
        except ValueError as err:
            print(f"model_cards: {err}")
            return 1
        for difference in differences:
            print(f"model_cards: {difference}")
        print(f"model_cards: {len(differences)} differences: {'fail' if differences else 'pass'}")
        return 1 if differences else 0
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
