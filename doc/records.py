#!/usr/bin/env python3
"""Datasheet records from sign-off runs"""

import argparse
import csv
import re
import shlex
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
HEADER = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C\b")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
STOPPED = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


class RecordError(ValueError):
    """A run folder that cannot give its figure."""


def figure(log, name):
    """The one value printed as name = number in a run's log."""
    if not log.is_file():
        raise RecordError(f"{log}: no such file")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) == name:
            values.append(float(found.group(2)))
    if len(values) != 1:
        raise RecordError(f"{log}: {name} printed {len(values)} times, expected once")
    return values[0]


def conditions(deck):
    """Corner, supply and temperature from the first line that signoff writes in a deck."""
    if not deck.is_file():
        raise RecordError(f"{deck}: no such file")
    first = deck.read_text(errors="replace").splitlines()[0]
    found = HEADER.match(first)
    if not found:
        raise RecordError(f"{deck}: cannot read the corner from {first!r}")
    return found.group(1), float(found.group(2)), float(found.group(3))


def corner_rank(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def refuse_repeats(rows):
    """Refuse two runs of the same conditions, the first three columns of a row."""
    keys = [row[:3] for row in rows]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise RecordError(f"more than one run at {', '.join(' '.join(key) for key in twice)}")


def write1_samples(folder, corners):
    """t_write1_ns of every mismatch sample in a cell bench folder, by corner and sample."""
    samples = {corner: {} for corner in corners}
    for run in sorted(folder.iterdir()):
        found = SAMPLE.match(run.name)
        if not found or found.group(1) not in samples:
            continue
        samples[found.group(1)][int(found.group(2))] = figure(run / "run.log", "t_write1_ns")

    # insist on every corner with samples 1 to N
    rows = []
    for corner in corners:
        numbers = sorted(samples[corner])
        if not numbers:
            raise RecordError(f"{folder}: no samples at {corner}")
        if numbers != list(range(1, len(numbers) + 1)):
            raise RecordError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
        print(f"  {corner}: {len(numbers)} samples, t_write1_ns {min(samples[corner].values()):.4f} "
              f"to {max(samples[corner].values()):.4f}")
        rows += [(corner, number, f"{samples[corner][number]:.6g}") for number in numbers]
    return rows


def runs_under(folder, marker, kind):
    """The run folders below a folder, each found by the file that every run of its bench leaves."""
    runs = [found.parent for found in sorted(Path(folder).rglob(marker))]
    if not runs:
        raise RecordError(f"{folder}: no {kind} run")
    return runs


def standby_runs(folders):
    """Leakage per bit of each standby run, with the conditions its deck states."""
    rows = []
    for folder in folders:
        runs = runs_under(folder, "run.sp", "standby")

        # A run that ngspice stopped has no post.log, and is refused rather than left out.
        void = [str(run) for run in runs if not (run / "post.log").is_file()]
        if void:
            raise RecordError(f"no figures from {', '.join(void)}; name the finished runs alone")
        for run in runs:
            corner, vdd, temp = conditions(run / "run.sp")
            leak = figure(run / "post.log", "leak_pa_per_bit")
            leak_array = figure(run / "post.log", "leak_array_pa_per_bit")
            if figure(run / "post.log", "errors") != 0:
                raise RecordError(f"{run}: bits read back wrong after standby")
            print(f"  {corner}, {vdd:g} V, {temp:g} C: {leak:.1f} pA per bit, array {leak_array:.1f}")
            rows.append((corner, f"{vdd:g}", f"{temp:g}", f"{leak:.5g}", f"{leak_array:.5g}"))

    refuse_repeats(rows)
    rows.sort(key=lambda row: (corner_rank(row[0]), float(row[1]), float(row[2])))
    return rows


def header_conditions(header):
    """Corner, supply and temperature of a command bench run, from the header that signoff gives it."""
    if not header.is_file():
        raise RecordError(f"{header}: no such file")
    text = header.read_text(errors="replace")
    corner = re.search(r"cornerMOSlv\.lib mos_(\w+?)(?:_mismatch)?$", text, re.M)
    vdd = re.search(r"^\.param vdd=([0-9.]+)$", text, re.M)
    temp = re.search(r"^\.temp (-?[0-9.]+)$", text, re.M)
    if not (corner and vdd and temp):
        raise RecordError(f"{header}: cannot read the corner, supply and temperature")
    return corner.group(1), float(vdd.group(1)), float(temp.group(1))


# the model bench's figures in the record, under the record's column names
MODEL_FIGURES = {"model_access_ns": "access_ns", "transistor_access_ns": "access_transistor_ns",
                 "access_error_pct": "access_error_pct", "bit_fail_prob": "bit_fail_prob",
                 "read_margin_sigma": "read_margin_sigma", "write_margin_mv": "write_margin_mv",
                 "sigma_write_mv": "sigma_write_mv", "sigma_offset_mv": "sigma_offset_mv"}


def model_runs(folders):
    """Read access, bit-failure probability and margins of each model run."""
    rows = []
    for folder in folders:
        runs = runs_under(folder, "command.log", "model")
        for run in runs:
            corner, vdd, temp = header_conditions(run / "header.spice")
            log = run / "command.log"
            values = {column: figure(log, name) for column, name in MODEL_FIGURES.items()}
            print(f"  {corner}, {vdd:g} V, {temp:g} C: model {values['model_access_ns']:.3f} ns, "
                  f"transistors {values['transistor_access_ns']:.3f} ns, bit failure {values['bit_fail_prob']:.3g}")
            rows.append((corner, f"{temp:g}", f"{vdd:g}") + tuple(f"{value:.4g}" for value in values.values()))

    refuse_repeats(rows)
    rows.sort(key=lambda row: (corner_rank(row[0]), float(row[2])))
    return rows


def crossing_runs(folders):
    """Result of each whole-macro run at a crossing, with a run that ngspice stopped as a failed case."""
    rows = []
    for folder in folders:
        runs = runs_under(folder, "run.sp", "macro")
        for run in runs:
            corner, vdd, temp = conditions(run / "run.sp")
            log = run / "run.log"
            stopped = STOPPED.search(log.read_text(errors="replace")) if log.is_file() else None

            # A run without figures is a failed case, and the record says why.
            if stopped:
                result, errors, note = "failed", "", f"ngspice stopped at {float(stopped.group(1)) * 1e9:.3f} ns"
            elif not (run / "post.log").is_file():
                result, errors, note = "failed", "", "no figures, see run.log"
            else:
                wrong = figure(run / "post.log", "errors")
                result, errors, note = ("passed" if wrong == 0 else "failed"), f"{wrong:g}", ""
            print(f"  {corner}, {vdd:g} V, {temp:g} C: {result}{', ' + note if note else ''}"
                  f"{', ' + errors + ' bits wrong' if errors else ''}")
            rows.append((corner, f"{vdd:g}", f"{temp:g}", result, errors, note))

    refuse_repeats(rows)
    rows.sort(key=lambda row: (corner_rank(row[0]), float(row[1]), float(row[2])))
    return rows


def write_sigma(log):
    """Write-1 level of each mismatch sample, and the sampled and the model's sigma, from a write-sigma log."""
    samples = {}
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        number = re.fullmatch(r"sample_(\d+)_level_v", found.group(1)) if found else None
        if number:
            samples[int(number.group(1))] = float(found.group(2))
    numbers = sorted(samples)
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise RecordError(f"{log}: samples are not numbered 1 to N")
    sampled, model = figure(log, "sampled_sigma_write_mv"), figure(log, "model_sigma_write_mv")
    print(f"  {len(numbers)} samples, sigma {sampled:.2f} mV sampled against {model:.2f} mV from one-sigma shifts")
    rows = [("sample", number, f"{samples[number]:.6g}") for number in numbers]
    rows += [("nominal", "", f"{figure(log, 'nominal_level_v'):.6g}"),
             ("sampled_sigma_mv", "", f"{sampled:.4g}"), ("model_sigma_mv", "", f"{model:.4g}")]
    return rows


def write(path, command, run, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by {command} from {run}\n")
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(columns)
        table.writerows(rows)
    print(f"wrote {path}, {len(rows)} rows")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("write1", "standby", "model", "crossings", "write_sigma"))
    parser.add_argument("folders", nargs="+", type=Path,
                        help="the cell bench folder of a sign-off run (write1), "
                             "or standby, model or macro runs or their sim folder (standby, model, crossings), "
                             "or the log of model/write_sigma.py (write_sigma)")
    parser.add_argument("--run", required=True, help="the run that made the folders, as the record names it")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "records")
    args = parser.parse_args()
    command = "python3 doc/records.py " + shlex.join(sys.argv[1:])

    try:
        if args.record == "write1":
            if len(args.folders) != 1:
                parser.error("write1 takes one cell bench folder")
            print(f"reading {args.folders[0]}")
            rows = write1_samples(args.folders[0], CORNERS)
            write(args.out / "write1_samples.csv", command, args.run, ("corner", "sample", "t_write1_ns"), rows)
        elif args.record == "model":
            print(f"reading model runs under {len(args.folders)} folders")
            rows = model_runs(args.folders)
            columns = ("corner", "temp_c", "vdd_v") + tuple(MODEL_FIGURES)
            write(args.out / "model_supply.csv", command, args.run, columns, rows)
        elif args.record == "write_sigma":
            if len(args.folders) != 1:
                parser.error("write_sigma takes one log")
            print(f"reading {args.folders[0]}")
            rows = write_sigma(args.folders[0])
            write(args.out / "write_sigma.csv", command, args.run, ("kind", "sample", "level_v"), rows)
        elif args.record == "crossings":
            print(f"reading macro runs under {len(args.folders)} folders")
            rows = crossing_runs(args.folders)
            columns = ("corner", "vdd_v", "temp_c", "result", "errors", "note")
            write(args.out / "macro_crossings.csv", command, args.run, columns, rows)
            failed = [row for row in rows if row[3] != "passed"]
            if failed:
                sys.exit(f"records: {len(failed)} of {len(rows)} crossings failed")
        else:
            print(f"reading standby runs under {len(args.folders)} folders")
            rows = standby_runs(args.folders)
            columns = ("corner", "vdd_v", "temp_c", "leak_pa_per_bit", "leak_array_pa_per_bit")
            write(args.out / "standby_temperature.csv", command, args.run, columns, rows)
    except RecordError as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
