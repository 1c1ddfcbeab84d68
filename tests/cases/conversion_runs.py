"""Conversion study logs of the behavioural accumulator"""

from cases import settle_runs

# Inputs in V and codes of one corner, those of the model at tt
INPUTS = (0.4317, 0.7129, 0.9283, 1.1246, 1.3691)
CODES = (15, 44, 67, 88, 114)
SECONDS = 3.44

# Open-loop gain of the ac bench, near that of the accumulator at tt
GAIN_DB = 79.72

# A conversion log as ngspice leaves it, the figures in its last lines
TEMPLATE = """Circuit: * first-order conversion on the behavioural accumulator
Doing analysis at TEMP = 27.000000
No. of Data Rows : 138195
{time}
{figures}
Note: Simulation executed from .control section
"""


def log_text(codes=CODES, skip=(), garble=None, seconds=SECONDS):
    """A conversion log of the codes, without the figures in skip, with garble's (figure, text) in place,
    and with the transient time as seconds gives it, a number or a line's text"""
    lines = []
    for index, (volts, code) in enumerate(zip(INPUTS, codes), start=1):
        for name, value in ((f"input_{index}_v", volts), (f"code_{index}", code)):
            if name in skip:
                continue
            text = garble[1] if garble and garble[0] == name else f"{value:e}"
            lines.append(f"{name} = {text}")
    time = f"Transient analysis time = {seconds}" if isinstance(seconds, float) else seconds
    return TEMPLATE.format(time=time, figures="\n".join(lines))


def write_study(folder, corners, codes=None, skip=None, garble=None, seconds=None):
    """Conversion logs of every corner as the study leaves them, conversion.CORNER.out

    codes maps a corner to its codes, CODES where it names none, and seconds a corner to its transient time.
    skip is a (corner, figure) left out, a (corner, None) leaves out the whole log, and garble a
    (corner, figure, text).
    """
    codes, seconds = codes or {}, seconds or {}
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        if skip == (corner, None):
            continue
        dropped = [skip[1]] if skip and skip[0] == corner else []
        garbled = garble[1:] if garble and garble[0] == corner else None
        text = log_text(codes.get(corner, CODES), dropped, garbled, seconds.get(corner, SECONDS))
        (folder / f"conversion.{corner}.out").write_text(text)
    return folder


def write_signoff(folder, corners):
    """Settle and ac bench logs of every corner as the sign-off command leaves them"""
    settle_runs.write_signoff(folder, corners)
    for corner in corners:
        log = folder / "spec" / "ac" / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"Circuit: * ac bench\ngain_db = {GAIN_DB:.10e}\n")
    return folder
