import numpy as np
import pytest

from rasband.measure import BOLTZMANN, MeasureError, noise_figure_db
from rasband.raw import read_plot


def test_matched_3db_pad_reads_3db(pad_run):
    plot = read_plot(pad_run / "noise_1g8.raw", "inoise_spectrum")

    figure = noise_figure_db(plot["inoise_spectrum"])

    assert figure.shape == (11,)
    assert np.all(np.abs(figure - 3.0) < 0.05)


def test_source_noise_alone_doubles_the_factor():
    vn = np.sqrt(4 * BOLTZMANN * 290.0 * 200.0)

    assert noise_figure_db(vn) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise_figure_db(vn, r_source=50.0) == pytest.approx(10 * np.log10(5), abs=1e-9)
    assert noise_figure_db(0.0) == 0.0


@pytest.mark.parametrize("bad", [np.nan, -1e-9, [], 1e-9 + 1e-12j])
def test_bad_noise_input(bad):
    with pytest.raises(MeasureError):
        noise_figure_db(bad)
