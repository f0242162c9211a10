"""Bench time table tests"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times  # noqa: E402
from bench_times import TimesError  # noqa: E402


def make_run(output, bench, run, files):
    folder = output / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, (text, mtime) in files.items():
        path = folder / name
        path.write_text(text)
        os.utime(path, (mtime, mtime))
    return folder


# Known answers
def test_printed_figure_wins(tmp_path):
    folder = make_run(tmp_path, "loop", "tt", {
        "deck.sp": ("* deck\n", 1000.0),
        "command.log": ("landing_settle_cycles = 17\nrun_seconds = 246\n", 1300.0)})
    assert bench_times.run_seconds(folder) == (246.0, "printed")


def test_file_time_span(tmp_path):
    folder = make_run(tmp_path, "pump_match", "tt", {
        "deck.sp": ("* deck\n", 1000.0),
        "run.log": ("mismatch_pct = 0.24\n", 1030.0)})
    assert bench_times.run_seconds(folder) == (30.0, "file times")


# Longest run first, whatever the order on disk
@pytest.mark.parametrize("first, second", [(40.0, 500.0), (500.0, 40.0)])
def test_longest_first(tmp_path, first, second):
    make_run(tmp_path, "loop", "a", {"command.log": (f"run_seconds = {first}\n", 1.0)})
    make_run(tmp_path, "loop", "b", {"command.log": (f"run_seconds = {second}\n", 1.0)})
    rows = bench_times.collect(tmp_path)
    assert [row[2] for row in rows] == [500.0, 40.0]
    text = bench_times.table(rows)
    assert text.splitlines()[2].startswith("| loop | " + ("b" if second > first else "a") + " | 500 |")
    assert text.splitlines()[-1] == "| all | 2 runs | 540 | sum | 9.0 | sum |"


# Missing or garbled input
def test_missing_output_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times.collect(tmp_path / "absent")


def test_no_runs_fails(tmp_path):
    (tmp_path / "spec" / "loop").mkdir(parents=True)
    with pytest.raises(TimesError):
        bench_times.collect(tmp_path)


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(TimesError):
        bench_times.collect(tmp_path)


def test_garbled_figure_fails(tmp_path):
    folder = make_run(tmp_path, "loop", "tt", {"command.log": ("run_seconds = 3O5\n", 1.0)})
    with pytest.raises(TimesError):
        bench_times.run_seconds(folder)


def test_command_line_fails_on_missing_folder(tmp_path, capsys):
    assert bench_times.main([str(tmp_path / "absent")]) == 1
    assert "no spec runs" in capsys.readouterr().err


# CPU time: the bench's own figure, or a deck's wall time
def test_cpu_printed_or_wall(tmp_path):
    printed = make_run(tmp_path, "loop", "tt", {"command.log": ("run_seconds = 600\ncpu_minutes = 4.25\n", 1.0)})
    assert bench_times.run_cpu_minutes(printed, 600.0) == (4.25, "printed")
    deck = make_run(tmp_path, "pump_match", "tt", {"run.log": ("mismatch_pct = 0.24\n", 1.0)})
    assert bench_times.run_cpu_minutes(deck, 90.0) == (1.5, "wall")
    garbled = make_run(tmp_path, "jitter", "tt", {"command.log": ("cpu_minutes = 1,5\n", 1.0)})
    with pytest.raises(TimesError, match="not a number"):
        bench_times.run_cpu_minutes(garbled, 10.0)


# Budget and half the time-out, over or under either way
@pytest.mark.parametrize("cpu, slowest, flagged", [(59.0, 2690.0, False), (61.0, 2690.0, True),
                                                   (59.0, 2710.0, True)])
def test_summary_flags(cpu, slowest, flagged):
    rows = [("loop", "a", slowest, "printed", cpu - 1.0, "printed"), ("loop", "b", 10.0, "printed", 1.0, "printed"),
            ("line_fast", "tt", 20.0, "file times", 0.3, "wall")]
    text, over = bench_times.summary(rows, {"loop": 90.0}, {"loop": 60}, default_minutes=30)
    assert (over == ["loop"]) is flagged
    assert f"| loop | 2 | {cpu:.1f} | 60 | {slowest:.0f} | 90 | {'no' if slowest > 2700 else 'yes'} |" in text
    assert "| line_fast | 1 | 0.3 | - | 20 | 30 | yes |" in text


def test_timeouts_from_config(tmp_path):
    config = tmp_path / "ovalock.toml"
    config.write_text('[[bench]]\nname = "loop"\nminutes = 90\n\n[[bench]]\nname = "line_fast"\ndeck = "x.sp"\n')
    assert bench_times.timeouts(config) == {"loop": 90.0}
    config.write_text('[[bench]\nname = "loop"\n')
    with pytest.raises(TimesError, match="cannot read"):
        bench_times.timeouts(config)
