import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bench_times", ROOT / "studies" / "timing" / "bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def run(folder, deck, log, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    for name, stamp in ((deck, start), (log, start + seconds)):
        path = folder / name
        path.write_text("*\n")
        os.utime(path, (stamp, stamp))


def test_runs_and_seconds_of_deck_and_command_benches(tmp_path, capsys):
    spec = tmp_path / "spec"
    run(spec / "energy" / "tt", "run.sp", "run.log", 1000.0, 35.0)
    run(spec / "energy" / "ss_hot", "run.sp", "run.log", 1000.0, 12.5)
    run(spec / "offset" / "tt" / "offset_1", "offset.sp", "offset.log", 1000.0, 2.0)
    run(spec / "offset" / "tt" / "offset_2", "offset.sp", "offset.log", 1003.0, 1.5)
    run(spec / "offset" / "tt_sample_1" / "offset_1", "offset.sp", "offset.log", 1000.0, 1.0)
    run(spec / "offset" / "tt_sample_1" / "nominal" / "offset_1", "offset.sp", "offset.log", 1000.0, 4.0)
    assert bench_times.main([str(spec)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "bench,points,runs,runs_per_point,seconds,seconds_per_run"
    assert lines[1] == "energy,2,2,1.0,47.5,23.75"
    assert lines[2] == "offset,2,4,2.0,8.5,2.12"


def test_missing_log_fails(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "offset" / "tt" / "offset_1", "offset.sp", "offset.log", 1000.0, 2.0)
    (spec / "offset" / "tt" / "offset_1" / "offset.log").unlink()
    with pytest.raises(SystemExit, match="no log offset.log"):
        bench_times.main([str(spec)])


def test_folder_without_deck_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "offset" / "tt" / "offset_1").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no deck"):
        bench_times.main([str(spec)])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a folder of a signoff run"):
        bench_times.main([str(tmp_path / "none")])
    (tmp_path / "spec" / "offset" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="holds no run"):
        bench_times.main([str(tmp_path / "spec")])


def test_log_older_than_its_deck_fails(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "energy" / "tt", "run.sp", "run.log", 1000.0, -1.0)
    with pytest.raises(SystemExit, match="older than"):
        bench_times.main([str(spec)])


# offset figures of a signoff run

OFFSET_SPEC = importlib.util.spec_from_file_location("offset_figures", ROOT / "studies" / "timing" / "offset_figures.py")
offset_figures = importlib.util.module_from_spec(OFFSET_SPEC)
OFFSET_SPEC.loader.exec_module(offset_figures)


def point(offset, name, early=None, late=None, runs=5, text=None):
    folder = offset / name
    folder.mkdir(parents=True)
    if text is None:
        text = "" if early is None else (
            f"time_offset_ps = {(early + late) / 2}\ntime_offset_after_early_ps = {early}\n"
            f"time_offset_after_late_ps = {late}\noffset_runs = {runs}\n")
    (folder / "command.log").write_text(text)


def test_offset_figures_per_corner(tmp_path, capsys):
    offset = tmp_path / "offset"
    point(offset, "tt", -0.2, -0.4, runs=6)
    point(offset, "tt_sample_1", 1.0, 3.0, runs=4)
    point(offset, "tt_sample_2", 3.0, 1.0, runs=5)
    point(offset, "ss_cold")
    point(offset, "ss_cold_sample_1", 1.0, 1.0)
    point(offset, "ss_cold_sample_2")
    assert offset_figures.main([str(offset)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "corner,statistic,samples,time_offset_ps,time_offset_after_early_ps,time_offset_after_late_ps,runs"
    assert "ss_cold,nominal,0,,,," in lines
    assert "ss_cold,mean,1,,,,1.000" not in lines and "ss_cold,mean,1,,,,5.000" in lines
    assert "tt,nominal,0,-0.300,-0.200,-0.400,6.000" in lines
    assert "tt,mean,2,2.000,2.000,2.000,4.500" in lines
    assert "tt,sigma,2,0.000,1.414,1.414,4.500" in lines


def test_offset_figures_refuse_a_garbled_or_short_log(tmp_path):
    offset = tmp_path / "offset"
    point(offset, "tt", text="time_offset_ps = -0.3\n")
    with pytest.raises(SystemExit, match="lacks time_offset_after_early_ps"):
        offset_figures.main([str(offset)])
    (offset / "tt" / "command.log").write_text("time_offset_ps = fast\n")
    with pytest.raises(SystemExit, match="not a finite number"):
        offset_figures.main([str(offset)])
    (offset / "tt" / "command.log").unlink()
    with pytest.raises(SystemExit, match="no command.log"):
        offset_figures.main([str(offset)])
    with pytest.raises(SystemExit, match="not the offset folder"):
        offset_figures.main([str(tmp_path / "none")])
