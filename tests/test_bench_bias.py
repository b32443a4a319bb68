"""Block benches bias their cells with the trim's own currents at code 13."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from gen_cells import TRIM_OUTPUTS  # noqa: E402

BLOCK_BENCHES = ["gout.sp", "gm_slope.sp", "noise_cdu.sp", "noise_ota.sp", "noise_rgm.sp"]


def test_block_benches_use_trim_units():
    units = {value for value in TRIM_OUTPUTS.values()}
    for name in BLOCK_BENCHES:
        text = (ROOT / "benches" / name).read_text()
        found = [float(unit) for unit in re.findall(r"5n\*([0-9.]+)/4", text)]
        assert found, f"{name} biases nothing from a trim unit"
        for unit in found:
            assert unit in units, f"{name} uses a trim unit of {unit} um, the trim has {sorted(units)}"
