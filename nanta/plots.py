# ------------------------------------------------------------------------------
# plots.py  datasheet figures from the slice and trim runs
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.plots SLICE_RUN TRIM_RUN OUT_DIR` after
`signoff sim` of the slice and trim benches at one corner (`make plots`)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import decks, measure  # noqa: E402
from .measure import MeasureError  # noqa: E402

NS = 1e-9
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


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


RL_AT_CODE = re.compile(r"^rl_(\d)_code_(\d)_v$")


def levels(trim_run, out):
    """ML against distance, and each D_HR's RL about the midpoint of its two
    ML levels at every code the trim procedure probed."""
    values = read_figures(Path(trim_run) / "command.log")
    try:
        ml = [values[f"ml_{d}_v"] for d in range(5)]
        code = int(values["code"])
    except KeyError as missing:
        raise MeasureError(f"trim run lacks {missing}") from None
    probed = {}
    for name, value in values.items():
        match = RL_AT_CODE.match(name)
        if match:
            probed.setdefault(int(match.group(1)), {})[int(match.group(2))] = value
    if sorted(probed) != [0, 1, 2, 3]:
        raise MeasureError("trim run lacks an RL level for every D_HR")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.0))
    left.plot(range(5), ml, "o-", label="ML at compare")
    left.set_xlabel("distance")
    left.set_ylabel("V")
    left.set_title("Match line levels", fontsize=9)
    left.grid(alpha=0.3)
    for dhr, by_code in sorted(probed.items()):
        codes = sorted(by_code)
        middle = (ml[dhr] + ml[dhr + 1]) / 2
        right.plot(codes, [1000 * (by_code[c] - middle) for c in codes], "s-", label=f"D_HR {dhr}")
    right.axhline(0.0, color="0.6", linewidth=0.8)
    right.axvline(code, color="0.6", linewidth=0.8, linestyle="--")
    right.set_xlabel("trim code")
    right.set_ylabel("mV")
    right.set_title("RL about the midpoint of its ML levels", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "levels_tt.png", dpi=80)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    slice_run, trim_run, out = argv
    try:
        search_waveforms(slice_run, out)
        levels(trim_run, out)
    except MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
