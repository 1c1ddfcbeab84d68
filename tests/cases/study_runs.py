"""Study runs outside the sign-off"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNNER = ROOT / "studies" / "run.sh"


def run_study(study, out):
    """Run a study folder with studies/run.sh and return its exit code and output"""
    result = subprocess.run(["bash", str(RUNNER), str(study), str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    """Every figure printed as name = value"""
    return {name: float(value) for name, value in re.findall(r"^([a-z0-9_]+) += +(\S+)$", text, re.M)}
