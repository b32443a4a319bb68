#!/usr/bin/env python3
"""Copies the DTMOS device sizes from the cells into the dtmos bench's device copies."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from test_dtmos_copies import COPIES, devices  # noqa: E402


def main():
    bench = ROOT / "benches/dtmos.sp"
    lines = []
    for line in bench.read_text().splitlines():
        device = re.match(r"(x\S+)( \S+ \S+ \S+ \S+ )sky130_fd_pr__pfet_01v8 ", line)
        if device and device.group(1) in COPIES:
            cell, name = COPIES[device.group(1)]
            model, params = devices(ROOT / f"cells/{cell}.spice")[name]
            line = device.group(1) + device.group(2) + model + " " + " ".join(params)
        pnp = re.match(r"(x\S+)_(qd?) (.* sky130_fd_pr__pnp_05v5_W0p68L0p68) m=", line)
        if pnp:
            cell, name = COPIES[pnp.group(1)]
            sizes = dict(item.split("=") for item in devices(ROOT / f"cells/{cell}.spice")[name][1])
            area = sizes["as" if pnp.group(2) == "q" else "ad"]
            line = f"{pnp.group(1)}_{pnp.group(2)} {pnp.group(3)} m={{{area}/0.4624}} mult={{{area}/0.4624}}"
        lines.append(line)
    bench.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
