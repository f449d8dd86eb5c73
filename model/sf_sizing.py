#!/usr/bin/env python3
"""1/f-optimal sizing of the pixel's thin-oxide pfet_01v8 source follower.

Input-referred 1/f charge noise of the follower (A. Boukhayma, A. Peizerat, C. Enz,
"A Sub-0.5 Electron Read Noise VGA Image Sensor in a Standard CMOS Process", Section III,
equation 1):

    Q^2 = alpha_CDS * K * C_T^2 / (Cox W L),     C_T = Cp + 2 Ce W + 2/3 Cox W L

with S_vg(f) = K / (Cox W L f^ef) the follower's gate-referred flicker noise.  For a
constant K the optimum gate length satisfies 2/3 Cox W L = Cp + 2 Ce W.

Aldlume's follower sits in an n-well tied to the column line, so the source-side overlap
and the channel capacitance are bootstrapped by the follower gain A: only (1 - A) of
them loads FD.  The script writes that as
    C_T = Cp + Ce W + beta (Ce W + 2/3 Cox W L),   beta = 1 - A,
which is the paper's equation for beta = 1 (printed as such), and gives
    L_opt = (Cp + (1 + beta) Ce W) / (beta 2/3 Cox W).

Every kit value is read at run time from the kit's model cards under
$PDK_ROOT/sky130A/libs.tech/combined (Cox, Ce, the unified flicker model's noia, noib,
noic, ef, em, lintnoi; the nfet_01v8 junctions and overlaps that make Cp).  K follows
from the unified flicker model (BSIM4 manual, "Flicker noise models", fnoimod = 1) in
saturation, with the operating point (Vgsteff, Vdseff, gm, gds, V_SG) from one-device
ngspice .op runs made by this script at tt (27 C) and ss (-20 C, 1.62 V).

Usage:  python3 model/sf_sizing.py [--plot docs/sf_sizing.png]
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

Q_E = 1.602176634e-19      # C
K_B = 1.380649e-23         # J/K
EPS0 = 8.8541878128e-12    # F/m
EPS_SI = 11.7 * EPS0
NI_300 = 1.45e16           # m^-3, intrinsic density of silicon at 300 K

# ---- The pixel as drawn in spice/pixel_pair.sp (um, um^2) ----
TX_W, TX_L = 0.42, 0.50            # transfer gate nfet_01v8
RST_W, RST_L = 0.42, 0.15          # reset nfet_01v8
FD_AD = 0.0756                     # FD diffusion, shared by TX and RST: half of 0.42 x 0.36 um each
FD_PD = 0.78                       # and half its perimeter (both gate edges counted, permod = 1)
C_WIRE_FD = 0.40e-15               # FD wiring estimate: ~3 um of metal1 and poly, F
C_FD_EXTRA = 0.0                   # no added FD capacitor in the first cut
VRST = 0.12                        # FD reset level, V
V_RS = 0.03                        # drop across the row-select pfet, V (pixel_cg prints it)
I_SF = 2.0e-6                      # follower current: two contract units from col_bias, A
V_COLBIAS_MIN = 0.20               # col_bias headroom at ss_cold (R1), V
AVDD_MIN = 1.62                    # V
T_CDS = 3.5e-6                     # CDS interval (architecture, Timing), s
F_CHAIN = 500e3                    # chain noise bandwidth: gain-64 closed loop, Hz
F_LOW = 1.0                        # lowest frequency of the read-noise integral, Hz
CG_MIN, CG_MAX, CG_TARGET = 35e-6, 45e-6, 41e-6   # V/e-
GM_MIN = 10e-6                     # tau_COL = C_COL / gm_SF <= 0.3 us with C_COL = 3 pF
A_MIN = 0.99                       # follower gain: keeps CG's spread from gds small
Q_GOAL = 0.75                      # e- rms: half the follower's 1/f share of 1.5 e-
W_MIN = 0.42                       # kit minimum width of pfet_01v8 (model bins), um
W_GRID = (0.42, 0.84, 1.26, 2.0)
L_GRID = (0.15, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)


class KitError(RuntimeError):
    """A kit file is missing, or a parameter is missing or cannot be parsed."""


# ------------------------------------------------------------------ kit parsing
_NUM = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _spice_number(text: str) -> float:
    t = text.strip()
    if not _NUM.match(t):
        raise KitError(f"not a number: {text!r}")
    return float(t)


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def _read(path: str) -> str:
    if not os.path.isfile(path):
        raise KitError(f"kit file missing: {path}")
    with open(path, encoding="utf-8", errors="strict") as fh:
        return fh.read()


class ParamSet:
    """The .param definitions of one corner of the kit, evaluated on demand."""

    _FUNCS = {"AGAUSS": lambda *a: 0.0, "GAUSS": lambda *a: 0.0,
              "EXP": math.exp, "exp": math.exp, "sqrt": math.sqrt, "log": math.log,
              "abs": abs}

    def __init__(self, defs: dict[str, str]):
        self.defs = dict(defs)
        self.values: dict[str, float] = {}

    @classmethod
    def from_lib(cls, lib_path: str, section: str) -> "ParamSet":
        text = _read(lib_path)
        m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S)
        if not m:
            raise KitError(f"section {section!r} not found in {lib_path}")
        base = os.path.dirname(lib_path)
        defs: dict[str, str] = {}
        body = m.group(1)
        for line in _join_continuations(body):
            if line.lower().startswith(".param"):
                defs.update(_param_defs(line))
        for inc in re.findall(r"^\.include\s+(\S+)", body, re.M):
            name = os.path.basename(inc)
            if name.startswith("parameters_fet") or name == "models_global.spice":
                for line in _join_continuations(_read(os.path.join(base, inc))):
                    if line.lower().startswith(".param"):
                        defs.update(_param_defs(line))
        return cls(defs)

    def eval(self, expr: str, _depth: int = 0) -> float:
        if _depth > 50:
            raise KitError(f"parameter recursion too deep in {expr!r}")
        e = expr.strip()
        if e.startswith("{") and e.endswith("}"):
            e = e[1:-1]
        e = e.replace("{", "(").replace("}", ")")
        names = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", e)) - set(self._FUNCS)
        env: dict[str, object] = dict(self._FUNCS)
        for n in names:
            if n in self.values:
                env[n] = self.values[n]
                continue
            if n not in self.defs:
                raise KitError(f"parameter {n!r} undefined (in {expr!r})")
            env[n] = self.values[n] = self.eval(self.defs[n], _depth + 1)
        try:
            return float(eval(e, {"__builtins__": {}}, env))  # noqa: S307 (kit text only)
        except Exception as exc:  # noqa: BLE001
            raise KitError(f"cannot evaluate {expr!r}: {exc}") from exc


def _param_defs(line: str) -> dict[str, str]:
    body = re.sub(r"^\.param\s*", "", line.strip(), flags=re.I)
    out: dict[str, str] = {}
    # name = value pairs; a value is {..} possibly followed by a "+ mc tail", or a token
    for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}(?:\s*[+*]\s*[^=]*?(?=\s+\w+\s*=|$))?|'[^']*'|\S+)",
                         body):
        out[m.group(1)] = m.group(2).strip().strip("'")
    return out


@dataclass
class Card:
    """One bin of a model card: raw parameter text, evaluated through a ParamSet."""
    name: str
    raw: dict[str, str]
    params: ParamSet

    def get(self, key: str) -> float:
        if key not in self.raw:
            raise KitError(f"{self.name}: parameter {key!r} missing")
        v = self.raw[key]
        if v.startswith("{") or v.startswith("'"):
            return self.params.eval(v)
        return _spice_number(v)

    def opt(self, key: str, default: float = 0.0) -> float:
        return self.get(key) if key in self.raw else default

    def binned(self, key: str, leff: float, weff: float) -> float:
        """BSIM4 binning, binunit = 2: P = P0 + lP/Leff + wP/Weff + pP/(Leff Weff), SI."""
        if self.get("binunit") == 1:
            leff, weff = leff * 1e6, weff * 1e6
        return (self.get(key) + self.opt("l" + key) / leff + self.opt("w" + key) / weff
                + self.opt("p" + key) / (leff * weff))


def read_card(models_file: str, subckt: str, w_um: float, l_um: float,
              params: ParamSet) -> Card:
    """The .model bin of subckt that holds W, L (drawn, um)."""
    text = _read(models_file)
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.M | re.S)
    if not m:
        raise KitError(f"subcircuit {subckt} not found in {models_file}")
    blocks = re.split(r"^\.model\s+", m.group(0), flags=re.M)[1:]
    if not blocks:
        raise KitError(f"{subckt}: no .model cards")
    w, l = w_um * 1e-6, l_um * 1e-6
    for blk in blocks:
        name = blk.split()[0]
        raw: dict[str, str] = {}
        body = " ".join(_join_continuations(blk))
        for mm in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body):
            raw[mm.group(1).lower()] = mm.group(2)
        card = Card(name, raw, params)
        try:
            lmin, lmax = card.get("lmin"), card.get("lmax")
            wmin, wmax = card.get("wmin"), card.get("wmax")
        except KitError as exc:
            raise KitError(f"{name}: bin limits unparsable: {exc}") from exc
        if lmin <= l * (1 + 1e-9) and l < lmax and wmin <= w * (1 + 1e-9) and w < wmax:
            return card
    raise KitError(f"{subckt}: no bin holds W = {w_um} um, L = {l_um} um")


# ------------------------------------------------------------------ kit quantities
@dataclass
class Kit:
    cox: float        # F/m^2, epsrox eps0 / toxe
    ce: float         # F/m, overlap and fringe per width on one side: cgso + cgsl + cf
    noia: float
    noib: float
    noic: float
    ef: float
    em: float
    lintnoi: float    # m; Lnoise = Leff - 2 lintnoi
    xj: float
    toxe: float
    epsrox: float
    ndep: float       # m^-3
    cit: float
    lint: float
    wint: float
    card: Card


def pfet_kit(card: Card) -> Kit:
    toxe, epsrox = card.get("toxe"), card.get("epsrox")
    return Kit(cox=epsrox * EPS0 / toxe,
               ce=card.get("cgso") + card.get("cgsl") + card.get("cf"),
               noia=card.get("noia"), noib=card.get("noib"), noic=card.get("noic"),
               ef=card.get("ef"), em=card.get("em"), lintnoi=card.get("lintnoi"),
               xj=card.get("xj"), toxe=toxe, epsrox=epsrox,
               ndep=card.get("ndep") * 1e6, cit=card.get("cit"),
               lint=card.get("lint"), wint=card.get("wint"), card=card)


def junction_cap(card: Card, w_um: float, ad_um2: float, pd_um: float, v_rev: float) -> float:
    """Drain junction of a BSIM4 nfet (permod = 1: PD includes the gate edge), F."""
    ad, pd, w = ad_um2 * 1e-12, pd_um * 1e-6, w_um * 1e-6

    def f(pb: float, mj: float) -> float:
        return (1.0 + v_rev / pb) ** (-mj)

    c_area = card.get("cjs") * ad * f(card.get("pbs"), card.get("mjs"))
    c_side = card.get("cjsws") * max(pd - w, 0.0) * f(card.get("pbsws"), card.get("mjsws"))
    c_gate = card.get("cjswgs") * w * f(card.get("pbswgs"), card.get("mjswgs"))
    return c_area + c_side + c_gate


def overlap_cap(card: Card, w_um: float) -> float:
    """Gate-drain overlap and fringe of an nfet whose gate is held by its driver, F."""
    return (card.get("cgdo") + card.opt("cgdl") + card.get("cf")) * w_um * 1e-6


def cp_fd(nfet_tx: Card, nfet_rst: Card) -> dict[str, float]:
    """Cp: what loads FD besides the follower: TX and RST drains and the wiring."""
    parts = {}
    for tag, card, w in (("tx", nfet_tx, TX_W), ("rst", nfet_rst, RST_W)):
        parts[f"{tag}_junction"] = junction_cap(card, w, FD_AD, FD_PD, VRST)
        parts[f"{tag}_overlap"] = overlap_cap(card, w)
    parts["wiring"] = C_WIRE_FD
    parts["extra"] = C_FD_EXTRA
    return parts


# ------------------------------------------------------------------ the noise model
def alpha_cds(t_cds: float, ef: float = 1.0, f_chain: float = F_CHAIN,
              f_low: float = F_LOW, f_high: float = 1e9, points_per_decade: int = 400) -> float:
    """alpha_CDS = int 4 sin^2(pi f T_cds) / (1 + (f/f_chain)^2) f^-ef df  (1 Hz units)."""
    if t_cds <= 0 or f_chain <= 0 or f_low <= 0 or f_high <= f_low:
        raise ValueError("alpha_cds: bad interval or band")
    n = int(points_per_decade * math.log10(f_high / f_low)) + 1
    f = np.logspace(math.log10(f_low), math.log10(f_high), n)
    g = 4.0 * np.sin(np.pi * f * t_cds) ** 2 / (1.0 + (f / f_chain) ** 2) * f ** (1.0 - ef)
    lnf = np.log(f)
    return float(np.sum(0.5 * (g[1:] + g[:-1]) * np.diff(lnf)))   # int g d(ln f)


def c_total(cp: float, ce: float, cox: float, w: float, l: float, beta: float = 1.0) -> float:
    """C_T = Cp + Ce W + beta (Ce W + 2/3 Cox W L); beta = 1 is the paper's equation 1."""
    return cp + ce * w + beta * (ce * w + 2.0 / 3.0 * cox * w * l)


def l_opt_closed_form(cp: float, ce: float, cox: float, w: float, beta: float = 1.0) -> float:
    """dQ/dL = 0 at constant K: beta 2/3 Cox W L = Cp + (1 + beta) Ce W."""
    if cox <= 0 or w <= 0 or beta <= 0:
        raise ValueError("l_opt: Cox, W and beta must be positive")
    return (cp + (1.0 + beta) * ce * w) / (beta * 2.0 / 3.0 * cox * w)


def charge_noise_e(alpha: float, k: float, cp: float, ce: float, cox: float,
                   w: float, l: float, beta: float = 1.0) -> float:
    """Q = sqrt(alpha K C_T^2 / (Cox W L)) in electrons rms (SI inputs)."""
    ct = c_total(cp, ce, cox, w, l, beta)
    return math.sqrt(alpha * k * ct * ct / (cox * w * l)) / Q_E


def flicker_k(kit: Kit, w_um: float, l_um: float, op: dict[str, float], temp_k: float,
              vsat: float) -> float:
    """K of S_vg = K / (Cox W L f^ef) from the unified flicker model in saturation.

    Ssi = q^2 kT Ids (mu/Abulk) T3 / (1e10 Cox Lnoi^2)
          + kT Ids^2 dLclm T8 / (1e10 Weff Lnoi^2 (Nl + N*)^2),
    Swi = noia kT Ids^2 / (1e10 Weff Leff N*^2),   S_id = Ssi Swi / (Ssi + Swi),
    T3 = noia ln((N0 + N*)/(Nl + N*)) + noib (N0 - Nl) + noic (N0^2 - Nl^2)/2,
    T8 = noia + noib Nl + noic Nl^2, N0 = Cox Vgsteff / q, Nl = 0 (pinched-off drain end),
    N* = kT (Cox + Cdep + Cit) / q^2, Lnoi = Leff - 2 lintnoi,
    dLclm = litl ln(((Vds - Vdseff)/litl + em) / Esat), Esat = 2 vsat / mu,
    mu/Abulk from the square law in saturation: gm^2 Leff / (2 Ids Cox Weff), Abulk ~ 1.
    S_vg = S_id / gm^2 at 1 Hz; K = S_vg Cox W L (drawn W, L).
    """
    q, kt = Q_E, K_B * temp_k
    leff = l_um * 1e-6 - 2.0 * kit.lint
    weff = w_um * 1e-6 - 2.0 * kit.wint
    lnoi = leff - 2.0 * kit.lintnoi
    ids, gm = op["ids"], op["gm"]
    vgst, vdseff, vds = op["vgsteff"], op["vdseff"], op["vds"]
    if min(ids, gm, vgst, leff, weff, lnoi) <= 0:
        raise ValueError(f"flicker_k: operating point not in saturation or sizes bad: {op}")
    vt = kt / q
    phis = 2.0 * vt * math.log(kit.ndep / NI_300)
    xdep = math.sqrt(2.0 * EPS_SI * phis / (q * kit.ndep))
    nstar = kt / (q * q) * (kit.cox + EPS_SI / xdep + kit.cit)
    n0, nl = kit.cox * vgst / q, 0.0
    t3 = (kit.noia * math.log((n0 + nstar) / (nl + nstar)) + kit.noib * (n0 - nl)
          + kit.noic * 0.5 * (n0 * n0 - nl * nl))
    t8 = kit.noia + kit.noib * nl + kit.noic * nl * nl
    mu_ab = gm * gm * leff / (2.0 * ids * kit.cox * weff)
    litl = math.sqrt(3.0 * 3.9 / kit.epsrox * kit.xj * kit.toxe)
    esat = 2.0 * vsat / mu_ab
    dlclm = max(litl * math.log(max(((vds - vdseff) / litl + kit.em) / esat, 1e-30)), 0.0)
    ssi = (q * q * kt * ids * mu_ab * t3 / (1e10 * kit.cox * lnoi ** 2)
           + kt * ids * ids * dlclm * t8 / (1e10 * weff * lnoi ** 2 * (nl + nstar) ** 2))
    swi = kit.noia * kt * ids * ids / (1e10 * weff * leff * nstar ** 2)
    s_id = ssi * swi / (ssi + swi)
    s_vg = s_id / (gm * gm)
    return s_vg * kit.cox * (w_um * 1e-6) * (l_um * 1e-6)


# ------------------------------------------------------------------ one-device ngspice runs
def run_follower_ops(lib: str, section: str, temp_c: float, sizes: list[tuple[float, float]],
                     v_fd: float = VRST, i_sf: float = I_SF) -> dict[tuple[float, float], dict]:
    """One pfet_01v8 follower (gate at v_fd, drain at 0, body at source) carrying i_sf."""
    if not shutil.which("ngspice"):
        raise KitError("ngspice not on PATH: the follower's operating point cannot be simulated")
    dev = "@m.xm.msky130_fd_pr__pfet_01v8"
    lines = [
        "* follower operating point for sf_sizing",
        f".lib {lib} {section}",
        f".temp {temp_c}",
        ".param ww=0.42 ll=0.5",
        f"iss 0 s {i_sf}",
        "xm 0 g s s sky130_fd_pr__pfet_01v8 w={ww} l={ll} ad={ww*0.29} as={ww*0.29} "
        "pd={2*ww+0.58} ps={2*ww+0.58}",
        f"vg g 0 dc {v_fd} ac 1",
        "* FD capacitor unit: nfet_01v8 in depletion, gate on FD, S/D/B at AGND",
        "xc 0 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ".control",
        "set num_threads=1",
    ]
    for i, (w, l) in enumerate(sizes):
        lines += [
            f"alterparam ww={w}", f"alterparam ll={l}", "reset", "op",
            "let vsg = v(s) - v(g)",
            f"let gm = {dev}[gm]", f"let gds = {dev}[gds]",
            f"let vgst = {dev}[vgsteff]", f"let vdse = {dev}[vdseff]",
            f"let vds = abs({dev}[vds])",
            "let cfd = @m.xc.msky130_fd_pr__nfet_01v8[cgg]",
            f"echo OPROW {i} $&vsg $&gm $&gds $&vgst $&vdse $&vds $&cfd",
            "noise v(s) vg lin 1 1 1",
            "let sv = inoise_spectrum",
            f"echo NOISEROW {i} $&sv",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="sf_sizing_") as tmp:
        deck = os.path.join(tmp, "op.sp")
        with open(deck, "w", encoding="utf-8") as fh:
            fh.write("\n".join(lines))
        res = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                             cwd=tmp, timeout=600, check=False)
    out = res.stdout + res.stderr
    rows: dict[tuple[float, float], dict] = {}
    for m in re.finditer(r"^OPROW (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", out, re.M):
        i = int(m.group(1))
        vals = [float(x) for x in m.groups()[1:]]
        rows[sizes[i]] = dict(vsg=vals[0], gm=vals[1], gds=vals[2], vgsteff=vals[3],
                              vdseff=vals[4], vds=vals[5], c_unit=vals[6], ids=i_sf)
    for m in re.finditer(r"^NOISEROW (\d+) (\S+)", out, re.M):
        rows[sizes[int(m.group(1))]]["s_vg_1hz_sim"] = float(m.group(2)) ** 2
    if res.returncode != 0 or len(rows) != len(sizes) or any(
            "s_vg_1hz_sim" not in r for r in rows.values()):
        raise KitError(f"follower .op run failed ({section}, {temp_c} C):\n{out[-2000:]}")
    return rows


# ------------------------------------------------------------------ sizing
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--plot", help="write the noise curve as a PNG here")
    args = ap.parse_args(argv)

    comb = os.path.join(args.pdk_root, "sky130A", "libs.tech", "combined")
    lib = os.path.join(comb, "sky130.lib.spice")
    models = os.path.join(comb, "continuous", "models_fet.spice")
    params = ParamSet.from_lib(lib, "tt")

    pcard = read_card(models, "sky130_fd_pr__pfet_01v8", W_MIN, 0.5, params)
    kit = pfet_kit(pcard)
    tx_card = read_card(models, "sky130_fd_pr__nfet_01v8", TX_W, TX_L, params)
    rst_card = read_card(models, "sky130_fd_pr__nfet_01v8", RST_W, RST_L, params)
    cp_parts = cp_fd(tx_card, rst_card)
    cp = sum(cp_parts.values())
    alpha = alpha_cds(T_CDS, kit.ef)

    print("sf_sizing: kit values read from", comb)
    print(f"  pfet_01v8: toxe = {kit.toxe*1e9:.3f} nm, Cox = {kit.cox*1e3:.3f} fF/um^2, "
          f"Ce = {kit.ce*1e9:.4f} fF/um (cgso + cgsl + cf)")
    print(f"  flicker: noia = {kit.noia:.3g}, noib = {kit.noib:.3g}, noic = {kit.noic:.3g}, "
          f"ef = {kit.ef:g}, em = {kit.em:.3g} V/m, lintnoi = {kit.lintnoi*1e6:+.3f} um")
    print("  Cp on FD: " + ", ".join(f"{k} {v*1e15:.3f}" for k, v in cp_parts.items())
          + f"  -> Cp = {cp*1e15:.3f} fF")
    print(f"  alpha_CDS = {alpha:.3f} (4 sin^2(pi f {T_CDS*1e6:g} us), {F_LOW:g} Hz to 1 GHz, "
          f"one pole at {F_CHAIN/1e3:g} kHz)")

    sizes = [(w, l) for w in W_GRID for l in L_GRID]
    print(f"  one-device .op: pfet_01v8 follower at {I_SF*1e6:g} uA, gate at {VRST} V "
          "(tt 27 C; ss -20 C) ...", flush=True)
    op_tt = run_follower_ops(lib, "tt", 27.0, sizes)
    op_ss = run_follower_ops(lib, "ss", -20.0, sizes)
    vsg_max = AVDD_MIN - V_COLBIAS_MIN - VRST - V_RS

    print(f"\n  R1 headroom: V_SG(ss, -20 C, {I_SF*1e6:g} uA) <= 1.62 - 0.2 - VRST {VRST} - "
          f"V_RS {V_RS} = {vsg_max:.3f} V")
    print(f"  CG window {CG_MIN*1e6:g} to {CG_MAX*1e6:g} uV/e- (target {CG_TARGET*1e6:g}); "
          f"gm_SF >= {GM_MIN*1e6:g} uS (tau_COL)")

    table = []
    for (w, l) in sizes:
        o, s = op_tt[(w, l)], op_ss[(w, l)]
        card = read_card(models, "sky130_fd_pr__pfet_01v8", w, l, params)
        leff = l * 1e-6 - 2 * kit.lint
        weff = w * 1e-6 - 2 * kit.wint
        vsat = card.binned("vsat", leff, weff)
        k = flicker_k(kit, w, l, o, 300.15, vsat)
        a = o["gm"] / (o["gm"] + o["gds"])          # follower gain, body at source
        beta = 1.0 - a
        wm, lm = w * 1e-6, l * 1e-6
        ct = c_total(cp, kit.ce, kit.cox, wm, lm, beta)
        cg = a * Q_E / ct
        q_e = charge_noise_e(alpha, k, cp, kit.ce, kit.cox, wm, lm, beta)
        q_paper = charge_noise_e(alpha, k, cp, kit.ce, kit.cox, wm, lm, 1.0)
        k_sim = o["s_vg_1hz_sim"] * kit.cox * wm * lm
        table.append(dict(w=w, l=l, k=k, k_sim=k_sim, a=a, beta=beta, ct=ct, cg=cg, q=q_e,
                          q_paper=q_paper, vsg_tt=o["vsg"], vsg_ss=s["vsg"], gm=o["gm"]))

    print("\n  Noise curve, e- rms of 1/f at FD (C_T with the bootstrap; paper's beta = 1 in [ ]):")
    print("    W um  L um   K (V^2 F)  K/K_.noise  A      C_T fF  CG uV/e-  Q e-   [Q paper]"
          "  V_SG tt  V_SG ss-20  gm uS")
    for r in table:
        print(f"    {r['w']:4.2f}  {r['l']:4.2f}  {r['k']:.3e}  {r['k']/r['k_sim']:6.2f}     "
              f"{r['a']:.4f} {r['ct']*1e15:6.2f}  {r['cg']*1e6:7.1f}   {r['q']:5.2f}  "
              f"[{r['q_paper']:5.2f}]   {r['vsg_tt']:.3f}    {r['vsg_ss']:.3f}     "
              f"{r['gm']*1e6:5.1f}")

    print("\n  Closed-form optimum (K constant):")
    for w in W_GRID:
        rows = [r for r in table if r["w"] == w]
        beta = float(np.median([r["beta"] for r in rows]))
        l1 = l_opt_closed_form(cp, kit.ce, kit.cox, w * 1e-6, 1.0) * 1e6
        lb = l_opt_closed_form(cp, kit.ce, kit.cox, w * 1e-6, beta) * 1e6
        best = min(rows, key=lambda r: r["q"])
        print(f"    W = {w:4.2f} um: paper (beta = 1) L_opt = {l1:5.2f} um; bootstrapped "
              f"(beta = {beta:.3f}) L_opt = {lb:6.1f} um; kit K(L): lowest Q at L = "
              f"{best['l']:g} um ({best['q']:.2f} e-)")

    # Join the constraints.  CG is set to its target by an FD capacitor (an nfet_01v8 in
    # depletion at its C-V minimum, flat within a few percent over the corners), so at the
    # target the charge noise is sqrt(alpha S_vg) C_T with C_T = A q / CG fixed: the follower
    # with the lowest S_vg wins, and the smallest gate that meets Q_GOAL keeps the n-well
    # (on COL, 239 times) and FD small.  S_vg uses the larger of the card's K and the
    # one-device .noise K, so a short-channel misfit of the closed form cannot pick the size.
    ok = []
    for r in table:
        r["k_use"] = max(r["k"], r["k_sim"])
        ct_target = r["a"] * Q_E / CG_TARGET
        r["extra"] = ct_target - r["ct"]
        r["q_target"] = math.sqrt(alpha * r["k_use"] / (kit.cox * r["w"] * 1e-6 * r["l"] * 1e-6)) \
            * max(ct_target, r["ct"]) / Q_E
        r["why"] = []
        if r["vsg_ss"] > vsg_max:
            r["why"].append("headroom")
        if r["gm"] < GM_MIN:
            r["why"].append("gm")
        if r["a"] < A_MIN:
            r["why"].append("gain")
        if r["extra"] < 0:
            r["why"].append("CG below target")
        if not r["why"]:
            ok.append(r)
    if not ok:
        print("sf_sizing: no size meets headroom, gm, gain and CG", file=sys.stderr)
        return 1
    meets = [r for r in ok if r["q_target"] <= Q_GOAL]
    pick = min(meets, key=lambda r: (r["w"] * r["l"], r["q_target"])) if meets \
        else min(ok, key=lambda r: r["q_target"])
    print(f"\n  At CG = {CG_TARGET*1e6:g} uV/e- (C_T = A q / CG), 1/f noise in e- rms "
          f"(goal {Q_GOAL:g}; fails: h headroom, m gm_SF, a gain A < {A_MIN}):")
    print("    L um   " + "  ".join(f"W {w:4.2f}" for w in W_GRID))
    for l in L_GRID:
        cells = []
        for w in W_GRID:
            r = next(x for x in table if x["w"] == w and x["l"] == l)
            flag = "".join({"headroom": "h", "gm": "m", "gain": "a"}[t]
                           for t in r["why"] if t != "CG below target")
            cells.append(f"{r['q_target']:5.2f}{flag:<2s}")
        print(f"    {l:4.2f}   " + "  ".join(cells))

    c_unit = op_tt[(pick["w"], pick["l"])]["c_unit"]          # F for a 1 x 1 um unit
    l_cap = max(0.15, round(pick["extra"] / c_unit * 20) / 20)  # W = 1 um, L to 0.05 um
    print("\n  Chosen follower: W = {w:g} um, L = {l:g} um".format(**pick))
    print(f"    V_SG at ss, -20 C: {pick['vsg_ss']:.3f} V <= {vsg_max:.3f} V (R1); "
          f"gm_SF = {pick['gm']*1e6:.1f} uS at tt; A = {pick['a']:.4f}")
    print(f"    K (card) = {pick['k']:.3e} V^2 F, K (.noise) = {pick['k_sim']:.3e} V^2 F")
    print(f"    Follower and Cp alone: C_T = {pick['ct']*1e15:.2f} fF, CG {pick['cg']*1e6:.1f} uV/e-")
    print(f"    FD capacitor: {pick['extra']*1e15:.2f} fF for CG = {CG_TARGET*1e6:g} uV/e-: "
          f"nfet_01v8 W = 1 um, L = {l_cap:.2f} um in depletion "
          f"({c_unit*1e15:.2f} fF per 1 x 1 um unit at {VRST} V)")
    print(f"    1/f noise at FD there: {pick['q_target']:.2f} e- rms (share 1.5, goal {Q_GOAL:g})")
    print("    The FD capacitor's length is a first cut from this model of C_T; benches/pixel_cg sets"
          "\n    it on transistors (the row select's drop lowers A, and with it the bootstrap), and"
          "\n    spice/pixel_pair.sp records the value it carries.")
    print("    Reason: the kit's lintnoi makes K grow with L, so S_vg is nearly flat in L and"
          "\n    falls with W; in the n-well on COL the gate is bootstrapped and costs FD only"
          "\n    (1 - A) of its capacitance, so the paper's optimum (gate = rest of FD) does not"
          "\n    bind.  CG is set by the FD capacitor; the smallest gate meeting the noise goal"
          "\n    with the R1 headroom, gm_SF >= 10 uS and A >= 0.99 is the follower.")

    if args.plot:
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        except ImportError:
            print("  (matplotlib not installed: no plot written; the numbers above stand)")
        else:
            fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=110)
            for w in W_GRID:
                rows = [r for r in table if r["w"] == w]
                line, = ax.plot([r["l"] for r in rows], [r["q_target"] for r in rows], "s-",
                                label=f"W {w:g} um, at CG {CG_TARGET*1e6:g} uV/e-")
                ax.plot([r["l"] for r in rows], [r["q_paper"] for r in rows], "o--",
                        color=line.get_color(), alpha=0.6, label=f"W {w:g} um, paper's C_T")
            ax.plot([pick["l"]], [pick["q_target"]], "k*", markersize=12, label="chosen")
            ax.set_xscale("log")
            ticks = [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]
            ax.set_xticks(ticks)
            ax.set_xticklabels([f"{t:g}" for t in ticks])
            ax.minorticks_off()
            ax.set_xlabel("follower L (um)")
            ax.set_ylabel("1/f charge noise at FD (e- rms)")
            ax.set_title("pfet_01v8 follower, 2 uA, tt 27 C, CDS 3.5 us "
                         "(model/sf_sizing.py, schematic kit values)", fontsize=7)
            ax.grid(True, alpha=0.3)
            ax.legend(fontsize=6, ncol=2)
            fig.tight_layout()
            fig.savefig(args.plot)
            print(f"  plot written: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
