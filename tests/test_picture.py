import pytest

from slicetile.gds import write_gds
from slicetile.picture import picture
from slicetile.primitives.mimcap import mimcap


def test_picture_of_a_cell(tmp_path):
    gds = write_gds(mimcap("sky130", w=4.0, l=2.0), tmp_path / "cap.gds")
    png = picture(gds, tmp_path / "cap.png", width=200)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        picture(tmp_path / "none.gds", tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()


def test_picture_of_an_ihp_cell(tmp_path):
    gds = write_gds(mimcap("sky130", w=4.0, l=2.0), tmp_path / "cap.gds")
    png = picture(gds, tmp_path / "cap.png", kit="ihp-sg13g2", width=200)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_an_unknown_kit_fails(tmp_path):
    gds = write_gds(mimcap("sky130", w=4.0, l=2.0), tmp_path / "cap.gds")
    with pytest.raises(ValueError, match="nokit"):
        picture(gds, tmp_path / "cap.png", kit="nokit")
    assert not (tmp_path / "cap.png").exists()
