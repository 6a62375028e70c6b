import re
from pathlib import Path

import pytest

from gurvtr import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "netlist" / "schematic" / "vtref.spice"


@pytest.fixture(scope="module")
def schematic():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC.relative_to(ROOT)} does not exist"
    design = netlist.read(SCHEMATIC)
    assert design.problems == []
    return design


# SCHEMATIC NETLIST

def test_schematic_top_ports(schematic):
    assert netlist.TOP in schematic.subckts
    assert tuple(schematic.subckts[netlist.TOP].ports) == netlist.TOP_PORTS


def test_schematic_ladder_taps(schematic):
    ladder = schematic.subckts[netlist.LADDER]
    taps = [port for port in ladder.ports if re.fullmatch(r"t\d+", port)]
    assert sorted(taps) == sorted(netlist.TAPS)

    instances = [item for item in schematic.subckts[netlist.TOP].instances if item.cell == netlist.LADDER]
    assert len(instances) == 1
    connections = dict(zip(ladder.ports, instances[0].nets))
    assert len(instances[0].nets) == len(ladder.ports)
    assert len({connections[tap] for tap in netlist.TAPS}) == 32


def test_schematic_no_multiplier_on_own_subckts(schematic):
    for subckt in schematic.subckts.values():
        for instance in subckt.instances:
            if instance.cell in schematic.subckts:
                assert not set(netlist.MULTIPLIERS) & set(instance.parameters), instance.name


def test_schematic_only_kit_devices(schematic):
    for subckt in schematic.subckts.values():
        for instance in subckt.instances:
            assert instance.cell in schematic.subckts or instance.cell in netlist.KIT_DEVICES, instance.name


def test_schematic_no_ideal_elements(schematic):
    assert [element for subckt in schematic.subckts.values() for element in subckt.elements] == []
    text = SCHEMATIC.read_text().lower()
    assert not re.search(r"^\s*\.(model|lib|include|inc)\b", text, re.MULTILINE)


def test_schematic_passes_check():
    assert netlist.check_file(SCHEMATIC) == []


# SMALL CASES

def test_good_case_passes():
    design = netlist.read(CASES / "good.spice")
    assert netlist.check(design) == []
    assert set(design.subckts) == {"vtref", "vtref_pair", "vtref_res", "vtref_mux2"}
    assert design.subckts["vtref_res"].ports[-1] == "vss"
    assert len(design.subckts["vtref"].instances) == 5


@pytest.mark.parametrize(
    "case, expected",
    [
        ("bad_mult.spice", r"Xpair in vtref carries m=2"),
        ("bad_resistor.spice", r"R5 in vtref_res is an ideal resistor"),
        ("bad_device.spice", r"XN1 in vtref_mux2 names made_up_nfet_9v9"),
        ("bad_taps.spice", r"vtref_res has 31 tap ports, expected 32"),
        ("bad_ports.spice", r"vtref ports are 'vss vdd vref"),
        ("bad_shorted_taps.spice", r"ties taps t8 and t9 to the same net tap8"),
    ],
)
def test_bad_case_fails(case, expected):
    problems = netlist.check_file(CASES / case)
    assert len(problems) == 1, problems
    assert re.search(expected, problems[0])


def edited(tmp_path, old, new):
    text = (CASES / "good.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return netlist.check_file(path)


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("Xpair vdd vss top vbias vtref_pair\n", "Xpair vdd vss top vbias vtref_pair MULT=3\n", r"carries mult=3"),
        ("Xpair vdd vss top vbias vtref_pair\n", "Xpair vdd vss top vbias\n+ vtref_pair\n+ m = 2\n", r"carries m=2"),
        ("XM2 b a vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=1\n", "M2 b a vss vss nch W=2 L=4\n", r"ideal MOSFET model"),
        ("XNinv trim0b", "C1 trim0b vss 1p\nXNinv trim0b", r"ideal capacitor"),
        ("** vtref", ".include models.spice\n** vtref", r"\.include is not allowed"),
        ("** vtref", ".LIB kit.lib tt\n** vtref", r"\.lib is not allowed"),
        ("** vtref", ".model nch nmos level=1\n** vtref", r"\.model is not allowed"),
        ("Xmux0 vdd vss tap0 tap1", "Xmux0 vdd tap0 tap1", r"connects 6 nets to vtref_mux2, which has 7 ports"),
        (".ends\n.end\n", ".end\n", r"vtref has no \.ends"),
        (".end\n", ".end\nR1 junk after end\n", None),
    ],
)
def test_edited_case(tmp_path, old, new, expected):
    problems = edited(tmp_path, old, new)
    if expected is None:
        assert problems == []
    else:
        assert len(problems) == 1, problems
        assert re.search(expected, problems[0])


def test_missing_file(tmp_path):
    problems = netlist.check_file(tmp_path / "absent.spice")
    assert len(problems) == 1 and "not found" in problems[0]


def test_kit_device_multiplier_allowed(tmp_path):
    assert edited(tmp_path, "XM3 a a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8", "XM3 a a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 mult=1 m=1") == []
