#!/usr/bin/env python3
# ==============================================================================
# tuning_curves.py   Band tuning curves from bands bench runs
# ==============================================================================
import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["corner", "band", "vctrl_v", "freq_mhz", "hold_v", "window_low_v", "window_high_v"]


def read_curves(run_folder):
    """Corner, window, hold voltage and {band: [(vctrl, mhz), ...]} of one run."""
    path = pathlib.Path(run_folder) / "bands_curves.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: not found")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != COLUMNS:
        raise SystemExit(f"{path}: expected the columns {', '.join(COLUMNS)}")
    curves = {}
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]),
                                                        float(row["freq_mhz"])))
    first = rows[0]
    window = (float(first["window_low_v"]), float(first["window_high_v"]))
    return first["corner"], window, float(first["hold_v"]), curves


def main(output, title, folders):
    figure, axes = plt.subplots(1, len(folders), figsize=(3.2 * len(folders), 3.0),
                                sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, folder in zip(axes[0], folders):
        corner, window, hold, curves = read_curves(folder)
        for band, points in sorted(curves.items()):
            points.sort()
            axis.plot([v for v, _ in points], [f for _, f in points], ".-", markersize=3,
                      linewidth=0.8, color=colours(band / 15))
        axis.axhspan(800, 1200, color="tab:green", alpha=0.12)
        axis.axvspan(*window, color="grey", alpha=0.06)
        axis.axvline(hold, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_yscale("log")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("frequency (MHz)")
    axes[0][0].text(0.03, 0.04, "band 0 (top) to 15, hold voltage dashed,\n0.8 to 1.2 GHz shaded",
                    transform=axes[0][0].transAxes, fontsize=6)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: tuning_curves.py OUTPUT.png TITLE RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
