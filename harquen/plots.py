"""Datasheet plots from the real-number model, on the parameters and transistor loops of one corner's run."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from harquen import bitmean
from harquen.model_bench import (CLOCK_HZ, RECORD, SETTLING_PERIODS, TONE_BIN, TONE_DBFS, ModelBenchError,
                                 compile_model, run_model)
from harquen.sndr import SndrError, power_spectrum, sndr_db

DC_LEVELS = np.round(np.arange(-0.9, 0.901, 0.05), 3)
TONE_LEVELS = np.arange(-90.0, 0.1, 5.0)
TRANSISTOR = re.compile(r"^transistor_mean_(pos|neg)_fs = (\S+)$")


class PlotError(ValueError):
    """A run folder that lacks what a plot needs."""


def transistor_means(log_text):
    """Bit means of the transistor loop at +0.25 and -0.5 FS from an agreement run's log."""
    means = {}
    for line in log_text.splitlines():
        match = TRANSISTOR.match(line.strip())
        if match:
            try:
                means[{"pos": 0.25, "neg": -0.5}[match.group(1)]] = float(match.group(2))
            except ValueError:
                raise PlotError(f"not a number in {line.strip()!r}") from None
    if set(means) != {0.25, -0.5}:
        raise PlotError("the agreement log lacks a transistor bit mean")
    return means


def spectrum_dbfs(bits):
    """Power of each bin in dB against a full-scale sine, under the measurement's Hann window."""
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0
    power = power_spectrum(values)
    full_scale = (values.size / 4) ** 2          # a sine of amplitude 1 on a bin, under Hann
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="harquen_model.params of a model or agreement run")
    parser.add_argument("--agreement-log", required=True, help="run.log of the agreement bench at the same corner")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    try:
        measured = transistor_means(Path(args.agreement_log).read_text())
    except (OSError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    tone_hz = TONE_BIN * CLOCK_HZ / RECORD
    periods = SETTLING_PERIODS + RECORD

    with tempfile.TemporaryDirectory() as folder:
        try:
            compiled = compile_model(folder)

            bits = run_model(compiled, args.params, folder, "spectrum", periods, True,
                             tone_dbfs=TONE_DBFS, tone_hz=tone_hz)[SETTLING_PERIODS:]
            sndr = sndr_db(bits, CLOCK_HZ, 10e3, tone_hz)
            levels = spectrum_dbfs(bits)

            count = bitmean.SETTLING + bitmean.MEASURED
            means = [bitmean.bit_mean(run_model(compiled, args.params, folder, "dc", count, False, dc_fs=level))
                     for level in DC_LEVELS]

            sweep = []
            for level in TONE_LEVELS:
                record = run_model(compiled, args.params, folder, "level", periods, True,
                                   tone_dbfs=float(level), tone_hz=tone_hz)[SETTLING_PERIODS:]
                sweep.append(sndr_db(record, CLOCK_HZ, 10e3, tone_hz))
        except (ModelBenchError, SndrError, bitmean.BitMeanError) as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1

    # output spectrum
    frequency = np.arange(levels.size) * CLOCK_HZ / RECORD
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:], levels[1:], linewidth=0.6)
    axis.axvline(10e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"Model output, {TONE_DBFS:g} dBFS at {tone_hz:.1f} Hz: SNDR {sndr:.1f} dB in 10 kHz", fontsize=10)
    axis.set_ylim(-160, 5)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    plt.close(figure)

    # bit mean against DC input
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(DC_LEVELS, np.array(means) - DC_LEVELS, marker=".", label="model")
    inputs = sorted(measured)
    axis.plot(inputs, [measured[level] - level for level in inputs], "o", color="C3",
              label="transistors, extracted core")
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("bit mean minus input (FS)")
    axis.set_title("Bit mean over 127 bits after 32, triangular weights")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "model_bitmean.png")
    plt.close(figure)

    # SNDR against input level
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(TONE_LEVELS, sweep, marker=".")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 10 kHz (dB)")
    axis.set_title(f"Model SNDR against input level, tone at {tone_hz:.1f} Hz")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_sndr_level.png")
    plt.close(figure)

    print(f"spectrum_sndr_db = {sndr:.2f}")
    for level, value in zip(TONE_LEVELS, sweep):
        print(f"sndr at {level:g} dBFS: {value:.2f} dB")
    peak = max(sweep)
    print(f"peak_sndr_db = {peak:.2f}")
    for level, mean in zip(DC_LEVELS, means):
        print(f"bit mean at {level:+.2f} FS: {mean:+.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
