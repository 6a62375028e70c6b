import math
import re
import shutil
from pathlib import Path

import pytest

from gurvtr import corners, extract, fits, ngspice
from gurvtr.cli import main
from gurvtr.corners import Corner, CornerError
from gurvtr.extract import ExtractError
from gurvtr.kit import find_kit

CASES = Path(__file__).resolve().parent / "cases"
TEMPERATURE_COLUMNS = ("diode1", "diode2", "diode3", "id", "gm")
NFET = extract.DEVICES["nfet_01v8_lvt"]

# Bounds of a figure of a 1.8 V unit, by its unit
UNIT_RANGES = {
    "V": (-1.8, 1.8),
    "V^0.5": (0.0, 2.0),
    "V/K": (-5e-3, 0.0),  # VGS of a diode below its zero-TC current falls with temperature
    "1": (fits.MIN_FACTOR, 5.0),
    "relative": (-1.0, 1.0),
}


# CORNERS

def test_limits_corners():
    chosen = corners.read()
    assert [corner.name for corner in chosen] == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert corners.choose(["ss_cold"])[0] == Corner("ss_cold", "ss", 1.2, -40.0, "high", "high")


def test_unknown_corner():
    with pytest.raises(CornerError, match="unknown corner nocorner; .* has tt, ss_cold, ff_hot, sf_cold, fs_hot"):
        corners.choose(["nocorner"])


def test_unknown_corner_on_command_line(capsys):
    assert main(["extract", "--corners", "nocorner"]) == 1
    assert "gurvtr extract: unknown corner nocorner" in capsys.readouterr().err


def test_other_kit_on_command_line(capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert main(["extract"]) == 1
    assert "gurvtr extract: PDK is nokit, but gurvtr supports only sky130A" in capsys.readouterr().err


def test_corner_without_process(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 1.4\ntemp = 27\n')
    with pytest.raises(CornerError, match="names process xx"):
        corners.read(limits)


def test_missing_limits(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        corners.read(tmp_path / "absent.toml")


def test_misspelt_corner_key():
    with pytest.raises(CornerError, match="corner cold_low_r .* has the unknown key rse; a corner takes name, process"):
        corners.read(CASES / "corners_misspelt_key.toml")


def test_corner_named_twice_in_limits():
    with pytest.raises(CornerError, match="corner tt appears more than once"):
        corners.read(CASES / "corners_repeated.toml")


@pytest.mark.parametrize("line", ['vdd = "1.4"', "vdd = true", "vdd = nan", 'temp = "hot"'])
def test_corner_value_not_a_number(tmp_path, line):
    key = line.split()[0]
    fields = {"vdd": "vdd = 1.4", "temp": "temp = 27"}
    fields[key] = line
    limits = tmp_path / "limits.toml"
    limits.write_text(f'[[corner]]\nname = "odd"\nprocess = "tt"\n{fields["vdd"]}\n{fields["temp"]}\n')
    with pytest.raises(CornerError, match=f"has {key} = .*not a finite number"):
        corners.read(limits)


def test_corner_not_a_table(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('corner = ["tt"]\n')
    with pytest.raises(CornerError, match="not a table"):
        corners.read(limits)


@pytest.mark.parametrize("names", [["tt", "tt"], ["tt", "ss_cold", "tt"], ["ss_cold", "tt", "tt"]])
def test_corner_chosen_twice(names):
    with pytest.raises(CornerError, match="corner tt is named more than once"):
        corners.choose(names)


def test_note_guard_compares_names():
    every = corners.read()
    devices = list(extract.DEVICES)
    assert extract.covers_everything(devices, list(reversed(every)), every)
    assert not extract.covers_everything(devices, [every[0]] * len(every), every)
    assert not extract.covers_everything(devices[:2], every, every)
    assert not extract.covers_everything(devices, every[:-1], every)


# MODEL HEADER

def library_section(kit, name):
    text = kit.model_library.read_text()
    body = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}", text, re.MULTILINE | re.DOTALL)[1]
    combined = kit.model_library.parent
    lines = []
    for line in body.splitlines():
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include"):
            lines.append(f".include {combined / line.split()[1]}")
    return lines


@pytest.mark.parametrize("section, mismatch", [("tt", False), ("tt_mm", True)])
def test_header_matches_kit_section(section, mismatch):
    kit = find_kit()
    header = corners.model_header(kit, corners.choose(["tt"])[0], mismatch=mismatch)
    assert header.splitlines() == library_section(kit, section)


def test_header_takes_resistor_and_capacitor_from_corner():
    kit = find_kit()
    header = corners.model_header(kit, corners.choose(["sf_cold"])[0])
    assert "parameters_fet_sf.spice" in header
    assert "parameters_res_low.spice" in header and "parameters_cap_low.spice" in header
    assert "rescap/res_low__cap_low.spice" in header and "corners/sf/specialized_cells.spice" in header


def test_header_for_missing_rescap_file():
    corner = Corner("odd", "tt", 1.4, 27.0, "nom", "high")
    with pytest.raises(CornerError, match="res_typical__cap_high.spice"):
        corners.model_header(find_kit(), corner)


# TABLES

def test_table_good():
    table = extract.read_table(CASES / "wrdata_temperature.txt", TEMPERATURE_COLUMNS, 5)
    assert table.shape == (5, 5)
    assert table[0, 1] == pytest.approx(0.4635273075504)


def test_table_garbled():
    with pytest.raises(ExtractError, match=r"wrdata_garbled.txt:4 is not a row of numbers"):
        extract.read_table(CASES / "wrdata_garbled.txt", TEMPERATURE_COLUMNS, 5)


def test_table_cut_short():
    with pytest.raises(ExtractError, match=r"wrdata_cut.txt:6 is not a row of 6 finite numbers"):
        extract.read_table(CASES / "wrdata_cut.txt", TEMPERATURE_COLUMNS, 5)


def test_table_row_count():
    with pytest.raises(ExtractError, match="holds 5 rows, but ngspice reported 166"):
        extract.read_table(CASES / "wrdata_temperature.txt", TEMPERATURE_COLUMNS, 166)


def test_table_columns():
    with pytest.raises(ExtractError, match="expected a scale and"):
        extract.read_table(CASES / "wrdata_temperature.txt", TEMPERATURE_COLUMNS[:3], 5)


def test_table_missing(tmp_path):
    with pytest.raises(ExtractError, match="missing; ngspice wrote no table"):
        extract.read_table(tmp_path / "sweep.txt", ("gate",), 3)


def test_table_not_finite(tmp_path):
    path = tmp_path / "temperature.txt"
    path.write_text(" temp-sweep v(top)\n-4.0e+01 nan\n")
    with pytest.raises(ExtractError, match="finite"):
        extract.read_table(path, ("top",), 1)


# RUNS WITHOUT NGSPICE

def fake_ngspice(output, table=None):
    def run(deck, names, *, label="deck", build=Path("build"), cpu_seconds=120):
        folder = Path(build) / "ngspice" / f"{label}-fake"
        folder.mkdir(parents=True)
        if table is not None:
            shutil.copyfile(CASES / table, folder / "temperature.txt")
        return ngspice.parse(output, names), folder

    return run


def resistor_job(tmp_path):
    return extract.Job("res_xhigh_po_0p69", "tt", "resistor", "* deck\n", ("sheet_resistance", "temperature_rows"),
                       {"temperature": TEMPERATURE_COLUMNS}, tmp_path)


def test_run_reads_its_table(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_in_folder", fake_ngspice("sheet_resistance = 2000\ntemperature_rows = 5\n", "wrdata_temperature.txt"))
    run = extract.run_job(resistor_job(tmp_path))
    assert run.folder.name == "res_xhigh_po_0p69-tt-resistor-fake"
    assert run.tables["temperature"].shape == (5, 5)


def test_run_missing_value(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_in_folder", fake_ngspice("temperature_rows = 5\n", "wrdata_temperature.txt"))
    with pytest.raises(ngspice.NgspiceError, match="lacks sheet_resistance"):
        extract.run_job(resistor_job(tmp_path))


def test_run_garbled_value(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_in_folder", fake_ngspice("sheet_resistance = 2k0\ntemperature_rows = 5\n", "wrdata_temperature.txt"))
    with pytest.raises(ngspice.NgspiceError, match="sheet_resistance is not a number"):
        extract.run_job(resistor_job(tmp_path))


def test_run_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_in_folder", fake_ngspice("sheet_resistance = 2000\ntemperature_rows = 5\n"))
    with pytest.raises(ExtractError, match="temperature.txt is missing"):
        extract.run_job(resistor_job(tmp_path))


def test_run_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_in_folder", fake_ngspice("sheet_resistance = 2000\ntemperature_rows = 5\n", "wrdata_garbled.txt"))
    with pytest.raises(ExtractError, match="is not a row of numbers"):
        extract.run_job(resistor_job(tmp_path))


def test_unknown_device():
    with pytest.raises(ExtractError, match="unknown device nodevice"):
        extract.extract(device_names=["nodevice"])


# SECOND CHECKS
# Kit figures of the last extraction (doc/devices.md)
NFET_VTH_TT = 0.4462  # V, @m[vth] of nfet_01v8_lvt at tt, 27 C
PFET_VTH_FF_HOT = 0.152  # V, @m[vth] of pfet_01v8_lvt at ff_hot, 125 C
COLD, HOT = (-40.0, 0.4635), (125.0, 0.3430)
BODY_LOW, BODY_HIGH = (0.0, 0.42797), (0.8, 0.56418)
KIT_PELGROM = 5.456e-3  # V um, sw_mm_vth0 of nfet_01v8_lvt
LIBRARY_CURRENTS = {"nfet_current": 1.637e-6, "pfet_current": 1.05e-6, "resistor_current": 7.2e-5}


def threshold_width(temp_c):
    return extract.THRESHOLD_THERMAL_VOLTAGES * fits.thermal_voltage(temp_c)


def header(errors, library=LIBRARY_CURRENTS):
    own = {name: library[name] * (1 + error) for name, error in zip(extract.KIT_CURRENTS, errors)}
    return extract.header_check(corners.choose(["tt"])[0], own, library)[0]


# Each check built at a given error, with its limit and one step
EDGES = {
    "threshold_width": (
        lambda error: extract.threshold_check("nfet_01v8_lvt", "tt", NFET_VTH_TT + error, NFET_VTH_TT, 27.0, 0.73)[0],
        threshold_width(27.0), 1e-4,
    ),
    "threshold_cap": (
        lambda error: extract.threshold_check("pfet_01v8_lvt", "ff_hot", PFET_VTH_FF_HOT + error, PFET_VTH_FF_HOT, 125.0, 1.4)[0],
        extract.THRESHOLD_CAP * PFET_VTH_FF_HOT, 1e-4,
    ),
    "subthreshold_factor": (
        lambda error: extract.factor_check("n", "tt", 1.62 * (1 + error), 1.62, 60e-9, 27.0)[0],
        extract.FACTOR_CHECK_LIMIT, 1e-4,
    ),
    "vt0": (
        lambda error: extract.vt0_check("n", "tt", fits.two_point_vt0(*COLD, *HOT) + error, COLD, HOT)[0],
        extract.VT0_CHECK_LIMIT, 1e-5,
    ),
    "body_coefficient": (
        lambda error: extract.body_check("n", "tt", fits.two_point_gamma(*BODY_LOW, *BODY_HIGH, 0.62) * (1 + error), BODY_LOW, BODY_HIGH, 0.62)[0],
        extract.BODY_CHECK_LIMIT, 1e-4,
    ),
    "resistance": (
        lambda error: extract.resistance_check("r", "tt", 19303.4 * (1 + error), 19303.4, 27.0)[0],
        extract.RESISTANCE_CHECK_LIMIT, 1e-6,
    ),
    "model_header": (lambda error: header((error, 0.0, 0.0)), extract.HEADER_CHECK_LIMIT, 1e-11),
    "pelgrom_pair": (
        lambda error: extract.pelgrom_check("nfet_01v8_lvt", "tt", KIT_PELGROM * math.sqrt(2) * (1 + error), KIT_PELGROM)[0],
        extract.PELGROM_CHECK_LIMIT, 1e-3,
    ),
}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", list(EDGES))
def test_check_one_step_either_side_of_limit(name, sign):
    build, limit, step = EDGES[name]
    inside, past = build(sign * (limit - step)), build(sign * (limit + step))
    assert inside.limit == pytest.approx(limit) and past.limit == pytest.approx(limit)
    assert inside.passed
    assert not past.passed


# Garbled or missing inputs, every one of which must fail
GARBLED = {
    "threshold_nan": lambda: extract.threshold_check("n", "tt", math.nan, NFET_VTH_TT, 27.0, 0.73),
    "threshold_reference_nan": lambda: extract.threshold_check("n", "tt", 0.428, math.nan, 27.0, 0.73),
    "threshold_reference_zero": lambda: extract.threshold_check("n", "tt", 0.0, 0.0, 27.0, 0.73),
    "threshold_reference_negative": lambda: extract.threshold_check("n", "tt", -0.446, -0.446, 27.0, 0.73),
    "factor_nan": lambda: extract.factor_check("n", "tt", math.nan, 1.62, 60e-9, 27.0),
    "factor_reference_zero": lambda: extract.factor_check("n", "tt", 1.61, 0.0, 60e-9, 27.0),
    "factor_reference_nan": lambda: extract.factor_check("n", "tt", 1.61, math.nan, 60e-9, 27.0),
    "vt0_nan": lambda: extract.vt0_check("n", "tt", math.nan, COLD, HOT),
    "vt0_ends_swapped": lambda: extract.vt0_check("n", "tt", 0.631, HOT, COLD),
    "vt0_one_temperature": lambda: extract.vt0_check("n", "tt", 0.631, COLD, (COLD[0], HOT[1])),
    "body_nan": lambda: extract.body_check("n", "tt", math.nan, BODY_LOW, BODY_HIGH, 0.62),
    "body_two_phi_f_zero": lambda: extract.body_check("n", "tt", 0.3374, BODY_LOW, BODY_HIGH, 0.0),
    "body_ends_swapped": lambda: extract.body_check("n", "tt", 0.3374, BODY_HIGH, BODY_LOW, 0.62),
    "resistance_nan": lambda: extract.resistance_check("r", "tt", math.nan, 19303.4, 27.0),
    "resistance_reference_zero": lambda: extract.resistance_check("r", "tt", 19303.4, 0.0, 27.0),
    "header_nan": lambda: (header((0.0, math.nan, 0.0)), ""),
    "header_library_zero": lambda: (header((0.0, 0.0, 0.0), {**LIBRARY_CURRENTS, "resistor_current": 0.0}), ""),
    "pelgrom_nan": lambda: extract.pelgrom_check("n", "tt", math.nan, KIT_PELGROM),
    "pelgrom_kit_zero": lambda: extract.pelgrom_check("n", "tt", 7.7e-3, 0.0),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_check_fails_on_garbled_input(name):
    check, _ = GARBLED[name]()
    assert not check.passed
    assert check.verdict == "FAIL"


@pytest.mark.parametrize("limit", [0.0, -0.01, math.nan])
def test_check_without_usable_limit_fails(limit):
    assert not extract.Check("n", "tt", "threshold", 0.446, 0.446, 0.0, limit, "V", "").passed


def test_threshold_check():
    good, _ = extract.threshold_check("n", "tt", 0.428, NFET_VTH_TT, 27.0, 0.73)
    assert good.passed
    assert not extract.threshold_check("n", "tt", 2 * NFET_VTH_TT, NFET_VTH_TT, 27.0, 0.73)[0].passed
    assert not extract.threshold_check("n", "tt", NFET_VTH_TT / 2, NFET_VTH_TT, 27.0, 0.73)[0].passed
    assert not extract.threshold_check("n", "tt", -0.428, NFET_VTH_TT, 27.0, 0.73)[0].passed


@pytest.mark.parametrize("reference, temp_c, active", [(NFET_VTH_TT, 27.0, "width"), (PFET_VTH_FF_HOT, 125.0, "cap")])
def test_threshold_limit_takes_the_smaller(reference, temp_c, active):
    check, reason = extract.threshold_check("d", "c", reference, reference, temp_c, 1.0)
    width, cap = threshold_width(temp_c), extract.THRESHOLD_CAP * reference
    assert (width < cap) == (active == "width")
    assert check.limit == pytest.approx(min(width, cap))
    assert ("kT/q" in reason) == (active == "width")


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("reference", [0.0854, 0.152, 0.4391, 0.7247, 1.2])
def test_threshold_factor_of_two_fails_with_margin(reference, temp_c):
    for value in (2 * reference, reference / 2):
        check, _ = extract.threshold_check("d", "c", value, reference, temp_c, 1.0)
        assert abs(check.error) >= 2 * check.limit


def test_threshold_twice_against_active_cap():
    # 0.30 V against the kit's 0.15 V at 125 C, where the cap sets the limit
    check, reason = extract.threshold_check("pfet_01v8_lvt", "ff_hot", 0.30, 0.15, 125.0, 1.4)
    assert check.limit == pytest.approx(extract.THRESHOLD_CAP * 0.15)
    assert check.limit < threshold_width(125.0)
    assert "kit's vth" in reason
    assert not check.passed
    assert not extract.threshold_check("pfet_01v8_lvt", "ff_hot", 0.075, 0.15, 125.0, 1.4)[0].passed


def test_threshold_limit_ignores_n():
    # pfet_01v8_lvt at tt: 0.5776 V against 0.4391 V, n = 3.14 in the last extraction
    check, _ = extract.threshold_check("pfet_01v8_lvt", "tt", 0.5776, 0.4391, 27.0, 1.0)
    assert check.limit == pytest.approx(threshold_width(27.0))
    assert not check.passed


@pytest.mark.parametrize("factor, passes", [(1.61, True), (3.22, False), (0.81, False), (-1.61, False)])
def test_factor_check(factor, passes):
    assert extract.factor_check("n", "tt", factor, 1.62, 60e-9, 27.0)[0].passed == passes


@pytest.mark.parametrize("vt0, passes", [(0.631, True), (1.262, False), (0.316, False), (-0.631, False)])
def test_vt0_check(vt0, passes):
    assert extract.vt0_check("n", "tt", vt0, COLD, HOT)[0].passed == passes


def test_vt0_check_swapped_ends():
    # Extrapolating with the temperatures swapped must not agree with the fit
    hand = fits.two_point_vt0(*COLD, *HOT)
    swapped = fits.two_point_vt0(COLD[0], HOT[1], HOT[0], COLD[1])
    assert not extract.vt0_check("n", "tt", swapped, COLD, HOT)[0].passed
    assert extract.vt0_check("n", "tt", hand, COLD, HOT)[0].passed


@pytest.mark.parametrize("gamma, passes", [(0.3374, True), (0.6748, False), (0.1687, False), (-0.3374, False)])
def test_body_check(gamma, passes):
    check, _ = extract.body_check("n", "tt", gamma, BODY_LOW, BODY_HIGH, 0.62)
    assert check.passed == passes


@pytest.mark.parametrize("scale, passes", [(1.0, True), (0.5, False), (0.86, True), (1.16, False), (-1.0, False)])
def test_pelgrom_check(scale, passes):
    check, _ = extract.pelgrom_check("nfet_01v8_lvt", "tt", scale * KIT_PELGROM * math.sqrt(2), KIT_PELGROM)
    assert check.passed == passes


def test_pelgrom_check_without_sqrt2_fails():
    # The per-device value read as if it were the pair coefficient (design review, finding 8)
    assert not extract.pelgrom_check("nfet_01v8_lvt", "tt", KIT_PELGROM, KIT_PELGROM)[0].passed


# MODEL HEADER CHECK

@pytest.mark.parametrize("errors", [(3e-9, 2e-10, -5e-10), (-5e-10, 2e-10, 3e-9), (2e-10, -3e-9, 5e-10)])
def test_header_check_takes_largest_error(errors):
    check = header(errors)
    largest = max(range(3), key=lambda index: abs(errors[index]))
    assert check.error == pytest.approx(errors[largest], rel=1e-6)
    assert check.method.startswith(extract.KIT_CURRENTS[largest])
    assert not check.passed


@pytest.mark.parametrize("errors", [(9e-10, 1e-10, -2e-10), (-2e-10, 1e-10, -9e-10)])
def test_header_check_inside_limit(errors):
    check = header(errors)
    assert check.error == pytest.approx(max(errors, key=abs), rel=1e-6)
    assert check.passed


@pytest.mark.parametrize("position", [0, 1, 2])
def test_header_check_nan_beats_finite_error(position):
    errors = [5e-10, -8e-10, 2e-10]
    errors[position] = math.nan
    check = header(errors)
    assert check.method.startswith(extract.KIT_CURRENTS[position])
    assert not check.passed


def test_header_check_missing_current():
    own = {name: value for name, value in LIBRARY_CURRENTS.items() if name != "pfet_current"}
    with pytest.raises(ExtractError, match="give no pfet_current"):
        extract.header_check(corners.choose(["tt"])[0], own, LIBRARY_CURRENTS)


def test_kit_values():
    kit = find_kit()
    assert extract.device_mismatch(kit, "nfet_01v8_lvt")[0] == pytest.approx(5.456e-3)
    assert extract.device_mismatch(kit, "pfet_01v8_lvt")[0] == pytest.approx(1.089e-2)
    offset, per_rs, tc2, tnom, _ = extract.resistor_body_drift(kit)
    assert (offset, per_rs, tc2, tnom) == pytest.approx((-1.47e-3, 5e-7, 2.7e-6, 25.0))


# NGSPICE

def test_nfet_deck_at_tt(tmp_path):
    kit = find_kit()
    corner = corners.choose(["tt"])[0]
    run = extract.run_job(extract.mos_job(kit, NFET, corner, tmp_path))
    assert run.folder.parent == tmp_path / "ngspice"

    result = extract.analyse_mos(run, NFET, corner)
    values = extract.figure_lookup(result.rows)
    assert 0.2 < float(values[("nfet_01v8_lvt", "tt", "threshold")]) < 0.7
    assert not result.failures
    assert all(check.passed for check in result.checks)
    assert {check.name for check in result.checks} == {"threshold", "subthreshold_factor", "vt0", "body_coefficient"}
    for row in result.rows:
        value = float(row["value"])
        low, high = UNIT_RANGES[row["unit"]]
        assert math.isfinite(value) and low <= value <= high, row
        assert str(run.deck) in row["source"], row

    extract.write_table(result.rows, tmp_path / "devices.csv")
    lines = (tmp_path / "devices.csv").read_text().splitlines()
    assert lines[0] == "device,corner,figure,value,unit,source"
    assert len(lines) == len(result.rows) + 1

    note = tmp_path / "devices.md"
    extract.write_note(note, result.rows, result.checks, result.failures, [corner], {})
    assert note.read_text().startswith("Written by `gurvtr extract` on ")


def test_unit_resistance_by_hand():
    # sky130_fd_pr__res_xhigh_po at w 0.69, l 6.12 um and the nominal sheet resistance of 2000 Ohm
    expected = 2000 * (6.12 - 0.0592) / (0.69 - 0.056) + 2 * 188.2 / (0.69 - 0.056 + 1.41)
    assert extract.unit_resistance(6.12, 0.69, 2000.0, 1.0, 0.0) == pytest.approx(expected)
    assert expected == pytest.approx(19303.4, abs=0.5)


@pytest.mark.parametrize("measured, passes", [(19303.2, True), (2 * 19303.2, False), (19303.2 / 2, False), (-19303.2, False)])
def test_resistance_check(measured, passes):
    hand = extract.unit_resistance(6.12, 0.69, 2000.0, 1.0, 0.0)
    assert extract.resistance_check("res_xhigh_po_0p69", "tt", measured, hand, 27.0)[0].passed == passes


def test_note_needs_every_corner(tmp_path):
    with pytest.raises(ExtractError, match="written only from a run of every device and corner"):
        extract.extract(corner_names=["tt"], note=tmp_path / "devices.md")
    assert not (tmp_path / "devices.md").exists()


def test_note_refuses_repeated_corner(tmp_path):
    with pytest.raises(CornerError, match="named more than once"):
        extract.extract(corner_names=["tt"] * 5, note=tmp_path / "devices.md")
    assert not (tmp_path / "devices.md").exists()


def test_device_named_twice():
    with pytest.raises(ExtractError, match="device nfet_01v8_lvt is named more than once"):
        extract.extract(corner_names=["tt"], device_names=["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8_lvt"])
