"""Patched copies of the package"""

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]


def apply(patch, tmp_path):
    """A copy of the package with a planted-fault patch applied"""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "hoist", copy / "hoist")
    text = (ROOT / "tests" / "faults" / patch).read_text()
    assert text.startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def layout_figures(folder, block, figures):
    """Figures of a block's layout, drawn by the package in folder, as integers"""
    script = f"from hoist.blocks import {block}\ncell = {block}.layout()\nprint({figures})\n"
    result = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [int(word) for word in result.stdout.split()]
