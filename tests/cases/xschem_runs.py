"""xschem netlists and their runs"""

import math
import os
import pathlib
import re
import shutil
import subprocess

from cases.bench_runs import SPICE_INIT

ROOT = pathlib.Path(__file__).resolve().parents[2]
XSCHEMRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"

# Figures that the testbench prints, and its limits
FIGURES = ("vcm_level", "vin_level", "vdac_level", "out_reset", "out_moved")
RESET_LIMIT = 5e-3
STEP_LIMIT = 0.01


def lay_out(folder, build, symbols=None, schematic=None, name="accumulator_tb"):
    """A copy of the committed xschem folder with these symbols and this schematic text in place of its own, and a
    link to a build beside it, where the symbols look for the netlists they include"""
    views = folder / "xschem"
    shutil.copytree(ROOT / "xschem", views)
    for cell, text in (symbols or {}).items():
        (views / f"{cell}.sym").write_text(text)
    if schematic is not None:
        (views / f"{name}.sch").write_text(schematic)
    (folder / "build").symlink_to(build, target_is_directory=True)
    return views / f"{name}.sch"


def netlist(schematic):
    """Netlist the schematic with xschem and the kit's xschemrc, from its own folder, where it finds its symbols, into
    a run folder beside it, and return the netlist's path"""
    run = schematic.parent.parent / "run"
    run.mkdir(exist_ok=True)

    # A home of its own with a .xschem folder, since xschem runs that start together without one may exit 1, and the
    # undo buffer in memory for the same reason
    home = schematic.parent.parent / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    log = run / f"{schematic.stem}.log"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "-l", str(log),
                             "--tcl", "set undo_type memory", "-o", str(run), schematic.name],
                            cwd=schematic.parent, env={**os.environ, "HOME": str(home)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)

    # xschem exits 10 on an input that nothing drives as well as on a failure
    if result.returncode != 0:
        messages = log.read_text() if log.exists() else ""
        raise ValueError(f"xschem exited {result.returncode} on {schematic.name}: "
                         f"{result.stdout}{result.stderr}{messages}")
    path = run / f"{schematic.stem}.spice"
    if not path.exists():
        raise ValueError(f"xschem wrote no netlist of {schematic.name}")

    # A symbol that xschem does not find leaves a comment in place of its instance, and the exit code at 0
    missing = re.findall(r"^\*\s+\S+\s+-\s+(\S+)\s+IS MISSING", path.read_text(), re.M)
    if missing:
        raise ValueError(f"xschem found no symbol {', '.join(missing)}")
    return path


def resave(path, target):
    """Load a symbol or schematic in xschem and save it under the target's name, as xschem writes it"""
    home = target.parent / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    kind = "symbol" if path.suffix == ".sym" else "schematic"
    result = subprocess.run(["xschem", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
                             "--command", f"xschem load {{{path}}}; xschem saveas {{{target}}} {kind}"],
                            cwd=path.parent, env={**os.environ, "HOME": str(home)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not target.exists():
        raise ValueError(f"xschem did not save {path.name} as {target.name}: {result.stdout}{result.stderr}")
    return target.read_text()


def instance(text, cell):
    """Nodes of the netlist's one instance of the cell"""
    found = [line.split() for line in text.splitlines() if line.lower().startswith("x") and line.split()[-1] == cell]
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} instances of {cell}")
    return found[0][1:-1]


def definition(path, cell):
    """Ports of the cell's subcircuit in the file that the netlist includes, since a subcircuit of the netlist's own
    is the empty one that xschem writes for a symbol that carries no netlist"""
    text = path.read_text()
    if re.search(rf"^\.subckt {cell}\b", text, re.M | re.I):
        raise ValueError(f"the netlist defines {cell} itself")
    for included in re.findall(r"^\.include +(\S+)$", text, re.M | re.I):
        if not (path.parent / included).is_file():
            raise ValueError(f"the netlist includes {included}, which is not there")
        lines = re.findall(rf"^\.subckt {cell} (.*)$", (path.parent / included).read_text(), re.M | re.I)
        if lines:
            return lines[0].split()
    raise ValueError(f"the netlist includes no subcircuit {cell}")


def check_order(nodes, ports, nets):
    """Refuse an instance whose nodes are not the nets on the subcircuit's ports, in the order of its ports"""
    wanted = [nets.get(port, port) for port in ports]
    if len(nodes) != len(wanted):
        raise ValueError(f"the instance has {len(nodes)} nodes and the subcircuit {len(wanted)} ports")
    for port, node, net in zip(ports, nodes, wanted):
        if node != net:
            raise ValueError(f"port {port} of the subcircuit is on {node}, not on {net}")


def simulate(path):
    """Run ngspice on the netlist in its folder, one thread, and return the figures that it printed"""
    (path.parent / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ValueError(f"ngspice exited {result.returncode}: {result.stdout}{result.stderr}")
    return parse(result.stdout)


def parse(text):
    """Every figure printed as name = value, each a finite number"""
    found = {}
    for name, value in re.findall(r"^([a-z0-9_]+) += +(\S+)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} reads {value}, not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} reads {value}")
        found[name] = number
    return found


def judge(figures, gain):
    """Misses of the output after the reset against vcm, and of its move in the first integration against
    a1 (vin - vdac)"""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    misses = []
    offset = figures["out_reset"] - figures["vcm_level"]
    if abs(offset) > RESET_LIMIT:
        misses.append(f"the output sits {offset * 1e3:+.3f} mV from vcm after the reset, past {RESET_LIMIT * 1e3} mV")
    wanted = gain * (figures["vin_level"] - figures["vdac_level"])
    if wanted == 0:
        raise ValueError("vin equals vdac, so the first integration does not move the output")
    error = figures["out_moved"] / wanted - 1
    if abs(error) > STEP_LIMIT:
        misses.append(f"the output moves {figures['out_moved'] * 1e3:.3f} mV against {wanted * 1e3:.3f} mV, "
                      f"{error * 100:+.3f} %, past {STEP_LIMIT * 100} %")
    return misses
