"""Command of bench trim_transistors: the trim logic's search on the transistor filter, then f0 at its code."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build/trim_sar_cosim.vvp"
LOGIC_SOURCES = [ROOT / "rtl/trim_sar.sv", ROOT / "benches/trim_sar_cosim.sv"]


def fail(message):
    sys.exit(f"trim_transistors: {message}")


def run(folder, name, lines):
    """Runs one deck in the run folder and prints its log, where signoff reads figures and errors."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    print(result.stdout, flush=True)
    if result.returncode != 0:
        fail(f"ngspice stopped with code {result.returncode} in {name}.sp")
    return result.stdout


def main():
    header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))

    # compiled logic, no older than its sources
    if not LOGIC.is_file():
        fail(f"{LOGIC.relative_to(ROOT)} is missing; make trim-transistors compiles it")
    stale = [path.name for path in LOGIC_SOURCES if path.stat().st_mtime > LOGIC.stat().st_mtime]
    if stale:
        fail(f"{LOGIC.relative_to(ROOT)} is older than {', '.join(stale)}; make trim-transistors compiles it")

    # ngspice lowers the case of the path in sim_args, so the deck names a link in its own folder
    link = folder / LOGIC.name
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)

    # Icarus starts once in a process, so the AC sweeps run in a second deck
    log = run(folder, "search", ["* trim_transistors: search", f".include {header}", f".include {netlist}",
                                 f".include {ROOT}/benches/trim_transistors.sp"])
    code = re.search(r"(?m)^trim_code = (\d+)$", log)
    if not code:
        fail("the search printed no trim_code")

    log = run(folder, "selected", ["* trim_transistors: f0 at the selected code", f".include {header}",
                                   f".include {netlist}", ".control", f"set selected_code = {code[1]}", ".endc",
                                   f".include {ROOT}/benches/trim_selected.sp"])
    if not re.search(r"(?m)^selected_err_pct = \S+$", log):
        fail("the AC sweeps printed no selected_err_pct")


if __name__ == "__main__":
    main()
