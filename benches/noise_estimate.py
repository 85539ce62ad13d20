#!/usr/bin/env python3
"""DSB noise figure of the switching mixer from .noise and .ac runs held at instants of one LO period."""

import argparse
import cmath
import math
import os
import sys

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 100.0
LO_HZ = 440e6
MIN_INSTANTS = 32
COLUMNS = 5


class EstimateError(Exception):
    pass


def read_instants(path):
    """Rows of time (s, within one period), density (V^2/Hz), gain real and imaginary, tail current (A)."""
    if not os.path.isfile(path):
        raise EstimateError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != COLUMNS:
                raise EstimateError(f"{path}:{number}: {len(fields)} columns, expected {COLUMNS}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise EstimateError(f"{path}:{number}: not a number in '{text[:60]}'")
            if not all(math.isfinite(value) for value in row):
                raise EstimateError(f"{path}:{number}: a value is not finite")
            rows.append(row)
    if len(rows) < MIN_INSTANTS:
        raise EstimateError(f"{path}: {len(rows)} instants, at least {MIN_INSTANTS} needed")
    return rows


def weights(times, period):
    """Share of the period around each instant, wrapping round from the last to the first."""
    count = len(times)
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise EstimateError(f"instants not increasing at {after:g} s")
    if times[-1] - times[0] >= period:
        raise EstimateError(f"instants span {times[-1] - times[0]:g} s, more than the period {period:g} s")
    result = []
    for index in range(count):
        previous = times[index - 1] - (period if index == 0 else 0.0)
        following = times[(index + 1) % count] + (period if index == count - 1 else 0.0)
        result.append((following - previous) / (2.0 * period))
    return result


def share_integral(width, rate):
    """Integral over 0..width of (1 - u/width) exp(rate u) du."""
    product = rate * width
    if abs(product) < 1e-4:
        return width * (0.5 + product / 6.0)
    return (cmath.exp(product) - 1.0 - product) / (rate * product)


def fundamental(times, gains, period):
    """First Fourier coefficient of the gain, taken as linear between instants, wrapping round."""
    count = len(times)
    omega = 2.0 * math.pi / period
    total = 0j
    for index in range(count):
        before = times[index] - (times[index - 1] - (period if index == 0 else 0.0))
        after = (times[(index + 1) % count] + (period if index == count - 1 else 0.0)) - times[index]
        kernel = share_integral(before, 1j * omega) + share_integral(after, -1j * omega)
        total += gains[index] * cmath.exp(-1j * omega * times[index]) * kernel
    return abs(total) / period


def estimate(rows, period=1.0 / LO_HZ):
    times = [row[0] for row in rows]
    densities = [row[1] for row in rows]
    gains = [complex(row[2], row[3]) for row in rows]
    tails = [row[4] for row in rows]
    if any(density <= 0 for density in densities):
        raise EstimateError("an output density is not positive")
    shares = weights(times, period)

    # The phase factor is integrated over each instant's share rather than sampled at
    # the instant. Sampled, it read Gc 0.08 dB low with eight instants on each flat of
    # the tt reference, where exp(-j 2 pi t/T) turns by 0.3 rad between instants.
    mean_density = sum(share * density for share, density in zip(shares, densities))
    conversion = fundamental(times, gains, period)
    if conversion == 0.0:
        raise EstimateError("the conversion gain is zero")
    source = 4.0 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    factor = mean_density / (2.0 * conversion ** 2 * source)

    # Held switch: the instant of largest gain, with the harmonics' folding as pi^2/8.
    held = max(range(len(rows)), key=lambda index: abs(gains[index]))
    held_factor = densities[held] / (abs(gains[held]) ** 2 * source)

    return {
        "nf_dsb_db": 10.0 * math.log10(factor),
        "nf_held_dsb_db": 10.0 * math.log10(held_factor) + 10.0 * math.log10(math.pi ** 2 / 8.0),
        "gc_db": 20.0 * math.log10(conversion),
        "noise_tail_min_ma": 1e3 * min(tails),
        "noise_instants": len(rows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", required=True, help="instant records, relative to SIGNOFF_DIR when set")
    options = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.data)
    try:
        figures = estimate(read_instants(path))
    except EstimateError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
