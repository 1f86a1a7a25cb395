import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import model_records  # noqa: E402
from model.channel import Channel, ModelError, parameter_figures  # noqa: E402

CHANNEL = Channel(celsius=-40.0, tail_current=4e-6, slope_x=1.6, slope_y=1.75, core_offset=0.0,
                  equalized_factor=0.92, feedback_resistance=12.5e6, frozen_gain=500.0, effective_gain=480.0,
                  ota_offset=0.0, frozen_resistance=300e6, equalized_resistance=20e6, ota_offset_sigma=400e-6,
                  noise_current=3e-11, noise_exponent=0.85)


@pytest.mark.parametrize("name, parts", [("slow_cold_m40", ("slow_cold", -40)), ("tt_0", ("tt", 0)),
                                         ("fast_hot_85", ("fast_hot", 85))])
def test_run_names(name, parts):
    assert model_records.run_name_parts(name) == parts


@pytest.mark.parametrize("name", ["slow_m40", "tt_-40", "fast_hot", "tt_27c"])
def test_bad_run_names(name):
    with pytest.raises(ModelError):
        model_records.run_name_parts(name)


def run_of(figures, exit_code=0):
    return {"figures": figures, "cpu_s": 120.0, "error": None if exit_code == 0 else "failed"}


def test_record_scales_full_scale_with_silicon_resistance():
    figures = parameter_figures(CHANNEL) | {"rf_sheet_kohm": 2.0, "model_error_pct": 0.02, "clip_onset_v": 1.5}
    line, silicon = model_records.record("slow_cold", -40, run_of(figures))
    factor = 1 + (-1.47e-3 - 5e-7 * 2000) * -65 + 2.7e-6 * 65**2
    assert line["rf_factor"] == pytest.approx(factor)
    assert line["full_scale_silicon_v"] == pytest.approx(factor * line["full_scale_simulated_v"])
    assert line["clip_margin"] == pytest.approx(1.5 / line["full_scale_silicon_v"])
    assert line["offset_3sigma_pct"] == pytest.approx(
        3 * 400e-6 * (1 + factor * 12.5e6 / 20e6) / line["full_scale_silicon_v"] * 100)
    assert line["cpu_minutes"] == pytest.approx(2.0)


def test_record_needs_every_parameter():
    figures = parameter_figures(CHANNEL) | {"rf_sheet_kohm": 2.0, "model_error_pct": 0.02}
    del figures["noise_exponent"]
    with pytest.raises(ModelError):
        model_records.record("slow_cold", -40, run_of(figures))


def test_surface_meets_the_ideal_product_at_the_corners_and_compresses_between():
    vx, vy, output, ideal, deviation = model_records.surface(CHANNEL)
    assert vx.shape == (21, 21)
    assert deviation[0, 0] == pytest.approx(0, abs=1e-9)
    assert deviation[-1, -1] == pytest.approx(0, abs=1e-9)
    assert deviation[10, 10] == pytest.approx(0, abs=1e-9)
    middle = np.argmin(np.abs(vx[:, 0] - 0.005))
    assert deviation[middle, -1] > 0


def test_missing_run_is_a_failure(tmp_path):
    assert model_records.read_run(tmp_path, "tt_27")["error"] == "no run"


def test_run_that_exited_with_an_error_is_a_failure(tmp_path):
    (tmp_path / "tt_27.txt").write_text("$ signoff sim\nexit = 1\n")
    log = tmp_path / "tt_27/spec/records/tt_temp_27.0/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("model: ngspice failed on model_core.sp\n")
    assert "ngspice failed" in model_records.read_run(tmp_path, "tt_27")["error"]


def test_summary_names_the_extremes_and_any_clipping():
    lines = [{"corner": "tt", "celsius": 27, "full_scale_silicon_v": 0.6, "clip_margin": 2.5, "offset_3sigma_pct": 0.4,
              "noise_pct": 0.15, "model_error_pct": 0.01},
             {"corner": "slow_cold", "celsius": -40, "full_scale_silicon_v": 1.6, "clip_margin": 0.95,
              "offset_3sigma_pct": 0.2, "noise_pct": 0.11, "model_error_pct": 0.03}]
    text = model_records.summary(lines)
    assert "from 0.6 V (tt, 27 C) to 1.6 V (slow_cold, -40 C)" in text
    assert "clips within +/-10 mV at slow_cold at -40 C" in text
    assert "largest offset is 0.4% (tt, 27 C)" in text
    assert "within 0.03% (slow_cold, -40 C)" in text
