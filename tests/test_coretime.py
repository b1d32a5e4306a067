import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import coretime  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "coretime.py")
MODULATOR_DECK = "* x\n.include /p/benches/lib/chip_bench.spice\n.control\ntran 50n 110u\nrusage time\n.endc\n"
# signoff writes a plain deck's includes inline: the chip bench then shows as the madrona instance
INLINE_DECK = ("* y\nVclk clk_s 0 PULSE(0 1.8 10u 1n 1n 499n 1u)\n"
               "xdut vdd 0 vref clk rstn t5 t4 t3 t2 t1 t0 e1 e2 e3 e4 pm bs madrona\n"
               ".control\ntran 50n 40u\nrusage time\n.endc\n")
BLOCK_DECK = "* z\n.control\nac dec 10 1 1g\nrusage time\n.endc\n"


def run_log(seconds, start=1798000000.25):
    return (f"run started at {start:.9f}\nngspice output\n"
            f"Total analysis time (seconds) = {seconds}\nTotal elapsed time (seconds) = 9.9 \n")


def put(folder, rel, deck, log, start=None, end=None):
    path = folder / rel
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".sp").write_text(deck)
    path.with_suffix(".log").write_text(log)
    if end is not None:
        os.utime(path.with_suffix(".log"), (end, end))


def fake(bench, corner, cpu, cycles, start, end):
    return {"bench": bench, "corner": corner, "cpu": cpu, "cycles": cycles, "start": start, "end": end}


def test_parse_seconds_units():
    assert coretime.parse_seconds("291.1u") == pytest.approx(291.1e-6)
    assert coretime.parse_seconds("2e-3") == pytest.approx(2e-3)
    with pytest.raises(coretime.CoreTimeError):
        coretime.parse_seconds("fast")


def test_last_analysis_time_is_taken():
    assert coretime.analysis_seconds(run_log(3.0) + run_log(120.5), "x") == pytest.approx(120.5)


def test_cycles_for_included_and_inline_benches_only():
    assert coretime.modulator_cycles(MODULATOR_DECK, "a") == pytest.approx(100.0)
    assert coretime.modulator_cycles(INLINE_DECK, "b") == pytest.approx(30.0)
    assert coretime.modulator_cycles(BLOCK_DECK, "c") is None
    with pytest.raises(coretime.CoreTimeError):
        coretime.modulator_cycles("xdut a b c madrona\n.control\n.endc\n", "d")


def test_bench_names_from_folders():
    j = os.path.join
    assert coretime.bench_and_corner(j("spec", "static", "ff_cold", "p250.log")) == ("static", "ff_cold")
    assert coretime.bench_and_corner(j("faults", "gate", "spec", "startup", "tt", "run.log")) == ("faults/gate/startup", "tt")


def test_known_sums_chain_and_costs():
    runs = [fake("static", "tt", 150.0, 100.0, 0, 150), fake("static", "tt", 150.0, 100.0, 150, 300),
            fake("sine", "tt", 600.0, 1000.0, 0, 600), fake("static", "ff_cold", 220.0, 200.0, 1, 221),
            fake("vcm", "tt", 60.0, None, 300, 360)]
    lines, missed = coretime.report(runs, 4)
    assert missed == []
    assert any("1400 whole-modulator cycles in 4 runs, 5 ngspice runs, 19.7 core-minutes" in x for x in lines)
    assert lines[1].split()[0] == "sine" and lines[1].split()[1:] == ["1000", "1", "10.0"]
    assert any(x.startswith("longest chain: sine at tt, 1000 cycles") for x in lines)
    assert any("at ff_cold: 1.100 core-seconds a cycle over 200 cycles" in x for x in lines)
    assert any("at tt: 0.750 core-seconds a cycle over 1200 cycles" in x for x in lines)
    assert any("ff_cold against tt, a cycle: 1.47" in x for x in lines)
    assert "runs at once: at most 3 on 4 cores" in lines


def test_each_budget_item_missed():
    late_long = [fake("sine", "tt", 10.0, 1300.0, 0, 200), fake("static", "tt", 10.0, 8000.0, 0, 50),
                 fake("static", "ff_cold", 40.0, 500.0, 0, 50)]
    _, missed = coretime.report(late_long, 2)
    text = " | ".join(missed)
    assert "9800 cycles, more than 9000" in text
    assert "8000 cycles, more than 1200" in text          # the chain of static at tt, in series
    assert "3 runs at once on 2 cores" in text
    assert "ff_cold costs 37.20x tt" in text
    _, missed = coretime.report([fake("a", "tt", 1.0, 10.0, 0, 1), fake("b", "tt", 1.0, 900.0, 61, 70)], 8)
    assert missed == ["the longest chain started 61 s after the first run"]


def test_peak_counts_overlaps_in_both_orders():
    assert coretime.peak_at_once([fake("a", "", 1, None, 0, 10), fake("b", "", 1, None, 5, 15)]) == 2
    assert coretime.peak_at_once([fake("b", "", 1, None, 5, 15), fake("a", "", 1, None, 0, 10)]) == 2
    assert coretime.peak_at_once([fake("a", "", 1, None, 0, 10), fake("b", "", 1, None, 10, 15)]) == 1


def test_script_reads_folders_and_fails_over_budget(tmp_path):
    put(tmp_path, "spec/static/tt/p250", MODULATOR_DECK, run_log(150.0))
    put(tmp_path, "spec/vcm/tt/run", BLOCK_DECK, run_log(60.0))
    (tmp_path / "spec/vcm/tt/post.log").write_text("no deck beside it: not an ngspice run\n")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "8"], capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "100 whole-modulator cycles in 1 runs, 2 ngspice runs" in out.stdout
    big = MODULATOR_DECK.replace("110u", "9500u")
    put(tmp_path, "spec/sine/tt/run", big, run_log(10.0))
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "8"], capture_output=True, text=True)
    assert out.returncode == 1 and "over the simulation budget" in out.stdout


def test_start_read_from_the_stamp_only():
    assert coretime.started(run_log(1.0, 1798000123.5), "x") == pytest.approx(1798000123.5)
    for bad in ("Total analysis time (seconds) = 1\n", run_log(1.0) + run_log(1.0), "run started at soon\n"):
        with pytest.raises(coretime.CoreTimeError):
            coretime.started(bad, "x")


def test_runs_at_once_from_stamps_and_log_times(tmp_path):
    # two runs that overlap by 40 s and one that starts after both ended; the decks are all written first
    t0 = 1798000000.0
    put(tmp_path, "spec/static/tt/a", MODULATOR_DECK, run_log(100.0, t0), end=t0 + 100)
    put(tmp_path, "spec/static/ff_cold/a", MODULATOR_DECK, run_log(100.0, t0 + 60), end=t0 + 160)
    put(tmp_path, "spec/vcm/tt/run", BLOCK_DECK, run_log(5.0, t0 + 200), end=t0 + 205)
    runs = coretime.collect(str(tmp_path))
    assert coretime.peak_at_once(runs) == 2
    lines, missed = coretime.report(runs, 1)
    assert "runs at once: at most 2 on 1 cores" in lines and missed == ["2 runs at once on 1 cores"]


def test_run_without_time_or_garbled_fails(tmp_path):
    put(tmp_path, "spec/sine/tt/run", MODULATOR_DECK, "ngspice died\n")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1 and "no 'Total analysis time'" in out.stderr
    put(tmp_path, "spec/sine/tt/run", MODULATOR_DECK, "Total analysis time (seconds) = lots\n")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1
    put(tmp_path, "spec/sine/tt/run", MODULATOR_DECK, "Total analysis time (seconds) = 12\n")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1 and "'run started at'" in out.stderr


def test_empty_folder_fails(tmp_path):
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "missing")], capture_output=True, text=True)
    assert out.returncode == 1


def test_samples_and_sweeps_count_at_their_corner():
    assert coretime.corner_of("tt_sample_12") == "tt"
    assert coretime.corner_of("ff_cold_imbalance_pf_-0.17") == "ff_cold"
    assert coretime.corner_of("ss_hot") == "ss_hot"
    runs = [fake("offset", "tt_sample_1", 50.0, 100.0, 0, 50), fake("offset", "tt_sample_2", 70.0, 100.0, 0, 70)]
    lines, _ = coretime.report(runs, 2)
    assert any("at tt: 0.600 core-seconds a cycle over 200 cycles" in x for x in lines)
