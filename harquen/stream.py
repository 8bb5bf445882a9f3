"""Write a modulator bit stream for the decimator's bench, one 0 or 1 a line.

For now the stream comes from the behavioural loop of harquen.design (simulate_loop, no randomness);
the real-number model will take its place as the source.
"""

import argparse
from pathlib import Path

import numpy as np

from harquen import design


class StreamError(ValueError):
    """A stream that cannot be written or read back."""


def loop_bits(periods, amplitude_dbfs=-6.0, tone_hz=1e3):
    """Bits of the behavioural loop with the circuit's nominal values and a sine input."""
    if periods < 1:
        raise StreamError(f"periods must be at least 1, got {periods}")
    bits, _, _ = design.simulate_loop(design.circuit_values(), amplitude_dbfs=amplitude_dbfs,
                                      tone_hz=tone_hz, periods=periods)
    return bits


def write_bits(path, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise StreamError("bits must be a non-empty list of 0 and 1")
    Path(path).write_text("".join(f"{int(b)}\n" for b in bits))


def read_bits(path):
    """Read a stream back; every line must be 0 or 1."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"no stream file {path}")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() not in ("0", "1"):
            raise StreamError(f"{path}:{number}: expected 0 or 1, got {line!r}")
        bits.append(int(line))
    if not bits:
        raise StreamError(f"{path} holds no bits")
    return np.array(bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="file to write")
    parser.add_argument("--periods", type=int, default=33024, help="bits (128 a word)")
    parser.add_argument("--dbfs", type=float, default=-6.0, help="tone amplitude")
    parser.add_argument("--tone", type=float, default=1e3, help="tone frequency, Hz")
    args = parser.parse_args(argv)
    bits = loop_bits(args.periods, args.dbfs, args.tone)
    write_bits(args.out, bits)
    print(f"stream: {bits.size} bits, mean {2 * bits.mean() - 1:+.5f} FS, to {args.out}")


if __name__ == "__main__":
    main()
