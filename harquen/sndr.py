"""In-band SNDR of a 1-bit modulator output with a coherent test tone."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SAMPLE_RATE = 2.56e6
BAND_HZ = 10e3
MIN_BITS = 4096
DC_BINS = 3                 # DC and its Hann leakage, bins 0 to 2
TONE_HALF_WIDTH = 1         # a coherent tone under Hann fills its bin and one each side


class SndrError(ValueError):
    """The bit stream or the tone cannot give an SNDR."""


def check_bits(bits):
    """Return the bits as a float array of +-1, or raise SndrError."""
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise SndrError("the record is not a sequence of numbers") from None
    if array.ndim != 1:
        raise SndrError(f"the record must be one-dimensional, got shape {array.shape}")
    if array.size < MIN_BITS:
        raise SndrError(f"need at least {MIN_BITS} bits, got {array.size}")
    if not np.isin(array, (0.0, 1.0)).all():
        raise SndrError("bits must be 0 or 1")
    return 2.0 * array - 1.0


def tone_bin(tone_hz, count, sample_rate=SAMPLE_RATE):
    """Return the FFT bin of a tone that sits exactly on one, or raise SndrError."""
    if not math.isfinite(tone_hz) or tone_hz <= 0:
        raise SndrError(f"tone frequency must be positive, got {tone_hz!r}")
    exact = tone_hz * count / sample_rate
    index = round(exact)
    if abs(exact - index) > 1e-6:
        raise SndrError(f"the tone at {tone_hz} Hz is not on a bin of a {count}-point record (bin {exact:.4f})")
    return index


def power_spectrum(values):
    """One-sided power of each bin of a record under a periodic Hann window."""
    # The periodic window puts a tone that sits on a bin into exactly three bins.
    phase = 2 * np.pi * np.arange(values.size) / values.size
    window = 0.5 - 0.5 * np.cos(phase)
    spectrum = np.fft.rfft(values * window)
    return np.abs(spectrum) ** 2


def sndr_db(bits, sample_rate=SAMPLE_RATE, band_hz=BAND_HZ, tone_hz=None):
    """SNDR in dB of a 0/1 bit record in the band, for a coherent tone at tone_hz."""
    return sndr_of_samples(check_bits(bits), sample_rate, band_hz, tone_hz)


def sndr_of_samples(values, sample_rate=SAMPLE_RATE, band_hz=BAND_HZ, tone_hz=None):
    """SNDR in dB of a real-valued record in the band, for a coherent tone at tone_hz."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SndrError("the record is not a sequence of numbers") from None
    if values.ndim != 1 or values.size < MIN_BITS or not np.isfinite(values).all():
        raise SndrError(f"need a finite one-dimensional record of at least {MIN_BITS} samples")
    count = values.size
    if tone_hz is None:
        raise SndrError("the tone frequency must be given")
    signal_bin = tone_bin(tone_hz, count, sample_rate)
    band_bin = int(math.floor(band_hz * count / sample_rate))
    if signal_bin - TONE_HALF_WIDTH < DC_BINS:
        raise SndrError(f"the tone at bin {signal_bin} overlaps the DC bins")
    if signal_bin + TONE_HALF_WIDTH > band_bin:
        raise SndrError(f"the tone at bin {signal_bin} lies outside the band (last bin {band_bin})")

    power = power_spectrum(values)
    tone = slice(signal_bin - TONE_HALF_WIDTH, signal_bin + TONE_HALF_WIDTH + 1)
    signal = power[tone].sum()
    in_band = power[DC_BINS:band_bin + 1].sum()
    noise = in_band - signal
    if signal <= 0 or noise <= 0:
        raise SndrError("no signal or no noise in the band")
    return 10.0 * math.log10(signal / noise)


def read_bits(path):
    """Read a bit record written one 0 or 1 per line."""
    bits = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if text not in ("0", "1"):
            raise SndrError(f"{path}:{number}: expected 0 or 1, got {text!r}")
        bits.append(int(text))
    return np.array(bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="file with one 0 or 1 per line")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--name", default="sndr_db", help="figure name to print")
    parser.add_argument("--sample-rate", type=float, default=SAMPLE_RATE)
    parser.add_argument("--band", type=float, default=BAND_HZ)
    args = parser.parse_args(argv)
    try:
        figure = sndr_db(read_bits(args.bits), args.sample_rate, args.band, args.tone)
    except (OSError, SndrError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
