# ------------------------------------------------------------------------------
# plots.py  datasheet figures from the slice and trim runs
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.plots SLICE_RUN TRIM_FOLDER OUT_DIR` after
`signoff sim` of the slice bench at tt and `make trim` (`make plots`)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import decks, measure  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .level_trim import CODES  # noqa: E402
from .record import pair_levels, record_figures  # noqa: E402

NS = 1e-9


def search_waveforms(slice_run, out, vdd=1.2, shown=(0, 1, 6, 7)):
    case = decks.load_case("slice")
    searches = decks.slice_schedule(case).searches()
    names = ["v(flag0)", "v(xword0.ml)", "v(xword0.rl)", "v(cpi)"]
    table = measure.read_table(Path(slice_run) / "slice.dat", names)
    figure, axes = plt.subplots(1, len(shown), figsize=(10, 3.0), sharey=True)
    for axis, index in zip(axes, shown):
        search = searches[index]
        window = (table["time"] >= search.start * NS) & (table["time"] <= (search.start + 10) * NS)
        time = table["time"][window] / NS - search.start
        axis.plot(time, table["v(xword0.ml)"][window], label="ML")
        axis.plot(time, table["v(xword0.rl)"][window], label="RL")
        axis.plot(time, table["v(cpi)"][window], color="0.6", linewidth=0.8, label="CPI")
        axis.plot(time, table["v(flag0)"][window], color="k", linewidth=0.8, linestyle=":", label="FLAG")
        axis.set_title(f"D_HR {search.dhr}, key {index}", fontsize=9)
        axis.set_xlabel("ns into cycle")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(Path(out) / "search_tt.png", dpi=80)


def trim_curves(trim_folder, out):
    """Margin of word 0 at every code and each corner, and the RL of every
    D_HR about the midpoint of its two ML levels at tt, both read in
    searches at that D_HR, from make trim's runs."""
    runs = record_figures(trim_folder)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.0))
    for corner, values in runs.items():
        margins = [values[f"every_margin_code_{code}_mv"] for code in CODES]
        line, = left.plot(list(CODES), margins, "o-", markersize=3, label=corner)
        chosen = int(values["code"])
        left.plot([chosen], [margins[chosen]], "o", color=line.get_color(), markersize=8, fillstyle="none")
    left.set_xlabel("trim code")
    left.set_ylabel("mV")
    left.set_title("Smallest margin, word 0 (code from flags circled)", fontsize=9)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    typical = runs["tt"]
    for dhr, (upper, lower) in pair_levels(typical).items():
        middle = (upper + lower) / 2
        right.plot(list(CODES), [1000 * (typical[f"every_rl_{dhr}_code_{code}_v"] - middle) for code in CODES],
                   "s-", markersize=3, label=f"D_HR {dhr}")
    right.axhline(0.0, color="0.6", linewidth=0.8)
    right.set_xlabel("trim code")
    right.set_ylabel("mV")
    right.set_title("RL about the midpoint of its ML levels, tt", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "trim_curve.png", dpi=80)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    slice_run, trim_folder, out = argv
    try:
        search_waveforms(slice_run, out)
        trim_curves(trim_folder, out)
    except MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
