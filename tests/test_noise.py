import math

import numpy as np
import pytest

from harquen import noise

SUMMARY = """
inoise_total = 5.000000e-06
inoise_total_n.xdac1.xm1.nsg13_lv_pmos = 3.000000e-06
inoise_total_n.xdac1.xm1.nsg13_lv_pmos_flicker = 0.000000e+00
inoise_total_n.xdac1.xm1.nsg13_lv_pmos_flicker = 2.000000e-06
inoise_total_n.xdac1.xm1.nsg13_lv_pmos_idid = 1.400000e-02
inoise_total_n.xr1p.nr1 = 4.000000e-06
inoise_total_n.xr1p.nr1_body 1/f noise = 1.000000e-06
inoise_total_n.xr1p.nr1_body thermal noise = 1.200000e-03
"""

SAMPLES_PER_PERIOD = 16
PERIODS = 16384


def gated_baseband_ratio(sequence, duty=0.5):
    """Baseband power of a sequence gated in the last part of each period, over its ungated baseband power."""
    gate = np.zeros(SAMPLES_PER_PERIOD)
    gate[int(round(SAMPLES_PER_PERIOD * (1 - duty))):] = 1
    gated = sequence * np.tile(gate, len(sequence) // SAMPLES_PER_PERIOD)

    # up to an eighth of the clock rate, well clear of its first harmonic, DC left out; a band this
    # wide gives the same ratio as the real 10 kHz one, with less scatter
    band = slice(1, len(sequence) // SAMPLES_PER_PERIOD // 8)
    return (np.sum(np.abs(np.fft.rfft(gated)[band]) ** 2)
            / np.sum(np.abs(np.fft.rfft(sequence)[band]) ** 2))


def white_sequence(seed):
    return np.random.default_rng(seed).standard_normal(PERIODS * SAMPLES_PER_PERIOD)


def slow_sequence(seed):
    """Seeded white noise through a one-pole low-pass whose corner is far below the clock."""
    white = np.random.default_rng(seed).standard_normal(PERIODS * SAMPLES_PER_PERIOD)
    pole = 1 - 1 / (40 * SAMPLES_PER_PERIOD)
    slow = np.empty_like(white)
    state = 0.0
    for index, value in enumerate(white):
        state = pole * state + value
        slow[index] = state
    return slow


@pytest.mark.parametrize("seed", [1, 2])
def test_white_noise_gated_by_half_the_period_keeps_half_its_power(seed):
    white_weight, _ = noise.gated_weights(0.5)
    assert gated_baseband_ratio(white_sequence(seed)) == pytest.approx(white_weight, rel=0.05)


@pytest.mark.parametrize("seed", [1, 2])
def test_slow_noise_gated_by_half_the_period_keeps_a_quarter(seed):
    _, flicker_weight = noise.gated_weights(0.5)
    assert gated_baseband_ratio(slow_sequence(seed)) == pytest.approx(flicker_weight, rel=0.05)


def test_gated_weights_reject_a_duty_outside_the_period():
    for duty in (0, -0.5, 1.5):
        with pytest.raises(noise.NoiseError):
            noise.gated_weights(duty)


def test_split_devices_reads_total_and_flicker():
    total, entries = noise.read_summary(SUMMARY)
    assert total == 5e-6
    assert noise.split_devices(entries) == {"n.xdac1.xm1.nsg13_lv_pmos": (3e-6, 2e-6),
                                            "n.xr1p.nr1": (4e-6, 1e-6)}


def test_gated_device_counts_white_at_d_and_flicker_at_d_squared():
    total, entries = noise.read_summary(SUMMARY)
    devices = noise.split_devices(entries)
    rms, terms = noise.inband_noise(total, devices, {"xr1p"}, {"xdac1"})
    assert rms == pytest.approx(math.sqrt(16e-12 + 0.5 * (9e-12 - 4e-12) + 0.25 * 4e-12))
    assert terms["xdac1.xm1"][2] == "gated"

    # the other way round: the resistor gated, the transistor in full
    rms_swapped, _ = noise.inband_noise(total, devices, {"xdac1"}, {"xr1p"})
    assert rms_swapped == pytest.approx(math.sqrt(9e-12 + 0.5 * (16e-12 - 1e-12) + 0.25 * 1e-12))


def test_prefix_needs_a_whole_name():
    assert not noise.under("xdac1.xm1", {"xdac"})
    assert noise.under("xdac1.xm1", {"xdac1"})
    assert noise.under("xbias_int.xmp0", {"xbias_int"})
    assert not noise.under("xbias_int.xmp0", {"xbias"})


def test_bench_parts_are_not_counted():
    total, entries = noise.read_summary(SUMMARY)
    rms, terms = noise.inband_noise(total, noise.split_devices(entries), {"xr1p"}, set())
    assert rms == pytest.approx(4e-6)
    assert terms["xdac1.xm1"][3] == 0.0


def test_an_instance_named_twice_raises():
    total, entries = noise.read_summary(SUMMARY)
    with pytest.raises(noise.NoiseError):
        noise.inband_noise(total, noise.split_devices(entries), {"xr1p", "xdac1"}, {"xdac1"})


def test_terms_that_do_not_add_up_raise():
    total, entries = noise.read_summary(SUMMARY.replace("5.000000e-06", "9.000000e-06", 1))
    with pytest.raises(noise.NoiseError):
        noise.inband_noise(total, noise.split_devices(entries), {"xr1p"}, {"xdac1"})


def test_missing_instance_raises():
    total, entries = noise.read_summary(SUMMARY)
    with pytest.raises(noise.NoiseError):
        noise.inband_noise(total, noise.split_devices(entries), {"xr1p", "xota"}, {"xdac1"})


@pytest.mark.parametrize("cut", ["inoise_total_n.xdac1.xm1.nsg13_lv_pmos_flicker = 2.000000e-06\n",
                                 "inoise_total_n.xr1p.nr1_body 1/f noise = 1.000000e-06\n"])
def test_missing_flicker_line_raises(cut):
    text = SUMMARY.replace(cut, "")
    if "xdac1" in cut:
        text = text.replace("inoise_total_n.xdac1.xm1.nsg13_lv_pmos_flicker = 0.000000e+00\n", "")
    total, entries = noise.read_summary(text)
    with pytest.raises(noise.NoiseError):
        noise.split_devices(entries)


def test_flicker_above_its_total_raises():
    total, entries = noise.read_summary(SUMMARY.replace("pmos_flicker = 2.000000e-06", "pmos_flicker = 4.000000e-06"))
    with pytest.raises(noise.NoiseError):
        noise.split_devices(entries)


@pytest.mark.parametrize("text", ["", "inoise_total = 1e-6\n", "inoise_total = abc\ninoise_total_r1 = 1e-6\n",
                                  "inoise_total = 1e-6\ninoise_total_r1 = nan\n",
                                  "inoise_total = 1e-6\ninoise_total_r1 = -1e-6\n",
                                  SUMMARY.replace("pmos_flicker = 2.000000e-06", "pmos_flicker = 2.0e-0x6")])
def test_garbled_summary_raises(text):
    with pytest.raises(noise.NoiseError):
        noise.read_summary(text)


def test_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(SUMMARY)
    assert noise.main(["--full", "xr1p", "--gated", "xdac1"]) == 0
    out = capsys.readouterr().out
    assert f"inband_uvrms = {math.sqrt(16 + 2.5 + 1):.3f}" in out
    assert f"inband_flicker_uvrms = {math.sqrt(1 + 1):.3f}" in out
    (tmp_path / "run.log").write_text("no summary\n")
    assert noise.main(["--full", "xr1p"]) == 1
    assert "inband_uvrms" not in capsys.readouterr().out
