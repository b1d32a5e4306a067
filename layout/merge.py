#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each, for simulation.

Magic extracts every finger as its own transistor. Fingers with the same model, length, gate, bulk and
channel terminals become one device of the summed width, junction areas and perimeters, with nf the
count of fingers, which the kit's models read exactly as the separate fingers (same currents, same
mismatch spread). A dummy whose four terminals sit on one net carries no current and no charge between
nets, so it is dropped. Everything else passes unchanged.
"""
import re
import sys

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAM = re.compile(r"(\w+)=(\S+)")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def _params(text, line):
    found = dict(PARAM.findall(text))
    if PARAM.sub("", text).strip():
        raise MergeError(f"unread parameters in: {line}")
    try:
        values = {k: float(v) for k, v in found.items()}
    except ValueError:
        raise MergeError(f"non-numeric parameter in: {line}") from None
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"no {key}= in: {line}")
    values.setdefault("nf", 1.0)
    return values


def merge(lines):
    """lines of a flat extracted netlist -> merged lines (devices at the place of their first finger)."""
    out, groups = [], {}
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise MergeError("continuation lines are not read: flatten the netlist first")
        m = FET.match(line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = _params(rest, line)
        if d == g == s == b:
            continue
        if s < d:
            d, s = s, d
            p["ad"], p["as"] = p.get("as", 0.0), p.get("ad", 0.0)
            p["pd"], p["ps"] = p.get("ps", 0.0), p.get("pd", 0.0)
        key = (model, p["l"], g, b, d, s, tuple(sorted((k, v) for k, v in p.items() if k not in SUMMED + ("l", "nf"))))
        if key in groups:
            first = groups[key]
            for k in SUMMED:
                first[k] = first.get(k, 0.0) + p.get(k, 0.0)
            first["nf"] += p["nf"]
            first["count"] += 1
            continue
        p["count"] = 1
        groups[key] = p
        out.append((name, d, g, s, b, model, p))
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        name, d, g, s, b, model, p = item
        extra = " ".join(f"{k}={p[k]:.6g}" for k in sorted(p) if k not in SUMMED + ("l", "nf", "count"))
        fields = " ".join(f"{k}={p[k]:.6g}" for k in ("ad", "pd", "as", "ps") if k in p)
        text.append(f"{name} {d} {g} {s} {b} {model} {fields} w={p['w']:.6g} l={p['l']:.6g} nf={p['nf']:.6g}"
                    + (f" {extra}" if extra else ""))
    return text


def main(src, dst):
    with open(src) as f:
        lines = f.readlines()
    merged = merge(lines)
    before = sum(1 for line in lines if FET.match(line))
    after = sum(1 for line in merged if FET.match(line))
    if before == 0:
        raise MergeError(f"{src}: no transistor found")
    with open(dst, "w") as f:
        f.write("\n".join(merged) + "\n")
    print(f"{src}: {before} transistors -> {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (MergeError, OSError) as e:
        sys.exit(f"merge.py: {e}")
