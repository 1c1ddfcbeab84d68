"""Small-signal loop of the behavioural accumulator"""

import math
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from hoist import macromodel

# Elements near the fitted tt card
MODEL = macromodel.Macromodel(
    transconductance=165e-6, output_transconductance=1.1e-3, stage_capacitance=0.6e-12, input_capacitance=1.1e-12,
    compensation_capacitance=2e-12, feedback_capacitance=2e-12, sampling_capacitance=1e-12, dc_gain=9700,
    output_gain=77.6, top_resistance=530, bottom_resistance=530, reset_resistance=890, bottom_coupling=11e-15,
    line_time=40e-9, line_capacitance=3.4e-12, line_coupling=45e-15, sink_ratio=12)

NETWORK_SWITCHES = {
    "reset": ("rreset_{network} sum_{network} out_{network} {reset}", "rtop_{network} top_{network} 0 {top}",
              "rbottom_{network} bottom_{network} 0 {bottom}"),
    "hold": ("rlevel_{network} sum_{network} out_{network} 1e10", "rtop_{network} top_{network} 0 {top}",
             "rbottom_{network} bottom_{network} 0 {bottom}"),
    "integrate": ("rlevel_{network} sum_{network} out_{network} 1e10",
                  "rtop_{network} top_{network} sum_{network} {top}",
                  "rbottom_{network} bottom_{network} 0 {bottom}"),
}


def deck(model):
    """The model's networks as a linear ngspice deck with the loop bench's probe and reading"""
    values = {"reset": model.reset_resistance, "top": model.top_resistance, "bottom": model.bottom_resistance}
    lines = ["* Macromodel networks"]
    for network, switches in NETWORK_SWITCHES.items():
        lines += [line.format(network=network, **values) for line in switches]
        lines += [
            f"gfirst_{network} stage_{network} 0 sum_{network} 0 {-model.transconductance}",
            f"rfirst_{network} stage_{network} 0 {1 / model.first_conductance}",
            f"cstage_{network} stage_{network} 0 {model.stage_capacitance}",
            f"ccompensation_{network} stage_{network} amplifier_{network} {model.compensation_capacitance}",
            f"goutput_{network} amplifier_{network} 0 stage_{network} 0 {model.output_transconductance}",
            f"routput_{network} amplifier_{network} 0 {1 / model.output_conductance}",
            f"rline_{network} line_{network} 0 {1 / model.line_conductance}",
            f"cline_{network} line_{network} 0 {model.line_capacitance}",
            f"ccoupling_{network} line_{network} amplifier_{network} {model.line_coupling}",
            f"gsink_{network} amplifier_{network} 0 line_{network} 0 {model.sink_ratio * model.line_conductance}",
            f"cinput_{network} sum_{network} 0 {model.input_capacitance}",
            f"cfeedback_{network} sum_{network} out_{network} {model.feedback_capacitance}",
            f"csampling_{network} top_{network} bottom_{network} {model.sampling_capacitance}",
            f"cbottom_{network} bottom_{network} sum_{network} {model.bottom_coupling}",
            f"cload_{network} out_{network} 0 {macromodel.LOAD}",
            f"vprobe_{network} amplifier_{network} out_{network} dc 0 ac 0",
            f"iprobe_{network} 0 out_{network} dc 0 ac 0",
        ]
    lines += [".control", "set num_threads=1"]
    lines += [f"alter vprobe_{network} acmag=1" for network in NETWORK_SWITCHES]
    lines += ["ac dec 50 1k 1g", "set by_voltage = $curplot"]
    lines += [f"alter vprobe_{network} acmag=0" for network in NETWORK_SWITCHES]
    lines += [f"alter iprobe_{network} acmag=1" for network in NETWORK_SWITCHES]
    lines += ["ac dec 50 1k 1g"]
    for network in NETWORK_SWITCHES:
        lines += [
            f"let voltage_ratio = -{{$by_voltage}}.v(amplifier_{network}) / {{$by_voltage}}.v(out_{network})",
            f"let current_ratio = -i(vprobe_{network}) / (1 + i(vprobe_{network}))",
            "let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)",
            "let loop_db = db(loop_gain)",
            "let loop_phase = cph(loop_gain) * 180 / pi",
            "meas ac crossover when loop_db=0 fall=1",
            "meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1",
            f"echo crossover_{network}_mhz = $&crossover",
            f"echo pm_{network}_deg = $&phase_at_crossover",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_margins_match_a_second_simulation(tmp_path):
    print("macromodel: the margins and crossovers of the three networks match ngspice's ac runs of the same networks")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "networks.sp").write_text(deck(MODEL))
    run = subprocess.run(["ngspice", "-b", "networks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"^([a-z_]+) = (\S+)", run.stdout, re.M))
    found = macromodel.figures(MODEL)
    for network in macromodel.NETWORKS:
        crossover = float(printed[f"crossover_{network}_mhz"]) / 1e6
        degrees = 180 + float(printed[f"pm_{network}_deg"])
        print(f"macromodel: {network}: {found[f'crossover_{network}_mhz']:.3f} MHz and "
              f"{found[f'pm_{network}_deg']:.2f} deg, ngspice {crossover:.3f} MHz and {degrees:.2f} deg")
        assert found[f"crossover_{network}_mhz"] == pytest.approx(crossover, rel=0.005)
        assert found[f"pm_{network}_deg"] == pytest.approx(degrees, abs=0.2)


def test_single_pole_crossover_by_hand():
    print("macromodel: with a fast second stage and the reset switch nearly shorted, the crossover is gm1 / 2 pi Cc")
    model = replace(MODEL, output_transconductance=1.0, stage_capacitance=1e-15, reset_resistance=1.0,
                    input_capacitance=1e-15, line_coupling=0.0)
    crossover, degrees = macromodel.margin(model, "reset")
    hand = model.transconductance / (2 * math.pi * model.compensation_capacitance)
    print(f"macromodel: {crossover / 1e6:.3f} MHz against {hand / 1e6:.3f} MHz by hand, {degrees:.1f} deg")
    assert crossover == pytest.approx(hand, rel=0.02)
    assert degrees == pytest.approx(90, abs=3)


def test_feedback_factor_sets_the_integration_crossover():
    print("macromodel: the integration network crosses at beta times the reset network's crossover, beta from the "
          "capacitors")
    model = replace(MODEL, output_transconductance=1.0, stage_capacitance=1e-15, reset_resistance=1.0,
                    top_resistance=1.0, bottom_resistance=1.0, line_coupling=0.0, bottom_coupling=0.0)
    reset, _ = macromodel.margin(model, "reset")
    integrate, _ = macromodel.margin(model, "integrate")
    beta = model.feedback_capacitance / (model.feedback_capacitance + model.sampling_capacitance
                                         + model.input_capacitance)
    print(f"macromodel: ratio {integrate / reset:.4f} against beta {beta:.4f}")
    assert integrate / reset == pytest.approx(beta, rel=0.03)


def test_fit_returns_its_own_figures():
    print("macromodel: a fit started away from a model finds its figures again")
    targets = {name: value for name, value in macromodel.figures(MODEL).items()
               if name in ("pm_reset_deg", "pm_hold_deg", "crossover_reset_mhz", "crossover_hold_mhz")}
    start = replace(MODEL, transconductance=140e-6, output_transconductance=0.8e-3, stage_capacitance=0.35e-12,
                    input_capacitance=0.8e-12)
    fitted, misses = macromodel.fit(start, targets)
    print("macromodel: misses " + ", ".join(f"{name} {miss:+.4f}" for name, miss in misses.items()))
    assert all(abs(miss) < 0.05 for miss in misses.values())
    assert fitted.transconductance == pytest.approx(MODEL.transconductance, rel=0.05)


def test_network_name_is_refused():
    print("macromodel: an unknown network is refused")
    with pytest.raises(ValueError, match="no network"):
        macromodel.matrices(MODEL, "sample")


def test_switch_conductance_between_its_levels():
    print("macromodel: the switch conductance is linear in conductance between its three levels and flat beyond")
    levels = (0.3, 0.9, 1.5, 500.0, 10e3, 1000.0)
    assert macromodel.on_conductance(0.9, *levels) == pytest.approx(1 / 10e3)
    assert macromodel.on_conductance(0.6, *levels) == pytest.approx((1 / 500 + 1 / 10e3) / 2)
    assert macromodel.on_conductance(1.2, *levels) == pytest.approx((1 / 10e3 + 1 / 1000) / 2)
    assert macromodel.on_conductance(0.1, *levels) == pytest.approx(1 / 500)
    assert macromodel.on_conductance(1.7, *levels) == pytest.approx(1 / 1000)
