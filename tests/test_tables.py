"""Corners of the sizing tables, read from the locked limits file."""
import tomllib

import pytest

from oveflux import tables


def test_corners_from_limits_file():
    corners = tables.read_corners()
    print("corners:", ", ".join(corners))
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert [c["vdd"] for c in corners.values()] == [1.8, 1.62, 1.98]
    assert [c["process"] for c in corners.values()] == ["tt", "ss", "ff"]
    assert [c["temp"] for c in corners.values()] == [27, -40, 85]

    # tt names no res or cap, so it takes the typical ones
    assert (corners["tt"]["res"], corners["tt"]["cap"]) == ("typical", "typical")
    assert (corners["ss_cold"]["res"], corners["ss_cold"]["cap"]) == ("high", "high")
    assert (corners["ff_hot"]["res"], corners["ff_hot"]["cap"]) == ("low", "low")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_corners(tmp_path / "absent.limits.toml")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nvdd = 1.8 1.9\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        tables.read_corners(garbled)


@pytest.mark.parametrize("text", [
    'kind = "models"\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.8"\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "nominal"\n',
])
def test_incomplete_corners_fail(tmp_path, text):
    limits = tmp_path / "bad.limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError):
        tables.read_corners(limits)
