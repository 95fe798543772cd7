# ----------------------------------------------------------------------------
# logic.py: rx_config bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice
from .waveform import HaadexError

RTL     = Path("rtl/rx_config.sv")
MODEL   = Path("model/rx_model.sv")
BENCH   = Path("tests/logic/rx_config_tb.sv")
RESET   = Path("tests/logic/rx_config_reset_tb.sv")
MINUTES = 5


# ----------------------------------------------------------------------------
# One Icarus run
# ----------------------------------------------------------------------------

def simulate(folder, name, sources, root=Path(".")):
    """Compile and run one testbench in folder; returns the run's log text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise HaadexError(f"{tool} is not installed")
    paths = [root / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise HaadexError(f"{path} is missing")

    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, paths)],
                                 capture_output=True, text=True, timeout=MINUTES * 60)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout + compile_run.stderr)
        raise HaadexError(f"{name}: iverilog failed ({log})")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=MINUTES * 60)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise HaadexError(f"{name}: vvp exit status {run.returncode} ({log})")
    if "$finish called" not in text:
        raise HaadexError(f"{name}: the bench did not reach its end ({log})")
    return text


def figure(text, name):
    """The one count printed under name; refuses none, two or a non-count."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise HaadexError(f"{len(lines)} lines print {name}")
    values = spice.figures(lines[0])
    if name not in values:
        raise HaadexError(f"unreadable line: {lines[0]!r}")
    value = values[name]
    if value < 0 or value != int(value):
        raise HaadexError(f"{name} = {value} is not a count")
    return int(value)


def bench_figures(bench_log, reset_log):
    """failures and unknown_outputs from the two logs; the bench must have checked something."""
    if figure(bench_log, "checks") == 0:
        raise HaadexError("the bench made no check")
    return {"failures": figure(bench_log, "failures"),
            "unknown_outputs": figure(reset_log, "unknown_outputs")}


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench_log = simulate(folder, "bench", [RTL, MODEL, BENCH])
        reset_log = simulate(folder, "reset", [RTL, RESET])
        result = bench_figures(bench_log, reset_log)
    except (HaadexError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
