import pytest

from gurvtr import headroom, ngspice
from gurvtr.kit import find_kit
from gurvtr.headroom import HeadroomError, Point

COLD = Point("sf", -40, 1.2)
HOT = Point("ff", 125, 1.6)


def values(n2, n4):
    return {"n2_margin_mv": n2, "n4_margin_mv": n4}


# LIMIT

def test_just_below_edge_fails():
    with pytest.raises(HeadroomError, match="n2_margin_mv is -0.01 mV at sf, -40 C, 1.2 V"):
        headroom.check({COLD: values(-0.01, 100.0)})


def test_just_above_edge_passes():
    assert headroom.check({COLD: values(0.01, 100.0)})[2] == pytest.approx(0.01)


# LEAST MARGIN

@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_least_point_in_either_order(order):
    results = {COLD: values(12.0, 90.0), HOT: values(30.0, 7.0)}
    results = {point: results[point] for point in order}
    assert headroom.least_margin(results) == (HOT, "n4_margin_mv", 7.0)


@pytest.mark.parametrize("pair", [(5.0, 9.0), (9.0, 5.0)])
def test_least_device_in_either_order(pair):
    point, name, value = headroom.least_margin({COLD: values(*pair)})
    assert value == 5.0
    assert name == ("n2_margin_mv" if pair[0] < pair[1] else "n4_margin_mv")


# BAD INPUT

def test_missing_margin_fails():
    with pytest.raises(HeadroomError, match="n4_margin_mv is missing"):
        headroom.check({COLD: {"n2_margin_mv": 10.0}})


@pytest.mark.parametrize("bad", [float("nan"), "12", None])
def test_garbled_margin_fails(bad):
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.check({COLD: values(bad, 10.0)})


def test_no_points_fails():
    with pytest.raises(HeadroomError, match="no operating point"):
        headroom.check({})


# SCHEMATIC

@pytest.fixture(scope="module")
def schematic_results(tmp_path_factory):
    return headroom.simulate(build=tmp_path_factory.mktemp("headroom"))


def test_schematic_keeps_n2_and_n4_saturated(schematic_results):
    point, name, value = headroom.check(schematic_results)
    assert value > 0


def test_margin_against_hand_edge(schematic_results):
    # 4 kT/q at -40 C is 80.4 mV, so the deck's margin must equal its own VDS less that
    values = schematic_results[COLD]
    assert headroom.saturation_edge_v(-40) == pytest.approx(0.08037, abs=2e-5)
    assert values["n2_margin_mv"] == pytest.approx((values["n2_vds_v"] - 0.08037) * 1000, abs=0.05)
    assert values["n4_margin_mv"] == pytest.approx((values["n4_vds_v"] - 0.08037) * 1000, abs=0.05)


def test_supply_current_against_hand_estimate(schematic_results):
    # Three core branches and the quarter-current bias branch carry 3.25 V(R1)/R1.
    # R1 is 18 units of l 6.12 um at 2 kOhm/sq over w 0.634 um, plus two 92 Ohm heads.
    unit = 2000 * (6.12 - 0.0592) / 0.634 + 2 * 92
    values = schematic_results[Point("ss", 27, 1.2)]
    estimate = 3.25 * values["vr1_v"] / (18 * unit) * 1e6
    assert values["idd_ua"] == pytest.approx(estimate, rel=0.05)


def test_dc_bench_refuses_a_reference_that_does_not_run(tmp_path):
    # R1 cut from N2's source: R2 no longer carries R1's current, so no figure
    text = headroom.SCHEMATIC.read_text()
    assert "XR1_1 src2 r1_1 vss" in text
    broken = tmp_path / "vtref_r1_cut.spice"
    broken.write_text(text.replace("XR1_1 src2 r1_1 vss", "XR1_1 vss r1_1 vss"))

    deck = headroom.dc_deck(Point("tt", 27, 1.4), find_kit().model_library, schematic=broken)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, headroom.FIGURES, label="dc-r1-cut", build=tmp_path)
