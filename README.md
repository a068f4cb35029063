# padtab

padtab re-characterises output buffers at a process, supply and temperature corner of the sky130 kit and writes
IBIS 5.0 models with composite supply current, together with an ngspice playback netlist built from each written
.ibs file. A correlation bench runs the playback and the transistor netlist side by side on trains of edges faster
than the buffer settles and prints the errors. The findings of the design review and the test or run that covers
each are in doc/design_review.rst.

## On a fresh machine

The main job, on the embedded default (corner tests/cases/corners/tt_025C.toml and every buffer of the list
tests/cases/buffers.toml), writes the models of build/models/tt_025C/ that signoff/pending does not leave out:

    cargo run --release -- characterise

At tt_025C signoff/pending leaves buf_lvt and buf_g5v0d10v5 out (see Results), so the main job writes the models of
buf_svt and buf_hvt.

The tests:

    cargo test --release

CI runs `bash .ci/run`, which installs what is missing, runs the tests, builds each buffer's models at the corners
of its signoff configuration, signs off every buffer that keeps a corner (the planted faults are in buf_svt's
configuration),
writes the report and prints signoff/pending.

## Buffers and corners

Each buffer is a netlist of its own in tests/cases, listed with its supply class in tests/cases/buffers.toml. All
four are two-stage push-pull drivers of about 40 ohm at tt_025C with about 3.6 pF at the pad and clamp diodes of
their supply class behind a poly ballast. Their output gate nets are named GP and GN, which characterise times.
The corners are tests/cases/corners/*.toml: the five of the architecture's table, and ss_n40C, ss_125C and ff_125C,
which take the ss and ff supplies to the ends of -40 to 125 C, the normal range of a corner.

| buffer | devices | class | corners signed off | left out (signoff/pending) |
|---|---|---|---|---|
| buf_svt | nfet_01v8, pfet_01v8 | vddq_1v8 | tt_025C, sf_025C, fs_025C | ff_n40C, ff_125C, ss_n40C, ss_100C, ss_125C |
| buf_lvt | nfet_01v8_lvt, pfet_01v8_lvt | vddq_1v8 | none | every corner |
| buf_hvt | nfet_01v8, pfet_01v8_hvt | vddq_1v8 | tt_025C, sf_025C | fs_025C, ff_n40C, ff_125C, ss_n40C, ss_100C, ss_125C |
| buf_g5v0d10v5 | nfet_g5v0d10v5, pfet_g5v0d10v5 | vddq_3v3 | none | every corner |

A buffer and corner whose model misses a bound is left out of the models and of its configuration,
signoff/BUFFER.toml, and stands in signoff/pending as padtab:left_out:BUFFER/CORNER with its measured error.
characterise reads those rows and builds no model of such a pair, and removes the model that an earlier run wrote of
it, unless `--with-left-out` asks for it; such a model then gives the row's reason in its [Notes]. The pairs left
out miss I(VDDQ) on the open line, or V(PAD)'s crossing on the 0.5 D trains, or their open-line bench stops because
the receiver crosses its midpoint at no edge of a train (see Results). In each predriver stack of every netlist the
enable gates the device at the rail end, so that the node inside the stack does not float while the buffer drives
(tests/series_stacks.rs). The test tests/temperature_ends.rs characterises every
buffer at ss_n40C, ss_125C and ff_125C and fails unless each pair writes a model or stands in signoff/pending for a
gate that settles late. .ci/run
characterises and signs off each buffer only at the corners of its configuration, and fails if a configuration
without a corner lacks a left-out row for any corner file or an open row for any of its faults. tests/cases/extrapolation/tt_150C.toml is a corner past 125 C that only the test
tests/pairs.rs uses.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread a run, under the kit's own start-up file (libs.tech/combined/spinit) |
| sky130A kit in $PDK_ROOT (default /opt/pdk) | libs.tech/combined/sky130.lib.spice |
| Rust (cargo) | padtab itself |
| Python 3 with venv | the test tests/independent_parser.rs, which makes build/venv with ecdtools and pyibis-ami (versions in tests/ibis_parsers.*.txt) and reads every written .ibs with both |
| signoff | the project's sign-off: `signoff run signoff/BUFFER.toml`, one configuration a buffer on the shared loads and rows of signoff/loads.toml |

Only a last line of `SIGNOFF PASS` from signoff is signed off. Parts of the mission not built yet and figures not
yet met stand in signoff/pending, each with its reason, and no release is cut while it holds a row.

## Commands

| command | does |
|---|---|
| `padtab characterise [--corner F]... [--buffers F] [--buffer NAME]... [--jobs N] [--launcher CMD] [--cache DIR] [--grid-step V] [--pending F] [--with-left-out]` | leaves out each pair that the pending list (default signoff/pending) names in a padtab:left_out row, and for the others runs the sweep deck templates/sweeps.sp (its operating point, then the DC sweeps and AC analysis) and the transient deck templates/characterise.sp (fixture transients on the grid and the gate timing) for each buffer of the list, or each one named, at each corner, writes BUFFER.ibs, BUFFER.sp, BUFFER.report.txt and BUFFER.interpolation.txt, and runs the fixture check on them |
| `padtab bench --load vfix0\|vfix1v5\|pkg\|unterm\|vfixvddq\|overdrive [--buffer NAME] [--corner F] [--jobs N]` | correlation bench against the transistor netlist, figures on stdout and in build/report/data/; under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST |
| `padtab report [--run TEXT]` | writes build/report/report.md and an SVG histogram for each figure and interpolation term, and prints the misses by buffer, corner and term; with `--run` also build/report/results.md, the summary of doc/results.md, naming the run |
| `padtab playback MODEL.ibs --edges 1e-9:r,2e-9:f [--plain] --out F` | playback subcircuit for any edge list |

characterise keeps the saved vectors of each ngspice run in build/cache, under the SHA-256 of the deck, the
.spiceinit, the ngspice version and every model file that the deck reaches. The deck names the netlist relative to
its run folder, so a copy of the project hits the same entries. A second run on a full cache takes under a second. An entry
records the process, temperature and buffer supply of its run, and the writer refuses one that differs from the
corner being written. A damaged entry is removed and run again. The bench never uses the cache, because it is the
sign-off's own simulation.

`--corner` can be given more than once. Every buffer is built at every corner in one pool of `--jobs` ngspice runs:
the sweep and transient decks of all buffer-corner pairs first, then the fixture-check decks of all of them. A pair
that fails leaves build/models as it was, with the model of an earlier run if there is one, and the other pairs are
still written. The written model must name its
pair's buffer and corner, and every cache entry that built it must be of that pair. characterise prints the CPU of
each deck that it ran, or `cached`, and writes the CPU of the sweep deck, of the transient deck and the summed CPU
of the fixture check into BUFFER.report.txt as `cpu_sweeps_s`, `cpu_transients_s` and `cpu_fixture_check_s`. A cache entry keeps the CPU of the run that made
it, which a cache hit reports. These are benchmark figures and no bound is placed on them.

One build folder serves one characterise at a time. characterise takes build/locks/build.lock, and a second
characterise, or a bench, started beside it stops at once with an error that names the running process and its
command line. Benches share that lock, so the loads and corners of a signoff run can be benched side by side, and
each takes a lock of its own buffer, corner and load. The kernel releases the lock of a process that is interrupted
or killed, and the next run takes over the holder file that it left, saying so. A pair's model files are written to
build/runs/CORNER/BUFFER/model and renamed into build/models only after the fixture check has passed and the report
is written, the .ibs last. An interrupted run therefore leaves the model of an earlier run whole, or none where there
was none, and a failed pair's files stay in its model folder under build/runs. A run stopped among the four renames
leaves build/models/CORNER/BUFFER.commit, which the bench refuses and the next characterise completes. Every input
is checked before a file is touched (the corner files, the buffer list and its netlists, the kit and its section of
each process, the grid against every bench load, and the cache, build and models folders), so a mistake leaves build
as it was. A corner's name must be a word of letters, digits and underscores, its temperature above absolute zero
and each supply below twice its class's nominal voltage. Every error names the file or option and the cause, and a
failed ngspice run quotes the first error line of its log (R33).

Each edge is written at a grid of fixtures, 50 ohm to V_fixture at one grid step below 0 V, 0 V, every grid step,
VDDQ and one step above VDDQ, each with its [Composite Current] table. The step is 0.2 V in the supply class
vddq_1v8 (twelve fixtures at 1.8 V) and 0.45 V in vddq_3v3 (ten at 3.3 V). The fixtures past the rails hold the pad
where an edge that starts before the one before it has ended moves it (R39). `--grid-step` sets another step, which
must give at most 100 fixtures, IBIS 5.0's limit of waveform tables a direction, and at least three from 0 V to
VDDQ, and must keep every bench load clear of the fixtures as below (R37). The playback solves ku and kd from the 0 V and VDDQ tables, carries each fixture's
composite-current term and interpolates it at run time by where V(PAD) lies between the fixtures' pad trajectories
of the edge in force, the last one started. Where the pad lies beyond the outermost trajectory on the side that an
unfinished edge before leaves it, above them while a rising edge is in force and below them while a falling one is,
the term goes on along the [Pullup] table with the outermost pair's own share of that table. doc/method.md gives the method and the study that chose it. The bench refuses a grid
that lacks a load's fitted fixture or that puts an unseen load within a quarter of a grid interval of a fixture.
The fixture check (templates/fixture_check.sp, one deck for each edge and fixture) holds every model written to
that: a one-edge playback with PAD forced to each fixture's V-t table must draw that fixture's simulated composite
current within 0.5 % of its peak, and driving the fixture load itself within 5 %. A miss is an error of
characterise, which then puts no new model of that buffer in build/models. The figures stand in BUFFER.report.txt as
`composite_forced_*` and `composite_loaded_*`.

characterise also reads each written .ibs back and writes the worst interpolation error of its tables against the
dense data into BUFFER.report.txt (`iv_interpolation_ma`, `vt_interpolation_pct`, `it_interpolation_pct` and
`clamp_interpolation_pct`) and every point's error into BUFFER.interpolation.txt. The clamp term covers both clamp
tables from -VDDQ to 0, where each clamp conducts forward, as a share of the larger of the current and 10 mA, so its
bound of 1 % is 0.1 mA or 1 % of the simulated current, whichever is larger. A model that misses any of the four
bounds is refused in the same way as one that misses the fixture check.

The playback puts every PWL source of an instance (ku, kd, and each fixture's pad trajectory and composite-current
term) on one set of vertex times, picked from the tables' own times so that each played table stays within half
of its table budget. ngspice makes every vertex a breakpoint, so shared vertices keep the time points few, and the
playback's maximum step is 20 ps. The bench runs the transistor deck and one playback deck for each train, whose
instance also carries the plain superposition on a fourth pin. In the transistor decks of the trains and the
overdrive, A and OE are driven by sources of their own, as in characterise, so that the source whose current is
compared as I(VDDQ) feeds the VDDQ pin alone (`bench::tests::every_compared_supply_feeds_the_vddq_pin_alone`). It stops with an error if a written table's own
interpolation error and what the shared vertices add leave the table budget, and prints both. It prints the CPU of
the transistor deck and of the playback decks and their ratio (`cpu_transistor_s`, `cpu_playback_s`,
`cpu_playback_ratio`), which `padtab report` tables beside the figures. The budget of the ratio is 0.2. doc/method.md
gives the design and the study of the step.

Every run's .spiceinit is the kit's own libs.tech/combined/spinit (`set ngbehavior=hsa`, `set ng_nomodcheck`),
read from the kit, and `set num_threads=1` (R30). The sweep deck holds the three instances of the DC sweeps and the
AC analysis alone, because a DC sweep solves every instance of its circuit at each point. Under the kit's setting
ngspice solves each DC point afresh from its junction guesses, so a deck sweeps_op of the same circuit first solves
the operating point at the sweep's start, and the sweep deck sets every node inside the three instances to it as a
`.nodeset` (R36, doc/method.md, The kit's start-up setting). The transient deck holds a rising and a falling instance at every
fixture and, for the gate timing, at vfix1v5 and pkg (vfix0 is the 0 V fixture). Both decks take the kit section's
own lines, which load in about 0.2 s. The input ramp starts at 100 ps, time zero of every table, and runs 50 ps
with each corner rounded as a parabola over 5 ps in four segments, in the transient deck and in the bench's trains
alike, so that the predriver's displacement current rises over the corner rather than stepping (R39). The playback
refuses an edge list in which an edge starts within the input ramp of the one before. The transient stops once
every edge has stayed within 0.5 % of its swing of its final value for 400 ps, checked every 100 ps, and at 12 ns at
the latest. The final value of an edge is the operating point of the opposite instance at the same fixture, where
the transient starts. A record that ends outside that band is run again to 12 ns without the early stop, and
characterise fails for that buffer and corner if it still does. Each deck of the fixture check runs until its own
edge has settled at its fixture, plus the same 400 ps. Every transient of every template fails once it has taken
100,000 time points, because the pool has no time-out and a transient can creep at femtosecond steps.

Both output gates must come within 10 % of VDDQ of their final value before the next input edge of the 0.5 D
train, a quarter of D after their own input edge, on every bench load and in both directions, or characterise
fails for that buffer and corner. BUFFER.report.txt gives each gate's settling time and the pad's midpoint crossing
as `gate_GATE_LOAD_DIRECTION_ps` and `pad_midpoint_LOAD_DIRECTION_ps`, beside `gate_limit_ps`.

| load | bench | seen by the fit |
|---|---|---|
| vfix0 | 50 ohm to 0 V | the fixture at 0 V |
| pkg | R_pkg 0.25 ohm, L_pkg 2 nH, C_pkg 0.5 pF at the pin, a 50 ohm line of 0.5 ns, 50 ohm to 0 V; V(PAD) at the die pad | no |
| vfix1v5 | 50 ohm to 1.5 V, between the fixtures at 1.4 and 1.6 V (vddq_1v8) or 1.35 and 1.8 V (vddq_3v3) | no |
| unterm | the pkg package and line, left open at a 2 pF receiver; edges timed at the receiver (vrx), V(PAD) by its waveform (wave) | no |
| vfixvddq | 50 ohm to VDDQ, the termination of a pseudo-open-drain interface | the fixture at VDDQ |
| overdrive | the pkg package and line, its far end driven through 50 ohm to 3 VDDQ and -2 VDDQ, with the buffer three-stated, driving high and driving low; V(PAD) by its waveform and I(VDDQ) | no |

I(VDDQ) is shown within 5 % on these loads only, on trains of eight edges and, on the open line, on a 0.5 D burst
of 64 edges, with every playback deck at a maximum step of 1 ps. A heavier reflecting load, such as the pkg package
and line left open into 10 pF instead of 2 pF, fails it. A longer burst and a finer step fail it at models that the
project leaves out: the burst of 64 edges took nine pairs past the bound that trains of eight edges kept within it,
and the step of 1 ps, against the 20 ps at which the bench played before, six more (see Results). At the five
signed-off pairs a burst of 128 edges with the playback at 1 ps, and the open line's ten trains with the playback at
0.5 ps, held the bound, worst 4.54 % and 4.88 % (a copy of commit 254d891 whose burst length and step were set
through the environment, outside CI); no longer burst or finer step was run.

Every load but the overdrive runs nine trains of eight edges: from the low state at periods of 1.0, 0.8, 0.72,
0.65, 0.57 and 0.5 D, and from the high state, with a falling edge first, at 0.8, 0.65 and 0.5 D. The open line
also runs the 0.5 D train from the low state for 64 edges (the burst, 0p5d_burst), over which the line's reflections
build up and start later edges from pad levels that no train of eight edges reaches; signoff/loads.toml holds its
I(VDDQ) figure as a row of its own. Each load's
figures are the worst over its trains, and the bench also prints each train's; the planted faults are judged on the
0.5 D rows of vfix0, from the low state. Each train has a transistor deck and a playback deck of its own, beside one
deck of the load's settled levels. The fit sees no period: its fixture edges are single edges. The .ibs [Notes] give the model's D in ps and its range of periods,
down to 0.5 D, and say that its VDDQ current is shown on the bench's loads only, on which trains and at which
playback step. signoff/loads.toml holds every load's rows, and the gate timing of characterise covers the four
timed loads, vfix0 and vfixvddq by the fixtures' own instances.

An edge's crossing of the load's midpoint is looked for until the next input edge of the same direction. An edge on
which the reference or the playback does not cross (a runt) is scored by the difference of their turning points as
a share of the load's DC swing, and the bench prints the runt count of each train. On the open line the window of
each edge opens and closes one line delay later, at the receiver, and the delay still runs from the edge's own
input. The wave figures are the largest pointwise difference of V(PAD) from the transistor netlist as a share of
VDDQ. The overdrive bench prints each clamp's current, read from its table at the three-stated pad's highest and
lowest voltage, and fails when either is under 1 mA. Both of these loads integrate with gear, and the ground clamps
of the netlists are drawn without perimeter, because their decks otherwise stop where a clamp comes back from
forward bias (doc/method.md, Clamps past the rails).

## Results

Every figure is with VDDQ an ideal source in every bench deck. Through a supply network (series resistance and
inductance with on-die decoupling) the supply current of the playback and of the transistor netlist was seen to
differ by more than the 5 % bound.

Every figure below is from `padtab characterise` of every buffer at every corner on commit b3a582f, whose
characterise commit 2745444 keeps, and `padtab bench` of the six loads at their trains on commit 2745444, with
every playback deck at a 1 ps maximum step, run outside CI (ngspice-45). doc/results.md, written by `padtab report
--run` from that run, gives every buffer, corner, load and train, the runt counts, the clamp currents and the gate
timing. Seven pairs are missing there, because their open-line bench stops with an error: buf_g5v0d10v5 at ss_100C
and ss_125C, buf_hvt at ff_n40C, ss_n40C, ss_100C and ss_125C, and buf_svt at ss_n40C. The worst figure of each
buffer over its corners and trains (%), with the corner and the train or the overdrive's state:

| buffer | timing (vpad, vrx, wave) | ivddq, vfix0 | ivddq, vfix1v5 | ivddq, pkg | ivddq, unterm | ivddq, vfixvddq | ivddq, overdrive |
|---|---|---|---|---|---|---|---|
| buf_svt | 32.84 (ss_100C, unterm, 0.5 D, 64 edges) | 0.88 (ss_125C, 0.5 D from high) | 2.75 (ss_125C, 0.5 D from high) | 0.76 (ss_125C, 0.5 D from high) | 19.13 (ff_125C, 0.5 D, 64 edges) | 3.37 (ff_n40C, 0.5 D from high) | 2.76 (ff_n40C, low) |
| buf_lvt | 5.97 (tt_025C, unterm, 0.5 D, 64 edges) | 1.20 (ss_125C, 0.5 D from high) | 2.81 (ss_n40C, 0.5 D) | 1.20 (ss_125C, 0.5 D from high) | 15.67 (sf_025C, 0.5 D, 64 edges) | 3.51 (ss_n40C, 0.5 D) | 1.56 (ff_125C, low) |
| buf_hvt | 11.57 (ss_n40C, vfixvddq, 0.5 D from high) | 1.55 (ss_125C, 0.5 D from high) | 3.79 (ss_125C, 0.65 D from high) | 1.19 (ss_125C, 0.5 D from high) | 13.31 (ff_125C, 0.5 D, 64 edges) | 4.65 (ss_125C, 0.65 D from high) | 3.37 (ff_n40C, low) |
| buf_g5v0d10v5 | 32.33 (ff_125C, unterm, 0.5 D, 64 edges) | 3.53 (ss_125C, 0.5 D) | 3.90 (ss_125C, 0.5 D) | 3.67 (ss_125C, 0.5 D from high) | 6.55 (ss_n40C, 0.65 D from high) | 4.66 (ss_125C, 0.5 D) | 4.53 (ss_n40C, low) |

The bound of every figure is 5 %. Every pair writes a model. Five pairs pass every row and are signed off, each
with its worst figure in ivddq_unterm (%): buf_svt at tt_025C 4.56, sf_025C 4.68 and fs_025C 4.54 (on the burst),
and buf_hvt at tt_025C 4.58 and sf_025C 4.85, the others on the 0.8 D train from the high state. The other 27
pairs are left out, with each miss in signoff/pending:

- The burst on the open line (0.5 D, 64 edges) misses at nine pairs. I(VDDQ) misses at buf_svt at ff_125C by
  19.13 %, buf_lvt at sf_025C, fs_025C, tt_025C, ff_125C and ff_n40C by 15.67, 13.36, 13.22, 6.06 and 5.88 %, and
  buf_hvt at ff_125C by 13.31 %, and V(PAD) by 5.85 to 6.56 % of VDDQ at three of them. The crossing at the
  receiver misses at buf_svt at ss_100C and ss_125C by 32.84 and 22.82 %, and at buf_g5v0d10v5 at ff_125C and
  tt_025C by 32.33 and 6.73 %. The error grows along the burst: at buf_svt at ff_125C the eight edges of the 0.5 D
  train miss by 2.77 % at most (doc/method.md, The burst on the open line).
- I(VDDQ) on the open line misses on trains of eight edges at fourteen pairs, by 5.0004 to 6.55 %, most on the
  0.8 and 0.65 D trains from the high state: buf_g5v0d10v5 at every corner where its bench gives figures, buf_lvt
  at tt_025C, sf_025C, ff_n40C, ss_n40C, ss_100C and ss_125C, buf_hvt at fs_025C and buf_svt at ff_n40C. Nine of
  these held 5 % with the playback at the 20 ps step that the bench used before. Where such misses were studied, the buffer's supply current
  depended on V(PAD)'s slope as well as its level, which a term read in V(PAD) does not carry (doc/method.md,
  Trains at other periods and from the high state); these were not studied one by one.
- V(PAD)'s crossing misses at buf_hvt at ss_n40C, by 8.38 % into vfix1v5 and 11.57 % into vfixvddq, on the 0.5 D
  train from the high state.
- On the open line the receiver crosses its midpoint at no edge of a train at seven pairs, so those benches stop
  with an error: the 0.5 D train from the low state at buf_svt and buf_hvt at ss_n40C and at buf_g5v0d10v5 at
  ss_100C and ss_125C, the 0.5 D train from the high state at buf_hvt at ss_100C and ss_125C, and buf_hvt's 0.65 D
  train at ff_n40C. The pullup of buf_svt and buf_hvt at ss_n40C is 77 and 89 ohm into 50 ohm to 0 V, and on the
  0.5 D train buf_svt's receiver peaks at 0.78 V against its 0.81 V midpoint.

The plain superposition of the [Composite Current] tables, for comparison only, misses by far more. The written
tables stay within the interpolation bounds at every modelled pair, and every written model passed the fixture
check of characterise.

The planted faults are [[fault]] entries of signoff/buf_svt.toml with their patches in tests/faults/, where they
moved when buf_g5v0d10v5 kept no corner (R15). signoff plants each in a copy of the project at the configuration's
corners: the three writer faults must be refused by characterise and the other four must fail a row of the 0.5 D
train of vfix0.

## Cost

A clean clone of commit 0deaf74 ran .ci/run in 1158 s on two cores (taskset 0,1) with an empty HOME, within the
budget of 1800 s. The tests took 384 s with the build, among them tests/temperature_ends.rs, which characterises
every buffer at ss_n40C, ss_125C and ff_125C from a cold cache. The characterise of the five configured pairs took
40 s and their signoff 733 s: 368 s the seven planted faults, 150 s the benches of buf_hvt's two corners and 213 s
those of buf_svt's three, about 73 s a corner with the open line's burst and every playback at 1 ps. build/cache held
76 MB at the end. A clean clone of the same commit ran .ci/run in 570 s on all eight cores. Commit 5ae0df2, which
signed off 20 pairs on trains of eight edges with the playback at 20 ps, ran in 2308 s on two cores.

The cold characterise CPU of every pair, with an empty cache (s):

| figure | before R39 | after R39 | budget |
|---|---|---|---|
| median of the 19 pairs that write a model | 22.2 | 27.2 | two model loads and 20 s |
| pairs past 20.4 s | 12 of 19 | 19 of 19 | |
| buf_g5v0d10v5 at fs_025C | 108.5 (91.6 in its sweeps) | 113.0 | |

The figures before are of `--jobs 2` on two cores of commit 2d8493f, and those after of `--jobs 6` on six cores of
commit ce07f9a, every pair at once. The grid's two fixtures past the rails add four fixture transients and grow the
fixture check. Without the nodesets (R36) the sweep decks of the 1.8 V buffers at ff_n40C took 79.1 to 101.4 s.
characterise prints each pair's cold CPU, and the pairs past the budget stand in signoff/pending.

| figure | three trains (commit ce07f9a) | nine trains (commit 60076bc) | budget |
|---|---|---|---|
| bench of one pair, CPU of the six loads and the overdrive | 31.2 to 55.6 s, one load 11.1 s at most | 97 to 127 s (median 117 s), one load 28.0 s at most | 120 s |
| transistor decks of a load, median CPU | 4.7 s | 11.8 s | |
| playback decks of a load, median CPU | 2.7 s | 10.5 s | |
| playback decks against the transistor decks, CPU | ratio 0.35 to 0.91, median 0.59 | ratio 0.58 to 1.44, median 0.87 | 0.2 |
| ratio on the overdrive, whose playbacks hold no edge | 0.028 to 0.10 | 0.030 to 0.048 | 0.2 |

The figures of commit ce07f9a are of three benches at a time on six cores, and those of commit 60076bc of eight
benches at a time on eight cores, over the 15 pairs whose every load gives figures. Two such runs of the same
decks gave ratios that differed by a median of 0.08 and up to 0.42 for one bench. With nine trains each load runs a transistor deck and a playback deck a train,
beside a deck of the settled levels, and its transistor decks take 2.5 times the CPU of the one deck that held
three trains. The ratio and the pairs past the bench's
budget stand in signoff/pending, and doc/method.md gives what a coarser grid would trade for the ratio.
