"""Mirror and pair benches against stand-ins"""

import pytest

from cases.bench_runs import run_bench


def mirror_stand_in(transconductance, extra=""):
    """A 100 kOhm diode and an output current of transconductance times v(in)"""
    return (f".subckt mirror_m in out vss\nrdiode in vss 100k\n"
            f"gout out vss in vss {transconductance}\n{extra}\n.ends\n")


# At 5 uA the stand-in diode sits at 0.5 V, so 40 uS gives 20 uA, the 1:4 ratio.
@pytest.mark.parametrize("transconductance, error", [("40u", 0.0), ("40.4u", 1.0), ("39.6u", -1.0),
                                                    ("40.42u", 1.05), ("39.58u", -1.05)])
def test_mirror_bench_reads_the_ratio_error(tmp_path, transconductance, error):
    print(f"mirror bench: an output of {transconductance} times v(in) reads {error} %")
    found, output = run_bench(tmp_path, "mirror", 1.8, mirror_stand_in(transconductance))
    assert found["ratio_err_pct"] == pytest.approx(error, abs=1e-6), output
    assert found["vgs_v"] == pytest.approx(0.5, abs=1e-9)


def test_mirror_bench_holds_the_output_at_the_diode_voltage(tmp_path):
    print("mirror bench: a 1 MOhm leak at the output adds 0.5 uA only if out sits at 0.5 V")
    found, output = run_bench(tmp_path, "mirror", 1.8, mirror_stand_in("40u", "rleak out vss 1meg"))
    assert found["iout_ua"] == pytest.approx(20.5, abs=1e-6), output
    assert found["ratio_err_pct"] == pytest.approx(2.5, abs=1e-6)


def pair_stand_in(offset):
    """A stage whose drains balance where ga minus gb equals the offset"""
    return (".subckt diffpair_m da db ga gb s vss\n"
            "bda da vss v = 1.0\n"
            f"bdb db vss v = 1.0 + 100 * (v(ga) - v(gb) - ({offset}))\n"
            "rtail s vss 1k\n.ends\n"
            ".subckt mirror_p_s in out vdd\nrload vdd in 1meg\n.ends\n")


@pytest.mark.parametrize("offset, millivolts", [("1.2m", 1.2), ("-2.5m", -2.5), ("19.9m", 19.9)])
def test_pair_bench_reads_the_balancing_input(tmp_path, offset, millivolts):
    print(f"pair bench: a stage that balances at {offset}V reads {millivolts} mV")
    found, output = run_bench(tmp_path, "pair", 1.8, pair_stand_in(offset))
    assert found["vos_mv"] == pytest.approx(millivolts, abs=1e-6), output


@pytest.mark.parametrize("offset", ["20.1m", "-20.1m"])
def test_pair_bench_gives_no_figure_past_its_sweep(tmp_path, offset):
    print(f"pair bench: an offset of {offset}V, past the 20 mV sweep, prints no figure")
    found, output = run_bench(tmp_path, "pair", 1.8, pair_stand_in(offset))
    assert "vos_mv" not in found, output


@pytest.mark.parametrize("bench", ["mirror", "pair"])
def test_bench_without_its_cell_prints_no_figure(tmp_path, bench):
    print(f"{bench} bench: a deck whose cells are missing prints no figure")
    found, output = run_bench(tmp_path, bench, 1.8, "", check=False)
    assert not {"ratio_err_pct", "vos_mv"} & set(found), output
