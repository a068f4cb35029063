#!/usr/bin/env python3
"""Study of the open line's falling windows: how I(VDDQ) of the buffer depends on V(PAD)'s slope.

Takes a case folder that doc/study/overclock.py wrote (its edge deck and its sensed record) and
runs one deck, OUT/slope in that folder, with one instance of the netlist per forced pad, each
starting settled and taking only that edge's input ramp, as the edge deck does:

  ref     PAD forced to the transistor deck's V(PAD), as in the edge deck
  LEVEL   for each pad level and each slope S (V/ns), PAD forced to a ramp of slope S that passes
          through LEVEL at the chosen time, held 0.25 V either side of it

and prints I(VDDQ) of each at that time, with the slope's effective coupling from PAD to VDDQ
between neighbouring slopes, dI/dS.

    python3 doc/study/slope.py CASE_FOLDER TIME_PS SLOPES [LEVELS]

SLOPES and LEVELS are comma lists (V/ns and V); LEVELS defaults to the transistor's V(PAD) at
TIME_PS after the edge's input.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sweep_nodesets import read_raw  # noqa: E402


def transient(path):
    for title, vectors in read_raw(path):
        if title.startswith("Transient"):
            return {key: np.array(value) for key, value in vectors.items()}
    sys.exit(f"{path}: no transient plot")


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    case, at, slopes = sys.argv[1], float(sys.argv[2]) * 1e-12, [float(s) for s in sys.argv[3].split(",")]
    edge_deck = open(os.path.join(case, "edge", "deck.sp")).read()
    sensed = transient(os.path.join(case, "sensed", "train.raw"))
    pads = [key for key in sensed if key.startswith("v(pad_")]
    if len(pads) != 1:
        sys.exit(f"{case}: the sensed record has {len(pads)} pad vectors")
    t, v = sensed["time"], sensed[pads[0]]

    source = re.search(r"^va a 0 pwl\((.*?)\)$", edge_deck, re.M)
    instance = re.search(r"^xedge a vddq pad vddq 0 (\S+)$", edge_deck, re.M)
    supply = re.search(r"^vdd vddq 0 dc (\S+)$", edge_deck, re.M)
    stop = re.search(r"^tran \S+ (\S+)", edge_deck, re.M)
    if not (source and instance and supply and stop):
        sys.exit(f"{case}: the edge deck lacks its input, instance, supply or transient line")
    points = [float(x) for x in source.group(1).split()]
    times, levels = points[0::2], points[1::2]
    moves = [times[i - 1] for i in range(1, len(times)) if levels[i] != levels[i - 1]]
    if not moves:
        sys.exit(f"{case}: the edge deck's input never moves")
    t1 = moves[0] + at
    pad_levels = [float(x) for x in sys.argv[4].split(",")] if len(sys.argv) == 5 else [float(np.interp(t1, t, v))]

    variants = [("ref", None, list(zip(t, v)))]
    grid = np.linspace(0.0, float(stop.group(1)), 2001)
    for level in pad_levels:
        for slope in slopes:
            ramp = np.clip(level + slope * 1e9 * (grid - t1), level - 0.25, level + 0.25)
            variants.append((f"{level:.3f} V", slope, list(zip(grid, ramp))))
    lines = [source.group(0)]
    for k, (_, _, pwl) in enumerate(variants):
        lines.append(f"vdd{k} vddq{k} 0 dc {supply.group(1)}")
        lines.append(f"x{k} a vddq{k} pad{k} vddq{k} 0 {instance.group(1)}")
        lines.append(f"vf{k} pad{k} 0 pwl(" + " ".join(f"{x:.12e} {y:.9e}" for x, y in pwl) + ")")
    deck = (
        edge_deck.split("va a 0 pwl")[0]
        + "\n".join(lines)
        + "\n.control\nset filetype=binary\n"
        + f"tran 0.5e-12 {t1 + 20e-12:.9e} 0 0.5e-12\n"
        + "write slope.raw "
        + " ".join(f"i(vdd{k})" for k in range(len(variants)))
        + "\nquit\n.endc\n.end\n"
    )
    out = os.path.join(case, "slope")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "deck.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(case, "edge", ".spiceinit"), out)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, capture_output=True, text=True)
    with open(os.path.join(out, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{out}: ngspice exited with {result.returncode}")
    record = transient(os.path.join(out, "slope.raw"))

    current = [-float(np.interp(t1, record["time"], record[f"i(vdd{k})"])) for k in range(len(variants))]
    reference_slope = (np.interp(t1 + 1e-12, t, v) - np.interp(t1 - 1e-12, t, v)) / 2e-3
    print(f"{at * 1e12:.1f} ps into the edge; the transistor's pad {np.interp(t1, t, v):.4f} V at {reference_slope:+.2f} V/ns")
    print("| pad | slope (V/ns) | I(VDDQ) (mA) | dI/dS to the next slope (fF) |")
    print("|---|---|---|---|")
    for k, (name, slope, _) in enumerate(variants):
        following = variants[k + 1] if k + 1 < len(variants) else None
        coupling = ""
        if slope is not None and following and following[0] == name:
            coupling = f"{-(current[k + 1] - current[k]) / ((following[1] - slope) * 1e9) * 1e15:.0f}"
        shown = f"{reference_slope:+.2f}" if slope is None else f"{slope:+g}"
        print(f"| {name} | {shown} | {current[k] * 1e3:.3f} | {coupling} |")


if __name__ == "__main__":
    main()
