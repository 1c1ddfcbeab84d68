"""Model cards from a sign-off run folder"""

import math
import pathlib
import shutil

import pytest

from hoist import model_cards

RUN = pathlib.Path(__file__).resolve().parent / "cases" / "model_cards_run"


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_cards_of_every_corner(tmp_path):
    print("one card a corner, each naming its generator and the run folder")
    written = model_cards.generate(RUN, tmp_path / "cards")
    assert [path.name for path in written] == [f"accumulator_{corner}.spice" for corner in model_cards.CORNERS]
    for path in written:
        first = path.read_text().splitlines()[0]
        assert "python -m hoist.model_cards" in first and str(RUN) in first


def test_second_pole_by_hand():
    print("the second pole at tt equals ugf_mhz times tan(pm_deg) of the loop bench, by hand")
    values = model_cards.parameters(model_cards.read_run(RUN)["tt"], "tt")
    assert values["second_pole"] == pytest.approx(12.37841e6 * math.tan(math.radians(64.48870)), rel=1e-9)
    assert values["second_pole"] == pytest.approx(25.9387e6, rel=1e-5)


def test_current_limit_from_the_drawn_tail():
    print("the current limit is the 15 uA that the drawn tail mirrors from the 5 uA bias")
    assert model_cards.tail_current() == pytest.approx(15e-6)


def test_missing_corner_fails(tmp_path):
    print("a run folder without the ss_hot corner of the loop bench fails")
    folder = copy_run(tmp_path)
    shutil.rmtree(folder / "spec" / "loop" / "ss_hot")
    with pytest.raises(ValueError, match="no bench log"):
        model_cards.read_run(folder)
    assert model_cards.main([str(folder), str(tmp_path / "cards")]) == 1


def test_missing_figure_fails(tmp_path):
    print("a settle log without inject_uv fails")
    folder = copy_run(tmp_path)
    log = folder / "spec" / "settle" / "ff_cold" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("inject_uv")))
    with pytest.raises(ValueError, match="no figure inject_uv"):
        model_cards.read_run(folder)


def test_garbled_number_fails(tmp_path):
    print("a swing log whose gain_min_db is not a number fails")
    folder = copy_run(tmp_path)
    log = folder / "spec" / "swing" / "tt" / "run.log"
    log.write_text(log.read_text().replace("gain_min_db = 7.5665456752e+01", "gain_min_db = 7.56x5e+01"))
    with pytest.raises(ValueError):
        model_cards.read_run(folder)
