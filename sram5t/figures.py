"""Figures of the whole-macro benches"""

import json
from pathlib import Path

from . import measure, waveform

BITS = 16
STANDBY_WINDOW_NS = (1500.0, 1950.0)


def _reads(pattern):
    return json.loads(Path(pattern).read_text())


def _load(data, extra=()):
    """The trace of clk, the dout bits and any extra vectors, with the dout bits as a list."""
    trace = waveform.read_wrdata(data, ["clk"] + [f"dout{bit}" for bit in range(BITS)] + list(extra))
    return trace, [trace[f"dout{bit}"] for bit in range(BITS)]


def _strobes(schedule):
    return [(read["strobe_ns"] * 1e-9, read["word"]) for read in schedule["reads"]]


def macro_errors(data, pattern, vdd):
    """Wrong or undecided dout bits at the strobe of every read."""
    trace, dout = _load(data)
    return measure.read_errors(trace["time"], dout, vdd, _strobes(_reads(pattern)))


def read_access(data, pattern, vdd):
    """Worst clock-to-output time over the reads that toggle every bit, and the largest energy of one read cycle."""
    trace, dout = _load(data, ["i_vdd", "i_vdda"])
    schedule = _reads(pattern)
    times, energies = [], []
    reads = schedule["reads"]
    current = trace["i_vdd"] + trace["i_vdda"]

    # time and integrate every read whose word differs in each bit from the read before
    for previous, read in zip(reads, reads[1:]):
        toggles = previous["word"] ^ read["word"]
        if toggles != (1 << BITS) - 1:
            continue
        start = read["edge_ns"] * 1e-9
        stop = start + schedule["period_ns"] * 1e-9
        edge_search = start - schedule["period_ns"] * 1e-9 / 4
        times.append(measure.access_time(trace["time"], trace["clk"], dout, vdd, previous["word"], read["word"], after=edge_search))
        energies.append(measure.energy(trace["time"], current, vdd, start, stop))
    if not times:
        raise ValueError(f"{pattern}: no read toggles every bit")
    return {"t_access_ns": measure.worst(times, "max") * 1e9, "energy_pj": measure.worst(energies, "max") * 1e12}


def standby(data, pattern, vdd):
    """Supply current per bit and VL1 in each standby cycle, and the bits read back wrong after them."""
    rows = [f"vl1_{row}" for row in range(16)]
    trace, dout = _load(data, ["i_vdd", "i_vdda"] + rows)
    schedule = _reads(pattern)
    leak, leak_array, vl1, drift = [], [], [], []
    for edge in schedule["standby_edges_ns"]:
        start, stop = ((edge + offset) * 1e-9 for offset in STANDBY_WINDOW_NS)
        seconds = stop - start
        total = measure.energy(trace["time"], trace["i_vdd"] + trace["i_vdda"], vdd, start, stop)
        array = measure.energy(trace["time"], trace["i_vdda"], vdd, start, stop)
        leak.append(total / vdd / seconds / (BITS * 16))
        leak_array.append(array / vdd / seconds / (BITS * 16))
        settled = [measure.value_at(trace["time"], trace[row], stop) for row in rows]
        earlier = [measure.value_at(trace["time"], trace[row], start) for row in rows]
        vl1.append(max(settled))
        drift.append(max(abs(late - early) for late, early in zip(settled, earlier)))
    return {"leak_pa_per_bit": measure.worst(leak, "max") * 1e12,
            "leak_array_pa_per_bit": measure.worst(leak_array, "max") * 1e12,
            "vl1_v": measure.worst(vl1, "max"),
            "vl1_drift_mv": measure.worst(drift, "max") * 1e3,
            "errors": measure.read_errors(trace["time"], dout, vdd, _strobes(schedule))}
