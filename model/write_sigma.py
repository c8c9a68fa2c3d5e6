#!/usr/bin/env python3
"""Write-1 level sigma from mismatch samples"""

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.devices import coefficients  # noqa: E402
from model.equations import one_sigma  # noqa: E402
from model.spice import SimulationError, Simulator  # noqa: E402


def sampled_header(header, seed, folder):
    """The corner's header with the kit's mismatch twin of its MOS section and a fixed seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"^(\.lib \S+cornerMOSlv\.lib mos_\w+?)$", r"\1_mismatch", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{header} has no single sg13_lv corner section to sample")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise SimulationError(f"{header} sets no seed")
    path = Path(folder) / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model run folder of signoff sim, with header.spice and cells.spice")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    header, netlist = args.run / "header.spice", args.run / "cells.spice"
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)$", header.read_text(), re.M).group(1))
    sim = Simulator(args.run / "write_sigma", header, netlist)

    # model sigma from one-sigma shifts of each device
    print("write sigma: timing chain and loads", flush=True)
    timing = blocks.timing(sim)
    loads = blocks.capacitances(sim)
    print("write sigma: one-sigma shifts", flush=True)
    write = blocks.write_margin(sim, coefficients(), vdd, timing, loads)
    model_sigma = one_sigma([write["level"] - level for case, level, _ in write["cases"] if case.sigmas == 1.0])

    # one deck of copies, each copy with its own mismatch draw under one seed
    print(f"write sigma: {args.samples} mismatch samples, seed {args.seed}", flush=True)
    sampled = sampled_header(header, args.seed, sim.folder)
    state = blocks.row_state(sim, vdd, timing, loads)
    counter = [0]

    def times(levels):
        counter[0] += 1
        return blocks.write_times(sim, vdd, timing, loads, state, levels, name=f"sampled_{counter[0]}", header=sampled)

    # The draws must not depend on the levels, so the first step is run twice and must repeat.
    first = times([write["v_boost"]] * args.samples)
    if times([write["v_boost"]] * args.samples) != first:
        raise SimulationError("two runs of the same sampled deck gave different write times")
    _, levels = blocks.level_search(times, vdd, write["v_boost"], args.samples)

    for number, level in enumerate(levels, 1):
        print(f"sample_{number}_level_v = {level:.6g}")
    print(f"nominal_level_v = {write['level']:.6g}")
    print(f"sampled_mean_level_v = {statistics.mean(levels):.6g}")
    print(f"sampled_sigma_write_mv = {statistics.stdev(levels) * 1e3:.6g}")
    print(f"model_sigma_write_mv = {model_sigma * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"write sigma: {error}")
