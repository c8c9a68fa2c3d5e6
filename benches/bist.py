#!/usr/bin/env python3
"""March C- engine bench on the macro model"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tests/bist/fault_kinds.sv", "rtl/sram5t_16x16.sv", "rtl/march_c.sv",
           "tests/bist/faulty_sram.sv", "tests/bist/bist_tb.sv")
TESTS = ("good memory", "stuck-at-0 at 5 bit 3", "stuck-at-1 at 12 bit 0", "up transition at 9 bit 15",
         "down transition at 2 bit 7", "inversion on rise, 3 below 10", "inversion on rise, 13 above 6",
         "inversion on fall, 0 below 15", "inversion on fall, 14 above 1", "idempotent rise to 0, 1 below 14",
         "idempotent rise to 1, 8 above 7", "idempotent fall to 0, 4 below 9", "idempotent fall to 1, 11 above 4",
         "good memory after a reset in a run", "good memory after a reset at start")
RESETS = ("at power-up, held", "at power-up, one clock after release",
          "in the middle of a run, 1 ns after it falls", "in the middle of a run, held",
          "in the middle of a run, one clock after release", "at start, held", "at start, one clock after release")
FIGURES = ("errors", "unknown_outputs")


def run(command, log):
    print(" ".join(str(part) for part in command), flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        sys.exit(f"cannot run {command[0]}: {error}")
    lines = []
    with open(log, "w") as handle:
        for line in process.stdout:
            print(line, end="", flush=True)
            handle.write(line)
            lines.append(line.rstrip("\n"))
    if process.wait() != 0:
        sys.exit(f"{command[0]} failed with exit status {process.returncode}, see {log}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "bist"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bist.vvp"

    # Compile the engine, the model and the bench
    print(f"compiling the bench in {folder}", flush=True)
    run(["iverilog", "-g2012", "-o", str(image), *SOURCES], folder / "compile.log")

    # Simulate
    print("simulating", flush=True)
    lines = run(["vvp", "-n", str(image)], folder / "bist.log")

    # Check that every test and reset reported
    missing = [f"test {name}: done" for name in TESTS if not any(line.startswith(f"test {name}: done") for line in lines)]
    missing += [f"reset {name}:" for name in RESETS if not any(line.startswith(f"reset {name}:") for line in lines)]
    if "bench finished" not in lines:
        missing.append("bench finished")
    found = {}
    for name in FIGURES:
        values = [match.group(1) for line in lines if (match := re.fullmatch(rf"summary {name} (\d+)", line))]
        if len(values) == 1:
            found[name] = int(values[0])
        else:
            missing.append(f"summary {name}")
    if missing:
        sys.exit("missing from the simulation log: " + "; ".join(missing))

    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
