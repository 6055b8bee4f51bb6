#!/usr/bin/env python3
# ==============================================================================
# phase_noise.py   Phase noise by source from a noise table
# ==============================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "ring":      "ring",
    "replica":   "replica-bias amplifier",
    "resistor":  "filter resistor",
    "pump":      "charge pump",
    "detector":  "divider and detector (assumed)",
    "reference": "reference (assumed)",
    "total":     "total",
}


def read_table(path):
    """Column names and rows of a phase-noise table; a garbled table raises SystemExit."""
    path = pathlib.Path(path)
    try:
        header = path.read_text().splitlines()[0].split(",")
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise SystemExit(f"{path}: unreadable phase-noise table ({error})") from None
    if header[0] != "offset_hz" or "total" not in header or rows.shape[1] != len(header):
        raise SystemExit(f"{path}: expected offset_hz, the sources and total")
    if rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise SystemExit(f"{path}: fewer than two rows, or a non-finite value")
    return header, rows


def main(table, output, title):
    header, rows = read_table(table)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for index, name in enumerate(header[1:], start=1):
        style = dict(color="black", linewidth=1.6) if name == "total" else dict(linewidth=1.0)
        axes.semilogx(rows[:, 0], rows[:, index], label=LABELS.get(name, name), **style)
    axes.set_xlim(rows[0, 0], rows[-1, 0])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: phase_noise.py TABLE.csv OUTPUT.png TITLE")
    main(*sys.argv[1:])
