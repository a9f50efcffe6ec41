"""ZAPCAP channel error and noise model."""

from dataclasses import dataclass
from functools import cached_property

import numpy as np

BOLTZMANN = 1.380649e-23

# Terminal order of the array's capacitance matrix
TERMINALS = ("INP", "INN", "XP", "XN", "VREF", "OUT")


@dataclass
class OpAmp:
    """Open-loop op-amp, as its block simulation measures it."""

    frequency: np.ndarray
    gain: np.ndarray
    common_gain: np.ndarray
    input_capacitance: float
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    offset: float
    # Static transfer about the operating point: differential input against OUT's move
    transfer_input: np.ndarray
    transfer_output: np.ndarray

    def open_loop(self, frequency):
        return _log_interpolate(self.frequency, self.gain, frequency)

    def common_mode(self, frequency):
        return _log_interpolate(self.frequency, self.common_gain, frequency)

    def input_noise(self, frequency):
        with np.errstate(divide="ignore"):
            level = np.log(self.noise_density)
        return np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency), level))

    def gain_bandwidth(self):
        # Taken at 1 kHz, well inside the -20 dB/decade stretch
        return float(abs(self.open_loop(1e3))[0]) * 1e3

    def output_move(self, error):
        return np.interp(error, self.transfer_input, self.transfer_output)

    def output_slope(self, error):
        return np.interp(error, self.transfer_input, self.transfer_slope)

    def __post_init__(self):
        self.transfer_slope = np.gradient(self.transfer_output, self.transfer_input)


@dataclass
class CapacitorArray:
    """Maxwell capacitance matrix of the array, in TERMINALS order."""

    capacitance: np.ndarray

    def between(self, first, second):
        return -self.capacitance[TERMINALS.index(first), TERMINALS.index(second)]

    def total(self, terminal):
        return self.capacitance[TERMINALS.index(terminal), TERMINALS.index(terminal)]

    @property
    def input_plus(self):
        return self.between("INP", "XP")

    @property
    def input_minus(self):
        return self.between("INN", "XN")

    @property
    def feedback_plus(self):
        return self.between("XP", "VREF")

    @property
    def feedback_minus(self):
        return self.between("XN", "OUT")


@dataclass
class Conductance:
    """A two-terminal leak measured as current against voltage, with its zero-bias slope and
    the capacitance that comes with it."""

    voltage: np.ndarray
    current: np.ndarray
    zero_bias: float
    capacitance: float = 0.0

    def at(self, voltage):
        return np.interp(voltage, self.voltage, self.current)

    def __add__(self, other):
        voltage = np.union1d(self.voltage, other.voltage)
        return Conductance(voltage, self.at(voltage) + other.at(voltage),
                           self.zero_bias + other.zero_bias, self.capacitance + other.capacitance)


@dataclass
class Channel:
    opamp: OpAmp
    array: CapacitorArray
    # Everything from XP to VREF, and from XN to OUT: pseudo-resistor and open switch
    leak_plus: Conductance
    leak_minus: Conductance
    temperature: float = 300.15
    lead_resistance: float = 10e3
    lead_capacitance: float = 10e-9

    # Capacitances
    @cached_property
    def capacitance(self):
        """The array's matrix with the op-amp's input on XP and XN and each leak's own
        capacitance across Cf+ and Cf-."""
        matrix = self.array.capacitance.copy()
        for node, far_end, leak in (("XP", "VREF", self.leak_plus), ("XN", "OUT", self.leak_minus)):
            i, j = TERMINALS.index(node), TERMINALS.index(far_end)
            matrix[i, i] += leak.capacitance + self.opamp.input_capacitance
            matrix[j, j] += leak.capacitance
            matrix[i, j] -= leak.capacitance
            matrix[j, i] -= leak.capacitance
        return CapacitorArray(matrix)

    @property
    def input_capacitance(self):
        return self.array.input_minus

    @property
    def feedback_capacitance(self):
        return self.capacitance.between("XN", "OUT")

    @property
    def parasitic_capacitance(self):
        # everything else on XN, the op-amp's input included
        return self.capacitance.total("XN") - self.input_capacitance - self.feedback_capacitance

    @property
    def feedback_factor(self):
        cin, cf, cp = self.input_capacitance, self.feedback_capacitance, self.parasitic_capacitance
        return cf / (cin + cf + cp)

    @property
    def noise_factor(self):
        cin, cf, cp = self.input_capacitance, self.feedback_capacitance, self.parasitic_capacitance
        return (cin + cf + cp) / cin

    # Response
    def response(self, frequency, input_plus=0.5, input_minus=-0.5):
        """OUT for the given input drives, from the node equations of XP, XN and the op-amp."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        c = self.capacitance.between
        gain = self.opamp.open_loop(frequency)
        common = self.opamp.common_mode(frequency)
        g_plus = self.leak_plus.zero_bias
        g_minus = self.leak_minus.zero_bias
        out = np.empty(frequency.shape, dtype=complex)
        for k in range(frequency.size):
            # XP: its own capacitance and leak to VREF, coupled to XN, OUT and both inputs
            # XN: the same, with the leak to OUT
            # op-amp: OUT = A (XP - XN) + Acm (XP + XN) / 2
            y_xp = s[k] * self.capacitance.total("XP") + g_plus
            y_xn = s[k] * self.capacitance.total("XN") + g_minus
            matrix = np.array([
                [y_xp, -s[k] * c("XP", "XN"), -s[k] * c("XP", "OUT")],
                [-s[k] * c("XN", "XP"), y_xn, -s[k] * c("XN", "OUT") - g_minus],
                [-(gain[k] + common[k] / 2), gain[k] - common[k] / 2, 1.0],
            ])
            drive = np.array([
                s[k] * (c("XP", "INP") * input_plus + c("XP", "INN") * input_minus),
                s[k] * (c("XN", "INP") * input_plus + c("XN", "INN") * input_minus),
                0.0,
            ])
            out[k] = np.linalg.solve(matrix, drive)[2]
        return out

    def gain(self, frequency):
        return self.response(frequency)

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.gain(frequency)))

    def common_mode_gain(self, frequency):
        return self.response(frequency, 1.0, 1.0)

    def cmrr_db(self, frequency=50.0):
        return float(20 * np.log10(np.abs(self.gain(frequency) / self.common_mode_gain(frequency)))[0])

    # Corners
    def highpass_hz(self):
        # The leak across Cf- sets the corner. The XP side's lies C(XP)/Cf+ times lower.
        return self.leak_minus.zero_bias / (2 * np.pi * self.feedback_capacitance)

    def lowpass_hz(self):
        return self.opamp.gain_bandwidth() * self.feedback_factor

    # Offset
    def output_offset(self):
        # Every DC path on XN lands on OUT, so the op-amp's offset reaches OUT with gain 1.
        return self.opamp.offset

    # Noise, input-referred
    def noise_density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        four_kt = 4 * BOLTZMANN * self.temperature
        opamp = self.opamp.input_noise(frequency) * self.noise_factor
        # A current into XP or XN reaches the input as i / (2 pi f Cin).
        leak_current = four_kt * (self.leak_plus.zero_bias + self.leak_minus.zero_bias)
        leak = np.sqrt(leak_current) / (2 * np.pi * frequency * self.input_capacitance)
        lead_impedance = self.lead_resistance / (1 + 2j * np.pi * frequency
                                                 * self.lead_resistance * self.lead_capacitance)
        leads = np.sqrt(2 * four_kt * lead_impedance.real)
        return np.sqrt(opamp ** 2 + leak ** 2 + leads ** 2)

    def input_noise(self, low=0.5, high=500.0, points=400):
        frequency = np.geomspace(low, high, points)
        density = self.noise_density(frequency)
        power = density ** 2
        return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))

    # Distortion
    def output_waveform(self, amplitude_pp, frequency, periods=20, steps=1000):
        """OUT's move over the last period for a differential sine of the given size.

        The op-amp is taken as its static transfer, so the frequency must lie well below its
        dominant pole, and the leaks follow their measured current against voltage.
        """
        c = self.capacitance.between
        c_xp = self.capacitance.total("XP")
        c_xn = self.capacitance.total("XN")
        c_xp_xn, c_xp_out, c_xn_out = c("XP", "XN"), c("XP", "OUT"), c("XN", "OUT")
        drive_xp = c("XP", "INP") - c("XP", "INN")
        drive_xn = c("XN", "INP") - c("XN", "INN")
        omega = 2 * np.pi * frequency
        half = amplitude_pp / 4
        step = 1 / (frequency * steps)

        def slopes(time, xp, xn):
            error = xp - xn
            out = float(self.opamp.output_move(error))
            m = float(self.opamp.output_slope(error))
            drive = half * omega * np.cos(omega * time)
            # XP and XN charge balance, with d(OUT) = m (d(XP) - d(XN)), by Cramer's rule
            a, b = c_xp - c_xp_out * m, -c_xp_xn + c_xp_out * m
            d, e = -c_xp_xn - c_xn_out * m, c_xn + c_xn_out * m
            f = drive_xp * drive - float(self.leak_plus.at(xp))
            g = drive_xn * drive - float(self.leak_minus.at(xn - out))
            determinant = a * e - b * d
            return (f * e - b * g) / determinant, (a * g - f * d) / determinant

        xp = xn = 0.0
        outputs = np.empty(steps)
        for n in range(periods * steps):
            time = n * step
            p1, n1 = slopes(time, xp, xn)
            p2, n2 = slopes(time + step / 2, xp + step / 2 * p1, xn + step / 2 * n1)
            p3, n3 = slopes(time + step / 2, xp + step / 2 * p2, xn + step / 2 * n2)
            p4, n4 = slopes(time + step, xp + step * p3, xn + step * n3)
            xp += step / 6 * (p1 + 2 * p2 + 2 * p3 + p4)
            xn += step / 6 * (n1 + 2 * n2 + 2 * n3 + n4)
            if n >= (periods - 1) * steps:
                outputs[n - (periods - 1) * steps] = self.opamp.output_move(xp - xn)
        return outputs

    def thd_pct(self, amplitude_pp=5e-3, frequency=10.0, periods=20, steps=1000):
        return harmonic_distortion_pct(self.output_waveform(amplitude_pp, frequency, periods, steps))


def harmonic_distortion_pct(period, harmonics=10):
    """THD of one whole period of samples, from the second to the given harmonic."""
    spectrum = np.abs(np.fft.rfft(period - np.mean(period)))
    if spectrum.size <= harmonics or spectrum[1] == 0:
        raise ValueError("too few samples, or no fundamental, for a distortion figure")
    return float(100 * np.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2)) / spectrum[1])


def _log_interpolate(known_frequency, values, frequency):
    # magnitude in log-log, phase unwrapped, both against log frequency
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    with np.errstate(divide="ignore"):
        level = np.log(np.abs(values))
    magnitude = np.exp(np.interp(np.log(frequency), np.log(known_frequency), level))
    phase = np.interp(np.log(frequency), np.log(known_frequency), np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)
