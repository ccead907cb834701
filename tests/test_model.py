import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


def mim(side):
    return 1.5e-15 * side * side + 40e-18 * 4 * side


# NETLIST CAPACITORS

def caps(top=CASES / "model_top.sp"):
    return model.netlist_caps(top, CASES / "model_integrator.sp", CASES / "model_caps.sp")


def test_caps_known_values():
    found = caps()
    assert found["cin"] == pytest.approx(mim(30))
    assert found["ca1"] == pytest.approx(mim(40))
    assert found["ca2"] == pytest.approx(mim(50.5))
    assert found["ca3"] == pytest.approx(mim(40))
    assert found["cb31"] == pytest.approx(mim(5))
    assert found["c_load"] == pytest.approx(mim(40))
    assert found["c_ground"] == pytest.approx(30e-15)


def test_caps_mean_of_sides_in_both_orders():
    found = caps()
    assert found["c11"] == pytest.approx((mim(10) + mim(20)) / 2)
    assert found["c21"] == pytest.approx(found["c11"])


def test_caps_scale_with_the_corner():
    assert model.netlist_caps(CASES / "model_top.sp", CASES / "model_integrator.sp", CASES / "model_caps.sp",
                              cap_factor=0.9)["c12"] == pytest.approx(0.9 * mim(10))


def test_caps_missing_branch_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("\n".join(line for line in (CASES / "model_top.sp").read_text().splitlines()
                             if not line.startswith("xc23_n")))
    with pytest.raises(model.ModelError, match="xc23_n"):
        caps(top)


def test_caps_garbled_size_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text((CASES / "model_top.sp").read_text().replace("w=5u l=5u", "w=five l=5u", 1))
    with pytest.raises(model.ModelError, match="not a number"):
        caps(top)


# OTA PARAMETERS

def test_transconductance_from_the_unity_gain_frequency():
    ota = model.ota_parameters({"gain_db": 66.0, "ugf_mhz": 8.0, "large_ipeak_ua": 190.0},
                               {"gain_min_db": 64.0}, 1.0, 6e-12)
    assert ota["gm"] == pytest.approx(2 * math.pi * 8e6 * 6e-12)
    assert ota["peak_current"] == pytest.approx(190e-6)
    assert ota["gain_fs_db"] == 64.0


def test_ota_network_of_the_bench():
    assert model.ota_ac_network(ROOT / "benches" / "ota_ac.sp") == pytest.approx(2 * mim(44.7))


def test_ota_garbled_figure_fails():
    with pytest.raises(model.ModelError):
        model.ota_parameters({"gain_db": float("nan"), "ugf_mhz": 8.0, "large_ipeak_ua": 190.0},
                             {"gain_min_db": 64.0}, 1.0, 6e-12)


# CAPTURE AND GAIN

def test_window_is_coherent():
    assert model.window(10e3) == 500
    assert model.window(1500.0) == 1000
    assert model.window(20.0) == 25000
    with pytest.raises(model.ModelError):
        model.window(1234.567)


def test_tone_gain_known_answer():
    count, periods = 500, 10
    samples = 0.15 * np.sin(2 * np.pi * periods * np.arange(count) / count + 0.3) + 0.01
    assert model.tone_gain_db(samples, periods, 0.3) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_read_capture(tmp_path):
    path = tmp_path / "tone.dat"
    path.write_text("1e-6 0.1 1\n3e-6 -0.2 1\n")
    assert list(model.read_capture(path, 2)) == [0.1, -0.2]
    with pytest.raises(model.ModelError, match="samples"):
        model.read_capture(path, 3)
    path.write_text("1e-6 0.1 1\n3e-6 -0.2 0\n")
    with pytest.raises(model.ModelError, match="ready"):
        model.read_capture(path)
    path.write_text("1e-6 0.1 1\n3e-6 x 1\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_capture(path)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_capture(tmp_path / "none.dat")


def test_passband_deviation_in_both_orders():
    assert model.passband_deviation({1e3: -0.05, 9.5e3: -0.1, 18e3: 0.04}) == (pytest.approx(0.1), 9.5e3)
    assert model.passband_deviation({1e3: 0.2, 9.5e3: -0.1}) == (pytest.approx(0.2), 1e3)
    with pytest.raises(model.ModelError):
        model.passband_deviation({})


# THE MODEL ITSELF

def test_model_follows_the_charge_equations(tmp_path):
    """With a near-ideal OTA the model's sampled response is that of the ladder's design."""
    ladder = model.ladder
    design = ladder.design()
    ideal_caps = dict(design["caps"], c_load=2.5e-12, c_ground=0.0)
    ota = {"gain_db": 140.0, "gain_fs_db": 140.0, "gm": 1e-3, "peak_current": 1.0}
    tones = [(1000.0, 0.3), (10e3, 0.3), (20e3, 0.3), (100e3, 0.3)]
    work = tmp_path / "model"
    model.run_model(work, model.testbench(model.model_overrides(ideal_caps, ota), tones, 1.2, circuit=False))
    for index, (frequency, amplitude) in enumerate(tones):
        samples = model.read_capture(work / f"tone_{index}.dat", model.window(frequency))
        gain = model.tone_gain_db(samples, model.periods_in(frequency, len(samples)), amplitude)
        expected = 20 * math.log10(abs(ladder.z_response([frequency], design["caps"], design["branches"],
                                                         hold=False)[0]))
        assert gain == pytest.approx(expected, abs=2e-3), frequency
