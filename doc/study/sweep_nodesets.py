#!/usr/bin/env python3
"""Study of R36: the DC sweeps with and without nodesets under the kit's ngspice setting.

Reads two padtab caches (build/cache) that hold the sweep decks of the same buffers and corners,
one characterised by a build whose sweep deck has no nodesets and one by a build that sets them
from the operating point of the deck sweeps_op, and prints for every pair the CPU of each sweep
deck and the largest difference of the swept currents, absolute and as a share of the larger current at
that point (floor 1 mA), where it lies, and the largest from 0 V to VDDQ, where the I-V bound is
0.1 mA.

    python3 doc/study/sweep_nodesets.py CACHE_WITHOUT CACHE_WITH
"""
import os
import struct
import sys


def read_raw(path):
    """plots of an ngspice binary raw file, real data only: a list of (name, {vector: values})"""
    data = open(path, "rb").read()
    plots, at = [], 0
    while at < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", at)
            line = data[at:end].decode()
            at = end + 1
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", at)
                    names.append(data[at:end].decode().split()[1])
                    at = end + 1
            elif line.startswith("Binary:"):
                break
            elif ":" in line:
                key, value = line.split(":", 1)
                header[key.strip()] = value.strip()
        points = int(header["No. Points"])
        complex_ = "complex" in header.get("Flags", "")
        width = 16 if complex_ else 8
        values = {name: [] for name in names}
        for _ in range(points):
            for name in names:
                if complex_:
                    re, _im = struct.unpack_from("<dd", data, at)
                    values[name].append(re)
                else:
                    values[name].append(struct.unpack_from("<d", data, at)[0])
                at += width
        plots.append((header.get("Plotname", ""), values))
    return plots


def sweep_entries(cache):
    """(buffer, corner) -> entry folder of each sweep deck"""
    found = {}
    for key in os.listdir(cache):
        entry = os.path.join(cache, key)
        if not os.path.isfile(os.path.join(entry, "sweeps.raw")):
            continue
        stamp = dict(line.split(" = ", 1) for line in open(os.path.join(entry, "stamp")).read().splitlines())
        found[(stamp["buffer"], stamp["corner"])] = (entry, float(stamp["vddq"]))
    return found


def main():
    without, with_ = (sweep_entries(path) for path in sys.argv[1:3])
    if not without or set(without) != set(with_):
        sys.exit(f"the caches hold the sweeps of different pairs: {sorted(without)} and {sorted(with_)}")
    print("| buffer | corner | CPU without (s) | CPU with (s) | largest difference (uA) | as a share (%) | where | largest from 0 V to VDDQ (uA) |")
    print("|---|---|---|---|---|---|---|---|")
    worst = 0.0
    for pair in sorted(without):
        vddq = without[pair][1]
        a = [p for p in read_raw(os.path.join(without[pair][0], "sweeps.raw")) if p[0].startswith("DC")]
        b = [p for p in read_raw(os.path.join(with_[pair][0], "sweeps.raw")) if p[0].startswith("DC")]
        if len(a) != 2 or len(b) != 2:
            sys.exit(f"{pair}: expected two DC plots, found {len(a)} and {len(b)}")
        largest, share, where, inside = 0.0, 0.0, "", 0.0
        for (_, x), (_, y) in zip(a, b):
            if len(x["v(sweep)"]) != len(y["v(sweep)"]) or any(abs(p - q) > 1e-9 for p, q in zip(x["v(sweep)"], y["v(sweep)"])):
                sys.exit(f"{pair}: the sweeps' points differ")
            for name in ("i(vpd)", "i(vpu)", "i(voff)", "i(vdd_off)", "i(vss_off)"):
                for v, p, q in zip(x["v(sweep)"], x[name], y[name]):
                    if abs(p - q) > largest:
                        where = f"{name} at {v:.3f} V: {p * 1e3:.4f} and {q * 1e3:.4f} mA"
                    largest = max(largest, abs(p - q))
                    if 0.0 <= v <= vddq:
                        inside = max(inside, abs(p - q))
                    share = max(share, abs(p - q) / max(abs(p), abs(q), 1e-3))
        cpu = [float(open(os.path.join(e[pair][0], "cpu")).read().split()[0]) for e in (without, with_)]
        worst = max(worst, share)
        print(f"| {pair[0]} | {pair[1]} | {cpu[0]:.2f} | {cpu[1]:.2f} | {largest * 1e6:.3f} | {share * 100:.4f} | {where} | {inside * 1e6:.3f} |")
    print(f"\nlargest share over every pair: {worst * 100:.4f} %")


if __name__ == "__main__":
    main()
