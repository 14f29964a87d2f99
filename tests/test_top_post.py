"""Tests of the top-bench figures on a synthetic run."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import top_post  # noqa: E402
import vcomeasure as vm  # noqa: E402
from rawfile import write_raw  # noqa: E402

STEP = 4e-12
STOP = 955.0013e-9
VDD = 1.2
FAR_SUPPLY = 1.32
ENABLE_AT = 20e-9
TRIAL_STARTS = [65e-9, 225e-9, 305e-9, 385e-9, 465e-9]
TRIAL_CODES = [16, 24, 20, 22, 21]
TRIAL_LEVELS = [0.62, 0.95, 0.79, 0.87, 0.8123]
TRIP = 0.83
INPUT_GAIN = 0.4
DONE_AT = 545.5e-9
DIVIDER_START = 120e-9
SLOW_TAU = 40e-9
FAST_TAU = 2e-9

# vtune plateaus: level, start, stop, frequency, amplitude
PLATEAUS = [
    (0.6, 0.0, 700e-9, 2.4431e9, 0.8123),
    (0.1, 705e-9, 750e-9, 2.3813e9, 0.7410),
    (0.35, 755e-9, 800e-9, 2.4102e9, 0.7800),
    (0.85, 805e-9, 850e-9, 2.4792e9, 0.8400),
    (1.1, 855e-9, 900e-9, 2.5022e9, 0.8700),
]
SUPPLY_STEP = 0.05
PUSHING_UP_HZ_PER_V = 123e6
PUSHING_DOWN_HZ_PER_V = 151e6
MOVED_AMPLITUDE = 0.9012


def ramp(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def trial_envelope(time, slow_trial=None):
    """Each trial's amplitude settles exponentially from the last level; one trial may settle slowly."""
    level = np.zeros(len(time))
    previous = 0.0
    ends = TRIAL_STARTS[1:] + [DONE_AT]
    for number, (begin, end, target) in enumerate(zip(TRIAL_STARTS, ends, TRIAL_LEVELS)):
        tau = SLOW_TAU if number == slow_trial else FAST_TAU
        inside = (time >= begin) & (time < end)
        level[inside] = target + (previous - target) * np.exp(-(time[inside] - begin) / tau)
        previous = target + (previous - target) * np.exp(-(end - begin) / tau)
    level[time >= DONE_AT] = TRIAL_LEVELS[-1]
    return level


def strobe_times():
    ends = TRIAL_STARTS[1:] + [DONE_AT]
    return [end - 10e-9 for end in ends]


def window_mean(function, strobe):
    window = np.linspace(strobe - 2e-9, strobe, 2001)
    return abs(np.mean(function(window)))


def expected_strobe_error(slow_trial):
    begin = TRIAL_STARTS[slow_trial]
    previous = TRIAL_LEVELS[slow_trial - 1] if slow_trial else 0.0
    target = TRIAL_LEVELS[slow_trial]
    return window_mean(lambda t: (previous - target) * np.exp(-(t - begin) / SLOW_TAU), strobe_times()[slow_trial])


def synthetic_run(f_low=2.3813e9, f_high=2.5022e9, slow_trial=None, common_second=0.0123, input_lag=None,
                  pushing_up=PUSHING_UP_HZ_PER_V, pushing_down=PUSHING_DOWN_HZ_PER_V, drift_hz=0.0,
                  divider_offset=0.3):
    time = np.arange(0.0, STOP, STEP)
    points = []
    for level, begin, end, _, _ in PLATEAUS:
        points += [(begin, level), (end, level)]
    vtune = ramp(time, points + [(905e-9, 0.6), (STOP, 0.6)])
    supply_gen = ramp(time, [(0, 0), (1e-9, VDD), (600e-9, VDD), (601e-9, VDD + SUPPLY_STEP), (650e-9, VDD + SUPPLY_STEP),
                             (651e-9, VDD), (905e-9, VDD), (906e-9, FAR_SUPPLY), (STOP, FAR_SUPPLY)])

    # Build a tank frequency and amplitude that follow the stimulus
    frequency = np.full(len(time), PLATEAUS[0][3])
    amplitude = trial_envelope(time, slow_trial)
    stepped = (time > 601e-9) & (time < 650e-9)
    frequency[stepped] += SUPPLY_STEP * pushing_up + drift_hz * (time[stepped] - 601e-9) / 49e-9
    frequency[(time > 651e-9) & (time < 700e-9)] += SUPPLY_STEP * (pushing_up - pushing_down)
    for index, (_, begin, end, plateau_frequency, plateau_amplitude) in enumerate(PLATEAUS[1:]):
        inside = (time > begin) & (time < end)
        frequency[inside] = [f_low, PLATEAUS[2][3], PLATEAUS[3][3], f_high][index]
        amplitude[inside] = plateau_amplitude
    amplitude[time > 906e-9] = MOVED_AMPLITUDE
    phase = 2 * math.pi * np.cumsum(frequency) * STEP
    diff = amplitude * np.sin(phase)
    common = 0.6 + common_second * np.cos(2 * phase + 0.4)

    # The comparator input follows the amplitude about the trip, with an extra lag in one trial
    inputs = INPUT_GAIN * (amplitude - TRIP)
    if input_lag is not None:
        trial, size = input_lag
        begin = TRIAL_STARTS[trial]
        end = (TRIAL_STARTS[1:] + [DONE_AT])[trial]
        inside = (time >= begin) & (time < end)
        inputs[inside] += size * np.exp(-(time[inside] - begin) / SLOW_TAU)

    divider = np.where((np.floor(phase / (2 * math.pi) - divider_offset) % 2 == 1) & (time > DIVIDER_START), VDD, 0.0)
    code = np.zeros(len(time), dtype=int)
    for begin, value in zip(TRIAL_STARTS, TRIAL_CODES):
        code[time >= begin] = value
    strobe = np.zeros(len(time))
    for moment in strobe_times():
        strobe[(time >= moment) & (time < moment + 20e-9)] = VDD
    waves = {
        "time": time,
        "v(outp)": common + diff / 2,
        "v(outn)": common - diff / 2,
        "v(xdut.vpk)": 0.45 + inputs / 2,
        "v(xdut.vrep)": 0.45 - inputs / 2,
        "v(div2_out)": divider,
        "v(vtune_gen)": vtune,
        "v(vdd_gen)": supply_gen,
        "v(vdd)": supply_gen - 0.001,
        "v(en)": np.where(time > ENABLE_AT, VDD, 0.0),
        "v(strobe)": strobe,
        "v(done)": np.where(time > DONE_AT, VDD, 0.0),
        "v(railed)": np.zeros(len(time)),
        "i(vsupply)": np.where(time > ENABLE_AT, -3.512e-3 * (1 + 0.1 * np.sin(phase)), -2.1e-6),
    }
    for bit in range(5):
        waves[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
    return waves


@pytest.fixture(scope="module")
def figures():
    return top_post.measure(synthetic_run())


def test_calibration_figures(figures):
    assert figures["code"] == 21
    assert figures["railed"] == 0
    assert figures["settle_us"] == pytest.approx((DONE_AT - ENABLE_AT) * 1e6, abs=2e-3)


def test_first_trial_start_margin(figures):
    # The envelope rises as 1 - exp(-t / tau) and is within 2% after tau ln 50
    settled_at = TRIAL_STARTS[0] + FAST_TAU * math.log(50)
    assert figures["start_margin_ns"] == pytest.approx((strobe_times()[0] - settled_at) * 1e9, abs=0.5)


def test_first_trial_still_rising_at_its_strobe_has_no_margin():
    assert top_post.measure(synthetic_run(slow_trial=0))["start_margin_ns"] == 0


def test_in_circuit_trip(figures):
    assert figures["trip_in_circuit_v"] == pytest.approx(TRIP, abs=1e-3)
    assert figures["input_gain_mv_per_v"] == pytest.approx(INPUT_GAIN * 1e3, rel=1e-2)


def test_hold_figures(figures):
    assert figures["f_mid_ghz"] == pytest.approx(2.4431, rel=1e-5)
    assert figures["amp_v"] == pytest.approx(0.8123, rel=5e-3)
    assert figures["idd_ma"] == pytest.approx(3.512, rel=1e-3)
    assert figures["div_ratio"] == pytest.approx(2.0, abs=2e-3)


def test_divider_start(figures):
    assert figures["lo_start_us"] == pytest.approx((DIVIDER_START - ENABLE_AT) * 1e6, abs=2e-3)


def test_divider_edge_on_a_tank_crossing():
    # Each divider edge lands within a sample of a tank crossing, on either side of it
    found = top_post.measure(synthetic_run(divider_offset=0.0))
    assert found["lo_start_us"] == pytest.approx((DIVIDER_START - ENABLE_AT) * 1e6, abs=2e-3)


def test_divider_that_skips_a_cycle_late_fails():
    waves = synthetic_run()
    time = waves["time"]
    waves["v(div2_out)"][(time > 500e-9) & (time < 502e-9)] = VDD
    found = top_post.measure(waves)
    assert found["lo_start_us"] > (500e-9 - ENABLE_AT) * 1e6


def test_tuning(figures):
    assert figures["f_min_ghz"] == pytest.approx(2.3813, rel=1e-5)
    assert figures["f_max_ghz"] == pytest.approx(2.5022, rel=1e-5)


@pytest.mark.parametrize("up, down", [(123e6, 151e6), (151e6, 123e6)])
def test_pushing_takes_the_larger_direction(up, down):
    found = top_post.measure(synthetic_run(pushing_up=up, pushing_down=down))
    assert found["pushing_mhz_per_v"] == pytest.approx(151.0, rel=2e-2)
    assert found["pushing_drift_mhz_per_v"] < 1.0


def test_pushing_window_drift():
    # A ramp of 1 MHz over the 49 ns step moves the two halves of the window 8.5 ns apart
    found = top_post.measure(synthetic_run(drift_hz=1e6))
    assert found["pushing_drift_mhz_per_v"] == pytest.approx(1e6 * 8.5 / 49 / SUPPLY_STEP * 1e-6, rel=0.1)


def test_tuning_in_reverse_order():
    reverse = top_post.measure(synthetic_run(f_low=2.5022e9, f_high=2.3813e9))
    assert reverse["f_min_ghz"] == pytest.approx(2.3813, rel=1e-5)
    assert reverse["f_max_ghz"] == pytest.approx(2.5022, rel=1e-5)


def test_band_edge_amplitudes(figures):
    # 2.400 GHz lies between the plateaus at 0.1 and 0.35 V, 2.4835 GHz between 0.85 and 1.1 V
    low = 0.1 + (2.400e9 - 2.3813e9) / (2.4102e9 - 2.3813e9) * 0.25
    high = 0.85 + (2.4835e9 - 2.4792e9) / (2.5022e9 - 2.4792e9) * 0.25
    assert figures["vtune_band_low_v"] == pytest.approx(low, abs=2e-3)
    assert figures["vtune_band_high_v"] == pytest.approx(high, abs=2e-3)
    assert figures["amp_band_low_v"] == pytest.approx(0.741 + (low - 0.1) / 0.25 * 0.039, abs=2e-3)
    assert figures["amp_band_high_v"] == pytest.approx(0.84 + (high - 0.85) / 0.25 * 0.03, abs=2e-3)


def test_band_edge_outside_the_range_is_not_printed():
    narrow = top_post.measure(synthetic_run(f_low=2.4051e9))
    assert "amp_band_low_v" not in narrow
    assert "amp_band_high_v" in narrow


def test_common_mode_second_harmonic(figures):
    assert figures["cm_h2_mv"] == pytest.approx(12.3, rel=1e-2)


def test_supply_moved(figures):
    assert figures["supply_moved_v"] == pytest.approx(FAR_SUPPLY - 0.001, abs=1e-4)
    assert figures["amp_supply_moved_v"] == pytest.approx(MOVED_AMPLITUDE, rel=5e-3)


@pytest.mark.parametrize("slow_trial", [0, 3])
def test_strobe_error_picks_the_slow_trial(slow_trial):
    found = top_post.measure(synthetic_run(slow_trial=slow_trial))
    expected = expected_strobe_error(slow_trial) * 1e3
    assert expected > 10
    assert found["strobe_error_mv"] == pytest.approx(expected, rel=0.05)
    assert found["envelope_error_mv"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("trial", [1, 4])
def test_strobe_error_reads_the_comparator_input(trial):
    # Only vpk - vrep lags, so the tank's envelope shows nothing
    size = 0.02
    found = top_post.measure(synthetic_run(input_lag=(trial, size)))
    expected = window_mean(lambda t: size * np.exp(-(t - TRIAL_STARTS[trial]) / SLOW_TAU), strobe_times()[trial])
    assert found["strobe_error_mv"] == pytest.approx(expected / INPUT_GAIN * 1e3, rel=0.05)
    assert found["envelope_error_mv"] < 1.0


def test_code_read_inside_the_bit_edges_is_dropped(figures):
    waves = synthetic_run()
    time = waves["time"]
    at = np.searchsorted(time, TRIAL_STARTS[2]) - 1
    between = TRIAL_CODES[1] | TRIAL_CODES[2]
    assert between not in TRIAL_CODES[1:3]
    for bit in range(5):
        waves[f"v(code{bit})"][at] = VDD * ((between >> bit) & 1)
    found = top_post.measure(waves)
    assert found["code"] == figures["code"]
    assert found["strobe_error_mv"] == pytest.approx(figures["strobe_error_mv"])


def test_search_that_never_ends_fails():
    waves = synthetic_run()
    waves["v(done)"] = np.zeros(len(waves["time"]))
    with pytest.raises(vm.MeasureError):
        top_post.measure(waves)


def test_missing_strobe_fails():
    waves = synthetic_run()
    waves["v(strobe)"] = np.zeros(len(waves["time"]))
    with pytest.raises(vm.MeasureError):
        top_post.measure(waves)


def test_post_script_fails_on_truncated_raw(tmp_path):
    waves = synthetic_run()
    write_raw(tmp_path / "top.raw", waves, cut=10000)
    script = os.path.join(HERE, "..", "scripts", "top_post.py")
    result = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "amp_v" not in result.stdout


def test_comparator_input_still_drifting_at_its_strobe_fails():
    # A ramp of vpk - vrep through one trial has no settled level to read
    waves = synthetic_run()
    time = waves["time"]
    inside = (time >= TRIAL_STARTS[2]) & (time < TRIAL_STARTS[3])
    ramp = np.zeros(len(time))
    ramp[inside] = 1e5 * (time[inside] - TRIAL_STARTS[2])
    waves["v(xdut.vpk)"] = waves["v(xdut.vpk)"] + ramp / 2
    waves["v(xdut.vrep)"] = waves["v(xdut.vrep)"] - ramp / 2
    with pytest.raises(vm.MeasureError, match="still drifts"):
        top_post.measure(waves)
