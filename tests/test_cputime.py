# ----------------------------------------------------------------------------
# test_cputime.py: run seconds from run folders
# ----------------------------------------------------------------------------

import os

import pytest

from haadex import cputime
from haadex.waveform import HaadexError


def run_folder(root, bench, name, seconds):
    folder = root / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_seconds_add_up_by_bench(tmp_path):
    run_folder(tmp_path, "errors", "typ", 120)
    run_folder(tmp_path, "errors", "slow", 80)
    run_folder(tmp_path, "kick", "typ", 30)
    text = cputime.table(tmp_path)
    assert "| errors | 2 | 200 | 120 |" in text
    assert "| kick | 1 | 30 | 30 |" in text
    assert text.splitlines()[2].startswith("| errors")
    assert "| all | 3 | 230 |" in text


def test_run_without_log_fails(tmp_path):
    run_folder(tmp_path, "errors", "typ", 120)
    (tmp_path / "errors" / "typ" / "run.log").unlink()
    with pytest.raises(HaadexError, match="without run.log"):
        cputime.table(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(HaadexError, match="no such folder"):
        cputime.table(tmp_path / "nothing")
