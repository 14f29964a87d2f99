"""Tests of the phase-noise estimate"""

import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "pn_est.py"
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE))

import leeson  # noqa: E402
import pn_est  # noqa: E402
from rawfile import write_raw  # noqa: E402

# Worked case at ss_hot
# T = 358 K, A = 0.75 V, Rp = 230 ohm, Q = 7.5, gamma = 1, g_do = 45 mS, f0 = 2.44 GHz.
# I = pi A / (4 Rp) = 2.5612 mA, so 2 gamma I Rp / (pi A) = 0.5 exactly, and the tail
# term is (4/9)(0.045)(230) = 4.6, which gives F = 6.1.
# Psig = 0.75^2 / 460 = 1.222826e-3 W.
# 2 k T F = 2 (1.380649e-23)(358)(6.1) = 6.030123e-20 J.
# 2 k T F / Psig = 4.931300e-17 /Hz.
# f0 / (2 Q df) = 2.44e9 / 15e6 = 162.6667, squared 26460.44.
# L = 10 log10(4.931300e-17 * 26460.44) = 10 log10(1.304844e-12) = -118.844 dBc/Hz.
TEMPERATURE = 358.0
AMPLITUDE = 0.75
RP = 230.0
Q = 7.5
GAMMA = 1.0
GDO_TAIL = 45e-3
F0 = 2.44e9
TAIL = math.pi * AMPLITUDE / (4 * RP)
EXPECTED_FACTOR = 6.1
EXPECTED_DBC = -118.844


def known_case(**change):
    values = dict(offset=1e6, temperature=TEMPERATURE, factor=EXPECTED_FACTOR, amplitude=AMPLITUDE, rp=RP, q=Q, f0=F0)
    values.update(change)
    return leeson.phase_noise_dbc(**values)


def test_rael_factor_of_the_worked_case():
    factor = leeson.rael_factor(GAMMA, TAIL, RP, AMPLITUDE, GDO_TAIL)
    assert factor == pytest.approx(EXPECTED_FACTOR, abs=1e-9)


def test_phase_noise_of_the_worked_case():
    assert known_case() == pytest.approx(EXPECTED_DBC, abs=0.01)


def test_factor_of_two_in_offset_q_or_power_moves_the_estimate():
    assert known_case(offset=2e6) == pytest.approx(EXPECTED_DBC - 20 * math.log10(2), abs=0.01)
    assert known_case(q=2 * Q) == pytest.approx(EXPECTED_DBC - 20 * math.log10(2), abs=0.01)
    assert known_case(amplitude=AMPLITUDE * math.sqrt(2)) == pytest.approx(EXPECTED_DBC - 10 * math.log10(2), abs=0.01)
    assert known_case(rp=2 * RP) == pytest.approx(EXPECTED_DBC + 10 * math.log10(2), abs=0.01)


def test_noise_factor_and_temperature_scale_the_estimate():
    assert known_case(factor=2 * EXPECTED_FACTOR) == pytest.approx(EXPECTED_DBC + 10 * math.log10(2), abs=0.01)
    assert known_case(temperature=TEMPERATURE / 2) == pytest.approx(EXPECTED_DBC - 10 * math.log10(2), abs=0.01)


def test_nonpositive_inputs_are_refused():
    with pytest.raises(ValueError):
        known_case(q=0)
    with pytest.raises(ValueError):
        leeson.rael_factor(GAMMA, 0.0, RP, AMPLITUDE, GDO_TAIL)


def test_search_replay_in_both_directions():
    # Clear 16, keep 8, 4, 2 and 1 at tt; keep 16, clear 8 and 4, keep 2 and 1 at ss_cold.
    tt = [(16, 0.008), (8, -0.05), (12, -0.02), (14, -0.004), (15, -0.001)]
    ss_cold = [(16, -0.02), (24, 0.03), (20, 0.006), (18, -0.003), (19, -0.0005)]
    assert pn_est.replay_search(tt) == 15
    assert pn_est.replay_search(ss_cold) == 19


def test_search_replay_refuses_a_wrong_trial_code():
    with pytest.raises(pn_est.EstimateError):
        pn_est.replay_search([(16, 0.008), (24, -0.05), (12, -0.02), (14, -0.004), (15, -0.001)])


def test_missing_strobe_fails():
    text = "\n".join(f"pn_strobe {code} -1e-3" for code in (16, 24, 28, 30))
    with pytest.raises(pn_est.EstimateError):
        pn_est.parse_strobes(text)


def test_garbled_or_missing_values_fail():
    with pytest.raises(pn_est.EstimateError):
        pn_est.parse_values("pn_value rp 2.7e2\npn_value q\n", ["rp", "q"])
    with pytest.raises(pn_est.EstimateError):
        pn_est.parse_values("pn_value rp 2.7e2\npn_value q 9.0e\n", ["rp", "q"])
    with pytest.raises(pn_est.EstimateError):
        pn_est.parse_values("pn_value rp nan\npn_value q 9.0\n", ["rp", "q"])
    assert pn_est.parse_values("pn_value rp 2.7e2\npn_value q 9.0\n", ["rp", "q"]) == {"rp": 270.0, "q": 9.0}


def test_ngspice_error_lines_are_found():
    assert pn_est.ngspice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert pn_est.ngspice_errors("Error: no such vector fres\n")
    assert not pn_est.ngspice_errors("tran simulation interrupted\npn_value code 15\n")


PAIR_NETLIST = """\
.subckt vco_pair outp outn tail vbn vdd vss
X0 outn gate1 tail vss sg13_lv_nmos w=60u l=0.13u ng=40
X5 outp gate2 tail vss sg13_lv_nmos w=60u l=0.13u ng=40
X2 outn outp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40
X7 outp outn vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40
.ends
"""


def run_with_fake_ngspice(tmp_path, body):
    """Run pn_est.py with an ngspice stand-in on PATH whose behaviour is body (Python)."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys\nsys.path.insert(0, {str(HERE)!r})\n" + textwrap.dedent(body))
    fake.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PAIR_NETLIST)
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    print(f"running pn_est.py against a stand-in ngspice in {tmp_path}")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=HERE.parent, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_script_fails_on_garbled_ngspice_output(tmp_path):
    done = run_with_fake_ngspice(tmp_path, """
        print("pn_strobe 16 0.0#8")
        print("pn_value code fifteen")
    """)
    assert done.returncode != 0
    assert "pn_1mhz_dbc" not in done.stdout


def test_script_fails_on_empty_ngspice_output(tmp_path):
    done = run_with_fake_ngspice(tmp_path, "pass\n")
    assert done.returncode != 0
    assert "pn_1mhz_dbc" not in done.stdout


def test_script_fails_on_ngspice_error_exit(tmp_path):
    done = run_with_fake_ngspice(tmp_path, """
        print("doAnalyses: TRAN:  Timestep too small")
        sys.exit(1)
    """)
    assert done.returncode != 0
    assert "pn_1mhz_dbc" not in done.stdout


def test_script_fails_on_truncated_raw_file(tmp_path):
    done = run_with_fake_ngspice(tmp_path, """
        import numpy as np
        from rawfile import write_raw
        for code, margin in [(16, 0.008), (8, -0.05), (12, -0.02), (14, -0.004), (15, -0.001)]:
            print(f"pn_strobe {code} {margin}")
        print("pn_value code 15")
        time = np.arange(0, 560e-9, 5e-12)
        wave = 0.4 * np.sin(2 * np.pi * 2.42e9 * time)
        write_raw("search.raw", {"time": time, "v(outp)": 0.7 + wave, "v(outn)": 0.7 - wave}, cut=4000)
    """)
    assert done.returncode != 0
    assert "pn_1mhz_dbc" not in done.stdout


def test_script_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=HERE.parent, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "pn_1mhz_dbc" not in done.stdout


def test_csv_spans_the_offsets(tmp_path):
    parts = {"gamma": GAMMA, "tail_a": TAIL, "rp": RP, "q": Q, "amp": AMPLITUDE, "f0": F0, "gdo_tail": GDO_TAIL}
    factor, noise = pn_est.estimate(parts, TEMPERATURE)
    assert factor == pytest.approx(EXPECTED_FACTOR)
    assert noise[1e6] == pytest.approx(EXPECTED_DBC, abs=0.01)
    path = tmp_path / "pn_est.csv"
    pn_est.write_csv(path, noise)
    rows = np.loadtxt(path, delimiter=",", skiprows=1)
    assert rows[0, 0] == pytest.approx(1e5) and rows[-1, 0] == pytest.approx(1e7)
    assert np.all(np.diff(rows[:, 1]) < 0)
    assert rows[-1, 1] - rows[0, 1] == pytest.approx(-40, abs=0.01)


# The same pair behind the tank routing's resistance, with its devices on terminal nodes and a dummy
PAIR_WITH_ROUTING = (PAIR_NETLIST
                     .replace("X0 outn ", "X0 outn_nmos ").replace("X5 outp ", "X5 outp_nmos ")
                     .replace("X2 outn outp ", "X2 outn_pmos outp_gate ").replace("X7 outp outn ", "X7 outp_pmos outn_gate ")
                     .replace(".ends", "X89 tail tail tail vss sg13_lv_nmos w=3u l=0.13u ng=2\n"
                              "Rroutp0 outp outp_nmos 5.09\nRroutp1 outp outp_pmos 1.49\n.ends"))


def test_pair_devices_on_routing_terminals(tmp_path):
    # Each device sits on a terminal node behind the routing resistance, and the dummy is skipped
    path = tmp_path / "pair.spice"
    path.write_text(PAIR_WITH_ROUTING)
    devices = pn_est.pair_devices(path)
    assert devices["sg13_lv_nmos"] == "w=60u l=0.13u ng=40"
    assert devices["sg13_lv_pmos"] == "w=200u l=0.13u ng=40"


def test_pair_devices_off_the_tank_fail(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR_WITH_ROUTING.replace("outn_nmos", "drain2").replace("outp_nmos", "drain1"))
    with pytest.raises(pn_est.EstimateError):
        pn_est.pair_devices(path)
