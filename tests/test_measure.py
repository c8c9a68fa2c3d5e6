"""Tests of the waveform reader and the measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from sram5t import measure
from sram5t.measure import MeasureError
from sram5t.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NAMES = ["v(clk)"] + [f"v(dout{bit})" for bit in range(16)]
STROBES = [(9e-9, 0xA5A5), (19e-9, 0x5A5A), (29e-9, 0x5A5B), (39e-9, 0x5A5B)]


def close(expected):
    # Drop the default absolute tolerance of 1e-12, which would pass any energy in joules.
    return pytest.approx(expected, rel=1e-9, abs=0)


@pytest.fixture(scope="module")
def read_sequence():
    wave = read_wrdata(CASES / "read_named.txt")
    return wave["time"], wave["v(clk)"], [wave[f"v(dout{bit})"] for bit in range(16)]


# cases on disk

def test_cases_match_their_script(regenerate_cases):
    regenerate_cases("make_cases.py")


# reader

def test_named_layout_reads_every_vector():
    wave = read_wrdata(CASES / "read_named.txt")
    assert list(wave) == ["time"] + NAMES
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["time"][-1] == close(40e-9)
    assert measure.value_at(wave["time"], wave["v(clk)"], 12e-9) == close(VDD)


def test_three_layouts_agree():
    named = read_wrdata(CASES / "read_named.txt")
    plain = read_wrdata(CASES / "read_plain.txt", names=NAMES)
    single = read_wrdata(CASES / "read_single.txt")
    for name in ["time"] + NAMES:
        assert np.array_equal(named[name], plain[name])
        assert np.array_equal(named[name], single[name])


def test_header_names_pick_a_subset():
    wave = read_wrdata(CASES / "read_named.txt", names=["v(dout3)"])
    assert list(wave) == ["time", "v(dout3)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_absent_name_fails():
    with pytest.raises(WaveformError, match="v\\(dout16\\)"):
        read_wrdata(CASES / "read_named.txt", names=["v(clk)", "v(dout16)"])


def test_plain_file_needs_names():
    with pytest.raises(WaveformError, match="names"):
        read_wrdata(CASES / "read_plain.txt")


def test_plain_file_with_wrong_name_count_fails():
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(CASES / "read_plain.txt", names=NAMES[:5])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "no data"),
    ("header_only.txt", "no data"),
    ("garbled.txt", "cannot parse"),
    ("not_a_number.txt", "not finite"),
    ("ragged.txt", "columns"),
    ("backwards.txt", "does not increase"),
])
def test_faulty_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, names=["v(bl)"])


# crossings and values

TIME = np.array([0.0, 1e-9, 3e-9, 4e-9, 5e-9, 7e-9, 8e-9])
TRIANGLE = np.array([0.0, 1.2, 1.2, 0.0, 1.2, 1.2, 0.0])


def test_crossing_rise_and_fall_differ():
    assert measure.crossing(TIME, TRIANGLE, 0.3, "rise") == close(0.25e-9)
    assert measure.crossing(TIME, TRIANGLE, 0.3, "fall") == close(3.75e-9)
    assert measure.crossing(TIME, TRIANGLE, 0.3, "either", occurrence=2) == close(3.75e-9)


def test_crossing_counts_occurrences_after_a_time():
    assert measure.crossing(TIME, TRIANGLE, 0.9, "rise", occurrence=2) == close(4.75e-9)
    assert measure.crossing(TIME, TRIANGLE, 0.9, "rise", after=1e-9) == close(4.75e-9)
    assert measure.crossing(TIME, TRIANGLE, 0.9, "fall", after=4e-9) == close(7.25e-9)


def test_crossing_without_event_fails():
    with pytest.raises(MeasureError):
        measure.crossing(TIME, TRIANGLE, 1.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(TIME, TRIANGLE, 0.6, "rise", occurrence=3)
    with pytest.raises(MeasureError):
        measure.crossing(TIME, TRIANGLE, 0.6, "up")


def test_value_at_interpolates_and_stays_inside():
    assert measure.value_at(TIME, TRIANGLE, 3.5e-9) == close(0.6)
    with pytest.raises(MeasureError):
        measure.value_at(TIME, TRIANGLE, 9e-9)


def test_peak_and_trough_keep_to_their_window():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    node = np.array([0.0, 0.4, 0.1, 0.9, 0.2])
    assert measure.peak(time, node, 0.0, 2e-9) == close(0.4)
    assert measure.peak(time, node, 0.0, 2.5e-9) == close(0.5)
    assert measure.peak(time, node, 0.0, 4e-9) == close(0.9)
    assert measure.trough(time, node, 0.5e-9, 3.5e-9) == close(0.1)
    assert measure.trough(time, node, 0.5e-9, 1.5e-9) == close(0.2)
    with pytest.raises(MeasureError):
        measure.peak(time, node, 3e-9, 1e-9)


# logic and reads

@pytest.mark.parametrize("value, level", [
    (0.0, 0), (0.36, 0), (0.37, None), (0.6, None), (0.83, None), (0.84, 1), (1.2, 1),
])
def test_logic_level_bands(value, level):
    assert measure.logic_level(value, VDD) == level


def test_reads_pass(read_sequence):
    time, _, dout = read_sequence
    assert measure.read_errors(time, dout, VDD, STROBES) == 0


def test_inverted_dout_reads_all_wrong(read_sequence):
    time, _, dout = read_sequence
    inverted = [VDD - wave for wave in dout]
    assert measure.read_errors(time, inverted, VDD, STROBES) == 64


def test_wrong_word_counts_its_bits(read_sequence):
    time, _, dout = read_sequence
    assert measure.read_errors(time, dout, VDD, [(39e-9, 0x5A53)]) == 1
    assert measure.read_errors(time, dout, VDD, [(19e-9, 0x5A5B), (39e-9, 0xA5A4)]) == 1 + 16


def test_undecided_bit_is_an_error(read_sequence):
    time, _, dout = read_sequence
    stuck = list(dout)
    stuck[7] = np.full_like(time, 0.5 * VDD)
    assert measure.read_errors(time, stuck, VDD, STROBES) == 4


def test_access_time_takes_the_latest_toggling_bit(read_sequence):
    time, clk, dout = read_sequence
    assert measure.access_time(time, clk, dout, VDD, 0xA5A5, 0x5A5A) == close(1.75e-9)
    assert measure.access_time(time, clk, dout, VDD, 0x0000, 0x0002) == close(1.05e-9)
    assert measure.access_time(time, clk, dout, VDD, 0x5A5A, 0x5A5B, after=15e-9) == close(1.2e-9)


def test_access_time_fails_on_a_missing_toggle(read_sequence):
    time, clk, dout = read_sequence
    with pytest.raises(MeasureError, match="dout3"):
        measure.access_time(time, clk, dout, VDD, 0x5A5B, 0x5A53, after=25e-9)


def test_access_time_fails_on_a_swapped_direction(read_sequence):
    time, clk, dout = read_sequence
    with pytest.raises(MeasureError):
        measure.access_time(time, clk, dout, VDD, 0x5A5A, 0xA5A5)


def test_access_time_needs_a_toggle(read_sequence):
    time, clk, dout = read_sequence
    with pytest.raises(MeasureError):
        measure.access_time(time, clk, dout, VDD, 0x5A5B, 0x5A5B, after=25e-9)


# energy and statistics

def test_energy_of_supply_pulses():
    wave = read_wrdata(CASES / "supply.txt")
    time, current = wave["time"], wave["i(vsup)"]
    assert measure.energy(time, current, VDD, 0.0, 4e-9) == close(2.4e-13)
    assert measure.energy(time, current, VDD, 4.5e-9, 6.5e-9) == close(6.0e-14)
    assert measure.energy(time, -current, VDD, 0.0, 8e-9) == close(-3.0e-13)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, 2.0], "largest")
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan], "min")


def test_mean_sigma_uses_the_sample_deviation():
    mean, sigma = measure.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == close(2.5)
    assert sigma == close(math.sqrt(5.0 / 3.0))
    with pytest.raises(MeasureError):
        measure.mean_sigma([1.0])


# sense margins and rails

def sense_case():
    """sae rises through 0.6 V at 1.5 ns; bit 0 falls at 0.4 V/ns from 1.2 V at 0.5 ns, bit 1 stays at 1.15 V."""
    time = np.array([0.0, 1.45e-9, 1.55e-9, 3e-9])
    sae = np.array([0.0, 0.0, VDD, VDD])
    vref = np.full_like(time, 1.1)
    falling = np.interp(time, [0.0, 0.5e-9, 3e-9], [VDD, VDD, VDD - 1.0])
    steady = np.full_like(time, 1.15)
    return time, sae, vref, [falling, steady]


def test_sense_margins_at_sae():
    time, sae, vref, bitlines = sense_case()
    margin0, margin1 = measure.sense_margins(time, sae, vref, bitlines, VDD, 0b10, 0.0, 3e-9)
    assert margin0 == pytest.approx(1.1 - 0.8, abs=1e-9)
    assert margin1 == pytest.approx(0.05, abs=1e-9)


def test_sense_margins_follow_the_word():
    time, sae, vref, bitlines = sense_case()
    margin0, margin1 = measure.sense_margins(time, sae, vref, bitlines, VDD, 0b01, 0.0, 3e-9)
    assert margin0 == pytest.approx(-0.05, abs=1e-9)
    assert margin1 == pytest.approx(0.8 - 1.1, abs=1e-9)
    assert measure.sense_margins(time, sae, vref, bitlines, VDD, 0b11, 0.0, 3e-9)[0] is None


def test_sense_margins_take_each_bitline_against_its_own_reference():
    time, sae, vref, bitlines = sense_case()
    low, high = np.full_like(time, 1.0), np.full_like(time, 1.12)
    assert measure.sense_margins(time, sae, [low, high], bitlines, VDD, 0b10, 0.0, 3e-9) == pytest.approx((0.2, 0.03), abs=1e-9)
    assert measure.sense_margins(time, sae, [high, low], bitlines, VDD, 0b10, 0.0, 3e-9) == pytest.approx((0.32, 0.15), abs=1e-9)
    with pytest.raises(MeasureError):
        measure.sense_margins(time, sae, [low], bitlines, VDD, 0b10, 0.0, 3e-9)


def test_sense_margins_need_sae_in_the_cycle():
    time, sae, vref, bitlines = sense_case()
    with pytest.raises(MeasureError):
        measure.sense_margins(time, sae, vref, bitlines, VDD, 0b10, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        measure.sense_margins(time, VDD - sae, vref, bitlines, VDD, 0b10, 0.0, 3e-9)


def test_rail_after_release():
    time = np.array([0.0, 0.95e-9, 1.05e-9, 1.2e-9, 2.0e-9, 4e-9])
    switch = np.array([VDD, VDD, 0.0, 0.0, 0.0, 0.0])
    rail = np.array([0.0, 0.0, -0.05, -0.18, -0.1, 0.0])
    low, rest = measure.rail_after_release(time, rail, switch, VDD, 0.0, 4e-9, 1e-9)
    assert low == pytest.approx(-0.18, abs=1e-12)
    assert rest == pytest.approx(-0.1, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.rail_after_release(time, rail, VDD - switch, VDD, 0.0, 4e-9, 1e-9)


def test_mean_level_and_relative_change():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 3.0, 3.0])
    assert measure.mean_level(time, value, 0.0, 2.0) == pytest.approx(2.5, abs=1e-12)
    assert measure.mean_level(time, value, 0.5, 1.5) == pytest.approx(2.75, abs=1e-12)
    assert measure.relative_change(1.0, 0.8) == pytest.approx(0.25, abs=1e-12)
    assert measure.relative_change(0.8, 1.0) == pytest.approx(0.2, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.relative_change(1.0, 0.0)
