import json
import re
import tkinter
from pathlib import Path

import pytest

from gurvtr import netlist, schematic
from gurvtr.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIRST_SIZES = CASES / "sizes_first_schematic.json"
HAND_WRITTEN = CASES / "first_schematic.spice"


def sizes_file(tmp_path, name="sizes.json", **changes):
    data = json.loads(FIRST_SIZES.read_text())
    for key, value in changes.items():
        if value is None:
            del data["sizes"][key]
        else:
            data["sizes"][key]["value"] = value
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def typed_out(tmp_path, **changes):
    path = tmp_path / "vtref.spice"
    path.write_text(schematic.netlist_text(schematic.read(sizes_file(tmp_path, **changes)), "sizes.json"))
    return netlist.read(path)


def cards(design):
    return {
        name: (tuple(subckt.ports), {(item.name.lower(), item.cell, tuple(item.nets), tuple(sorted(item.parameters.items())))
                                     for item in subckt.instances})
        for name, subckt in design.subckts.items()
    }


def flat_devices(design, cell="vtref", nets=None):
    # kit devices with the top's net names; inner nets keep their own names, which
    # are unique in this design. Dummies with every terminal on vss are left out, as LVS drops them.
    subckt = design.subckts[cell]
    mapping = dict(zip(subckt.ports, nets or subckt.ports))
    devices = []
    for item in subckt.instances:
        connected = tuple(mapping.get(net, net) for net in item.nets)
        if item.cell in design.subckts:
            devices += flat_devices(design, item.cell, connected)
        elif set(connected) != {"vss"}:
            devices.append((item.cell, connected, tuple(sorted(item.parameters.items()))))
    return sorted(devices)


def problems(tmp_path, **changes):
    with pytest.raises(schematic.SizesError) as caught:
        schematic.read(sizes_file(tmp_path, **changes))
    return caught.value.problems


# FIRST SCHEMATIC
def test_first_sizes_give_the_hand_written_netlist(tmp_path):
    design = typed_out(tmp_path)
    assert design.problems == [] and netlist.check(design) == []
    # The typed-out netlist groups the block into cells, the hand-written one is flat.
    # The hand-written one has no start-up bypass N10, which came later.
    bypass = ("sky130_fd_pr__nfet_01v8_lvt", ("a", "g", "n2d", "vss"), (("l", "2"), ("w", "1")))
    typed = flat_devices(design)
    assert typed.count(bypass) == 1
    typed.remove(bypass)
    assert typed == flat_devices(netlist.read(HAND_WRITTEN))


def test_committed_netlist_is_typed_out():
    # the committed netlist is the one typed out from the committed sizes
    committed_sizes = ROOT / "netlist" / "sizing" / "sizes.json"
    text = schematic.netlist_text(schematic.read(committed_sizes), schematic.SIZES)
    assert (ROOT / "netlist" / "schematic" / "vtref.spice").read_text() == text
    assert text.splitlines()[0] == "* vtref: written by gurvtr netlist from build/gurvtr/sizes.json, do not edit"
    assert any(line.startswith(".param vtref_r1_units=") for line in text.splitlines())


# OTHER SIZES
def test_other_shapes(tmp_path):
    design = typed_out(tmp_path, n1_units=2, n2_units=16, pair_columns=3, pair_rows=6, r1_units=12, r2_base_units=33)
    assert netlist.check(design) == []
    pair = [item.name for item in design.subckts["vtref_pair"].instances]
    assert (sum(name.startswith("XN1_") for name in pair), sum(name.startswith("XN2_") for name in pair)) == (2, 16)
    assert sum(name.startswith("XD") for name in pair) == 5 * 8 - 18
    ladder = {item.name: item.nets for item in design.subckts["vtref_res"].instances}
    assert ladder["XR2_33"][:2] == ["r2_32", "t0"] and ladder["XR2_64"][:2] == ["t30", "t31"]
    assert "XR2_65" not in ladder and ladder["XR1_12"][:2] == ["r1_11", "vss"]
    assert ".param vtref_r1_units=12 vtref_r2_units=64" in (tmp_path / "vtref.spice").read_text()


def test_shortest_pair_is_taken(tmp_path):
    design = typed_out(tmp_path, pair_l=0.5, n1_units=4, n2_units=60, pair_columns=8, pair_rows=8)
    assert netlist.check(design) == []
    assert {item.parameters["l"] for item in design.subckts["vtref_pair"].instances} == {"0.5"}


def test_stack_and_string_follow_the_sizes(tmp_path):
    design = typed_out(tmp_path, p10_stack=1, rn_units=2, n5_l=1.5)
    cell = lambda name: {item.name: item for item in design.subckts[name].instances}
    startup, replica, group = cell("vtref_startup"), cell("vtref_rn"), cell("vtref_nmos")
    assert startup["XP10_1"].nets == ["su", "vcn", "vdd", "vdd"] and "XP10_2" not in startup
    assert [replica["XRN_1"].nets[:2], replica["XRN_2"].nets[:2]] == [["rn0", "rn1"], ["rn1", "vss"]]
    assert [replica[f"XRND{unit}"].nets for unit in (1, 2)] == [["vss"] * 3] * 2
    assert group["XN5"].parameters == {"w": "2", "l": "1.5"}


# REFUSED SIZES
def test_missing_file(tmp_path):
    with pytest.raises(schematic.SizesError, match="sizes file not found"):
        schematic.read(tmp_path / "absent.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(FIRST_SIZES.read_text()[:200])
    with pytest.raises(schematic.SizesError, match="cannot read as JSON"):
        schematic.read(path)


@pytest.mark.parametrize("changes, message", [
    ({"pair_l": None}, r"size pair_l is missing"),
    ({"n2_units": "32"}, r"size n2_units is not a number: '32'"),
    ({"res_l": float("nan")}, r"size res_l is not a number"),
    ({"rn_units": True}, r"size rn_units is not a number"),
    ({"n1_units": 4.0}, r"size n1_units must be a whole number of units, not 4.0"),
])
def test_missing_or_garbled_size(tmp_path, changes, message):
    found = problems(tmp_path, **changes)
    assert len(found) == 1 and re.search(message, found[0]), found


def test_wrong_unit(tmp_path):
    path = sizes_file(tmp_path)
    data = json.loads(path.read_text())
    data["sizes"]["mirror_l"]["unit"] = "mm"
    path.write_text(json.dumps(data))
    with pytest.raises(schematic.SizesError, match="size mirror_l is given in 'mm', expected 'um'"):
        schematic.read(path)


@pytest.mark.parametrize("changes, message", [
    ({"n1_units": 5, "n2_units": 31}, r"n1_units is 5, but the pair layout needs an even count"),
    ({"r1_units": 17}, r"r1_units is 17, but the resistor layout needs an even count"),
    ({"r2_base_units": 48}, r"r2_base_units is 48, but the resistor layout needs an odd count"),
    ({"pair_l": 0.1}, r"pair_l is 0.1 um, outside the kit's model bins for sky130_fd_pr__nfet_01v8_lvt \(0.15 to 20 um\)"),
    ({"n3_l": 20.5}, r"n3_l is 20.5 um, outside the kit's model bins for sky130_fd_pr__nfet_01v8_lvt \(0.15 to 20 um\)"),
    ({"mux_p_l": 0.3}, r"mux_p_l is 0.3 um, outside the kit's model bins for sky130_fd_pr__pfet_01v8_lvt \(0.35 to 20 um\)"),
    ({"inv_l": 0.1}, r"inv_l is 0.1 um, outside the kit's model bins for sky130_fd_pr__pfet_01v8 \(0.15 to 20 um\)"),
    ({"n9_w": 0.3}, r"n9_w is 0.3 um, below the kit's least width of 0.42 um"),
    ({"mirror_w": 2.003}, r"mirror_w is 2.003 um, not a positive multiple of the 0.005 um grid"),
    ({"res_w": 1.41}, r"res_w is 1.41 um, but sky130_fd_pr__res_xhigh_po_0p69 is 0.69 um wide"),
    ({"r1_units": 26}, r"r1_units is 26, outside its range \(12 to 24 units\)"),
    ({"r2_base_units": 61}, r"r2_base_units is 61, outside its range \(25 to 59 units\)"),
    ({"r2_step_units": 2}, r"r2_step_units is 2, outside its range \(exactly 1 units\)"),
    ({"taps": 16}, r"taps is 16, outside its range \(exactly 32 taps\)"),
    ({"nominal_code": 32}, r"nominal_code is 32, outside its range \(0 to 31 code\)"),
    ({"n2_units": 31}, r"n1_units \+ n2_units is 35, but pair_columns x pair_rows gives 36 places"),
    ({"n1_units": 2, "n2_units": 14, "pair_columns": 4, "pair_rows": 4}, r"n1_units 2 cannot form a grid symmetric about the centre of 4 x 4"),
    ({"pair_w": 5.0}, r"pair_w is 5 um, but the pair layout takes 2 to 4 um"),
    ({"pair_l": 0.495}, r"pair_l is 0.495 um, but the pair layout takes 0.5 to 20 um"),
    ({"pair_l": 1.005}, r"pair_l is 1.005 um, but the pair layout takes multiples of 0.01 um only"),
    ({"pair_w": 2.005}, r"pair_w is 2.005 um, but the pair layout takes multiples of 0.01 um only"),
    ({"res_l": 1.0}, r"res_l is 1 um, but the resistor layout takes 2 to 20 um"),
    ({"mirror_units": 3}, r"mirror_units is 3, but the mirror layout places P1 to P3 in mirrored pairs and needs an even count"),
    ({"mirror_l": 0.995}, r"mirror_l is 0.995 um, but the mirror layout needs 1 um or more"),
    ({"cascode_l": 0.995}, r"cascode_l is 0.995 um, but the mirror layout needs 1 um or more"),
    ({"n3_l": 0.505}, r"n3_l is 0.505 um, but the NMOS group layout takes multiples of 0.01 um only"),
    ({"n4a_w": 1.005}, r"n4a_w is 1.005 um, but the NMOS group layout takes multiples of 0.01 um only"),
    ({"rn_l": 0.505}, r"rn_l is 0.505 um, but the replica layout needs 0.51 um or more"),
    ({"p10_w": 0.425}, r"p10_w is 0.425 um, but the start-up layout takes multiples of 0.01 um only"),
    ({"p10_l": 0.51}, r"p10_l is 0.51 um, but a stack of P10 units needs 0.52 um or more for its gate spine"),
])
def test_size_out_of_range(tmp_path, changes, message):
    found = problems(tmp_path, **changes)
    assert any(re.search(message, problem) for problem in found), found
    assert all(problem.startswith(str(tmp_path / "sizes.json")) for problem in found)


def test_layout_limits_hold_just_inside(tmp_path):
    found = problems(tmp_path, mirror_units=3, mirror_l=1.0, cascode_l=1.0, n3_l=0.51, rn_l=0.51, p10_l=0.52)
    assert [problem for problem in found if any(name in problem for name in ("mirror_l", "cascode_l", "n3_l", "rn_l", "p10_l"))] == []


# COMMAND
def test_netlist_command_writes_both_files(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "gurvtr").mkdir(parents=True)
    sizes_file(tmp_path / "build" / "gurvtr", pair_l=2.0)
    monkeypatch.chdir(tmp_path)
    assert main(["netlist"]) == 0
    spice = (tmp_path / schematic.NETLIST).read_text()
    tcl = (tmp_path / schematic.SIZES_TCL).read_text()
    assert spice.splitlines()[0] == "* vtref: written by gurvtr netlist from build/gurvtr/sizes.json, do not edit"
    assert tcl.splitlines()[0] == "# vtref sizes: written by gurvtr netlist from build/gurvtr/sizes.json, do not edit"
    assert "build/netlist/vtref.spice: no problems" in capsys.readouterr().out


def test_netlist_command_refuses_bad_sizes(tmp_path, monkeypatch, capsys):
    sizes = sizes_file(tmp_path, r1_units=17)
    for path in (schematic.NETLIST, schematic.SIZES_TCL):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("stale\n")
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "--sizes", str(sizes)]) == 1
    assert "r1_units is 17" in capsys.readouterr().err
    assert not (tmp_path / schematic.NETLIST).exists() and not (tmp_path / schematic.SIZES_TCL).exists()


# SIZES FOR THE LAYOUT
def test_sizes_tcl_reads_back_in_tcl(tmp_path):
    sizes = schematic.read(sizes_file(tmp_path, pair_columns=3, pair_rows=6, n1_units=2, n2_units=16, pair_l=2.0))
    path = tmp_path / "sizes.tcl"
    path.write_text(schematic.tcl_text(sizes, "sizes.json"))
    interpreter = tkinter.Tcl()
    interpreter.eval(f"source {{{path}}}")
    assert {name: str(interpreter.getvar(name)) for name in schematic.NAMES} == {name: schematic.number(value) for name, value in sizes.items()}
    assert schematic.read_tcl(path) == sizes
