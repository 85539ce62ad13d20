#!/usr/bin/env python3
"""Coherent tone amplitudes from ngspice wrdata records, and the conversion figures built on them."""

import argparse
import cmath
import math
import os
import sys

import numpy as np


class SpectrumError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of a wrdata file (pairs of time and value)."""
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two samples")
    width = len(rows[0])
    if width < 2 or width % 2:
        raise SpectrumError(f"{path}: {width} columns, expected time and value pairs")
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise SpectrumError(f"{path}: sample {number} has {len(row)} columns, expected {width}")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpectrumError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: a value is not finite")
    return time, [data[:, column] for column in range(1, width, 2)]


def tone(time, value, frequency, start, span, points=8192):
    """Peak amplitude and phase (degrees, sine reference) of one tone over a coherent window."""
    cycles = frequency * span
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise SpectrumError(f"{span:g} s holds {cycles:g} periods of {frequency:g} Hz, not a whole number")
    if start < time[0] or start + span > time[-1] * (1 + 1e-12):
        raise SpectrumError(f"window {start:g} s to {start + span:g} s lies outside the record "
                            f"({time[0]:g} s to {time[-1]:g} s)")
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, value)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))

    # A sine of phase zero gives a phasor of -j.
    return abs(phasor), math.degrees(cmath.phase(phasor * 1j))


def db(ratio):
    if ratio <= 0:
        raise SpectrumError(f"ratio {ratio:g} has no logarithm")
    return 20.0 * math.log10(ratio)


def read_conversion(path):
    time, columns = read_wrdata(path)
    if len(columns) != 2:
        raise SpectrumError(f"{path}: {len(columns)} signals, expected the IF and the RF differences")
    return time, columns[0], columns[1]


def window_tones(path, time, intermediate, radio, window, start, span, rf, lo):
    """IF and RF amplitudes over one window, with a check that the RF column holds the RF tone."""
    if_amplitude, _ = tone(time, intermediate, rf - lo, start, span)
    rf_amplitude, _ = tone(time, radio, rf, start, span)
    inside = (time >= start) & (time <= start + span)
    swing = 0.5 * (radio[inside].max() - radio[inside].min())
    if rf_amplitude < 0.5 * swing or rf_amplitude == 0.0:
        raise SpectrumError(f"{path}: the RF signal in the {window} window is not a {rf:g} Hz tone")
    return if_amplitude, rf_amplitude


def small_signal_figures(path, small, span, rf=450e6, lo=440e6, reference_ohm=100.0):
    """Gain, LO feedthrough and RF level from one small-signal window of the IF and RF pin voltages."""
    time, intermediate, radio = read_conversion(path)
    if_small, rf_small = window_tones(path, time, intermediate, radio, "small", small, span, rf, lo)
    feedthrough, _ = tone(time, intermediate, lo, small, span)
    return {
        "gain_db": db(if_small / rf_small),
        "lo_feedthrough_dbc": db(feedthrough / if_small),
        "rf_level_dbm": 10.0 * math.log10(rf_small ** 2 / 2.0 / reference_ohm / 1e-3),
        "if_level_mv": 1e3 * if_small,
    }


def conversion_figures(path, small, large, span, rf=450e6, lo=440e6, reference_ohm=100.0):
    """Gain, compression, LO feedthrough and RF level from a record of the IF and RF pin voltages."""
    figures = small_signal_figures(path, small, span, rf, lo, reference_ohm)
    time, intermediate, radio = read_conversion(path)
    if_large, rf_large = window_tones(path, time, intermediate, radio, "large", large, span, rf, lo)
    gain_large = db(if_large / rf_large)
    return {
        "gain_db": figures["gain_db"],
        "gain_large_db": gain_large,
        "gain_drop_db": figures["gain_db"] - gain_large,
        "lo_feedthrough_dbc": figures["lo_feedthrough_dbc"],
        "rf_level_dbm": figures["rf_level_dbm"],
        "if_level_mv": figures["if_level_mv"],
    }


def parse_case(text):
    """[PREFIX:]SMALL,LARGE: window starts in seconds, and a prefix for the figure names."""
    prefix, _, windows = text.rpartition(":")
    try:
        small, large = (float(field) for field in windows.split(","))
    except ValueError:
        raise SpectrumError(f"case '{text}' is not [PREFIX:]SMALL,LARGE")
    return (prefix + "_" if prefix else ""), small, large


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", required=True, help="wrdata record, relative to SIGNOFF_DIR when set")
    parser.add_argument("--span", type=float, default=200e-9, help="window length, s")
    parser.add_argument("--small", type=float, help="start of the one small-signal window, s, in place of cases")
    parser.add_argument("cases", nargs="*", help="[PREFIX:]SMALL,LARGE window starts, s")
    options = parser.parse_args(argv)
    if (options.small is None) == (not options.cases):
        parser.error("give either --small or one or more cases")

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.data)
    try:
        results = []
        if options.small is not None:
            results.extend(small_signal_figures(path, options.small, options.span).items())
        for case in options.cases:
            prefix, small, large = parse_case(case)
            figures = conversion_figures(path, small, large, options.span)
            results.extend((prefix + name, value) for name, value in figures.items())
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
