# ----------------------------------------------------------------------------
# test_logic.py: counts read from the Icarus logs
# ----------------------------------------------------------------------------

import shutil

import pytest

from haadex import logic
from haadex.waveform import HaadexError

BENCH_LOG = "write 5 to address 0\nchecks = 151\nfailures = 3\n$finish called at 5 (1ps)\n"
RESET_LOG = "after reset: outputs 1000001\nunknown_outputs = 6\n$finish called at 1 (1ps)\n"


def test_counts_come_from_their_own_logs():
    assert logic.bench_figures(BENCH_LOG, RESET_LOG) == {"failures": 3, "unknown_outputs": 6}


def test_missing_count_fails():
    with pytest.raises(HaadexError, match="0 lines print failures"):
        logic.bench_figures("checks = 4\n", RESET_LOG)
    with pytest.raises(HaadexError, match="unknown_outputs"):
        logic.bench_figures(BENCH_LOG, "after reset\n")


def test_bench_without_checks_fails():
    with pytest.raises(HaadexError, match="no check"):
        logic.bench_figures("checks = 0\nfailures = 0\n", RESET_LOG)


def test_garbled_or_repeated_count_fails():
    with pytest.raises(HaadexError, match="unreadable"):
        logic.figure("failures = x\n", "failures")
    with pytest.raises(HaadexError, match="not a count"):
        logic.figure("failures = 1.5\n", "failures")
    with pytest.raises(HaadexError, match="2 lines"):
        logic.figure("failures = 0\nfailures = 1\n", "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(HaadexError, match="missing"):
        logic.simulate(tmp_path, "bench", ["no_such_file.sv"], root=tmp_path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_bench_that_stops_early_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text("module stop; initial $fatal(1, \"stopped\"); endmodule\n")
    with pytest.raises(HaadexError, match="vvp exit status"):
        logic.simulate(tmp_path, "stop", [source.name], root=tmp_path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_bench_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin endmodule\n")
    with pytest.raises(HaadexError, match="iverilog failed"):
        logic.simulate(tmp_path, "broken", [source.name], root=tmp_path)
