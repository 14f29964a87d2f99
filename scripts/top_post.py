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
PUSH_SKIP = 30e-9
HOLD_SPAN = 40e-9
SUPPLY_UP = 10e-9
STROBE_SPAN = 2e-9
SETTLE_SPACING = 4e-9
INPUT_SPACING = 16e-9
INPUT_NOISE = 20e-6
INPUT_RATIO = 0.9
CODE_GLITCH = 0.2e-9
TRIALS = 5
TUNE_PLATEAUS = 5
SUPPLY_PLATEAUS = 4
START_BAND = 0.02
DIVIDER_TOLERANCE = 0.1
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


def steady_spans(time, wave):
    return [span for span in vm.plateaus(time, wave, 2e-3) if span[1] - span[0] > 30e-9]


def tune_windows(time, vtune):
    """Steady windows of the vtune staircase, in order: the hold, the tuning plateaus, the return to the hold level."""
    spans = steady_spans(time, vtune)
    if len(spans) != TUNE_PLATEAUS + 1:
        raise vm.MeasureError(f"expected {TUNE_PLATEAUS + 1} vtune plateaus, found {len(spans)}")
    return spans


def supply_windows(time, supply):
    """Steady windows of the supply: nominal, stepped, nominal again through the tuning steps, far end."""
    spans = steady_spans(time, supply)
    if len(spans) != SUPPLY_PLATEAUS:
        raise vm.MeasureError(f"expected {SUPPLY_PLATEAUS} supply plateaus, found {len(spans)}")
    return spans


def settled_mean(times, values, stop, spacing, span):
    """Level that a quantity settles to, from three equally spaced window means ending at stop."""
    ends = [stop - (2 - index) * spacing for index in range(3)]
    levels = [vm.envelope_mean(times, values, end - span, end) for end in ends]
    return vm.settled_level(*levels)


def input_settled(levels, number):
    """Level that vpk - vrep settles to, from three window means 16 ns apart before the strobe.

    The detector settles in two parts, a few nanoseconds through its filter and tens of
    nanoseconds through its coupling and holds, so the windows are spread to see the slow part.
    A drift that shrinks by less than a tenth in 16 ns cannot be extrapolated, and fails.
    """
    first, second, third = levels
    step_one, step_two = second - first, third - second
    if abs(step_one) < INPUT_NOISE and abs(step_two) < INPUT_NOISE:
        return third
    if step_one * step_two <= 0:
        return third
    ratio = step_two / step_one
    if ratio >= INPUT_RATIO:
        raise vm.MeasureError(f"trial {number}: vpk - vrep still drifts at its strobe "
                              f"({step_one * 1e3:+.3f} then {step_two * 1e3:+.3f} mV in 16 ns), so its settled level is unknown")
    return third + step_two * ratio / (1 - ratio)


def search_trials(time, diff, inputs, code, strobe_edges, t_done):
    """Each trial's code, decision, and amplitude and comparator input at its strobe and settled.

    The comparator input is vpk - vrep, the difference that the strobe decides on. Its settled
    value comes from the windows before the strobe, because the strobe kicks the inputs.
    """
    changes = time[np.nonzero(np.diff(code))[0] + 1]
    first = time[np.argmax(code > 0)]
    starts = [first] + [moment for moment in changes if first < moment < t_done - 1e-9]
    if len(starts) != TRIALS:
        raise vm.MeasureError(f"found {len(starts)} trials, {TRIALS} expected")
    ends = starts[1:] + [t_done]
    times, peaks = vm.envelope(time, diff)
    final = int(code[-1])
    trials = []
    for number, (begin, end) in enumerate(zip(starts, ends), start=1):
        strobes = strobe_edges[(strobe_edges > begin) & (strobe_edges < end)]
        if len(strobes) != 1:
            raise vm.MeasureError(f"trial {number} holds {len(strobes)} strobes, one expected")
        strobe = strobes[0]
        trial_code = int(code[np.searchsorted(time, strobe)])
        tried = 1 << (TRIALS - number)
        if not trial_code & tried:
            raise vm.MeasureError(f"trial {number} at code {trial_code} does not set bit {TRIALS - number}")
        after = final if number == TRIALS else int(code[np.searchsorted(time, end + 1e-9)])
        trial = {
            "number": number, "begin": begin, "strobe": strobe, "code": trial_code,
            "above": not after & tried,
            "amp_strobe": vm.envelope_mean(times, peaks, strobe - STROBE_SPAN, strobe),
            "amp_settled": settled_mean(times, peaks, end - 5e-9, SETTLE_SPACING, SETTLE_SPACING),
            "input_strobe": vm.window_average(time, inputs, strobe - STROBE_SPAN, strobe),
        }
        ends_before = [strobe - (2 - index) * INPUT_SPACING for index in range(3)]
        levels = [vm.window_average(time, inputs, stop - STROBE_SPAN, stop) for stop in ends_before]
        trial["input_settled"] = input_settled(levels, number)
        log(f"trial {number}: code {trial_code}, read {'above' if trial['above'] else 'below'}, "
            f"{trial['amp_strobe']:.4f} V at the strobe, settles to {trial['amp_settled']:.4f} V, "
            f"vpk - vrep {trial['input_strobe'] * 1e3:+.2f} mV at the strobe, settles to {trial['input_settled'] * 1e3:+.2f} mV")
        trials.append(trial)
    return trials


def input_gain(trials):
    """Change of the settled vpk - vrep per volt of settled amplitude, from the trials that bracket the trip.

    Where no two trials bracket it (a railed search), a straight line through every trial gives the gain.
    """
    above = [trial for trial in trials if trial["above"]]
    below = [trial for trial in trials if not trial["above"]]
    if above and below:
        high = min(above, key=lambda trial: trial["amp_settled"])
        low = max(below, key=lambda trial: trial["amp_settled"])
        if high["amp_settled"] > low["amp_settled"]:
            gain = (high["input_settled"] - low["input_settled"]) / (high["amp_settled"] - low["amp_settled"])
            return gain, (low, high)
    amplitudes = [trial["amp_settled"] for trial in trials]
    if max(amplitudes) - min(amplitudes) < 0.05:
        raise vm.MeasureError("the trials span too little amplitude to refer the comparator input")
    gain = float(np.polyfit(amplitudes, [trial["input_settled"] for trial in trials], 1)[0])
    return gain, None


def start_margin(time, diff, trial):
    """Time from the moment the first trial's envelope stays within 2% of its settled level to its strobe."""
    times, peaks = vm.envelope(time, diff)
    inside = (times >= trial["begin"]) & (times <= trial["strobe"])
    times, peaks = times[inside], peaks[inside]
    if len(peaks) < 4:
        raise vm.MeasureError("the first trial holds no oscillation before its strobe")

    # Average each pair of half cycles, so the two polarities' unequal peaks do not count as settling
    cycles = (peaks[1:] + peaks[:-1]) / 2
    outside = np.abs(cycles - trial["amp_settled"]) > START_BAND * trial["amp_settled"]
    if outside[-1]:
        return 0.0, trial["strobe"]
    settled_at = times[1:][np.nonzero(outside)[0][-1] + 1] if outside.any() else times[1]
    return trial["strobe"] - settled_at, settled_at


def divider_start(time, diff, divider, level, t_enable, hold_end):
    """Time from enable after which every divider period spans two local tank periods, within a tolerance."""
    tank_edges = vm.crossings(time, diff, 0.0)
    div_edges = vm.crossings(time, divider, level)
    div_edges = div_edges[div_edges <= hold_end]
    if len(div_edges) < 3 or len(tank_edges) < 3:
        raise vm.MeasureError("the divider or the tank never toggled")

    # Take the local tank period at each divider period's middle
    tank_periods = np.diff(tank_edges)
    tank_middles = (tank_edges[1:] + tank_edges[:-1]) / 2
    div_periods = np.diff(div_edges)
    local = np.interp((div_edges[1:] + div_edges[:-1]) / 2, tank_middles, tank_periods)
    ratios = div_periods / local
    start = vm.first_steady_edge(np.abs(ratios / 2 - 1) <= DIVIDER_TOLERANCE)
    if start is None:
        raise vm.MeasureError("the divider skips cycles up to the end of the hold")
    return (div_edges[start] - t_enable) * 1e6, ratios[start:]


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
    inputs = waves["v(xdut.vpk)"] - waves["v(xdut.vrep)"]
    enable = vm.crossings(time, waves["v(en)"], 0.5 * nominal)
    if len(enable) != 1:
        raise vm.MeasureError(f"enable rises {len(enable)} times, once expected")
    t_enable = enable[0]

    # Find the calibration end
    code = code_trace(waves, nominal)
    done = logic_level(waves["v(done)"], nominal)
    spans = tune_windows(time, waves["v(vtune_gen)"])
    supplies = supply_windows(time, waves["v(vdd_gen)"])
    hold_end = supplies[0][1]
    if spans[0][1] < hold_end:
        raise vm.MeasureError("vtune moves before the supply steps")
    if not done[time <= hold_end].any():
        raise vm.MeasureError("the search never raised done before the supply steps")
    changes = np.nonzero(np.diff(code))[0]
    last_change = time[changes[-1] + 1] if len(changes) else t_enable
    if last_change > hold_end:
        raise vm.MeasureError("the code changed after the search ended")
    t_done = time[np.argmax(done)]
    if not done[time >= t_done].all():
        raise vm.MeasureError("done fell after the search ended")
    figures = {"settle_us": (max(last_change, t_done) - t_enable) * 1e6}
    figures["code"] = int(code[-1])
    figures["railed"] = int(logic_level(waves["v(railed)"][-1:], nominal)[0])

    # Judge each strobe on the comparator's own input, referred to amplitude
    strobe_edges = vm.crossings(time, waves["v(strobe)"], 0.5 * nominal)
    trials = search_trials(time, diff, inputs, code, strobe_edges, t_done)
    gain, bracket = input_gain(trials)
    if gain <= 0:
        raise vm.MeasureError(f"vpk - vrep falls as the amplitude rises ({gain * 1e3:.2f} mV/V)")
    figures["input_gain_mv_per_v"] = gain * 1e3
    errors = [abs(trial["input_strobe"] - trial["input_settled"]) / gain for trial in trials]
    figures["strobe_error_mv"] = max(errors) * 1e3
    figures["envelope_error_mv"] = max(abs(trial["amp_strobe"] - trial["amp_settled"]) for trial in trials) * 1e3
    if bracket is None:
        log("no two trials bracket the trip, so trip_in_circuit_v is not printed")
    else:
        low, high = bracket
        figures["trip_in_circuit_v"] = low["amp_settled"] - low["input_settled"] / gain
        log(f"trip between trial {low['number']} ({low['amp_settled']:.4f} V, read below) and "
            f"trial {high['number']} ({high['amp_settled']:.4f} V, read above)")

    # Check the first trial settles before its strobe
    margin, settled_at = start_margin(time, diff, trials[0])
    figures["start_margin_ns"] = margin * 1e9
    log(f"first trial within {START_BAND:.0%} of {trials[0]['amp_settled']:.4f} V from "
        f"{(settled_at - trials[0]['begin']) * 1e9:.1f} ns after its code")

    # Measure the calibrated hold at vtune 0.6 V
    hold_start = hold_end - HOLD_SPAN
    if hold_start < t_done:
        raise vm.MeasureError("the hold window starts before the search ends")
    hold = (hold_start, hold_end - SETTLE_MARGIN)
    edges = vm.whole_cycles(time, diff, *hold)
    f_hold = vm.frequency(time, diff, *hold)
    figures["f_mid_ghz"] = f_hold * 1e-9
    figures["amp_v"] = vm.peak_amplitude(time, diff, *hold)
    current = supply_current(waves["i(vsupply)"])
    figures["idd_ma"] = vm.cycle_average(time, current, edges) * 1e3
    divider = waves["v(div2_out)"]
    f_div = vm.frequency(time, divider, *hold, 0.5 * nominal)
    figures["div_ratio"] = f_hold / f_div

    # Check the divider toggles on every other tank cycle from its start
    figures["lo_start_us"], ratios = divider_start(time, diff, divider, 0.5 * nominal, t_enable, hold_end)
    log(f"divider periods over two tank periods from its start: {ratios.min():.3f} to {ratios.max():.3f}")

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

    # Measure pushing on the supply step and its return, with vtune held since calibration
    # The frequency settles with about 7 ns of time constant after a supply step (tt), so the
    # pushing windows skip 30 ns where the tuning plateaus skip 20 ns.
    previous = (f_hold, vm.window_average(time, supply, *hold))
    pushes, drifts = [], []
    for begin, end, _ in supplies[1:3]:
        window = (begin + PUSH_SKIP, min(end, spans[0][1]) - SETTLE_MARGIN)
        if window[1] - window[0] < 10e-9:
            raise vm.MeasureError("the supply steps leave too short a window before the vtune steps")
        middle = (window[0] + window[1]) / 2
        f_step = vm.frequency(time, diff, *window)
        v_step = vm.window_average(time, supply, *window)
        delta_v = v_step - previous[1]
        pushes.append(abs(f_step - previous[0]) / abs(delta_v) * 1e-6)
        drift = vm.frequency(time, diff, middle, window[1]) - vm.frequency(time, diff, window[0], middle)
        drifts.append(abs(drift) / abs(delta_v) * 1e-6)
        log(f"supply {v_step:.4f} V: {f_step * 1e-9:.5f} GHz, {pushes[-1]:.1f} MHz/V, "
            f"drift within the window {drift * 1e-6:+.3f} MHz")
        previous = (f_step, v_step)
    figures["pushing_mhz_per_v"] = max(pushes)
    figures["pushing_drift_mhz_per_v"] = max(drifts)

    # Measure the amplitude after the supply moves to the far end
    begin, end, _ = supplies[3]
    window = (begin + STEADY_SKIP, end - SETTLE_MARGIN)
    if begin < spans[TUNE_PLATEAUS][0]:
        raise vm.MeasureError("the supply moves before vtune returns to the hold level")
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
