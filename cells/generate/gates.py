#!/usr/bin/env python3
"""Transistor-level gate helpers for the generated control netlists"""

import math

# widest finger, and the kit's diffusion lengths at the ends and between two gates (um)
FINGER = 5.0
END = 0.34
SHARED = 0.38

def diffusions(w, fingers):
    """Source and drain areas and perimeters of a fingered device, drawn as the kit's PCell draws it.

    An even count puts the drain on the shared strips inside and the source at both ends.
    """
    finger = w / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END + inner * SHARED)
        per = 2 * (finger * (inner + 1) + END + inner * SHARED)
        return area, area, per, per
    inner = (fingers - 2) / 2
    return (finger * (2 * END + inner * SHARED), finger * SHARED * fingers / 2,
            2 * (finger * (inner + 2) + 2 * END + inner * SHARED), (finger + SHARED) * fingers)

def dev(name, d, g, s, kind, w, l=None):
    if kind == "n":
        l = l or 0.13
        b = "vss"; model = "sg13_lv_nmos"
    else:
        l = l or 0.15
        b = "vdd"; model = "sg13_lv_pmos"

    # split a wide device into fingers, because the kit's model of one wide finger does not scale
    # with width
    fingers = math.ceil(w / FINGER - 1e-9)
    source, drain, source_per, drain_per = diffusions(w, fingers)
    count = f" ng={fingers}" if fingers > 1 else ""
    return (f"x{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u{count} as={source:.2f}p ad={drain:.2f}p "
            f"ps={source_per:.2f}u pd={drain_per:.2f}u")

def inv(name, out, a, pw, nw, pl=None, nl=None, prail="vdd"):
    return [dev(name + "_p", out, a, prail, "p", pw, pl), dev(name + "_n", out, a, "vss", "n", nw, nl)]

def nand(name, out, ins, pw, nw, pl=None, prail="vdd"):
    """ins[0] nearest the output; pw is one width for every pull-up, or a (width, length) for each input"""
    sizes = pw if isinstance(pw, (list, tuple)) else [(pw, pl)] * len(ins)
    lines = [dev(f"{name}_p{i+1}", out, x, prail, "p", *size) for i, (x, size) in enumerate(zip(ins, sizes))]
    node = out
    for i, x in enumerate(ins):
        nxt = "vss" if i == len(ins) - 1 else f"{name}_s{i+1}"
        lines.append(dev(f"{name}_n{i+1}", node, x, nxt, "n", nw))
        node = nxt
    return lines

def nor(name, out, ins, pw, nw, pl=None):
    """ins[0] nearest vdd"""
    lines = []
    node = "vdd"
    for i, x in enumerate(ins):
        nxt = out if i == len(ins) - 1 else f"{name}_m{i+1}"
        lines.append(dev(f"{name}_p{i+1}", nxt, x, node, "p", pw, pl))
        node = nxt
    widths = nw if isinstance(nw, (list, tuple)) else [nw] * len(ins)
    lines += [dev(f"{name}_n{i+1}", out, x, "vss", "n", w) for i, (x, w) in enumerate(zip(ins, widths))]
    return lines

def chain(prefix, first, count, tap, pl=0.5):
    lines = []
    prev = first
    for i in range(1, count + 1):
        out = f"{tap}{i}"
        lines.append(dev(f"{prefix}{i}_p", out, prev, "vdd", "p", 0.3, pl))
        lines.append(dev(f"{prefix}{i}_n1", out, prev, f"{out}_s1", "n", 0.3))
        lines.append(dev(f"{prefix}{i}_n2", f"{out}_s1", prev, f"{out}_s2", "n", 0.3))
        lines.append(dev(f"{prefix}{i}_n3", f"{out}_s2", prev, "vss", "n", 0.3))
        prev = out
    return lines, prev

def inv_stacked(name, out, a, pw, nw, pl=None):
    """inverter whose pull-down is two devices in series"""
    return [dev(name + "_p", out, a, "vdd", "p", pw, pl),
            dev(name + "_n1", out, a, f"{name}_s", "n", nw),
            dev(name + "_n2", f"{name}_s", a, "vss", "n", nw)]
