"""Prints the study figures of each run folder as a Markdown table row."""
import pathlib
import sys


def values(path):
    out = {}
    for line in path.read_text().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            out[name.strip()] = value.strip()
    return out


for folder in map(pathlib.Path, sys.argv[1:]):
    time = values(folder / "time.txt")
    cells = [folder.name]
    for load in ("vfix0", "vfix1v5", "pkg"):
        path = folder / f"bench_{load}.txt"
        if not path.exists():
            cells.append("not run")
            continue
        figures = values(path)
        if f"vpad_{load}_0p8d_pct" not in figures:
            cells.append("failed")
            continue
        pair = lambda name: "{} / {}".format(
            *(f"{float(figures[f'{name}_{load}_{train}_pct']):.2f}" for train in ("0p8d", "0p5d")))
        cells.append(f"{pair('vpad')}; {pair('ivddq')}; {pair('ivddq_plain')}")
    cpu = sum(float(x) for x in time.get("characterise_cpu_s", "nan nan").split())
    cells.append(f"{cpu:.0f}")
    cells.append(f"{int(time.get('ibs_bytes', '0')) // 1000}")
    print("| " + " | ".join(cells) + " |")
