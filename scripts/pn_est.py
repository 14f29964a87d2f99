#!/usr/bin/env python3
"""Phase-noise estimate at the calibrated code"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import leeson  # noqa: E402
import vcomeasure as vm  # noqa: E402

LABEL = "estimate: Leeson with Rael's F, ngspice has no periodic noise analysis"
PART_LABEL = "input to the phase-noise estimate"

TUNE_V = 0.6
WEIGHTS = [16, 8, 4, 2, 1]
OFFSET_HZ = 1e6
CSV_OFFSETS_HZ = np.logspace(5, 7, 21)

# Search timing of amp_cal at 50 MHz, in ns from the first trial code
# Every trial after the first lasts four cycles, and the comparator is strobed
# 10 ns before the edge that keeps or clears the bit. amp_cal gives the first
# trial eight cycles to start from noise. From the kick six are enough, since
# vpk - vrep at 110 ns was within 0.1 mV of its value at 150 ns (tt, code 16).
FIRST_TRIAL_NS = 120
TRIAL_NS = 80
STROBE_LEAD_NS = 10
HOLD_NS = 50
WINDOW_NS = 20
SETTLED_V = 5e-3

# Deterministic start and restart of the tank
# A 0.3 pC pulse moves the 2.3 pF tank by about 0.13 V. A tenth of it at every
# later trial restarts a tank that a trial below the oscillation threshold let
# decay, since the simulation has no noise to do it.
KICK_A = 2e-3
RESTART_A = 0.2e-3
KICK_SHAPE_NS = (0.05, 0.1, 0.05)

STEP_CEILING = "5p"
NOISE_STEP_V = 1e-3

ERROR_PATTERNS = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|no such vector|unable to open|undefined parameter|too (few|many) parameters|"
    r"is not a valid|cannot open|failed!",
    re.I | re.M,
)


class EstimateError(Exception):
    pass


def log(message):
    print(f"pn_est: {message}", file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not value:
        raise EstimateError(f"SIGNOFF_{name} is not set")
    return value


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_PATTERNS.search(line)]


def parse_values(text, names):
    """Values that a deck echoed as 'pn_value NAME NUMBER'; every name must be there, once and finite."""
    found = {}
    for name, number in re.findall(r"(?m)^pn_value\s+(\w+)\s+(\S+)\s*$", text):
        if name in found:
            raise EstimateError(f"{name} was echoed twice")
        try:
            found[name] = float(number)
        except ValueError:
            raise EstimateError(f"{name} echoed as '{number}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise EstimateError(f"ngspice printed no value for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise EstimateError(f"{name} is {found[name]}")
    return found


def parse_strobes(text):
    """(trial code, vpk - vrep) at each strobe, in order."""
    strobes = []
    for code, margin in re.findall(r"(?m)^pn_strobe\s+(\S+)\s+(\S+)\s*$", text):
        try:
            strobes.append((int(round(float(code))), float(margin)))
        except ValueError:
            raise EstimateError(f"unreadable strobe line: {code} {margin}") from None
    if len(strobes) != len(WEIGHTS):
        raise EstimateError(f"{len(strobes)} strobes read, {len(WEIGHTS)} expected")
    return strobes


def replay_search(strobes):
    """Code that amp_cal keeps for the strobed decisions: a bit is cleared where vpk reads above vrep."""
    code = 0
    for weight, (trial, margin) in zip(WEIGHTS, strobes):
        code += weight
        if trial != code:
            raise EstimateError(f"trial code {trial} where the search tries {code}")
        if not math.isfinite(margin):
            raise EstimateError(f"strobe of code {trial} read {margin}")
        if margin > 0:
            code -= weight
    return code


def run_ngspice(deck, text):
    """Write and run one deck in batch, and return its log."""
    deck.write_text(text)
    log_path = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                  stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise EstimateError(f"ngspice could not start: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    output = log_path.read_text(errors="replace")
    problems = ngspice_errors(output)
    if done.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {done.returncode}"
        raise EstimateError(f"{deck.name} failed: {detail}; see {log_path}")
    log(f"{deck.name} ran in {seconds:.1f} s of CPU")
    return output


def preamble(title, header, netlist):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/fixtures/coil.sp",
        f".include {ROOT}/benches/fixtures/refs.sp",
        "",
    ])


def code_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines += [f"vbit{bit} drive{bit} 0 {level}", f"rbit{bit} drive{bit} b{bit} 1k"]
    return "\n".join(lines)


def varactor_fix(instance):
    return "\n".join([
        "* Set the kit's varactor well diode to TLEVC = 1",
        "* Its default temperature law drives the junction potential negative above about 52 C.",
        "foreach index 1 2 3 4 5 6 7 8 9",
        f"  altermod {instance}.xvaractor_xv$index:dsubw tlevc = 1",
        "end",
    ])


def trial_times():
    """Start and strobe time of each trial, and the end of the run, in ns."""
    starts = [0] + [FIRST_TRIAL_NS + TRIAL_NS * index for index in range(len(WEIGHTS) - 1)]
    strobes = [start + (FIRST_TRIAL_NS if index == 0 else TRIAL_NS) - STROBE_LEAD_NS
               for index, start in enumerate(starts)]
    final = strobes[-1] + STROBE_LEAD_NS
    return starts, strobes, final, final + HOLD_NS


def kick_waveform(starts):
    rise, flat, fall = KICK_SHAPE_NS
    points = ["0 0"]
    for index, start in enumerate(starts):
        level = KICK_A if index == 0 else RESTART_A
        begin = start + 1
        times = [begin, begin + rise, begin + rise + flat, begin + rise + flat + fall]
        points += [f"{time:.4f}n {value:g}" for time, value in zip(times, [0, level, level, 0])]
    return " ".join(points)


def search_deck(corner, header, netlist, vdd):
    """Core, nbias, detector and LO path through the search's trials, stopping at every strobe and edge."""
    starts, strobes, final, end = trial_times()
    control = [
        ".control",
        varactor_fix("xcore"),
        "",
        "* Run the trials",
        "* At each strobe vpk is compared with vrep, with no comparator offset. At the",
        "* next edge the bit under trial is cleared if vpk read above vrep, and the next bit is set.",
        "save outp outn vpk vrep",
        f"let code = {WEIGHTS[0]}",
        f"stop when time = {strobes[0]}n",
        f"tran 2p {end}n 0 {STEP_CEILING}",
    ]
    for index, weight in enumerate(WEIGHTS):
        edge = starts[index + 1] if index + 1 < len(WEIGHTS) else final
        control += [
            "let last = length(time) - 1",
            "let margin = v(vpk)[last] - v(vrep)[last]",
            'echo "pn_strobe $&code $&margin"',
            "let clear = margin gt 0",
            "delete all",
            f"stop when time = {edge}n",
            "resume",
            "if clear",
            f"  alter vbit{4 - index} dc = 0",
            f"  let code = code - {weight}",
            "end",
        ]
        if index + 1 < len(WEIGHTS):
            control += [
                f"alter vbit{3 - index} dc = {vdd}",
                f"let code = code + {WEIGHTS[index + 1]}",
                "delete all",
                f"stop when time = {strobes[index + 1]}n",
                "resume",
            ]
        else:
            control += ["delete all", "resume"]
    control += [
        'echo "pn_value code $&code"',
        "write search.raw outp outn vpk vrep",
        ".endc",
        ".end",
    ]
    body = f"""
* Supply, enable, tuning and references
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtune_src vtune_gen 0 {TUNE_V}
rtune vtune_gen vtune 1k
xiref iref ref_iref
xvrefn vrefn ref_vref level={{vrefn_v}}
xvrefp vrefp ref_vref level={{vrefp_v}}

* Code pins, first trial
{code_sources(WEIGHTS[0], vdd)}

* Core with its bias, detector and LO path as in the macro
* The pin buffer behind div2 is left out, two stages away from the tank.
xcoil outp outn coil
xcore outp outn vtune b0 b1 b2 b3 b4 en iref vbd vbn vdd 0 vco_core
xnbias vbn en vbd vdd 0 nbias
xdet outp outn vrefn vrefp vbd en vpk vrep vdd 0 detector
xlop outp lo_p_int en vdd 0 lo_buffer
xlon outn lo_n_int en vdd 0 lo_buffer
xdiv lo_p_int div2_q en vdd 0 div2
xdummy lo_n_int dummy_q en vdd 0 div2
xdrvp lo_p_int lo_p vdd 0 lo_driver
xdrvn lo_n_int lo_n vdd 0 lo_driver
cloadp lo_p 0 50f
cloadn lo_n 0 50f

* Kick the tank
ikick outn outp pwl({kick_waveform(starts)})

"""
    return preamble(f"pn_est search at {corner}", header, netlist) + body + "\n".join(control) + "\n"


def pair_devices(netlist):
    """Kit device lines of the extracted pair's NMOS and PMOS on the tank, as (model, parameters)."""
    text = Path(netlist).read_text(errors="replace")
    block = re.search(r"(?ims)^\.subckt\s+vco_pair\b(.*?)^\.ends", text)
    if not block:
        raise EstimateError(f"{netlist} holds no vco_pair")
    found = {"sg13_lv_nmos": set(), "sg13_lv_pmos": set()}
    rail = {"sg13_lv_nmos": "tail", "sg13_lv_pmos": "vdd"}
    for line in block[1].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in found:
            continue
        # The routing resistance leaves each device on a terminal node of its own (outp_nmos)
        channel = {words[1].lower(), words[3].lower()}
        on_tank = any(re.fullmatch(r"out[pn](_\w+)?", node) for node in channel)
        if on_tank and rail[words[5]] in channel:
            found[words[5]].add(" ".join(words[6:]))
    for model, lines in found.items():
        if len(lines) != 1:
            raise EstimateError(f"expected one {model} geometry on the tank in vco_pair, found {len(lines)}")
    return {model: lines.pop() for model, lines in found.items()}


def bias_deck(corner, header, netlist, vdd, code, frequency, devices):
    """Operating point of the extracted DAC and pair at the code, the DAC's g_do and the pair devices' noise."""
    nmos = devices["sg13_lv_nmos"]
    pmos = devices["sg13_lv_pmos"]
    step = NOISE_STEP_V
    return preamble(f"pn_est bias at {corner}", header, netlist) + f"""
* Supply, enable and reference
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref

* Code pins at the calibrated code
{code_sources(code, vdd)}

* DAC, nbias and pair, coil for the DC path
xdac dactail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac
xnbias vbn en vbd vdd 0 nbias
xpair outp outn tail vbn vdd 0 vco_pair
xcoil outp outn coil
vsense tail dactail 0

* Copy the DAC with its tail forced
xdaccopy forced b0 b1 b2 b3 b4 en irefcopy vbdcopy vdd 0 tail_dac
xirefcopy irefcopy ref_iref
vforce forced 0 0

* Copy a pair NMOS, its drain current read through a noiseless 1 ohm transresistance
xnoisen ndrain ngate nsource 0 sg13_lv_nmos {nmos}
vngate ngate 0 0.5 ac 1
vnsource nsource 0 0.2
vndrain nfeed 0 0.6
vnmeter nfeed ndrain 0
hnout nout 0 vnmeter 1

* Copy a pair PMOS the same way
xnoisep pdrain pgate psource psource sg13_lv_pmos {pmos}
vpgate pgate 0 0.6 ac 1
vpsource psource 0 {vdd}
vpdrain pfeed 0 0.6
vpmeter pfeed pdrain 0
hpout pout 0 vpmeter 1

.control
* Operate at the code
op
let vcm = (v(outp) + v(outn)) / 2
set vcm = $&vcm
set vtail = $&v(tail)
set vbn = $&v(vbn)
let itail = i(vsense)
echo "pn_value vcm_op $&vcm"
echo "pn_value vtail $&v(tail)"
echo "pn_value vbn $&v(vbn)"
echo "pn_value itail $&itail"

* Find the DAC's conductance at zero drain-source voltage
alter vforce dc = {step}
op
set iup = $&i(vforce)
alter vforce dc = -{step}
op
let gdo_tail = (i(vforce) - $iup) / {2 * step}
echo "pn_value gdo_tail $&gdo_tail"

* Bias both pair copies at the operating point, drain at the source for g_do
alter vngate dc = $vbn
alter vnsource dc = $vtail
alter vpgate dc = $vcm
alter vndrain dc = $vtail + {step}
alter vpdrain dc = {vdd} + {step}
op
set inup = $&i(vnmeter)
set ipup = $&i(vpmeter)
alter vndrain dc = $vtail - {step}
alter vpdrain dc = {vdd} - {step}
op
let gdo_n = ($inup - i(vnmeter)) / {2 * step}
let gdo_p = ($ipup - i(vpmeter)) / {2 * step}
echo "pn_value gdo_n $&gdo_n"
echo "pn_value gdo_p $&gdo_p"

* Read the drain current and noise of each copy at the operating point
alter vndrain dc = $vcm
alter vpdrain dc = $vcm
op
echo "pn_value id_n $&i(vnmeter)"
echo "pn_value id_p $&i(vpmeter)"
noise v(nout) vngate lin 2 {frequency:.6e} {frequency * 1.001:.6e}
setplot previous
let density = onoise_spectrum[0]
echo "pn_value noise_n $&density"
noise v(pout) vpgate lin 2 {frequency:.6e} {frequency * 1.001:.6e}
setplot previous
let density = onoise_spectrum[0]
echo "pn_value noise_p $&density"
.endc
.end
"""


def tank_deck(corner, header, netlist, vdd, vcm):
    """AC of the loaded tank with the pair off at the oscillation's common mode, as the tank bench reads Rp and Q."""
    return preamble(f"pn_est tank at {corner}", header, netlist) + f"""
* Supply, enable, tuning and references
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtune_src vtune_gen 0 {TUNE_V}
rtune vtune_gen vtune 1k
xiref iref ref_iref
xvrefn vrefn ref_vref level={{vrefn_v}}
xvrefp vrefp ref_vref level={{vrefp_v}}

* Core with the pair and DAC off at the tank common mode
* Its vdd and vbn pins sit on the common-mode source and its enable and code pins
* are low, so the pair's capacitance and losses load the tank without any gm.
xcoil outp outn coil
xcore outp outn vtune 0 0 0 0 0 0 iref vbd pairoff pairoff 0 vco_core
vpairoff pairoff 0 {vcm:.6f}
rholdp outp pairoff 1meg
rholdn outn pairoff 1meg

* Detector and LO path, powered
xdet outp outn vrefn vrefp vbd en vpk vrep vdd 0 detector
xlop outp lo_p_int en vdd 0 lo_buffer
xlon outn lo_n_int en vdd 0 lo_buffer
xdiv lo_p_int div2_q en vdd 0 div2
xdummy lo_n_int dummy_q en vdd 0 div2
xdrvp lo_p_int lo_p vdd 0 lo_driver
xdrvn lo_n_int lo_n vdd 0 lo_driver
cloadp lo_p 0 50f
cloadn lo_n 0 50f

* Differential test current
itest outn outp dc 0 ac 1

.control
{varactor_fix("xcore")}

ac lin 2001 1.5g 3.5g
let z = v(outp) - v(outn)
let zmag = mag(z)
let zphase = ph(z)
meas ac fres when zphase = 0
meas ac zpeak max zmag
meas ac rres find zmag when zphase = 0
let edge = zpeak / sqrt(2)
meas ac fedge1 when zmag = $&edge rise = 1
meas ac fedge2 when zmag = $&edge fall = 1
let q = fres / (fedge2 - fedge1)
echo "pn_value rp $&rres"
echo "pn_value q $&q"
echo "pn_value fres $&fres"
.endc
.end
"""


def read_search(path, hold_start, end):
    """Amplitude, frequency and common mode over the last window of the hold, and whether it had settled."""
    waves = vm.read_raw(path)
    for name in ("time", "v(outp)", "v(outn)"):
        if name not in waves:
            raise EstimateError(f"{path} lacks {name}")
    time = waves["time"]
    if time[-1] < end * 0.999:
        raise EstimateError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    difference = waves["v(outp)"] - waves["v(outn)"]
    start = end - WINDOW_NS * 1e-9
    if start - WINDOW_NS * 1e-9 < hold_start:
        raise EstimateError("the hold is too short for two amplitude windows")
    amplitude = vm.peak_amplitude(time, difference, start, end)
    earlier = vm.peak_amplitude(time, difference, start - WINDOW_NS * 1e-9, start)
    frequency = vm.frequency(time, difference, start, end)
    edges = vm.whole_cycles(time, difference, start, end)
    common = vm.cycle_average(time, (waves["v(outp)"] + waves["v(outn)"]) / 2, edges)
    return amplitude, earlier, frequency, common


def estimate(parts, temperature):
    factor = leeson.rael_factor(parts["gamma"], parts["tail_a"], parts["rp"], parts["amp"], parts["gdo_tail"])
    noise = {offset: leeson.phase_noise_dbc(offset, temperature, factor, parts["amp"], parts["rp"], parts["q"],
                                            parts["f0"]) for offset in [OFFSET_HZ, *CSV_OFFSETS_HZ]}
    return factor, noise


def write_csv(path, noise):
    lines = ["offset_hz,pn_dbc_hz_estimate"]
    lines += [f"{offset:.6g},{noise[offset]:.3f}" for offset in CSV_OFFSETS_HZ]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(setting("DIR"))
    header = Path(setting("HEADER"))
    netlist = Path(setting("NETLIST"))
    corner = setting("CORNER")
    vdd = float(setting("VDD"))
    temperature = float(setting("TEMP")) + 273.15
    for path in (folder, header, netlist):
        if not path.exists():
            raise EstimateError(f"{path} does not exist")
    devices = pair_devices(netlist)

    # Find the calibrated code
    log(f"{corner}: running the search on the extracted core from a kick, {vdd} V, {temperature - 273.15:g} C")
    starts, strobes, final, end = trial_times()
    text = run_ngspice(folder / "pn_search.sp", search_deck(corner, header, netlist, vdd))
    found = parse_strobes(text)
    for index, (trial, margin) in enumerate(found):
        verdict = "cleared" if margin > 0 else "kept"
        log(f"{corner}: trial {index + 1} at code {trial}, strobe {strobes[index]} ns, vpk - vrep "
            f"{margin * 1e3:+.2f} mV, bit {verdict}")
    code = replay_search(found)
    echoed = parse_values(text, ["code"])["code"]
    if int(round(echoed)) != code:
        raise EstimateError(f"the deck ended at code {echoed:g}, the strobes give {code}")
    log(f"{corner}: calibrated code {code} (comparator offset neglected)")

    # Read the oscillation at the code
    amplitude, earlier, frequency, common = read_search(folder / "search.raw", final * 1e-9, end * 1e-9)
    log(f"{corner}: amplitude {amplitude:.4f} V ({earlier:.4f} V one window earlier), "
        f"{frequency / 1e9:.4f} GHz, common mode {common:.4f} V")
    if abs(amplitude - earlier) > SETTLED_V:
        raise EstimateError(f"the amplitude moved {abs(amplitude - earlier) * 1e3:.1f} mV over the last windows")

    # Measure the operating point, tail conductance and pair noise
    text = run_ngspice(folder / "pn_bias.sp", bias_deck(corner, header, netlist, vdd, code, frequency, devices))
    bias = parse_values(text, ["vcm_op", "vtail", "vbn", "itail", "gdo_tail", "gdo_n", "gdo_p", "id_n", "id_p",
                               "noise_n", "noise_p"])
    four_kt = 4 * leeson.BOLTZMANN * temperature
    for name in ("itail", "gdo_tail", "gdo_n", "gdo_p"):
        if bias[name] <= 0:
            raise EstimateError(f"{name} is {bias[name]:g}, not positive")
    gamma_n = bias["noise_n"] ** 2 / (four_kt * bias["gdo_n"])
    gamma_p = bias["noise_p"] ** 2 / (four_kt * bias["gdo_p"])
    log(f"{corner}: tail {bias['itail'] * 1e3:.3f} mA at {bias['vtail']:.3f} V, vbn {bias['vbn']:.3f} V, "
        f"DC common mode {bias['vcm_op']:.3f} V")
    log(f"{corner}: pair NMOS {abs(bias['id_n']) * 1e3:.3f} mA, g_do {bias['gdo_n'] * 1e3:.2f} mS, gamma {gamma_n:.3f}; "
        f"PMOS {abs(bias['id_p']) * 1e3:.3f} mA, g_do {bias['gdo_p'] * 1e3:.2f} mS, gamma {gamma_p:.3f}")

    # Read Rp and Q of the loaded tank at the oscillation's common mode
    text = run_ngspice(folder / "pn_tank.sp", tank_deck(corner, header, netlist, vdd, common))
    tank = parse_values(text, ["rp", "q", "fres"])
    if tank["rp"] <= 0 or tank["q"] <= 0:
        raise EstimateError(f"tank Rp {tank['rp']:g} ohm and Q {tank['q']:g} must be positive")
    log(f"{corner}: tank Rp {tank['rp']:.1f} ohm, Q {tank['q']:.2f}, resonance {tank['fres'] / 1e9:.4f} GHz")

    # Estimate and report
    parts = {"gamma": max(gamma_n, gamma_p), "tail_a": bias["itail"], "rp": tank["rp"], "q": tank["q"],
             "amp": amplitude, "f0": frequency, "gdo_tail": bias["gdo_tail"]}
    factor, noise = estimate(parts, temperature)
    write_csv(folder / "pn_est.csv", noise)
    log(f"{corner}: wrote {folder / 'pn_est.csv'}, the estimate from 100 kHz to 10 MHz")

    figures = [
        ("pn_1mhz_dbc", f"{noise[OFFSET_HZ]:.2f}", LABEL),
        ("code_n", f"{code}", f"calibrated code, {PART_LABEL}"),
        ("q", f"{tank['q']:.3f}", f"loaded tank Q from AC, {PART_LABEL}"),
        ("rp_ohm", f"{tank['rp']:.1f}", f"loaded tank Rp from AC, {PART_LABEL}"),
        ("amp_v", f"{amplitude:.4f}", f"differential peak from transient, {PART_LABEL}"),
        ("f0_ghz", f"{frequency / 1e9:.4f}", f"oscillation frequency from transient, {PART_LABEL}"),
        ("gamma", f"{parts['gamma']:.3f}", f"larger of the pair devices' noise over 4kT g_do, {PART_LABEL}"),
        ("gamma_n", f"{gamma_n:.3f}", f"pair NMOS, {PART_LABEL}"),
        ("gamma_p", f"{gamma_p:.3f}", f"pair PMOS, {PART_LABEL}"),
        ("gdo_tail_ms", f"{bias['gdo_tail'] * 1e3:.2f}", f"tail DAC at zero drain-source voltage, {PART_LABEL}"),
        ("rael_f", f"{factor:.3f}", f"Rael's noise factor, {PART_LABEL}"),
        ("tail_ma", f"{bias['itail'] * 1e3:.4f}", f"tail DAC current at the code, {PART_LABEL}"),
        ("temp_k", f"{temperature:.2f}", PART_LABEL),
    ]
    for name, value, note in figures:
        print(f"{name} = {value} ({note})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EstimateError, vm.MeasureError, ValueError, OSError) as error:
        log(f"no estimate: {error}")
        sys.exit(1)
