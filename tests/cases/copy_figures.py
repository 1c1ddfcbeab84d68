"""Figure lines of a sign-off run folder"""

import pathlib
import re
import sys

FIGURE_LINE = re.compile(r"^[a-z0-9_]+ += +\S+\s*$")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def copy(run, out, benches):
    """Copy the figure lines of each bench's log at every corner into the same place under out"""
    for bench in benches:
        for corner in CORNERS:
            source = pathlib.Path(run) / "spec" / bench / corner / "run.log"
            lines = [line for line in source.read_text().splitlines() if FIGURE_LINE.match(line)]
            if not lines:
                raise ValueError(f"{source} holds no figure")
            target = pathlib.Path(out) / "spec" / bench / corner / "run.log"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("\n".join(lines) + "\n")
            print(f"copy figures: {bench} at {corner}, {len(lines)} figures")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: python tests/cases/copy_figures.py RUN_FOLDER OUT BENCH...")
    copy(sys.argv[1], sys.argv[2], sys.argv[3:])
