"""Records too long for CI, on the model: distortion against amplitude, noise density and
response at every corner. Reads the run folders of `make model-records`."""

import json
import sys
from pathlib import Path

import numpy as np

from model.blocks import SimulationError, build_channel, simulate_channel
from model.check import midband_figures

CORNERS = {"tt_27C_1v80": 27.0, "ss_m20C_1v62": -20.0, "ff_85C_1v98": 85.0}
AMPLITUDES_PP = (1e-3, 2e-3, 5e-3, 10e-3, 20e-3)
THD_LIMIT_PCT = 1.0


def corner_record(folder, temperature):
    # The block runs are the ones that signoff's model bench has just made in this folder.
    channel = build_channel(folder, temperature, simulate=False)
    plus, minus = channel.rest_plus, channel.rest_minus
    run = simulate_channel(folder, simulate=False)
    noise_frequency = np.geomspace(0.1, 1e4, 121)
    density = channel.noise_density(noise_frequency)
    opamp_part = channel.opamp.input_noise(noise_frequency) * channel.noise_gain(noise_frequency)
    return {
        **midband_figures(channel, run),
        "input_pf": channel.input_capacitance * 1e12,
        "array_feedback_pf": channel.array.feedback_minus * 1e12,
        "leak_plus_tohm": 1e-12 / channel.leak_plus.zero_bias,
        "leak_minus_tohm": 1e-12 / channel.leak_minus.zero_bias,
        "xp_lift_mv": plus.voltage * 1e3 if plus.resolved else None,
        "xn_lift_mv": minus.voltage * 1e3 if minus.resolved else None,
        "xp_leak_fa": plus.leakage * 1e15 if plus.resolved else None,
        "xn_leak_fa": minus.leakage * 1e15 if minus.resolved else None,
        "rest_minus_tohm": 1e-12 / minus.conductance if minus.resolved else None,
        "gain_bandwidth_khz": channel.opamp.gain_bandwidth() / 1e3,
        "cmrr_db": channel.cmrr_db(50.0),
        "channel_cmrr_db": run.cmrr_db,
        "thd_pct": {f"{1e3 * amplitude:g}": channel.thd_pct(amplitude, 10.0)
                    for amplitude in AMPLITUDES_PP},
        "response": {
            "frequency": run.frequency.tolist(),
            "transistors_db": (20 * np.log10(np.abs(run.response))).tolist(),
            "model_db": channel.gain_db(run.frequency).tolist(),
        },
        "noise": {
            "frequency": noise_frequency.tolist(),
            "total_nv": (1e9 * density).tolist(),
            "opamp_nv": (1e9 * opamp_part).tolist(),
        },
    }


def table(records, run):
    corners = list(records)
    rows = [
        ("Midband gain, model (dB)", "model_gain_db", "{:.3f}"),
        ("Midband gain, extracted core (dB)", "channel_gain_db", "{:.3f}"),
        ("Model less extracted core (dB)", "gain_error_db", "{:+.3f}"),
        ("Cin / Cf of the array", "capacitor_ratio", "{:.3f}"),
        ("Cin (pF)", "input_pf", "{:.2f}"),
        ("Cf of the array (pF)", "array_feedback_pf", "{:.4f}"),
        ("Cf with the open S- and PR- across it (pF)", "feedback_pf", "{:.4f}"),
        ("Cp on XN (pF)", "parasitic_pf", "{:.2f}"),
        ("Op-amp INN less INP, inputs together (fF)", "opamp_inn_less_inp_ff", "{:.2f}"),
        ("Noise factor at 100 Hz", "noise_factor", "{:.4f}"),
        ("XP above VREF at rest (mV)", "xp_lift_mv", "{:.1f}"),
        ("XN above OUT at rest (mV)", "xn_lift_mv", "{:.1f}"),
        ("Leakage of S+ into XP at rest (fA)", "xp_leak_fa", "{:.3g}"),
        ("Leakage of S- into XN at rest (fA)", "xn_leak_fa", "{:.3g}"),
        ("Leak XP to VREF at 0 V (Tohm)", "leak_plus_tohm", "{:.3g}"),
        ("Leak XN to OUT at 0 V (Tohm)", "leak_minus_tohm", "{:.3g}"),
        ("Leak XN to OUT at rest (Tohm)", "rest_minus_tohm", "{:.3g}"),
        ("Op-amp gain-bandwidth (kHz)", "gain_bandwidth_khz", "{:.0f}"),
        ("High-pass corner (Hz)", "highpass_hz", "{:.3g}"),
        ("Upper corner (Hz)", "lowpass_hz", "{:.0f}"),
        ("Input noise 0.5 to 500 Hz (uVrms)", "input_uvrms", "{:.2f}"),
        ("Op-amp input offset, no mismatch (mV)", "opamp_input_offset_mv", "{:.3f}"),
        ("Output offset, no mismatch (mV)", "output_offset_mv", "{:.3f}"),
        ("CMRR at 50 Hz, no mismatch, model (dB)", "cmrr_db", "{:.1f}"),
        ("CMRR at 50 Hz, no mismatch, extracted core (dB)", "channel_cmrr_db", "{:.1f}"),
    ]
    for amplitude in AMPLITUDES_PP:
        key = f"{1e3 * amplitude:g}"
        rows.append((f"THD at {key} mVpp, 10 Hz (%)", ("thd_pct", key), "{:.3f}"))

    def value(record, key, form):
        figure = record[key[0]][key[1]] if isinstance(key, tuple) else record[key]
        return "not resolved" if figure is None else form.format(figure)

    header = ["Figure"] + corners
    body = [[label] + [value(records[c], key, form) for c in corners] for label, key, form in rows]
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    misses = [f"{c} at {key} mVpp ({records[c]['thd_pct'][key]:.2f} %)"
              for c in corners for key in records[c]["thd_pct"]
              if records[c]["thd_pct"][key] > THD_LIMIT_PCT]
    unresolved = [c for c in corners if None in (records[c]["xp_lift_mv"], records[c]["xn_lift_mv"])]
    if unresolved:
        gmin_note = [
            f"At {', '.join(unresolved)} the lowered-gmin sweeps do not resolve the rest point, or it",
            "moves when abstol and gmin fall tenfold, so neither it nor the output offset is given,",
            "and the leaks, and so the high-pass corner, are taken at 0 V with ngspice's gmin of",
            "1e-15 S a junction.",
        ]
    else:
        gmin_note = []
    text = [
        ".. Generated by `make model-records` (model/records.py). Do not edit.",
        "",
        f"Run {run}.",
        "",
        "The op-amp, the array, the pseudo-resistors and the switch block are their Magic",
        "extractions, the bias its schematic. The high-pass corner and the leaks' noise are taken",
        "where XP and XN rest once the switches are open.",
        *gmin_note,
        "",
        rule, line(header), rule, *(line(row) for row in body), rule,
        "",
    ]
    if misses:
        text += ["THD above 1 %: " + ", ".join(misses) + ".", ""]
    else:
        text += ["THD is below 1 % at every amplitude and corner.", ""]
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m model.records RUN_FOLDER OUTPUT_RST RUN_NAME", file=sys.stderr)
        return 2
    runs, output, run = Path(arguments[0]), Path(arguments[1]), arguments[2]
    records = {}
    try:
        for corner, temperature in CORNERS.items():
            folder = runs / corner / "spec" / "model" / corner
            if not (folder / "header.spice").is_file():
                raise SimulationError(f"{folder} holds no model run")
            records[corner] = corner_record(folder, temperature)
    except SimulationError as problem:
        print(f"model.records: {problem}", file=sys.stderr)
        return 1
    (runs / "records.json").write_text(json.dumps(records))
    output.write_text(table(records, run))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
