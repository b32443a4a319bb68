"""The stability bench's top level is the macro with only the loop probes added."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBES = ("vprobe ", "iprobe ", "vprobea ", "iprobea ", "vprobes ", "iprobes ", "itrough ",
          "vprobeb ", "iprobeb ")


def netlist(path):
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def subcircuit(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def test_stab_top_is_the_macro_plus_probes():
    macro = netlist(ROOT / "cells/rowan_biquad.spice")
    probed = [line for line in subcircuit(netlist(ROOT / "benches/stab_top.spice"), "rowan_biquad_stab")
              if not line.startswith(PROBES)]
    probed = [line.replace("rowan_biquad_stab", "rowan_biquad").replace(" x s opb pb ", " x s opb p ")
              .replace(" vref opa za ", " vref opa z ").replace(" z x sc VSS ", " z x s VSS ")
              .replace(" ib_cdu sense_stab", " ib_cdu sense")
              for line in probed]
    assert probed == macro


def test_stab_sense_is_the_sense_cell_plus_probe():
    cell = netlist(ROOT / "cells/sense.spice")
    probed = [line for line in subcircuit(netlist(ROOT / "benches/stab_top.spice"), "sense_stab")
              if not line.startswith(PROBES)]
    probed = [line.replace("sense_stab", "sense").replace("xnc bp gc s ", "xnc bp g s ") for line in probed]
    assert probed == cell
