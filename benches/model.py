"""Command of bench model: the model against the transistors at the selected code."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import biquad, spice  # noqa: E402

RECORD_TEMPS = [0, 27, 70]


def main():
    header, netlist, folder = spice.environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # transistors: the search's code, and f0 there at the corner
    code, f0_filter = spice.filter_search(folder, header, netlist)

    # model at the same code and conditions
    temps = sorted({temp, *RECORD_TEMPS})
    figures = spice.blocks(folder, header, netlist, [code], supply, temps)
    model = biquad.Biquad(figures[(temp, code)])
    f0_model = model.f0()
    print(f"trim_code = {code}")
    print(f"f0_filter_hz = {f0_filter:.4f}")
    print(f"f0_model_hz = {f0_model:.4f}")
    print(f"f0_agree_pct = {100*abs(f0_model/f0_filter - 1):.4f}")
    print(f"q_model = {model.q():.4f}")
    print(f"gain_model_db = {model.gain_db():.4f}")
    print(f"outside_lag_cycles = {biquad.lag_cycles(-model.outside_lag()):.3f}")

    # block figures at the code
    w = 2*math.pi*biquad.TONE_HZ
    print(f"gm_ns = {1e9*model.gm.k0:.3f}")
    print(f"gmr_a_ns = {1e9*model.y_a.a:.3f}")
    print(f"gmr_b_ns = {-1e9*model.gmr_b.k0:.3f}")
    print(f"gm_over_gmr = {model.gm.k0/model.y_a.a:.4f}")
    print(f"sense_gain = {-model.t_s.k0:.4f}")
    print(f"alpha_n = {-model.alpha_n.k0:.4f}")
    print(f"alpha_p = {model.alpha_p.k0:.4f}")
    print(f"c1_pf = {1e12*model.c1.b:.3f}")
    print(f"c2_pf = {1e12*model.c2.b:.3f}")
    print(f"gz_gx_pct = {100*(model.g_z.a + model.g_x.a*model.c1.b/model.c2.b)/model.y_a.a:.3f}")
    print(f"loop_lag_rad = {w*(model.gm.tau + model.gmr_b.tau + model.alpha_p.tau):.4f}")

    # noise by block
    spectra = spice.block_noise(folder, header, netlist, code, supply)
    total, shares = model.input_noise(spectra)
    print(f"noise_model_pa = {1e12*total:.3f}")
    for block, share in shares.items():
        print(f"noise_{block}_pa = {1e12*share:.3f}")

    # record over temperature at the code, the corner's supply
    for grid_temp in RECORD_TEMPS:
        grid = biquad.Biquad(figures[(grid_temp, code)])
        print(f"f0_model_t{grid_temp} = {grid.f0():.4f}")
        print(f"q_model_t{grid_temp} = {grid.q():.4f}")
        print(f"gain_model_db_t{grid_temp} = {grid.gain_db():.4f}")

    # block figures over temperature, so that the f0 drift splits by block:
    # w0^2 = gm gmR/(C1 C2)
    for grid_temp in RECORD_TEMPS:
        grid = biquad.Biquad(figures[(grid_temp, code)])
        print(f"gm_ns_t{grid_temp} = {1e9*grid.gm.k0:.3f}")
        print(f"gmr_a_ns_t{grid_temp} = {1e9*grid.y_a.a:.3f}")
        print(f"gmr_b_ns_t{grid_temp} = {-1e9*grid.gmr_b.k0:.3f}")
        print(f"c1_pf_t{grid_temp} = {1e12*grid.c1.b:.3f}")
        print(f"c2_pf_t{grid_temp} = {1e12*grid.c2.b:.3f}")


if __name__ == "__main__":
    main()
