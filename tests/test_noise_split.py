"""The noise split's grouping of the trim cell's devices, on small netlists."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_split", ROOT / "benches/noise_split.py")
split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(split)

# drain and source swapped on one sink unit, as an extracted cell may write them
TRIM = """.subckt rgm VDD VSS in vref op on ib
x1 ib_s in VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=16
.ends rgm
.subckt trim VDD VSS iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu ib_s
X0 ref_n iref VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8
X1 ref_n iref VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8
X2 ib_s iref VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=16
X3 VSS iref ib_s VSS sky130_fd_pr__nfet_01v8 w=5 l=16
X4 ib_s iref ota_c VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4
Cw0 ib_s VSS 1e-15
.ends trim
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_sink_devices_are_the_nfets_on_ib_s(tmp_path):
    assert split.sink_devices(*split.trim_cell(netlist(tmp_path, TRIM))) == ["x2", "x3"]


def test_trim_legs_group_units_by_their_nets(tmp_path):
    legs = split.trim_legs(split.trim_cell(netlist(tmp_path, TRIM))[1])
    assert legs["xdut.xtrim.x0"] == legs["xdut.xtrim.x1"]
    assert legs["xdut.xtrim.x2"] == legs["xdut.xtrim.x3"]
    assert len(set(legs.values())) == 3
    assert "xdut.xtrim.x1" in legs and "xdut.xrgm.x1" not in legs


@pytest.mark.parametrize("text", [
    TRIM.replace(".subckt trim", ".subckt other"),
    TRIM.replace(" ib_cdu ib_s\n", " ib_cdu\n"),
    TRIM.replace("X2 ib_s", "X2 ib_t").replace("X3 VSS iref ib_s", "X3 VSS iref ib_t"),
])
def test_sink_devices_fail_on_a_netlist_without_the_leg(tmp_path, text):
    with pytest.raises(split.spice.SimulationError):
        split.sink_devices(*split.trim_cell(netlist(tmp_path, text)))
