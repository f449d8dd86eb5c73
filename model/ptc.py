#!/usr/bin/env python3
"""Photon transfer curve: conversion gain from the model's frame files.

For each exposure, from its frames taken as P pairs (a, b) of N pixels:

    S = <codes> - <codes_dark>                          signal, counts
    V = 1/P sum_p var(a_p - b_p) / 2                    temporal variance, counts^2 (no fixed pattern)
    s(V)^2 = 2 V^2 / (P (N - 1))                        its own uncertainty

and over the exposures with no clipped code, the dark one among them, by weighted least squares
with weights 1 / s(V)^2:

    V = S / K + sigma_0^2                               K in e- per count
    CG = count_uv / K                                   uV/e- at the column line
    read noise = sqrt(V_dark) K                         e- rms, quantisation inside

exposure_e only orders the exposures and finds the dark one (exposure_e = 0).

Usage:
    python3 model/ptc.py FILE_OR_FOLDER... [--plot PNG]
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import Frames, read_frames  # noqa: E402

MIN_EXPOSURES = 3          # two parameters and one degree of freedom
COUNT_UV_RTOL = 1e-9       # count_uv equal across files


class PtcError(ValueError):
    """The frame files do not make a photon transfer curve."""


@dataclass
class Exposure:
    frames: Frames
    signal: float              # counts above dark
    variance: float            # counts^2, temporal
    variance_sigma: float      # counts^2
    clipped: bool


@dataclass
class Ptc:
    corner: str
    count_uv: float
    exposures: list[Exposure]          # dark first, then by exposure_e
    e_per_count: float
    e_per_count_sigma: float
    cg_uv_per_e: float
    cg_uv_per_e_sigma: float
    sigma0_counts2: float              # fit's offset
    read_noise_e: float
    read_noise_e_sigma: float
    chi2_per_dof: float

    @property
    def used(self) -> list[Exposure]:
        return [x for x in self.exposures if not x.clipped]

    @property
    def clipped(self) -> list[Exposure]:
        return [x for x in self.exposures if x.clipped]


# ---- inputs
def frame_files(args: list[str]) -> list[str]:
    """Files as given; a folder gives its *.npz in name order."""
    paths: list[str] = []
    for arg in args:
        if os.path.isdir(arg):
            found = sorted(os.path.join(arg, f) for f in os.listdir(arg) if f.endswith(".npz"))
            if not found:
                raise PtcError(f"no frame files (*.npz) in folder {arg}")
            paths += found
        else:
            paths.append(arg)
    if not paths:
        raise PtcError("no frame files given")
    return paths


def same_conditions(frames: list[Frames]) -> None:
    """One corner and one count size across the files."""
    first = frames[0]
    for f in frames[1:]:
        if f.corner != first.corner:
            raise PtcError(f"files differ in corner: {first.name} is {first.corner}, "
                           f"{f.name} is {f.corner}")
        if not math.isclose(f.count_uv, first.count_uv, rel_tol=COUNT_UV_RTOL):
            raise PtcError(f"files differ in count_uv: {first.name} has {first.count_uv:g} uV, "
                           f"{f.name} has {f.count_uv:g} uV")


def dark_frames(frames: list[Frames]) -> Frames:
    """The one exposure with exposure_e = 0."""
    dark = [f for f in frames if f.exposure_e == 0.0]
    if not dark:
        raise PtcError(f"no dark exposure (exposure_e = 0) among {len(frames)} files")
    if len(dark) > 1:
        raise PtcError(f"more than one dark exposure: {', '.join(f.name for f in dark)}")
    return dark[0]


# ---- one exposure
def mean_code(codes: np.ndarray) -> float:
    """<codes> over frames and pixels, counts."""
    return float(codes.mean(dtype=np.float64))


def temporal_variance(codes: np.ndarray) -> tuple[float, int]:
    """1/P sum_p var(a_p - b_p) / 2 over disjoint frame pairs, and its degrees of freedom P (N - 1)."""
    pairs = codes.shape[0] // 2
    a = codes[0:2 * pairs:2].astype(np.float64)
    b = codes[1:2 * pairs:2].astype(np.float64)
    per_pair = (a - b).var(axis=1, ddof=1) / 2.0
    return float(per_pair.mean()), pairs * (codes.shape[1] - 1)


def variance_sigma(variance: float, dof: int) -> float:
    """s(V) = V sqrt(2 / dof)."""
    return variance * math.sqrt(2.0 / dof)


def is_clipped(f: Frames) -> bool:
    """Any code at or above code_max."""
    return bool((f.codes >= f.code_max).any())


def exposure(f: Frames, dark_mean: float) -> Exposure:
    variance, dof = temporal_variance(f.codes)
    clipped = is_clipped(f)
    if not clipped and not variance > 0:
        raise PtcError(f"{f.name}: no temporal noise (every frame pair is equal)")
    return Exposure(frames=f, signal=mean_code(f.codes) - dark_mean, variance=variance,
                    variance_sigma=variance_sigma(variance, dof), clipped=clipped)


# ---- the fit
def weighted_line(x: np.ndarray, y: np.ndarray, s: np.ndarray):
    """y = slope x + offset, weights w = 1 / s^2, from the normal equations:

        D = Sw Swxx - Swx^2
        slope = (Sw Swxy - Swx Swy) / D          var(slope) = Sw / D
        offset = (Swxx Swy - Swx Swxy) / D       var(offset) = Swxx / D

    Returns (slope, offset), their covariance and chi^2 per degree of freedom; the covariance is
    scaled by chi^2 per dof where that is above 1 (scatter beyond s).
    """
    w = 1.0 / s ** 2
    sw, swx, swxx = w.sum(), (w * x).sum(), (w * x * x).sum()
    swy, swxy = (w * y).sum(), (w * x * y).sum()
    d = sw * swxx - swx ** 2
    slope = (sw * swxy - swx * swy) / d
    offset = (swxx * swy - swx * swxy) / d
    chi2_dof = float((((y - slope * x - offset) / s) ** 2).sum() / (len(x) - 2))
    cov = np.array([[sw, -swx], [-swx, swxx]]) / d * max(1.0, chi2_dof)
    return (float(slope), float(offset)), cov, chi2_dof


def photon_transfer(frames: list[Frames]) -> Ptc:
    """K, CG and read noise from one dark and at least two lit exposures."""
    same_conditions(frames)
    dark = dark_frames(frames)
    if is_clipped(dark):
        raise PtcError(f"dark exposure {dark.name} has codes at or above code_max {dark.code_max}")
    dark_mean = mean_code(dark.codes)
    ordered = sorted(frames, key=lambda f: (f.exposure_e, f.name))
    exposures = [exposure(f, dark_mean) for f in ordered]
    used = [x for x in exposures if not x.clipped]
    if len(used) < MIN_EXPOSURES:
        left = ", ".join(x.frames.name for x in exposures if x.clipped) or "none"
        raise PtcError(f"{len(used)} usable exposures (dark included), the fit needs at least "
                       f"{MIN_EXPOSURES}; clipped: {left}")

    x = np.array([e.signal for e in used])
    y = np.array([e.variance for e in used])
    s = np.array([e.variance_sigma for e in used])
    (slope, offset), cov, chi2_dof = weighted_line(x, y, s)
    slope_sigma = math.sqrt(cov[0, 0])
    if not slope > 0:
        raise PtcError(f"non-positive slope {slope:.4g} counts: the variance does not rise with "
                       "the signal")

    k = 1.0 / slope
    k_sigma = slope_sigma / slope ** 2
    count_uv = dark.count_uv
    dark_exp = next(e for e in exposures if e.frames is dark)
    noise = math.sqrt(dark_exp.variance) * k
    noise_rel = math.hypot(0.5 * dark_exp.variance_sigma / dark_exp.variance, k_sigma / k)
    return Ptc(corner=dark.corner, count_uv=count_uv, exposures=exposures,
               e_per_count=k, e_per_count_sigma=k_sigma,
               cg_uv_per_e=count_uv * slope, cg_uv_per_e_sigma=count_uv * slope_sigma,
               sigma0_counts2=float(offset), read_noise_e=noise, read_noise_e_sigma=noise * noise_rel,
               chi2_per_dof=chi2_dof)


# ---- report
def figure_lines(r: Ptc) -> list[str]:
    return [f"ptc.e_per_count = {r.e_per_count:.6g}",
            f"ptc.e_per_count_sigma = {r.e_per_count_sigma:.3g}",
            f"ptc.cg_uv_per_e = {r.cg_uv_per_e:.6g}",
            f"ptc.cg_uv_per_e_sigma = {r.cg_uv_per_e_sigma:.3g}",
            f"ptc.read_noise_e = {r.read_noise_e:.6g}",
            f"ptc.read_noise_e_sigma = {r.read_noise_e_sigma:.3g}",
            f"ptc.fit_chi2_per_dof = {r.chi2_per_dof:.3g}",
            f"ptc.exposures_used = {len(r.used)}",
            f"ptc.exposures_clipped = {len(r.clipped)}"]


def exposure_table(r: Ptc) -> list[str]:
    rows = [f"  ptc: corner {r.corner}, one count {r.count_uv:g} uV at the column line; "
            f"sigma_0^2 {r.sigma0_counts2:.4g} counts^2 from the fit",
            "    exposure e-  signal counts  variance counts^2  s(V)      file"]
    for e in r.exposures:
        tag = f"  clipped at {e.frames.code_max}" if e.clipped else ""
        rows.append(f"    {e.frames.exposure_e:11.4g}  {e.signal:13.4f}  {e.variance:17.5g}  "
                    f"{e.variance_sigma:8.3g}  {e.frames.name}{tag}")
    return rows


def plot(r: Ptc, path: str) -> None:
    """Variance against signal on log axes, the fit, the shot-noise line, the read-noise floor."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lit = [e for e in r.exposures if e.signal > 0 and e.variance > 0]
    fig, ax = plt.subplots(figsize=(4.6, 3.3), dpi=100)
    used = [e for e in lit if not e.clipped]
    ax.errorbar([e.signal for e in used], [e.variance for e in used],
                yerr=[e.variance_sigma for e in used], fmt="o", ms=4, color="k", label="exposures")
    cut = [e for e in lit if e.clipped]
    if cut:
        ax.plot([e.signal for e in cut], [e.variance for e in cut], "x", color="r", label="clipped")
    top = max(e.signal for e in lit)
    lo = min(e.signal for e in lit)
    s = np.logspace(math.log10(lo / 2), math.log10(top * 1.5), 100)
    slope = 1.0 / r.e_per_count
    ax.plot(s, s * slope + r.sigma0_counts2, "-", color="C0",
            label=f"fit, {r.e_per_count:.3f} e-/count")
    ax.plot(s, s * slope, "--", color="C1", label="shot noise")
    ax.axhline(r.sigma0_counts2, color="C2", ls=":", label="read noise, $\\sigma_0^2$")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("signal above dark (counts)")
    ax.set_ylabel("temporal variance (counts$^2$)")
    ax.set_title(f"photon transfer, {r.corner}: CG {r.cg_uv_per_e:.2f} uV/e-, "
                 f"read noise {r.read_noise_e:.2f} e- (model/ptc.py)", fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Conversion gain from frame files (photon transfer).")
    ap.add_argument("files", nargs="+", help="frame files (npz), or folders of them")
    ap.add_argument("--plot", help="write the curve to this PNG")
    args = ap.parse_args(argv)
    try:
        frames = [read_frames(p) for p in frame_files(args.files)]
        r = photon_transfer(frames)
    except ValueError as error:
        print(f"Error: ptc: {error}", file=sys.stderr)
        return 1
    print("\n".join(exposure_table(r)))
    print("\n".join(figure_lines(r)))
    if args.plot:
        plot(r, args.plot)
        print(f"  plot written: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
