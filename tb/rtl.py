"""Runs the gain stage's testbench, the sinc3 testbench and the reset test under Icarus Verilog and prints their figures."""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import gain  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", "sinc3.sv"), os.path.join(ROOT, "rtl", "gain.sv")]
GAIN_RTL = [os.path.join(ROOT, "rtl", "gain.sv")]
VECTORS = "gain_vectors.hex"
LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
TIMEOUT = 600


class RtlError(RuntimeError):
    pass


def read_figures(text, names, where):
    """Counts printed as 'name = N' for each of names; a missing, repeated or garbled one raises."""
    found = {}
    for line in text.splitlines():
        if "ERROR" in line or "FATAL" in line:
            raise RtlError(f"{where}: {line.strip()}")
        m = LINE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, value = m.group(1), m.group(2).strip()
        if name in found:
            raise RtlError(f"{where}: '{name}' printed twice")
        if not value.isdigit():
            raise RtlError(f"{where}: garbled line '{line.strip()}'")
        found[name] = int(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise RtlError(f"{where}: no line for {', '.join(missing)}")
    return found


def run(command, folder, where):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RtlError(f"{where}: {command[0]} ran past {TIMEOUT} s") from None
    except OSError as e:
        raise RtlError(f"{where}: {command[0]}: {e}") from None
    if done.returncode != 0:
        raise RtlError(f"{where}: {command[0]} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def simulate(bench, names, folder, sources=RTL, arguments=()):
    """Compiles sources with the bench, runs it in folder and reads its figures."""
    where = os.path.basename(bench)
    image = os.path.join(folder, where + ".vvp")
    run(["iverilog", "-g2012", "-o", image, *sources, bench], folder, where)
    return read_figures(run(["vvp", "-n", image, *arguments], folder, where), names, where)


def vector_line(word, code, expected):
    """One $readmemh line: {word[21:0], code[9:0], expected[21:0]} in 14 hex digits."""
    packed = (word & 0x3FFFFF) << 32 | (code & 0x3FF) << 22 | (expected & 0x3FFFFF)
    return f"{packed:014x}"


def write_vectors(folder):
    """Writes the reference's vectors where the gain bench reads them and returns how many."""
    rows = gain.vectors()
    with open(os.path.join(folder, VECTORS), "w") as out:
        out.writelines(vector_line(*row) + "\n" for row in rows)
    return len(rows)


def main():
    with tempfile.TemporaryDirectory() as folder:
        try:
            count = write_vectors(folder)
            stage = simulate(os.path.join(ROOT, "tb", "gain_tb.sv"), ("gain_failures", "gain_words"), folder,
                             sources=GAIN_RTL, arguments=[f"+vectors={count}"])
            check = simulate(os.path.join(ROOT, "tb", "sinc3_tb.sv"), ("failures", "words"), folder)
            reset = simulate(os.path.join(ROOT, "tb", "sinc3_reset_tb.sv"), ("edges", "unknown_outputs"), folder)
            if stage["gain_words"] == 0 or check["words"] == 0 or reset["edges"] == 0:
                raise RtlError("a bench checked nothing")
            if stage["gain_words"] != count:
                raise RtlError(f"gain_tb.sv checked {stage['gain_words']} of {count} vectors")
        except (RtlError, OSError) as e:
            print(f"rtl: {e}", file=sys.stderr)
            return 1
    print(f"gain_failures = {stage['gain_failures']}")
    print(f"gain_words = {stage['gain_words']}")
    print(f"failures = {check['failures']}")
    print(f"words = {check['words']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"edges = {reset['edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
