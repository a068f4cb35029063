# padtab

padtab re-characterises output buffers at a process, supply and temperature corner of the sky130 kit and writes
IBIS 5.0 models with composite supply current, together with an ngspice playback netlist built from each written
.ibs file. A correlation bench runs the playback and the transistor netlist side by side on trains of edges faster
than the buffer settles and prints the errors. The findings of the design review and the test or run that covers
each are in doc/design_review.rst.

## On a fresh machine

The main job, on the embedded default (corner tests/cases/corners/tt_025C.toml and the buffer list
tests/cases/buffers.toml), writes build/models/tt_025C/:

    cargo run --release -- characterise

The tests:

    cargo test --release

CI runs `bash .ci/run`, which installs what is missing, runs the tests, builds the models, signs off buf_svt with
its planted faults, writes the report and prints signoff/pending.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| sky130A kit in $PDK_ROOT (default /opt/pdk) | libs.tech/combined/sky130.lib.spice |
| Rust (cargo) | padtab itself |
| Python 3 with venv | the test tests/independent_parser.rs, which makes build/venv with ecdtools and pyibis-ami (versions in tests/ibis_parsers.*.txt) and reads every written .ibs with both |
| signoff | the project's sign-off: `signoff run signoff/buf_svt.toml` |

Only a last line of `SIGNOFF PASS` from signoff is signed off. Parts of the mission not built yet and figures not
yet met stand in signoff/pending, each with its reason, and no release is cut while it holds a row.

## Commands

| command | does |
|---|---|
| `padtab characterise [--corner F]... [--buffers F] [--jobs N] [--launcher CMD] [--cache DIR] [--grid-step V]` | runs the kit deck templates/characterise.sp (DC sweeps, AC analysis and the fixture transients on the grid, step 0.2 V by default) for each buffer at each corner, writes BUFFER.ibs, BUFFER.sp, BUFFER.report.txt and BUFFER.interpolation.txt, and runs the fixture check on them |
| `padtab bench --load vfix0\|vfix1v5\|pkg [--buffer NAME] [--corner F]` | correlation bench against the transistor netlist, figures on stdout and in build/report/data/; under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST |
| `padtab report` | writes build/report/report.md and an SVG histogram for each figure and interpolation term, and prints the misses by buffer, corner and term |
| `padtab playback MODEL.ibs --edges 1e-9:r,2e-9:f [--plain] --out F` | playback subcircuit for any edge list |

characterise keeps the saved vectors of each ngspice run in build/cache, under the SHA-256 of the deck, the
.spiceinit, the ngspice version and every model file that the deck reaches. The deck names the netlist relative to
its run folder, so a copy of the project hits the same entries. A second run on a full cache takes under a second. An entry
records the process, temperature and buffer supply of its run, and the writer refuses one that differs from the
corner being written. A damaged entry is removed and run again. The bench never uses the cache, because it is the
sign-off's own simulation.

`--corner` can be given more than once. Every buffer is built at every corner in one pool of `--jobs` ngspice runs:
the kit decks of all buffer-corner pairs first, then the fixture-check decks of all of them. A pair that fails
leaves no model in build/models, and the other pairs are still written. characterise prints the CPU of each deck
that it ran, or `cached`, and writes the kit deck's CPU and the summed CPU of the fixture check into
BUFFER.report.txt as `cpu_kit_deck_s` and `cpu_fixture_check_s`. A cache entry keeps the CPU of the run that made
it, which a cache hit reports. These are benchmark figures and no bound is placed on them.

Each edge is written at a grid of fixtures, 50 ohm to V_fixture at 0 V, every 0.2 V and VDDQ (ten at 1.8 V), each
with its [Composite Current] table. The playback solves ku and kd from the 0 V and VDDQ tables, carries each
fixture's composite-current term and interpolates it at run time by where V(PAD) lies between the fixtures'
superposed pad trajectories. doc/method.md gives the method and the study that chose it. The bench refuses a grid
that lacks a load's fitted fixture or that puts an unseen load within a quarter of a grid interval of a fixture.
The fixture check (templates/fixture_check.sp, one deck for each edge and fixture) holds every model written to
that: a one-edge playback with PAD forced to each fixture's V-t table must draw that fixture's simulated composite
current within 0.5 % of its peak, and driving the fixture load itself within 5 %. A miss is an error of
characterise, which then leaves no model of that buffer in build/models. The figures stand in BUFFER.report.txt as
`composite_forced_*` and `composite_loaded_*`.

The playback puts every PWL source of an instance (ku, kd, and each fixture's pad trajectory and composite-current
term) on one set of vertex times, picked from the tables' own times so that each played table stays within half
of its table budget. ngspice makes every vertex a breakpoint, so shared vertices keep the time points few, and the
playback's maximum step is 20 ps. The bench runs the transistor deck and one playback deck for each train, whose
instance also carries the plain superposition on a fourth pin. It stops with an error if a written table's own
interpolation error and what the shared vertices add leave the table budget, and prints both. It prints the CPU of
the transistor deck and of the playback decks and their ratio (`cpu_transistor_s`, `cpu_playback_s`,
`cpu_playback_ratio`), which `padtab report` tables beside the figures. The budget of the ratio is 0.2. doc/method.md
gives the design and the study of the step.

The kit deck holds the sweep instances and a rising and a falling instance at every fixture in one circuit, so the
kit's models are loaded once. Its input ramp starts at 100 ps, time zero of every table. The ramps of the kit deck
and of the bench's trains carry collinear vertices 1, 10 and 100 fs after each corner, so that both simulations
resolve the step of the predriver's displacement current at a corner alike. The transient stops once
every edge has stayed within 0.5 % of its swing of its final value for 400 ps, checked every 100 ps, and at 12 ns at
the latest. The final value of an edge is the operating point of the opposite instance at the same fixture, where
the transient starts. A record that ends outside that band is run again to 12 ns without the early stop, and
characterise fails for that buffer and corner if it still does. Each deck of the fixture check runs until its own
edge has settled at its fixture, plus the same 400 ps.

| load | bench | signed off |
|---|---|---|
| vfix0 | 50 ohm to 0 V | yes |
| pkg | R_pkg 0.25 ohm, L_pkg 2 nH, C_pkg 0.5 pF at the pin, a 50 ohm line of 0.5 ns, 50 ohm to 0 V; V(PAD) at the die pad | yes |
| vfix1v5 | 50 ohm to 1.5 V, between the fixtures at 1.4 and 1.6 V | yes |

An edge's crossing of the load's midpoint is looked for until the next input edge of the same direction. An edge on
which the reference or the playback does not cross (a runt) is scored by the difference of their turning points as
a share of the load's DC swing, and the bench prints the runt count of each train.

## Results

Figures of buf_svt at tt_025C (ngspice-45) from one clean-clone run of .ci/run (commit e728c0b), all from its
signoff run of signoff/buf_svt.toml, whose benches run `padtab bench --load vfix0`, `--load vfix1v5` and
`--load pkg` on the models that `padtab characterise` wrote in the same run. `padtab report` gathers them in
build/report/report.md.

| figure | 0.8 D train | 0.5 D train | bound |
|---|---|---|---|
| vpad_vfix0_pct | 1.32 | 2.54 | 5 |
| ivddq_vfix0_pct | 0.61 | 0.98 | 5 |
| ivddq_plain_vfix0_pct | 340.3 | 318.5 | comparison only |
| vpad_vfix1v5_pct | 0.54 | 1.25 | 5 |
| ivddq_vfix1v5_pct | 2.09 | 3.65 | 5 |
| ivddq_plain_vfix1v5_pct | 231.7 | 242.2 | comparison only |
| vpad_pkg_pct | 1.21 | 2.30 | 5 |
| ivddq_pkg_pct | 0.69 | 1.19 | 5 |
| ivddq_plain_pkg_pct | 342.8 | 321.9 | comparison only |

No train had a runt. Into 50 ohm to 1.5 V the worst ivddq is on the over-clocked falling edges, after a rising edge
that has not finished. doc/method.md gives the same benches for grids of 2 to 10 fixtures and for the other
candidates of the method. The clean-clone run of commit c4039e9, before the shared vertex times and the resolved
ramp corners, gave ivddq 0.92 and 0.97 % into vfix0, 2.13 and 3.81 % into vfix1v5 and 0.94 and 1.19 % into pkg,
and every vpad figure within 0.02 points of the table.

The edge duration D of buf_svt is 1.03 ns, set by the falling edge into 50 ohm to VDDQ. The written tables are within
0.006 mA (I-V), 0.0008 % of swing (V-t) and 0.003 % of peak (composite current) of the simulated data, because the
writer spends the rows left under each table's limit on a tighter fit than the budget. The playback's shared
vertex times (1,263 on the 0.8 D train) add at most 0.050 mA, 0.025 % and 0.150 %. The fixture check's worst figures
over the ten fixtures are 0.13 % forced and 1.68 % loaded, both on the falling edge at V_fixture 1.8 V.

The planted faults are [[fault]] entries of signoff/buf_svt.toml with their patches in tests/faults/. signoff plants
each in a copy of the project. The two writer faults are refused by characterise, whose fixture check misses on
them, and the other two fail a row of the 0.5 D train of vfix0. In the same signoff run:

| fault | rebuilt | caught by | value (%) |
|---|---|---|---|
| rising and falling V-t tables exchanged in the writer | padtab | characterise: composite_loaded_falling_vfix1.80 | 612 |
| I-V currents in mA under an A header | padtab | characterise: composite_loaded_rising_vfix1.80 | 95806 |
| I(0) shift dropped in the superposition | padtab | ivddq_vfix0_0p5d_pct | 361 |
| pull-down length doubled in buf_svt.spice | nothing | vpad_vfix0_0p5d_pct | 8.47 |

## Cost

The same clean clone of commit e728c0b ran .ci/run on two cores (`taskset -c 0,1`, empty HOME) in 200 s: tests
126 s with the build, the models under a second (the tests had filled the cache), and signoff 74 s, of which the
three benches took 7 s and the four faults 65 s. The clean clone of commit c4039e9 took 776 s (tests 410 s, signoff
364 s). build/cache held 3.2 MB after the models.

| figure, buf_svt at tt_025C | before (f549d13 or c4039e9) | after (e728c0b, clean-clone CI run) | budget |
|---|---|---|---|
| cold characterise, CPU of its ngspice runs | 144 s | 12.0 s (kit deck 7.3 s, fixture check 4.7 s) | 20 s |
| bench of vfix0, vfix1v5 and pkg, CPU | 68 + 69 + 83 s | 3.8 + 3.2 + 3.9 s | 60 s |
| playback decks against the transistor deck, CPU | 64 s against 13 s | 0.96 s against 2.83 s on vfix0, ratio 0.34 to 0.42 over the loads | 0.2 |

The figures before are those that issue 16 gives for commit f549d13, from a clean clone and its bench decks run
one at a time on one core each, outside signoff. There the transistor deck loaded the kit with ngspice's `.lib`
call, 8.6 s of its 13 s. Under signoff the transistor deck includes the header that signoff writes, which names
the kit section's files itself, and characterise and the bench outside signoff now do the same (doc/method.md), so
the transistor deck takes 2 to 3 s. Against that the playback decks' 0.9 to 1.2 s stay above the budget of a fifth,
and the ratio stands in signoff/pending.
