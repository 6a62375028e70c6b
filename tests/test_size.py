import copy
import csv
import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gurvtr import corners, ngspice, size
from gurvtr.kit import find_kit
from gurvtr.size import SizeError

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
MISMATCH = size.Mismatch(nfet_pair=7.0e-3, pfet_pair=14.0e-3, resistor_unit=0.0226, sources="test")
BASE = replace(size.FIRST_SCHEMATIC, r1_units=12)

# Offsets of a candidate whose sigma/mean is about 1.0 %: 1 mV on each source moves the output
OFFSETS = {"none": (0.40, 0.066), "n2": (0.4005, 0.0669), "n3": (0.399, 0.066), "p1": (0.4002, 0.0656), "p3": (0.4, 0.0654)}


def figures(box=1.2, silicon=1.3, units=46, silicon_units=38, margin=30.0, mirror=0.002, idd=1.0, idd_silicon=2.0):
    column = lambda value, best: {
        "units": best, "ratio": best / 12, "box_pct": value, "vref_v": 0.66,
        "margins_mv": {**{device: 100.0 for device in size.MARGIN_DEVICES}, "n1": margin, "n1_n4a": 200.0, "n2_n4": 300.0},
        "mirror_change": {"i32": mirror, "i12": 0.001}, "idd_ua": idd,
    }
    simulated = column(box, units)
    silicon_column = column(silicon, silicon_units)
    silicon_column["idd_ua"] = idd_silicon
    return {"simulated": simulated, "silicon": silicon_column}


def judged(**changes):
    at = changes.pop("at", "tt")
    result = {name: figures() for name in CORNERS}
    result[at] = figures(**changes)
    return result


def summary(candidate=BASE, offsets=OFFSETS, **changes):
    return size.summarise(candidate, judged(**changes), offsets, MISMATCH)


# CONSTRAINTS, ONE STEP EITHER SIDE

def test_baseline_meets_every_constraint():
    assert summary()["reasons"] == []


@pytest.mark.parametrize("changes, inside, outside, message", [
    ("margin", 10.0, 9.99, "n1 margin 9.99 mV at fs_hot (silicon)"),
    ("mirror", 0.003, 0.00301, "i32 moves 0.301 % at fs_hot"),
    ("idd", 1.5, 1.501, "supply current 1.501 uA as simulated"),
    ("idd_silicon", 3.0, 3.001, "supply current 3.001 uA with resistor drift"),
])
def test_constraint_limit(changes, inside, outside, message):
    assert summary(at="fs_hot", **{changes: inside})["reasons"] == []
    reasons = summary(at="fs_hot", **{changes: outside})["reasons"]
    assert reasons == [message]


def test_sigma_limit_one_step_either_side():
    base = summary()["sigma_over_mean"]
    # scaling every offset slope scales sigma/mean, so find the scale that puts it on the limit
    def scaled(factor):
        offsets = {name: (OFFSETS["none"][0] + factor * (vgs3 - OFFSETS["none"][0]), OFFSETS["none"][1] + factor * (ptat - OFFSETS["none"][1]))
                   for name, (vgs3, ptat) in OFFSETS.items()}
        return summary(offsets=offsets)
    # the resistor share does not scale, so search the factor
    low, high = 0.1, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        if scaled(middle)["sigma_over_mean"] > size.SIGMA_LIMIT:
            high = middle
        else:
            low = middle
    assert base < size.SIGMA_LIMIT
    assert scaled(low)["reasons"] == []
    assert any(reason.startswith("sigma/mean") for reason in scaled(high * 1.001)["reasons"])


def test_area_limit(monkeypatch):
    area = summary()["area_um2"]
    monkeypatch.setattr(size, "AREA_LIMIT_UM2", area)
    assert summary()["reasons"] == []
    monkeypatch.setattr(size, "AREA_LIMIT_UM2", area - 1)
    assert summary()["reasons"] == [f"area {area:.0f} um2"]


def test_trim_range_one_code_either_side():
    reach = math.ceil(3 * 1.0) + size.SPARE_CODES
    fits = [40, 40 + 31 - 2 * reach]
    assert size.trim_range(fits, 1.0) is not None
    assert size.trim_range([40, 40 + 32 - 2 * reach], 1.0) is None
    trim = size.trim_range(fits, 1.0)
    assert trim["base_units"] % 2 == 1
    assert trim["base_units"] <= 40 - reach and trim["base_units"] + 31 >= fits[1] + reach


def test_dead_corner_is_refused():
    result = judged()
    result["sf_cold"] = "no running state"
    assert size.summarise(BASE, result, OFFSETS, MISMATCH)["reasons"] == ["no running state at sf_cold"]


def test_missing_offsets_are_refused():
    assert size.summarise(BASE, judged(), None, MISMATCH)["reasons"] == ["no mismatch sensitivities at tt"]


# CHOICE

def test_worst_corner_in_either_order():
    for at in ("tt", "fs_hot"):
        result = summary(at=at, box=1.45, silicon=1.6)
        assert (result["box_simulated_pct"], result["box_simulated_corner"]) == (1.45, at)
        assert (result["box_silicon_pct"], result["box_silicon_corner"]) == (1.6, at)


def pick(*summaries):
    return size.choose(list(summaries))[0]["candidate"]


def test_least_silicon_box_under_the_limit_in_both_orders():
    first = summary(candidate=replace(BASE, n3_units=2), box=1.40, silicon=1.30)
    second = summary(candidate=replace(BASE, n3_units=8), box=1.20, silicon=1.35)
    assert pick(first, second) == first["candidate"]
    assert pick(second, first) == first["candidate"]


def test_least_simulated_box_when_none_is_under_the_limit():
    first = summary(candidate=replace(BASE, n3_units=2), box=1.60, silicon=1.30)
    second = summary(candidate=replace(BASE, n3_units=8), box=1.55, silicon=1.70)
    assert pick(first, second) == second["candidate"]
    assert pick(second, first) == second["candidate"]


def test_under_the_limit_beats_a_lower_silicon_box_over_it():
    under = summary(candidate=replace(BASE, n3_units=2), box=1.49, silicon=1.50)
    over = summary(candidate=replace(BASE, n3_units=8), box=1.51, silicon=1.10)
    assert pick(over, under) == under["candidate"]


def test_failing_candidate_is_never_chosen():
    good = summary(candidate=replace(BASE, n3_units=2), box=1.40, silicon=1.45)
    bad = summary(candidate=replace(BASE, n3_units=8), box=1.00, silicon=1.00, margin=5.0)
    assert size.choose([bad, good])[0]["candidate"] == good["candidate"]
    assert size.choose([bad]) == []


# BEST CODE OF ONE SWEEP

def sweep_of(vgs3, ptat):
    temps = np.array([27.0, -40.0, 125.0, 27.0, 27.0])
    vdd = np.array([1.4, 1.4, 1.4, 1.2, 1.6])
    values = {name: np.ones(5) for name in size.QUANTITIES}
    values["vgs3"] = np.array(vgs3)
    values["vr1"] = np.array(ptat)
    return size.Sweep(temps, vdd, values)


def test_best_box_follows_the_flat_ratio():
    # VGS3 falls 1 mV/K, V(R1) rises 0.25 mV/K, so ratio 4 is flat
    temps = np.array([27.0, -40.0, 125.0, 27.0, 27.0])
    vgs3 = 0.4 - 1e-3 * (temps - 27)
    ptat = 0.06 + 0.25e-3 * (temps - 27)
    best = size.best_box(sweep_of(vgs3, ptat), 12)
    assert best["units"] == 48
    assert best["box_pct"] == pytest.approx(0.0, abs=1e-9)
    assert best["vref_v"] == pytest.approx(0.4 + 4 * 0.06)


def test_best_box_at_the_range_end_is_refused():
    temps = np.array([27.0, -40.0, 125.0, 27.0, 27.0])
    with pytest.raises(SizeError, match="end of the ratio range"):
        size.best_box(sweep_of(0.4 - 2e-3 * (temps - 27), 0.06 + 0.01e-3 * (temps - 27)), 12)


# DEVICE DATA

def write_devices(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["device", "corner", "figure", "value", "unit", "source"])
        writer.writeheader()
        writer.writerows(rows)


def devices_rows(corner_names=CORNERS):
    rows = []
    for name in corner_names:
        rows += [
            {"device": "res_xhigh_po_0p69", "corner": name, "figure": "resistance_27", "value": "19303", "unit": "Ohm", "source": "deck"},
            {"device": "res_xhigh_po_0p69", "corner": name, "figure": "tc1_kit_body", "value": "-0.00247", "unit": "1/K", "source": "kit"},
            {"device": "res_xhigh_po_0p69", "corner": name, "figure": "tc2_kit_body", "value": "2.7e-06", "unit": "1/K2", "source": "kit"},
        ]
    rows += [
        {"device": "nfet_01v8_lvt", "corner": "tt", "figure": "pelgrom_pair", "value": "7.09", "unit": "mV um", "source": "deck"},
        {"device": "pfet_01v8_lvt", "corner": "tt", "figure": "pelgrom_pair", "value": "14.3", "unit": "mV um", "source": "deck"},
    ]
    return rows


def test_missing_devices_file_fails(tmp_path):
    with pytest.raises(SizeError, match="missing; run gurvtr extract first"):
        size.read_devices(tmp_path / "devices.csv")


def test_garbled_figure_fails(tmp_path):
    rows = devices_rows()
    rows[0]["value"] = "19e3x"
    write_devices(tmp_path / "devices.csv", rows)
    table = size.read_devices(tmp_path / "devices.csv")
    with pytest.raises(SizeError, match="resistance_27 of res_xhigh_po_0p69 at tt is not a number"):
        size.resistor(table, "tt")


def test_file_without_columns_fails(tmp_path):
    (tmp_path / "devices.csv").write_text("a,b\n1,2\n")
    with pytest.raises(SizeError, match="lacks the columns"):
        size.read_devices(tmp_path / "devices.csv")


def test_resistor_out_of_range_fails(tmp_path):
    rows = devices_rows()
    rows[1]["value"] = "0.00247"  # sign swapped
    write_devices(tmp_path / "devices.csv", rows)
    with pytest.raises(SizeError, match="outside any xhigh_po unit"):
        size.resistor(size.read_devices(tmp_path / "devices.csv"), "tt")


def test_corners_must_match_the_limits(tmp_path):
    write_devices(tmp_path / "devices.csv", devices_rows(CORNERS[:4]))
    with pytest.raises(SizeError, match="no figures for the corner"):
        size.context(tmp_path / "devices.csv")
    write_devices(tmp_path / "devices.csv", devices_rows(CORNERS + ("nokit_hot",)))
    with pytest.raises(SizeError, match="nokit_hot"):
        size.context(tmp_path / "devices.csv")


# CANDIDATES

@pytest.mark.parametrize("changes, message", [
    ({"pair_l": 0.4}, "outside the model bins"),
    ({"mirror_l": 20.5}, "outside the model bins"),
    ({"n4a_w": 0.4}, "least width"),
    ({"r1_units": 13}, "must be even"),
    ({"n3_units": 0}, "whole number"),
])
def test_candidate_out_of_range_fails(changes, message):
    with pytest.raises(SizeError, match=message):
        size.check_candidate(replace(BASE, **changes))


# RECORD

def test_record_round_trip(tmp_path):
    row = size.record_row("second", summary())
    size.write_record([row], tmp_path / "search.csv", "test")
    rows = size.read_record(tmp_path / "search.csv")
    assert size.row_candidate(rows[0]) == BASE


def test_record_faults(tmp_path):
    with pytest.raises(SizeError, match="missing"):
        size.read_record(tmp_path / "search.csv")
    (tmp_path / "search.csv").write_text("stage,pair_l\nsecond,1\n")
    with pytest.raises(SizeError, match="names its command"):
        size.read_record(tmp_path / "search.csv")
    (tmp_path / "search.csv").write_text("# written by test\nstage,pair_l\nsecond,1\n")
    with pytest.raises(SizeError, match="has the columns"):
        size.read_record(tmp_path / "search.csv")
    row = size.record_row("second", summary())
    row["pair_l"] = "one"
    size.write_record([row], tmp_path / "search.csv", "test")
    with pytest.raises(SizeError, match="pair_l = 'one'"):
        size.row_candidate(size.read_record(tmp_path / "search.csv")[0])


def test_best_rows_in_both_orders(tmp_path):
    first = size.record_row("second", summary(candidate=replace(BASE, n3_units=2), box=1.40, silicon=1.30))
    second = size.record_row("second", summary(candidate=replace(BASE, n3_units=8), box=1.20, silicon=1.35))
    failing = size.record_row("second", summary(candidate=replace(BASE, n3_units=16), box=1.0, silicon=1.0, margin=1.0))
    for rows in ([first, second, failing], [failing, second, first]):
        assert [size.row_candidate(row).n3_units for row in size.best_rows(rows)] == [2, 8]


# SIZES FILE

def test_every_size_and_prediction_has_a_source():
    result = summary()
    equation = {"ratio": 3.0, "source": "hand"}
    document = size.sizes_document(result, "rank 1", Path("record.csv"), Path("folder"), equation)
    for group in ("sizes", "predictions"):
        for name, entry in document[group].items():
            assert entry["source"].strip(), name
            assert isinstance(entry["value"], (int, float)) and math.isfinite(entry["value"]), name
    assert document["sizes"]["r2_base_units"]["value"] == result["trim"]["base_units"]
    assert document["sizes"]["nominal_code"]["value"] == 46 - result["trim"]["base_units"]


# UNITS AGAINST SCALED DEVICES, ONE RUN

def test_scaled_units_equal_repeated_instances(tmp_path):
    # m on a kit transistor and a string written as one unit times its count give the
    # currents and voltages of repeated instances
    kit = find_kit()
    header = corners.model_header(kit, corners.choose(["tt"])[0])
    units = "\n".join(f"XA{index} da g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1" for index in range(4))
    string = "\n".join(f"XS{index} s{index} s{index + 1} 0 sky130_fd_pr__res_xhigh_po_0p69 l=6.12" for index in range(6))
    deck = f"""* units against m
{header}
Vg g 0 0.45
Vda da 0 0.3
Vdb db 0 0.3
{units}
XB db g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4
Is1 0 s0 0.2u
{string.replace(' s6 ', ' 0 ')}
Is2 0 t 0.2u
Vr t tx 0
Bt tx 0 V=6*v(u)
Fu 0 u Vr 1
XU u 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=6.12
.control
op
let repeated = -i(vda)
let scaled = -i(vdb)
echo "repeated = $&repeated"
echo "scaled = $&scaled"
echo "string = $&v(s0)"
echo "unit_times_six = $&v(t)"
.endc
.end
"""
    values = ngspice.run(deck, ["repeated", "scaled", "string", "unit_times_six"], label="units", build=tmp_path)
    assert values["repeated"] > 1e-8
    assert values["scaled"] == pytest.approx(values["repeated"], rel=1e-9)
    assert values["unit_times_six"] == pytest.approx(values["string"], rel=1e-3)


def test_best_box_at_the_range_end_is_a_reason_not_a_crash():
    temps = np.array([27.0, -40.0, 125.0, 27.0, 27.0])
    sweep = sweep_of(0.4 - 2e-3 * (temps - 27), 0.06 + 0.01e-3 * (temps - 27))
    assert size.judge(BASE, [sweep, sweep]).startswith("simulated: the least box lies at the end of the ratio range")


# HAND CHECK

def test_equation_13_limit_one_step_either_side():
    for error in (0.45, -0.45):
        size.check_equation_13(error)
    # a factor of 2 either way, and one step past the limit
    for error in (1.0, -0.5, 0.4501, -0.4501, float("nan")):
        with pytest.raises(SizeError, match="equation 13"):
            size.check_equation_13(error)


def test_equation_13_error_sense():
    result = summary()
    assert size.equation_13_error(result, {"ratio": 46 / 12 * 2}) == pytest.approx(1.0)
    assert size.equation_13_error(result, {"ratio": 46 / 12 / 2}) == pytest.approx(-0.5)


# SEEDS

def test_seeds_take_each_headroom_level(monkeypatch):
    monkeypatch.setattr(size, "SEEDS_A_LEVEL", 1)
    tight = summary(candidate=replace(BASE, n3_units=2), box=1.0, silicon=1.0)
    tight["margin_mv"] = 12.0
    loose = summary(candidate=replace(BASE, n3_units=8), box=1.3, silicon=1.3)
    loose["margin_mv"] = 40.0
    for order in ([tight, loose], [loose, tight]):
        assert size.seeds(order) == [tight["candidate"], loose["candidate"]]


def test_pair_without_a_symmetric_layout_is_refused():
    reasons = summary(candidate=replace(BASE, n1_units=2, k=15))["reasons"]
    assert reasons == ["refused by gurvtr netlist: n1_units 2 cannot form a grid symmetric about the centre of 8 x 4 places"]
    assert summary(candidate=replace(BASE, n1_units=2, k=8))["reasons"] == []
