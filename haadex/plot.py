# ----------------------------------------------------------------------------
# plot.py: datasheet plots from bench records
# ----------------------------------------------------------------------------

from pathlib import Path

from . import pattern as pat


def decisions(record, target, supply=1.2, title=None, start=None, stop=None):
    """vin and the two decision outputs over three pattern periods."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def ber(results, target, title=None):
    """Bit-error rate against swing, one line a mean; a point without errors is drawn at 1/bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
