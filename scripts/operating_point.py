#!/usr/bin/env python3
"""Fail a bench whose operating point ngspice found only by its transient fallback.

When gmin and source stepping both fail, ngspice quietly solves the operating point by a
short transient and goes on. On the teraohm nodes XP and XN that leaves them wherever the
supply ramp put them, so every figure read from such a point is false. signoff runs this
after each run of a bench (post), with SIGNOFF_DIR set to the run's folder.

A bench may also solve the rest point of XP and XN at a lowered gmin, between the log
markers below, and write its figures to rest_point.txt. No row reads that point, so a
fallback there does not fail the bench. It is printed as rest_point_fallbacks, and the
rest figures are printed only when that section converged.
"""

import os
import sys

FALLBACK = "Transient op started"
ANALYSIS = "Doing analysis at TEMP"
REST_BEGIN = "rest point: begin"
REST_END = "rest point: end"
REST_FIGURES = "rest_point.txt"


def fallbacks(log_text):
    """Number of operating points in a run log that came from the transient fallback."""
    if ANALYSIS not in log_text:
        raise ValueError("the log holds no analysis, so nothing shows that one converged")
    return log_text.count(FALLBACK)


def split_rest_point(log_text):
    """(the log without its rest-point section, that section or None)."""
    begin = log_text.find(REST_BEGIN)
    if begin < 0:
        if REST_END in log_text:
            raise ValueError("the log ends a rest-point section that it never began")
        return log_text, None
    end = log_text.find(REST_END, begin)
    if end < 0:
        raise ValueError("the log's rest-point section has no end")
    rest = log_text[begin:end]
    remainder = log_text[:begin] + log_text[end + len(REST_END):]
    if REST_BEGIN in remainder or REST_END in remainder:
        raise ValueError("the log holds more than one rest-point section")
    return remainder, rest


def read_name_values(path):
    """[(name, value)] from lines 'name value' that a bench wrote with echo."""
    figures = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            figures.append((words[0], float(words[1])))
    return figures


def read_rest_figures(path):
    """The rest-point figures of a bench, of which there must be at least one."""
    figures = read_name_values(path)
    if not figures:
        raise ValueError(f"{path} holds no figure")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "run.log")) as handle:
        log_text, rest = split_rest_point(handle.read())
    count = fallbacks(log_text)
    if count:
        raise ValueError(f"{count} operating point(s) came from ngspice's transient fallback")
    print("transient_fallbacks = 0")
    if rest is None:
        return

    # A fallback leaves XP and XN where the supply ramp put them, so its figures are dropped.
    rest_count = fallbacks(rest)
    print(f"rest_point_fallbacks = {rest_count}")
    if rest_count:
        print(f"operating_point: the rest point at the lowered gmin came from {rest_count} transient "
              "fallback(s), so its figures are not printed", file=sys.stderr)
        return
    for name, value in read_rest_figures(os.path.join(folder, REST_FIGURES)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        sys.exit(1)
