#!/usr/bin/env python3
"""The datasheet's curves, from the model's records and a sign-off run's values.csv.

Usage: datasheet_plots.py RECORDS_JSON VALUES_CSV OUT_DIR
Writes OUT_DIR/{read_noise_spectrum, linearity, histogram, ptc, phase_margin}.png. The records
folder (RECORDS_JSON's) also holds each corner's linearity.csv, histogram.csv and ptc.png.
"""

import csv
import json
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BLOCKS = ["pixel_pair", "ota", "col_bias", "comparator", "bias_gen", "cap_array", "column_load"]
DPI = 80


def spectrum(records, out):
    s = records["tt"]["spectrum"]
    f = np.asarray(s["f"])
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    total = sum(np.asarray(s[k]) for k in BLOCKS if k in s)
    for k in BLOCKS:
        if k in s and max(s[k]) > 0:
            a.loglog(f, np.sqrt(s[k]), lw=0.9, label=k)
    a.loglog(f, np.sqrt(total), "k", lw=1.6, label="model, sum")
    a.loglog(f, np.sqrt(s["chain"]), "r--", lw=1.0, label="whole chain (.noise)")
    a.set_xlim(10, 1e8)
    a.set_ylim(1e-6, 1e-1)
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("noise referred to FD (e-/rtHz)")
    a.set_title("Read-noise spectrum at tt, before CDS", fontsize=9)
    a.legend(fontsize=6, ncol=2)
    a.grid(True, which="major", lw=0.3)
    x = np.arange(len(BLOCKS[:5]))
    for i, c in enumerate(CORNERS):
        fig_ = records[c]["figures"]
        b.bar(x + 0.2 * i - 0.3, [fig_.get(f"noise_{k}_e", 0) for k in BLOCKS[:5]], 0.2, label=c)
    b.set_xticks(x, [k.replace("_", "\n") for k in BLOCKS[:5]], fontsize=7)
    b.set_ylabel("share after CDS (e- rms)")
    b.set_title("Block shares (model)", fontsize=9)
    b.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "read_noise_spectrum.png", dpi=DPI)
    plt.close(fig)


def linearity(folder, out):
    rows = list(csv.DictReader(open(folder / "tt" / "linearity.csv")))
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for g, style in (("64", "C0"), ("1", "C1")):
        sel = [r for r in rows if r["gain"] == g and r["lsb_mv"] == "3"]
        code = np.array([float(r["code"]) for r in sel])
        dnl = np.array([float(r["dnl_counts"]) for r in sel])
        inl = np.array([float(r["inl_counts"]) for r in sel])
        axes[0].plot(code, dnl, style, lw=0.8, label=f"gain {g}")
        axes[1].plot(code, inl, style, lw=0.8, label=f"gain {g}")
    axes[0].set_ylabel("DNL (counts)")
    axes[1].set_ylabel("INL (counts)")
    axes[1].set_xlabel("code (3 mV a count)")
    axes[0].set_title("Linearity at tt (model)", fontsize=9)
    for ax in axes:
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "linearity.png", dpi=DPI)
    plt.close(fig)


def histogram(folder, out):
    rows = list(csv.DictReader(open(folder / "tt" / "histogram.csv")))
    fig, ax = plt.subplots(figsize=(6, 3))
    for e in ("0", "20"):
        sel = [r for r in rows if r["exposure_e"] == e]
        ax.bar([int(r["code"]) for r in sel], [int(r["frames"]) for r in sel], 1.0, alpha=0.6,
               label="dark" if e == "0" else "20 e- mean")
    ax.set_xlabel("code (counts)")
    ax.set_ylabel("frames")
    ax.set_title("Codes of one pixel at tt, 100000 frames (model)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "histogram.png", dpi=DPI)
    plt.close(fig)


def phase_margin(values, out):
    found = {}
    with open(values, newline="") as fh:
        for r in csv.DictReader(fh):
            if r["row"] in ("pm_gain1", "pm_az"):
                found.setdefault(r["row"], {})[r["where"]] = float(r["value"])
    if set(found) != {"pm_gain1", "pm_az"} or any(set(v) != set(CORNERS) for v in found.values()):
        raise ValueError(f"{values}: pm_gain1 and pm_az are not there at every corner")
    fig, ax = plt.subplots(figsize=(5, 2.8))
    x = np.arange(len(CORNERS))
    ax.bar(x - 0.2, [found["pm_gain1"][c] for c in CORNERS], 0.4, label="gain 1 (pm_gain1)")
    ax.bar(x + 0.2, [found["pm_az"][c] for c in CORNERS], 0.4, label="auto-zero loop (pm_az)")
    ax.axhline(60, color="r", lw=0.8, ls="--", label="limit 60 deg")
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("phase margin (deg)")
    ax.set_ylim(0, 90)
    ax.set_title("OTA phase margin across the corners", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "phase_margin.png", dpi=DPI)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    records_path, values, out = Path(argv[0]), Path(argv[1]), Path(argv[2])
    for p in (records_path, values):
        if not p.is_file():
            print(f"datasheet_plots: no file {p}", file=sys.stderr)
            return 1
    records = json.loads(records_path.read_text())
    missing = [c for c in CORNERS if c not in records]
    if missing:
        print(f"datasheet_plots: the records lack {missing}", file=sys.stderr)
        return 1
    folder = records_path.parent
    spectrum(records, out)
    linearity(folder, out)
    histogram(folder, out)
    shutil.copy(folder / "tt" / "ptc.png", out / "ptc.png")
    phase_margin(values, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
