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


def pole_error_pct(samples):
    """Pole error of the integrator from paired runs, worst over the preloaded states.

    samples maps each state to its two runs, (without pulse, with pulse), each a sequence of the
    output current read once a cycle from the cycle after the pulse. The pulse response decays as
    p^k, so each ratio of successive differences is one estimate of p.
    """
    per_state = {}
    for state, (plain, pulsed) in samples.items():
        plain, pulsed = np.asarray(plain, float), np.asarray(pulsed, float)
        if plain.shape != pulsed.shape or plain.size < 2:
            raise MeasurementError(f"state {state}: runs of unequal or too short length")
        difference = pulsed - plain
        if np.any(np.abs(difference) < 1e-12):
            raise MeasurementError(f"state {state}: the pulse left no trace")
        ratios = difference[1:] / difference[:-1]
        per_state[state] = 100.0 * (1.0 - float(np.mean(ratios)))
    if not per_state:
        raise MeasurementError("no states")
    return max(per_state.values()), per_state


def read_pole_samples(path, states=5, reads=4):
    """Lines of 'state run out5 .. out8' written by the integrator_pole bench."""
    samples = {}
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(str(error)) from error
    if len(lines) != 2 * states:
        raise MeasurementError(f"{path}: {len(lines)} lines, expected {2 * states}")
    for fields in lines:
        if len(fields) != 2 + reads:
            raise MeasurementError(f"{path}: line with {len(fields)} fields")
        values = [float(value) for value in fields]
        if not all(math.isfinite(value) for value in values) or values[1] not in (0, 1):
            raise MeasurementError(f"{path}: unusable line {' '.join(fields)}")
        samples.setdefault(values[0], [None, None])[int(values[1])] = values[2:]
    for state, runs in samples.items():
        if runs[0] is None or runs[1] is None:
            raise MeasurementError(f"state {state}: a run is missing")
    return samples
