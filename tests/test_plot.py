# ----------------------------------------------------------------------------
# test_plot.py: datasheet plots refuse a run folder without their records
# ----------------------------------------------------------------------------

import pytest

from haadex import plot
from haadex.waveform import HaadexError


def test_missing_step_record_fails(tmp_path):
    with pytest.raises(HaadexError, match="no step record"):
        plot.from_run(tmp_path, tmp_path / "plots", "empty")


def test_command_fails_on_an_empty_run(tmp_path, capsys):
    assert plot.main([str(tmp_path), str(tmp_path / "plots"), "empty"]) == 1
    assert "no step record" in capsys.readouterr().err
