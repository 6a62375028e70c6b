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

def test_threshold_check():
    good, _ = extract.threshold_check("n", "tt", 0.428, 0.446, 1.6, 27.0, 0.73)
    assert good.passed
    assert not extract.threshold_check("n", "tt", 2 * 0.428, 0.446, 1.6, 27.0, 0.73)[0].passed
    assert not extract.threshold_check("n", "tt", 0.428 / 2, 0.446, 1.6, 27.0, 0.73)[0].passed
    assert not extract.threshold_check("n", "tt", -0.428, 0.446, 1.6, 27.0, 0.73)[0].passed


def test_threshold_check_limit_held_below_half():
    check, reason = extract.threshold_check("p", "ff_hot", 0.30, 0.152, 3.0, 125.0, 1.4)
    assert check.limit == pytest.approx(0.15)
    assert "VTH/2" in reason


@pytest.mark.parametrize("factor, passes", [(1.61, True), (3.22, False), (0.81, False), (-1.61, False)])
def test_factor_check(factor, passes):
    assert extract.factor_check("n", "tt", factor, 1.62, 60e-9, 27.0)[0].passed == passes


@pytest.mark.parametrize("vt0, passes", [(0.631, True), (1.262, False), (0.316, False), (-0.631, False)])
def test_vt0_check(vt0, passes):
    cold, hot = (-40.0, 0.4635), (125.0, 0.3430)
    assert extract.vt0_check("n", "tt", vt0, cold, hot)[0].passed == passes


def test_vt0_check_swapped_ends():
    # Extrapolating with the temperatures swapped must not agree with the fit
    cold, hot = (-40.0, 0.4635), (125.0, 0.3430)
    hand = fits.two_point_vt0(*cold, *hot)
    swapped = fits.two_point_vt0(cold[0], hot[1], hot[0], cold[1])
    assert not extract.vt0_check("n", "tt", swapped, cold, hot)[0].passed
    assert extract.vt0_check("n", "tt", hand, cold, hot)[0].passed


@pytest.mark.parametrize("gamma, passes", [(0.3374, True), (0.6748, False), (0.1687, False), (-0.3374, False)])
def test_body_check(gamma, passes):
    check, _ = extract.body_check("n", "tt", gamma, (0.0, 0.42797), (0.8, 0.56418), 0.62)
    assert check.passed == passes


@pytest.mark.parametrize("scale, passes", [(1.0, True), (0.5, False), (0.86, True), (1.16, False), (-1.0, False)])
def test_pelgrom_check(scale, passes):
    kit_value = 5.456e-3
    check, _ = extract.pelgrom_check("nfet_01v8_lvt", "tt", scale * kit_value * math.sqrt(2), kit_value)
    assert check.passed == passes


def test_pelgrom_check_without_sqrt2_fails():
    # The per-device value read as if it were the pair coefficient (design review, finding 8)
    kit_value = 5.456e-3
    assert not extract.pelgrom_check("nfet_01v8_lvt", "tt", kit_value, kit_value)[0].passed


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
        assert row["source"] and float(row["value"]) == pytest.approx(float(row["value"]))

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
