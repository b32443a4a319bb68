"""Known-answer tests of the measurement scripts that the benches source."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# parallel RLC driven by iin; the current in R is an exact band-pass
BANDPASS = (CASES / "bandpass.sp.in").read_text()

TONE = (CASES / "tone.sp.in").read_text()


def run(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)", log, re.MULTILINE)
    assert match, f"no {name} in the log:\n{log[-2000:]}"
    return float(match.group(1))


def bandpass(f0, q, split):
    w0 = 2 * math.pi * f0
    inductance = 1 / (w0 ** 2 * 1e-6)
    resistance = q * math.sqrt(inductance / 1e-6)
    # a second equal branch halves the sensed current and keeps Q
    if split:
        return BANDPASS.format(f0=f0, q=q, inductance=inductance, r_sense=2 * resistance,
                               shunt=f"r2 a 0 {2 * resistance}")
    return BANDPASS.format(f0=f0, q=q, inductance=inductance, r_sense=resistance, shunt="")


@pytest.mark.parametrize("f0, q, split, gain", [
    (75.0, 0.94, False, 0.0),
    (60.0, 1.10, True, -6.0206),
    (110.0, 0.80, False, 0.0),
])
def test_peak_known_bandpass(tmp_path, f0, q, split, gain):
    code, log = run(tmp_path, bandpass(f0, q, split))
    assert code == 0, log[-2000:]
    assert figure(log, "f0") == pytest.approx(f0, rel=2e-3, abs=0)
    assert figure(log, "q") == pytest.approx(q, rel=5e-3, abs=0)
    assert figure(log, "gain") == pytest.approx(gain, abs=0.02)


def test_peak_clamps_a_missing_low_side(tmp_path):
    # f0 25 Hz and Q 0.5: the low -3 dB point, 10.4 Hz, lies below the sweep
    code, log = run(tmp_path, bandpass(25.0, 0.5, False))
    assert code == 0, log[-2000:]
    high = 25.0 * (math.sqrt(2) + 1)
    assert figure(log, "f0") == pytest.approx(25.0, rel=2e-3, abs=0)
    assert figure(log, "q") == pytest.approx(25.0 / (high - 20.0), rel=5e-3, abs=0)
    assert figure(log, "gain") == pytest.approx(0.0, abs=0.02)


FIRST_ORDER = (CASES / "first_order.sp.in").read_text()
HALF_POWER = 10 ** (-3.0103 / 10)


@pytest.mark.parametrize("corner", [60.0, 150.0])
def test_peak_of_a_lowpass_is_the_low_edge(tmp_path, corner):
    # current in R beside C: 1/(1 + j f/fc), largest at 20 Hz
    capacitance = 1 / (2 * math.pi * 100 * corner)
    code, log = run(tmp_path, FIRST_ORDER.format(kind="low-pass", reactance=f"c1 a 0 {capacitance}"))
    assert code == 0, log[-2000:]
    at_edge = 1 + (20.0 / corner) ** 2
    high = corner * math.sqrt(at_edge / HALF_POWER - 1)
    assert figure(log, "f0") == pytest.approx(20.0, rel=1e-4, abs=0)
    assert figure(log, "gain") == pytest.approx(-10 * math.log10(at_edge), abs=0.005)
    assert figure(log, "q") == pytest.approx(20.0 / (high - 20.0), rel=5e-3, abs=0)


@pytest.mark.parametrize("corner", [250.0, 100.0])
def test_peak_of_a_highpass_is_the_high_edge(tmp_path, corner):
    # current in R beside L: 1/(1 - j fc/f), largest at 300 Hz
    inductance = 100 / (2 * math.pi * corner)
    code, log = run(tmp_path, FIRST_ORDER.format(kind="high-pass", reactance=f"l1 a 0 {inductance}"))
    assert code == 0, log[-2000:]
    at_edge = 1 + (corner / 300.0) ** 2
    low = corner / math.sqrt(at_edge / HALF_POWER - 1)
    assert figure(log, "f0") == pytest.approx(300.0, rel=1e-4, abs=0)
    assert figure(log, "gain") == pytest.approx(-10 * math.log10(at_edge), abs=0.005)
    assert figure(log, "q") == pytest.approx(300.0 / (300.0 - low), rel=5e-3, abs=0)


@pytest.mark.parametrize("sense", [
    "vother a r 0",                          # no vsense at all
    "vother a r 0\nvsense idle 0 0\nridle idle 0 1k",  # vsense carries no current
])
def test_peak_fails_without_the_input(tmp_path, sense):
    text = bandpass(75.0, 0.94, False).replace("vsense a r 0", sense)
    code, log = run(tmp_path, text)
    assert "Error" in log or code != 0
    for name in ("f0", "q", "gain"):
        assert not re.search(rf"^{name} = [-+0-9.eE]+", log, re.MULTILINE)


@pytest.mark.parametrize("second, third", [(40e-12, 20e-12), (20e-12, 40e-12), (0.0, 0.0)])
def test_tone_known_harmonics(tmp_path, second, third):
    harmonics = (f"ih2 0 a dc 0 sin(0 {second} 150 0 0 0)\n"
                 f"ih3 0 a dc 0 sin(0 {third} 225 0 0 90)")
    code, log = run(tmp_path, TONE.format(harmonics=harmonics))
    assert code == 0, log[-2000:]
    assert figure(log, "amp") == pytest.approx(2e-9, rel=2e-3, abs=0)
    expected = 100 * math.hypot(second, third) / 2e-9
    assert figure(log, "thd") == pytest.approx(expected, abs=0.005)


def test_tone_fails_without_a_transient(tmp_path):
    text = TONE.format(harmonics="").replace("tran 16.6667u 320m 213.333m 16.6667u", "op")
    code, log = run(tmp_path, text)
    assert "Error" in log or code != 0
    assert not re.search(r"^amp = [-+0-9.eE]+", log, re.MULTILINE)


def test_tone_fails_on_a_short_window(tmp_path):
    text = TONE.format(harmonics="").replace("tran 16.6667u 320m 213.333m 16.6667u",
                                             "tran 16.6667u 266.667m 213.333m 16.6667u")
    code, log = run(tmp_path, text)
    assert "Error" in log
    assert not re.search(r"^amp = [-+0-9.eE]+", log, re.MULTILINE)


# the sense source shorts the resistor, so all of its noise current is read
NOISE = (CASES / "resistor_noise.sp.in").read_text()


@pytest.mark.parametrize("resistance", [1e6, 4e6])
def test_noise_band_known_resistor(tmp_path, resistance):
    code, log = run(tmp_path, NOISE.format(resistance=resistance))
    assert code == 0, log[-2000:]
    boltzmann = 1.380649e-23
    expected = math.sqrt(4 * boltzmann * 300.15 / resistance * (150 - 0.5))
    assert figure(log, "rms") == pytest.approx(expected, rel=5e-3, abs=0)


def test_noise_band_fails_without_the_input_source(tmp_path):
    code, log = run(tmp_path, NOISE.format(resistance=1e6).replace("iin 0 a", "isource 0 a"))
    assert "Error" in log or code != 0
    assert not re.search(r"^rms = [-+0-9.eE]+", log, re.MULTILINE)


SETTLE = (CASES / "settle.sp.in").read_text()


@pytest.mark.parametrize("supply_tau, out_tau", [(5e-3, 3e-3), (3e-3, 5e-3)])
def test_settle_takes_the_later_current(tmp_path, supply_tau, out_tau):
    text = SETTLE.format(supply_cap=supply_tau / 1e6, out_cap=out_tau / 1e6, stop="60m")
    code, log = run(tmp_path, text)
    assert code == 0, log[-2000:]
    # each current is 1 uA + 1 uA exp(-t/tau): inside 1% after tau ln 100
    expected = max(supply_tau, out_tau) * math.log(100)
    assert figure(log, "settle") == pytest.approx(expected, rel=1e-2, abs=0)


def test_settle_fails_when_still_moving(tmp_path):
    text = SETTLE.format(supply_cap=5e-9, out_cap=3e-9, stop="15m")
    code, log = run(tmp_path, text)
    assert "Error" in log
    assert not re.search(r"^settle = [-+0-9.eE]+", log, re.MULTILINE)


LOOP = (CASES / "two_pole_loop.sp.in").read_text()


def stab_measurement():
    return "\n".join(["set probe_v = vprobe", "set probe_i = iprobe", "set probe_in = p",
                      "set probe_out = pb", "source benches/tian.sp", 'echo "pm_deg = $tian_pm"'])


@pytest.mark.parametrize("gain, first_pole, second_pole", [(100.0, 10.0, 1000.0), (30.0, 20.0, 200.0)])
def test_stab_known_two_pole_loop(tmp_path, gain, first_pole, second_pole):
    # T = gain/((1 + s/p1)(1 + s/p2)); the first stage sets the DC gain
    first = gain / (1e6 * 1e-6 * 1e6 * 1e-6 * 1e6)
    text = LOOP.format(first=first, first_cap=1 / (2 * math.pi * 1e6 * first_pole),
                       second_cap=1 / (2 * math.pi * 1e6 * second_pole), measure=stab_measurement())
    code, log = run(tmp_path, text)
    assert code == 0, log[-2000:]
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first_pole) / math.hypot(1, middle / second_pole)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))
    assert figure(log, "pm_deg") == pytest.approx(margin, abs=0.5)


RESONANT = (CASES / "resonant_loop.sp.in").read_text()


@pytest.mark.parametrize("q, pole", [(0.94, 1000.0), (1.5, 300.0)])
def test_stab_known_resonant_loop(tmp_path, q, pole):
    # T = B s/(s^2 + w0^2)/(1 + s/p): unity above w0, where the phase is
    # -90 deg less the pole's lag, once folded from cph's unwrapped +270
    w0 = 2 * math.pi * 75.0
    cap = 1e-6 / w0
    text = RESONANT.format(cap=cap, conductance=1e-6 / q, pole_cap=1 / (2 * math.pi * 1e6 * pole),
                           measure=stab_measurement())
    code, log = run(tmp_path, text)
    assert code == 0, log[-2000:]
    bandwidth = w0 / q
    low, high = w0, 2 * math.pi * 1e5
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = bandwidth * middle / (middle ** 2 - w0 ** 2) / math.hypot(1, middle / (2 * math.pi * pole))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    margin = 90 - math.degrees(math.atan(low / (2 * math.pi * pole)))
    assert figure(log, "pm_deg") == pytest.approx(margin, abs=0.5)


SENSE = (CASES / "sense_impedance.sp.in").read_text()


@pytest.mark.parametrize("resistance, inductance, c2", [(200e3, 300.0, 98e-12), (500e3, 0.0, 80e-12)])
def test_sense_impedance_known_branch(tmp_path, resistance, inductance, c2):
    code, log = run(tmp_path, SENSE.format(resistance=resistance, inductance=inductance, c2=c2))
    assert code == 0, log[-2000:]
    w0 = 2 * math.pi * 75
    assert figure(log, "c2_pf") == pytest.approx(1e12 * c2, rel=1e-3, abs=0)
    for name, w in (("zs_f0_pct", w0), ("zs_2f0_pct", 2 * w0)):
        expected = 100 * math.hypot(resistance, w * inductance) * w0 * c2
        assert figure(log, name) == pytest.approx(expected, rel=1e-3, abs=0)


def test_sense_impedance_fails_without_the_probe(tmp_path):
    text = SENSE.format(resistance=200e3, inductance=300.0, c2=98e-12).replace("vprobes sc s", "vother sc s")
    code, log = run(tmp_path, text)
    assert "Error" in log or code != 0
    assert not re.search(r"^zs_f0_pct = [-+0-9.eE]+", log, re.MULTILINE)
