from pathlib import Path

import pytest

from ufleak import kitlib, paths
from ufleak.corners import Corner

CASES = Path(__file__).parent / "cases"
KIT_TT = paths.kit_liberty_dir() / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def corner(name, process, temp, vdd):
    return Corner(name, process, temp, vdd)


def fake_kit(directory, names):
    for name in names:
        (directory / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    return directory


# SHIPPED CORNERS

def test_shipped_corners_parse_names_and_skip_ccsnoise():
    shipped = {entry.name: entry for entry in kitlib.shipped_corners()}
    assert shipped["ss_n40C_1v28"][1:4] == ("ss", -40.0, 1.28)
    assert shipped["tt_025C_1v80"].path == KIT_TT
    assert not any(entry.path.name.endswith("_ccsnoise.lib") for entry in shipped.values())


def test_shipped_corners_missing_directory(tmp_path):
    with pytest.raises(ValueError, match="no kit Liberty directory"):
        kitlib.shipped_corners(tmp_path / "nokit")
    with pytest.raises(ValueError, match="CORNER.lib"):
        kitlib.shipped_corners(tmp_path)


# NEAREST SHIPPED

def test_nearest_shipped_kit_corners():
    assert kitlib.nearest_shipped(corner("tt_025C_1v80", "tt", 25, 1.80)).name == KIT_TT.name
    assert kitlib.nearest_shipped(corner("ss_100C_1v60", "ss", 100, 1.60)).name == \
        "sky130_fd_sc_hd__ss_100C_1v60.lib"
    # ff_025C_1v80: ff_n40C_1v76 is 65/165 + 0.04/0.35 = 0.508 away, the next ff files
    # (ff_n40C_1v65 and ff_n40C_1v95) 65/165 + 0.15/0.35 = 0.823, ff_100C_* 0.883
    assert kitlib.nearest_shipped(corner("ff_025C_1v80", "ff", 25, 1.80)).name == \
        "sky130_fd_sc_hd__ff_n40C_1v76.lib"
    # no fs file is shipped, so every process is searched and tt_025C_1v80 is at zero distance
    assert kitlib.nearest_shipped(corner("fs_025C_1v80", "fs", 25, 1.80)).name == KIT_TT.name


def test_nearest_shipped_both_orders(tmp_path):
    kit = fake_kit(tmp_path, ["tt_025C_1v80", "tt_100C_1v80"])
    assert kitlib.nearest_shipped(corner("tt_050C_1v80", "tt", 50, 1.8), kit).name.endswith("tt_025C_1v80.lib")
    assert kitlib.nearest_shipped(corner("tt_080C_1v80", "tt", 80, 1.8), kit).name.endswith("tt_100C_1v80.lib")


def test_nearest_shipped_tie_goes_to_name_and_one_degree_breaks_it(tmp_path):
    # 1.72 V and 1.88 V are 0.08 V either side of 1.80 V, though in floating point the
    # 1v72 distance comes out larger, so the tie needs the rounding to fall to the name
    (tmp_path / "tie").mkdir()
    (tmp_path / "past").mkdir()
    kit = fake_kit(tmp_path / "tie", ["tt_025C_1v88", "tt_025C_1v72"])
    assert kitlib.nearest_shipped(corner("tt_025C_1v80", "tt", 25, 1.8), kit).name.endswith("tt_025C_1v72.lib")
    kit = fake_kit(tmp_path / "past", ["tt_026C_1v72", "tt_025C_1v88"])
    assert kitlib.nearest_shipped(corner("tt_025C_1v80", "tt", 25, 1.8), kit).name.endswith("tt_025C_1v88.lib")


def test_nearest_shipped_keeps_process(tmp_path):
    kit = fake_kit(tmp_path, ["ff_100C_1v95", "tt_025C_1v80"])
    assert kitlib.nearest_shipped(corner("ff_025C_1v80", "ff", 25, 1.8), kit).name.endswith("ff_100C_1v95.lib")


# HEADER

def test_read_header_kit_tt():
    header = kitlib.read_header(KIT_TT)
    assert (header["time_unit"], header["voltage_unit"], header["current_unit"]) == ("1ns", "1V", "1mA")
    assert header["leakage_power_unit"] == "1nW"
    assert header["pulling_resistance_unit"] == "1kohm"
    assert header["capacitive_load_unit"] == 'capacitive_load_unit(1.0000000000, "pf");'
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["slew_lower_threshold_pct_fall"] == 20.0
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    assert header["slew_derate_from_library"] == 1.0
    assert header["default_max_transition"] == 1.5
    assert header["templates"]["del_1_7_7"].startswith('lu_table_template ("del_1_7_7") {')
    assert "power_inputs_1" in header["templates"]
    waveform = header["normalized_driver_waveform"]
    assert waveform["values"].shape == (len(waveform["index_1"]), len(waveform["index_2"])) == (8, 3)
    assert waveform["values"][-1, -1] == 2.5
    assert header["voltage_map"]["VPWR"] == 1.8 and header["voltage_map"]["VGND"] == 0.0


def test_read_header_garbled_and_missing():
    with pytest.raises(ValueError, match=r"garbled_header.lib:11"):
        kitlib.read_header(CASES / "garbled_header.lib")
    with pytest.raises(ValueError, match="header_without_leakage_unit.lib: no leakage_power_unit"):
        kitlib.read_header(CASES / "header_without_leakage_unit.lib")
    with pytest.raises(ValueError, match="no such Liberty file"):
        kitlib.read_header(CASES / "nokit.lib")


def test_leakage_scale_watts():
    assert kitlib.leakage_scale_watts("1nW") == 1e-9
    assert kitlib.leakage_scale_watts("1pW") == 1e-12
    assert kitlib.leakage_scale_watts("1uW") == 1e-6
    assert kitlib.leakage_scale_watts("1mW") == 1e-3
    assert kitlib.leakage_scale_watts("1W") == 1.0
    for text in ("1nJ", "1kW", "", "nw"):
        with pytest.raises(ValueError):
            kitlib.leakage_scale_watts(text)


# CELL GRIDS

def test_cell_grids_nand3_and_ebufn():
    grids = kitlib.cell_grids(KIT_TT, "sky130_fd_sc_hd__nand3_1")
    table = grids["timing"][("A", "Y", "cell_rise")]
    assert table["template"] == "del_1_7_7"
    assert len(table["index_1"]) == len(table["index_2"]) == 7
    assert table["index_1"][0] == 0.01
    assert {key[0] for key in grids["timing"]} == {"A", "B", "C"}
    assert len(grids["power"][("C", "fall_power")]["index_1"]) == 7
    grids = kitlib.cell_grids(KIT_TT, "sky130_fd_sc_hd__ebufn_1")
    assert ("TE_B", "Z", "three_state_enable:cell_rise") in grids["timing"]
    assert ("TE_B", "Z", "three_state_disable:cell_fall") in grids["timing"]


def test_cell_grids_missing_cell():
    with pytest.raises(ValueError, match="no cell nokit_inv_1"):
        kitlib.cell_grids(KIT_TT, "nokit_inv_1")


# UNITS

@pytest.mark.parametrize("text, seconds", [("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("ns", 1e-9)])
def test_time_units(text, seconds):
    assert kitlib.time_scale_seconds(text) == pytest.approx(seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, volts", [("1V", 1.0), ("1mV", 1e-3), ("100mV", 0.1)])
def test_voltage_units(text, volts):
    assert kitlib.voltage_scale_volts(text) == pytest.approx(volts, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1 parsec", "0ns", "1s", "", "1kV"])
def test_garbled_units_are_refused(text):
    with pytest.raises(ValueError):
        kitlib.time_scale_seconds(text)
    with pytest.raises(ValueError):
        kitlib.voltage_scale_volts(text)


def test_a_second_table_under_one_key_is_refused(tmp_path):
    text = (Path(__file__).parent.parent / "lib" / "ufleak__tt_025C_1v80.lib").read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_8")')
    timing = text.index("timing () {", start)
    end = text.index("internal_power () {", timing)
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[timing:end] + text[end:])
    assert kitlib.cell_tables(Path(__file__).parent.parent / "lib" / "ufleak__tt_025C_1v80.lib",
                              "sky130_fd_sc_hd__inv_8")[("A", "Y", "cell_rise")]
    with pytest.raises(ValueError, match="second \\('A', 'Y', 'cell_rise'\\) table"):
        kitlib.cell_tables(path, "sky130_fd_sc_hd__inv_8")
