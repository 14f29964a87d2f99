"""Tests of the amplitude model's fit and measurements on synthetic data."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_amp  # noqa: E402

FREQUENCY = 2.44e9
CAPACITANCE = 1 / ((2 * math.pi * FREQUENCY) ** 2 * model_amp.COIL_L)


STOP = 60e-9


def write_sine(path, amplitude_of, current_of, stop=STOP):
    """Write a wrdata-style file of a sine drive with a known in-phase and reactive current."""
    time = np.arange(0, stop, 2e-12)
    phase = 2 * math.pi * FREQUENCY * time
    amplitude = amplitude_of(time)
    voltage = amplitude * np.sin(phase)
    current = current_of(amplitude) * np.sin(phase) - CAPACITANCE * 2 * math.pi * FREQUENCY * amplitude * np.cos(phase)
    np.savetxt(path, np.column_stack([time, current, time, voltage]))


def test_read_sine_gives_amplitude_current_and_capacitance(tmp_path):
    path = tmp_path / "sine.txt"
    write_sine(path, lambda time: np.full_like(time, 0.5), lambda amplitude: 2e-3 * amplitude / 0.5)
    rows = model_amp.read_sine(path, FREQUENCY, STOP)
    assert rows[:, 0] == pytest.approx(0.5, rel=1e-3)
    assert rows[:, 1] == pytest.approx(2e-3, rel=1e-3)
    assert rows[:, 2] == pytest.approx(CAPACITANCE, rel=1e-3)


def test_truncated_sine_fails(tmp_path):
    path = tmp_path / "sine.txt"
    write_sine(path, lambda time: 0.5 + 0 * time, lambda amplitude: 1e-3 + 0 * amplitude, stop=40e-9)
    with pytest.raises(model_amp.BenchError):
        model_amp.read_sine(path, FREQUENCY, STOP)


def test_garbled_sine_fails(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("0 1 0 0\nnot a number\n")
    with pytest.raises(ValueError):
        model_amp.read_sine(path, FREQUENCY, STOP)


def test_balance_meets_the_coil_loss():
    # Delivered current 2 G A (1 - A), so the surplus over G A vanishes at A = 0.5
    conductance = model_amp.coil_conductance(FREQUENCY)
    amplitude = np.linspace(0.01, 1.0, 200)
    rows = np.column_stack([amplitude, 2 * conductance * amplitude * (1 - amplitude), np.full_like(amplitude, CAPACITANCE)])
    assert model_amp.balance(rows) == pytest.approx(0.5, abs=2e-3)


def test_balance_below_threshold_is_zero():
    conductance = model_amp.coil_conductance(FREQUENCY)
    amplitude = np.linspace(0.01, 1.0, 50)
    rows = np.column_stack([amplitude, 0.5 * conductance * amplitude, np.full_like(amplitude, CAPACITANCE)])
    assert model_amp.balance(rows) == 0.0


def test_balance_fails_without_a_limit():
    conductance = model_amp.coil_conductance(FREQUENCY)
    amplitude = np.linspace(0.01, 1.0, 50)
    rows = np.column_stack([amplitude, 3 * conductance * amplitude, np.full_like(amplitude, CAPACITANCE)])
    with pytest.raises(model_amp.BenchError):
        model_amp.balance(rows)


def test_describing_tends_to_the_current_limit():
    # Loop gain 100, no clip: (4/pi) I rp within 2%
    amplitude = model_amp.describing(2e-3, 300.0, 100 / 300.0 / 2 ** 0.5, 0.5, 1.0, 1e3, 2.0)
    assert amplitude == pytest.approx(4 / math.pi * 2e-3 * 300.0, rel=0.02)


def test_describing_scales_with_current_gain():
    low = model_amp.describing(2e-3, 300.0, 0.3, 0.5, 1.0, 1e3, 2.0)
    high = model_amp.describing(2e-3, 300.0, 0.3, 0.5, 1.5, 1e3, 2.0)
    assert high / low == pytest.approx(1.5, rel=0.05)


def test_describing_is_zero_below_unity_gain():
    assert model_amp.describing(1e-3, 300.0, 3e-3, 0.5, 1.0, 1.0, 2.0) == 0.0


def test_describing_clips_at_the_voltage_limit():
    amplitude = model_amp.describing(20e-3, 300.0, 0.5, 0.5, 1.0, 1.0, 4.0)
    assert amplitude == pytest.approx(1.0, rel=0.01)


def test_dac_current_compresses():
    # 32 units of 0.13 mA against i_half 80 mA: 4.16 / (1 + sqrt(0.052))
    assert model_amp.dac_current(0, 0.13e-3, 80e-3) == 0.0
    assert model_amp.dac_current(32, 0.13e-3, 80e-3) == pytest.approx(4.16e-3 / (1 + 0.052 ** 0.5), rel=1e-12)


@pytest.mark.parametrize("i_unit, i_half", [(0.137e-3, 87e-3), (0.107e-3, 73e-3), (0.3e-3, 20e-3)])
def test_fit_dac_recovers_the_law(i_unit, i_half):
    currents = model_amp.dac_current(np.arange(1, 33), i_unit, i_half)
    fitted = model_amp.fit_dac(currents)
    assert fitted == pytest.approx((i_unit, i_half), rel=1e-6)


def test_fit_dac_weighs_the_low_codes():
    # Relative noise of 0.5% on every code, fixed seed: code 0 stays within 1%
    i_unit, i_half = 0.137e-3, 87e-3
    ideal = model_amp.dac_current(np.arange(1, 33), i_unit, i_half)
    noisy = ideal * (1 + 0.005 * np.random.default_rng(7).standard_normal(32))
    fitted = model_amp.dac_current(np.arange(1, 33), *model_amp.fit_dac(noisy))
    assert fitted[0] == pytest.approx(ideal[0], rel=0.01)
    assert np.max(np.abs(fitted / ideal - 1)) < 0.01


def test_fit_dac_fails_without_compression():
    count = np.arange(1, 33)
    with pytest.raises(model_amp.BenchError):
        model_amp.fit_dac(0.13e-3 * count * (1 + 0.01 * count))


def test_fit_dac_fails_on_a_missing_code():
    currents = model_amp.dac_current(np.arange(1, 32), 0.13e-3, 80e-3)
    with pytest.raises(model_amp.BenchError):
        model_amp.fit_dac(currents)


def test_staircase_levels_settle_each_step():
    plan = [(2, 0.0, 40e-9), (1, 40e-9, 80e-9), (0, 80e-9, 120e-9)]
    levels = {2: 0.9, 1: 0.5, 0: 0.0}
    time = np.arange(0, 120e-9, 2e-12)
    envelope = np.zeros_like(time)
    previous = 0.0
    for code, start, stop in plan:
        inside = (time >= start) & (time < stop)
        envelope[inside] = levels[code] + (previous - levels[code]) * np.exp(-(time[inside] - start) / 3e-9)
        previous = levels[code]
    difference = envelope * np.sin(2 * math.pi * FREQUENCY * time)
    settled, frequency = model_amp.staircase_levels(time, difference, plan)
    assert settled[2] == pytest.approx(0.9, rel=0.01)
    assert settled[1] == pytest.approx(0.5, rel=0.01)
    assert settled[0] < 0.01
    assert frequency[1] == pytest.approx(FREQUENCY, rel=1e-3)
