#!/usr/bin/env python3
"""Whole-macro bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sram5t import figures  # noqa: E402


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    pattern = Path(__file__).parent / "stimulus" / f"{bench}.json"
    data = folder / f"{bench}.dat"
    print(f"reading {data}")
    if bench in ("macro", "words", "timing"):
        found = {"errors": figures.macro_errors(data, pattern, vdd)}
    elif bench == "read":
        found = figures.read_bench(data, pattern, vdd)
    elif bench == "standby":
        found = figures.standby(data, pattern, vdd)
    else:
        sys.exit(f"no figures for bench {bench}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
