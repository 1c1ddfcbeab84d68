"""Settle bench logs of a sign-off run and of a study"""

# Settle figures of one corner, near those of the accumulator at tt
FIGURES = {
    "settle_ns": 287.4,
    "settle_step": 1.0,
    "idd_ua": 97.8,
    "droop_low_uv_us": 0.012,
    "held_low_v": 0.3049,
    "droop_mid_uv_us": -0.025,
    "held_mid_v": 0.8984,
    "droop_high_uv_us": -0.048,
    "held_high_v": 1.4934,
    "a1_err_pct": -0.2512,
    "inject_uv": 499.1,
    "reset_shift_uv": -3204.9,
}

# A settle log as ngspice leaves it, the figures in its last lines
TEMPLATE = """Circuit: * settle bench
Doing analysis at TEMP = 27.000000
No. of Data Rows : 15492
Transient analysis time = 136.731
{figures}
Note: Simulation executed from .control section
"""


def log_text(figures, skip=(), garble=None):
    """A settle log of the figures, without the figures in skip, and with garble's (figure, text) in place"""
    lines = []
    for name, value in figures.items():
        if name in skip:
            continue
        text = garble[1] if garble and garble[0] == name else f"{value:.10e}"
        lines.append(f"{name} = {text}")
    return TEMPLATE.format(figures="\n".join(lines))


def write_signoff(folder, corners, figures=None, skip=None, garble=None):
    """Settle logs of every corner as the sign-off command leaves them

    figures maps a corner to its figures, FIGURES where it names none. skip is a (corner, figure) left
    out, a (corner, None) leaves out the whole log, and garble a (corner, figure, text).
    """
    return write(folder, corners, lambda corner: folder / "spec" / "settle" / corner / "run.log",
                 figures, skip, garble)


def write_study(folder, corners, figures=None, skip=None, garble=None):
    """Settle logs of every corner as a study leaves them, settle.CORNER.out"""
    return write(folder, corners, lambda corner: folder / f"settle.{corner}.out", figures, skip, garble)


def write(folder, corners, place, figures, skip, garble):
    figures = figures or {}
    for corner in corners:
        if skip == (corner, None):
            continue
        log = place(corner)
        log.parent.mkdir(parents=True, exist_ok=True)
        dropped = [skip[1]] if skip and skip[0] == corner else []
        garbled = garble[1:] if garble and garble[0] == corner else None
        log.write_text(log_text({**FIGURES, **figures.get(corner, {})}, dropped, garbled))
    return folder
