#!/usr/bin/env python3
"""Whole-macro stimulus"""

import json
import random
import sys
from pathlib import Path

PERIOD_NS = 10.0
FIRST_EDGE_NS = 2.0
SOURCE_OHMS = 100
STROBE_BEFORE_EDGE_NS = 0.5
HIGH_PHASES_NS = (4.0, 6.0)

# stated input window against the rising clk edge
SETUP_NS = 0.15
HOLD_NS = 0.15

# Inputs of the function benches settle early and leave late, so that only the timing bench
# judges the window.
RELAXED = {"setup_ns": 3.0, "hold_ns": 0.3, "edge_ns": 0.1}
EXACT = {"setup_ns": SETUP_NS, "hold_ns": HOLD_NS, "edge_ns": 0.02}
WINDOWS = {"timing": EXACT}

STIMULUS = Path(__file__).parent / "stimulus"

CHECKERBOARD = 0xAAAA
INVERSE = 0x5555

# Each step is ("idle",), ("standby", ns), ("write", row, word) or ("read", row); reads expect what the pattern wrote.
# A standby is one long cycle with ce low and clk stopped after its edge.
# At ff 85 C VL1 climbs to its standby level with a time constant near 250 ns, so 600 ns of
# standby leaves it about 90% lifted for the wake-up read.
WAKE_UP_NS = 600.0

PATTERNS = {
    "macro": [("idle",), ("idle",),
              ("write", 1, 0x0000), ("write", 14, 0x0000),
              ("write", 15, 0xFFFE), ("read", 15), ("write", 15, 0xFFFF), ("read", 15),
              ("write", 0, 0x0000), ("read", 0), ("write", 0, CHECKERBOARD), ("write", 15, INVERSE),
              # read rows 0 and 1 twice each, with the other row read in between
              ("read", 0), ("read", 1), ("read", 0), ("read", 1), ("read", 15), ("read", 14),
              # wake up with a read, then write the row just read
              ("standby", WAKE_UP_NS), ("read", 0), ("write", 0, INVERSE), ("read", 0), ("read", 1)],
    "read": [("idle",), ("idle",),
             ("write", 15, 0xFFFF), ("write", 0, 0x0000), ("write", 14, CHECKERBOARD), ("write", 1, 0x0001),
             ("write", 2, 0xFFFE),
             ("read", 15), ("read", 0), ("read", 15),
             # read ones between falling neighbours
             ("read", 14), ("read", 1),
             # wake up with a read, then write the single 0 of the row just read
             ("standby", WAKE_UP_NS), ("read", 2), ("write", 2, 0xFFFF), ("read", 2), ("idle",)],
}


def word_of_row(row):
    """A different word for every address, so that a decoder that drops an address bit reads wrong."""
    return (row * 0x1111) ^ (0x8421 >> (row % 4)) ^ (0x0F0F if row & 8 else 0)


# Every row starts with its own word (PRESETS), rows 0, 1, 2, 4 and 8 are written with the inverse,
# and all 16 rows are read back. A read decoder that drops, sticks or swaps an address bit reads
# another row's word, and a write decoder that does so leaves a written row unchanged or overwrites
# row 0 or row 2**k, which one of the 16 reads then finds.
WORDS_WRITTEN = (0, 1, 2, 4, 8)
PATTERNS["words"] = ([("idle",), ("idle",)] + [("write", row, word_of_row(row) ^ 0xFFFF) for row in WORDS_WRITTEN]
                     + [("read", row) for row in range(16)])

# Rows 3 and 7 differ in a2 alone, so every address bit moves at the hold time between them, and
# each is written twice in a row with the same word, so every din bit moves at the hold time in
# both directions over the pattern. The idle before the read of row 3 turns a ce that opens late
# into a write of 0xFFFF to row 8, which the next read catches.
FIRST_WORD = 0x5AC3
SECOND_WORD = 0x96E1
PATTERNS["timing"] = [("idle",), ("idle",), ("write", 8, SECOND_WORD),
                      ("write", 3, FIRST_WORD), ("write", 7, FIRST_WORD), ("read", 3),
                      ("write", 3, FIRST_WORD ^ 0xFFFF), ("write", 7, FIRST_WORD ^ 0xFFFF), ("idle",),
                      ("read", 3), ("read", 8), ("read", 7)]

# Even rows hold the checkerboard and odd rows its inverse, so that the array is a checkerboard
# by columns as well. The wake-up case is in the macro and read patterns.
checkerboard_rows = [CHECKERBOARD if row % 2 == 0 else INVERSE for row in range(16)]
# An access leaves VL1 below ground, so the current is averaged from 800 ns into the standby.
STANDBY_NS = 1400.0
STANDBY_WINDOW_NS = (800.0, 1390.0)
# A read of 0x0000 first sets the output latches to 0, where they leak most (69 pA per bit more than
# 1 at ff 85 C). Without a read they kept the level that the first steps happened to give them.
# Rows 1 to 15 hold the checkerboard from power-up and row 0 is written to it, so that the active
# cycles, which took most of the bench's time, shrink from 20 to 4 before the standby.
PATTERNS["standby"] = ([("idle",), ("idle",), ("read", 0), ("write", 0, checkerboard_rows[0])]
                       + [("standby", STANDBY_NS)] + [("read", row) for row in range(16)])

# The model's transistor read reads rows 15 and 0 of the read pattern, which hold their words from
# power-up (PRESETS), so that its cycles go to reads and not to writes. Each read toggles every
# bit, and the all-zero row puts 16 read currents on one VL1. It starts without an idle cycle:
# at ss one gave the same access to 0.3 ps and the same margins to 0.3 mV.
PATTERNS["model_read"] = [("read", 15), ("read", 0), ("read", 15)]

# Rows that a pattern finds holding a word at power-up. Its stimulus sets their cells with .ic.
# The benches, and the model's transistor read, include the stimulus after power_up.spice, and
# ngspice keeps the last .ic of a node, so the stimulus's states stand.
PRESETS = {"model_read": {15: 0xFFFF, 0: 0x0000},
           "words": {row: word_of_row(row) for row in range(16)},
           "standby": {0: 0x0000, **{row: checkerboard_rows[row] for row in range(1, 16)}}}

# Time after the last cycle of a pattern that ends on a read, so that the read's whole cycle,
# which its energy and margins take, lies inside the waveform.
TAIL_NS = {"model_read": 1.0, "cell": 0.1}

# The cell bench reads an all-zero row, writes a single 0 over 1s and writes the cell under test
# back to 1, through the control and row 0 of the decoder. Every clk high phase is the 4 ns
# minimum, which gives the shortest set phase, and the run ends with the set phase of the last
# write. A read of the row between the two writes moved the write-1 time by 0.2 ps and VL1
# at its start by 0.2 mV at ss, so the bench leaves it out.
PATTERNS["cell"] = [("read", 0), ("write", 0, 0xFFFE), ("write", 0, 0xFFFF)]
PRESETS["cell"] = {0: 0x0000}
HIGH_PHASES_NS_OF = {"cell": (4.0,)}
FIRST_EDGE_NS_OF = {"cell": 1.0}
END_IN_LAST_HIGH_PHASE = ("cell",)

# The cell bench names its cells as the schematic row does.
CELL_NAMES = {"cell": "xrow.xc{column}."}

# Let a pattern with a standby take longer steps. ngspice caps the step at the print step unless
# told otherwise, and a standby at 100 ps steps costs more than all the active cycles. The standby
# bench takes 10 ns, where VL1 settles with a time constant near 250 ns. The macro and read
# patterns keep 0.25 ns: with 1 ns steps ngspice stopped at ss -40 C with a timestep too small late
# in the set phase of a write, and with 0.5 ns the read run at ss -40 C stopped on vref at 735 ns
# and the other runs took longer.
MAX_STEP_NS = {"standby": 10.0, "macro": 0.25, "read": 0.25, "model_read": 0.25, "cell": 0.05}
PRINT_STEP_PS = {"cell": 20}


def edges(steps, first=FIRST_EDGE_NS):
    """Rising-edge times; a standby step is one long cycle with ce low."""
    times, now = [], first
    for step in steps:
        times.append(now)
        now += step[1] if step[0] == "standby" else PERIOD_NS
    return times, now


def pwl(changes, edge):
    """PWL text of a signal that ramps over edge ns to each (start of ramp in ns, level)."""
    text, last = [], None
    for start, level in changes:
        if last is None:
            text.append(f"0 {level}")
        elif level != last:
            text.append(f"{start:.4f}n {last}")
            text.append(f"{start + edge:.4f}n {level}")
        else:
            continue
        last = level
    return " ".join(text)


def check_reads(name, expected):
    """A read that never happens leaves dout as it was, so no two reads in a row may expect the same word."""
    for previous, read in zip(expected, expected[1:]):
        if previous["word"] == read["word"]:
            sys.exit(f"{name}: reads at {previous['edge_ns']} and {read['edge_ns']} ns both expect {read['word']:#06x}")


def build(name, steps, folder=STIMULUS):
    window = WINDOWS.get(name, RELAXED)
    edge = window["edge_ns"]
    high_phases = HIGH_PHASES_NS_OF.get(name, HIGH_PHASES_NS)
    times, stop = edges(steps, FIRST_EDGE_NS_OF.get(name, FIRST_EDGE_NS))
    if name in END_IN_LAST_HIGH_PHASE:
        stop = times[-1] + high_phases[(len(times) - 1) % len(high_phases)]
    stop += TAIL_NS.get(name, 0.0)
    presets = PRESETS.get(name, {})
    written, expected, accesses, inputs = dict(presets), [], [], {}

    # settle each input exactly at the setup time and leave exactly at the hold time, with junk in between
    def drive(signal, values, junk):
        changes = [(0.0, values[0])]
        for index in range(1, len(steps)):
            changes.append((times[index - 1] + window["hold_ns"], junk[index]))
            changes.append((times[index] - window["setup_ns"] - edge, values[index]))
        changes.append((times[-1] + window["hold_ns"], junk[-1]))
        inputs[signal] = changes

    ce, we, rows, words = [], [], [], []
    for step in steps:
        kind = step[0]
        ce.append(kind in ("write", "read"))
        we.append(kind == "write")
        rows.append(step[1] if kind in ("write", "read") else 0)
        words.append(step[2] if kind == "write" else 0)

    # list the accesses and the word each read expects
    for index, step in enumerate(steps):
        if step[0] not in ("write", "read"):
            continue
        accesses.append({"edge_ns": times[index], "kind": step[0], "row": step[1]})
        if step[0] == "write":
            written[step[1]] = step[2]
            continue
        if step[1] not in written:
            sys.exit(f"{name}: row {step[1]} is read before it is written")
        following = times[index + 1] if index + 1 < len(steps) else times[index] + PERIOD_NS
        expected.append({"edge_ns": times[index], "strobe_ns": following - STROBE_BEFORE_EDGE_NS,
                         "row": step[1], "word": written[step[1]]})
    check_reads(name, expected)

    # mid-cycle junk: the other command, a different row and the inverted word
    def level(flag):
        return "{vdd}" if flag else "0"

    drive("ce", [level(value) for value in ce], [level(True) for _ in ce])
    drive("we", [level(value) for value in we], [level(not value) for value in we])
    for bit in range(4):
        drive(f"addr{bit}", [level(row >> bit & 1) for row in rows], [level((row ^ 0b1011) >> bit & 1) for row in rows])
    for bit in range(16):
        drive(f"din{bit}", [level(word >> bit & 1) for word in words], [level(not word >> bit & 1) for word in words])

    # clk crosses 50% at each edge time and stays low through a standby
    clock = [(0.0, "0")]
    for index, time in enumerate(times):
        high = high_phases[index % len(high_phases)]
        clock += [(time - edge / 2, "{vdd}"), (time + high - edge / 2, "0")]
    inputs["clk"] = clock

    lines = [f"* {name} bench stimulus", "* Generated by benches/stimulus.py; do not edit.", ""]
    for signal, changes in inputs.items():
        lines.append(f"v{signal} {signal}_source 0 pwl({pwl(changes, edge)})")
        lines.append(f"r{signal} {signal}_source {signal} {SOURCE_OHMS}")
    for row, word in presets.items():
        lines += [cell_state(row, column, word >> column & 1, names=CELL_NAMES.get(name)) for column in range(16)]
    step = MAX_STEP_NS.get(name)
    lines.append(f".tran {PRINT_STEP_PS.get(name, 100)}p {stop:.1f}n" + (f" 0 {step}n" if step else ""))
    schedule = {"generated_by": "benches/stimulus.py", "period_ns": PERIOD_NS, **window,
                "edges_ns": times, "stop_ns": stop,
                "standby_edges_ns": [time for time, step in zip(times, steps) if step[0] == "standby"],
                "standby_ns": [step[1] for step in steps if step[0] == "standby"], "standby_window_ns": STANDBY_WINDOW_NS,
                "presets": {str(row): word for row, word in presets.items()}, "accesses": accesses, "reads": expected}
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")
    print(f"{name}: {len(steps)} cycles, {len(expected)} reads, {stop:.0f} ns")


def cell_state(row, column, one, schematic=False, names=None):
    """The .ic line that starts one cell holding a bit: node A high for a 1."""
    joint = "." if schematic else "_"
    cell = names.format(column=column) if names else f"xdut.xarray.xrow{row}{joint}xc{column}{joint}"
    return f".ic v({cell}a)={'{vdd}' if one else '0'} v({cell}b)={'0' if one else '{vdd}'}"


def power_up(seed=5, folder=STIMULUS, schematic=False):
    """A fixed pseudo-random start state for every cell.

    Without it the operating point leaves the cells that are never written at their metastable
    point, where at ss -40 C they draw about 0.4 mA between them for the whole run.
    The benches simulate the extracted array, whose flat netlist names a cell node xrow0_xc0_a.
    A schematic run while designing needs the hierarchical names (--schematic).
    """
    draw = random.Random(seed)
    lines = ["* cell states at power-up", "* Generated by benches/stimulus.py; do not edit.", ""]
    for row in range(16):
        for column in range(16):
            lines.append(cell_state(row, column, draw.random() < 0.5, schematic))
    (folder / "power_up.spice").write_text("\n".join(lines) + "\n")
    print("power_up: 256 cells")


def main(folder=STIMULUS, schematic=False):
    for pattern_name, pattern in PATTERNS.items():
        build(pattern_name, pattern, folder)
    power_up(folder=folder, schematic=schematic)


if __name__ == "__main__":
    main(schematic="--schematic" in sys.argv[1:])
