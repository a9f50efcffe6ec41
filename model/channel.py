"""ZAPCAP channel error and noise model."""

from dataclasses import dataclass
from functools import cached_property

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
MIDBAND_HZ = 100.0

# Rest point: local fits within this much of it, the leakage it needs over their scatter, and
# how far it may move when abstol and gmin fall tenfold
REST_WINDOW = 0.01
REST_MARGIN = 10.0
REST_HOLD = 0.5e-3

# Terminal order of the array's capacitance matrix
TERMINALS = ("INP", "INN", "XP", "XN", "VREF", "OUT")


@dataclass
class OpAmp:
    """Open-loop op-amp, as its block simulation measures it."""

    frequency: np.ndarray
    gain: np.ndarray
    common_gain: np.ndarray
    # Y / (j 2 pi f) of the two inputs on the same frequencies, rows and columns INP and INN
    input_capacitance: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    # XP - XN at which OUT balances (Vos), so a follower rests at VREF - Vos
    input_offset: float
    # Static transfer about the operating point: differential input against OUT's move
    transfer_input: np.ndarray
    transfer_output: np.ndarray

    def open_loop(self, frequency):
        return _log_interpolate(self.frequency, self.gain, frequency)

    def common_mode(self, frequency):
        return _log_interpolate(self.frequency, self.common_gain, frequency)

    def input_admittance(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        position = np.log(frequency)
        known = np.log(self.frequency)
        matrix = np.empty((frequency.size, 2, 2), dtype=complex)
        for row in range(2):
            for column in range(2):
                values = self.input_capacitance[:, row, column]
                matrix[:, row, column] = (np.interp(position, known, values.real)
                                          + 1j * np.interp(position, known, values.imag))
        return 2j * np.pi * frequency[:, None, None] * matrix

    def pin_capacitance(self, frequency=MIDBAND_HZ):
        """Each input's capacitance with both inputs moving together, INP then INN."""
        admittance = self.input_admittance(frequency)[0]
        return admittance.sum(axis=1).imag / (2 * np.pi * frequency)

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
        if np.shape(self.input_capacitance) != (np.size(self.frequency), 2, 2):
            raise ValueError("the op-amp's input admittance needs a 2 x 2 matrix at each frequency")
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
    the capacitance that comes with it. Converged is false when ngspice fell back on a
    transient op for any point of the sweep."""

    voltage: np.ndarray
    current: np.ndarray
    zero_bias: float
    capacitance: float = 0.0
    converged: bool = True

    def at(self, voltage):
        return np.interp(voltage, self.voltage, self.current)

    def local_fit(self, centre, degree):
        """Polynomial in (V - centre) through the sweep's points within REST_WINDOW of centre,
        and the rms scatter of those points about it."""
        near = np.abs(self.voltage - centre) <= REST_WINDOW * (1 + 1e-9)
        if np.count_nonzero(near) < degree + 3:
            raise ValueError(f"the sweep has too few points within {1e3 * REST_WINDOW:g} mV "
                             f"of {1e3 * centre:.1f} mV")
        offset = self.voltage[near] - centre
        coefficients = np.polyfit(offset, self.current[near], degree)
        scatter = float(np.sqrt(np.mean((self.current[near] - np.polyval(coefficients, offset)) ** 2)))
        return coefficients, scatter

    def __add__(self, other):
        voltage = np.union1d(self.voltage, other.voltage)
        return Conductance(voltage, self.at(voltage) + other.at(voltage),
                           self.zero_bias + other.zero_bias, self.capacitance + other.capacitance,
                           self.converged and other.converged)


@dataclass
class RestPoint:
    """Where XP or XN settles once its switch is open: the voltage across the leak (node less
    far end) at which the pseudo-resistor returns the switch's own leakage, and the whole
    leak's conductance there. Reason says why the sweeps do not resolve it, if they do not."""

    voltage: float
    leakage: float
    conductance: float
    floor: float
    reason: str = ""

    @property
    def resolved(self):
        return not self.reason


def held_rest_point(resistor, switch, resistor_check, switch_check):
    """The rest point from the sweeps at gmin 1e-19, resolved only where the sweeps with
    abstol and gmin ten times lower resolve it as well and put it within REST_HOLD of it."""
    rest = rest_point(resistor, switch)
    if not rest.resolved:
        return rest
    check = rest_point(resistor_check, switch_check)
    nan = float("nan")
    if not check.resolved:
        return RestPoint(nan, rest.leakage, nan, rest.floor,
                         f"with abstol and gmin ten times lower, {check.reason}")
    move = abs(check.voltage - rest.voltage)
    if move > REST_HOLD:
        return RestPoint(nan, rest.leakage, nan, rest.floor,
                         f"it moves {1e3 * move:.2f} mV when abstol and gmin fall tenfold")
    return rest


def rest_point(resistor, switch):
    """The rest point of a node from the I-V sweeps of its pseudo-resistor and open switch.

    Both currents flow from the node into the device, so the switch's leakage into the node
    is minus its current. The switch's sweep is taken as a straight line, and the resistor's as
    a quintic, within REST_WINDOW of the point, so that the solver's rounding (a few attoamps on
    the switch) neither splits the crossing nor sets the slope. The point is resolved when
    the leakage there is REST_MARGIN times the scatter of both sweeps about those fits.
    """
    nan = float("nan")

    # Leakage at 0 V
    if not switch.converged:
        return RestPoint(nan, nan, nan, np.inf, "ngspice fell back on a transient op in the switch's sweep")
    line, scatter = switch.local_fit(0.0, 1)
    if abs(line[-1]) < REST_MARGIN * scatter:
        return RestPoint(nan, -line[-1], nan, scatter,
                         f"the switch's leakage, {-1e15 * line[-1]:.2g} fA at 0 V, is within "
                         f"{REST_MARGIN:g} times the sweep's scatter of {1e15 * scatter:.2g} fA")
    if not resistor.converged:
        return RestPoint(nan, -line[-1], nan, np.inf,
                         "ngspice fell back on a transient op in the pseudo-resistor's sweep")

    # Crossing on the resistor's grid, with the switch's line refitted about each estimate
    centre = 0.0
    for _ in range(10):
        line, _ = switch.local_fit(centre, 1)
        total = resistor.current + np.polyval(line, resistor.voltage - centre)
        rising = np.flatnonzero((total[:-1] < 0) & (total[1:] >= 0))
        falling = np.flatnonzero((total[:-1] > 0) & (total[1:] <= 0))
        if rising.size != 1 or falling.size != 0:
            raise ValueError(f"the leak's current rises through zero {rising.size} times and falls "
                             f"through it {falling.size} times over the sweep, so it has no single "
                             "rest point")
        k = rising[0]
        low, high = resistor.voltage[k], resistor.voltage[k + 1]
        estimate = low - total[k] * (high - low) / (total[k + 1] - total[k])
        settled = abs(estimate - centre) < 0.01 * REST_WINDOW
        centre = estimate
        if settled:
            break
    else:
        raise ValueError("the rest point does not settle")

    # Newton's method on the local fits, then the slope there
    line, switch_scatter = switch.local_fit(centre, 1)
    curve, resistor_scatter = resistor.local_fit(centre, 5)
    total = np.polyadd(curve, line)
    slope = np.polyder(total)
    offset = 0.0
    for _ in range(20):
        offset -= np.polyval(total, offset) / np.polyval(slope, offset)
    if not abs(offset) < REST_WINDOW:
        raise ValueError(f"the local fits put the rest point outside {1e3 * REST_WINDOW:g} mV "
                         f"of the crossing at {1e3 * centre:.1f} mV")
    leakage = -float(np.polyval(line, offset))
    floor = float(np.hypot(switch_scatter, resistor_scatter))
    rest = RestPoint(centre + offset, leakage, float(np.polyval(slope, offset)), floor)
    if abs(leakage) < REST_MARGIN * floor:
        rest.reason = (f"the leakage at rest, {1e15 * leakage:.2g} fA, is within {REST_MARGIN:g} "
                       f"times the sweeps' scatter of {1e15 * floor:.2g} fA")
    return rest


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
    # Where the leaks settle once the switches open; without them the leaks are taken at 0 V
    rest_plus: RestPoint | None = None
    rest_minus: RestPoint | None = None

    # Leaks at rest
    @property
    def conductance_plus(self):
        return _conductance_at_rest(self.leak_plus, self.rest_plus)

    @property
    def conductance_minus(self):
        return _conductance_at_rest(self.leak_minus, self.rest_minus)

    @property
    def leakage(self):
        """The switches' leakage into XP and XN at rest, in magnitude, where resolved."""
        return sum(abs(rest.leakage) for rest in (self.rest_plus, self.rest_minus)
                   if rest is not None and rest.resolved)

    # Capacitances
    @cached_property
    def network(self):
        """The array's matrix with each leak's own capacitance across Cf+ and Cf-."""
        matrix = self.array.capacitance.copy()
        for node, far_end, leak in (("XP", "VREF", self.leak_plus), ("XN", "OUT", self.leak_minus)):
            i, j = TERMINALS.index(node), TERMINALS.index(far_end)
            matrix[i, i] += leak.capacitance
            matrix[j, j] += leak.capacitance
            matrix[i, j] -= leak.capacitance
            matrix[j, i] -= leak.capacitance
        return CapacitorArray(matrix)

    @cached_property
    def capacitance(self):
        """The network with each op-amp input as a capacitor to ground, for the lumped figures
        and the time-domain run."""
        matrix = self.network.capacitance.copy()
        for node, pin in zip(("XP", "XN"), self.opamp.pin_capacitance()):
            matrix[TERMINALS.index(node), TERMINALS.index(node)] += pin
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

    # Response
    def output(self, frequency, input_plus=0.0, input_minus=0.0, noise=0.0):
        """OUT from the node equations of XP, XN and the op-amp, for drives on INP and INN and
        a source in series with the op-amp's + input."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        c = self.network.between
        gain = self.opamp.open_loop(frequency)
        common = self.opamp.common_mode(frequency)
        pins = self.opamp.input_admittance(frequency)
        g_plus = self.conductance_plus
        g_minus = self.conductance_minus
        matrix = np.zeros((frequency.size, 3, 3), dtype=complex)
        drive = np.zeros((frequency.size, 3), dtype=complex)

        # XP: its own capacitance and leak to VREF, coupled to XN, OUT and both inputs
        matrix[:, 0, 0] = s * self.network.total("XP") + g_plus + pins[:, 0, 0]
        matrix[:, 0, 1] = -s * c("XP", "XN") + pins[:, 0, 1]
        matrix[:, 0, 2] = -s * c("XP", "OUT")
        drive[:, 0] = s * (c("XP", "INP") * input_plus + c("XP", "INN") * input_minus)

        # XN: the same, with the leak to OUT
        matrix[:, 1, 0] = -s * c("XN", "XP") + pins[:, 1, 0]
        matrix[:, 1, 1] = s * self.network.total("XN") + g_minus + pins[:, 1, 1]
        matrix[:, 1, 2] = -s * c("XN", "OUT") - g_minus
        drive[:, 1] = s * (c("XN", "INP") * input_plus + c("XN", "INN") * input_minus)

        # op-amp: OUT = A (P - N) + Acm (P + N) / 2 at its pins, with P = XP + noise
        matrix[:, 2, 0] = -(gain + common / 2)
        matrix[:, 2, 1] = gain - common / 2
        matrix[:, 2, 2] = 1.0
        drive[:, 2] = (gain + common / 2) * noise

        # The source sits in series with the + input, where the op-amp bench refers its noise,
        # so the inputs' admittance sees it too. Inside the op-amp it would drive the Miller
        # part of that admittance, which the op-amp's own noise does not.
        drive[:, 0] -= pins[:, 0, 0] * noise
        drive[:, 1] -= pins[:, 1, 0] * noise
        return np.linalg.solve(matrix, drive[:, :, None])[:, 2, 0]

    def response(self, frequency, input_plus=0.5, input_minus=-0.5):
        return self.output(frequency, input_plus, input_minus)

    def gain(self, frequency):
        return self.response(frequency)

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.gain(frequency)))

    def common_mode_gain(self, frequency):
        return self.response(frequency, 1.0, 1.0)

    def cmrr_db(self, frequency=50.0):
        return float(20 * np.log10(np.abs(self.gain(frequency) / self.common_mode_gain(frequency)))[0])

    def noise_gain(self, frequency):
        """The op-amp's input noise referred to the channel's input."""
        return np.abs(self.output(frequency, noise=1.0) / self.gain(frequency))

    @property
    def noise_factor(self):
        return float(self.noise_gain(MIDBAND_HZ)[0])

    # Corners
    def highpass_hz(self):
        # The leak across Cf- sets the corner. The XP side's lies C(XP)/Cf+ times lower.
        return self.conductance_minus / (2 * np.pi * self.feedback_capacitance)

    def lowpass_hz(self):
        """Where the gain falls 3 dB below its value at 100 Hz, as the ac bench reads it."""
        level = abs(self.gain(MIDBAND_HZ)[0]) / np.sqrt(2)
        frequency = np.geomspace(MIDBAND_HZ, self.opamp.frequency[-1], 401)
        below = np.flatnonzero(np.abs(self.gain(frequency)) < level)
        if below.size == 0:
            raise ValueError("the gain stays within 3 dB of midband over the op-amp's measured range")

        # bisection in log frequency between the last point above and the first below
        low, high = np.log(frequency[below[0] - 1]), np.log(frequency[below[0]])
        for _ in range(50):
            middle = (low + high) / 2
            if abs(self.gain(np.exp(middle))[0]) < level:
                high = middle
            else:
                low = middle
        return float(np.exp((low + high) / 2))

    # Offset
    def output_offset(self):
        """OUT - VREF at rest, or None where either rest point is not resolved.

        The op-amp holds XN at XP - Vos, and every DC path on XN lands on OUT, so
        OUT - VREF = (XP - VREF) - (XN - OUT) - Vos.
        """
        rests = (self.rest_plus, self.rest_minus)
        if any(rest is None or not rest.resolved for rest in rests):
            return None
        return self.rest_plus.voltage - self.rest_minus.voltage - self.opamp.input_offset

    # Noise, input-referred
    def noise_density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        four_kt = 4 * BOLTZMANN * self.temperature
        opamp = self.opamp.input_noise(frequency) * np.reshape(self.noise_gain(frequency),
                                                               np.shape(frequency))
        # A current into XP or XN reaches the input as i / (2 pi f Cin). Besides the leaks'
        # 4kTG at rest, each node carries shot noise 2qI of the switch's leakage and as much
        # again from the pseudo-resistor that returns it, as in the noise bench's estimate.
        leak_current = (four_kt * (self.conductance_plus + self.conductance_minus)
                        + 4 * ELECTRON * self.leakage)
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


def _conductance_at_rest(leak, rest):
    # An unresolved rest point leaves the 0 V figure, which below 85 C is mostly gmin's and so
    # larger than the devices' own. Its 4kTG then outweighs the shot noise of any leakage
    # that the sweeps cannot resolve.
    if rest is not None and rest.resolved:
        return rest.conductance
    return leak.zero_bias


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
