#!/usr/bin/env python3
"""Input-referred noise of the junction current on XP and XN.

ngspice's BSIM4 junctions are silent in .noise. The noise bench writes the devices' own
current into each high-impedance node (the reverse leakage of the open switch's drain) to
junctions.txt, and this script turns it into an input-referred estimate. That current has
shot noise 2qI, and the pseudo-resistor that carries it back to VREF or OUT, biased by the
same current in weak inversion, adds about the same again, so each node gets 4q|I|. A
current noise i on XP or XN reaches the input as i / (2 pi f Cin).
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import operating_point  # noqa: E402

ELECTRON = 1.602176634e-19


def input_noise_uvrms(currents, cin, f_low=0.5, f_high=500.0):
    """Integrated input-referred noise in uVrms of node currents (A) on XP and XN."""
    if cin <= 0 or f_low <= 0 or f_high <= f_low:
        raise ValueError("need cin > 0 and 0 < f_low < f_high")
    current_psd = sum(4 * ELECTRON * abs(current) for current in currents)
    variance = current_psd / (2 * math.pi * cin) ** 2 * (1 / f_low - 1 / f_high)
    return 1e6 * math.sqrt(variance)


def read_junctions(path):
    """{name: value} from lines 'name value' written by the noise bench."""
    values = dict(operating_point.read_name_values(path))
    for needed in ("cin", "i_xp_fa", "i_xn_fa", "input_uvrms"):
        if needed not in values:
            raise ValueError(f"{path}: no {needed}")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    operating_point.main()
    values = read_junctions(os.path.join(folder, "junctions.txt"))
    currents = [1e-15 * values["i_xp_fa"], 1e-15 * values["i_xn_fa"]]
    estimate = input_noise_uvrms(currents, values["cin"])
    print(f"junction_estimate_uvrms = {estimate:.6g}")
    print(f"input_with_junctions_uvrms = {math.hypot(values['input_uvrms'], estimate):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"junction_noise: {error}", file=sys.stderr)
        sys.exit(1)
