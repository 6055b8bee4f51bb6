#!/usr/bin/env python3
# ==============================================================================
# dead_zone.py   Pump charge against pulse width at node x
# ==============================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "benches"))
import deadzone  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STYLES  = {"up": "-", "dn": "--"}
FLOOR   = 1e-3                 # fC, so that a pulse that moves nothing still shows


def main(folder, output, title):
    figure, axis = plt.subplots(figsize=(4.6, 3.0))
    for corner, colour in CORNERS.items():
        figures = deadzone.read_figures(pathlib.Path(folder) / f"{corner}.log")
        for (channel, edge), (widths, charges) in sorted(deadzone.curves(figures).items()):
            if edge != "kit":
                continue
            shown = [max(charge, FLOOR) for charge in charges]
            axis.plot(widths, shown, STYLES[channel], marker=".", markersize=3, linewidth=0.9,
                      color=colour, label=f"{corner} {channel}")
        level = deadzone.figure(figures, "threshold_fc_up")
        axis.axhline(level, color=colour, linewidth=0.8, linestyle=":")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_ylim(FLOOR / 2, 50)
    axis.set_xlabel("pulse width at node x (ps)")
    axis.set_ylabel("charge per pulse (fC)")
    axis.legend(fontsize=6, ncol=3, loc="upper left", frameon=False)
    axis.text(0.98, 0.04, "kit edges, threshold dotted,\nunder 0.001 fC drawn at 0.001",
              transform=axis.transAxes, fontsize=6, ha="right")
    axis.set_title(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: dead_zone.py LOG_FOLDER OUTPUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except deadzone.MeasurementError as failure:
        raise SystemExit(f"dead_zone: {failure}")
