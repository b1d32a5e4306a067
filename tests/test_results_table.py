import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results_table as rt  # noqa: E402

LIMS = {"gain": (0.8, 1.2, ""), "noise": (None, 100.0, "aF rms"), "offset_untrimmed": (-20.0, 20.0, "fF")}
CSV = ("row,where,value,unit,netlist\n"
       "gain,tt,0.95579,,schematic\ngain,ff_cold,1.0872,,schematic\n"
       "noise,ss_hot,85.083,aF rms,schematic\nnoise,tt,80.1,aF rms,schematic\n"
       "offset_untrimmed,\"tt, 3sigma of 20 samples\",1.0279,fF,schematic\n"
       "offset_untrimmed,\"tt, 3sigma of 20 samples\",-3.206,fF,schematic\n")


def test_table_puts_each_value_under_its_corner(tmp_path):
    (tmp_path / "v.csv").write_text(CSV)
    text = rt.table(rt.read_values(str(tmp_path / "v.csv")), LIMS)
    assert "| `gain` | 0.8 .. 1.2 | 0.9558 |  |  | 1.087 |" in text
    assert "| `noise` | <= 100 aF rms | 80.1 | 85.08 |  |  |" in text
    # the two mismatch bounds, given high first, print low .. high
    assert "| `offset_untrimmed` | -20 .. 20 fF | -3.206 .. 1.028 |" in text


def test_missing_garbled_or_unknown_input_fails(tmp_path):
    with pytest.raises(OSError):
        rt.read_values(str(tmp_path / "none.csv"))
    (tmp_path / "g.csv").write_text(CSV.replace("0.95579", "fast"))
    with pytest.raises(rt.TableError):
        rt.read_values(str(tmp_path / "g.csv"))
    (tmp_path / "h.csv").write_text("a,b\n1,2\n")
    with pytest.raises(rt.TableError):
        rt.read_values(str(tmp_path / "h.csv"))
    (tmp_path / "v.csv").write_text(CSV)
    with pytest.raises(rt.TableError):
        rt.table(rt.read_values(str(tmp_path / "v.csv")), {"gain": (0.8, 1.2, "")})
