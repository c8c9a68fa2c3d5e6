"""Tests of the model's equations and searches"""

import math

import numpy as np
import pytest
from scipy.stats import norm

from model import blocks
from model.devices import Device
from model.equations import Model, Parameters, fit_resolution, one_sigma, resolution, tail_check


def parameters(**changes):
    """Block figures near the typical corner, in SI units and nanoseconds."""
    values = dict(
        t_control=0.55, t_sense=1.42, t_wl=0.47, c_bl=28.6e-15, c_couple=0.5e-15,
        i_read=68.8e-6, sigma_i_read=2.1e-6, i_off=1e-12, offset=0.0, sigma_offset=7e-3,
        read_0={"vdd": 1.2, "current": [17.2e-6, 34.4e-6, 68.8e-6, 137.6e-6], "input": [0.19, 0.33, 0.39, 0.41],
                "resolve": [0.50, 0.49, 0.49, 0.49], "output": 0.12},
        read_1={"vdd": 1.2, "applied": [0.03, 0.06, 0.09, 0.12, 0.15], "input": [0.029, 0.057, 0.085, 0.114, 0.143],
                "resolve": [0.43, 0.40, 0.39, 0.38, 0.37], "output": 0.17},
        write_margin=0.28, sigma_write=0.028, disturb_margin=0.33, sigma_disturb=0.015)
    values.update(changes)
    return Parameters(**values)


def test_resolution_fit_recovers_a_logarithmic_latch():
    inputs = [0.02, 0.05, 0.1, 0.2]
    times = [0.3 + 0.05 * math.log(1 / v) for v in inputs]
    offset, tau = fit_resolution(inputs, times)
    assert offset == pytest.approx(0.3)
    assert tau == pytest.approx(0.05)
    assert resolution((offset, tau), 0.04) == pytest.approx(0.3 + 0.05 * math.log(25))


def test_a_matched_pair_counts_twice():
    assert one_sigma([3e-3, 4e-3]) == pytest.approx(5e-3)
    assert one_sigma([3e-3], pairs=2) == pytest.approx(3e-3 * math.sqrt(2))


def test_access_is_control_sense_resolution_and_output():
    model = Model(parameters())
    read_1 = resolution(model.fit_1, model.margin_1) + 0.17
    read_0 = resolution(model.fit_0, model.margin_0) + 0.12
    assert model.access() == pytest.approx(0.55 + 1.42 + max(read_0, read_1))


def test_a_weak_cell_is_a_read_error_not_a_late_output():
    strong, weak = Model(parameters()), Model(parameters(i_read=20e-6, sigma_i_read=0.6e-6))
    assert weak.margin_0 < strong.margin_0
    assert weak.failures()["read_0"] > strong.failures()["read_0"]
    assert weak.access() == pytest.approx(strong.access(), abs=0.05)


def test_write_failure_comes_from_the_margin_in_volts():
    model = Model(parameters(write_margin=0.05, sigma_write=0.025))
    assert model.failures()["write_1"] == pytest.approx(norm.sf(2.0))


def test_offset_moves_the_two_margins_apart():
    centred, shifted = Model(parameters()), Model(parameters(offset=0.01))
    assert shifted.margin_0 == pytest.approx(centred.margin_0 + 0.01)
    assert shifted.margin_1 == pytest.approx(centred.margin_1 - 0.01)


def test_bit_failure_is_the_union_bound():
    model = Model(parameters())
    assert model.bit_failure() == pytest.approx(sum(model.failures().values()))


def test_tail_check_extrapolates_the_one_sigma_slope():
    rows = tail_check(0.30, 0.28, {2: 0.26, 4: 0.21})
    assert rows == [(2, pytest.approx(0.26), 0.26), (4, pytest.approx(0.22), 0.21)]


def test_bisection_finds_each_threshold():
    thresholds = [0.013, -0.042]
    found = blocks.bisect(lambda values: [v >= t for v, t in zip(values, thresholds)], 2, -0.2, 0.2, 13)
    assert found == pytest.approx(thresholds, abs=1e-4)


def test_secant_search_settles_on_a_steep_write_curve():
    limits = [1.00, 1.05]

    def margins(levels):
        found = []
        for level, limit in zip(levels, limits):
            time = 0.6 / (level - limit) ** 0.7 if level > limit else None
            found.append(None if time is None else 1 / time - 1 / 3)
        return found

    known = margins([1.34, 1.34])
    roots = blocks.secant_search(margins, [0.8, 0.8], [1.34, 1.34], known, 5e-3, 2e-3, 10)
    expected = [limit + 0.2 ** (1 / 0.7) for limit in limits]
    assert roots == pytest.approx(expected, abs=2e-3)


def test_secant_search_settles_at_a_cliff_within_the_write_steps():
    # Case 5 of the write-1 search at ff, 1.26 V in a model sweep: the write-1 times found at the
    # levels it tried, joined by straight lines in 1/t, with no write below 0.951 V. The secant
    # keeps landing below the cliff, and 10 steps left a 3.3 mV bracket.
    levels = [0.951, 0.9526, 0.9562, 0.9727, 1.0055, 1.381]
    times = [3.3, 2.5068, 2.125, 1.598, 1.2868, 0.70854]
    values = [1 / time - 1 / 3 for time in times]

    def margins(points):
        return [None if point < levels[0] else float(np.interp(point, levels, values)) for point in points]

    with pytest.raises(blocks.SimulationError):
        blocks.secant_search(margins, [0.63], [1.381], margins([1.381]), 5e-3, 2e-3, 10)
    root = blocks.secant_search(margins, [0.63], [1.381], margins([1.381]), 5e-3, 2e-3, blocks.WRITE_STEPS)
    assert levels[0] < root[0] < levels[1]


def test_secant_search_fails_when_a_case_does_not_settle():
    with pytest.raises(blocks.SimulationError):
        blocks.secant_search(lambda levels: [None for _ in levels], [0.8], [1.3], [0.5], 5e-3, 2e-3, 3)


def test_a_shift_alters_its_device_in_each_copy():
    device = Device("xrow@.xc15.xm13", "nmos", 0.4, 0.2)
    shift = blocks.Shift("xm13_delvto", device, "delvto", 2.0)
    table = {("nmos", "delvto"): 3.9e-3, ("nmos", "factuo"): 0.005}
    placed = shift.placed(3)
    assert placed.device.path == "xrow3.xc15.xm13"
    assert placed.value(table) == pytest.approx(2 * 3.9e-3 / math.sqrt(0.4 * 0.2))
    assert placed.alter(table).startswith("alter @n.xrow3.xc15.xm13.nsg13_lv_nmos[delvto]")


def test_the_replayed_word_line_scales_its_kick_or_its_rise():
    # a rise to vdd, then a kick that settles 0.13 V higher
    vdd = 1.14
    trace = [(-0.4, 0.0), (0.0, 0.57), (0.3, vdd), (0.6, vdd), (1.0, 1.25), (1.5, 1.27)]
    found = {"word_line": trace, "t_boost_ns": 0.5, "t_settled_ns": 1.5, "v_boost": 1.27}
    line = blocks.word_line(found, vdd, 1.20)
    assert line[0] == (pytest.approx(-0.4), pytest.approx(0.0))
    assert line[-1] == (pytest.approx(1.5), pytest.approx(1.20))
    middle = dict((round(time, 3), level) for time, level in line)
    assert middle[0.0] == pytest.approx(0.57)
    assert middle[1.0] == pytest.approx(vdd + (1.25 - vdd) * (1.20 - vdd) / (1.27 - vdd))
    low = blocks.word_line(found, vdd, 0.9)
    assert max(level for _, level in low) == pytest.approx(0.9)
    assert dict((round(time, 3), level) for time, level in low)[0.0] == pytest.approx(0.57 * 0.9 / vdd)
    unscaled = [level for _, level in blocks.word_line(found, vdd, 1.27)]
    assert unscaled == pytest.approx([level for _, level in blocks.resample(trace, -0.4, 1.5)])
