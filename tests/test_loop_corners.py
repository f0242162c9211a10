# Loop settling table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_corners  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop_corners"


def test_table_orders_corners_and_lists_failures():
    points = loop_corners.collect(CASES / "good")
    assert [(corner, fref) for corner, fref, _, _ in points] == [("tt", 4e8), ("ss_hot", 4e8), ("ff_hot", 2e8)]
    text, failed = loop_corners.table(points)
    assert failed == 1
    assert "| tt 400 | ss_hot 400 | ff_hot 200 |" in text
    assert "| Landing start, settling (cycles) | 9 | 20 | - |" in text
    assert "| Late start, settling (cycles) | 8 | 14 | - |" in text
    assert "- ff_hot 200 MHz: no late start: vctrl at 0.40 V is faster than 6.500 ns" in text
    assert "tt 400 MHz:" not in text


def test_main_exit_codes(tmp_path, capsys):
    assert loop_corners.main([str(CASES / "good")]) == 1
    assert loop_corners.main([str(tmp_path)]) == 2
    assert "no loop_full runs" in capsys.readouterr().err


def test_garbled_and_unfinished_logs(tmp_path):
    folder = tmp_path / "spec" / "loop_full" / "tt_fref_300000000.0"
    folder.mkdir(parents=True)
    log = folder / "command.log"
    log.write_text("settle_cycles = 9\nstatic_error_ps = 1.2.3\nrun_seconds = 10\n")
    with pytest.raises(loop_corners.TableError, match="not a number"):
        loop_corners.collect(tmp_path)
    log.write_text("settle_cycles = 9\n")
    with pytest.raises(loop_corners.TableError, match="did not end"):
        loop_corners.collect(tmp_path)
    log.unlink()
    with pytest.raises(loop_corners.TableError, match="cannot read"):
        loop_corners.collect(tmp_path)
