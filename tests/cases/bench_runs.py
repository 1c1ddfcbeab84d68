"""Bench runs outside the sign-off"""

import functools
import pathlib
import re
import subprocess
import tempfile

from hoist.build import benches

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@functools.cache
def rendered():
    """Every bench deck, rendered once for all the bench runs of one test process"""
    with tempfile.TemporaryDirectory() as folder:
        benches("benches", pathlib.Path(folder))
        return {deck.stem: deck.read_text() for deck in pathlib.Path(folder).glob("*.sp")}


def run_bench(folder, name, vdd, extra, replace=None, check=True):
    """Take a rendered bench, add the given lines before .end, run ngspice and return what it printed"""
    deck = rendered()[name].replace("{vdd}", str(vdd))
    for old, new in (replace or {}).items():
        assert old in deck, f"{old!r} is not in the {name} deck"
        deck = deck.replace(old, new)
    (folder / "check.sp").write_text(deck.replace(".end\n", extra + ".end\n"))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^([a-z0-9_]+) += +(\S+)$", result.stdout, re.M))
    return {key: float(value) for key, value in found.items()}, result.stdout + result.stderr
