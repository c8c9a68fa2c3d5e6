#!/usr/bin/env python3
"""Write and read window of the cell, DC with mismatch"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# corner: process, supply, temperature
CORNERS = {
    "sf": ("sf", 1.14, -40), "ss": ("ss", 1.14, -40), "tt": ("tt", 1.20, 27),
    "fs": ("fs", 1.32, 85), "ff": ("ff", 1.32, 85),
    "ss 85 C": ("ss", 1.14, 85), "ff 1.14 V": ("ff", 1.14, 85),
    "fs 1.14 V": ("fs", 1.14, 85), "sf 1.32 V": ("sf", 1.32, -40),
}
BOOST = float(os.environ.get("BOOST", "0.12"))
SAMPLES = int(os.environ.get("SAMPLES", "200"))

HEADER = """* window at {name}
.lib {kit}/models/cornerMOSlv.lib mos_{process}_mismatch
.temp {temp}
.param vdd={vdd}
.option num_threads=1
.include {root}/cells/sram_row.spice
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
"""

# open-loop ceiling: the cell under test has node B held high, so node A
# settles where the access device and M11 on the lifted VL1 balance
CEILING = """vwl wl 0 {wl}
vbyp byp 0 0
vb b_held 0 {vdd}
{open_cell}
xrow bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl wl byp vl1 vdda 0 sram_row
xtrip trip trip vdda 0 cell_inverter
.nodeset {ones}
.control
let k = 1
while k <= {samples}
  setseed $&k
  reset
  op
  print v(a) v(trip) v(xrow.xc0.b)
  let k = k + 1
end
.endc
.end
"""

# read-0 peak: an all-zero row read with the bypass on, run as a short
# transient from the stored state, because an operating point may land in
# the other state of a cell
PEAK = """vwl wl 0 pwl(0 0 0.2n 0 0.3n {vdd})
vbyp byp 0 {vdd}
xrow bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl wl byp vl1 vdda 0 sram_row
.ic {zeros}
.control
let k = 1
while k <= {samples}
  setseed $&k
  reset
  tran 20p 2n uic
  meas tran peak max v(xrow.xc0.a) from=0.3n to=2n
  meas tran held find v(xrow.xc0.b) at=2n
  let read_peak = peak
  let b_end = held
  print read_peak b_end
  let k = k + 1
end
.endc
.end
"""


def open_cell():
    """The node-A devices of cells/sram_cell.spice, with node B held and vss at ground."""
    lines = []
    for line in (ROOT / "cells" / "sram_cell.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("xm13", "xm11", "xp11"):
            nodes = [{"b": "b_held", "vss": "0"}.get(node, node) for node in words[1:5]]
            lines.append(" ".join([words[0]] + nodes + words[5:]))
    if len(lines) != 3:
        sys.exit("cells/sram_cell.spice: expected xm13, xm11 and xp11")
    return "\n".join(lines)


def values(text, names):
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)))
    return found


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed in {folder}")
    return run.stdout


def corner_window(name):
    process, vdd, temp = CORNERS[name]
    folder = ROOT / "build" / "window" / name.replace(" ", "_").replace(".", "p")
    header = HEADER.format(name=name, kit=KIT, process=process, temp=temp, vdd=vdd, root=ROOT)
    ones = " ".join(f"v(xrow.xc{i}.a)={vdd} v(xrow.xc{i}.b)=0" for i in range(16))
    zeros = " ".join(f"v(xrow.xc{i}.a)=0 v(xrow.xc{i}.b)={vdd}" for i in range(16))
    ceiling = values(simulate(folder / "ceiling", header + CEILING.format(
        wl=round(vdd * (1 + BOOST), 4), vdd=vdd, ones=ones, samples=SAMPLES, open_cell=open_cell())), ["v(a)", "v(trip)", "v(xrow.xc0.b)"])
    peak = values(simulate(folder / "peak", header + PEAK.format(vdd=vdd, zeros=zeros, samples=SAMPLES)),
                  ["read_peak", "b_end"])
    top, trip, peaks = (np.array(ceiling["v(a)"]), np.array(ceiling["v(trip)"]), np.array(peak["read_peak"]))
    if not (len(top) == len(trip) == len(peaks) == SAMPLES):
        sys.exit(f"{name}: missing samples ({len(top)}, {len(trip)}, {len(peaks)} of {SAMPLES})")
    if min(ceiling["v(xrow.xc0.b)"]) > vdd / 2:
        sys.exit(f"{name}: the row's 1 cells did not hold")
    flipped = int(np.sum(np.array(peak["b_end"]) < vdd / 2))
    write = top.mean() - trip.mean() - 4 * np.hypot(top.std(), trip.std())
    read = trip.mean() - peaks.mean() - 4 * np.hypot(peaks.std(), trip.std())
    return (f"{name:10s} {top.mean():.3f} ({top.std() * 1e3:4.1f})  {trip.mean():.3f} ({trip.std() * 1e3:4.1f})  "
            f"{peaks.mean():.3f} ({peaks.std() * 1e3:4.1f})  {write:+.3f}  {read:+.3f}  {flipped}")


def main():
    names = sys.argv[1:] or list(CORNERS)
    print(f"window, {SAMPLES} samples a corner, word line at {1 + BOOST:.2f} VDD in the set phase")
    print("corner     ceiling (mV)   trip (mV)      peak (mV)      write  read    flipped")
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        for line in pool.map(corner_window, names):
            print(line, flush=True)


if __name__ == "__main__":
    main()
