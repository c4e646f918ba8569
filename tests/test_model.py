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


def test_sense_delay_holds_past_full_swing():
    assert latch_table()(1.8) == pytest.approx(latch_delay(1.75))


def test_sense_delay_below_the_table_follows_its_two_smallest_points():
    split = np.array([0.08, 0.1, 0.4, 1.75])
    table = model.SenseDelay(split, latch_delay(split), VDD)
    assert table(0.04) == pytest.approx(latch_delay(0.04), rel=1e-9)
    with pytest.raises(ModelError):
        table(0.019)


def test_sense_delay_below_the_table_never_falls():
    split = np.array([0.08, 0.1, 0.4, 1.75])
    delay = np.array([300e-12, 310e-12, 280e-12, 250e-12])
    table = model.SenseDelay(split, delay, VDD)
    assert table(0.04) == pytest.approx(300e-12)


# ------------------------------------------------------------------------------
# Start level and coupling
# ------------------------------------------------------------------------------
def ramp_line(start, width, swing, stop=2 * NS):
    time = np.linspace(0, stop, 2001)
    return model.Waveform(time, swing * np.clip((time - start) / width, 0, 1))


def test_waveform_slope_of_a_ramp():
    line = ramp_line(0.5 * NS, 100e-12, VDD)
    assert line.slope(0.55 * NS) == pytest.approx(VDD / 100e-12, rel=1e-6)
    assert line.slope(0.3 * NS) == 0.0
    assert line.slope(3 * NS) == 0.0


def test_start_level_moves_both_bitlines_and_not_the_split():
    lifted = VDD + 0.04
    low, high = model.bitline_pair(constant_cell(), model.BitlineCapacitance(CAP),
                                   model.Wordline(0.0), VDD, 100e-12, model.Bitlines(lifted))
    assert high == pytest.approx(lifted)
    assert low == pytest.approx(lifted - CURRENT * 100e-12 / CAP, rel=1e-6)


def test_cell_above_the_supply_draws_its_current_at_the_supply():
    # The sweep ends at VDD, so a resistive cell draws VDD / R until the
    # bitline has fallen to VDD, 16.7 ps from 0.1 V above it
    lifted = VDD + 0.1
    time = 10e-12
    low, _ = model.bitline_pair(resistive_cell(), model.BitlineCapacitance(CAP),
                                model.Wordline(0.0), VDD, time, model.Bitlines(lifted))
    assert low == pytest.approx(lifted - VDD / 10e3 * time / CAP, rel=1e-6)


@pytest.mark.parametrize("side", ["low", "high"])
def test_edge_coupled_into_one_bitline(side):
    coupling = model.Coupling("sae", 1e-15, ramp_line(50e-12, 20e-12, VDD))
    lines = model.Bitlines(VDD, **{side: [coupling]})
    low, high = model.bitline_pair(constant_cell(), model.BitlineCapacitance(CAP),
                                   model.Wordline(0.0), VDD, 100e-12, lines)
    lift = 1e-15 * VDD / CAP
    discharge = CURRENT * 100e-12 / CAP
    assert high == pytest.approx(VDD + (lift if side == "high" else 0), rel=1e-6)
    assert low == pytest.approx(VDD - discharge + (lift if side == "low" else 0), rel=1e-6)


def test_edge_coupled_into_both_bitlines_leaves_the_split():
    coupling = model.Coupling("wl", 2e-15, ramp_line(20e-12, 30e-12, VDD))
    lines = model.Bitlines(VDD, [coupling], [coupling])
    alone = model.split_at(constant_cell(), model.BitlineCapacitance(CAP), model.Wordline(0.0),
                           VDD, 100e-12)
    coupled = model.split_at(constant_cell(), model.BitlineCapacitance(CAP), model.Wordline(0.0),
                             VDD, 100e-12, lines)
    assert coupled == pytest.approx(alone, rel=1e-6)


def test_falling_neighbour_pulls_the_high_bitline():
    neighbour = 2e-15
    lines = model.Bitlines(VDD, neighbour_high=neighbour)
    low, high = model.bitline_pair(constant_cell(), model.BitlineCapacitance(CAP),
                                   model.Wordline(0.0), VDD, 100e-12, lines)
    fall = CURRENT * 100e-12 / CAP
    assert low == pytest.approx(VDD - fall, rel=1e-6)
    assert high == pytest.approx(VDD - fall * neighbour / CAP, rel=1e-6)


def test_neighbours_on_both_sides_share_the_charge():
    # With equal neighbours on both lines the split is I t / (C + Cn)
    neighbour = 3e-15
    lines = model.Bitlines(VDD, neighbour_low=neighbour, neighbour_high=neighbour)
    split = model.split_at(constant_cell(), model.BitlineCapacitance(CAP), model.Wordline(0.0),
                           VDD, 100e-12, lines)
    assert split == pytest.approx(CURRENT * 100e-12 / (CAP + neighbour), rel=1e-6)


@pytest.mark.parametrize("value", [-1e-15, np.nan])
def test_bad_coupling_is_refused(value):
    with pytest.raises(ModelError):
        model.Coupling("sae", value, ramp_line(0, 1e-11, VDD))
    with pytest.raises(ModelError):
        model.Bitlines(VDD, neighbour_high=value)


def test_bad_start_level_is_refused():
    with pytest.raises(ModelError):
        model.Bitlines(np.nan)
    with pytest.raises(ModelError):
        model.Bitlines(-0.1)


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
    assert not result.fails


def test_required_split_is_the_offset_at_the_failure_target():
    skewed = spread(mean=0.01, sigma=0.02)
    multiple = stats.norm.isf(model.BIT_FAILURE)
    assert model.required_split(1, skewed) == pytest.approx(0.01 + multiple * 0.02)
    assert model.required_split(-1, skewed) == pytest.approx(-0.01 + multiple * 0.02)


def test_too_small_a_split_is_a_failing_read_at_its_own_sae():
    # 10 ps of 100 uA into 30 fF is 33 mV, above the mean offset of 10 mV and
    # below the 130 mV that six sigma of 20 mV need
    cap = model.BitlineCapacitance(CAP)
    edge = model.Edge("rise", 1, constant_cell(), cap, latch_table())
    wide = spread(mean=0.01, sigma=0.02)
    result = model.predict(edge, model.Wordline(0.6 * NS), 0.61 * NS, VDD, wide)
    split = CURRENT * 10e-12 / CAP
    assert result.fails
    assert result.split == pytest.approx(split, rel=1e-6)
    assert result.required == pytest.approx(model.required_split(1, wide))
    assert result.access == pytest.approx(0.61 * NS + latch_delay(split), rel=1e-6)


def test_a_split_below_the_mean_offset_has_no_access():
    cap = model.BitlineCapacitance(CAP)
    skewed = spread(mean=0.05, sigma=0.002)
    rise = model.predict(model.Edge("rise", 1, constant_cell(), cap, latch_table()),
                         model.Wordline(0.6 * NS), 0.61 * NS, VDD, skewed)
    fall = model.predict(model.Edge("fall", -1, constant_cell(), cap, latch_table()),
                         model.Wordline(0.6 * NS), 0.61 * NS, VDD, skewed)
    assert rise.fails and rise.access is None
    assert not fall.fails and fall.access is not None


def test_margin_by_hand():
    cap = model.BitlineCapacitance(CAP)
    edge = model.Edge("rise", 1, constant_cell(), cap, latch_table())
    spreads = spread(mean=0.004, sigma=0.007, current=0.05)
    result = model.predict(edge, model.Wordline(0.6 * NS), 0.7 * NS, VDD, spreads)
    split = CURRENT * 0.1 * NS / CAP
    assert result.split_sigma(spreads) == pytest.approx(0.05 * split, rel=1e-5)
    assert result.margin(spreads) == pytest.approx((split - 0.004) / np.hypot(0.007, 0.05 * split),
                                                   rel=1e-5)


def test_offset_sign_follows_the_edge():
    cap = model.BitlineCapacitance(CAP)
    skewed = spread(mean=0.02, sigma=0.007)
    rise = model.predict(model.Edge("rise", 1, constant_cell(), cap, latch_table()),
                         model.Wordline(0.6 * NS), 0.7 * NS, VDD, skewed)
    fall = model.predict(model.Edge("fall", -1, constant_cell(), cap, latch_table()),
                         model.Wordline(0.6 * NS), 0.7 * NS, VDD, skewed)
    assert rise.margin(skewed) < fall.margin(skewed)
    assert rise.required > fall.required
    assert rise.split == pytest.approx(fall.split)


def test_worst_in_both_orders():
    first = model.Prediction("rise", 1, 1.2 * NS, 0.5, 0.5, 0.05, False)
    second = model.Prediction("fall", -1, 1.4 * NS, 0.4, 0.4, 0.05, False)
    for order in ([first, second], [second, first]):
        assert model.worst(order, lambda p: p.access) is second
        assert model.worst(order, lambda p: -p.split) is second
    with pytest.raises(ModelError):
        model.worst([], lambda p: p.access)


def test_worst_refuses_a_failing_read_without_access():
    failing = model.Prediction("rise", 1, None, 0.01, 0.01, 0.05, True)
    passing = model.Prediction("fall", -1, 1.4 * NS, 0.4, 0.4, 0.05, False)
    with pytest.raises(ModelError):
        model.worst([passing, failing], lambda p: p.access)


# ------------------------------------------------------------------------------
# Yield and noise
# ------------------------------------------------------------------------------
def test_sigma_upper_bound_of_16_draws():
    # Chi-squared at 5% with 15 degrees of freedom is 7.261
    assert model.sigma_upper(1.0, 16) == pytest.approx(np.sqrt(15 / 7.261), rel=1e-3)
    assert model.sigma_upper(1.0, 100) < model.sigma_upper(1.0, 16)
    with pytest.raises(ModelError):
        model.sigma_upper(1.0, 1)


def test_spread_upper_needs_its_draw_count():
    found = model.Spread.from_draws([0.001, -0.002, 0.004, 0.003], [1e-4, 1.1e-4, 0.9e-4, 1e-4])
    upper = found.upper()
    assert upper.offset_sigma > found.offset_sigma
    assert upper.current_sigma > found.current_sigma
    assert upper.offset_mean == found.offset_mean
    with pytest.raises(ModelError):
        spread().upper()


def pair(split, sensitivity=0.0):
    return [model.Prediction("rise", 1, 1 * NS, split, sensitivity, 0.05, False),
            model.Prediction("fall", -1, 1 * NS, split, sensitivity, 0.05, False)]


def test_offset_alone_fails_a_whole_column_at_once():
    # With no current spread every cell of a column passes or fails with its
    # amplifier, so the macro fails exactly as often as a word
    offsets = model.Spread(0.002, 0.01, 0.0)
    split = 0.025
    expected = stats.norm.cdf((split - 0.002) / 0.01) - stats.norm.cdf((-split - 0.002) / 0.01)
    found = model.read_yield(pair(split), offsets)
    # The offset grid resolves a step to about 1e-4
    assert found.bit == pytest.approx(expected, rel=1e-4)
    assert found.word == pytest.approx(found.bit ** 16, rel=1e-9)
    assert found.macro == pytest.approx(expected ** 16, rel=2e-3)


def test_current_spread_alone_fails_cells_one_by_one():
    # With a negligible offset spread the cells fail on their own, so the
    # macro fails as 256 independent bits
    currents = model.Spread(0.0, 1e-9, 0.1)
    split = 0.2
    cell = stats.norm.cdf(split / (0.1 * split * 0.4))
    found = model.read_yield(pair(split, 0.4 * split), currents)
    assert found.bit == pytest.approx(cell ** 2, rel=1e-6)
    assert found.macro == pytest.approx(cell ** 512, rel=1e-5)


def test_yield_needs_both_edges():
    with pytest.raises(ModelError):
        model.read_yield(pair(0.2)[:1], spread())


def test_wider_spread_lowers_the_yield():
    narrow = model.Spread(0.002, 0.01, 0.05, 16)
    assert model.read_yield(pair(0.04, 0.04), narrow.upper()).macro < \
        model.read_yield(pair(0.04, 0.04), narrow).macro


def test_noise_failure_known_values():
    per_read, many = model.noise_failure(0.0, 1e-3)
    assert per_read == pytest.approx(np.log10(0.5))
    assert many == pytest.approx(0.0, abs=1e-9)
    per_read, many = model.noise_failure(3e-3, 1e-3, reads=1e3)
    assert per_read == pytest.approx(np.log10(stats.norm.sf(3.0)))
    assert many == pytest.approx(np.log10(1 - (1 - stats.norm.sf(3.0)) ** 1e3), rel=1e-6)
    per_read, many = model.noise_failure(0.1, 1e-3)
    assert many == pytest.approx(per_read + 9, rel=1e-9)
    per_read, many = model.noise_failure(-0.1, 1e-3)
    assert per_read == pytest.approx(0.0, abs=1e-12) and many == 0.0
    with pytest.raises(ModelError):
        model.noise_failure(0.1, 0.0)


def test_wrong_edge_sign_is_refused():
    edge = model.Edge("rise", 0, constant_cell(), model.BitlineCapacitance(CAP), latch_table())
    with pytest.raises(ModelError):
        model.predict(edge, model.Wordline(0.6 * NS), 0.7 * NS, VDD, spread())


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
