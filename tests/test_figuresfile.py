# --------------------------------------------------------------------------
# test_figuresfile.py   corner entries keyed by configuration hash
# --------------------------------------------------------------------------

import json

import pytest

from guardsig.library import figuresfile
from guardsig.library.figuresfile import FiguresError, corner_entry, record_corner, record_failure

FIRST  = "1111111111111111"
SECOND = "2222222222222222"


def test_written_corner_reads_back(tmp_path):
    path = record_corner(tmp_path, "typical", FIRST, {"library": "x.lib", "wall_s": 1.0})
    assert path == tmp_path / "characterize.json"
    entry = corner_entry(path, "typical", FIRST)
    assert entry["library"] == "x.lib" and entry["status"] == "written"
    assert [item.name for item in tmp_path.iterdir()] == ["characterize.json"]


def test_corners_are_kept_apart(tmp_path):
    record_corner(tmp_path, "typical", FIRST, {"wall_s": 1.0})
    record_corner(tmp_path, "hot_slow", SECOND, {"wall_s": 2.0})
    path = figuresfile.path_of(tmp_path)
    assert corner_entry(path, "typical", FIRST)["wall_s"] == 1.0
    assert corner_entry(path, "hot_slow", SECOND)["wall_s"] == 2.0


@pytest.mark.parametrize("written, asked", [(FIRST, SECOND), (SECOND, FIRST)])
def test_other_hash_is_refused(tmp_path, written, asked):
    record_corner(tmp_path, "typical", written, {"wall_s": 1.0})
    with pytest.raises(FiguresError, match=f"typical was written under configuration hash "
                                           f"{written}, not {asked}"):
        corner_entry(figuresfile.path_of(tmp_path), "typical", asked)


def test_failed_corner_is_refused(tmp_path):
    record_corner(tmp_path, "typical", FIRST, {"wall_s": 1.0})
    record_failure(tmp_path, "typical", FIRST, "deck d failed")
    with pytest.raises(FiguresError, match=r"typical failed \(deck d failed\)"):
        corner_entry(figuresfile.path_of(tmp_path), "typical", FIRST)


def test_missing_corner_and_missing_file(tmp_path):
    with pytest.raises(FiguresError, match="has no corner typical"):
        corner_entry(figuresfile.path_of(tmp_path), "typical", FIRST)
    record_corner(tmp_path, "hot_slow", FIRST, {})
    with pytest.raises(FiguresError, match="has no corner typical"):
        corner_entry(figuresfile.path_of(tmp_path), "typical", FIRST)


@pytest.mark.parametrize("text, message", [
    ('{"corners": {"typical": ', "is not JSON"),
    ('{"typical": {"wall_s": 1.0}}', "holds no table of corners"),
    ('[]', "holds no table of corners"),
    ('{"corners": {"typical": {"config_hash": "1111111111111111"}}}', "lacks its status"),
    ('{"corners": {"typical": {"status": "done", "config_hash": "1"}}}', "lacks its status"),
    ('{"corners": {"typical": {"status": "written"}}}', "configuration hash"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = figuresfile.path_of(tmp_path)
    path.write_text(text)
    with pytest.raises(FiguresError, match=message):
        corner_entry(path, "typical", FIRST)
    # nor is a garbled file overwritten, which would lose its other corners
    with pytest.raises(FiguresError, match=message):
        record_corner(tmp_path, "hot_slow", FIRST, {})
    assert path.read_text() == text


def test_file_is_replaced_whole(tmp_path):
    record_corner(tmp_path, "typical", FIRST, {"wall_s": 1.0})
    data = json.loads(figuresfile.path_of(tmp_path).read_text())
    assert list(data) == ["corners"]
    assert not list(tmp_path.glob(".characterize.json.*"))
