"""Tests of the whole-macro stimulus"""

import importlib.util
import json
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture(scope="module")
def stimulus():
    spec = importlib.util.spec_from_file_location("stimulus", BENCHES / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def breakpoints(name, signal):
    """(time in ns, level) of one PWL source of a generated stimulus."""
    text = (BENCHES / "stimulus" / f"{name}.spice").read_text()
    found = re.search(rf"^v{signal} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert found, f"no source for {signal} in {name}"
    fields = found.group(1).split()
    return [(float(time.rstrip("n")), level) for time, level in zip(fields[::2], fields[1::2])]


def test_committed_stimulus_matches_its_generator(stimulus, tmp_path):
    stimulus.main(tmp_path)
    for fresh in sorted(tmp_path.iterdir()):
        print(f"comparing {fresh.name}")
        assert fresh.read_bytes() == (BENCHES / "stimulus" / fresh.name).read_bytes(), fresh.name


def test_consecutive_reads_expect_different_words():
    for name in ("macro", "read", "words", "timing", "standby"):
        reads = json.loads((BENCHES / "stimulus" / f"{name}.json").read_text())["reads"]
        for previous, read in zip(reads, reads[1:]):
            assert previous["word"] != read["word"], (name, read)


def test_generator_refuses_repeated_words(stimulus, tmp_path):
    with pytest.raises(SystemExit):
        stimulus.build("repeat", [("write", 1, 0), ("write", 2, 0), ("read", 1), ("read", 2)], tmp_path)


@pytest.mark.parametrize("word", [0x0000, 0xAAAA])
def test_macro_reads_a_row_again_after_another_row(stimulus, word):
    """A row holding word is read, another row is read, and the first row is read again with no write between."""
    steps = stimulus.PATTERNS["macro"]
    held = {}
    for index, step in enumerate(steps[:-2]):
        if step[0] == "write":
            held[step[1]] = step[2]
        first, middle, last = steps[index:index + 3]
        if (first[0] == middle[0] == last[0] == "read" and first[1] == last[1] != middle[1]
                and held.get(first[1]) == word):
            return
    pytest.fail(f"no read, other read, read again of a row holding {word:#06x}")


@pytest.mark.parametrize("signal", ["ce", "we", "addr0", "addr3", "din0", "din15"])
def test_timing_inputs_hold_exactly_the_window(signal):
    schedule = json.loads((BENCHES / "stimulus" / "timing.json").read_text())
    setup, hold, edge = schedule["setup_ns"], schedule["hold_ns"], schedule["edge_ns"]
    assert edge == 0.02
    points = breakpoints("timing", signal)
    settled, left = 0, 0
    for clock in schedule["edges_ns"]:
        before = [time for time, _ in points if time <= clock]
        after = [time for time, _ in points if time > clock]
        assert not before or before[-1] <= clock - setup + 1e-9
        assert not after or after[0] >= clock + hold - 1e-9
        settled += bool(before) and before[-1] == pytest.approx(clock - setup, abs=1e-6)
        left += bool(after) and after[0] == pytest.approx(clock + hold, abs=1e-6)
    assert settled and left


def test_timing_ramps_take_20_ps():
    points = breakpoints("timing", "din0")
    ramps = [later[0] - earlier[0] for earlier, later in zip(points[1:], points[2:]) if earlier[1] != later[1]]
    assert ramps and all(ramp == pytest.approx(0.02, abs=1e-6) for ramp in ramps)
