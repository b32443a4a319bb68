"""Rowan-Biquad's transfer function, noise and trim search from block figures.

Every block figure is measured at the tone, 75 Hz, as the macro biases and
holds it, with vref held. A transfer K at the tone becomes K0/(1 + s tau), so
its phase there is the lag of its own poles, and an admittance or a small
coupling becomes a + s b. Node z carries C1, RGM a, the CDU's output and the
OTA's input, node x carries C2, the OTA's output and RGM b's input, and vref
is a node of its own: the blocks push their signal into it and the CDU, the
OTA and RGM a read against it. C2 sits between x and s, which the sense cell
holds, and RGM b reads x against s, so s is the model's ground for them. The
input reaches z through alpha_n (with the input shunt), RGM b's on output
reaches z through alpha_p, and the output is C2's current, passed to bp by
the sense cell.
"""

import math
from dataclasses import dataclass

import numpy as np

TONE_HZ = 75.0
CLOCK_HZ = 32768.0
BAND_HZ = (0.5, 150.0)
FIGURES = ["t_nz", "t_pz", "z_p", "y_cz", "y_oz", "y_ra", "y_c1", "g_ota",
           "y_ox", "y_rb", "y_c2", "y_cx", "t_bp", "y_on", "t_s", "inj_n", "inj_p", "inj_z",
           "inj_x", "r_z", "r_x", "r_p", "y_r"]


class FigureError(ValueError):
    pass


@dataclass
class Transfer:
    """K0/(1 + s tau), fitted to its value at the tone."""
    k0: float
    tau: float

    @classmethod
    def at_tone(cls, value):
        w = 2*math.pi*TONE_HZ
        sign = 1.0 if value.real >= 0 else -1.0
        # the lag against the nearer of 0 and 180 degrees
        lag = -math.atan2(value.imag*sign, value.real*sign)
        tau = math.tan(lag)/w
        return cls(sign*abs(value)*math.hypot(1.0, w*tau), tau)

    def __call__(self, s):
        return self.k0/(1 + s*self.tau)


@dataclass
class Linear:
    """a + s b, fitted to its value at the tone: an admittance G + sC, or a
    small coupling."""
    a: float
    b: float

    @classmethod
    def at_tone(cls, value):
        return cls(value.real, value.imag/(2*math.pi*TONE_HZ))

    def __call__(self, s):
        return self.a + s*self.b


class Biquad:
    """The filter at one corner, temperature and code."""

    def __init__(self, figures):
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise FigureError("missing block figures: " + ", ".join(missing))
        value = {}
        for name in FIGURES:
            value[name] = complex(figures[name])
            if not (math.isfinite(value[name].real) and math.isfinite(value[name].imag)):
                raise FigureError(f"block figure {name} is not finite")

        # the architecture's figures
        self.alpha_n = Transfer.at_tone(value["t_nz"])       # n to z, input shunt included
        self.alpha_p = Transfer.at_tone(value["t_pz"])       # p to z, the sign flip
        self.gm = Transfer.at_tone(value["g_ota"])           # OTA, z to x
        self.gmr_b = Transfer.at_tone(value["t_bp"])         # RGM b, x to p
        self.t_s = Transfer.at_tone(value["t_s"])            # sense cell, s to bp
        self.y_a = Linear.at_tone(value["y_ra"])             # RGM a as a resistor, gmR + sC
        self.c1 = Linear.at_tone(value["y_c1"])
        self.c2 = Linear.at_tone(value["y_c2"])              # x to s
        self.g_z = Linear.at_tone(value["y_cz"] + value["y_oz"])
        self.g_x = Linear.at_tone(value["y_ox"] + value["y_rb"] + value["y_cx"])

        # p's split between the CDU's input and RGM b's on output
        self.y_p = Linear.at_tone(1/value["z_p"])
        self.y_on = Linear.at_tone(value["y_on"])

        # vref: what the blocks push into it, and what it does to them
        self.inj_n = Linear.at_tone(value["inj_n"])
        self.inj_p = Linear.at_tone(value["inj_p"])
        self.inj_z = Linear.at_tone(value["inj_z"])
        self.inj_x = Linear.at_tone(value["inj_x"])
        self.r_z = Linear.at_tone(value["r_z"])
        self.r_x = Linear.at_tone(value["r_x"])
        self.r_p = Linear.at_tone(value["r_p"])
        self.y_r = Linear.at_tone(value["y_r"])
        self.checks()

    def checks(self):
        """Signs and sizes that a garbled figure would break."""
        rules = [
            (self.alpha_n.k0 < 0, "alpha_n must sink from z"),
            (self.alpha_p.k0 > 0, "alpha_p must source into z"),
            (self.gm.k0 > 0, "the OTA's gm must be positive"),
            (self.gmr_b.k0 < 0, "RGM b's on must return -gmR"),
            (self.t_s.k0 < 0, "bp must sink less as C2 pushes current into s"),
            (self.y_a.a > 0, "RGM a must load z"),
            (self.c1.b > 0 and self.c2.b > 0, "C1 and C2 must be positive"),
            (self.c1.b < self.c2.b, "C1 must be the smaller capacitor"),
            (self.y_r.a > 0, "vref must have a conductance to ground"),
        ]
        broken = [reason for holds, reason in rules if not holds]
        if broken:
            raise FigureError("; ".join(broken))

    def p_share(self, s):
        """Share of the current into p that enters the CDU's p input."""
        return self.y_p(s)/(self.y_p(s) + self.y_on(s))

    def solve(self, frequency, i_in=0.0, j_z=0.0, j_x=0.0, j_p=0.0, j_r=0.0, j_out=0.0):
        """Current that bp sinks beyond I_OB, for the input current and the
        currents injected into z, x, p, vref and bp.

        Node equations, unknowns V_z, V_x, V_r, with I_p the current that RGM
        b's on returns into p (and J_p) that reaches the CDU:
          z:    (sC1 + y_a + g_z) V_z = alpha_n I_in + alpha_p I_p + r_z V_r + J_z
          x:    (sC2 + g_x) V_x = gm V_z + r_x V_r + J_x
          vref: y_r V_r = inj_n I_in + inj_p I_p + inj_z V_z + inj_x V_x + J_r
          p:    I_p = share_p (gmR_b V_x + r_p V_r + J_p)
          out:  I_bp = t_s sC2 V_x + J_out
        """
        s = 2j*np.pi*np.atleast_1d(np.asarray(frequency, dtype=float))
        share = self.p_share(s)
        p_x = share*self.gmr_b(s)
        p_r = share*self.r_p(s)
        p_j = share*j_p
        zero = np.zeros_like(s)

        matrix = np.empty(s.shape + (3, 3), dtype=complex)
        matrix[..., 0, :] = np.stack([self.c1(s) + self.y_a(s) + self.g_z(s),
                                      -self.alpha_p(s)*p_x,
                                      -self.r_z(s) - self.alpha_p(s)*p_r], axis=-1)
        matrix[..., 1, :] = np.stack([-self.gm(s), self.c2(s) + self.g_x(s), -self.r_x(s)], axis=-1)
        matrix[..., 2, :] = np.stack([-self.inj_z(s),
                                      -self.inj_x(s) - self.inj_p(s)*p_x,
                                      self.y_r(s) - self.inj_p(s)*p_r], axis=-1)
        drive = np.stack([self.alpha_n(s)*i_in + self.alpha_p(s)*p_j + j_z + zero,
                          j_x + zero,
                          self.inj_n(s)*i_in + self.inj_p(s)*p_j + j_r + zero], axis=-1)
        _, v_x, _ = np.moveaxis(np.linalg.solve(matrix, drive[..., None])[..., 0], -1, 0)
        return self.t_s(s)*self.c2(s)*v_x + j_out

    def h(self, frequency):
        """I_BP/I_in."""
        response = self.solve(frequency, i_in=1.0)
        return response if np.ndim(frequency) else complex(response[0])

    def outside_lag(self, frequency=TONE_HZ):
        """Phase lag (rad) of the input path and the sense cell, outside the loop."""
        s = 2j*math.pi*frequency
        ideal = self.alpha_n.k0*self.t_s.k0
        return float(-np.angle(self.alpha_n(s)*self.t_s(s)/ideal))

    # figures
    def f0(self):
        """Peak-gain frequency, as the benches define it."""
        grid = np.geomspace(20, 300, 2001)
        gain = np.abs(self.h(grid))
        top = int(np.argmax(gain))
        if top in (0, len(grid) - 1):
            return float(grid[top])
        fine = np.geomspace(grid[top - 1], grid[top + 1], 2001)
        return float(fine[np.argmax(np.abs(self.h(fine)))])

    def gain_db(self):
        return float(20*np.log10(abs(self.h(self.f0()))))

    def q(self):
        f0 = self.f0()
        target = abs(self.h(f0))/math.sqrt(2)
        below = np.geomspace(f0/20, f0, 4001)
        above = np.geomspace(f0, f0*20, 4001)
        low = below[np.argmin(np.abs(np.abs(self.h(below)) - target))]
        high = above[np.argmin(np.abs(np.abs(self.h(above)) - target))]
        return float(f0/(high - low))

    def phase_at_tone(self):
        """Phase of the output against the tone (rad), lag negative."""
        return float(np.angle(self.h(TONE_HZ)))

    # noise
    def output_noise(self, spectra):
        """Output noise density (A^2/Hz) of each block against frequency.

        spectra holds short-circuit output noise with vref held: cz (CDU
        into z, with the input shunt), ox (OTA into x), rb (RGM b's on into
        p), vr (into vref: its diode and the blocks' wells), ra (RGM a into
        z) and sb (the sense cell into bp with its sink, the trim cell's
        reference diode and the reference, which reach bp unshaped).
        """
        frequency = spectra["frequency"]
        from_z = self.solve(frequency, j_z=1.0)
        return {
            "frequency": frequency,
            "cdu": np.abs(from_z)**2*spectra["cz"],
            "ota": np.abs(self.solve(frequency, j_x=1.0))**2*spectra["ox"],
            "rgm_b": np.abs(self.solve(frequency, j_p=1.0))**2*spectra["rb"],
            "vref": np.abs(self.solve(frequency, j_r=1.0))**2*spectra["vr"],
            "rgm_a": np.abs(from_z)**2*spectra["ra"],
            "sense": spectra["sb"],
        }

    def input_noise(self, spectra):
        """Input-referred rms noise (A) over the band, in total and by block."""
        output = self.output_noise(spectra)
        frequency = output.pop("frequency")
        band = np.geomspace(BAND_HZ[0], BAND_HZ[1], 600)
        gain = np.abs(self.h(band))**2
        shares = {}
        for block, density in output.items():
            # densities follow power laws between the noise points
            density_band = np.exp(np.interp(np.log(band), np.log(frequency), np.log(np.maximum(density, 1e-60))))
            integrand = density_band/gain
            shares[block] = float(np.sum((integrand[1:] + integrand[:-1])/2*np.diff(band)))
        total = math.sqrt(sum(shares.values()))
        return total, {block: math.sqrt(power) for block, power in shares.items()}


def lag_cycles(phase):
    """Delay of the output edges against the tone's, in clock periods, lag positive."""
    return -phase/(2*math.pi*TONE_HZ)*CLOCK_HZ


def search(phase_of_code, lag_nominal, half_step):
    """The production search, MSB first, on the phase at each trial code.

    phase_of_code(code) is the output's phase against the tone in radians. A
    bit stays set while the output, less the nominal lag (the lag that a
    filter whose f0 is the tone shows), lags, or leads by no more than half a
    step, as the trim controller decides from four edges. Returns the code
    and the trial codes.
    """
    code = 0
    trials = []
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        trials.append(trial)
        lag_sum = 4*lag_cycles(phase_of_code(trial))
        if lag_sum > 4*(lag_nominal - half_step):
            code = trial
    return code, trials
