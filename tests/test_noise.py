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


# WHITE AND FLICKER SPLIT

FLICKER = 1e-11      # V^2, K of K/f
WHITE = 4e-16        # V^2/Hz
LOOP_POLE = 3e6


def loop_spectrum(flicker=FLICKER, white=WHITE, pole=LOOP_POLE):
    freq = np.geomspace(1.0, 1e9, 181)
    power = (flicker / freq + white) / (1 + (freq / pole) ** 2)
    return freq, np.sqrt(power)


def test_split_of_a_known_spectrum():
    freq, density = loop_spectrum()
    flicker, white = noise.split_flicker(freq, density)
    flicker_band = noise.band_power(freq, flicker, flat, 20.0, 20e3)
    white_band = noise.band_power(freq, white, flat, 20.0, 20e3)
    white_wide = noise.band_power(freq, white, flat, 20e3, 1e9)
    assert flicker_band == pytest.approx(FLICKER * math.log(1000.0), rel=0.02)
    assert white_band == pytest.approx(WHITE * (20e3 - 20.0), rel=0.02)
    assert white_wide == pytest.approx(WHITE * LOOP_POLE * math.pi / 2, rel=0.03)


def test_split_follows_the_larger_part_both_ways():
    freq, density = loop_spectrum(flicker=1e-13, white=4e-15)
    flicker, white = noise.split_flicker(freq, density)
    assert noise.band_power(freq, white, flat, 20.0, 20e3) > 10 * noise.band_power(freq, flicker, flat, 20.0, 20e3)
    freq, density = loop_spectrum(flicker=1e-10, white=4e-17)
    flicker, white = noise.split_flicker(freq, density)
    assert noise.band_power(freq, flicker, flat, 20.0, 20e3) > 10 * noise.band_power(freq, white, flat, 20.0, 20e3)


def test_split_replaces_the_shaped_low_end_by_the_fit():
    freq, density = loop_spectrum()
    shaped = density * np.where(freq < 100.0, 3.0, 1.0)
    flicker, _ = noise.split_flicker(freq, shaped)
    assert noise.band_power(freq, flicker, flat, 20.0, 20e3) == pytest.approx(FLICKER * math.log(1000.0), rel=0.02)


def test_split_rejects_a_spectrum_without_flicker():
    freq = np.geomspace(1.0, 1e9, 181)
    with pytest.raises(noise.NoiseError, match="not both positive"):
        noise.split_flicker(freq, np.full_like(freq, 20e-9))


def test_split_needs_its_bands():
    freq = np.geomspace(5e3, 1e9, 120)
    with pytest.raises(noise.NoiseError, match="too little"):
        noise.split_flicker(freq, np.full_like(freq, 20e-9))


# HOLD STAGE

def test_hold_gain_is_the_ratio_of_the_spectra():
    freq, density = loop_spectrum()
    gain = noise.hold_gain((freq, density), (freq, 1.25 * density))
    assert gain(np.array([1e3, 1e4]))[1] == pytest.approx(1.25, rel=1e-9)


def test_hold_gain_rejects_mismatched_or_absurd_spectra():
    freq, density = loop_spectrum()
    with pytest.raises(noise.NoiseError, match="different frequencies"):
        noise.hold_gain((freq, density), (freq[:-1], density[:-1]))
    with pytest.raises(noise.NoiseError, match="not a feedback factor"):
        noise.hold_gain((freq, density), (freq, 20 * density))


# NGSPICE LOG

def test_figures_from_a_log():
    text = "Doing analysis\nibias = 5.0433E-06\nvocm = 0.600098\nvicm = 0.269993\n"
    figures = noise.parse_figures(text, ("ibias", "vocm", "vicm"), "bias.log")
    assert figures == {"ibias": pytest.approx(5.0433e-6), "vocm": 0.600098, "vicm": 0.269993}


def test_missing_or_garbled_figure():
    with pytest.raises(noise.NoiseError, match="no line for vicm"):
        noise.parse_figures("ibias = 5e-06\nvocm = 0.6\n", ("ibias", "vocm", "vicm"), "bias.log")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.parse_figures("probe_c = nan?\n", ("probe_c",), "noise.log")
