"""The dtmos bench's device copies must match the cells that they stand for."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench copy -> (cell, device)
COPIES = {
    "xpa": ("cdu", "xpa"), "xpz": ("cdu", "xpz"),
    "xo1m": ("ota", "xm1m"), "xo1q": ("ota", "xm1q"),
    "xo2m": ("ota", "xm2m"), "xo2q": ("ota", "xm2q"),
    "xa1m": ("rgm", "xm1m"), "xa1c": ("rgm", "xm1c"),
    "xa2m": ("rgm", "xm2m"), "xa2c": ("rgm", "xm2c"),
    "xb1m": ("rgm", "xm1m"), "xb1c": ("rgm", "xm1c"),
    "xb2m": ("rgm", "xm2m"), "xb2c": ("rgm", "xm2c"),
}


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(x\S+) (?:\S+ ){4}(sky130_fd_pr__\S+) (.*)", line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3).split())
    return found


def test_copies_match_cells():
    bench = devices(ROOT / "benches/dtmos.sp")
    for copy, (cell, device) in COPIES.items():
        assert copy in bench, f"dtmos.sp has no copy {copy}"
        original = devices(ROOT / f"cells/{cell}.spice")[device]
        assert bench[copy] == original, f"{copy} differs from {cell}/{device}"


def test_pnp_scaled_to_source_area():
    text = (ROOT / "benches/dtmos.sp").read_text()
    bench = devices(ROOT / "benches/dtmos.sp")
    for copy in COPIES:
        area = dict(item.split("=") for item in bench[copy][1])["as"]
        pattern = rf"^{copy}_q .* m={{{re.escape(area)}/0\.4624}} mult={{{re.escape(area)}/0\.4624}}$"
        assert re.search(pattern, text, re.MULTILINE), f"pnp of {copy} is not scaled to as={area}"
