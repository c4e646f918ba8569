# ------------------------------------------------------------------------------
# test_model_perturb.py    Weak-cell netlist and shift comparison
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import model_perturb  # noqa: E402
from linetag.model_perturb import PerturbError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def test_only_access_devices_are_lengthened():
    text, count = model_perturb.lengthen_access((CASES / "netlist_access.spice").read_text(), 0.3)
    lines = {line.split()[0]: line for line in text.splitlines() if line.lower().startswith("x")}
    assert count == 3
    assert " l=0.3 " in lines["XMaccess_q"]
    assert " l=0.3" in lines["X15"] and " l=0.3" in lines["X16"]
    assert "L=0.15" in lines["XMdown_q"]
    assert lines["X274"].endswith("l=0.15")
    assert lines["X0"].endswith("l=0.15")


def test_a_netlist_without_access_devices_fails():
    with pytest.raises(PerturbError):
        model_perturb.lengthen_access("* nothing\nR1 a b 1k\n", 0.3)


def figures(access, measured_access, split, measured_split):
    return {"access_ns": access, "measured_access_ns": measured_access,
            "split_mv": split, "measured_split_mv": measured_split}


def test_shifts_and_their_difference():
    rows = model_perturb.compare(figures(1.40, 1.42, 300.0, 310.0),
                                 figures(1.50, 1.54, 160.0, 150.0))
    model_shift, macro_shift, difference = rows["access"]
    assert model_shift == pytest.approx(0.10)
    assert macro_shift == pytest.approx(0.12)
    assert difference == pytest.approx(100 * 0.02 / 0.12)
    assert rows["split"][2] == pytest.approx(100 * 20 / 160)


def test_missing_figure_and_unmoved_macro_fail():
    nominal = figures(1.40, 1.42, 300.0, 310.0)
    with pytest.raises(PerturbError):
        model_perturb.compare(nominal, {"access_ns": 1.5})
    with pytest.raises(PerturbError):
        model_perturb.compare(nominal, figures(1.50, 1.42, 160.0, 150.0))


def test_figures_of_a_garbled_log_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("access_ns = 1.4.2\n")
    with pytest.raises(PerturbError):
        model_perturb.read_figures(log)
    with pytest.raises(PerturbError):
        model_perturb.read_figures(tmp_path / "missing.log")
