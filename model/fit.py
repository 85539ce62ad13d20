"""Parameters of the real-number model from the block runs' records."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from spectrum import SpectrumError, read_wrdata, tone  # noqa: E402


class FitError(Exception):
    pass


# CORE RUN TIMELINE
# Window ends of model/blocks/core_dc.sp, in seconds; each mean is over the last 20 ns.
CORE_WINDOWS = {
    "shorted_pos": 800e-9,
    "shorted_neg": 900e-9,
    "driven_neg": 1000e-9,
    "driven_pos": 1100e-9,
    "reversed_pos": 1200e-9,
    "loaded_pos": 1300e-9,
}
SWEEP_ENDS = [1340e-9 + 40e-9 * step for step in range(11)]
RF_STEP = (1100e-9, 1200e-9)     # the -20 mV RF step and its window
RF_EDGE = 1e-9                   # its PWL ramp, whose own mean delay is half of it
TEST_CURRENT = 10e-6             # sunk from IFP in the loaded window

# DAC RUN TIMELINE
# model/blocks/dac_weights.sp: zero code, then each bit alone, sign high, then sign
# low, then HALF alone, sign high and low. Each mean is over 15 ns ending 1 ns
# before the slot does.
DAC_ZERO_END = 740e-9
DAC_SLOT = 40e-9
DAC_SPAN = 15e-9


def window_mean(time, value, stop, span=20e-9):
    """Time average of a record over [stop - span, stop], by the trapezoid rule."""
    start = stop - span
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise FitError(f"window {start:g} s to {stop:g} s lies outside the record "
                       f"({time[0]:g} s to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / span)


def step_moments(time, value, start, stop, settle=10e-9):
    """Mean delay and variance of a step response that begins at start, from the
    area between its final level and the response, normalised to the step."""
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise FitError(f"step window {start:g} s to {stop:g} s lies outside the record")
    initial = float(np.interp(start, time, value))
    final = window_mean(time, value, stop, settle)
    size = final - initial
    if abs(size) < 1e-9 or not math.isfinite(size):
        raise FitError(f"no step between {start:g} s and {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    remaining = (final - np.interp(grid, time, value)) / size
    delay = float(np.trapezoid(remaining, grid - start))
    second = float(np.trapezoid(2.0 * (grid - start) * remaining, grid - start))
    return delay, second - delay ** 2


def switching_curve(time, vif, vlo, level, step, path):
    """Share of the pair's signal current that the quad steers, against the DC
    difference at its bases, +1 at the held +LO level."""
    centre = 0.5 * (level["driven_pos"] + level["driven_neg"])
    half = 0.5 * (level["driven_pos"] - level["driven_neg"])
    if abs(half) < 0.25 * abs(step):
        raise FitError(f"{path}: reversing the LO did not reverse the IF ({half:g} V)")
    volts = [window_mean(time, vlo, stop, 10e-9) for stop in SWEEP_ENDS]
    share = [(window_mean(time, vif, stop, 10e-9) - centre) / half for stop in SWEEP_ENDS]
    volts.append(window_mean(time, vlo, CORE_WINDOWS["driven_pos"]))
    share.append(1.0)
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(share) < -0.01):
        raise FitError(f"{path}: the switching curve is not monotonic: {volts} {share}")
    if abs(share[0]) > 0.05:
        raise FitError(f"{path}: the quad is unbalanced at zero LO (share {share[0]:.3f})")
    return np.array(volts), np.array(share)


def fit_core(path, switching=True):
    """Transconductance, IF load, offsets with the quad held, poles and (unless a
    mismatch draw leaves it unbalanced) the switching curve from the core run."""
    try:
        time, columns = read_wrdata(path)
    except SpectrumError as error:
        raise FitError(str(error))
    if len(columns) != 5:
        raise FitError(f"{path}: {len(columns)} signals, expected vif vinput vpreamp vrf vlo")
    vif, vinput, vpreamp, vrf, vlo = columns
    level = {name: window_mean(time, vif, stop) for name, stop in CORE_WINDOWS.items()}
    drive = {name: window_mean(time, vrf, stop) for name, stop in CORE_WINDOWS.items()}

    swing = drive["driven_pos"] - drive["reversed_pos"]
    if abs(swing) < 1e-3:
        raise FitError(f"{path}: the RF pins did not step ({swing:g} V)")
    gain = (level["driven_pos"] - level["reversed_pos"]) / swing
    load = (level["shorted_pos"] - level["loaded_pos"]) / TEST_CURRENT
    if abs(gain) < 0.1 or load <= 0:
        raise FitError(f"{path}: no gain ({gain:g}) or no load ({load:g} ohm)")

    # Held at +LO the pair's offset adds to the IF offset, held at -LO it subtracts.
    static_offset = 0.5 * (level["shorted_pos"] + level["shorted_neg"])
    pair_offset = 0.5 * (level["shorted_pos"] - level["shorted_neg"]) / gain

    curve = switching_curve(time, vif, vlo, level, gain * swing, path) if switching else None

    # IF node and comparator poles. The step enters the IF node as a current, so
    # with the comparator's input low-pass hanging on that node the IF node's mean
    # delay is RL (C_if + C_f), the low-pass adds R_f C_f, and the low-pass
    # output's variance gives the product of the two network time constants.
    # The preamp load adds its own pole after them. The RF edge's own mean and
    # variance are taken out.
    start, stop = RF_STEP
    (if_delay, _), (input_delay, input_variance), (preamp_delay, _) = (
        step_moments(time, signal, start, stop) for signal in (vif, vinput, vpreamp))
    if_delay -= 0.5 * RF_EDGE
    input_delay -= 0.5 * RF_EDGE
    preamp_delay -= 0.5 * RF_EDGE
    input_variance -= RF_EDGE ** 2 / 12.0
    filter_tau = input_delay - if_delay
    product = 0.5 * (input_delay ** 2 - input_variance)
    if filter_tau <= 0 or product <= 0:
        raise FitError(f"{path}: no comparator low-pass on the IF node "
                       f"(delays {if_delay:g} and {input_delay:g} s)")
    if_cap = product / (load * filter_tau)
    filter_cap = if_delay / load - if_cap
    cmp_tau = preamp_delay - input_delay
    if if_cap <= 0 or filter_cap <= 0 or cmp_tau <= 0:
        raise FitError(f"{path}: the IF network does not fit two RC sections and a pole "
                       f"({if_cap:g} F, {filter_cap:g} F, {cmp_tau:g} s)")

    # The sign of the gain is the quad's wiring, which the model's LO phase absorbs.
    return {
        "gm_s": abs(gain) / load,
        "rl_ohm": load,
        "if_cap_f": if_cap,
        "static_offset_v": static_offset,
        "pair_offset_v": pair_offset,
        "filter_res_ohm": filter_tau / filter_cap,
        "filter_cap_f": filter_cap,
        "cmp_tau_s": cmp_tau,
    }, curve


def switching_share(volts, curve):
    """The quad's steered share at a base difference, odd in the voltage, 1 past the curve."""
    table_volts, table_share = curve
    magnitude = np.interp(np.abs(volts), table_volts, table_share, right=1.0)
    return np.sign(volts) * np.minimum(magnitude, 1.0)


def read_lo_drive(path):
    try:
        time, columns = read_wrdata(path)
    except SpectrumError as error:
        raise FitError(str(error))
    if len(columns) != 2:
        raise FitError(f"{path}: {len(columns)} signals, expected the LO at the quad bases and the IF")
    return time, columns


def fit_eta(path, curve, start, periods=20, frequency=440e6):
    """Switching efficiency: the fundamental of the steered share over that of a square wave."""
    time, (vlo, _) = read_lo_drive(path)
    swing = 0.5 * (vlo.max() - vlo.min())
    if swing < 0.05:
        raise FitError(f"{path}: the LO at the quad bases swings only {swing:g} V")
    try:
        amplitude, _ = tone(time, switching_share(vlo, curve), frequency, start, periods / frequency)
    except SpectrumError as error:
        raise FitError(str(error))
    return amplitude * math.pi / 4.0


def fit_switched_offset(path, start, periods=20, frequency=440e6):
    """IF offset with the quad switching: the IF mean over whole LO periods."""
    time, (_, vif) = read_lo_drive(path)
    span = periods / frequency
    return window_mean(time, vif, start + span, span)


def fit_dac(path):
    """Sink current of each magnitude bit with the sign high (from IFP) and low (from IFN),
    and of the half-LSB sink, which takes the side opposite to the sign."""
    try:
        time, columns = read_wrdata(path)
    except SpectrumError as error:
        raise FitError(str(error))
    if len(columns) != 2:
        raise FitError(f"{path}: {len(columns)} signals, expected the IFP and IFN sink currents")
    sink_ifp, sink_ifn = columns
    zero_ifp = window_mean(time, sink_ifp, DAC_ZERO_END - 1e-9, DAC_SPAN)
    zero_ifn = window_mean(time, sink_ifn, DAC_ZERO_END - 1e-9, DAC_SPAN)

    def sunk(series, zero, slot):
        return window_mean(time, series, DAC_ZERO_END + DAC_SLOT * slot - 1e-9, DAC_SPAN) - zero

    weights = {}
    for bit in range(5):
        weights[f"dac_ifp{bit}_a"] = sunk(sink_ifp, zero_ifp, bit + 1)
        weights[f"dac_ifn{bit}_a"] = sunk(sink_ifn, zero_ifn, bit + 6)
    for side in ("ifp", "ifn"):
        series = [weights[f"dac_{side}{bit}_a"] for bit in range(5)]
        if min(series) <= 0:
            raise FitError(f"{path}: a {side.upper()} weight is not a sink: {series}")
        # The 0.7 um LSB sink runs about 20% above its share from narrow-width
        # effects, so the ratio check catches swapped or missing bits only.
        for bit in range(1, 5):
            ratio = series[bit] / series[bit - 1]
            if not 1.2 < ratio < 2.8:
                raise FitError(f"{path}: {side.upper()} bit {bit} is {ratio:.2f} times bit {bit - 1}")

    # The half sink is two LSB units in series, so it must land near half of
    # bit 0 on the side opposite to the sign, and nothing on the sign's side.
    half = {"ifn": sunk(sink_ifn, zero_ifn, 11), "ifp": sunk(sink_ifp, zero_ifp, 12)}
    stray = {"ifp": sunk(sink_ifp, zero_ifp, 11), "ifn": sunk(sink_ifn, zero_ifn, 12)}
    for side, current in half.items():
        unit = weights[f"dac_{side}0_a"]
        if not 0.35 < current / unit < 0.65:
            raise FitError(f"{path}: the half sink on {side.upper()} is {current / unit:.2f} of bit 0")
        if abs(stray[side]) > 0.1 * unit:
            raise FitError(f"{path}: HALF moves {side.upper()} by {stray[side]:g} A on the sign's side")
    weights["dac_half_a"] = 0.5 * (half["ifp"] + half["ifn"])
    return weights


def read_figure(path, name):
    """The value of one 'name = number' line of a log; exactly one must be there."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == name:
                try:
                    found.append(float(fields[1]))
                except ValueError:
                    raise FitError(f"{path}: '{line.strip()}' is not a number")
    if len(found) != 1:
        raise FitError(f"{path}: {len(found)} lines of {name}, expected one")
    if not math.isfinite(found[0]):
        raise FitError(f"{path}: {name} is not finite")
    return found[0]


PARAMETER_ORDER = (
    ["gm_s", "rl_ohm", "eta", "if_cap_f", "if_offset_v", "pair_offset_v"]
    + [f"dac_ifp{bit}_a" for bit in range(5)]
    + [f"dac_ifn{bit}_a" for bit in range(5)]
    + ["filter_res_ohm", "filter_cap_f", "cmp_tau_s", "cmp_offset_v", "dac_half_a"]
)


def write_parameters(path, parameters, comment=None):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        if comment:
            for line in comment.splitlines():
                handle.write(f"# {line}\n")
        for name in PARAMETER_ORDER:
            value = parameters[name]
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.9e}\n")


def read_parameters(path):
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2 or fields[0] not in PARAMETER_ORDER or fields[0] in parameters:
                raise FitError(f"{path}:{number}: '{line.strip()}' is not a new model parameter")
            try:
                parameters[fields[0]] = float(fields[1])
            except ValueError:
                raise FitError(f"{path}:{number}: '{fields[1]}' is not a number")
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(missing)}")
    return parameters
