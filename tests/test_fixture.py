"""The whole-filter benches take their surroundings of the macro from one fixture."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIXTURE = BENCHES / "fixture.sp"

# elements that only the fixture may hold
FIXTURE_ELEMENTS = ["rsh", "csh", "biref", "rref", "cref", "rrefn", "vrefn", "frefn", "vb0", "vb1", "vb2", "vb3", "vb4",
                    "rb0", "rb1", "rb2", "rb3", "rb4", "xdut", "vsense", "xload"]


def elements(text):
    return [line.split()[0].lower() for line in text.splitlines()
            if line.strip() and line[0] not in "*.+" and not line.startswith(" ")]


def netlist_part(text):
    return text.split(".control", 1)[0]


def whole_filter_benches():
    return sorted(path for path in BENCHES.glob("*.sp")
                  if re.search(r"(?m)^\.include \S*(rowan_biquad\.spice|stab_top\.spice)$", path.read_text()))


def test_whole_filter_benches_found():
    names = {path.stem for path in whole_filter_benches()}
    assert {"func", "trim_sweep", "drift", "mc", "psrr", "noise", "thd", "power", "stab", "startup",
            "dtmos", "response"} <= names


def test_fixture_holds_its_elements_once():
    found = elements(netlist_part(FIXTURE.read_text()))
    assert sorted(found) == sorted(FIXTURE_ELEMENTS)


def test_benches_include_the_fixture():
    for path in whole_filter_benches():
        text = netlist_part(path.read_text())
        includes = re.findall(r"(?m)^\.include (\S+)$", text)
        assert "fixture.sp" in includes, f"{path.name} does not include the fixture"
        for name in includes:
            # signoff and ngspice both look for an include beside the deck first
            assert (path.parent / name).is_file(), f"{path.name}: {name} is not beside the bench"
        own = set(elements(text)) & set(FIXTURE_ELEMENTS)
        assert not own, f"{path.name} holds its own {sorted(own)}"


def test_stab_shell_is_the_only_rowan_biquad():
    # the stab bench names its probed copy rowan_biquad for the fixture's xdut
    text = (BENCHES / "stab.sp").read_text()
    assert "rowan_biquad.spice" not in text
    assert re.search(r"(?m)^\.subckt rowan_biquad .*\n^xstab .* rowan_biquad_stab\n^\.ends rowan_biquad$", text)
