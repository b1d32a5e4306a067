import dataclasses
import os

import numpy as np
import pytest

from meas import MeasError, spectrum, trimstep
from model import blocks, loop

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FS, BW, N = 1e6, 2e3, 65536
F_SIG = spectrum.coherent_frequency(500, FS, N)
IDEAL = loop.Params.ideal()


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def simulate_dsm():
    # pydsm builds against cblas: apt-get install libopenblas-dev, then pip install pydsm
    try:
        from pydsm.delsig import simulateDSM
    except ImportError as e:
        pytest.fail(f"pydsm is needed for the independent simulation: {e}")
    return simulateDSM


def sine(amp_dbfs, phase=0.0):
    return 10 ** (amp_dbfs / 20) * np.sin(2 * np.pi * F_SIG / FS * np.arange(N) + phase)


# the ideal loop against pydsm

@pytest.mark.parametrize("amp", [-20, -10, -6, -2])
def test_ideal_loop_matches_the_ntf_alone(amp):
    # pydsm realises NTF = (1 - z^-1)^2 its own way with STF = 1; four start phases, powers averaged
    simulate = simulate_dsm()
    ntf = (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1.0)
    theirs, ours = [], []
    for phase in (0, 1, 2, 3):
        u = sine(amp, phase)
        theirs.append(10 ** (spectrum.sndr_db(simulate(u, ntf)[0], FS, F_SIG, BW) / 10))
        ours.append(10 ** (spectrum.bitstream_sndr_db(loop.simulate(IDEAL, 0.5 * u), FS, F_SIG, BW) / 10))
    assert 10 * np.log10(np.mean(ours)) == pytest.approx(10 * np.log10(np.mean(theirs)), abs=1.0)


@pytest.mark.parametrize("amp", [-40, -3])
def test_ideal_loop_matches_the_architecture_equations_in_pydsm(amp):
    # states v1, v2 in units of 0.03 V: v1 += u - y; v2 += v1 + u - y - y; the quantiser reads v2
    simulate = simulate_dsm()
    abcd = np.array([[1.0, 0, 1, -1], [1, 1, 1, -2], [0, 1, 0, 0]])
    u = sine(amp)
    theirs = simulate(u, abcd)[0]
    ours = 2 * loop.simulate(IDEAL, 0.5 * u) - 1
    assert np.mean(theirs[1:] == ours[1:]) > 0.999
    assert spectrum.bitstream_sndr_db((ours + 1) // 2, FS, F_SIG, BW) == pytest.approx(
        spectrum.sndr_db(theirs, FS, F_SIG, BW), abs=0.05)


# static readings of the ideal loop

@pytest.mark.parametrize("window_n,rms_ff,worst_ff", [(128, 0.05, 0.3), (64, 0.2, 1.2), (32, 0.8, 4.0)])
def test_ideal_static_error(window_n, rms_ff, worst_ff):
    # rms over 400 random inputs within 0.8 FS as the simulation budget gives it; the worst case on a
    # 1 fF grid reads 0.25, 1.18 and 3.90 fF, above the budget's 0.2, 0.9 and 3.3 fF
    spread = np.random.default_rng(7).uniform(-0.4, 0.4, 400)
    errors = np.array([loop.static_mean_pf(IDEAL, x, window_n=window_n) - x for x in spread]) * 1e3
    assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(rms_ff, rel=0.25)
    grid = np.linspace(-0.4, 0.4, 801)
    worst = max(abs(loop.static_mean_pf(IDEAL, x, window_n=window_n) - x) for x in grid) * 1e3
    assert worst_ff / 2 < worst <= worst_ff


def test_bit_density_rises_with_dc():
    assert loop.simulate(IDEAL, 0.2, nbits=2000).mean() == pytest.approx(0.7, abs=0.002)
    assert loop.simulate(IDEAL, -0.2, nbits=2000).mean() == pytest.approx(0.3, abs=0.002)


# each non-ideality against its own known answer

def shift_ff(p, x, code=0, window_n=128):
    return (loop.static_mean_pf(p, x, code, window_n=window_n) - loop.static_mean_pf(IDEAL, x, window_n=window_n)) * 1e3


@pytest.mark.parametrize("x", [0.25, -0.25])
def test_finite_first_gain_shrinks_the_reading(x):
    # mean v1 = 0.03 V x dC / FS holds integ2 balanced; SA loses csum1 v1 / (A + 1) a cycle, so
    # the reading is dC / (1 + Cfb2 Csum1 / (Cs2 (A + 1) FS)): 0.772 % at A = 100
    p = dataclasses.replace(IDEAL, gain1=100.0)
    expect = x * (1 / (1 + 0.2 * 7.8 / (4 * 101 * 0.5)) - 1) * 1e3
    assert shift_ff(p, x) == pytest.approx(expect, abs=0.35)


def test_finite_second_gain_barely_moves_the_reading():
    p = dataclasses.replace(IDEAL, gain2=1000.0)
    for x in (0.25, -0.25):
        assert abs(shift_ff(p, x)) < 0.5


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_offset_adds_to_the_reading(offset):
    p = dataclasses.replace(IDEAL, offset_pf=offset)
    for x in (0.2, -0.1):
        assert (loop.static_mean_pf(p, x, window_n=128) - x) * 1e3 == pytest.approx(offset * 1e3, abs=0.25)


@pytest.mark.parametrize("code", [10, -10])
def test_trim_code_subtracts_its_steps(code):
    p = dataclasses.replace(IDEAL, trim_step_pf=0.0082)
    assert loop.static_mean_pf(p, 0.1, code, window_n=128) * 1e3 == pytest.approx(100 - code * 8.2, abs=0.3)


@pytest.mark.parametrize("vcmp", [0.05, -0.05])
def test_comparator_offset_is_shaped_away(vcmp):
    # referred to the input through both integrators it vanishes at DC, unlike an input offset
    p = dataclasses.replace(IDEAL, cmp_offset_v=vcmp)
    for x in (0.2, -0.2):
        assert abs(shift_ff(p, x)) < 0.35
    assert not np.array_equal(loop.simulate(p, 0.2, nbits=300), loop.simulate(IDEAL, 0.2, nbits=300))


@pytest.mark.parametrize("x", [0.4, -0.4])
def test_ideal_orbit_and_the_clipping_of_v2(x):
    # at 0.8 FS the ideal loop peaks at 1.8 units of v1 and 3 of v2 (0.015 V a side a unit)
    _, v1, v2 = loop.trace(IDEAL, x, nbits=2000)
    assert np.max(np.abs(v1[100:])) == pytest.approx(1.8 * 0.015, rel=0.02)
    assert np.max(np.abs(v2[100:])) == pytest.approx(3.0 * 0.015, rel=0.02)
    p = dataclasses.replace(IDEAL, v2_limit_v=0.03)
    _, _, v2c = loop.trace(p, x, nbits=2000)
    assert np.max(np.abs(v2c)) == pytest.approx(0.03)
    _, v1c, _ = loop.trace(dataclasses.replace(IDEAL, v1_limit_v=0.02), x, nbits=2000)
    assert np.max(np.abs(v1c)) == pytest.approx(0.02)


def test_clipped_first_integrator_loses_the_input_beyond_its_limit():
    # v1 peaks near 1 + dC / FS units, so 1.33 units a side hold inputs up to about 0.17 pF
    p = dataclasses.replace(IDEAL, v1_limit_v=0.02)
    assert shift_ff(p, 0.4) < -5
    assert shift_ff(p, 0.4) == pytest.approx(-shift_ff(p, -0.4), abs=0.5)
    assert abs(shift_ff(p, 0.1)) < 0.35


def test_input_noise_sets_the_in_band_floor():
    # sigma a cycle over sqrt(OSR) in band: signal 0.1768 pF rms against 0.1768 fF gives 60 dB,
    # plus 0.27 dB for the bins left out of the band; the ideal loop alone reads ~99 dB here
    sigma = 0.25 / np.sqrt(2) * 1e-3 * np.sqrt(250)
    p = dataclasses.replace(IDEAL, noise_pf=sigma)
    u = 0.25 * sine(0)
    assert spectrum.bitstream_sndr_db(loop.simulate(p, u), FS, F_SIG, BW) == pytest.approx(60.27, abs=1.0)
    assert spectrum.bitstream_sndr_db(loop.simulate(p, u, noise=False), FS, F_SIG, BW) > 90
    assert np.array_equal(loop.simulate(p, u[:500], seed=3), loop.simulate(p, u[:500], seed=3))
    assert not np.array_equal(loop.simulate(p, u[:500], seed=3), loop.simulate(p, u[:500], seed=4))


def test_settling_of_the_first_integrator_acts_as_gain_on_both_paths():
    # the same share of input and feedback charge is lost, so the reading holds
    p = dataclasses.replace(IDEAL, settle1=0.9, settle2=0.9)
    for x in (0.25, -0.25):
        assert abs(shift_ff(p, x)) < 0.35


# garbled inputs

@pytest.mark.parametrize("code", [32, -32, 1.5, True, "3"])
def test_bad_code_raises(code):
    with pytest.raises(MeasError):
        loop.simulate(IDEAL, 0.0, code=code, nbits=10)


@pytest.mark.parametrize("dc,nbits", [(np.nan, 10), (np.inf, 10), ([], None), (np.zeros(5), 6), (0.1, None),
                                      (np.zeros((2, 3)), None)])
def test_bad_input_raises(dc, nbits):
    with pytest.raises(MeasError):
        loop.simulate(IDEAL, dc, nbits=nbits)


@pytest.mark.parametrize("field,value", [("cint1_pf", np.nan), ("cfb1_pf", -0.5), ("gain1", 0.0),
                                         ("settle1", 1.2), ("noise_pf", -1e-3), ("offset_pf", np.inf),
                                         ("v2_limit_v", 0.0)])
def test_bad_params_raise(field, value):
    with pytest.raises(MeasError):
        dataclasses.replace(IDEAL, **{field: value})


def test_static_mean_takes_one_input():
    with pytest.raises(MeasError):
        loop.static_mean_pf(IDEAL, [0.1, 0.2])
    with pytest.raises(MeasError):
        loop.static_mean_pf(IDEAL, 0.1, window_n=0)


# readers of the block simulations

def test_figures_read_each_name_once():
    f = blocks.figures(case("integ1_block.log"), ["integ1_ratio_a", "integ1_mean_b_mv"])
    assert f == {"integ1_ratio_a": 0.0249667, "integ1_mean_b_mv": -0.839113}


@pytest.mark.parametrize("text", ["", "integ1_ratio_a = nan\n", "integ1_ratio_a = 0.02x\n",
                                  "integ1_ratio_a = 0.02\ninteg1_ratio_a = 0.03\n"])
def test_figures_missing_or_garbled_raise(text):
    with pytest.raises(MeasError):
        blocks.figures(text, ["integ1_ratio_a"])


def test_core_seconds():
    assert blocks.core_seconds(case("integ1_block.log")) == pytest.approx(32.8701)
    with pytest.raises(MeasError):
        blocks.core_seconds("integ1_ratio_a = 0.02\n")


def test_integ1_full_scale_and_offset():
    names = ["integ1_ratio_a", "integ1_ratio_b", "integ1_mean_a_mv", "integ1_mean_b_mv", "integ1_swing_v"]
    f = blocks.figures(case("integ1_block.log"), names)
    fd = blocks.figures(case("integ1_block_dc.log"), names)
    cint1, cfb1, offset = blocks.integ1_figures(f, fd, 0.2)
    # 0.6 V x 0.2 pF over (4.8554 + 6.56464) - (-0.839113 + 0.861675) mV a cycle
    assert cint1 == pytest.approx(0.6 * 0.2 / ((4.8554 + 6.56464 - 0.022562) * 1e-3), rel=1e-6)
    assert cint1 == pytest.approx(10.53, abs=0.01)
    assert cfb1 == pytest.approx((0.0249667 + 0.0249558) * cint1)
    # (-0.839113 + 0.861675) mV x Cint1 / 0.6 V
    assert offset * 1e3 == pytest.approx(0.022562 * cint1 / 0.6, rel=1e-4)
    swapped = dict(f, integ1_mean_a_mv=f["integ1_mean_b_mv"], integ1_mean_b_mv=f["integ1_mean_a_mv"])
    swapped_d = dict(fd, integ1_mean_a_mv=fd["integ1_mean_a_mv"] + 0.045124)
    assert blocks.integ1_figures(swapped, swapped_d, 0.2)[2] == pytest.approx(-offset, rel=1e-3)
    with pytest.raises(MeasError):
        blocks.integ1_figures(dict(f, integ1_ratio_b=-0.025), fd, 0.2)
    with pytest.raises(MeasError):
        blocks.integ1_figures(f, f, 0.2)          # no response to the input
    with pytest.raises(MeasError):
        blocks.integ1_figures(fd, f, 0.2)         # the input integrates the wrong way


def test_ota_figures_take_the_worse_of_each():
    f = blocks.figures(case("ota_block.log"), [f"ota{k}_{n}" for k in (1, 2) for n in (
        "gain_p1", "gain_p2", "swing_pos_v", "swing_neg_v", "tau_ns")])
    gain, swing, tau = blocks.ota_figures(f, 1)
    assert gain == min(f["ota1_gain_p1"], f["ota1_gain_p2"])
    assert swing == min(f["ota1_swing_pos_v"], f["ota1_swing_neg_v"]) / 2
    assert tau == pytest.approx(f["ota1_tau_ns"] * 1e-9)
    turned = dict(f, ota1_gain_p1=f["ota1_gain_p2"], ota1_gain_p2=f["ota1_gain_p1"],
                  ota1_swing_pos_v=f["ota1_swing_neg_v"], ota1_swing_neg_v=f["ota1_swing_pos_v"])
    assert blocks.ota_figures(turned, 1)[:2] == (gain, swing)
    with pytest.raises(MeasError):
        blocks.ota_figures(dict(f, ota1_gain_p1=2.0), 1)
    with pytest.raises(MeasError):
        blocks.ota_figures(dict(f, ota1_tau_ns=-3.0), 1)


def test_settled_share():
    # the unity-feedback time constant at 4 pF, scaled to 8 pF at beta 0.5: 4x, so exp(-470 / 40)
    assert blocks.settled(10e-9, 8.0, 0.5) == pytest.approx(1 - np.exp(-470 / 40))


def test_mim_and_comparator_logs():
    mim = blocks.figures(case("mim_block.log"), ["mim0_ff", "mim1_ff", "mim2_ff"])
    assert mim["mim1_ff"] == pytest.approx(999.045)
    assert blocks.figures(case("cmp_block.log"), ["offset_mv"])["offset_mv"] == pytest.approx(0.015625)
    with pytest.raises(MeasError):
        blocks.figures(case("mim_block.log"), ["mim3_ff"])


def test_trim_bit_record():
    caps, zero = trimstep.code_caps(*trimstep.read_run(os.path.join(CASES, "trim_bit.dat")), blocks.TRIM_CODES)
    assert caps[1] / 16 == pytest.approx(10.035, abs=0.01)
    assert caps[2] / -16 == pytest.approx(10.035, abs=0.01)
    assert abs(zero) < 0.01


NETLIST = """.subckt integ2 VDD VSS XA XB OUTP OUTN
XCSA0 RA LA sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
XCSA1 RA LA sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
XCIA0 OUTP XA sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
XCFA TA FA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XM1 TA P2E VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends
"""


def test_subckt_caps_group_by_nets():
    groups = blocks.subckt_caps(NETLIST, "integ2")
    assert groups[("la", "ra")] == [(31.47, 31.47)] * 2
    assert groups[("fa", "ta")] == [(6.92, 6.92)]
    assert len(groups) == 3
    with pytest.raises(MeasError):
        blocks.subckt_caps(NETLIST, "integ1")
    with pytest.raises(MeasError):
        blocks.cap_units(NETLIST)


# the model's integ1 runs play back the phase generator's recorded clocks

def test_pwl_points_keep_corners_and_drop_what_the_tolerance_allows():
    t = np.arange(11) * 1e-9
    v = np.where(t <= 5e-9, t / 5e-9, 1.0 - (t - 5e-9) / 5e-9) * 1.8   # a triangle with its corner at 5 ns
    assert blocks.pwl_points(t, v) == [0, 5, 10]
    bumped = v.copy()
    bumped[2] += 2e-3                                                     # over 1 mV: kept
    assert blocks.pwl_points(t, bumped) == [0, 1, 2, 3, 5, 10]   # the bump and the ramp on either side
    small = v.copy()
    small[7] -= 0.5e-3                                                    # under 1 mV: dropped
    assert blocks.pwl_points(t, small) == [0, 5, 10]


def _clock_file(path, rows=200, columns=2 * len(blocks.CLOCK_NODES)):
    t = np.linspace(0, 11e-6, rows)
    data = np.column_stack([t if k % 2 == 0 else (t > 5e-6) * 1.8 for k in range(columns)])
    np.savetxt(path, data)
    return path


def test_clock_sources_play_every_node_with_rising_times(tmp_path):
    lines = blocks.clock_sources(str(_clock_file(tmp_path / "c.dat")))
    sources = [x for x in lines if x.startswith("vk")]
    assert [s.split()[1] for s in sources] == list(blocks.CLOCK_NODES)
    text = "\n".join(lines)
    for body in text.split("pwl(")[1:]:
        words = body.split(")")[0].replace("+", " ").split()
        times = [float(w) for w in words[0::2]]
        assert all(b - a >= blocks.PWL_MIN_S for a, b in zip(times, times[1:]))
        assert float(words[-1]) == pytest.approx(1.8) and float(words[1]) == 0.0


def test_clock_sources_refuse_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.clock_sources(str(tmp_path / "none.dat"))
    with pytest.raises(blocks.BlockError):
        blocks.clock_sources(str(_clock_file(tmp_path / "few.dat", columns=4)))
    (tmp_path / "bad.dat").write_text("0 0.5 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.clock_sources(str(tmp_path / "bad.dat"))
