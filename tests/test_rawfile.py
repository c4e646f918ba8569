# ------------------------------------------------------------------------------
# test_rawfile.py    Tests of the ngspice raw file reader
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag.rawfile import RawFileError, read  # noqa: E402


def plot_bytes(names, data, plotname="Transient Analysis", flags="real", points=None):
    points = len(data) if points is None else points
    lines = ["Title: * test deck", "Date: today", "Command: ngspice-45",
             f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    return ("\n".join(lines) + "\n").encode() + np.asarray(data, dtype="<f8").tobytes()


@pytest.fixture
def sample():
    time = np.linspace(0, 1e-9, 11)
    data = np.column_stack([time, 1.8 * time / 1e-9, np.full_like(time, 0.9)])
    return ["time", "v(a)", "v(xdut.wl3)"], data


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_round_trip(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data))

    waves = read(path)

    assert len(waves) == 11
    assert np.array_equal(waves.time, data[:, 0])
    assert waves["v(a)"][5] == pytest.approx(0.9)
    assert waves["v(a)"][10] == pytest.approx(1.8)
    assert np.array_equal(waves["xdut.wl3"], data[:, 2])


def test_names_in_any_form(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data))

    waves = read(path)

    for name in ("v(a)", "a", "V(A)", " v(a) "):
        assert name in waves
        assert np.array_equal(waves[name], data[:, 1])
    assert "v(b)" not in waves


def test_missing_vector_names_the_others(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data))

    with pytest.raises(RawFileError, match=r"no vector v\(q0\).*v\(xdut.wl3\)"):
        read(path)["v(q0)"]


def test_transient_plot_is_chosen(tmp_path, sample):
    names, data = sample
    operating = plot_bytes(["v(a)", "v(b)"], [[1.0, 2.0]], plotname="Operating Point")
    path = tmp_path / "run.raw"
    path.write_bytes(operating + plot_bytes(names, data))

    waves = read(path)

    assert waves.plotname == "Transient Analysis"
    assert np.array_equal(waves["v(a)"], data[:, 1])


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(path)


def test_truncated_data(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data)[:-9])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_header_without_data(tmp_path, sample):
    names, data = sample
    content = plot_bytes(names, data)
    path = tmp_path / "run.raw"
    path.write_bytes(content[:content.index(b"Variables:")])
    with pytest.raises(RawFileError, match="header ends"):
        read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: real",      b"Flags real",         "garbled header line"),
    (b"No. Points: 11",   b"No. Points: eleven", "not a number"),
    (b"No. Variables: 3", b"No. Variables: 4",   "garbled variable line"),
    (b"Binary:",          b"Values:",            "ASCII"),
])
def test_garbled_header(tmp_path, sample, old, new, message):
    names, data = sample
    content = plot_bytes(names, data)
    assert old in content
    path = tmp_path / "run.raw"
    path.write_bytes(content.replace(old, new))
    with pytest.raises(RawFileError, match=message):
        read(path)


def test_complex_data(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data, flags="complex"))
    with pytest.raises(RawFileError, match="complex"):
        read(path)


def test_no_transient_plot(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data, plotname="AC Analysis"))
    with pytest.raises(RawFileError, match="no transient plot"):
        read(path)


def test_nan_data(tmp_path, sample):
    names, data = sample
    data = data.copy()
    data[4, 1] = np.nan
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data))
    with pytest.raises(RawFileError, match="NaN"):
        read(path)


def test_time_backwards(tmp_path, sample):
    names, data = sample
    data = data.copy()
    data[[3, 4], 0] = data[[4, 3], 0]
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data))
    with pytest.raises(RawFileError, match="backwards"):
        read(path)


def test_single_point(tmp_path, sample):
    names, data = sample
    path = tmp_path / "run.raw"
    path.write_bytes(plot_bytes(names, data[:1]))
    with pytest.raises(RawFileError, match="1 points"):
        read(path)


# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------
DECK = """rc step
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n
.save v(out) v(in)
.control
set num_threads=1
tran 10n 5u 0 10n
write rc.raw
.endc
.end
"""


def test_ngspice_rc_step(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to write a real raw file"
    (tmp_path / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    waves = read(tmp_path / "rc.raw")

    time = waves.time
    assert time[-1] == pytest.approx(5e-6)
    assert np.interp(1e-6, time, waves["v(out)"]) == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert np.interp(3e-6, time, waves["out"]) == pytest.approx(1 - np.exp(-3), rel=0.01)
    assert waves["v(in)"][-1] == pytest.approx(1.0)
