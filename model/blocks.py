"""Block simulations that give the model its parameters"""

import json
import math
import re
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from model.devices import Device, device
from model.equations import WRITE_LIMIT_NS
from model.spice import ROOT, SimulationError
from sram5t import figures

VREF_DROP = 0.15
SHIFT_SIGMAS = (2, 3, 4)
NEVER_WRITTEN = 99
OFFSET_RANGE = 0.2
# Near 3 ns the write-1 time moves by about 0.1 ns for each mV of level, so a search settles
# on 1/t within 5e-3 of 1/(3 ns) or on a 2 mV bracket.
WRITE_TOLERANCE = 5e-3
WRITE_STEPS = 20
LEVEL_WIDTH = 2e-3
# capacitance: a 10 mV step, its charge counted over 0.5 ns
CHARGE_STEP = 0.01
CHARGE_WINDOW_NS = 0.5
# replayed control lines start this long before their edge
LINE_LEAD_NS = 0.4
# replayed lines are resampled on this grid
LINE_STEP_NS = 0.01


@dataclass
class Shift:
    """One device parameter moved by a number of its mismatch sigmas."""
    label: str
    device: object
    parameter: str
    sigmas: float

    def value(self, table):
        delta = self.sigmas * self.device.sigma(self.parameter, table)
        return delta if self.parameter == "delvto" else 1 + delta

    def placed(self, index):
        """The same shift on the copy of its device in deck copy index."""
        moved = Device(self.device.path.replace("@", str(index)), self.device.kind, self.device.width_um,
                       self.device.length_um)
        return Shift(self.label, moved, self.parameter, self.sigmas)

    def alter(self, table, undo=False):
        nominal = 0 if self.parameter == "delvto" else 1
        value = nominal if undo else self.value(table)
        return f"alter {self.device.parameter(self.parameter)} = {value:.6g}"


def shifts(devices, tail_device, parameters=("delvto", "factuo")):
    """One sigma on each parameter of each device, and the tail shifts of one threshold."""
    found = [Shift(f"{name}_{parameter}", item, parameter, 1.0)
             for name, item in devices.items() for parameter in parameters]
    found += [Shift(f"tail_{sigmas}", devices[tail_device], "delvto", float(sigmas)) for sigmas in SHIFT_SIGMAS]
    return found


def bisect(step, count, low, high, steps):
    """Lowest value that passes for each of count cases, all searched in one run a step."""
    lows, highs = [low] * count, [high] * count
    for _ in range(steps):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        passes = step(middles)
        for index, passed in enumerate(passes):
            if passed:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return [(a + b) / 2 for a, b in zip(lows, highs)]


def secant_search(step, lows, highs, known, tolerance, width, steps):
    """Root of an increasing function for each case, all cases in one run a step.

    step maps a list of points to their values, None where a case has no value (a cell that
    never wrote). lows fail and highs pass; known holds the values already found at highs. Each
    case takes the secant through its last two values where that lands inside its bracket, and
    halves the bracket otherwise or after two steps that moved the same end, until a value lies
    within tolerance of 0 or the bracket is no wider than width.
    """
    lows, highs = list(lows), list(highs)
    seen = [[(high, value)] if value is not None else [] for high, value in zip(highs, known)]
    roots = [None] * len(lows)
    same_end = [0] * len(lows)
    last_end = [None] * len(lows)

    def secant(index):
        (x1, g1), (x2, g2) = seen[index][-2:]
        return x2 - g2 * (x2 - x1) / (g2 - g1) if g2 != g1 else None

    def proposal(index):
        point = secant(index) if len(seen[index]) > 1 and same_end[index] < 2 else None
        if point is None or not lows[index] < point < highs[index]:
            same_end[index] = 0
            point = (lows[index] + highs[index]) / 2
        return point

    for _ in range(steps):
        for index, root in enumerate(roots):
            if root is None and highs[index] - lows[index] <= width:
                roots[index] = (lows[index] + highs[index]) / 2
        open_cases = [index for index, root in enumerate(roots) if root is None]
        if not open_cases:
            break
        points = [proposal(index) if roots[index] is None else roots[index] for index in range(len(lows))]
        values = step(points)
        for index in open_cases:
            point, value = points[index], values[index]
            end = "high" if value is not None and value >= 0 else "low"
            if end == "high":
                highs[index] = point
            else:
                lows[index] = point
            same_end[index] = same_end[index] + 1 if last_end[index] == end else 1
            last_end[index] = end
            if value is not None:
                seen[index].append((point, value))
                if abs(value) < tolerance:
                    roots[index] = point
    for index, root in enumerate(roots):
        if root is None and highs[index] - lows[index] <= width:
            roots[index] = (lows[index] + highs[index]) / 2
    for index, root in enumerate(roots):
        if root is None:
            raise SimulationError(f"case {index} did not settle between {lows[index]:.4g} and {highs[index]:.4g}")
    return roots


def cell_devices(sim, path):
    """The devices of one cell and its inverter, under a deck path."""
    netlist = sim.netlist
    found = {name: device(netlist, "sram_cell", name, f"{path}.{name}") for name in ("xm13", "xm11", "xp11")}
    for name in ("xp12", "xm12a", "xm12b"):
        found[name] = device(netlist, "cell_inverter", name, f"{path}.xinv.{name}")
    return found


def row_text(sim):
    return sim.levels(ROOT / "cells" / "sram_row.spice")


def cell_row_text(sim):
    """The row's netlist and a copy of it, model_row, that keeps its footer and bypass but only cell 15.

    A write deck of one cell then runs about five times faster, and the wires and the other
    cells come back as the extracted load of VL1.
    """
    text = row_text(sim)
    found = re.search(r"^\.subckt sram_row .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError("no sram_row subcircuit in cells/sram_row.spice")
    kept = [line for line in found.group(0).splitlines()
            if not re.match(r"xc(\d+)\s", line, re.I) or line.lower().startswith("xc15 ")]
    kept[0] = re.sub(r"^\.subckt sram_row", ".subckt model_row", kept[0], flags=re.I)
    return text + "\n" + "\n".join(kept)


# timing chain

def traces(path):
    """Columns of an ngspice wrdata file: the time, then each vector's values."""
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"{path} holds no samples")
    return [row[0] for row in rows], [[row[column] for row in rows] for column in range(1, len(rows[0]), 2)]


def timing(sim):
    """Control, sense and word-line delays of a read, and the word line and bypass line of a write after a read,
    from the control bench circuit.

    The write's word line (row 10) is kept from its rise until the boost has settled, and the read's bypass line
    (row 5) around its fall, both on times measured from the word line's rise at half the supply.
    """
    body = sim.circuit("benches/control.sp")

    # load the written word line with a row of cells and its wire
    # The control bench hangs a replica on every word line. It is heavier than a row of cells, and the
    # boost settled on it about 18 mV lower at ss than on the cell bench's row.
    replica_load = re.compile(r"^xload10 wl10 0 wl_replica$", re.M | re.I)
    if not replica_load.search(body):
        raise SimulationError("benches/control.sp no longer loads wl10 with a replica")
    idle = " ".join("0" for _ in range(15))
    row = ["xrow10 " + " ".join("vdd" for _ in range(16)) + " wl10 byp10 vl1_10 vdd 0 sram_row",
           "xwires10 " + " ".join("vdd" for _ in range(16)) + f" wl10 {idle} byp10 {idle} vl1_10 {idle} 0 array_wires"]
    row += [f".ic v(xrow10.xc{column}.a)=0 v(xrow10.xc{column}.b)={{vdd}}" for column in range(16)]
    body = "\n".join([replica_load.sub("\n".join(row), body), row_text(sim),
                      sim.levels(ROOT / "cells" / "array_wires.spice")])
    control = """
save clk vdd wl5 wl10 wl_en sae vwl byp5 boost wr_clr
tran 5p 40n 0 20p
let supply = v(vdd)[0]
let half = supply/2
let boost_mark = supply + 0.05
meas tran clk_read when v(clk)=$&half rise=3
meas tran en_read when v(wl_en)=$&half rise=1 from=21.9n
meas tran wl_read when v(wl5)=$&half rise=1
meas tran sae_read when v(sae)=$&half rise=1
let low10 = supply*0.1
let high90 = supply*0.9
meas tran sae_low when v(sae)=$&low10 rise=1
meas tran sae_high when v(sae)=$&high90 rise=1
meas tran wl_write when v(wl10)=$&half rise=1
meas tran boost_up when v(vwl)=$&boost_mark rise=1
meas tran kick when v(boost)=$&half rise=1
meas tran read_end when v(byp5)=$&half fall=1
meas tran clear when v(wr_clr)=$&half rise=1
meas tran clear_end when v(wl10)=$&half fall=1
meas tran clk_next when v(clk)=$&half rise=4
let boost_settled = boost_up + 1n
meas tran v_boost find v(wl10) at=$&boost_settled
let t_control_ns = (en_read - clk_read) * 1e9
let t_sense_ns = (sae_read - en_read) * 1e9
let t_wl_ns = (wl_read - en_read) * 1e9
let t_sae_rise_ns = (sae_high - sae_low) * 1e9
let t_kick_ns = (boost_up - wl_write) * 1e9
let t_boost_ns = (kick - wl_write) * 1e9
let t_settled_ns = (boost_settled - wl_write) * 1e9
let t_read_end_ns = (read_end - wl_write) * 1e9
let t_clear_ns = (clear - wl_write) * 1e9
let t_clear_end_ns = (clear_end - wl_write) * 1e9
let period_ns = (clk_next - clk_read) * 1e9
print t_control_ns t_sense_ns t_wl_ns t_sae_rise_ns t_kick_ns t_boost_ns t_settled_ns t_read_end_ns v_boost
print t_clear_ns t_clear_end_ns period_ns
wrdata control_lines.dat v(wl10) v(byp5)
let wl_write_ns = wl_write * 1e9
print wl_write_ns
"""
    names = ("t_control_ns", "t_sense_ns", "t_wl_ns", "t_sae_rise_ns", "t_kick_ns", "t_boost_ns", "t_settled_ns",
             "t_read_end_ns", "v_boost", "t_clear_ns", "t_clear_end_ns", "period_ns", "wl_write_ns")
    found = sim.run("timing", "control, decoder and sense delay of a read, word line of a write", body, control, names)
    found = {name: found[name] for name in names}

    # keep the lines on times from the write's word line at half the supply
    times, (word_line, bypass) = traces(Path(sim.folder) / "control_lines.dat")
    times = [time * 1e9 - found["wl_write_ns"] for time in times]
    found["word_line"] = [(time, level) for time, level in zip(times, word_line)
                          if -LINE_LEAD_NS <= time <= found["t_settled_ns"]]
    read_end = found["t_read_end_ns"]
    found["bypass"] = [(time, level) for time, level in zip(times, bypass)
                       if read_end - LINE_LEAD_NS <= time <= read_end + LINE_LEAD_NS]
    return found


# wire and device loads

def capacitances(sim):
    """Bitline, neighbour, VL1 and word-line capacitance of the extracted array with its column periphery,
    and of one schematic row and one schematic cell, and the coupling of the word line into VL1.

    Each capacitance is the charge that a source gives its node for a small step, less the
    current it drew before the step. Every cell starts holding a 1 from .ic, as in the write-1
    that the cell bench times, where the other 15 cells of the row hold 1; an AC run instead
    took the cells at whatever operating point ngspice found, often their metastable point.
    """
    columns = range(16)
    steps = {"bl": 0.5, "vl1": 1.2, "wl": 1.9}
    stop = max(steps.values()) + CHARGE_WINDOW_NS + 0.2

    def stepped(node, level, kind):
        at = steps[kind]
        return (f"pwl(0 {{{level}}} {at}n {{{level}}} {at + 0.1:.4g}n {{{level}+{CHARGE_STEP}}})"
                if node else f"dc {{{level}}}")

    word_lines = " ".join("0" for _ in range(15)) + " wl15"
    lines = ["vsupply vdd 0 {vdd}",
             "xarray " + " ".join(f"bl{c}" for c in columns) + f" {word_lines} " + " ".join("0" for _ in range(16))
             + " " + " ".join(f"vl1_{r}" for r in range(16)) + " vdd vdd 0 sram_array",
             f"vvl1 vl1_15 0 {stepped(True, 0, 'vl1')}",
             f"vwl15 wl15 0 {stepped(True, 0, 'wl')}",
             "vreference vref 0 {vdd-%g}" % VREF_DROP]
    for c in columns:
        lines.append(f"vbl{c} bl{c} 0 {stepped(c == 15, f'vdd-{VREF_DROP}', 'bl')}")
        lines.append(f"xwrite{c} 0 0 vdd 0 0 bl{c} vdd 0 write_driver")
        lines.append(f"xsense{c} bl{c} vref 0 dout{c} vdd 0 sense_amp")
    lines += [f".ic v(xarray.xrow{r}_xc{c}_a)={{vdd}} v(xarray.xrow{r}_xc{c}_b)=0" for r in range(16) for c in columns]

    # one schematic row and its one-cell copy, for what the cell decks already hold
    lines.append(cell_row_text(sim))
    lines.append("xrow " + " ".join(f"rbl{c}" for c in columns) + " 0 0 rvl1 vdd 0 sram_row")
    for c in columns:
        lines.append(f"vrbl{c} rbl{c} 0 {stepped(c == 15, f'vdd-{VREF_DROP}', 'bl')}")
        lines.append(f".ic v(xrow.xc{c}.a)={{vdd}} v(xrow.xc{c}.b)=0")
    lines.append(f"vrvl1 rvl1 0 {stepped(True, 0, 'vl1')}")
    lines.append("xcellrow " + " ".join("vdd" for _ in range(15)) + " cbl15 cwl 0 cvl1 vdd 0 model_row")
    lines += ["vcbl15 cbl15 0 dc {vdd}", f"vcwl cwl 0 {stepped(True, 0, 'wl')}", f"vcvl1 cvl1 0 {stepped(True, 0, 'vl1')}",
              ".ic v(xcellrow.xc15.a)={vdd} v(xcellrow.xc15.b)=0"]

    # each capacitance is read at its source over the window after its node's step
    reads = {"c_bl": ("vbl15", "bl"), "c_couple": ("vbl14", "bl"), "c_bl_row": ("vrbl15", "bl"),
             "c_vl1": ("vvl1", "vl1"), "c_vl1_row": ("vrvl1", "vl1"), "c_vl1_cell": ("vcvl1", "vl1"),
             "c_wl": ("vwl15", "wl"), "c_wl_cell": ("vcwl", "wl"),
             "c_wl_vl1": ("vvl1", "wl"), "c_wl_vl1_cell": ("vcvl1", "wl")}
    control = [f"tran 2p {stop:.4g}n 0 20p"]
    for name, (source, kind) in reads.items():
        start, end = steps[kind], steps[kind] + CHARGE_WINDOW_NS
        control += [f"meas tran q_{name} integ i({source}) from={start}n to={end}n",
                    f"meas tran i_{name} find i({source}) at={start}n",
                    f"let {name} = abs(q_{name} - i_{name} * {CHARGE_WINDOW_NS}e-9) / {CHARGE_STEP}",
                    f"print {name}"]
    names = tuple(reads)
    found = sim.run("capacitance", "bitline, VL1 and word-line capacitance, extracted array", "\n".join(lines),
                    "\n".join(control), names)
    return {name: found[name] for name in names}


# cell read current

def read_current(sim, table):
    """Read current of a 0-cell in an all-zero row at the sense level, and the leakage of an unselected 0-cell.

    Every cell starts at 0 from .ic and settles for 2 ns. An operating point alone left the cells
    of the unselected row at their metastable point, which understated the leakage by about 15%.
    """
    columns = range(16)
    lines = [row_text(sim), "vsupply vdda 0 {vdd}", "vwl wl 0 {vdd}", "vbyp byp 0 {vdd}",
             "xrow " + " ".join(f"bl{c}" for c in columns) + " wl byp vl1 vdda 0 sram_row",
             "xidle " + " ".join(f"ibl{c}" for c in columns) + " 0 0 ivl1 vdda 0 sram_row"]
    for c in columns:
        lines.append(f"vbl{c} bl{c} 0 {{vdd-{VREF_DROP}}}")
        lines.append(f"vibl{c} ibl{c} 0 {{vdd}}")
        lines.append(f".ic v(xrow.xc{c}.a)=0 v(xrow.xc{c}.b)={{vdd}}")
        lines.append(f".ic v(xidle.xc{c}.a)=0 v(xidle.xc{c}.b)={{vdd}}")
    devices = {name: item for name, item in cell_devices(sim, "xrow.xc15").items() if name in ("xm13", "xm11")}
    cases = shifts(devices, "xm13")

    def settled(vector):
        return f"{vector}[length(time)-1]"

    control = ["tran 5p 2n", f"let i_read = -{settled('i(vbl15)')}", f"let i_off = -{settled('i(vibl15)')}",
               f"let v_vl1 = {settled('v(vl1)')}", f"let a_idle = {settled('v(xidle.xc15.a)')}",
               "print i_read i_off v_vl1 a_idle"]
    for index, case in enumerate(cases):
        control += [case.alter(table), "tran 5p 2n", f"let i_case{index} = -{settled('i(vbl15)')}", f"print i_case{index}",
                    case.alter(table, undo=True)]
    names = ["i_read", "i_off", "v_vl1", "a_idle"] + [f"i_case{index}" for index in range(len(cases))]
    found = sim.run("read_current", "cell read current, all-zero row", "\n".join(lines), "\n".join(control), names)
    if found["a_idle"] > 0.1:
        raise SimulationError(f"the unselected 0-cell rests at {found['a_idle']:.3f} V, not at 0")
    return {"i_read": found["i_read"], "i_off": found["i_off"], "v_vl1": found["v_vl1"],
            "cases": [(case, found[f"i_case{index}"]) for index, case in enumerate(cases)]}


# sense amplifier

def sense_copy(index, vdd, vin, c_bl, sae_source):
    return [f"xsa{index} bl{index} ref{index} sae{index} dout{index} vdd 0 sense_amp",
            f"vbl{index} bls{index} 0 {vin}",
            f"rbl{index} bls{index} bl{index} 1k",
            f"cbl{index} bl{index} 0 {c_bl:.4g}",
            f"vref{index} refs{index} 0 {vdd - VREF_DROP:.6g}",
            f"rref{index} refs{index} ref{index} 200",
            f"cref{index} ref{index} 0 1p",
            f"vsae{index} saes{index} 0 {sae_source}",
            f"rsae{index} saes{index} sae{index} 100",
            f"cout{index} dout{index} 0 20f"]


def sense_offset(sim, table, vdd, c_bl, rise_ns):
    """Input offset of the sense amplifier, nominal and with each bl-side device shifted."""
    netlist = sim.netlist
    names = ("xsm_bl", "xin_bl", "xnl_bl", "xpl_bl", "xrs_bl", "xbp_set", "xbn_set")
    devices = {name: device(netlist, "sense_amp", name, f"xsa@.{name}") for name in names}
    cases = [None] + shifts(devices, "xin_bl", parameters=("delvto",))
    cases += [Shift(f"{name}_factuo", devices[name], "factuo", 1.0) for name in ("xin_bl", "xnl_bl")]
    sae = f"pwl(0 0 0.5n 0 {0.5 + rise_ns:.4g}n {{vdd}})"

    def decide(values, name):
        lines = ["vsupply vdd 0 {vdd}"]
        control = []
        for index, value in enumerate(values):
            lines += sense_copy(index, vdd, vdd - VREF_DROP + value, c_bl, sae)
            if cases[index] is not None:
                control.append(cases[index].placed(index).alter(table))
        control += ["tran 5p 1.6n"]
        control += [f"let d{index} = v(xsa{index}.out_bl)[length(time)-1] - v(xsa{index}.out_ref)[length(time)-1]"
                    for index in range(len(values))]
        control += [f"print d{index}" for index in range(len(values))]
        found = sim.run(name, "sense amplifier decisions", "\n".join(lines), "\n".join(control),
                        [f"d{index}" for index in range(len(values))])
        return [found[f"d{index}"] for index in range(len(values))]

    # find which side a bitline above vref drives
    above = decide([OFFSET_RANGE] * len(cases), "sense_polarity")
    below = decide([-OFFSET_RANGE] * len(cases), "sense_polarity_low")
    if any(a * b >= 0 for a, b in zip(above, below)):
        raise SimulationError(f"sense amplifier gave the same decision {OFFSET_RANGE} V above and below vref")
    counter = [0]

    def step(values):
        counter[0] += 1
        found = decide(values, f"sense_offset_{counter[0]}")
        return [(value > 0) == (sign > 0) for value, sign in zip(found, above)]

    offsets = bisect(step, len(cases), -OFFSET_RANGE, OFFSET_RANGE, 12)
    return {"offset": offsets[0], "cases": list(zip(cases[1:], offsets[1:]))}


def sense_resolution(sim, vdd, c_bl, rise_ns, slope, window_ns, tail_scales=()):
    """Sampled input, resolution and output delay of a read 0 on a falling bitline and of a read 1.

    A read-0 bitline falls at slope (V/ns) from the word line on, window_ns before sae, at a
    quarter to twice the nominal current, and at the currents of tail_scales. A read-1 bitline
    sits a droop below vdd.
    """
    scales = (0.25, 0.5, 1.0, 2.0)
    droops = (0.12, 0.09, 0.06, 0.03, 0.0)
    second = 4.0
    sae = (f"pwl(0 0 0.5n 0 {0.5 + rise_ns:.4g}n {{vdd}} 2.0n {{vdd}} {2.0 + rise_ns:.4g}n 0 "
           f"{second:.4g}n 0 {second + rise_ns:.4g}n {{vdd}})")
    sae_half = second + rise_ns / 2
    start = sae_half - window_ns
    lines = ["vsupply vdd 0 {vdd}"]
    cases = ([("read_0", scale) for scale in scales] + [("read_0_tail", scale) for scale in tail_scales]
             + [("read_1", droop) for droop in droops])
    for index, (kind, value) in enumerate(cases):
        if kind.startswith("read_0"):
            first = vdd - VREF_DROP + 0.3
            fall = vdd / (slope * value)
            source = (f"pwl(0 {first:.6g} 2.4n {first:.6g} 2.5n {vdd:.6g} {start:.4g}n {vdd:.6g} "
                      f"{start + fall:.4g}n 0)")
        else:
            first = vdd - VREF_DROP - 0.3
            source = f"pwl(0 {first:.6g} 2.4n {first:.6g} 2.5n {vdd - value:.6g})"
        lines += sense_copy(index, vdd, source, c_bl, sae)
    control = [f"tran 5p {second + 2.0}n", f"let half = {vdd / 2}"]
    for index in range(len(cases)):
        control += [f"meas tran s{index} when v(sae{index})=$&half rise=2",
                    f"meas tran h{index} when v(xsa{index}.hold_b)=$&half cross=1 from={second}n",
                    f"meas tran o{index} when v(dout{index})=$&half cross=1 from={second}n",
                    f"meas tran g{index} find v(xsa{index}.gate_bl) at=$&s{index}",
                    f"meas tran r{index} find v(xsa{index}.gate_ref) at=$&s{index}",
                    f"let input{index} = abs(g{index} - r{index})",
                    f"let resolve{index} = (h{index} - s{index}) * 1e9",
                    f"let output{index} = (o{index} - h{index}) * 1e9",
                    f"print input{index} resolve{index} output{index}"]
    names = [f"{kind}{index}" for index in range(len(cases)) for kind in ("input", "resolve", "output")]
    found = sim.run("sense_resolution", "sense amplifier resolution", "\n".join(lines), "\n".join(control), names)
    return [{"kind": kind, "value": value, "input": found[f"input{index}"], "resolve": found[f"resolve{index}"],
             "output": found[f"output{index}"]} for index, (kind, value) in enumerate(cases)]


# write-1

def vss_return():
    """Resistance of the row's vss return, as the cell bench carries it from the RC extraction."""
    found = re.search(r"^rvss_return\s+\S+\s+\S+\s+([0-9.]+)\s*$", (ROOT / "benches" / "cell.sp").read_text(),
                      re.M | re.I)
    if not found:
        raise SimulationError("benches/cell.sp no longer gives rvss_return")
    return float(found.group(1))


def resample(points, start, stop):
    """A line's (time, level) points on the LINE_STEP_NS grid from start to stop."""
    times, levels = [time for time, _ in points], [level for _, level in points]
    grid = [start + LINE_STEP_NS * index for index in range(int(round((stop - start) / LINE_STEP_NS)) + 1)]
    found = []
    for time in grid:
        index = min(max(bisect_left(times, time), 1), len(times) - 1)
        (t1, v1), (t2, v2) = (times[index - 1], levels[index - 1]), (times[index], levels[index])
        found.append((time, v1 + (v2 - v1) * (time - t1) / (t2 - t1) if t2 != t1 else v2))
    return found


def pwl(points, offset):
    pairs = [f"{time + offset:.4f}n {level:.6g}" for time, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def word_line(timing_found, vdd, level):
    """The write's word line from the control bench, scaled to settle at level.

    Times run from the rise at half the supply. Above vdd only the kick scales, from the rise of
    the boost signal on, and the row charges as in the macro. Below vdd there is no kick and the
    whole rise scales, so that the line never passes level.
    """
    settled = timing_found["t_settled_ns"]
    points = resample(timing_found["word_line"], -LINE_LEAD_NS, settled)
    if level < vdd:
        return [(time, min(value, vdd) * level / vdd) for time, value in points]
    scale = (level - vdd) / (timing_found["v_boost"] - vdd)
    return [(time, vdd + (value - vdd) * scale if time >= timing_found["t_boost_ns"] else value)
            for time, value in points]


def row_state(sim, vdd, timing_found, loads):
    """Row 15 from the clear phase that writes its cell 15 to 0 up to the rise of the write-1's word line.

    The macro writes the cell 0, reads the row and then writes it 1, one clock period apart, as
    the cell bench does. The cell's fall from 1 leaves the node between the two M12 devices
    below ground (about -0.38 V at ss, -40 C), which speeds the next write-1 by about 5%, and the
    bypass fall at the end of the read pulls VL1 below ground (about -0.13 V). Both states are
    carried over. The read itself is left out, since it moves them by under 0.03 V.
    Neighbours hold 1 throughout.
    """
    columns = range(16)
    before = 2 * timing_found["period_ns"]
    clear, clear_end = timing_found["t_clear_ns"] - before, timing_found["t_clear_end_ns"] - before
    read_end = timing_found["t_read_end_ns"]
    origin = clear - LINE_LEAD_NS
    stop = -LINE_LEAD_NS - origin
    c_vl1 = max(loads["c_vl1"] - loads["c_vl1_row"], 0)
    bypass = resample(timing_found["bypass"], read_end - LINE_LEAD_NS, read_end + LINE_LEAD_NS)

    # The clear phase is drawn with ideal 0.1 ns edges, because only the cell's fall from 1
    # matters here, not how fast the driver and the word line get there.
    edge = 0.1
    word_line = f"pwl(0 {{vdd}} {clear_end - origin:.4f}n {{vdd}} {clear_end - origin + edge:.4f}n 0)"
    bitline = (f"pwl(0 {{vdd}} {clear - origin:.4f}n {{vdd}} {clear - origin + edge:.4f}n 0 "
               f"{clear_end - origin + edge:.4f}n 0 {clear_end - origin + 2 * edge:.4f}n {{vdd}})")
    lines = [row_text(sim), "vsupply vdd 0 {vdd}",
             f"vbyp byp 0 {pwl([(origin, vdd)] + bypass, -origin)}",
             f"vwl wl 0 {word_line}", f"vbl15 bl15 0 {bitline}",
             "xrow " + " ".join(f"bl{c}" for c in columns) + " wl byp vl1 vdd row_vss sram_row",
             f"rvss_return row_vss 0 {vss_return():g}",
             f"cvl1 vl1 0 {c_vl1:.4g}", ".ic v(vl1)=0"]
    for c in columns:
        lines.append(f".ic v(xrow.xc{c}.a)={{vdd}} v(xrow.xc{c}.b)=0")
        if c != 15:
            lines.append(f"vbl{c} bl{c} 0 {{vdd}}")

    def settled(vector):
        return f"{vector}[length(time)-1]"

    control = [f"tran 20p {stop:.4f}n", f"let vl1_start = {settled('v(vl1)')}",
               f"let a_start = {settled('v(xrow.xc15.a)')}", f"let b_start = {settled('v(xrow.xc15.b)')}",
               f"let mid_start = {settled('v(xrow.xc15.xinv.mid)')}", "let neighbours_at_one = 0"]
    for c in range(15):
        control.append(f"let neighbours_at_one = neighbours_at_one + ({settled(f'v(xrow.xc{c}.a)')} gt {0.9 * vdd:.6g})"
                       f" * ({settled(f'v(xrow.xc{c}.b)')} lt {0.1 * vdd:.6g})")
    control.append("print vl1_start a_start b_start mid_start neighbours_at_one")
    names = ("vl1_start", "a_start", "b_start", "mid_start", "neighbours_at_one")
    found = sim.run("row_state", "row from a write-0 through a read, up to the write-1's word line", "\n".join(lines),
                    "\n".join(control), names)
    if found["neighbours_at_one"] != 15 or found["a_start"] > 0.1 * vdd or found["b_start"] < 0.9 * vdd:
        raise SimulationError(f"the row is not in its write-1 state after the read: {found}")
    return {name: found[name] for name in names}


def write_times(sim, vdd, timing_found, loads, state, levels, alters=(), name="write", header=None):
    """Write-1 time of the 0-cell of a one-cell row at each boosted word-line level, NEVER_WRITTEN where it stays.

    alters hold the control lines that shift devices of the copies, and header a sampled corner
    header that takes the place of the sign-off one.
    """
    c_bl = max(loads["c_bl"] - loads["c_bl_row"], 0)
    c_couple = max(loads["c_wl_vl1"] - loads["c_wl_vl1_cell"], 0)
    c_vl1 = max(loads["c_vl1"] - loads["c_vl1_cell"] - c_couple, 0)
    stop = LINE_LEAD_NS + WRITE_LIMIT_NS + 0.3
    resistance = vss_return()
    bitlines = " ".join("vdd" for _ in range(15))
    lines = [cell_row_text(sim), "vsupply vdd 0 {vdd}"]
    for index, level in enumerate(levels):
        lines += [f"xrow{index} {bitlines} bl{index} wl{index} 0 vl1_{index} vdd row_vss{index} model_row",
                  f"rvss_return{index} row_vss{index} 0 {resistance:g}",
                  f"cvl1_{index} vl1_{index} 0 {c_vl1:.4g}",
                  f"cwl_vl1_{index} wl{index} vl1_{index} {c_couple:.4g}",
                  f"cbl{index} bl{index} 0 {c_bl:.4g}",
                  f"xwrite{index} vdd vdd 0 vdd 0 bl{index} vdd 0 write_driver",
                  f"vwl{index} wl{index} 0 {pwl(word_line(timing_found, vdd, level), LINE_LEAD_NS)}",
                  f".ic v(xrow{index}.xc15.a)={state['a_start']:.6g} v(xrow{index}.xc15.b)={state['b_start']:.6g} "
                  f"v(vl1_{index})={state['vl1_start']:.6g} v(xrow{index}.xc15.xinv.mid)={state['mid_start']:.6g}"]
    control = list(alters) + [f"tran 20p {stop:.4g}n", f"let half = {vdd / 2}", f"let high = {0.9 * vdd}"]
    for index in range(len(levels)):
        control += [f"let a{index} = -1",
                    f"meas tran w{index} when v(wl{index})=$&half rise=1",
                    f"meas tran a{index} when v(xrow{index}.xc15.a)=$&high rise=1",
                    f"if (a{index} > 0)",
                    f"let t{index} = (a{index} - w{index}) * 1e9",
                    "else",
                    f"let t{index} = {NEVER_WRITTEN}",
                    "end",
                    f"print t{index}"]
    found = sim.run(name, "write-1 of a 0-cell", "\n".join(lines), "\n".join(control),
                    [f"t{index}" for index in range(len(levels))],
                    may_fail=[f"a{index}" for index in range(len(levels))], header=header)
    return [found[f"t{index}"] for index in range(len(levels))]


def level_search(times, vdd, boost, count):
    """Lowest boosted level of each of count copies at which its cell writes within WRITE_LIMIT_NS.

    times maps a list of levels, one a copy, to their write times.
    """
    # search on 1/t, which is smooth in the level
    def margins(levels):
        return [1 / time - 1 / WRITE_LIMIT_NS if time < NEVER_WRITTEN else None for time in times(levels)]

    nominal_times = times([boost] * count)
    known = [1 / time - 1 / WRITE_LIMIT_NS if time <= WRITE_LIMIT_NS else None for time in nominal_times]
    highs = [boost if value is not None else boost + 0.3 for value in known]
    # Secant and halving steps alternate at worst, so 20 steps bring a bracket of up to 1.2 V under
    # LEVEL_WIDTH. The search ends as soon as every case has settled.
    levels = secant_search(margins, [vdd / 2] * count, highs, known, WRITE_TOLERANCE, LEVEL_WIDTH, WRITE_STEPS)
    if min(levels) < vdd / 2 + 0.01:
        raise SimulationError("a write-1 level search ended at the foot of its range")
    return nominal_times, levels


def write_margin(sim, table, vdd, timing_found, loads):
    """Lowest boosted word-line level at which a 0-cell is written to 1 within 3 ns, nominal and shifted.

    The cell starts from the row's state after a read, and its word line is the control bench's.
    """
    devices = cell_devices(sim, "xrow@.xc15")
    devices["xfoot"] = device(ROOT / "cells" / "sram_row.spice", "sram_row", "xfoot", "xrow@.xfoot")
    cases = [None] + shifts({name: devices[name] for name in ("xm13", "xm11")}, "xm13")
    cases += [Shift(f"{name}_delvto", devices[name], "delvto", 1.0) for name in ("xp11", "xp12", "xm12a", "xm12b", "xfoot")]
    alters = [case.placed(index).alter(table) for index, case in enumerate(cases) if case is not None]
    state = row_state(sim, vdd, timing_found, loads)
    counter = [0]

    def times(levels):
        counter[0] += 1
        return write_times(sim, vdd, timing_found, loads, state, levels, alters, f"write_{counter[0]}")

    boost = timing_found["v_boost"]
    nominal_times, levels = level_search(times, vdd, boost, len(cases))
    return {"v_boost": boost, "t_write1_ns": nominal_times[0], "level": levels[0], "state": state,
            "cases": [(case, level, time) for case, level, time in zip(cases[1:], levels[1:], nominal_times[1:])]}


# read-0 disturb

def disturb(sim, table, vdd, timing_found, loads):
    """Peak of node A in a 0-cell of an all-zero row read, and the trip point of its inverter."""
    columns = range(16)
    start = 0.5
    high = timing_found["t_sense_ns"] - timing_found["t_wl_ns"] + 0.3
    c_bl = max(loads["c_bl"] - loads["c_bl_row"], 0)
    c_vl1 = max(loads["c_vl1"] - loads["c_vl1_row"], 0)
    lines = [row_text(sim), "vsupply vdd 0 {vdd}",
             "vbyp byp_source 0 pwl(0 0 0.3n 0 0.35n {vdd})", "rbyp byp_source byp 1k",
             f"vsel sel_source 0 pwl(0 {{vdd}} {start}n {{vdd}} {start + 0.05}n 0 {start + high:.4g}n 0 "
             f"{start + high + 0.05:.4g}n {{vdd}})", "rsel sel_source sel 100",
             "xwl sel wl vdd vdd 0 wl_driver",
             "xrow " + " ".join(f"bl{c}" for c in columns) + " wl byp vl1 vdd 0 sram_row",
             f"cvl1 vl1 0 {c_vl1:.4g}",
             "xinverter tin tout vdd 0 cell_inverter", "vtin tin 0 0"]
    for c in columns:
        lines += [f"cbl{c} bl{c} 0 {c_bl:.4g}", f".ic v(bl{c})={{vdd}} v(xrow.xc{c}.a)=0 v(xrow.xc{c}.b)={{vdd}}"]
    cell = cell_devices(sim, "xrow.xc15")
    peak_cases = shifts({name: cell[name] for name in ("xm13", "xm11")}, "xm11")
    peak_cases.append(Shift("xp11_delvto", cell["xp11"], "delvto", 1.0))
    inverter = {name: device(sim.netlist, "cell_inverter", name, f"xinverter.{name}") for name in ("xp12", "xm12a", "xm12b")}
    trip_cases = [Shift(f"{name}_delvto", item, "delvto", 1.0) for name, item in inverter.items()]
    stop = start + high + 0.6

    def peak(label):
        return [f"tran 5p {stop:.4g}n", f"meas tran {label} max v(xrow.xc15.a) from=0 to={stop:.4g}n", f"print {label}"]

    def trip(label):
        return [f"dc vtin 0 {vdd} 0.002", f"meas dc {label} when v(tout)=v(tin)", f"print {label}"]

    control = peak("peak") + trip("trip")
    for index, case in enumerate(peak_cases):
        control += [case.alter(table)] + peak(f"peak{index}") + [case.alter(table, undo=True)]
    for index, case in enumerate(trip_cases):
        control += [case.alter(table)] + trip(f"trip{index}") + [case.alter(table, undo=True)]
    names = (["peak", "trip"] + [f"peak{index}" for index in range(len(peak_cases))]
             + [f"trip{index}" for index in range(len(trip_cases))])
    found = sim.run("disturb", "read-0 disturb and trip point", "\n".join(lines), "\n".join(control), names)
    return {"peak": found["peak"], "trip": found["trip"],
            "peak_cases": [(case, found[f"peak{index}"]) for index, case in enumerate(peak_cases)],
            "trip_cases": [(case, found[f"trip{index}"]) for index, case in enumerate(trip_cases)]}


# transistor read of the whole macro

def transistor_read(sim, vdd):
    """Read access of the whole macro on the extracted array, the read bench's circuit on a short pattern."""

    stimulus = ROOT / "benches" / "stimulus"
    schedule = json.loads((stimulus / "model_read.json").read_text())

    # the pattern's stimulus comes after power_up.spice, so its .ic lines set the preset rows
    text = sim.levels(ROOT / "benches" / "read.sp", swap={stimulus / "read.spice": stimulus / "model_read.spice"})
    if "wrdata read.dat" not in text:
        raise SimulationError("the read bench no longer writes read.dat")
    body, control = text.split("\n.control", 1)
    control = control.split("\n.endc", 1)[0]

    # save the rails of the rows that this pattern accesses
    rows = figures.accessed_rows(schedule)
    lines = []
    for line in control.splitlines():
        if line.startswith("wrdata read.dat"):
            vectors = [vector for vector in line.split()[2:] if not re.fullmatch(r"xdut\.(vl1_|byp)\d+", vector)]
            vectors += [f"xdut.{rail}{row}" for rail in ("vl1_", "byp") for row in rows]
            line = "wrdata model_read.dat " + " ".join(vectors)
        lines.append(line)
    control = "\n".join(lines)
    sim.run("transistor_read", "whole-macro read, extracted array", body, control)
    trace, dout = figures.read_trace(Path(sim.folder) / "model_read.dat", schedule)
    return figures.read_figures(trace, dout, schedule, vdd)
