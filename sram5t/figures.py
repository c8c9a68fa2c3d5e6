"""Figures of the whole-macro benches"""

import json
from pathlib import Path

from . import measure, waveform

BITS = 16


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


def accessed_rows(schedule):
    """Rows that the pattern writes or reads, in the order in which the benches save their VL1 and bypass."""
    return sorted({access["row"] for access in schedule["accesses"]})


def read_trace(data, schedule):
    """The read bench's trace: clk, dout, supply currents, sae, vref, bitlines, sampled inputs and accessed rails."""
    rows = accessed_rows(schedule)
    bitlines = [f"bl{bit}" for bit in range(BITS)]
    sampled = [f"sampled_bl{bit}" for bit in range(BITS)] + [f"sampled_ref{bit}" for bit in range(BITS)]
    rails = [f"vl1_{row}" for row in rows] + [f"byp{row}" for row in rows]
    return _load(data, ["i_vdd", "i_vdda", "sae", "vref"] + bitlines + sampled + rails)


def read_figures(trace, dout, schedule, vdd):
    """Access time, read energy, sense margins and the bits read wrong of one read trace."""
    found = read_access(trace, dout, schedule, vdd)
    found.update(read_margins(trace, schedule, vdd))
    found["errors"] = measure.read_errors(trace["time"], dout, vdd, _strobes(schedule))
    return found


def read_bench(data, pattern, vdd):
    """Access time, read energy, sense margins, the VL1 levels around each access and the bits read wrong."""
    schedule = _reads(pattern)
    trace, dout = read_trace(data, schedule)
    found = read_figures(trace, dout, schedule, vdd)
    found.update(vl1_after_access(trace, schedule, vdd))
    return found


def read_access(trace, dout, schedule, vdd):
    """Worst clock-to-output time over the reads that toggle every bit, and the largest energy of one read cycle."""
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
        raise ValueError("no read toggles every bit")
    return {"t_access_ns": measure.worst(times, "max") * 1e9, "energy_pj": measure.worst(energies, "max") * 1e12}


def read_margins(trace, schedule, vdd):
    """Smallest read-0 and read-1 margins at sae over every read, at the sampled sense inputs and at the bitlines.

    The sampled inputs are what the input pair compares, and the sampling switch lags a falling
    bitline, so a read 0 has far less margin there than at its bitline.
    """
    time, sae = trace["time"], trace["sae"]
    bitlines = [trace[f"bl{bit}"] for bit in range(BITS)]
    sampled = [trace[f"sampled_bl{bit}"] for bit in range(BITS)]
    references = [trace[f"sampled_ref{bit}"] for bit in range(BITS)]
    margins = {name: [] for name in ("read0_margin_v", "read1_margin_v", "read0_bitline_margin_v", "read1_bitline_margin_v")}
    for read in schedule["reads"]:
        start = read["edge_ns"] * 1e-9
        stop = start + schedule["period_ns"] * 1e-9
        found = (measure.sense_margins(time, sae, references, sampled, vdd, read["word"], start, stop)
                 + measure.sense_margins(time, sae, trace["vref"], bitlines, vdd, read["word"], start, stop))
        for name, margin in zip(margins, found):
            if margin is not None:
                margins[name].append(margin)
    return {name: measure.worst(values, "min") for name, values in margins.items()}


def vl1_after_access(trace, schedule, vdd, delay=1e-9):
    """Worst VL1 levels of the accessed row, for each kind of access.

    The low is the lowest level during the cycle, the rest is the level delay after the bypass
    falls, and the start is the level at the clk edge of an access whose row was accessed before.
    """
    time = trace["time"]
    lows, rests, starts = ({"read": [], "write": []} for _ in range(3))
    seen = set()
    for access in sorted(schedule["accesses"], key=lambda access: access["edge_ns"]):
        kind, row = access["kind"], access["row"]
        start = access["edge_ns"] * 1e-9
        stop = start + schedule["period_ns"] * 1e-9
        low, rest = measure.rail_after_release(time, trace[f"vl1_{row}"], trace[f"byp{row}"], vdd, start, stop, delay)
        lows[kind].append(low)
        rests[kind].append(rest)
        if row in seen:
            starts[kind].append(measure.value_at(time, trace[f"vl1_{row}"], start))
        seen.add(row)
    found = {}
    for kind in ("read", "write"):
        found[f"vl1_low_{kind}_v"] = measure.worst(lows[kind], "min")
        found[f"vl1_rest_{kind}_v"] = measure.worst(rests[kind], "min")
        found[f"vl1_start_{kind}_v"] = measure.worst(starts[kind], "min")
    return found


def standby(data, pattern, vdd):
    """Supply current per bit and VL1 at the end of each standby cycle, how far they still move, and the bits read back wrong."""
    rows = [f"vl1_{row}" for row in range(16)]
    trace, dout = _load(data, ["i_vdd", "i_vdda"] + rows)
    schedule = _reads(pattern)
    if not schedule["standby_edges_ns"]:
        raise ValueError("the pattern has no standby cycle")
    time = trace["time"]
    total = trace["i_vdd"] + trace["i_vdda"]
    leak, leak_array, vl1, drift, settle = [], [], [], [], []
    for edge in schedule["standby_edges_ns"]:
        start, stop = ((edge + offset) * 1e-9 for offset in schedule["standby_window_ns"])
        middle = (start + stop) / 2

        # average the supply current over the window
        leak.append(-measure.mean_level(time, total, start, stop) / (BITS * 16))
        leak_array.append(-measure.mean_level(time, trace["i_vdda"], start, stop) / (BITS * 16))

        # compare the two halves of the window, current by its mean and VL1 by its end points
        settle.append(measure.relative_change(measure.mean_level(time, total, start, middle),
                                              measure.mean_level(time, total, middle, stop)))
        for row in rows:
            early, late = measure.value_at(time, trace[row], middle), measure.value_at(time, trace[row], stop)
            settle.append(measure.relative_change(early, late))
            drift.append(abs(late - measure.value_at(time, trace[row], start)))
            vl1.append(late)
    return {"leak_pa_per_bit": measure.worst(leak, "max") * 1e12,
            "leak_array_pa_per_bit": measure.worst(leak_array, "max") * 1e12,
            "vl1_v": measure.worst(vl1, "max"),
            "vl1_drift_mv": measure.worst(drift, "max") * 1e3,
            "settle_pct": measure.worst(settle, "max") * 100,
            "errors": measure.read_errors(time, dout, vdd, _strobes(schedule))}
