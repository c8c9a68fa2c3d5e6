"""Tests of the whole-macro bench figures"""

from pathlib import Path

import pytest

from sram5t import figures, waveform

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def case(name):
    return CASES / f"{name}.dat", CASES / f"{name}.json"


def test_bench_cases_match_their_script(regenerate_cases):
    regenerate_cases("make_bench_cases.py")


def test_macro_reads_back_clean():
    assert figures.macro_errors(*case("bench_macro"), VDD) == 0


def test_macro_with_inverted_sense_fails_every_bit():
    assert figures.macro_errors(*case("bench_macro_inverted"), VDD) == 32


def test_read_takes_the_slower_read_and_the_larger_energy():
    found = figures.read_access(*case("bench_read"), VDD)
    assert found["t_access_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["energy_pj"] == pytest.approx(VDD * 2e-3 * 10e-9 * 1e12, rel=0.01)


def test_read_worst_does_not_depend_on_order():
    found = figures.read_access(*case("bench_read_reversed"), VDD)
    assert found["t_access_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["energy_pj"] == pytest.approx(VDD * 2e-3 * 10e-9 * 1e12, rel=0.01)


def test_standby_current_per_bit_and_vl1():
    found = figures.standby(*case("bench_standby"), VDD)
    assert found["leak_pa_per_bit"] == pytest.approx(1000.0, rel=1e-3)
    assert found["leak_array_pa_per_bit"] == pytest.approx(600.0, rel=1e-3)
    assert found["vl1_v"] == pytest.approx(0.035, abs=1e-6)
    assert found["vl1_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["errors"] == 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        figures.macro_errors(tmp_path / "absent.dat", CASES / "bench_macro.json", VDD)


def test_garbled_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        figures.macro_errors(CASES / "garbled.txt", CASES / "bench_macro.json", VDD)


def test_missing_pattern_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.macro_errors(CASES / "bench_macro.dat", tmp_path / "absent.json", VDD)
