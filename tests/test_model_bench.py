import math
import subprocess

import numpy as np
import pytest

from harquen import model_bench
from harquen.model_bench import (ModelBenchError, PARAMETERS, assemble_deck, expand_deck, format_parameters,
                                 read_bits, read_figures, read_parameters, worst_difference)

# a parameter set near the tt figures of the parameter decks
NOMINAL = {
    "r1_ohm": 2.0e5, "c1_f": 12e-12, "c2_f": 5e-12, "gm_s": 2.5e-6, "int2_gain_db": 44.3,
    "i_d1_a": 3e-6, "i_d2_a": 0.427e-6, "ota1_offset_v": 0.0,
    "quant_offset_v": 0.2e-3, "decide_small_s": 4e-9, "decide_large_s": 2.5e-9,
    "dac1_start_s": 1.86e-9, "dac1_end_s": 1.79e-9, "dac2_start_s": 2.99e-9, "dac2_end_s": 2.96e-9,
    "sample_delay_s": 0.59e-9,
    "source_ohm": 1e3, "decide_small_v": 1e-3, "decide_large_v": 0.1, "noise_band_hz": 9990.0,
    "noise_uvrms": 20.0,
}


# figures from ngspice logs
def test_read_figures_known_answer():
    log = "Circuit: x\ngm_s = 2.4994e-06\nnoise   =  junk here\ni_d1_a = 3.0e-06\n"
    assert read_figures(log, ("gm_s", "i_d1_a")) == {"gm_s": 2.4994e-06, "i_d1_a": 3.0e-06}


def test_read_figures_missing_raises():
    with pytest.raises(ModelBenchError, match="i_d2_a"):
        read_figures("gm_s = 1e-6\n", ("gm_s", "i_d2_a"))


@pytest.mark.parametrize("line", ["gm_s = abc", "gm_s = nan", "gm_s = inf"])
def test_read_figures_garbled_raises(line):
    with pytest.raises(ModelBenchError):
        read_figures(line + "\n", ("gm_s",))


def test_read_figures_two_values_raise():
    with pytest.raises(ModelBenchError, match="twice"):
        read_figures("gm_s = 1e-6\ngm_s = 2e-6\n", ("gm_s",))


# parameter file
def test_parameters_round_trip():
    text = format_parameters(NOMINAL)
    assert text.splitlines()[0].split()[0] == PARAMETERS[0]
    assert read_parameters(text) == NOMINAL


def test_parameters_missing_raises():
    values = dict(NOMINAL)
    del values["i_d2_a"]
    text = "".join(f"{name} {value}\n" for name, value in values.items())
    with pytest.raises(ModelBenchError, match="i_d2_a"):
        read_parameters(text)


@pytest.mark.parametrize("line", ["gm_s 2.5e-6 S", "gm_s", "gm_s 2.5e-6x", "gm_s nan", "gm_s inf"])
def test_parameters_garbled_raises(line):
    values = dict(NOMINAL)
    del values["gm_s"]
    text = "".join(f"{name} {value}\n" for name, value in values.items()) + line + "\n"
    with pytest.raises(ModelBenchError, match="line"):
        read_parameters(text)


def test_parameters_unknown_or_twice_raise():
    text = format_parameters(NOMINAL)
    with pytest.raises(ModelBenchError, match="unknown"):
        read_parameters(text + "gm 1\n")
    with pytest.raises(ModelBenchError, match="twice"):
        read_parameters(text + "gm_s 1\n")


# bit file
def test_read_bits_known_answer():
    assert list(read_bits("1\n0\n0\n1\n", 4)) == [1, 0, 0, 1]


@pytest.mark.parametrize("text", ["1\n2\n", "1\nx\n", "1\n\n"])
def test_read_bits_garbled_raises(text):
    with pytest.raises(ModelBenchError):
        read_bits(text, 2)


def test_read_bits_short_raises():
    with pytest.raises(ModelBenchError, match="expected 3"):
        read_bits("1\n0\n", 3)


# worst of the two differences
def test_worst_difference_both_orders():
    assert worst_difference([0.002, -0.004]) == -0.004
    assert worst_difference([-0.004, 0.002]) == -0.004
    assert worst_difference([0.003, -0.001]) == 0.003
    with pytest.raises(ModelBenchError):
        worst_difference([])


# decks
def test_expand_and_assemble(tmp_path):
    (tmp_path / "part.inc").write_text("R1 a b 1k\n.param x=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title of the deck\n.include $ROOT/part.inc\nV1 a 0 1\n.control\nshell sh $ROOT/x.sh\n.endc\n")
    expanded = expand_deck(deck, root=tmp_path)
    assert "R1 a b 1k" in expanded and "$ROOT" not in expanded
    assert f"shell sh {tmp_path}/x.sh" in expanded
    lines = assemble_deck(deck, "/h.spice", "/c.spice", ["/k.spice"], root=tmp_path).splitlines()
    assert lines[:4] == ["Title of the deck", ".include /h.spice", ".include /c.spice", ".include /k.spice"]
    assert lines[4] == "R1 a b 1k"


# the model itself, in Icarus
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def run(compiled, folder, values, **stimulus):
    parameters = folder / "p.params"
    parameters.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return model_bench.run_model(compiled, parameters, folder, "run", stimulus.pop("periods", 400),
                                 stimulus.pop("noise", False), **stimulus)


def test_model_dc_known_answer(compiled, tmp_path):
    # full scale balances when 2 I_D1 for half a period equals the input over R1 and the source
    bits = run(compiled, tmp_path, NOMINAL, periods=2000, dc_fs=0.25)
    expected = 0.25 * 2e5 / (2e5 + 1e3)
    assert abs(np.mean(2 * bits[100:] - 1) - expected) < 0.003


def test_model_noise_is_seeded(compiled, tmp_path):
    first = run(compiled, tmp_path, NOMINAL, periods=300, noise=True, dc_fs=0.1)
    second = run(compiled, tmp_path, NOMINAL, periods=300, noise=True, dc_fs=0.1)
    assert np.array_equal(first, second)


def test_model_missing_parameter_stops(compiled, tmp_path):
    values = dict(NOMINAL)
    del values["c2_f"]
    with pytest.raises(ModelBenchError, match="lacks parameters"):
        run(compiled, tmp_path, values, dc_fs=0.0)


@pytest.mark.parametrize("value", ["5e-12pF", "five", "nan"])
def test_model_garbled_parameter_stops(compiled, tmp_path, value):
    values = dict(NOMINAL, c2_f=value)
    parameters = tmp_path / "p.params"
    parameters.write_text("".join(f"{name} {item}\n" for name, item in values.items()))
    with pytest.raises(ModelBenchError, match="expected a name and a number"):
        model_bench.run_model(compiled, parameters, tmp_path, "run", 100, False, dc_fs=0.0)


def test_model_unknown_parameter_stops(compiled, tmp_path):
    with pytest.raises(ModelBenchError, match="unknown parameter"):
        run(compiled, tmp_path, dict(NOMINAL, c3_f=1e-12), dc_fs=0.0)


def test_model_without_stimulus_stops(compiled, tmp_path):
    parameters = tmp_path / "p.params"
    parameters.write_text(format_parameters(NOMINAL))
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}", f"+bits={tmp_path / 'b'}",
                             "+periods=10", "+noise=0", "+seed=1"], capture_output=True, text=True)
    assert result.returncode != 0 and "dc_fs" in result.stdout + result.stderr


def test_model_tone_reaches_its_bin(compiled, tmp_path):
    # a -6 dBFS tone on bin 26 of 8192 bits stands well above the shaped noise in band
    tone_hz = 26 * 2.56e6 / 8192
    bits = run(compiled, tmp_path, NOMINAL, periods=8192 + 256, tone_dbfs=-6.0, tone_hz=tone_hz)[256:]
    spectrum = np.abs(np.fft.rfft((2 * bits - 1) * np.hanning(8192)))
    amplitude = 2 * spectrum[25:28].max() / np.hanning(8192).sum()
    assert math.isclose(amplitude, 0.5 * 2e5 / 2.01e5, rel_tol=0.03)


def test_model_takes_numpy_levels(compiled, tmp_path):
    # a NumPy scalar must reach the testbench as a number, not as its repr
    plain = run(compiled, tmp_path, NOMINAL, periods=300, dc_fs=-0.5)
    numpy_level = run(compiled, tmp_path, NOMINAL, periods=300, dc_fs=np.float64(-0.5))
    assert np.array_equal(plain, numpy_level)
    assert np.mean(2 * plain[50:] - 1) < -0.45


def test_model_skips_comment_lines(compiled, tmp_path):
    parameters = tmp_path / "p.params"
    parameters.write_text("# generated for this test\n" + "".join(f"{name} {value!r}\n" for name, value in NOMINAL.items()))
    bits = model_bench.run_model(compiled, parameters, tmp_path, "run", 2000, False, dc_fs=0.25)
    assert abs(np.mean(2 * bits[100:] - 1) - 0.25 * 2e5 / (2e5 + 1e3)) < 0.003


@pytest.mark.parametrize("argument", ["+dc_fs=np.float64(-0.5)", "+dc_fs=half", "+tone_dbfs=-6dB"])
def test_testbench_refuses_a_level_that_is_not_a_number(compiled, tmp_path, argument):
    parameters = tmp_path / "p.params"
    parameters.write_text("".join(f"{name} {value!r}\n" for name, value in NOMINAL.items()))
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}", f"+bits={tmp_path / 'b.bits'}",
                             "+periods=10", "+noise=0", "+seed=1", argument, "+tone_hz=1000"],
                            capture_output=True, text=True)
    assert "not a number" in result.stdout + result.stderr


def test_noise_figure_needs_every_check_to_hold():
    post = "block xint1: 12.71 uVrms counted\ninband_uvrms = 19.946\n"
    assert model_bench.noise_figure("op_checks_failed = 0\n", post) == pytest.approx(19.946)
    with pytest.raises(ModelBenchError, match="operating-point checks"):
        model_bench.noise_figure("op_checks_failed = 12\n", post)
    with pytest.raises(ModelBenchError):
        model_bench.noise_figure("no count here\n", post)
    with pytest.raises(ModelBenchError):
        model_bench.noise_figure("op_checks_failed = 0\n", "inband_uvrms = lots\n")
