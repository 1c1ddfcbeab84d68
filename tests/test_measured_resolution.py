"""Resolution from the measured OTA noise"""

import math

import pytest

from hoist.loop import measured

# Figures of the noise bench at 125 C with Cs of exactly 1 pF
HOT = {"temperature_c": 125, "cs_pf": 1.0, "vn_4k_uv": 9.0, "vn_8k_uv": 9.5, "vn_sampled_uv": 130.0}
COOL = {"temperature_c": 27, "cs_pf": 1.0, "vn_4k_uv": 8.0, "vn_8k_uv": 8.5, "vn_sampled_uv": 110.0}
MIDDLE = {"temperature_c": 125, "cs_pf": 1.1, "vn_4k_uv": 8.5, "vn_8k_uv": 9.0, "vn_sampled_uv": 120.0}


def write_run(folder, figures, garble=None):
    """Noise bench logs at the report's corners as the sign-off command leaves them"""
    for corner, values in figures.items():
        log = folder / "spec" / "noise" / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = ["Circuit: * noise bench", "Doing analysis at TEMP = 27.000000"]
        lines += [f"{name} = {value:.10e}" for name, value in values.items()]
        if garble and corner == garble[0]:
            lines = [garble[1] if line.startswith(garble[1].split()[0] + " ") else line for line in lines]
        log.write_text("\n".join(lines) + "\n")
    return folder


def test_total_at_128_cycles_matches_a_hand_calculation(tmp_path):
    print("resolution: 1 pF at 125 C, 130 uV sampled and 9 uV in band give 19.25 uV at N = 128")
    rows, _ = measured.report(write_run(tmp_path, {"tt": COOL, "ss_hot": MIDDLE, "ff_hot": HOT}))
    row = next(row for row in rows if row["corner"] == "ff_hot" and row["n"] == 128)

    # Hand figures: weighting sqrt(707264) / 8256 = 0.101864, two kT/C samples 104.85 uV a cycle
    assert row["ktc_uv"] == pytest.approx(10.681, rel=1e-3)
    assert row["sampled_uv"] == pytest.approx(13.242, rel=1e-3)
    assert row["band_uv"] == 9.0
    assert row["total_uv"] == pytest.approx(19.247, rel=1e-3)
    assert row["noise_bits"] == pytest.approx(math.log2(1.2 / (19.247e-6 * math.sqrt(12))), abs=1e-3)


def test_n_of_64_takes_the_8_khz_band(tmp_path):
    print("resolution: N = 64 adds vn_8k_uv, N = 128 adds vn_4k_uv")
    rows, _ = measured.report(write_run(tmp_path, {"tt": COOL, "ss_hot": MIDDLE, "ff_hot": HOT}))
    bands = {(row["corner"], row["n"]): row["band_uv"] for row in rows}
    assert bands == {("tt", 64): 8.5, ("tt", 128): 8.0, ("ss_hot", 64): 9.0, ("ss_hot", 128): 8.5,
                     ("ff_hot", 64): 9.5, ("ff_hot", 128): 9.0}


@pytest.mark.parametrize("figures, worst", [({"tt": COOL, "ss_hot": MIDDLE, "ff_hot": HOT}, "ff_hot"),
                                            ({"tt": HOT, "ss_hot": MIDDLE, "ff_hot": COOL}, "tt")])
def test_least_bits_found_in_either_order(tmp_path, figures, worst):
    print(f"resolution: the noisier figures at {worst} give the least bits")
    _, least = measured.report(write_run(tmp_path, figures))
    assert least[64]["corner"] == worst
    assert least[128]["corner"] == worst


def test_missing_corner_fails(tmp_path):
    print("resolution: a run without the ff_hot noise log fails")
    write_run(tmp_path, {"tt": COOL, "ss_hot": MIDDLE})
    assert measured.main([str(tmp_path)]) == 1
    with pytest.raises(ValueError, match="no bench log"):
        measured.report(tmp_path)


def test_missing_figure_fails(tmp_path):
    print("resolution: a log without vn_sampled_uv fails")
    short = {key: value for key, value in HOT.items() if key != "vn_sampled_uv"}
    write_run(tmp_path, {"tt": COOL, "ss_hot": MIDDLE, "ff_hot": short})
    with pytest.raises(ValueError, match="no figure vn_sampled_uv"):
        measured.report(tmp_path)


@pytest.mark.parametrize("garbled", ["vn_4k_uv = 9.0e", "vn_4k_uv = nan", "cs_pf = -"])
def test_garbled_figure_fails(tmp_path, garbled):
    print(f"resolution: the line {garbled!r} fails")
    write_run(tmp_path, {"tt": COOL, "ss_hot": MIDDLE, "ff_hot": HOT}, garble=("ff_hot", garbled))
    with pytest.raises(ValueError):
        measured.report(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    print("resolution: a log with vn_4k_uv printed twice fails")
    write_run(tmp_path, {"tt": COOL, "ss_hot": MIDDLE, "ff_hot": HOT})
    log = tmp_path / "spec" / "noise" / "tt" / "run.log"
    log.write_text(log.read_text() + "vn_4k_uv = 1.0\n")
    with pytest.raises(ValueError, match="printed twice"):
        measured.report(tmp_path)
