"""Switch bench against a known resistor"""

import re
import subprocess

from hoist.build import benches

STAND_IN = """
.subckt tgate_l a b en en_b vdd vss
rswitch a b {resistance}
.ends
"""


def run_bench(tmp_path, resistance):
    benches("benches", tmp_path)
    deck = (tmp_path / "tgate.sp").read_text().replace("{vdd}", "1.8")
    deck = deck.replace(".end\n", STAND_IN.format(resistance=resistance) + ".end\n")
    (tmp_path / "stand_in.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^ron_max_ohm\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout
    return float(found.group(1))


def test_bench_reads_a_10_kohm_resistor(tmp_path):
    print("switch bench: a 10 kOhm stand-in reads 10 kOhm")
    assert abs(run_bench(tmp_path, "10k") - 10000) < 1


def test_bench_reads_a_different_resistor(tmp_path):
    print("switch bench: a 2.2 kOhm stand-in reads 2.2 kOhm")
    assert abs(run_bench(tmp_path, "2.2k") - 2200) < 1
