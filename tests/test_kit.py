import pytest

from gurvtr.kit import KitError, find_kit


def make_kit(root, name):
    library = root / name / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* empty\n")


def test_installed_kit():
    kit = find_kit()
    assert kit.name == "sky130A"
    assert kit.model_library.is_file()


def test_default_name(tmp_path):
    make_kit(tmp_path, "sky130A")
    kit = find_kit({"PDK_ROOT": str(tmp_path)})
    assert kit.model_library == tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"


def test_unset_root():
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit({"PDK": "sky130A"})
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit({"PDK_ROOT": ""})


def test_other_kit_named(tmp_path):
    make_kit(tmp_path, "nokit")
    with pytest.raises(KitError, match="PDK is nokit, but gurvtr supports only sky130A"):
        find_kit({"PDK_ROOT": str(tmp_path), "PDK": "nokit"})


def test_root_without_sky130a(tmp_path):
    make_kit(tmp_path, "nokit")
    with pytest.raises(KitError, match="sky130A is missing from PDK_ROOT"):
        find_kit({"PDK_ROOT": str(tmp_path)})


def test_root_is_not_a_folder(tmp_path):
    with pytest.raises(KitError, match="is not a folder"):
        find_kit({"PDK_ROOT": str(tmp_path / "absent")})


def test_kit_without_models(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="model library .*sky130.lib.spice is missing"):
        find_kit({"PDK_ROOT": str(tmp_path), "PDK": "sky130A"})
