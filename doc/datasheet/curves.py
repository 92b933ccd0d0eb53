# ----------------------------------------------------------------------------
# curves.py    Datasheet curves drawn with matplotlib
# ----------------------------------------------------------------------------

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 4.0)
DPI  = 100

# fixed colours, one a corner or a load
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def pump(waves, output, window=(3.0, 3.4)):
    """VBB over the whole pump bench, and a close view of regulation."""
    figure, (whole, close) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    for colour, (corner, (time, vbb)) in zip(COLOURS, waves.items()):
        micro = [moment * 1e6 for moment in time]
        whole.plot(micro, vbb, color=colour, linewidth=0.7, label=corner)
        span = [index for index, moment in enumerate(micro) if window[0] <= moment <= window[1]]
        close.plot([micro[i] for i in span], [vbb[i] * 1e3 for i in span], color=colour, linewidth=0.7)

    whole.axhline(-1.0, color="grey", linewidth=0.5, linestyle="--")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("VBB (V)")
    whole.legend(fontsize=7, loc="upper right")
    close.axhline(-1000.0, color="grey", linewidth=0.5, linestyle="--")
    close.set_xlabel("time (us)")
    close.set_ylabel("VBB (mV)")
    close.set_title("regulation", fontsize=8)
    save(figure, output)


UNITS = {"v": "V", "mv": "mV", "ua": "uA", "na": "nA", "hz": "Hz", "khz": "kHz", "mhz": "MHz",
         "db": "dB", "dbv": "dBV", "us": "us", "ns": "ns"}


def axis_label(column):
    """vbb_v becomes 'vbb (V)'; a column without a known unit is kept as it is."""
    name, _, unit = column.rpartition("_")
    if name and unit.lower() in UNITS:
        return f"{name.replace('_', ' ')} ({UNITS[unit.lower()]})"
    return column.replace("_", " ")


def peaks(table, x_name, y_name, bins):
    """Highest point of each of bins equal spans of x."""
    low, high = min(table[x_name]), max(table[x_name])
    width = (high - low) / bins or 1.0
    best = {}
    for x, y in zip(table[x_name], table[y_name]):
        slot = min(int((x - low) / width), bins - 1)
        if slot not in best or y > best[slot][1]:
            best[slot] = (x, y)
    kept = [best[slot] for slot in sorted(best)]
    return {x_name: [x for x, _ in kept], y_name: [y for _, y in kept]}


def columns(series, names, output, marker=None):
    """Columns after the first of names against the first, one colour a table."""
    x_name, y_names = names[0], names[1:]
    figure, axes = plt.subplots(figsize=SIZE)
    for colour, (label, table) in zip(COLOURS, series.items()):
        for index, name in enumerate(y_names):
            title = label if len(y_names) == 1 else f"{label}, {axis_label(name)}"
            axes.plot(table[x_name], table[name], color=colour, linewidth=0.8, marker=marker, markersize=3,
                      linestyle=["-", "--", ":", "-."][index % 4], label=title)

    axes.set_xlabel(axis_label(x_name))
    axes.set_ylabel(axis_label(y_names[0]) if len(y_names) == 1 else "")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, output)


def spectra(series, names, output, bins):
    """One panel a table, the frequency in MHz, each cut to its peaks."""
    x_name, y_name = names
    figure, panels = plt.subplots(len(series), 1, figsize=SIZE, sharex=True, sharey=True)

    # A dense spectrum is cut to the highest point of each pixel column, so
    # every spur keeps its height, and drawn without antialiasing, so the
    # PNG stays small.
    for axes, colour, (label, table) in zip(panels, COLOURS, series.items()):
        kept = peaks(table, x_name, y_name, bins)
        axes.plot([x * 1e-6 for x in kept[x_name]], kept[y_name], color=colour, linewidth=0.6, antialiased=False)
        axes.text(0.99, 0.9, label, transform=axes.transAxes, ha="right", va="top", fontsize=7)
        axes.set_ylabel(axis_label(y_name), fontsize=7)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)

    panels[-1].set_xlabel("frequency (MHz)")
    save(figure, output)
