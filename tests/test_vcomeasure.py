"""Tests of the VCO waveform measurements."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import vcomeasure as vm  # noqa: E402
from rawfile import write_raw  # noqa: E402

F0 = 2.4417e9
AMPLITUDE = 0.8137


def sinusoid(stop=40e-9, step=3e-12, frequency=F0, amplitude=AMPLITUDE, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_frequency_of_known_sinusoid():
    time, wave = sinusoid()
    found = vm.frequency(time, wave, 1e-9, 39e-9)
    assert found == pytest.approx(F0, rel=1e-5)


def test_frequency_is_not_halved_or_doubled_by_the_edge_count():
    time, wave = sinusoid()
    found = vm.frequency(time, wave, 1e-9, 39e-9)
    assert 0.99 * F0 < found < 1.01 * F0
    assert vm.frequency(time, -wave, 1e-9, 39e-9) == pytest.approx(F0, rel=1e-5)


def test_peak_amplitude_of_known_sinusoid():
    time, wave = sinusoid()
    assert vm.peak_amplitude(time, wave, 1e-9, 39e-9) == pytest.approx(AMPLITUDE, rel=2e-3)


def test_peak_amplitude_ignores_offset_and_sign():
    time, wave = sinusoid()
    assert vm.peak_amplitude(time, 0.6 - wave, 1e-9, 39e-9, level=0.6) == pytest.approx(AMPLITUDE, rel=2e-3)


def test_rising_and_falling_crossings_differ_by_half_a_period():
    time, wave = sinusoid()
    rising = vm.crossings(time, wave, 0.0, rising=True)
    falling = vm.crossings(time, wave, 0.0, rising=False)
    first_fall = falling[falling > rising[0]][0]
    assert first_fall - rising[0] == pytest.approx(0.5 / F0, rel=1e-3)
    assert np.all(np.diff(wave)[np.searchsorted(time, rising) - 1] > 0)


def test_window_with_one_cycle_fails():
    time, wave = sinusoid()
    with pytest.raises(vm.MeasureError):
        vm.frequency(time, wave, 1e-9, 1.5e-9)


def test_cycle_average_of_offset_sinusoid():
    time, wave = sinusoid()
    edges = vm.whole_cycles(time, wave, 1e-9, 39e-9)
    assert vm.cycle_average(time, 2.5e-3 + 1e-3 * wave, edges) == pytest.approx(2.5e-3, rel=1e-4)


@pytest.mark.parametrize("first, second", [(2.391, 2.497), (2.497, 2.391)])
def test_worst_pick_in_both_orders(first, second):
    assert vm.lower(first, second) == 2.391
    assert vm.higher(first, second) == 2.497


def test_worst_pick_over_unequal_corners():
    corners = {"tt": 2.4421, "ss_cold": 2.4107, "ss_hot": 2.4013, "ff_hot": 2.4731}
    for order in (list(corners), list(reversed(corners))):
        worst = corners[order[0]]
        for name in order[1:]:
            worst = vm.lower(worst, corners[name])
        assert worst == 2.4013


def test_first_steady_edge():
    assert vm.first_steady_edge([False, True, False, True, True]) == 3
    assert vm.first_steady_edge([True, True]) == 0
    assert vm.first_steady_edge([True, False]) is None


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time, wave = sinusoid(stop=5e-9)
    path = tmp_path / "wave.raw"
    write_raw(path, {"time": time, "v(outp)": wave, "i(vsupply)": -wave}, binary=binary)
    waves = vm.read_raw(path)
    assert np.array_equal(waves["time"], time)
    assert np.allclose(waves["v(outp)"], wave, rtol=0, atol=1e-15)
    assert np.allclose(waves["i(vsupply)"], -wave, rtol=0, atol=1e-15)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    time, wave = sinusoid(stop=5e-9)
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": time, "v(outp)": wave}, binary=binary, cut=400)
    with pytest.raises(vm.MeasureError):
        vm.read_raw(path)


def test_header_without_data_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(vm.MeasureError):
        vm.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        vm.read_raw(tmp_path / "absent.raw")


def test_second_harmonic_of_known_wave():
    time, wave = sinusoid()
    common = 0.6 + 0.0171 * np.sin(2 * (2 * math.pi * F0 * time + 0.3) + 1.1)
    assert vm.harmonic(time, common, 1e-9, 39e-9, order=2, reference=wave) == pytest.approx(0.0171, rel=1e-3)
    assert vm.harmonic(time, common, 1e-9, 39e-9, order=1, reference=wave) < 1e-4


def test_envelope_follows_a_ramp():
    time, wave = sinusoid()
    ramped = wave * time / time[-1]
    times, peaks = vm.envelope(time, ramped)
    # The last half cycle is cut off by the end of the run.
    assert np.allclose(peaks[:-1], AMPLITUDE * times[:-1] / time[-1], atol=1e-3)
    assert vm.envelope_mean(times, peaks, 19e-9, 21e-9) == pytest.approx(AMPLITUDE / 2, rel=2e-2)


def test_envelope_window_without_samples_fails():
    time, wave = sinusoid()
    times, peaks = vm.envelope(time, wave)
    with pytest.raises(vm.MeasureError):
        vm.envelope_mean(times, peaks, 50e-9, 60e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_level_of_exponential(sign):
    level = 0.8
    samples = [level - sign * 0.1 * math.exp(-k * 4e-9 / 20e-9) for k in range(3)]
    assert vm.settled_level(*samples) == pytest.approx(level, abs=1e-9)


def test_settled_level_takes_the_last_sample_when_not_settling():
    assert vm.settled_level(0.80, 0.81, 0.83) == 0.83
    assert vm.settled_level(0.80, 0.81, 0.805) == 0.805
    assert vm.settled_level(0.80, 0.80, 0.80) == 0.80


def test_level_at_in_both_orders():
    assert vm.level_at([0.1, 0.35, 0.6], [2.38e9, 2.41e9, 2.44e9], 2.4e9) == pytest.approx(0.1 + 0.25 * 2 / 3)
    assert vm.level_at([0.6, 0.35, 0.1], [2.44e9, 2.41e9, 2.38e9], 2.4e9) == pytest.approx(0.1 + 0.25 * 2 / 3)
    assert vm.level_at([0.1, 0.6], [2.38e9, 2.44e9], 2.5e9) is None
