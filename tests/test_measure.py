import numpy as np
import pytest

from newsid import measure

PERIOD = 390.625e-9
VDD = 1.2
CASES = "tests/cases"


def synthetic_run(bits, clear_cycles=4, step=1e-9, latch_delay=5e-9):
    """Waveforms of CLEAR, LAT and BS for a given bit sequence after the clear."""
    total = (clear_cycles + len(bits) + 1) * PERIOD
    time = np.arange(0.0, total, step)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD
    clear = np.where(cycle < clear_cycles, VDD, 0.0)
    latch = np.where((phase > latch_delay) & (phase < latch_delay + 20e-9), VDD, 0.0)
    bitstream = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = (clear_cycles + index) * PERIOD + latch_delay + 1e-9
        bitstream[(time >= start) & (time < start + PERIOD)] = VDD * bit
    return time, bitstream, latch, clear


def test_quarter_ones_give_minus_half():
    bits = [1, 0, 0, 0] * 40
    time, bitstream, latch, clear = synthetic_run(bits)
    read = measure.bits_after_clear(time, bitstream, latch, clear, VDD)
    assert list(read[:144]) == bits[:144]
    assert measure.window_mean(read) == pytest.approx(-0.5)


def test_window_skips_settling_bits():
    bits = [1] * 16 + [1, 1, 1, 0] * 32
    assert measure.window_mean(bits) == pytest.approx(0.5)
    assert measure.window_mean([0] * 16 + bits[16:]) == pytest.approx(0.5)


def test_error_against_input():
    assert measure.mean_error_pct(0.5, 5e-6) == pytest.approx(0.0)
    assert measure.mean_error_pct(0.46, 5e-6) == pytest.approx(4.0)
    # a swapped sign or a factor of two must show
    assert measure.mean_error_pct(-0.5, 5e-6) == pytest.approx(100.0)
    assert measure.mean_error_pct(0.25, 5e-6) == pytest.approx(25.0)


def test_count_decode_order():
    high, low = VDD, 0.0
    assert measure.decode_count([low, high, low, high, high, high, high, high], VDD) == 95
    assert measure.decode_count([high, low, low, low, low, low, low, low], VDD) == 128
    assert measure.decode_count([low, low, low, low, low, low, low, high], VDD) == 1


def test_count_pin_at_mid_rail_fails():
    with pytest.raises(measure.MeasurementError):
        measure.decode_count([0.6] + [0.0] * 7, VDD)


def test_short_stream_fails():
    with pytest.raises(measure.MeasurementError):
        measure.window_mean([1, 0] * 50)


def test_no_clear_fall_fails():
    time, bitstream, latch, clear = synthetic_run([1, 0] * 80)
    with pytest.raises(measure.MeasurementError):
        measure.bits_after_clear(time, bitstream, latch, np.full_like(time, VDD), VDD)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(f"{CASES}/garbled_wrdata.txt", ["bs", "lat", "clear"])


def test_missing_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(f"{CASES}/no_such_file.txt", ["bs"])


def test_known_file_reads(tmp_path):
    time, bitstream, latch, clear = synthetic_run([1, 1, 0, 1] * 40)
    path = tmp_path / "bits.txt"
    columns = np.column_stack([time, bitstream, time, latch, time, clear])
    np.savetxt(path, columns)
    read_time, waves = measure.read_columns(path, ["bs", "lat", "clear"])
    bits = measure.bits_after_clear(read_time, waves["bs"], waves["lat"], waves["clear"], VDD)
    assert measure.window_mean(bits) == pytest.approx(0.5)
