import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import overload_post  # noqa: E402
from tone_post import MeasurementError  # noqa: E402

FREQUENCY = 20e3
AMPLITUDE = 0.3
END = 75e-6
RELEASE = 17.003e-6
CLOCK = 2e-6
SAMPLED = 1.0e-6
HELD = 1.3e-6
SAMPLE = 1.0e-6
STOP = 205e-6
VOCM = 0.6


@pytest.fixture(scope="module")
def ladder():
    return overload_post.Ladder()


def write_run(path, ladder, limit=None, scale=1.0, gain_db=0.0, overload=2.0, release=RELEASE,
              stop=STOP, cm_shift=(0.0, 0.0, 0.0), offset=0.0, held_scale=1.0,
              columns=overload_post.COLUMNS):
    """A run of the ideal ladder, clipped at limit in the overload, held around each rising clk
    edge, with the ADC's capacitors holding the output from each edge to the next.

    gain_db adds a steady tone to the output from the release on, which moves the gain of the
    full-scale tone by that much and leaves the ladder's transients alone. held_scale scales what
    the ADC holds against the output itself.
    """
    time = np.arange(0, stop + 1e-12, 20e-9)
    instants = SAMPLED + CLOCK * np.arange(int((stop - SAMPLED) / CLOCK) + 1)
    input_instants = instants - CLOCK + (SAMPLE - SAMPLED)
    gain = np.where(input_instants < END, overload, 1.0)
    inputs = gain * AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * input_instants)
    first = int(np.searchsorted(instants, release))
    clip = None if limit is None else np.where(input_instants < END, limit, np.nan)
    states = ladder.run(inputs, first, limit=clip) * scale
    extra = (10 ** (gain_db / 20) - 1) * AMPLITUDE * ladder.tone_gain(FREQUENCY)
    tone = np.imag(extra * np.exp(2j * math.pi * FREQUENCY * input_instants))
    states[:, 2] += (offset + tone) * (instants >= release)
    held = states[np.minimum(np.searchsorted(instants + CLOCK / 2, time), len(instants) - 1)]
    edge = np.maximum(np.searchsorted(instants, time, side="right") - 1, 0)
    adc = held_scale * states[edge, 2] * (time >= instants[0])

    signal = np.where(time < END, overload, 1.0) * AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * time)
    table = {"time": time, "input": signal, "v(xdut.vocm)": np.full_like(time, VOCM),
             "v(xdut.int_rst)": np.where(time < release, 1.2, 0.0),
             "v(adc_bp)": 0.6 + adc / 2, "v(adc_tp)": np.full_like(time, 0.3),
             "v(adc_bn)": 0.6 - adc / 2, "v(adc_tn)": np.full_like(time, 0.3)}
    for index, (plus, minus) in enumerate((("v(xdut.v1p)", "v(xdut.v1n)"),
                                           ("v(xdut.i2p)", "v(xdut.i2n)"),
                                           ("v(outp)", "v(outn)"))):
        common = VOCM + cm_shift[index] * (time > release + 10e-6)
        table[plus] = common + held[:, index] / 2
        table[minus] = common - held[:, index] / 2
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def measure(path, ladder):
    data = overload_post.read_wrdata(str(path), overload_post.COLUMNS)
    return overload_post.measure(data, FREQUENCY, AMPLITUDE, END, CLOCK, SAMPLED, HELD, SAMPLE,
                                 ladder=ladder)


def test_ladder_matches_the_charge_equations_in_steady_state(ladder):
    instants = np.arange(400) * CLOCK
    tone = ladder.run(np.sin(2 * math.pi * FREQUENCY * instants))[:, 2]
    expected = ladder.steady_output(1.0, FREQUENCY, instants)
    assert np.max(np.abs(tone[-50:] - expected[-50:])) < 1e-9
    assert abs(ladder.tone_gain(FREQUENCY)) == pytest.approx(10 ** (-0.0212 / 20), abs=1e-4)


def test_ideal_circuit_recovers_at_the_first_sample(tmp_path, ladder):
    figures = measure(write_run(tmp_path / "overload.dat", ladder), ladder)
    assert figures["recovered"]
    assert figures["recovery_us"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(0.1 - 0.0212, abs=2e-3)
    assert abs(figures["phase_error_deg"]) < 1e-6
    assert figures["thd_db"] < -150
    assert figures["v3_ideal_peak_v"] == pytest.approx(figures["v3_peak_v"], rel=1e-9)


@pytest.mark.parametrize("limit, expected", [(0.3, 116.0), (0.45, 110.0)])
def test_clipped_ladder_recovers_at_its_bound(tmp_path, ladder, limit, expected):
    figures = measure(write_run(tmp_path / "overload.dat", ladder, limit=limit), ladder)
    bound = overload_post.recovery_bound(FREQUENCY, AMPLITUDE, 2.0, END, RELEASE, CLOCK, SAMPLED,
                                         SAMPLE, limit, ladder=ladder)
    assert bound == pytest.approx(expected, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(bound, abs=2.01)
    assert figures["v3_peak_v"] == pytest.approx(limit, abs=1e-9)
    assert figures["v3_ideal_peak_v"] > 0.5


def test_gain_error_is_not_distortion(tmp_path, ladder):
    figures = measure(write_run(tmp_path / "overload.dat", ladder, gain_db=0.3), ladder)
    assert figures["gain_db"] == pytest.approx(0.3 - 0.0212, abs=2e-3)
    assert figures["recovery_us"] == pytest.approx(2.0, abs=1e-6)


def test_offset_is_not_distortion(tmp_path, ladder):
    figures = measure(write_run(tmp_path / "overload.dat", ladder, offset=5e-3), ladder)
    assert figures["recovery_us"] == pytest.approx(2.0, abs=1e-6)


def test_gain_outside_its_limit_never_recovers(tmp_path, ladder):
    figures = measure(write_run(tmp_path / "overload.dat", ladder, gain_db=-0.7), ladder)
    assert not figures["recovered"]
    assert "recovery_us" not in figures
    assert figures["gain_error_db"] == pytest.approx(0.7 + 0.0212 - 0.1, abs=2e-3)


def test_inverted_output_fails(tmp_path, ladder):
    with pytest.raises(MeasurementError, match="inverted"):
        measure(write_run(tmp_path / "overload.dat", ladder, scale=-1.0), ladder)


def test_worst_common_mode_in_both_orders(tmp_path, ladder):
    first = measure(write_run(tmp_path / "a.dat", ladder, cm_shift=(0.02, 0.0, -0.005)), ladder)
    second = measure(write_run(tmp_path / "b.dat", ladder, cm_shift=(0.005, 0.0, -0.02)), ladder)
    assert first["cm_shift_mv"] == pytest.approx(20, abs=1e-6)
    assert second["cm_shift_mv"] == pytest.approx(20, abs=1e-6)


def test_release_is_the_falling_edge():
    time = np.arange(0, 30e-6, 0.1e-6)
    reset = np.where((time > 1e-6) & (time < 17.05e-6), 1.2, 0.0)
    assert overload_post.release_time(time, reset) == pytest.approx(17.05e-6, abs=0.1e-6)


def test_release_is_the_last_fall_of_the_reset():
    time = np.arange(0, 30e-6, 0.1e-6)
    reset = np.where(((time > 1e-6) & (time < 5.05e-6)) | ((time > 7e-6) & (time < 17.05e-6)), 1.2, 0.0)
    assert overload_post.release_time(time, reset) == pytest.approx(17.05e-6, abs=0.1e-6)


def test_reset_never_released_fails():
    time = np.arange(0, 30e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="released"):
        overload_post.release_time(time, np.where(time > 1e-6, 1.2, 0.0))


def test_input_without_overload_fails(tmp_path, ladder):
    with pytest.raises(MeasurementError, match="no overload"):
        measure(write_run(tmp_path / "overload.dat", ladder, overload=1.0), ladder)


def test_short_run_fails(tmp_path, ladder):
    with pytest.raises(MeasurementError, match="tone period"):
        measure(write_run(tmp_path / "overload.dat", ladder, stop=120e-6), ladder)


def test_missing_column_fails(tmp_path, ladder):
    columns = [name for name in overload_post.COLUMNS if name != "v(xdut.int_rst)"]
    path = write_run(tmp_path / "overload.dat", ladder, columns=columns, stop=20e-6)
    with pytest.raises(MeasurementError):
        overload_post.read_wrdata(str(path), overload_post.COLUMNS)


def test_main_fails_on_missing_data(tmp_path, capsys):
    arguments = ["--frequency", "20e3", "--overload-end", "75e-6", "--data", str(tmp_path / "none.dat")]
    assert overload_post.main(arguments) == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_on_garbled_data(tmp_path, capsys):
    path = tmp_path / "overload.dat"
    path.write_text(" ".join(overload_post.COLUMNS) + "\n" + "0 " * 13 + "0\n" + "1e-9 " + "nan? " * 13 + "\n")
    arguments = ["--frequency", "20e3", "--overload-end", "75e-6", "--data", str(path)]
    assert overload_post.main(arguments) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_figures_and_fails_when_not_recovered(tmp_path, ladder, capsys):
    path = write_run(tmp_path / "overload.dat", ladder, gain_db=-0.7)
    assert overload_post.main(["--frequency", "20e3", "--overload-end", "75e-6", "--data", str(path)]) == 1
    captured = capsys.readouterr()
    assert "gain_error_db = " in captured.out and "recovery_us" not in captured.out
    assert "not back within" in captured.err


def test_figures_are_those_of_the_held_sample(tmp_path, ladder):
    figures = measure(write_run(tmp_path / "overload.dat", ladder, held_scale=10 ** (-0.3 / 20)), ladder)
    assert figures["gain_db"] == pytest.approx(-0.3 - 0.0212, abs=2e-3)
    assert figures["v3_peak_v"] > 0.5


def test_run_without_the_adc_nodes_fails(tmp_path, capsys):
    columns = [name for name in overload_post.COLUMNS if not name.startswith("v(adc_")]
    path = write_run(tmp_path / "overload.dat", overload_post.Ladder(), columns=columns, stop=20e-6)
    assert overload_post.main(["--frequency", "20e3", "--overload-end", "75e-6", "--data", str(path)]) == 1
    assert "adc_" in capsys.readouterr().err
