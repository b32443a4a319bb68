"""The dtmos bench's device copies must match the cells that they stand for."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench copy -> (cell, device)
COPIES = {
    "xpa": ("cdu", "xpa"), "xpac": ("cdu", "xpac"), "xpz": ("cdu", "xpz"), "xpzc": ("cdu", "xpzc"),
    "xo1": ("ota", "xm1"), "xo2": ("ota", "xm2"), "xoda": ("ota", "xmda"), "xodb": ("ota", "xmdb"),
    "xa1": ("rgm", "xm1"), "xa2": ("rgm", "xm2"), "xada": ("rgm", "xmda"), "xadb": ("rgm", "xmdb"),
    "xb1": ("rgm", "xm1"), "xb2": ("rgm", "xm2"), "xbda": ("rgm", "xmda"), "xbdb": ("rgm", "xmdb"),
}

# degeneration halves have a p+ end on each side's source node
BOTH_ENDS = ["xoda", "xodb", "xada", "xadb", "xbda", "xbdb"]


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


def pnp_pattern(name, area):
    return rf"^{name} .* m={{{re.escape(area)}/0\.4624}} mult={{{re.escape(area)}/0\.4624}}$"


def test_pnp_scaled_to_diffusion_area():
    text = (ROOT / "benches/dtmos.sp").read_text()
    bench = devices(ROOT / "benches/dtmos.sp")
    for copy in COPIES:
        sizes = dict(item.split("=") for item in bench[copy][1])
        assert re.search(pnp_pattern(f"{copy}_q", sizes["as"]), text, re.MULTILINE), \
            f"pnp of {copy} is not scaled to as={sizes['as']}"
        if copy in BOTH_ENDS:
            assert re.search(pnp_pattern(f"{copy}_qd", sizes["ad"]), text, re.MULTILINE), \
                f"drain-end pnp of {copy} is not scaled to ad={sizes['ad']}"
