#!/usr/bin/env python3
"""Amplitude model against the extracted core"""

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vcomeasure  # noqa: E402
from pn_est import ngspice_errors  # noqa: E402

ROOT = os.getcwd()
OSDI = os.path.join(ROOT, "build", "model", "bauvco.osdi")

# Tank and fixture values
COIL_L = 2.0e-9
COIL_R = 3.016
VTUNE = 0.6
TUNE_POINTS = (0.1, 0.35, 0.6, 0.85, 1.1)

# Codes driven by a sine, spread to cover onset, mid-range and the voltage limit, with the
# time that the drive takes to grow to its peak
# Near onset the balance is flat, and a drive grown over 60 ns outran the common mode and
# tail at ff_hot, so that code 3 read no oscillation where the core gives 0.116 V. On the
# redrawn tank the same happened over 150 ns at ss_hot and ff_hot, so code 3 grows over 400 ns.
SINE_CODES = {3: 400e-9, 4: 150e-9, 6: 150e-9, 10: 60e-9, 16: 60e-9, 24: 60e-9, 31: 60e-9}
SINE_PEAK = 1.4

# Staircase dwell, longer near onset where the envelope grows and decays slowly
# At ss_cold the core starts from the seed only about 75 ns in and settles near 115 ns,
# so a 100 ns first step read code 31 at 0.983 V, where it settles to 0.978 V.
START_DWELL = 150e-9
DWELL = 20e-9
ONSET_DWELL = 60e-9
ONSET_CODES = 8

# Amplitude below which a code is taken not to oscillate
OSCILLATING_V = 0.03

CLIP_ORDERS = (2.0, 3.0, 4.0)


class BenchError(Exception):
    pass


def bits(code):
    return [(code >> index) & 1 for index in range(5)]


def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/benches/fixtures/coil.sp", f".include {ROOT}/benches/fixtures/refs.sp"]


def run(folder, name, lines):
    """Write a deck, run ngspice on it and return its output."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"model_amp: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or ngspice_errors(result.stdout + result.stderr):
        raise BenchError(f"{name}: ngspice failed (see {name}.log)")
    return result.stdout


def tagged(output, tag, count):
    """Rows of numbers printed after a tag, checking that there are count of them."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise BenchError(f"unreadable line: {line}") from error
    if len(rows) != count:
        raise BenchError(f"expected {count} '{tag}' lines, found {len(rows)}")
    return rows


def tail_currents(folder, vdd):
    """Tail current and common mode of the pair's operating point at every code."""
    lines = ["tail DAC operating points"] + header() + [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "xiref iref ref_iref"]
    lines += [f"vbit{index} b{index} 0 0" for index in range(5)]
    lines += ["xdac dactail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac",
              "xnbias vbn en vbd vdd 0 nbias",
              "xpair outp outn tail vbn vdd 0 vco_pair",
              "vsense tail dactail 0",
              "xcoil outp outn coil",
              ".control", "set num_threads=1"]
    for code in range(32):
        lines += [f"alter vbit{index} dc = {vdd * bit}" for index, bit in enumerate(bits(code))]
        lines += ["op", "let vcm = (v(outp) + v(outn)) / 2",
                  f"echo point {code} $&i(vsense) $&vcm $&v(tail)"]
    lines += [".endc", ".end"]
    rows = tagged(run(folder, "tail_dac", lines), "point", 32)
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def tank(folder, vdd):
    """Rp, C and the resonance of the loaded tank against vtune, from AC."""
    lines = ["tank AC"] + header() + [
        f"vsupply vdd 0 pwl(0 0 1n {vdd})", f"ven en 0 pwl(0 0 1n {vdd})", "xiref iref ref_iref"]

    # Bias a copy at code 21 for the common mode, with a resistor for its coil
    for index, bit in enumerate(bits(21)):
        lines += [f"vbit{index} drive{index} 0 pwl(0 0 1n {vdd * bit})", f"rbit{index} drive{index} b{index} 1k"]
    lines += ["xdac biastail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac",
              "xnbias vbn en vbd vdd 0 nbias",
              "xbiaspair biasp biasn biastail vbn vdd 0 vco_pair",
              "rbiascoil biasp biasn 3.016"]

    # Read the tank on the drawn core, with its pair and DAC off at the common mode
    # Only the core's extraction holds the spines and the routing between the leaves,
    # which move the resonance by tens of megahertz and the losses near onset with it.
    lines += ["vtune tunesource 0 0.6", "rtune tunesource vtune 1k",
              "xcoil outp outn coil",
              "xirefcore irefcore ref_iref",
              "xcore outp outn vtune 0 0 0 0 0 0 irefcore vbdcore pairoff pairoff 0 vco_core",
              "vpairoff pairoff 0 0.6",
              "rholdp outp pairoff 1meg",
              "rholdn outn pairoff 1meg",
              "itest outn outp dc 0 ac 1",
              ".control", "set num_threads=1",
              "foreach index 1 2 3 4 5 6 7 8 9",
              "  altermod xcore.xvaractor_xv$index:dsubw tlevc = 1",
              "end",
              "tran 1n 1u 0 10n uic",
              "let common = (v(biasp) + v(biasn)) / 2",
              "meas tran vcm find common at=1u",
              "alter vpairoff dc = $&vcm",
              f"foreach tune {' '.join(str(point) for point in TUNE_POINTS)}",
              "  alter vtune dc = $tune",
              "  ac lin 2001 1.5g 3.5g",
              "  let zmag = mag(v(outp) - v(outn))",
              "  let zphase = ph(v(outp) - v(outn))",
              "  meas ac fres when zphase = 0",
              "  meas ac rres find zmag when zphase = 0",
              "  echo point $tune $&rres $&fres",
              "end", ".endc", ".end"]
    rows = tagged(run(folder, "tank", lines), "point", len(TUNE_POINTS))
    tune = np.array([row[0] for row in rows])
    resistance = np.array([row[1] for row in rows])
    frequency = np.array([row[2] for row in rows])
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * COIL_L)
    return tune, resistance, frequency, capacitance


def coil_conductance(frequency):
    """Parallel conductance of the series L-R coil at a frequency."""
    reactance = 2 * math.pi * frequency * COIL_L
    return COIL_R / (COIL_R ** 2 + reactance ** 2)


def sine_drive(folder, vdd, code, frequency, stop, name=None):
    """Fundamental current of the drawn core (pair, tail DAC and tank capacitors) under a growing sine.

    The sine is applied across the tank by a floating source, so the common mode and
    the tail node move as they do in oscillation. Returns amplitude, in-phase current
    delivered to the tank and effective capacitance, one row per cycle.
    """
    name = name or f"sine_{code}"
    lines = [f"pair under sine drive, code {code}"] + header() + [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "xiref iref ref_iref"]
    lines += [f"vbit{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(bits(code))]
    lines += ["xcore outp outn vtune b0 b1 b2 b3 b4 en iref vbd vbn vdd 0 vco_core",
              "xnbias vbn en vbd vdd 0 nbias",
              f"vtune vtune 0 {VTUNE}",
              f"bdrive outp outn v = {SINE_PEAK} * time / {stop} * sin(2 * pi * {frequency} * time)",
              ".option reltol=1e-3 method=trap",
              ".control", "set num_threads=1",
              "foreach index 1 2 3 4 5 6 7 8 9",
              "  altermod xcore.xvaractor_xv$index:dsubw tlevc = 1",
              "end",
              f"tran 2p {stop} 0 5p",
              f"wrdata {name}.txt i(bdrive) v(outp, outn)",
              ".endc", ".end"]
    run(folder, name, lines)
    return read_sine(os.path.join(folder, f"{name}.txt"), frequency, stop)


def read_sine(path, frequency, stop):
    """Amplitude, delivered in-phase current and effective capacitance of each whole cycle."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or data[-1, 0] < 0.99 * stop:
        raise BenchError(f"{path} is cut short")
    time, current, voltage = data[:, 0], data[:, 1], data[:, 3]
    period = 1 / frequency
    rows = []
    for cycle in range(1, int(stop / period) - 1):
        grid = np.linspace(cycle * period, (cycle + 1) * period, 256, endpoint=False)
        phase = 2 * math.pi * frequency * grid
        amplitude = 2 * np.mean(np.interp(grid, time, voltage) * np.sin(phase))
        # The source's current flows from outp through it to outn, so the pair's current
        # into outp counts positive and the capacitors' current negative
        delivered = 2 * np.mean(np.interp(grid, time, current) * np.sin(phase))
        reactive = -2 * np.mean(np.interp(grid, time, current) * np.cos(phase))
        rows.append((amplitude, delivered, reactive / (2 * math.pi * frequency * amplitude)))
    return np.array(rows)


def balance(rows):
    """Amplitude at which the delivered fundamental meets the coil's loss, or 0.

    The coil's loss is taken at the frequency that each cycle's effective capacitance gives.
    """
    amplitude, delivered, capacitance = rows[:, 0], rows[:, 1], rows[:, 2]
    frequency = 1 / (2 * math.pi * np.sqrt(COIL_L * capacitance))
    surplus = delivered - amplitude * coil_conductance(frequency)
    ahead = np.nonzero(surplus > 0)[0]
    if len(ahead) == 0:
        return 0.0
    last = ahead[-1]
    if last == len(rows) - 1:
        raise BenchError("the sine never reached the voltage limit")
    first, second = surplus[last], surplus[last + 1]
    return float(amplitude[last] + first / (first - second) * (amplitude[last + 1] - amplitude[last]))


def describing(tail, rp, gm_1ma, gm_exponent, current_gain, a_lim, clip_order, points=32, steps=40):
    """Amplitude of the model, the same equations as model/bauvco.va."""
    if tail <= 0:
        return 0.0
    drive = current_gain * tail
    g0 = gm_1ma * (tail / 1e-3) ** gm_exponent
    if g0 * rp <= 1:
        return 0.0
    angles = math.pi * (np.arange(points) + 0.5) / points
    low, high = 0.0, 4 / math.pi * drive * rp
    for _ in range(steps):
        middle = (low + high) / 2
        fundamental = 2 * drive * np.mean(np.tanh(g0 * middle / drive * np.cos(angles)) * np.cos(angles))
        if fundamental > middle / rp:
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    return amplitude / (1 + (amplitude / a_lim) ** clip_order) ** (1 / clip_order)


def dac_current(count, i_unit, i_half):
    """Tail current with count units on, the same law as model/bauvco.va."""
    count = np.asarray(count, dtype=float)
    return count * i_unit / (1 + np.sqrt(count * i_unit / i_half))


def fit_dac(currents):
    """i_unit and i_half of the DAC law from the currents at codes 0 to 31.

    The law gives 1/I = (1/i_unit) / N + (1/sqrt(i_unit i_half)) / sqrt(N), which is
    fitted by least squares on the relative error, so the few units near onset weigh
    as much as the full scale.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (32,) or not np.all(currents > 0):
        raise BenchError("the DAC fit needs 32 positive currents")
    count = np.arange(1, 33, dtype=float)
    matrix = np.column_stack([1 / count, 1 / np.sqrt(count)]) * currents[:, None]
    (inverse_unit, compression), *_ = np.linalg.lstsq(matrix, np.ones(32), rcond=None)
    if inverse_unit <= 0 or compression <= 0:
        raise BenchError(f"the DAC currents do not compress (fit {inverse_unit:.4g}, {compression:.4g})")
    i_unit = 1 / inverse_unit
    return float(i_unit), float(1 / (compression ** 2 * i_unit))


def fit_drive(targets, tail, rp, gm_1ma, gm_exponent):
    """current_gain, a_lim and clip order that best give the sine balance amplitudes."""
    best = None
    for clip_order in CLIP_ORDERS:
        for current_gain in np.arange(0.80, 2.00001, 0.02):
            for a_lim in np.arange(0.60, 1.80001, 0.02):
                error = 0.0
                for code, target in targets.items():
                    model = describing(tail[code], rp, gm_1ma, gm_exponent, current_gain, a_lim, clip_order)
                    error = max(error, abs(model - target) / max(0.1 * target, OSCILLATING_V))
                if best is None or error < best[0]:
                    best = (error, float(current_gain), float(a_lim), clip_order)
    return best


def model_run(folder, vdd, parameters):
    """Amplitude of the compiled model at every code, and its frequency at three vtune."""
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing: run make model")
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    lines = ["bauvco model", f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "vtune vtune 0 0.6"]
    lines += [f"vbit{index} b{index} 0 0" for index in range(5)]
    lines += ["nvco outp outn vtune b4 b3 b2 b1 b0 en amp freq vdd 0 vco",
              f".model vco bauvco_model {card}",
              ".control", f"pre_osdi {OSDI}"]
    for code in range(32):
        lines += [f"alter vbit{index} dc = {vdd * bit}" for index, bit in enumerate(bits(code))]
        lines += ["op", f"echo amplitude {code} $&v(amp)"]
    for tune in (0.1, 0.6, 1.1):
        lines += [f"alter vtune dc = {tune}", "op", f"echo frequency {tune} $&v(freq)"]
    lines += [".endc", ".end"]
    output = run(folder, "model", lines)
    amplitude = np.array([row[1] for row in tagged(output, "amplitude", 32)])
    frequency = {row[0]: row[1] for row in tagged(output, "frequency", 3)}
    return amplitude, frequency


def staircase(folder, vdd):
    """Settled differential peak amplitude of the extracted core at every code, stepping down."""
    plan = []
    start = 0.0
    for code in range(31, -1, -1):
        dwell = START_DWELL if code == 31 else ONSET_DWELL if code < ONSET_CODES else DWELL
        plan.append((code, start, start + dwell))
        start += dwell
    stop = start

    lines = ["core code staircase"] + header() + [
        f".include {ROOT}/build/fixtures/seed.sp",
        f"vsupply vdd 0 pwl(0 0 1n {vdd})", f"ven en 0 pwl(0 0 1n {vdd})", "xiref iref ref_iref",
        "vtune tunesource 0 0.6", "rtune tunesource vtune 1k"]
    for index in range(5):
        points = []
        level = None
        for code, begin, _ in plan:
            new = vdd * bits(code)[index]
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points.append(f"{begin:.6e} {level}")
                points.append(f"{begin + 50e-12:.6e} {new}")
            level = new
        lines += [f"vbit{index} drive{index} 0 pwl({' '.join(points)})", f"rbit{index} drive{index} b{index} 1k"]
    lines += ["xcore outp outn vtune b0 b1 b2 b3 b4 en iref vbd vbn vdd 0 vco_core",
              "xnbias vbn en vbd vdd 0 nbias",
              "xcoil outp outn coil",
              "xseed outp outn noise_seed",
              ".option reltol=1e-3 method=trap",
              ".control", "set num_threads=1",
              "foreach index 1 2 3 4 5 6 7 8 9",
              "  altermod xcore.xvaractor_xv$index:dsubw tlevc = 1",
              "end",
              "save outp outn",
              f"tran 2p {stop:.6e} 0 10p uic",
              "write staircase.raw outp outn",
              ".endc", ".end"]
    run(folder, "staircase", lines)

    waves = vcomeasure.read_raw(os.path.join(folder, "staircase.raw"))
    time = waves["time"]
    if time[-1] < 0.999 * stop:
        raise BenchError("the staircase stopped early")
    return staircase_levels(time, waves["v(outp)"] - waves["v(outn)"], plan)


def staircase_levels(time, difference, plan):
    """Settled amplitude and frequency at the end of each step of a staircase."""
    peaks_at, peaks = vcomeasure.envelope(time, difference)
    settled = np.zeros(32)
    frequency = np.zeros(32)
    for code, begin, end in plan:
        window = 2e-9
        levels = []
        for back in (2 * window, window, 0.0):
            inside = (peaks_at >= end - back - window) & (peaks_at <= end - back)
            levels.append(float(np.mean(peaks[inside])) if inside.any() else 0.0)
        settled[code] = max(vcomeasure.settled_level(*levels), 0.0)
        if levels[-1] > OSCILLATING_V:
            frequency[code] = vcomeasure.frequency(time, difference, end - 5e-9, end)
    return settled, frequency


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the blocks
    tail, common = tail_currents(folder, vdd)
    tune, resistance, resonance, capacitance = tank(folder, vdd)
    middle = list(tune).index(VTUNE)
    rp = float(resistance[middle])
    frequency = float(resonance[middle])

    # Drive the pair with a sine at chosen codes and balance it against the coil
    targets = {}
    small = {}
    large_c = {}
    for code, stop in SINE_CODES.items():
        rows = sine_drive(folder, vdd, code, frequency, stop)
        targets[code] = balance(rows)
        first = rows[np.argmin(np.abs(rows[:, 0] - 0.05))]
        small[code] = first[1] / first[0] + 1 / rp - coil_conductance(frequency)
        large_c[code] = float(np.interp(0.8, rows[:, 0], rows[:, 2])) if rows[:, 0].max() > 0.8 else None
        print(f"model_amp: code {code} sine balance {targets[code]:.4f} V, small-signal pair {small[code] * 1e3:.2f} mS",
              flush=True)

    # Fit the DAC law to the operating points
    i_unit, i_half = fit_dac(tail)
    modelled = dac_current(np.arange(1, 33), i_unit, i_half)
    dac_error = np.abs(modelled / tail - 1)
    print(f"model_amp: DAC i_unit {i_unit * 1e6:.2f} uA, i_half {i_half * 1e3:.2f} mA, "
          f"code 0 {dac_error[0] * 100:.2f}%, worst {dac_error.max() * 100:.2f}% at code {int(np.argmax(dac_error))}",
          flush=True)

    # Fit the pair and tank parameters
    codes = np.array(list(SINE_CODES))
    slope, offset = np.polyfit(np.log(modelled[codes] / 1e-3), np.log([small[code] for code in SINE_CODES]), 1)
    gm_exponent = float(min(max(slope, 0.0), 1.0))
    gm_1ma = float(math.exp(offset))

    # Fit the large-signal terms to the codes that the drive finds oscillating
    # Next to onset the balance is flat, and a drive at the tank's small-signal resonance
    # can find no surplus at a code where the core oscillates (code 3 at ss_hot and ff_hot).
    # Such a code gives no amplitude to fit, so the onset there comes from g0 alone.
    driven = {code: value for code, value in targets.items() if value > 0}
    for code in sorted(set(targets) - set(driven)):
        print(f"model_amp: code {code} left out of the large-signal fit, because its drive found no balance", flush=True)
    if len(driven) < 4:
        raise BenchError(f"only {len(driven)} driven codes oscillate, too few to fit")
    fit_error, current_gain, a_lim, clip_order = fit_drive(driven, modelled, rp, gm_1ma, gm_exponent)
    shift = [value - capacitance[middle] for value in large_c.values() if value is not None]
    c_shift = float(np.mean(shift)) if shift else 0.0
    c_mid = float(np.interp(VTUNE, tune, capacitance)) + c_shift
    c_swing = float(capacitance[0] - capacitance[-1]) / 2 / math.tanh(0.5 / 0.4)
    parameters = {
        "l_tank": COIL_L, "rp": rp, "c_mid": c_mid, "c_swing": c_swing, "v_mid": VTUNE, "v_width": 0.4,
        "v_cm": float(common[16]), "i_unit": i_unit, "i_half": i_half,
        "gm_1ma": gm_1ma, "gm_exponent": gm_exponent, "current_gain": current_gain, "a_lim": a_lim,
        "clip_order": clip_order,
    }
    with open(os.path.join(folder, "parameters.txt"), "w") as stream:
        for name, value in parameters.items():
            stream.write(f"{name} = {value:.6g}\n")

    # Run the model and check that it solves the same equations
    model, model_frequency = model_run(folder, vdd, parameters)
    for code in range(32):
        mirror = describing(modelled[code], rp, gm_1ma, gm_exponent, current_gain, a_lim, clip_order)
        if abs(mirror - model[code]) > 1e-3:
            raise BenchError(f"code {code}: the compiled model gives {model[code]:.4f} V, its equations {mirror:.4f} V")

    # Run the transistors and compare
    transistors, core_frequency = staircase(folder, vdd)
    ratios = np.abs(model - transistors) / np.maximum(0.1 * transistors, OSCILLATING_V)
    with open(os.path.join(folder, "amplitude.csv"), "w") as stream:
        stream.write("code,tail_ma,model_tail_ma,model_v,transistors_v,ratio\n")
        for code in range(32):
            stream.write(f"{code},{tail[code] * 1e3:.4f},{modelled[code] * 1e3:.4f},{model[code]:.4f},"
                         f"{transistors[code]:.4f},{ratios[code]:.3f}\n")
            print(f"model_amp: code {code:2d} tail {tail[code] * 1e3:.3f} mA (model {modelled[code] * 1e3:.3f}) "
                  f"model {model[code]:.4f} V transistors {transistors[code]:.4f} V ratio {ratios[code]:.2f}", flush=True)
    worst = int(np.argmax(ratios))

    print(f"err_ratio = {ratios[worst]:.4f}")
    print(f"worst_code = {worst}")
    print(f"oscillating_codes = {int(np.count_nonzero(transistors > OSCILLATING_V))}")
    print(f"amp_code31_v = {transistors[31]:.4f}")
    print(f"fit_ratio = {fit_error:.4f}")
    print(f"dac_i_unit_ua = {i_unit * 1e6:.3f}")
    print(f"dac_i_half_ma = {i_half * 1e3:.3f}")
    print(f"dac_fit_error_pct = {dac_error.max() * 100:.3f}")
    print(f"current_gain = {current_gain:.3f}")
    print(f"a_lim_v = {a_lim:.3f}")
    print(f"clip_order = {clip_order:.0f}")
    print(f"rp_ohm = {rp:.1f}")
    print(f"model_f_mid_ghz = {model_frequency[0.6]:.4f}")
    print(f"core_f_mid_ghz = {core_frequency[16] / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, vcomeasure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model_amp: {error}", file=sys.stderr)
        sys.exit(1)
