import sys
import threading
import time

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import model as bench                                          # noqa: E402
from prescaler_meas.chirp import chirp_slips_from_file          # noqa: E402
from prescaler_meas.waveform import MeasurementError             # noqa: E402

# The parameters come from one model bench run at tt, in which the drawn core free-ran at 4.854 GHz.
FREE_GHZ = 4.854


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = bench.Model(folder)
    values = {}
    for line in (CASES / "model_params_tt.svh").read_text().splitlines():
        if line.startswith("localparam real"):
            name, value = line.removeprefix("localparam real").rstrip(";").split("=")
            values[name.strip()] = float(value)
    built.build(values)
    return built


def test_the_model_divides_24_ghz_by_six_at_100_mv(model):
    error, vout, _ = model.divide(24e9, 0.1)
    assert error < 0.1
    assert 150 < vout < 400


def test_the_model_misses_24_ghz_at_1_mv(model):
    error, _, _ = model.divide(24e9, 0.001)
    assert error == 100.0


def test_the_ring_free_runs_at_the_cores_frequency(model):
    assert model.free_running() / 1e9 == pytest.approx(FREE_GHZ, rel=0.01)


def test_a_short_chirp_scores_no_slip(model):
    path, _ = model.run("chirp", 22e9, 0.1, 20e-9, 26e9)
    assert chirp_slips_from_file(path, 24).slips == 0


def test_a_missing_parameter_fails_the_build(tmp_path):
    broken = bench.Model(tmp_path)
    with pytest.raises(MeasurementError, match="iverilog"):
        broken.build({"LIMITER_GAIN": 3.5})


def test_slots_serve_the_lowest_rank_first():
    slots = bench.Slots(1)
    order = []

    def wait(rank):
        with slots.held(rank):
            order.append(rank)

    ranks = [bench.CURVE_RANK, bench.FIRST_RANK, bench.TRANSISTOR_RANK]
    with slots.held(bench.CURVE_RANK):
        waiting = [threading.Thread(target=wait, args=(rank,)) for rank in ranks]
        for thread in waiting:
            thread.start()
        while len(slots.waiting) < len(ranks):
            time.sleep(0.01)
    for thread in waiting:
        thread.join(5)
    assert order == sorted(ranks)
