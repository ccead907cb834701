import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402


def write(folder, name, when):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("x")
    os.utime(path, (when, when))


def test_runs_and_fault_reruns_are_timed(tmp_path):
    write(tmp_path / "spec/tone10k/tt", "run.sp", 1000)
    write(tmp_path / "spec/tone10k/tt", "post.log", 1370)
    write(tmp_path / "spec/tone10k/ff_hot", "run.sp", 2000)
    write(tmp_path / "spec/tone10k/ff_hot", "post.log", 2300)
    write(tmp_path / "faults/no_startup/run/spec/startup/tt", "run.sp", 0)
    write(tmp_path / "faults/no_startup/run/spec/startup/tt", "run.log", 40)
    found = bench_times.collect(tmp_path)
    assert sorted(found[("spec", "tone10k")]) == [("ff_hot", 300), ("tt", 370)]
    assert found[("fault no_startup", "startup")] == [("tt", 40)]
    text = bench_times.table(found, "t")
    assert "| spec | tone10k | 2 | 300 to 370 | 670 | 11.2 |" in text
    assert "| all | | 3 | | 710 | 11.8 |" in text


def test_an_empty_run_folder_fails(tmp_path):
    write(tmp_path / "spec/sleep/ff_hot", "run.sp", 0)
    with pytest.raises(ValueError):
        bench_times.collect(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        bench_times.collect(tmp_path)
