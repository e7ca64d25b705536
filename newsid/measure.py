"""Figures taken from simulated waveforms of the modulator."""

import math

import numpy as np

FULL_SCALE = 10e-6
SETTLING_BITS = 16
WINDOW_BITS = 128


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_columns(path, names):
    """Read an ngspice wrdata file holding (time, value) pairs, one pair per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {len(names)} vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-numeric samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, interpolated."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def bits_after_clear(time, bitstream, latch, clear, vdd):
    """Bits of the stream, one for each latch pulse after the last fall of CLEAR.

    Each bit is read half a period after its latch edge, in the middle of its bit time.
    """
    threshold = vdd / 2
    clear_falls = falling_edges(time, clear, threshold)
    if len(clear_falls) == 0:
        raise MeasurementError("CLEAR never falls")
    latches = rising_edges(time, latch, threshold)
    latches = latches[latches > clear_falls[-1]]
    if len(latches) < 2:
        raise MeasurementError("fewer than two latch edges after CLEAR")
    period = float(np.median(np.diff(latches)))
    samples = latches + period / 2
    samples = samples[samples <= time[-1]]
    levels = np.interp(samples, time, bitstream)
    if np.any(np.abs(levels - threshold) < 0.1 * vdd):
        raise MeasurementError("bitstream near mid-rail at a sample")
    return (levels > threshold).astype(int)


def window_mean(bits, settling=SETTLING_BITS, window=WINDOW_BITS):
    """Mean of the +1/-1 stream over bits settling+1 .. settling+window."""
    bits = np.asarray(bits)
    if len(bits) < settling + window:
        raise MeasurementError(f"{len(bits)} bits, need {settling + window}")
    chosen = bits[settling:settling + window]
    return float(np.mean(2 * chosen - 1))


def mean_error_pct(mean, iin):
    """Distance of a bitstream mean from iin / full scale, in percent of full scale."""
    if not math.isfinite(mean) or not math.isfinite(iin):
        raise MeasurementError("mean or input not finite")
    return 100.0 * abs(mean - iin / FULL_SCALE)


def decode_count(levels, vdd):
    """COUNT from its pin voltages, most significant bit first."""
    value = 0
    for level in levels:
        if not math.isfinite(level) or abs(level - vdd / 2) < 0.1 * vdd:
            raise MeasurementError(f"COUNT pin at {level:.3f} V, neither 0 nor 1")
        value = 2 * value + int(level > vdd / 2)
    return value


# TEST crosses mid-rail within one period before the first clock edge that samples it, and DONE
# rises 150 periods after that edge: 2 synchroniser cycles, 2 of clear, 2 until the first bit of
# the cleared loop, 16 settling bits and 128 counted bits.
DONE_CYCLES = (150.0, 151.5)


def check_done_timing(done_cycles, window=DONE_CYCLES):
    """DONE must rise 150 to 151.5 clock periods after TEST, or the count is not trusted."""
    if not math.isfinite(done_cycles) or not window[0] <= done_cycles <= window[1]:
        raise MeasurementError(f"DONE rose {done_cycles} cycles after TEST, expected {window}")


# A pulse response whose reads stray from the fitted geometric sequence by more than this share
# of its first value is not read as a pole, because the strays would bias the fitted ratio by
# about a tenth of their size.
GEOMETRIC_RESIDUAL = 5e-4
POLE_READS = 8


def fit_geometric(values, limit=GEOMETRIC_RESIDUAL):
    """Ratio p of the sequence values[k] = a p^k, fitted by least squares on the logarithms.

    Returns the ratio and the largest distance of a value from the fit, relative to the first
    fitted value. A sequence with a sign change, a zero or a residual above limit fails.
    """
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3:
        raise MeasurementError(f"{values.size} values, need at least 3 for a geometric fit")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-numeric value in a pulse response")
    if np.all(values > 0):
        sign = 1.0
    elif np.all(values < 0):
        sign = -1.0
    else:
        raise MeasurementError("the pulse response changes sign or vanishes")
    index = np.arange(values.size)
    slope, intercept = np.polyfit(index, np.log(sign * values), 1)
    fitted = sign * np.exp(intercept + slope * index)
    residual = float(np.max(np.abs(values - fitted)) / abs(fitted[0]))
    if residual > limit:
        raise MeasurementError(
            f"pulse response is not geometric: residual {residual:.2e} above {limit:.1e}")
    return float(np.exp(slope)), residual


def pole_error_pct(samples, limit=GEOMETRIC_RESIDUAL):
    """Pole error 100 (1 - p), worst over every integrator and preloaded state.

    samples maps a key, such as (integrator, state), to two runs (without pulse, with pulse),
    each the output current read once a cycle from the cycle after the pulse. The difference of
    the two runs is the pulse response, which must be geometric.
    """
    per_key = {}
    for key, (plain, pulsed) in samples.items():
        plain, pulsed = np.asarray(plain, float), np.asarray(pulsed, float)
        if plain.shape != pulsed.shape:
            raise MeasurementError(f"{key}: runs of unequal length")
        try:
            pole, _ = fit_geometric(pulsed - plain, limit)
        except MeasurementError as error:
            raise MeasurementError(f"{key}: {error}") from error
        per_key[key] = 100.0 * (1.0 - pole)
    if not per_key:
        raise MeasurementError("no pulse responses")
    return max(per_key.values()), per_key


def read_pole_samples(path, integrators=(1, 2), states=5, reads=POLE_READS):
    """Lines of 'integrator state run read1 .. readN' written by the integrator_pole bench.

    Run 0 has no pulse, and run i has its pulse on the summing node of integrator i. Returns
    {(integrator, state): (plain, pulsed)}.
    """
    runs = {}
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(str(error)) from error
    for fields in lines:
        if len(fields) != 3 + reads:
            raise MeasurementError(f"{path}: line with {len(fields)} fields, expected {3 + reads}")
        try:
            values = [float(value) for value in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: unusable line {' '.join(fields)}")
        integrator, state, run = int(values[0]), values[1], int(values[2])
        if integrator not in integrators or run not in (0, integrator):
            raise MeasurementError(f"{path}: integrator {integrator} with run {run}")
        runs[(integrator, state, run)] = values[3:]
    samples = {}
    for (integrator, state, run) in runs:
        key = (integrator, state)
        if key in samples:
            continue
        if (integrator, state, 0) not in runs or (integrator, state, integrator) not in runs:
            raise MeasurementError(f"integrator {integrator}, state {state}: a run is missing")
        samples[key] = (runs[(integrator, state, 0)], runs[(integrator, state, integrator)])
    found = sorted({state for _, state in samples})
    if len(samples) != len(integrators) * states or len(found) != states:
        raise MeasurementError(
            f"{path}: {len(samples)} responses over {len(found)} states, expected "
            f"{len(integrators) * states} over {states}")
    return samples
