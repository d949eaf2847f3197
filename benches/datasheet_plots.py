"""Generates the datasheet's plots in doc/plots from a run of `make plots` (benches model and ramp).

Usage: datasheet_plots.py RUN_FOLDER SUMMARY_TEXT OUTPUT_FOLDER
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BASE_UNITS, TRIM_REF, NOMINAL_SLOPE = 40, 8, 96.0


def figures(summary, bench, corner):
    """The "name=value" figures that signoff sim printed for one bench at one corner."""
    found = re.search(rf"(?m)^{bench} {corner}: (.*)$", summary)
    if not found:
        raise SystemExit(f"no {bench} figures at {corner} in the summary")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", found[1])}


def read_table(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    return np.loadtxt(path, ndmin=2)


def figure(width=4.8, height=3.2):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def main(run, summary_path, out):
    run, out = Path(run), Path(out)
    summary = Path(summary_path).read_text()
    out.mkdir(parents=True, exist_ok=True)
    folders = {corner: run / "spec" / "model" / corner for corner in CORNERS}

    # Transfer curve, typical
    inputs = np.loadtxt(folders["typical"] / "model_sweep_inputs.txt")
    codes = np.loadtxt(folders["typical"] / "model_sweep_codes.txt", usecols=1)
    fig, axes = figure()
    axes.step(inputs * 1e3, codes, where="post", lw=0.8)
    axes.axvline(768, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("vin (mV)")
    axes.set_ylabel("code")
    axes.set_title("Transfer at typical, trim code 8 (model)", fontsize=9)
    save(fig, out / "transfer.png")

    # INL and DNL, every corner
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(4.8, 4.2), dpi=110, sharex=True)
    for corner, folder in folders.items():
        table = read_table(folder / "model_inl.txt")
        upper.plot(table[:, 0], table[:, 2], lw=0.8, color=COLOURS[corner], label=corner)
        lower.plot(table[:, 0], table[:, 3], lw=0.6, color=COLOURS[corner])
        woken = read_table(folder / "model_wake_inl.txt")
        upper.plot(woken[:, 0], woken[:, 2], lw=0.6, ls="--", color=COLOURS[corner], label=f"{corner}, from sleep")
    for axes, name in ((upper, "INL (LSB)"), (lower, "DNL (LSB)")):
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(name)
    upper.axhline(0.5, color="grey", ls="--", lw=0.8)
    upper.axhline(-0.5, color="grey", ls="--", lw=0.8)
    upper.legend(fontsize=6, ncol=3, loc="lower center")
    lower.set_xlabel("code")
    upper.set_title("End-point INL and DNL, trim code 8, back to back and from sleep (model)", fontsize=8)
    save(fig, out / "inl_dnl.png")

    # Latch delay against overdrive
    fig, axes = figure()
    span = np.logspace(-4.3, -1.9, 50)
    for corner, folder in folders.items():
        table = read_table(folder / "model_latch.txt")
        values = figures(summary, "model", corner)
        law = values["latch_delay_ns"] - values["latch_tau_ps"] * 1e-3 * np.log(span / 1e-3)
        axes.semilogx(table[:, 0] * 1e3, table[:, 1] * 1e9, "o", ms=4, color=COLOURS[corner],
                      label=f"{corner} (extracted)")
        axes.semilogx(span * 1e3, law, lw=0.8, color=COLOURS[corner])
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("strobe to cmp (ns)")
    axes.set_title("Comparator decision delay, points extracted, lines the model's law", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, out / "latch_delay.png")

    # Ramp slope against trim code
    fig, axes = figure()
    trims = np.arange(16)
    for corner in CORNERS:
        model = figures(summary, "model", corner)["ramp_slope_mv_us"]
        axes.plot(trims, model * (BASE_UNITS + trims) / (BASE_UNITS + TRIM_REF), lw=0.8, color=COLOURS[corner],
                  label=f"{corner} (model)")
        ramp = figures(summary, "ramp", corner)
        points = [ramp[f"slope_code{code}_error_pct"] for code in (0, 8, 15)]
        axes.plot([0, 8, 15], [NOMINAL_SLOPE * (1 + value / 100) for value in points], "o", ms=4,
                  color=COLOURS[corner])
    axes.axhline(NOMINAL_SLOPE, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("ramp slope (mV/us)")
    axes.set_title("Ramp slope, points from the ramp bench (schematic ramp)", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, out / "ramp_trim.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
