"""Tests of the sensitivity trim procedure and its model bench."""
import glob
import math
import os
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

sys.path.insert(0, ROOT)
from meas import sinc3  # noqa: E402
from model import loop  # noqa: E402
from trim import TrimError, sensitivity  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import sens_trim  # noqa: E402

WORDS = 10
NOMINAL = 3_906_250  # LSB a pF, 125^3 over 0.5 pF
TARGET = 4_000_000


def stand_in(word, code):
    """The gain stage as agreed: word x (1 + code/1024), nearest with ties away from zero, 22 bits."""
    product = word * (1024 + code)
    value = (abs(product) + 512) // 1024
    value = value if product >= 0 else -value
    return min(max(value, -2 ** 21), 2 ** 21 - 1)


@pytest.fixture(autouse=True)
def gain_stand_in(monkeypatch):
    monkeypatch.setattr(sensitivity, "gain", types.SimpleNamespace(apply=stand_in))


def words_of(level, count=WORDS, code=0, wobble=0):
    """DATA words of a constant level in LSB from reset: two partial fill words, then the level,
    alternately +-wobble LSB, all through the gain stage at code."""
    fill = np.cumsum(sinc3.weights())[[sinc3.RATIO - 1, 2 * sinc3.RATIO - 1]] / sinc3.GAIN
    raw = [round(level * f) for f in fill]
    raw += [round(level + (wobble if k % 2 else -wobble)) for k in range(count - sinc3.FILL)]
    return [stand_in(w, code) for w in raw]


def ideal_reader(factor, full_scale_pf=0.5, offset_pf=0.002, gain_error=None):
    """read(side, code) of a part whose stimulus is +-0.25 pF x factor on a feedback pair of
    full_scale_pf; gain_error(code) gives the code the gain stage really applies."""
    def read(side, code):
        level = (side * 0.25 * factor + offset_pf) / full_scale_pf * sinc3.GAIN
        applied = code if gain_error is None else gain_error(code)
        return words_of(level, code=applied)
    return read


# the gain reference

def test_gain_reference_agrees_with_the_stand_in():
    from meas import gain
    assert callable(getattr(gain, "apply", None)), "meas.gain has no apply(word, code)"
    for word, code in [(1000, 100), (-1000, 100), (1000, -100), (2, 256), (-2, 256), (3, -512),
                       (976_563, 25), (-976_563, 25), (1_953_125, 511), (-1_953_125, 511), (0, 7)]:
        assert gain.apply(word, code) == stand_in(word, code)


def test_stand_in_known_answers():
    assert stand_in(100_000, 256) == 125_000
    assert stand_in(-100_000, -256) == -75_000
    assert stand_in(1000, 100) == 1098
    assert stand_in(2, 256) == 3 and stand_in(-2, 256) == -3
    assert stand_in(1_953_125, 511) == 2 ** 21 - 1
    assert stand_in(-1_953_125, 511) == -2 ** 21


# known answers

@pytest.mark.parametrize("factor, code", [(0.85, 210), (1.0, 25), (1.15, -112)])
def test_known_codes_on_an_ideal_reader(factor, code):
    result = sensitivity.run(ideal_reader(factor), WORDS)
    assert result.code == code
    assert result.sensitivity == pytest.approx(factor * NOMINAL, abs=4.0)
    assert result.plus > 0 > result.minus
    assert abs(result.confirmed - TARGET) <= result.sensitivity / 2048 + 2


def test_wider_feedback_pair_reads_lower():
    # the extracted core's 0.526 pF pair: 3,713,165 LSB a pF, so G = round(79.17)
    result = sensitivity.run(ideal_reader(1.0, full_scale_pf=0.526), WORDS)
    assert result.sensitivity == pytest.approx(NOMINAL * 0.5 / 0.526, abs=4.0)
    assert result.code == 79


def test_offset_left_by_the_trim_cancels():
    for offset_pf in (-0.006, 0.0, 0.006):
        assert sensitivity.run(ideal_reader(1.0, offset_pf=offset_pf), WORDS).code == 25


def test_code_rounds_to_nearest_and_keeps_its_range():
    assert sensitivity.code_for(NOMINAL) == 25
    assert sensitivity.code_for(TARGET) == 0
    assert sensitivity.code_for(TARGET / (1 + 24.5 / 1024)) == 25
    assert sensitivity.code_for(TARGET / (1 - 24.5 / 1024)) == -25
    assert sensitivity.code_for(TARGET / (1 + 511.4 / 1024)) == 511
    assert sensitivity.code_for(2 * TARGET) == -512
    with pytest.raises(TrimError, match="outside -512..511"):
        sensitivity.code_for(TARGET / (1 + 511.6 / 1024))
    with pytest.raises(TrimError, match="outside -512..511"):
        sensitivity.code_for(TARGET / (1 - 512.6 / 1024))
    for bad in (0.0, -NOMINAL, float("nan"), float("inf")):
        with pytest.raises(TrimError):
            sensitivity.code_for(bad)


def test_tolerance_known_answer():
    # half a code 1907.3, the gain's word rounding 2, the noise 4 x sqrt(2) x 195.3 x 1049/1024 / 0.5
    assert sensitivity.noise_lsb(WORDS) == pytest.approx(195.3125)
    assert sensitivity.tolerance(NOMINAL, 25, WORDS) == pytest.approx(4173.0, abs=0.5)
    assert sensitivity.tolerance(NOMINAL, 25, 34) < sensitivity.tolerance(NOMINAL, 25, WORDS)


# refusals

@pytest.mark.parametrize("which", ["plus", "minus", "confirm"])
@pytest.mark.parametrize("kind", ["nan", "count", "none", "text", "fraction", "wide", "rail"])
def test_garbled_reading_raises(which, kind):
    read = ideal_reader(1.0)
    side_of = {"plus": (1, False), "minus": (-1, False), "confirm": (1, True)}

    def broken(side, code):
        w = read(side, code)
        if (side, code != 0) != side_of[which]:
            return w
        rail = sinc3.GAIN if side > 0 else -sinc3.GAIN
        return {"nan": w[:9] + [float("nan")], "count": w[:9], "none": None, "text": "0123456789",
                "fraction": w[:9] + [w[9] + 0.5], "wide": w[:9] + [2 ** 22], "rail": w[:2] + [rail] * 8}[kind]

    with pytest.raises(TrimError):
        sensitivity.run(broken, WORDS)


def test_swapped_stimuli_raise():
    read = ideal_reader(1.0)
    with pytest.raises(TrimError, match="wrong order"):
        sensitivity.run(lambda side, code: read(-side, code), WORDS)


@pytest.mark.parametrize("offset_pf", [0.15, -0.15])
def test_readings_on_one_side_of_zero_raise(offset_pf):
    # +-0.125 pF cannot straddle 0.15 pF; with the full stimuli such an offset reads beyond the
    # stable input first
    with pytest.raises(TrimError, match="either side of zero"):
        sensitivity.run(ideal_reader(0.5, offset_pf=offset_pf), WORDS)
    with pytest.raises(TrimError, match="stable input"):
        sensitivity.run(ideal_reader(1.0, offset_pf=offset_pf + math.copysign(0.01, offset_pf)), WORDS)


@pytest.mark.parametrize("factor", [0.05, 0.24])
def test_stuck_or_open_raises(factor):
    with pytest.raises(TrimError, match="quarter"):
        sensitivity.run(ideal_reader(factor, offset_pf=0.0), WORDS)
    with pytest.raises(TrimError, match="quarter"):
        sensitivity.run(lambda side, code: words_of(side * 40.0), WORDS)


# a reading within the stable input gives at most 6.25e6 LSB a pF (code -369), so the negative end
# is tested on code_for alone
@pytest.mark.parametrize("factor", [0.26, 0.6])
def test_code_out_of_range_raises(factor):
    # 0.6 needs +723; 0.26 passes the quarter and needs +2809
    with pytest.raises(TrimError, match="outside -512..511"):
        sensitivity.run(ideal_reader(factor, offset_pf=0.0), WORDS)


# the code written is lost, inverted, or lands four codes off. the tolerance at s = 1 is 2.2 codes
# (a constant error at every code, 0 included, is trimmed out with the rest and passes)
@pytest.mark.parametrize("gain_error", [lambda c: 0, lambda c: -c, lambda c: c + 4 if c else 0,
                                        lambda c: c - 4 if c else 0])
def test_confirming_reading_off_its_code_raises(gain_error):
    with pytest.raises(TrimError, match="more than"):
        sensitivity.run(ideal_reader(1.0, gain_error=gain_error), WORDS)


def test_confirming_reading_keeps_room_for_noise():
    read = ideal_reader(1.0)

    # the confirming + reading 300 LSB high: 1.1 sigma of the two readings' difference
    def noisy(side, code):
        if code == 0:
            return read(side, code)
        return [w + 300 for w in read(side, code)]

    result = sensitivity.run(noisy, WORDS)
    assert result.code == 25
    assert abs(result.confirmed - TARGET) > result.sensitivity / 2048


# the tester's command

def test_command(tmp_path, capsys):
    for name, side, code in (("plus", 1, 0), ("minus", -1, 0), ("confirm", 1, 25)):
        (tmp_path / name).write_text("\n".join(str(w) for w in ideal_reader(1.0)(side, code)) + "\n")
    assert sensitivity.main([str(tmp_path / "plus"), str(tmp_path / "minus")]) == 0
    assert "code = 25" in capsys.readouterr().out
    assert sensitivity.main([str(tmp_path / n) for n in ("plus", "minus", "confirm")]) == 0
    (tmp_path / "confirm").write_text("1 2 3 x\n")
    assert sensitivity.main([str(tmp_path / n) for n in ("plus", "minus", "confirm")]) == 1
    assert sensitivity.main([str(tmp_path / "plus"), str(tmp_path / "missing")]) == 1


# the bench

def test_worst_is_the_largest_magnitude_in_either_order():
    assert sens_trim.worst([0.1, -0.15, 0.05]) == pytest.approx(0.15)
    assert sens_trim.worst([0.05, -0.15, 0.1]) == pytest.approx(0.15)
    assert sens_trim.worst([-0.1, 0.15, -0.05]) == pytest.approx(0.15)
    assert sens_trim.worst([0.15, -0.1]) == pytest.approx(0.15)
    for bad in ([], [0.1, float("nan")]):
        with pytest.raises(ValueError):
            sens_trim.worst(bad)


def test_run_rule_of_the_decimator():
    assert sens_trim.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert not sens_trim.overloaded([1] * 64 + [0] * 64 + [1])
    assert sens_trim.overloaded([0, 1] + [1] * 64)
    assert sens_trim.overloaded([0] * 65)


OVL_BENCH = """`timescale 1ns / 1ps
module ovl_tb;
    logic CLK = 1'b0, RSTN, BS;
    logic [9:0] GAIN = '0;
    logic [21:0] DATA;
    logic VALID, OVL;
    logic bits [0:%(n)d];
    int high = 0;
    sinc3 dut (.*);
    always #500 CLK = ~CLK;
    initial begin
        $readmemb("bits.mem", bits);
        RSTN = 1'b0;
        BS = 1'b0;
        repeat (3) @(negedge CLK);
        RSTN = 1'b1;
        for (int e = 0; e <= %(n)d; e++) begin
            BS = bits[e];
            @(negedge CLK);
            high += OVL;
        end
        $display("ovl %%0d", high);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("run, expected", [(64, False), (65, True), (66, True)])
def test_run_rule_matches_the_rtl(tmp_path, run, expected):
    bits = [1, 0] * 20 + [1] * run + [0, 1] * 20
    assert sens_trim.overloaded(bits) == expected
    (tmp_path / "bits.mem").write_text("\n".join(str(b) for b in bits) + "\n")
    (tmp_path / "ovl_tb.sv").write_text(OVL_BENCH % {"n": len(bits) - 1})
    image = str(tmp_path / "ovl.vvp")
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    subprocess.run(["iverilog", "-g2012", "-o", image, *sources, str(tmp_path / "ovl_tb.sv")],
                   check=True, capture_output=True, timeout=300)
    done = subprocess.run(["vvp", "-n", image], cwd=tmp_path, check=True, capture_output=True, text=True,
                          timeout=300)
    high = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("ovl ")]
    assert len(high) == 1
    assert (high[0] > 0) == expected


def test_bench_known_codes_on_the_ideal_loop():
    out = sens_trim.figures(loop.simulate, loop.Params(), loop.Params())
    assert out["offset_code"] == 21
    assert [out[f"code_s{k}"] for k in ("085", "100", "115")] == [210, 25, -112]
    # held at the same conditions, only the rounding of the code is left: 1024 (T/S - 1) = 24.576
    assert out["err_s100_pct"] == pytest.approx(100 * (NOMINAL * 1049 / 1024 / TARGET - 1), abs=0.002)
    assert out["err_pct"] <= 100 / 2048 * 1.15 / 0.85 + 0.002
    assert out["range_pf"] == pytest.approx(0.4 / 1.15)


def test_bench_reads_drift_at_the_corner():
    # a corner whose feedback pair is 0.3 % larger reads 0.3 % fewer LSB a pF at every factor
    corner = loop.Params(cfb1_pf=0.5 * 1.003)
    out = sens_trim.figures(loop.simulate, loop.Params(), corner)
    for k in ("085", "100", "115"):
        assert out[f"err_s{k}_pct"] == pytest.approx(-0.3, abs=0.05)
    assert out["err_pct"] == pytest.approx(0.3, abs=0.05)


# a cap-low die: feedback pair, step and offset as the ff_cold block runs read them
CAP_LOW = loop.Params(cint1_pf=9.348, cfb1_pf=0.4616, trim_step_pf=0.00819, cs2_pf=3.538, cint2_pf=3.538,
                      cfb2_pf=0.1732, offset_pf=0.0035)


def test_beyond_the_range_reads_flagged_or_right_on_a_cap_low_die():
    out = sens_trim.figures(loop.simulate, CAP_LOW, CAP_LOW)
    assert out["stable_pf"] == pytest.approx(0.8 * 0.4616)
    assert out["range_pf"] == pytest.approx(0.8 * 0.4616 / 1.15)
    assert out["beyond_wrong"] == 0
    # flagged past the range, and no later than the die's full scale
    assert out["range_pf"] < out["overload_from_pf"] <= 0.4616 / 1.15 + sens_trim.SWEEP_STEP_PF


def test_beyond_the_range_counts_a_wrong_word():
    # a loop that, past full scale, settles into a pattern that reads half scale and never runs long
    def folding(p, dc_pf, code=0, nbits=None, seed=1, noise=True):
        x = dc_pf - code * p.trim_step_pf + p.offset_pf
        if abs(x) > p.cfb1_pf:
            return np.tile([1, 1, 1, 0], nbits // 4 + 1)[:nbits]
        return loop.simulate(p, dc_pf, code, nbits, seed, noise)

    stable, limit, flagged, wrong = sens_trim.beyond_range(folding, CAP_LOW, 26, -182)
    assert wrong > 0
    assert flagged < 0.4616 / 1.15 + sens_trim.SWEEP_STEP_PF
