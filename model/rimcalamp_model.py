"""Error and noise model of rimcalamp, from the parameters of its blocks."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
# the cal bench refers out to the input by the nominal gain
NOMINAL_GAIN = 4.0
BITS = 10
FULL_CODE = 2 ** BITS - 1
# the controller takes a majority of three strobes on the last two bits
VOTED_BITS = (1, 0)
VOTES = 3


class ModelError(Exception):
    pass


@dataclass
class Loop:
    """The current-feedback loop from its blocks' small-signal responses.

    frequency   the responses' frequencies (Hz)
    rf, rg      feedback resistors (Ohm)
    alpha       input diamond's gain, Y to X, open circuit
    rx          input diamond's output resistance at X (Ohm)
    mirror      Z mirrors' current gain k, Z current over X current
    beta        output diamond's gain, Z to out, with its load
    zt          Z node's impedance Zt, with X in its feedback network (Ohm)
    source      Y against the source: the 1 kOhm source and the series
                switch into Y's input admittance

    Each response is an array over frequency or one number for all.
    """
    frequency: np.ndarray
    rf: float
    rg: float
    alpha: np.ndarray
    rx: np.ndarray
    mirror: np.ndarray
    beta: np.ndarray
    zt: np.ndarray
    source: np.ndarray = 1.0

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        if self.frequency.ndim != 1 or len(self.frequency) < 2 or not np.all(np.diff(self.frequency) > 0):
            raise ModelError("the frequencies must rise")
        if not self.frequency[0] > 0:
            raise ModelError("the frequencies must be positive")
        for name in ("rf", "rg"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} is {value}, not a positive number")
        for name in ("alpha", "rx", "mirror", "beta", "zt", "source"):
            value = np.broadcast_to(np.asarray(getattr(self, name), dtype=complex), self.frequency.shape)
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} is not finite")
            if not value[0].real > 0:
                raise ModelError(f"{name} is {value[0].real:g} at low frequency, not positive")
            setattr(self, name, value)

    @property
    def noise_gain(self):
        """G = 1 + Rf/Rg."""
        return 1 + self.rf / self.rg

    @property
    def feedback_resistance(self):
        """(Rf + G rx) / k: out per unit of Z current.

        Franco, Design with Operational Amplifiers and Analog Integrated
        Circuits, the section on current-feedback amplifiers: the loop gain
        is Zt / (Rf + G rx). A Z current is balanced by an X current 1/k
        times as large, so Rf + G rx counts divided by k.
        """
        return (self.rf + self.noise_gain * self.rx) / self.mirror

    def loop_gain(self):
        """T = beta Zt k / (Rf + G rx)."""
        return self.beta * self.zt / self.feedback_resistance

    def closed_loop(self):
        """A = source alpha G / (1 + 1/T), from the source to out.

        Gray, Hurst, Lewis and Meyer, Analysis and Design of Analog
        Integrated Circuits, the chapter on feedback: the ideal gain divided
        by one plus the inverse loop gain.
        """
        return self.source * self.alpha * self.noise_gain / (1 + 1 / self.loop_gain())

    def bandwidth(self):
        """-3 dB frequency against the low-frequency gain, read on the response, peaking included."""
        magnitude = np.abs(self.closed_loop())
        return log_crossing(self.frequency, magnitude, magnitude[0] / math.sqrt(2))

    def at(self, values, target):
        """A response at one frequency, interpolated in log frequency."""
        values = np.broadcast_to(values, self.frequency.shape)
        return read_at(self.frequency, values, target)

    def low_frequency(self):
        """G and (Rf + G rx)/k at the first frequency, for DC and offsets."""
        return self.noise_gain, float(self.feedback_resistance[0].real)


def single_pole_loop(frequency, rf, rg, rx, alpha, mirror, beta, output_pole, rz, cz):
    """A loop with Zt = Rz / (1 + s Rz Cz) and an output diamond of one pole, beta / (1 + s/wo)."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    return Loop(frequency, rf, rg, alpha, rx, mirror, beta / (1 + 1j * frequency / output_pole),
                rz / (1 + s * rz * cz))


def log_crossing(frequency, values, level):
    """First frequency where values fall through level, interpolated in log frequency."""
    for k in range(1, len(values)):
        if values[k - 1] >= level > values[k]:
            share = (values[k - 1] - level) / (values[k - 1] - values[k])
            lower, upper = math.log10(frequency[k - 1]), math.log10(frequency[k])
            return 10 ** (lower + share * (upper - lower))
    raise ModelError(f"no crossing of {level:g}")


def read_at(frequency, values, target):
    """values at target, interpolated in log frequency (complex values part by part)."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz outside the sweep")
    position = math.log10(target)
    scale = np.log10(frequency)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(position, scale, values.real), np.interp(position, scale, values.imag))
    return float(np.interp(position, scale, values))


def capacitance(frequency, admittance):
    """C(f) = Im(Y) / (2 pi f)."""
    return np.imag(admittance) / (2 * math.pi * np.asarray(frequency))


def pole_from_phase(frequency, response, low_frequency_value):
    """Pole of a one-pole response from its phase lag at frequency: fo = f / tan(-phase)."""
    lag = -np.angle(response / low_frequency_value)
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"a phase lag of {math.degrees(lag):.1f} deg is not that of one pole")
    return frequency / math.tan(lag)


# Offsets


def untrimmed_offset(gain, feedback_resistance, diamond_offset, z_current):
    """Out's offset against vref with the trim at zero (V).

    Vout = G Vd + (Rf + G rx)/k Iz, with Vd the input diamond's offset at
    an open X (its systematic offset and mismatch) and Iz the current the
    core and the DAC drive into a held Z (the mirrors' imbalance).
    """
    return gain * diamond_offset + feedback_resistance * z_current


@dataclass
class TrimDac:
    """Currents that the DAC drives into Z, by sign (0 sources, 1 sinks).

    zero[sign]        code zero, calibration mode
    bits[sign][k]     bit k alone, less code zero
    half[sign]        the half-LSB source, on in use
    """
    zero: tuple
    bits: tuple
    half: tuple

    def current(self, code, sign, in_use=False):
        if not 0 <= code <= FULL_CODE or sign not in (0, 1):
            raise ModelError(f"code {code} sign {sign} outside the DAC")
        total = self.zero[sign] + sum(self.bits[sign][k] for k in range(BITS) if code >> k & 1)
        return total + (self.half[sign] if in_use else 0.0)

    def lsb(self, sign):
        """End-point LSB, full scale over 1023 codes (A)."""
        return abs(sum(self.bits[sign])) / FULL_CODE

    def dnl(self, sign):
        """Step of each code to the next, less one LSB, in LSB: DNL(c) for c = 0 to 1022.

        Johns and Martin, Analog Integrated Circuit Design, the chapter on
        data converter fundamentals: DNL is a step's departure from 1 LSB.
        """
        codes = np.arange(FULL_CODE + 1)
        levels = np.array([self.current(int(c), sign) for c in codes])
        return np.abs(np.diff(levels)) / self.lsb(sign) - 1


def worst_dnl(dac):
    """The largest DNL magnitude of either sign, in LSB."""
    return max(float(np.max(np.abs(dac.dnl(sign)))) for sign in (0, 1))


def calibrate(out_at, comparator_offset=0.0, decision_noise=None, voted_bits=VOTED_BITS, votes=VOTES):
    """The controller's search on a model of out (V against vref).

    out_at(code, sign, in_use) gives out. The sign is the decision at code
    zero, then each magnitude bit from the MSB stays while the decision
    still equals the sign (rtl/rimcalamp_cal.sv); the bits in voted_bits
    take the majority of that many strobes. A strobe is out above the
    comparator's offset, plus one draw of its noise when given.
    Returns (sign, code, out in use).
    """
    def strobe(out):
        extra = decision_noise() if decision_noise else 0.0
        return 1 if out + extra > comparator_offset else 0

    def decide(out, count):
        return 1 if sum(strobe(out) for _ in range(count)) * 2 > count else 0

    sign = decide(out_at(0, 0, False), 1)
    code = 0
    for k in reversed(range(BITS)):
        trial = code | 1 << k
        if decide(out_at(trial, sign, False), votes if k in voted_bits else 1) == sign:
            code = trial
    return sign, code, out_at(code, sign, True)


def trimmed_out(feedback_resistance, out_untrimmed, dac):
    """out(code, sign, in use) = out untrimmed + (Rf + G rx)/k (I_dac - I_dac at reset)."""
    reset_current = dac.current(0, 0)

    def out_at(code, sign, in_use):
        return out_untrimmed + feedback_resistance * (dac.current(code, sign, in_use) - reset_current)
    return out_at


def trimmed_bound(lsb_out, dnl_worst, comparator_offset, comparator_noise):
    """Worst out after trim (V): half a step of the worst DNL, the comparator's offset and 3 sigma of its noise."""
    return (1 + dnl_worst) * lsb_out / 2 + abs(comparator_offset) + 3 * comparator_noise


# Noise


def resistor_noise(resistance, temperature):
    """4 k T R (V^2/Hz).

    Gray, Hurst, Lewis and Meyer, Analysis and Design of Analog Integrated
    Circuits, the chapter on noise, thermal noise of a resistor.
    """
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance


def output_noise(rf, rg, core_output_noise, switch_resistance, temperature):
    """Out's noise density at a frequency where the loop gain is high (V/rtHz).

    core_output_noise: the core, the bias block and the DAC, already
    referred to out as G en + (Rf + G rx)/k in (correlated through the bias).
    Feedback resistors: Rf's noise reaches out once and Rg's by Rf/Rg,
    4kT Rf (1 + Rf/Rg) = 4kT Rf G. Series switch: in series with Y, times G.
    Franco, Design with Operational Amplifiers and Analog Integrated
    Circuits, the chapter on noise, the current-feedback amplifier's noise.
    """
    gain = 1 + rf / rg
    feedback = resistor_noise(rf, temperature) * gain
    switch = resistor_noise(switch_resistance, temperature) * gain ** 2
    return noise_sum([core_output_noise, math.sqrt(feedback), math.sqrt(switch)])


def input_noise(loop, output_density, frequency):
    """Input-referred noise density: out's divided by the closed loop's gain there."""
    return output_density / abs(loop.at(loop.closed_loop(), frequency))


def noise_sum(densities):
    """Root of the sum of squares of uncorrelated densities."""
    values = list(densities)
    if not values:
        raise ModelError("no noise densities")
    for value in values:
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"noise density {value} is not a number at or above zero")
    return math.sqrt(sum(value ** 2 for value in values))


# Distortion


def polynomial(x, y, degree=5):
    """Coefficients a0, a1, ... of y(x), least squares."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) <= degree + 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("too few or undefined points for the fit")
    return np.polynomial.polynomial.polyfit(x - np.mean(x), y, degree)


def second_and_third(coefficients, amplitude):
    """Amplitudes at 2f and 3f of y = a1 x + a2 x^2 + a3 x^3 for x = A cos wt:
    a2 A^2 / 2 and a3 A^3 / 4, to first order.

    Gray, Hurst, Lewis and Meyer, Analysis and Design of Analog Integrated
    Circuits, the section on the effect of negative feedback on distortion.
    """
    return coefficients[2] * amplitude ** 2 / 2, coefficients[3] * amplitude ** 3 / 4


def harmonic_parts(sweep, rf, rg, rx, loop_gain_2f, loop_gain_3f, swing, degree=5):
    """Out's 2f and 3f amplitudes (V) at a swing (Vpp), from a DC sweep of the trimmed loop.

    sweep holds vin, out, vref, x, y and z. With i_x = (x - vref)/Rg +
    (x - out)/Rf, out = G (D(y) - vref) - (Rf + G rx) i_x holds at every
    point, so the static nonlinearity splits into
      diamond   D(y) = x + rx i_x, the input diamond's open-circuit transfer,
                outside the loop: G times its harmonics at the input's swing
      Z current i_x(out), what the mirrors and the Z node need for out:
                (Rf + G rx) times its harmonics, a current error that the
                loop refers to out alike at DC and at 2f and 3f
      output    out(z), the output diamond's transfer: its harmonics divided
                by 1 + T at their own frequency.
    Returns {part: (second, third)} with complex amplitudes, and their sum.
    """
    vin, out, vref, x, y, z = (np.asarray(sweep[name], dtype=float) for name in ("vin", "out", "vref", "x", "y", "z"))
    gain = 1 + rf / rg
    x_current = (x - vref) / rg + (x - out) / rf
    amplitude = swing / 2
    closed = polynomial(vin, out, degree)
    input_amplitude = amplitude / closed[1]
    diamond = polynomial(y, x + rx * x_current, degree)
    current = polynomial(out, x_current, degree)
    output = polynomial(z, out, degree)
    parts = {
        "diamond": tuple(gain * value for value in second_and_third(diamond, input_amplitude)),
        "z_current": tuple(-(rf + gain * rx) * value for value in second_and_third(current, amplitude)),
    }
    second, third = second_and_third(output, amplitude / output[1])
    parts["output"] = (second / (1 + loop_gain_2f), third / (1 + loop_gain_3f))
    parts["total"] = (sum(part[0] for part in parts.values()), sum(part[1] for part in parts.values()))
    return parts


def thd_dbc(second, third, amplitude):
    """THD of the second and third harmonics against the fundamental's amplitude."""
    return 20 * math.log10(max(math.hypot(abs(second), abs(third)) / amplitude, 1e-30))
