"""Leeson phase-noise estimate with Rael's noise factor"""

import math

BOLTZMANN = 1.380649e-23


def rael_factor(gamma, tail_current, rp, amplitude, gdo_tail):
    """Noise factor of a current-limited pair: the pair's switching term and the tail's term."""
    if min(tail_current, rp, amplitude) <= 0 or gamma <= 0 or gdo_tail < 0:
        raise ValueError("the noise factor needs positive current, Rp, amplitude and gamma")
    return 1 + 2 * gamma * tail_current * rp / (math.pi * amplitude) + gamma * 4 / 9 * gdo_tail * rp


def signal_power(amplitude, rp):
    """Power of a sine of peak amplitude across the tank's parallel resistance."""
    return amplitude ** 2 / (2 * rp)


def phase_noise_dbc(offset, temperature, factor, amplitude, rp, q, f0):
    """Single-sideband phase noise in dBc/Hz at an offset from f0."""
    if min(offset, temperature, factor, amplitude, rp, q, f0) <= 0:
        raise ValueError("every input of the estimate must be positive")
    density = 2 * BOLTZMANN * temperature * factor / signal_power(amplitude, rp)
    return 10 * math.log10(density * (f0 / (2 * q * offset)) ** 2)
