"""Model against the transistor level"""

import math
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from hoist.loop import converter, measured

# How far each settle figure of the model may lie from the transistor level: a relative amount is a share of the
# transistor-level figure, an absolute one is in the figure's own unit
TOLERANCES = {
    "settle_ns": ("relative", 0.15, "ns"),
    "a1_err_pct": ("absolute", 0.02, "%"),
    "droop_low_uv_us": ("absolute", 5.0, "uV/us"),
    "droop_mid_uv_us": ("absolute", 5.0, "uV/us"),
    "droop_high_uv_us": ("absolute", 5.0, "uV/us"),
    "inject_uv": ("relative", 0.20, "uV"),
    "held_low_v": ("absolute", 0.002, "V"),
    "held_high_v": ("absolute", 0.002, "V"),
}

FIGURES = tuple(TOLERANCES)
ROOT = pathlib.Path(__file__).resolve().parents[1]
SPECIFICATION = ROOT / "signoff" / "accumulator.limits.toml"
SIGNOFF = "build/signoff/accumulator"
MODEL = "build/study/model_settle"


@dataclass(frozen=True)
class Comparison:
    """One settle figure of one corner, the model's against the transistor level's"""

    corner: str
    figure: str
    transistor: float
    model: float

    @property
    def difference(self):
        return self.model - self.transistor

    @property
    def allowed(self):
        """The tolerance in the figure's unit"""
        kind, amount, _ = TOLERANCES[self.figure]
        return amount * abs(self.transistor) if kind == "relative" else amount

    @property
    def used(self):
        """Share of the tolerance that the difference takes

        A relative tolerance of a transistor-level figure of zero allows no difference at all.
        """
        if self.allowed == 0:
            return 0.0 if self.difference == 0 else math.inf
        return abs(self.difference) / self.allowed

    @property
    def within(self):
        return abs(self.difference) <= self.allowed


def corners(path=SPECIFICATION):
    """Names of the corners of the specification, in its order"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no specification at {path}")
    with path.open("rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    names = [entry.get("name") for entry in entries]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise ValueError(f"{path}: no corner, or a corner without a name")
    return tuple(names)


def check_folders(signoff, model):
    """Refuse a missing folder, a sign-off folder without its specification runs, or one folder twice"""
    signoff, model = pathlib.Path(signoff), pathlib.Path(model)
    for folder in (signoff, model):
        if not folder.is_dir():
            raise ValueError(f"no folder {folder}")
    if not (signoff / "spec").is_dir():
        raise ValueError(f"{signoff} is not a sign-off run folder: it has no spec folder")
    if signoff.resolve() == model.resolve():
        raise ValueError(f"{signoff} is given as both the transistor level and the model")


def read(folder, corner):
    """The settle figures of a corner from a sign-off run folder or a study folder"""
    return measured.read_figures(converter.settle_log(folder, corner), FIGURES)


def compare(signoff, model, names):
    """Comparisons of every figure at every corner that both folders hold, and the reasons of every corner
    that they do not"""
    check_folders(signoff, model)
    comparisons, errors = [], []
    for corner in names:
        try:
            transistor = read(signoff, corner)
            modelled = read(model, corner)
        except ValueError as err:
            errors.append(f"{corner}: {err}")
            continue
        comparisons += [Comparison(corner, figure, transistor[figure], modelled[figure]) for figure in FIGURES]
    return comparisons, errors


def worst(comparisons):
    """The comparison that uses the largest share of its tolerance, the first on a tie"""
    if not comparisons:
        raise ValueError("no figure to compare")
    return max(comparisons, key=lambda found: found.used)


def misses(comparisons):
    return [found for found in comparisons if not found.within]


def tolerance_text(found):
    kind, amount, unit = TOLERANCES[found.figure]
    if kind == "relative":
        return f"{found.allowed:.6g} {unit} ({amount * 100:g} %)"
    return f"{found.allowed:.6g} {unit}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 2:
        print("usage: python -m hoist.model_compare [SIGNOFF_FOLDER [MODEL_FOLDER]]")
        return 2
    signoff = arguments[0] if arguments else SIGNOFF
    model = arguments[1] if len(arguments) > 1 else MODEL
    print(f"model compare: transistor level from the settle bench of {signoff}, model from {model}")

    # Read both sets of figures
    try:
        names = corners()
        print(f"model compare: corners {', '.join(names)}")
        comparisons, errors = compare(signoff, model, names)
    except ValueError as err:
        print(f"model compare: {err}")
        return 1

    # Table of every figure and corner
    print(f"{'corner':9s}{'figure':18s}{'transistor':>14s}{'model':>14s}{'difference':>14s}"
          f"{'tolerance':>24s}{'used':>9s}  verdict")
    for found in comparisons:
        verdict = "within" if found.within else "miss"
        print(f"{found.corner:9s}{found.figure:18s}{found.transistor:14.6g}{found.model:14.6g}"
              f"{found.difference:+14.6g}{tolerance_text(found):>24s}{found.used * 100:8.1f}%  {verdict}")

    # Worst figure and verdict
    if comparisons:
        found = worst(comparisons)
        print(f"worst: {found.figure} at {found.corner}, {found.difference:+.6g} "
              f"{TOLERANCES[found.figure][2]} against {tolerance_text(found)}, {found.used * 100:.1f} % of its tolerance")
    for error in errors:
        print(f"model compare: unread: {error}")
    missed = misses(comparisons)
    if missed:
        print(f"model compare: past its tolerance: {', '.join(f'{found.figure} at {found.corner}' for found in missed)}")
    if errors or missed:
        print(f"model compare: {len(missed)} misses and {len(errors)} corners unread: fail")
        return 1
    print("model compare: every figure at every corner is within its tolerance: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
