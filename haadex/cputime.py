# ----------------------------------------------------------------------------
# cputime.py: seconds of every ngspice run of a sign-off folder
# ----------------------------------------------------------------------------
"""Each ngspice run is one thread, so its wall time on a free core is its CPU time.

A run's time is taken from its run.sp (written just before ngspice starts) to
its run.log (last written when it ends).
"""

import sys
from collections import defaultdict
from pathlib import Path

from .waveform import HaadexError


def runs(spec_folder):
    """(bench, seconds) for every run folder below build/signoff/NAME/spec."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise HaadexError(f"{spec_folder}: no such folder")
    found = []
    for deck in sorted(spec_folder.rglob("run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise HaadexError(f"{deck.parent}: run.sp without run.log")
        bench = deck.relative_to(spec_folder).parts[0]
        found.append((bench, log.stat().st_mtime - deck.stat().st_mtime))
    if not found:
        raise HaadexError(f"{spec_folder}: no runs")
    return found


def table(spec_folder):
    seconds = defaultdict(list)
    for bench, duration in runs(spec_folder):
        seconds[bench].append(duration)
    rows = sorted(seconds.items(), key=lambda item: -sum(item[1]))
    lines = ["| Bench | Runs | Seconds | Longest run |", "|---|---|---|---|"]
    for bench, values in rows:
        lines.append(f"| {bench} | {len(values)} | {sum(values):.0f} | {max(values):.0f} |")
    total = sum(sum(values) for values in seconds.values())
    lines.append(f"| all | {sum(len(values) for values in seconds.values())} | {total:.0f} | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m haadex.cputime build/signoff/NAME/spec", file=sys.stderr)
        return 1
    try:
        print(table(argv[0]))
    except HaadexError as error:
        print(f"haadex.cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
