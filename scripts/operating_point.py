#!/usr/bin/env python3
"""Fail a bench whose operating point ngspice found only by its transient fallback.

When gmin and source stepping both fail, ngspice quietly solves the operating point by a
short transient and goes on. On the teraohm nodes XP and XN that leaves them wherever the
supply ramp put them, so every figure read from such a point is false. signoff runs this
after each run of a bench (post), with SIGNOFF_DIR set to the run's folder.
"""

import os
import sys

FALLBACK = "Transient op started"
ANALYSIS = "Doing analysis at TEMP"


def fallbacks(log_text):
    """Number of operating points in a run log that came from the transient fallback."""
    if ANALYSIS not in log_text:
        raise ValueError("the log holds no analysis, so nothing shows that one converged")
    return log_text.count(FALLBACK)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "run.log")) as handle:
        count = fallbacks(handle.read())
    if count:
        raise ValueError(f"{count} operating point(s) came from ngspice's transient fallback")
    print("transient_fallbacks = 0")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        sys.exit(1)
