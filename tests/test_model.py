"""Model of errors and noise: its CDS integral, composition, conversion, linearity and inputs."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import convert  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

F = np.logspace(0, 9, 181)


# ---- CDS integral
def test_white_noise_after_cds_is_twice_its_power():
    # white S over 1 Hz .. 1 GHz: integral of 4 sin^2 = 2 (f2 - f1) less a ripple of 1/(pi T)
    s = 1e-12
    p = noise.cds_power(F, np.full_like(F, s))
    assert p == pytest.approx(2 * s * (F[-1] - F[0]), rel=1e-3)


def test_cds_weight_is_exact_on_a_coarse_grid():
    f = np.array([1e3, 1e6])
    t = noise.T_CDS
    exact = 2 * (f[1] - f[0]) - (math.sin(2 * math.pi * f[1] * t) - math.sin(2 * math.pi * f[0] * t)) / (math.pi * t)
    assert noise.cds_weight(f)[0] == pytest.approx(exact, rel=1e-12)


def test_cds_cancels_low_frequencies():
    # 1 V^2/Hz below 10 Hz only: CDS leaves about (2 pi f T)^2 of it
    psd = np.where(F < 10, 1.0, 0.0)
    assert noise.cds_power(F, psd) < 1e-6


def test_cds_power_fails_on_nan_and_bad_grid():
    with pytest.raises(ValueError):
        noise.cds_power(F, np.full_like(F, np.nan))
    with pytest.raises(ValueError):
        noise.cds_power(F[::-1], np.ones_like(F))


# ---- composition along the chain
def _flat(v):
    return np.full_like(F, v)


def test_chain_noise_refers_each_stage_by_its_gain():
    # amplifier x 10, comparator x 2, 1 uV per electron at COL: a density at COL counts x 20,
    # at VAMP x 2, at the output x 1, each divided by G_e = 20 uV/e-
    h_amp, h_cmp, g_fe = _flat(10.0), _flat(2.0), _flat(1e-6)
    col = {"pixel": _flat(1e-16)}
    total, g_e, share = noise.chain_noise(F, col, {}, {}, h_amp, h_cmp, g_fe)
    assert g_e == pytest.approx(2e-5)
    expect = math.sqrt(noise.cds_power(F, _flat(1e-16))) / 1e-6
    assert total == pytest.approx(expect, rel=1e-9)
    _, _, share2 = noise.chain_noise(F, {}, {"ota": _flat(4e-16)}, {}, h_amp, h_cmp, g_fe)
    assert share2["ota"] == pytest.approx(math.sqrt(noise.cds_power(F, _flat(4e-16 * 4))) / 2e-5, rel=1e-9)


def test_chain_noise_shares_add_in_power_in_either_order():
    h, g = _flat(1.0), _flat(1e-6)
    a = noise.chain_noise(F, {"a": _flat(1e-16)}, {"b": _flat(3e-16)}, {}, h, h, g)
    b = noise.chain_noise(F, {"b": _flat(3e-16)}, {"a": _flat(1e-16)}, {}, h, h, g)
    assert a[0] == pytest.approx(b[0])
    assert a[0] ** 2 == pytest.approx(sum(v ** 2 for v in a[2].values()))
    assert a[2]["b"] > a[2]["a"]


def test_by_block_sums_devices_and_leaves_out_parts_and_others():
    vec = {
        "onoise.m.xpix.xsfa.msky130_fd_pr__pfet_01v8": _flat(3.0),
        "onoise.m.xpix.xsfa.msky130_fd_pr__pfet_01v8.1overf": _flat(100.0),
        "onoise.m.xpix.xsfb.msky130_fd_pr__pfet_01v8": _flat(4.0),
        "onoise.m.xamp.xota.x1.msky130_fd_pr__nfet_01v8": _flat(7.0),
        "onoise_spectrum": _flat(math.sqrt(9.0 + 16.0 + 49.0)),
    }
    p = noise.by_block(vec, [("xpix.", "pixel")])
    assert list(p) == ["pixel"]
    assert p["pixel"][0] == pytest.approx(25.0)
    assert noise.by_block(vec, [("xpix.", "pixel")], rest="bench")["bench"][0] == pytest.approx(49.0)
    # a total that the devices do not add up to is a misread plot
    vec["onoise_spectrum"] = _flat(9.0)
    with pytest.raises(ValueError):
        noise.by_block(vec, [("xpix.", "pixel")])


def test_same_grid_refuses_different_grids():
    with pytest.raises(ValueError):
        noise.same_grid(F, F * 1.01)


# ---- conversion
def _column(k=1.0, delays=(20e-9, 20e-9), gain=64.0):
    fd = np.array([0.12, 0.07, 0.02])
    dcol = np.linspace(0.002, -0.016, 19)
    return convert.Column(
        fd_v=fd, col_v=0.9 * fd + 0.8, fd_c=np.full(3, 3.2e-15),
        amp_dcol={64: dcol, 1: dcol * 50}, amp_dvamp={64: -gain * dcol, 1: -dcol * 50},
        k_ramp=k, delay_v=np.array([0.0, 0.6]), delay_s=np.array(delays),
        cg_v=0.9 * convert.ELECTRON / 3.2e-15, gain={64: gain, 1: 1.0}, sigma_e=0.0, dark_e=0.0)


def test_code_of_a_packet_matches_its_prediction():
    col = _column()
    assert col.code_continuous(200) == pytest.approx(col.predicted(200), rel=1e-3)
    assert col.predicted(200) == pytest.approx(200 * 0.9 * convert.ELECTRON / 3.2e-15 * 64 / 3e-3)


def test_ramp_weight_scales_the_code():
    assert _column(k=1.2).code_continuous(200) == pytest.approx(1.2 * _column().code_continuous(200), rel=1e-3)


def test_delay_difference_moves_the_code_by_its_counts():
    # 10 ns longer at the signal's level: one count more
    d = _column(delays=(20e-9, 30e-9)).code_continuous(0.6 / 64 / (0.9 * convert.ELECTRON / 3.2e-15))
    base = _column().code_continuous(0.6 / 64 / (0.9 * convert.ELECTRON / 3.2e-15))
    assert d - base == pytest.approx(1.0, abs=1e-3)


def test_counter_counts_edges_after_the_fall_and_clamps():
    col = _column()
    # edges at 0.5, 1.5, ...: a fall at 2.4 is seen by the edge at 2.5, the third
    assert col.counts(2.4, 64) == 3
    assert col.counts(2.6, 64) == 4
    assert col.counts(500.0, 64) == 64
    assert col.code(10.0, 0.0) == col.counts(col.position(10.0), 256) - col.counts(col.position(0.0), 64)


def test_linearity_of_an_ideal_and_a_bent_transfer():
    x = np.linspace(0, 300, 30001)
    levels, edges = convert.transitions(x, x, 1, 250)
    dnl, inl, lsb = convert.linearity(levels, edges)
    assert lsb == pytest.approx(1.0)
    assert np.max(np.abs(dnl)) < 1e-6 and np.max(np.abs(inl)) < 1e-6
    # a code that rises half as fast takes steps twice as wide
    levels2, edges2 = convert.transitions(x, x / 2, 1, 100)
    assert convert.linearity(levels2, edges2)[2] == pytest.approx(2.0)
    # a bend: INL grows to the middle and is zero at the ends
    bent = x + 0.002 * x * (300 - x) / 3
    _, inl3, _ = convert.linearity(*convert.transitions(x, bent, 1, 250))
    assert inl3[0] == pytest.approx(0) and inl3[-1] == pytest.approx(0, abs=1e-9) and np.max(np.abs(inl3)) > 1


def test_transitions_refuse_a_falling_code():
    x = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        convert.transitions(x, -x, 1, 5)


def test_frames_read_the_noise_they_were_given():
    col = _column()
    col.sigma_e = 2.0
    rng = np.random.default_rng(1)
    dark = convert.frames(col, 0.0, 20000, 1, rng).ravel()
    # 2 e- of noise and two quantisations of 1/12 count^2 each
    expect = math.sqrt(2.0 ** 2 + (1 / 6) * col.e_per_count() ** 2)
    assert np.std(dark) * col.e_per_count() == pytest.approx(expect, rel=0.03)


# ---- inputs
def test_read_raw_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "none.raw")
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n\t1\tv\tv\nValues:\n0 1 2\n1 2\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(bad)


def test_read_raw_reads_complex_values(tmp_path):
    good = tmp_path / "ac.raw"
    good.write_text("Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(a)\tvoltage\nValues:\n"
                    "0\t1.0,0.0\n\t2.0,-1.0\n1\t10.0,0.0\n\t0.5,0.25\n")
    v, _ = spice.read_raw(good)
    assert v["v(a)"][0] == complex(2, -1) and v["v(a)"][1] == complex(0.5, 0.25)


def test_echoed_values_must_be_single_finite_numbers():
    found = spice.echoed("fe.col_op_v = 0.93\namp.gain = nan\nfe.curve 1 2 3\nfe.curve 4 5 6\n")
    assert spice.scalar(found, "fe.col_op_v") == pytest.approx(0.93)
    with pytest.raises(spice.SpiceError):
        spice.scalar(found, "amp.gain")
    with pytest.raises(spice.SpiceError):
        spice.scalar(found, "cmp.k")
    assert spice.rows(found, "fe.curve", 3).shape == (2, 3)
    with pytest.raises(spice.SpiceError):
        spice.rows(found, "fe.curve", 4)


def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr


def test_a_packet_shared_with_the_photodiode_node_reads_lower_and_noisier():
    # 0.8 fF more capacitance behind a packet: the code falls by 3.2 / 4.0, the noise in packet
    # electrons rises by the same ratio
    col = _column()
    base = col.code_continuous(200)
    col.c_pd = 0.8e-15
    col.cg_packet_v = col.cg_v * 3.2 / 4.0
    col.sigma_e = 2.0
    assert col.code_continuous(200) == pytest.approx(base * 3.2 / 4.0, rel=2e-3)
    assert col.predicted(200) == pytest.approx(col.code_continuous(200), rel=2e-3)
    assert col.sigma_packet_e() == pytest.approx(2.0 * 4.0 / 3.2)
    assert col.e_per_count() == pytest.approx(3e-3 / (col.cg_v * 0.8 * 64))
