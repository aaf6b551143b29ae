import pytest

from ufleak import corners


def test_names_parse():
    corner = corners.parse("ss_n40C_1v60")
    assert (corner.process, corner.temp, corner.vdd) == ("ss", -40.0, 1.60)
    assert corners.parse("tt_025C_1v80").temp == 25.0


@pytest.mark.parametrize("name", ["tt_25C_1.80", "tt_025C", "TT_025C_1v80", ""])
def test_garbled_names_fail(name):
    with pytest.raises(corners.CornerError):
        corners.parse(name)


def test_unknown_process_fails():
    with pytest.raises(corners.CornerError, match="not a section"):
        corners.parse("nokit_025C_1v80")


def test_temperature_limits():
    corners.parse("ss_125C_1v60")
    with pytest.raises(corners.CornerError, match="temperature"):
        corners.parse("ss_126C_1v60")
    with pytest.raises(corners.CornerError, match="temperature"):
        corners.parse("ss_n41C_1v60")


def test_supply_outside_fit_refused():
    """Second plan review, case 3: ss_100C_1v40 would extrapolate the surface."""
    with pytest.raises(corners.CornerError, match="1.60 to 1.95 V"):
        corners.parse("ss_100C_1v40")
    with pytest.raises(corners.CornerError, match="1.60 to 1.95 V"):
        corners.parse("ff_100C_1v96")
    with pytest.raises(corners.CornerError, match="1.60 to 1.95 V"):
        corners.parse("ss_100C_1v59")
    corners.parse("ff_100C_1v95")


def test_length_factor_limits():
    corners.check_point(1.8, 25, 1.0667)
    with pytest.raises(corners.CornerError, match="length factor"):
        corners.check_point(1.8, 25, 1.068)
    with pytest.raises(corners.CornerError, match="length factor"):
        corners.check_point(1.8, 25, 0.999)


def test_corner_file_names_line(tmp_path):
    path = tmp_path / "corners.txt"
    path.write_text("tt_025C_1v80\n# comment\nss_100C_1v40\n")
    with pytest.raises(corners.CornerError, match=r"corners.txt:3"):
        corners.read(path)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.read(tmp_path / "none.txt")
