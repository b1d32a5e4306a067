"""Tests of the trim procedure, the decimator's reference words and the trim_search bench."""
import math
import os
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

sys.path.insert(0, ROOT)
from meas import MeasError, core, sinc3  # noqa: E402
from trim import TrimError, procedure, reading_pf, search  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim_search  # noqa: E402

WORDS = 10
LSB_PER_FF = 125 ** 3 / 500.0  # full scale 0.5 pF


def words_of(level_ff, rng=None, noise_ff=0.0, count=WORDS):
    """Words of a constant level as DATA gives them from reset: two partial fill words, then the level."""
    full = level_ff * LSB_PER_FF
    fill = np.cumsum(sinc3.weights())[[sinc3.RATIO - 1, 2 * sinc3.RATIO - 1]] / sinc3.GAIN
    out = [round(full * f) for f in fill]
    for _ in range(count - sinc3.FILL):
        out.append(round(full + (rng.normal(0.0, noise_ff) * LSB_PER_FF if noise_ff else 0.0)))
    return out


def linear_part(imbalance_ff, step_ff, offset_ff=3.0, noise_ff=0.2, seed=7):
    """Fake part: reading = imbalance - code x step + offset, with a little noise on every word."""
    rng = np.random.default_rng(seed)

    def read(code):
        return words_of(imbalance_ff + offset_ff - code * step_ff, rng, noise_ff)

    def best():
        return min(range(-31, 32), key=lambda c: abs(imbalance_ff + offset_ff - c * step_ff))

    return read, best()


# decimator reference

def test_constant_streams_give_full_scale_after_the_fill():
    ones = sinc3.words(np.ones(1000, int))
    assert ones[:2].tolist() == [125 * 126 * 127 // 6, 125 ** 3 - 123 * 124 * 125 // 6]
    assert ones[2:].tolist() == [125 ** 3] * 6
    zeros = sinc3.words(np.zeros(1000, int))
    assert zeros[2:].tolist() == [-125 ** 3] * 6
    assert zeros[0] == -333375


def test_alternating_stream_reads_one_lsb_about_zero():
    # three odd boxcars pass one unit of an alternating stream: words of +-1, mean 0
    bits = np.arange(1, 1001) % 2
    w = sinc3.words(bits)
    assert np.all(np.abs(w[2:]) == 1)
    assert w[2:].sum() == 0


def test_words_match_the_float_decimator():
    rng = np.random.default_rng(3)
    bits = (rng.random(2000) < 0.3).astype(int)
    w = sinc3.words(bits)
    assert w.dtype.kind == "i" and w.size == 16
    assert np.allclose(w[2:], core.sinc3_decimate(bits, 125) * sinc3.GAIN, rtol=0, atol=1e-6)


def test_words_refuse_garbled_bits():
    with pytest.raises(MeasError):
        sinc3.words(np.r_[np.ones(300, int), [2]])
    with pytest.raises(MeasError):
        sinc3.words(np.ones(124, int))
    with pytest.raises(MeasError):
        sinc3.words(np.ones((2, 200), int))


RTL_BENCH = """`timescale 1ns / 1ps
module words_tb;
    logic CLK = 1'b0, RSTN, BS;
    logic [9:0] GAIN = 10'd0;
    logic [21:0] DATA;
    logic VALID, OVL;
    logic bits [0:%(n)d];
    sinc3 dut (.*);
    always #500 CLK = ~CLK;
    initial begin
        $readmemb("bits.mem", bits);
        RSTN = 1'b1;
        BS = 1'b0;
        #1;
        @(negedge CLK) RSTN = 1'b0;
        repeat (3) @(negedge CLK);
        RSTN = 1'b1;
        for (int e = 0; e <= %(n)d; e++) begin
            BS = bits[e];
            @(negedge CLK);
            if (VALID) $display("word %%0d", $signed(DATA));
        end
        $finish;
    end
endmodule
"""


def test_words_match_the_rtl(tmp_path):
    rng = np.random.default_rng(11)
    bits = np.r_[(rng.random(700) < 0.8), np.zeros(300), (rng.random(503) < 0.45)].astype(int)
    (tmp_path / "bits.mem").write_text("\n".join(str(b) for b in bits) + "\n")
    (tmp_path / "words_tb.sv").write_text(RTL_BENCH % {"n": bits.size - 1})
    image = str(tmp_path / "words.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "rtl", "sinc3.sv"),
                    os.path.join(ROOT, "rtl", "gain.sv"), str(tmp_path / "words_tb.sv")], check=True,
                   capture_output=True, timeout=300)
    done = subprocess.run(["vvp", "-n", image], cwd=tmp_path, check=True, capture_output=True,
                          text=True, timeout=300)
    rtl = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("word ")]
    # VALID comes three edges after a word's last bit, and the stream is 12 words and 3 bits long
    assert len(rtl) == 12
    assert rtl == sinc3.words(bits).tolist()


# one reading

def test_reading_known_answers():
    assert reading_pf([0, 0] + [1_171_875] * 8, WORDS) == pytest.approx(0.300, abs=1e-9)
    assert reading_pf([0, 0] + [-390_625, -390_624] * 4, WORDS) == pytest.approx(-0.1, abs=1e-6)
    assert reading_pf(words_of(300.0), WORDS) == pytest.approx(0.300, abs=1e-6)
    assert reading_pf(words_of(-100.0), WORDS) == pytest.approx(-0.100, abs=1e-6)
    # the fill words are not read: a garbage fill within range changes nothing
    w = words_of(50.0)
    w[0], w[1] = -1_900_000, 1_900_000
    assert reading_pf(w, WORDS) == pytest.approx(0.050, abs=1e-6)
    assert reading_pf(np.array(words_of(20.0), dtype=np.int64), WORDS) == pytest.approx(0.020, abs=1e-6)


@pytest.mark.parametrize("bad, reason", [
    ("x", "not a number"),
    (None, "not a number"),
    (float("nan"), "nan"),
    (float("inf"), "inf"),
    (1000.5, "not an integer"),
    (True, "not a number"),
    (2 ** 21, "22 bits"),
    (-2 ** 21 - 1, "22 bits"),
    (125 ** 3 + 1, "full scale"),
])
def test_garbled_word_raises(bad, reason):
    w = words_of(40.0)
    w[5] = bad
    with pytest.raises(TrimError, match=reason):
        reading_pf(w, WORDS)


@pytest.mark.parametrize("words", [None, "0123456789", 12345, np.zeros((2, 5))])
def test_garbled_reading_raises(words):
    with pytest.raises(TrimError):
        reading_pf(words, WORDS)


def test_wrong_count_raises():
    with pytest.raises(TrimError, match="expected 10"):
        reading_pf(words_of(40.0, count=9), WORDS)
    with pytest.raises(TrimError, match="expected 10"):
        reading_pf(words_of(40.0, count=11), WORDS)
    with pytest.raises(TrimError, match="fill"):
        reading_pf(words_of(40.0, count=2), 2)


@pytest.mark.parametrize("rail", [125 ** 3, -125 ** 3])
def test_rail_raises(rail):
    w = [rail // 6, rail // 2] + [rail] * 8
    with pytest.raises(TrimError, match="rail"):
        reading_pf(w, WORDS)


@pytest.mark.parametrize("level", [405.0, -405.0])
def test_beyond_stable_input_raises(level):
    with pytest.raises(TrimError, match="stable input"):
        reading_pf(words_of(level), WORDS)
    assert abs(reading_pf(words_of(math.copysign(395.0, level)), WORDS)) < 0.4


# the search

CASES = [(step, sign, n, frac)
         for step in (8.2, 10.0, 12.1)
         for sign in (1, -1)
         for n in (1, 6, 17, 24, 31)
         for frac in (-0.2, 0.2)]


@pytest.mark.parametrize("step, sign, n, frac", CASES)
def test_search_finds_the_best_code(step, sign, n, frac):
    read, best = linear_part(sign * (n + frac) * step - 3.0, step)
    result = search(read, WORDS)
    assert best == sign * n
    assert result.code == best
    assert abs(result.reading_ff) <= step / 2
    assert result.step_ff == pytest.approx(step, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_final_comparison_picks_the_better_neighbour(sign):
    # review R6: 215 fF on 12.1 fF steps is 17.77 steps; the search keeps 17 and code 18 is better
    read, best = linear_part(sign * 215.0, 12.1, offset_ff=0.0)
    result = search(read, WORDS)
    assert best == sign * 18
    assert result.code == sign * 18
    kept = [r for r in result.readings if r.code == sign * 17]
    assert kept and abs(kept[0].reading_ff) == pytest.approx(9.3, abs=0.3)
    # 16.8 steps: the search ends at 16, code 17 is better; 17.2 steps: 17 beats 18
    read, _ = linear_part(sign * 16.8 * 10.0, 10.0, offset_ff=0.0)
    assert search(read, WORDS).code == sign * 17
    read, _ = linear_part(sign * 17.2 * 10.0, 10.0, offset_ff=0.0)
    assert search(read, WORDS).code == sign * 17


def test_small_imbalance_stays_at_code_zero():
    for imbalance in (2.0, -2.0):
        read, best = linear_part(imbalance, 10.0, offset_ff=0.0)
        assert best == 0
        assert search(read, WORDS).code == 0


def test_record_of_every_reading():
    read, _ = linear_part(123.0, 10.0, offset_ff=0.0, noise_ff=0.0)
    result = search(read, WORDS)
    codes = [r.code for r in result.readings]
    assert codes[:6] == [0, 16, 8, 12, 14, 13]
    assert codes == sorted(set(codes), key=codes.index)
    assert all(r.words == WORDS for r in result.readings)
    assert result.readings[0].reading_ff == pytest.approx(123.0, abs=0.001)
    assert result.code == 12 and result.reading_ff == pytest.approx(3.0, abs=0.001)


def test_code_is_limited_to_31():
    read, best = linear_part(31.6 * 10.0, 10.0, offset_ff=0.0)
    result = search(read, WORDS)
    assert best == 31 and result.code == 31
    assert result.reading_ff == pytest.approx(6.0, abs=0.2)


def test_final_reading_beyond_one_step_raises():
    read, _ = linear_part(32.5 * 8.2, 8.2, offset_ff=0.0)
    with pytest.raises(TrimError, match="more than one step"):
        search(read, WORDS)
    read, _ = linear_part(-32.5 * 8.2, 8.2, offset_ff=0.0)
    with pytest.raises(TrimError, match="more than one step"):
        search(read, WORDS)
    # a given step bounds the final reading in place of the estimate
    read, _ = linear_part(31.6 * 10.0, 10.0, offset_ff=0.0)
    with pytest.raises(TrimError, match="more than one step of 5.00"):
        search(read, WORDS, step_ff=5.0)
    with pytest.raises(TrimError, match="not positive"):
        search(read, WORDS, step_ff=float("nan"))


def test_stuck_reading_raises():
    # review R7: RSTN low or the clock stopped
    with pytest.raises(TrimError, match="rail"):
        search(lambda code: [-333375, -1635375] + [-125 ** 3] * 8, WORDS)
    with pytest.raises(TrimError, match="step"):
        search(lambda code: words_of(60.0), WORDS)
    with pytest.raises(TrimError, match="step"):
        search(lambda code: [0] * WORDS, WORDS)


def test_reading_against_the_code_raises():
    # a swapped sign in the array: the reading rises with the code
    read, _ = linear_part(100.0, -10.0, offset_ff=0.0)
    with pytest.raises(TrimError):
        search(read, WORDS)


@pytest.mark.parametrize("kind", ["nan", "count", "none", "range"])
def test_garbled_reading_mid_search_raises(kind):
    read, _ = linear_part(150.0, 10.0)

    def broken(code):
        w = read(code)
        if code != 8:
            return w
        return {"nan": w[:9] + [float("nan")], "count": w[:9], "none": None, "range": w[:9] + [2 ** 22]}[kind]

    with pytest.raises(TrimError):
        search(broken, WORDS)


def test_beyond_stable_input_at_code_zero_raises():
    read, _ = linear_part(450.0, 10.0, offset_ff=0.0)
    with pytest.raises(TrimError, match="stable input"):
        search(read, WORDS)


# the bench, on an ideal second-order loop in place of the model

def ideal_simulate(step_ff):
    def simulate(params, dc_pf, code=0, nbits=1000, seed=1, noise=True):
        assert params == "die" and noise is False and seed == trim_search.SEED
        x = (dc_pf * 1e3 - code * step_ff) / 500.0
        v1 = v2 = 0.0
        y = -1.0
        bits = np.empty(nbits, dtype=int)
        for n in range(nbits):
            v1 += 0.5 * (x - y)
            v2 += v1 - 0.5 * y
            y = 1.0 if v2 >= 0 else -1.0
            bits[n] = y > 0
        return bits
    return simulate


@pytest.mark.parametrize("step", [8.2, 10.0, 12.1])
@pytest.mark.parametrize("imbalance_pf", [0.21, -0.17])
def test_bench_figures_on_an_ideal_loop(step, imbalance_pf):
    out = trim_search.figures(ideal_simulate(step), "die", imbalance_pf)
    assert out["best_code"] == round(imbalance_pf * 1e3 / step)
    assert out["steps_off"] == 0 and out["code"] == out["best_code"]
    assert abs(out["reading_ff"]) <= step / 2 + 0.05
    assert out["step_ff"] == pytest.approx(step, rel=0.01)


def test_bench_steps_off_counts_the_distance():
    def read(code):
        return words_of(40.0 - 10.0 * code)
    assert trim_search.best_code(read) == 4
    assert trim_search.best_code(lambda code: words_of(-36.0 - 10.0 * code)) == -4


@pytest.mark.parametrize("found", [15, 19])
def test_bench_steps_off_is_a_distance_either_side(monkeypatch, found):
    monkeypatch.setattr(trim_search.procedure, "search",
                        lambda read, count: procedure.Result(found, 1.0, 10.0, ()))
    out = trim_search.figures(ideal_simulate(10.0), "die", 0.17)
    assert out["best_code"] == 17 and out["code"] == found and out["steps_off"] == 2


def fake_model(step_ff, calls):
    model = types.ModuleType("model")
    model.blocks = types.SimpleNamespace(params=lambda folder, vdd, vref, temp=None, noise=True:
                                         calls.append((folder, vdd, vref, temp, noise)) or "die")
    model.loop = types.SimpleNamespace(simulate=ideal_simulate(step_ff))
    return model


def test_bench_main_prints_its_figures(monkeypatch, capsys, tmp_path):
    calls = []
    monkeypatch.setitem(sys.modules, "model", fake_model(12.1, calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IMBALANCE_PF", "0.21")
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    assert trim_search.main() == 0
    assert calls == [(str(tmp_path), 1.8, 1.2, 27.0, False)]
    out = capsys.readouterr().out
    assert "steps_off = 0\n" in out and "code = 17\n" in out and "best_code = 17\n" in out


def test_bench_main_fails_without_its_inputs(monkeypatch, capsys, tmp_path):
    monkeypatch.setitem(sys.modules, "model", fake_model(10.0, []))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_IMBALANCE_PF", raising=False)
    assert trim_search.main() == 1
    monkeypatch.setenv("SIGNOFF_IMBALANCE_PF", "abc")
    assert trim_search.main() == 1
    monkeypatch.setenv("SIGNOFF_IMBALANCE_PF", "0.21")
    monkeypatch.setitem(sys.modules, "model", None)
    assert trim_search.main() == 1
    assert "steps_off" not in capsys.readouterr().out
