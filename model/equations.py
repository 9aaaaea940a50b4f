# ------------------------------------------------------------------------------
# equations.py    gain, noise figure and intercept of the receiver
# ------------------------------------------------------------------------------

import math

import numpy as np

from model.errors import ModelError

BOLTZMANN = 1.380649e-23
T0        = 290.0
RS        = 50.0


def db20(ratio):
    return 20 * math.log10(ratio)


def db10(ratio):
    return 10 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Switching function
# ------------------------------------------------------------------------------

def fourier(samples, harmonic):
    """Coefficient c_n of s(t) = c_0 + sum |c_n| cos(n w t + phase), from K phases of one period."""
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or len(samples) < 4 * max(harmonic, 1):
        raise ModelError(f"{len(samples)} phases cannot resolve LO harmonic {harmonic}")
    phases = np.exp(-2j * math.pi * harmonic * np.arange(len(samples)) / len(samples))
    mean = complex(np.mean(samples * phases))
    return mean if harmonic == 0 else 2 * mean


def switching_efficiency(c1):
    """eta: the fundamental of the switching function over that of an ideal square wave."""
    return abs(c1) / (4 / math.pi)


# ------------------------------------------------------------------------------
# Injected tone
# ------------------------------------------------------------------------------

def running_integral(time, wave, at):
    """Integral of the piecewise-linear wave from its first point to each time in at, exactly."""
    steps = np.diff(time)
    slopes = np.divide(np.diff(wave), steps, out=np.zeros_like(steps), where=steps > 0)
    area = np.concatenate(([0.0], np.cumsum(steps * (wave[1:] + wave[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    elapsed = at - time[index]
    return area[index] + wave[index] * elapsed + slopes[index] * elapsed ** 2 / 2


def tone(time, wave, frequency, start, stop, smoothing):
    """Complex amplitude A of wave = Re(A exp(j w t)) at frequency over [start, stop].

    The window must hold whole periods of the tone. The wave is first averaged
    over one period of smoothing (the LO's), which nulls the LO and its
    harmonics, and the average's own loss at the tone is taken out again.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2 or not np.isfinite(wave).all():
        raise ModelError("the waveform is garbled")
    if (np.diff(time) < 0).any():
        raise ModelError("the waveform's time runs backwards")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ModelError(f"the window holds {periods:.4g} periods of {frequency:.4g} Hz, not a whole number")
    if start - smoothing / 2 < time[0] or stop + smoothing / 2 > time[-1]:
        raise ModelError(f"the waveform from {time[0]:.4g} to {time[-1]:.4g} s does not cover the window")

    grid = np.linspace(start, stop, int(math.ceil(8 * (stop - start) / smoothing)) + 1)
    mean = (running_integral(time, wave, grid + smoothing / 2)
            - running_integral(time, wave, grid - smoothing / 2)) / smoothing
    weight = np.exp(-2j * math.pi * frequency * grid)
    amplitude = 2 * np.trapezoid(mean * weight, grid) / (stop - start)
    return complex(amplitude / np.sinc(frequency * smoothing))


def tone_transfer(time, output, source, frequency, start, stop, smoothing):
    """Output over source at frequency, both read by tone over the same window."""
    drive = tone(time, source, frequency, start, stop, smoothing)
    if abs(drive) == 0:
        raise ModelError("the injected source is silent")
    return tone(time, output, frequency, start, stop, smoothing) / drive


# ------------------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------------------

def conversion_gain(a_lna, gm3, eta, z_if):
    """|A_lna| |Gm3| (2/pi) eta |Z_if|, with Z_if the single-ended IF load."""
    return abs(a_lna) * abs(gm3) * (2 / math.pi) * eta * abs(z_if)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def source_noise(transfer_squared, rs=RS):
    """Output noise of the antenna source at 290 K, whatever the corner's temperature."""
    return 4 * BOLTZMANN * T0 * rs * transfer_squared


def folded(density, c):
    """Output noise density at the IF of a drain-current noise density given in every band.

    density maps 0 to the IF band and (n, -1) or (n, +1) to the sidebands of the
    n-th LO harmonic; c maps n to the switching function's coefficient. A
    sideband passes |c_n / 2|^2, the IF band itself |c_0|^2.
    """
    total = abs(c[0]) ** 2 * density[0]
    for key, value in density.items():
        if key != 0:
            total += abs(c[key[0]] / 2) ** 2 * value
    return total


def noise_factor(source_signal, source_total, added):
    """SSB noise factor: all output noise over the source's own in the signal band.

    source_total holds the source's noise in every band (signal, image and the
    LO harmonics' sidebands); added maps each other source to its output noise.
    """
    if source_signal <= 0:
        raise ModelError("the source's noise in the signal band is not positive")
    return (source_total + sum(added.values())) / source_signal


def shares(source_signal, source_total, added):
    """Each source's part of the noise factor, the antenna's image bands among them."""
    parts = {"antenna_other_bands": (source_total - source_signal) / source_signal}
    parts.update({name: value / source_signal for name, value in added.items()})
    return parts


def frozen_noise(densities, flicker, white):
    """White and low-frequency parts of one source's IF density over the frozen phases.

    Noise that is white over the LO harmonics' bands folds from all of them, so
    its phases average in power. Low-frequency noise lands at the IF only
    through the mean of its transfer over the period, whose sign holds at every
    phase, so its root densities average instead.
    """
    densities, flicker = np.asarray(densities, dtype=float), np.asarray(flicker, dtype=float)
    if white:
        return float(np.mean(densities - flicker)), float(np.mean(np.sqrt(flicker)) ** 2)
    return 0.0, float(np.mean(np.sqrt(densities)) ** 2)


def frozen_transfer(transfers):
    """Transfer of a low-frequency voltage over the frozen phases, averaged as its root density is."""
    transfers = np.asarray(transfers)
    if transfers.size == 0 or not np.isfinite(transfers).all():
        raise ModelError("the frozen phases hold no transfer")
    return float(np.mean(np.abs(transfers)))


def injected_noise(parts, at_gate, ratio):
    """IF density of each source from its white and low-frequency parts.

    The low-frequency part of a source at a switch gate is scaled by the
    square of ratio, the injected transfer over the frozen one. at_gate tells
    such a source by its name.
    """
    return {name: white + low * (ratio ** 2 if at_gate(name) else 1.0) for name, (white, low) in parts.items()}


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def surface(gate, body, current, order=5):
    """Coefficients of i(x, y) = sum g[i, j] x^i y^j about the middle of a gate and body sweep.

    x is the gate-source and y the body-source voltage, each from its bias.
    """
    gate, body, current = (np.asarray(values, dtype=float) for values in (gate, body, current))
    if len(current) < 4 * order * order or not len(gate) == len(body) == len(current):
        raise ModelError("the device sweep is too short to fit")
    x = gate - 0.5 * (gate.min() + gate.max())
    y = body - 0.5 * (body.min() + body.max())
    powers = [(i, j) for i in range(order + 1) for j in range(order + 1 - i)]
    matrix = np.column_stack([x ** i * y ** j for i, j in powers])
    solution, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    return {power: float(value) for power, value in zip(powers, solution)}


# A two-tone signal as {(m, n): c}, the phasor of exp(j (m w1 + n w2) t) with
# its conjugate at (-m, -n); the loop impedances hold for each mix's band.

def band(mix):
    m, n = mix
    if m + n == 0:
        return "beat" if m else "dc"
    return {1: "fund", 2: "second", 3: "third"}[abs(m + n)]


def product(first, second, orders):
    out = {}
    for (m1, n1), a in first.items():
        for (m2, n2), b in second.items():
            mix = (m1 + m2, n1 + n2)
            if abs(mix[0]) + abs(mix[1]) in orders:
                out[mix] = out.get(mix, 0) + a * b
    return out


def added(*signals):
    out = {}
    for scale, signal in signals:
        for mix, value in signal.items():
            out[mix] = out.get(mix, 0) + scale * value
    return out


def two_tone(gate, body, g, loop_gate, loop_body, amplitude):
    """Drain currents of one device under two equal tones, by the nonlinear current method.

    gate, body: gate-source and body-source voltage per unit tone at RF, with
    the device working in its circuit. loop_gate, loop_body: the same voltages
    per unit current across the channel, negated, in each band. g: the
    surface's coefficients. Returns the fundamental, the IM3 at 2 w1 - w2 and
    the beat at w1 - w2, as amplitudes of the drain current.
    """
    def first(value):
        half = value * amplitude / 2
        return {(1, 0): half, (0, 1): half, (-1, 0): half.conjugate(), (0, -1): half.conjugate()}

    def feedback(current, loop):
        return {mix: -loop[band(mix)] * value for mix, value in current.items()}

    x1, y1 = first(gate), first(body)
    second = added((g[2, 0], product(x1, x1, {2})), (g[1, 1], product(x1, y1, {2})), (g[0, 2], product(y1, y1, {2})))
    second = {mix: value for mix, value in second.items() if band(mix) != "dc"}
    x2, y2 = feedback(second, loop_gate), feedback(second, loop_body)

    third = added((g[3, 0], product(product(x1, x1, {2}), x1, {3})),
                  (g[2, 1], product(product(x1, x1, {2}), y1, {3})),
                  (g[1, 2], product(product(y1, y1, {2}), x1, {3})),
                  (g[0, 3], product(product(y1, y1, {2}), y1, {3})),
                  (2 * g[2, 0], product(x1, x2, {3})),
                  (g[1, 1], added((1, product(x1, y2, {3})), (1, product(x2, y1, {3})))),
                  (2 * g[0, 2], product(y1, y2, {3})))

    def returned(label):
        return 1 - g[1, 0] * loop_gate[label] - g[0, 1] * loop_body[label]

    fundamental = 2 * abs(g[1, 0] * x1[1, 0] + g[0, 1] * y1[1, 0])
    intermodulation = 2 * abs(third.get((2, -1), 0) * returned("fund"))
    beat = 2 * abs(second.get((1, -1), 0) * returned("beat"))
    return fundamental, intermodulation, beat


def intercept_amplitude(amplitude, fundamental, intermodulation):
    """Tone amplitude at which the IM3 line would meet the fundamental, on the 3:1 slope."""
    if intermodulation <= 0:
        raise ModelError("the third-order product vanished")
    return amplitude * math.sqrt(fundamental / intermodulation)


def cascade_iip3(amplitudes, gains):
    """Input intercept of stages in series, each at its own input; gains[k] from the input to stage k."""
    if len(amplitudes) != len(gains):
        raise ModelError("one gain a stage")
    return 1 / math.sqrt(sum(abs(gain) ** 2 / amplitude ** 2 for amplitude, gain in zip(amplitudes, gains)))


def apparent_iip3(amplitude, intercept, im2_ratio):
    """Intercept read from the 1 MHz line when an IM2 leak adds to the IM3 product.

    With im3_ratio = (A / A_ip3)^2, the line over the fundamental is
    im3_ratio + im2_ratio, taken in phase, and the slope of the line against the
    tone in dB is (3 im3 + 2 im2) / (im3 + im2).
    """
    im3_ratio = (amplitude / intercept) ** 2
    ratio = im3_ratio + im2_ratio
    slope = (3 * im3_ratio + 2 * im2_ratio) / ratio
    return amplitude / math.sqrt(ratio), slope


def available_dbm(emf_amplitude, rs=RS):
    return db10(emf_amplitude ** 2 / (8 * rs) / 1e-3)


def emf_of_dbm(dbm, rs=RS):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (dbm / 10))


def complex_of(values, name):
    try:
        value = complex(values[f"real({name})"], values[f"imag({name})"])
    except KeyError:
        raise ModelError(f"no complex value {name} in the simulation output") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"the simulation output's value of {name} is not a number")
    return value
