#!/usr/bin/env python3
# ==============================================================================
# lock_transient.py   Lock transient plot from a loop bench run
# ==============================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import phase  # noqa: E402


def main(run_folder, output, title):
    run_folder = pathlib.Path(run_folder)
    rows = np.loadtxt(run_folder / "loop_errors.csv", delimiter=",", skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise SystemExit(f"{run_folder / 'loop_errors.csv'}: expected three columns")
    t, waves = phase.read_wrdata(run_folder / "loop_vctrl.txt", ["xdut.vctrl"])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=False)
    upper.plot(rows[:, 0], rows[:, 2], "o-", markersize=2.5, linewidth=0.8)
    upper.axhspan(-50, 50, color="tab:green", alpha=0.12, label="50 ps limit")
    upper.axvline(40, color="grey", linewidth=0.8, linestyle="--")
    upper.set_xlabel("reference cycle")
    upper.set_ylabel("fb - ref (ps)")
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title(title, fontsize=9)

    lower.plot(t * 1e9, waves["xdut.vctrl"] * 1e3, linewidth=0.8)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (mV)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: lock_transient.py RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
