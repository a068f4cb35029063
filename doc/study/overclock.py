#!/usr/bin/env python3
"""Study of R39: where the I(VDDQ) error of an over-clocked edge comes from.

Reads the bench run folders of a padtab build (build/runs/CORNER/BUFFER/bench_LOAD) and, for each
case BUFFER:CORNER:LOAD:TRAIN:EDGE, where TRAIN is the train's label (0p5d, 0p65d_fall, ...), runs
three decks in OUT/CASE:

  sensed  the bench's transistor deck with a 0 V source in series with the source of the output
          PMOS and of the output NMOS, and the output gates written
  forced  the bench's playback deck of that train with PAD forced to the sensed deck's V(PAD)
  edge    one instance of the netlist that starts settled and takes only this edge's input ramp,
          with PAD forced to the same V(PAD)

The playback's error at the worst point of the edge's window, Iplay - Iref, splits into the share
of V(PAD)'s lag, Iplay - Iforced, and the share of the playback's own elements at the transistor's
V(PAD), Iforced - Iref. The second splits again: Iforced - Iedge is what a buffer that starts
settled draws on the same pad trajectory and the tables do not give (the pad's state), and
Iedge - Iref is what the interrupted edge leaves inside the buffer besides the pad (its gates and
predriver). The played ku is printed beside the transistor's own, its PMOS current over the
[Pullup] table at its own V(PAD), and the output gates beside their settled levels at the edge's
start.

    python3 doc/study/overclock.py ROOT OUT CASE...

STUDY_EDGES=1 also prints the ivddq score of every edge of the train with PAD forced, and
STUDY_TRACE=STEP_PS the records of the case's edge every STEP_PS.

ROOT is a copy of the project whose build folder holds the bench runs of every case.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sweep_nodesets import read_raw  # noqa: E402


def plot(path, name):
    for title, vectors in read_raw(path):
        if title.startswith(name):
            return {key: np.array(value) for key, value in vectors.items()}
    sys.exit(f"{path}: no plot {name}")


def sensed_netlist(text, buffer):
    """the netlist with a 0 V source at the output PMOS's source and the output NMOS's source"""
    text, pmos = re.subn(r"^XMP PAD GP VDDQ VDDQ", "Vsense_pu VDDQ SP 0\nXMP PAD GP SP VDDQ", text, flags=re.M)
    text, nmos = re.subn(r"^XMN PAD GN VSSQ VSSQ", "Vsense_pd SN VSSQ 0\nXMN PAD GN SN VSSQ", text, flags=re.M)
    if pmos != 1 or nmos != 1:
        sys.exit(f"{buffer}: output devices not found as XMP and XMN")
    return text


def ngspice(folder, deck, spiceinit):
    """runs a deck under the bench run's own start-up file"""
    with open(os.path.join(folder, "deck.sp"), "w") as out:
        out.write(deck)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{folder}: ngspice exited with {result.returncode}")


def input_points(deck, train):
    match = re.search(rf"^va_{train} a_{train} 0 pwl\((.*?)\)", deck, re.M)
    values = [float(x) for x in match.group(1).split()]
    return values[0::2], values[1::2]


def input_starts(deck, train):
    times, levels = input_points(deck, train)
    starts = []
    for i in range(1, len(times)):
        if levels[i] != levels[i - 1] and (i < 2 or levels[i - 1] == levels[i - 2]):
            starts.append(times[i - 1])
    return starts


def pullup_table(ibs):
    """the [Pullup] table's typical column, VDDQ - V(PAD) against the current into the pin"""
    text = open(ibs).read()
    # the keyword at the start of a line: the [Notes] name [Pullup] too
    block = text.split("\n[Pullup]", 1)[1].split("[", 1)[0]
    rows = [line.split() for line in block.splitlines() if line.strip() and not line.lstrip().startswith("|")]
    voltage = np.array([float(row[0]) for row in rows])
    current = np.array([float(row[1]) for row in rows])
    order = np.argsort(voltage)
    return voltage[order], current[order]


def run_case(root, out, case):
    buffer, corner, load, train, edge = case.split(":")
    edge = int(edge)
    bench = os.path.join(root, "build", "runs", corner, buffer, f"bench_{load}")
    folder = os.path.join(out, case.replace(":", "_"))
    sensed_folder, forced_folder = os.path.join(folder, "sensed"), os.path.join(folder, "forced")
    os.makedirs(sensed_folder, exist_ok=True)
    os.makedirs(forced_folder, exist_ok=True)

    # sensed transistor deck: the bench's own, with the sensed netlist
    transistor = os.path.join(bench, f"transistor_{train}")
    deck = open(os.path.join(transistor, "deck.sp")).read()
    include = re.search(r"^\.include (\S+/tests/cases/\w+\.spice)$", deck, re.M)
    netlist = sensed_netlist(open(include.group(1)).read(), buffer)
    with open(os.path.join(sensed_folder, "netlist.spice"), "w") as out_file:
        out_file.write(netlist)
    deck = deck.replace(include.group(0), ".include netlist.spice")
    extra = f" i(v.x{train}.vsense_pu) i(v.x{train}.vsense_pd) v(x{train}.gp) v(x{train}.gn)"
    deck = re.sub(r"^(write train\.raw .*)$", lambda m: m.group(1) + extra, deck, flags=re.M)
    spiceinit = os.path.join(transistor, ".spiceinit")
    ngspice(sensed_folder, deck, spiceinit)
    reference = plot(os.path.join(sensed_folder, "train.raw"), "Transient")
    t_ref = reference["time"]
    v_ref = reference[f"v(pad_{train})"]
    i_ref = -reference[f"i(vdd_{train})"]
    i_pu = reference[f"i(v.x{train}.vsense_pu)"]
    gp, gn = reference[f"v(x{train}.gp)"], reference[f"v(x{train}.gn)"]

    # the bench's own transistor record, to show that the sense sources change nothing
    bench_ref = plot(os.path.join(transistor, "train.raw"), "Transient")
    i_bench = np.interp(t_ref, bench_ref["time"], -bench_ref[f"i(vdd_{train})"])

    # forced playback deck: PAD follows the sensed V(PAD)
    play_deck = open(os.path.join(bench, f"playback_{train}", "deck.sp")).read()
    head, tail = play_deck.split("xplay pad vddq 0 vddq_plain playback\n", 1)
    control = tail[tail.index(".control") :]
    pwl = " ".join(f"{t:.12e} {v:.9e}" for t, v in zip(t_ref, v_ref))
    forced = head + "xplay pad vddq 0 vddq_plain playback\nvforce pad 0 pwl(" + pwl + ")\n\n" + control
    forced = re.sub(
        r"^write playback\.raw .*$",
        "write playback.raw v(pad) i(vdd) v(xplay.ku_weight) v(xplay.kd_weight)",
        forced,
        flags=re.M,
    )
    # the forced source has a vertex at every time point of the sensed deck, each a breakpoint,
    # so the playback deck's point limit is left out
    forced = re.sub(r"^stop after .*$", "", forced, flags=re.M)
    forced = re.sub(r"^if length\(time\) ge .*?^end$", "", forced, flags=re.M | re.S)
    ngspice(forced_folder, forced, spiceinit)

    # edge deck: this edge alone from the settled state, PAD forced as above
    edge_folder = os.path.join(folder, "edge")
    os.makedirs(edge_folder, exist_ok=True)
    times, levels = input_points(deck, train)
    starts = input_starts(deck, train)
    begin = starts[edge]
    # the last edge's window runs to the end of the record, as the bench's does
    end = starts[edge + 1] if edge + 1 < len(starts) else float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    before = levels[times.index(begin)]
    own = [(0.0, before)] + [(t, v) for t, v in zip(times, levels) if begin <= t < end]
    head = deck.split("* input, supply")[0]
    vddq = float(re.search(rf"^vdd_{train} vddq_{train} 0 dc (\S+)", deck, re.M).group(1))
    single = (
        head
        + f"va a 0 pwl({' '.join(f'{t:.12e} {v:.9e}' for t, v in own)})\n"
        + f"vdd vddq 0 dc {vddq}\nxedge a vddq pad vddq 0 {buffer}\nvforce pad 0 pwl({pwl})\n"
        + ".control\nset filetype=binary\n"
        + f"tran 1e-12 {end:.9e} 0 1e-12\nwrite edge.raw i(vdd)\nquit\n.endc\n.end\n"
    )
    ngspice(edge_folder, single.replace(".include netlist.spice", f".include {os.path.abspath(sensed_folder)}/netlist.spice"), spiceinit)
    single_edge = plot(os.path.join(edge_folder, "edge.raw"), "Transient")
    played_forced = plot(os.path.join(forced_folder, "playback.raw"), "Transient")
    played = plot(os.path.join(bench, f"playback_{train}", "playback.raw"), "Transient")

    at = lambda record, name: np.interp(t_ref, record["time"], record[name])  # noqa: E731
    i_play = -at(played, "i(vdd)")
    v_play = at(played, "v(pad)")
    i_forced = -at(played_forced, "i(vdd)")
    ku = at(played_forced, "v(xplay.ku_weight)")

    i_edge = -at(single_edge, "i(vdd)")

    # window of the edge: its input edge to the next
    window = (t_ref >= begin) & (t_ref <= end)
    peak = np.max(np.abs(i_ref[window]))
    error = np.where(window, i_play - i_ref, 0.0)
    k = int(np.argmax(np.abs(error)))

    # the transistor's own ku: its PMOS current over the [Pullup] table at its V(PAD)
    voltage, current = pullup_table(os.path.join(root, "build", "models", corner, f"{buffer}.ibs"))
    table = np.interp(vddq - v_ref, voltage, current)
    with np.errstate(divide="ignore", invalid="ignore"):
        ku_ref = np.where(np.abs(table) > 1e-4, -i_pu / table, np.nan)

    lag = i_play - i_forced
    own = i_forced - i_ref
    pad_state = i_forced - i_edge
    inside = i_edge - i_ref
    share = lambda x: 100 * x[k] / peak  # noqa: E731
    first = int(np.searchsorted(t_ref, begin))
    print(
        f"| {buffer} | {corner} | {load} | {train} | {edge} | {(t_ref[k] - begin) * 1e12:.1f} | {peak * 1e3:.2f} "
        f"| {share(error):+.2f} | {share(lag):+.2f} | {share(own):+.2f} | {share(pad_state):+.2f} | {share(inside):+.2f} "
        f"| {(v_play[k] - v_ref[k]) * 1e3:+.1f} | {ku[k]:.3f} | {ku_ref[k]:.3f} "
        f"| {gp[first]:.3f}, {gn[first]:.3f} | {100 * np.max(np.abs(np.where(window, i_bench - i_ref, 0))) / peak:.2f} |"
    )
    if os.environ.get("STUDY_EDGES"):
        # the ivddq score of every edge with PAD forced, each window from its input edge to the next
        scores = []
        for k, start in enumerate(starts):
            stop = starts[k + 1] if k + 1 < len(starts) else t_ref[-1]
            inside = (t_ref >= start) & (t_ref <= stop)
            worst = np.max(np.abs(i_forced - i_ref)[inside]) / np.max(np.abs(i_ref[inside]))
            scores.append(f"{k}{'rf'[k % 2] if levels[0] == 0 else 'fr'[k % 2]}:{100 * worst:.2f}")
        print("  forced playback, ivddq by edge (%): " + " ".join(scores))
    if os.environ.get("STUDY_TRACE"):
        step = float(os.environ["STUDY_TRACE"]) * 1e-12
        for t in np.arange(begin, end, step):
            j = np.searchsorted(t_ref, t)
            print(
                f"  {(t - begin) * 1e12:6.1f} ps vref {v_ref[j]:.4f} vplay {v_play[j]:.4f} iref {i_ref[j] * 1e3:7.3f} "
                f"iplay {i_play[j] * 1e3:7.3f} iforced {i_forced[j] * 1e3:7.3f} iedge {i_edge[j] * 1e3:7.3f} "
                f"ku {ku[j]:.4f} ku_ref {ku_ref[j]:.4f} gp {gp[j]:.3f} gn {gn[j]:.3f}"
            )


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    root, out = sys.argv[1:3]
    print(
        "| buffer | corner | load | train | edge | worst at (ps) | window peak (mA) | error (%) | V(PAD) lag (%) "
        "| own elements (%) | pad's state (%) | inside the buffer (%) | Vplay - Vref (mV) | ku played "
        "| ku of the transistor | GP, GN at the edge's start (V) | sense sources (%) |"
    )
    print("|---" * 17 + "|")
    for case in sys.argv[3:]:
        run_case(root, out, case)


if __name__ == "__main__":
    main()
