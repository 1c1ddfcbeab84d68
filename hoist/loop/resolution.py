"""Resolution and input-referred noise"""

import math

from hoist.loop.schemes import coefficient

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SPAN = 1.2


def _cycles(n):
    n = coefficient("N", n)
    if n < 1 or n != int(n):
        raise ValueError(f"N must be a whole count of cycles, not {n:g}")
    return int(n)


def first_order_bits(n):
    """Equation (3)"""
    return math.log2(_cycles(n))


def second_order_bits(n, bits):
    """Equation (5)"""
    n = _cycles(n)
    return math.log2(n * (n + 1) / 2) + coefficient("bq", bits)


def third_order_bits(n, bits):
    """Equation (6)"""
    n = _cycles(n)
    return math.log2(n * (n + 1) * (n + 2) / 6) + coefficient("bq", bits)


def weights(n, order):
    """Weight of the input of each cycle in the result of a cascade of accumulators"""
    n = _cycles(n)
    if order not in (1, 2, 3):
        raise ValueError(f"no weighting for order {order}")
    return [math.comb(k + order - 2, order - 1) for k in range(1, n + 1)]


def noise_gain(n, order=2):
    """Ratio of the input-referred rms to the rms of one independent sample each cycle"""
    w = weights(n, order)
    return math.sqrt(sum(x * x for x in w)) / sum(w)


def ktc_uv(capacitance, celsius):
    """rms of two kT/C samples on one capacitor, input and DAC, in uV"""
    capacitance = coefficient("capacitance", capacitance)
    kelvin = coefficient("temperature", celsius) + ZERO_CELSIUS
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError("capacitance and absolute temperature must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance) * 1e6


def input_noise_uv(n, capacitance, celsius, band_uv=0.0, sampled_uv=0.0, order=2):
    """Converter input noise from kT/C, the sampled OTA noise and the OTA's in-band noise

    kT/C and the OTA noise held on Cs are new each cycle and are weighted like the input.
    The in-band figure is already integrated over the conversion band and adds as it is.
    """
    gain = noise_gain(n, order)
    ktc = ktc_uv(capacitance, celsius) * gain
    sampled = coefficient("sampled noise", sampled_uv) * gain
    band = coefficient("band noise", band_uv)
    return math.sqrt(ktc ** 2 + sampled ** 2 + band ** 2)


def noise_bits(noise_uv, span=SPAN):
    """Bits whose quantization noise, LSB / sqrt(12), equals the given rms"""
    noise_uv = coefficient("noise", noise_uv)
    if noise_uv <= 0:
        raise ValueError("noise must be positive")
    return math.log2(span / (noise_uv * 1e-6 * math.sqrt(12)))


def combined_bits(quantization_bits, noise_uv, span=SPAN):
    """Bits of a converter limited by both its quantization and the given noise"""
    step = span / 2 ** coefficient("bits", quantization_bits)
    quantization_uv = step / math.sqrt(12) * 1e6
    return noise_bits(math.hypot(quantization_uv, coefficient("noise", noise_uv)), span)
