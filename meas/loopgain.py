"""Phase margin from loop-gain files written by a deck.

    python3 -m meas.loopgain NAME FILE [FILE ...]
"""
import os
import sys

from . import MeasError
from .core import phase_margin, read_wrdata, worst


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    name, files = argv[0], argv[1:]
    base = os.environ.get("SIGNOFF_DIR", ".")
    pms = []
    try:
        for k, fn in enumerate(files):
            path = fn if os.path.isabs(fn) else os.path.join(base, fn)
            f, (re, im) = read_wrdata(path, 2)
            pm, fu, a0 = phase_margin(f, re, im)
            print(f"# {fn}: unity-gain frequency {fu:.4g} Hz, DC loop gain {a0:.1f} dB")
            print(f"{name}_{k} = {pm:.3f}")
            pms.append(pm)
        print(f"{name} = {worst(pms, 'min'):.3f}")
    except MeasError as e:
        print(f"meas.loopgain: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
