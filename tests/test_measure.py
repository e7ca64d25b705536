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


def pulse_runs(pole, offset=2e-6, step=1e-6, reads=8):
    plain = offset + 1e-9 * np.arange(reads)
    pulsed = plain + step * pole ** np.arange(1, reads + 1)
    return list(plain), list(pulsed)


def test_geometric_fit_known_answer():
    pole, residual = measure.fit_geometric(0.7e-6 * 0.996 ** np.arange(8))
    assert pole == pytest.approx(0.996, abs=1e-9)
    assert residual < 1e-9


def test_geometric_fit_with_noise():
    rng = np.random.default_rng(5)
    clean = 1e-6 * 0.996 ** np.arange(8)
    noisy = clean * (1 + 5e-5 * rng.standard_normal(8))
    pole, residual = measure.fit_geometric(noisy)
    assert 100 * (1 - pole) == pytest.approx(0.4, abs=0.01)
    assert residual < measure.GEOMETRIC_RESIDUAL


def test_geometric_fit_rejects_a_settling_tail():
    # a first read that still carries a tail, then a steady ratio of 0.997
    values = [519.3e-9, 521.7e-9] + [521.7e-9 * 0.997 ** k for k in range(1, 7)]
    with pytest.raises(measure.MeasurementError):
        measure.fit_geometric(values)


def test_geometric_fit_rejects_a_drifting_ratio():
    ratios = 0.997 - 0.0005 * np.arange(7)
    values = 1e-6 * np.concatenate([[1.0], np.cumprod(ratios)])
    with pytest.raises(measure.MeasurementError):
        measure.fit_geometric(values)


def test_geometric_fit_rejects_a_sign_change():
    with pytest.raises(measure.MeasurementError):
        measure.fit_geometric([1e-6, 5e-7, -2e-7, 1e-7])


def test_pole_error_known_answer():
    worst, per_key = measure.pole_error_pct({(1, 0.0): pulse_runs(0.996)})
    assert worst == pytest.approx(0.4, abs=1e-6)
    # a pole error twice as large must read twice as large
    worst, _ = measure.pole_error_pct({(1, 0.0): pulse_runs(0.992)})
    assert worst == pytest.approx(0.8, abs=1e-6)


def test_pole_error_takes_the_worst_in_either_order():
    first = {(1, 0.0): pulse_runs(0.999), (2, 0.0): pulse_runs(0.995)}
    second = {(2, 0.0): pulse_runs(0.995), (1, 0.0): pulse_runs(0.999)}
    assert measure.pole_error_pct(first)[0] == pytest.approx(0.5, abs=1e-6)
    assert measure.pole_error_pct(second)[0] == pytest.approx(0.5, abs=1e-6)


def test_pole_error_sign_of_the_pulse_does_not_matter():
    plain, pulsed = pulse_runs(0.997)
    negative = list(2 * np.asarray(plain) - np.asarray(pulsed))
    assert measure.pole_error_pct({(2, 0.0): (plain, negative)})[0] == pytest.approx(0.3, abs=1e-6)


def test_pole_samples_file_reads():
    samples = measure.read_pole_samples(f"{CASES}/pole_samples.txt")
    worst, per_key = measure.pole_error_pct(samples)
    assert len(per_key) == 10
    assert worst == pytest.approx(0.25, abs=1e-3)
    assert per_key[(1, 6.8e-6)] == pytest.approx(0.12, abs=1e-3)


def test_pole_samples_with_a_missing_run_fail():
    with pytest.raises(measure.MeasurementError):
        measure.read_pole_samples(f"{CASES}/pole_samples_missing_run.txt")


def test_pole_samples_missing_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_pole_samples(f"{CASES}/no_such_file.txt")


def test_done_timing_window():
    measure.check_done_timing(150.5)
    for wrong in (75.25, 148.5, 152.0, float("nan")):
        with pytest.raises(measure.MeasurementError):
            measure.check_done_timing(wrong)


def test_pole_samples_with_a_non_number_fail():
    with pytest.raises(measure.MeasurementError):
        measure.read_pole_samples(f"{CASES}/pole_samples_nan.txt")


def test_count_pin_not_a_number_fails():
    with pytest.raises(measure.MeasurementError):
        measure.decode_count([float("nan")] + [0.0] * 7, VDD)
