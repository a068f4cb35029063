#!/usr/bin/env python3
"""Study of the open line's falling windows: can the grid's terms tell V(PAD)'s slope from its level?

Reads a playback that `padtab playback MODEL.ibs --edges 1e-9:f --out FILE` wrote for one edge at
1 ns, and at each time from the edge's start fits every fixture's term, the written trajectory's
level V and slope S, as a + b V + c V^2 + C S by least squares. C is the coupling from PAD to
VDDQ beyond C_comp_pullup that the terms would carry if the fit could separate slope from level.
Beside it is the residual of that fit and of a cubic in V alone.

    python3 doc/study/slope_fit.py PLAYBACK.sp [TIMES_PS]

TIMES_PS is a comma list of times after the edge's start, 0 to 400 ps in steps of 10 by default.
"""
import re
import sys

import numpy as np


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    text = open(sys.argv[1]).read().replace("\n+", " ")
    if not re.search(r"^\*   (rising|falling) at 1\.0+e-09 s$", text, re.M):
        sys.exit(f"{sys.argv[1]}: not a playback of one edge at 1 ns")

    def source(name):
        match = re.search(rf"^V{name} \S+ VSSQ PWL\((.*?)\)", text, re.M)
        if not match:
            sys.exit(f"{sys.argv[1]}: no source V{name}")
        values = np.array([float(x) for x in match.group(1).split()])
        return values[0::2], values[1::2]

    fixtures = len(re.findall(r"^Vtrack\d+ ", text, re.M))
    if fixtures < 4:
        sys.exit(f"{sys.argv[1]}: {fixtures} fixtures, the fit needs at least 4")
    tracks = [source(f"track{k}") for k in range(fixtures)]
    terms = [source(f"term{k}") for k in range(fixtures)]
    times = np.arange(0, 401, 10) if len(sys.argv) == 2 else [float(x) for x in sys.argv[2].split(",")]
    print("| after the start (ps) | C (fF) | residual (uA) | cubic in V alone (uA) | slopes (V/ns) |")
    print("|---|---|---|---|---|")
    for after in times:
        t = 1e-9 + after * 1e-12
        level = np.array([np.interp(t, *track) for track in tracks])
        slope = np.array([(np.interp(t + 1e-12, *track) - np.interp(t - 1e-12, *track)) / 2e-12 for track in tracks])
        term = np.array([np.interp(t, *table) for table in terms])
        with_slope = np.column_stack([np.ones(fixtures), level, level**2, slope])
        level_only = np.column_stack([np.ones(fixtures), level, level**2, level**3])
        fit = np.linalg.lstsq(with_slope, term, rcond=None)[0]
        cubic = np.linalg.lstsq(level_only, term, rcond=None)[0]
        residual = np.sqrt(np.mean((with_slope @ fit - term) ** 2))
        residual_cubic = np.sqrt(np.mean((level_only @ cubic - term) ** 2))
        print(
            f"| {after:.0f} | {fit[3] * 1e15:.0f} | {residual * 1e6:.1f} | {residual_cubic * 1e6:.1f} "
            f"| {slope.min() / 1e9:+.2f} to {slope.max() / 1e9:+.2f} |"
        )


if __name__ == "__main__":
    main()
