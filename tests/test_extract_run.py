import pytest

from gurvtr import corners, extract
from gurvtr.kit import find_kit

TRANSISTORS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")

# Each known failure is a row of signoff/pending. strict makes the case fail once
# it passes, so the row must then be dropped.
MISSES = {
    ("threshold", "pfet_01v8_lvt", "tt"): "miss:extract_pfet_threshold_tt",
    ("threshold", "pfet_01v8_lvt", "ff_hot"): "miss:extract_pfet_threshold_hot",
    ("threshold", "pfet_01v8_lvt", "fs_hot"): "miss:extract_pfet_threshold_hot",
    **{("body_coefficient", "pfet_01v8_lvt", corner): "miss:extract_pfet_body_coefficient" for corner in CORNERS},
}


def cases():
    chosen = [("model_header", "kit", "tt")]
    for device in TRANSISTORS:
        for corner in CORNERS:
            chosen += [(name, device, corner) for name in ("threshold", "subthreshold_factor", "vt0", "body_coefficient")]
        chosen.append(("pelgrom_pair", device, "tt"))
    chosen += [("resistance", "res_xhigh_po_0p69", corner) for corner in CORNERS]
    return [
        pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=f"listed as {MISSES[case]}")) if case in MISSES else case
        for case in chosen
    ]


@pytest.fixture(scope="module")
def every_check(tmp_path_factory):
    kit = find_kit()
    chosen = corners.read()
    devices = list(extract.DEVICES)
    jobs = extract.plan(kit, devices, chosen, tmp_path_factory.mktemp("extract"))
    runs, failures = extract.run_all(jobs, 2, report=lambda line: None)
    assert not failures, failures
    return extract.analyse(runs, kit, chosen, devices)


@pytest.mark.parametrize("name, device, corner", cases())
def test_second_check(every_check, name, device, corner):
    found = [check for check in every_check.checks if (check.name, check.device, check.corner) == (name, device, corner)]
    assert len(found) == 1, [failure for failure in every_check.failures if failure[:2] == (device, corner)]
    check = found[0]
    assert check.passed, f"{check.value:.4g} against {check.reference:.4g}, error {check.error:+.3g}, limit {check.limit:.3g}"


def test_no_other_failure(every_check):
    # a figure that could not be made must be one of the listed body coefficients
    unexplained = [
        failure for failure in every_check.failures
        if not (failure[0] == "pfet_01v8_lvt" and failure[2] in ("body_coefficient", "check_body_coefficient"))
    ]
    assert not unexplained
