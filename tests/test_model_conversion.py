"""Model's conversion codes against the loop model"""

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from cases.conversion_runs import CODES, GAIN_DB, INPUTS, write_signoff, write_study
from cases.settle_runs import FIGURES
from cases.study_runs import figures, run_study
from hoist import model_conversion
from hoist.loop import converter, first_order

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS, COUNT = model_conversion.plan()
CYCLES = converter.CYCLES


def folders(tmp_path, codes=None, skip=None, garble=None, seconds=None):
    """A sign-off run folder and a study folder of the model, both from the templates"""
    signoff = write_signoff(tmp_path / "signoff", CORNERS)
    study = write_study(tmp_path / "model", CORNERS, codes, skip, garble, seconds)
    return signoff, study


def run(capsys, signoff, study):
    """Exit code and output of the comparison, with the test's own line kept apart and printed again"""
    said = capsys.readouterr().out
    code = model_conversion.main([str(signoff), str(study)])
    out = capsys.readouterr().out
    print(said, end="")
    return code, out


def verdicts(out):
    """The verdict of every row of the table"""
    return [line.split()[-1] for line in out.splitlines() if line.split()[:1] and line.split()[0] in CORNERS
            and line.split()[-1] in ("within", "miss")]


def moved(index, shift, corner="ff_hot"):
    """Model codes of a corner with one code moved by shift"""
    codes = list(CODES)
    codes[index] += shift
    return {corner: tuple(codes)}


def position(volts):
    """Share of the DAC span from its lower level to the input"""
    return (volts - 0.3) / 1.2


# Study plan and loop codes

def test_plan_of_the_study():
    print("model conversion: the study converts five inputs at tt and ff_hot")
    assert (CORNERS, COUNT) == (("tt", "ff_hot"), 5)


def test_ideal_code_of_a_short_conversion_by_hand():
    print("model conversion: a quarter span above mid-scale over 4 cycles reads the upper level 3 times")
    # From 0 the tie reads upper: 0 -> -0.25 (lower) -> 0.5 (upper) -> 0.25 (upper) -> 0
    assert first_order.codes(converter.IDEAL, 0.25, cycles=4).tolist() == [3]


@pytest.mark.parametrize("volts", INPUTS)
def test_ideal_code_is_the_floor_or_ceiling_of_the_position(volts):
    print(f"model conversion: the ideal code of {volts} V is the floor or ceiling of 128 times its position")
    # 0.9283 V lies 0.523583 of the span up, 67.019 of 128 cycles, so its code is 67 or 68
    share = position(volts)
    code = int(first_order.codes(converter.IDEAL, first_order.spans(volts))[0])
    assert code in (math.floor(CYCLES * share), math.ceil(CYCLES * share))


@pytest.mark.parametrize("sign", [1, -1], ids=["raised", "lowered"])
def test_injection_moves_the_code(sign):
    print(f"model conversion: {'+' if sign > 0 else '-'}60 mV injected at the output each cycle "
          f"{'raises' if sign > 0 else 'lowers'} the code by 12.8 cycles")
    # 60 mV over a1 = 0.5 times 1.2 V is 0.1 span a cycle, as if the input sat 0.1 span further along
    volts = 0.9283
    leaky = converter.Accumulator(injection_uv=sign * 60000.0)
    share = position(volts) + sign * 0.1
    code = int(first_order.codes(leaky, first_order.spans(volts))[0])
    ideal = int(first_order.codes(converter.IDEAL, first_order.spans(volts))[0])
    assert code in (math.floor(CYCLES * share), math.ceil(CYCLES * share))
    assert sign * (code - ideal) >= 12


def test_loop_codes_of_the_template_figures():
    print(f"model conversion: the loop model converts the template's inputs to {CODES} with its figures")
    first = converter.Accumulator.from_figures({**FIGURES, "gain_db": GAIN_DB})
    assert first_order.codes(first, first_order.spans(INPUTS)).tolist() == list(CODES)


# Tolerance of one code

def test_equal_codes_pass(tmp_path, capsys):
    print("model conversion: codes equal to the loop model's pass at every corner")
    code, out = run(capsys, *folders(tmp_path))
    assert code == 0, out
    assert verdicts(out) == ["within"] * (len(CORNERS) * COUNT)
    assert "pass" in out.splitlines()[-1]


@pytest.mark.parametrize("shift", [1, -1], ids=["above", "below"])
def test_one_code_off_passes(tmp_path, capsys, shift):
    print(f"model conversion: a model code {shift:+d} from the loop model's passes")
    code, out = run(capsys, *folders(tmp_path, codes=moved(2, shift)))
    assert code == 0, out
    assert f"ff_hot       0.9283         67          {67 + shift}          {shift:+d}  within" in out
    assert f"worst: 0.9283 V at ff_hot, model {67 + shift} against loop 67, {shift:+d}" in out


@pytest.mark.parametrize("shift", [2, -2], ids=["above", "below"])
def test_two_codes_off_fails(tmp_path, capsys, shift):
    print(f"model conversion: a model code {shift:+d} from the loop model's misses")
    code, out = run(capsys, *folders(tmp_path, codes=moved(3, shift, "tt")))
    assert code == 1
    assert verdicts(out).count("miss") == 1
    assert f"tt           1.1246         88          {88 + shift}          {shift:+d}  miss" in out
    assert "past the tolerance: 1.1246 V at tt" in out


# Worst difference

@pytest.mark.parametrize("order", [1, -1], ids=["worse_first", "worse_last"])
def test_worst_of_two_rows_in_either_order(order):
    print(f"model conversion: the worst pick holds with the larger difference {'first' if order > 0 else 'last'}")
    worse = model_conversion.Row("tt", 0.7129, 44, 42)
    better = model_conversion.Row("ff_hot", 1.3691, 114, 115)
    assert model_conversion.worst([worse, better][::order]) is worse


def test_worst_takes_the_first_on_a_tie():
    print("model conversion: of two differences of one code, the first is worst")
    first = model_conversion.Row("tt", 0.4317, 15, 16)
    second = model_conversion.Row("ff_hot", 0.4317, 15, 14)
    assert model_conversion.worst([first, second]) is first
    assert model_conversion.worst([second, first]) is second


@pytest.mark.parametrize("corners", [("tt", "ff_hot"), ("ff_hot", "tt")], ids=["tt_worse", "ff_hot_worse"])
def test_worst_of_the_command_in_either_order(tmp_path, capsys, corners):
    print(f"model conversion: a +1 at {corners[1]} and a -2 at {corners[0]}, the -2 is worst")
    codes = {**moved(0, -2, corners[0]), **moved(4, 1, corners[1])}
    code, out = run(capsys, *folders(tmp_path, codes=codes))
    assert code == 1
    assert f"worst: 0.4317 V at {corners[0]}, model 13 against loop 15, -2" in out


def test_worst_of_nothing_is_refused():
    print("model conversion: no row gives no worst code")
    with pytest.raises(ValueError, match="no code"):
        model_conversion.worst([])


# Transient times

def test_transient_times_per_microsecond_by_hand(tmp_path, capsys):
    print("model conversion: 3.44 s over 129 us and 136.731 s over the settle run's 13.63 us")
    code, out = run(capsys, *folders(tmp_path, seconds={"ff_hot": 5.16}))
    assert code == 0, out
    assert model_conversion.MODEL_LENGTH_US == 129
    assert model_conversion.SETTLE_LENGTH_US == pytest.approx(13.63)
    assert "tt            3.440     0.02667   136.731       10.032" in out
    assert "ff_hot        5.160     0.04000   136.731       10.032" in out


@pytest.mark.parametrize("line", ["Transient analysis time = quick", "Transient analysis time = nan",
                                  "Transient analysis time = -1", "No transient time"],
                         ids=["word", "nan", "negative", "missing"])
def test_garbled_or_missing_transient_time_fails(tmp_path, capsys, line):
    print(f"model conversion: a study log whose transient time reads '{line}' fails")
    code, out = run(capsys, *folders(tmp_path, seconds={"tt": line}))
    assert code == 1
    assert "unread: tt:" in out and "transient time" in out


# Missing and garbled inputs

def test_missing_corner_of_the_study(tmp_path, capsys):
    print("model conversion: a study folder without the ff_hot log fails")
    code, out = run(capsys, *folders(tmp_path, skip=("ff_hot", None)))
    assert code == 1
    assert "unread: ff_hot: no bench log" in out
    assert not any(line.startswith("ff_hot ") for line in out.splitlines())


def test_missing_corner_of_the_signoff(tmp_path, capsys):
    print("model conversion: a sign-off folder without the settle log of tt fails")
    signoff, study = folders(tmp_path)
    (signoff / "spec" / "settle" / "tt" / "run.log").unlink()
    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "unread: tt: no bench log" in out


@pytest.mark.parametrize("name", ["code_3", "input_5_v"])
def test_missing_figure(tmp_path, capsys, name):
    print(f"model conversion: a study log without {name} fails")
    code, out = run(capsys, *folders(tmp_path, skip=("tt", name)))
    assert code == 1
    assert "unread: tt:" in out and f"no figure {name}" in out


@pytest.mark.parametrize("text", ["nan", "inf", "sixty-seven", "67.5", "-1", "129"])
def test_garbled_code(tmp_path, capsys, text):
    print(f"model conversion: code_3 = {text} in a study log fails")
    code, out = run(capsys, *folders(tmp_path, garble=("ff_hot", "code_3", text)))
    assert code == 1
    assert "unread: ff_hot:" in out and "code_3" in out.split("unread: ff_hot:")[1]


@pytest.mark.parametrize("text", ["0.3", "1.6", "volts"])
def test_garbled_input(tmp_path, capsys, text):
    print(f"model conversion: input_2_v = {text} in a study log fails")
    code, out = run(capsys, *folders(tmp_path, garble=("tt", "input_2_v", text)))
    assert code == 1
    assert "unread: tt:" in out and "input_2_v" in out.split("unread: tt:")[1]


def test_code_printed_twice(tmp_path, capsys):
    print("model conversion: a study log that prints code_1 twice fails")
    signoff, study = folders(tmp_path)
    log = study / "conversion.tt.out"
    log.write_text(log.read_text() + "code_1 = 1.500000e+01\n")
    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "code_1 is printed twice" in out


def test_garbled_list_of_decks(tmp_path):
    print("model conversion: a list of decks with an odd count of figures is refused")
    decks = tmp_path / "decks"
    decks.write_text("conversion tt 9\n")
    with pytest.raises(ValueError, match="even count"):
        model_conversion.plan(decks)


# The study on the model

def test_study_on_the_model_at_tt(tmp_path):
    print("model conversion: the study deck converts the template's inputs on the model at tt within one code")
    # Compile the model into the run folder, so that the test leaves build/model as it is
    study = tmp_path / "model_conversion"
    shutil.copytree(ROOT / "studies" / "model_conversion", study)
    (study / "osdi").unlink()
    (study / "decks").write_text(f"conversion tt {2 * COUNT}\n")
    out = tmp_path / "run"
    out.mkdir()
    compiled = subprocess.run(["openvaf", str(ROOT / "models" / "accumulator.va"), "-o", str(out / "accumulator.osdi")],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    code, text = run_study(study, out)
    assert code == 0, text
    found = figures(text)
    assert [found[f"input_{index}_v"] for index in range(1, COUNT + 1)] == pytest.approx(INPUTS, abs=1e-9)

    # Hold the model's codes to the loop model of the template's figures
    signoff = write_signoff(tmp_path / "signoff", ("tt",))
    rows, timings, errors = model_conversion.compare(signoff, out, ("tt",), COUNT)
    assert not errors
    assert all(row.within for row in rows), rows
    assert np.isfinite(timings[0].model_s)
