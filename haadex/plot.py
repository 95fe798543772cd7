# ----------------------------------------------------------------------------
# plot.py: datasheet plots from bench records
# ----------------------------------------------------------------------------

from pathlib import Path

from . import pattern as pat


def pyplot():
    """matplotlib's pyplot on the file-only backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, target):
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    pyplot().close(figure)


def decisions(record, target, supply=1.2, title=None, start=None, stop=None):
    """vin and the two decision outputs over three pattern periods."""
    plt = pyplot()

    start = pat.boundary(pat.ERRORS.first_counted) if start is None else start
    stop = start + 3 * pat.PERIOD if stop is None else stop
    time, vin = record.segment("vin", start, stop)
    _, d1 = record.segment("d1", start, stop)
    _, d2 = record.segment("d2", start, stop)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.plot(time * 1e9, vin, color="tab:blue", linewidth=1)
    top.set_ylabel("vin (V)")
    if title:
        top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, d1, label="d1", linewidth=1)
    bottom.plot(time * 1e9, d2 + 1.4 * supply, label="d2 (offset)", linewidth=1)
    bottom.set_ylabel("outputs (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    save(figure, target)


def ber(results, target, title=None):
    """Bit-error rate against swing, one line a mean; a point without errors is drawn at 1/bits."""
    plt = pyplot()

    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for mean in sorted({result["mean_ua"] for result in results}):
        points = sorted((result["swing_ua"], result["errors"], result["bits"])
                        for result in results if result["mean_ua"] == mean)
        counted = [(swing, errors / bits) for swing, errors, bits in points if errors]
        line, = axis.semilogy(*zip(*counted), marker="o", linewidth=1, label=f"{mean:g} uA mean")
        empty = [(swing, 1 / bits) for swing, errors, bits in points if errors == 0]
        if empty:
            axis.semilogy(*zip(*empty), linestyle="none", marker="v", markerfacecolor="none",
                          color=line.get_color())
    axis.set_xlabel("swing (uA)")
    axis.set_ylabel("bit-error rate")
    if title:
        axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, target)


def loop_step(records, target, title=None):
    """Sink current and light against time, one panel a record, from loop deck records."""
    plt = pyplot()

    figure, axes = plt.subplots(len(records), 1, sharex=True, figsize=(7, 1.6 + 1.6 * len(records)),
                                dpi=100, squeeze=False)
    for axis, (label, record) in zip(axes[:, 0], records):
        axis.plot(record.time * 1e6, record["i(vsnk)"] * 1e6, linewidth=1, label="sink")
        axis.plot(record.time * 1e6, record["@b.xpd.bphoto[i]"] * 1e6, linewidth=1, label="light")
        axis.set_ylabel("uA")
        axis.set_title(label, fontsize=9)
        axis.grid(alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[-1, 0].set_xlabel("time (us)")
    if title:
        figure.suptitle(title, fontsize=9)
    save(figure, target)


def offset_histogram(samples, target, title=None):
    """Trimmed and untrimmed offsets of the fixed seeds, one colour a corner."""
    plt = pyplot()

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner, values in sorted(samples.items()):
        left.hist([value["untrimmed_mv"] for value in values], bins=12, alpha=0.5, label=corner)
        right.hist([value["offset_mv"] for value in values], bins=12, alpha=0.5, label=corner)
    left.set_xlabel("untrimmed offset (mV)")
    right.set_xlabel("trimmed offset, worst level (mV)")
    left.set_ylabel("seeds")
    right.axvline(4.0, color="black", linewidth=1, linestyle="--")
    right.legend(fontsize=8)
    if title:
        figure.suptitle(title, fontsize=9)
    save(figure, target)


# ----------------------------------------------------------------------------
# Datasheet plots from a sign-off run folder
# ----------------------------------------------------------------------------

def from_run(spec, folder, label):
    """Loop step and offset plots from `spec` (a build/signoff/NAME/spec folder) into `folder`."""
    from .waveform import HaadexError, read
    from .budget import parse

    spec, folder = Path(spec), Path(folder)
    steps = []
    for corner in ("typ", "slow"):
        path = spec / "step" / corner / "loop.txt"
        if not path.exists():
            raise HaadexError(f"{path}: no step record")
        steps.append((f"20 to 120 uA mean step, {corner}", read(path)))
    loop_step(steps, folder / "loop_step.png", title=f"step bench, {label}")

    samples = {}
    for log in sorted(spec.glob("offset/*_sample_*/command.log")):
        corner = log.parent.name.split("_sample_")[0]
        values = parse(log.read_text())
        if "offset_mv" not in values or "untrimmed_mv" not in values:
            raise HaadexError(f"{log}: no offset figures")
        samples.setdefault(corner, []).append(values)
    if not samples:
        raise HaadexError(f"{spec}: no offset samples")
    offset_histogram(samples, folder / "offset_histogram.png", title=f"offset bench, 30 seeds a corner, {label}")


def main(argv):
    import sys
    from .waveform import HaadexError
    if len(argv) != 3:
        print("usage: python3 -m haadex.plot SPEC_FOLDER PLOT_FOLDER LABEL", file=sys.stderr)
        return 1
    try:
        from_run(*argv)
    except (HaadexError, OSError) as error:
        print(f"haadex.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
