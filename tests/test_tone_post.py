import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tone_post  # noqa: E402

CLOCK = 2e-6
SAMPLED = 1.0e-6
HELD = 1.3e-6
COLUMNS = tone_post.ADC + ["v(outp)", "v(outn)", "i(vdd)"]


def write_table(path, frequency, amplitude, second=0.0, phase=0.3, current=120e-6, drift=0.0,
                held_scale=1.0, columns=COLUMNS):
    """Output of a tone with the ADC's capacitors holding it from each rising clk edge on.

    held_scale scales what the ADC holds against the output itself.
    """
    time = np.arange(0, 400e-6, 50e-9)

    def tone(at):
        value = amplitude * np.sin(2 * math.pi * frequency * at + phase)
        value += second * np.sin(4 * math.pi * frequency * at + phase)
        return value * (1 + drift * (400e-6 - at) / 400e-6)

    edges = SAMPLED + CLOCK * np.floor((time - SAMPLED) / CLOCK)
    held = held_scale * tone(edges)
    table = {"time": time, "v(outp)": 0.6 + tone(time) / 2, "v(outn)": 0.6 - tone(time) / 2,
             "v(adc_bp)": 0.6 + held / 2, "v(adc_tp)": np.full_like(time, 0.3),
             "v(adc_bn)": 0.6 - held / 2, "v(adc_tn)": np.full_like(time, 0.3),
             "i(vdd)": -current * np.ones_like(time)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_run(path, frequency, amplitude, **options):
    write_table(path, frequency, amplitude, **options)
    return tone_post.read_wrdata(str(path), tone_post.ADC + ["i(vdd)"])


def test_gain_and_current_of_a_known_tone(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.15)
    figures = tone_post.measure(data, 10e3, 0.3, 2, 200e-6, CLOCK, HELD)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["idd_ua"] == pytest.approx(120, rel=1e-6)
    assert figures["period_diff_db"] < -150


def test_sign_of_the_current_follows_the_supply(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.15, current=-40e-6)
    assert tone_post.measure(data, 10e3, 0.3, 2, 200e-6, CLOCK, HELD)["idd_ua"] == pytest.approx(-40)


def test_distortion_of_a_known_second_harmonic(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.3, second=0.003)
    figures = tone_post.measure(data, 10e3, 0.3, 2, 200e-6, CLOCK, HELD)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_unsettled_capture_shows_in_the_period_change(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.3, drift=0.01)
    figures = tone_post.measure(data, 10e3, 0.3, 2, 200e-6, CLOCK, HELD)
    assert -60 < figures["period_diff_db"] < -30


def test_incoherent_tone_is_refused(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.3)
    with pytest.raises(tone_post.MeasurementError):
        tone_post.measure(data, 11e3, 0.3, 2, 200e-6, CLOCK, HELD)


def test_capture_past_the_run_is_refused(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.3)
    with pytest.raises(tone_post.MeasurementError):
        tone_post.measure(data, 10e3, 0.3, 2, 300e-6, CLOCK, HELD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tone_post.MeasurementError):
        tone_post.read_wrdata(str(tmp_path / "absent.dat"), ["time"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tone.dat"
    path.write_text("time v(outp) v(outn)\n0 0.6 0.6\n1e-9 0.6 oops\n")
    with pytest.raises(tone_post.MeasurementError):
        tone_post.read_wrdata(str(path), ["time", "v(outp)", "v(outn)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "tone.dat"
    path.write_text("time v(outp)\n" + "".join(f"{k}e-9 0.6\n" for k in range(20)))
    with pytest.raises(tone_post.MeasurementError):
        tone_post.read_wrdata(str(path), ["time", "v(outp)", "v(outn)"])


def test_main_fails_on_missing_data(tmp_path, capsys):
    assert tone_post.main(["--frequency", "10e3", "--data", str(tmp_path / "none.dat")]) == 1
    assert "missing" in capsys.readouterr().err


def test_settling_is_judged_against_full_scale(tmp_path):
    data = write_run(tmp_path / "tone.dat", 100e3, 0.003, drift=0.01)
    figures = tone_post.measure(data, 100e3, 0.3, 2, 200e-6, CLOCK, HELD)
    assert figures["gain_db"] == pytest.approx(-40, abs=0.2)
    assert -120 < figures["period_diff_db"] < -70


def test_figures_are_those_of_the_held_sample(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.3, held_scale=0.5)
    figures = tone_post.measure(data, 10e3, 0.3, 2, 200e-6, CLOCK, HELD)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_read_outside_the_hold_phase_fails(tmp_path):
    data = write_run(tmp_path / "tone.dat", 10e3, 0.3)
    with pytest.raises(tone_post.MeasurementError, match="hold"):
        tone_post.measure(data, 10e3, 0.3, 2, 200e-6, CLOCK, SAMPLED - 0.1e-6)


def test_run_without_the_adc_nodes_fails(tmp_path, capsys):
    path = tmp_path / "tone.dat"
    write_table(path, 10e3, 0.3, columns=["time", "v(outp)", "v(outn)", "i(vdd)"])
    assert tone_post.main(["--frequency", "10e3", "--data", str(path)]) == 1
    assert "adc_bp" in capsys.readouterr().err
