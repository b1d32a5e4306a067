import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import modrun  # noqa: E402
import statebench  # noqa: E402


def test_transient_operating_point_fails(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    bad = tmp_path / "bad.log"
    bad.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    statebench.check_operating_points({"good": str(good)})
    with pytest.raises(modrun.RunError):
        statebench.check_operating_points({"good": str(good), "bad": str(bad)})
    with pytest.raises(OSError):
        statebench.check_operating_points({"gone": str(tmp_path / "gone.log")})
