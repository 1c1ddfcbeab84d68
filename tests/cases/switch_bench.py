"""Switch bench runs outside the sign-off"""

import re
import subprocess

from hoist.build import benches

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_switch_bench(folder, vdd, extra, sweep=None):
    """Render the tgate bench, add the given lines before .end, run ngspice and return its figures"""
    benches("benches", folder)
    deck = (folder / "tgate.sp").read_text().replace("{vdd}", str(vdd))
    if sweep:
        deck = deck.replace("dc vlevel 0.3 1.5 0.01", sweep)
    (folder / "check.sp").write_text(deck.replace(".end\n", extra + ".end\n"))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^([a-z0-9_]+) += +(\S+)$", result.stdout, re.M))
    assert "ron_max_ohm" in found, result.stdout + result.stderr
    return {name: float(value) for name, value in found.items()}
