"""Block simulations that feed the channel model, and the readers of their results."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.channel import TERMINALS, CapacitorArray, Channel, Conductance, OpAmp, held_rest_point

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""

ARRAY_SOURCES = ("vinp", "vinn", "vxp", "vxn", "vvref", "vout")
ARRAY_FREQUENCY = 100.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's note when gmin and source stepping both failed on a point
FALLBACK = "Transient op started"


class SimulationError(RuntimeError):
    pass


# Readers
def read_figure(text, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = number', found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def read_table(path, columns):
    """Columns of a wrdata file by name; a complex vector gives two columns of one name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path.name}:{number}: {len(fields)} fields for {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    result = {}
    for name in columns:
        places = [k for k, heading in enumerate(header) if heading == name]
        if len(places) == 1:
            result[name] = data[:, places[0]]
        elif len(places) == 2:
            result[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise SimulationError(f"{path.name} has no column {name}")
    return result


# Running
def run_deck(deck, folder, simulate=True):
    """Copies a deck into the run folder and simulates it; any ngspice error voids it.

    With simulate false, the log and results of an earlier run in the folder are read again.
    """
    folder = Path(folder)
    log_path = folder / (Path(deck).stem + ".log")
    if not simulate:
        if not log_path.is_file():
            raise SimulationError(f"{folder} holds no run of {deck}")
        return log_path.read_text()
    shutil.copy(DECKS / deck, folder / deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} timed out") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*Error", line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck}: exit {result.returncode}, {errors[:3]}")
    return log


# Blocks
OPAMP_AC_COLUMNS = ["frequency", "v(OUT)", "i(vinp_ac)", "i(vinn_ac)"]


def input_capacitance(differential, common):
    """The op-amp's input admittance over j 2 pi f, rows and columns INP and INN, from the run
    with INP alone and the run with both inputs. INN alone is the difference of the two.

    A source's current flows into its + node, which is the op-amp's pin, so the pin draws -i.
    """
    frequency = differential["frequency"].real
    if frequency.shape != common["frequency"].shape or not np.allclose(frequency, common["frequency"].real):
        raise SimulationError("the op-amp's differential and common runs are on different frequencies")
    alone = ({name: differential[name] for name in ("i(vinp_ac)", "i(vinn_ac)")},
             {name: common[name] - differential[name] for name in ("i(vinp_ac)", "i(vinn_ac)")})
    omega = 2 * np.pi * frequency
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    for column, run in enumerate(alone):
        for row, current in enumerate(("i(vinp_ac)", "i(vinn_ac)")):
            matrix[:, row, column] = -run[current] / (1j * omega)
    return matrix


def simulate_opamp(folder, simulate=True):
    folder = Path(folder)
    log = run_deck("opamp.sp", folder, simulate)
    # The deck runs the op-amp as a follower of VREF, so its OUT - VREF is -Vos.
    input_offset = -read_figure(log, "offset_mv") * 1e-3
    inn_dc = read_figure(log, "inn_dc")
    differential = read_table(folder / "opamp_differential.txt", OPAMP_AC_COLUMNS)
    common = read_table(folder / "opamp_common.txt", OPAMP_AC_COLUMNS)
    noise = read_table(folder / "opamp_noise.txt", ["frequency", "inoise_spectrum"])
    frequency = differential["frequency"].real
    inputs = input_capacitance(differential, common)

    # Static transfer over OUT +/- 0.7 V, from the low-frequency gain
    gain_dc = abs(differential["v(OUT)"][0])
    span = 1.4 / gain_dc
    step = span / 200
    if simulate:
        (folder / "transfer.param").write_text(
            f".param inn_dc={inn_dc:.9g}\n"
            f".csparam sweep_start={-span - step:.6e}\n"
            f".csparam sweep_stop={span:.6e}\n"
            f".csparam sweep_step={step:.6e}\n")
    run_deck("opamp_transfer.sp", folder, simulate)
    transfer = read_table(folder / "opamp_transfer.txt", ["v-sweep", "v(OUT)"])
    error = transfer["v-sweep"].real[1:]
    out = transfer["v(OUT)"].real[1:]
    out_at_rest = float(np.interp(0.0, error, out))

    return OpAmp(frequency=frequency, gain=differential["v(OUT)"], common_gain=common["v(OUT)"],
                 input_capacitance=inputs,
                 noise_frequency=noise["frequency"].real, noise_density=noise["inoise_spectrum"].real,
                 input_offset=input_offset, transfer_input=error, transfer_output=out - out_at_rest)


def simulate_array(folder, simulate=True):
    folder = Path(folder)
    run_deck("array.sp", folder, simulate)
    currents = [f"i({source})" for source in ARRAY_SOURCES]
    matrix = np.empty((len(TERMINALS), len(TERMINALS)))
    for row, source in enumerate(ARRAY_SOURCES):
        table = read_table(folder / f"array_{source}.txt", ["frequency"] + currents)
        if abs(table["frequency"].real[0] - ARRAY_FREQUENCY) > 1e-6:
            raise SimulationError(f"array_{source}.txt is not at {ARRAY_FREQUENCY} Hz")
        for column, current in enumerate(currents):
            # a source's current flows into its + node, so the charge delivered is -i
            matrix[row, column] = -table[current].imag[0] / (2 * np.pi * ARRAY_FREQUENCY)
    if not np.allclose(matrix, matrix.T, rtol=1e-3, atol=1e-16):
        raise SimulationError("the array's capacitance matrix is not symmetric")
    return CapacitorArray(matrix)


@dataclass
class LeakSweeps:
    """One device's current from its XP or XN side: over +/-0.6 V at the kit's gmin, at
    gmin 1e-19 for the rest point, and again with abstol and gmin ten times lower."""

    kit: Conductance
    rest: Conductance
    check: Conductance


LEAK_DECKS = {
    "pseudoresistor.sp": (("resistor_plus", "-i(va_plus)"), ("resistor_minus", "-i(va_minus)")),
    "switch.sp": (("switch_plus", "-i(vxp)"), ("switch_minus", "-i(vxn)")),
}


def simulate_leaks(folder, simulate=True):
    """PR+, PR-, and the open S+ and S-, by name, each with its three sweeps."""
    folder = Path(folder)

    def leak(log, name, current, table_name):
        table = read_table(folder / table_name, ["v-sweep", current])
        voltage = table["v-sweep"].real[1:]
        if voltage.size < 2 or np.any(np.diff(voltage) <= 0):
            raise SimulationError(f"{table_name} is not a rising sweep")
        return Conductance(voltage, table[current].real[1:],
                           read_figure(log, f"{name}_siemens"), read_figure(log, f"{name}_farads"),
                           converged=FALLBACK not in log)

    sweeps = {}
    for deck, parts in LEAK_DECKS.items():
        log = run_deck(deck, folder, simulate)
        for name, current in parts:
            sweeps[name] = LeakSweeps(*(leak(log, name, current, f"{name}_{kind}iv.txt")
                                        for kind in ("", "rest_", "check_")))
    return sweeps


@dataclass
class ChannelRun:
    gain_db: float
    cmrr_db: float
    frequency: np.ndarray
    response: np.ndarray


def simulate_channel(folder, simulate=True):
    folder = Path(folder)
    if simulate:
        shutil.copy(ROOT / "netlist" / "zapcap_channel.spice", folder / "channel.spice")
    log = run_deck("channel.sp", folder, simulate)
    response = read_table(folder / "channel_response.txt", ["frequency", "response"])
    return ChannelRun(read_figure(log, "channel_gain_db"), read_figure(log, "channel_cmrr_no_mismatch_db"),
                      response["frequency"].real, response["response"])


def rest_points(sweeps):
    """XP's and XN's rest points, each from its own pseudo-resistor and switch."""
    rests = {}
    for side in ("plus", "minus"):
        resistor, switch = sweeps[f"resistor_{side}"], sweeps[f"switch_{side}"]
        try:
            rests[side] = held_rest_point(resistor.rest, switch.rest, resistor.check, switch.check)
        except ValueError as problem:
            raise SimulationError(f"rest point of the {side} side: {problem}") from None
    return rests


def build_channel(folder, temperature_c, simulate=True):
    opamp = simulate_opamp(folder, simulate)
    array = simulate_array(folder, simulate)
    sweeps = simulate_leaks(folder, simulate)
    rests = rest_points(sweeps)
    return Channel(opamp, array,
                   sweeps["resistor_plus"].kit + sweeps["switch_plus"].kit,
                   sweeps["resistor_minus"].kit + sweeps["switch_minus"].kit,
                   temperature=temperature_c + 273.15,
                   rest_plus=rests["plus"], rest_minus=rests["minus"])


def prepare(folder, header, netlist):
    """The run folder with signoff's header and cells under the names that the decks include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not Path(source).is_file():
            raise SimulationError(f"{source} is missing")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    return folder
