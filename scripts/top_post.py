#!/usr/bin/env python3
"""Top-bench figures from the whole-circuit transient."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vcomeasure as vm  # noqa: E402

CODE_BITS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
SETTLE_MARGIN = 2e-9
STEADY_SKIP = 20e-9
HOLD_SPAN = 40e-9
SUPPLY_UP = 10e-9
STROBE_SPAN = 2e-9
SETTLE_SPACING = 4e-9
CODE_GLITCH = 0.2e-9
TRIALS = 5
TUNE_PLATEAUS = 5
BAND_EDGES_HZ = {"low": 2.400e9, "high": 2.4835e9}


def log(message):
    print(f"top_post: {message}", file=sys.stderr)


def logic_level(wave, supply):
    return wave > 0.5 * supply


def supply_current(branch):
    """Current drawn from the supply; an ngspice source's branch current is negative when it delivers."""
    return -branch


def code_trace(waves, supply):
    time = waves["time"]
    code = np.zeros(len(time), dtype=int)
    for weight, name in zip([16, 8, 4, 2, 1], CODE_BITS):
        code += weight * logic_level(waves[name], supply)

    # Drop codes read inside the bit edges
    # A time point in the middle of the 50 ps bridge ramps can read a code in between.
    changes = list(np.nonzero(np.diff(code))[0] + 1)
    for start, stop in zip(changes, changes[1:]):
        if time[stop] - time[start] < CODE_GLITCH:
            code[start:stop] = code[stop]
    return code


def tune_windows(time, vtune):
    """Steady windows of the vtune staircase, in order: the hold, the tuning plateaus, the supply steps."""
    spans = [span for span in vm.plateaus(time, vtune, 2e-3) if span[1] - span[0] > 30e-9]
    if len(spans) != TUNE_PLATEAUS + 1:
        raise vm.MeasureError(f"expected {TUNE_PLATEAUS + 1} vtune plateaus, found {len(spans)}")
    return spans


def trial_errors(time, diff, code, strobe_edges, t_done):
    """Amplitude at each trial's strobe against the level that its envelope settles to."""
    changes = time[np.nonzero(np.diff(code))[0] + 1]
    first = time[np.argmax(code > 0)]
    starts = [first] + [moment for moment in changes if first < moment < t_done - 1e-9]
    if len(starts) != TRIALS:
        raise vm.MeasureError(f"found {len(starts)} trials, {TRIALS} expected")
    ends = starts[1:] + [t_done]
    times, peaks = vm.envelope(time, diff)
    errors = []
    for number, (begin, end) in enumerate(zip(starts, ends), start=1):
        strobes = strobe_edges[(strobe_edges > begin) & (strobe_edges < end)]
        if len(strobes) != 1:
            raise vm.MeasureError(f"trial {number} holds {len(strobes)} strobes, one expected")
        at_strobe = vm.envelope_mean(times, peaks, strobes[0] - STROBE_SPAN, strobes[0])
        windows = [end - 1e-9 - (3 - index) * SETTLE_SPACING for index in range(3)]
        levels = [vm.envelope_mean(times, peaks, stop - SETTLE_SPACING, stop) for stop in windows]
        settled = vm.settled_level(*levels)
        trial_code = int(code[np.searchsorted(time, strobes[0])])
        log(f"trial {number}: code {trial_code}, {at_strobe:.4f} V at the strobe, settles to {settled:.4f} V")
        errors.append(abs(at_strobe - settled))
    return errors


def plateau_figures(time, diff, common, begin, end):
    window = (begin + STEADY_SKIP, end - SETTLE_MARGIN)
    frequency = vm.frequency(time, diff, *window)
    amplitude = vm.peak_amplitude(time, diff, *window)
    second = vm.harmonic(time, common, *window, order=2, reference=diff)
    return frequency, amplitude, second


def measure(waves):
    time = waves["time"]
    supply = waves["v(vdd)"]
    nominal = float(np.median(supply[(time > 5e-9) & (time < SUPPLY_UP)]))
    diff = waves["v(outp)"] - waves["v(outn)"]
    common = (waves["v(outp)"] + waves["v(outn)"]) / 2
    enable = vm.crossings(time, waves["v(en)"], 0.5 * nominal)
    if len(enable) != 1:
        raise vm.MeasureError(f"enable rises {len(enable)} times, once expected")
    t_enable = enable[0]

    # Find the calibration end
    code = code_trace(waves, nominal)
    done = logic_level(waves["v(done)"], nominal)
    spans = tune_windows(time, waves["v(vtune_gen)"])
    hold_end = spans[0][1]
    if not done[time <= hold_end].any():
        raise vm.MeasureError("the search never raised done before the vtune steps")
    changes = np.nonzero(np.diff(code))[0]
    last_change = time[changes[-1] + 1] if len(changes) else t_enable
    if last_change > hold_end:
        raise vm.MeasureError("the code changed after the search ended")
    t_done = time[np.argmax(done)]
    if not done[time >= t_done].all():
        raise vm.MeasureError("done fell after the search ended")
    figures = {"settle_us": (max(last_change, t_done) - t_enable) * 1e6}
    figures["code"] = int(code[-1])

    # Check the noise seed outlasts the first trial
    trials = np.nonzero(code > 0)[0]
    seed_end = vm.crossings(time, waves["v(xseed.gate)"], 0.5, rising=False)
    if len(trials) == 0 or len(seed_end) != 1:
        raise vm.MeasureError("no trial code or no end of the noise seed")
    figures["seed_margin_ns"] = (seed_end[0] - time[trials[0]]) * 1e9
    figures["railed"] = int(logic_level(waves["v(railed)"][-1:], nominal)[0])

    # Compare each trial's strobe with its settled amplitude
    strobe_edges = vm.crossings(time, waves["v(strobe)"], 0.5 * nominal)
    errors = trial_errors(time, diff, code, strobe_edges, t_done)
    figures["strobe_error_mv"] = max(errors) * 1e3

    # Measure the calibrated hold at vtune 0.6 V
    hold_start = hold_end - HOLD_SPAN
    if hold_start < t_done:
        raise vm.MeasureError("the hold window starts before the search ends")
    edges = vm.whole_cycles(time, diff, hold_start, hold_end - SETTLE_MARGIN)
    f_hold = vm.frequency(time, diff, hold_start, hold_end - SETTLE_MARGIN)
    figures["f_mid_ghz"] = f_hold * 1e-9
    figures["amp_v"] = vm.peak_amplitude(time, diff, hold_start, hold_end - SETTLE_MARGIN)
    current = supply_current(waves["i(vsupply)"])
    figures["idd_ma"] = vm.cycle_average(time, current, edges) * 1e3
    divider = waves["v(div2_out)"]
    f_div = vm.frequency(time, divider, hold_start, hold_end - SETTLE_MARGIN, 0.5 * nominal)
    figures["div_ratio"] = f_hold / f_div

    # Check the divider toggles on every other tank cycle from its start
    tank_edges = vm.crossings(time, diff, 0.0)
    div_edges = vm.crossings(time, divider, 0.5 * nominal)
    div_edges = div_edges[div_edges <= hold_end]
    if len(div_edges) < 3:
        raise vm.MeasureError("the divider never toggled")
    counts = np.histogram(tank_edges, bins=div_edges)[0]
    start = vm.first_steady_edge(counts == 2)
    if start is None:
        raise vm.MeasureError("the divider skips cycles up to the vtune steps")
    figures["lo_start_us"] = (div_edges[start] - t_enable) * 1e6

    # Measure every vtune plateau
    levels, frequencies, amplitudes, seconds = [], [], [], []
    for begin, end, level in [(hold_start - STEADY_SKIP, hold_end, spans[0][2])] + spans[1:TUNE_PLATEAUS]:
        frequency, amplitude, second = plateau_figures(time, diff, common, begin, end)
        log(f"vtune {level:.3f} V: {frequency * 1e-9:.4f} GHz, {amplitude:.4f} V, "
            f"common-mode second harmonic {second * 1e3:.2f} mV")
        levels.append(level)
        frequencies.append(frequency)
        amplitudes.append(amplitude)
        seconds.append(second)
    lowest = int(np.argmin(levels))
    highest = int(np.argmax(levels))
    figures["f_min_ghz"] = vm.lower(frequencies[lowest], frequencies[highest]) * 1e-9
    figures["f_max_ghz"] = vm.higher(frequencies[lowest], frequencies[highest]) * 1e-9
    figures["cm_h2_mv"] = max(seconds) * 1e3

    # Interpolate the amplitude at the band edges
    for name, target in BAND_EDGES_HZ.items():
        level = vm.level_at(levels, frequencies, target)
        if level is None:
            log(f"{target * 1e-9:.4f} GHz lies outside the tuning range, so amp_band_{name}_v is not printed")
            continue
        figures[f"vtune_band_{name}_v"] = level
        figures[f"amp_band_{name}_v"] = float(np.interp(level, *zip(*sorted(zip(levels, amplitudes)))))

    # Measure pushing and the amplitude after the supply moves
    begin, end, _ = spans[TUNE_PLATEAUS]
    steps = [span for span in vm.plateaus(time, waves["v(vdd_gen)"], 2e-3) if span[1] - span[0] > 30e-9]
    steps = [(max(low, begin), high, level) for low, high, level in steps if high > begin + 30e-9]
    if len(steps) != 2:
        raise vm.MeasureError(f"expected two supply plateaus after the tuning steps, found {len(steps)}")
    low, high, _ = steps[0]
    window = (low + STEADY_SKIP, high - SETTLE_MARGIN)
    f_step = vm.frequency(time, diff, *window)
    delta_v = vm.window_average(time, supply, *window) - vm.window_average(time, supply, hold_start, hold_end - SETTLE_MARGIN)
    figures["pushing_mhz_per_v"] = abs(f_step - f_hold) / abs(delta_v) * 1e-6
    low, high, _ = steps[1]
    window = (low + STEADY_SKIP, high - SETTLE_MARGIN)
    figures["supply_moved_v"] = vm.window_average(time, supply, *window)
    figures["amp_supply_moved_v"] = vm.peak_amplitude(time, diff, *window)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "top.raw")
    log(f"reading {path}")
    try:
        figures = measure(vm.read_raw(path))
    except (vm.MeasureError, KeyError, OSError) as error:
        log(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
