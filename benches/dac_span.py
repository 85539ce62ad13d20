#!/usr/bin/env python3
"""Offset DAC span at the IF pins from a record of codes 0, +31 and -31."""

import argparse
import os
import sys

import numpy as np

from spectrum import SpectrumError, read_wrdata

CODES = ("zero", "pos", "neg")


def window_mean(time, value, start, stop, points=4096):
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpectrumError(f"window {start:g} s to {stop:g} s lies outside the record")
    grid = start + (stop - start) * np.arange(points) / points
    return float(np.mean(np.interp(grid, time, value)))


def parse_starts(text, span):
    """ZERO,POS,NEG: window starts in seconds, one for each code, each window span long."""
    try:
        starts = [float(field) for field in text.split(",")]
    except ValueError:
        raise SpectrumError(f"window starts {text!r} are not numbers")
    if len(starts) != len(CODES):
        raise SpectrumError(f"window starts {text!r}: expected {len(CODES)}, for codes 0, +31 and -31")
    return {code: (start, start + span) for code, start in zip(CODES, starts)}


def spans(levels):
    """Steps from code 0 in the direction that each sign must move the IF difference, in mV."""
    positive = 1e3 * (levels["zero"] - levels["pos"])   # sign high sinks from IFP
    negative = 1e3 * (levels["neg"] - levels["zero"])
    return {"span_pos_mv": positive, "span_neg_mv": negative, "span_mv": min(positive, negative)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", required=True, help="wrdata record of the IF difference")
    parser.add_argument("--span", type=float, default=100e-9, help="window length, s")
    parser.add_argument("starts", help="ZERO,POS,NEG window starts, s")
    options = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.data)
    try:
        windows = parse_starts(options.starts, options.span)
        time, columns = read_wrdata(path)
        if len(columns) != 1:
            raise SpectrumError(f"{path}: {len(columns)} signals, expected the IF difference alone")
        levels = {code: window_mean(time, columns[0], *window) for code, window in windows.items()}
    except SpectrumError as error:
        print(f"dac_span: {error}", file=sys.stderr)
        return 1
    for name, value in spans(levels).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
