"""Tests of model/sf_sizing.py: the closed-form optimum, the noise curve around it, the CDS
weighting, and the kit parsing on a small typed-in kit under tests/cases/sf_sizing/."""

import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import sf_sizing as sf  # noqa: E402

CASE = os.path.join(HERE, "cases", "sf_sizing")
LIB = os.path.join(CASE, "sky130.lib.spice")
MODELS = os.path.join(CASE, "continuous", "models_fet.spice")
PFET = "sky130_fd_pr__pfet_01v8"

# Typed-in numbers: Cox 8 fF/um^2, Ce 0.1 fF/um, W 1 um, Cp 2 fF.
COX, CE, W, CP = 8e-3, 0.1e-9, 1e-6, 2e-15


def test_l_opt_paper_known_answer():
    # 2/3 Cox W L = Cp + 2 Ce W  ->  L = 2.2 fF / 5.333 nF/m = 0.4125 um
    assert sf.l_opt_closed_form(CP, CE, COX, W) == pytest.approx(0.4125e-6, rel=1e-9)


def test_l_opt_moves_with_cp_by_the_known_amount():
    # Cp doubled: L = 4.2 fF / 5.333 nF/m = 0.7875 um, 1.909 times the first
    l1 = sf.l_opt_closed_form(CP, CE, COX, W)
    l2 = sf.l_opt_closed_form(2 * CP, CE, COX, W)
    assert l2 == pytest.approx(0.7875e-6, rel=1e-9)
    assert l2 / l1 == pytest.approx(4.2 / 2.2, rel=1e-9)


def test_noise_known_answer_at_l_opt():
    # At L_opt: C_T = 2 (Cp + 2 Ce W) = 4.4 fF, Cox W L = 3.3 fF; alpha 1, K 1e-24 V^2 F:
    # Q^2 = 1e-24 x 4.4e-15^2 / 3.3e-15 = 5.8667e-39 C^2 -> 0.4781 e-
    l_opt = sf.l_opt_closed_form(CP, CE, COX, W)
    q = sf.charge_noise_e(1.0, 1e-24, CP, CE, COX, W, l_opt)
    assert q == pytest.approx(math.sqrt(5.8666667e-39) / sf.Q_E, rel=1e-6)


def test_noise_is_lowest_at_l_opt():
    l_opt = sf.l_opt_closed_form(CP, CE, COX, W)
    q = lambda l: sf.charge_noise_e(6.0, 1e-24, CP, CE, COX, W, l)  # noqa: E731
    assert q(l_opt) < q(l_opt / 2)
    assert q(l_opt) < q(2 * l_opt)
    # and a small step either way does not go lower (it is the minimum, not just below both)
    assert q(l_opt) <= q(l_opt * 1.01) and q(l_opt) <= q(l_opt * 0.99)


def test_l_opt_rejects_bad_inputs():
    with pytest.raises(ValueError):
        sf.l_opt_closed_form(CP, CE, 0.0, W)
    with pytest.raises(ValueError):
        sf.l_opt_closed_form(CP, CE, COX, 0.0)


def test_alpha_cds_known_answer_short_interval():
    # f T << 1 over the band: 4 sin^2(pi f T) ~ 4 pi^2 f^2 T^2, so
    # alpha = 4 pi^2 T^2 (fc^2 / 2) ln((1 + (fh/fc)^2) / (1 + (fl/fc)^2))
    t, fc, fl, fh = 1e-9, 1e3, 1.0, 1e6
    expect = 4 * math.pi ** 2 * t ** 2 * fc ** 2 / 2 * math.log((1 + (fh / fc) ** 2) / (1 + (fl / fc) ** 2))
    got = sf.alpha_cds(t, 1.0, f_chain=fc, f_low=fl, f_high=fh, points_per_decade=2000)
    assert got == pytest.approx(expect, rel=2e-3)


def test_alpha_cds_grows_with_the_interval_and_rejects_nonsense():
    assert sf.alpha_cds(7e-6) > sf.alpha_cds(3.5e-6) > sf.alpha_cds(1e-6)
    with pytest.raises(ValueError):
        sf.alpha_cds(0.0)
    with pytest.raises(ValueError):
        sf.alpha_cds(3.5e-6, f_low=10.0, f_high=1.0)


def test_kit_parse_typed_in_case():
    params = sf.ParamSet.from_lib(LIB, "tt")
    card = sf.read_card(MODELS, PFET, 0.42, 0.5, params)
    kit = sf.pfet_kit(card)
    assert kit.cox == pytest.approx(3.9 * sf.EPS0 / 3.9e-9, rel=1e-12)
    assert kit.ce == pytest.approx(5e-11 + 1e-11 + 1e-11, rel=1e-12)
    assert kit.noia == 2.0e42 and kit.lintnoi == -1e-7 and kit.em == 4.0e7
    # binned vsat at Leff = 1 um: 1e5 + 0.01 / 1e-6
    assert card.binned("vsat", 1e-6, 1e-6) == pytest.approx(1.1e5, rel=1e-12)


def test_total_capacitance_is_the_whole_sense_node():
    # C_T = Cp + 2 Ce W + 2/3 Cox W L: 2 + 0.2 + 2/3 x 8 x 0.5 = 4.8667 fF at L = 0.5 um
    assert sf.c_total(CP, CE, COX, W, 0.5e-6) == pytest.approx(4.866667e-15, rel=1e-6)


def test_cp_at_cg_known_answer_and_round_trip():
    # A 0.9, CG 40 uV/e-: C_eff = 0.9 q / 40 uV = 3.6049 fF; Cp = C_eff - Ce W - 0.1 (Ce W + 2/3 Cox W L)
    a, cg, l = 0.9, 40e-6, 0.5e-6
    cp = sf.cp_at_cg(cg, a, CE, COX, W, l)
    c_eff = a * sf.Q_E / cg
    assert cp == pytest.approx(c_eff - 0.1e-15 - 0.1 * (0.1e-15 + 2 / 3 * 8e-3 * 1e-6 * 0.5e-6), rel=1e-9)
    # the bootstrapped capacitance that it gives puts CG back at 40 uV/e-
    back = cp + CE * W + (1 - a) * (CE * W + 2 / 3 * COX * W * l)
    assert a * sf.Q_E / back == pytest.approx(cg, rel=1e-12)
    # a higher CG leaves less room for the FD capacitor
    assert sf.cp_at_cg(45e-6, a, CE, COX, W, l) < cp


def test_k_from_noise_and_slope():
    # S_vg(1 Hz) = 1e-10 V^2/Hz on Cox W L = 8 fF: K = 8e-25 V^2 F; half the area, twice the density
    assert sf.k_from_noise(1e-10, COX, W, 1e-6) == pytest.approx(8e-25, rel=1e-12)
    assert sf.k_from_noise(2e-10, COX, W, 0.5e-6) == pytest.approx(8e-25, rel=1e-12)
    # S ~ 1/f^1.2: the density at 100 Hz is 100^-1.2 of that at 1 Hz
    assert sf.slope_ef(1.0, 100.0 ** -1.2) == pytest.approx(1.2, rel=1e-12)
    # swapped order reads a rising spectrum, ef < 0
    assert sf.slope_ef(100.0 ** -1.2, 1.0) == pytest.approx(-1.2, rel=1e-12)
    with pytest.raises(ValueError):
        sf.k_from_noise(float("nan"), COX, W, 1e-6)
    with pytest.raises(ValueError):
        sf.slope_ef(0.0, 1.0)


PIXEL = os.path.join(CASE, "pixel_pair.sp")


def test_pixel_sizes_from_a_typed_in_pixel():
    sizes = sf.pixel_sizes(PIXEL)
    assert sizes == {"XSFA": (1.5, 0.18), "XCFA": (1.0, 0.85)}


def test_pixel_without_follower_fails(tmp_path):
    text = open(PIXEL, encoding="utf-8").read().replace("XSFA", "XSFQ")
    bad = tmp_path / "pixel_pair.sp"
    bad.write_text(text, encoding="utf-8")
    with pytest.raises(sf.KitError, match="XSFA"):
        sf.pixel_sizes(str(bad))
    with pytest.raises(sf.KitError, match="missing"):
        sf.pixel_sizes(str(tmp_path / "none.sp"))


def test_size_outside_every_bin_raises():
    params = sf.ParamSet.from_lib(LIB, "tt")
    with pytest.raises(sf.KitError):
        sf.read_card(MODELS, PFET, 2.0, 0.5, params)


def _kit_with(tmp_path, models_name):
    root = tmp_path / "combined"
    shutil.copytree(CASE, root)
    src = root / "continuous" / models_name
    return str(root / "sky130.lib.spice"), str(src)


@pytest.mark.parametrize("models_name, what", [
    ("models_fet_no_noia.spice", "noia"),          # a flicker parameter missing
    ("models_fet_garbled.spice", "number"),        # toxe = 3.9E-9x
    ("models_fet_bad_expr.spice", "undefined"),    # an expression naming no parameter
])
def test_missing_or_garbled_parameter_raises(tmp_path, models_name, what):
    lib, models = _kit_with(tmp_path, models_name)
    params = sf.ParamSet.from_lib(lib, "tt")
    with pytest.raises(sf.KitError, match=what):
        sf.pfet_kit(sf.read_card(models, PFET, 0.42, 0.5, params))


def test_missing_model_file_raises(tmp_path):
    params = sf.ParamSet.from_lib(LIB, "tt")
    with pytest.raises(sf.KitError, match="missing"):
        sf.read_card(str(tmp_path / "no_such_models.spice"), PFET, 0.42, 0.5, params)


def test_missing_lib_or_section_raises(tmp_path):
    with pytest.raises(sf.KitError):
        sf.ParamSet.from_lib(str(tmp_path / "sky130.lib.spice"), "tt")
    with pytest.raises(sf.KitError, match="section"):
        sf.ParamSet.from_lib(LIB, "ss")


def test_truncated_model_file_raises(tmp_path):
    text = open(MODELS, encoding="utf-8").read()
    cut = tmp_path / "models_fet.spice"
    cut.write_text(text[: text.index("+ noia")], encoding="utf-8")   # no .ends, no noise card
    params = sf.ParamSet.from_lib(LIB, "tt")
    with pytest.raises(sf.KitError):
        sf.pfet_kit(sf.read_card(str(cut), PFET, 0.42, 0.5, params))
