#!/usr/bin/env python3
"""Figures of one run of the interpolator core's design bench, printed as `name = value`."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import vips_core  # noqa: E402
from model.figures import FigureError  # noqa: E402


def main(argv):
    if len(argv) > 2:
        print("usage: vips_core_post.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vips_core_post.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = vips_core.bench_figures(folder)
    except FigureError as error:
        print(f"vips_core_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
