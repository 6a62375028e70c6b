from pathlib import Path

import pytest

from gurvtr import ngspice
from gurvtr.kit import find_kit

CASES = Path(__file__).resolve().parent / "cases"


def sample(name):
    return (CASES / name).read_text()


# PARSER

def test_good_output():
    values = ngspice.parse(sample("ngspice_good.out"), ["id", "kt_q", "vt_slope", "k_over_q", "vgs_at_1u"])
    assert values == {
        "id": 6.96962e-07,
        "kt_q": 2.5851e-02,
        "vt_slope": -5.29231e-07,
        "k_over_q": 8.617e-05,
        "vgs_at_1u": 6.169462e-01,
    }


def test_meas_trailer():
    values = ngspice.parse("tdelay              =  1.234560e-09 targ=  2.1e-09 trig=  8.7e-10\n", ["tdelay"])
    assert values["tdelay"] == pytest.approx(1.23456e-09)


@pytest.mark.parametrize("name", ["ngspice_garbled.out", "ngspice_nan.out", "ngspice_blank.out"])
def test_bad_value(name):
    with pytest.raises(ngspice.NgspiceError, match="id is not a number"):
        ngspice.parse(sample(name), ["id"])


def test_missing_name():
    with pytest.raises(ngspice.NgspiceError, match="lacks vth"):
        ngspice.parse(sample("ngspice_good.out"), ["id", "vth"])


@pytest.mark.parametrize(
    "name, text",
    [
        ("ngspice_unknown_subckt.out", "unknown subckt"),
        ("ngspice_missing_vector.out", "not available"),
        ("ngspice_timestep.out", "Timestep too small"),
    ],
)
def test_error_line(name, text):
    with pytest.raises(ngspice.NgspiceError, match=text):
        ngspice.parse(sample(name), ["vref_final"])


@pytest.mark.parametrize(
    "line",
    [
        "could not find a valid modelname",
        "Error: no such vector v(nothere)",
        "tran simulation(s) aborted",
        "doAnalyses: iteration limit reached, op failed",
    ],
)
def test_error_patterns(line):
    with pytest.raises(ngspice.NgspiceError, match="reported an error"):
        ngspice.parse(f"x = 1.0\n{line}\n", ["x"])


def test_empty_output():
    with pytest.raises(ngspice.NgspiceError, match="printed nothing"):
        ngspice.parse(sample("ngspice_empty.out"), ["id"])


def test_nonzero_exit():
    with pytest.raises(ngspice.NgspiceError, match="status 1"):
        ngspice.parse(sample("ngspice_good.out"), ["id"], returncode=1)


# SIMULATOR

def test_nfet_current(tmp_path):
    find_kit()
    values = ngspice.run(sample("nfet_op.spice"), ["id"], label="nfet", build=tmp_path, cpu_seconds=60)
    assert 1e-5 < values["id"] < 2e-4
    folders = list((tmp_path / "ngspice").iterdir())
    assert len(folders) == 1 and folders[0].name.startswith("nfet-")
    assert (folders[0] / ".spiceinit").read_text() == "set num_threads=1\n"


def test_misspelled_model(tmp_path):
    find_kit()
    with pytest.raises(ngspice.NgspiceError, match="sky130_fd_pr__nfet_01v8x"):
        ngspice.run(sample("nfet_misspelled.spice"), ["id"], build=tmp_path, cpu_seconds=60)


def test_cpu_limit(tmp_path):
    with pytest.raises(ngspice.NgspiceTimeout, match="1 s of CPU time"):
        ngspice.run(sample("rc_forever.spice"), ["finished"], build=tmp_path, cpu_seconds=1)
