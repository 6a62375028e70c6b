from pathlib import Path

import pytest

from gurvtr.cli import main

CASES = Path(__file__).resolve().parent / "cases"


def test_later_steps(capsys):
    assert main(["datasheet"]) == 2
    assert "not written yet" in capsys.readouterr().err


def test_trim_without_sizes_fails(tmp_path, monkeypatch, capsys):
    # in a folder of its own, because a failed trim removes the stale table under build/
    monkeypatch.chdir(tmp_path)
    assert main(["trim", "--sizes", str(tmp_path / "sizes.json"), "--note", str(tmp_path / "note.md")]) == 1
    assert "sizes file not found" in capsys.readouterr().err


def test_size_without_devices_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vtref.limits.toml").write_text((Path(__file__).resolve().parent.parent / "signoff" / "vtref.limits.toml").read_text())
    assert main(["size"]) == 1
    assert "devices.csv is missing; run gurvtr extract first" in capsys.readouterr().err


def test_check_netlist_good(capsys):
    assert main(["check-netlist", str(CASES / "good.spice")]) == 0
    assert "no problems" in capsys.readouterr().out


def test_check_netlist_bad(capsys):
    assert main(["check-netlist", str(CASES / "bad_resistor.spice")]) == 1
    assert "R5 in vtref_res" in capsys.readouterr().out


def test_netlist_types_out(tmp_path, monkeypatch):
    sizes = tmp_path / "build" / "gurvtr" / "sizes.json"
    sizes.parent.mkdir(parents=True)
    sizes.write_text((CASES / "sizes_first_schematic.json").read_text())
    monkeypatch.chdir(tmp_path)
    assert main(["netlist"]) == 0
    assert (tmp_path / "build" / "netlist" / "vtref.spice").is_file()
    assert (tmp_path / "build" / "gurvtr" / "sizes.tcl").is_file()


def test_netlist_missing_sizes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["netlist"]) == 1
    assert "build/gurvtr/sizes.json: sizes file not found" in capsys.readouterr().err
    assert not (tmp_path / "build" / "netlist").exists()


def test_extract_refuses_repeated_corner(tmp_path, capsys):
    note = tmp_path / "devices.md"
    assert main(["extract", "--corners", "tt", "tt", "tt", "tt", "tt", "--note", str(note)]) == 1
    assert "gurvtr extract: corner tt is named more than once" in capsys.readouterr().err
    assert not note.exists()


def test_extract_refuses_repeated_device(capsys):
    assert main(["extract", "--corners", "tt", "--devices", "pfet_01v8_lvt", "pfet_01v8_lvt"]) == 1
    assert "gurvtr extract: device pfet_01v8_lvt is named more than once" in capsys.readouterr().err


def test_extract_refuses_misspelt_corner_key(tmp_path, monkeypatch, capsys):
    limits = tmp_path / "signoff" / "vtref.limits.toml"
    limits.parent.mkdir()
    limits.write_text((CASES / "corners_misspelt_key.toml").read_text())
    monkeypatch.chdir(tmp_path)
    assert main(["extract", "--corners", "tt"]) == 1
    assert not (tmp_path / "build").exists()
    assert "has the unknown key rse" in capsys.readouterr().err
