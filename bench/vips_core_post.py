#!/usr/bin/env python3
"""Figures of one run of the interpolator core's design bench, printed as `name = value`."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures as fig  # noqa: E402
from model import vips_core  # noqa: E402

BENCHES = {"core": vips_core.bench_figures}


def main(argv):
    return fig.post_main(argv, BENCHES, "vips_core_post.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
