# Datasheet reader tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc/plots"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

LOG = """noise: corner at 27 C and 1.2 V
gain_estimate_100mhz_db = 28.005
gain_estimate_100mhz_db = 27.950
gain_estimate_500mhz_db = 27.474
gain_estimate_500mhz_db = 27.474
nf_single_100mhz_db = 7.008
nf_single_500mhz_db = 6.908
nf_corr_100mhz_db = 1.755
nf_corr_500mhz_db = 1.540
nf_corr_highz_500mhz_db = 0.360
nf_single_db = 7.008
"""


def test_lo_figures_keep_each_lo_and_receiver():
    print("datasheet: figures of a known noise log")
    found = datasheet.lo_figures(LOG)
    assert found["gain_estimate"] == {100: [28.005, 27.950], 500: [27.474, 27.474]}
    assert found["nf_single"] == {100: [7.008], 500: [6.908]}
    assert found["nf_corr"] == {100: [1.755], 500: [1.540]}
    assert found["nf_corr_highz"] == {500: [0.360]}


def test_lo_figures_without_a_figure_fail():
    print("datasheet: a noise log without correlated figures fails")
    with pytest.raises(DatasheetError):
        datasheet.lo_figures(LOG.replace("nf_corr_", "nf_other_"))


def test_columns_of_a_known_file(tmp_path):
    print("datasheet: columns of a known wrdata file")
    path = tmp_path / "s11_sweep.dat"
    path.write_text("frequency s11_db\n 1.0e8 -20.5\n 2.0e8 -18.25\n")
    data = datasheet.read_columns(path, 2)
    assert data.tolist() == [[1.0e8, -20.5], [2.0e8, -18.25]]


@pytest.mark.parametrize("text", ["frequency s11_db\n", "frequency s11_db\n 1.0e8 nonsense\n", "frequency s11_db\n 1.0e8\n"])
def test_garbled_or_empty_columns_fail(tmp_path, text):
    print(f"datasheet: {text!r} fails")
    path = tmp_path / "s11_sweep.dat"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_columns(path, 2)


def test_missing_file_fails(tmp_path):
    print("datasheet: a missing file fails")
    with pytest.raises(DatasheetError):
        datasheet.read_columns(tmp_path / "none.dat", 2)
