#!/usr/bin/env python3
"""Standby leakage budget of the macro, block by block"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 1.32
VREF = VDD - 0.1
BITS = 256
LIMIT_PA_PER_BIT = 700
SLEEP_BUDGET_PA_PER_BIT = 480

# search for the level of floating bitlines: residual current of one bitline and scale of the search (A)
FLOAT_RESIDUAL = 1e-12
FLOAT_SCALE = 1e-10
FLOAT_STEPS = 20
CELL_FILES = ("control", "row_decoder", "wl_driver", "wl_boost", "wl_replica", "sense_delay", "sense_amp",
              "write_driver", "cell_inverter", "sram_cell", "sram_row", "sram_array", "sram5t_16x16")

# The kit's models as signoff loads them at ff. KLU is left out, because it cannot take a .nodeset.
HEADER = f"""* standby leakage at ff, 85 C, {VDD} V
.lib {KIT}/models/cornerMOSlv.lib mos_ff
.lib {KIT}/models/cornerMOShv.lib mos_ff
.lib {KIT}/models/cornerRES.lib res_bcs
.lib {KIT}/models/cornerCAP.lib cap_bcs
.lib {KIT}/models/cornerHBT.lib hbt_bcs
.lib {KIT}/models/cornerDIO.lib dio_ff
.option method=gear
.temp 85
.param vdd={VDD}
"""

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {KIT}/osdi/mosvar.osdi
osdi {KIT}/osdi/psp103.osdi
osdi {KIT}/osdi/psp103_nqs.osdi
osdi {KIT}/osdi/r3_cmc.osdi
"""

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Standby as the standby bench leaves it. clk stops low, so the input latches stay open, and
# every word, bypass and boost line is low with the bitlines precharged. From the hold time to
# the next edge the bench drives ce, we and din high and the address to row 11. dout keeps
# whatever the last read left, so half of the sense amplifiers are taken to hold a 1.
STANDBY = {"ce": 1, "we": 1, "address": 11, "din": 1, "dout": 0xAAAA}
CHECKERBOARD = 0xAAAA


def level(bit):
    return VDD if bit else 0.0


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in Path(path).read_text().lower().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_library(paths):
    """Subcircuits of the given files, each as its ports and element lines."""
    library = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                name, ports, body = words[1], words[2:], []
            elif words[0] == ".ends":
                library[name] = (ports, body)
                name = None
            elif name and not words[0].startswith("."):
                body.append(words)
    return library


def split_instance(words):
    """Nodes, model and parameters of an x line."""
    named = [index for index, word in enumerate(words) if "=" in word]
    model_at = (named[0] if named else len(words)) - 1
    return words[1:model_at], words[model_at], words[model_at + 1:]


def flatten(library, name, nodes, path=""):
    """Kit devices and capacitors of a subcircuit, named by instance path, on top-level nodes.

    Internal nodes are joined with underscores, as in the extracted array (xrow0_xc0_a).
    """
    ports, body = library[name]
    mapping = dict(zip(ports, nodes))

    def top(node):
        return mapping.get(node, node if node == "0" or not path else f"{path}_{node}")

    leaves = []
    for words in body:
        here = f"{path}_{words[0]}" if path else words[0]
        if words[0].startswith("x"):
            pins, model, parameters = split_instance(words)
            if model in library:
                leaves += flatten(library, model, [top(pin) for pin in pins], here)
            else:
                leaves.append((here, model, [top(pin) for pin in pins], parameters))
        elif words[0][0] in "cr":
            leaves.append((here, words[0][0], [top(pin) for pin in words[1:3]], words[3:]))
    return leaves


class Block:
    """One block in one standby state. Each pin is (volts, supply that feeds it in the macro).

    cut is (gate, rail, node): every MOS device with that gate has its channel end on the rail
    moved to the node, which nothing else drives.
    """

    def __init__(self, name, title, cell, count, pins, nodeset=None, checks=None, cut=None):
        self.name, self.title, self.cell, self.count = name, title, cell, count
        self.pins = pins
        self.nodeset = nodeset or {}
        self.checks = checks or []
        self.cut = cut


def deck(block, library, probed=True):
    """A DC deck of the block with a 0 V probe in every terminal of every MOS device."""
    leaves = flatten(library, block.cell, library[block.cell][0])

    # cut the channel of each gated device from its rail
    if block.cut:
        gate, rail, node = block.cut
        for _, model, nodes, _ in leaves:
            if model in MOS and nodes[1] == gate:
                for terminal in (0, 2):
                    if nodes[terminal] == rail:
                        nodes[terminal] = node

    lines, devices = [HEADER], []
    for index, (path, model, nodes, parameters) in enumerate(leaves):
        if model in MOS and probed:
            probes = [f"p{index}{terminal}" for terminal in "dgsb"]
            lines += [f"v{probe} {node} {probe} 0" for node, probe in zip(nodes, probes)]
            lines.append(f"xm{index} {' '.join(probes)} {model} {' '.join(parameters)}")
            devices.append((index, path, model, nodes))
        elif model in ("c", "r"):
            lines.append(f"{model}{index} {' '.join(nodes)} {' '.join(parameters)}")
        else:
            lines.append(f"x{index} {' '.join(nodes)} {model} {' '.join(parameters)}")
    lines += [f"vpin_{pin} {pin} 0 {volts}" for pin, (volts, _) in block.pins.items()]
    if block.nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={volts}" for node, volts in block.nodeset.items()))
    lines += [".control", "set filetype=ascii", "op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", devices


def read_raw(path):
    """Values of an ASCII operating-point raw file, by node name and by i:source."""
    names, values, section = [], [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith(("Variables:", "Values:")):
            section = line[:-1]
            continue
        fields = line.split()
        if section == "Variables" and fields:
            names.append(fields[1].lower())
        elif section == "Values" and fields:
            values.append(float(fields[-1]))
    if not names or len(names) != len(values):
        raise ValueError(f"{path}: no operating point")
    found = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"i\((.*)\)", name) or re.fullmatch(r"(.*)#branch", name)
        found[f"i:{match.group(1)}" if match else re.sub(r"^v\((.*)\)$", r"\1", name)] = value
    return found


def simulate(block, library, folder, probed=True):
    """Run the block's operating point and return what each supply delivers and each device carries."""
    folder = folder / block.name
    folder.mkdir(parents=True, exist_ok=True)
    text, devices = deck(block, library, probed)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    (folder / "op.raw").unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    failed = any(word in log.lower() for word in ("no convergence", "aborted", "error"))
    if run.returncode != 0 or failed or not (folder / "op.raw").exists():
        sys.exit(f"{block.name}: the operating point failed, see {folder / 'run.log'}")
    values = read_raw(folder / "op.raw")

    def voltage(node):
        return 0.0 if node == "0" else values[node]

    # check the standby state
    for node, low, high in block.checks:
        if not low <= voltage(node) <= high:
            sys.exit(f"{block.name}: {node} at {voltage(node):.3f} V, outside {low} to {high} V")

    # add up what each supply delivers
    supplies = {"vdd": 0.0, "vdda": 0.0, "bench": 0.0}
    for pin, (volts, supply) in block.pins.items():
        if supply and volts:
            supplies[supply] -= values[f"i:vpin_{pin}"]

    # take each device's dissipation over VDD as its share of the leakage
    parts = []
    for index, path, model, nodes in devices:
        currents = [values[f"i:vp{index}{terminal}"] for terminal in "dgsb"]
        power = sum(current * voltage(node) for current, node in zip(currents, nodes))
        forward = 1 if voltage(nodes[0]) >= voltage(nodes[2]) else -1
        parts.append({"path": path, "model": model, "nodes": nodes, "currents": currents,
                      "channel": forward * currents[0], "gate": currents[1], "bulk": currents[3],
                      "share": power / VDD})
    return {"block": block, "vdd": supplies["vdd"], "vdda": supplies["vdda"], "bench": supplies["bench"],
            "gate": sum(abs(part["gate"]) for part in parts), "parts": parts, "values": values}


def blocks(ce=STANDBY["ce"], address=STANDBY["address"], din=STANDBY["din"], dout=STANDBY["dout"]):
    """Every block of the macro in its standby state."""
    high, low = (0.9 * VDD, VDD + 0.01), (-0.01, 0.1 * VDD)
    bits = [address >> bit & 1 for bit in range(4)]
    ground = {"vss": (0, None)}
    result = []

    # control with its latches open
    pins = {"clk": (0, "bench"), "ce": (level(ce), "bench"), "we": (level(STANDBY["we"]), "bench"),
            "sae": (0, None), "wl_rep": (0, None), "vdd": (VDD, "vdd"), **ground}
    pins.update({f"a{bit}": (level(bits[bit]), "bench") for bit in range(4)})
    state = {"act": 0, "act_b": VDD, "act_late": 0, "act_late_b": VDD, "armed": VDD, "armed_b": 0,
             "clear": 0, "clear_b": VDD, "stop": 0, "stop_b": VDD, "wflag": 0, "wflag_b": VDD}
    checks = [(node, *low) for node in ("pre_b", "wl_en", "byp_en", "wr_set", "wr_clr", "boost", "rd", "act")]
    result.append(Block(f"control_ce{ce}", f"control, ce {'high' if ce else 'low'}", "control", 1, pins, state,
                        checks + [("lat_open", *high)]))

    # decoder with its word-line, replica and bypass drivers
    pins = {"wl_en": (0, None), "byp_en": (0, None), "vwl": (VDD, "vdd"), "vdd": (VDD, "vdd"), **ground}
    pins.update({f"a{bit}": (level(bits[bit]), "vdd" if bits[bit] else None) for bit in range(4)})
    lines = [f"wl{row}" for row in range(16)] + [f"byp{row}" for row in range(16)] + ["wl_rep"]
    result.append(Block(f"row_decoder_a{address}", f"row decoder and drivers, row {address}", "row_decoder", 1,
                        pins, {"wl_rail": 0.3}, [(line, *low) for line in lines]))

    # boost, replica load and sense delay
    result.append(Block("wl_boost", "word-line boost", "wl_boost", 1,
                        {"boost": (0, None), "vdd": (VDD, "vdd"), **ground},
                        checks=[("vwl", VDD - 0.01, VDD + 0.01), ("plate", *low)]))
    result.append(Block("wl_replica", "replica word-line load", "wl_replica", 1, {"wl_rep": (0, None), **ground}))
    result.append(Block("sense_delay", "sense delay", "sense_delay", 1,
                        {"wl_rep": (0, None), "rd": (0, None), "vdd": (VDD, "vdd"), **ground},
                        checks=[("sae", *low)]))

    # sense amplifiers, each holding its bit of dout
    ones = bin(dout).count("1")
    for bit, count in ((0, 16 - ones), (1, ones)):
        if not count:
            continue
        pins = {"bl": (VDD, "vdda"), "vref": (VREF, "bench"), "sae": (0, None), "vdd": (VDD, "vdd"), **ground}
        hold = {"hold": level(bit), "hold_b": level(not bit), "dout": level(bit)}
        result.append(Block(f"sense_amp_dout{bit}", f"sense amplifiers holding {bit}", "sense_amp", count, pins,
                            hold, [("dout", *(high if bit else low))]))

    # write drivers with their data latches open
    pins = {"din": (level(din), "bench"), "lat_open": (VDD, "vdd"), "lat_close": (0, None), "wr_set": (0, None),
            "wr_clr": (0, None), "bl": (VDD, "vdda"), "vdd": (VDD, "vdd"), **ground}
    result.append(Block(f"write_driver_din{din}", f"write drivers, din {'high' if din else 'low'}", "write_driver",
                        16, pins, {"q": level(din), "qb": level(not din)}, [("pu_b", *high), ("q", *(high if din else low))]))

    # array with the checkerboard and the precharge on
    pins = {f"bl{column}": (VDD, "vdda") for column in range(16)}
    pins.update({f"wl{row}": (0, None) for row in range(16)})
    pins.update({f"byp{row}": (0, None) for row in range(16)})
    pins.update({"pre_b": (0, None), "vdda": (VDD, "vdda"), **ground})
    cells, checks = {}, []
    for row in range(16):
        word = CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF
        for column in range(16):
            bit = word >> column & 1
            cells[f"xrow{row}_xc{column}_a"] = level(bit)
            cells[f"xrow{row}_xc{column}_b"] = level(not bit)
            checks.append((f"xrow{row}_xc{column}_a", *(high if bit else (-0.01, 0.3))))
    result.append(Block("sram_array", "array", "sram_array", 1, pins, cells, checks))
    return result


def macro(results, library):
    """The whole macro in one operating point, started from the solutions of its blocks."""
    ce, address, din, dout = STANDBY["ce"], STANDBY["address"], STANDBY["din"], STANDBY["dout"]
    pins = {"clk": (0, "bench"), "ce": (level(ce), "bench"), "we": (level(STANDBY["we"]), "bench"),
            "vref": (VREF, "bench"), "vdd": (VDD, "vdd"), "vdda": (VDD, "vdda"), "vss": (0, None)}
    pins.update({f"addr{bit}": (level(address >> bit & 1), "bench") for bit in range(4)})
    pins.update({f"din{bit}": (level(din), "bench") for bit in range(16)})

    # Seed every node with its block's solution. From a partial .nodeset the operating point
    # falls back to gmin stepping, which drops the seeds and leaves every cell at its metastable point.
    nodeset, checks = {}, []
    for words in library["sram5t_16x16"][1]:
        if not words[0].startswith("x"):
            continue
        nodes, model, _ = split_instance(words)
        if model == "sense_amp":
            bit = int(words[0].removeprefix("xsense"))
            result = next(result for result in results if result["block"].name == f"sense_amp_dout{dout >> bit & 1}")
        else:
            result = next(result for result in results if result["block"].cell == model)
        ports = dict(zip(library[model][0], nodes))

        def top(node):
            return ports.get(node, f"{words[0]}_{node}")

        # Leave out the models' internal nodes, because ngspice repeats the whole .nodeset line in its
        # warning for each of them, which took gigabytes of log.
        for node, volts in result["values"].items():
            if re.fullmatch(r"\w+", node) and not re.fullmatch(r"p\d+[dgsb]", node):
                nodeset[top(node)] = volts
        checks += [(top(node), low, high) for node, low, high in result["block"].checks]
    for bit in range(16):
        checks.append((f"dout{bit}", *((0.9 * VDD, VDD + 0.01) if dout >> bit & 1 else (-0.01, 0.1 * VDD))))
    return Block("macro", "whole macro", "sram5t_16x16", 1, pins, nodeset, checks)


def floating_array(array, library, folder):
    """The array with its precharge source cut from vdda and its bitlines left open.

    pre_b stays low as in standby, so the precharge devices join the bitlines through their cut source.
    An operating point of the open bitlines started from the precharged solution lost the cell states in
    Newton's first steps, so their level is found first with the bitlines driven together, by regula falsi
    (Illinois) between ground, where the cells push current out, and VDD, where they draw it. The search
    runs on the inverse hyperbolic sine of the current, which is nearly exponential in the level. The open
    bitlines then start from that level, and each must stay within 1 mV of it.
    """
    template = array["block"]
    pins = {pin: value for pin, value in template.pins.items() if not re.fullmatch(r"bl\d+", pin)}
    nodeset = {node: volts for node, volts in array["values"].items() if re.fullmatch(r"xrow\d+_xc\d+_[ab]", node)}
    cut = ("pre_b", "vdda", "pre_source")

    def run(level):
        driven = dict(pins, **{f"bl{column}": (level, None) for column in range(16)})
        block = Block("sram_array_bitline_search", "array, bitlines driven", "sram_array", 1, driven, nodeset,
                      template.checks, cut)
        current = sum(-value for name, value in simulate(block, library, folder, probed=False)["values"].items()
                      if re.fullmatch(r"i:vpin_bl\d+", name))
        print(f"    bitlines at {level * 1e3:8.3f} mV draw {current * 1e12:10.3f} pA")
        return current, math.asinh(current / FLOAT_SCALE)

    # bracket the level
    low, high = 0.0, VDD
    _, low_value = run(low)
    _, high_value = run(high)
    if not low_value < 0 < high_value:
        sys.exit("sram_array_floating: the bitline current does not change its sign between 0 V and VDD")

    # close in on zero current
    moved, found = None, None
    for step in range(FLOAT_STEPS):
        level = (low * high_value - high * low_value) / (high_value - low_value)
        current, value = run(level)
        if abs(current) < 16 * FLOAT_RESIDUAL:
            found = level
            break
        if value < 0:
            if moved == "low":
                high_value /= 2
            low, low_value, moved = level, value, "low"
        else:
            if moved == "high":
                low_value /= 2
            high, high_value, moved = level, value, "high"
    if found is None:
        sys.exit(f"sram_array_floating: the bitlines still carry {current * 1e12:.2f} pA after "
                 f"{FLOAT_STEPS + 2} operating points")

    # open the bitlines at that level
    start = dict(nodeset, pre_source=found, **{f"bl{column}": found for column in range(16)})
    checks = template.checks + [(f"bl{column}", found - 0.001, found + 0.001) for column in range(16)]
    block = Block("sram_array_floating", "array, bitlines floating", "sram_array", 1, pins, start, checks, cut)
    result = simulate(block, library, folder, probed=False)
    result["level"], result["steps"] = found, step + 3
    return result


def cell_devices(parts, row, column):
    """The six devices of one cell, named as in the cell schematic, found by what they connect."""
    prefix = f"xrow{row}_xc{column}_"
    roles = {("nmos", f"wl{row}", prefix + "a"): "M13", ("nmos", prefix + "b", f"vl1_{row}"): "M11",
             ("pmos", prefix + "b", prefix + "a"): "P11", ("pmos", prefix + "a", prefix + "b"): "P12",
             ("nmos", prefix + "a", prefix + "b"): "M12a", ("nmos", prefix + "a", "vss"): "M12b"}
    found = {}
    for part in parts:
        drain, gate, source, _ = part["nodes"]
        for end in (drain, source):
            role = roles.get((part["model"][-4:], gate, end))
            if role:
                found[role] = part
    if len(found) != 6:
        sys.exit(f"cell {row},{column}: found only {sorted(found)}")
    return found


def array_split(result):
    """What the array draws from vdda and the bitlines, by device role."""
    split = {"precharge devices": 0.0, "bitlines and access devices": 0.0, "cells": 0.0, "footers and bypass": 0.0}
    for part in result["parts"]:
        drain, gate, source, bulk = part["nodes"]
        if part["model"] == "sg13_lv_pmos" and gate == "pre_b":
            role = "precharge devices"
        elif any(re.fullmatch(r"bl\d+", node) for node in (drain, source)):
            role = "bitlines and access devices"
        elif "vdda" in (drain, source, bulk):
            role = "cells"
        else:
            role = "footers and bypass"
        for current, node in zip(part["currents"], part["nodes"]):
            if node == "vdda" or re.fullmatch(r"bl\d+", node):
                split[role] += current
    return split


def budget(results):
    """Rows of the budget: name, copies, vdd, vdda, gate current and run folder."""
    rows = []
    for result in results:
        block = result["block"]
        if block.cell == "sram_array":
            counts = {"precharge devices": 16, "bitlines and access devices": 256, "cells": 256,
                      "footers and bypass": 16}
            for role, drawn in array_split(result).items():
                rows.append((role, counts[role], 0.0, drawn, None, block.name))
            continue
        rows.append((block.title, block.count, result["vdd"] * block.count, result["vdda"] * block.count,
                     result["gate"] * block.count, block.name))
    return rows


def print_budget(results, folder):
    rows = budget(results)
    array = results[-1]
    print(f"Standby budget, pA (gate: sum of gate currents, included in vdd and vdda)")
    print(f"  {'block':36s} {'copies':>6s} {'vdd':>8s} {'vdda':>8s} {'per bit':>8s} {'gate':>7s}  run")
    for name, count, vdd, vdda, gate, run in rows:
        gate_text = f"{gate * 1e12:7.0f}" if gate is not None else f"{'':7s}"
        print(f"  {name:36s} {count:6d} {vdd * 1e12:8.0f} {vdda * 1e12:8.0f} {(vdd + vdda) / BITS * 1e12:8.1f} "
              f"{gate_text}  {folder.name}/{run}")
    periphery = sum(vdd + vdda for name, _, vdd, vdda, _, run in rows if run != "sram_array")
    total_vdd = sum(row[2] for row in rows)
    total_vdda = sum(row[3] for row in rows)
    per_bit = (total_vdd + total_vdda) / BITS * 1e12
    print(f"  {'periphery':36s} {'':6s} {'':8s} {'':8s} {periphery / BITS * 1e12:8.1f}")
    print(f"  {'array':36s} {'':6s} {'':8s} {array['vdda'] * 1e12:8.0f} {array['vdda'] / BITS * 1e12:8.1f}")
    print(f"  {'total':36s} {'':6s} {total_vdd * 1e12:8.0f} {total_vdda * 1e12:8.0f} {per_bit:8.1f}")
    verdict = "met" if per_bit <= LIMIT_PA_PER_BIT else "NOT met"
    print(f"  limit {LIMIT_PA_PER_BIT} pA per bit, {verdict}")
    vl1 = [array["values"][f"vl1_{row}"] * 1e3 for row in range(16)]
    print(f"  VL1 {min(vl1):.1f} to {max(vl1):.1f} mV")
    print()
    return per_bit


def print_whole(whole, per_bit, folder):
    total = (whole["vdd"] + whole["vdda"]) / BITS * 1e12
    print(f"Whole macro in one operating point ({folder.name}/macro): vdd {whole['vdd'] * 1e12:.0f} pA, "
          f"vdda {whole['vdda'] * 1e12:.0f} pA, {total:.1f} pA per bit, {100 * (per_bit / total - 1):+.1f}% for the sum "
          f"of the blocks")
    print()


def print_floating(floating, folder):
    values = floating["values"]
    bitlines = [values[f"bl{column}"] * 1e3 for column in range(16)]
    vl1 = [values[f"vl1_{row}"] * 1e3 for row in range(16)]
    per_bit = floating["vdda"] / BITS * 1e12
    print(f"Array with its bitlines floating ({folder.name}/{floating['block'].name}): precharge source cut "
          f"from vdda, pre_b low, checkerboard")
    print(f"  bitlines {min(bitlines):.1f} to {max(bitlines):.1f} mV, VL1 {min(vl1):.1f} to {max(vl1):.1f} mV, "
          f"precharge source {values['pre_source'] * 1e3:.1f} mV")
    print(f"  level found with the bitlines driven: {floating['level'] * 1e3:.2f} mV, after {floating['steps']} "
          f"operating points")
    print(f"  vdda {floating['vdda'] * 1e12:.0f} pA, {per_bit:.1f} pA per bit")
    verdict = "met" if per_bit <= SLEEP_BUDGET_PA_PER_BIT else "NOT met"
    print(f"  sleep budget {SLEEP_BUDGET_PA_PER_BIT} pA per bit, {verdict}")
    print()


def print_cell(array):
    print("Cell in row 0, device by device, pA (channel from the higher end, gate + in)")
    for column in (0, 1):
        devices = cell_devices(array["parts"], 0, column)
        state = int(array["values"][f"xrow0_xc{column}_a"] > VDD / 2)
        print(f"  holding {state}, node A at {array['values'][f'xrow0_xc{column}_a'] * 1e3:.1f} mV")
        for role in ("M13", "M11", "P11", "P12", "M12a", "M12b"):
            part = devices[role]
            print(f"    {role:5s} channel {part['channel'] * 1e12:7.1f}  gate {part['gate'] * 1e12:6.1f}  "
                  f"share {part['share'] * 1e12:6.1f}")
        drawn = sum(current for current, node in zip(devices["M13"]["currents"], devices["M13"]["nodes"])
                    if node.startswith("bl"))
        supply = sum(current for part in devices.values() for current, node in zip(part["currents"], part["nodes"])
                     if node == "vdda")
        print(f"    from vdda {supply * 1e12:.1f}, from the bitline {drawn * 1e12:.1f}")
    print()


def print_others(results, others):
    print("Other standby states, pA in the macro")
    for other in others:
        chosen = next(result for result in results if result["block"].cell == other["block"].cell)
        for result in (chosen, other):
            count = result["block"].count
            print(f"  {result['block'].title:36s} {(result['vdd'] + result['vdda']) * count * 1e12:8.0f}")
    for result in results:
        if result["block"].cell == "sense_amp":
            print(f"  one of the {result['block'].title:25s} {(result['vdd'] + result['vdda']) * 1e12:8.0f}")
    print()


def print_paths(results, shown=15):
    print("Largest periphery devices, share of the macro's leakage, pA")
    paths = []
    for result in results[:-1]:
        count = result["block"].count
        paths += [(part["share"] * count, result["block"].name, part) for part in result["parts"]]
    paths.sort(key=lambda entry: -entry[0])
    for share, name, part in paths[:shown]:
        print(f"  {share * 1e12:7.0f}  {name:20s} {part['path']:12s} channel {part['channel'] * 1e12:7.0f}  "
              f"gate {part['gate'] * 1e12:6.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array", help="extracted sram_array netlist to use in place of the schematic")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the block netlists")
    parser.add_argument("--out", default=str(ROOT / "build" / "leakage"), help="folder for the runs")
    options = parser.parse_args()
    folder = Path(options.out)
    library = read_library([Path(options.cells) / f"{name}.spice" for name in CELL_FILES])
    array = "schematic array"
    if options.array:
        library.update(read_library([options.array]))
        array = f"extracted array from {options.array}"

    # run every block in its standby state
    print(f"Standby leakage at ff, 85 C, {VDD} V, DC operating points, schematic periphery, {array}")
    results = []
    for block in blocks():
        print(f"  running {block.name}")
        results.append(simulate(block, library, folder))

    # run the blocks whose leakage depends on inputs that standby leaves open
    others = []
    for block in (blocks(ce=0)[0], blocks(address=4)[1], blocks(din=0)[-2]):
        print(f"  running {block.name}")
        others.append(simulate(block, library, folder))

    # run the array with its bitlines floating, as a sleep mode would leave them
    print("  running sram_array_floating")
    floating = floating_array(results[-1], library, folder)
    print()

    # run the whole macro as a check of the split
    print("  running the whole macro")
    whole = simulate(macro(results, library), library, folder, probed=False)
    print()

    per_bit = print_budget(results, folder)
    print_whole(whole, per_bit, folder)
    print_floating(floating, folder)
    print_cell(results[-1])
    print_others(results, others)
    print_paths(results)
    return per_bit


if __name__ == "__main__":
    main()
