import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "plots", "spec")

spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# figures read from the synthetic run

def test_static_figures():
    data, kind = plots.static_data(CASE, plots.CORNERS)
    assert kind == "extracted core"
    assert list(data) == list(plots.CORNERS)
    assert data["tt"]["applied"] == [-0.25, 0.0, 0.25]
    assert data["tt"]["read"] == [-0.239159, -0.001635, 0.236495]
    assert data["tt"]["model"] == [-0.23941, -0.00148, 0.23672]
    assert data["tt"]["inl_pct"] == 0.0606
    assert data["ff_cold"]["read"][2] == 0.2743
    assert data["ss_hot"]["inl_pct"] == 0.199


def test_noise_figures():
    data, kind = plots.noise_data(CASE, plots.CORNERS)
    assert kind == "extracted core"
    assert data["tt"]["total"] == 80.12
    assert data["tt"]["parts"] == {"electrodes": 35.918, "autozero": 49.006, "integrate": 51.499, "feedback": 8.681}
    assert data["ss_hot"]["total"] == 85.107
    assert data["ss_cold"]["parts"]["integrate"] == 38.092


def test_spectrum_figures():
    data = plots.spectrum_data(CASE, "tt")
    peak = max(range(len(data["power"])), key=data["power"].__getitem__)
    assert data["freq"][peak] == pytest.approx(33 * 1e6 / 65536, abs=1e-3)
    assert data["power"][peak] == -1.3
    assert data["sndr_db"] == 72.17
    assert data["amplitude_dbfs"] == -1.0


def test_run_log_lines_among_ngspice_output(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt\nTotal analysis time (seconds) = 35.7\n"
                   "p1_off              =  1.750479e-05\n# gap_ns = 1\ngap_ns = 10.62\n")
    figures = plots.read_figures(log)
    assert figures == {"p1_off": "1.750479e-05", "gap_ns": "10.62"}
    assert plots.number(figures, "p1_off", "log") == 1.750479e-05


def test_pngs_written_and_small(tmp_path):
    written = plots.make(CASE, tmp_path)
    assert [os.path.basename(p) for p in written] == ["static.png", "noise.png", "spectrum.png"]
    for path in written:
        with open(path, "rb") as f:
            assert f.read(8) == b"\x89PNG\r\n\x1a\n"
        assert 5e3 < os.path.getsize(path) < 60e3


def test_main_reports_success_and_failure(tmp_path, capsys):
    assert plots.main([CASE, str(tmp_path), "--plots", "noise", "--corners", "tt,ff_cold"]) == 0
    assert (tmp_path / "noise.png").exists()
    assert plots.main([str(tmp_path / "nowhere"), str(tmp_path)]) == 1
    assert "no such run folder" in capsys.readouterr().err


# missing inputs

def test_missing_figure_fails(run):
    edit(run / "static" / "ss_cold" / "command.log", "model_read_p250_pf = 0.220900\n", "")
    with pytest.raises(plots.PlotError, match="no figure model_read_p250_pf"):
        plots.static_data(run, plots.CORNERS)


def test_missing_corner_fails_unless_left_out(run):
    shutil.rmtree(run / "noise" / "ff_cold")
    with pytest.raises(plots.PlotError, match="no such run"):
        plots.noise_data(run, plots.CORNERS)
    data, _ = plots.noise_data(run, ("tt", "ss_hot"))
    assert list(data) == ["tt", "ss_hot"]


def test_missing_log_fails(run):
    os.remove(run / "static" / "tt" / "command.log")
    with pytest.raises(plots.PlotError, match="neither command.log nor run.log"):
        plots.static_data(run, plots.CORNERS)


def test_missing_values_csv_fails(run):
    os.remove(run / "values.csv")
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.noise_data(run, plots.CORNERS)


def test_missing_spectrum_fails_and_writes_nothing(run, tmp_path):
    os.remove(run / "model" / "tt" / plots.SPECTRUM_FILE)
    out = tmp_path / "out"
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.make(run, out)
    assert not out.exists()


def test_missing_sndr_fails(run):
    edit(run / "model" / "tt" / "command.log", "sndr_db = 72.17\n", "")
    with pytest.raises(plots.PlotError, match="no figure sndr_db"):
        plots.spectrum_data(run, "tt")


# garbled inputs

@pytest.mark.parametrize("garbled", ["-0.0016x5", "nan", "inf", "", "-0.001635 fF"])
def test_garbled_figure_fails(run, garbled):
    edit(run / "static" / "tt" / "command.log", "read_z000_pf = -0.001635", f"read_z000_pf = {garbled}")
    with pytest.raises(plots.PlotError, match="read_z000_pf"):
        plots.static_data(run, plots.CORNERS)


def test_figure_printed_twice_fails(run):
    edit(run / "static" / "tt" / "command.log", "inl_pct = 0.0606\n", "inl_pct = 0.0606\ninl_pct = 0.0607\n")
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.static_data(run, plots.CORNERS)


def test_noise_part_twice_its_size_fails(run):
    edit(run / "noise" / "ss_hot" / "command.log", "noise_autozero_af = 49.968", "noise_autozero_af = 99.936")
    with pytest.raises(plots.PlotError, match="groups add to"):
        plots.noise_data(run, plots.CORNERS)


def test_log_and_values_of_two_runs_fail(run):
    edit(run / "values.csv", "linearity,ss_cold,0.1300", "linearity,ss_cold,0.2600")
    with pytest.raises(plots.PlotError, match="not one run"):
        plots.static_data(run, plots.CORNERS)


def test_unknown_netlist_fails(run):
    edit(run / "values.csv", "noise,tt,80.12,aF rms,layout", "noise,tt,80.12,aF rms,configured")
    with pytest.raises(plots.PlotError, match="configured"):
        plots.noise_data(run, plots.CORNERS)


def test_mixed_netlists_fail(run):
    edit(run / "values.csv", "noise,ss_cold,62.74,aF rms,layout", "noise,ss_cold,62.74,aF rms,schematic")
    with pytest.raises(plots.PlotError, match="different netlists"):
        plots.noise_data(run, plots.CORNERS)


@pytest.mark.parametrize("old, new, message", [
    ("503.5400 -1.30", "503.5400 -1.30 0", "3 columns"),
    ("503.5400 -1.30", "503.5400 -1.3O", "not a number"),
    ("503.5400 -1.30", "503.5400 nan", "non-finite"),
    ("503.5400 -1.30", "403.5498 -1.30", "do not rise"),
    ("503.5400 -1.30", "503.5400 58.70", "not a spectrum in dBFS"),
])
def test_garbled_spectrum_fails(run, old, new, message):
    edit(run / "model" / "tt" / plots.SPECTRUM_FILE, old, new)
    with pytest.raises(plots.PlotError, match=message):
        plots.spectrum_data(run, "tt")


def test_short_spectrum_fails(run):
    path = run / "model" / "tt" / plots.SPECTRUM_FILE
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:10]))
    with pytest.raises(plots.PlotError, match="fewer than"):
        plots.spectrum_data(run, "tt")


def test_unknown_plot_or_corner_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="choose from"):
        plots.make(CASE, tmp_path, plots=["inl"])
    with pytest.raises(plots.PlotError, match="choose from"):
        plots.make(CASE, tmp_path, corners=["ff_hot"])


def test_drawn_core_read_from_the_runs_cells(tmp_path):
    folder = tmp_path / "static" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.drawn_core(str(tmp_path), "static", ["tt"], "schematic")
    (folder / "cells.spice").write_text("* ota, extracted by Magic\n.subckt ota\n.ends\n")
    assert plots.drawn_core(str(tmp_path), "static", ["tt"], "schematic") == "extracted core"
    (folder / "cells.spice").write_text(".subckt ota\n.ends\n")
    assert plots.drawn_core(str(tmp_path), "static", ["tt"], "schematic") == "schematic"
    assert plots.drawn_core(str(tmp_path), "static", ["tt"], "extracted core") == "extracted core"
