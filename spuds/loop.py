import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Loop:
    a: tuple  # input of each integrator: the sensor, then the state before it
    b: tuple  # DAC into each integrator
    fs: float
    osr: int
    dac: float  # DAC level, differential

    @property
    def order(self):
        return len(self.a)

    @property
    def band(self):
        """Edge of the signal band in radians a sample."""
        return math.pi / self.osr


@dataclass(frozen=True)
class Stage:
    """One integrator with the finite-gain model of the Ocampo dissertation (section 5.6.3, eq. 5.23)
    and the gain error of incomplete linear settling (eq. 5.25)."""
    gain: float = math.inf
    beta: float = 1.0
    settling: float = 0.0

    @property
    def numerator(self):
        """epsilon_n of eq. 5.23, times the settling loss of eq. 5.25."""
        if math.isinf(self.gain):
            return 1.0 - self.settling
        return self.gain * self.beta / (1 + self.gain * self.beta) * (1.0 - self.settling)

    @property
    def pole(self):
        """epsilon_d of eq. 5.23."""
        if math.isinf(self.gain):
            return 1.0
        return self.beta * (1 + self.gain) / (1 + self.gain * self.beta)


def _stages(loop, stages):
    stages = tuple(stages) if stages is not None else (Stage(),) * loop.order
    if len(stages) != loop.order:
        raise ValueError(f"{len(stages)} stages for a loop of order {loop.order}")
    return stages


# LINEAR LOOP

def filter_polynomials(loop):
    """Numerator P and denominator D, in powers of 1/z, of the path from the DAC to the last state, ideal integrators."""
    integrator = np.array([1.0, -1.0])
    order = loop.order
    denominator = np.array([1.0])
    for _ in range(order):
        denominator = np.convolve(denominator, integrator)
    numerator = np.zeros(order + 1)
    # The DAC enters stage k and passes through the integrators k to order.
    for k in range(order):
        passes = order - k
        term = np.zeros(passes + 1)
        term[passes] = loop.b[k] * math.prod(loop.a[k + 1:])
        for _ in range(order - passes):
            term = np.convolve(term, integrator)
        numerator[:len(term)] -= term
    return numerator, denominator


def quantizer_gain(loop):
    """The one-bit quantizer's gain is free, so it is taken where the NTF = D/(D - kP) comes closest to having
    every pole at the origin (D - kP = 1), by least squares on the coefficients. Returns (gain, residual)."""
    numerator, denominator = filter_polynomials(loop)
    target = denominator.copy()
    target[0] -= 1.0
    gain = float(np.dot(target, numerator) / np.dot(numerator, numerator))
    residual = float(np.linalg.norm(target - gain * numerator))
    return gain, residual


def ntf_poles(loop, gain):
    """Poles of the NTF = D/(D - kP) with the quantizer gain k, in z."""
    numerator, denominator = filter_polynomials(loop)
    return np.roots(denominator - gain * numerator)


def impulse(loop, gain, length, stages=None, source="error"):
    """Impulse response of the linearised loop, quantizer y = gain*x + e, from the error e or the input u."""
    if source not in ("error", "input"):
        raise ValueError(f"source must be error or input, not {source!r}")
    stages = _stages(loop, stages)
    states = np.zeros(loop.order)
    out = np.zeros(length)
    for n in range(length):
        kick = 1.0 if n == 0 else 0.0
        y = gain * states[-1] + (kick if source == "error" else 0.0)
        out[n] = y
        feed = np.concatenate(([kick if source == "input" else 0.0], states[:-1]))
        for k, stage in enumerate(stages):
            states[k] = stage.pole * states[k] + stage.numerator * (loop.a[k] * feed[k] - loop.b[k] * y)
    return out


def responses(loop, omega, gain, stages=None):
    """NTF, STF and the transfer from a noise at each integrator's input to the output, on the unit circle."""
    stages = _stages(loop, stages)
    inverse = np.exp(-1j * np.asarray(omega, dtype=float))
    order = loop.order
    # Each state as c_u U + c_y Y + sum c_k N_k
    from_input, from_output = np.ones_like(inverse), np.zeros_like(inverse)
    from_noise = [np.zeros_like(inverse) for _ in range(order)]
    for k, stage in enumerate(stages):
        transfer = stage.numerator * inverse / (1 - stage.pole * inverse)
        noise_in = [np.zeros_like(inverse) for _ in range(order)]
        noise_in[k] = np.ones_like(inverse)
        from_input = transfer * loop.a[k] * from_input
        from_output = transfer * (loop.a[k] * from_output - loop.b[k])
        from_noise = [transfer * loop.a[k] * (previous + extra) for previous, extra in zip(from_noise, noise_in)]
    closed = 1 - gain * from_output
    return {"ntf": 1 / closed, "stf": gain * from_input / closed, "noise": [gain * path / closed for path in from_noise]}


def band_grid(loop, points=4000):
    """Midpoints of equal steps across the signal band, which keep clear of the integrators' pole at DC."""
    return (np.arange(points) + 0.5) * loop.band / points


def inband_power(transfer, omega):
    """Power of white noise of unit variance through a transfer, over a band_grid."""
    return float(np.sum(np.abs(transfer) ** 2) * (omega[1] - omega[0]) / math.pi)


def noise_rise(loop, gain, stages):
    """In-band quantization noise of the loop with the given stages over that of ideal integrators."""
    omega = band_grid(loop)
    ideal = inband_power(responses(loop, omega, gain)["ntf"], omega)
    return inband_power(responses(loop, omega, gain, stages)["ntf"], omega) / ideal


# BEHAVIOURAL RUN

@dataclass(frozen=True)
class Run:
    bitstream: np.ndarray  # +1 or -1 each period
    states: np.ndarray  # differential state of each integrator, each period
    largest: tuple  # largest magnitude of each integrator's state, differential
    sqnr_db: float


def largest(states):
    """Largest magnitude of each row of states."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] == 0:
        raise ValueError("states must be one row of values for each integrator")
    if not np.all(np.isfinite(states)):
        raise ValueError("states hold a value that is not finite")
    return tuple(float(value) for value in np.max(np.abs(states), axis=1))


def tone_bins(periods, osr):
    """Least and greatest FFT bin of a tone whose own five bins lie in the band clear of the three DC bins."""
    return 6, periods // (2 * osr) - 3


def tone_bin(loop, tone, periods):
    """The FFT bin of a coherent tone, which must be odd so that every period sees new phases."""
    exact = tone * periods / loop.fs
    index = round(exact)
    least, greatest = tone_bins(periods, loop.osr)
    if abs(exact - index) > 0.01 or index % 2 == 0 or not least <= index <= greatest:
        step = loop.fs / periods
        raise ValueError(f"a tone of {tone:g} Hz is not an odd bin from {least} to {greatest} of {periods} periods "
                         f"({least * step:.5g} Hz to {greatest * step:.5g} Hz in steps of {step:.5g} Hz)")
    return index


def sqnr(bitstream, signal_bin, osr):
    """In-band signal to quantization noise ratio of a bitstream, Hann window, DC bins left out."""
    samples = np.asarray(bitstream, dtype=float)
    count = len(samples)
    window = np.hanning(count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    edge = count // (2 * osr)
    least, greatest = tone_bins(count, osr)
    if not least <= signal_bin <= greatest:
        raise ValueError(f"bin {signal_bin} leaves no band of {edge} bins around it")
    signal = power[signal_bin - 2:signal_bin + 3].sum()
    noise = power[3:edge + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no in-band noise, so the SQNR is undefined")
    return 10 * math.log10(signal / noise)


def run(loop, amplitude, tone, periods, seed, stages=None):
    """The loop driven by a sine for a number of periods, starting from small random states drawn with the seed."""
    stages = _stages(loop, stages)
    signal_bin = tone_bin(loop, tone, periods)
    frequency = signal_bin / periods
    sensor = amplitude * np.sin(2 * math.pi * frequency * np.arange(periods))
    generator = np.random.default_rng(seed)
    states = list(generator.uniform(-1e-3, 1e-3, loop.order) * loop.dac)

    poles = [stage.pole for stage in stages]
    gains = [stage.numerator for stage in stages]
    a, b, dac = list(loop.a), list(loop.b), loop.dac
    order = loop.order
    history = np.empty((order, periods))
    bits = np.empty(periods)
    for n in range(periods):
        y = 1.0 if states[-1] >= 0 else -1.0
        bits[n] = y
        history[:, n] = states
        feed = [sensor[n]] + states[:-1]
        states = [poles[k] * states[k] + gains[k] * (a[k] * feed[k] - b[k] * y * dac) for k in range(order)]
    return Run(bits, history, largest(history), sqnr(bits, signal_bin, loop.osr))


def textbook_sqnr(amplitude, dac, osr):
    """SQNR of an ideal second-order loop with a quantizer step of twice the DAC level, white error of step^2/12."""
    step = 2 * dac
    noise = step ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)
