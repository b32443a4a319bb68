"""Command of bench noise_split: the input-referred noise by block and by device."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

BAND = (0.5, 150.0)
LOW_BAND_END = 2.0
TOP_DEVICES = 10
CHARGE = 1.602177e-19
REFERENCE_NA = 5.0

# block of each instance path below the macro; the rest is the bench's
BLOCKS = [("xdut.xtrim.", "trim"), ("xdut.xcdta.xcdu.", "cdu"), ("xdut.xcdta.xota.", "ota"),
          ("xdut.xra.", "rgm_a"), ("xdut.xrb.", "rgm_b"), ("xdut.xsense.", "sense"),
          ("xdut.", "macro")]


BODY = """source benches/trim_search.sp
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp
echo "split_code = $trim_code"
set sqrnoise
noise v(nout) iin dec 65 {low} {high} 1
setplot noise1
set filetype = ascii
write split.raw
op
let tmp = i(vsense)
echo "split_sink = $&tmp"
"""


def read_raw(path):
    """Vectors of an ascii raw file, by name."""
    text = path.read_text()
    head, _, data = text.partition("Values:\n")
    count = int(re.search(r"^No\. Variables: (\d+)", head, re.MULTILINE).group(1))
    points = int(re.search(r"^No\. Points: (\d+)", head, re.MULTILINE).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", head.partition("Variables:\n")[2], re.MULTILINE)
    words = data.split()
    if len(names) != count or len(words) != points*(count + 1):
        raise spice.SimulationError(f"{path.name}: garbled raw file")
    # each point starts with its index
    rows = np.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(rows)):
        raise spice.SimulationError(f"{path.name}: garbled raw file")
    return {name: rows[:, index] for index, name in enumerate(names)}


def band_power(frequency, density):
    """Integral over the band; the last density is held to its end."""
    power = np.trapezoid(density, frequency)
    return power + density[-1]*(BAND[1] - frequency[-1])


def device_of(name):
    """Instance path, model and kind (total, flicker or part) of a contribution vector, or None."""
    match = re.fullmatch(r"onoise\.m\.(\S+)\.m(sky130_\w+)(\.\w+)?", name)
    if match:
        # a MOS device's parts other than flicker (.id, .igd and so on) are in its total
        kind = {None: "total", ".1overf": "flicker"}.get(match.group(3), "part")
        return match.group(1), match.group(2), kind
    # a kit resistor is a subcircuit, whose R elements ngspice names r.PATH
    match = re.fullmatch(r"onoise_r\.([\w.]+?)(_1overf)?", name)
    if match and not name.endswith("_thermal"):
        return match.group(1), "resistor", "flicker" if match.group(2) else "total"
    match = re.fullmatch(r"onoise_(\w+?)(_1overf)?", name)
    if match and not name.endswith("_thermal") and match.group(1) != "spectrum":
        return match.group(1), "resistor", "flicker" if match.group(2) else "total"
    return None


def trim_cell(netlist):
    """Ports of the trim cell and its devices as (instance, drain, gate,
    source, model), lower case; the extracted cell numbers its devices."""
    lines = netlist.read_text().lower().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith(".subckt trim ")), None)
    if start is None:
        raise spice.SimulationError("split: no trim cell in the netlist")
    devices = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5].startswith("sky130_fd_pr__"):
            devices.append((words[0], words[1], words[2], words[3], words[5]))
    return lines[start].split()[2:], devices


def trim_legs(devices):
    """Each trim device mapped to its leg, named by the nets of its channel and
    gate, so that a row of units lists as one device in the schematic and
    extracted alike."""
    return {f"xdut.xtrim.{name}": f"xdut.xtrim.[{'-'.join(sorted([drain, source]))}, gate {gate}]"
            for name, drain, gate, source, _ in devices}


def sink_devices(ports, devices):
    """Instances of the trim cell's sink leg: nfet_01v8 devices with a drain or
    source on its port ib_s."""
    if "ib_s" not in ports:
        raise spice.SimulationError("split: the trim cell has no port ib_s")
    found = [name for name, drain, _, source, model in devices
             if model == "sky130_fd_pr__nfet_01v8" and "ib_s" in (drain, source)]
    if not found:
        raise spice.SimulationError("split: no device on the trim cell's ib_s")
    return found


def block_of(path):
    for prefix, block in BLOCKS:
        if path.startswith(prefix):
            return block
    return "bench"


def write_densities(path, frequency, total, columns):
    """Input-referred density (A/rtHz) against frequency, total and by block."""
    names = [name for _, name in BLOCKS] + ["bench"]
    table = np.column_stack([frequency, np.sqrt(total)]
                            + [np.sqrt(columns[name]) for name in names])
    np.savetxt(path, table, header="frequency total " + " ".join(names))


def main():
    header, netlist, folder = spice.environment()
    body = BODY.format(low=BAND[0], high=BAND[1])
    log = spice.run(spice.FILTER.format(header=header, netlist=netlist, root=spice.ROOT, body=body),
                    "split", folder)
    found = spice.values(log, "split")
    code, sink = found.get("code"), found.get("sink")
    if code is None or sink is None:
        raise spice.SimulationError("split: no trim code or sink current in the log")
    vectors = read_raw(folder / "split.raw")
    frequency = vectors["frequency"]
    gain = vectors["onoise_spectrum"]/vectors["inoise_spectrum"]

    # each device's share of the input-referred power, white and flicker
    # apart, and each block's input-referred density
    devices = {}
    columns = {name: np.zeros_like(frequency) for name in [name for _, name in BLOCKS] + ["bench"]}
    unread = []
    for name, density in vectors.items():
        found = device_of(name)
        if not found:
            if name.startswith("onoise") and name != "onoise_spectrum" and not name.endswith("_thermal"):
                unread.append(name)
            continue
        path, model, kind = found
        if kind == "part":
            continue
        entry = devices.setdefault(path, {"model": model, "total": None, "flicker": 0.0})
        entry[kind] = band_power(frequency, density/gain)
        if kind == "total":
            columns[block_of(path)] += density/gain
    missing = [path for path, entry in devices.items() if entry["total"] is None or entry["total"] < 0]
    if not devices or missing:
        raise spice.SimulationError(f"split: no device contributions ({', '.join(missing[:3])})")
    if unread:
        raise spice.SimulationError(f"split: contributions of no known kind ({', '.join(unread[:3])})")

    total = band_power(frequency, vectors["inoise_spectrum"])
    low = frequency <= LOW_BAND_END
    low_power = np.trapezoid(vectors["inoise_spectrum"][low], frequency[low])
    summed = sum(entry["total"] for entry in devices.values())
    flicker = sum(entry["flicker"] for entry in devices.values())
    if abs(summed/total - 1) > 0.01:
        raise spice.SimulationError(f"split: the devices sum to {summed/total:.3f} of the total")
    print(f"trim_code = {int(code)}")
    print(f"in_rms_pa = {1e12*np.sqrt(total):.3f}")
    print(f"device_sum_pa = {1e12*np.sqrt(summed):.3f}")
    print(f"white_pa = {1e12*np.sqrt(summed - flicker):.3f}")
    print(f"flicker_pa = {1e12*np.sqrt(flicker):.3f}")
    print(f"low_band_pct = {100*low_power/total:.1f}")

    # bp's noise current over the reference's, from the reference's own shot
    # noise source at the band's low end (the same ratio holds for any noise
    # that a chip's reference carries)
    temp = float(os.environ["SIGNOFF_TEMP"])
    shot = 2*CHARGE*REFERENCE_NA*1e-9*(temp + 273.15)/300.15
    print(f"reference_to_bp = {np.sqrt(vectors['onoise_rrefn'][0]/shot):.4f}")
    print(f"reference_pa = {1e12*np.sqrt(devices['rrefn']['total']):.3f}")

    # the sense cell's sink: its flicker at bp at 1 Hz against its own 2qI;
    # bp's DC is the sink's current
    ports, trim_devices = trim_cell(netlist)
    sink_names = [f"onoise.m.xdut.xtrim.{name}.msky130_fd_pr__nfet_01v8.1overf"
                  for name in sink_devices(ports, trim_devices)]
    missing = [name for name in sink_names if name not in vectors]
    if missing:
        raise spice.SimulationError(f"split: no flicker vector {missing[0]}")
    sink_flicker = sum(vectors[name] for name in sink_names)
    flicker_1hz = np.exp(np.interp(0.0, np.log(frequency), np.log(sink_flicker)))
    print(f"sink_na = {1e9*sink:.3f}")
    print(f"sink_flicker_1hz_fa = {1e15*np.sqrt(flicker_1hz):.2f}")
    print(f"sink_shot_fa = {1e15*np.sqrt(2*CHARGE*sink):.2f}")

    blocks = {}
    for path, entry in devices.items():
        share = blocks.setdefault(block_of(path), [0.0, 0.0])
        share[0] += entry["total"]
        share[1] += entry["flicker"]
    write_densities(folder / "density.dat", frequency, vectors["inoise_spectrum"], columns)
    for block, (power, block_flicker) in sorted(blocks.items(), key=lambda item: -item[1][0]):
        print(f"{block}_pa = {1e12*np.sqrt(power):.3f}")
        print(f"{block}_white_pa = {1e12*np.sqrt(power - block_flicker):.3f}")
        print(f"{block}_flicker_pa = {1e12*np.sqrt(block_flicker):.3f}")

    # largest devices, named by path and model (extracted cells number theirs)
    legs = trim_legs(trim_devices)
    merged = {}
    for path, entry in devices.items():
        name = legs.get(path, path)
        share = merged.setdefault(name, {"model": entry["model"], "total": 0.0, "flicker": 0.0, "units": 0})
        share["total"] += entry["total"]
        share["flicker"] += entry["flicker"]
        share["units"] += 1
    ranked = sorted(merged.items(), key=lambda item: -item[1]["total"])[:TOP_DEVICES]
    print("largest devices, a trim leg's units as one: path, model, units, total / white / flicker pA")
    for path, entry in ranked:
        white = entry["total"] - entry["flicker"]
        print(f"  {path} {entry['model']} {entry['units']} {1e12*np.sqrt(entry['total']):.2f} / "
              f"{1e12*np.sqrt(white):.2f} / {1e12*np.sqrt(entry['flicker']):.2f}")


if __name__ == "__main__":
    main()
