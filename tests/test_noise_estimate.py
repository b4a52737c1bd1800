import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import noise_estimate  # noqa: E402


def test_figures_are_read_from_the_run_log():
    figures = noise_estimate.parse("noise_latch", CASES / "noise_latch_run.log")
    assert figures["latch_noise_v"] == pytest.approx(1.71594e-3)
    assert figures["gm_24g_s"] == pytest.approx(7.24594e-3)
    assert set(figures) == set(noise_estimate.FIGURES["noise_latch"])


def test_an_empty_figure_stops_the_script():
    with pytest.raises(SystemExit, match="gm_24g_s missing or unparsed"):
        noise_estimate.parse("noise_latch", CASES / "noise_latch_failed.log")


def test_floor_of_100_fs_at_4_ghz():
    assert noise_estimate.floor_dbc(100e-15) == pytest.approx(-151.0, abs=0.05)
