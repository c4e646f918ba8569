# ------------------------------------------------------------------------------
# test_plot_datasheet.py    Readers of the datasheet plots
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from linetag import plot_datasheet as datasheet

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    (folder / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def corner_lines(row, values):
    return [f"{row},{corner},{value},ns,schematic" for corner, value in zip(datasheet.CORNERS, values)]


# ------------------------------------------------------------------------------
# Values of a run
# ------------------------------------------------------------------------------
def test_values_come_back_in_corner_order(tmp_path):
    shuffled = list(reversed(corner_lines("access_time", [1.3, 2.1, 1.0, 1.6, 1.7])))
    write_values(tmp_path, shuffled)
    access = datasheet.per_corner(datasheet.read_values(tmp_path), "access_time")
    assert access == pytest.approx([1.3, 2.1, 1.0, 1.6, 1.7])


def test_missing_corner_fails(tmp_path):
    write_values(tmp_path, corner_lines("access_time", [1.3, 2.1, 1.0, 1.6, 1.7])[:-1])
    with pytest.raises(datasheet.RunError, match="fs_hot"):
        datasheet.per_corner(datasheet.read_values(tmp_path), "access_time")


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, ["access_time,tt,fast,ns,schematic"])
    with pytest.raises(datasheet.RunError, match="unreadable"):
        datasheet.read_values(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.RunError, match="no such file"):
        datasheet.read_values(tmp_path)


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------
def test_figures_skip_words_and_keep_numbers(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: offset\noffset_mv = -3.98438\nnote = pending\naccess_ns = 1.25\n")
    assert datasheet.figures(log) == {"offset_mv": -3.98438, "access_ns": 1.25}


def test_offset_samples_need_every_figure(tmp_path):
    for index, value in enumerate([2.0, -4.0], 1):
        folder = tmp_path / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {value}\n")
    assert np.std(datasheet.offset_samples(tmp_path, "tt"), ddof=1) == pytest.approx(np.sqrt(18.0))

    (tmp_path / "offset" / "tt_sample_2" / "run.log").write_text("error: outside the range\n")
    with pytest.raises(datasheet.RunError, match="no offset_mv"):
        datasheet.offset_samples(tmp_path, "tt")
