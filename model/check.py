"""Model against the extracted channel at one corner, as signoff's model bench runs it."""

import os
import sys

import numpy as np

from model.blocks import SimulationError, build_channel, prepare, simulate_channel
from model.channel import MIDBAND_HZ


def midband_figures(channel, run):
    """The figures that the model bench and the long records both give: the model's midband
    gain against the channel run's (model less channel), and what sets the passband."""
    model_gain_db = float(channel.gain_db(MIDBAND_HZ)[0])
    offset = channel.output_offset()
    return {
        "model_gain_db": model_gain_db,
        "channel_gain_db": run.gain_db,
        "gain_error_db": model_gain_db - run.gain_db,
        "capacitor_ratio": channel.array.input_minus / channel.array.feedback_minus,
        "feedback_pf": channel.feedback_capacitance * 1e12,
        "parasitic_pf": channel.parasitic_capacitance * 1e12,
        "opamp_inn_less_inp_ff": float(np.diff(channel.opamp.pin_capacitance())[0]) * 1e15,
        "noise_factor": channel.noise_factor,
        "highpass_hz": channel.highpass_hz(),
        "lowpass_hz": channel.lowpass_hz(),
        "input_uvrms": channel.input_noise() * 1e6,
        "output_offset_mv": None if offset is None else offset * 1e3,
        "opamp_input_offset_mv": channel.opamp.input_offset * 1e3,
    }


def main():
    try:
        folder = prepare(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        channel = build_channel(folder, temperature)
        run = simulate_channel(folder)
        figures = midband_figures(channel, run)
        figures["gain_error_db"] = abs(figures["gain_error_db"])
        figures["cmrr_no_mismatch_db"] = channel.cmrr_db(50.0)
        figures["channel_cmrr_no_mismatch_db"] = run.cmrr_db
        figures["thd_pct"] = channel.thd_pct(5e-3, 10.0)

        # Rest points and offset, where the sweeps resolve them
        notes = []
        rests = {"xp": channel.rest_plus, "xn": channel.rest_minus}
        figures["lift_resolved"] = float(all(rest.resolved for rest in rests.values()))
        for node, rest in rests.items():
            if rest.resolved:
                figures[f"{node}_lift_mv"] = rest.voltage * 1e3
                figures[f"{node}_leak_fa"] = rest.leakage * 1e15
            else:
                notes.append(f"{node.upper()} lift not resolved: {rest.reason}")
        if figures["output_offset_mv"] is None:
            del figures["output_offset_mv"]
            notes.append("output offset not resolved: it needs both lifts")
    except (KeyError, ValueError, SimulationError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
