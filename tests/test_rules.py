"""Tests of the latch-up and wide-metal measurements on small layouts."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def write_gds(path, shapes):
    """Write one top cell holding boxes given in um as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, high in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, high))
    layout.write(str(path))
    return path


def tie(left, bottom, size=0.78):
    return [(ACTIV, left, bottom, left + size, bottom + size), (PSD, left - 0.03, bottom - 0.03, left + size + 0.03, bottom + size + 0.03)]


def measure_lu_b(path):
    layout, top = rules.read_layout(path)
    return rules.lu_b_max_um(layout, top)


def count_wide(path):
    layout, top = rules.read_layout(path)
    return rules.wide_space_violations(layout, top)


def base():
    # Metal1 is a required layer, so every case holds one small line.
    return [(METAL1, 100, 100, 100.2, 100.2), (NWELL, 200, 200, 201, 201)]


# LU.b
def test_single_area_known_distance(tmp_path):
    shapes = base() + [(ACTIV, 0, 0, 1, 0.78)] + tie(31, 0)
    assert measure_lu_b(write_gds(tmp_path / "one.gds", shapes)) == pytest.approx(31.0, abs=0.01)


def test_strip_between_two_ties_peaks_in_the_middle(tmp_path):
    shapes = base() + [(ACTIV, 1, 0, 39, 0.5)] + tie(-0.78, 0) + tie(40, 0)
    # The ties end at x = 0 and start at x = 40, so the middle of the strip is 20 um from both.
    assert measure_lu_b(write_gds(tmp_path / "strip.gds", shapes)) == pytest.approx(20.0, abs=0.03)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_area_wins_in_either_order(tmp_path, order):
    near = [(ACTIV, 5, 0, 6, 1)]
    far = [(ACTIV, 0, 20, 1, 21)]
    areas = near + far if order == "near_first" else far + near
    shapes = base() + areas + tie(7, 0, size=1.0)
    # The far area's corner at (0, 21) is 7 um across and 20 um up from the tie's corner at (7, 1).
    expected = (7 ** 2 + 20 ** 2) ** 0.5
    assert measure_lu_b(write_gds(tmp_path / f"{order}.gds", shapes)) == pytest.approx(expected, abs=0.01)


def test_areas_in_a_well_are_left_out(tmp_path):
    shapes = base() + [(ACTIV, 0, 0, 1, 1)] + tie(3, 0, size=1.0)
    shapes += [(NWELL, 50, 0, 60, 10), (ACTIV, 52, 2, 53, 3)]
    assert measure_lu_b(write_gds(tmp_path / "well.gds", shapes)) == pytest.approx(3.0, abs=0.01)


def test_no_tie_fails(tmp_path):
    path = write_gds(tmp_path / "untied.gds", base() + [(ACTIV, 0, 0, 1, 1), (PSD, 10, 10, 11, 11)])
    with pytest.raises(rules.RulesError, match="no substrate tie"):
        measure_lu_b(path)


# wide-metal spacing
def test_space_beside_wide_metal1(tmp_path):
    shapes = base() + [(METAL1, 0, 0, 3, 0.5), (METAL1, 0, 0.7, 2, 0.86)]
    assert count_wide(write_gds(tmp_path / "m1_tight.gds", shapes)) == 1


def test_metal1_at_its_wide_space_is_clean(tmp_path):
    shapes = base() + [(METAL1, 0, 0, 3, 0.5), (METAL1, 0, 0.72, 2, 0.88)]
    assert count_wide(write_gds(tmp_path / "m1_clean.gds", shapes)) == 0


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    narrow = [(METAL1, 0, 0, 3, 0.3), (METAL1, 0, 0.5, 3, 0.66)]
    short = [(METAL1, 10, 0, 13, 0.5), (METAL1, 10, 0.7, 10.9, 0.86)]
    assert count_wide(write_gds(tmp_path / "exempt.gds", base() + narrow + short)) == 0


def test_metal2_keeps_its_own_larger_space(tmp_path):
    # 0.23 um passes on Metal1 but not beside a wide Metal2 line.
    shapes = base() + [(METAL2, 0, 0, 3, 0.4), (METAL2, 0, 0.63, 2, 0.83)]
    assert count_wide(write_gds(tmp_path / "m2.gds", shapes)) == 1
    shapes = base() + [(METAL1, 0, 0, 3, 0.4), (METAL1, 0, 0.63, 2, 0.79)]
    assert count_wide(write_gds(tmp_path / "m1.gds", shapes)) == 0


# bad input
def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_clean_layout_prints_both_figures(tmp_path):
    path = write_gds(tmp_path / "small.gds", base() + [(ACTIV, 0, 0, 1, 1)] + tie(4, 0, size=1.0))
    result = run_script(str(path))
    assert result.returncode == 0, result.stderr
    assert "lu_b_max_um = 4.000" in result.stdout
    assert "wide_space_violations = 0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 4)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_layer_fails(tmp_path):
    path = write_gds(tmp_path / "no_activ.gds", base())
    result = run_script(str(path))
    assert result.returncode != 0
    assert "Activ" in result.stderr
