"""Tests of benches/cds_noise.py: the CDS-weighted read-noise integral and its raw-file reader."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cds_noise  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cds_noise" / "noise_small.raw"
E = cds_noise.ELECTRON
T = cds_noise.T_CDS


def test_weight_integral_known_answer():
    # integral of 4 sin^2(pi f T) from 0 to F is 2F - sin(2 pi F T) / (pi T)
    f = np.array([1e-9, 0.25 / T, 1.0 / T, 10.3 / T])
    w = cds_noise.interval_weights(f, T)
    exact = [2 * b - math.sin(2 * math.pi * b * T) / (math.pi * T) - (2 * a - math.sin(2 * math.pi * a * T) / (math.pi * T))
             for a, b in zip(f[:-1], f[1:])]
    assert np.allclose(w, exact, rtol=1e-9)
    # the first quarter period: 2 F - 1/(pi T) at F = 1/(4T), i.e. (1/2 - 1/pi)/T
    assert w[0] == pytest.approx((0.5 - 1 / math.pi) / T, rel=1e-6)


def test_white_noise_known_answer():
    f = np.logspace(0, 9, 9 * 20 + 1)
    got = cds_noise.cds_volts(f, np.full(len(f), 1e-8), T)
    fa, fb = f[0], f[-1]
    exact = 1e-8 * math.sqrt(2 * (fb - fa) - (math.sin(2 * math.pi * fb * T) - math.sin(2 * math.pi * fa * T)) / (math.pi * T))
    assert got == pytest.approx(exact, rel=1e-6)
    # twice the density is twice the noise
    assert cds_noise.cds_volts(f, np.full(len(f), 2e-8), T) == pytest.approx(2 * got, rel=1e-9)


def test_flicker_against_dense_integral():
    # 1/f noise, S = K / f, from 10 Hz to 10 MHz: compare with a dense linear trapezoid
    K = 4e-12
    f = np.logspace(1, 7, 6 * 20 + 1)
    got = cds_noise.cds_volts(f, np.sqrt(K / f), T)
    dense = np.linspace(10, 1e7, 4_000_001)
    ref = math.sqrt(np.trapezoid(K / dense * 4 * np.sin(np.pi * dense * T) ** 2, dense))
    assert got == pytest.approx(ref, rel=0.02)


def test_point_density_does_not_matter():
    coarse = np.logspace(0, 9, 9 * 20 + 1)
    fine = np.logspace(0, 9, 9 * 57 + 1)
    a = cds_noise.cds_volts(coarse, 1e-8 * np.ones(len(coarse)), T)
    b = cds_noise.cds_volts(fine, 1e-8 * np.ones(len(fine)), T)
    assert a == pytest.approx(b, rel=1e-3)


def test_cds_interval_matters():
    # low-frequency noise: a longer CDS interval passes more of it
    f = np.logspace(0, 6, 121)
    d = np.sqrt(1e-12 / f)
    assert cds_noise.cds_volts(f, d, 2 * T) > cds_noise.cds_volts(f, d, T) * 1.05


def test_gain_known_answer():
    # |V/I| = 1e12 V/A at 10 kHz: a charge of one electron gives 1e12 * 2 pi 1e4 * e volts
    f = np.array([1e3, 1e4, 1e5])
    gain = cds_noise.gain_per_electron(f, np.array([1.0, 1.0, 1.0]), np.array([1e-12, 1e-12, 1e-12]), f_ref=1e4)
    assert gain == pytest.approx(1e12 * 2 * math.pi * 1e4 * E, rel=1e-9)
    # read by default at 30 kHz
    gain = cds_noise.gain_per_electron(f, np.array([1.0, 1.0, 1.0]), np.array([1e-12, 1e-12, 1e-12]))
    assert gain == pytest.approx(1e12 * 2 * math.pi * 3e4 * E, rel=1e-9)
    # a transfer that falls as 1/f (a capacitor's) is read at 10 kHz, between the points
    g2 = cds_noise.gain_per_electron(np.array([1e3, 1e5]), np.array([10.0, 0.1]), np.array([1e-12, 1e-12]))
    assert g2 == pytest.approx(1e12 * 2 * math.pi * 1e4 * E, rel=1e-9)


def test_gain_out_of_range_fails():
    with pytest.raises(ValueError):
        cds_noise.gain_per_electron(np.array([1e5, 1e6]), np.ones(2), np.ones(2))


def test_bad_frequencies_fail():
    with pytest.raises(ValueError):
        cds_noise.interval_weights([1e3, 1e2])
    with pytest.raises(ValueError):
        cds_noise.cds_volts(np.array([1.0, 2.0]), np.array([np.nan, 1.0]))


def test_small_raw_case():
    vectors = cds_noise.read_raw(str(CASE))
    assert len(vectors["frequency"]) == 4
    total, gain, shares = cds_noise.analyse(vectors, T)
    f = vectors["frequency"]
    # onoise 5e-6 V/rtHz everywhere, |V/I| = 1e12 V/A, read at 30 kHz
    assert gain == pytest.approx(1e12 * 2 * math.pi * 3e4 * E, rel=1e-9)
    assert total == pytest.approx(cds_noise.cds_volts(f, np.full(4, 5e-6), T) / gain, rel=1e-9)
    # the two devices carry 3/5 and 4/5 of the density: shares 0.6 and 0.8 of the total
    assert shares["pixel_pair"] == pytest.approx(0.6 * total, rel=1e-9)
    assert shares["cap_array"] == pytest.approx(0.8 * total, rel=1e-9)
    assert set(shares) == {"pixel_pair", "cap_array"}


def test_block_names():
    assert cds_noise.block_of("onoise.m.xpix.xsfa.msky130_fd_pr__pfet_01v8") == "pixel_pair"
    assert cds_noise.block_of("onoise.m.xamp.xota.xm1.msky130_fd_pr__pfet_01v8_lvt") == "ota"
    assert cds_noise.block_of("onoise.m.xamp.xcap.xs1.msky130_fd_pr__nfet_01v8") == "cap_array"
    assert cds_noise.block_of("onoise_r.xcb.xrf.rbody") == "col_bias"
    assert cds_noise.block_of("onoise_rvrst") == "bench"


def test_missing_file_fails(tmp_path):
    with pytest.raises(cds_noise.RawError):
        cds_noise.read_raw(str(tmp_path / "absent.raw"))
    assert cds_noise.main([str(tmp_path / "absent.raw")]) == 1


def test_truncated_file_fails(tmp_path):
    text = CASE.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) * 3 // 4])
    with pytest.raises(cds_noise.RawError):
        cds_noise.read_raw(str(cut))


def test_garbled_number_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text(CASE.read_text().replace("4.000000000000000e-06", "4.0O0e-06", 1))
    with pytest.raises(cds_noise.RawError):
        cds_noise.read_raw(str(bad))


def test_wrong_plot_fails(tmp_path):
    other = tmp_path / "ac.raw"
    other.write_text(CASE.read_text().replace("Noise Spectral Density Curves", "AC Analysis"))
    with pytest.raises(cds_noise.RawError):
        cds_noise.read_raw(str(other))


def test_devices_must_add_up(tmp_path):
    vectors = cds_noise.read_raw(str(CASE))
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(cds_noise.RawError):
        cds_noise.analyse(vectors, T)


def _one_pole(fc, f):
    return 1 / np.sqrt(1 + (f / fc) ** 2)


def test_transfer_and_bandwidth_known_answer():
    # a charge into FD through a chain with one pole at 700 kHz: |V/I| = G / (2 pi f) / sqrt(1 + (f/fc)^2)
    f = np.logspace(0, 9, 9 * 20 + 1)
    onoise = 1e-6 / f * _one_pole(7e5, f)
    inoise = np.full(len(f), 1e-15)
    h = cds_noise.transfer(f, onoise, inoise)
    assert np.allclose(h, _one_pole(7e5, f) / _one_pole(7e5, 3e4), rtol=2e-3)
    assert cds_noise.bandwidth(f, h) == pytest.approx(7e5, rel=0.01)
    # a pole at twice the frequency reads twice the bandwidth
    h2 = cds_noise.transfer(f, 1e-6 / f * _one_pole(1.4e6, f), inoise)
    assert cds_noise.bandwidth(f, h2) == pytest.approx(1.4e6, rel=0.01)


def test_bandwidth_never_reached_fails():
    f = np.logspace(0, 6, 121)
    with pytest.raises(ValueError):
        cds_noise.bandwidth(f, np.ones(len(f)))


def test_alpha_of_chain_known_answer():
    # f T << 1: alpha = 4 pi^2 T^2 (fc^2 / 2) ln((1 + (fh/fc)^2) / (1 + (fl/fc)^2)) for ef = 1
    t, fc = 1e-9, 1e3
    f = np.logspace(0, 6, 6 * 400 + 1)
    got = cds_noise.alpha_of_chain(f, _one_pole(fc, f), 1.0, t)
    expect = 4 * math.pi ** 2 * t ** 2 * fc ** 2 / 2 * math.log((1 + 1e12 / fc ** 2) / (1 + 1 / fc ** 2))
    assert got == pytest.approx(expect, rel=2e-3)
    # twice the transfer is four times alpha
    assert cds_noise.alpha_of_chain(f, 2 * _one_pole(fc, f), 1.0, t) == pytest.approx(4 * got, rel=1e-9)


SCHEMATIC = """* pixel
.subckt pixel_pair COL PDA PDB TXA TXB RSTA RSTB RSA_N RSB_N VRST AGND
XRSA COL RSA_N SA COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XSFA AGND FDA SA COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XSFB AGND FDB SB COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
.ends pixel_pair
"""


def test_follower_found_in_schematic_and_extracted_netlists():
    assert cds_noise.follower_in(SCHEMATIC) == "xsfa"
    extracted = SCHEMATIC.replace("XSFA AGND FDA SA COL", "X7 AGND FDA a_1_2# COL").replace("XSFB", "X3")
    assert cds_noise.follower_in(extracted) == "x7"
    swapped = SCHEMATIC.replace("XSFA AGND FDA SA COL", "X4 sa fda AGND COL").replace("XSFB", "X9")
    assert cds_noise.follower_in(swapped) == "x4"


def test_follower_missing_or_doubled_fails():
    with pytest.raises(cds_noise.RawError):
        cds_noise.follower_in(SCHEMATIC.replace("XSFA AGND FDA", "XSFA AGND FDX"))
    with pytest.raises(cds_noise.RawError):
        cds_noise.follower_in(SCHEMATIC.replace("XSFB AGND FDB", "XSFB AGND FDA"))
    with pytest.raises(cds_noise.RawError):
        cds_noise.follower_in("* no pixel here\n")


def test_follower_flicker_picks_its_own_vector():
    v = {"onoise.m.xpix.xsfa.msky130_fd_pr__pfet_01v8.1overf": np.ones(3),
         "onoise.m.xpix.xsfa.msky130_fd_pr__pfet_01v8.id": 2 * np.ones(3),
         "onoise.m.xpix.xsfb.msky130_fd_pr__pfet_01v8.1overf": 3 * np.ones(3)}
    assert cds_noise.follower_flicker(v, "xsfa")[0] == 1.0
    assert cds_noise.follower_flicker(v, "xsfb")[0] == 3.0
    with pytest.raises(cds_noise.RawError):
        cds_noise.follower_flicker(v, "x7")
