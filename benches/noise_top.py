#------------------------------------------------------------------------------
# noise_top.py - the largest noise contributors at 1 Hz
#------------------------------------------------------------------------------
# Post script of the noise bench: reads noise_spectrum.raw (ASCII, the .noise
# spectrum with one summary a point) from the run's folder, adds each device's
# sources, and prints the five largest at 1 Hz with their netlist line.
# Device densities add as squares to the output density at VREF.

import os
import re
import sys

# ---- Settings -----------------------------------------------------------------
F_READ = 1.0    # Hz
TOP    = 5
DEVICE = re.compile(r"onoise_[nq]\.(\S+)\.[nq](sg13_lv_nmos|sg13_lv_pmos|npn13g2)")


def fail(text):
    print(f"noise_top: {text}; no contributors", file=sys.stderr)
    sys.exit(1)


def read_raw(path):
    lines = open(path).read().split("\n")
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:")
        body = lines.index("Values:")
    except (StopIteration, ValueError):
        fail(f"{path} is not an ASCII raw file")
    names = [lines[start + 1 + k].split()[1] for k in range(nvar)]
    rows, row = [], None
    for line in lines[body + 1:]:
        words = line.split()
        if not words:
            continue
        if len(words) == 2:
            if row is not None:
                rows.append(row)
            row = [float(words[1])]
        else:
            row.append(float(words[0]))
    if row is not None:
        rows.append(row)
    if not rows or any(len(r) != nvar for r in rows):
        fail(f"{path}: rows of unequal length")
    return names, rows


def netlist_lines(folder):
    """instance path (xd.xpt.x18) -> its netlist line, from the run's cells"""
    lines = {}
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return lines
    sub = None
    for line in open(path):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            sub = m.group(1).lower()
        elif line[:1] in "xX" and sub:
            lines[(sub, line.split()[0].lower())] = " ".join(line.split()[1:])
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names, rows = read_raw(os.path.join(folder, "noise_spectrum.raw"))
    col = names.index("frequency")
    row = min(rows, key=lambda r: abs(r[col] - F_READ))
    if abs(row[col] - F_READ) > 1e-3 * F_READ:
        fail(f"no point at {F_READ} Hz")
    total = row[names.index("onoise_spectrum")]
    dev = {}
    for name, value in zip(names, row):
        m = DEVICE.fullmatch(name)
        if m:
            dev[m.group(1)] = value
    if not dev or total <= 0:
        fail("no device densities in the spectrum")
    power = sum(v * v for v in dev.values())
    if abs(power - total * total) > 1e-3 * total * total:
        fail(f"devices add to {power ** 0.5:.4g} V/rtHz, not the output's {total:.4g}")
    cells = {"xpt": "ptat", "xhv": "halfvbe", "xos": "outstage", "xsu": "startup", "xmx": "testmux"}
    lines = netlist_lines(folder)
    print(f"noise at 1 Hz: {1e6 * total:.3f} uV/rtHz at VREF; the {TOP} largest devices:")
    for rank, (path, value) in enumerate(sorted(dev.items(), key=lambda kv: -kv[1])[:TOP], 1):
        parts = path.split(".")
        line = ""
        if len(parts) >= 3 and parts[1] in cells:
            sub = cells[parts[1]] if len(parts) == 3 else parts[-2].lstrip("x")
            sub = {"a1": "amp1", "a2": "amp2"}.get(sub, sub)
            line = lines.get((sub, parts[-1]), "")
        print(f"  {rank}  {path:<28} {1e6 * value:7.3f} uV/rtHz  {100 * value * value / power:5.1f} %  {line}")


if __name__ == "__main__":
    main()
