"""Tests of the whole-macro bench figures"""

import json
from pathlib import Path

import pytest

from sram5t import figures, measure, waveform

CASES = Path(__file__).parent / "cases"
VDD = 1.2
READ_NAMES = (["clk"] + [f"dout{bit}" for bit in range(16)] + ["i_vdd", "i_vdda", "sae", "vref"]
              + [f"bl{bit}" for bit in range(16)] + [f"sampled_bl{bit}" for bit in range(16)]
              + [f"sampled_ref{bit}" for bit in range(16)] + ["vl1_0", "vl1_15", "byp0", "byp15"])


def case(name):
    return CASES / f"{name}.dat", CASES / f"{name}.json"


def test_bench_cases_match_their_script(regenerate_cases):
    regenerate_cases("make_bench_cases.py")


def test_macro_reads_back_clean():
    assert figures.macro_errors(*case("bench_macro"), VDD) == 0


def test_macro_with_inverted_sense_fails_every_bit():
    assert figures.macro_errors(*case("bench_macro_inverted"), VDD) == 32


@pytest.mark.parametrize("name", ["bench_read", "bench_read_reversed"])
def test_read_takes_the_slower_read_and_the_larger_energy(name):
    found = figures.read_bench(*case(name), VDD)
    assert found["t_access_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["energy_pj"] == pytest.approx(VDD * 2e-3 * 10e-9 * 1e12, rel=0.01)


@pytest.mark.parametrize("name", ["bench_read", "bench_read_reversed"])
def test_read_margins_take_the_worst_bitline_at_sae(name):
    found = figures.read_bench(*case(name), VDD)
    assert found["read0_bitline_margin_v"] == pytest.approx(0.40, abs=1e-3)
    assert found["read1_bitline_margin_v"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("name", ["bench_read", "bench_read_reversed"])
def test_sampled_margins_take_each_column_against_its_own_reference(name):
    found = figures.read_bench(*case(name), VDD)
    assert found["read0_margin_v"] == pytest.approx(0.01, abs=1e-3)
    assert found["read1_margin_v"] == pytest.approx(0.04, abs=1e-3)


@pytest.mark.parametrize("name", ["bench_read", "bench_read_reversed"])
def test_vl1_low_and_rest_after_each_kind_of_access(name):
    found = figures.read_bench(*case(name), VDD)
    assert found["vl1_low_read_v"] == pytest.approx(-0.04, abs=1e-4)
    assert found["vl1_rest_read_v"] == pytest.approx(-0.03, abs=1e-4)
    assert found["vl1_low_write_v"] == pytest.approx(-0.15, abs=1e-4)
    assert found["vl1_rest_write_v"] == pytest.approx(-0.08, abs=1e-4)


@pytest.mark.parametrize("name", ["bench_read", "bench_read_reversed"])
def test_vl1_at_the_next_access_of_the_same_row(name):
    found = figures.read_bench(*case(name), VDD)
    assert found["vl1_start_read_v"] == pytest.approx(-0.006, abs=1e-5)
    assert found["vl1_start_write_v"] == pytest.approx(-0.07, abs=1e-5)


@pytest.mark.parametrize("name", ["bench_read", "bench_read_reversed"])
def test_read_counts_its_errors(name):
    assert figures.read_bench(*case(name), VDD)["errors"] == 0


def test_read_strobed_before_its_output_counts_errors(tmp_path):
    schedule = json.loads((CASES / "bench_read.json").read_text())
    for read in schedule["reads"]:
        read["strobe_ns"] = read["edge_ns"] + 1.5
    (tmp_path / "read.json").write_text(json.dumps(schedule))
    assert figures.read_bench(CASES / "bench_read.dat", tmp_path / "read.json", VDD)["errors"] == 48


def test_read_without_its_bitlines_fails():
    with pytest.raises(waveform.WaveformError):
        figures.read_bench(CASES / "bench_macro.dat", CASES / "bench_read.json", VDD)


def test_read_pattern_without_accesses_fails(tmp_path):
    schedule = json.loads((CASES / "bench_read.json").read_text())
    del schedule["accesses"]
    (tmp_path / "read.json").write_text(json.dumps(schedule))
    with pytest.raises(KeyError):
        figures.read_bench(CASES / "bench_read.dat", tmp_path / "read.json", VDD)


def test_read_without_sae_fails():
    trace = waveform.read_wrdata(CASES / "bench_read.dat", READ_NAMES)
    trace["sae"] = trace["sae"] * 0
    schedule = json.loads((CASES / "bench_read.json").read_text())
    with pytest.raises(measure.MeasureError):
        figures.read_margins(trace, schedule, VDD)


@pytest.mark.parametrize("name", ["bench_standby", "bench_standby_reversed"])
def test_standby_current_per_bit_and_vl1(name):
    found = figures.standby(*case(name), VDD)
    assert found["leak_pa_per_bit"] == pytest.approx(1200.0, rel=1e-3)
    assert found["leak_array_pa_per_bit"] == pytest.approx(800.0, rel=1e-3)
    assert found["vl1_v"] == pytest.approx(0.035, abs=1e-6)
    assert found["vl1_drift_mv"] == pytest.approx(0.5, abs=1e-3)
    assert found["settle_pct"] == pytest.approx(1.005, abs=1e-3)
    assert found["errors"] == 0


def test_standby_pattern_without_a_standby_fails(tmp_path):
    schedule = json.loads((CASES / "bench_standby.json").read_text())
    schedule["standby_edges_ns"] = []
    (tmp_path / "standby.json").write_text(json.dumps(schedule))
    with pytest.raises(ValueError):
        figures.standby(CASES / "bench_standby.dat", tmp_path / "standby.json", VDD)


def test_standby_window_past_the_waveform_fails(tmp_path):
    schedule = json.loads((CASES / "bench_standby.json").read_text())
    schedule["standby_window_ns"] = [350.0, 5000.0]
    (tmp_path / "standby.json").write_text(json.dumps(schedule))
    with pytest.raises(measure.MeasureError):
        figures.standby(CASES / "bench_standby.dat", tmp_path / "standby.json", VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        figures.macro_errors(tmp_path / "absent.dat", CASES / "bench_macro.json", VDD)


def test_garbled_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        figures.macro_errors(CASES / "garbled.txt", CASES / "bench_macro.json", VDD)


def test_missing_pattern_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.macro_errors(CASES / "bench_macro.dat", tmp_path / "absent.json", VDD)
