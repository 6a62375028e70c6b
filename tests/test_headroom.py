from pathlib import Path

import pytest

from gurvtr import corners, headroom, ngspice, schematic
from gurvtr.kit import find_kit
from gurvtr.headroom import HeadroomError, Point

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FIRST_SIZES = CASES / "sizes_first_schematic.json"
SF_COLD = corners.choose(["sf_cold"])[0]
FF_HOT = corners.choose(["ff_hot"])[0]
COLD = Point(SF_COLD, -40.0, 1.2)
HOT = Point(FF_HOT, 125.0, 1.6)


def values(**given):
    figures = {name: 100.0 for name in headroom.MARGINS}
    figures.update({name: 1.0 for name in headroom.MIRRORS})
    figures.update({f"{name}_margin_mv" if name in headroom.SATURATED else name: value for name, value in given.items()})
    return figures


# SATURATION LIMIT

@pytest.mark.parametrize("device", headroom.SATURATED)
def test_just_below_edge_fails(device):
    with pytest.raises(HeadroomError, match=f"{device}_margin_mv is -0.01 mV at sf_cold, -40 C, 1.2 V"):
        headroom.check({COLD: values(**{device: -0.01})})


@pytest.mark.parametrize("device", headroom.SATURATED)
def test_just_above_edge_passes(device):
    assert headroom.check({COLD: values(**{device: 0.01})})[2] == pytest.approx(0.01)


# LEAST MARGIN

@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_least_point_in_either_order(order):
    results = {COLD: values(n2=12.0, n4a=90.0), HOT: values(n2=30.0, n4a=7.0)}
    results = {point: results[point] for point in order}
    assert headroom.least_margin(results) == (HOT, "n4a_margin_mv", 7.0)


@pytest.mark.parametrize("pair", [(5.0, 9.0), (9.0, 5.0)])
def test_least_device_in_either_order(pair):
    point, name, value = headroom.least_margin({COLD: values(n1=pair[0], n5=pair[1])})
    assert value == 5.0
    assert name == ("n1_margin_mv" if pair[0] < pair[1] else "n5_margin_mv")


# MIRROR CHANGE OVER SUPPLY

def supply_pair(low, high, name="i3_over_i2", corner=SF_COLD, temp=-40.0):
    return {Point(corner, temp, 1.2): values(**{name: low}), Point(corner, temp, 1.6): values(**{name: high})}


@pytest.mark.parametrize("name", headroom.MIRRORS)
@pytest.mark.parametrize("sign", [1, -1])
def test_mirror_change_just_past_limit_fails(name, sign):
    change = sign * (headroom.MIRROR_SUPPLY_LIMIT + 1e-5)
    with pytest.raises(HeadroomError, match=f"{name} moves by"):
        headroom.check_mirrors(supply_pair(1.0, 1.0 + change, name))


@pytest.mark.parametrize("name", headroom.MIRRORS)
@pytest.mark.parametrize("sign", [1, -1])
def test_mirror_change_just_inside_limit_passes(name, sign):
    change = sign * (headroom.MIRROR_SUPPLY_LIMIT - 1e-5)
    assert headroom.check_mirrors(supply_pair(1.0, 1.0 + change, name))[3] == pytest.approx(change)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_largest_mirror_change_in_either_order(order):
    groups = {"cold": supply_pair(0.999, 1.001, corner=SF_COLD, temp=-40.0),
              "hot": supply_pair(1.005, 1.0075, corner=FF_HOT, temp=125.0)}
    results = {**groups[order[0]], **groups[order[1]]}
    corner, temp, name, change = headroom.largest_mirror_change(results)
    assert (corner, temp, name) == ("ff_hot", 125.0, "i3_over_i2")
    assert change == pytest.approx(0.0025)


def test_mirror_change_needs_both_supply_ends():
    with pytest.raises(HeadroomError, match="sf_cold, -40 C lacks the supply end 1.6 V"):
        headroom.check_mirrors({COLD: values()})


# BAD INPUT

def test_missing_margin_fails():
    figures = values()
    del figures["n4a_margin_mv"]
    with pytest.raises(HeadroomError, match="n4a_margin_mv is missing"):
        headroom.check({COLD: figures})


@pytest.mark.parametrize("bad", [float("nan"), "12", None, True])
def test_garbled_margin_fails(bad):
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.check({COLD: values(n2=bad)})


def test_garbled_mirror_fails():
    with pytest.raises(HeadroomError, match="i1_over_i2 is not a number"):
        headroom.check_mirrors(supply_pair(1.0, float("nan"), "i1_over_i2"))


def test_no_points_fails():
    with pytest.raises(HeadroomError, match="no operating point"):
        headroom.check({})
    with pytest.raises(HeadroomError, match="no operating point"):
        headroom.check_mirrors({})


def test_bench_without_endc_fails(tmp_path):
    bench = tmp_path / "dc.sp"
    bench.write_text("* dc bench\n.control\nop\n")
    with pytest.raises(HeadroomError, match="no .endc line"):
        headroom.dc_deck(COLD, "", bench=bench)


# SCHEMATIC

@pytest.fixture(scope="module")
def schematic_results(tmp_path_factory):
    return headroom.simulate(build=tmp_path_factory.mktemp("headroom"))


def test_every_corner_both_ends(schematic_results):
    assert len(schematic_results) == 5 * 3 * 2
    assert {point.corner.name for point in schematic_results} == {corner.name for corner in corners.read()}


def test_schematic_keeps_every_device_saturated(schematic_results):
    point, name, value = headroom.check(schematic_results)
    assert value > 0


def test_schematic_mirror_within_budget(schematic_results):
    corner, temp, name, change = headroom.check_mirrors(schematic_results)
    assert abs(change) <= headroom.MIRROR_SUPPLY_LIMIT


def test_margin_against_hand_edge(schematic_results):
    # 4 kT/q at -40 C is 80.4 mV, so the deck's margin must equal its own VDS less that
    figures = schematic_results[COLD]
    assert headroom.saturation_edge_v(-40) == pytest.approx(0.08037, abs=2e-5)
    assert figures["n2_margin_mv"] == pytest.approx((figures["n2_vds_v"] - 0.08037) * 1000, abs=0.05)
    assert figures["n4_margin_mv"] == pytest.approx((figures["n4_vds_v"] - 0.08037) * 1000, abs=0.05)


def test_mirror_ratio_against_ladder_voltages(schematic_results):
    # I3/I2 from the device currents against the same ratio from the voltages across
    # R2 and R1. I1/I2 differs from it by 0.15 % or more, so a swapped branch fails.
    figures = schematic_results[Point(corners.choose(["tt"])[0], 27.0, 1.2)]
    assert figures["i3_over_i2"] == pytest.approx(figures["i3_i2_ladder"], abs=5e-4)
    assert abs(figures["i1_over_i2"] - figures["i3_i2_ladder"]) > 1e-3


def test_supply_current_against_hand_estimate(schematic_results):
    # Three core branches and the quarter-current bias branch carry 3.25 V(R1)/R1.
    # R1 is vtref_r1_units units of l 6.12 um at 2 kOhm/sq over w 0.634 um, plus two
    # 92 Ohm heads.
    line = next(line for line in headroom.SCHEMATIC.read_text().splitlines() if line.startswith(".param vtref_r1_units="))
    r1_units = int(line.split()[1].split("=")[1])
    unit = 2000 * (6.12 - 0.0592) / 0.634 + 2 * 92
    figures = schematic_results[Point(corners.choose(["tt"])[0], 27.0, 1.2)]
    estimate = 3.25 * figures["vr1_v"] / (r1_units * unit) * 1e6
    assert figures["idd_ua"] == pytest.approx(estimate, rel=0.05)


def first_schematic_text() -> str:
    # the first sizes, typed out with the bench constants
    return schematic.netlist_text(schematic.read(FIRST_SIZES), FIRST_SIZES)


def test_first_cascode_leaves_saturation_at_hot(tmp_path):
    # N4a as four units like N4, as first drawn, falls below the edge at ff_hot, 125 C
    text = first_schematic_text()
    assert "XN4a g vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2" in text
    units = "\n".join(f"XN4a_{unit} g vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2" for unit in range(1, 5))
    first = tmp_path / "vtref_first_n4a.spice"
    first.write_text(text.replace("XN4a g vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2", units))

    results = headroom.simulate([FF_HOT], build=tmp_path, schematic=first)
    with pytest.raises(HeadroomError, match="n4a_margin_mv is -5.* mV at ff_hot, 125 C"):
        headroom.check(results)


def test_dc_bench_refuses_a_reference_that_does_not_run(tmp_path):
    # R1 cut from N2's source: R2 no longer carries R1's current, so no figure
    text = headroom.SCHEMATIC.read_text()
    assert "XR1_1 src2 r1_1 vss" in text
    broken = tmp_path / "vtref_r1_cut.spice"
    broken.write_text(text.replace("XR1_1 src2 r1_1 vss", "XR1_1 vss r1_1 vss"))

    kit = find_kit()
    tt = corners.choose(["tt"])[0]
    deck = headroom.dc_deck(Point(tt, 27.0, 1.4), corners.model_header(kit, tt), schematic=broken)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, headroom.FIGURES, label="dc-r1-cut", build=tmp_path)


def test_dc_bench_ends_on_the_running_state_from_a_short_node_set(tmp_path):
    # The first N4a and a short node set put vref at 1.76 V and tap 31 at -0.38 V in
    # an operating point at ff, 125 C, 1.2 V (design review, row 15). The case is
    # the flat, hand-written first schematic: the typed-out netlist groups the block
    # into cells, and ngspice then converges to the running state from the same node set.
    sizes = schematic.read(FIRST_SIZES)
    text = (f".param vtref_r1_units={sizes['r1_units']} vtref_r2_units={schematic.r2_units(sizes)} "
            f"vtref_nominal_code={sizes['nominal_code']}\n" + (CASES / "first_schematic.spice").read_text())
    units = "\n".join(f"XN4a_{unit} g vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2" for unit in range(1, 5))
    first = tmp_path / "vtref_first_n4a.spice"
    first.write_text(text.replace("XN4a g vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2", units))
    bench = tmp_path / "dc.sp"
    short = ".nodeset v(xdut.a)={vdd-0.75} v(xdut.g)=0.42 v(xdut.vcn)=0.7 v(xdut.su)=0 v(xdut.n2d)=0.2 v(xdut.src2)=0.06"
    bench.write_text(headroom.DC_BENCH.read_text().replace(".include benches/running_state.spice", short))

    kit = find_kit()
    deck = headroom.dc_deck(Point(FF_HOT, 125.0, 1.2), f".lib {kit.model_library} ff", schematic=first, bench=bench)
    # With the solvers of the bench the case ends on the running reference, whether
    # the first Newton run finds it or a retry does; a cut R1 (test above) is still refused.
    figures = ngspice.run(deck, headroom.FIGURES, label="dc-short-node-set", build=tmp_path)
    assert 0.6 < figures["vref_v"] < 0.8 and figures["vr1_v"] > 0.02


def test_every_deck_solves_again_alike():
    decks = [ROOT / "benches" / name for name in ("dc.sp", "psrr.sp", "mc.sp", "startup.sp", "restart_op.sp")]
    blocks = []
    for deck in decks:
        text = deck.read_text()
        start = text.index("* SOLVERS")
        blocks.append(text[start:text.index("\nend\n", start)])
    assert all(block == blocks[0] for block in blocks)
    assert blocks[0].index("option noopiter") < blocks[0].index("option gminsteps=0")
