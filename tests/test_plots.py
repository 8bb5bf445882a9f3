import numpy as np
import pytest

from harquen.plots import PlotError, spectrum_dbfs, transistor_means

LOG = """model_dc done
transistor_mean_pos_fs = 0.24902
model_mean_pos_fs = 0.24902
transistor_mean_neg_fs = -0.49805
model_mean_neg_fs = -0.49756
mean_diff_fs = 0.00049
"""


def test_transistor_means_read_both_inputs():
    assert transistor_means(LOG) == {0.25: 0.24902, -0.5: -0.49805}


@pytest.mark.parametrize("text", [
    LOG.replace("transistor_mean_neg_fs = -0.49805\n", ""),
    LOG.replace("-0.49805", "-0.4x805"),
    "",
])
def test_transistor_means_missing_or_garbled(text):
    with pytest.raises(PlotError):
        transistor_means(text)


def test_full_scale_square_reads_its_fundamental():
    # a full-scale square wave of 0/1 bits has a fundamental of 4/pi of full scale
    count = 4096
    bits = (np.sin(2 * np.pi * 16 * (np.arange(count) + 0.5) / count) > 0).astype(int)
    levels = spectrum_dbfs(bits)
    assert levels[16] == pytest.approx(20 * np.log10(4 / np.pi), abs=0.05)
    assert levels[48] == pytest.approx(20 * np.log10(4 / np.pi / 3), abs=0.05)
