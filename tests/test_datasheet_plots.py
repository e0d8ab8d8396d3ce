# ------------------------------------------------------------------------------
# test_datasheet_plots.py   reading of the phase-noise offsets file
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_plots

HEADER = "offset_hz,pn_dbc,loop_filter_dbc,with_loop_filter_dbc\n"


def test_offsets_in_order(tmp_path):
    path = tmp_path / "pn_offsets.csv"
    path.write_text(HEADER + "1e5,-80.0,-92.0,-79.7\n1e6,-117.9,-111.9,-110.9\n")
    curve = datasheet_plots.read_offsets(path)
    assert list(curve["offset_hz"]) == [1e5, 1e6]
    assert list(curve["pn_dbc"]) == [-80.0, -117.9]
    assert list(curve["with_loop_filter_dbc"]) == [-79.7, -110.9]


def test_empty_file_fails(tmp_path):
    path = tmp_path / "pn_offsets.csv"
    path.write_text(HEADER)
    with pytest.raises(SystemExit):
        datasheet_plots.read_offsets(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "pn_offsets.csv"
    path.write_text(HEADER + "1e5,-80.0,nothing,-79.7\n")
    with pytest.raises(SystemExit):
        datasheet_plots.read_offsets(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pn_offsets.csv"
    path.write_text("offset_hz,pn_dbc\n1e5,-80.0\n")
    with pytest.raises(SystemExit):
        datasheet_plots.read_offsets(path)
