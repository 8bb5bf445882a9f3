import numpy as np
import pytest

from harquen import recovery
from harquen.bitmean import BitMeanError

IDLE = [1, 0] * 40


def test_settled_stream_needs_no_periods():
    assert recovery.settling_periods(IDLE, 0, 0.0) == 0


def test_run_of_ones_is_counted_to_the_first_window_that_holds():
    bits = [1] * 10 + IDLE
    # the window starting at period 6 holds four ones of the run, 10 of 16 in all (+0.25 FS)
    assert recovery.settling_periods(bits, 0, 0.0) == 6


def test_the_step_offsets_the_count():
    bits = [0, 1] * 8 + [1] * 10 + IDLE
    assert recovery.settling_periods(bits, 16, 0.0) == 6


def test_both_polarities_of_overload():
    bits = [1] * 12 + IDLE
    mirrored = [1 - bit for bit in bits]
    assert recovery.settling_periods(bits, 0, 0.0) == 8
    assert recovery.settling_periods(mirrored, 0, 0.0) == 8


def test_target_other_than_zero():
    quarter = [1, 1, 1, 0, 1, 0, 1, 0] * 10
    assert recovery.settling_periods(quarter, 0, 0.25) == 0
    assert recovery.settling_periods([0] * 12 + quarter, 0, 0.25) > 0


def test_a_later_excursion_moves_the_settling_point():
    bits = IDLE[:40] + [1] * 8 + IDLE
    assert recovery.settling_periods(bits, 0, 0.0) == 40 + 4


def test_never_settling_raises():
    with pytest.raises(BitMeanError):
        recovery.settling_periods([1] * 60 + [1, 0] * 8, 0, 0.0)


@pytest.mark.parametrize("bits, step", [([1, 0, 2, 1] * 20, 0), (IDLE, 70), (np.ones((2, 40)), 0)])
def test_garbled_or_short_input_raises(bits, step):
    with pytest.raises(BitMeanError):
        recovery.settling_periods(bits, step, 0.0)


def test_main_reads_the_waveform(tmp_path, monkeypatch, capsys):
    period = 1 / 2.56e6
    bits = [1] * 20 + [1] * 10 + IDLE
    lines = []
    for n, bit in enumerate(bits):
        for fraction in (0.0, 0.99):
            lines.append(f"{(n + fraction) * period:.9e} {1.2 * bit}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "dout.txt").write_text("\n".join(lines) + "\n")
    assert recovery.main(["--input", "0", "--step", "20", "--periods", str(len(bits))]) == 0
    assert "recovery_periods = 6" in capsys.readouterr().out
    (tmp_path / "dout.txt").write_text("0 0\n1e-6 x\n")
    assert recovery.main(["--input", "0", "--step", "20", "--periods", str(len(bits))]) == 1
