#!/usr/bin/env python3
"""Runs the trimmed filter at the typical corner and plots its response."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["cdu", "ota", "rgm", "trim", "caps", "sense"]
FIGURES = ["trim_code", "f0", "q", "gain_db", "supply_nw"]


def deck(run_dir):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.exists():
        sys.exit(f"response: no SKY130 models at {models}")
    body = (ROOT / "benches/response.sp").read_text().splitlines()
    lines = [body[0], f".lib {models} tt", ".temp 27", ".param vdd=1.1", ".option num_threads=1"]
    lines += [f".include {ROOT / 'cells' / cell}.spice" for cell in LEAF_CELLS]
    # the deck runs from build/, so its includes get whole paths
    for line in body[1:]:
        if line.startswith(".include "):
            line = f".include {(ROOT / 'benches' / line.split()[1]).resolve()}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = text.replace("wrdata response.dat", f"wrdata {run_dir / 'response.dat'}")
    return text


def figures(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            sys.exit(f"response: ngspice printed no {name}; see the log in build/response")
        found[name] = float(match.group(1))
    return found


def plot(run_dir, out):
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(run_dir / "response.dat")
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=80)
    top.semilogx(frequency, gain)
    top.set_ylabel("gain (dB)")
    top.set_ylim(-40, 5)
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    top.set_title("bp over iin, trimmed, tt 1.1 V 27 C (schematic)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    run_dir = ROOT / "build/response"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "run.sp").write_text(deck(run_dir))
    # run from the root, where the benches source their trim search
    result = subprocess.run(["ngspice", "-b", str(run_dir / "run.sp")], cwd=ROOT,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "run.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        sys.exit("response: ngspice failed; see build/response/run.log")
    found = figures(log)
    print(f"code {found['trim_code']:.0f}: f0 {found['f0']:.2f} Hz, Q {found['q']:.3f}, "
          f"gain {found['gain_db']:+.2f} dB, power {found['supply_nw']:.1f} nW (schematic, tt)")
    out = ROOT / "doc/response.png"
    plot(run_dir, out)
    print(f"response plot: {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
