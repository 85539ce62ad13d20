#!/usr/bin/env python3
"""Fit the real-number model at one corner from block runs, and compare its gain with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
from spectrum import SpectrumError, conversion_figures, read_wrdata, tone  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

BLOCK_RUNS = {
    "core_dc": "model/blocks/core_dc.sp",
    "lo_drive": "model/blocks/lo_drive.sp",
    "dac_weights": "model/blocks/dac_weights.sp",
    "comparator": "benches/blocks/offset_comparator.sp",
    "conversion": "benches/conversion.sp",
}
LO_WINDOW_START = 900e-9          # lo_drive.sp: 200 ns after the LO starts
CONVERSION_WINDOW = (210e-9, 100e-9)
MODEL_WINDOW = (300e-9, 100e-9)
MODEL_SOURCES = ["rtl/offset_search.sv", "model/duccalmix_model.sv", "model/tb_conversion.sv"]
OPERATING_POINT = ["first_tail_ma", "first_icc_ma", "icc_drift_pct"]


class BenchError(Exception):
    pass


def subcircuits(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", handle.read(),
                                                                  re.MULTILINE | re.IGNORECASE)}


def write_deck(template, folder, header, netlist):
    """The template with the corner's header and cells in place of its own copies of the cells."""
    listed = subcircuits(netlist)
    with open(os.path.join(ROOT, template)) as handle:
        lines = handle.read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        line = line.replace("$ROOT", ROOT)
        if line.strip().lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if not os.path.isfile(target):
                raise BenchError(f"{template}: included file {target} is missing")
            if subcircuits(target) & listed:
                continue
        deck.append(line)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def simulate(name, header, netlist, work):
    """Run one block deck in its own folder; any ngspice error voids the fit."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = write_deck(BLOCK_RUNS[name], folder, header, netlist)
    log = os.path.join(folder, "run.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    with open(log) as handle:
        for line in handle:
            lowered = line.lower()
            if "error" in lowered or "aborted" in lowered or "too small" in lowered:
                raise BenchError(f"{name}: {line.strip()} (see {log})")
    return folder


def operating_point(log):
    """The tail and supply currents that the conversion deck prints from its first timepoints."""
    return {name: fit.read_figure(log, name) for name in OPERATING_POINT}


def model_gain(parameters_path, work):
    """Conversion gain of the model, by the same coherent tone fit as the transistor run."""
    folder = os.path.join(work, "model")
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "tb_conversion.vvp")
    record = os.path.join(folder, "conversion.dat")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program]
                              + [os.path.join(ROOT, source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", program, f"+model_params={parameters_path}", f"+record={record}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"model run: {(run.stdout + run.stderr).strip()}")
    time, columns = read_wrdata(record)
    start, span = MODEL_WINDOW
    if_amplitude, _ = tone(time, columns[0], 10e6, start, span)
    rf_amplitude, _ = tone(time, columns[1], 450e6, start, span)
    return 20.0 * math.log10(if_amplitude / rf_amplitude)


def fit_blocks(header, netlist, work, names, with_eta=True):
    """Run the named block decks and fit what each of them gives; a mismatch draw
    leaves the quad unbalanced, so it fits no eta."""
    parameters = {}
    for name in names:
        simulate(name, header, netlist, work)
    if "core_dc" in names:
        core, curve = fit.fit_core(os.path.join(work, "core_dc", "core_dc.dat"), with_eta)
        parameters.update(core)
    if "lo_drive" in names:
        record = os.path.join(work, "lo_drive", "lo_drive.dat")
        parameters["if_offset_v"] = fit.fit_switched_offset(record, LO_WINDOW_START)
        if with_eta:
            parameters["eta"] = fit.fit_eta(record, curve, LO_WINDOW_START)
    if "dac_weights" in names:
        parameters.update(fit.fit_dac(os.path.join(work, "dac_weights", "dac_weights.dat")))
    if "comparator" in names:
        offset_mv = fit.read_figure(os.path.join(work, "comparator", "run.log"), "offset_mv")
        parameters["cmp_offset_v"] = offset_mv * 1e-3
    return parameters


def half_to_bit0(parameters):
    """The half sink over the mean of the two bit-0 weights, which is what the search rounds by."""
    return parameters["dac_half_a"] / (0.5 * (parameters["dac_ifp0_a"] + parameters["dac_ifn0_a"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draw", action="store_true",
                        help="only the block runs that mismatch moves, for the sigmas of make mismatch")
    options = parser.parse_args(argv)

    try:
        environment = {name: os.environ[name] for name in
                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1
    work = environment["SIGNOFF_DIR"]
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]

    try:
        if options.draw:
            parameters = fit_blocks(header, netlist, work, ["core_dc", "lo_drive", "dac_weights"], with_eta=False)
            print(f"if_offset_mv = {parameters['if_offset_v'] * 1e3:.5f}")
            print(f"static_offset_mv = {parameters['static_offset_v'] * 1e3:.5f}")
            print(f"pair_offset_mv = {parameters['pair_offset_v'] * 1e3:.5f}")
            for name in fit.PARAMETER_ORDER:
                if name.startswith("dac_"):
                    print(f"{name[:-2]}_ua = {parameters[name] * 1e6:.5f}")
            return 0

        parameters = fit_blocks(header, netlist, work,
                                ["core_dc", "lo_drive", "dac_weights", "comparator"])
        parameters.pop("static_offset_v")
        parameters_path = os.path.join(work, "model.params")
        fit.write_parameters(parameters_path, parameters,
                             f"Fitted at {environment['SIGNOFF_CORNER']} by model/bench.py from the block runs\n"
                             f"of model/blocks and benches/blocks on the cells of {netlist}.")
        folder = simulate("conversion", header, netlist, work)
        start, span = CONVERSION_WINDOW
        transistors = conversion_figures(os.path.join(folder, "conversion.dat"),
                                         start, start + 200e-9, span)["gain_db"]
        currents = operating_point(os.path.join(folder, "run.log"))
        model = model_gain(parameters_path, work)
    except (BenchError, fit.FitError, SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_gain_db = {model:.4f}")
    print(f"transistor_gain_db = {transistors:.4f}")
    print(f"gain_error_db = {model - transistors:.4f}")
    print(f"eta = {parameters['eta']:.4f}")
    print(f"gm_ms = {parameters['gm_s'] * 1e3:.4f}")
    print(f"rl_ohm = {parameters['rl_ohm']:.2f}")
    print(f"if_cap_pf = {parameters['if_cap_f'] * 1e12:.3f}")
    print(f"dac_half_ua = {parameters['dac_half_a'] * 1e6:.4f}")
    print(f"half_to_bit0 = {half_to_bit0(parameters):.4f}")
    for name, value in currents.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
