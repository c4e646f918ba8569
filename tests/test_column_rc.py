# ------------------------------------------------------------------------------
# test_column_rc.py    Tests of the column's wire resistance reading
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import column_rc  # noqa: E402
from linetag.column_rc import ExtractionError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "column_rc"


def case(name):
    return (CASES / name).read_text()


# Cell 0 reaches the sense device through 200 + 10 + 100 ohm, cell 1 through
# 200 + 100 ohm, and the trunk runs 1 + 10 ohm from the port. The storage node
# has 700 ohm in parallel with 300 + 400 ohm.
def test_known_network():
    result = column_rc.analyse(case("good.spice"))
    assert result.bitline_ohm == pytest.approx(310.0)
    assert result.bitline_cell == "wl0"
    assert result.trunk_ohm == pytest.approx(11.0)
    assert result.storage_ohm == pytest.approx(350.0)
    assert result.storage_net == "xcell0_q"
    assert result.resistors == 9


def test_net_of_a_piece():
    assert column_rc.net_of("bl__label0xt12") == "bl"
    assert column_rc.net_of("xcell5_q__a_47_10634n1") == "xcell5_q"
    assert column_rc.net_of("bl") == "bl"


@pytest.mark.parametrize("name, message", [
    ("no_resistors.spice", "no resistor on bl"),
    ("garbled.spice", "unreadable resistor"),
    ("split_net.spice", "do not form one network"),
])
def test_broken_extractions_fail(name, message):
    with pytest.raises(ExtractionError, match=message):
        column_rc.analyse(case(name))


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "linetag.column_rc", str(tmp_path / "none.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "column_rc:" in done.stderr
