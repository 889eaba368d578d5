from pathlib import Path

import pytest

from nuance import corners, kit

CASES = Path(__file__).resolve().parent / "cases"
DFF = "sky130_fd_sc_hd__dfxtp_1"
KIT_TABLE = {"ss_n40C_1v60": "ss_n40C_1v60", "ss_125C_1v60": "ss_100C_1v60", "tt_025C_1v80": "tt_025C_1v80"}


@pytest.fixture(scope="module", params=corners.BUILT)
def corner(request):
    return corners.get(request.param)


@pytest.fixture(scope="module")
def header(corner):
    return kit.read_header(kit.liberty_path(corner))


def test_built_corners_have_known_kit_tables():
    assert set(corners.BUILT) == set(KIT_TABLE)


def test_tt_takes_the_c_only_extraction_and_ss_the_r_and_c_one():
    assert corners.get("tt_025C_1v80").parasitics == "c"
    assert corners.get("ss_n40C_1v60").parasitics == "rc"
    assert corners.get("ss_125C_1v60").parasitics == "rc"


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        corners.get("nokit_corner")


def test_kit_path_is_the_corners_kit_table(corner):
    path = kit.liberty_path(corner)
    assert path.name == f"sky130_fd_sc_hd__{KIT_TABLE[corner.name]}.lib"
    assert path.is_file()


def test_125C_corner_reads_the_100C_kit_table():
    corner = corners.get("ss_125C_1v60")
    assert corner.temp == 125.0
    assert corner.kit_table == "ss_100C_1v60"
    assert not corner.compared_with_kit
    header = kit.read_header(kit.liberty_path(corner))
    assert header.library == "sky130_fd_sc_hd__ss_100C_1v60"


def test_header_units(header, corner):
    assert header.library == f"sky130_fd_sc_hd__{KIT_TABLE[corner.name]}"
    assert header.attributes["time_unit"] == "1ns"
    assert header.attributes["voltage_unit"] == "1V"
    assert header.attributes["delay_model"] == "table_lookup"
    assert header.capacitive_load_unit == (1.0, "pf")


def test_header_thresholds_and_derate(header):
    for edge in ("rise", "fall"):
        assert header.number(f"input_threshold_pct_{edge}") == 50.0
        assert header.number(f"output_threshold_pct_{edge}") == 50.0
        assert header.number(f"slew_lower_threshold_pct_{edge}") == 20.0
        assert header.number(f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.number("slew_derate_from_library") == 1.0
    assert header.number("default_max_transition") == 1.5


def test_dfxtp_1_grids(corner):
    grids = kit.read_grids(kit.liberty_path(corner), DFF)
    assert grids.area == pytest.approx(20.0192)
    index_1, index_2 = kit.delay_index(grids, "Q", "CLK")
    assert len(index_1) == 7 and len(index_2) == 7
    last_slew = 1.5 if corner.process == "tt" else 5.0
    assert index_1[0] == pytest.approx(0.01) and index_1[-1] == pytest.approx(last_slew)
    assert all(a < b for a, b in zip(index_1, index_1[1:]))
    assert all(a < b for a, b in zip(index_2, index_2[1:]))
    tables = {key[3] for key in grids.delay if key[:3] == ("Q", "CLK", "rising_edge")}
    assert tables == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert any(key[2] == "setup_rising" for key in grids.constraint)


def test_unknown_cell_raises(corner):
    path = kit.liberty_path(corner)
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nosuch_1"):
        kit.read_grids(path, "sky130_fd_sc_hd__nosuch_1")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.liberty_path(corners.get("ss_n40C_1v60"))


# ------------------------------------------------------------ broken files


def _raises_with_path(function, path, *args, match):
    with pytest.raises(kit.KitError, match=match) as caught:
        function(path, *args)
    assert str(path) in str(caught.value)


def test_missing_file():
    path = CASES / "kit_missing.lib"
    assert not path.exists()
    _raises_with_path(kit.read_header, path, match="not found")
    _raises_with_path(kit.read_grids, path, DFF, match="not found")


def test_file_without_library_group():
    _raises_with_path(kit.read_header, CASES / "kit_no_library.lib", match="no library group")


def test_header_without_time_unit():
    _raises_with_path(kit.read_header, CASES / "kit_no_time_unit.lib", match="no time_unit")


def test_cell_not_closed():
    path = CASES / "kit_cell_not_closed.lib"
    _raises_with_path(kit.read_grids, path, DFF, match="not closed")


def test_header_after_a_comment_is_read():
    header = kit.read_header(CASES / "kit_comment_first.lib")
    assert header.attributes["time_unit"] == "1ns"


def test_attribute_given_twice_fails_with_the_path():
    with pytest.raises(kit.KitError, match="kit_twice_time_unit.lib"):
        kit.read_header(CASES / "kit_twice_time_unit.lib")


def test_grids_of_a_file_with_no_library_fail():
    with pytest.raises(kit.KitError, match="no library"):
        kit.read_grids(CASES / "kit_no_library.lib", DFF)


def write_version(root, text):
    folder = root / "sky130A" / ".config"
    folder.mkdir(parents=True)
    (folder / "nodeinfo.json").write_text(text)


def test_version_of_the_installed_pdk():
    found = kit.version()
    assert set(found) == {"open_pdks", "open_pdks_commit", "sky130_fd_pr", "sky130_fd_sc_hd"}
    assert all(isinstance(value, str) and value for value in found.values())


def test_pdk_without_a_version_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="has no version file"):
        kit.version(tmp_path)


@pytest.mark.parametrize("text", ["{", '{"build": {"open_pdks": "1.0"}}', "[]"])
def test_garbled_version_file_fails(tmp_path, text):
    write_version(tmp_path, text)
    with pytest.raises(kit.KitError, match="no open_pdks build and commits"):
        kit.version(tmp_path)
