"""Command of bench trim_model: the production search run on the model."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import biquad, spice  # noqa: E402

CODES = list(range(32))


def controller_parameters():
    """Nominal lag and half step, in clocks, as the trim controller has them."""
    text = (spice.ROOT / "rtl/trim_sar.sv").read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    missing = [name for name in ("LAG_QUARTERS", "HALF_STEP_CYCLES") if name not in found]
    if missing:
        raise SystemExit("trim_model: rtl/trim_sar.sv has no " + ", ".join(missing))
    return int(found["LAG_QUARTERS"])/4, int(found["HALF_STEP_CYCLES"])


def main():
    header, netlist, folder = spice.environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    lag_nominal, half_step = controller_parameters()

    # model of every code
    figures = spice.blocks(folder, header, netlist, CODES, supply, [temp])
    models = {code: biquad.Biquad(figures[(temp, code)]) for code in CODES}
    f0 = [models[code].f0() for code in CODES]
    for code in CODES:
        print(f"model_f0_code{code} = {f0[code]:.4f}")

    # lag at the tone of a filter whose f0 is the tone, between the codes
    # around it; the controller's nominal lag comes from this figure at tt
    lags = [biquad.lag_cycles(models[code].phase_at_tone()) for code in CODES]
    for below in CODES[:-1]:
        if f0[below] <= biquad.TONE_HZ < f0[below + 1]:
            share = (biquad.TONE_HZ - f0[below])/(f0[below + 1] - f0[below])
            print(f"lag_at_f0_cycles = {lags[below] + share*(lags[below + 1] - lags[below]):.3f}")

    # the search on the model's phase at the tone
    code, _ = biquad.search(lambda trial: models[trial].phase_at_tone(), lag_nominal, half_step)
    print(f"selected_code = {code}")
    print(f"model_selected_f0 = {f0[code]:.4f}")

    # transistors at the selected code
    f0_selected = spice.filter_f0(folder, header, netlist, code, supply)
    print(f"selected_f0_hz = {f0_selected:.4f}")
    print(f"selected_err_pct = {100*abs(f0_selected/biquad.TONE_HZ - 1):.4f}")


if __name__ == "__main__":
    main()
