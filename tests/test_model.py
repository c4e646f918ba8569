# ------------------------------------------------------------------------------
# test_model.py    Known answers of the read model
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag import model  # noqa: E402
from linetag.model import ModelError  # noqa: E402

VDD     = 1.8
CURRENT = 100e-6
CAP     = 30e-15
NS      = 1e-9


def constant_cell(current=CURRENT):
    voltage = np.linspace(0, VDD, 19)
    return model.CellCurrent(voltage, np.full_like(voltage, current))


# Current falling linearly to zero at 0 V, I = V / R
def resistive_cell(resistance=10e3):
    voltage = np.linspace(0, VDD, 37)
    return model.CellCurrent(voltage, voltage / resistance)


def latch_delay(split):
    return 300e-12 - 40e-12 * np.log(split / VDD)


def latch_table():
    split = np.array([0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.75])
    return model.SenseDelay(split, latch_delay(split), VDD)


def spread(mean=0.0, sigma=0.007, current=0.05):
    return model.Spread(mean, sigma, current)


# ------------------------------------------------------------------------------
# Bitline discharge
# ------------------------------------------------------------------------------
def test_constant_current_gives_i_t_over_c():
    step = model.Wordline(0.6 * NS)
    for after in (0.05, 0.1, 0.3):
        split = model.split_at(constant_cell(), model.BitlineCapacitance(CAP), step, VDD,
                               (0.6 + after) * NS)
        assert split == pytest.approx(CURRENT * after * NS / CAP, rel=1e-6)


def test_nothing_moves_before_the_wordline():
    step = model.Wordline(0.6 * NS)
    assert model.split_at(constant_cell(), model.BitlineCapacitance(CAP), step, VDD,
                          0.5 * NS) == 0.0


def test_linear_current_gives_an_exponential():
    resistance = 10e3
    step = model.Wordline(0.0)
    for time in (100e-12, 300e-12, 900e-12):
        voltage = model.bitline_voltage(resistive_cell(resistance), model.BitlineCapacitance(CAP),
                                        step, VDD, time)
        assert voltage == pytest.approx(VDD * np.exp(-time / (resistance * CAP)), rel=1e-5)


def test_split_saturates_near_ground():
    step = model.Wordline(0.0)
    late = model.split_at(resistive_cell(), model.BitlineCapacitance(CAP), step, VDD, 5 * NS)
    assert VDD - 1e-3 < late < VDD


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_in_capacitance_moves_the_split_inversely(factor):
    step = model.Wordline(0.0)
    base = model.split_at(constant_cell(), model.BitlineCapacitance(CAP), step, VDD, 100e-12)
    moved = model.split_at(constant_cell(), model.BitlineCapacitance(CAP * factor), step, VDD,
                           100e-12)
    assert moved == pytest.approx(base / factor, rel=1e-6)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_in_current_moves_the_split_alike(factor):
    step = model.Wordline(0.0)
    base = model.split_at(constant_cell(), model.BitlineCapacitance(CAP), step, VDD, 100e-12)
    moved = model.split_at(constant_cell().scaled(factor), model.BitlineCapacitance(CAP), step,
                           VDD, 100e-12)
    assert moved == pytest.approx(base * factor, rel=1e-6)


def test_capacitance_curve_is_used_at_the_bitline_voltage():
    # C is 20 fF above 1.5 V and 40 fF below, so 0.3 V takes I t / C at 20 fF
    voltage = np.array([0.0, 1.49, 1.51, VDD])
    curve = model.BitlineCapacitance(voltage, np.array([40e-15, 40e-15, 20e-15, 20e-15]))
    step = model.Wordline(0.0)
    time = 0.25 * 20e-15 / CURRENT
    assert model.split_at(constant_cell(), curve, step, VDD, time) == pytest.approx(0.25, rel=1e-4)
    assert curve.mean(0.0, 1.0) == pytest.approx(40e-15)


def test_wordline_ramp_integrates_its_area():
    # I = g * Vwl at every bitline voltage, and the wordline ramps over 100 ps
    bitline = np.linspace(0, VDD, 10)
    wordline = np.linspace(0, VDD, 10)
    conductance = 50e-6
    current = np.outer(wordline, np.ones_like(bitline)) * conductance
    cell = model.CellCurrent(bitline, current, wordline)
    time = np.linspace(0, 1 * NS, 1001)
    ramp = model.Wordline(time, np.clip((time - 0.5 * NS) / 100e-12, 0, 1) * VDD)

    # Half the ramp's 100 ps, then 50 ps at the full level
    end = 0.65 * NS
    area = VDD * (50e-12 + 50e-12)
    expected = conductance * area / CAP
    assert model.split_at(cell, model.BitlineCapacitance(CAP), ramp, VDD, end) == \
        pytest.approx(expected, rel=1e-3)


def test_time_to_split_matches_both_ways():
    step = model.Wordline(0.4 * NS)
    cap = model.BitlineCapacitance(CAP)
    target = 0.2
    expected = 0.4 * NS + target * CAP / CURRENT
    assert model.time_to_split(constant_cell(), cap, step, VDD, target, 5 * NS) == \
        pytest.approx(expected, rel=1e-6)
    assert model.time_to_split_step(constant_cell(), cap, 0.4 * NS, VDD, target) == \
        pytest.approx(expected, rel=1e-6)


def test_time_to_split_beyond_reach_is_none():
    step = model.Wordline(0.0)
    assert model.time_to_split(resistive_cell(), model.BitlineCapacitance(CAP), step, VDD,
                               0.5, 10e-12) is None


# ------------------------------------------------------------------------------
# Inputs that must be refused
# ------------------------------------------------------------------------------
def test_negative_current_is_refused():
    voltage = np.linspace(0, VDD, 19)
    with pytest.raises(ModelError):
        model.CellCurrent(voltage, np.full_like(voltage, -CURRENT))


def test_current_that_changes_sign_is_refused():
    voltage = np.linspace(0, VDD, 19)
    with pytest.raises(ModelError):
        model.CellCurrent(voltage, CURRENT * (voltage - 0.9))


def test_simulator_zero_at_ground_is_accepted():
    voltage = np.linspace(0, VDD, 19)
    current = voltage / 10e3
    current[0] = -5e-12
    assert model.CellCurrent(voltage, current)(VDD) == pytest.approx(VDD / 10e3)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_nan_current_is_refused(bad):
    voltage = np.linspace(0, VDD, 19)
    current = np.full_like(voltage, CURRENT)
    current[3] = bad
    with pytest.raises(ModelError):
        model.CellCurrent(voltage, current)


def test_falling_voltage_axis_is_refused():
    voltage = np.linspace(VDD, 0, 19)
    with pytest.raises(ModelError):
        model.CellCurrent(voltage, np.full_like(voltage, CURRENT))


@pytest.mark.parametrize("value", [0.0, -30e-15, np.nan])
def test_bad_capacitance_is_refused(value):
    with pytest.raises(ModelError):
        model.BitlineCapacitance(value)


def test_falling_edge_offered_as_rising_is_refused():
    # The split of a falling edge, taken with the rising sign, is negative
    split = -np.array([0.05, 0.1, 0.4, 1.75])
    with pytest.raises(ModelError):
        model.SenseDelay(split, latch_delay(-split), VDD)


def test_negative_sense_delay_is_refused():
    split = np.array([0.05, 0.1, 0.4, 1.75])
    with pytest.raises(ModelError):
        model.SenseDelay(split, -latch_delay(split), VDD)


def test_sense_table_short_of_full_swing_is_refused():
    split = np.array([0.05, 0.1, 0.4, 0.8])
    with pytest.raises(ModelError):
        model.SenseDelay(split, latch_delay(split), VDD)


def test_nan_spread_is_refused():
    with pytest.raises(ModelError):
        model.Spread(np.nan, 0.007, 0.05)
    with pytest.raises(ModelError):
        model.Spread.from_draws([0.001, np.nan, 0.002], [1e-4, 1.1e-4, 0.9e-4])


def test_zero_offset_sigma_is_refused():
    with pytest.raises(ModelError):
        model.Spread(0.0, 0.0, 0.05)


def test_sae_before_wordline_is_refused():
    edge = model.Edge("rise", 1, constant_cell(), model.BitlineCapacitance(CAP), latch_table())
    with pytest.raises(ModelError):
        model.predict(edge, model.Wordline(0.8 * NS), 0.7 * NS, VDD, spread())


# ------------------------------------------------------------------------------
# Sense delay
# ------------------------------------------------------------------------------
def test_sense_delay_follows_a_latch_law():
    table = latch_table()
    for split in (0.03, 0.15, 0.6):
        assert table(split) == pytest.approx(latch_delay(split), rel=1e-9)


def test_sense_delay_order_of_points_does_not_matter():
    split = np.array([1.75, 0.05, 0.4, 0.1])
    table = model.SenseDelay(split, latch_delay(split), VDD)
    assert table(0.2) == pytest.approx(latch_delay(0.2))


def test_sense_delay_holds_past_full_swing_and_refuses_below():
    table = latch_table()
    assert table(1.8) == pytest.approx(latch_delay(1.75))
    with pytest.raises(ModelError):
        table(0.01)


# ------------------------------------------------------------------------------
# Access and failure
# ------------------------------------------------------------------------------
def test_access_is_sae_plus_sense_delay():
    cap = model.BitlineCapacitance(CAP)
    edge = model.Edge("fall", -1, constant_cell(), cap, latch_table())
    result = model.predict(edge, model.Wordline(0.6 * NS), 0.8 * NS, VDD, spread())
    split = CURRENT * 0.2 * NS / CAP
    assert result.split == pytest.approx(split, rel=1e-6)
    assert result.access == pytest.approx(0.8 * NS + latch_delay(split), rel=1e-6)
    assert not result.limited


def test_offset_limited_access_waits_for_the_required_split():
    cap = model.BitlineCapacitance(CAP)
    edge = model.Edge("rise", 1, constant_cell(), cap, latch_table())
    wide = spread(mean=0.01, sigma=0.02)
    required = 0.01 + model.REQUIRED_SIGMA * 0.02
    result = model.predict(edge, model.Wordline(0.6 * NS), 0.61 * NS, VDD, wide)
    assert result.limited
    assert result.required == pytest.approx(required)
    reached = 0.6 * NS + required * CAP / CURRENT
    assert result.access == pytest.approx(reached + latch_delay(required), rel=1e-6)


def test_margin_by_hand():
    cap = model.BitlineCapacitance(CAP)
    edge = model.Edge("rise", 1, constant_cell(), cap, latch_table())
    result = model.predict(edge, model.Wordline(0.6 * NS), 0.7 * NS, VDD,
                           spread(mean=0.004, sigma=0.007, current=0.05))
    split = CURRENT * 0.1 * NS / CAP
    margin = (split - 0.004) / np.hypot(0.007, 0.05 * split)
    assert result.margin_sigma == pytest.approx(margin, rel=1e-5)
    assert result.log_failure_read == pytest.approx(stats.norm.logsf(margin), rel=1e-6)


def test_offset_sign_follows_the_edge():
    cap = model.BitlineCapacitance(CAP)
    skewed = spread(mean=0.02, sigma=0.007)
    rise = model.predict(model.Edge("rise", 1, constant_cell(), cap, latch_table()),
                         model.Wordline(0.6 * NS), 0.7 * NS, VDD, skewed)
    fall = model.predict(model.Edge("fall", -1, constant_cell(), cap, latch_table()),
                         model.Wordline(0.6 * NS), 0.7 * NS, VDD, skewed)
    assert rise.margin_sigma < fall.margin_sigma
    assert rise.split == pytest.approx(fall.split)


def test_wrong_edge_sign_is_refused():
    edge = model.Edge("rise", 0, constant_cell(), model.BitlineCapacitance(CAP), latch_table())
    with pytest.raises(ModelError):
        model.predict(edge, model.Wordline(0.6 * NS), 0.7 * NS, VDD, spread())


def test_failure_probability_known_values():
    assert model.log_failure(0.0) == pytest.approx(np.log(0.5))
    deep = model.log_failure(40.0)
    assert np.isfinite(deep) and deep < -800
    assert model.log_failure(40.0, 1e9) == pytest.approx(deep + np.log(1e9), rel=1e-9)
    assert model.log_failure(-3.0, 1e9) == pytest.approx(0.0, abs=1e-9)
    many = model.log_failure(5.0, 1e9)
    p = stats.norm.sf(5.0)
    assert many == pytest.approx(np.log(1 - (1 - p) ** 1e9), rel=1e-6)


def test_worst_in_both_orders():
    first = model.Prediction("rise", 1.2 * NS, 0.5, 0.05, False, 20.0, -200.0, -180.0)
    second = model.Prediction("fall", 1.4 * NS, 0.4, 0.05, False, 15.0, -110.0, -90.0)
    for order in ([first, second], [second, first]):
        assert model.worst(order, lambda p: p.access) is second
        assert model.worst(order, lambda p: -p.margin_sigma) is second
        assert model.worst(order, lambda p: -p.split) is second
    with pytest.raises(ModelError):
        model.worst([], lambda p: p.access)


def test_error_pct():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        model.error_pct(1.0, 0.0)
    with pytest.raises(ModelError):
        model.error_pct(np.nan, 1.0)


def test_spread_from_draws_by_hand():
    offsets = [0.001, -0.002, 0.004, 0.003]
    currents = [100e-6, 110e-6, 90e-6, 100e-6]
    result = model.Spread.from_draws(offsets, currents)
    assert result.offset_mean == pytest.approx(0.0015)
    assert result.offset_sigma == pytest.approx(np.std(offsets, ddof=1))
    assert result.current_sigma == pytest.approx(np.std(currents, ddof=1) / 100e-6)
