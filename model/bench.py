#!/usr/bin/env python3
"""Model bench"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.devices import coefficients  # noqa: E402
from model.equations import Model, Parameters, one_sigma, tail_check  # noqa: E402
from model.spice import Simulator  # noqa: E402


def unit_cases(cases):
    return [case for case in cases if case[0].sigmas == 1.0]


def tails(cases):
    return {int(case[0].sigmas): case for case in cases if case[0].label.startswith("tail_")}


def characterise(sim, vdd):
    """Simulate every block at this corner and turn the results into model parameters."""
    table = coefficients()

    print("model: timing chain", flush=True)
    timing = blocks.timing(sim)
    print("model: bitline and VL1 loads", flush=True)
    loads = blocks.capacitances(sim)
    print("model: cell read current", flush=True)
    read = blocks.read_current(sim, table)
    print("model: sense offset", flush=True)
    offset = blocks.sense_offset(sim, table, vdd, loads["c_bl"], timing["t_sae_rise_ns"])
    print("model: sense resolution", flush=True)
    window = timing["t_sense_ns"] - timing["t_wl_ns"]
    slope = read["i_read"] / loads["c_bl"] * 1e-9
    tail_scales = [tails(read["cases"])[k][1] / read["i_read"] for k in sorted(tails(read["cases"]))]
    resolution = blocks.sense_resolution(sim, vdd, loads["c_bl"], timing["t_sae_rise_ns"], slope, window, tail_scales)
    print("model: write-1 margin", flush=True)
    write = blocks.write_margin(sim, table, vdd, timing, loads)
    print("model: read-0 disturb", flush=True)
    disturb = blocks.disturb(sim, table, vdd, timing, loads)

    # sigmas from one-sigma shifts of each device
    sigma_i = one_sigma([current - read["i_read"] for _, current in unit_cases(read["cases"])])
    sigma_offset = one_sigma([value - offset["offset"] for _, value in unit_cases(offset["cases"])], pairs=2)
    sigma_write = one_sigma([write["level"] - level for _, level, _ in unit_cases(write["cases"])])
    sigma_t_write = one_sigma([time - write["t_write1_ns"] for _, _, time in unit_cases(write["cases"])])
    sigma_disturb = one_sigma([peak - disturb["peak"] for _, peak in unit_cases(disturb["peak_cases"])]
                              + [trip - disturb["trip"] for _, trip in disturb["trip_cases"]])

    def runs(kind):
        found = [run for run in resolution if run["kind"] == kind]
        return {"vdd": vdd, "input": [run["input"] for run in found], "resolve": [run["resolve"] for run in found],
                "output": sum(run["output"] for run in found) / len(found)}

    read_0, read_1 = runs("read_0"), runs("read_1")
    read_0["current"] = [read["i_read"] * run["value"] for run in resolution if run["kind"] == "read_0"]
    read_1["applied"] = [blocks.VREF_DROP - run["value"] for run in resolution if run["kind"] == "read_1"]

    parameters = Parameters(
        t_control=timing["t_control_ns"], t_sense=timing["t_sense_ns"], t_wl=timing["t_wl_ns"],
        c_bl=loads["c_bl"], c_couple=loads["c_couple"],
        i_read=read["i_read"], sigma_i_read=sigma_i, i_off=read["i_off"],
        offset=offset["offset"], sigma_offset=sigma_offset,
        read_0=read_0, read_1=read_1,
        write_margin=write["v_boost"] - write["level"], sigma_write=sigma_write,
        disturb_margin=disturb["trip"] - disturb["peak"], sigma_disturb=sigma_disturb)
    raw = {"timing": timing, "loads": loads, "read": read, "offset": offset, "resolution": resolution,
           "write": write, "disturb": disturb, "sigma_t_write1_ns": sigma_t_write}
    return parameters, raw


def check_tails(model, parameters, raw):
    """Margins at 2, 3 and 4 sigma of the device that sets each, predicted against simulated."""
    read, offset, write, disturb = raw["read"], raw["offset"], raw["write"], raw["disturb"]

    def read_0(current):
        return model.sampled_0(current) + parameters.offset

    # the read-0 tails are sense runs on bitlines that fall at the shifted cells' currents
    sampled_tails = [run["input"] for run in raw["resolution"] if run["kind"] == "read_0_tail"]

    def read_1(value):
        return model.sampled_1(blocks.VREF_DROP - model.droop_1) - value

    first = {case.label: value for case, value in read["cases"]}
    shifted = {k: sampled + parameters.offset for k, sampled in zip(sorted(tails(read["cases"])), sampled_tails)}
    checks = {"read_0": tail_check(read_0(read["i_read"]), read_0(first["xm13_delvto"]), shifted)}
    first = {case.label: value for case, value in offset["cases"]}
    checks["read_1"] = tail_check(read_1(offset["offset"]), read_1(first["xin_bl_delvto"]),
                                  {k: read_1(case[1]) for k, case in tails(offset["cases"]).items()})
    first = {case.label: level for case, level, _ in write["cases"]}
    checks["write_1"] = tail_check(write["v_boost"] - write["level"], write["v_boost"] - first["xm13_delvto"],
                                   {k: write["v_boost"] - case[1] for k, case in tails(write["cases"]).items()})
    first = {case.label: peak for case, peak in disturb["peak_cases"]}
    checks["disturb"] = tail_check(disturb["trip"] - disturb["peak"], disturb["trip"] - first["xm11_delvto"],
                                   {k: disturb["trip"] - case[1] for k, case in tails(disturb["peak_cases"]).items()})
    return checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    sim = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    parameters, raw = characterise(sim, vdd)
    model = Model(parameters)
    checks = check_tails(model, parameters, raw)

    print("model: transistor read", flush=True)
    transistor = blocks.transistor_read(sim, vdd)
    if transistor["errors"]:
        sys.exit(f"model: the transistor read gave {transistor['errors']} wrong bits, so it cannot judge the model")
    access = model.access()
    error = abs(access - transistor["t_access_ns"]) / transistor["t_access_ns"] * 100
    failures = model.failures()

    figures = {
        "t_control_ns": parameters.t_control, "t_sense_ns": parameters.t_sense, "t_wl_ns": parameters.t_wl,
        "c_bl_ff": parameters.c_bl * 1e15, "i_read_ua": parameters.i_read * 1e6,
        "sigma_i_read_pct": parameters.sigma_i_read / parameters.i_read * 100,
        "swing_0_mv": model.swing_0 * 1e3, "droop_1_mv": model.droop_1 * 1e3,
        "sigma_offset_mv": parameters.sigma_offset * 1e3,
        "margin_0_mv": model.margin_0 * 1e3, "margin_1_mv": model.margin_1 * 1e3,
        "read_margin_sigma": model.read_margin_sigmas(),
        "write_margin_mv": parameters.write_margin * 1e3, "sigma_write_mv": parameters.sigma_write * 1e3,
        "t_write1_ns": raw["write"]["t_write1_ns"], "sigma_t_write1_ns": raw["sigma_t_write1_ns"],
        "disturb_margin_mv": parameters.disturb_margin * 1e3, "sigma_disturb_mv": parameters.sigma_disturb * 1e3,
        "transistor_margin_0_mv": transistor["read0_margin_v"] * 1e3,
        "transistor_margin_1_mv": transistor["read1_margin_v"] * 1e3,
        "access_ns": access, "access_transistor_ns": transistor["t_access_ns"], "access_error_pct": error,
        "bit_fail_prob": model.bit_failure(),
    }
    for name, rows in checks.items():
        figures[f"tail_{name}_mv"] = max(abs(predicted - simulated) for _, predicted, simulated in rows) * 1e3

    record = {"figures": figures, "failures": failures, "tails": checks,
              "parameters": parameters.__dict__, "blocks": raw}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=str) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
