import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import check
from model.blocks import (ARRAY_SOURCES, LeakSweeps, SimulationError, read_figure, read_table, rest_points,
                          simulate_array, simulate_channel, simulate_leaks, simulate_opamp)
from model.channel import (BOLTZMANN, ELECTRON, REST_HOLD, TERMINALS, CapacitorArray, Channel, Conductance,
                           OpAmp, RestPoint, harmonic_distortion_pct, held_rest_point, rest_point)

CIN, CF = 41e-12, 0.82e-12
CASES = Path(__file__).parent / "cases"


def maxwell(couplings, to_ground=0.0):
    """Maxwell matrix from coupling capacitances {(a, b): farads}."""
    matrix = np.zeros((len(TERMINALS), len(TERMINALS)))
    for (first, second), value in couplings.items():
        i, j = TERMINALS.index(first), TERMINALS.index(second)
        matrix[i, j] -= value
        matrix[j, i] -= value
        matrix[i, i] += value
        matrix[j, j] += value
    matrix += np.eye(len(TERMINALS)) * to_ground
    return matrix


def array(cin_plus=CIN, cin_minus=CIN, cf_plus=CF, cf_minus=CF, extra=None):
    couplings = {("INP", "XP"): cin_plus, ("INN", "XN"): cin_minus,
                 ("XP", "VREF"): cf_plus, ("XN", "OUT"): cf_minus}
    couplings.update(extra or {})
    return CapacitorArray(maxwell(couplings))


def pins(plus=0.0, minus=0.0, between=0.0):
    """The op-amp's input capacitance matrix: INP and INN to ground and between the two."""
    return np.array([[plus + between, -between], [-between, minus + between]])


def opamp(gain=1e12, gbw=None, noise=10e-9, common=0.0, inputs=None, offset=0.0):
    frequency = np.geomspace(1e-3, 1e7, 201)
    if gbw is None:
        response = np.full(frequency.size, gain, dtype=complex)
    else:
        # one pole, DC gain 'gain'
        response = gain / (1 + 1j * frequency * gain / gbw)
    inputs = pins() if inputs is None else inputs
    return OpAmp(frequency=frequency, gain=response,
                 common_gain=np.full(frequency.size, common, dtype=complex),
                 input_capacitance=np.tile(inputs.astype(complex), (frequency.size, 1, 1)),
                 noise_frequency=frequency, noise_density=np.full(frequency.size, noise), input_offset=offset,
                 transfer_input=np.array([-1.0, 1.0]), transfer_output=np.array([-gain, gain]))


def leak(conductance=0.0, cubic=0.0):
    voltage = np.linspace(-0.6, 0.6, 241)
    return Conductance(voltage, conductance * voltage + cubic * voltage ** 3, conductance)


def channel(**changes):
    parts = dict(opamp=opamp(), array=array(), leak_plus=leak(), leak_minus=leak(),
                 temperature=300.0, lead_resistance=0.0)
    parts.update(changes)
    return Channel(**parts)


# Gain
def test_ideal_opamp_gives_the_capacitor_ratio():
    gain = channel().gain(100.0)[0]
    assert gain.real == pytest.approx(CIN / CF, rel=1e-9)
    assert abs(gain.imag) < 1e-6


def test_feedback_capacitor_off_by_two_halves_the_gain():
    assert channel(array=array(cf_minus=2 * CF, cf_plus=2 * CF)).gain_db(100.0)[0] == pytest.approx(
        20 * math.log10(CIN / CF) - 20 * math.log10(2), abs=1e-6)


def test_gain_is_positive_from_inp_to_out():
    # a sign slip in the op-amp row or a drive gives negative or runaway gain
    gain = channel(opamp=opamp(gain=1e4, gbw=2e5)).gain(100.0)[0]
    assert gain.real > 0.95 * CIN / CF
    assert abs(np.angle(gain, deg=True)) < 5


def test_finite_loop_gain_error_matches_feedback_factor():
    # one-pole op-amp: error 1 / (A beta) with beta = Cf / (Cin + Cf)
    model = channel(opamp=opamp(gain=1e3))
    beta = CF / (CIN + CF)
    expected = (CIN / CF) / (1 + 1 / (1e3 * beta))
    assert model.gain(100.0)[0].real == pytest.approx(expected, rel=1e-6)


# Corners
def test_highpass_from_leak_across_feedback_capacitor():
    model = channel(leak_minus=leak(1e-12))
    assert model.highpass_hz() == pytest.approx(1e-12 / (2 * math.pi * CF), rel=1e-9)


def test_lowpass_from_gain_bandwidth_and_feedback_factor():
    # one pole: |gain| ~ 1 / |a + j f / (GBW beta)| with a = 1 + 1 / (A0 beta), taken 3 dB
    # below its value at 100 Hz
    model = channel(opamp=opamp(gain=1e5, gbw=2e5))
    beta = CF / (CIN + CF)
    bandwidth, a = 2e5 * beta, 1 + 1 / (1e5 * beta)
    expected = bandwidth * math.sqrt(a ** 2 + 2 * (100.0 / bandwidth) ** 2)
    assert model.lowpass_hz() == pytest.approx(expected, rel=1e-6)
    assert model.lowpass_hz() == pytest.approx(2e5 * beta, rel=2e-3)


def test_capacitance_on_the_inverting_input_lowers_the_upper_corner():
    model = channel(opamp=opamp(gain=1e5, gbw=2e5, inputs=pins(minus=2e-12)))
    assert model.lowpass_hz() == pytest.approx(2e5 * CF / (CIN + CF + 2e-12), rel=2e-3)


def test_upper_corner_beyond_the_opamp_data_fails():
    with pytest.raises(ValueError):
        channel(opamp=opamp(gain=1e12)).lowpass_hz()


def test_corners_agree_with_the_node_equations_and_are_not_swapped():
    model = channel(opamp=opamp(gain=1e5, gbw=2e5), leak_minus=leak(1e-12))
    midband = abs(model.gain(100.0)[0])
    low, high = model.highpass_hz(), model.lowpass_hz()
    assert low < 1 < 1e3 < high
    for corner in (low, high):
        assert abs(model.gain(corner)[0]) / midband == pytest.approx(1 / math.sqrt(2), rel=0.05)


# Noise
def test_opamp_noise_times_noise_factor():
    # 1 pF to ground on XP and XN: the textbook (Cin + Cf + Cp) / Cin
    couplings = {("INP", "XP"): CIN, ("INN", "XN"): CIN, ("XP", "VREF"): CF, ("XN", "OUT"): CF}
    model = channel(opamp=opamp(noise=10e-9), array=CapacitorArray(maxwell(couplings, to_ground=1e-12)))
    assert model.noise_factor == pytest.approx((CIN + CF + 1e-12) / CIN, rel=1e-9)
    assert model.noise_density(100.0) == pytest.approx(10e-9 * (CIN + CF + 1e-12) / CIN, rel=1e-6)


def test_coupling_between_xp_and_xn_counts_twice_in_the_noise():
    # XP follows XN through the coupling, so the op-amp's noise sees it from both sides
    coupling = 0.84e-12
    model = channel(array=array(extra={("XP", "XN"): coupling}))
    assert model.noise_factor == pytest.approx((CIN + CF + 2 * coupling) / CIN, rel=1e-9)
    assert model.gain(100.0)[0].real == pytest.approx(CIN / CF, rel=1e-9)


def test_noise_source_in_series_with_the_plus_input():
    # The same capacitance on both inputs: the + input's share divides the source back.
    model = channel(opamp=opamp(inputs=pins(plus=1e-12, minus=1e-12)))
    assert model.noise_factor == pytest.approx((CIN + CF) / CIN, rel=1e-9)


def test_leak_noise_referred_through_the_input_capacitor():
    model = channel(opamp=opamp(noise=0.0), leak_plus=leak(1e-12), leak_minus=leak(3e-12))
    expected = math.sqrt(4 * BOLTZMANN * 300.0 * 4e-12) / (2 * math.pi * 2.0 * CIN)
    assert model.noise_density(2.0) == pytest.approx(expected, rel=1e-6)


def test_leads_add_their_thermal_noise_in_the_passband():
    model = channel(opamp=opamp(noise=0.0), lead_resistance=10e3)
    expected = math.sqrt(2 * 4 * BOLTZMANN * 300.0 * 10e3)
    assert model.noise_density(1.0) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_of_a_flat_density():
    model = channel(opamp=opamp(noise=100e-9), array=array(cf_minus=1e-30, cf_plus=1e-30))
    assert model.input_noise(0.5, 500.0) == pytest.approx(100e-9 * math.sqrt(499.5), rel=1e-6)


# Common mode
def test_balanced_array_and_ideal_opamp_reject_common_mode():
    assert abs(channel().common_mode_gain(50.0)[0]) < 1e-6


def test_cmrr_falls_with_imbalance_on_xn():
    balanced = channel(opamp=opamp(gain=1e5, gbw=2e5), leak_minus=leak(1e-13), leak_plus=leak(1e-13),
                       array=array(extra={("XN", "VREF"): 20e-15, ("XP", "VREF"): 20e-15 + CF}))
    skewed = channel(opamp=opamp(gain=1e5, gbw=2e5), leak_minus=leak(1e-13), leak_plus=leak(1e-13),
                     array=array(extra={("XN", "VREF"): 20e-15}))
    # 20 fF of imbalance against Cf = 0.82 pF: Acm about dCp / Cf, so about 32 dB below the gain
    assert skewed.cmrr_db(50.0) == pytest.approx(20 * math.log10(CIN / 20e-15), abs=1.0)
    assert balanced.cmrr_db(50.0) > skewed.cmrr_db(50.0) + 20


def imbalance_gain(plus, minus):
    # Acm for capacitance to ground on XP and XN, ideal op-amp: XP = Cin / C(XP) and XN = XP,
    # so the charge that XN lacks comes from OUT through Cf.
    return CIN * (minus - plus) / (CF * (CIN + CF + plus))


def test_imbalance_on_the_inverting_input_gives_dc_over_cf():
    extra = 4e-15
    model = channel(opamp=opamp(inputs=pins(plus=220e-15, minus=220e-15 + extra)))
    common = model.common_mode_gain(50.0)[0]
    assert common.real == pytest.approx(imbalance_gain(220e-15, 220e-15 + extra), rel=1e-6)
    assert common.real == pytest.approx(extra / CF, rel=0.03)
    assert abs(common.imag) < 1e-9


def test_imbalance_on_the_plus_input_swaps_the_sign():
    extra = 4e-15
    model = channel(opamp=opamp(inputs=pins(plus=220e-15 + extra, minus=220e-15)))
    common = model.common_mode_gain(50.0)[0].real
    assert common == pytest.approx(imbalance_gain(220e-15 + extra, 220e-15), rel=1e-6)
    assert common == pytest.approx(-extra / CF, rel=0.03)


def test_imbalance_in_the_opamp_and_in_the_array_look_alike():
    extra = 8e-15
    matrix = array().capacitance.copy()
    matrix[TERMINALS.index("XN"), TERMINALS.index("XN")] += extra
    in_array = channel(array=CapacitorArray(matrix)).common_mode_gain(50.0)[0]
    in_opamp = channel(opamp=opamp(inputs=pins(minus=extra))).common_mode_gain(50.0)[0]
    assert in_array == pytest.approx(in_opamp, rel=1e-6)
    assert in_array.real == pytest.approx(imbalance_gain(0.0, extra), rel=1e-6)


def test_capacitance_between_the_inputs_leaves_common_mode_alone():
    model = channel(opamp=opamp(gain=1e4, inputs=pins(plus=220e-15, minus=220e-15, between=240e-15)))
    assert abs(model.common_mode_gain(50.0)[0]) < 1e-9


def test_opamp_common_gain_and_input_imbalance_add():
    # A 1e4 op-amp with Acm = 1: the loop passes Acm XP / (1 + A beta) (the test below).
    # Input imbalance on INN adds to it and the same on INP takes it away.
    loop = 1e4 * CF / (CIN + CF)
    own = CIN / (CIN + CF) / (1 + loop)
    extra = 4e-15
    on_xn = channel(opamp=opamp(gain=1e4, common=1.0, inputs=pins(minus=extra))).common_mode_gain(50.0)[0]
    on_xp = channel(opamp=opamp(gain=1e4, common=1.0, inputs=pins(plus=extra))).common_mode_gain(50.0)[0]
    # each term carries its own 1 / (A beta) error, so compare against a term's size
    tolerance = 0.01 * own
    assert on_xn.real == pytest.approx(own + imbalance_gain(0.0, extra), abs=tolerance)
    assert on_xp.real == pytest.approx(own + imbalance_gain(extra, 0.0), abs=tolerance)
    assert on_xn.real > own > on_xp.real


def test_opamp_common_mode_gain_reaches_the_output():
    model = channel(opamp=opamp(gain=1e4, common=1.0))
    # XP = XN = Vcm Cin / C(XP), and the loop divides the op-amp's own Acm by 1 + A beta
    xp = CIN / (CIN + CF)
    loop = 1e4 * CF / (CIN + CF)
    assert abs(model.common_mode_gain(50.0)[0]) == pytest.approx(xp / (1 + loop), rel=1e-3)


# Distortion
def test_distortion_of_a_known_second_harmonic():
    time = np.arange(1000) / 1000
    signal = np.sin(2 * np.pi * time) + 0.01 * np.sin(4 * np.pi * time + 0.3)
    assert harmonic_distortion_pct(signal) == pytest.approx(1.0, rel=1e-6)


def test_distortion_needs_a_fundamental():
    with pytest.raises(ValueError):
        harmonic_distortion_pct(np.zeros(100))


def test_linear_channel_does_not_distort():
    model = channel(opamp=opamp(gain=1e4), leak_plus=leak(1e-13), leak_minus=leak(1e-13))
    assert model.thd_pct(5e-3, 10.0, periods=3, steps=400) < 0.01


def test_cubic_leak_distorts_and_grows_with_amplitude():
    cubic = leak(1e-13, cubic=1e-9)
    model = channel(opamp=opamp(gain=1e4), leak_plus=leak(1e-13), leak_minus=cubic)
    small = model.thd_pct(2e-3, 10.0, periods=3, steps=400)
    large = model.thd_pct(8e-3, 10.0, periods=3, steps=400)
    assert 0.01 < small < large


def test_output_swing_is_the_gain_times_the_input():
    model = channel(opamp=opamp(gain=1e4))
    wave = model.output_waveform(5e-3, 10.0, periods=2, steps=400)
    expected = 5e-3 * (CIN / CF) / (1 + (CIN + CF) / (1e4 * CF))
    assert np.ptp(wave) == pytest.approx(expected, rel=1e-3)


# Reading simulations
def write_array_currents(folder, matrix, frequency=100.0):
    """wrdata files as ngspice writes them for the array deck, one per driven source.

    A source's current is positive into its + node, so a driven capacitor draws
    i = -j 2 pi f C V through it.
    """
    names = [f"i({source})" for source in ARRAY_SOURCES]
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    for row, source in enumerate(ARRAY_SOURCES):
        values = [f"{frequency:.10e}"]
        for column in range(len(ARRAY_SOURCES)):
            values += ["0.0", f"{-2 * math.pi * frequency * matrix[row, column]:.10e}"]
        (folder / f"array_{source}.txt").write_text(header + "\n " + " ".join(values) + "\n")


def read_array(folder):
    # the results of an earlier run, read again without ngspice
    (folder / "array.log").write_text("")
    return simulate_array(folder, simulate=False)


def test_array_matrix_read_from_simulated_currents(tmp_path):
    known = maxwell({("INP", "XP"): 37.0e-12, ("INN", "XN"): 37.1e-12, ("XP", "VREF"): 0.74e-12,
                     ("XN", "OUT"): 0.75e-12, ("XP", "XN"): 0.84e-12}, to_ground=0.2e-12)
    write_array_currents(tmp_path, known)
    measured = read_array(tmp_path)
    assert measured.input_plus == pytest.approx(37.0e-12, rel=1e-6)
    assert measured.input_minus == pytest.approx(37.1e-12, rel=1e-6)
    assert measured.feedback_plus == pytest.approx(0.74e-12, rel=1e-6)
    assert measured.feedback_minus == pytest.approx(0.75e-12, rel=1e-6)
    assert measured.between("XP", "XN") == pytest.approx(0.84e-12, rel=1e-6)
    assert measured.total("XN") == pytest.approx(37.1e-12 + 0.75e-12 + 0.84e-12 + 0.2e-12, rel=1e-6)


def test_missing_array_result_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_array(tmp_path)


def test_array_with_no_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate_array(tmp_path, simulate=False)


def test_array_at_another_frequency_fails(tmp_path):
    write_array_currents(tmp_path, maxwell({("INP", "XP"): 37e-12}), frequency=1e3)
    with pytest.raises(SimulationError):
        read_array(tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency         v(OUT)            v(OUT)\n 1.0e+00  2.0e+00  nope\n")
    with pytest.raises(SimulationError):
        read_table(path, ["frequency", "v(OUT)"])
    path.write_text(" frequency         v(OUT)            v(OUT)\n 1.0e+00  2.0e+00\n")
    with pytest.raises(SimulationError):
        read_table(path, ["frequency", "v(OUT)"])
    path.write_text(" frequency         v(OUT)\n")
    with pytest.raises(SimulationError):
        read_table(path, ["frequency", "v(OUT)"])


def test_table_reads_complex_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency         v(OUT)            v(OUT)\n 1.0e+00  2.0e+00  -3.0e+00\n")
    table = read_table(path, ["frequency", "v(OUT)"])
    assert table["v(OUT)"][0] == 2 - 3j
    with pytest.raises(SimulationError):
        read_table(path, ["frequency", "v(INN)"])


def test_figure_must_be_printed_once_and_finite():
    assert read_figure("offset_mv = -1.5e-2\n", "offset_mv") == pytest.approx(-0.015)
    for text in ("", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n", "offset_mv = x\n"):
        with pytest.raises(SimulationError):
            read_figure(text, "offset_mv")


def test_time_domain_agrees_with_the_ac_response_at_the_corner():
    # a linear leak that puts the high-pass corner at 10 Hz: the sine there comes out 3 dB down
    conductance = 2 * math.pi * 10.0 * CF
    model = channel(opamp=opamp(gain=1e4), leak_plus=leak(1e-15), leak_minus=leak(conductance))
    wave = model.output_waveform(5e-3, 10.0, periods=4, steps=400)
    assert np.ptp(wave) == pytest.approx(5e-3 * abs(model.gain(10.0)[0]), rel=2e-3)


def test_capacitance_of_the_leak_adds_to_the_feedback_capacitor():
    # the open switch's junction across Cf- lowers the gain as a larger Cf would
    voltage = np.linspace(-0.6, 0.6, 3)
    across = Conductance(voltage, np.zeros(3), 0.0, capacitance=0.01 * CF)
    model = channel(leak_plus=across, leak_minus=across)
    assert model.feedback_capacitance == pytest.approx(1.01 * CF, rel=1e-9)
    assert model.gain(100.0)[0].real == pytest.approx(CIN / (1.01 * CF), rel=1e-9)


# Reading the op-amp and the channel
def opamp_folder(tmp_path):
    folder = tmp_path / "opamp"
    shutil.copytree(CASES / "model_opamp", folder)
    return folder


def test_input_admittance_read_from_the_two_runs(tmp_path):
    # the case files hold INP 224 fF and INN 228 fF to ground, and 200 fF between the two
    model = simulate_opamp(opamp_folder(tmp_path), simulate=False)
    assert model.input_capacitance[1].real == pytest.approx(
        np.array([[424e-15, -200e-15], [-200e-15, 428e-15]]), rel=1e-6)
    inp, inn = model.pin_capacitance()
    assert inp == pytest.approx(224e-15, rel=1e-6)
    assert inn - inp == pytest.approx(4e-15, rel=1e-4)
    assert model.open_loop(10.0)[0] == pytest.approx(5e3 - 5e3j, rel=1e-6)


def test_follower_offset_is_read_as_minus_vos(tmp_path):
    # the follower rests 0.025 mV below VREF, so XP must sit 0.025 mV above XN
    model = simulate_opamp(opamp_folder(tmp_path), simulate=False)
    assert model.input_offset == pytest.approx(0.025e-3, rel=1e-9)
    rested = channel(opamp=model, rest_plus=at_rest(0.08), rest_minus=at_rest(0.08))
    assert rested.output_offset() == pytest.approx(-0.025e-3, rel=1e-6)


def test_opamp_run_without_input_currents_fails(tmp_path):
    folder = opamp_folder(tmp_path)
    shutil.copy(CASES / "model_opamp_differential_no_currents.txt", folder / "opamp_differential.txt")
    with pytest.raises(SimulationError):
        simulate_opamp(folder, simulate=False)


def test_opamp_runs_on_different_frequencies_fail(tmp_path):
    folder = opamp_folder(tmp_path)
    common = folder / "opamp_common.txt"
    common.write_text(common.read_text().replace(" 1.0000000000e+03", " 2.0000000000e+03"))
    with pytest.raises(SimulationError):
        simulate_opamp(folder, simulate=False)


def test_opamp_missing_a_run_fails(tmp_path):
    folder = opamp_folder(tmp_path)
    (folder / "opamp_common.txt").unlink()
    with pytest.raises(SimulationError):
        simulate_opamp(folder, simulate=False)


def test_channel_cmrr_read_from_the_log(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "model_channel", folder)
    run = simulate_channel(folder, simulate=False)
    assert run.gain_db == pytest.approx(33.858)
    assert run.cmrr_db == pytest.approx(73.1951)
    assert run.response[1] == pytest.approx(50 / (1 + 1j / 30), rel=1e-6)


def test_channel_log_without_a_finite_cmrr_fails(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "model_channel", folder)
    shutil.copy(CASES / "model_channel_cmrr_nan.log", folder / "channel.log")
    with pytest.raises(SimulationError):
        simulate_channel(folder, simulate=False)
    (folder / "channel.log").write_text("channel_gain_db = 33.858\n")
    with pytest.raises(SimulationError):
        simulate_channel(folder, simulate=False)


def test_check_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert check.main() == 1


# Rest point
SWEEP = np.linspace(-0.6, 0.6, 1201)
THERMAL = 0.03
SATURATION = 8e-15


def exponential(saturation=SATURATION, thermal=THERMAL):
    # I = I0 (exp(V / U) - 1), with the slope I0 / U at 0 V
    return Conductance(SWEEP, saturation * (np.exp(SWEEP / thermal) - 1), saturation / thermal)


def constant(leakage, scatter=0.0, seed=1):
    """An open switch that leaks a fixed current into the node, with rounding of a given rms."""
    rounding = scatter * np.random.default_rng(seed).standard_normal(SWEEP.size)
    return Conductance(SWEEP, -leakage + rounding, 0.0)


@pytest.mark.parametrize("leakage", [40e-15, 80e-15])
def test_rest_point_of_an_exponential_against_a_constant_leak(leakage):
    rest = rest_point(exponential(), constant(leakage))
    assert rest.resolved
    assert rest.voltage == pytest.approx(THERMAL * math.log(1 + leakage / SATURATION), abs=1e-6)
    assert rest.conductance == pytest.approx((leakage + SATURATION) / THERMAL, rel=1e-3)
    assert rest.leakage == pytest.approx(leakage, rel=1e-9)


def test_rest_point_sees_through_the_rounding_of_the_sweeps():
    # 40 fA with 2 aA rms of rounding on the switch, as ngspice leaves it at ff
    rest = rest_point(exponential(), constant(40e-15, scatter=2e-18))
    assert rest.resolved
    assert rest.voltage == pytest.approx(THERMAL * math.log(1 + 40e-15 / SATURATION), abs=2e-5)
    assert rest.conductance == pytest.approx((40e-15 + SATURATION) / THERMAL, rel=1e-2)
    assert rest.floor == pytest.approx(2e-18, rel=0.5)


def test_no_leak_gives_no_lift():
    rest = rest_point(exponential(), constant(0.0))
    assert rest.voltage == pytest.approx(0.0, abs=1e-7)
    assert rest.conductance == pytest.approx(SATURATION / THERMAL, rel=1e-3)
    # nothing to tell from zero, so the channel keeps the leak at 0 V
    assert not rest.resolved
    model = channel(leak_minus=exponential(), rest_minus=rest)
    assert model.highpass_hz() == pytest.approx(SATURATION / THERMAL / (2 * math.pi * CF), rel=1e-9)


def test_leak_out_of_the_node_pulls_it_below():
    # the exponential saturates at -I0, so a leak out of the node below I0 finds a rest point
    rest = rest_point(exponential(), constant(-4e-15))
    assert rest.resolved
    assert rest.voltage == pytest.approx(THERMAL * math.log(1 - 4e-15 / SATURATION), abs=1e-6)
    assert rest.voltage < 0
    assert rest.conductance == pytest.approx((SATURATION - 4e-15) / THERMAL, rel=1e-3)
    assert rest.leakage == pytest.approx(-4e-15, rel=1e-9)


def test_leak_out_of_the_node_beyond_saturation_has_no_rest_point():
    with pytest.raises(ValueError):
        rest_point(exponential(), constant(-2 * SATURATION))


def test_leak_within_the_rounding_is_not_resolved():
    # 0.8 aA under 1.5 aA rms, as at ss: no lift is given
    rest = rest_point(exponential(1e-19), constant(0.8e-18, scatter=1.5e-18))
    assert not rest.resolved
    assert "scatter" in rest.reason
    assert math.isnan(rest.voltage)


def test_transient_fallback_in_a_sweep_is_not_resolved():
    resistor = exponential()
    resistor.converged = False
    rest = rest_point(resistor, constant(40e-15))
    assert not rest.resolved
    assert "transient" in rest.reason
    switch = constant(40e-15)
    switch.converged = False
    assert not rest_point(exponential(), switch).resolved


def test_sweep_too_coarse_for_the_local_fits_fails():
    coarse = np.linspace(-0.6, 0.6, 13)
    resistor = Conductance(coarse, SATURATION * (np.exp(coarse / THERMAL) - 1), 0.0)
    with pytest.raises(ValueError):
        rest_point(resistor, Conductance(coarse, np.full(13, -40e-15), 0.0))


def test_highpass_takes_the_conductance_at_rest():
    lifted = RestPoint(0.07, 40e-15, 1e-12, 1e-18)
    model = channel(leak_minus=leak(2.5e-13), rest_minus=lifted)
    assert model.highpass_hz() == pytest.approx(1e-12 / (2 * math.pi * CF), rel=1e-9)
    unresolved = RestPoint(float("nan"), 1e-19, float("nan"), 1e-18, "below the rounding")
    model = channel(leak_minus=leak(2.5e-13), rest_minus=unresolved)
    assert model.highpass_hz() == pytest.approx(2.5e-13 / (2 * math.pi * CF), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_leak_noise_at_rest_adds_shot_noise_of_either_sign(sign):
    plus = RestPoint(0.07, sign * 40e-15, 1e-12, 1e-18)
    minus = RestPoint(0.07, sign * 20e-15, 3e-12, 1e-18)
    model = channel(opamp=opamp(noise=0.0), leak_plus=leak(1e-13), leak_minus=leak(1e-13),
                    rest_plus=plus, rest_minus=minus)
    power = 4 * BOLTZMANN * 300.0 * 4e-12 + 4 * ELECTRON * 60e-15
    assert model.noise_density(2.0) == pytest.approx(math.sqrt(power) / (2 * math.pi * 2.0 * CIN), rel=1e-6)


def test_unresolved_rest_adds_no_shot_noise():
    unresolved = RestPoint(float("nan"), 40e-15, float("nan"), 1e-14, "below the rounding")
    model = channel(opamp=opamp(noise=0.0), leak_plus=leak(1e-13), leak_minus=leak(3e-13),
                    rest_plus=unresolved, rest_minus=unresolved)
    power = 4 * BOLTZMANN * 300.0 * 4e-13
    assert model.noise_density(2.0) == pytest.approx(math.sqrt(power) / (2 * math.pi * 2.0 * CIN), rel=1e-6)


# Output offset
def at_rest(voltage):
    return RestPoint(voltage, 40e-15, 1e-12, 1e-18)


@pytest.mark.parametrize("plus, minus", [(0.170, 0.150), (0.150, 0.170), (0.080, 0.080)])
def test_output_offset_is_the_difference_of_the_rest_points_less_vos(plus, minus):
    model = channel(opamp=opamp(offset=1.5e-3), rest_plus=at_rest(plus), rest_minus=at_rest(minus))
    assert model.output_offset() == pytest.approx(plus - minus - 1.5e-3, abs=1e-12)


def test_output_offset_signs():
    # XP higher lifts OUT, XN higher lowers it, and a positive Vos lowers it
    model = channel(opamp=opamp(offset=2e-3), rest_plus=at_rest(0.100), rest_minus=at_rest(0.090))
    offset = model.output_offset()
    assert offset == pytest.approx(8e-3, abs=1e-12)
    for swapped in (0.090 - 0.100 - 2e-3, 0.100 - 0.090 + 2e-3, 0.090 - 0.100 + 2e-3):
        assert offset != pytest.approx(swapped, abs=1e-6)


def test_output_offset_of_the_opamp_alone_at_equal_rest_points():
    model = channel(opamp=opamp(offset=-3e-3), rest_plus=at_rest(0.17), rest_minus=at_rest(0.17))
    assert model.output_offset() == pytest.approx(3e-3, abs=1e-12)


def test_output_offset_without_both_rest_points_is_not_given():
    unresolved = RestPoint(float("nan"), 1e-19, float("nan"), 1e-18, "below the rounding")
    assert channel().output_offset() is None
    assert channel(rest_plus=at_rest(0.17)).output_offset() is None
    assert channel(rest_plus=at_rest(0.17), rest_minus=unresolved).output_offset() is None
    assert channel(rest_plus=unresolved, rest_minus=at_rest(0.17)).output_offset() is None


# Rest point against tenfold lower abstol and gmin
def test_rest_point_that_holds_is_kept():
    rest = held_rest_point(exponential(), constant(40e-15), exponential(), constant(40e-15, scatter=1e-18))
    assert rest.resolved
    assert rest.voltage == pytest.approx(THERMAL * math.log(1 + 40e-15 / SATURATION), abs=1e-5)


def test_rest_point_that_moves_with_the_tolerances_is_not_resolved():
    # a check sweep that reads the pseudo-resistor five times low, as an unsolved inner node does
    rest = held_rest_point(exponential(), constant(40e-15), exponential(SATURATION / 5), constant(40e-15))
    assert not rest.resolved
    assert "tenfold" in rest.reason
    assert math.isnan(rest.voltage)
    assert channel(rest_plus=rest, rest_minus=rest).output_offset() is None


def test_small_move_within_the_hold_is_kept():
    shift = 0.5 * REST_HOLD / THERMAL
    rest = held_rest_point(exponential(), constant(40e-15), exponential(SATURATION * math.exp(-shift)),
                           constant(40e-15))
    assert rest.resolved


def test_check_sweep_that_does_not_resolve_leaves_the_point_unresolved():
    rest = held_rest_point(exponential(), constant(40e-15), exponential(), constant(0.8e-18, scatter=1.5e-18))
    assert not rest.resolved
    assert "ten times lower" in rest.reason


# Reading the leaks
def leaks_folder(tmp_path):
    # the ff_85C_1v98 runs, the rest and check sweeps cut to +/-0.2 V
    folder = tmp_path / "leaks"
    shutil.copytree(CASES / "model_leaks", folder)
    return folder


LEAK_NAMES = ("resistor_plus", "resistor_minus", "switch_plus", "switch_minus")
# The model bench's lifts at ff_85C_1v98 from these runs; the steady bench reads 80.5 mV
FF_LIFT_PLUS = FF_LIFT_MINUS = 0.0789


def test_rest_points_read_from_the_ff_runs(tmp_path):
    sweeps = simulate_leaks(leaks_folder(tmp_path), simulate=False)
    assert set(sweeps) == set(LEAK_NAMES)
    rests = rest_points(sweeps)
    assert all(rest.resolved for rest in rests.values())
    assert rests["plus"].voltage == pytest.approx(FF_LIFT_PLUS, abs=0.5e-3)
    assert rests["minus"].voltage == pytest.approx(FF_LIFT_MINUS, abs=0.5e-3)
    # the slope at rest is several times the one at 0 V, which the ac run gives
    assert rests["plus"].conductance > 2 * sweeps["resistor_plus"].kit.zero_bias


def test_each_side_reads_its_own_pseudoresistor(tmp_path):
    folder = leaks_folder(tmp_path)
    path = folder / "resistor_minus_rest_iv.txt"
    lines = path.read_text().splitlines()
    voltage = [line.split()[0] for line in lines[1:]]
    current = [float(line.split()[1]) for line in lines[1:]]
    path.write_text(lines[0] + "\n" + "".join(f"{v} {2 * i:.10e}\n" for v, i in zip(voltage, current)))
    sweeps = simulate_leaks(folder, simulate=False)
    assert sweeps["resistor_minus"].rest.at(0.1) == pytest.approx(2 * sweeps["resistor_plus"].rest.at(0.1),
                                                                  rel=0.05)
    assert sweeps["resistor_plus"].check.at(0.1) == pytest.approx(sweeps["resistor_plus"].rest.at(0.1),
                                                                  rel=0.05)


def test_each_node_rests_on_its_own_pseudoresistor_and_switch():
    # PR- twice as stiff as PR+, and S- leaking half as much as S+, lower XN twice over
    def resistor(saturation):
        return LeakSweeps(exponential(saturation), exponential(saturation), exponential(saturation))

    def switch(leakage):
        return LeakSweeps(constant(leakage), constant(leakage), constant(leakage))

    rests = rest_points({"resistor_plus": resistor(SATURATION), "switch_plus": switch(40e-15),
                         "resistor_minus": resistor(2 * SATURATION), "switch_minus": switch(20e-15)})
    assert rests["plus"].voltage == pytest.approx(THERMAL * math.log(1 + 40e-15 / SATURATION), abs=1e-6)
    assert rests["minus"].voltage == pytest.approx(THERMAL * math.log(1 + 20e-15 / (2 * SATURATION)), abs=1e-6)
    model = channel(opamp=opamp(offset=1e-3), rest_plus=rests["plus"], rest_minus=rests["minus"])
    assert model.output_offset() == pytest.approx(
        THERMAL * math.log((1 + 40e-15 / SATURATION) / (1 + 20e-15 / (2 * SATURATION))) - 1e-3, abs=1e-6)


@pytest.mark.parametrize("name", [f"{leak}_{kind}iv.txt" for leak in LEAK_NAMES
                                  for kind in ("", "rest_", "check_")])
def test_missing_sweep_fails(tmp_path, name):
    folder = leaks_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SimulationError):
        simulate_leaks(folder, simulate=False)


@pytest.mark.parametrize("name", ["resistor_minus_rest_iv.txt", "switch_plus_check_iv.txt"])
def test_garbled_sweep_fails(tmp_path, name):
    folder = leaks_folder(tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    lines[50] = lines[50].split()[0] + " 3.8e-14fA"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        simulate_leaks(folder, simulate=False)


def test_truncated_sweep_fails(tmp_path):
    folder = leaks_folder(tmp_path)
    path = folder / "switch_minus_rest_iv.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n" + lines[-1].split()[0] + "\n")
    with pytest.raises(SimulationError):
        simulate_leaks(folder, simulate=False)


def test_sweep_out_of_order_fails(tmp_path):
    folder = leaks_folder(tmp_path)
    path = folder / "switch_plus_rest_iv.txt"
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        simulate_leaks(folder, simulate=False)


def test_log_without_the_minus_side_fails(tmp_path):
    folder = leaks_folder(tmp_path)
    log = folder / "pseudoresistor.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("resistor_minus_")) + "\n")
    with pytest.raises(SimulationError):
        simulate_leaks(folder, simulate=False)


def test_fallback_in_the_log_leaves_the_rest_point_unresolved(tmp_path):
    folder = leaks_folder(tmp_path)
    log = folder / "pseudoresistor.log"
    log.write_text(log.read_text() + "Note: Transient op started\nNote: Transient op finished successfully\n")
    sweeps = simulate_leaks(folder, simulate=False)
    resistor, switch = sweeps["resistor_minus"], sweeps["switch_minus"]
    assert not resistor.rest.converged and not resistor.check.converged
    assert not held_rest_point(resistor.rest, switch.rest, resistor.check, switch.check).resolved
