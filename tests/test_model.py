"""Known answers of the model's arithmetic, on an ideal biquad."""

import cmath
import math

import numpy as np
import pytest

from model import biquad

F0 = 75.0
Q = 0.94
C1 = 80e-12
C2 = C1/Q**2
W0 = 2*math.pi*F0
GMR = W0*C1/Q
GM = GMR


def ideal(c1=C1, c2=C2, gm=GM, gmr=GMR, alpha_n=-1.0, lag=0.0):
    """Block figures at the tone of an ideal filter; lag (rad) delays the input path."""
    jw = 1j*2*math.pi*biquad.TONE_HZ
    figures = {name: 0j for name in biquad.FIGURES}
    figures.update({
        "t_nz": alpha_n*cmath.exp(-1j*lag), "t_pz": 1.0, "z_p": 1e6,
        "g_ota": gm, "t_bp": -gmr, "t_s": -1.0, "y_ra": gmr,
        "y_c1": jw*c1, "y_c2": jw*c2, "y_r": 1e-6,
    })
    return figures


def test_written_answer():
    model = biquad.Biquad(ideal())
    assert model.f0() == pytest.approx(F0, rel=1e-3)
    assert model.q() == pytest.approx(Q, rel=5e-3)
    assert model.gain_db() == pytest.approx(0.0, abs=0.01)
    assert model.phase_at_tone() == pytest.approx(0.0, abs=1e-3)


def test_capacitors_in_their_places():
    # a larger C1 lowers f0 and raises Q, since Q^2 goes with C1/C2
    model = biquad.Biquad(ideal(c1=1.1*C1))
    assert model.f0() == pytest.approx(F0/math.sqrt(1.1), rel=1e-3)
    assert model.q() == pytest.approx(Q*math.sqrt(1.1), rel=5e-3)
    assert model.gain_db() == pytest.approx(0.0, abs=0.01)
    model = biquad.Biquad(ideal(c1=C1, c2=C2, gm=GM*4))
    assert model.f0() == pytest.approx(2*F0, rel=1e-3)
    assert model.q() == pytest.approx(2*Q, rel=5e-3)


def test_gain_follows_alpha_n():
    model = biquad.Biquad(ideal(alpha_n=-0.5))
    assert model.gain_db() == pytest.approx(20*math.log10(0.5), abs=0.01)
    assert model.f0() == pytest.approx(F0, rel=1e-3)


def test_outside_lag():
    lag = 2*math.pi*biquad.TONE_HZ/biquad.CLOCK_HZ*3
    model = biquad.Biquad(ideal(lag=lag))
    assert model.outside_lag() == pytest.approx(lag, rel=1e-6)
    assert biquad.lag_cycles(model.phase_at_tone()) == pytest.approx(3.0, rel=1e-3)


def white_spectra(key, density):
    """Block spectra with one block's output white and the rest silent."""
    frequency = np.array([0.5*1.2**k for k in range(36)])
    spectra = {name: np.zeros(len(frequency)) for name in ["cz", "ox", "ra", "sb", "rb", "vr"]}
    spectra["frequency"] = frequency
    spectra[key] = np.full(len(frequency), density)
    return spectra


def test_white_noise_at_z_refers_to_the_input():
    model = biquad.Biquad(ideal())
    density = 1e-26
    total, shares = model.input_noise(white_spectra("cz", density))
    expected = math.sqrt(density*(biquad.BAND_HZ[1] - biquad.BAND_HZ[0]))
    assert total == pytest.approx(expected, rel=0.01)
    assert shares["cdu"] == pytest.approx(expected, rel=0.01)


def test_white_noise_at_bp_is_weighed_by_the_band_pass():
    # 1/|H|^2 = 1 + (f0^2/(f b) - f/b)^2 with b = f0/Q, integrated by hand
    model = biquad.Biquad(ideal())
    density = 1e-27
    low, high = biquad.BAND_HZ
    b = F0/Q
    weight = ((high - low)*(1 - 2*F0**2/b**2) + F0**4/b**2*(1/low - 1/high)
              + (high**3 - low**3)/(3*b**2))
    total, shares = model.input_noise(white_spectra("sb", density))
    assert weight == pytest.approx(9970, rel=0.01)
    assert total == pytest.approx(math.sqrt(density*weight), rel=0.01)
    assert shares["sense"] == pytest.approx(total, rel=1e-9)
    assert shares["cdu"] < 1e-3*total


def test_search_ends_on_the_nearest_code():
    # f0 follows the trimmed current, (52 + code)/68, from 71 Hz at code 16
    def phase(code):
        f0 = 71.0*(52 + code)/68
        return -math.atan(Q*(F0/f0 - f0/F0))

    code, trials = biquad.search(phase, lag_nominal=0, half_step=1)
    nearest = min(range(32), key=lambda c: abs(71.0*(52 + c)/68 - F0))
    assert code == nearest
    assert trials[0] == 16 and len(trials) == 5


def test_missing_figure_fails():
    figures = ideal()
    del figures["g_ota"]
    with pytest.raises(biquad.FigureError, match="g_ota"):
        biquad.Biquad(figures)


@pytest.mark.parametrize("name, value", [
    ("g_ota", -GM),
    ("t_bp", GMR),
    ("y_c1", 1j*2*math.pi*75*C2*1.01),
    ("y_c2", 1j*2*math.pi*75*C2/2),
    ("t_nz", float("nan")),
])
def test_garbled_figure_fails(name, value):
    figures = ideal()
    figures[name] = value
    with pytest.raises(biquad.FigureError):
        biquad.Biquad(figures)
