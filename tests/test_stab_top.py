"""The stability bench's top level is the macro with only the loop probes added."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def netlist(path):
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_stab_top_is_the_macro_plus_probe():
    macro = netlist(ROOT / "cells/rowan_biquad.spice")
    probed = [line for line in netlist(ROOT / "benches/stab_top.spice")
              if not line.startswith(("vprobe ", "iprobe ", "vprobea ", "iprobea "))]
    probed = [line.replace("rowan_biquad_stab", "rowan_biquad").replace(" vref opb pb ", " vref opb p ")
              .replace(" vref bp za ", " vref bp z ")
              for line in probed]
    assert probed == macro
