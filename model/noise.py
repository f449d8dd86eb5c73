"""Read noise of the column from its blocks' .noise spectra, composed along the chain."""

import math
import re

import numpy as np

ELECTRON = 1.602176634e-19
T_CDS = 3.5e-6          # the two decisions' spacing (architecture, line timing)
F_REF = 3e4             # settled: above the holds' poles, far below the chain's bandwidth

# device-noise vectors that ngspice lists beside each device's total
_PART = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(thermal|1overf|shot)$")


def device_path(name):
    """The instance path of a device's total in a noise plot (onoise.m.xpix.xsfa.msky130_... ->
    xpix.xsfa.msky130_...), or None for the totals of the plot and the devices' parts."""
    low = name.lower()
    if not low.startswith("onoise") or low in ("onoise_spectrum", "onoise_total") or _PART.search(low):
        return None
    return re.sub(r"^[a-z]\.", "", re.sub(r"^onoise[._]", "", low))


def device_totals(vectors, total=None):
    """{instance path: output density} of every device's total in a noise plot. With the plot's
    total density, the devices' powers must add up to it within 2%, or the plot is misread."""
    found = {}
    for name, v in vectors.items():
        path = device_path(name)
        if path is not None:
            found[path] = np.asarray(v, dtype=float)
    if not found:
        raise ValueError("the noise plot lists no device's noise (run .noise with points per summary)")
    if total is not None:
        summed = np.sqrt(sum(v ** 2 for v in found.values()))
        if np.max(np.abs(summed / np.asarray(total, dtype=float) - 1)) > 0.02:
            raise ValueError("the devices' noise does not add up to the plot's total")
    return found


def by_block(vectors, blocks, rest=None):
    """Noise power density (V^2/Hz) of each block, from instance-path prefixes [(prefix, block)];
    devices under no prefix go to rest, or are left out (the next block's own, or the bench's)."""
    power = {}
    for path, density in device_totals(vectors, vectors.get("onoise_spectrum")).items():
        block = next((b for prefix, b in blocks if path.startswith(prefix)), rest)
        if block is not None:
            power[block] = power.get(block, 0.0) + density ** 2
    return power


def cds_weight(f, tcds=T_CDS):
    """Integral of the CDS transfer 4 sin^2(pi f T) over each interval of f (exact)."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must rise, be positive and number two or more")
    s = np.sin(2 * np.pi * f * tcds)
    return 2 * np.diff(f) - np.diff(s) / (np.pi * tcds)


def cds_power(f, psd, tcds=T_CDS):
    """Noise power after CDS of a power density psd(f): trapezoids of psd times the exact weight."""
    psd = np.asarray(psd, dtype=float)
    if not np.all(np.isfinite(psd)):
        raise ValueError("a noise density holds nan or inf")
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * cds_weight(f, tcds)))


def at(f, values, f0):
    """A magnitude at f0, interpolated in log-log."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"the grid {f[0]:g} to {f[-1]:g} Hz does not reach {f0:g} Hz")
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(np.abs(values)))))


def same_grid(*grids):
    """The one frequency grid that every block's run used."""
    first = np.asarray(grids[0], dtype=float)
    for g in grids[1:]:
        if len(g) != len(first) or not np.allclose(g, first, rtol=1e-9):
            raise ValueError("the blocks' spectra are on different frequency grids")
    return first


def chain_noise(f, col, vamp, out, h_amp, h_cmp, g_fe, tcds=T_CDS):
    """Read noise in e- rms, and each block's share, at the comparator's decision point.

    col, vamp, out: {block: V^2/Hz} at the column line, the amplifier's output and the decision
    point; h_amp = VAMP/COL, h_cmp = decision/VAMP; g_fe = COL per electron at FD (V/e-).

        S(f) = |H_cmp|^2 (|H_amp|^2 S_col + S_vamp) + S_out
        N    = sqrt( integral S(f) 4 sin^2(pi f T_cds) df ) / G_e,   G_e = g_fe |H_amp| |H_cmp| at F_REF
    """
    g_e = at(f, g_fe, F_REF) * at(f, h_amp, F_REF) * at(f, h_cmp, F_REF)
    density = referred(col, vamp, out, h_amp, h_cmp, g_e)
    share = {b: cds_power(f, psd, tcds) for b, psd in density.items()}
    total = math.sqrt(sum(share.values()))
    return total, g_e, {b: math.sqrt(p) for b, p in share.items()}


def referred(col, vamp, out, h_amp, h_cmp, g_e):
    """Each block's density at the decision point, referred to FD by G_e (e-^2/Hz)."""
    a2, c2 = np.abs(h_amp) ** 2, np.abs(h_cmp) ** 2
    density = {}
    for stage, gain in ((col, a2 * c2), (vamp, c2), (out, np.ones_like(c2))):
        for block, psd in stage.items():
            density[block] = density.get(block, 0.0) + psd * gain / g_e ** 2
    return density
