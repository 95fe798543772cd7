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
