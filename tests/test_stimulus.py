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


def held_words(steps, presets=None):
    """The word that each row holds after each step, as a list of dicts, from the rows preset at power-up."""
    held, states = dict(presets or {}), []
    for step in steps:
        if step[0] == "write":
            held[step[1]] = step[2]
        states.append(dict(held))
    return states


@pytest.mark.parametrize("name", ["macro", "read"])
def test_wake_up_reads_then_writes_the_row_and_reads_it_back(stimulus, name):
    steps = stimulus.PATTERNS[name]
    states = held_words(steps)
    cases = 0
    for index, step in enumerate(steps[:-2]):
        if step[0] != "standby":
            continue
        read, write = steps[index + 1], steps[index + 2]
        assert read[0] == "read" and write[0] == "write" and write[1] == read[1], (name, index)
        assert write[2] != states[index][read[1]]
        later = [other for other in steps[index + 3:] if other[0] == "read" and other[1] == read[1]]
        assert later, f"{name}: the row written on waking up is never read back"
        cases += 1
    assert cases, f"{name} has no standby"


def test_wake_up_read_is_timed():
    schedule = json.loads((BENCHES / "stimulus" / "read.json").read_text())
    reads = schedule["reads"]
    for standby in schedule["standby_edges_ns"]:
        index = next(index for index, read in enumerate(reads) if read["edge_ns"] > standby)
        print(f"wake-up read at {reads[index]['edge_ns']} ns")
        assert index > 0 and reads[index - 1]["word"] ^ reads[index]["word"] == 0xFFFF


def test_read_pattern_reads_ones_between_falling_neighbours(stimulus):
    words = [read["word"] for read in json.loads((BENCHES / "stimulus" / "read.json").read_text())["reads"]]
    assert any(word >> bit & 0b111 == 0b010 for word in words for bit in range(14))
    assert 0x0000 in words and 0xFFFF in words


def test_standby_holds_a_checkerboard_by_rows_and_columns(stimulus):
    steps = stimulus.PATTERNS["standby"]
    states = held_words(steps, stimulus.PRESETS["standby"])
    standbys = [index for index, step in enumerate(steps) if step[0] == "standby"]
    assert standbys
    for index in standbys:
        held = states[index]
        assert sorted(held) == list(range(16))
        assert {held[0], held[0] ^ 0xFFFF} == {0xAAAA, 0x5555}
        assert all(held[row + 1] == held[row] ^ 0xFFFF for row in range(15))
        following = steps[index + 1:index + 17]
        assert sorted(step[1] for step in following if step[0] == "read") == list(range(16))


@pytest.mark.parametrize("name, step", [("macro", "0.25n"), ("read", "0.25n"), ("standby", "10.0n"), ("words", None)])
def test_patterns_with_a_standby_cap_their_step(stimulus, name, step):
    tran = (BENCHES / "stimulus" / f"{name}.spice").read_text().strip().splitlines()[-1]
    print(tran)
    assert tran.startswith(".tran 100p ")
    assert (tran.split()[3:] == ["0", step]) if step else len(tran.split()) == 3
    assert (step is not None) == any(kind == "standby" for kind, *_ in stimulus.PATTERNS[name])


def test_wake_up_standby_is_long_enough_to_lift_vl1(stimulus):
    for name in ("macro", "read"):
        lengths = [step[1] for step in stimulus.PATTERNS[name] if step[0] == "standby"]
        assert lengths and all(length >= 500.0 for length in lengths)
    schedule = json.loads((BENCHES / "stimulus" / "standby.json").read_text())
    assert all(length > schedule["standby_window_ns"][1] for length in schedule["standby_ns"])


def test_read_bench_saves_the_rails_of_the_accessed_rows():
    from sram5t import figures

    schedule = json.loads((BENCHES / "stimulus" / "read.json").read_text())
    saved = re.search(r"^save (.*)$", (BENCHES / "read.sp").read_text(), re.MULTILINE).group(1).split()
    written = re.search(r"^wrdata read\.dat (.*)$", (BENCHES / "read.sp").read_text(), re.MULTILINE).group(1).split()
    assert saved == written
    rows = figures.accessed_rows(schedule)
    rails = [name for name in saved if name.startswith(("xdut.vl1_", "xdut.byp"))]
    assert rails == [f"xdut.vl1_{row}" for row in rows] + [f"xdut.byp{row}" for row in rows]
    assert saved[-len(rails):] == rails


def test_words_reads_a_distinct_word_from_every_row_after_writing_each_address_bit(stimulus):
    steps = stimulus.PATTERNS["words"]
    states = held_words(steps, stimulus.PRESETS["words"])
    written = [step[1] for step in steps if step[0] == "write"]
    assert 0 in written and all(1 << bit in written for bit in range(4))
    first_read = next(index for index, step in enumerate(steps) if step[0] == "read")
    assert first_read > max(index for index, step in enumerate(steps) if step[0] == "write")
    held = states[first_read]
    assert sorted(held) == list(range(16)) and len(set(held.values())) == 16
    assert sorted(step[1] for step in steps[first_read:] if step[0] == "read") == list(range(16))


def test_cell_bench_clock_has_the_minimum_high_phase(stimulus):
    """Every clk high phase of the cell bench is the 4 ns minimum, so its set phases are the macro's shortest."""
    cycles = len(stimulus.PATTERNS["cell"])
    clock = breakpoints("cell", "clk")
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level != "0" and before == "0"]
    falls = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == "0" and before != "0"]
    print(f"cell clk rises at {rises} ns and falls at {falls} ns")
    assert len(rises) == cycles and len(falls) == cycles
    for rise, fall in zip(rises, falls):
        assert fall - rise == pytest.approx(4.0)


def test_cell_bench_ends_with_the_set_phase_of_its_last_write():
    schedule = json.loads((BENCHES / "stimulus" / "cell.json").read_text())
    kinds = [access["kind"] for access in schedule["accesses"]]
    assert kinds == ["read", "write", "write"]
    last_edge = schedule["edges_ns"][-1]
    assert last_edge + 4.0 < schedule["stop_ns"] < last_edge + 4.5


def test_cell_bench_takes_its_phases_from_the_control():
    """No internal enable of the cell bench is a hand-typed source: they all come from the control block."""
    deck = (BENCHES / "cell.sp").read_text()
    assert ".include ../cells/control.spice" in deck
    for enable in ("pre_b", "wl_en", "byp_en", "wr_set", "wr_clr", "lat_open", "lat_close", "boost", "sae"):
        sources = re.findall(rf"^[vr]\S* {enable} ", deck, re.MULTILINE | re.IGNORECASE)
        assert not sources, f"{enable} is driven by {sources}"
