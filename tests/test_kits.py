import re
from pathlib import Path

import pytest

from almsi.kits import (Corner, KitError, available_kits, bound_text, corner_header, get_kit, load_corners, load_rows,
                        row_bound, vt_matching)
from almsi.ngspice import run_deck

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def included_files(header):
    return [Path(path) for path in re.findall(r'^\.(?:include|lib) "([^"]+)"', header, re.M)]


# KITS

def test_known_kits():
    sky130 = get_kit("sky130A")
    assert (sky130.vdd, sky130.nmos, sky130.pmos) == (1.8, "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    assert sky130.library_path().is_file()
    ihp = get_kit("ihp-sg13g2")
    assert (ihp.vdd, ihp.nmos, ihp.pmos) == (1.2, "sg13_lv_nmos", "sg13_lv_pmos")
    assert ihp.library_path().name == "cornerMOSlv.lib"
    assert ihp.startup_path().is_file()


def test_unknown_kit_lists_the_kits_found():
    with pytest.raises(KitError, match="nokit") as caught:
        get_kit("nokit")
    assert "sky130A" in str(caught.value)


def test_only_kits_with_a_model_library_are_listed(tmp_path, monkeypatch):
    library = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert available_kits() == ["ihp-sg13g2"]
    with pytest.raises(KitError, match="sky130A") as caught:
        get_kit("sky130A")
    assert "found under $PDK_ROOT: ihp-sg13g2" in str(caught.value)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        get_kit("sky130A")


# CORNERS

def test_load_corners():
    corners = load_corners(CASES / "corners.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    assert corners[0] == Corner("tt", "tt", 1.8, 27.0)
    assert corners[1] == Corner("ss_hot", "ss", 1.71, 85.0, "high", "high")
    assert corners[2].res == corners[2].cap == "low"


def test_load_corners_of_the_project_limits():
    corners = load_corners(ROOT / "signoff/si_cell.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ss_cold", "fs_hot", "ff_cold"]
    for corner in corners:
        assert "* corner" in corner_header("sky130A", corner)


@pytest.mark.parametrize("case, message", [
    ("corner_without_vdd.limits.toml", "missing field vdd"),
    ("corners_garbled.limits.toml", "corners_garbled"),
    ("no_corners.limits.toml", r"no \[\[corner\]\]"),
    ("absent.limits.toml", "no such limits file"),
])
def test_bad_limits_file_fails(case, message):
    with pytest.raises(KitError, match=message):
        load_corners(CASES / case)


# SPECIFICATION ROWS

def test_rows_and_bounds_of_the_project_limits():
    rows = load_rows(ROOT / "signoff/si_cell.limits.toml")
    assert rows["idd"]["figure"] == "supply.idd_ua"
    assert row_bound(ROOT / "signoff/si_cell.limits.toml", "idd", "max") == 400
    assert row_bound(ROOT / "signoff/si_cell.limits.toml", "snr", "min") == 56


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nfigure = 'a.b'\nmax = 1\n", "without a name"),
    ("[[spec]]\nname = 'gain'\nmax = 1\n", "gain has no figure"),
    ("[[spec]]\nname = 'gain'\nfigure = 'a.b'\n", "gain needs a numeric min or max"),
    ("[[spec]]\nname = 'gain'\nfigure = 'a.b'\nmin = 'ten'\n", "gain needs a numeric min or max"),
    ("[[spec]]\nname = 'gain'\nfigure = 'a.b'\nmin = 1\n[[spec]]\nname = 'gain'\nfigure = 'a.c'\nmin = 2\n", "given twice"),
    ("kind = 'analog'\n", r"no \[\[spec\]\] rows"),
    ("[[spec]\nname = 'gain'\n", "rows.limits.toml"),
])
def test_bad_rows_fail(tmp_path, text, message):
    path = tmp_path / "rows.limits.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        load_rows(path)


def test_a_missing_bound_fails():
    with pytest.raises(KitError, match="no max bound on a row named snr"):
        row_bound(ROOT / "signoff/si_cell.limits.toml", "snr", "max")
    with pytest.raises(KitError, match="no min bound on a row named nothing"):
        row_bound(ROOT / "signoff/si_cell.limits.toml", "nothing", "min")


@pytest.mark.parametrize("corner, message", [
    ({"name": "odd", "process": "tf", "vdd": 1.8, "temp": 27}, "process"),
    ({"name": "half", "process": "ss", "vdd": 1.8, "temp": 27, "res": "high"}, "both"),
    ({"name": "wrong", "process": "ss", "vdd": 1.8, "temp": 27, "res": "wcs", "cap": "wcs"}, "res"),
    ({"name": "text", "process": "ss", "vdd": "1.8", "temp": 27}, "vdd must be a number"),
    ({"name": "extra", "process": "ss", "vdd": 1.8, "temp": 27, "rho": 1}, "unknown field rho"),
])
def test_bad_corner_fails(corner, message):
    with pytest.raises(KitError, match=message):
        corner_header("sky130A", corner)


# HEADERS

def test_typical_header_copies_the_section():
    header = corner_header("sky130A", {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    files = included_files(header)
    assert files and all(path.is_absolute() and path.is_file() for path in files)
    assert any(path.name == "parameters_fet_tt.spice" for path in files)
    assert "parameters_res_nom" in header and "res_typical__cap_typical" in header
    assert ".param MC_MM_SWITCH=0" in header
    assert header.rstrip().endswith(".temp 27\n.param vdd=1.8")


def test_passive_corner_is_swapped_in():
    header = corner_header("sky130A", Corner("ss_hot", "ss", 1.71, 85, "high", "high"))
    names = [path.name for path in included_files(header)]
    assert "parameters_fet_ss.spice" in names
    assert {"parameters_res_high.spice", "parameters_cap_high.spice", "res_high__cap_high.spice"} <= set(names)
    assert "_nom" not in header and "typical" not in header
    assert all(path.is_file() for path in included_files(header))
    assert ".temp 85" in header and ".param vdd=1.71" in header


def test_mismatch_section():
    header = corner_header("sky130A", Corner("tt", "tt", 1.8, 27), mismatch=True, seed=12)
    assert ".param MC_MM_SWITCH=1" in header
    assert ".option seed=12" in header
    assert ".option seed" not in corner_header("sky130A", Corner("tt", "tt", 1.8, 27))


@pytest.mark.parametrize("seed", [None, 0, -1, 2.0, True])
def test_mismatch_without_a_whole_seed_fails(seed):
    with pytest.raises(KitError, match="seed"):
        corner_header("sky130A", Corner("tt", "tt", 1.8, 27), mismatch=True, seed=seed)


def test_ihp_mismatch_sections():
    header = corner_header("ihp-sg13g2", Corner("ss", "ss", 1.08, 85, "wcs", "wcs"), mismatch=True, seed=3)
    sections = re.findall(r'^\.lib "[^"]+" (\S+)$', header, re.M)
    assert sections == ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"]


def test_threshold_matching_constants_of_sky130():
    assert vt_matching("sky130A", "sky130_fd_pr__nfet_01v8") == 3.356e-3
    assert vt_matching("sky130A", "sky130_fd_pr__pfet_01v8") == 5.856e-3
    with pytest.raises(KitError, match="0 threshold matching constants"):
        vt_matching("sky130A", "sky130_fd_pr__nfet_nothing")


def test_matching_constants_are_not_read_on_ihp():
    with pytest.raises(KitError, match="no matching constants"):
        vt_matching("ihp-sg13g2", "sg13_lv_nmos")


def test_a_garbled_matching_constant_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    (folder / "continuous" / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3.5 ; Nmos VT\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="0 threshold matching constants"):
        vt_matching("sky130A", "sky130_fd_pr__nfet_01v8")


def test_ihp_header():
    header = corner_header("ihp-sg13g2", Corner("ss", "ss", 1.08, 85, "wcs", "wcs"))
    sections = re.findall(r'^\.lib "([^"]+)" (\S+)$', header, re.M)
    assert [(Path(path).name, section) for path, section in sections] == [
        ("cornerMOSlv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"), ("cornerCAP.lib", "cap_wcs")]
    assert ".param vdd=1.08" in header


def passives(tmp_path, corner):
    text = f"mim capacitor and poly resistor at {corner.name}\n" + corner_header("sky130A", corner)
    text += (CASES / "passives.sp").read_text()
    return run_deck(text, tmp_path, corner.name, 60, kit="sky130A", expect=["cmim", "rbody"])


def test_passive_corners_move_the_mim_and_the_resistor(tmp_path):
    typical = passives(tmp_path, Corner("ss_typ", "ss", 1.71, 85))
    high = passives(tmp_path, Corner("ss_hot", "ss", 1.71, 85, "high", "high"))
    low = passives(tmp_path, Corner("ff_cold", "ff", 1.89, 85, "low", "low"))

    assert 1.7e-12 < typical["cmim"] < 1.95e-12
    assert high["cmim"] > 1.05 * typical["cmim"]
    assert low["cmim"] < 0.95 * typical["cmim"]
    assert high["rbody"] > 1.05 * typical["rbody"]
    assert low["rbody"] < 0.95 * typical["rbody"]


def test_bound_text_names_each_side():
    assert bound_text(0.05, 0.25, "level") == "0.05 to 0.25"
    assert bound_text(0.05, None, "level") == ">= 0.05"
    assert bound_text(None, 0.25, "level") == "<= 0.25"
    assert bound_text(None, None, "minimised") == "minimised"
