# ------------------------------------------------------------------------------
# test_plot_read.py    Corner of the read plot's title
# ------------------------------------------------------------------------------
import pytest

from linetag.plot_read import run_corner

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_corner_from_folder(tmp_path, limits):
    for corner in ("ss_cold", "tt"):
        raw = tmp_path / "march" / corner / "march.raw"
        assert run_corner(raw, limits) == corner


def test_unknown_folder_fails(tmp_path, limits):
    with pytest.raises(ValueError):
        run_corner(tmp_path / "march" / "ff_cold" / "march.raw", limits)
    with pytest.raises(ValueError):
        run_corner(tmp_path / "march.raw", limits)


def test_project_corners():
    assert run_corner("build/signoff/linetag/spec/march/fs_hot/march.raw") == "fs_hot"
