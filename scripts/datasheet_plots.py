#!/usr/bin/env python3
"""Runs the curve and noise split benches at the three corners and plots the datasheet's curves."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
OUT = ROOT / "build/datasheet"


def figures(log, prefix):
    found = {int(key): float(value)
             for key, value in re.findall(rf"^{prefix}(\d+) = (\S+)", log, re.MULTILINE)}
    if not found:
        sys.exit(f"datasheet: the curve bench printed no {prefix}")
    keys = sorted(found)
    return np.array(keys), np.array([found[key] for key in keys])


def corner_data(corner):
    folder = OUT / "spec/curves" / corner
    log = (folder / "run.log").read_text()
    if "curves_written = 1" not in log:
        sys.exit(f"datasheet: the curve bench did not finish at {corner}, see {folder}")
    code = int(re.search(r"^trim_code = (\d+)", log, re.MULTILINE).group(1))
    response = np.loadtxt(folder / "response.dat")
    noise = np.loadtxt(folder / "noise.dat")
    split = OUT / "spec/noise_split" / corner / "density.dat"
    if not split.is_file():
        sys.exit(f"datasheet: the noise split bench wrote no densities at {corner}")
    names = split.read_text().splitlines()[0].lstrip("# ").split()[1:]
    densities = np.loadtxt(split)
    return {
        "code": code,
        "codes": figures(log, "f0_code"),
        "temps": figures(log, "f0_temp"),
        "response": (response[:, 0], response[:, 1]),
        "noise": (noise[:, 0], noise[:, 1]),
        "blocks": (densities[:, 0], dict(zip(names, densities[:, 1:].T))),
    }


def plot(data, revision):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 3, figsize=(11, 6), dpi=80)
    response, temperature, noise, codes, blocks, spare = axes.flat
    spare.remove()
    for corner in CORNERS:
        item = data[corner]
        label = f"{corner}, code {item['code']}"
        response.semilogx(*item["response"], label=label)
        temps, f0 = item["temps"]
        temperature.plot(temps, f0, marker="o", label=corner)
        frequency, density = item["noise"]
        noise.loglog(frequency, 1e15*density, label=corner)
        code, f0 = item["codes"]
        codes.plot(code, f0, marker=".", label=corner)

    # input-referred density by block at tt; blocks far below the total are left out
    frequency, columns = data["tt"]["blocks"]
    for name, density in columns.items():
        if name == "total" or density.max() > 0.05*columns["total"].max():
            blocks.loglog(frequency, 1e15*density, label=name, linestyle="-" if name == "total" else "--")

    response.set(xlabel="frequency (Hz)", ylabel="bp over iin (dB)", ylim=(-40, 5),
                 title="response at the trimmed code")
    temperature.axhspan(75*0.88, 75*1.12, color="0.9")
    temperature.set(xlabel="temperature (C)", ylabel="f0 (Hz)", title="f0 at 1.1 V, trimmed at 27 C")
    noise.set(xlabel="frequency (Hz)", ylabel="fA/rtHz", title="input-referred noise density")
    codes.axhline(75, color="0.5", linewidth=0.8)
    codes.set(xlabel="code", ylabel="f0 (Hz)", title="f0 against code, 27 C, 1.1 V")
    blocks.set(xlabel="frequency (Hz)", ylabel="fA/rtHz", title="input-referred noise by block, tt")
    for axis in (response, temperature, noise, codes, blocks):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Rowan-Biquad, extracted cells, make datasheet at {revision}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/datasheet_curves.png")


def main():
    command = ["signoff", "sim", "datasheet/rowan_biquad.toml", "curves", "noise_split",
               "--corner", ",".join(CORNERS), "-j", "6", "--out", str(OUT.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit("datasheet: signoff sim of the curve bench failed")
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip()
    data = {corner: corner_data(corner) for corner in CORNERS}
    plot(data, revision)
    for corner in CORNERS:
        item = data[corner]
        temps, f0 = item["temps"]
        print(f"{corner}: code {item['code']}, f0 {f0.min():.2f} to {f0.max():.2f} Hz over "
              f"{temps.min()} to {temps.max()} C")
    print("datasheet curves: doc/datasheet_curves.png")


if __name__ == "__main__":
    main()
