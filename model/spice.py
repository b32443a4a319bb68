"""Block and whole-filter simulations that the model takes its figures from."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .biquad import TONE_HZ

ROOT = Path(__file__).resolve().parent.parent
NOISE_POINTS = "dec 10 0.5 200"

# ngspice settings of the sign-off runs; the decks source benches from the root
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that the sign-off command bench gets."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return [Path(os.environ[name]) for name in names]


def run(deck_text, name, folder):
    """Runs one deck in folder and returns its log; any ngspice error raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^(Error|.*[Ff]atal|.*simulation\(s\) aborted|.*doAnalyses: .*)", log, re.MULTILINE)
    if result.returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def values(log, name):
    """Every number printed as 'name_<key> = value', keyed."""
    found = {}
    for key, number in re.findall(rf"^{name}_(\w+) = (\S+)", log, re.MULTILINE):
        if "," in number:
            real, imaginary = number.split(",")
            found[key] = complex(float(real), float(imaginary))
        else:
            found[key] = float(number)
    return found


def code_levels(code, supply):
    return [supply if code >> bit & 1 else 0.0 for bit in range(5)]


# every block as the macro wires it, each on its own holding sources, all
# biased from one trim cell and sharing the CDU's vref, as in the macro
BLOCKS = """* model: the blocks of the macro, each held as the macro holds it
.include {header}
.include {netlist}

vvdd VDD 0 dc {supply}

* PTAT reference and trim, code pins at the supply
biref VDD iref i = 5n*(temper + 273.15)/300.15
rref iref 0 10g
cref iref 0 1p
rrefn refn 0 10.346meg
vrefn refn 0 0
frefn iref 0 vrefn 1
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
xtrim VDD 0 iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu sn trim

* DC levels of vref and p without their signal: 1 F and 1e15 ohm filters
* pass the operating point and hold the tone at ground
rvf vref vrf 1e15
cvf vrf 0 1
evr vr 0 vrf 0 1
rpf p prf 1e15
cpf prf 0 1
erp pr 0 prf 0 1

* vref: free at DC, held at the tone through 1 F, and driven there by vvref
cvr vref vrc 1
vvref vrc 0 dc 0 ac 0

* cdu: n with the input shunt, p on a test current, z held at vref
rsh n 0 1g
csh n 0 5p
iin 0 n dc 0 ac 0
ip 0 p dc 0 ac 0
xcdu VDD 0 p n z vref ib_cdu cdu
vz z vr dc 0 ac 0

* ota: z driven, xp held, xn into its diode
vzo zo vr dc 0 ac 0
vxp xp vr dc 0 ac 0
xota VDD 0 zo vref xp xn ib_ota ota
xdxn xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* RGM a: in and on together, driven; op into its diode
vra ra vr dc 0 ac 0
xra VDD 0 ra vref opa ra ib_ra rgm
xdopa opa opa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* RGM b: in driven, read against the sense cell's s, on held at the CDU's p
* level, op into its diode
vrb rb vr dc 0 ac 0
von on pr dc 0 ac 0
xrb VDD 0 rb sn opb on ib_rb rgm
xdop opb opb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sense cell on the trim cell's sink, a test current into s, bp into the
* output load
is 0 sn dc 0 ac 0
xsense VDD 0 sn bps ib_cdu sense
vsb bpl bps dc 0
xload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* C1, and C2 from x to s with its s plate held
vc1 c1 vr dc 0 ac 0
vc2 c2 vr dc 0 ac 0
vcs cs 0 dc 0
xcaps c1 c2 cs 0 caps

* output noise currents as voltages, 1 V per A
hcz ncz 0 vz 1
hox nox 0 vxp 1
hra nra 0 vra 1
hsb nsb 0 vsb 1
hrb nrb 0 von 1
hvr nvr 0 vvref 1

.control
{body}
.endc
.end
"""

# The loop sets x: RGM b must return into p what balances z, where the input
# shunt draws v(n)/1 GOhm from n. A fixed-slope update, started from the last
# code's offsets, settles x and the p current to well under a percent.
OPERATING_START = """let dc_x = 0
let dc_p = 0
"""
OPERATING_POINT = """alter ip dc = $&dc_p
alter vrb dc = $&dc_x
alter vxp dc = $&dc_x
repeat 3
  op
  let dc_p = dc_p - (i(vz) + i(vra))
  let dc_x = dc_x + (i(von) - dc_p)/40n
  alter ip dc = $&dc_p
  alter vrb dc = $&dc_x
  alter vxp dc = $&dc_x
end
op
let tmp = v(rb) - v(vref)
echo "dc_x_offset = $&tmp"
let tmp = i(vz) + i(vra)
echo "dc_z_residual = $&tmp"
let tmp = i(von) - dc_p
echo "dc_p_residual = $&tmp"
"""

# Every analysis starts from an operating point, which costs most of a run,
# so the ports that the macro joins into one node are driven together. With
# vref held, blocks meet only through their bias lines, which the 5 nA
# trim outputs keep apart; on, driven with z, is a drain with nothing on vref.
# Each group also reads the current into vref. Current drives are 10 nA, so
# that no node swings far beyond what a volt gives elsewhere.
AC_GROUPS = [
    ({"iin": 1e-8}, [
        ("t_nz", "i(vz)/1e-8"), ("inj_n", "i(vvref)/1e-8")]),
    ({"ip": 1e-8}, [
        ("t_pz", "i(vz)/1e-8"), ("z_p", "v(p)/1e-8"), ("inj_p", "i(vvref)/1e-8")]),
    ({"vz": 1, "vzo": 1, "vra": 1, "vc1": 1, "von": 1}, [
        ("y_cz", "-i(vz)"), ("y_oz", "-i(vzo)"), ("y_ra", "-i(vra)"), ("y_c1", "-i(vc1)"),
        ("g_ota", "i(vxp)"), ("y_on", "-i(von)"), ("inj_z", "i(vvref)")]),
    ({"vxp": 1, "vrb": 1, "vc2": 1}, [
        ("y_ox", "-i(vxp)"), ("y_rb", "-i(vrb)"), ("y_c2", "i(vcs)"), ("y_cx", "-i(vc2) - i(vcs)"),
        ("t_bp", "i(von)"), ("inj_x", "i(vvref)")]),
    ({"vvref": 1}, [
        ("r_z", "i(vz) + i(vzo) + i(vra)"), ("r_x", "i(vxp) + i(vrb)"), ("r_p", "i(von)"),
        ("y_r", "-i(vvref)")]),
    ({"is": 1e-8}, [
        ("t_s", "i(vsb)/1e-8")]),
]
MEASURES = [measure for _, measures in AC_GROUPS for measure in measures]


def ac_body(codes, supply, temps):
    lines = []
    for temp in temps:
        lines.append(f"option temp = {temp}")
        lines.append(OPERATING_START)
        for code in codes:
            tag = f"t{temp}_c{code}"
            for bit, level in enumerate(code_levels(code, supply)):
                lines.append(f"alter vb{bit} dc = {level}")
            lines.append(OPERATING_POINT)
            for drives, measures in AC_GROUPS:
                lines += [f"alter @{source}[acmag] = {size}" for source, size in drives.items()]
                lines.append(f"ac lin 1 {TONE_HZ} {TONE_HZ}")
                for key, expression in measures:
                    lines.append(f"let tmp = {expression}")
                    lines.append("let tmp_re = real(tmp)")
                    lines.append("let tmp_im = imag(tmp)")
                    lines.append(f"echo \"{tag}_{key} = $&tmp_re,$&tmp_im\"")
                lines.append("destroy")
                lines += [f"alter @{source}[acmag] = 0" for source in drives]
    return "\n".join(lines)


def noise_body(code, supply):
    lines = [f"alter vb{bit} dc = {level}" for bit, level in enumerate(code_levels(code, supply))]
    lines.append(OPERATING_START)
    lines.append(OPERATING_POINT)
    outputs = [("cz", "v(ncz)"), ("ox", "v(nox)"), ("ra", "v(nra)"), ("sb", "v(nsb)"),
               ("rb", "v(nrb)"), ("vr", "v(nvr)")]
    for key, output in outputs:
        lines += [f"noise {output} iin {NOISE_POINTS}", "setplot previous",
                  "let tmp_density = onoise_spectrum^2",
                  f"wrdata noise_{key}.dat tmp_density", "destroy all"]
    return "\n".join(lines)


def blocks(folder, header, netlist, codes, supply, temps):
    """Complex block figures at the tone for each temperature and code."""
    body = ac_body(codes, supply, temps)
    log = run(BLOCKS.format(header=header, netlist=netlist, supply=supply, body=body), "blocks", folder)
    figures = {}
    for temp in temps:
        for code in codes:
            found = values(log, f"t{temp}_c{code}")
            missing = [key for key, _ in MEASURES if key not in found]
            if missing:
                raise SimulationError(f"blocks: no {', '.join(missing)} at {temp} C, code {code}")
            figures[(temp, code)] = found
    return figures


def block_noise(folder, header, netlist, code, supply):
    """Output noise densities (A^2/Hz) of each block against frequency."""
    run(BLOCKS.format(header=header, netlist=netlist, supply=supply, body=noise_body(code, supply)),
        "noise", folder)
    spectra = {}
    for key in ["cz", "ox", "ra", "sb", "rb", "vr"]:
        data = np.loadtxt(folder / f"noise_{key}.dat")
        if data.ndim != 2 or len(data) < 20 or not np.all(np.isfinite(data)):
            raise SimulationError(f"noise: no usable spectrum for {key}")
        spectra["frequency"] = data[:, 0]
        spectra[key] = data[:, 1]
    return spectra


# the whole transistor filter, as the row benches build it
FILTER = """* model: the whole transistor filter
.include {header}
.include {netlist}
.include {root}/cells/cdta.spice
.include {root}/cells/rowan_biquad.spice

vvdd VDD 0 dc {{vdd}}
btemp tmon 0 v=temper
rtemp tmon 0 1meg
iin 0 iin dc 0 ac 1
.include {root}/benches/fixture.sp
hsense nout 0 vsense 1

.control
{body}
.endc
.end
"""


def filter_search(folder, header, netlist):
    """Code that the AC search selects at 27 C and 1.1 V, and f0 there at the corner."""
    body = "\n".join(["source benches/trim_search.sp",
                      "set code_value = $trim_code",
                      "set code_level = $trim_corner_vdd",
                      "source benches/code_pins.sp",
                      "source benches/peak.sp",
                      "echo \"filter_code = $trim_code\"",
                      "echo \"filter_f0 = $peak_f0\""])
    log = run(FILTER.format(header=header, netlist=netlist, root=ROOT, body=body), "search", folder)
    found = values(log, "filter")
    if set(found) != {"code", "f0"}:
        raise SimulationError("search: no code or f0 in the log")
    return int(found["code"]), found["f0"]


def filter_f0(folder, header, netlist, code, supply):
    """f0 of the transistor filter at one code, at the deck's temperature."""
    body = "\n".join([f"set code_value = {code}", f"set code_level = {supply}",
                      "source benches/code_pins.sp", "source benches/peak.sp",
                      "echo \"filter_f0 = $peak_f0\""])
    log = run(FILTER.format(header=header, netlist=netlist, root=ROOT, body=body), f"code{code}", folder)
    found = values(log, "filter")
    if "f0" not in found:
        raise SimulationError(f"code {code}: no f0 in the log")
    return found["f0"]
