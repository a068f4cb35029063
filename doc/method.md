# Method: composite current on a grid of fixtures

padtab writes each edge's V-t table and [Composite Current] table at a grid of fixtures, 50 ohm to V_fixture, and
its playback interpolates the composite current between them in V(PAD). The two-fixture 2EQ/2UK model alone held
V(PAD) at every load but not I(VDDQ) at loads between its fixtures, as the architecture's Accuracy risks describe.
This document gives the method as built and the study on buf_svt at tt_025C that chose it.

## The method as built

| part | choice |
|---|---|
| grid | V_fixture = one grid step below 0 V, 0 V, every grid step above it, VDDQ and one step above VDDQ; the step is 0.2 V in the class vddq_1v8 and 0.45 V in vddq_3v3, and a point less than half a step below VDDQ is left out |
| fixture transients | a rising and a falling instance at each V_fixture in the transient deck (templates/characterise.sp), stopped once every edge has settled |
| input edge | a ramp of 50 ps whose corners are rounded as parabolas over 5 ps in four segments, in the fixture transients and the bench's trains alike |
| start-up setting | the kit's own libs.tech/combined/spinit (`set ngbehavior=hsa`, `set ng_nomodcheck`) in every run's .spiceinit, and one thread |
| sweeps and C_comp | the DC sweeps and the AC analysis in the sweep deck (templates/sweeps.sp), which holds only its three instances and starts every point from the nodes of their operating point, solved first in the deck sweeps_op |
| gate timing | a rising and a falling instance on vfix1v5 and pkg in the transient deck, and the 0 V and VDDQ fixtures' own for vfix0 and vfixvddq; both output gates must settle before 0.25 D |
| ku and kd | 2EQ/2UK on the tables at 0 V and VDDQ, as in the two-waveform algorithm |
| composite current | at each instant, the term of the two fixtures whose pad trajectories of the edge in force bracket V(PAD), interpolated linearly in V(PAD); beyond the outermost trajectory on the side that an unfinished edge before leaves the pad (above while a rising edge is in force, below while a falling one is), the outermost term goes on along the [Pullup] table with the outermost pair's own share of it |
| term of a fixture | its superposed [Composite Current] table less the playback's own pullup, POWER Clamp and C_comp_pullup current at that fixture |
| C_comp | three-stated, PAD at VDDQ/2, 100 MHz, split by the rail that returns it |
| edge duration D | longest settling time of the four tables at 0 V and VDDQ, each toward the operating point of the opposite edge at its fixture |
| bench supply | A and OE of every transistor instance of the bench's trains and overdrive on sources of their own, as in the fixture transients, so that the compared I(VDDQ) is the VDDQ pin's current alone, which the [Composite Current] tables hold |

At tt_025C the grid of a 1.8 V buffer has twelve fixtures and that of a 3.3 V buffer ten. Every table is IBIS 5.0: a [Rising Waveform] and a
[Falling Waveform] at each V_fixture, each followed by its [Composite Current]. The .ibs [Notes] say that the
playback solves ku and kd from the 0 V and VDDQ tables and interpolates the composite current over all of them. A
reader that knows only the two-waveform algorithm can use the 0 V and VDDQ tables and leave the rest.

The fixture check of characterise runs at every fixture of the grid, both with PAD forced to the fixture's V-t table
(bound 0.5 % of the table's peak) and driving the fixture load (bound 5 %). The bench checks the grid against each
load before it runs (R16). A load whose far end is a fitted fixture, vfix0 and pkg, must find that fixture in the
grid. An unseen load, vfix1v5, must lie at least a quarter of its grid interval from both fixtures that bracket it.
With a step of 0.2 V, 1.5 V lies in the middle of the interval from 1.4 to 1.6 V at every supply of the corner
table, 1.62 to 3.6 V, so the unseen load is as far from the fitted points as the grid allows. The test
``bench::model_tests::the_grid_clears_every_load_at_every_corner_file`` runs the check on every corner file.

## Study

Every figure below is from buf_svt at tt_025C with ngspice-45, unless a row says otherwise. The grid runs are
`doc/study/grid.sh OUT 0.2 1.8 0.6` and `doc/study/grid.sh OUT 0.9 0.45` on commit 86f5333, which run `padtab
characterise --grid-step STEP` and the three benches in a copy of the project, and `doc/study/table.py` prints
their figures. Each cell gives the 0.8 D and 0.5 D trains. The characterise CPU time includes the fixture
transients and the fixture check, with the sweeps taken from the cache except for the first run of each script
(0.2 V and 0.9 V), which ran the sweeps too (about 25 s). The fixture check then ran as one deck. Splitting it
into parallel decks later (commit be2ae7d) moved no bench figure, and the signoff run of .ci/run on commit c4039e9
gave the 0.2 V row's figures to every digit.

| grid step (fixtures) | vfix0 vpad / ivddq (%) | vfix1v5 vpad / ivddq (%) | pkg vpad / ivddq (%) | characterise CPU (s) | .ibs (kB) |
|---|---|---|---|---|---|
| 1.8 V (2) | 1.31, 2.54 / 0.92, 0.94 | refused (R16) | 1.19, 2.30 / 0.94, 1.11 | 12 | 127 |
| 0.9 V (3) | 1.31, 2.54 / 0.92, 0.96 | 0.53, 1.25 / 10.21, 8.17 | 1.19, 2.30 / 0.94, 1.22 | 49 | 180 |
| 0.6 V (4) | 1.31, 2.54 / 0.92, 0.99 | 0.53, 1.25 / 5.47, 3.59 | 1.19, 2.30 / 0.94, 1.30 | 29 | 232 |
| 0.45 V (5) | 1.31, 2.54 / 0.92, 0.99 | 0.53, 1.25 / 2.37, 3.53 | 1.19, 2.30 / 0.94, 1.28 | 42 | 286 |
| 0.2 V (10) | 1.31, 2.54 / 0.92, 0.97 | 0.53, 1.25 / 2.13, 3.81 | 1.19, 2.30 / 0.94, 1.19 | 220 | 550 |

V(PAD) does not depend on the grid, because ku and kd come from the 0 V and VDDQ tables in every row. The bench
refuses vfix1v5 on the two-fixture grid, because 1.5 V lies 0.3 V from the 1.8 V fixture, within a quarter of the
1.8 V interval. On the unseen load the grid needs at least quarters of VDDQ: at 0.6 V the 0.8 D train misses by
5.47 %. Between 0.45 V and 0.2 V the vfix1v5 figures no longer fall, because the rest of the error is on the
over-clocked edges (see Limits). The grid of 0.2 V was chosen over 0.45 V for two reasons. The feasibility estimate
of the architecture's Accuracy risks gives up to 4.9 % for quarters of VDDQ on single edges into 33 ohm to 1.1 V and
100 ohm to 0.4 V, loads that the bench does not run, and 1.3 % for eighths. And a 0.45 V grid would put 1.5 V within
a quarter step of a fixture at 1.98 V (ff_n40C), which the bench refuses. The cost is the characterise time: the
fixture check holds twice as many playbacks, each with twice as many fixtures.

The reference document's comparison, An Effective Solution to Simulate Composite Current When Over-clocking
(section "Test Result 2"), reproduced on the 0.2 V grid: the plain superposition of the [Composite Current] tables
misses by 340 % and 319 % into 50 ohm to 0 V and by 232 % and 242 % into 50 ohm to 1.5 V, where the refined one
gives 0.92 % and 0.97 %, and 2.13 % and 3.81 %.

### The grid of the 3.3 V class

At 3.3 V a step of 0.2 V would make 17 fixtures a direction, and the fixture check grows as the square of that
number. A step of 0.4 V puts 1.5 V exactly a quarter of its interval from the fixture at 1.6 V, on the limit of the
bench's check, and 0.3 V puts a fixture on it. buf_g5v0d10v5 was characterised and benched at both candidates on
commit e1d4884, before its last resizing:

| figure | tt_025C, 0.45 V | tt_025C, 1/3 V | ss_100C, 0.45 V | ss_100C, 1/3 V |
|---|---|---|---|---|
| fixtures a direction | 8 | 11 | 8 | 10 |
| transient deck CPU (s) | 5.99 | 10.09 | 6.04 | 8.98 |
| fixture check CPU (s) | 3.70 | 7.46 | 4.13 | 7.02 |
| vfix1v5 vpad / ivddq, 0.5 D (%) | 3.00 / 4.42 | 3.00 / 4.43 | 4.26 / 5.85 | 4.26 / 5.75 |
| pkg vpad / ivddq, 0.5 D (%) | 3.21 / 3.62 | 3.21 / 3.62 | 4.85 / 4.67 | 4.85 / 4.67 |

The finer grid cost 1.7 to 2 times the CPU and moved no figure by more than 0.1 point, so the class vddq_3v3 takes
0.45 V. It puts 1.5 V 0.15 V above the fixture at 1.35 V, a third of its interval, at 3.0, 3.3 and 3.6 V. At
1.8 V the same step would put a fixture within a quarter step of 1.5 V at 1.98 V, so vddq_1v8 keeps 0.2 V.

### Thick-oxide devices

With the input ramps of the transient deck as they were then, with vertices 1, 10 and 100 fs after each corner, ngspice-45
crept on in steps of about 1e-18 s and never finished once a single sky130_fd_pr__nfet_g5v0d10v5 of 8 um or more
had its gate or drain on the ramp. It ran with a plain ramp, with the 10 and 100 fs vertices alone, and with
nfet_01v8, and reltol of 1e-3, abstol of 1e-12 and method=gear did not help. buf_g5v0d10v5 therefore gives every
device the kit's single-finger diffusion areas and perimeters (0.29 um a side), with which every deck runs. That
cure is not understood. Every transient of every template is therefore bounded by a count of 100,000 time points
(`deck::MAX_POINTS`), past which the run fails with an error; the largest deck of the bench takes about 9,000, and
a transient that creeps reaches the count within a minute of CPU. The output drains'
junctions also conduct past the rails beside the clamp diodes. At one point of the upward sweep past VDDQ Newton
fails at every corner and ngspice steps gmin or the sources, and at tt_025C and fs_025C only its transient
operating point converges (at a PAD of 4.2 V at fs_025C), so the sweep deck took 7 s and 54 s of CPU there
(signoff/pending).

The thick-oxide predriver is large for its gates to settle within 0.25 D (fan-out 1.6 at the NAND2 and 0.8 at the
NOR2, with OEB at the rail end of the NOR2 stack, since next to GN its switching kicked the small enable inverter
and left GN a tail of about 400 ps). It moves the pad through its capacitance as the input ramp starts. With the
input ramp's corners sharp, that rescaled ku and kd by up to 4.4 % at the start of an edge; with them rounded, the
solved ku and kd start every edge within 0.84 % of their DC values (see Edges that start before the last one has
ended).

### ku and kd from the pair that brackets the pad

`doc/study/variant.sh doc/study/bracketing_pair.patch OUT vfix1v5` builds a copy whose model carries only the
fixtures at 1.4 and 1.6 V, which bracket the 1.5 V load, so that ku and kd come from that pair. With
`STUDY_PAIR=0,0.2` and the loads vfix0 and pkg it carries the pair at 0 and 0.2 V instead. Each run gives the upper
bound of what per-pair coefficients can do on its loads, because each load lies within its pair's
trajectories. D comes from the pair's own tables, so the trains differ from those of the grid. The 1.4 and 1.6 V run
is of commit 8464140 and the 0 and 0.2 V runs of commit 2cdce92.

| pair (V) | D (ps) | load | vpad (%) | ivddq (%) | characterise CPU (s) | .ibs (kB) |
|---|---|---|---|---|---|---|
| 1.4, 1.6 | 983 | vfix1v5 | 0.98, 1.71 | 2.86, 4.79 | 30 | 127 |
| 0, 0.2 | 800 | vfix0 | 1.32, 2.36 | 0.62, 1.48 | 46 | 119 |
| 0, 0.2 | 800 | pkg | 1.17, 2.26 | 0.63, 1.40 | 46 | 119 |

Against the grid's figures above, per-pair coefficients did not better V(PAD) on the unseen load, and the composite
current of a single pair is worse there than that of the grid. On vfix0 and pkg the pair's D of 800 ps, the
settling of its slowest table, gives trains 22 % shorter, so those rows are not comparable figure for figure. ku
and kd stay with the 0 V and VDDQ tables, as the two-waveform algorithm takes them.

### C_comp in the driven states

`ngspice -b doc/study/c_comp_driven.sp` gives the split at VDDQ/2 and 100 MHz in each state:

| state | C_comp (fF) | pullup share (fF) | pulldown share (fF) |
|---|---|---|---|
| three-stated (written) | 3686.3 | 31.7 | 3654.6 |
| pulldown on | 3813.1 | 43.3 | 3769.9 |
| pullup on | 3697.1 | 39.0 | 3658.1 |

`doc/study/variant.sh doc/study/c_comp_driven.patch OUT vfix0 vfix1v5 pkg` writes the split averaged over the two
driven states (41.1 and 3714.0 fF) instead, run on commit 31ebc9a. It moved no figure by more than 0.2 percentage points: vfix0 vpad 1.29 and
2.36 %, ivddq 0.93 and 0.96 %; vfix1v5 vpad 0.51 and 1.24 %, ivddq 2.13 and 3.85 %; pkg vpad 1.27 and 2.23 %, ivddq
0.94 and 1.18 %. Its characterise took 241 s of CPU with the sweeps and wrote a .ibs of 550 kB, as the grid's.
The written C_comp stays the three-stated one, which IBIS defines.

### The predriver

The first grid runs used the predriver of the earlier netlist (NAND2 pull-ups of 10 um, NOR2 of two 6 um PMOS in
series and two 1.5 um NMOS, an input-capacitance fan-out of 7 and 6). With the 0.2 V grid it held I(VDDQ) into
50 ohm to 1.5 V on the 0.8 D train (vpad 1.84 %, ivddq 2.56 %) but not on the 0.5 D train (vpad 9.29 %, ivddq 5.85 %),
on the rising edges that start while the pad still falls. The same bench with the termination moved onto a fitted
fixture, 1.6 V and 1.8 V (a copy of the bench with V_TERMINATION changed), missed as far: vpad 9.60 % and 10.47 %,
so the miss was not the load's place between fixtures. A copy whose model carried only the fixtures at 1.4 and
1.6 V, as the patch above does, moved the 1.5 V figure only to 8.58 % on the earlier netlist.

`ngspice -b doc/study/gates.sp` shows why. It times each output gate to within 10 % of VDDQ of its final value and the
pad's crossing of the load's 1.13 V midpoint, from the start of the input ramp, into 50 ohm to 1.5 V:

| netlist | rising input: GP, GN, PAD (ps) | falling input: GP, GN, PAD (ps) |
|---|---|---|
| earlier predriver | 133, 218, 173 | 232, 316, 331 |
| doubled stacks | 138, 137, 163 | 139, 196, 258 |

The earlier NOR2 let GN reach its final value only after the pad had crossed its midpoint, so at the next input edge
of the 0.5 D train the pulldown gate was still moving. That is state inside the buffer that no superposition of pad
tables can carry, as the architecture's design intent for the predriver warns. Doubling both stacks (NAND2 pull-ups
to 20 um, both NOR2 branches to twice their width) lets both gates settle before the pad's midpoint in both
directions. The input-capacitance fan-out became 4.7 for the NAND2 and 3.0 for the NOR2, below the architecture's
figure of about 7, which did not give gates that settle within the pad's own edge for these stacks.

characterise now times the gates of every netlist at every corner, on every bench load and in both directions, in
its transient deck (src/gates.rs). A gate has settled when it stays within 10 % of VDDQ of its final value, which is
the gate's operating point in the opposite instance on the same load. Both gates must settle before the next input
edge of the 0.5 D train, a quarter of D after their own input edge, or characterise fails for that buffer and
corner. The pad's midpoint crossing is written beside them in BUFFER.report.txt. Settling before the pad's midpoint
is not required: into 50 ohm to 0 V the pulldown gate of buf_svt settles 51 ps after the pad crosses 0.5 V at
tt_025C and 79 ps after it at ss_100C, and every figure holds.

At the corners of the architecture's table buf_svt then missed ivddq_vfix1v5 on the 0.5 D train by 5.09 % at
both ss_100C and ff_n40C, with the composite term interpolated among superposed trajectories (the method before
The edge in force below). Its gates met the rule with 19 ps to spare at ss_100C. Stronger predriver stacks were
characterised at all five corners and benched on all three loads in scratch copies of the netlist, with the code
of the working tree that became commit 175db7a:

| predriver change | worst vpad (%) | worst ivddq (%), where |
|---|---|---|
| none (NAND2 fan-out 4.7, NOR2 3.0) | 2.92 | 5.09, ss_100C and ff_n40C vfix1v5 |
| both stacks x 1.5 | 2.91 | 4.73, ff_n40C vfix1v5 |
| every width x 1.25 | 2.74 | 4.60, ff_n40C vfix1v5 |
| NOR2 x 1.5 | 2.88 | 6.31, ff_n40C vfix1v5 |
| NAND2 x 1.5 | 3.00 | 4.57, ff_n40C vfix1v5 |
| NAND2 x 2 | 3.20 | 4.98, ff_n40C vfix1v5 |
| NAND2 x 2.5 | 3.21 | 5.55, ff_n40C vfix1v5 |
| NAND2 pull-ups x 1.25, series NMOS x 1.5 | 2.93 | 4.24, ff_n40C vfix1v5 |
| NAND2 pull-ups x 1, series NMOS x 1.5 | 2.94 | 4.55, ff_n40C vfix1v5 |
| NAND2 pull-ups x 1, series NMOS x 2 | 2.90 | 4.70, ss_100C vfix1v5 |
| NAND2 pull-ups x 1.25, series NMOS x 2 | 2.96 | 4.89, ss_100C vfix1v5 |

A stronger NAND2 pulls the pullup gate down faster on a rising edge, where the playback had lagged. A stronger NOR2
made the falling edges worse, and so did NAND2 pull-ups beyond 1.25 times. buf_svt took the row with the least
worst figure: NAND2 pull-ups of 25 um and series NMOS of 15 um, a fan-out of 3.5, with the NOR2 unchanged at 3.0.
buf_hvt and buf_lvt were sized in the same way for their own devices. buf_lvt's PMOS has a least length of 0.35 um,
so its output gate carries about 2.5 times the capacitance of buf_svt's, and its predriver was larger (fan-out 1.7
and 1.2). Six further sizings of buf_lvt's stacks moved its worst ivddq at ss_100C and ff_n40C between 4.9 and 7.4 %
without bringing both under 5 %, so buf_lvt stood at those two corners in signoff/pending until the changes below.

The corners ss_n40C, ss_125C and ff_125C take the ss and ff supplies to the ends of -40 to 125 C, and at each of
them every buffer's gates settle before the limit. buf_g5v0d10v5's NAND2 series NMOS are five fingers of 11.5 um,
1.15 times the earlier 10 um, at which its pullup gate settled 33.7 ps late at ss_125C into vfixvddq; it now
settles 3.1 ps before the limit there. With six fingers of 10 um, 1.2 times, ivddq_unterm at ff_n40C, a
signed-off row, rose from 4.98 to 5.16 %. buf_hvt's enable inverter is six times buf_svt's (12 and 6 um): with
buf_svt's, GN settled 8.9 ps late at ss_n40C while OEB gated the NOR2 pull-up next to GN, and with OEB at the rail
end, as below, and the NAND2 of before, the receiver's crossing on the open line at fs_025C missed by 16.8 %.

The NOR2 of the three 1.8 V buffers had A at the rail end of its PMOS stack and OEB next to GN. After each rising
edge the node between them, NB, floats below VDDQ at a level that depends on the time since that edge, and the next
falling edge recharges it from VDDQ. No fixture edge carries that charge, since each starts from its operating
point. Into 50 ohm to VDDQ at ss_n40C buf_svt's first falling edge from the settled high missed I(VDDQ) by 0.61 %,
while every falling edge after a rising one missed by 4.45 to 4.52 % on the 1.0 D train, and by 5.88, 7.0 and 8.5 % with
the NOR2 pull-ups 1.5, 2 and 3 times as wide. OEB now gates the pull-up at the rail end, so NB stays at VDDQ while
the buffer drives, as in buf_g5v0d10v5, and tests/series_stacks.rs checks that every stack of every netlist has
the enable at its rail end. The pulldown gate then settles sooner: 47.6 ps before the limit at buf_svt at ss_n40C,
where it settled 2.5 ps late with 6 um pull-ups and A at the rail end, and 15.8 ps before it at buf_hvt there.

On the open line I(VDDQ) still missed on falling edges. A wider NAND2 pull-up on A raises the pullup gate sooner,
and brought most of them within the bound. Each row is characterised and benched on the open line at the nine
trains outside CI, on commit 586e15b with OEB at the NOR2's rail end and the pull-up on A as given, at every corner
but those marked not run, where the run was stopped; the rows with A at the rail end are the run of commit 82f1e37
with the netlists of a029061, whose source differs only by a blank line in a test. The figure is the worst
ivddq_unterm over the nine trains (%), and stops marks a bench that stops because the receiver crosses its midpoint
at no edge of a train:

| buffer, pull-up on A | tt_025C | ff_n40C | sf_025C | fs_025C | ff_125C | ss_100C | ss_125C | ss_n40C |
|---|---|---|---|---|---|---|---|---|
| buf_svt, 25 um, A at the rail end as before | 6.61 | 9.04 | 7.68 | 6.36 | 5.74 | stops | stops | stops |
| buf_svt, 25 um | 6.29 | 7.57 | 7.09 | 5.59 | 5.97 | 6.26 | 5.96 | stops |
| buf_svt, 35 um, and 35 um on OE | 4.47 | 5.80 | 4.70 | 4.40 | 4.58 | 4.29 | 4.02 | not run |
| buf_svt, 40 um | 4.47 | 5.40 | 4.71 | 4.40 | 4.41 | 3.73 | 3.70 | stops |
| buf_svt, 50 um and 50 um on OE | 4.56 | 5.00 | 4.83 | 4.18 | 4.63 | 3.27 | 5.88 | stops |
| buf_lvt, 60 um, A at the rail end as before | 5.90 | 7.47 | 5.53 | 6.53 | 7.52 | stops | stops | 5.84 |
| buf_lvt, 60 um | 5.79 | 8.43 | 5.93 | 5.52 | 5.79 | 4.60 | 5.04 | 5.53 |
| buf_lvt, 90 um | 4.85 | 5.94 | 5.06 | 4.59 | 4.53 | 4.37 | 4.56 | 5.13 |
| buf_lvt, 105 um | 4.52 | 5.27 | 4.78 | 4.24 | 4.51 | 4.41 | 4.40 | 4.30 |
| buf_lvt, 120 um | 4.24 | 4.90 | 4.43 | 4.19 | 4.51 | 4.51 | 8.33 | 4.13 |
| buf_hvt, 26 um, series NMOS 13 um, A at the rail end as before | 10.74 | stops | 12.13 | 9.26 | 5.93 | stops | stops | stops |
| buf_hvt, 52 um, series NMOS 13 um | 4.84 | stops | 5.35 | 5.78 | 5.19 | stops | stops | stops |
| buf_hvt, 65 um, series NMOS 19.5 um | 4.62 | stops | 4.71 | 5.19 | 4.70 | stops | stops | stops |
| buf_hvt, 71.5 um, series NMOS 19.5 um | 4.63 | stops | 4.91 | 4.96 | 4.53 | stops | stops | stops |
| buf_hvt, 78 um, series NMOS 19.5 um | 4.78 | stops | 4.72 | 4.91 | 4.34 | stops | not run | not run |

buf_svt's pull-up on A is 40 um, its pull-up on OE still 25 um; at 50 um with 25 um on OE the receiver's crossing
at fs_025C missed by 6.01 %, and the 50 um row above misses it by 6.45 %. buf_lvt's is 105 um: at 120 um every
rising edge on the open line at ss_125C misses, from the first edge out of the settled state on. buf_hvt's is
71.5 um with series NMOS of 19.5 um: at 52 and 78 um the receiver's crossing at tt_025C missed by 5.38 and 5.10 %,
and 78 um with series NMOS of 26 um missed I(VDDQ) at tt_025C and fs_025C. buf_g5v0d10v5's pull-up on A 1.5
times as wide let its pullup gate settle past the limit at ss_125C, and with series NMOS 1.2 or 1.4 times as wide
as well, ivddq_unterm at ff_n40C, a signed-off row, rose to 5.61 or 7.22 %, so it is unchanged. The remaining
stops are receivers that turn short of their midpoint on the 0.5 D trains at ss, such as buf_svt at ss_n40C on the
0.5 D train from the low state, whose receiver peaks at 0.78 V against 0.81 V: its pullup there is about 77 ohm
into 50 ohm to 0 V, against 40 ohm at tt_025C. At ff_n40C buf_svt and buf_lvt still miss on falling edges (README,
Results).

### The edge in force

Each fixture's term is interpolated in V(PAD) between the two fixtures whose trajectories bracket the pad. The
trajectories were first superposed like the terms, with the I(T) = I(T) - I(0) shift. On an over-clocked edge the
superposed trajectory of a fixture is the sum of a rise that has not finished and a fall that has just begun. It
bears no relation to where that fixture's own pad would be, so the weights took the term from fixtures whose
pullup sat at another VDDQ - V(PAD). On buf_hvt at ff_n40C into 50 ohm to 1.5 V the falling edges of the 0.5 D train
missed by 7.63 %: 77 ps after the input the pad was at 1.50 V and still rising from the unfinished rise, matched
within 1 mV by the playback, while the playback's I(VDDQ) was 0.89 mA high on a window peak of 11.65 mA.

The term that the grid carries is the pullup's current at part gate drive less ku Ipu, and the gate drive follows
the last input edge. The playback now takes each fixture's trajectory from the edge in force alone, the last one
started, and steps to the next edge's own table at its start (`superpose::in_force`). The terms stay superposed.
A single edge, and the fixture check with it, sees no change. The benches of the three loads at the five corners,
run on the same models on commit 42fa33b, gave (worst vpad / worst ivddq over the three loads and both trains, %):

| buffer | corner | superposed trajectories | trajectories of the edge in force |
|---|---|---|---|
| buf_svt | tt_025C | 2.54 / 3.05 | 2.54 / 3.25 |
| buf_svt | ss_100C | 2.93 / 4.13 | 2.92 / 4.23 |
| buf_svt | ff_n40C | 2.14 / 4.24 | 2.14 / 2.61 |
| buf_svt | sf_025C | 2.90 / 3.38 | 2.90 / 3.37 |
| buf_svt | fs_025C | 2.38 / 2.81 | 2.38 / 3.11 |
| buf_lvt | tt_025C | 2.29 / 3.76 | 2.30 / 2.77 |
| buf_lvt | ss_100C | 3.61 / 7.03 | 3.61 / 6.56 |
| buf_lvt | ff_n40C | 2.31 / 5.81 | 2.31 / 5.37 |
| buf_lvt | sf_025C | 2.37 / 4.41 | 2.37 / 4.08 |
| buf_lvt | fs_025C | 2.76 / 4.52 | 2.76 / 4.24 |
| buf_hvt | tt_025C | 3.12 / 4.26 | 3.12 / 4.11 |
| buf_hvt | ss_100C | 3.47 / 4.63 | 3.47 / 4.20 |
| buf_hvt | ff_n40C | 4.29 / 7.63 | 4.29 / 3.93 |
| buf_hvt | sf_025C | 3.38 / 4.56 | 3.38 / 4.16 |
| buf_hvt | fs_025C | 3.02 / 4.12 | 3.02 / 4.03 |

V(PAD) does not depend on the term, because VDDQ is an ideal source. The same change made to ku and kd, which stay
superposed, made V(PAD) worse (buf_lvt at ss_100C into 50 ohm to 1.5 V, 3.61 % to 9.80 %), because the output
devices do carry the tail of the earlier edge. buf_lvt still misses at ss_100C and ff_n40C on the edges that follow
an unfinished one, where its playback pad lags the transistor's by 2 to 4 ps on a steep current slope.

### The kit's start-up setting

The kit's spinit files (libs.tech/combined and libs.tech/ngspice) set `ngbehavior=hsa` and `ng_nomodcheck`, and
signoff's own simulations run under them. padtab's decks set `wnflag=1` alone until R30, which gives the same
nf-versus-W convention but not the rest of the HSPICE mode. For a device whose width lies exactly on the edge of two
of the kit's width bins, the setting decides which bin it takes. buf_hvt's output PMOS (W = 5 um, L = 0.15 um) is
one: at ff its high level into 50 ohm to 0 V is 0.695 V under the kit's setting and 0.646 V with `wnflag=1` alone,
and the test ``buf_hvt_high_level_at_ff_n40c_is_the_kits`` of tests/second_simulation.rs holds the written model's
level (0.6947 V) to the first. Every run's .spiceinit is now the kit's file, read from the kit by `pool::spiceinit`,
followed by `set num_threads=1`, so no deck keeps another setting.

The setting changes how ngspice solves a DC sweep: it solves each point as a new operating point, starting from
the devices' junction guesses, where it otherwise starts from the point before. At ff_n40C the direct Newton
iteration from those guesses failed at every point of the 1.8 V buffers' sweeps, and dynamic gmin stepping ran at
each, so buf_hvt's sweep deck took 101.4 s of CPU, buf_lvt's 85.3 s and buf_svt's 79.1 s, against 1.9 s before
(characterise of every buffer at every corner without the nodesets, outside CI). A raised itl1, noopiter and a lower
itl1 brought buf_hvt's first sweep only from 52 s to 28, 19 and 25 s. Nodesets on the gates GP and GN alone did
not help (53 s), while nodesets on every node of the predriver brought it to 4.1 s. The sweep deck now takes its
nodesets from a deck of its own circuit, sweeps_op, that solves the operating point at the sweep's start and
writes every vector: each node inside the three instances becomes a `.nodeset`, the devices' internal nodes
(named with '#') left out (`extract::sweep_nodesets`). A nodeset only starts each point's iteration, which then
converges on the circuit's own solution. doc/study/sweep_nodesets.py compares the two sweep decks of every buffer
and corner from their caches, both under the kit's setting: from 0 V to VDDQ every current is the same to the
last bit, and beyond the rails they differ by at most 108 uA at 1.66 A (0.0065 %, within the deck's reltol of
1e-4). The sweep deck of buf_hvt at ff_n40C took 3.2 s with them. The sweep deck of buf_g5v0d10v5 at fs_025C
still takes about 82 s, as it did with `wnflag=1` alone, at one point past VDDQ where Newton, gmin stepping and
source stepping all fail (signoff/pending, padtab:budget:characterise_cpu).

### Trains at 0.65 D and the termination at VDDQ

A second implementation of the bench figures found signed-off models missing beside the bench's points (R31):
into 50 ohm to VDDQ on the 0.5 D train, and on the open line at 0.65 D. Every load then gained a train at 0.65 D
beside 0.8 D and 0.5 D, and a sixth load, vfixvddq, 50 ohm to VDDQ, the termination of a pseudo-open-drain
interface. It is the grid's fixture at VDDQ, so the bench requires that fixture in the grid as it requires 0 V for
vfix0 and pkg, and its gate timing reads the VDDQ fixture's own instances. Its rows are those of the timed loads:
vpad, ivddq and a plain stretch row.

In the characterise and bench of every buffer at every corner on commit 2d8493f (doc/results.md), every modelled
pair misses at least one of the new rows, and every miss is of I(VDDQ). Into vfixvddq 16 of the 19 modelled
pairs miss, by up to 10.66 % (buf_lvt at ss_100C), most on the 0.5 D train: on its rising edges at
buf_g5v0d10v5 and buf_lvt, whose edges start before the fall has ended, as the second implementation found, and
on its falling edges at buf_hvt and at buf_svt at ff_n40C and sf_025C. On the open line the 0.65 D train misses
on falling edges at eight pairs, by up to 7.21 % (buf_hvt at fs_025C), where the 0.8 D and 0.5 D trains pass at
all but buf_lvt at ff_n40C and fs_025C. buf_hvt at ff_n40C gives no vrx figure on the open line at 0.65 D: the
receiver does not cross its midpoint at any edge of that train, and the bench stops with that error.
buf_g5v0d10v5 at ss_100C writes no model, because its pullup gate settles 308.7 ps after a rising input into
vfixvddq, past the limit of 292.7 ps. The timing figures (vpad, vrx, wave) hold at every pair and load within
4.75 %. Every pair was left out of the models and of its configuration until the change below.

### Edges that start before the last one has ended

Every pair left out after R31 missed on an edge that starts while the one before it is still moving (R39).
`doc/study/overclock.py ROOT OUT CASE...` splits the I(VDDQ) error of one edge of a bench run. It runs the bench's
transistor deck again with the output devices' currents and gates written, the bench's playback deck with PAD
forced to the transistor's V(PAD), and one instance of the netlist that starts settled, takes that edge's input
ramp alone and has PAD forced to the same V(PAD). At the worst point of the edge's window the error then splits
into the share of V(PAD)'s lag (free playback less forced playback), the share of the pad's state (forced
playback less the settled instance on the same pad) and the share of what the interrupted edge leaves inside the
buffer (the settled instance less the transistor deck). Each share is a percentage of the window's peak, as the
ivddq figure is. The run below is of the worst ivddq edge of every load that missed at each pair, on the bench runs
of commit 2d8493f (buf_hvt at ff_n40C with its model written again from that run's cache):

| buffer | corner | load, train, edge | at (ps) | window peak (mA) | error | V(PAD) lag | pad's state | inside the buffer | ku played, transistor's |
|---|---|---|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | vfixvddq, 0.5 D, 6r | 50.0 | 36.05 | +5.06 | +0.15 | +5.07 | -0.16 | -0.118, 0.040 |
| buf_g5v0d10v5 | fs_025C | vfixvddq, 0.5 D, 4r | 50.0 | 21.46 | +7.70 | +0.24 | +7.84 | -0.39 | -0.101, 0.034 |
| buf_g5v0d10v5 | sf_025C | vfixvddq, 0.5 D, 6r | 50.0 | 20.91 | +9.33 | +0.29 | +9.29 | -0.26 | -0.131, 0.043 |
| buf_g5v0d10v5 | tt_025C | vfixvddq, 0.5 D, 2r | 50.0 | 21.40 | +8.28 | +0.34 | +8.22 | -0.28 | -0.116, 0.038 |
| buf_hvt | ff_n40C | vfixvddq, 0.5 D, 4r | 50.0 | 10.11 | +6.93 | +0.22 | +5.74 | +0.96 | -0.137, 0.165 |
| buf_hvt | fs_025C | unterm, 0.65 D, 7f | 44.8 | 9.60 | -7.21 | -4.55 | -1.11 | -1.55 | 0.953, 0.733 |
| buf_hvt | fs_025C | vfixvddq, 0.5 D, 1f | 124.2 | 6.06 | +5.66 | +0.51 | +4.31 | +0.84 | 0.028, -0.412 |
| buf_hvt | sf_025C | unterm, 0.65 D, 7f | 48.8 | 12.30 | -5.19 | -3.36 | -0.71 | -1.12 | 0.952, 0.856 |
| buf_hvt | sf_025C | vfixvddq, 0.5 D, 5f | 0.1 | 4.77 | -7.39 | +0.52 | -7.60 | -0.31 | 1.010, 1.066 |
| buf_hvt | ss_100C | vfixvddq, 0.5 D, 3f | 0.1 | 3.87 | -6.24 | +0.82 | -6.52 | -0.54 | 0.981, 1.069 |
| buf_hvt | tt_025C | unterm, 0.65 D, 7f | 47.8 | 11.13 | -6.26 | -3.90 | -1.09 | -1.27 | 0.937, 0.801 |
| buf_hvt | tt_025C | vfixvddq, 0.5 D, 5f | 0.1 | 5.09 | -6.11 | +1.06 | -6.83 | -0.34 | 1.005, 1.066 |
| buf_lvt | ff_n40C | unterm, 0.65 D, 5f | 65.8 | 31.59 | +6.22 | -0.04 | +6.30 | -0.04 | 0.278, 0.008 |
| buf_lvt | ff_n40C | vfix0, 0.5 D, 1f | 50.1 | 40.58 | +5.39 | -0.22 | +5.59 | +0.01 | 0.757, 0.540 |
| buf_lvt | fs_025C | unterm, 0.65 D, 5f | 0.1 | 15.86 | -5.40 | -2.95 | -2.22 | -0.24 | 1.000, 1.989 |
| buf_lvt | fs_025C | vfixvddq, 0.5 D, 4r | 98.8 | 15.70 | +7.26 | +0.80 | +6.39 | +0.07 | 0.605, 0.879 |
| buf_lvt | sf_025C | vfix1v5, 0.5 D, 4r | 50.0 | 16.05 | +5.35 | +0.03 | +3.65 | +1.66 | -0.116, 0.249 |
| buf_lvt | sf_025C | vfixvddq, 0.5 D, 4r | 50.0 | 14.22 | +8.56 | +0.05 | +6.60 | +1.91 | -0.116, 0.285 |
| buf_lvt | ss_100C | vfix1v5, 0.5 D, 4r | 50.0 | 9.02 | +8.50 | +0.07 | +9.97 | -1.53 | -0.053, 0.048 |
| buf_lvt | ss_100C | vfixvddq, 0.5 D, 4r | 50.0 | 7.95 | +10.66 | +0.09 | +12.31 | -1.75 | -0.053, 0.056 |
| buf_lvt | tt_025C | vfixvddq, 0.5 D, 6r | 49.8 | 15.51 | +5.66 | +0.03 | +7.75 | -2.12 | -0.094, 0.221 |
| buf_svt | ff_n40C | vfixvddq, 0.5 D, 7f | 0.1 | 6.90 | -7.03 | -2.53 | -4.36 | -0.13 | 1.012, 1.050 |
| buf_svt | fs_025C | unterm, 0.65 D, 7f | 39.8 | 9.28 | -5.43 | -3.38 | -1.21 | -0.85 | 0.953, 0.733 |
| buf_svt | sf_025C | unterm, 0.65 D, 7f | 42.8 | 10.99 | -5.02 | -3.15 | -0.89 | -0.98 | 0.960, 0.854 |
| buf_svt | sf_025C | vfixvddq, 0.5 D, 5f | 0.1 | 4.78 | -6.36 | -1.52 | -4.69 | -0.15 | 1.010, 1.088 |
| buf_svt | ss_100C | vfixvddq, 0.5 D, 4r | 134.8 | 6.48 | +6.24 | +0.69 | +5.37 | +0.18 | 0.651, 0.835 |
| buf_svt | tt_025C | unterm, 0.65 D, 7f | 40.8 | 10.13 | -5.26 | -3.31 | -0.93 | -1.02 | 0.962, 0.818 |

V(PAD)'s lag explains the larger share of every miss on the open line at 0.65 D but buf_lvt's at ff_n40C (2.95
to 4.55 points of 5.02 to 7.21 %) and at most 2.53 points elsewhere. What the interrupted edge leaves inside the buffer explains at most 2.1 points: both output gates start
each edge within 0.10 V and 5.3 % of VDDQ of their settled levels, as the gate timing of characterise requires, and the settled
instance driven along the transistor's pad trajectory draws what the transistor draws. The rest is the pad's state,
which the superposed tables did not carry for two reasons.

- After an unfinished fall the pad starts a rising edge above the trajectories of every fixture, and after an
  unfinished rise it starts a falling edge below them, where the playback held the outermost fixture's term and
  let ku times the [Pullup] table carry the rest. The played ku is the two-waveform solve's, right for V(PAD) but
  not for the supply current (An Investigation of the Gate Modulation Effect in IBIS Models, section
  "Conclusions"): on buf_lvt at ss_100C into vfixvddq, 110 ps into edge 4r, it is 0.50 where the transistor's
  PMOS carries 0.88 of the [Pullup] table, with the pad at 1.25 V against 1.02 V on the VDDQ fixture's trajectory.
  There the output PMOS is in its linear region, and the composite current falls by 10 mA/V with the pad, against
  5.4 mA/V between the two highest fixtures.
- 14 of the 27 worst points lie 0.1 ps or 50 ps after the input edge, at a corner of the input ramp. The sharp
  corner steps the predriver's displacement current by about 2 mA, which the fixture transient and the bench's
  transistor deck resolved differently: at the end corner of edge 4r above, the played table stood 0.85 mA above
  the transistor deck, and two transistor decks of that edge into other loads differed by 0.3 mA at the corner
  itself.

Two changes mend these, both in IBIS 5.0 tables that padtab writes. The grid gains a fixture one grid step below
0 V and one above VDDQ, each with its waveforms and [Composite Current] tables, whose trajectories bracket the pad
of an interrupted edge, and the input ramp of every table and every bench train gets corners rounded as parabolas
over 5 ps in four segments, so that the displacement current rises over the corner. ku and kd still come from the
0 V and VDDQ tables, and the .ibs [Notes] give the grid and the input.

Each change alone leaves most of the misses. `doc/study/variant.sh doc/study/sharp_corners.patch OUT LOAD...`
builds a copy with the corners sharp again, and `doc/study/grid_in_rails.patch` one without the fixtures past the
rails, with `STUDY_BUFFER` and `STUDY_CORNER` naming the pair. Both were run on commit 2473c29, and the first and
last rows are the runs of every pair on commits 2d8493f and ce07f9a (ivddq, worst over the three trains, %):

| model | buf_lvt ss_100C vfixvddq, vfix1v5 | buf_g5v0d10v5 tt_025C vfixvddq | buf_svt ss_100C vfixvddq | buf_hvt tt_025C vfixvddq, unterm | buf_svt tt_025C unterm | buf_lvt ff_n40C vfix0, unterm |
|---|---|---|---|---|---|---|
| before R39 | 10.66, 8.50 | 8.28 | 6.24 | 6.10, 6.26 | 5.26 | 5.39, 6.22 |
| fixtures past the rails, sharp corners | 9.19, 7.21 | 6.86 | 5.42 | 6.11, 6.27 | 5.28 | 3.06, 6.22 |
| rounded corners, grid within the rails | 10.23, 5.39 | 5.85 | 6.25 | 5.14, 5.69 | 4.61 | 5.40, 5.99 |
| both (R39) | 4.52, 4.09 | 4.99 | 4.28 | 5.14, 5.71 | 4.61 | 3.19, 5.99 |

On buf_lvt at ss_100C the fixture past VDDQ takes the error 110 ps into edge 4r from 0.77 mA to 0.27 mA, and the
rounded corners take the rest at the end of the ramp (doc/study/overclock.py on the sharp_corners run and on commit 2d8493f).
Reading the weights from pad trajectories superposed over the edges, as the terms are, in place of those of the
edge in force (`doc/study/superposed_trajectories.patch`, run the same way on commit 2473c29) made vfixvddq worse
at every pair tried: buf_lvt at ss_100C 10.35 %, buf_hvt at tt_025C 10.61 %, at sf_025C 9.28 % and at fs_025C
11.17 %, and buf_svt at tt_025C 9.24 %, so the trajectories stay those of the edge in force.

Every buffer at every corner was characterised and benched again on commit ce07f9a (doc/results.md). The worst
figure over all rows and the ivddq figures of the three loads where the misses were (%):

| buffer | corner | worst before (%) | worst after (%) | ivddq vfix1v5, unterm, vfixvddq before (%) | after (%) | in the models |
|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | 5.06 (ivddq_vfixvddq) | 4.61 (ivddq_unterm) | 3.12, 4.67, 5.06 | 3.11, 4.61, 4.19 | yes |
| buf_g5v0d10v5 | fs_025C | 7.70 (ivddq_vfixvddq) | 4.33 (ivddq_vfixvddq) | 3.79, 3.93, 7.70 | 3.61, 3.41, 4.33 | yes |
| buf_g5v0d10v5 | sf_025C | 9.33 (ivddq_vfixvddq) | 6.31 (ivddq_vfixvddq) | 4.48, 4.07, 9.33 | 3.78, 3.78, 6.31 | no |
| buf_g5v0d10v5 | ss_100C | no model | no model | –, –, – | –, –, – | no |
| buf_g5v0d10v5 | tt_025C | 8.28 (ivddq_vfixvddq) | 4.99 (ivddq_vfixvddq) | 3.80, 3.63, 8.28 | 3.03, 3.23, 4.99 | yes |
| buf_hvt | ff_n40C | 6.93 (ivddq_vfixvddq) | 5.77 (ivddq_vfixvddq) | 4.00, –, 6.93 | 3.28, –, 5.77 | no |
| buf_hvt | fs_025C | 7.21 (ivddq_unterm) | 6.54 (ivddq_unterm) | 4.03, 7.21, 5.66 | 4.23, 6.54, 5.39 | no |
| buf_hvt | sf_025C | 7.39 (ivddq_vfixvddq) | 6.40 (ivddq_vfixvddq) | 4.16, 5.19, 7.39 | 4.22, 4.59, 6.40 | no |
| buf_hvt | ss_100C | 6.24 (ivddq_vfixvddq) | 4.81 (ivddq_vfixvddq) | 4.20, 3.12, 6.24 | 4.52, 2.89, 4.81 | yes |
| buf_hvt | tt_025C | 6.26 (ivddq_unterm) | 5.71 (ivddq_unterm) | 4.11, 6.26, 6.10 | 4.23, 5.71, 5.14 | no |
| buf_lvt | ff_n40C | 6.22 (ivddq_unterm) | 5.99 (ivddq_unterm) | 2.55, 6.22, 4.04 | 2.41, 5.99, 3.46 | no |
| buf_lvt | fs_025C | 7.26 (ivddq_vfixvddq) | 4.27 (ivddq_unterm) | 2.64, 5.40, 7.26 | 1.86, 4.27, 4.17 | yes |
| buf_lvt | sf_025C | 8.56 (ivddq_vfixvddq) | 4.28 (ivddq_vfixvddq) | 5.34, 3.38, 8.56 | 2.79, 2.53, 4.28 | yes |
| buf_lvt | ss_100C | 10.66 (ivddq_vfixvddq) | 4.52 (ivddq_vfixvddq) | 8.50, 4.91, 10.66 | 4.09, 3.11, 4.52 | yes |
| buf_lvt | tt_025C | 5.66 (ivddq_vfixvddq) | 4.11 (ivddq_vfixvddq) | 2.90, 4.66, 5.66 | 2.54, 3.69, 4.11 | yes |
| buf_svt | ff_n40C | 7.03 (ivddq_vfixvddq) | 6.31 (ivddq_vfixvddq) | 2.60, 4.89, 7.03 | 2.75, 4.75, 6.31 | no |
| buf_svt | fs_025C | 5.43 (ivddq_unterm) | 5.28 (ivddq_unterm) | 3.09, 5.43, 4.02 | 2.54, 5.28, 3.13 | no |
| buf_svt | sf_025C | 6.36 (ivddq_vfixvddq) | 4.69 (ivddq_vfixvddq) | 3.34, 5.02, 6.36 | 2.51, 4.28, 4.69 | yes |
| buf_svt | ss_100C | 6.24 (ivddq_vfixvddq) | 4.28 (ivddq_vfixvddq) | 4.20, 3.12, 6.24 | 3.17, 2.82, 4.28 | yes |
| buf_svt | tt_025C | 5.26 (ivddq_unterm) | 4.61 (ivddq_unterm) | 3.22, 5.26, 4.83 | 2.69, 4.61, 4.09 | yes |

Eleven pairs then passed every row of the three trains, and no figure rose by more than 0.5 points. The same study on
the bench runs of commit ce07f9a, at the worst edge of each load that still misses:

| buffer | corner | load, train, edge | at (ps) | window peak (mA) | error | V(PAD) lag | pad's state | inside the buffer | ku played, transistor's |
|---|---|---|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | sf_025C | vfixvddq, 0.5 D, 4r | 46.3 | 20.91 | +6.31 | -0.02 | +7.04 | -0.71 | -0.076, 0.038 |
| buf_hvt | ff_n40C | vfixvddq, 0.5 D, 5f | 2.5 | 6.93 | -5.77 | -2.91 | -2.80 | -0.06 | 1.031, 1.050 |
| buf_hvt | fs_025C | unterm, 0.65 D, 5f | 92.5 | 9.04 | -6.54 | -0.09 | -6.53 | +0.08 | 0.057, 0.058 |
| buf_hvt | fs_025C | vfixvddq, 0.5 D, 1f | 122.6 | 6.11 | +5.39 | +0.28 | +4.27 | +0.84 | 0.028, -0.442 |
| buf_hvt | sf_025C | vfixvddq, 0.5 D, 5f | 2.7 | 4.63 | -6.40 | +0.50 | -6.11 | -0.79 | 1.014, 1.085 |
| buf_hvt | tt_025C | unterm, 0.65 D, 7f | 45.3 | 10.87 | -5.71 | -3.36 | -1.11 | -1.24 | 0.961, 0.814 |
| buf_hvt | tt_025C | vfixvddq, 0.5 D, 5f | 2.7 | 4.96 | -5.14 | +0.94 | -5.27 | -0.81 | 1.008, 1.085 |
| buf_lvt | ff_n40C | unterm, 0.65 D, 5f | 63.5 | 32.79 | +5.99 | -0.03 | +6.05 | -0.03 | 0.310, 0.047 |
| buf_svt | ff_n40C | vfixvddq, 0.5 D, 5f | 2.6 | 7.04 | -6.31 | -2.37 | -3.76 | -0.19 | 1.014, 1.059 |
| buf_svt | fs_025C | unterm, 0.65 D, 5f | 75.5 | 9.30 | -5.28 | +0.11 | -5.41 | +0.02 | 0.048, -0.009 |

Into vfixvddq the falling edges of buf_hvt and buf_svt at ff_n40C miss within 3 ps of their input edge. There the
pad's state share is a step of the played term when the edge starts: the pad, which lay between the trajectories
of the 1.8 V and 2.0 V fixtures of the rising edge, lies at the 1.6 V fixture's start on the falling edge, and the
superposed tails of the rising edge differ between those fixtures by 0.2 mA (buf_hvt at tt_025C). Carrying the
earlier edges' terms over to each fixture at an edge's start, as the playback read them at that fixture's starting
pad level (`doc/study/carried_terms.patch`, characterised and benched at every pair as commit acf38be), removes the
step but freezes the mix while the earlier edge still moves. It brought buf_svt at ff_n40C back (vfixvddq 6.31 %
to 4.14 %) and buf_svt at sf_025C from 4.69 % to 2.90 %, but took buf_hvt at ss_100C out (vfixvddq 4.81 % to
6.05 %, vfix1v5 4.52 % to 5.53 %), and raised buf_g5v0d10v5 at ff_n40C from 4.19 % to 4.88 %, so it was not kept.
Each edge's tail would have to be read among its own trajectories, which needs a second set of weights in every
instance and would raise the playback's cost further. On
the open line, buf_hvt at tt_025C still misses by V(PAD)'s lag, and buf_hvt at fs_025C, buf_svt at fs_025C and
buf_lvt at ff_n40C by the pad's state on the reflection's return, 60 to 95 ps into the edge. These pairs stand in
signoff/pending with their errors.

The change raised the cost of the playback. The two fixtures add four PWL sources and a weight to each instance,
and the falling table at one step above VDDQ has the least peak of the grid (2.73 mA for buf_svt at tt_025C
against 4.12 mA at VDDQ), which sets the vertex tolerance of the terms. The playback decks of a bench took a median
of 2.7 s of CPU against 2.1 s before, while the transistor deck, rid of the femtosecond vertices at the ramp's
corners, took 4.7 s against 5.6 s, so the median ratio rose from 0.38 to 0.59 (signoff/pending,
padtab:budget:playback_cpu). A coarser grid would win it back at a cost in accuracy. With `padtab characterise
--grid-step 0.35` on commit 2473c29 (eight fixtures at 1.62 V), buf_lvt at ss_100C gave vfixvddq 4.62 %, vfix1v5
4.12 % and vfix0 2.33 %, and the six benches of both pairs ratios of 0.36 to 0.42, but buf_svt at tt_025C missed the open line by 5.41 %, where the
0.2 V grid gives 4.61 %, so the step stays 0.2 V. The rounded corners also removed the rescaling at the start of an edge: the solved ku
and kd now start every edge within 0.84 % of their DC values, where they were 1.05 to 4.24 % off at eleven pairs.

### Trains at other periods and from the high state

The bench runs nine trains (R50): from the low state at 1.0, 0.8, 0.72, 0.65, 0.57 and 0.5 D, and from the high
state, with a falling edge first, at 0.8, 0.65 and 0.5 D. On the models that characterise writes on commit f7f20ae,
benched on commit e85033a, 18 of the 19 modelled pairs miss at least one row of the new trains, and one,
buf_g5v0d10v5 at ff_n40C, passes every row; the continuation below brought two more within every row.
`doc/study/overclock.py` on the worst edge of nine of them, run the same way as the tables above:

| buffer | corner | load, train, edge | at (ps) | window peak (mA) | error | V(PAD) lag | pad's state | inside the buffer | ku played, transistor's |
|---|---|---|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | sf_025C | vfixvddq, 0.5 D from high, 1r | 46.2 | 20.77 | +6.71 | -0.00 | +7.42 | -0.71 | -0.073, 0.039 |
| buf_hvt | fs_025C | unterm, 0.72 D, 7f | 49.9 | 20.90 | -4.95 | +0.67 | -4.25 | -1.37 | 0.835, 0.836 |
| buf_hvt | sf_025C | unterm, 0.65 D from high, 4f | 113.5 | 2.73 | -10.83 | +0.09 | -11.07 | +0.15 | 0.038, -0.445 |
| buf_hvt | sf_025C | vfixvddq, 0.5 D from high, 6f | 4.0 | 4.63 | -5.75 | +0.47 | -5.40 | -0.82 | 1.017, 1.114 |
| buf_hvt | tt_025C | unterm, 0.65 D from high, 4f | 110.5 | 2.99 | -9.37 | -0.04 | -9.59 | +0.26 | 0.036, -0.509 |
| buf_lvt | ff_n40C | unterm, 0.72 D, 7f | 15.5 | 12.56 | -7.75 | -5.08 | -2.27 | -0.41 | 1.014, -1.366 |
| buf_lvt | fs_025C | unterm, 0.5 D from high, 5r | 91.5 | 14.27 | +7.21 | +0.49 | +6.64 | +0.09 | 0.504, 0.842 |
| buf_lvt | tt_025C | unterm, 0.5 D from high, 5r | 92.5 | 14.38 | +6.21 | +0.35 | +5.75 | +0.11 | 0.641, 0.949 |
| buf_svt | tt_025C | unterm, 0.65 D from high, 6f | 4.3 | 4.77 | -5.85 | -4.08 | -1.20 | -0.57 | 1.010, 1.437 |

What the interrupted edge leaves inside the buffer stays within 1.4 points, as before. Three mechanisms remain, and
the third is mended below.

- On the open line the falling windows of buf_hvt peak at the predriver's 3 mA. 110 ps into edge 4f at tt_025C the
  pad falls through 1.754 V at 2.95 V/ns, between the trajectories of the 1.6 V and 1.8 V fixtures, which fall at
  1.15 and 0.58 V/ns there. The buffer's supply current depends on the pad's slope as well as on its level.
  `doc/study/slope.py`, run on the case folder that `doc/study/overclock.py` wrote from the bench of commit
  60076bc, forces the pad of a settled buffer, which takes that edge's input alone, along ramps through a level at
  that instant:

  | pad (V) | I(VDDQ) at -10, -3, 0, +3, +10 V/ns (mA) | coupling between those slopes (fF) |
  |---|---|---|
  | 1.754 | 4.118, 3.178, 2.425, 1.813, 1.134 | 134, 251, 204, 97 |
  | 1.2 | 2.494, 2.155, 1.889, 1.697, 1.361 | 48, 89, 64, 48 |
  | 0.8 | 2.390, 2.085, 1.904, 1.728, 1.424 | 43, 60, 58, 43 |
  | 0.4 | 2.384, 2.104, 1.930, 1.761, 1.481 | 40, 58, 56, 40 |

  The model's C_comp_pullup is 46.9 fF. Near VDDQ the pad couples to the supply through 100 to 250 fF, and the
  term, read in V(PAD), carries the slope of the fixtures' trajectories at that level, about 1.0 V/ns there. The
  pad's 1.9 V/ns beyond it, at 160 to 200 fF beyond C_comp_pullup, gives 0.3 to 0.4 mA, where the playback
  misses by 0.28 mA. The grid's tables cannot tell the slope from the level: `doc/study/slope_fit.py` fits the
  twelve terms of the playback that `padtab playback` of commit 60076bc writes for one falling edge of that model,
  at each time, in V(PAD), its square and its slope, and gives couplings of 4.4 to 5.3 pF from 20 to 80 ps after
  the edge's start, 0.4 to 1.5 pF from 110 to 140 ps and 11 fF at 200 ps, because across the grid the trajectories' slope follows their level. A second family of tables that moves the pad at
  other rates through the same levels would separate them, such as waveforms with a C_fixture, which IBIS 5.0
  allows. That is not built.
- Where the pad stands above VDDQ on the reflection's return as a falling edge starts, the pullup is fully on and a
  few mV of V(PAD) move I(VDDQ) through its on resistance: buf_svt at tt_025C, 4.3 ps into edge 6f, with the
  playback's pad 4.6 mV high, and buf_svt at ff_n40C, whose 16.69 % is 0.5 mA on a window peak of about 3 mA, 5 ps
  into edge 7f of the 0.72 D train with the pad 7.5 mV high.
- After an unfinished fall a rising edge starts with the pad above the trajectory of every fixture (buf_lvt at
  tt_025C, 92.5 ps into edge 5r: pad 1.32 V, the 2.0 V fixture's trajectory 1.12 V), where the outermost term was
  held and the played ku carried the rest. The output PMOS there carries 0.95 of its [Pullup] table and the solved
  ku is 0.64.

The playback now carries the term beyond the outermost trajectory on that side, above them while a rising edge is
in force and below them while a falling one is, along the [Pullup] table: the term there is the outermost one less
the share times the table's current at the pad less that at the outermost trajectory. The share less ku is the
difference of the outermost pair's terms over the difference of the table's current at their pads, since each term
holds what the pullup draws beyond ku times the table, and the share is held to 0 up to 1.1 of the table. A pair
whose currents there differ by less than 1 % of the table's largest current between the rails gives no share
(`playback::beyond_*` and `playback::the_term_goes_on_along_the_pullup_table_beyond_the_outermost_trajectories`).
The same continuation past both outermost trajectories, whatever the edge in force, had failed buf_hvt's loaded
fixture check of the falling table at VDDQ + 0.2 V at four corners (6.9 % against 5 %). On the side of the
unfinished edge alone every fixture check passes at every pair, in the characterise of every buffer at every
corner on commit 60076bc, and its bench gave (worst figure over the nine trains, %):

| buffer | corner | load | before (commit e85033a) | after (commit 60076bc) |
|---|---|---|---|---|
| buf_g5v0d10v5 | tt_025C | unterm, vfixvddq | 5.37, 5.59 | 4.89, 4.58 |
| buf_g5v0d10v5 | sf_025C | unterm, vfixvddq | 6.45, 6.71 | 5.44, 5.40 |
| buf_lvt | sf_025C | unterm | 5.93 | 4.72 |
| buf_lvt | tt_025C | unterm | 6.21 | 5.27 |
| buf_lvt | fs_025C | unterm | 7.21 | 6.03 |
| buf_hvt | ff_n40C | vfixvddq | 5.34 | 4.74 |
| buf_hvt | ss_100C | vfixvddq | 5.16 | 4.75 |

No other figure of doc/results.md, every train of every load of the 15 pairs there, rose by more than 0.05 points. In that run buf_g5v0d10v5 at tt_025C and buf_lvt at sf_025C
passed every row. Its bench fed OE from the compared VDDQ source (R52); with the VDDQ pin's current alone buf_lvt at
sf_025C misses on the open line by 5.53 % (README, Results). At buf_lvt at tt_025C the 0.5 D train from the high state went from 6.21 to 4.83 % and the
0.72 D train, whose misses are falling edges of the first kind, stays at 5.27 %.

In that run V(PAD)'s crossing missed at ss_100C on the first rising edge of the 0.5 D train from the high state
(buf_hvt into vfixvddq by 8.23 %): that edge starts 284 ps into a fall from the settled high, and the pads turn 31
and 39 mV below the 1.27 V midpoint, so a difference of 8 to 17 mV on the way up moves the crossing by about 10 ps.
On the open line at ss_100C the receiver never fell through its midpoint on the 0.5 D train from the high state (it
stayed between 1.00 and 1.80 V for buf_svt), so that bench stopped with the error that a train without a crossing
gives. With the predrivers of The predriver above, buf_hvt's crossing into vfixvddq at ss_100C is within 3.04 %
and the open-line bench at ss_100C gives figures at buf_svt and buf_lvt, but it still stops at buf_hvt (README,
Results).

### The burst on the open line

On the open line the bench also runs the 0.5 D train from the low state for 64 edges (`load::BURST`). Over its
first tens of edges the line's reflections build up, and later edges start from pad levels that no train of eight
edges reaches: at buf_svt at ff_125C the first falling edges start with the pad at 0.9 V, and from the 18th edge
on they start at about 2.0 V, above VDDQ. Its figures reach their verdict within 64 edges: every pair whose burst
of 128 edges ran to its end, on a copy of commit b3a582f whose burst length was set through the environment, gave the same verdict on the burst as
at 64 edges, though buf_lvt at tt_025C rose from 12.70 to 14.01 % and buf_hvt at ff_125C from 13.33 to 14.37 %,
and the playback decks of six pairs at the ss corners passed 100,000 time points before their end.

`doc/study/overclock.py` with `STUDY_EDGES=1` at the worst edge of two pairs that miss, on the bench run of commit
9fee354 (README, Results), in the columns of the tables above (%):

| buffer | corner | edge | at (ps) | window peak (mA) | error | V(PAD) lag | pad's state | inside the buffer | worst edge with PAD forced |
|---|---|---|---|---|---|---|---|---|---|
| buf_svt | ff_125C | 35f | 13.5 | 4.99 | -18.40 | -13.97 | -3.79 | -0.64 | 8.35 (27f) |
| buf_hvt | ff_125C | 63f | 58.5 | 15.42 | -13.33 | -0.44 | -12.39 | -0.50 | 13.09 (63f) |

At buf_svt the pad near VDDQ, where the pullup conducts in its linear region, turns a V(PAD) difference of 15 mV
into most of the error, on a window peak of 5 mA; the played V(PAD) stays within 1.8 % of VDDQ. With PAD forced to
the transistor's V(PAD) the falling edges from the 17th to the 37th still miss by 5.48 to 8.35 %. At buf_hvt the
pad's state gives nearly all of it: the line's reflection pulls the pad down from above VDDQ as the falling edge
starts, faster than any fixture's pad moves then, and at the worst point a settled buffer driven along that pad
draws 1.9 mA more than the terms read among the fixtures' trajectories. The forced error grows with the burst, from 0.61 % on the
first falling edges to 13.09 % on the last. The pairs that miss the burst stand in signoff/pending.

### Clamps past the rails

The three timed loads keep PAD between the rails, so two more loads judge the clamps where they conduct. On the
open line (unterm) the pkg package drives a 50 ohm line of 0.5 ns that ends in a 2 pF receiver. Its edges are timed
at the receiver, where each window opens one line delay after its input edge (R22), and V(PAD) is judged by its
largest difference from the transistor netlist as a share of VDDQ. The open line rings the pad by a few hundred
millivolts past a rail, not far enough to reach a clamp's forward current, so the overdrive load drives the far
end of the pkg line through 50 ohm from a source that goes from 0 V to 3 VDDQ, then to -2 VDDQ and back to 0 V,
each step over 2 ns and held for 2 ns. Three instances of the buffer take the same source: three-stated, driving
high and driving low. Their playbacks are the written model with ku = kd = 0 (the clamps and C_comp alone), and
with the settled state of a falling and of a rising edge held (ku = 1 and kd = 1). Each instance is one record,
and its I(VDDQ) error is a share of its own peak, because the steps that take the pad below ground draw almost
nothing from VDDQ. The bench reads each clamp's current from its table at the three-stated pad's highest and lowest
voltage and fails below 1 mA. buf_svt at tt_025C reaches 2.82 V and -1.05 V there, where the tables give 51.5 mA
and 51.1 mA.

The source's steps were chosen from ngspice decks of the three states of buf_svt at tt_025C, run outside padtab
with the tables of the model written on commit b6e5f16 played at fixed ku and kd and holds of 3 ns. The driving-low instance, pushed past VDDQ, is the hard
one: its I(VDDQ) is the power clamp's current alone, and the transistor netlist's pad lags the playback's by about
20 mV on the steep part of the clamp's knee, because the pad lifts the pulldown's gate through its gate-drain
capacitance against the NOR2 pullups that hold it.

| source step | wave, driving low (%) | ivddq, driving low (%) | ivddq, three-stated (%) |
|---|---|---|---|
| 0.5 ns | 2.34 | 17.6 | 3.0 |
| 1 ns | 1.85 | 7.6 | 1.7 |
| 2 ns | 1.26 | 2.4 | 0.8 |

With the NOR2 pullups five times as wide, the 0.5 ns step gave 0.77 % and 6.9 %. The bench steps over 2 ns, and
the faster steps stand in signoff/pending as padtab:overdrive:source_ramp.

Both loads first stopped where a clamp comes back from forward bias. With the kit's ground clamp diode drawn with
its perimeter, a transient that returned it from forward bias crept at steps of a few attoseconds with the diode
at 0.100 V forward (pw2nd_05v5) or 0.146 V (pw2nd_11v0), near half the built-in potential of its sidewall (0.2 V
and 0.29 V), where ngspice changes its formula for the sidewall charge. Nine of 30 single-state overdrive decks of
buf_svt at tt_025C under gear integration, with steps of 0.1 ns to 2 ns, three states and line thresholds of 1
and 2, stopped that way. On three of them, trapezoidal integration, gmin of 1e-10 or 1e-9, abstol of 1e-5, chgtol
of 1e-16 and reltol of 1e-3 each left at least two stopped, and rshunt, maxord of 2 and trtol of 1 did not cure
the one on which they were tried. Seven of the nine ran to their end with the perimeter left out. The ground clamps of the four netlists are now drawn without perimeter,
which leaves out a sidewall of about 0.1 fF against the pad's 3.6 pF. With that, the open line of buf_g5v0d10v5 at
ff_n40C and the overdrive of buf_svt at tt_025C still stopped, with a time step of 1.25e-24 s at the enable node of
a static instance, under the default trapezoidal integration, and both ran with gear, so both loads' decks and
their playbacks integrate with gear.

## The playback's cost

The playback is worth having only if it runs well below the transistor netlist that it stands for. Each instance
carries ku, kd and, for every fixture, a pad trajectory and a composite-current term as PWL sources. ngspice makes
every vertex of every PWL source a breakpoint and cuts its step to a tenth of the next interval there, so sources
with vertices of their own multiply the time points. Before the change the vfix0 bench's playback deck took 64 s of
CPU against 13 s for its transistor deck, with 63,255 time points against 7,028, as issue 16 gives them for a clean
clone of f549d13.

| part | choice |
|---|---|
| vertex times | one set for every source of an instance, picked from the union of the tables' own times (src/vertices.rs) |
| tolerance of a played table | half of its table budget: a trajectory 0.025 % of the swing of the edge in force, a term 0.1 % of that edge's table peak at its fixture, ku and kd 0.05 mA at the largest I-V current |
| ku in I(VDDQ) | its error times the pullup's current at each fixture's pad held to a quarter of the composite-current budget at that fixture's peak |
| held at every edge | the input edges' times are always vertices |
| maximum step | 20 ps in the fixture check, where no step spans a bend of a source, since every vertex is a breakpoint; 1 ps in the bench, the step of its transistor decks |
| weight hold | written only for a pair of fixtures whose trajectories come within 2 mV of each other |
| bench decks | one playback deck a train, since the trains' vertices differ |
| plain superposition | on a fourth pin of the same instance, as the plain sum less the refined one, which the refined weights interpolate |

Every played table stays within its budget together with the written table's own error: the bench adds the
written interpolation error of BUFFER.report.txt to the worst that the shared times put on each kind of table and
stops with an error if the sum leaves the budget. It prints both, as `resample_iv_ma`, `resample_vt_pct` and
`resample_it_pct`, beside `playback_vertices`, the CPU of the transistor deck and of the two playback decks and
their ratio (`cpu_transistor_s`, `cpu_playback_s`, `cpu_playback_ratio`). The fixture check reads the playback at
the dense table's points as well as at its own, so a sparse simulation cannot step over a miss.

A pair of fixtures whose trajectories never come within 2 mV never takes the hold branch, whose conditional and RC
cost about a quarter of the deck's CPU in a trial on the vfix0 playback deck of four instances. A term's vertices were the most numerous, and the
least peak of the falling edge at V_fixture VDDQ (1.95 mA) sets its tolerance there.

`doc/study/variant.sh doc/study/playback_step.patch OUT vfix0 vfix1v5 pkg` with `STUDY_STEP` set, on commit
442956a, gave the maximum step's effect. The benches ran beside other jobs on the development machine, so the CPU
figures are indicative only.

| maximum step | vfix0 ivddq (%) | vfix1v5 vpad / ivddq (%) | pkg ivddq (%) | playback CPU of the three benches (s) |
|---|---|---|---|---|
| 1 ps | 0.611, 0.983 | 0.541, 1.249 / 2.088, 3.651 | 0.691, 1.194 | 5.1 |
| 5 ps | 0.611, 0.983 | 0.542, 1.248 / 2.087, 3.651 | 0.691, 1.194 | 3.5 |
| 20 ps | 0.611, 0.983 | 0.542, 1.248 / 2.087, 3.651 | 0.691, 1.194 | 3.5 |
| 100 ps | 0.611, 0.983 | 0.542, 1.248 / 2.087, 3.651 | 0.691, 1.194 | 3.3 |

From 5 ps up the breakpoints alone set the steps. That study ran vfix0, vfix1v5 and pkg only, whose figures did not
move from 1 to 100 ps, and 20 ps was kept for the fixture check, which plays into the fixtures' own 50 ohm. On the
open line a step finer than 20 ps raised the I(VDDQ) error: at buf_lvt at sf_025C the 0.5 D train from the high
state gave 4.32 % at 20 ps and 5.83 % at 1 ps, past the bound (the benches of every pair on commits 9fee354 and
2745444), because the pad rings with the line's reflections after the last input edge, where no vertex of the
playback's sources bounds the step. The bench therefore plays every load at 1 ps, its transistor decks' step; at
buf_hvt at sf_025C the worst figure of the open line's nine trains of eight edges moved from 4.85 to 4.88 % with the playback at
0.5 ps. In the signoff run of the clean-clone .ci/run of commit e728c0b the two playback decks of a bench took 0.9 to
1.2 s against 2.4 to 2.8 s for its transistor deck, whose kit now loads in a fraction of a second (see Limits), so
the ratio of 0.34 to 0.42 misses its budget of 0.2 and stands in signoff/pending. The playback steps about five
times in each interval of its vertex times, because ngspice cuts its step to a tenth of the next interval at every
breakpoint, and the terms' tolerance at the least peak, 1.95 mA on the falling edge at V_fixture VDDQ, sets most
of the 1,263 vertices of the 0.8 D train.

### Input ramp corners

A sharp corner of the input ramp steps the predriver's displacement current at once (about 2 mA out of VDDQ at the
end of a rising input of buf_lvt at ss_100C), and each simulation spreads the step over its own first step after
the corner. Collinear vertices 1, 10 and 100 fs after each corner made both decks resolve it within a femtosecond,
but the value at the corner itself still differed by up to 0.85 mA between the fixture transient and the bench's
transistor deck, which is how the worst ivddq edges of R39 came to lie at 0.1 ps and 50 ps after their input edge.
The ramp's corners are now rounded (see Edges that start before the last one has ended), so the current rises over
5 ps and both decks resolve it with their 1 ps maximum step.

## Limits

The rest of the error is on the over-clocked edges of the 0.5 D train, which start while the pad is still moving
from the edge before. Each edge's ku, kd and composite-current term are superposed in time with the
I(T) = I(T) - I(0) shift, so such an edge sees the output devices in states that no fixture table holds. The grid
does not reach that error, and neither did per-pair ku and kd. Reading the term among the trajectories of the edge
in force halved it where the superposed trajectories had misplaced the pad, but buf_lvt, whose 0.35 um PMOS and
large predriver interact most with the edge before, still misses at ss_100C and ff_n40C by up to 6.6 %. A buffer
whose output gates are still moving at the next edge misses on V(PAD) as well, which the gate timing of
characterise now refuses before any bench runs.

The grid's cost grows as the square of its fixtures in the fixture check, which runs a playback of every fixture
with the terms of all of them. At ten fixtures, with an empty cache and `--jobs 2`, the check as one deck took 171 s
of the 252 s of CPU of `padtab characterise`; as twenty decks, one for each edge and fixture, it took 59 s of 130 s.
A cold characterise of that revision took 114 s of CPU and 66 s on two cores, against the budget of 20 s
(signoff/pending), because every deck ran the full 12 ns at a 1 ps step, though the edges settle within about 1 ns.

The transient deck stops 400 ps after the last edge has settled. Each deck of the fixture check stops
400 ps after its own edge has settled. The margin of 400 ps was chosen from the 12 ns records of buf_svt at tt_025C, in
which every edge was within 0.05 % of its swing of its final value (the V-t table budget) at most 372 ps after it
entered its 0.5 % band, and its composite current within 0.04 % of its peak after 250 ps. The tables hold their
last value beyond their end, so that is what the early stop leaves out. The same kit deck run to 12 ns without the
early stop gave every settling time within 0.003 ps, the written V-t tables within 0.0008 % of their swing and the
composite-current tables within 0.003 % of their peak. The sweep step is 5 mV. When the sweeps shared the kit deck
with every fixture instance it was raised from 2 mV, and linear interpolation of the 2 mV sweep between points 4
to 6 mV apart stayed within 6 % of the local I-V table budget, with the written I-V tables moved by at most
0.041 mA, at a point of the [POWER Clamp] table beyond the rail.

When one kit deck held every instance for every analysis, its load held most of its CPU: in a run of
15.9 s with `rusage` between its analyses, about 10 s went to loading the kit's models and expanding the 23 buffer
instances, 2.1 s to the DC sweeps, 0.2 s to the AC analysis and 3.4 s to the transient (1,595 time points). Most of
that load was ngspice's `.lib` call, which reads the includes of every section of the kit library and keeps one:
an operating point of buf_svt took 5.4 s with `.lib sky130.lib.spice tt` and 0.2 s with the lines of the tt section
itself, at the same currents to every printed digit. The decks now hold the section's own lines, its includes named
by absolute path (`spice::kit_section`), and `spice::tests::the_expanded_kit_section_gives_the_lib_call_s_operating_point`
compares the two at ss_100C. The bench's transistor deck takes the same lines where signoff does not give its
header.

Each revision below ran `padtab characterise --jobs 2` of buf_svt at tt_025C with an empty cache on the
development machine. The first two rows are the means of four runs each, taking turns, and the others single
runs, pinned to two cores where other jobs ran on the machine. CPU is in seconds, the total being the user and
system time of `padtab characterise` with its ngspice runs, as /usr/bin/time gives it.

| revision | sweeps | fixture transients | kit deck | fixture check | total | wall |
|---|---|---|---|---|---|---|
| before the kit deck (a09da92) | 21.5 | 33.7 | | 48.4 | 104.5 | 59.1 |
| kit deck (d47da2b) | | | 17.0 | 12.5 | 30.0 | 23.8 |
| shared playback vertices (70a822c) | | | 12.7 | 3.9 | 16.8 | 14.9 |
| resolved ramp corners (3a8d962) | | | 14.5 | 5.1 | | |
| the kit section's own lines (71a7425) | | | 9.0 | 5.3 | 14.7 | 12.1 |

The fixture check's decks are playbacks, so the shared vertex times of the playback brought them from 12.5 s to
3.9 s. The collinear vertices after each ramp corner added about 2 s to the kit deck and 1.2 s to the fixture check
(see Input ramp corners).

A DC sweep solves every instance of its circuit at each point, so the kit deck's sweeps grew with the fixtures and
with the four gate-timing instances. For buf_svt at ff_n40C, where the sweeps converge slowest, they took 7.3 s of
an 18.6 s kit deck, and 0.6 s in a deck of their three instances alone. The sweeps and the AC analysis now run in
the sweep deck (templates/sweeps.sp) beside the transient deck, a second load of the kit section at about 0.2 s.
In the clean-clone .ci/run of commit 64d0a9c, on two cores, the 13 configured buffers and corners took on average
0.74 s (sweep deck), 5.56 s (transient deck) and 4.66 s (fixture check) of CPU, and buf_svt at ff_n40C 13.5 s in
all, the most of any.
