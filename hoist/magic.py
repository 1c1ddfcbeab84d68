"""Magic Tcl writer"""

import os
import pathlib
import subprocess

MAGIC_UNIT = 5  # nanometres per internal unit of the sky130A technology
CONTACTS = {"ndc", "pdc", "psc", "nsc", "pc", "viali", "via1", "via2", "via3", "mimcc"}


def units(value):
    if value % MAGIC_UNIT:
        raise ValueError(f"{value} nm is off the {MAGIC_UNIT} nm Magic grid")
    return value // MAGIC_UNIT


def box_command(box):
    return f"box values {units(box.x0)} {units(box.y0)} {units(box.x1)} {units(box.y1)}"


def cell_script(cell):
    """Tcl that draws one cell in a fresh edit cell and saves it"""
    lines = ["units internal", "snap internal", f"load {cell.name} -silent"]

    # Paint plain layers before contacts
    ordered = sorted(cell.shapes, key=lambda s: s.layer in CONTACTS)
    for shape in ordered:
        lines.append(box_command(shape.box))
        lines.append(f"paint {shape.layer}")

    # Place subcells, orientation v mirroring top to bottom about the reference point
    for use in cell.uses:
        orientation = " v" if use.flipped else ""
        lines.append(f"getcell {use.cell.name}{orientation} child 0 0 parent {units(use.x)} {units(use.y)}")
        lines.append(f"identify {use.name}")

    # Label ports on metal
    for label in cell.labels:
        lines.append(box_command(label.box))
        lines.append(f"label {label.text} c {label.layer}")
        if label.port:
            lines.append(f"port make {label.port}")
            lines.append(f"port use {label.use}")
            lines.append("port class inout")

    lines.append(f"save {cell.name}")
    return lines


def script(cell, gds_folder="../gds"):
    """Tcl for a cell and its subcells, ending with the GDS of the top cell"""
    lines = []
    for inner in cell.subcells() + [cell]:
        lines += cell_script(inner)
    lines.append(f"load {cell.name}")
    lines.append("gds compress 0")
    lines.append(f"gds write {gds_folder}/{cell.name}.gds")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no Magic start-up file at {path}")
    return path


def run(tcl_path, folder):
    """Run a script in Magic batch mode from the folder that holds the .mag files"""
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl_path)],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = pathlib.Path(folder) / (pathlib.Path(tcl_path).stem + ".out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed on {tcl_path}, see {log}")
    return result.stdout + result.stderr


PROBLEMS = ("Error", "error:", "Unknown", "Unrecognized", "not found", "Warning")


def write(cell, build):
    """Save the cell's .mag files and GDS under build/mag and build/gds"""
    mag = pathlib.Path(build) / "mag"
    gds = pathlib.Path(build) / "gds"
    tcl = pathlib.Path(build) / "tcl"
    for folder in (mag, gds, tcl):
        folder.mkdir(parents=True, exist_ok=True)
    for inner in cell.subcells() + [cell]:
        (mag / f"{inner.name}.mag").unlink(missing_ok=True)
    (gds / f"{cell.name}.gds").unlink(missing_ok=True)

    tcl_path = (tcl / f"{cell.name}.tcl").resolve()
    tcl_path.write_text(script(cell))
    output = run(tcl_path, mag)

    # Magic reports some errors without failing
    written = gds / f"{cell.name}.gds"
    if not written.is_file() or written.stat().st_size == 0:
        raise RuntimeError(f"magic wrote no GDS for {cell.name}:\n{output[-2000:]}")
    for word in PROBLEMS:
        if word in output:
            raise RuntimeError(f"magic reported a problem for {cell.name}:\n{output[-2000:]}")
    return written



# First line of every LEF that the build writes, as it is committed under lef/
LEF_HEADER = "# Written by python -m hoist.build through Magic's lef write; do not edit"


def lef_script(name, lef_folder="../lef"):
    """Tcl that writes the LEF abstract of a saved cell: each pin where the layout labels it, the rest of the
    metal as obstructions"""
    return "\n".join([f"load {name}", f"lef write {lef_folder}/{name}.lef -pinonly", "quit -noprompt"]) + "\n"


def with_header(text):
    """The LEF text with the generator line first"""
    return f"{LEF_HEADER}\n{text}"


def write_lef(name, build):
    """Write build/lef/NAME.lef from build/mag/NAME.mag, headed by the generator line"""
    mag = pathlib.Path(build) / "mag"
    lef = pathlib.Path(build) / "lef"
    tcl = pathlib.Path(build) / "tcl"
    for folder in (lef, tcl):
        folder.mkdir(parents=True, exist_ok=True)
    written = lef / f"{name}.lef"
    written.unlink(missing_ok=True)

    tcl_path = (tcl / f"{name}_lef.tcl").resolve()
    tcl_path.write_text(lef_script(name))
    output = run(tcl_path, mag)
    if not written.is_file() or written.stat().st_size == 0:
        raise RuntimeError(f"magic wrote no LEF for {name}:\n{output[-2000:]}")
    for word in PROBLEMS:
        if word in output:
            raise RuntimeError(f"magic reported a problem in the LEF of {name}:\n{output[-2000:]}")
    written.write_text(with_header(written.read_text()))
    return written
