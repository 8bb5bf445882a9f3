import math

import numpy as np
import pytest

from harquen.design import circuit_values, simulate_loop
from harquen.sndr import SndrError, main, read_bits, sndr_db, sndr_of_samples

RATE = 2.56e6
COUNT = 2**16
TONE_BIN = 26
TONE = TONE_BIN * RATE / COUNT          # 1015.625 Hz
BAND_BIN = 256                          # 10 kHz


def tone(amplitude, bin_index, count=COUNT):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count)


def noise_bins(band_bin=BAND_BIN):
    # in-band bins that are neither DC (0 to 2) nor the tone's three
    return band_bin + 1 - 3 - 3


def test_white_noise_known_answer():
    count = 2**20
    rng = np.random.default_rng(7)
    sigma = 1e-3
    record = tone(0.5, 26 * 16, count) + rng.normal(0, sigma, count)
    band_bin = int(10e3 * count / RATE)
    expected = 10 * math.log10(0.5**2 * count / (4 * noise_bins(band_bin) * sigma**2))
    assert sndr_of_samples(record, RATE, 10e3, 26 * 16 * RATE / count) == pytest.approx(expected, abs=0.2)


def test_amplitude_doubled_gives_six_db():
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, 2**20)
    frequency = 26 * 16 * RATE / 2**20
    low = sndr_of_samples(tone(0.25, 26 * 16, 2**20) + noise, RATE, 10e3, frequency)
    high = sndr_of_samples(tone(0.5, 26 * 16, 2**20) + noise, RATE, 10e3, frequency)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_third_harmonic_in_band_is_distortion():
    record = tone(0.5, TONE_BIN) + tone(0.5e-3, 3 * TONE_BIN)
    assert sndr_of_samples(record, RATE, 10e3, TONE) == pytest.approx(60.0, abs=0.01)


def test_harmonic_beyond_band_is_not_counted():
    # tone at bin 100 (3.9 kHz), third harmonic at bin 300 (11.7 kHz)
    floor = tone(1e-5, 200)
    inside = sndr_of_samples(tone(0.5, 100) + floor, RATE, 10e3, 100 * RATE / COUNT)
    with_harmonic = sndr_of_samples(tone(0.5, 100) + floor + tone(0.05, 300), RATE, 10e3, 100 * RATE / COUNT)
    assert with_harmonic == pytest.approx(inside, abs=0.01)
    assert inside == pytest.approx(20 * math.log10(0.5 / 1e-5), abs=0.01)


def test_band_edge_bins():
    # a spur whose three bins end on the 10 kHz bin counts, one whose bins start past it does not
    base = tone(0.5, TONE_BIN)
    at_edge = sndr_of_samples(base + tone(5e-4, BAND_BIN - 1), RATE, 10e3, TONE)
    beyond = sndr_of_samples(base + tone(5e-4, BAND_BIN + 2) + tone(5e-6, 100), RATE, 10e3, TONE)
    assert at_edge == pytest.approx(60.0, abs=0.01)
    assert beyond == pytest.approx(100.0, abs=0.01)


def test_tone_just_outside_band_is_refused():
    with pytest.raises(SndrError):
        sndr_of_samples(tone(0.5, BAND_BIN + 1), RATE, 10e3, (BAND_BIN + 1) * RATE / COUNT)


def test_hann_window_keeps_out_of_band_leakage_out():
    # a strong tone between bins far out of band leaks into the band under a rectangular window
    count = COUNT
    index = np.arange(count)
    blocker = 0.5 * np.sin(2 * np.pi * 3000.37 * index / count)
    record = tone(0.5, TONE_BIN) + tone(5e-5, 100) + blocker
    assert sndr_of_samples(record, RATE, 10e3, TONE) == pytest.approx(80.0, abs=0.1)
    rectangular = np.abs(np.fft.rfft(record)) ** 2
    leaked = rectangular[3:BAND_BIN + 1].sum() - rectangular[TONE_BIN - 1:TONE_BIN + 2].sum()
    assert 10 * math.log10(rectangular[TONE_BIN - 1:TONE_BIN + 2].sum() / leaked) < 75


def test_bits_map_to_plus_minus_one():
    bits = (tone(1.0, TONE_BIN) > 0).astype(int)
    assert sndr_db(bits, RATE, 10e3, TONE) == pytest.approx(
        sndr_of_samples(2.0 * bits - 1, RATE, 10e3, TONE))


@pytest.mark.parametrize("record", [
    np.ones(1000, dtype=int),
    np.full(COUNT, 2),
    np.ones((2, COUNT), dtype=int),
    ["a"] * COUNT,
])
def test_bad_bit_records_raise(record):
    with pytest.raises(SndrError):
        sndr_db(record, RATE, 10e3, TONE)


def test_tone_off_bin_or_missing_raises():
    bits = (tone(1.0, TONE_BIN) > 0).astype(int)
    with pytest.raises(SndrError):
        sndr_db(bits, RATE, 10e3, 1000.0)
    with pytest.raises(SndrError):
        sndr_db(bits, RATE, 10e3, None)


def test_read_bits_and_main(tmp_path, capsys):
    good = tmp_path / "bits.txt"
    bits = (tone(1.0, TONE_BIN) + np.sin(np.arange(COUNT)) > 0).astype(int)
    good.write_text("".join(f"{bit}\n" for bit in bits))
    assert (read_bits(good) == bits).all()
    assert main([str(good), "--tone", str(TONE)]) == 0
    assert capsys.readouterr().out.startswith("sndr_db = ")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\n1\nx\n")
    with pytest.raises(SndrError):
        read_bits(garbled)
    assert main([str(garbled), "--tone", str(TONE)]) == 1
    assert main([str(tmp_path / "missing.txt"), "--tone", str(TONE)]) == 1


def ideal_second_order(amplitude, count):
    """Bits of the ideal loop of pydsm with NTF (1 - 1/z)^2."""
    from pydsm.delsig import simulateDSM

    ntf = (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1.0)
    output = simulateDSM(tone(amplitude, TONE_BIN, count), ntf)[0]
    return (np.asarray(output).ravel() > 0).astype(int)


def test_ideal_loop_against_pydsm():
    outside = sndr_db(ideal_second_order(0.5, COUNT), RATE, 10e3, TONE)
    values = circuit_values()
    own_bits = simulate_loop(values, amplitude_dbfs=-6.0, tone_hz=TONE, periods=COUNT, substeps=4)[0]
    own = sndr_db(own_bits, RATE, 10e3, TONE)
    assert 84.0 < outside < 86.5
    assert own == pytest.approx(outside, abs=1.0)
