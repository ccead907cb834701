import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
import model_record  # noqa: E402


def test_thd_known_answer():
    count, periods = 500, 10
    phase = 2 * np.pi * periods * np.arange(count) / count
    samples = 0.3 * np.sin(phase) + 0.003 * np.sin(3 * phase) + 0.0003 * np.cos(5 * phase)
    expected = 20 * math.log10(math.hypot(0.003, 0.0003) / 0.3)
    assert model_record.thd_db(samples, periods) == pytest.approx(expected, abs=1e-6)


def test_thd_without_fundamental_fails():
    with pytest.raises(model_record.model.ModelError):
        model_record.thd_db(np.zeros(500), 10)


def test_record_rows(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("# comment\nlevel_vpp,thd_db,limit,status\n0.6,-107.0,at most -60 dB,met\n")
    assert datasheet_plots.read_record(path) == [
        {"level_vpp": "0.6", "thd_db": "-107.0", "limit": "at most -60 dB", "status": "met"}]
    path.write_text("# comment only\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_record(path)
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.read_record(tmp_path / "none.csv")


def test_noise_plot_needs_every_term(tmp_path):
    for corner in datasheet_plots.CORNERS:
        (tmp_path / corner).mkdir()
        terms = [f"{term}_uv = 10.0" for term in datasheet_plots.NOISE_TERMS] + ["noise_uv = 50.0"]
        if corner == "ff_hot":
            terms = terms[1:]
        (tmp_path / corner / "command.log").write_text("\n".join(terms) + "\n")
    with pytest.raises(datasheet_plots.PlotError, match="ff_hot: no figure ktc"):
        datasheet_plots.noise_plot(tmp_path, tmp_path)
