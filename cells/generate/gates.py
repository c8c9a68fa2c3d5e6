#!/usr/bin/env python3
"""Transistor-level gate helpers for the generated control netlists"""

def dev(name, d, g, s, kind, w, l=None):
    if kind == "n":
        l = l or 0.13
        b = "vss"; model = "sg13_lv_nmos"
    else:
        l = l or 0.15
        b = "vdd"; model = "sg13_lv_pmos"
    area = w * 0.34
    per = 2 * w + 0.68
    return (f"x{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u as={area:.2f}p ad={area:.2f}p "
            f"ps={per:.2f}u pd={per:.2f}u")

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
