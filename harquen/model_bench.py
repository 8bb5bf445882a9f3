"""Model benches: block parameters measured at one corner, the real-number model run on them, and its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from harquen import bitmean
from harquen.sndr import sndr_db

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/harquen_model.sv", "model/harquen_model_tb.sv")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CLOCK_HZ = 2.56e6
FIRST_FALL = 195.3125e-9
RECORD = 2**16
SETTLING_PERIODS = 1024
TONE_DBFS = -6.0
TONE_BIN = 26               # 1015.625 Hz, the bin nearest 1 kHz in 2^16 bits
NOISE_SEED = 1
NOISE_COMMAND = ["-m", "harquen.noise", "--full", "xint1", "xbias_int", "--gated", "xdac1", "xbias",
                 "--log", "noise_terms.txt"]

# figures each parameter deck prints, by name
DECK_FIGURES = {
    "model_dc": ("r1_ohm", "c1_f", "c2_f", "gm_s", "int2_gain_db", "i_d1_a", "i_d2_a", "ota1_offset_v"),
    "model_quantizer": ("quant_offset_v", "decide_small_s", "decide_large_s"),
    "model_pulse": ("dac1_start_s", "dac1_end_s", "dac2_start_s", "dac2_end_s", "sample_delay_s"),
}

# bench conditions that are no part of a block: the 1 kOhm input source of the loop decks, the
# inputs of the quantizer deck's two decision times and the band of the noise bench
BENCH_PARAMETERS = {
    "source_ohm": 1e3,
    "decide_small_v": 1e-3,
    "decide_large_v": 0.1,
    "noise_band_hz": 10e3 - 10,
}

PARAMETERS = tuple(name for names in DECK_FIGURES.values() for name in names) + tuple(BENCH_PARAMETERS) + (
    "noise_uvrms",)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class ModelBenchError(ValueError):
    """A deck, a log, a parameter file or a bit file that cannot be used."""


def finite_number(field, where):
    """The float in field, or ModelBenchError naming where it stood."""
    try:
        value = float(field)
    except ValueError:
        raise ModelBenchError(f"{where}: not a number ({field!r})") from None
    if not math.isfinite(value):
        raise ModelBenchError(f"{where}: not a finite number ({field!r})")
    return value


def read_figures(text, names):
    """Return {name: value} for each name printed once as 'name = number' in a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        value = finite_number(field, f"{name}: {line.strip()!r}")
        if name in found and found[name] != value:
            raise ModelBenchError(f"{name} printed twice, {found[name]!r} and {value!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelBenchError(f"no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_parameters(text, names=PARAMETERS):
    """Parse a parameter file of one 'name value' a line; every name exactly once, no other."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelBenchError(f"line {number}: expected a name and a number, got {line!r}")
        name, field = fields
        if name not in names:
            raise ModelBenchError(f"line {number}: unknown parameter {name!r}")
        if name in values:
            raise ModelBenchError(f"line {number}: {name} given twice")
        values[name] = finite_number(field, f"line {number}: {name}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelBenchError(f"missing parameters: {', '.join(missing)}")
    return values


def format_parameters(values):
    """Text of a parameter file, in the order of PARAMETERS."""
    read_parameters("\n".join(f"{name} {values[name]!r}" for name in values))
    return "".join(f"{name} {float(values[name])!r}\n" for name in PARAMETERS)


def read_bits(text, count):
    """Return the model's bits, one 0 or 1 a line, exactly count of them."""
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if field not in ("0", "1"):
            raise ModelBenchError(f"bit {number} is {field!r}, not 0 or 1")
        bits.append(int(field))
    if len(bits) != count:
        raise ModelBenchError(f"expected {count} bits, got {len(bits)}")
    return np.array(bits)


def expand_deck(path, root=ROOT):
    """A deck's text with its $ROOT includes inlined and every other $ROOT made absolute."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand_deck(root / match.group(1), root).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def assemble_deck(path, header, netlist, extra_includes=(), root=ROOT):
    """The deck at path under its own title line, on the corner's header and cells."""
    title, _, body = expand_deck(path, root).partition("\n")
    includes = [f".include {header}", f".include {netlist}"] + [f".include {item}" for item in extra_includes]
    return "\n".join([title] + includes) + "\n" + body


def start_ngspice(deck_text, folder, name):
    """Write the deck into a folder of its own and start one single-threaded ngspice on it."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, folder, log


def finish_ngspice(started):
    """Wait for a run; return its log, or raise if ngspice failed or reported an error."""
    process, folder, log = started
    status = process.wait()
    log.close()
    name = folder.name
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0:
        raise ModelBenchError(f"ngspice on {name} exited with {status}, see {folder / name}.log")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise ModelBenchError(f"ngspice on {name}: {errors[0].strip()}")
    return text


def environment():
    """Run folder, header, netlist and supply of this corner, from signoff's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def measure_blocks(folder, header, netlist):
    """Run the parameter decks one after another; return the block figures."""
    figures = {}
    for deck, names in DECK_FIGURES.items():
        text = assemble_deck(ROOT / "benches" / f"{deck}.sp", header, netlist)
        log = finish_ngspice(start_ngspice(text, folder, deck))
        figures.update(read_figures(log, names))
    return figures


def measure_noise(started, folder):
    """Finish the noise bench and run its post script; return the in-band input noise in uVrms."""
    log = finish_ngspice(started)
    noise_folder = Path(folder) / "noise"
    result = subprocess.run([sys.executable] + NOISE_COMMAND, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(noise_folder)))
    (noise_folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelBenchError(f"noise post script failed: {result.stderr.strip()}")
    return noise_figure(log, result.stdout)


def noise_figure(bench_log, post_output):
    """In-band noise in uVrms from a noise run whose operating-point checks all held."""
    checks = read_figures(bench_log, ("op_checks_failed",))["op_checks_failed"]
    print(f"noise_op_checks_failed = {checks:g}")
    if checks != 0:
        raise ModelBenchError(f"the noise bench failed {checks:g} operating-point checks, so it cannot size the noise")
    return read_figures(post_output, ("inband_uvrms",))["inband_uvrms"]


def compile_model(folder):
    """Compile the model and its top with Icarus; return the compiled file."""
    output = Path(folder) / "harquen_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(ROOT / name) for name in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ModelBenchError(f"iverilog failed: {result.stderr.strip()}")
    return output


def run_model(compiled, parameters, folder, name, periods, noise, dc_fs=None, tone_dbfs=None, tone_hz=None):
    """Run the model for a number of periods; return its bits."""
    bits_file = Path(folder) / f"{name}.bits"
    arguments = [f"+params={parameters}", f"+bits={bits_file}", f"+periods={periods}",
                 f"+noise={1 if noise else 0}", f"+seed={NOISE_SEED}"]
    if dc_fs is not None:
        arguments.append(f"+dc_fs={float(dc_fs)!r}")
    else:
        arguments += [f"+tone_dbfs={float(tone_dbfs)!r}", f"+tone_hz={float(tone_hz)!r}"]
    result = subprocess.run(["vvp", "-n", str(compiled)] + arguments, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelBenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_bits(bits_file.read_text(), periods)


def write_parameters(folder, figures, noise_uvrms):
    """Write the model's parameter file in the run folder and print its values."""
    values = dict(figures, **BENCH_PARAMETERS, noise_uvrms=noise_uvrms)
    path = Path(folder) / "harquen_model.params"
    path.write_text(format_parameters(values))
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")
    return path


def sndr_bench():
    """Parameters and noise at this corner, then the model's SNDR with and without its noise source."""
    folder, header, netlist, _ = environment()
    noise_run = start_ngspice(assemble_deck(ROOT / "benches" / "noise.sp", header, netlist), folder, "noise")
    figures = measure_blocks(folder, header, netlist)
    noise_uvrms = measure_noise(noise_run, folder)
    parameters = write_parameters(folder, figures, noise_uvrms)

    compiled = compile_model(folder)
    tone_hz = TONE_BIN * CLOCK_HZ / RECORD
    periods = SETTLING_PERIODS + RECORD
    results = {}
    for name, noise in (("sndr_db", True), ("sndr_noiseless_db", False)):
        bits = run_model(compiled, parameters, folder, name, periods, noise, tone_dbfs=TONE_DBFS, tone_hz=tone_hz)
        results[name] = sndr_db(bits[SETTLING_PERIODS:], sample_rate=CLOCK_HZ, band_hz=10e3, tone_hz=tone_hz)
    print(f"tone_hz = {tone_hz:g}")
    for name, value in results.items():
        print(f"{name} = {value:.2f}")


def worst_difference(differences):
    """The difference of largest magnitude, with its sign."""
    if not differences:
        raise ModelBenchError("no differences to compare")
    return max(differences, key=abs)


def agreement_bench():
    """Bit means of the transistor loop and of the model at +0.25 and -0.5 FS, and their worst difference."""
    folder, header, netlist, vdd = environment()
    cases = (("loop_pos", 0.25), ("loop_neg", -0.5))
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS

    figures = measure_blocks(folder, header, netlist)
    parameters = write_parameters(folder, figures, 0.0)

    # the two transistor loops run side by side, one thread each
    runs = [start_ngspice(assemble_deck(ROOT / "benches" / f"{deck}.sp", header, netlist, [kit_cells]),
                          folder, deck) for deck, _ in cases]
    failures = []
    for started in runs:
        try:
            finish_ngspice(started)
        except ModelBenchError as error:
            failures.append(str(error))
    if failures:
        raise ModelBenchError("; ".join(failures))

    compiled = compile_model(folder)
    count = bitmean.SETTLING + bitmean.MEASURED
    differences = []
    for deck, level in cases:
        time, voltage = bitmean.read_waveform(Path(folder) / deck / "dout.txt")
        transistor = bitmean.bit_mean(bitmean.sample_bits(time, voltage, vdd, count, delay=FIRST_FALL))
        model = bitmean.bit_mean(run_model(compiled, parameters, folder, deck, count, False, dc_fs=level))
        side = "pos" if level > 0 else "neg"
        print(f"transistor_mean_{side}_fs = {transistor:.5f}")
        print(f"model_mean_{side}_fs = {model:.5f}")
        differences.append(model - transistor)
    print(f"mean_diff_fs = {worst_difference(differences):.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("sndr", "agreement"))
    args = parser.parse_args(argv)
    try:
        if args.bench == "sndr":
            sndr_bench()
        else:
            agreement_bench()
    except (ModelBenchError, bitmean.BitMeanError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
