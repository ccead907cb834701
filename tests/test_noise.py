import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

DENSITY = 40e-9


def write_spectrum(path, density=DENSITY, low=1.0, high=1e9):
    freq = np.geomspace(low, high, 181)
    with open(path, "w") as handle:
        for f in freq:
            handle.write(f" {f:.8e}  {density:.8e} \n")
    return path


def flat(freq):
    return np.ones_like(freq)


def test_white_noise_in_band(tmp_path):
    freq, density = noise.read_spectrum(write_spectrum(tmp_path / "s.dat"))
    power = noise.band_power(freq, density, flat, 20.0, 20e3)
    assert power == pytest.approx(DENSITY ** 2 * (20e3 - 20.0), rel=2e-3)


def test_gain_of_two_gives_four_times_the_power(tmp_path):
    freq, density = noise.read_spectrum(write_spectrum(tmp_path / "s.dat"))
    single = noise.band_power(freq, density, flat, 20.0, 20e3)
    double = noise.band_power(freq, density, lambda f: 2 * np.ones_like(f), 20.0, 20e3)
    assert double == pytest.approx(4 * single, rel=1e-9)


def test_flicker_noise_in_band(tmp_path):
    freq = np.geomspace(1.0, 1e9, 181)
    path = tmp_path / "s.dat"
    with open(path, "w") as handle:
        for f in freq:
            handle.write(f"{f:.8e} {1e-6 / math.sqrt(f):.8e}\n")
    freq, density = noise.read_spectrum(path)
    power = noise.band_power(freq, density, flat, 20.0, 20e3)
    assert power == pytest.approx(1e-12 * math.log(1000.0), rel=2e-3)


def test_wideband_part_folds_into_the_band(tmp_path):
    freq, density = noise.read_spectrum(write_spectrum(tmp_path / "s.dat"))
    power = noise.ota_power(freq, density, flat, f_pass=20e3, f_sample=500e3)
    direct = DENSITY ** 2 * (20e3 - 20.0)
    folded = DENSITY ** 2 * (1e9 - 20e3) * 0.08
    assert power == pytest.approx(direct + folded, rel=3e-3)


def test_first_integrator_noise_gain():
    result = noise.ladder.design()
    gain = noise.noise_gain(result, "v1", ("cin", "c11", "c21"), 1.0)
    assert gain(np.array([1e3]))[0] == pytest.approx(2.5, abs=0.1)


def test_dynamic_range_of_a_known_noise():
    assert noise.dynamic_range_db(noise.FULL_SCALE_RMS / 1000) == pytest.approx(60.0)
    with pytest.raises(noise.NoiseError):
        noise.dynamic_range_db(-1e-6)


def test_missing_spectrum(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise spectrum"):
        noise.read_spectrum(tmp_path / "absent.dat")


def test_garbled_spectrum(tmp_path):
    path = write_spectrum(tmp_path / "s.dat")
    with open(path, "a") as handle:
        handle.write("1.2e9 nan?\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_spectrum(path)


def test_spectrum_with_a_third_column(tmp_path):
    path = tmp_path / "s.dat"
    path.write_text("".join(f"{f} 1e-9 1e-9\n" for f in range(1, 20)))
    with pytest.raises(noise.NoiseError, match="expected frequency and density"):
        noise.read_spectrum(path)


def test_spectrum_short_of_the_band(tmp_path):
    freq, density = noise.read_spectrum(write_spectrum(tmp_path / "s.dat", high=1e4))
    with pytest.raises(noise.NoiseError, match="not 20 to 20000"):
        noise.band_power(freq, density, flat, 20.0, 20e3)


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main([]) == 2
