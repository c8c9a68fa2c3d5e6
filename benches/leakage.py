#!/usr/bin/env python3
"""Standby leakage of the cell, device by device"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FOLDER = ROOT / "build" / "leakage"
VDD = 1.32

HEADER = f"""* cell leakage at ff, 85 C, {VDD} V
.lib {KIT}/models/cornerMOSlv.lib mos_ff
.temp 85
.option num_threads=1
.param vdd={VDD}
"""

# one row of the array in standby, checkerboard, precharged bitlines
ROW = """.include {root}/cells/sram_row.spice
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
vwl wl 0 0
vbyp byp 0 0
xrow bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl wl byp vl1 vdda 0 sram_row
.nodeset {states}
.control
op
let cell_pa = -i(vdda) / 16 * 1e12
let bitline_pa = -i(vbl) / 16 * 1e12
let vl1_mv = v(vl1) * 1e3
let even_a = v(xrow.xc0.a)
let odd_a = v(xrow.xc1.a)
print cell_pa bitline_pa vl1_mv even_a odd_a
.endc
.end
"""

# The cell again, with a 0 V source in every terminal, so each device's
# current can be read. Sizes are those of cells/sram_cell.spice and
# cells/cell_inverter.spice.
DEVICES = [
    ("M13", "bl wl a 0", "nmos", 0.4, 0.2),
    ("M11", "a b vl1 0", "nmos", 0.4, 0.13),
    ("P11", "a b vdda vdda", "pmos", 0.15, 0.5),
    ("P12", "b a vdda vdda", "pmos", 0.15, 1.0),
    ("M12a", "b a mid 0", "nmos", 0.2, 0.13),
    ("M12b", "mid a 0 0", "nmos", 0.2, 0.13),
]


def probed_cell(state, vl1):
    lines = ["vdda vdda 0 {vdd}", "vbl bl 0 {vdd}", "vwl wl 0 0", f"vvl1 vl1 0 {vl1}"]
    for name, nodes, kind, width, length in DEVICES:
        drain, gate, source, bulk = nodes.split()
        lines += [f"vd_{name} {drain} {name}_d 0", f"vg_{name} {gate} {name}_g 0", f"vs_{name} {source} {name}_s 0"]
        lines.append(f"x{name} {name}_d {name}_g {name}_s {bulk} sg13_lv_{kind} w={width}u l={length}u "
                     f"as={width * 0.34:.3f}p ad={width * 0.34:.3f}p ps={2 * width + 0.68:.2f}u pd={2 * width + 0.68:.2f}u")
    node_a, node_b = ("0", "{vdd}") if state == 0 else ("{vdd}", "0")
    lines.append(f".nodeset v(a)={node_a} v(b)={node_b}")
    lines += [".control", "op"]
    for name, *_ in DEVICES:
        lines += [f"let {name.lower()}_drain = i(vd_{name}) * 1e12", f"let {name.lower()}_gate = i(vg_{name}) * 1e12",
                  f"print {name.lower()}_drain {name.lower()}_gate"]
    lines += ["let supply_pa = -i(vdda) * 1e12", "let bitline_pa = -i(vbl) * 1e12", "print supply_pa bitline_pa v(a) v(b)",
              ".endc", ".end"]
    return "\n".join(lines).replace("{vdd}", str(VDD)) + "\n"


def simulate(name, deck):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(run.stdout + run.stderr)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if run.returncode != 0 or not found:
        sys.exit(f"ngspice failed in {folder}")
    return found


def main():
    print("row of 16 cells in standby, checkerboard")
    states = " ".join(f"v(xrow.xc{i}.a)={0 if i % 2 == 0 else VDD} v(xrow.xc{i}.b)={VDD if i % 2 == 0 else 0}"
                      for i in range(16))
    row = simulate("row", HEADER + ROW.format(root=ROOT, vdd=VDD, states=states))
    if row["even_a"] > VDD / 2 or row["odd_a"] < VDD / 2:
        sys.exit("the row did not keep its checkerboard")
    vl1 = row["vl1_mv"] / 1e3
    print(f"  cell {row['cell_pa']:.0f} pA per bit, bitline {row['bitline_pa']:.0f} pA per bit, "
          f"total {row['cell_pa'] + row['bitline_pa']:.0f} pA per bit, VL1 {row['vl1_mv']:.1f} mV")

    for state in (0, 1):
        print(f"cell holding {state}, VL1 at {vl1 * 1e3:.1f} mV (pA; + into the drain or gate)")
        cell = simulate(f"state{state}", HEADER + probed_cell(state, vl1))
        if (cell["v(a)"] > VDD / 2) != (state == 1):
            sys.exit(f"the probed cell did not hold {state}")
        for name, *_ in DEVICES:
            print(f"  {name:5s} channel {cell[name.lower() + '_drain']:8.1f}  gate {cell[name.lower() + '_gate']:7.1f}")
        print(f"  from vdda {cell['supply_pa']:.0f}, from the bitline {cell['bitline_pa']:.0f}")


if __name__ == "__main__":
    main()
