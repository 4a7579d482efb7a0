#!/usr/bin/env python3
"""Crosstalk bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain_post import GAIN  # noqa: E402
from measures import FigureError, need, read_measures, worst  # noqa: E402


def figures(measures):
    quiet = need(measures, "victim_quiet")
    shifts = [(need(measures, name) - quiet) / GAIN * 1e3 for name in ("victim_aggressor_down", "victim_aggressor_up")]
    return {"shift_mv": worst(shifts), "shift_aggressor_down_mv": shifts[0], "shift_aggressor_up_mv": shifts[1]}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"xtalk_post: reading {log}", file=sys.stderr)
    try:
        result = figures(read_measures(log.read_text()))
    except (OSError, FigureError) as error:
        print(f"xtalk_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
