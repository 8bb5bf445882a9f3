"""Periods that the modulator needs to settle after its input steps back from an overload."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from harquen.bitmean import BitMeanError, read_waveform, sample_bits

WINDOW = 16
TOLERANCE = 0.25


def settling_periods(bits, step, target, window=WINDOW, tolerance=TOLERANCE):
    """Periods from the step until every later window of bits has a mean within tolerance of target, in FS."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise BitMeanError("bits must be a sequence of 0 and 1")
    if not 0 <= step <= len(bits) - 2 * window:
        raise BitMeanError(f"need {2 * window} bits after the step at {step}, got {len(bits) - step}")

    # mean of each window of bits as +-1, starting at every period from the step on
    signed = 2.0 * bits[step:] - 1
    means = np.convolve(signed, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means - target) > tolerance)
    if outside.size == 0:
        return 0
    settled = int(outside[-1]) + 1
    if settled > len(means) - window:
        raise BitMeanError(f"not settled: the window at period {step + int(outside[-1])} is still "
                           f"{means[outside[-1]]:+.3f} FS against {target:+.3f}")
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input", type=float, required=True, help="DC input after the step, FS")
    parser.add_argument("--step", type=int, required=True, help="first bit taken after the step")
    parser.add_argument("--periods", type=int, required=True, help="bits in the record")
    parser.add_argument("--file", default="dout.txt", help="wrdata of time and DOUT, in the run folder")
    parser.add_argument("--delay", type=float, default=0.0, help="time of the first falling CLK edge, s")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        time, voltage = read_waveform(folder / args.file)
        bits = sample_bits(time, voltage, vdd, args.periods, delay=args.delay)
        periods = settling_periods(bits, args.step, args.input)
    except BitMeanError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    print("bits after the step: " + "".join(str(bit) for bit in bits[args.step:]))
    print(f"recovery_periods = {periods}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
