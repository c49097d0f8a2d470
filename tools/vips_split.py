#!/usr/bin/env python3
"""Split table of the polarity quad from a design-bench run at the five corners."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import vips_core  # noqa: E402
from model.figures import FigureError  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: vips_split.py RUN_FOLDER", file=sys.stderr)
        return 2
    runs = Path(argv[1]) / "spec" / "vips_core"
    try:
        curves = {corner: vips_core.read_signal_split(runs / corner / "split.dat", runs / corner / "split_signal.dat")
                  for corner in vips_core.CORNERS}
        print(vips_core.split_table_text(vips_core.split_table(curves)), end="")
    except FigureError as error:
        print(f"vips_split.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
